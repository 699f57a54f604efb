# Trim search bench: the filter's load on the string

The model bench's transistor search runs the calibration side of the core alone, with the
filter left out. The first cut took the filter to load only VB and VCM. It found the same codes
as the whole cal run, but Vo was up to 0.3% off: through selector F (about 5 kOhm) the quads'
VC1 gates put about 41 pF on tap T32, the filter's code until the last decision, and without it
the string recovered faster from each step of selector M. Released 1 us after the supply ramp,
the first trial also saw the taps 0.8 mV low at slow_cold.

Fix: the deck carries the filter's load as measured by benches/blocks/filter_load.sp (40 pF on
VB, 90 fF on VCM, 5 kOhm and 41 pF on T32), and RST_N is released 5 us after the ramp. The slope
of Vo during integration then matches the whole run within 0.03% at the three corners, and Vo at
the strobe within 0.14%, the step of one timepoint in the integrate window.
