pontune master integrator: one trial, Vo against Va*G*T/C from a replica quad
.param vdd=1.8
.param vos=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/quad.spice
.include ../../cells/opamp.spice
.include ../../cells/cmfb.spice
.include ../../cells/strongarm.spice
.include ../../cells/master.spice

* supply ramp, because the auto-zero loop has a second operating point with the outputs at VDD
vsup VDD 0 pwl(0 0 5u {vdd})
vvcm VCM 0 0.30
vvc2 VC2 0 1.084
vvc1 VC1 0 {1.084+0.123}
vap VAP 0 0.40
van VAN 0 0.20
iop 0 IBOP 10u
icm 0 IBCM 10u

* phases: reset to 10 us, integrate 10 to 11 us, hold after
brst RST 0 V = v(VDD)*(time < 10u)
brstb RSTB 0 V = v(VDD)*(time >= 10.002u)
bint INT 0 V = v(VDD)*(time >= 10.002u)*(time < 11u)
bintb INTB 0 V = v(VDD)*((time < 10u) + (time >= 11.002u))

xm VAP VAN VCM VC1 VC2 OUTP OUTN OUTP OUTN IBOP IBCM RST RSTB INT INTB VDD 0 master
xcomp OUTP OUTN VAP VAN 0 DEC VDD 0 strongarm

* replica quad with its outputs held at VCM, for G
xq VAP VAN QOP QON VC1 VC2 0 quad w=20.3
vqp QOP VCM 0
vqn QON VCM 0

evo VOD 0 OUTP OUTN 1
bxcm XCM 0 V = (v(xm.xp)+v(xm.xn))/2

.tran 2n 11.5u 0 5n
.meas tran vo find v(VOD) at=11.4u
.meas tran vo_mid find v(VOD) at=10.5u
.meas tran xcm_start find v(XCM) at=10.01u
.meas tran xcm_end find v(XCM) at=10.99u
.meas tran iqp find i(vqp) at=10.5u
.meas tran iqn find i(vqn) at=10.5u

.control
set num_threads=1
run
* G = (iqp - iqn)/0.2 V, and Vo should be 0.2 V * G * 1 us / 20.12 pF
quit
.endc
.end
