pontune trim search on transistors: the calibration side of the core with the logic, from power-up
* Supply ramp over 5 us and RST_N released 5 us later. The master must wake in a transient,
* because its auto-zero loop has a second operating point with the outputs stuck. The string
* with its filter load on T32 needs the 5 us at slow_cold: released after 1 us, the first trial
* sees the taps 0.8 mV low and Vo 0.4% low.
.param trel=10u
vsup VDD 0 pwl(0 0 5u {vdd})
vss VSS 0 0
vrst RST_N 0 pwl(0 0 {trel} 0 {trel+2n} {vdd})
vclk CLK 0 pulse(0 {vdd} 0.25u 2n 2n 0.498u 1u)
vrecal RECAL 0 0
vtm TM 0 0
vci5 CODE_IN5 0 0
vci4 CODE_IN4 0 0
vci3 CODE_IN3 0 0
vci2 CODE_IN2 0 0
vci1 CODE_IN1 0 0
vci0 CODE_IN0 0 0

* PTAT reference current with its source impedance
bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

* bias and tap string
* IBF1 to IBF4 are left open. Tied to the bias diodes of the filter's op-amps and CMFBs, they
* move VB, VCM and the taps by less than 1 uV at every corner.
xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS bias
xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS string

* master code and selector M
xdmc0 MC0 SM0 SMB0 VDD VSS drv
xdmc1 MC1 SM1 SMB1 VDD VSS drv
xdmc2 MC2 SM2 SMB2 VDD VSS drv
xdmc3 MC3 SM3 SMB3 VDD VSS drv
xdmc4 MC4 SM4 SMB4 VDD VSS drv
xdmc5 MC5 SM5 SMB5 VDD VSS drv
xselm T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VC1M SM0 SMB0 SM1 SMB1 SM2 SMB2 SM3 SMB3 SM4 SMB4 SM5 SMB5 STOP selector

* calibration phases
xdbusy BUSY WAKE WAKEB VDD VSS drv
xdrst RST RSTP RSTB VDD VSS drv
xdint INT INTP INTB VDD VSS drv
xdstrobe STROBE CK CKB VDD VSS drv

* master, reference ladder and comparator; the master's op-amp drives its outputs directly
xladder WAKE WAKEB VAP VAN VBP VBN VMID VCM IBM3 IBM4 VDD VSS ladder
xmaster VAP VAN VMID VCM VC1M VB MOP MON MOP MON IBM1 IBM2 RSTP RSTB INTP INTB VDD VSS master
xcomp MOP MON VBP VBN CK DECISION VDD VSS strongarm

* wire loads of the core
cw2 VC1M VSS 100f
cw3 VB VSS 300f
cw4 VCM VSS 200f
cw5 STOP VSS 100f
cw6 CKB VSS 5f
cw7 MOP VSS 20f
cw8 MON VSS 20f

* filter load
* Selector F and the biquad are left out, since they draw no current from VB, VCM or the string.
* Their gates still load these nets: the quads' VC2 devices and the CMFB pairs hang on VB and
* VCM, and the quads' VC1 devices hang on the tap that selector F picks, which is T32 (the reset
* code) until the last decision, through the selector's 5 kOhm. Without that load the string
* recovers faster from each step of selector M and Vo comes out up to 0.3% off, and with the
* capacitor straight on T32 the slope of Vo is 0.06% low. The values are from the ac run of
* benches/blocks/filter_load.sp with integrator 1 extracted, 39 to 41 pF on VB, 0.09 pF on VCM,
* 40 to 41 pF on VC1 behind 4.7 to 5.6 kOhm over the three corners. The schematic gives about
* 1.3 pF less on VB and VC1.
cfvb VB VSS 40p
cfvcm VCM VSS 90f
rfvc1 T32 VC1F 5k
cfvc1 VC1F VSS 41p

* calibration logic through d_cosim, with the bridges of the top level
aadc [CLK RST_N RECAL TM CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 DECISION] [dclk drst drecal dtm di5 di4 di3 di2 di1 di0 ddec] logic_in
acal [dclk drst drecal dtm di5 di4 di3 di2 di1 di0 ddec] [dc5 dc4 dc3 dc2 dc1 dc0 dm5 dm4 dm3 dm2 dm1 dm0 dbusy drst_phase dint dstrobe] logic
adac [dc5 dc4 dc3 dc2 dc1 dc0 dm5 dm4 dm3 dm2 dm1 dm0 dbusy drst_phase dint dstrobe] [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MC5 MC4 MC3 MC2 MC1 MC0 BUSY RST INT STROBE] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.5n fall_delay=0.5n
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pontune_cal_cosim.vvp"] delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* master output, ladder tap and trial code, for the measures
bvod VOD 0 V = v(MOP) - v(MON)
bvbd VBD 0 V = v(VBP) - v(VBN)
bmcode MCODE 0 V = 32*(v(MC5) > 0.5*vdd) + 16*(v(MC4) > 0.5*vdd) + 8*(v(MC3) > 0.5*vdd) + 4*(v(MC2) > 0.5*vdd) + 2*(v(MC1) > 0.5*vdd) + (v(MC0) > 0.5*vdd)

* The step limit of the cal bench. At 30 ns the last trial's Vo moves 0.1%, and at 200 ns its
* decision flips at tt.
.tran 10n {trel+29.5u} 0 20n
.meas tran t_release when v(RST_N)={0.5*vdd} rise=1
.meas tran t_busy when v(BUSY)={0.5*vdd} fall=1 from={trel+1u}
.meas tran busy_cycles param='(t_busy-t_release)/1u'

* each trial at the rise of its strobe, and the decision where the logic samples it, 0.5 us later
.meas tran m0 find v(MCODE) when v(STROBE)={0.5*vdd} rise=1
.meas tran vo0 find v(VOD) when v(STROBE)={0.5*vdd} rise=1
.meas tran vb0 find v(VBD) when v(STROBE)={0.5*vdd} rise=1
.meas tran d0 find v(DECISION) at={trel+9.2u}
.meas tran m1 find v(MCODE) when v(STROBE)={0.5*vdd} rise=2
.meas tran vo1 find v(VOD) when v(STROBE)={0.5*vdd} rise=2
.meas tran vb1 find v(VBD) when v(STROBE)={0.5*vdd} rise=2
.meas tran d1 find v(DECISION) at={trel+13.2u}
.meas tran m2 find v(MCODE) when v(STROBE)={0.5*vdd} rise=3
.meas tran vo2 find v(VOD) when v(STROBE)={0.5*vdd} rise=3
.meas tran vb2 find v(VBD) when v(STROBE)={0.5*vdd} rise=3
.meas tran d2 find v(DECISION) at={trel+17.2u}
.meas tran m3 find v(MCODE) when v(STROBE)={0.5*vdd} rise=4
.meas tran vo3 find v(VOD) when v(STROBE)={0.5*vdd} rise=4
.meas tran vb3 find v(VBD) when v(STROBE)={0.5*vdd} rise=4
.meas tran d3 find v(DECISION) at={trel+21.2u}
.meas tran m4 find v(MCODE) when v(STROBE)={0.5*vdd} rise=5
.meas tran vo4 find v(VOD) when v(STROBE)={0.5*vdd} rise=5
.meas tran vb4 find v(VBD) when v(STROBE)={0.5*vdd} rise=5
.meas tran d4 find v(DECISION) at={trel+25.2u}
.meas tran m5 find v(MCODE) when v(STROBE)={0.5*vdd} rise=6
.meas tran vo5 find v(VOD) when v(STROBE)={0.5*vdd} rise=6
.meas tran vb5 find v(VBD) when v(STROBE)={0.5*vdd} rise=6
.meas tran d5 find v(DECISION) at={trel+29.2u}

* code read back after the filter code is loaded
.meas tran c5 find v(CODE5) at={trel+29.45u}
.meas tran c4 find v(CODE4) at={trel+29.45u}
.meas tran c3 find v(CODE3) at={trel+29.45u}
.meas tran c2 find v(CODE2) at={trel+29.45u}
.meas tran c1 find v(CODE1) at={trel+29.45u}
.meas tran c0 find v(CODE0) at={trel+29.45u}

.control
set num_threads=1
* KLU as the linear solver: the same trials as the default solver, 6% faster here and a quarter
* faster in the cal bench's transient (design note on the run's length with KLU)
option klu
* the cal bench's tolerance, whose trial margins stay within 10 uV of reltol 1e-4; as there, a
* decision against a margin of over 1% sends the deck to the sign-off's 1e-4
option reltol=1e-3
save v(BUSY) v(RST_N) v(STROBE) v(DECISION) v(MCODE) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VOD) v(VBD)
run
wrdata model_search.txt v(BUSY) v(VOD) v(VBD) v(STROBE) v(DECISION)
quit
.endc
