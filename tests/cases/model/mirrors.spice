* I_S mirrors at known sizes
xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
xmn3 RD IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
xmpr RD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2
xmps STOP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2
xmpf1 IBF1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
