* Comparator with an auto-zeroed switched-capacitor preamplifier and a StrongARM latch
.subckt strongarm INP INN REFP REFN CK OUT VDD VSS

* clock buffer
xck1n ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives twelve gates
xck1p ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives twelve gates
xck2n ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, four gates
xck2p ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, four gates

* preamplifier bias, on while CK is high
xbs rbt ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 mV drop at 10 uA
xrb1 rbt rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ three units, 10 uA at 1.8 V
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xrb3 rb2 nbias VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xbd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, small gate so nbias settles in 3 ns
xbc nbias ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the tail off

* preamplifier
* The loads take their gate from the midpoint of the load resistors, so they are diodes for the
* common mode and current sources for the difference.
xhd vl ckb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 mV drop at 20 uA, stacks the load leakage while CK is low
xpt1 ps nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xpt2 ps nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xp1 DP GP ps VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for gain, lvt for headroom at 1.62 V
xp2 DN GN ps VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xp1
xpl1 DP pcm vl VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small gate keeps the common-mode loop damped
xpl2 DN pcm vl VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xpl1
xrs1a DP rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ five units, 170 kOhm sets the gain near 20
xrs1b rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xrs1c rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xrs1d rs3 rs4 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xrs1e rs4 rm VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xrs2a DN rs5 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ matches xrs1a
xrs2b rs5 rs6 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xrs2c rs6 rs7 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xrs2d rs7 rs8 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xrs2e rs8 rm VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit

* While CK is low the drains and gates are held at VSS and the load gates at vl, so no current
* flows. When CK rises the loads start from off and pull the common mode up from below, where
* they are strong, without overshoot.
xmp rm ckb pcm VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes pcm near 1.5 V at fast_hot
xmn rm ckd pcm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes pcm near 0.8 V at slow_cold
xoff pcm ckd vl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdp DP ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdn DN ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* offset storage
* While az is high each gate is tied to its own drain and the plates sit on the ladder, so each
* plate stores its reference tap less the gate voltage that cancels the preamplifier offset.
* The gates then float, and the plates move to the master output.
xazpp GP azb DP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the gate voltage up to 1.55 V at fast_hot
xazpn GP az DP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes it down to 0.8 V at slow_cold
xaznp GN azb DN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xazpp
xaznn GN az DN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xazpn
xgrp GP grst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, empties the gate in about 20 ns
xgrn GN grst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xgrp
xcsp LP GP sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, kT/C of 45 uV and 0.85 of the input on the gate
xcsn LN GN sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matches xcsp
xsrp LP sref REFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 kOhm, keeps the drop of the common-mode current small on either tap
xsrn LN sref REFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xsrp
xsip LP sin INP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 kOhm, 1.2 ns with the plate
xsin LN sin INN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xsip

* auto-zero window, tz rises about 130 ns after CK
xd1s r1t ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xr1a r1t r1a VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ nine units, 310 kOhm
xr1b r1a r1b VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xr1d r1c r1d VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xr1e r1d r1e VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xr1f r1e r1f VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xr1g r1f r1g VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xr1h r1g r1h VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xr1i r1h t1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xc1 t1 VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pF
xd1c t1 ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties xc1 within a few ns of CK falling
xt1n tzb t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the current of the slow crossing
xt1p tzb t1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits the current of the slow crossing
xt2n tz tzb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xt2p tz tzb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* auto-zero phase, az = CK AND NOT tz
xg1na az ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xg1nb az tz VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xg1pa g1 ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xg1pb az tz g1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xg2n azb az VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xg2p azb az VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* gate reset, grst = NOR(ckd, sin)
* The gates are emptied only after the input switches have opened, so the charge comes from the
* ladder and not from the master output.
xh1na grst ckd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xh1nb grst sin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xh1pa h1 ckd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xh1pb grst sin h1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair

* plate switch delay, so the gates float before the plates move
xe1n e1 tz VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 ns
xe1p e1 tz VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 ns
xe2n tzd e1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xe2p tzd e1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xe3n tzdb tzd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xe3p tzdb tzd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* plate switch phases, break before make
* sref = NOR(tzd, sin) and sin = NOR(tzdb, sref), so the master output and the ladder are
* never shorted through the plate switches.
xn1na sinb0 tzdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xn1nb sinb0 sref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xn1pa n1 tzdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xn1pb sinb0 sref n1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xn2na srefb0 tzd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xn2nb srefb0 sin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xn2pa n2 tzd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xn2pb srefb0 sin n2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xb1n sinb sinb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xb1p sinb sinb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xb2n sin sinb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, two switch gates
xb2p sin sinb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, two switch gates
xb3n srefb srefb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xb3p srefb srefb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xb4n sref srefb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, two switch gates
xb4p sref srefb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, two switch gates

* fire, about 45 ns after tz, once the preamplifier output has settled
xd2s r2t tzb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xr2a r2t r2a VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ three units, 100 kOhm
xr2b r2a r2b VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xr2c r2b t2 VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ unit
xc2 t2 VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pF
xd2c t2 tzb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties xc2 within a few ns
xf1n fireb t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the current of the slow crossing
xf1p fireb t2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits the current of the slow crossing
xf2n fire fireb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the tail and four resets
xf2p fire fireb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four resets

* latch
xst cs fire VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decides within 10 ns at slow_cold
xs1 X DN cs VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sigma(VT) 0.84 mV, divided by the preamplifier gain
xs2 Y DP cs VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xs1
xs3 OA OB X VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sigma(VT) 1.7 mV
xs4 OB OA Y VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xs3
xs5 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sigma(VT) 2.9 mV
xs6 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xs5
xrx X fire VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in a few ns
xry Y fire VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in a few ns
xra OA fire VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in a few ns
xrb OB fire VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in a few ns

* output inverters, equal load on OA and OB whatever the latch holds
xian OAN OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xiap OAN OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xibn OBN OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xibp OBN OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* NOR set-reset latch, QB = NOR(OAN, Q), Q = NOR(OBN, QB)
xq1na QB OAN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xq1nb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xq1pa q1 OAN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xq1pb QB Q q1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xq2na Q OBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xq2nb Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xq2pa q2 OBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xq2pb Q QB q2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair

* output driver, OUT = Q
xon OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns into the logic input
xop OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 1 ns into the logic input

* wire loads
cw1 INP VSS 20f
cw2 INN VSS 20f
cw3 REFP VSS 20f
cw4 REFN VSS 20f
cw5 CK VSS 10f
cw6 OUT VSS 10f
cw7 LP VSS 20f
cw8 LN VSS 20f
cw9 GP VSS 20f
cw10 GN VSS 20f
cw11 DP VSS 20f
cw12 DN VSS 20f
cw13 pcm VSS 10f
cw14 ps VSS 10f
cw15 nbias VSS 5f
cw16 X VSS 10f
cw17 Y VSS 10f
cw18 OA VSS 10f
cw19 OB VSS 10f
cw20 t1 VSS 5f
cw21 t2 VSS 5f
.ends strongarm
