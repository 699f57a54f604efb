* a leaf with a sized parameter, a block placing it twice, and a drawn block
.subckt leaf A B VSS w=2
xm1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=10 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xr1 A B VSS sky130_fd_pr__res_high_po w=1 l=20 $ 6.5 kOhm
.ends leaf
.subckt drawn A B VSS
xc1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends drawn
.subckt pontune_core A B VSS
xa A B VSS leaf w=4
xb A B VSS leaf
xd A B VSS drawn
xc A VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=5
.ends pontune_core
