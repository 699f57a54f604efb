# Design notes

One note for each design failure met while building the circuit: what failed, why, and the fix.
Every figure in them comes from the schematic netlists, in the bench and at the corner named
beside it, up to the first drawing of integrator 1. Later notes say where integrator 1 is
simulated from its extracted layout. A note keeps the figures of its
own time, and a later line says where a later change took its place.
