* Fully differential MOSFET-C integrator: op-amp, common-mode feedback, integrating capacitors
.subckt integrator VGP VGN OUTP OUTN VCM IBOP IBCM VDD VSS
xop VGP VGN OUTP OUTN CMC IBOP VDD VSS opamp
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

* wire loads
cw1 VGP VSS 60f
cw2 VGN VSS 60f
cw3 OUTP VSS 80f
cw4 OUTN VSS 80f
cw5 CMC VSS 20f
.ends integrator
