# Output common mode 30 mV low at 1.98 V

**What failed.** With the CMC sinks cut to 3 uA for noise, the output common mode sat 0.269 V at ss, 1.98 V, -40 C and 0.281 V at ff, 1.98 V, 125 C (opamp_ac.sp circuit). The CMC sinks carry the small difference between the tail and top currents and the fixed sinks, and the 60 uA tail grows with VDD. The CMFB pair must unbalance to supply that difference, and with a small mirror gain from its diode to the CMC sinks it needs tens of millivolts to do so. Degenerating the CMFB diode by 0.12 V, to match degenerated CMC sinks, lifted CMC to 0.66 V and put the CMFB pair at the edge of triode at ff and 125 C.

**Fix.** The CMC sinks are twice the CMFB diode (40/2, 10 uA) and both have a 50 mV source resistor, which leaves the CMFB pair 0.14 V of saturation margin at ff, 1.62 V, 125 C. The output common mode stays between 0.285 and 0.303 V at tt and at ss and ff with 1.62 V and 1.98 V at both temperature ends, and the CMC sinks give about 3% each of the op-amp's white noise.
