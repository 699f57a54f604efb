Reference ladder testbench
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ladder.spice
.include ../../cells/quad.spice
.include ../../cells/strongarm.spice

vsup VDD 0 {vdd}
vvcm VCM 0 0.30
venb ENB 0 0

* unloaded ladder
vm0 VDD vd0 0
ia0 vd0 ia0 2u
ib0 vd0 ib0 2u
x0 ENB a0p a0n b0p b0n VCM ia0 ib0 vd0 0 ladder

* ladder loaded by the master quad on Va and the comparator on Vb
vm1 VDD vd1 0
ia1 vd1 ia1 2u
ib1 vd1 ib1 2u
x1 ENB a1p a1n b1p b1n VCM ia1 ib1 vd1 0 ladder
vqp a1p qip 0
vqn a1n qin 0
vc1 VC1 0 1.205
vc2 VC2 0 1.07
xq qip qin qop qon VC1 VC2 0 quad w=20.3
vop qop 0 0.30
von qon 0 0.30
vip sip 0 0.37
vin sin 0 0.23
vck CK 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
xc sip sin b1p b1n CK cout VDD 0 strongarm

* ladder asleep, waking at 2 us
vm2 VDD vd2 0
venb2 ENB2 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
ia2 vd2 ia2 pwl(0 0 2u 0 2.001u 2u)
ib2 vd2 ib2 pwl(0 0 2u 0 2.001u 2u)
x2 ENB2 a2p a2n b2p b2n VCM ia2 ib2 vd2 0 ladder

.control
set num_threads=1
op
let va0 = v(a0p)-v(a0n)
let vb0 = v(b0p)-v(b0n)
let va1 = v(a1p)-v(a1n)
let vb1 = v(b1p)-v(b1n)
let iq = (i(vqp)-i(vqn))/2
let va_unloaded_mv = 1e3*va0
let vb_unloaded_mv = 1e3*vb0
let va_shift_pct = 100*(va1-va0)/va0
let ratio_unloaded = vb0/va0
let ratio_shift_pct = 100*(vb1/va1-ratio_unloaded)/ratio_unloaded
let rth_side_ohm = (va0-va1)/(2*iq)
let cm_error_mv = 1e3*((v(a0p)+v(a0n))/2-v(VCM))
let cm_error_loaded_mv = 1e3*((v(a1p)+v(a1n))/2-v(VCM))
let cmg_v = v(x0.cmg)
let i_on_ma = 1e3*i(vm0)
print va_unloaded_mv vb_unloaded_mv va_shift_pct ratio_unloaded ratio_shift_pct rth_side_ohm
print cm_error_mv cm_error_loaded_mv cmg_v i_on_ma
tran 2n 9u
meas tran i_sleep avg i(vm2) from=1u to=1.9u
let cm2 = (v(a2p)+v(a2n))/2
meas tran cm_2u5 find cm2 at=2.5u
meas tran cm_3u find cm2 at=3u
meas tran cm_4u find cm2 at=4u
meas tran cm_5u find cm2 at=5u
meas tran cm_6u find cm2 at=6u
meas tran cm_7u find cm2 at=7u
meas tran cm_9u find cm2 at=8.9u
meas tran vb_pre find v(b1p) at=2.499u
meas tran vbp_max max v(b1p) from=2.5u to=2.6u
meas tran vbp_min min v(b1p) from=2.5u to=2.6u
let i_sleep_na = 1e9*i_sleep
print i_sleep_na cm_2u5 cm_3u cm_4u cm_5u cm_6u cm_7u cm_9u vb_pre vbp_max vbp_min
.endc
.end
