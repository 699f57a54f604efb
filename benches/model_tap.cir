pontune model block run: the master's control voltage while it integrates, against the settled tap
* The calibration side of the core without the logic: three trials from the wake, at code 32,
* then code 37 after a step of five codes, then code 37 again. Supply, wake and phases follow the
* trim search bench's timing.
vsup VDD 0 pwl(0 0 5u {vdd})
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS bias
xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS string

* master code 32 (100000) to 37 (100101) at 14 us
vmc5 MC5 0 {vdd}
vmc4 MC4 0 0
vmc3 MC3 0 0
vmc2 MC2 0 pwl(0 0 14u 0 14.001u {vdd})
vmc1 MC1 0 0
vmc0 MC0 0 pwl(0 0 14u 0 14.001u {vdd})
xdmc0 MC0 SM0 SMB0 VDD VSS drv
xdmc1 MC1 SM1 SMB1 VDD VSS drv
xdmc2 MC2 SM2 SMB2 VDD VSS drv
xdmc3 MC3 SM3 SMB3 VDD VSS drv
xdmc4 MC4 SM4 SMB4 VDD VSS drv
xdmc5 MC5 SM5 SMB5 VDD VSS drv
xselm T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VC1M SM0 SMB0 SM1 SMB1 SM2 SMB2 SM3 SMB3 SM4 SMB4 SM5 SMB5 STOP selector

* wake at 8 us; trials integrate from 12, 16 and 20 us, each after two cycles of reset
vbusy BUSY 0 pwl(0 0 8u 0 8.001u {vdd})
vrst RST 0 pwl(0 {vdd} 12u {vdd} 12.001u 0 14u 0 14.001u {vdd} 16u {vdd} 16.001u 0 18u 0 18.001u {vdd} 20u {vdd} 20.001u 0)
vint INT 0 pwl(0 0 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0 16u 0 16.001u {vdd} 17u {vdd} 17.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)
vstrobe STROBE 0 pwl(0 0 13.5u 0 13.501u {vdd} 14.5u {vdd} 14.501u 0 17.5u 0 17.501u {vdd} 18.5u {vdd} 18.501u 0)
xdbusy BUSY WAKE WAKEB VDD VSS drv
xdrst RST RSTP RSTB VDD VSS drv
xdint INT INTP INTB VDD VSS drv
xdstrobe STROBE CK CKB VDD VSS drv

xladder WAKE WAKEB VAP VAN VBP VBN VMID VCM IBM3 IBM4 VDD VSS ladder
xmaster VAP VAN VMID VCM VC1M VB MOP MON MOP MON IBM1 IBM2 RSTP RSTB INTP INTB VDD VSS master
xcomp MOP MON VBP VBN CK DECISION VDD VSS strongarm

* wire loads of the core and the filter's load, as in the trim search bench
cw2 VC1M VSS 100f
cw3 VB VSS 300f
cw4 VCM VSS 200f
cw5 STOP VSS 100f
cw6 CKB VSS 5f
cw7 MOP VSS 20f
cw8 MON VSS 20f
cfvb VB VSS 40p
cfvcm VCM VSS 90f
rfvc1 T32 VC1F 5k
cfvc1 VC1F VSS 41p

.tran 10n 21.05u 0 20n
.meas tran tap_first_v avg par('v(VC1M)-v(VB)') from=12u to=13u
.meas tran tap_step_v avg par('v(VC1M)-v(VB)') from=16u to=17u
.meas tran tap_held_v avg par('v(VC1M)-v(VB)') from=20u to=21u

.control
set num_threads=1
option reltol=1e-3
save v(VC1M) v(VB)
run
quit
.endc
