# Master held its op-amp at the rail while awake

**What failed.** With BUSY high and the reset phase held, the master has a DC solution with both op-amp outputs at VDD. In reset each input is tied to the opposite output, so the op-amp's common-mode loop runs through its own input pair, which is positive feedback. With the outputs at VDD the nfet reset switches pass the inputs up to VDD by subthreshold current, the PMOS input pair is cut off, and the CMFB pair is out of range, so nothing pulls the outputs back. A code-63 trial started from there at slow_cold read Vo = 0.05 mV against Vb = 118 mV and the search ended at code 63 (about 350 kHz). The master_start bench, which starts from that state (.ic of both outputs and both op-amp inputs at VDD), stayed there for its whole 10 us run at tt, slow_cold and fast_hot (schematic, runs outside CI, not kept).

A clamp that pulls the inputs down while they sit above VMID + |Vtp| was tried first. At slow_cold it held them at 0.92 V, where the input pair still carries too little current to beat the folding sinks, and the outputs stayed at VDD.

**Fix.** A high-threshold NOR in the master watches the op-amp inputs AP and AN. When either is above VDD - |Vtp| it pulls the op-amp's bias input IBOP to VSS. The op-amp then goes to its sleep state, whose clamps pull both outputs low, and the reset switches take the inputs down with them. The NOR lets go once the inputs fall, and the op-amp wakes as from sleep. A working master keeps its inputs at VCM (about 0.3 V), far under the threshold.

| corner | recovery before | recovery after |
|---|---|---|
| tt | > 10 us (never) | 1.03 us |
| slow_cold | > 10 us (never) | 1.13 us |
| fast_hot | > 10 us (never) | 1.12 us |

Recovery is the time until both outputs stay within 5 mV of their settled reset values (master_start bench, schematic). Only transistor gates sit on AP and AN, so nothing leaks onto the offset or integrating capacitors. At ff, 1.98 V, 125 C the kick transistor leaks 58 pA from the 10 uA at IBOP and the NOR's pull-down draws 1.7 nA, and a code-34 trial of the whole core read Vo = 128.240 mV against 128.244 mV without the NOR (master_error.py's trial at fast_hot, schematic).

Later, with 40 pF offset capacitors and the replica load (see "Master trimmed the filter high, most of all at fast_hot"), the master_start bench gives 1.50 us at tt, 1.45 us at slow_cold and 1.65 us at fast_hot (schematic, runs outside CI, not kept).
