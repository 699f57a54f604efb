Comparator decisions, delay, kick-back and idle current over ten trials
.param vdd=1.8
.param vb=0.25
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/strongarm.spice

vsup VDD 0 {vdd}

* CK as the calibration logic drives it, rising 3.5 us after the start and then every 4 us, high for 1 us
vck CK 0 pulse(0 {vdd} 3.5u 1n 1n 1u 4u)

* overdrive per trial (mV): +5 -5 +1 -1 +0.5 -0.5, then +-1 with the ladder common mode at 0.26 V and 0.34 V
* Each value is set in the middle of the low phase that comes before its trial.
.param t2=5.5u t3=9.5u t4=13.5u t5=17.5u t6=21.5u t7=25.5u t8=29.5u t9=33.5u t10=37.5u
vod od 0 pwl(0 5m {t2} 5m {t2+10n} -5m {t3} -5m {t3+10n} 1m {t4} 1m {t4+10n} -1m
+ {t5} -1m {t5+10n} 0.5m {t6} 0.5m {t6+10n} -0.5m {t7} -0.5m {t7+10n} 1m {t8} 1m {t8+10n} -1m
+ {t9} -1m {t9+10n} 1m {t10} 1m {t10+10n} -1m)
vcm rcm 0 pwl(0 0.30 {t7} 0.30 {t7+10n} 0.26 {t9} 0.26 {t9+10n} 0.34)

* master output through the stand-in source impedance
bip ip 0 v = 0.30 + ({vb} + v(od))/2
bin in 0 v = 0.30 - ({vb} + v(od))/2
rip ip INP 200
rin in INN 200

* ladder taps
brp rp 0 v = v(rcm) + {vb}/2
brn rn 0 v = v(rcm) - {vb}/2
rrp rp REFP 36
rrn rn REFN 36

x1 INP INN REFP REFN CK OUT VDD 0 strongarm
cload OUT 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(OUT) v(CK) v(INP) v(ip) v(REFP) v(rp) i(vsup)
tran 0.5n 41u
let half = vecmax(v(CK))/2
let kick_in = v(INP) - v(ip)
let kick_ref = v(REFP) - v(rp)

* decisions, read when the logic samples OUT, 0.5 us after CK rises
meas tran out1 find v(OUT) at=4.0u
meas tran out2 find v(OUT) at=8.0u
meas tran out3 find v(OUT) at=12.0u
meas tran out4 find v(OUT) at=16.0u
meas tran out5 find v(OUT) at=20.0u
meas tran out6 find v(OUT) at=24.0u
meas tran out7 find v(OUT) at=28.0u
meas tran out8 find v(OUT) at=32.0u
meas tran out9 find v(OUT) at=36.0u
meas tran out10 find v(OUT) at=40.0u
let dec_p5 = out1 gt half
let dec_m5 = out2 gt half
let dec_p1 = out3 gt half
let dec_m1 = out4 gt half
let dec_p05 = out5 gt half
let dec_m05 = out6 gt half
let dec_p1_cm26 = out7 gt half
let dec_m1_cm26 = out8 gt half
let dec_p1_cm34 = out9 gt half
let dec_m1_cm34 = out10 gt half
let decisions_wrong = dec_m5 + dec_m1 + dec_m05 + dec_m1_cm26 + dec_m1_cm34 + 5 - dec_p5 - dec_p1 - dec_p05 - dec_p1_cm26 - dec_p1_cm34

* delay from CK to OUT
meas tran ck3 when v(CK)=$&half rise=3
meas tran up3 when v(OUT)=$&half rise=1 td=11.4u
meas tran ck4 when v(CK)=$&half rise=4
meas tran down4 when v(OUT)=$&half fall=1 td=15.4u
meas tran ck6 when v(CK)=$&half rise=6
meas tran down6 when v(OUT)=$&half fall=1 td=23.4u
let delay_1mv_rise_ns = 1e9*(up3 - ck3)
let delay_1mv_fall_ns = 1e9*(down4 - ck4)
let delay_05mv_fall_ns = 1e9*(down6 - ck6)

* kick-back over the fourth trial, and what is left of it at the next rising CK
meas tran kick_in_max max kick_in from=15.4u to=19.4u
meas tran kick_in_min min kick_in from=15.4u to=19.4u
meas tran kick_ref_max max kick_ref from=15.4u to=19.4u
meas tran kick_ref_min min kick_ref from=15.4u to=19.4u
meas tran kick_in_left find kick_in at=19.49u
meas tran kick_ref_left find kick_ref at=19.49u
let kick_in_mv = 1e3*max(kick_in_max, -kick_in_min)
let kick_ref_mv = 1e3*max(kick_ref_max, -kick_ref_min)
let kick_in_left_uv = 1e6*kick_in_left
let kick_ref_left_uv = 1e6*kick_ref_left

* supply current, idle between trials and averaged over a trial
meas tran i_idle avg i(vsup) from=18.4u to=19.4u
meas tran i_trial avg i(vsup) from=15.4u to=19.4u
let idle_na = -1e9*i_idle
let trial_ua = -1e6*i_trial

print dec_p5 dec_m5 dec_p1 dec_m1 dec_p05 dec_m05 dec_p1_cm26 dec_m1_cm26 dec_p1_cm34 dec_m1_cm34 decisions_wrong
print delay_1mv_rise_ns delay_1mv_fall_ns delay_05mv_fall_ns
print kick_in_mv kick_ref_mv kick_in_left_uv kick_ref_left_uv idle_na trial_ua
.endc
.end
