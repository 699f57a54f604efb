# MIM units extracted about 4% high

**What failed.** The first drawing of integrator 1 reached each MIM unit's top plate through the m4 that the kit's generator draws over the whole unit. Magic counts m4 over m3 inside the unit as wiring capacitance although the capm top plate shields it, about 216 fF beside a 5 pF unit, so each 20 pF bank extracted 873 fF high and each Miller capacitor about 4% high (signoff extract of integrator 1, first drawing).

**Fix.** Every MIM unit is drawn with only the one narrow via3 column that the generator must have, along one edge, and all other m4 is kept outside the capacitor area. A lone unit now extracts 6.8 fF of plate-to-plate wiring, and each bank 32 to 33 fF (0.16% of 20 pF).
