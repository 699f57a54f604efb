* one string segment
xr0 BOT T0 VSS sky130_fd_pr__res_high_po w=2 l=20
