# Model: the master's tap and its integration window

With Vb taken in the hold cycle (note 52) the model found the transistors' code at tt, slow_cold
and fast_hot, but its trial margins still sat up to 0.15% from theirs, with a spread over the
trials that no constant could take out. A probe of the search bench (tt, slow_cold and fast_hot,
schematic, runs outside CI, not kept) held the model's master against the transistors' own
waveforms, and three effects turned up that the model did not have.

**The master's dV is not the tap's.** As RST falls, the charge of the 80 um auto-zero switches
takes the virtual ground's common mode down by about 40 mV for a few ns (tt). The quad's gates on
VC1M and VB follow it, VC1M - VB falls by 11% for about 0.1 us, and selector M and the string
take it back. Averaged over the integrate cycle the master's dV is 0.28% under the DC tap at tt.
Selector M also leaves about 1% of the last code step on VC1M, so a trial after a step up sees
less and one after a step down more. The first trial, on the filter's tap, loses almost nothing,
since the filter's 41 pF of quad gates sit on it through selector F.

**The charge over a trial is not G Va T.** After the integrate cycle the quad's input returns to
VMID through the 1 um switch over a few ns, and the quad passes that tail of Va into the virtual
ground. The master with stiff inputs at code 37 (two trials of 1 us and 0.5 us) gains 3.2 ns, or
0.32%, at each corner. Its ramp is also 0.15% under the model's at tt, with G, Va and the virtual
ground's lag all taken from the same run. A quad on the same DC levels passes the law's current
within 0.01%, so the 0.15% comes from the quad inside the master, and its cause was not found.

**The taps were not those the quads were swept on.** The block deck read the taps at its
operating point, which ends a 20 us ramp, and swept the quads in a DC sweep afterwards. At
slow_cold the bias's trim loop has not settled after 20 us, and the DC taps sit 0.5% higher, so
uCox came out 0.5% high. The DC sweep's first point still holds the operating point's taps.

A first tap deck took one residue for all trials from a step of five codes. At slow_cold it gave
2.9%, which put trial 1 (a step of 16 codes) 1% off: the share of a step that is left depends on
the step.

Fix: the taps are the median over the DC sweep. A tap deck (benches/model_tap.cir) runs six
trials of the calibration side with the search's timing, on two searches whose steps are
opposite in every trial, and gives each trial's kick and residue. A window deck
(benches/model_window.cir) gives the master's ramp and window. The equations are in the model
document ("Master and search").
