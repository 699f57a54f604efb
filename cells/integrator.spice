* Fully differential MOSFET-C integrator: op-amp, common-mode feedback, integrating capacitors
.subckt integrator VGP VGN DRVP DRVN OUTP OUTN VCM IBOP IBCM VDD VSS
* DRVP, DRVN are the op-amp outputs and OUTP, OUTN everything they drive. The level above joins
* them, and the stability bench breaks the loop between them.
xop VGP VGN DRVP DRVN CMC IBOP VDD VSS opamp
xcmfb OUTP OUTN VCM CMC IBCM VDD VSS cmfb

* 20 pF a side, four 5 pF units (2 fF/um2, 50 x 50 um) with the bottom plate on the op-amp output
xcp1 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp2 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp3 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp4 VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn1 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn2 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn3 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn4 VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=50 l=50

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
.ends integrator
