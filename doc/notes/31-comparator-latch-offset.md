# Comparator offset of 1 to 5 mV from the latch

**What failed.** The input-referred offset of the switched-capacitor StrongARM reached 1 to 5 mV in mismatch samples, against a threshold near 0.25 V (benches/blocks/strongarm_offset.sp on the former cell, tt, ten seeds: sigma about 2.2 mV, worst 5.7 mV). The pair's gates were reset to VSS, so with the tail on the pair ran far above threshold and gave the latch devices little gain to hide behind, however large the pair was made.

**Fix.** A preamplifier with input offset storage now sits ahead of an NMOS StrongARM, and all of it runs only while CK is high. For the first 130 ns each preamplifier gate is tied to its own drain while its 2 pF plate sits on a ladder tap, so the plate stores the tap less the gate voltage that cancels the preamplifier's offset. The gates then float, the plates move to the master output, and the latch fires 45 ns later on about 19 times the input difference. With 10 mV put in series with the gate of one device at a time (same bench, tt, no mismatch), the input-referred shift and the share of sigma for the pair of devices are:

| device | sigma(VT) | shift for 10 mV | share of sigma |
|---|---|---|---|
| preamplifier loads xpl1, xpl2 | 3.45 mV | 1/40 | 0.122 mV |
| latch input pair xs1, xs2 | 0.84 mV | 1/18 | 0.065 mV |
| preamplifier pair xp1, xp2 | 0.86 mV | 1/21 | 0.057 mV |
| auto-zero switches xazpp, xaznp | 9.2 mV | 1/320 | 0.041 mV |
| latch cross pair xs3, xs4 | 1.68 mV | 1/106 | 0.022 mV |

These add to 0.16 mV. The loads lead because their gates must stay small to keep the common-mode loop damped (a 12/2 load left the plates 0.7 to 1.1 mV off the taps at the end of auto-zero). The switch share is charge injection.
