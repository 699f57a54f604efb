pontune op-amp loop stability, on the core itself: both filter integrators and the master, at the breaks as ports
vsup VDD 0 {vdd}
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

* input at the IP's own common mode, 1 kOhm a side
evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k

* filter code fc5..fc0 and master code mc5..mc0, one 0 or 1 a bit; busy 1 wakes the master,
* comparator and ladder as in a calibration, and 0 leaves them asleep as in normal operation
vfc5 FC5 0 {vdd*fc5}
vfc4 FC4 0 {vdd*fc4}
vfc3 FC3 0 {vdd*fc3}
vfc2 FC2 0 {vdd*fc2}
vfc1 FC1 0 {vdd*fc1}
vfc0 FC0 0 {vdd*fc0}
vmc5 MC5 0 {vdd*mc5}
vmc4 MC4 0 {vdd*mc4}
vmc3 MC3 0 {vdd*mc3}
vmc2 MC2 0 {vdd*mc2}
vmc1 MC1 0 {vdd*mc1}
vmc0 MC0 0 {vdd*mc0}
vbusy BUSY 0 {vdd*busy}
* master phase: 0 integrates (RST low, INT high), 1 resets and auto-zeroes, as the logic also
* holds it while idle
vphase phase 0 {phase}
brst RST 0 V = v(VDD)*v(phase)
bint INT 0 V = v(VDD)*(1-v(phase))
vstrobe STROBE 0 0

* Loop breaks between each op-amp's outputs (drv) and their loads (out), where the top level joins
* them: drv1 and out1 of integrator 1, drv2 and out2 of integrator 2, drvm and mo of the master.
* benches/stab.py adds them, as ports of an sp analysis at some breaks and wires at the others.

xdut INP INN out2p out2n VCM IREF FC5 FC4 FC3 FC2 FC1 FC0 MC5 MC4 MC3 MC2 MC1 MC0 BUSY RST INT STROBE DECISION
+ drv1p drv1n out1p out1n drv2p drv2n drvmp drvmn mop mon VDD VSS pontune_core

* ADC sampling load
cloadp out2p 0 2p
cloadn out2n 0 2p

* While the master integrates, its op-amp inputs and virtual grounds hang on capacitors with no
* DC path. These inductors short both capacitor pairs for the operating point only, which holds
* the op-amp where the auto-zero left it; they resonate below 0.1 Hz and are open from 10 Hz up.
* A switch on INT takes them out in the reset phase, where the master's own switches give the
* DC path and the inductors would tie the op-amp's outputs to VCM.
ldcazp xdut.xmaster.xp dcazp 1e12
ldcazn xdut.xmaster.xn dcazn 1e12
ldcip xdut.xmaster.xp dcip 1e12
ldcin xdut.xmaster.xn dcin 1e12
sdcazp dcazp xdut.xmaster.ap INT 0 dcpath
sdcazn dcazn xdut.xmaster.an INT 0 dcpath
sdcip dcip xdut.xmaster.bn INT 0 dcpath
sdcin dcin xdut.xmaster.bp INT 0 dcpath
.model dcpath sw vt=0.8 vh=0.1 ron=1 roff=1e15

* benches/stab.py adds the analyses: at each code, an sp sweep whose port admittances go to
* stab_STATE_BREAK_cCODE.txt
