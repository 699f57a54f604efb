* Bias currents, VCM and VB for pontune
.subckt bias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS

* IREF input and NMOS mirror
xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong inversion for matching
xmn1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the PMOS diode
xmn2 VG IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 5 uA through the level-shift diode
xmn3 RD IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA out of the replica xmpr, a copy of xmn1
xmat AT IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 5 uA tail, the most the trim may move the diode current

* PMOS diode and its Vsd trim
* A mirror output follows VDD through its Vsd, which the diode does not share. The replica
* xmpr works with its drain RD held at the string top, as xmps does, and the amplifier trims
* the diode current until xmpr carries exactly its 10 uA. I_S then ignores VDD without a cascode,
* which the string top leaves no room for. The amplifier moves at most 5 uA of the diode's
* 10 uA, so PB stays near the plain diode voltage and the bias keeps one operating point.
xmp0 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpr RD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ a copy of xmps, so RD slews as fast as the mirrors
xma1 AD RD AT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, inputs near 1.3 V
xma2 PB SF AT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xma1
xml1 AD AD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load of the pair
xml2 PB AD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml1
xcr RD VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, RD is the trim loop's dominant pole
* STOP rises with I_S, a positive path around the loop, so it reaches the amplifier through
* a 2 us low-pass, slower than the path through RD.
xrf STOP SF VSS sky130_fd_pr__res_high_po w=0.5 l=300 $ 200 kOhm
xcf SF VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pF

* PMOS mirror, 10 uA a unit
* W/L = 50 keeps Vdsat near 0.1 V.
xmps STOP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ I_S
xmpf1 IBF1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpf2 IBF2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpf3 IBF3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpf4 IBF4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpm1 DM1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpm2 DM2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpm3 DM3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA, tail of the ladder's common-mode pair A
xmpm4 DM4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA, pair B

* master currents, gated by WAKE
* standard-VT switches for low leakage asleep
xmsw1 DM1 WAKEB IBM1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw2 DM2 WAKEB IBM2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw3 DM3 WAKEB IBM3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw4 DM4 WAKEB IBM4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference stack, 10 uA into X and 15 uA into T
* T feeds the divider (about 10 uA), so the diode sees about 10 uA.
xmpx X PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpt1 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xmpt2 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58

* VB replica
* Its source sits on T rather than on VCM, so T - VCM (0.27 V, flat) forms the Vov drop and
* the body effect from 0.3 to 0.56 V adds the rest. A resistor on the PTAT current here
* would raise VB by 0.2 V at 125 C and starve the string source.
xmr X X T VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion at 5 uA, W sets VB = 1.08 V at tt

* flat node T, diode plus PTAT drop
xmd T T U VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ size and xrt1 set the zero slope of T near 0.57 V
xrt1 U VSS VSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm

* VCM divider, 9 of 17 units below VCM, 60 kOhm in all
xrd1 T nd1 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd2 nd1 nd2 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd3 nd2 nd3 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd4 nd3 nd4 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd5 nd4 nd5 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd6 nd5 nd6 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd7 nd6 nd7 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd8 nd7 VCM VSS sky130_fd_pr__res_high_po w=1 l=10
xrd9 VCM nd9 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd10 nd9 nd10 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd11 nd10 nd11 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd12 nd11 nd12 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd13 nd12 nd13 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd14 nd13 nd14 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd15 nd14 nd15 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd16 nd15 nd16 VSS sky130_fd_pr__res_high_po w=1 l=10
xrd17 nd16 VSS VSS sky130_fd_pr__res_high_po w=1 l=10
* 3.6 pF holds VCM against the calibration switches (tau about 50 ns)
xcm1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* level shift and VB follower
xmlr VG VG X X sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xmfo VSS VG VB VB sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 30 uA (bias plus I_S) at the density of xmlr
xmpb1 VB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ follower bias
xmpb2 VB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58

* wire loads
cw1 IREF VSS 20f
cw2 PB VSS 50f
cw8 RD VSS 10f
cw3 X VSS 20f
cw4 VG VSS 20f
cw5 T VSS 20f
cw6 VB VSS 50f
cw7 STOP VSS 20f
.ends bias
