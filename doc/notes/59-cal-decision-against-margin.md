# Calibration decisions against their margin at reltol 1e-3

**What failed.** The first whole run with the quads as chains of eight segments (note 58) failed
trim_mismatch at fast_hot: samples 2 and 4 trimmed to code 48, 213.3 and 213.95 kHz. In sample
2 the second trial, code 48, had Vo 5.07% above Vb where the comparator takes them, and the
decision read low, so the search kept 48 where it should have cleared it.

**Cause.** The cal deck runs at reltol = 1e-3 (note 54). There one time step of 0.92 ns spanned
the comparator's firing: its fire node went from 0.23 to 1.69 V within the step, and the latch
came out of it settled in the state that the input opposes. Both of the latch's stable states
solve the implicit step; only steps short against the regeneration follow the input to the right
one. At reltol = 1e-4 the 8 ns around the firing took 98 time points, against 17, and the
decision read high. The same
sample with the earlier two-segment quads decided right at 1e-3; which draw a seed gives each
device moves with the number of devices, so the new draws met the weakness, which the bench had
always had.

**What was tried**, scratch copies of the cal deck of fast_hot sample 2 (power-up calibration,
48.5 us, not kept), four runs sharing the machine:

| setting | accepted points | time | trial 2 | code |
|---|---|---|---|---|
| reltol 1e-3, trapezoidal | 6,262 | 170 s | +5.07%, low | 48 |
| reltol 1e-3, trtol 1 set in the control block | 6,262 | 171 s | +5.07%, low (no effect) | 48 |
| reltol 1e-3, gear | 7,823 | 209 s | +5.06%, high | 45 |
| reltol 1e-4, trapezoidal | 10,844 | 273 s | +5.07%, high | 45 |

Every trial margin agreed within 0.05% of Vb between the runs; only decisions differed.

**Fix.** The cal bench and the model bench's trim search read each trial's margin and decision
after the run. Where a decision goes against a margin of over 1% of Vb (0.8 mV at fast_hot, over
four sigma of the 0.18 mV that the comparator's offset storage leaves), the deck runs again at the
sign-off's reltol = 1e-4, and that run's decisions stand; each bench prints how many such runs it
took (fine_step_runs). Gear decided this trial right, but it bounds no step across a latch either,
and it costs about a quarter more on every run; the check costs a second run only where a decision
is suspect.
