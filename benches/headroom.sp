pontune string headroom: the PMOS source feeding the tap string
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/string.spice

vsup VDD 0 {vdd}
bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

* bias outputs into diode loads as in the core
xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 VDD 0 VDD 0 bias
xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 0 string
xl1 IBF1 IBF1 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl2 IBF2 IBF2 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl3 IBF3 IBF3 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl4 IBF4 IBF4 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl5 IBM1 IBM1 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl6 IBM2 IBM2 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
set num_threads=1
op
let stop_margin_mv = 1000*(v(VDD)-v(STOP)-abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let string_top_v = v(STOP)
let vb_v = v(VB)
let is_ua = 1e6*abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8_lvt[id])
print stop_margin_mv string_top_v vb_v is_ua
quit
.endc
.end
