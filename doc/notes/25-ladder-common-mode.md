# Ladder common mode followed the supply

**What failed.** The reference ladder sat between VDD and VSS, so its common mode was a fixed fraction of the supply (262 mV at slow_cold, 336 mV at fast_hot) while VCM stays near 0.30 V. The master's quad idles at VCM, so each integration stepped its input common mode by up to 50 mV. The charge that step drives into the virtual grounds shifts the op-amp's input common mode, and its offset moves with it, about nine times amplified into Vo. The master read G 7.8% low at slow_cold and 4.1% high at fast_hot (benches/blocks/master_error.py, ladder share, schematic).

**Fix.** A differential-difference pair drives the ladder's bottom device so that (VAP + VAN)/2 equals VCM within 0.4 mV over the corners (benches/blocks/ladder_tb.sp). The ladder share is now under 0.4% at every corner, and most of what remains is its 14 Ohm source resistance.
