# Master op-amp's outputs went to VDD asleep

**What failed.** After the first calibration the master slept with its outputs at 1.6 V instead of held low, and the calibration on RECAL at slow_cold then found code 63 (349.6 kHz) while the one at power-up found code 33 (198.2 kHz). The bias of the floating class-AB pair (vfn) floats when IB is dead and kept the 0.9 V it had while awake, so the floating NMOS conducted from the clamped PMOS gate to the clamped NMOS gate and pulled the output PMOS on. From power-up vfn starts at 0 V, which is why only the second calibration failed (cal bench, slow_cold, schematic).

**Fix.** Two more sleep clamps hold vfn at VSS and vfp at VDD while asleep. The outputs then sleep at 0 V at tt, slow_cold and fast_hot.
