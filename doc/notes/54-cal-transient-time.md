# Calibration transient: where its time goes

**What failed.** The whole-circuit calibration transient set CI's length. A corner run (97 us,
power-up and RECAL calibrations) took 6 min 44 s alone at tt and about 11.5 min in CI, where eight
runs share the cores, and a mismatch sample about half of that. With the new benches CI would have
passed 30 minutes.

**Cause.** Profiled on the tt deck of the cal bench (ngspice `rusage`, schematic with integrator 1
extracted). The run takes about 20,800 time points at reltol = 1e-4, about 15 ms each, and most of
that is device evaluation (27 of the 45 s of the first 30 us), not the bridges or the matrix. The
points are not spread evenly. The 30 us of supply ramp and reset take about 70 points a microsecond,
set by the 20 ns step limit and the clock's edges. Each four-cycle trial takes about 1,300 points,
325 a microsecond, and almost all of them sit in bursts of about 100 points in the 10 ns after a
switching edge: the strobe's rise, the comparator's move from auto-zero to the master's output and
its latch, the reset, the integrate edges, and the strobe's fall with the latch's precharge (about
300). The StrongARM's regeneration is one burst among these, not the main cost.

**What was tried, tt, 97 us, trial margins (Vo - Vb)/Vb of the power-up calibration:**

| change | time points | analysis | largest move of a trial margin |
|---|---|---|---|
| none (reltol 1e-4, 20 ns step limit) | 20,800 | about 330 s | |
| reltol 1e-3 | 12,600 | 215 s | 0.007% of Vb |
| reltol 1e-3, clock from 2.75 us before the release of RST_N | 12,100 | 200 s | 0.13% |
| reltol 1e-3, 100 ns step limit | 9,700 | 178 s | 1.0%, and the search ends on 39, not 37 |
| both | 9,000 | 180 s | 1.3% |

The 100 ns step limit is far too coarse for the trials' charge, although it cut the quiet 30 us of
the power-up from 2,900 points to 760. A clock that starts late is not the same simulation either: RST_N is
low from time zero, so the RTL's asynchronous reset sees no edge, and the first clock edge is what
clears the logic. Without the clock its outputs stay unknown until it starts.

**Fix.** The cal deck sets reltol = 1e-3 in its own control block and keeps the 20 ns step limit and
the clock from time zero. The corner's run keeps its 20 us supply ramp, its RECAL calibration and
every sweep; the samples keep their 5 us ramp and power-up calibration.
