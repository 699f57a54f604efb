# Model: Vb taken while the master's quad loaded the ladder

The model bench at tt found code 36 where the transistors' search found 37. The last trial, code
37, had Vo 0.125% under Vb on the transistors and 0.065% over in the model.

Cause: the block deck read Vb from the ladder with the master's quad on the Va taps, as it must
for Va. The quad draws r G Va from those taps only while it integrates, and in the hold cycle,
when the comparator takes Vb, the ladder's Vb sits 0.15% higher (tt: 137.154 mV against
136.946 mV, block deck, schematic). A probe of the search bench (tt, schematic) put Vb at the end
of the comparator's offset storage 0.16% above the model's. The bench also read the transistors'
Vo and Vb at the strobe's rise, where Vb is still recovering from the integrate cycle, 0.06%
under its value 130 ns later when the comparator holds it.

Fix: the block deck opens the quad's input switches for a last operating point and the model
takes Vb from it. The model bench reads the transistors' Vo and Vb 130 ns after each strobe.
Model bench, schematic, runs outside CI, not kept:

| corner | trial | transistor % | model % before | model % after |
|---|---|---|---|---|
| tt | 3 (code 36) | -2.029 | -1.836 | -1.988 |
| tt | 4 (code 38) | 1.745 | 2.008 | 1.850 |
| tt | 5 (code 37) | -0.197 | 0.065 | -0.087 |
| slow_cold | 5 (code 31) | 0.347 | 0.500 | 0.220 |
| fast_hot | 5 (code 45) | -0.866 | -0.834 | -0.920 |

code_difference is now 0 at all three corners. The transistor column is read at the decision,
and the model's "before" column is the run before the fix (runs outside CI, not kept).
