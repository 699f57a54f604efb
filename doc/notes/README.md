# Design notes

One note for each design failure met while building the circuit: what failed, why, and the fix.
Every figure in them comes from the schematic netlists, since no block is drawn yet, in the bench
and at the corner named beside it.
