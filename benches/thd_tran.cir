pontune distortion, 20 kHz tone at the code nearest 200 kHz
vsup VDD 0 {vdd}
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

* differential tone at the IP's own common mode plus cm_offset, 1 kOhm a side
evcm CMREF 0 vol='v(VCM)+cm_offset'
vinp SRCP CMREF sin(0 {amp/2} 20k)
vinn SRCN CMREF sin(0 {-amp/2} 20k)
rinp SRCP INP 1k
rinn SRCN INN 1k

* filter code from the logic's output lines, calibration asleep
vfc5 FC5 0 {vdd*fc5}
vfc4 FC4 0 {vdd*fc4}
vfc3 FC3 0 {vdd*fc3}
vfc2 FC2 0 {vdd*fc2}
vfc1 FC1 0 {vdd*fc1}
vfc0 FC0 0 {vdd*fc0}
vmc MC 0 0
vbusy BUSY 0 0
vrst RST 0 {vdd}
vint INT 0 0
vstrobe STROBE 0 0

xdut INP INN OUTP OUTN VCM IREF FC5 FC4 FC3 FC2 FC1 FC0 MC MC MC MC MC MC BUSY RST INT STROBE DECISION OUT1P OUT1N OUT1P OUT1N OUTP OUTN MOP MON MOP MON VDD VSS pontune_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* 250 steps a period of the tone: a 50 ns limit gives the same THD to 0.01 dB at tt
.tran 20n 70u 0 200n

.control
set num_threads=1
* KLU as the linear solver: the same time points and figures as the default solver, in a quarter
* less time on the whole core (design note on the run's length with KLU)
option klu
save v(OUTP) v(OUTN)
run
wrdata thd_tran.txt v(OUTP)-v(OUTN)
quit
.endc
