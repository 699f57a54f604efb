# Stability bench tied the master's outputs to VCM in reset

**What failed.** The inductors that give the integrating master a DC operating point also shorted its offset capacitors in the reset phase, where the reset switches already tie the virtual grounds to the reference. The op-amp's outputs were then tied to VCM through the auto-zero switches, VCM collapsed to 2 mV and the reset loop gain read 0.01 (benches/stab.sp, tt).

**Fix.** A switch on INT takes the inductors out in the reset phase.

A second failure of the same bench followed. With the new comparator, the reset phase's operating point at slow_cold (and at ss with R and C low) came out with the master's op-amp dead, outputs at VDD and inputs at 1.2 V, where the pair is off; neither a nodeset nor gmin or source stepping reached the working solution, and a DC-only path from the op-amp inputs to VMID or VCM shifted the loop's crossover from 28 to 49 MHz by the current it forced. The reset phase's operating point now comes from 20 us of transient from rest (ngspice's optran), which finds the working solution as the circuit does after wake: 84.5 deg at slow_cold.
