filter load on VB, VCM and VC1: capacitance of the biquad and its wires on each, and selector F's resistance
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/string.spice
.include ../../cells/selector.spice
.include ../../cells/drv.spice
.include ../../cells/quad.spice
.include ../../cells/opamp.spice
.include ../../cells/cmfb.spice
.include ../../cells/integrator.spice
.include ../../cells/integrator1.spice
.include ../../cells/biquad.spice
.options num_threads=1

vsup VDD 0 {vdd}
vss VSS 0 0
bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg

* bias, string and selector F at the reset code 32
xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 0 VDD VDD VSS bias
xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63  VSS string
xdfc0 0 SF0 SFB0 VDD VSS drv
xdfc1 0 SF1 SFB1 VDD VSS drv
xdfc2 0 SF2 SFB2 VDD VSS drv
xdfc3 0 SF3 SFB3 VDD VSS drv
xdfc4 0 SF4 SFB4 VDD VSS drv
xdfc5 VDD SF5 SFB5 VDD VSS drv
xself T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63  VC1F SF0 SFB0 SF1 SFB1 SF2 SFB2 SF3 SFB3 SF4 SFB4 SF5 SFB5 STOP selector

* biquad behind a probe on each net, input at VCM, outputs joined to their loads
vpvb VB VBQ 0
vpvcm VCM VCMQ 0
vpvc1 VC1F VC1Q 0
evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k
xbiquad INP INN OUTP OUTN OUTP OUTN OUT1P OUT1N OUT1P OUT1N VC1Q VBQ VCMQ IBF1 IBF2 IBF3 IBF4 VDD VSS biquad
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* 1 uA of ac into one net at a time
ivb 0 VB dc 0 ac 1u
ivcm 0 VCM dc 0 ac 0
ivc1 0 VC1F dc 0 ac 0

.control
ac lin 1 100k 100k
let c_vb_pf = 1e12*imag(i(vpvb)/v(VBQ))/(2*pi*real(frequency))
print c_vb_pf
alter ivb acmag=0
alter ivcm acmag=1u
ac lin 1 100k 100k
let c_vcm_pf = 1e12*imag(i(vpvcm)/v(VCMQ))/(2*pi*real(frequency))
print c_vcm_pf
alter ivcm acmag=0
alter ivc1 acmag=1u
ac lin 1 100k 100k
let c_vc1_pf = 1e12*imag(i(vpvc1)/v(VC1Q))/(2*pi*real(frequency))
let r_self_kohm = 1e-3*real((v(VC1F)-v(T32))/(1e-6 - i(vpvc1)))
print c_vc1_pf r_self_kohm
quit
.endc
.end
