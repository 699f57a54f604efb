# Filter and master saw different op-amp errors

**What failed.** With Vb/Va set from the design equation, the trimmed corner landed 2.2 to 2.9% high at every corner (master_error.py, tracked corner 206.6 kHz at tt and 208.0 kHz at fast_hot, schematic). The master compares Vo after the integration has ended, so it sees only the gain error r G / (C wt) that a finite unity-gain frequency wt gives an integrator, and none of the phase lag. In the biquad, integrator 1's gain error cancels to first order between w0 and Q (an ideal op-amp in integrator 1 moved the corner by 0.3%, one in integrator 2 by 3.6%), but both integrators' phase lag raises Q and the corner.

**Fix.** A res_high_po lead resistor in series with each integrating capacitor cancels the lag, Rz C = (1 + Cvg/C) / wt, with wt the op-amp's mid-band value gm/Cc (21 MHz at 27 C, not the 32 MHz where its gain crosses one, which its Miller zero lifts). The tracked corner is now 202.2 to 205.1 kHz over tt, slow_cold, fast_hot and both supply ends, against the 202.1 kHz of the design equation.
