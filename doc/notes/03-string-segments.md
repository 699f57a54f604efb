# Tap segments smaller than one resistor head

**What failed.** The 132 Ohm segments between low taps are smaller than the head resistance of a single res_high_po unit (about 160 Ohm at W = 2 um).

**Fix.** Each segment is a bank of parallel units of one length (L = 10 um) with W solved from the kit's body-plus-head formula, so the head is the same share of every unit (tools/gen_string.py).
