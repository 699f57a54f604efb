* Integrator 1 of the biquad with its three quads, the drawn core
.subckt integrator1 INP INN FBP FBN DRVP DRVN OUTP OUTN VC1 VC2 VCM IBOP IBCM VDD VSS
* DRVP, DRVN are the op-amp outputs and OUTP, OUTN everything they drive. The biquad joins them,
* and the stability bench breaks the loop between them. FBP, FBN take the filter output with its
* wires already crossed.

* input, damping and feedback quads into the virtual ground; the damping quad is 1.414 G and
* takes its own outputs crossed
xgin INP INN VGP VGN VC1 VC2 VSS quad w=20.3
xgq OUTN OUTP VGP VGN VC1 VC2 VSS quad w=28.7
xgfb FBP FBN VGP VGN VC1 VC2 VSS quad w=20.3

xop VGP VGN DRVP DRVN CMC IBOP VDD VSS opamp

* The CMFB holds the virtual grounds' common mode on VCM, and the outputs' common mode follows.
* The input and feedback quads push a common-mode current at twice the signal frequency into the
* virtual grounds. Left to ripple there, it turns the op-amp's offset into a second harmonic, so
* the ripple is moved to the outputs' common mode instead.
xcmfb VGP VGN VCM CMC IBCM VDD VSS cmfb

* 20 pF a side, four 5 pF units (2 fF/um2, 50 x 50 um), bottom plate toward the op-amp output
xcp1 VGP ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp2 VGP ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp3 VGP ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp4 VGP ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn1 VGN ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn2 VGN ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn3 VGN ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn4 VGN ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Lead resistors in series with the capacitors, Rz C = (1 + Cvg/C) / wt, with Cvg the 13.5 pF of the three quads and the op-amp
* input
* and wt the op-amp's mid-band unity-gain frequency (gm of the pair over the Miller capacitor,
* 21 MHz at 27 C). They cancel the phase lag that the finite wt gives each integrator, which
* would otherwise raise the filter's Q and its corner by about 1.5%, a shift the master does not
* see because it compares Vo only after the lag has settled.
xrzp ZN OUTN VSS sky130_fd_pr__res_high_po w=4 l=6.58 $ 637 Ohm
xrzn ZP OUTP VSS sky130_fd_pr__res_high_po w=4 l=6.58 $ matches xrzp
.ends integrator1
