* Czarnul cross-coupled MOSFET-C resistor
.subckt quad INP INN OUTP OUTN VC1 VC2 VSS w=20.3
* No wire loads here: the cell that places this one estimates them, and integrator 1 is extracted.
* Each device is a series pair of L = 14.7 um halves, 2 x 300 um2 for sigma(VT) = 0.22 mV
* and W/L = 0.69 for G = 25 uS at dV = 135 mV; the damping quad passes w = 28.7 for 1.414 G.
xm1a INP VC1 n1 VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=14.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1b n1 VC1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=14.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2a INN VC1 n2 VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=14.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2b n2 VC1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=14.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3a INP VC2 n3 VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=14.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3b n3 VC2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=14.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4a INN VC2 n4 VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=14.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4b n4 VC2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=14.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends quad
