bias block testbench: bias, tap string and selector F
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/string.spice
.include ../../cells/selector.spice
.options num_threads=1

* The operating points use the dc value, the transient ramps the supply from 0.
vsup VDD 0 dc {vdd} pwl(0 0 20u {vdd})

* PTAT reference
biref 0 IREF i=10u*(temper+273.15)/300.15
riref IREF 0 10meg
ciref IREF 0 1p

xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD 0 bias

* op-amp bias loads
vlf1 IBF1 lf1 0
vlf2 IBF2 lf2 0
vlf3 IBF3 lf3 0
vlf4 IBF4 lf4 0
vlm1 IBM1 lm1 0
vlm2 IBM2 lm2 0
xlf1 lf1 lf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf2 lf2 lf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf3 lf3 lf3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf4 lf4 lf4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlm1 lm1 lm1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlm2 lm2 lm2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake and code levels follow the supply
ewake WAKE 0 VDD 0 1
ewakeb WAKEB 0 VDD 0 0
es0 S0 0 VDD 0 0
es0b S0B 0 VDD 0 1
es1 S1 0 VDD 0 0
es1b S1B 0 VDD 0 1
es2 S2 0 VDD 0 0
es2b S2B 0 VDD 0 1
es3 S3 0 VDD 0 0
es3b S3B 0 VDD 0 1
es4 S4 0 VDD 0 0
es4b S4B 0 VDD 0 1
es5 S5 0 VDD 0 0
es5b S5B 0 VDD 0 1

* string, selector F and the quad loads
vis STOP TOP 0
xstring VB TOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 0 string
xselect T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ VC1 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B STOP selector
cvc1 VC1 0 45p
cvb VB 0 45p

* quad device probe at VC2 = VB with its source at VCM, for its threshold
xprobe probe VB VCM 0 sky130_fd_pr__nfet_01v8_lvt w=20.3 l=14.7 ad=5.89 as=5.89 pd=41.18 ps=41.18
vprobe probe VCM 0.01

.control
save all @m.xbias.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vth]

* code 0
op
let vcm_out = v(VCM)
let vb_out = v(VB)
let vov = v(VB) - v(VCM) - @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vth]
let dv0 = v(VC1) - v(VB)
let is_ua = 1e6 * i(vis)
let ibf_ua = 1e6 * (i(vlf1) + i(vlf2) + i(vlf3) + i(vlf4)) / 4
let ibm_ua = 1e6 * (i(vlm1) + i(vlm2)) / 2
let idd_ua = -1e6 * i(vsup)
let idd_bias_ua = idd_ua - 1e6 * (i(vlf1) + i(vlf2) + i(vlf3) + i(vlf4) + i(vlm1) + i(vlm2)) - is_ua
print vcm_out vb_out vov dv0 is_ua ibf_ua ibm_ua idd_ua idd_bias_ua

* code 36
alter @es2[gain] = 1
alter @es2b[gain] = 0
alter @es5[gain] = 1
alter @es5b[gain] = 0
op
let dv36 = v(VC1) - v(VB)
print dv36

* code 63
alter @es0[gain] = 1
alter @es0b[gain] = 0
alter @es1[gain] = 1
alter @es1b[gain] = 0
alter @es3[gain] = 1
alter @es3b[gain] = 0
alter @es4[gain] = 1
alter @es4b[gain] = 0
op
let dv63 = v(VC1) - v(VB)
let string_top = v(STOP)
let vdsat_stop = abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stop_margin = v(VDD) - v(STOP) - vdsat_stop
print dv63 string_top vdsat_stop stop_margin

* master currents asleep
alter @ewake[gain] = 0
alter @ewakeb[gain] = 1
op
let ibm_sleep_na = 1e9 * max(abs(i(vlm1)), abs(i(vlm2)))
print ibm_sleep_na
alter @ewake[gain] = 1
alter @ewakeb[gain] = 0

* supply ramp from 0 over 20 us, then settling to 1 % of the final value
tran 20n 60u
let vcm_end = v(VCM)[length(v(VCM)) - 1]
let vb_end = v(VB)[length(v(VB)) - 1]
let is_end = i(vis)[length(i(vis)) - 1]
let out_band = (abs(v(VCM) - vcm_end) gt 0.01 * abs(vcm_end)) or (abs(v(VB) - vb_end) gt 0.01 * abs(vb_end)) or (abs(i(vis) - is_end) gt 0.01 * abs(is_end))
let last = 0
let k = 0
while k lt length(time)
  if out_band[k] gt 0
    let last = time[k]
  end
  let k = k + 1
end
let settle_us = 1e6 * (last - 20u)
if settle_us lt 0
  let settle_us = 0
end
print settle_us

* Reviewer case at this process corner: 125 C and 1.62 V. It runs last because it
* leaves the temperature changed.
option temp=125
alter vsup dc = 1.62
alter @ewake[gain] = 1
op
let hot_vb = v(VB)
let hot_top = v(STOP)
let hot_stop_margin = v(VDD) - v(STOP) - abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hot_vov = v(VB) - v(VCM) - @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vth]
print hot_vb hot_top hot_stop_margin hot_vov
.endc
.end
