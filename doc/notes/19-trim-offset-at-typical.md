# Filter trimmed 4.7% high after the switch fix

**What failed.** With Vb/Va = 1.2713 the master's threshold mapped to a filter corner between 209 and 214 kHz at tt (code 38, 209.4 kHz). The master integrates about 4.5% less than Va*G*T/C of a replica quad (benches/blocks/master_tb.sp, tt: 0.2254 V against 0.2361 V), and the real op-amps lower the filter corner by 3.5% against ideal ones.

**Fix.** The ladder ratio is the fixed correction found at typical: Vb/Va = 1.2162 (tools/ladder.py). The causes of the 4.5% are not separated yet, so how the correction holds over corners is shown only by the trim row.

Later, this fitted ratio was dropped. Vb/Va now comes from the design equation alone, and the master and filter were made to agree instead (see "Ladder common mode followed the supply", "Master dumped its charge into VCM at wake" and "Filter and master saw different op-amp errors").
