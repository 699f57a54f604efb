pontune master trial: the core woken, one trial code after another, phases as the logic gives them
vsup VDD 0 pwl(0 0 5u {vdd})
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k

* filter code held, master code steps from prev to code at the start of the trial
vfc5 FC5 0 pwl(0 0 5u {vdd*c5})
vfc4 FC4 0 pwl(0 0 5u {vdd*c4})
vfc3 FC3 0 pwl(0 0 5u {vdd*c3})
vfc2 FC2 0 pwl(0 0 5u {vdd*c2})
vfc1 FC1 0 pwl(0 0 5u {vdd*c1})
vfc0 FC0 0 pwl(0 0 5u {vdd*c0})
vmc5 MC5 0 pwl(0 0 5u {vdd*p5} 11u {vdd*p5} 11.001u {vdd*c5})
vmc4 MC4 0 pwl(0 0 5u {vdd*p4} 11u {vdd*p4} 11.001u {vdd*c4})
vmc3 MC3 0 pwl(0 0 5u {vdd*p3} 11u {vdd*p3} 11.001u {vdd*c3})
vmc2 MC2 0 pwl(0 0 5u {vdd*p2} 11u {vdd*p2} 11.001u {vdd*c2})
vmc1 MC1 0 pwl(0 0 5u {vdd*p1} 11u {vdd*p1} 11.001u {vdd*c1})
vmc0 MC0 0 pwl(0 0 5u {vdd*p0} 11u {vdd*p0} 11.001u {vdd*c0})

* wake at 8 us; trial: reset 11 to 13 us, integrate 13 to 14 us, hold with the strobe at 14.5 us
vbusy BUSY 0 pwl(0 0 8u 0 8.001u {vdd})
vrst RST 0 pwl(0 0 5u {vdd} 13u {vdd} 13.001u 0)
vint INT 0 pwl(0 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0)
vstrobe STROBE 0 pwl(0 0 14.5u 0 14.501u {vdd} 15.5u {vdd} 15.501u 0)

xdut INP INN OUTP OUTN VCM IREF FC5 FC4 FC3 FC2 FC1 FC0 MC5 MC4 MC3 MC2 MC1 MC0 BUSY RST INT STROBE DECISION OUT1P OUT1N OUT1P OUT1N OUTP OUTN MOP MON MOP MON VDD VSS pontune_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.tran 2n 15.2u 0 5n
.meas tran va_idle find par('v(xdut.vap)-v(xdut.van)') at=12.9u
.meas tran vb_idle find par('v(xdut.vbp)-v(xdut.vbn)') at=12.9u
.meas tran cm_a find par('(v(xdut.vap)+v(xdut.van))/2') at=12.9u
.meas tran cm_b find par('(v(xdut.vbp)+v(xdut.vbn))/2') at=12.9u
.meas tran vcm find v(VCM) at=12.9u
.meas tran vc2 find v(xdut.vb) at=12.9u
.meas tran tap find v(xdut.tcode) at=12.9u
.meas tran vc1_start find v(xdut.vc1m) at=13u
.meas tran vc1_end find v(xdut.vc1m) at=14u
.meas tran va_mid find par('v(xdut.vap)-v(xdut.van)') at=13.5u
.meas tran vo_int find par('v(MOP)-v(MON)') at=14u
.meas tran vo_hold find par('v(MOP)-v(MON)') at=14.49u
.meas tran vo_max max par('v(MOP)-v(MON)') from=14.5u to=15.2u
.meas tran vo_min min par('v(MOP)-v(MON)') from=14.5u to=15.2u
.meas tran vb_hold find par('v(xdut.vbp)-v(xdut.vbn)') at=14.49u
.meas tran vb_max max par('v(xdut.vbp)-v(xdut.vbn)') from=14.5u to=15.2u
.meas tran vb_min min par('v(xdut.vbp)-v(xdut.vbn)') from=14.5u to=15.2u
.meas tran decision find v(DECISION) at=15.0u

.control
set num_threads=1
run
quit
.endc
