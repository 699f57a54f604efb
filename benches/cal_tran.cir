pontune calibration from power-up, then again on RECAL after the master has slept
* supply ramp over tramp, RST_N released 10 us after VDD reaches its value; RECAL high for
* three cycles at 64 us, after about 4 us of sleep with the master's outputs held low
vsup VDD 0 pwl(0 0 {tramp} {vdd})
vss VSS 0 0
vrst RST_N 0 pwl(0 0 {tramp+10u} 0 {tramp+10.002u} {vdd})
vclk CLK 0 pulse(0 {vdd} 0.25u 2n 2n 0.498u 1u)
vrecal RECAL 0 pwl(0 0 64u 0 64.002u {vdd} 67u {vdd} 67.002u 0)
vtm TM 0 0
vci5 CODE_IN5 0 0
vci4 CODE_IN4 0 0
vci3 CODE_IN3 0 0
vci2 CODE_IN2 0 0
vci1 CODE_IN1 0 0
vci0 CODE_IN0 0 0

* PTAT reference current with its source impedance
bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

* input at the IP's own common mode, 1 kOhm a side
evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k

xdut INP INN OUTP OUTN VCM IREF CLK RST_N RECAL TM CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 BUSY VDD VSS pontune

* ADC sampling load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.tran 10n {tstop} 0 20n
.meas tran t_release when v(RST_N)={0.5*vdd} rise=1
.meas tran t_busy when v(BUSY)={0.5*vdd} fall=1 from={tramp+11u}
.meas tran t_recal when v(RECAL)={0.5*vdd} rise=1
.meas tran t_busy_recal when v(BUSY)={0.5*vdd} fall=1 from=65u
.meas tran idd_avg avg i(vsup) from={tramp+41u} to={tramp+43u}
* BUSY is high from about tramp+12 us to tramp+41 us
.meas tran idd_busy avg i(vsup) from={tramp+14u} to={tramp+40u}
.meas tran c5 find v(CODE5) at={tramp+43u}
.meas tran c4 find v(CODE4) at={tramp+43u}
.meas tran c3 find v(CODE3) at={tramp+43u}
.meas tran c2 find v(CODE2) at={tramp+43u}
.meas tran c1 find v(CODE1) at={tramp+43u}
.meas tran c0 find v(CODE0) at={tramp+43u}
.meas tran r5 find v(CODE5) at={tstop-0.1u}
.meas tran r4 find v(CODE4) at={tstop-0.1u}
.meas tran r3 find v(CODE3) at={tstop-0.1u}
.meas tran r2 find v(CODE2) at={tstop-0.1u}
.meas tran r1 find v(CODE1) at={tstop-0.1u}
.meas tran r0 find v(CODE0) at={tstop-0.1u}

.control
set num_threads=1
* KLU as the linear solver: the same time points and figures as the default solver, in a quarter
* less time on the whole core (design note on the run's length with KLU)
option klu
* Most time points fall in the bursts after each switching edge. A relative tolerance of 1e-3 takes
* a third of them away and moves each trial's Vo - Vb by under 10 uV; the 20 ns step limit must stay,
* since a 100 ns limit moved the trials by up to 1% of Vb. At 1e-3 a step can also jump the
* comparator's regeneration and decide against a margin of 5%; where a
* decision goes against a margin of over 1%, cal.py runs the deck again at the sign-off's 1e-4.
option reltol=1e-3
save v(BUSY) v(RST_N) v(RECAL) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) i(vsup) v(xdut.mop) v(xdut.mon) v(xdut.xcore.vbp) v(xdut.xcore.vbn) v(xdut.strobe) v(xdut.decision)
run
wrdata cal_tran.txt v(BUSY) v(xdut.mop)-v(xdut.mon) v(xdut.xcore.vbp)-v(xdut.xcore.vbn) v(xdut.strobe) v(xdut.decision)
quit
.endc
