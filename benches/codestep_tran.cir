pontune code forced through TM and CODE_IN, from full-scale steps down to one code
* RST_N stays low, so the calibration sleeps and CODE follows CODE_IN without the clock
vsup VDD 0 {vdd}
vss VSS 0 0
vrst RST_N 0 0
vclk CLK 0 pulse(0 {vdd} 0.25u 2n 2n 0.498u 1u)
vrecal RECAL 0 0
vtm TM 0 {vdd}
* CODE_IN sources

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k

xdut INP INN OUTP OUTN VCM IREF CLK RST_N RECAL TM CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 BUSY VDD VSS pontune
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.tran 10n {tstop} 0 20n
* CODE0 follows the one-code step up
.meas tran code_delay trig v(CODE_IN0) val={0.5*vdd} rise=1 from={tlsb-1u} targ v(CODE0) val={0.5*vdd} rise=1 from={tlsb-1u}

.control
set num_threads=1
* KLU as the linear solver: the same time points and figures as the default solver, in a quarter
* less time on the whole core (design note on the run's length with KLU)
option klu
save v(xdut.xcore.vc1f) v(xdut.xcore.vb) v(CODE_IN0) v(CODE0)
run
wrdata codestep_tran.txt v(xdut.xcore.vc1f)-v(xdut.xcore.vb)
quit
.endc
