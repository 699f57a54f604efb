# First drawing of integrator 1 failed DRC and LVS

**What failed.** Magic's full rules found n-diffusion of the 28.7 um quad devices about 16.7 um from the nearest substrate tap (LU.2, 15 um), and later the 15.6 um fingers of the new input pair more than 15 um from their n-tap (LU.3). KLayout and Magic also flagged metal spacing where a dummy's m1 plate ended 0.16 um from its own gate contact, joined only through poly, and unused gate contacts under the minimum m1 area. LVS found two m4 tracks that met m3 lanes without a via3, and one source drop of a shorter mirror device landing on its neighbour's.

**Fix.** A substrate tap in every gap between quad devices, a strapped n-tap row under the input pair inside the same well, m1 plates and bars that cover both rows of gate contacts, the missing vias, and a source drop per device at its own height. The layout now passes both DRC decks and LVS (signoff run of signoff/integrator1.toml).
