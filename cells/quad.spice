* Czarnul cross-coupled MOSFET-C resistor
.subckt quad INP INN OUTP OUTN VC1 VC2 VSS w=20.3
* No wire loads here: the cell that places this one estimates them, and integrator 1 is extracted.
* Each device is a chain of eight L = 3.675 um segments, 600 um2 in all for sigma(VT) = 0.22 mV
* and W/L = 0.69 for G = 25 uS at dV = 135 mV; the damping quad passes w = 28.7 for 1.414 G.
* The kit's lumped model takes the mobility from the source end, which gives a long device a
* conductance kink at zero Vds. Short segments keep that kink small, so the quad's odd residue is
* the channel's own cubic term. Inner segments share diffusion without contacts.

* INP to OUTP, gate VC1
xm1a INP VC1 n1a VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1b n1a VC1 n1b VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1c n1b VC1 n1c VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1d n1c VC1 n1d VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1e n1d VC1 n1e VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1f n1e VC1 n1f VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1g n1f VC1 n1g VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1h n1g VC1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* INN to OUTN, gate VC1
xm2a INN VC1 n2a VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2b n2a VC1 n2b VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2c n2b VC1 n2c VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2d n2c VC1 n2d VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2e n2d VC1 n2e VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2f n2e VC1 n2f VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2g n2f VC1 n2g VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2h n2g VC1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* INP to OUTN, gate VC2
xm3a INP VC2 n3a VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3b n3a VC2 n3b VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3c n3b VC2 n3c VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3d n3c VC2 n3d VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3e n3d VC2 n3e VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3f n3e VC2 n3f VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3g n3f VC2 n3g VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3h n3g VC2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* INN to OUTP, gate VC2
xm4a INN VC2 n4a VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4b n4a VC2 n4b VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4c n4b VC2 n4c VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4d n4c VC2 n4d VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4e n4d VC2 n4e VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4f n4e VC2 n4f VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4g n4f VC2 n4g VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4h n4g VC2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=3.675 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends quad
