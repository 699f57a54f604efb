# Integrator 2's differential margin at slow, hot crossings

**What failed.** Before the segmented quads (note 58), integrator 2's differential loop kept 53.27,
55.15, 55.44 and 57.72 deg at codes 0, 32, 36 and 63 at ss, R and C high, 125 C, 1.98 V, against
55 deg (stab_codes bench on commit 2c3fb59, integrator 1 extracted, a scratch run not kept). The
stab bench ran code 36 at tt, slow_cold and fast_hot only, and the crossings of the design review
left out the slow transistors at 125 C, so no run had seen it.

**Cause.** The PTAT bias raises the loop's crossover by about half from -40 C to 125 C (28.1 to
43.5 MHz at ss, R and C high, 1.98 V, code 0, on commit 0d85f8c), towards the op-amp's higher poles,
and the slow transistors with high passives lose the most phase there. A lower code gives the
virtual ground less quad conductance and raises the crossover further: 44.7 MHz at code 0 in the
failing case.

**Fix.** The circuit already met it when the case was run again: the quads of eight 3.675 um
segments, put in for THD on mismatch samples, cut the loop's excess phase. At code 0 in the failing
case the loop gain is within 0.4 dB of before from 100 kHz to 63 MHz, and its phase at 44.7 MHz
went from -126.7 to -120.0 deg (-199.6 to -184.0 deg at 100 MHz): 61.58, 62.93, 63.15
and 64.82 deg at the four codes (commit 1ce4771, same bench and point). Nothing in the op-amp
changed.

What stays is the coverage that missed it:

- The stab bench takes the filter's loops in normal operation (BUSY low) as well as during a
  calibration, and the master in both phases. Its common-mode margins are 0.3 to 0.6 deg less with
  BUSY low; the differential ones are the same to 0.01 deg.
- The stab_codes bench runs it at codes 36, 0, 32 and 63, held by own rows at ss, R and C high,
  125 C, both supplies. With rows at fast_hot too (69.03 and 61.35 deg), the fresh-clone CI of
  commit af6d74e took 31.8 min against its 30, so fast_hot's codes are left to make crossings.
- make crossings runs stab_codes at all 20 crossings of process, passives, supply and temperature
  (doc/records/stab_crossings.rst). On commit 0d85f8c no loop missed at any crossing: the least
  differential margin is this case's 61.58 deg, and the least common-mode margin 60.74 deg, the
  master's reset loop at ff, R and C low, 1.62 V, -40 C.

To make the code sweep affordable, each break is four ports of an sp analysis, and the loop gain
comes from the port admittances (measure.port_loop_gain); one operating point serves a loop where
four ac sweeps each found their own. It agrees with the injection sweeps to 2e-6. The codes are
moved with alter from a nodeset that leaves out the code lines, their drivers, the selectors and
the taps: with those nodes, the operating point at tt, code 0 took 2089 Newton iterations in gmin
stepping from code 36's nodeset, and 10 without them.
