# Plain 2 mA string cannot meet 50 Ohm per side

**What failed.** At 2 mA a simple string from the rails cannot reach a Thevenin resistance of 50 Ohm at taps 0.2 V from its end.

**Fix.** The current is raised slightly (2.1 mA) and the Vb taps sit on the Va taps, so a load shift of Va moves the ratio Vb/Va by (1 - Va/Vb) of it: Va shifts -0.49% with the master quad attached, the ratio +0.14% (benches/blocks/ladder_tb.sp, tt).
