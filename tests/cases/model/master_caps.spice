* offset storage and integrating capacitors of one side, units of unequal size
xaz1 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xaz2 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ half a unit
xazn XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
