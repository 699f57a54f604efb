# Output gates floating in sleep

**What failed.** With no bias current the output NMOS gate floated to VDD.

**Fix.** A sleep detector (an NMOS gated by IB against a weak pull-up, then an inverter) clamps all four output gates. At ff and 125 C the sleep current is still 6.3 uA from the wide lvt output PMOS.
