* Two-integrator Tow-Thomas low-pass biquad, Gin = Gfb = G2 = G and GQ = 1.414 G
.subckt biquad INP INN OUTP OUTN VC1 VC2 VCM IB1 IB2 IB3 IB4 VDD VSS
* input quad into integrator 1
xgin INP INN VG1P VG1N VC1 VC2 VSS quad w=20.3
* damping quad, its wires crossed to subtract the own output
xgq OUT1N OUT1P VG1P VG1N VC1 VC2 VSS quad w=28.7
* feedback quad from the filter output, its wires crossed for the loop inversion
xgfb OUTN OUTP VG1P VG1N VC1 VC2 VSS quad w=20.3
xint1 VG1P VG1N OUT1P OUT1N VCM IB1 IB2 VDD VSS integrator

* integrator 2
xg2 OUT1P OUT1N VG2P VG2N VC1 VC2 VSS quad w=20.3
xint2 VG2P VG2N OUTP OUTN VCM IB3 IB4 VDD VSS integrator

* wire loads
cw1 OUT1P VSS 60f
cw2 OUT1N VSS 60f
cw3 VC1 VSS 150f
cw4 VC2 VSS 150f
.ends biquad
