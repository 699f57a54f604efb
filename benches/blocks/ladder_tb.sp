Reference ladder testbench
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ladder.spice
.include ../../cells/quad.spice
.include ../../cells/strongarm.spice

vsup VDD 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0

* unloaded ladder
vm0 VDD vd0 0
x0 EN ENB a0p a0n b0p b0n vd0 0 ladder

* ladder loaded by the master quad on Va and the comparator on Vb
vm1 VDD vd1 0
x1 EN ENB a1p a1n b1p b1n vd1 0 ladder
vqp a1p qip 0
vqn a1n qin 0
vc1 VC1 0 1.205
vc2 VC2 0 1.07
xq qip qin qop qon VC1 VC2 0 quad w=20.3
vop qop 0 0.30
von qon 0 0.30
vip sip 0 0.4275
vin sin 0 0.1725
vck CK 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
xc sip sin b1p b1n CK cout VDD 0 strongarm

* ladder asleep
vm2 VDD vd2 0
x2 0 VDD a2p a2n b2p b2n vd2 0 ladder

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
let va_loaded_mv = 1e3*va1
let vb_loaded_mv = 1e3*vb1
let va_shift_pct = 100*(va1-va0)/va0
let ratio_unloaded = vb0/va0
let ratio_loaded = vb1/va1
let ratio_shift_pct = 100*(ratio_loaded-ratio_unloaded)/ratio_unloaded
let rth_side_ohm = (va0-va1)/(2*iq)
let quad_load_us = 1e6*iq/(v(a1p)-0.30)
let vcm_a_mv = 1e3*(v(a0p)+v(a0n))/2
let vcm_b_mv = 1e3*(v(b0p)+v(b0n))/2
let i_on_ma = 1e3*i(vm0)
print va_unloaded_mv vb_unloaded_mv va_loaded_mv vb_loaded_mv va_shift_pct
print ratio_unloaded ratio_loaded ratio_shift_pct rth_side_ohm quad_load_us
print vcm_a_mv vcm_b_mv i_on_ma
save v(b1p) v(b1n) i(vm2)
tran 0.2n 1.6u
meas tran vb_pre find v(b1p) at=0.499u
meas tran vbp_max max v(b1p) from=0.5u to=0.6u
meas tran vbp_min min v(b1p) from=0.5u to=0.6u
meas tran isleep avg i(vm2) from=0.2u to=0.45u
let kick_vb_mv = 1e3*(vbp_max-vbp_min)
let i_sleep_na = 1e9*isleep
print kick_vb_mv i_sleep_na
.endc
.end
