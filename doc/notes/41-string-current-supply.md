# String current that followed the supply

**What failed.** At tt and code 37 the filter corner moved from 198.4 kHz at 1.62 V to 204.2 kHz at 1.98 V (2.94%, supply bench on the earlier bias, schematic). The plan wants VC1 and VC2 to ignore the supply.

**Where it came from.** We split the shift in a scratch deck (corner_ac at the code nearest 200 kHz, schematic) by making one bias output ideal at a time, each held at its 1.8 V value while everything else saw 1.62 or 1.98 V. The share of each step is the change it made to the shift.

| share | tt, code 37 | slow_cold, code 28 | fast_hot, code 47 |
|---|---|---|---|
| I_S | +3.26% | +4.54% | +2.37% |
| VB | -0.37% | -0.68% | -0.36% |
| VCM | +0.10% | +0.20% | +0.10% |
| IBF1 to IBF4 (op-amp bias) | +0.10% | +0.32% | +0.03% |
| the rest (op-amps, drivers) | -0.15% | +0.13% | -0.26% |
| total | +2.94% | +4.51% | +1.88% |

I_S rose by 3.4% at tt (9.84 to 10.18 uA), 4.7% at slow_cold and 2.5% at fast_hot, because xmps works at Vsd = VDD - STOP while the diode xmp0 sits at Vsd = Vsg, and because the NMOS mirror into the diode has its drain on PB. The other mirrors follow the supply the same way. Their shares are small but of both signs, and fixing I_S alone would have left fast_hot at -0.49%. So the fix had to reach every mirror on PB.

**Fix.** A replica xmpr of xmps carries 10 uA from its own copy of the NMOS mirror, with its drain RD held at the string top. A small NMOS pair compares RD with STOP and adds or removes up to 5 uA at the diode, so PB settles where a device at the string's Vsd carries exactly the reference current. A cascode on xmps would not fit under the string top at 1.62 V. Since the pair can move only half the diode current, PB stays close to the plain diode voltage, which keeps the bias away from a second operating point (see the next note).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| supply.shift_pct before | +2.94% (code 37) | +4.45% (code 33) | +1.89% (code 43) |
| supply.shift_pct after | -0.068% (code 36) | +0.298% (code 30) | -0.211% (code 45) |
| I_S at 1.62 / 1.98 V before, uA | 9.84 / 10.18 | 7.43 / 7.78 | 13.38 / 13.72 |
| I_S at 1.62 / 1.98 V after, uA | 10.06 / 10.06 | 7.86 / 7.88 | 13.28 / 13.28 |

The shifts come from the supply bench, the earlier ones with the earlier bias netlist put in by hand, and the I_S figures from the operating point of the scratch deck. The IBF currents now change by -0.6 to -1.0% over the supply range instead of +2.0 to +3.9%. The supply current of that operating point at tt and 1.8 V rises from 653.0 to 670.0 uA (replica 10 uA, pair 5 uA). The idd row itself comes from the cal bench, which was not run. The string headroom at ss, 1.62 V, 125 C and R high falls from 61 to 14.5 mV (headroom bench). This is because the old xmps was starved there to 12.6 uA, while the trim now brings it to 13.0 uA, and the mirrors that make VB rise with it (VB 1.081 to 1.112 V).
