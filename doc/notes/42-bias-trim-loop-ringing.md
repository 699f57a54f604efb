# Bias trim loop that rang after the supply ramp

**What failed.** The first trim loop of the bias (replica xmpr at 10 uA, 2 pF on RD, STOP straight into the pair) rang after the start-up bench's supply ramp at tt, at about 60 kHz and 15% in every mirror current, and settled only after 26 us against 10 us. A cut with a 1 uA replica and 4 pF on RD did not ring as much, but RD slewed on less than 1 uA and the currents stayed 17% high for 10 us after the ramp.

**Cause.** STOP feeds the pair's other input, and STOP rises with I_S, so the string forms a positive path around the loop with a gain of gm(xmps) times the string resistance, about 6, times the pair's share of the diode's gm. The negative path through RD has far more gain at DC, but the cap on RD rolls it off, and above that corner the positive path wins.

**Fix.** STOP now reaches the pair through 200 kOhm and 10 pF (2 us), slower than the path through RD, and RD keeps the 10 uA replica with 4 pF so that it slews as fast as the mirrors. The start-up bench then gives 0.54 us at tt, 5.49 us at slow_cold and 0 us at fast_hot (schematic). At slow_cold I_S is the last to settle, at 95% at the end of the ramp and 99% 5 us later, which is the STOP filter's time constant.
