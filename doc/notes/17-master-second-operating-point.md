# Master in auto-zero has a second DC solution

**What failed.** A DC operating point of the master in its reset phase can settle with both outputs at VDD, the PMOS input pair and the CMFB pair cut off, because the inputs are tied to the outputs.

**Fix.** Benches that put the master in reset start from a supply ramp (benches/blocks/master_tb.sp, the cal bench). The circuit itself starts from power-up with the master asleep and in reset; a start-up guarantee for this state is not shown yet.
