# Design notes

One note for each design failure met while building the circuit: what failed, why, and the fix.
Every figure in them comes from the schematic netlists, in the bench and at the corner named
beside it; integrator 1 was drawn only after the last of them. A note keeps the figures of its
own time, and a later line says where a later change took its place.
