# The logic keeps no state into a second analysis

**What failed.** ngspice's d_cosim with Icarus can run one analysis only (a second one prints 'This VVP simulation has already run and can not be reused'), and its outputs start from zero in any operating point, so an ac sweep after the calibration transient saw code 0.

**Fix.** The cal and range benches run two decks: the transient of the whole circuit with the logic, then the ac sweep with the code read back put on the core's code lines, where the logic's output drivers hold it.
