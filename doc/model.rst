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
ground follows::

    i = G v (1 + a2 |v| + a3 v^2)

with a2 and a3 kept as square and cubic in the parameters. The a2 term is not analytic at v = 0. It comes from the devices' mobility, which depends on the
gate's drive from whichever terminal is the source, and the source changes sides as v changes
sign; a device drawn as a chain of eight short segments has about a quarter of the term that two
long halves gave. The block run sweeps six quads on taps 0 to 63 with their outputs at VCM, and the odd
part of the current over v, from 40 to 300 mV, is fitted as a quadratic in ``|v|``: at tt,
a2 = -0.012/V and a3 = -0.111/V^2 (``make model`` on commit 0164c8c), and the fit's G agrees with the quad's small-signal G of an
ac run within 0.04%. uCox is fitted as u0 (1 + s dV), r as a + b/dV, and a2 and a3 are the
means over codes 32, 40 and 48, the codes in use at the three corners. Each terminal also
carries the gate capacitance of its two devices, Ct, from an ac run.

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
it) into C for one clock period, with G (1 + a2 Va + a3 Va^2) from its law, behind an auto-zero
capacitor of 40 pF (its MIM units read from cells/master.spice) that shares the op-amp's input with its input capacitance. The states are the
virtual ground and the op-amp's three, and the system is linear, so each phase is one matrix
exponential. Vo is read when the comparator decides, 1.63 us after integration starts, and the
bit is cleared when Vo > Vb. The ramp loses about r G / (C wt) to the r G load on a virtual
ground that lags the ramp, 5% at tt and 8% at slow_cold, which is why the op-amp's mid-band gain
matters. The six-step search is the logic's: from the MSB, a bit is kept while Vo stays below Vb.

Three things set the master apart from an integrator on a still tap, and each is measured in a
block run at the corner:

- Vb is the ladder's with the master's input switches open, as in the hold cycle. While the quad
  integrates it draws r G Va from the Va taps, and the ladder's Vb then sits 0.15% lower at tt,
  but it is back within 0.01% when the comparator takes Vb at the end of its offset storage.
- The master's dV is not the tap's. As RST falls, the charge of the 80 um auto-zero switches takes
  the virtual ground's common mode down by about 40 mV for a few ns, and the quad's gates pull
  VC1M and VB with it through selector M and the string. Selector M also leaves part of the last
  code step on VC1M, and at slow_cold the bias's trim loop is still moving the taps when the
  search runs. The master integrates on

      dV_n = dV(code) (1 + k_n) + rho_n (dV(previous) - dV(code))

  for trial n of the search (n = 0 to 5), where dV(code) is the tap at DC and previous the code
  of trial n - 1. The tap deck (benches/model_tap.cir) runs the calibration side of the core
  without the logic through six trials with the search's timing and averages VC1M - VB over each
  integrate cycle. The model bench runs it on two searches, 32, 48, 40, 36, 38, 37 and 32, 16,
  24, 28, 26, 27, whose steps are opposite in every trial, and the two equations of each trial
  give k_n and rho_n. The first trial has no step and runs on the filter's tap, which the filter's
  quads hold through selector F. The steps of trial n are always 2^(5 - n) codes, so rho_n
  belongs to its trial and need not be linear in the step.
- The charge over a trial is not G Va T. After the integrate cycle the quad's input returns to
  VMID through the 1 um switch within a few ns and the quad passes that tail on, and the quad in
  the master passes a little less than the law at its Va. The window deck
  (benches/model_window.cir) runs the master alone with stiff Va, VMID and control voltages at
  code 37 for T = 1 us and for T = 0.5 us. Each Vo at the decision is a (T + tau), and the model
  does the same two trials with neither correction. The master's ramp is then a / a_model and
  its window 1 + (tau - tau_model)/T, and the model scales Va by both.

The taps come from the block deck's DC sweep. Its operating point before the sweep ends a 20 us
ramp, when the bias's trim loop still holds the taps up to 0.5% under DC at slow_cold.

Distortion. The biquad is run in time with ideal integrators and the quads' law, and THD is
the harmonic sum from the output's spectrum. For a quad input v = V sin(wt), the third harmonic
of the current is G (a2 8 V^2 / (15 pi) + a3 V^3 / 4), so the a2 term's THD rises 6 dB for each
doubling of the amplitude and the a3 term's 12 dB. With the parameters at tt the model's THD
rises 9.0 dB from 100 to 200 mVpp and 11.1 dB from 400 to 800 mVpp, so the a3 term sets it at
the rows' 400 mVpp. The input and feedback quads' third harmonics nearly cancel, since at
20 kHz the output follows the input within 8 degrees.

Mismatch. Every figure is the matching constant that ngspice draws here, from the global
parameters of the SKY130 continuous models ("Matching constants", sw_mm_*), over sqrt(W L) in um.
The kit's older per-device model files carry other figures (0.028 for cap_mim_m3_1, 0.03552 for
the res_high_po body), but the simulator does not load them, so the transistor samples do not
draw them either.

=================  ==========================================  ===============================
part               kit parameter                               figure
=================  ==========================================  ===============================
quad devices       sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt      5.456 mV um
I_S PMOS mirror    sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt      10.89 mV um
I_S NMOS mirror    sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt      5.456 mV um
MIM capacitor      sw_mm_cmim                                  4.7e-3 over sqrt(W L)
res_high_po body   sw_mm_sky130_fd_pr__res_high_po             2.06e-2 over sqrt(W L)
res_high_po head   sw_mm_sky130_fd_pr__res_generic_po_head     6.3e-2 over sqrt(W)
=================  ==========================================  ===============================

Each quad device is a chain of eight 20.3 x 3.675 um segments, and G takes half the sum of four
devices, so sigma(G)/G = sigma(VT) / (sqrt(8) dV) for one segment's sigma(VT). The four filter
quads and the master's quad draw independently. Each integrating capacitor is four 50 x 50 um
units that draw apart. Every res_high_po of the tap string draws its body and head, with the
sizes read from cells/string.spice. I_S draws from its two mirrors,
sigma(I)/I = sqrt(sum of (gm/ID sigma(VT))^2) over the four devices, with the sizes read from
cells/bias.spice and gm/ID of each mirror from the block run's operating point (4.8/V for the NMOS
and 14.0/V for the PMOS at tt, 0.92% in all, before the bias's trim loop). With the trim loop the
pairs that set I_S are xmn0 to xmn3 (the replica's sink) and xmpr to xmps (the replica to the
string's source). The string and I_S move
every tap for the master and the filter alike, so they decide which code an instance lands on
but not the error between the two. The comparator's offset is the 0.18 mV sigma measured on its
transistors (benches/blocks/strongarm_offset.sp, 30 samples at tt), since its auto-zero leaves no
figure that the kit gives directly. The ladder's resistor mismatch and the master op-amp's
residual offset are not drawn.

Model bench
-----------

The model bench (benches/model.py) runs at every corner in CI. It runs the block deck, fits the
parameters and writes them to model_parameters.json in its run folder, then trims in the model.
For its transistor reference it runs the calibration side of the core with the logic through
d_cosim from power-up (benches/model_search.cir: bias, string, selector M, ladder, master and
comparator, with the filter's measured load on VB, VCM and tap T32), which makes the same six
decisions as the whole circuit in about a minute, and then takes the filter's ac at the code the
transistors found. It prints the model's and the transistors' codes and corners, each trial's Vo
against Vb on both, the fitted parameters, model.code_difference (the model's code less the
transistors'), which the row model_code holds to 0, and model.trim_error_pct, the model's
trimmed corner against the transistors', which the row model_agreement holds to 2%. One code is
a 2% step, so a model one code off can still meet model_agreement, and model_code is the row
that catches it.

The transistors' Vo and Vb of each trial are read where the comparator takes them, 130 ns after
the strobe rises, at the end of its offset storage. At the strobe itself the ladder's Vb is
still recovering from the integrate cycle, and the storage's kick then moves it by about 0.06%.

Agreement
---------

The model bench at each corner in ``make model`` on commit 0164c8c (doc/model/records.rst;
schematic, integrator 1 extracted) gives:

=========  ==========  ===========  ===============  ================  ==============
corner     model code  transistor   model corner     transistor        trim error
                       code         (kHz)            corner (kHz)      (%)
=========  ==========  ===========  ===============  ================  ==============
tt         36          36           197.47           198.07            0.304
slow_cold  31          31           201.06           201.77            0.355
fast_hot   45          45           200.93           201.65            0.355
=========  ==========  ===========  ===============  ================  ==============

The last three trials' margins, (Vo - Vb)/Vb in %, transistors against model:

=========  =================  =================  =================
corner     trial 3            trial 4            trial 5
=========  =================  =================  =================
tt         -1.817 / -1.780    1.947 / 1.938      0.011 / 0.054
slow_cold  -5.793 / -5.787    -2.017 / -2.052    -0.161 / -0.148
fast_hot   -2.098 / -2.055    1.765 / 1.750      -0.146 / -0.106
=========  =================  =================  =================

The model follows the transistors' trial margins within 0.05% at all three corners, and
code_difference is 0 at all three. Its corner at the code found lies 0.30 to 0.36% under the
transistors'. That error is in the filter's corner, not in the search. The transistors see
integrator 1 extracted and the model does not: at tt the schematic gave 201.10 kHz at code 37
against 201.65 kHz extracted (model bench through ``signoff sim --schematic``, before the quads'
``|v|`` term and their segments). The model also takes integrator 2's op-amp load for both
integrators, and it holds the quads' common mode on VCM, where integrator 1's CMFB now holds its
virtual grounds 5.0, 9.5 and -0.1 mV off VCM at tt, slow_cold and fast_hot in the extracted layout
(note 58 in the design notes). No run has yet separated these. The parameters in model/params come
from the same ``make model``.

THD at tt, the model at its trimmed code 36 against the thd bench on the transistors at the code
nearest 200 kHz, 37 (``make model`` on commit 0164c8c; schematic, integrator 1 extracted):

===========  ==========  ===============
output mVpp  model (dB)  transistors (dB)
===========  ==========  ===============
100          -83.2       -83.6
400          -64.1       -68.1
1000         -49.3       -44.6
===========  ==========  ===============

The two agree at 100 mVpp. From there the transistors rise 15.5 dB to 400 mVpp and 23.6 dB on
to 1000 mVpp, the model 19.0 and 14.9 dB, so the model reads 4.0 dB high at 400 mVpp and 4.7 dB
low at 1000 mVpp. The law is fitted on quad voltages up to 300 mV; the difference is not placed
yet. At 400 mVpp the model gives -64.4 dB at slow_cold and -65.6 dB at fast_hot, where
a2 is +0.005/V and a3 -0.143/V^2.

Trim yield
----------

The trimmed corner's spread is set by where the search's threshold falls between two codes 2%
apart, more than by the error between master and filter. The first yield run drew only the
quads, capacitors and comparator, and every instance landed on the nominal code (note 40 in the
design notes). I_S and the tap string are common to master and filter, and with those drawn,
the 200 instances a corner of ``make model`` (doc/model/records.rst, seed 2026) spread with a
sigma of 0.71% at tt, 0.86% at slow_cold and 0.68% at fast_hot, all within 194 to 206 kHz.

The datasheet sets them beside the five transistor mismatch samples a corner of the whole run it
names. In the run that it names now (cal bench, schematic with integrator 1 extracted) the
model's mean lies 0.30% below the samples' mean at tt, 0.13% below at slow_cold and 0.47% below
at fast_hot, and the samples' own mean lies 0.82% above the transistors' corner without mismatch
at tt and 0.77% and 0.72% below it at slow_cold and fast_hot. Sample N takes seed N at every
corner (``.option seed`` in each sample's header), so the five samples are five draws, and their
mean has a standard error of about 0.3%. We state the offset and do not correct for it.

The samples lie within the instances' spread at each corner, from 197.59 to 201.64 kHz over the
three. The model does not draw the master op-amp's offset left after auto-zero or the ladder's
resistors, and both grew against Vb when Va was halved (design note on the trim threshold's
attempts); the comparator's 0.18 mV offset is drawn. A yield figure from the model is therefore
optimistic until those parts are drawn, and the trim_mismatch row of the whole run is the check.

Tests
-----

tests/test_model.py checks each equation against a value worked out by hand or by an
independent route (the op-amp's state form against its transfer function, THD against a
first-order perturbation of the quad law), and each fit on synthetic block runs with known
answers, where a missing or garbled file must raise the model's ModelError or the measurement's
MeasureError. To check that the tests would see a slip, each of the 38 one-line slips below was
applied to a scratch copy of the model, and the tests were run. Every slip fails at least one
test (first failing test named).

=============================================  =========  ================================================
slip                                           file       first failing test
=============================================  =========  ================================================
lead resistor's sign                           pontune    op_amp_lag_raises_q_and_lead_resistors_cancel_it
op-amp zero and second pole swapped            pontune    opamp_gain_is_its_equation
state-form factor inverted                     pontune    opamp_state_form_has_the_same_gain
uCox slope's sign                              pontune    conductance_follows_width_tap_and_mobility_slope
load ratio slope's sign                        pontune    load_ratio_follows_one_over_dv
GQ at the width of G                           pontune    response_of_an_ideal_circuit_is_butterworth
search keeps the bit on the wrong answer       pontune    search_finds_every_threshold
comparator offset's sign                       pontune    instance_comparator_offset_moves_the_threshold
master quad's a3 doubled                       pontune    master_ramp_takes_the_quad_law_at_va
THD a3 doubled                                 pontune    thd_follows_the_quad_law
THD a2 doubled                                 pontune    thd_follows_the_quad_law
THD amplitude doubled                          pontune    thd_of_linear_quads_is_nil_at_the_asked_amplitude
quad sigma doubled                             pontune    quad_sigma_follows_area_and_control_voltage
capacitor sigma doubled                        pontune    capacitor_sigma_of_four_units
capacitor sigma dropped from the filter        pontune    filter_and_master_errors_follow_their_draws
master capacitor's sign                        pontune    filter_and_master_errors_follow_their_draws
master quad error's sign                       pontune    filter_and_master_errors_follow_their_draws
mirror sigma doubled                           pontune    mirror_sigma_from_sizes_and_gm_per_id
mirror sigma dropped                           pontune    mirror_draw_scales_every_tap
resistor head mismatch dropped                 pontune    string_resistor_sigma_is_body_and_head
DRIVE doubled                                  fit        admittances_give_the_capacitances
VB's sign in the tap fit                       fit        taps_are_measured_from_vb
uCox slope's sign                              fit        parameters_of_a_whole_block_run
load ratio's sign                              fit        parameters_of_a_whole_block_run
output sweep's sign                            fit        quad_fit_recovers_conductance_law_and_ratio
a2's sign                                      fit        quad_fit_recovers_conductance_law_and_ratio
two capacitor units for four                   fit        parameters_of_a_whole_block_run
terminal capacitance not shared by the quads   fit        admittances_give_the_capacitances
mid-band gain read at 2 MHz                    fit        opamp_fit_recovers_gain_zero_and_poles
op-amp poles taken in either order             fit        opamp_fit_recovers_gain_zero_and_poles
residue's step taken the other way             pontune    master_tap_takes_the_trial_kick_and_the_step_left
kick of the trial before                       pontune    master_tap_takes_the_trial_kick_and_the_step_left
window dropped from the master                 pontune    ramp_and_window_scale_an_ideal_master
window's sign                                  pontune    ramp_and_window_from_two_trial_lengths
first trial's previous code 0                  pontune    search_passes_the_code_tried_before_and_the_trial_number
Vb under the quad's load                       fit        parameters_of_a_whole_block_run
taps from the sweep's first point              fit        taps_of_a_sweep_leave_out_its_first_point
transistors' Vo at the strobe                  search     decision_takes_vo_and_vb_after_the_storage
=============================================  =========  ================================================

Note that pytest.approx adds an absolute tolerance of 1e-12 by default, which swallows any
capacitance. The capacitance checks set abs=0, and without it the DRIVE slip passed.
