pontune op-amp loop stability, on the core itself: both filter integrators and the master in both phases
vsup VDD 0 {vdd}
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

* input at the IP's own common mode, 1 kOhm a side
evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k

* filter and master at code 36, the typical trim; master awake and comparator sampling, as in
* the reset and integrate cycles of a trial
vfc5 FC5 0 {vdd}
vfc4 FC4 0 0
vfc3 FC3 0 0
vfc2 FC2 0 {vdd}
vfc1 FC1 0 0
vfc0 FC0 0 0
vmc5 MC5 0 {vdd}
vmc4 MC4 0 0
vmc3 MC3 0 0
vmc2 MC2 0 {vdd}
vmc1 MC1 0 0
vmc0 MC0 0 0
vbusy BUSY 0 {vdd}
* master phase: 0 integrates (RST low, INT high), 1 resets and auto-zeroes
vphase phase 0 {phase}
brst RST 0 V = v(VDD)*v(phase)
bint INT 0 V = v(VDD)*(1-v(phase))
vstrobe STROBE 0 0

* loop breaks between each op-amp's outputs (drv) and their loads (out), where the top level joins them
vfilter1p out1p drv1p dc 0 ac 0
vfilter1n out1n drv1n dc 0 ac 0
ifilter1p 0 out1p dc 0 ac 0
ifilter1n 0 out1n dc 0 ac 0
vfilter2p out2p drv2p dc 0 ac 0
vfilter2n out2n drv2n dc 0 ac 0
ifilter2p 0 out2p dc 0 ac 0
ifilter2n 0 out2n dc 0 ac 0
vmasterp mop drvmp dc 0 ac 0
vmastern mon drvmn dc 0 ac 0
imasterp 0 mop dc 0 ac 0
imastern 0 mon dc 0 ac 0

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

* benches/stab.py adds the analyses: Tian's injection at each break, voltage then current,
* differential then common mode, T written as frequency, real, imaginary to stab_MODE_LOOP.txt
