# Op-amp top sources in triode at ff and 125 C

**What failed.** With an 80/0.35 output PMOS, Vsg fell to 0.12 V at ff and 125 C, the top PMOS sources entered triode and the gain and output common mode collapsed (55 dB, 0.34 V).

**Fix.** The output PMOS is 32/0.5 (Vsg at least 0.36 V there) and the top sources are 39/6 for output resistance, which gives 62.5 dB into the 3.2 kOhm load at ff and 125 C.
