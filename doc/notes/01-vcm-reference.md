# VCM from a diode and a PTAT resistor

**What failed.** A diode-connected nfet_01v8_lvt in series with a resistor on the PTAT current cannot sit at 0.30 V with zero slope: the sum is flat only near 0.57 V.

**Fix.** The flat node T (about 0.57 V) is made that way and VCM is taken from it by a 9/17 res_high_po divider of 60 kOhm, held by 3.6 pF of MIM (bias.spice).
