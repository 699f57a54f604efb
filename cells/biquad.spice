* Two-integrator Tow-Thomas low-pass biquad, Gin = Gfb = G2 = G and GQ = 1.414 G
.subckt biquad INP INN OUTP OUTN DRV2P DRV2N OUT1P OUT1N DRV1P DRV1N VC1 VC2 VCM IB1 IB2 IB3 IB4 VDD VSS
* Each op-amp's outputs (DRV) are joined to their loads (OUT) at the top level, and the
* stability bench breaks the loops there.
* integrator 1 with its input, damping and feedback quads; the feedback wires are crossed here
* for the loop inversion
xint1 INP INN OUTN OUTP DRV1P DRV1N OUT1P OUT1N VC1 VC2 VCM IB1 IB2 VDD VSS integrator1

* integrator 2
xg2 OUT1P OUT1N VG2P VG2N VC1 VC2 VSS quad w=20.3
xint2 VG2P VG2N DRV2P DRV2N OUTP OUTN VCM IB3 IB4 VDD VSS integrator

* wire loads between the blocks, with the pins of quad G2
cw1 OUT1P VSS 90f
cw2 OUT1N VSS 90f
cw3 VG2P VSS 30f
cw4 VG2N VSS 30f
cw5 OUTP VSS 60f
cw6 OUTN VSS 60f
cw7 VC1 VSS 190f
cw8 VC2 VSS 190f
cw9 INP VSS 30f
cw10 INN VSS 30f
cw11 DRV1P VSS 20f
cw12 DRV1N VSS 20f
cw13 DRV2P VSS 20f
cw14 DRV2N VSS 20f
.ends biquad
