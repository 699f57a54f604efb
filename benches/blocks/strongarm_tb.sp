StrongARM comparator testbench
.param vdd=1.8
.param vref=0.254
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/strongarm.spice

vsup VDD 0 {vdd}
vck CK 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)

* overdrive per cycle (mV): +5 -5 +1 -1 +0.5 -0.5, then +-1 with the input common mode 30 mV high
.param t1=1u t2=2u t3=3u t4=4u t5=5u t6=6u t7=7u
.param c0=0.30 c1=0.33
vod od 0 pwl(0 5m {t1} 5m {t1+10n} -5m {t2} -5m {t2+10n} 1m {t3} 1m {t3+10n} -1m
+ {t4} -1m {t4+10n} 0.5m {t5} 0.5m {t5+10n} -0.5m {t6} -0.5m {t6+10n} 1m {t7} 1m {t7+10n} -1m)
vcm cmi 0 pwl(0 {c0} {t6} {c0} {t6+10n} {c1})
bip ip 0 v = v(cmi) + (vref + v(od))/2
bin in 0 v = v(cmi) - (vref + v(od))/2

* source impedances of the master output and the ladder
rip ip INP 200
rin in INN 200
vrp rp 0 {0.30 + vref/2}
vrn rn 0 {0.30 - vref/2}
rrp rp REFP 50
rrn rn REFN 50

x1 INP INN REFP REFN CK OUT VDD 0 strongarm
cload OUT 0 20f

* gear integration, trapezoidal rings on the supply current through the large gate and plate capacitances
.option method=gear

.control
set num_threads=1
save v(OUT) v(CK) v(INP) v(REFP) v(VDD) i(vsup)
tran 0.2n 8u
let vh = v(VDD)[0]/2
meas tran out_p5 find v(OUT) at=0.9u
meas tran out_m5 find v(OUT) at=1.9u
meas tran out_p1 find v(OUT) at=2.9u
meas tran out_m1 find v(OUT) at=3.9u
meas tran out_p05 find v(OUT) at=4.9u
meas tran out_m05 find v(OUT) at=5.9u
meas tran out_p1_cm30 find v(OUT) at=6.9u
meas tran out_m1_cm30 find v(OUT) at=7.9u
meas tran tp1 when v(OUT)=$&vh rise=1 td=2.5u
meas tran tm1 when v(OUT)=$&vh fall=1 td=3.5u
meas tran tm05 when v(OUT)=$&vh fall=1 td=5.5u
meas tran iavg_cklow avg i(vsup) from=3.3u to=3.48u
meas tran vinp_pre find v(INP) at=3.49u
meas tran vinp_max max v(INP) from=3.49u to=3.6u
meas tran vinp_min min v(INP) from=3.49u to=3.6u
meas tran vrefp_pre find v(REFP) at=3.49u
meas tran vrefp_max max v(REFP) from=3.49u to=3.6u
meas tran vrefp_min min v(REFP) from=3.49u to=3.6u
let dec_p5 = floor(out_p5/(2*vh) + 0.5)
let dec_m5 = floor(out_m5/(2*vh) + 0.5)
let dec_p1 = floor(out_p1/(2*vh) + 0.5)
let dec_m1 = floor(out_m1/(2*vh) + 0.5)
let dec_p05 = floor(out_p05/(2*vh) + 0.5)
let dec_m05 = floor(out_m05/(2*vh) + 0.5)
let dec_p1_cm30 = floor(out_p1_cm30/(2*vh) + 0.5)
let dec_m1_cm30 = floor(out_m1_cm30/(2*vh) + 0.5)
let delay_1mv_rise_ns = (tp1-2.501u)*1e9
let delay_1mv_fall_ns = (tm1-3.501u)*1e9
let delay_05mv_fall_ns = (tm05-5.501u)*1e9
let idle_na = -iavg_cklow*1e9
let kick_in_mv = 1e3*(vinp_max-vinp_min)
let kick_ref_mv = 1e3*(vrefp_max-vrefp_min)
print dec_p5 dec_m5 dec_p1 dec_m1 dec_p05 dec_m05 dec_p1_cm30 dec_m1_cm30
print delay_1mv_rise_ns delay_1mv_fall_ns delay_05mv_fall_ns idle_na kick_in_mv kick_ref_mv
.endc
.end
