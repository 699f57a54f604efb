# Class-AB current 71 uA after degenerating the bias mirrors

**What failed.** Giving the Monticelli PMOS bias mirror (xmfp3) a source resistor changed its ratio to the reference, and its current rose from 2.70 to 2.94 uA. That raised the output stage quiescent current from 64 to 71 uA a side (opamp_ac.sp circuit at tt, 27 C).

**Fix.** xmfp3 is sized for 2.75 uA (8.25/4 with 44 kOhm), which gives 65 uA at tt (benches/stab.sp), 42 uA at slow_cold and 83 uA at fast_hot with the stab bench's fixed 10 uA bias.
