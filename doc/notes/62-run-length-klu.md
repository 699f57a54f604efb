# The run's length with KLU

**What failed.** CI from a fresh clone took 31.8 to 37.0 minutes on commits af6d74e, bbe33b6,
b96b9d7 and 0383c47, against its 30. In the run of 0383c47 (2101 s) the spec runs took 1620 s and the
planted faults 422 s. The spec runs added up to about 12,700 s on 8 cores: 6,455 s in the 18
calibration runs and 2,883 s in the 33 THD runs.

**Cause.** Most of that time is transient analysis of the whole core: the calibration from power-up
(48.5 us, or 97 us with the RECAL), the THD tone, the code steps and the start-up. Each time point
solves the whole core's matrix. The solver was ngspice's default sparse solver. The design note on
the whole run's length set KLU aside after trying it only on the stab bench's operating points,
where its pivoting took 2.5 times the iterations. No transient had been run with it.

**Fix.** The six transient decks of the whole core (cal_tran, codestep_tran, startup_tran,
thd_tran, model_tap and model_search) set `option klu`. The ac, sp, noise and operating-point
decks keep the default solver: KLU breaks .noise, and it slows the stab bench's operating points.
Each deck was run with and without KLU, side by side, at tt, from the folders of 0383c47's CI run.

| deck | default solver (s) | KLU (s) | results |
|---|---|---|---|
| cal_tran, mismatch sample 1 | 202 | 144 | the six trials' Vo - Vb the same to 1e-6 of Vb, the same code |
| thd_tran | 26.0 | 18.6 | THD -68.0966 dB against -68.0966 dB |
| codestep_tran | 95.4 | 70.6 | the same final value |
| startup_tran | 48.2 | 33.6 | the same final values |
| model_tap | 27.2 | 20.5 | the same printed figures |
| model_search | 58.0 | 54.4 | one trial's Vo - Vb moved by 5 uV, the others the same |
| model_window | 3.1 | 3.1 | not changed: too short to gain |

Through `signoff sim` at tt, the cal, thd, codestep and model benches printed every figure as in
0383c47's CI run. The start-up bench printed 2.590 us against 2.597 us for its row, and I_S settled
in 0.340 us against 0.297 us. Those differences are within the bench's 50 ns step limit, and come
from the time points being placed differently.

**After.** The fresh-clone CI of commit e878771 passed in 1428 s (23.8 min): 1086 s of spec and
297 s of faults, against 2101 s for 0383c47. Its spec runs added up to 8,551 s. The calibration runs
took 4,149 s against 6,455 s, and the THD runs 1,993 s against 2,883 s. The stab and stab_codes
benches, which do not use KLU, were also 17 to 18% faster, so about that much of the gain came from a
faster host. The run's figures match 0383c47's except three. Start-up moved from 2.597 to 2.59 us
(tt) and from 6.161 to 6.162 us (slow_cold), and idd_busy at slow_cold from 3252.66 to 3252.59 uA,
an average over the transient's time points.
