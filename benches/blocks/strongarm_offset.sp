Comparator input-referred offset, binary search of ten decisions
.param vdd=1.8
.param vb=0.25 rcm=0.30
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/strongarm.spice

vsup VDD 0 {vdd}
vck CK 0 pulse(0 {vdd} 100n 1n 1n 1u 4u)

* master output, Vo near Vb at VCM, through the stand-in source impedance
vod od 0 0
bip ip 0 v = 0.30 + ({vb} + v(od))/2
bin in 0 v = 0.30 - ({vb} + v(od))/2
rip ip INP 200
rin in INN 200

* ladder taps, common mode anywhere in 0.26 to 0.34 V
vrp rp 0 {rcm + vb/2}
vrn rn 0 {rcm - vb/2}
rrp rp REFP 36
rrn rn REFN 36

x1 INP INN REFP REFN CK OUT VDD 0 strongarm
cload OUT 0 20f

* Start every run with OUT low, so the delay run sees a clean rising edge.
.ic v(x1.Q)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(OUT) v(CK)

* search over +-8 mV
* Each decision is the second of two trials, so the gates start from the level that the first
* one left on them. OUT is read 450 ns after CK rises.
let lower = -8m
let upper = 8m
let step = 0
while step lt 10
  let middle = (lower + upper)/2
  alter vod dc = $&middle
  tran 2n 4.6u
  meas tran out_level find v(OUT) at=4.55u
  meas tran ck_level find v(CK) at=4.55u
  let margin = out_level - ck_level/2
  set decision = $&margin
  setplot const
  if $decision gt 0
    let upper = middle
  else
    let lower = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1e3*(lower + upper)/2

* decision delay at 1 mV overdrive
let overdrive = (lower + upper)/2 + 1m
alter vod dc = $&overdrive
tran 0.1n 600n
let half = vecmax(v(CK))/2
meas tran ck_rise when v(CK)=$&half rise=1
meas tran out_rise when v(OUT)=$&half rise=1
let delay_ns = 1e9*(out_rise - ck_rise)
print offset_mv delay_ns
.endc
.end
