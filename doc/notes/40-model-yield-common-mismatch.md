# Model: trim yield without the mismatch that master and filter share

The first 200-instance yield run drew the VT of every quad device, the MIM capacitors and the
comparator's offset. Every instance at a corner landed on the nominal code, and the trimmed
corner spread with a sigma of only 0.2 to 0.3%. The transistor mismatch samples of the whole run
(cal bench, integrator 1 extracted) spread over two codes and from 199.8 to 204.8 kHz, and at a
fixed code their filter corner moved by up to 1.5%.

Cause: a move of the filter's corner at a fixed code that the search then follows can only come
from something that master and filter share. The taps dV = I_S R(code) are that: the two mirrors
between IREF and the string set I_S to about 1.2% (one sigma), and each res_high_po of the string
has its own body and head mismatch. The model drew neither, so its search never saw the code grid
move against its threshold.

Fix: each instance draws I_S from the two mirrors' sizes and every string resistor from the kit's
res_high_po figures, read from cells/string.spice, and scales the taps of master and filter alike.
The instances now spread over codes 35 to 39 at tt with a sigma of 0.63% (0.69% at slow_cold,
0.57% at fast_hot), all within 194 to 206 kHz (make model, doc/model/records.rst).
