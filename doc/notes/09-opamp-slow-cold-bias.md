# Floating-pair bias stack too tall at ss and -40 C

**What failed.** At ss, 1.62 V, -40 C the floating PMOS stack needed 1.57 V and pushed its sink to 46 mV.

**Fix.** The floating PMOS and its replica sit in their own wells with body to source, 12/1.
