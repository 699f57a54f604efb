# Trim threshold: three attempts to centre it

The cal bench prints the search's threshold, the filter corner at which its decision flips, from
the power-up calibration's two trials nearest to it (their margins (Vo - Vb)/Vb and the corners
of their codes). The attempts below read the margins 10 ns before each strobe; the bench now reads
them 130 ns after it, where the comparator takes Vo and Vb, as the model bench does. The own row trim_threshold holds it to 201 to 203 kHz, around the 202.0 kHz of
the design equation. Every run below is the cal bench through `signoff sim` at tt, slow_cold and
fast_hot (schematic with integrator 1 extracted), unless it says otherwise.

| attempt | change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| before | | 204.0 | 202.1 | 205.0 |
| 1 | 40 pF auto-zero capacitors and the replica of integrator 2's load on the master's op-amp (design note on the trim window) | 203.9 (one run at tt) | | |
| 2 | Vb/Va takes off the master quad's chord drop at Va, 0.52 to 0.81% over the corners at Va of about 120 mV, at the middle of that range (0.65%) | 202.42 | 201.59 | 203.25 |
| 3 | Va halved through the ladder's Va bank (48 branches for 24), Vb/Va kept but for the chord factor, now the middle of the halved drop (0.33%) | 201.79 | 201.31 | 202.47 |

Attempt 1 moved the tracked threshold of master_error.py by 0.4 to 1.2 kHz at the three corners,
but the cal bench at tt moved only from 204.0 to 203.9 kHz. master_error.py runs one trial from a
freshly woken master on a code that it estimates, not the search's sequence, and its estimate
sits 0.2 to 0.7% under the cal bench's threshold; we did not find why.

Attempt 2 left fast_hot 0.25 kHz over, because the chord drop grows with Va, and Va follows the
ladder current, which is set by VDD over the top resistor: about 2.8 mA at slow_cold and 4.3 mA at
fast_hot. A fixed ratio can take off only one value of the drop.

Attempt 3 halves the drop and its spread over the corners, and halves the ladder's Thevenin
resistance, whose loading of the taps scaled with Va as well. The threshold moved by 0.3 to 0.4%,
more than the chord alone gives, and all three corners now lie in the window, 1.2 kHz apart. The
cost is an offset twice as large against Vb: the comparator's 0.18 mV sigma is now about 0.29% of
Vb instead of 0.14%. The mismatch rows carry that, and the whole run's samples show it.

Read where the comparator takes Vo and Vb, the whole run of commit 3b5e69e gives 201.95, 201.48
and 202.60 kHz for the third attempt's circuit.
