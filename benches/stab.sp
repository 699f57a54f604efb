pontune op-amp loop stability, filter integrators and master in both phases
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/quad.spice
.include ../cells/opamp.spice
.include ../cells/cmfb.spice
.include ../cells/strongarm.spice
.param vc2=1.07 vc1={vc2+0.135}

* Master integrator of cells/master.spice, typed out again with the op-amp outputs on their own
* pins (DRVP, DRVN), so the bench can break the loop between them and the loads on OUTP, OUTN.
* Keep it device for device equal to the cell.
.subckt master_open VAP VAN VCM VC1 VC2 OUTP OUTN DRVP DRVN IBOP IBCM RST RSTB INT INTB VDD VSS
* input switches
xsip VAP INT QP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin VAN INT QN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xszp VCM INTB QP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xszn VCM INTB QN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica quad
xquad QP QN XP XN VC1 VC2 VSS quad w=20.3

* offset storage
xazp XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xazp2 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xazn XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xazn2 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xop AP AN DRVP DRVN CMC IBOP VDD VSS opamp
xcmfb OUTP OUTN VCM CMC IBCM VDD VSS cmfb

* integrating capacitors
xcp1 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp2 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp3 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp4 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn1 XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn2 XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn3 XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn4 XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* reset and auto-zero switches
xsap AP RST OUTN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um: 0.15 kOhm, so its pole with the 10 pF offset capacitor sits far above the 12 MHz auto-zero crossover
xsan AN RST OUTP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xsap
xsxp XP RST VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsxn XN RST VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp BP RST VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn BN RST VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsop BP RSTB OUTP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xson BN RSTB OUTN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* wire loads
cw1 QP VSS 40f
cw2 QN VSS 40f
cw3 XP VSS 60f
cw4 XN VSS 60f
cw5 AP VSS 30f
cw6 AN VSS 30f
cw7 OUTP VSS 80f
cw8 OUTN VSS 80f
cw9 CMC VSS 20f

* MIM bottom plates, 10% of each capacitor as in the filter below
cbazp AP VSS 1p
cbazn AN VSS 1p
cbip BP VSS 2p
cbin BN VSS 2p

* The integrate phase leaves AP, AN, XP and XN without a DC path, since their bias is the charge
* left by the reset. These inductors short both capacitor pairs for the operating point only,
* which holds XP, XN at VCM with the quad current flowing as it does into the capacitors.
* They resonate below 0.1 Hz and are invisible from 10 Hz up. In the reset phase the switches
* already short them.
ldcazp XP AP 1e12
ldcazn XN AN 1e12
ldcip XP BN 1e12
ldcin XN BP 1e12
.ends master_open

* supplies and references
vsup VDD 0 {vdd}
vsup1 VDD vdd1 0
vvcm vcm 0 0.30
vvc1 vc1 0 {vc1}
vvc2 vc2 0 {vc2}
iib1 0 ib1 10u
iibc1 0 ibc1 10u
iib2 0 ib2 10u
iibc2 0 ibc2 10u

* driver, 1 kOhm per side at VCM
rsp vcm srcp 1k
rsn vcm srcn 1k

* loop breaks, op-amp output pin on the minus side, its loads on the plus side
vfilter1p filter1_outp filter1_drvp dc 0 ac 0
vfilter1n filter1_outn filter1_drvn dc 0 ac 0
ifilter1p 0 filter1_outp dc 0 ac 0
ifilter1n 0 filter1_outn dc 0 ac 0
vfilter2p filter2_outp filter2_drvp dc 0 ac 0
vfilter2n filter2_outn filter2_drvn dc 0 ac 0
ifilter2p 0 filter2_outp dc 0 ac 0
ifilter2n 0 filter2_outn dc 0 ac 0
vintegratep integrate_outp integrate_drvp dc 0 ac 0
vintegraten integrate_outn integrate_drvn dc 0 ac 0
iintegratep 0 integrate_outp dc 0 ac 0
iintegraten 0 integrate_outn dc 0 ac 0
vresetp reset_outp reset_drvp dc 0 ac 0
vresetn reset_outn reset_drvn dc 0 ac 0
iresetp 0 reset_outp dc 0 ac 0
iresetn 0 reset_outn dc 0 ac 0

* integrator 1
x1 in1p in1n filter1_drvp filter1_drvn cmc1 ib1 vdd1 0 opamp
xcm1 filter1_outp filter1_outn vcm cmc1 ibc1 vdd1 0 cmfb
xci1p in1p filter1_outn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xci1n in1n filter1_outp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xqin srcp srcn in1p in1n vc1 vc2 0 quad w=20.3
xqq filter1_outn filter1_outp in1p in1n vc1 vc2 0 quad w=28.7
xqfb filter2_outn filter2_outp in1p in1n vc1 vc2 0 quad w=20.3

* integrator 2
xq2 filter1_outp filter1_outn in2p in2n vc1 vc2 0 quad w=20.3
x2 in2p in2n filter2_drvp filter2_drvn cmc2 ib2 VDD 0 opamp
xcm2 filter2_outp filter2_outn vcm cmc2 ibc2 VDD 0 cmfb
xci2p in2p filter2_outn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xci2n in2n filter2_outp sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* MIM bottom plates and the ADC sampling load, not in the kit's cap model
cbp1p filter1_outp 0 2p
cbp1n filter1_outn 0 2p
cbp2p filter2_outp 0 2p
cbp2n filter2_outn 0 2p
cadcp filter2_outp 0 2p
cadcn filter2_outn 0 2p

* master sources, the ladder's Va = 0.2 V around VCM and Vb = 0.25 V
vvap vap 0 0.40
vvan van 0 0.20
vvbp vbp 0 0.425
vvbn vbn 0 0.175
iibm1 0 ibm1 10u
iibm2 0 ibm2 10u
iibm3 0 ibm3 10u
iibm4 0 ibm4 10u

* master integrating, RST low and INT high
xmi vap van vcm vc1 vc2 integrate_outp integrate_outn integrate_drvp integrate_drvn ibm1 ibm2 0 VDD VDD 0 VDD 0 master_open
* CK low holds the comparator in its sampling phase, as the logic does in reset and integrate.
* Its plates then hang on the master outputs, the heaviest load they see.
xcompi integrate_outp integrate_outn vbp vbn 0 decisioni VDD 0 strongarm

* master in reset and auto-zero, RST high and INT low
xmr vap van vcm vc1 vc2 reset_outp reset_outn reset_drvp reset_drvn ibm3 ibm4 VDD 0 0 VDD VDD 0 master_open
xcompr reset_outp reset_outn vbp vbn 0 decisionr VDD 0 strongarm

.control
set num_threads=1
op
let vocm = (v(filter1_outp)+v(filter1_outn))/2
let vod_mv = 1000*(v(filter1_outp)-v(filter1_outn))
let vicm = (v(in1p)+v(in1n))/2
let idd_ua = 1e6*i(vsup1)
let vcmc = v(cmc1)
let sat_in = abs(@m.x1.xmin1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.x1.xmin1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_tail = abs(@m.x1.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.x1.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_sink = abs(@m.x1.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.x1.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_casc = abs(@m.x1.xmkp.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.x1.xmkp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_top = abs(@m.x1.xmtp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.x1.xmtp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_outp = abs(@m.x1.xmop.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.x1.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_outn = abs(@m.x1.xmon.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.x1.xmon.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let iq_outp_ua = 1e6*abs(@m.x1.xmop.msky130_fd_pr__pfet_01v8_lvt[id])
let iq_outn_ua = 1e6*abs(@m.x1.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
let vsleep = v(x1.sleep)
print vocm vod_mv vicm vcmc idd_ua iq_outp_ua iq_outn_ua vsleep
print sat_in sat_tail sat_sink sat_casc sat_top sat_outp sat_outn

* master operating points
let vocm_filter2 = (v(filter2_outp)+v(filter2_outn))/2
let vocm_integrate = (v(integrate_outp)+v(integrate_outn))/2
let vod_integrate_mv = 1000*(v(integrate_outp)-v(integrate_outn))
let vx_integrate = (v(xmi.xp)+v(xmi.xn))/2
let iquad_integrate_ua = 1e6*i(l.xmi.ldcip)
let vocm_reset = (v(reset_outp)+v(reset_outn))/2
let vod_reset_mv = 1000*(v(reset_outp)-v(reset_outn))
let vx_reset = (v(xmr.xp)+v(xmr.xn))/2
print vocm_filter2 vocm_integrate vod_integrate_mv vx_integrate iquad_integrate_ua
print vocm_reset vod_reset_mv vx_reset

save v(filter1_outp) v(filter1_outn) v(filter1_drvp) v(filter1_drvn) i(vfilter1p) i(vfilter1n)
save v(filter2_outp) v(filter2_outn) v(filter2_drvp) v(filter2_drvn) i(vfilter2p) i(vfilter2n)
save v(integrate_outp) v(integrate_outn) v(integrate_drvp) v(integrate_drvn) i(vintegratep) i(vintegraten)
save v(reset_outp) v(reset_outn) v(reset_drvp) v(reset_drvn) i(vresetp) i(vresetn)

* Tian injection at each break, voltage then current, differential (180) then common mode (0).
* T is written as frequency, real, imaginary to stab_MODE_LOOP.txt for stab_post.py.
foreach loop filter1 filter2 integrate reset
  foreach phase 180 0
    if $phase = 180
      set mode = dm
    else
      set mode = cm
    end

    alter @v{$loop}p[acmag] = 0.5
    alter @v{$loop}n[acmag] = 0.5
    alter @v{$loop}n[acphase] = $phase
    ac dec 40 10 1g
    set voltage_plot = $curplot
    let polarity = cos($phase*pi/180)
    let tv = -(v({$loop}_drvp)+polarity*v({$loop}_drvn))/(v({$loop}_outp)+polarity*v({$loop}_outn))
    alter @v{$loop}p[acmag] = 0
    alter @v{$loop}n[acmag] = 0
    alter @v{$loop}n[acphase] = 0

    alter @i{$loop}p[acmag] = 1
    alter @i{$loop}n[acmag] = 1
    alter @i{$loop}n[acphase] = $phase
    ac dec 40 10 1g
    let polarity = cos($phase*pi/180)
    let iamp = i(v{$loop}p)+polarity*i(v{$loop}n)
    let ti = iamp/(2-iamp)
    let t = ({$voltage_plot}.tv*ti-1)/({$voltage_plot}.tv+ti+2)
    alter @i{$loop}p[acmag] = 0
    alter @i{$loop}n[acmag] = 0
    alter @i{$loop}n[acphase] = 0

    set file = stab_{$mode}_{$loop}.txt
    wrdata $file t
    let tmag = abs(t)
    meas ac ugf_{$mode}_{$loop}_hz when tmag=1 fall=last
    meas ac loop_{$mode}_{$loop}_1k find tmag at=1e3
    let loop_{$mode}_{$loop}_1k_db = db(loop_{$mode}_{$loop}_1k)
    print ugf_{$mode}_{$loop}_hz loop_{$mode}_{$loop}_1k_db
  end
end
quit
.endc
.end
