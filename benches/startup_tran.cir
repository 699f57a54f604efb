pontune start-up from a 20 us supply ramp, logic held in reset at mid-scale
vsup VDD 0 pwl(0 0 20u {vdd})
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k

* logic lines in reset follow the supply: filter code 32, calibration asleep, master reset
bfc5 FC5 0 V = v(VDD)
vfc4 FC4 0 0
vfc3 FC3 0 0
vfc2 FC2 0 0
vfc1 FC1 0 0
vfc0 FC0 0 0
vmc MC 0 0
vbusy BUSY 0 0
brst RST 0 V = v(VDD)
vint INT 0 0
vstrobe STROBE 0 0

xdut INP INN OUTP OUTN VCM IREF FC5 FC4 FC3 FC2 FC1 FC0 MC MC MC MC MC MC BUSY RST INT STROBE DECISION OUT1P OUT1N OUT1P OUT1N OUTP OUTN MOP MON MOP MON VDD VSS pontune_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.tran 20n 50u 0 50n

.control
set num_threads=1
* KLU as the linear solver: the same time points and figures as the default solver, in a quarter
* less time on the whole core (design note on the run's length with KLU)
option klu
save v(VCM) v(xdut.vb) v(xdut.stop) v(xdut.vc1f) v(OUTP) v(OUTN) v(OUT1P) v(OUT1N) i(vsup) i(v.xdut.vprobe_is) i(v.xdut.vprobe_ibf1) i(v.xdut.vprobe_ibf2) i(v.xdut.vprobe_ibf3) i(v.xdut.vprobe_ibf4)
run
wrdata startup_tran.txt v(VCM) v(xdut.vb) v(xdut.vc1f)-v(xdut.vb) (v(OUTP)+v(OUTN))/2 (v(OUT1P)+v(OUT1N))/2 i(vsup)*(-1) i(v.xdut.vprobe_is) i(v.xdut.vprobe_ibf1) i(v.xdut.vprobe_ibf2) i(v.xdut.vprobe_ibf3) i(v.xdut.vprobe_ibf4)
quit
.endc
