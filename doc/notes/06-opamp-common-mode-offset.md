# Op-amp output common mode 22 mV low

**What failed.** The CMC sinks needed more current than the CMFB load diode supplied, and the CMFB pair's gain is small, so the loop settled 22 mV low.

**Fix.** The sink and bias widths were re-centred; the output common mode is 0.299 V at tt (benches/stab.sp).
