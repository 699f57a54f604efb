# Stability bench tied the master's outputs to VCM in reset

**What failed.** The inductors that give the integrating master a DC operating point also shorted its offset capacitors in the reset phase, where the reset switches already tie the virtual grounds to the reference. The op-amp's outputs were then tied to VCM through the auto-zero switches, VCM collapsed to 2 mV and the reset loop gain read 0.01 (benches/stab.sp, tt).

**Fix.** A switch on INT takes the inductors out in the reset phase.
