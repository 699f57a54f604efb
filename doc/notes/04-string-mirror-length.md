# String current source too short

**What failed.** With W/L = 40/4 the PMOS mirror feeding the string had a Vdsat of 0.25 V at ss and 125 C and starved under the string top.

**Fix.** W/L = 200/4 brings Vdsat to 0.10 to 0.13 V and the VDD sensitivity of I_S to 3.4% from 1.62 to 1.98 V at tt.
