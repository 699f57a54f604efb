# The whole run's length with THD on mismatch samples

**What failed.** The first whole run with the rows thd_mismatch and thd_input_cm_mismatch and the
eight-segment quads (note 58) took 48.5 minutes on this machine's 8 cores: 2030 s of spec and
878 s of planted faults, where the run before them took about 17 minutes, and CI must finish in 30.

**Cause.** The 25 new THD runs each swept the code map three or four times from code 32, then ran 150 us
of transient; at the input common-mode ends the search ran at VCM, so the drive set from its gain
missed 400 mVpp by more than 0.5% and a second transient followed. Every ac analysis and transient
starts from an operating point that takes ngspice about 1,900 Newton iterations with gmin stepping
on the whole core (3,700 on the stab bench's), and the five quads' 160 devices, four times as many
as before, made each iteration dearer: an operating point 48% slower, the stab bench 29%, a transient
13%. The stab bench found the same operating point 16 times, once for each ac analysis: 96% of its
340 s at tt alone. Its fault run (miller_zero_resistor) repeats it at every corner.

**Fix**, the benches' own numerics, every circuit as it was (the figures below are from scratch
copies of the benches' decks and from signoff sim runs, not kept):

- thd: one whole period of the tone after 20 us (18 time constants of the filter's poles) with a
  200 ns step limit, in place of two periods after 50 us with 50 ns. At tt: -68.097 dB against
  -68.105 dB (-68.104 dB with 100 ns), output 400.28 against 400.30 mVpp, 23 s against 64 s alone.
- The nearest-code search sweeps at the run's own input common mode, so the drive is set from the
  gain that the run sees. It starts at the code that the model's parameters of the corner put
  nearest 200 kHz and jumps on the model's steps between codes, which lie within 1% of the
  transistors' steps at the three corners; a swept code within 0.4 of a step of 200 kHz needs no
  sweep of its neighbour. One to three sweeps, where it took three or four. The code found is
  the one nearest 200 kHz either way; at the common-mode ends it is now the one nearest at that
  common mode. The thd bench's five samples at slow_cold, VCM - 50 mV, gave the same codes and THD
  within 0.01 dB with the 200 ns limit and the jumps as with 100 ns and the walk.
- stab: each master phase's operating point is found once in a deck of its own and written with
  wrnodev, and its analyses start from it as a nodeset, which takes them 7 or so iterations. At tt
  alone 115 s against 340 s; every T the same to nine digits, and the reset loop's differential
  margin 91.84 against 91.90 deg, its operating point taken from the transient from rest as before.

Tried and not taken: KLU as the linear solver (its pivoting took the stab bench's operating points
from 14,756 to 37,192 iterations), and gmin and source stepping settings (at best 5% fewer iterations).

**After.** The whole run with the first form of these (the thd transient at a 100 ns limit, the
search from the model's code without its steps) took 27.7 minutes: 1344 s of spec, 315 s of
faults, 170 CPU-minutes. Its spec runs took 10,496 s between them, 5,439 s of it the
18 calibration runs, two of which ran their transient twice (note 59). The same benches took 32.7
minutes (222 CPU-minutes) in the next whole run, and CI from a fresh clone 34.6 minutes (210); with
the model's steps and the 200 ns limit CI took 38.0 minutes (255 CPU-minutes), and 27.3 minutes
(181 CPU-minutes: 1317 s of spec, 280 s of faults) on the next commit. The machine's speed moved
by that much between runs. In every run the planted faults ran together, each fault's
corners two at a time, so the faults took two rounds of the model bench: 300 to 520 s.
