Design review
=============

The plan was reviewed twice before and during the first build. The table below keeps each
finding, how serious it was, what was changed, and the run that answers it. Figures are from the
schematic (no layout is drawn yet) at the typical corner unless the run names another; each names
the bench that made it. "Not run yet" says why.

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
   * - R4
     - With a constant IREF the code map is off-centre and misses the range rows.
     - high
     - PTAT IREF; W/L of 0.69 for the typical trim near code 36.
     - Range bench, forced through TM: code 0 gives 87.8 to 105.2 kHz and code 63 297.5 to
       362.6 kHz over the three corners; the cal bench trims to code 36 at tt, 34 at slow_cold
       and 40 at fast_hot. The crossing runs (ss, 125 C, R low, C high; ff, -40 C,
       R high, C low) are not run yet.
   * - R5
     - The input quad leaves triode at the top of the input common mode at ss, -40 C, 1.62 V.
     - medium
     - Vov of the VC2 device held at 0.27 V or more; the bias makes it from a flat node.
     - THD bench at 400 mVpp: -59.8 dB at tt and fast_hot, -55.9 dB at slow_cold. A slow_cold
       run with the input common mode at VCM + 50 mV is not run yet.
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
