pontune model block runs: quads at six codes, op-amp open loop, string and ladder taps, capacitor and lead resistors
vsup VDD 0 {vdd}
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

* bias awake, as during a calibration, so that the ladder runs too
vwake WAKE 0 {vdd}
vwakeb WAKEB 0 0
xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS bias
xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS string
* a buffered copy of VCM carries the bench's currents, so that VCM itself stays unloaded as in the core
evcm CMB 0 VCM 0 1

xladder WAKE WAKEB VAP VAN VBP VBN VMID VCM IBM3 IBM4 VDD VSS ladder
* the master's quad loads the Va taps through its input switches as it integrates, with its
* outputs on the virtual ground; the last run opens the switches, as in the hold cycle
vintm INTM 0 {vdd}
xsip VAP INTM MQP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsin VAN INTM MQN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xqm MQP MQN CMB CMB T37 VB VSS quad w=20.3

* quads of the filter's width on six taps; inputs swept about VCM by vd, outputs held at VCM by vx
vvd VD 0 dc 0 ac 1
vvx VX 0 0
einp QIP CMB VD 0 0.5
einn QIN CMB VD 0 -0.5
xq0 QIP QIN QOP0 QON0 T0 VB VSS quad w=20.3
xq16 QIP QIN QOP16 QON16 T16 VB VSS quad w=20.3
xq32 QIP QIN QOP32 QON32 T32 VB VSS quad w=20.3
xq40 QIP QIN QOP40 QON40 T40 VB VSS quad w=20.3
xq48 QIP QIN QOP48 QON48 T48 VB VSS quad w=20.3
xq63 QIP QIN QOP63 QON63 T63 VB VSS quad w=20.3
eop0 QOP0 CMB VX 0 0.5
eon0 QON0 CMB VX 0 -0.5
eop16 QOP16 CMB VX 0 0.5
eon16 QON16 CMB VX 0 -0.5
eop32 QOP32 CMB VX 0 0.5
eon32 QON32 CMB VX 0 -0.5
eop40 QOP40 CMB VX 0 0.5
eon40 QON40 CMB VX 0 -0.5
eop48 QOP48 CMB VX 0 0.5
eon48 QON48 CMB VX 0 -0.5
eop63 QOP63 CMB VX 0 0.5
eon63 QON63 CMB VX 0 -0.5

* op-amp open loop with its CMFB on the filter's bias lines, loaded as integrator 2's op-amp is:
* its capacitor and lead resistor into a held virtual ground, the feedback quad's inputs, the ADC
vinp OIP CMB dc 0 ac 0.5
einn2 OIN CMB OIP CMB -1
xop OIP OIN OOP OON CMC IBF1 VDD VSS opamp
xcmfb OOP OON VCM CMC IBF2 VDD VSS cmfb
xlp1 LZP OLN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xlp2 LZP OLN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xlp3 LZP OLN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xlp4 LZP OLN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xln1 LZN OLP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xln2 LZN OLP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xln3 LZN OLP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xln4 LZN OLP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vlzp LZP CMB 0
vlzn LZN CMB 0
xrlp OLP OOP VSS sky130_fd_pr__res_high_po w=4 l=4.49
xrln OLN OON VSS sky130_fd_pr__res_high_po w=4 l=4.49
xql OOP OON LQP LQN T37 VB VSS quad w=20.3
vlqp LQP CMB 0
vlqn LQN CMB 0
clp OOP VSS 2p
cln OON VSS 2p

* the master's op-amp on the master's bias lines, loaded as in the master: its capacitors through
* the reset switches into a held virtual ground, its replica of integrator 2's quad load, and the
* comparator's input wiring
vmip MIP CMB dc 0 ac 0.5
emin MIN CMB MIP CMB -1
xopm MIP MIN MOP MON MCMC IBM1 VDD VSS opamp
xcmfbm MOP MON VCM MCMC IBM2 VDD VSS cmfb
xsop MBP VDD MOP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xson MBN VDD MON VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmcp1 MXP MBN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmcp2 MXP MBN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmcp3 MXP MBN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmcp4 MXP MBN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmcn1 MXN MBP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmcn2 MXN MBP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmcn3 MXN MBP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmcn4 MXN MBP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vmxp MXP CMB 0
vmxn MXN CMB 0
xmlp1 MOP T37 CMB VSS sky130_fd_pr__nfet_01v8_lvt w=4.06 l=5.88 ad=1.18 as=1.18 pd=8.7 ps=8.7
xmlp2 MOP VB CMB VSS sky130_fd_pr__nfet_01v8_lvt w=4.06 l=5.88 ad=1.18 as=1.18 pd=8.7 ps=8.7
xmln1 MON T37 CMB VSS sky130_fd_pr__nfet_01v8_lvt w=4.06 l=5.88 ad=1.18 as=1.18 pd=8.7 ps=8.7
xmln2 MON VB CMB VSS sky130_fd_pr__nfet_01v8_lvt w=4.06 l=5.88 ad=1.18 as=1.18 pd=8.7 ps=8.7
cmop MOP VSS 120f
cmon MON VSS 120f

* one 5 pF capacitor unit of the integrators, and the two lead resistors
vcap CAPT 0 dc 0.3 ac 1
xcap CAPT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vrz1 RZ1 0 0.1
xrz1 RZ1 0 VSS sky130_fd_pr__res_high_po w=4 l=6.58
vrz2 RZ2 0 0.1
xrz2 RZ2 0 VSS sky130_fd_pr__res_high_po w=4 l=4.49

.control
set num_threads=1
save all

* the bias and the ladder start only from a ramp, so the operating point comes from a transient
optran 0 0 0 100n 20u 0

* operating point: taps, ladder, resistors
op
let vb_v = v(VB)
let vcm_v = v(VCM)
let va_v = v(MQP)-v(MQN)
let vb_loaded_v = v(VBP)-v(VBN)
let va_cm_v = (v(MQP)+v(MQN))/2
let va_source_v = v(VAP)-v(VAN)
print vb_v vcm_v va_v vb_loaded_v va_cm_v va_source_v
let rz1_ohm = 0.1/(-i(vrz1))
let rz2_ohm = 0.1/(-i(vrz2))
print rz1_ohm rz2_ohm
* gm/ID of the I_S mirrors' outputs, which set how far their VT mismatch moves I_S
let nmos_mirror_gm_per_id = @m.xbias.xmn3.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xbias.xmn3.msky130_fd_pr__nfet_01v8_lvt[id])
let pmos_mirror_gm_per_id = @m.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[id])
print nmos_mirror_gm_per_id
print pmos_mirror_gm_per_id

* each quad's output current against its differential input, then against its output
dc vvd -0.4 0.4 0.02
* The taps come from the sweep, at DC. The operating point above ends its ramp after 20 us, when at
* slow_cold the bias's trim loop still holds the taps 0.5% under their DC values, and the quads are
* swept at DC.
wrdata model_taps.txt v(VB) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(T7) v(T8) v(T9) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15) v(T16) v(T17) v(T18) v(T19) v(T20) v(T21) v(T22) v(T23) v(T24) v(T25) v(T26) v(T27) v(T28) v(T29) v(T30) v(T31) v(T32) v(T33) v(T34) v(T35) v(T36) v(T37) v(T38) v(T39) v(T40) v(T41) v(T42) v(T43) v(T44) v(T45) v(T46) v(T47) v(T48) v(T49) v(T50) v(T51) v(T52) v(T53) v(T54) v(T55) v(T56) v(T57) v(T58) v(T59) v(T60) v(T61) v(T62) v(T63)
wrdata model_quad_in.txt i(eop0)-i(eon0) i(eop16)-i(eon16) i(eop32)-i(eon32) i(eop40)-i(eon40) i(eop48)-i(eon48) i(eop63)-i(eon63)
dc vvx -0.1 0.1 0.01
wrdata model_quad_out.txt i(eop0)-i(eon0) i(eop16)-i(eon16) i(eop32)-i(eon32) i(eop40)-i(eon40) i(eop48)-i(eon48) i(eop63)-i(eon63)

* gate capacitance that a quad terminal carries, and the op-amp and capacitor by ac
ac dec 20 10 1g
let aol = (v(OOP)-v(OON))/(v(OIP)-v(OIN))
wrdata model_opamp.txt aol
let aolm = (v(MOP)-v(MON))/(v(MIP)-v(MIN))
wrdata model_opamp_master.txt aolm
let ycap = i(vcap)
let yterm = i(einp)
let yopamp = i(vinp)
wrdata model_admittance.txt ycap yterm yopamp

* Vb as the comparator takes it, in the hold cycle with the master's quad off the Va taps. The
* quad's r G Va draws on the ladder while it integrates and moves Vb by about 0.1%.
alter vintm dc=0
op
let vb_hold_v = v(VBP)-v(VBN)
print vb_hold_v
quit
.endc
