pontune op-amp open-loop gain, noise and current
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/opamp.spice
.include ../../cells/cmfb.spice

vsup VDD 0 {vdd}
vvcm vcm 0 0.30
iib 0 ib 10u
iibc 0 ibc 10u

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
op
let idd_ua = -1e6*i(vsup)
print idd_ua
ac dec 20 1 1g
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = db(a)
meas ac a0_db find adb at=10
meas ac gbw_hz when adb=0
noise v(outp,outn) vinp dec 20 10 100meg
setplot noise1
* the differential input is twice vinp
let vn = 2*inoise_spectrum
* 20 points a decade from 10 Hz: index 20 is 100 Hz, 40 is 1 kHz, 60 is 10 kHz, 100 is 1 MHz
let vn_100_nv = 1e9*vn[20]
let vn_1k_nv = 1e9*vn[40]
let vn_10k_nv = 1e9*vn[60]
let vn_1m_nv = 1e9*vn[100]
print vn_100_nv vn_1k_nv vn_10k_nv vn_1m_nv
.endc
.end
