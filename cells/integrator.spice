* Fully differential MOSFET-C integrator: op-amp, common-mode feedback, integrating capacitors
.subckt integrator VGP VGN DRVP DRVN OUTP OUTN VCM IBOP IBCM VDD VSS
* DRVP, DRVN are the op-amp outputs and OUTP, OUTN everything they drive. The level above joins
* them, and the stability bench breaks the loop between them.
xop VGP VGN DRVP DRVN CMC IBOP VDD VSS opamp

* CMFB input through a resistive average
* Each CMFB pair alone rectifies the 100 mV swing of its output, and the 40 kHz common mode that
* the loop then drives onto the filter output upsets the cancellation of the feedback and input
* quads' third harmonic at the low end of the input common-mode range. The capacitors keep the
* average flat up to the common-mode crossover.
xrcsp OUTP CMS VSS sky130_fd_pr__res_high_po w=0.5 l=229 $ 150 kOhm
xrcsn OUTN CMS VSS sky130_fd_pr__res_high_po w=0.5 l=229 $ matches xrcsp
xccsp OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, well over the pair gates on CMS
xccsn OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matches xccsp
xcmfb CMS CMS VCM CMC IBCM VDD VSS cmfb

* 20 pF a side, four 5 pF units (2 fF/um2, 50 x 50 um), bottom plate toward the op-amp output
xcp1 VGP ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp2 VGP ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp3 VGP ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp4 VGP ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn1 VGN ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn2 VGN ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn3 VGN ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn4 VGN ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Lead resistors in series with the capacitors, Rz C = (1 + Cvg/C) / wt, with Cvg the 4.7 pF of its quad and the op-amp input
* and wt the op-amp's mid-band unity-gain frequency (gm of the pair over the Miller capacitor,
* 21 MHz at 27 C). They cancel the phase lag that the finite wt gives each integrator, which
* would otherwise raise the filter's Q and its corner by about 1.5%, a shift the master does not
* see because it compares Vo only after the lag has settled.
xrzp ZN OUTN VSS sky130_fd_pr__res_high_po w=4 l=4.49 $ 468 Ohm
xrzn ZP OUTP VSS sky130_fd_pr__res_high_po w=4 l=4.49 $ matches xrzp

* wire loads, the op-amp's and CMFB's pins included
cw1 VGP VSS 90f
cw2 VGN VSS 90f
cw3 DRVP VSS 40f
cw4 DRVN VSS 40f
cw5 OUTP VSS 100f
cw6 OUTN VSS 100f
cw7 CMC VSS 40f
cw8 IBOP VSS 20f
cw9 IBCM VSS 20f
cw10 VCM VSS 20f
cw11 ZP VSS 30f
cw12 ZN VSS 30f
cw13 CMS VSS 30f
.ends integrator
