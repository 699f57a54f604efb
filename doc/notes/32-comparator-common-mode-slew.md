# Common-mode slew during auto-zero stored as offset

**What failed.** The first auto-zeroed preamplifier had resistor loads and held its gates at VDD while CK was low. Without mismatch it showed -0.57 mV of offset (benches/blocks/strongarm_offset.sp, tt). The gates had to fall 0.6 V through the 2 pF plates within the auto-zero window, but only the tail current pulled them down, and the current still flowing at the end of the window dropped 2.5 mV across the REFP switch and 1.9 mV across the REFN switch, whose resistance differs at 0.425 V and 0.175 V. The plates stored that difference with the offset.

**Fix.** The loads are PMOS devices whose gates sit at the midpoint of the load resistors, a low impedance for the common mode only. While CK is low the gates and drains are held at VSS and the loads are off, so when CK rises the loads pull the common mode up from below, where they are strong, and they start from off, so it does not overshoot. The tail mirror uses small units so that its gate settles in 3 ns, and the REF switches are 4 um. At the end of the window the plate nodes are within 0.13 mV of the taps at all three corners, and the offset without mismatch is between -39 uV and +39 uV over the three corners.

A version that let the gates float at their auto-zero level while CK was low settled faster, but it left the gates with no DC path, and the operating point of the stability bench no longer converged.
