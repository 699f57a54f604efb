# Master auto-zero loop with 30 degrees of phase margin

**What failed.** In the reset phase the op-amp closes on itself through a 1 um switch into the 10 pF offset capacitor, a pole near 5 MHz inside a loop that crosses at 12 MHz, with the comparator's sampling plates on the outputs (benches/stab.sp: 30.4 deg at tt).

**Fix.** The auto-zero switches are 20 um, which gives 46.5 deg at tt. That is still short of 55 deg, so the row stays open; extra compensation during reset or isolating the comparator in reset is the next step.

Later, the op-amp's Miller capacitors got series resistors whose zero lifted this loop to 72 deg at tt (see "Phase margin lost with the doubled input pair").
