# THD at the low end of the input common-mode range

**What failed.** At slow_cold the THD of the thd bench was -53.3 dB with the input common mode at VCM - 50 mV, against -54 dB, and -59.2 dB at VCM + 50 mV. Integrator 1 is simulated from its extracted layout here and below, except where a figure says schematic.

**Where the third harmonic comes from.** Nearly all of it is made by the input and feedback quads of integrator 1. With both replaced by linear resistors in a scratch deck (schematic), the output HD3 falls to -103 dB, so the op-amps, the damping quad and integrator 2's quad add nothing that matters. The -45 dB of HD3 at integrator 1's output is not a separate source. That node carries sC/G times the filter output, so its HD3 is the output's raised by 3 at 60 kHz (9.5 dB).

Each quad on its own, driven with 200 mV pk differential at the measured levels (VC1 1.275 V, VC2 1.171 V), gives about -52 dBc of HD3 current. In the filter the two quads carry opposite signals into the same virtual ground, so their HD3 currents cancel except for two parts. The first comes from the 8 degree lag of the output behind the input at 20 kHz, which is the same at every input common mode. The second comes from any difference in size between them, and that part follows the input common mode.

The HD3 of a quad depends on the DC difference between its two sides. With the virtual-ground side held at 0.30 V:

| driven side | -50 mV | -25 mV | 0 | +25 mV | +50 mV |
|---|---|---|---|---|---|
| HD3 current, dBc | -57.5 | -53.5 | -51.8 | -51.9 | -53.3 |

The virtual ground moves only a quarter of the input offset, since integrator 1's output (0.330 V) and the filter output (0.304 V) hold it too. At VCM - 50 mV the input quad sits 28 mV under the virtual ground and loses about 20% of its HD3, while the feedback quad stays near the peak. The op-amp's nodes move by 21 mV at most over the range (tail 1.081 to 1.102 V), and every quad device stays deep in triode (Vdsat 0.30 V or more).

In the filter the feedback quad is also driven by 3.5 mV of common mode at 40 kHz on the filter output. Integrator 2's CMFB pairs each take one output, and each rectifies its 100 mV pk swing, so the common-mode loop moves the output common mode to cancel the false reading. A scratch pull of 0.1 S on the output common mode (schematic) did not remove it, which shows the op-amp drives it. In the quad-alone run this ripple raises the feedback quad's HD3 current from 7.7 to 9.1 nA and lowers the input quad's from 6.8 to 6.2 nA. That widens exactly the difference that the low input common mode already opens. Taking the 5.4 mV of 40 kHz common mode off integrator 1's virtual ground changed nothing (-53.3 to -52.9 dB).

**Attempts.** Each figure is the thd bench at 400 mVpp output.

| attempt | slow_cold, VCM - 50 mV | slow_cold, VCM + 50 mV | tt, VCM |
|---|---|---|---|
| none (last whole run) | -53.3 dB | -59.2 dB | -60.3 dB |
| 1 | -55.3 dB | -60.5 dB | -60.7 dB |

1. Integrator 2's CMFB now reads the output common mode from two 150 kOhm res_high_po resistors, each bypassed by 0.5 pF of MIM, and both of its pairs take that midpoint. The 40 kHz common mode on the filter output falls from 3.5 mV to a few uV (schematic), and the miss is closed. Integrator 1, the master and the drawn layout are unchanged.

**Other rows after attempt 1.** THD is -59.9 dB at slow_cold and VCM, -59.9 dB at fast_hot and -60.7 dB at tt. At the ends of the input range tt gives -56.4 and -59.1 dB, and fast_hot gives -55.9 and -57.8 dB. The trim searches land on the same codes (33 at slow_cold, 37 at tt, 43 at fast_hot) with corners within 0.05% of the earlier ones. Stability at slow_cold gives 84.6 degrees differential and 74.2 degrees common mode at worst. At fast_hot integrator 2 goes from 63.1 to 62.2 degrees differential and from 71.0 to 69.5 degrees common mode, and the worst loops there stay at 62.2 and 68.0 degrees. Noise at fast_hot and 125 C stays at 127.2 uVrms. The resistors carry no DC, so the supply current does not change.
