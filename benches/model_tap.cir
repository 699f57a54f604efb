pontune model block run: the master's control voltage while it integrates, against the settled tap
* The calibration side of the core without the logic: six trials from the wake with the trim
* search bench's timing, on the codes that the bench gives. The model bench runs it on two
* searches whose code steps are opposite in every trial.
vsup VDD 0 pwl(0 0 5u {vdd})
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS bias
xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS string

* master code 0 until the wake, as the logic holds it in reset, then the six trial codes, each
* from the start of its trial's reset (bit k of trial n is tNbK)
vmc5 MC5 0 pwl(0 0 12u 0 12.001u {vdd*t0b5} 19u {vdd*t0b5} 19.001u {vdd*t1b5} 23u {vdd*t1b5} 23.001u {vdd*t2b5} 27u {vdd*t2b5} 27.001u {vdd*t3b5} 31u {vdd*t3b5} 31.001u {vdd*t4b5} 35u {vdd*t4b5} 35.001u {vdd*t5b5})
vmc4 MC4 0 pwl(0 0 12u 0 12.001u {vdd*t0b4} 19u {vdd*t0b4} 19.001u {vdd*t1b4} 23u {vdd*t1b4} 23.001u {vdd*t2b4} 27u {vdd*t2b4} 27.001u {vdd*t3b4} 31u {vdd*t3b4} 31.001u {vdd*t4b4} 35u {vdd*t4b4} 35.001u {vdd*t5b4})
vmc3 MC3 0 pwl(0 0 12u 0 12.001u {vdd*t0b3} 19u {vdd*t0b3} 19.001u {vdd*t1b3} 23u {vdd*t1b3} 23.001u {vdd*t2b3} 27u {vdd*t2b3} 27.001u {vdd*t3b3} 31u {vdd*t3b3} 31.001u {vdd*t4b3} 35u {vdd*t4b3} 35.001u {vdd*t5b3})
vmc2 MC2 0 pwl(0 0 12u 0 12.001u {vdd*t0b2} 19u {vdd*t0b2} 19.001u {vdd*t1b2} 23u {vdd*t1b2} 23.001u {vdd*t2b2} 27u {vdd*t2b2} 27.001u {vdd*t3b2} 31u {vdd*t3b2} 31.001u {vdd*t4b2} 35u {vdd*t4b2} 35.001u {vdd*t5b2})
vmc1 MC1 0 pwl(0 0 12u 0 12.001u {vdd*t0b1} 19u {vdd*t0b1} 19.001u {vdd*t1b1} 23u {vdd*t1b1} 23.001u {vdd*t2b1} 27u {vdd*t2b1} 27.001u {vdd*t3b1} 31u {vdd*t3b1} 31.001u {vdd*t4b1} 35u {vdd*t4b1} 35.001u {vdd*t5b1})
vmc0 MC0 0 pwl(0 0 12u 0 12.001u {vdd*t0b0} 19u {vdd*t0b0} 19.001u {vdd*t1b0} 23u {vdd*t1b0} 23.001u {vdd*t2b0} 27u {vdd*t2b0} 27.001u {vdd*t3b0} 31u {vdd*t3b0} 31.001u {vdd*t4b0} 35u {vdd*t4b0} 35.001u {vdd*t5b0})
xdmc0 MC0 SM0 SMB0 VDD VSS drv
xdmc1 MC1 SM1 SMB1 VDD VSS drv
xdmc2 MC2 SM2 SMB2 VDD VSS drv
xdmc3 MC3 SM3 SMB3 VDD VSS drv
xdmc4 MC4 SM4 SMB4 VDD VSS drv
xdmc5 MC5 SM5 SMB5 VDD VSS drv
xselm T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VC1M SM0 SMB0 SM1 SMB1 SM2 SMB2 SM3 SMB3 SM4 SMB4 SM5 SMB5 STOP selector

* wake at 12 us; six trials integrate from 17 us, one every 4 us after two cycles of reset, as
* in the search, whose taps are still settling then
vbusy BUSY 0 pwl(0 0 12u 0 12.001u {vdd})
vrst RST 0 pwl(0 {vdd} 17u {vdd} 17.001u 0 19u 0 19.001u {vdd} 21u {vdd} 21.001u 0 23u 0 23.001u {vdd} 25u {vdd} 25.001u 0 27u 0 27.001u {vdd} 29u {vdd} 29.001u 0 31u 0 31.001u {vdd} 33u {vdd} 33.001u 0 35u 0 35.001u {vdd} 37u {vdd} 37.001u 0)
vint INT 0 pwl(0 0 17u 0 17.001u {vdd} 18u {vdd} 18.001u 0 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0 25u 0 25.001u {vdd} 26u {vdd} 26.001u 0 29u 0 29.001u {vdd} 30u {vdd} 30.001u 0 33u 0 33.001u {vdd} 34u {vdd} 34.001u 0 37u 0 37.001u {vdd} 38u {vdd} 38.001u 0)
vstrobe STROBE 0 pwl(0 0 18.5u 0 18.501u {vdd} 19.5u {vdd} 19.501u 0 22.5u 0 22.501u {vdd} 23.5u {vdd} 23.501u 0 26.5u 0 26.501u {vdd} 27.5u {vdd} 27.501u 0 30.5u 0 30.501u {vdd} 31.5u {vdd} 31.501u 0 34.5u 0 34.501u {vdd} 35.5u {vdd} 35.501u 0)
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

* the master's control voltage, averaged over each integrate cycle
bdv DV 0 V = v(VC1M) - v(VB)
.tran 10n 38.05u 0 20n
.meas tran tap0_v avg v(DV) from=17u to=18u
.meas tran tap1_v avg v(DV) from=21u to=22u
.meas tran tap2_v avg v(DV) from=25u to=26u
.meas tran tap3_v avg v(DV) from=29u to=30u
.meas tran tap4_v avg v(DV) from=33u to=34u
.meas tran tap5_v avg v(DV) from=37u to=38u

.control
set num_threads=1
* KLU as the linear solver: the same time points and figures as the default solver, in a quarter
* less time on the whole core (design note on the run's length with KLU)
option klu
option reltol=1e-3
save v(DV)
run
quit
.endc
