# Vov drop that followed the PTAT current

**What failed.** With Vov made by a resistor on the PTAT current, Vov grew by about 0.2 V from -40 C to 125 C, and at ss, 125 C, 1.62 V, R high the string top rose to where the PMOS source feeding the string had no headroom.

**Fix.** The VB replica has its source on the flat node T instead of on VCM, so T - VCM (0.27 V, flat) forms the Vov drop and no resistor on the PTAT current is in the VB path. At ss, 125 C, 1.62 V, R high, VB is 1.08 V and the string top 1.43 V (block bench benches/blocks/bias_tb.sp, schematic).
