# Model: op-amp fitted under the wrong load

The first model bench fitted the op-amp from an open-loop run into 16 pF and 3.2 kOhm a side, the
worst load of the plan, and modelled it as two poles through the measured unity-gain crossing.
Against the transistors' own trim search (benches/model_search.cir, schematic) it went wrong
three ways:

- The two-pole fit put the gain at 1 MHz 50% high, because the Miller zero lifts the crossing
  to 34 MHz while the mid-band gain-bandwidth is 21.7 MHz (tt). The master's ramp then lost too
  little to the r G load on its virtual ground, and Vo at code 37 came out 2.5% high.
- The 3.2 kOhm load halved the DC gain (4,280 for 7,816 in place), and the filter's corner came
  out 1.1% low at every code at tt.
- One op-amp fit served both the filter and the master, but the master's op-amp drives only its
  capacitors and the comparator, no quad. Under the filter's load the model lost 9% of the
  master's ramp at slow_cold where the transistors lose about 8%, so every trial margin was 1%
  low and the model trimmed to code 34 where the transistors trim to 33.

Fix: the mid-band unity-gain frequency is read at 1 MHz, and a zero and two poles above it are
fitted to the gain from 2 MHz to where it falls to 0.3. The block run measures the op-amp twice,
once loaded as integrator 2's op-amp (its capacitor and lead resistor into a held virtual ground,
the feedback quad's inputs, 2 pF) and once as the master's (its capacitors through the reset
switches, the comparator's wiring). The model now trims to the transistors' code at tt,
slow_cold and fast_hot, with every trial margin within 0.6% of theirs.
