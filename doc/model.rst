pontune model
=============

The model in model/pontune.py predicts what the calibration does at a corner: the code that the
master and comparator settle on, the filter's corner at that code, the distortion of the quads,
and the spread of the trimmed corner under mismatch. It takes every parameter from short block
runs at the same corner (benches/model_blocks.cir), so a change in a cell shows up in the model
at the next run, and the model bench holds it against the transistors in CI. The records too
long for CI are in `doc/model/records.rst`_ (made by ``make model``).

.. _doc/model/records.rst: model/records.rst

Equations
---------

Voltages are differential and admittances are per side, so every equation reads as a half
circuit.

Quads. Each quad passes G = (W/L) uCox (VC1 - VC2) between its input and output, with
W/L = 20.3/29.4 for Gin, Gfb, G2 and the master, and 28.7/29.4 for GQ. Each of its terminals
sees r G, with r = (g1 + g2)/G = 1 + 2 Vov/dV, so a quad is the two-port
i_in = G (r v_in - v_out), i_out = G (r v_out - v_in). The differential current into a virtual
ground carries a residual third-order term, G v (1 + k3 v^2). The block run sweeps six quads on
taps 0 to 63. uCox is fitted as u0 (1 + s dV), r as a + b/dV, and k3 is the mean over codes 32,
40 and 48, the codes in use at the three corners. Each terminal also carries the gate
capacitance of its two devices, Ct, from an ac run.

Op-amp. A(s) = A0 (1 + s/wz) / ((1 + s A0/wt)(1 + s/w2)(1 + s/w3)): a dominant pole at wt/A0,
where wt is the gain times frequency at 1 MHz, then a zero and two poles above wt, fitted to the
gain from 2 MHz down to a gain of 0.3. The op-amp is measured twice, loaded as integrator 2's
op-amp and as the master's (design note on the op-amp's load in the model).

Biquad. Integrator 1 sums Gin from the input, GQ and Gfb from the outputs with their wires
crossed, and r G of all three, into its virtual ground X1, with 3 Ct, the op-amp's input
capacitance and 90 fF of wiring. Each integrator is non-inverting in differential terms,
vO = A vX, with C and its lead resistor Rz from X to -vO. Integrator 2 takes G2 from integrator 1.
The source reaches the input quad through 1 kOhm a side. Solving the three nodes I, X1, X2 over
frequency gives H(f), and the corner is its -3 dB point. With an ideal op-amp and no parasitics
this reduces to the textbook Tow-Thomas, w0 = sqrt(Gfb G2)/C and Q = sqrt(Gfb G2)/GQ, which the
tests check.

Master and search. The master's quad integrates the ladder's Va (measured with the quad loading
it) into C for one clock period, behind an auto-zero capacitor of 40 pF that shares the
op-amp's input with its input capacitance. The states are the virtual ground and the op-amp's
three, and the system is linear, so each phase is one matrix exponential. Vo is read when the
comparator decides, 1.63 us after integration starts, and the bit is cleared when Vo > Vb. The
ramp loses about r G / (C wt) to the r G load on a virtual ground that lags the ramp, 5% at tt
and 8% at slow_cold, which is why the op-amp's mid-band gain matters. The six-step search is the
logic's: from the MSB, a bit is kept while Vo stays below Vb.

Distortion. The biquad is run in time with ideal integrators and third-order quads, and THD is
the harmonic sum from the output's spectrum. The input and feedback quads' third harmonics
nearly cancel, since at 20 kHz the output follows the input within 8 degrees.

Mismatch. Each instance draws the VT of every quad device from the kit's figure for
nfet_01v8_lvt (5.46 mV um over sqrt(W L)). Each device is a series pair of 20.3 x 14.7 um
halves, and G takes half the sum of four devices, so sigma(G)/G = sigma(VT) / (sqrt(2) dV) for
one half's sigma(VT). The four filter quads and the master's quad draw independently. The MIM
capacitors draw 4.7e-3 / sqrt(W L) per 50 x 50 um unit, four units a side. Every res_high_po of
the tap string draws its body (2.06e-2 / sqrt(W L)) and head (6.3e-2 / sqrt(W)) from the kit's
figures, read from cells/string.spice, and I_S draws from its two mirrors (sqrt(2) sigma(VT)
2/Vov, with the sizes of the bias cell, 1.2% in all). The string and I_S move every tap for the
master and the filter alike, so they decide which code an instance lands on but not the error
between the two; without them every instance would land on the nominal code. The comparator's
offset is the 0.18 mV sigma measured on its transistors (benches/blocks/strongarm_offset.sp, 30
samples at tt), since its auto-zero leaves no figure that the kit gives directly. The ladder's
resistor mismatch and the master op-amp's residual offset are not drawn.

Model bench
-----------

The model bench (benches/model.py) runs at every corner in CI. It runs the block deck, fits the
parameters and writes them to model_parameters.json in its run folder, then trims in the model.
For its transistor reference it runs the calibration side of the core with the logic through
d_cosim from power-up (benches/model_search.cir: bias, string, selector M, ladder, master and
comparator, with the filter's measured load on VB, VCM and tap T32), which makes the same six
decisions as the whole circuit in about a minute, and then takes the filter's ac at the code the
transistors found. It prints the model's and the transistors' codes and corners, each trial's Vo
against Vb on both, the fitted parameters, and model.trim_error_pct, the model's trimmed corner
against the transistors', which the row model_agreement holds to 2%.

Agreement
---------

In the ``make model`` run named in the records (commit ff5472a), the model trims to the
transistors' code at tt, slow_cold and fast_hot (37, 33, 44), and each trial's Vo - Vb agrees
within 0.6% of Vb. trim_error_pct is 0.57, 0.35 and 0.73%, and all of it is the filter: the
model's corner at the transistors' code sits 0.4 to 0.8% below theirs (200.49 against
201.63 kHz at tt). About 0.3% of that is integrator 1's layout, which the transistors see
extracted and the model does not: at tt the schematic gives 201.10 kHz at code 37 against
201.65 kHz extracted (model bench through ``signoff sim --schematic``). The rest is the op-amp's
in-circuit load, which differs between the two integrators while the model takes integrator 2's
for both.

The model's THD has only the quads' cubic term. At tt it gives -61.0 dB at 400 mVpp against
the transistors' -60.7 dB, and -44.2 against -46.5 dB at 1 Vpp; at 100 mVpp it gives -85.3 dB
where the transistors give -73.9 dB, since what is left there comes from the op-amps and the
common-mode loops, which the model leaves out.

The trimmed corner's spread is set by where the search's threshold falls between two codes 2%
apart, more than by the error between master and filter. The first yield run drew only the quads,
capacitors and comparator, and every instance landed on the nominal code with a sigma of 0.2 to
0.3%, while the transistor mismatch samples of the whole run then in hand (commit 3fbdfc0) spread
over two codes and from 199.8 to 204.8 kHz. Those samples showed why: at a fixed code their
filter corner moved by up to 1.5%, which only something common to master and filter can do, and
I_S and the tap string are that. With those drawn, the model's instances spread over codes 35 to
39 at tt with a sigma of 0.63% (0.69% at slow_cold, 0.57% at fast_hot), and all 600 stay within
194 to 206 kHz. The datasheet's histogram of the trimmed corner sets the 600 instances beside the
15 transistor samples of the run it names. The model's instances centre about 0.6% lower, as its
corner at a fixed code does.
