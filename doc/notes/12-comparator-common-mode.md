# Differential-difference StrongARM depends on common mode

**What failed.** With two input pairs on one tail, each pair's gain follows its own common mode, so a 30 mV gap between the master output and the ladder common mode moved the threshold by about 25 mV; with +-127 mV on the gates one device of each pair carried nearly all the current.

**Fix.** The comparator samples INP/INN on 10 pF while CK is low and switches the plates to REFP/REFN when CK rises, so one pfet_01v8_lvt pair sees the difference independent of either common mode (strongarm.spice).
