# Ladder top resistor beyond the kit's current density

**What failed.** The ladder's current is set by its top resistor, from the enable switch to VBP,
and that resistor was one res_high_po unit of 5.73 by 5.34 um. From Va in the cal runs it carried
2.8 mA at slow_cold, 3.5 mA at tt and 4.3 mA at fast_hot, 0.5 to 0.75 mA per um of width and 3 to
6 mW in about 30 um2 while BUSY. The device details of the SKY130 PDK (P+ poly precision resistors,
operating ranges) give valid models up to 500 uA per um of width and prefer 100 uA per um or less.
The README also gave the ladder current as 2 mA in one place and 3 mA in another, and neither
figure was measured.

**Fix.** The top is now ten banks in series of ten units in parallel (tools/ladder.py), the same
resistance as one unit, so Va and the ladder current do not change and each unit carries a tenth of
it: about 60 uA per um of width at tt and under 80 uA per um at the highest current the corners
allow (ff, 1.98 V, res low, -40 C, about 4.5 mA). Every other bank of the ladder carries the whole
current over 88 units or more. The cal bench now prints the supply current while BUSY
(cal.idd_busy_ua, reported row idd_busy): 4,253 uA at tt against 612 uA in normal operation, so
the ladder, master and comparator add about 3.6 mA, almost all of it the ladder's (cal bench,
schematic with integrator 1 extracted, after the bias's trim loop and the master's changes).
