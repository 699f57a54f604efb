# Regulated ladder woke through VDD and leaked asleep

**What failed.** With the bottom device off while asleep, the ladder woke with its top switch on and nothing below, so every tap and VMID rose to VDD for about a microsecond, and the master parked on VMID followed. Holding the bottom device on instead made the leakage of the lvt top switch flow, 35 uA at tt, and then 5 uA flowed backwards through the common-mode pair from the pull-up on its output (benches/blocks/ladder_tb.sp).

**Fix.** Asleep, the bottom device's gate is held high by a long, weak PMOS, a series NMOS switch under it is open, the top switch is a standard-VT device 0.5 um long, and the mirror of the pair is held off. The ladder wakes from near VSS to VCM within 2 us with no excursion, and sleeps at 1 uA at tt.
