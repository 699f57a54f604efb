# VCM drifting after power-up at fast_hot

**What failed.** At ff, 1.98 V, 125 C the startup bench found VCM 19 mV off its final value for 11.8 us after the supply ramp (limit 10 us). The master op-amp sleeps with its output stage clamped off, so leakage of the wide lvt output PMOS charged its outputs, and through the auto-zero switches its inputs, from 0.95 V to 1.6 V over about 15 us. The master's 10 pF offset capacitors coupled that drift into the X nodes, which the reset switches tie to VCM, and VCM has about 15 kOhm behind it.

**Fix.** While asleep the op-amp also pulls both outputs low through small NMOS (opamp.spice, xmcop and xmcon), so nothing moves after the ramp. The startup bench then gives 0.66 us at fast_hot.
