Design review
=============

The plan was reviewed twice before and during the first build, the landed circuit once more,
the model, its trim search and the logic's flow once they ran, and the signed-off circuit once
more before the modes. The tables keep each finding, how serious it was, what was changed, and the run that
answers it. Each figure names the bench that made it and whether it comes from the schematic or
from integrator 1 drawn and extracted; the corner is typical unless the run names another.
"Not run yet" says why. The first two tables keep the figures of their own time, and the rows
that later work answers say so at their end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A ladder on the 10 uA bias sags under the master quad's r*G load, by a share that differs
       at each corner, and the search runs to code 63.
     - high
     - Ladder of wide res_high_po units at 2.1 mA, on only while BUSY, with the Vb taps on the Va
       taps; master input switches of 60 um (about 10 Ohm).
     - benches/blocks/ladder_tb.sp, tt: with the master quad attached Va moves -0.49% and Vb/Va
       +0.14%, Thevenin 36 Ohm a side (-0.53% and -0.42% of Va at slow_cold and fast_hot). Cal
       bench: code 36, 201.4 kHz at tt, so ``trim_typical`` is met; 206.2 kHz at slow_cold and
       191.6 kHz at fast_hot, so ``trim`` is still open.
   * - R2
     - An op-amp offset at the master's virtual ground enters as (1 + 1.5 k r) Vos/Vb.
     - high
     - Auto-zero: in reset the op-amp closes on itself and stores its offset on 10 pF in series
       with its inputs, both plates of each integrating capacitor at VCM.
     - benches/blocks/master_offset.py, tt: 5 mV in series with INP moves Vo of a trial by
       -0.11% (limit 0.3%). ``trim_mismatch``: 7 of 15 samples outside 194 to 206 kHz, still open.
   * - R3
     - Quad mismatch moves the corner as 1.93 sigma(VT)/dV, with four independent quads.
     - high
     - Each quad device is two 300 um2 halves in series (600 um2).
     - ``trim_mismatch`` (5 fixed-seed samples a corner): 190.2 to 214.5 kHz, open. The model's
       200-instance trim-yield run is not run yet, because the model is not built.
       Later: see the third review's rows on the master's error and the comparator; the
       trim_mismatch figure of the last whole run stands in the README's table.
   * - R4
     - With a constant IREF the code map is off-centre and misses the range rows.
     - high
     - PTAT IREF; W/L of 0.69 for the typical trim near code 36.
     - Range bench, forced through TM: code 0 gives 87.8 to 105.2 kHz and code 63 297.5 to
       362.6 kHz over the three corners; the cal bench trims to code 36 at tt, 34 at slow_cold
       and 40 at fast_hot. The crossing runs (ss, 125 C, R low, C high; ff, -40 C,
       R high, C low) are not run yet.
       Later: the crossings were run (third review, crossings): the trimmed corner is 199.2
       to 203.2 kHz at ss with R and C low, ff with R and C high, ff at 1.62 V and 125 C, and
       tt at 1.62 and 1.98 V, codes 35 to 45.
   * - R5
     - The input quad leaves triode at the top of the input common mode at ss, -40 C, 1.62 V.
     - medium
     - Vov of the VC2 device held at 0.27 V or more; the bias makes it from a flat node.
     - THD bench at 400 mVpp: -59.8 dB at tt and fast_hot, -55.9 dB at slow_cold. A slow_cold
       run with the input common mode at VCM + 50 mV is not run yet.
       Later: THD at slow_cold with the input common mode at VCM + 50 mV is -59.2 dB; at
       VCM - 50 mV it is -53.3 dB, which misses (third review, crossings).
   * - R6
     - Standard-VT stacks do not fit at 1.62 V and -40 C.
     - high
     - pfet_01v8_lvt input, CMFB and class-AB devices.
     - The stab bench prints the saturation margin of each op-amp stack: at tt input 0.60 V,
       tail 0.64 V, sink 0.14 V, cascode 0.19 V, top 0.38 V, output 1.35 / 0.24 V; at slow_cold,
       by hand, sink 0.18 V and tail 0.36 V. The rows at slow_cold are in the whole run.
   * - R7
     - Selector M may not settle the master's 10 pF of VC1 within one cycle.
     - high
     - Four-cycle trials (two of reset while selector M settles, 30 cycles in all), and the
       first trial code set during the wake cycles.
     - benches/blocks/selector_tb.sp, code 0 to 63 to 0.1%: 2.42 us at tt, 2.63 us at ss,
       -40 C, 1.98 V, R high and 2.58 us at slow_cold (63 to 0: 1.36, 1.41 and 1.42 us). A
       search step is at most half of that step. Cal bench, tt: 30 cycles.
       Later: master_error.py shows selector M settled within 0.2 mV at tt and 0.9 mV at
       fast_hot after a 16-code step; the larger offsets seen first came from VCM disturbed by
       the master, not from the selector (third review).
   * - R8
     - The noise budget left out the quads' own channel noise (r times a resistor's).
     - high
     - Budget with r; op-amp noise target of 10 nV/rtHz.
     - Noise bench at 125 C: 193 uVrms at tt, 182 at slow_cold and 206 at fast_hot, which
       misses the 150 uVrms limit. Shares of the output noise power at tt: op-amps 77.6%,
       quads 22.4%. The poly resistors of the bias and the
       string do show thermal noise in the per-device list, but their share at the output is
       below 0.001%. The op-amp measures about 19.5 nV/rtHz white with a flicker corner near
       50 to 100 kHz (benches/blocks/opamp_ac.sp), twice its target.
   * - R9
     - The op-amp current ignored its real loads.
     - high
     - 16 pF and 3.2 kOhm a side in the op-amp's design loads; class-AB output at 64 uA a side.
     - Stab bench, every loop with its own quads and capacitors, over the three corners:
       filter op-amp 1 76.7 deg or more, op-amp 2 61.9, master integrating 59.0, master in
       auto-zero 44.6 to 46.5 deg (30.4 deg at tt before its switches were widened); common mode
       59.8 deg or more. The differential row misses on the master's auto-zero loop. Cal bench,
       tt: 540 uA.
   * - R10
     - Calibration can start before the bias has settled.
     - medium
     - RST_N low for 10 us after VDD is good; three wake cycles before the first trial.
     - Startup bench: every bias and common mode within 1% of its final value 1.3 us after the
       20 us ramp at tt, 2.8 us at slow_cold and 0.66 us at fast_hot (11.8 us at fast_hot before
       the asleep master op-amp held its outputs low). The cal bench ramps the supply over 20 us
       and releases RST_N 10 us later.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A Vov drop made by a resistor on the PTAT current grows hot, so at ss, 125 C, 1.62 V,
       R high the string top would rise to about 1.63 V and starve the PMOS source feeding it.
     - high
     - The VB replica has its source on a flat node T (about 0.57 V), and the flat drop T - VCM
       forms Vov, so no PTAT current sets it.
     - Own row ``string_headroom_hot`` (benches/headroom.sp at slow_cold and 125 C): VB 1.08 V,
       string top 1.43 V, 61 mV of saturation margin left on the source.
   * - 2
     - The 1 kOhm source resistance and the quads' r*G input load lower the THD test amplitude
       by up to 14%, so a too-small output would make THD look 2.7 dB better.
     - medium
     - The THD bench sets the source from the measured output fundamental and fails when it
       stays more than 1% below 400 mVpp.
     - Own row ``thd_drive``. THD bench, tt: 456 mVpp at the source for 400.0 mVpp at the output.
   * - 3
     - RECAL was neither level nor edge, with no minimum width; a held RECAL could restart the
       calibration for ever with the 2 mA ladder on.
     - medium
     - One calibration for each rising edge of RECAL seen while idle, high and low for at least
       two clock cycles; an edge during a calibration is dropped.
     - ``logic_bench``: the testbench holds RECAL high for 40 cycles past a run and counts one
       run, and sends an edge during a calibration and counts one run.

Third review
------------

The landed circuit trimmed to 191.6 kHz at fast_hot and 206.2 kHz at slow_cold, and its corner
moved about 5% across the supply range. This review worked the master's error into its causes
with benches/blocks/master_error.py (schematic), which runs one master trial on the whole core
and makes one part ideal at a time, and compares the filter's corner with G / (2 pi C) of the
same quads. Unless a row says otherwise, its figures come from that bench or from the cal bench
on the schematic; the whole-run figures are in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - T1
     - Supply-dependent trim: the ladder's common mode is a fixed fraction of VDD (262 mV at
       slow_cold, 336 mV at fast_hot), VCM is flat at 0.30 V, and each integration stepped the
       master quad's common mode. The master's Vo moved by 0.1 to 0.15% for each millivolt.
     - high
     - A differential-difference pair regulates the ladder's midpoint onto VCM through its
       bottom device; the ladder wakes from VSS; the master resets and parks on that midpoint
       (VMID) instead of VCM.
     - ladder_tb.sp: common mode within 0.4 mV of VCM at tt, ss and ff, 1.62 and 1.98 V.
       master_error.py: ladder share -7.8% (slow_cold) and +4.1% (fast_hot) before, under 0.4%
       after at every case. Cal bench: 202.3 kHz at 1.62 V and 200.3 kHz at 1.98 V (tt).
   * - T2
     - The master's error budget: Vo read 5.3 to 16.5% below Va G T / C, and the terms did not
       follow the filter's. The largest were the op-amp's finite gain-bandwidth (-3 to -8%),
       the ladder's common mode, VCM pushed by the master's own charge at wake (VCM reached
       0.50 V at slow_cold), the quad's lower G at Va = 0.1 V (-0.5 to -0.8%) and the ladder's
       source resistance (-0.3 to -0.7%).
     - high
     - Vb/Va from the design equation alone (1.2691, built 1.2697); VMID for the master; lead
       resistors in series with the filter's integrating capacitors, sized Rz C = (1 + Cvg/C)
       / wt, which cancel the phase lag that raises the filter's Q while the master compares
       only after it has settled.
     - master_error.py, tracked corner against the design's 202.1 kHz: 206.6 to 208.0 kHz
       before the lead resistors, 202.2 (slow_cold), 203.3 (tt), 203.4 (tt, 1.98 V) and 205.1
       kHz (fast_hot) after. Cal bench: 201.1 kHz (tt), 198.2 (slow_cold), 203.1 (fast_hot).
       The remaining spread, largest at fast_hot, is the master's op-amp error against
       integrator 2's together with the quad's G at Va; it is not fitted away.
   * - T3
     - Comparator offset of 1 to 5 mV in some mismatch samples (sigma about 2.2 mV over ten
       seeds), against a threshold near 0.25 V then and 0.13 V now that Va is 0.1 V.
     - high
     - A preamplifier with offset storage ahead of an NMOS StrongARM, all powered only while
       the strobe is high: for 130 ns the 2 pF plates sit on the Vb taps while each
       preamplifier gate is tied to its drain, then the plates move to the master output and
       the latch fires on about 19 times the difference.
     - benches/blocks/strongarm_offset.sp, ten-decision search: sigma 0.18 mV over 30 samples
       at tt, 0.22 mV (slow_cold) and 0.28 mV (fast_hot) over 10 samples each; decision 154
       to 243 ns after the strobe at 1 mV overdrive. strongarm_tb.sp: no wrong decision at
       +-0.5 mV at any of the three corners, with the REF common mode at 0.26 and 0.34 V too.
   * - T4
     - Differential phase margin of 44.6 to 46.5 deg in the master's auto-zero phase.
     - high
     - The op-amp's Miller capacitors have series resistors whose zero holds the margin with
       beta near 1.
     - The stab bench on the core itself, tt: auto-zero loop 72.4 deg, integrating master 88.0,
       integrator 1 87.6, integrator 2 79.4; every corner in the whole run.
   * - T5
     - Output noise of 182 to 206 uVrms at 125 C against 150; the op-amps gave 78% of it.
     - high
     - Op-amp input pair at 60 uA and 600 um2, folding and CMC sinks degenerated in
       res_high_po, cascode bias by a diode (8.7 nV/rtHz, flicker corner 7 kHz).
     - Noise bench at 125 C, schematic op-amp: 119 (tt), 112 (slow_cold), 130 uVrms
       (fast_hot); the whole run's figures are in the README's table.
   * - T6
     - The stability bench typed out its own copy of the master, which had drifted (a 4 um
       input switch where the cell has 60 um), fed ideal 10 uA bias and invented 2 pF bottom
       plates, and named the kit by its path.
     - medium
     - Each op-amp's outputs (DRV) and its loads (OUT) are separate pins joined at the top
       level, and the stab bench (stab.cir) instantiates pontune_core with the breaks there. Only DC-only
       inductors, switched by the phase, reach into the master for the integrating phase's
       operating point.
     - The stab bench at tt: every loop of the filter and the master, on the bias block's own
       currents; integrator1's bench is the same deck, judged on its loop, on the extracted
       layout.
   * - T7
     - Calibration on RECAL after the master has slept was never run.
     - high
     - The cal bench runs a second calibration on RECAL and prints both codes; own row
       recal_repeat, at most one code apart. It found that the master's op-amp slept with its
       outputs at VDD after being awake (the floating class-AB bias kept its charge), so the
       RECAL calibration gave code 63 at slow_cold. Two sleep clamps now hold that bias off.
     - Cal bench: both calibrations give the same code at tt, slow_cold, fast_hot and at the
       five crossings below.
   * - T8
     - Crossings of the specification's ranges and the input common-mode range were not run.
     - medium
     - Run once, outside CI, through a scratch copy of the configuration with the crossings as
       corners (nothing committed). The THD miss at VCM - 50 mV stays as own row thd_input_cm,
       pending.
     - Cal (trimmed corner, code, RECAL code): ss R/C low 203.1 kHz (35, 35); ff R/C high
       199.2 kHz (42, 42); ff 1.62 V 125 C 203.2 kHz (45, 45); tt 1.62 V 202.3 kHz (38, 38);
       tt 1.98 V 200.3 kHz (36, 36). Range at ff 1.62 V 125 C: 85.2 to 284.9 kHz; at ss R/C
       low: 101.8 to 349.5 kHz. Stab: pm_dm 58.8 deg (ff 1.62 V 125 C), 57.7 (ff R/C high),
       72.9 (tt 1.62 V), 71.7 (tt 1.98 V); at ss R/C low the filter loops and the integrating
       master have 70.5 deg or more, but the reset phase's DC operating point lands in the
       master's dead state (its op-amp with outputs at VDD), which the transient benches never
       reach, so that one loop was not measured there. THD at slow_cold: -59.2 dB at VCM +
       50 mV, -53.3 dB at VCM - 50 mV (limit -54), where integrator 1's output carries -45 dB
       of third harmonic while the input is clean (-69.7 dB). Later answered by linear
       common-mode sensing in integrator 2 (design note on THD at the low end of the input
       common-mode range): thd at slow_cold gives -55.3 dB at VCM - 50 mV and -60.5 dB at
       VCM + 50 mV, integrator 1 extracted.

Fourth review
-------------

The model, the transistors' own trim search beside it, the logic's flow and the change to
integrator 2's common-mode feedback were reviewed in the same way once they ran. Figures come
from the model bench (benches/model.py) and the thd bench through ``signoff sim``, integrator 1
extracted, unless a row says otherwise; the whole-run figures are in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - U1
     - The codes step the corner by 2%, the model_agreement limit, so a model that picks a
       code one below the transistors' fails the row even where its corner at each code is
       right. The model's master must then match the transistors' Vo against Vb to a fraction
       of a percent, where the op-amp alone takes 5 to 9% off the ramp.
     - high
     - The master is modelled in time with the op-amp's measured gain (a dominant pole at the
       mid-band wt, then a zero and two poles), the quad's r G load and the auto-zero
       capacitor. The op-amp is measured under the master's own load (design note on the
       op-amp's load in the model).
     - The model bench prints each trial's Vo - Vb on both sides. Codes equal at tt, slow_cold
       and fast_hot; trial margins within 0.6% of Vb (records of ``make model``).
   * - U2
     - The transistors' search ran on the whole circuit in 6 CPU-minutes a corner, too long to
       run beside the cal bench in CI, and a reduced bench without the filter moved Vo by up to
       0.3% through the string's settling.
     - medium
     - The search bench runs the calibration side alone with the filter's measured load on VB,
       VCM and tap T32 (design note on the search bench's filter load).
     - Same six decisions and codes as the whole cal run at the three corners, Vo within 0.14%,
       about 70 CPU-seconds a corner.
   * - U3
     - At the low end of the input common-mode range, slow_cold missed THD (-53.3 dB): integrator
       2's CMFB pairs rectified the output swing, and the common mode that the loop drove onto
       the output upset the cancellation of the input and feedback quads' third harmonic.
     - high
     - Integrator 2's CMFB reads the output common mode through a resistive average (2 x 150
       kOhm, each bypassed by 0.5 pF). Integrator 1 and its layout are unchanged (design note
       on THD at the low end of the input common-mode range).
     - Own row thd_input_cm: -55.3 dB at VCM - 50 mV, -60.5 dB at VCM + 50 mV (slow_cold);
       stab at slow_cold and fast_hot at least 62.2 deg differential, 68.0 deg common mode.
   * - U4
     - The flow's stock report gives one worst slack over both corners, so a miss at one corner
       could hide behind the other's figure, and make lvs fails as installed.
     - low
     - A hook after the final report writes each corner's worst setup and hold slack; the flow
       bench reads both and says that LVS is not run.
     - flow.setup_slack_ns and flow.hold_slack_ns, the worst of slow and fast; report readers
       tested on own excerpts (tests/test_flow.py).

Fifth review
------------

The signed-off circuit was read again, netlists and reruns of its decks, before the modes were
added. Each finding below could let a part pass CI and miss its corner in a system. Figures come
from ``signoff sim`` of the bench named, schematic with integrator 1 extracted, at tt, slow_cold
and fast_hot in that order, unless a row says otherwise; the whole-run figures are in the README's
table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - The trim window sat high. From the trial margins the search's threshold was 204.0,
       202.1 and 205.0 kHz against 202.0 kHz by design, so at fast_hot every part landed in 201 to
       205 kHz and mismatch samples reached 204.8 kHz.
     - high
     - Three causes removed or taken into the design equation (design notes on the trim window
       and on the threshold's attempts): 40 pF auto-zero capacitors, so the op-amp's input
       capacitance takes a quarter of the loop gain it took; a scaled replica of integrator 2's
       load on the master's op-amp; and the quad's chord conductance at Va, which falls under
       its small-signal G in proportion to Va. Va is halved to about 60 mV, and the ladder ratio
       takes the middle of the remaining 0.26 to 0.40% off.
     - Own row trim_threshold (cal bench): 203.9 kHz at tt after the first two changes; 202.42,
       201.59 and 203.25 kHz with the chord taken off at the full Va; 201.79, 201.31 and
       202.47 kHz with Va halved, margins read 10 ns before the strobe. Read where the comparator
       takes them, 130 ns after it: 201.95, 201.48 and 202.60 kHz (whole run of commit 3b5e69e).
   * - V2
     - VC1 - VC2 followed the supply: at a fixed code the corner moved 2.94% (tt) from 1.62 to
       1.98 V, because the string's PMOS source worked at VDD minus the string top while its diode
       did not.
     - high
     - A replica of the string's source, its drain held at the string top by a small pair that
       trims the diode's current by up to half (design notes on the string current and on the
       trim loop's ringing).
     - Own row supply_shift (supply bench, ac at the code nearest 200 kHz): +2.94, +4.45, +1.89%
       before; -0.07, +0.30, -0.21% after. headroom.stop_margin_mv 14.5 mV (61 mV before).
   * - V3
     - The master had a DC solution with both op-amp outputs at VDD in reset, which a trial took
       for code 63, about 350 kHz, with nothing to leave it.
     - high
     - A high-threshold gate on the op-amp's inputs pulls its bias input low while either input
       sits near VDD; the sleep clamps then take the outputs down (design note on the master's
       dead state).
     - Own row master_start (from .ic at VDD on outputs and inputs): never recovered in 10 us
       before; 1.50, 1.40 and 1.70 us after (whole run of commit 37ac7e0), against the 3 us of
       the wake phase.
   * - V4
     - One res_high_po unit carried the whole ladder current, 2.8 to 4.3 mA, over the kit's
       500 uA per um and far over its preferred 100 uA per um; no row measured the current.
     - medium
     - Top resistor as ten banks of ten units, the same resistance (design note on the ladder's
       top resistor).
     - Reported row idd_busy (whole run of commit 37ac7e0): 4,332, 3,251 and 5,652 uA while
       BUSY, against 612, 418 and 933 uA in normal operation; about 65 uA per um of width in each
       top unit at tt.
   * - V5
     - CI took 31 min 49 s, and the modes add benches.
     - medium
     - The cal transient at reltol 1e-3, which takes a third of its time points away and moves
       each trial margin by under 10 uV; the 20 ns step limit stays (design note on the
       calibration transient's time).
     - One tt cal run: 6 min 44 s before, 4 min 4 s after, same code and trial margins within
       0.007% of Vb. With the code search of the thd, noise and supply benches cut from seven or
       eight sweeps to three or four, .ci/run in a fresh clone took 19 min 20 s on 8 cores at
       commit 37ac7e0 (pontune 1,111 s: rows 639 s, faults 471 s) and 21 min 23 s at commit
       2b2c36e (pontune 1,238 s: rows 728 s, faults 509 s), against 31 min 49 s before.
   * - V6
     - model_agreement (2%) could not see a model one code high, since one code is 1.92 to
       1.95%.
     - medium
     - Own row model_code on model.code_difference, 0 at every corner. The model's master now
       takes Vb where the comparator reads it, the dip and the left-over step of its control
       voltage in each trial, its integration window and the taps at DC, each from a block run
       (design notes on Vb under load and on the master's tap and window).
     - Model bench: code difference 0 at tt, slow_cold and fast_hot, the last three trials'
       margins within 0.06% of Vb of the transistors' (0.2% before, and -1 code at tt).
   * - V7
     - The model's yield centred 0.7 to 1.3% under the transistor samples it was set beside, and
       its mismatch figures looked low against the kit's files.
     - medium
     - The figures are the continuous models' matching constants, which ngspice draws here
       (sw_mm_cmim 4.7e-3, not the 0.028 of the kit's older MIM file, which is not loaded), now
       cited in the code. The I_S mirrors take gm/ID from the block run (14.0/V, not an assumed
       20/V). The rest of the offset is the five samples' own mean, which no zero-mean draw gives
       (design notes on the quad law and the mirror's gm/ID, doc/model.rst).
     - Yield of ``make model`` in doc/model/records.rst.
   * - V8
     - 21 of 27 one-line slips in the model passed every test.
     - medium
     - Tests on synthetic block runs with known answers for fit.taps, fit.admittances,
       fit.parameters and the THD; the model's own exception types.
     - 30 slips, each failing at least one test (doc/model.rst).
   * - V9
     - The model's THD was 11 dB low at 100 mVpp: it had only a cubic term, while the transistors'
       THD grows about 6.6 dB per doubling.
     - medium
     - The quads' law ``G v (1 + a2 |v| + a3 v^2)``, fitted on the quad input sweep (design note on
       the quad law).
     - THD at 100, 400 and 1000 mVpp in doc/model/records.rst.
   * - V10
     - The datasheet left out what a user needs: input resistance and the gain against the
       source, BUSY current, settling after a forced code, a step limit for the production test,
       area, power-down, output load, a recalibration rule.
     - medium
     - All in doc/datasheet.rst, from the whole run (new rows rin_kohm and idd_busy_ua of the cal
       bench, a code-step bench, tools/area.py).
     - make datasheet; reported rows code_settle_full_scale, code_settle_one_code, code_delay.
   * - V11
     - The start-up row names every bias current and output common mode, and the bench judged
       the total supply current.
     - low
     - The start-up bench probes I_S and IBF1 to IBF4 with 0 V sources in its own copy of the
       core (design note on the start-up bench's currents).
     - startup.settle_us 2.55, 6.14 and 0 us in the whole run of commit 37ac7e0, the tap
       difference last at tt and slow_cold (I_S 0.35 and 5.24 us).
   * - V12
     - THD on mismatch samples reached -46.97 dB: the op-amps' offsets broke the even-order
       cancellation.
     - high
     - Integrator 1's CMFB holds the virtual grounds; quads of eight segments (design note on THD
       on mismatch samples).
     - Own rows thd_mismatch and thd_input_cm_mismatch.
   * - V13
     - Integrator 2's differential margin was 53.27 deg at ss, R and C high, 125 C, 1.98 V, code 0.
     - medium
     - Met since V12's quads (design note on integrator 2's margin).
     - Own rows pm_differential_slow_hot, pm_common_slow_hot; make crossings.
   * - V14
     - The datasheet said a RECAL leaves the signal undisturbed, and never defined the corner.
     - medium
     - Output invalid while BUSY is high and microseconds after; corner is the −3 dB point against
       the 1 kHz gain.
     - Documents only.
