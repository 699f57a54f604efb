pontune model block run: the master's integration window, from trials of two lengths
* The master alone, with Va, VMID and its control voltages from ideal sources at the block run's
* values for code 37, runs a trial that integrates for 1 us and one for 0.5 us. Vo is read 0.63 us
* after each integrate cycle ends, where the comparator would decide. The difference between the
* two gives the ramp, and what is left of the long trial's Vo over the ramp is the window that the
* switching adds at the two ends of the integrate cycle.
vsup VDD 0 pwl(0 0 5u {vdd})
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p
xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS bias
xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS string

* stiff inputs, so that only the master's own switching shapes the window
vmid VMID 0 {vcm}
vap VAP 0 {vcm + va / 2}
van VAN 0 {vcm - va / 2}
evc1 VC1 0 VB 0 1
vvc1 VC1M VC1 {tap}

* wake at 8 us; integrate 13 to 14 us, then 17 to 17.5 us, each after two cycles of reset
vbusy BUSY 0 pwl(0 0 8u 0 8.001u {vdd})
vrst RST 0 pwl(0 {vdd} 13u {vdd} 13.001u 0 15u 0 15.001u {vdd} 17u {vdd} 17.001u 0)
vint INT 0 pwl(0 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 17u 0 17.001u {vdd} 17.5u {vdd} 17.501u 0)
xdbusy BUSY WAKE WAKEB VDD VSS drv
xdrst RST RSTP RSTB VDD VSS drv
xdint INT INTP INTB VDD VSS drv

xmaster VAP VAN VMID VCM VC1M VB MOP MON MOP MON IBM1 IBM2 RSTP RSTB INTP INTB VDD VSS master
cw2 VC1M VSS 100f
cw3 VB VSS 300f
cw4 VCM VSS 200f
cw7 MOP VSS 20f
cw8 MON VSS 20f

bvod VOD 0 V = v(MOP) - v(MON)
.tran 10n 18.2u 0 10n
.meas tran vo_long_v find v(VOD) at=14.6305u
.meas tran vo_short_v find v(VOD) at=18.1305u

.control
set num_threads=1
option reltol=1e-3
save v(VOD)
run
quit
.endc
