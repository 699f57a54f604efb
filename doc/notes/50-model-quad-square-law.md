# Model: quad law fitted without its |v| term

The model took each quad's current as G v (1 + a3 v^2), fitted to the odd part of the input
sweep from 40 to 300 mV. Its THD at tt came out -85.3 dB at 100 mVpp where the thd bench on the
transistors gives -73.9 dB, and the transistors' THD rose about 6.6 dB per doubling from 100 to
400 mVpp where a cubic term rises 12 dB. The model's filter corner also sat 0.4 to 0.8% below the
transistors' at the same code.

Cause: the odd part of the quad's current over v falls linearly with |v| down to 5 mV (a finer
sweep at tt, code 32: 24.369 uS at 5 mV, 24.319 uS at 40 mV), and the quad's small-signal G from an
ac run is 24.377 uS. A quadratic in v^2 cannot follow a slope at v = 0, so it put G 0.35% low and
made the whole curvature cubic. The |v| term comes from the mobility's dependence on the gate
drive from the source, which changes sides with the sign of v.

Fix: the fit is a quadratic in |v|, G (1 + a2 |v| + a3 v^2), with a2 = -0.048/V and
a3 = -0.082/V^2 at tt, and its residual is 15 times smaller. The model's THD is now -74.5, -59.9
and -47.9 dB at 100, 400 and 1000 mVpp (transistors -73.9, -60.7, -46.5), and its trimmed corner
is within 0.22% of the transistors' at tt, 0.002% at slow_cold and 0.04% at fast_hot.
