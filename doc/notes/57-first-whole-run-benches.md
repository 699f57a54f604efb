# Benches that the first whole run with the new rows caught

**What failed.** The first whole run after the lock gained the mode rows showed two benches
judging less than their rows say. The thd and noise benches ignored SIGNOFF_ORDER, so thd_third
and noise_third came out "met" with second-order figures, and signoff asked for their pending
rows to be removed. The code-step bench failed at slow_cold with "the value is still moving near
the end of the run": its first step came 5 us after a 5 us supply ramp, before the bias's trim
loop had settled (I_S takes about 5 us to reach 1% there), so the full-scale step was measured on
a moving string.

**Fix.** Both benches now refuse any ORDER but 0 with an error until the third-order mode exists,
so the mode rows fail and stay pending. The code-step bench starts from the operating point and
gives each full-scale step 15 us: 10.9 us of settling at slow_cold, where it was 7.9 us before the
trim loop, so a full-scale step of the code now waits on the loop's recovery as well.
