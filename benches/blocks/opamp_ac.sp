pontune op-amp open-loop gain, noise and current
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/opamp.spice
.include ../../cells/cmfb.spice

vsup VDD 0 {vdd}
vvcm vcm 0 0.30

* PTAT bias as the bias block gives it, 10 uA at 27 C
bib 0 ib I = 10e-6*(temper+273.15)/300.15
bibc 0 ibc I = 10e-6*(temper+273.15)/300.15

* open loop; the systematic offset is well under a microvolt, so both inputs sit at VCM
vinp inp vcm dc 0 ac 0.5
einn inn vcm inp vcm -1
x1 inp inn outp outn cmc ib VDD 0 opamp
xcm outp outn vcm cmc ibc VDD 0 cmfb

* worst load per side
clp outp 0 16p
cln outn 0 16p
rlp outp vcm 3.2k
rln outn vcm 3.2k

.control
set num_threads=1
foreach celsius 27 125
  option temp=$celsius
  op
  let idd_ua_{$celsius}c = -1e6*i(vsup)
  let vocm_{$celsius}c = (v(outp)+v(outn))/2
  print idd_ua_{$celsius}c vocm_{$celsius}c

  ac dec 40 1 1g
  let a = (v(outp)-v(outn))/(v(inp)-v(inn))
  let adb = db(a)
  let aphase = 180/pi*cph(a)
  meas ac a0_db_{$celsius}c find adb at=10
  meas ac ugf_hz_{$celsius}c when adb=0
  meas ac phase_ugf find aphase when adb=0
    let pm_unity_deg_{$celsius}c = 180+phase_ugf
  print pm_unity_deg_{$celsius}c

  noise v(outp,outn) vinp dec 20 10 100meg
  setplot previous
  * the differential input is twice vinp
  let vn = 2*inoise_spectrum
  * 20 points a decade from 10 Hz: index 20 is 100 Hz, 40 is 1 kHz, 60 is 10 kHz, 100 is 1 MHz
  let vn_100_nv_{$celsius}c = 1e9*vn[20]
  let vn_1k_nv_{$celsius}c = 1e9*vn[40]
  let vn_10k_nv_{$celsius}c = 1e9*vn[60]
  let vn_1m_nv_{$celsius}c = 1e9*vn[100]
  * Flicker corner from the 1 kHz and 1 MHz densities, taking a 1/f slope below the corner.
  let flicker_corner_khz_{$celsius}c = (vn[40]/vn[100])^2 - 1
  print vn_100_nv_{$celsius}c vn_1k_nv_{$celsius}c vn_10k_nv_{$celsius}c vn_1m_nv_{$celsius}c flicker_corner_khz_{$celsius}c
end
.endc
.end
