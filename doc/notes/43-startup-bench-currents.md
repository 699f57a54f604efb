# Start-up bench that did not read the bias currents

**What failed.** The start-up row names every bias current and output common mode, but the bench read VCM, VB, one tap difference, the two output common modes and the supply current only. The string current and the op-amp bias currents were not judged, and a slow trim of I_S (see the previous note) showed only through the tap difference.

**Fix.** The bench now inserts a 0 V source in each of STOP and IBF1 to IBF4 on the bias instance of its own copy of the core, and prints settle_is_us and settle_ibf1_us to settle_ibf4_us beside the earlier figures. settle_us is the worst of all of them. IBM1 to IBM4 are gated off by WAKE while the calibration sleeps, as in this bench, so they are not judged. Before the bias change the bench gave 0.437 us at tt, 2.042 us at slow_cold and 0.634 us at fast_hot with the earlier signals only.
