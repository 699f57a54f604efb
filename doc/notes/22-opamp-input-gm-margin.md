# Phase margin lost with the doubled input pair

**What failed.** A 60 uA input pair of 500/1.2 doubled the input gm, which moved the unity-gain frequency into 16 pF and 3.2 kOhm per side from 18 to 28 MHz, past the output pole. The larger drains also add phase at the folding nodes, where the cascode's 1/gm meets about 0.5 pF, 15 deg at 30 MHz. Unity-feedback phase margin into that load fell from 45 deg to 5 deg (opamp_ac.sp circuit at tt, 27 C).

**Fix.** Each Miller capacitor is 1.6 pF (28 x 28 um) with a 7.5 kOhm res_high_po in series on its gate side, which adds a left-half-plane zero near the crossover. The unity-gain frequency into the design load is 22 to 35 MHz over the three corners, and the master's auto-zero loop has 61 to 74 deg (benches/stab.sp), where it had 44.6 to 46.5 deg before.
