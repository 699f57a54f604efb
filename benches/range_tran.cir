pontune forced codes through TM
vsup VDD 0 {vdd}
vss VSS 0 0
vrst RST_N 0 pwl(0 0 2u 0 2.002u {vdd})
vclk CLK 0 pulse(0 {vdd} 0.25u 2n 2n 0.498u 1u)
vrecal RECAL 0 0
vtm TM 0 {vdd}
* CODE_IN 0 until 5 us, then 63
vci5 CODE_IN5 0 pwl(0 0 5u 0 5.002u {vdd})
vci4 CODE_IN4 0 pwl(0 0 5u 0 5.002u {vdd})
vci3 CODE_IN3 0 pwl(0 0 5u 0 5.002u {vdd})
vci2 CODE_IN2 0 pwl(0 0 5u 0 5.002u {vdd})
vci1 CODE_IN1 0 pwl(0 0 5u 0 5.002u {vdd})
vci0 CODE_IN0 0 pwl(0 0 5u 0 5.002u {vdd})

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k

xdut INP INN OUTP OUTN VCM IREF CLK RST_N RECAL TM CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 BUSY VDD VSS pontune
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.tran 10n 8u 0 50n
.meas tran low5 find v(CODE5) at=4.5u
.meas tran low4 find v(CODE4) at=4.5u
.meas tran low3 find v(CODE3) at=4.5u
.meas tran low2 find v(CODE2) at=4.5u
.meas tran low1 find v(CODE1) at=4.5u
.meas tran low0 find v(CODE0) at=4.5u
.meas tran high5 find v(CODE5) at=7.5u
.meas tran high4 find v(CODE4) at=7.5u
.meas tran high3 find v(CODE3) at=7.5u
.meas tran high2 find v(CODE2) at=7.5u
.meas tran high1 find v(CODE1) at=7.5u
.meas tran high0 find v(CODE0) at=7.5u

.control
set num_threads=1
save v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
run
quit
.endc
