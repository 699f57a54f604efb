# Selector M does not settle in one clock cycle

**What failed.** The string is fed by a current source, so the Thevenin resistance of tap k is everything below it, about 23 kOhm at code 63 before the tree. Into the master's 10 pF of quad gate, code 0 to 63 took 2.4 us to settle to 0.1% (benches/blocks/selector_tb.sp, tt).

**Fix.** Trials take four cycles (two of reset while selector M settles), as the plan allows, for 30 cycles in all, and selector M is given the first trial code during the three wake cycles.
