# Comparator threshold followed the previous decision

**What failed.** With a NAND set-reset latch on the StrongARM outputs, the threshold moved by 47 uV between a start with OUT low and one with OUT high (benches/blocks/strongarm_offset.sp, tt, no mismatch). A NAND input loads its node differently when the other input is high, so the two latch outputs saw unequal capacitance that depended on the stored bit.

**Fix.** Each latch output drives one inverter, and a NOR set-reset latch follows the inverters. The threshold is now the same from either state.
