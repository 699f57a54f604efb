* pontune analog core: filter, control voltages and calibration blocks, driven from the logic's lines
.subckt pontune_core INP INN OUTP OUTN VCM IREF FC5 FC4 FC3 FC2 FC1 FC0 MC5 MC4 MC3 MC2 MC1 MC0 BUSY RST INT STROBE DECISION DRV1P DRV1N OUT1P OUT1N DRV2P DRV2N DRVMP DRVMN MOP MON VDD VSS
* Each op-amp's outputs (DRV) are joined to their loads at the top level, and the stability
* bench breaks the loops there.* bias, base voltage and tap string
xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS bias
xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS string

* filter code and selector F
xdfc0 FC0 SF0 SFB0 VDD VSS drv
xdfc1 FC1 SF1 SFB1 VDD VSS drv
xdfc2 FC2 SF2 SFB2 VDD VSS drv
xdfc3 FC3 SF3 SFB3 VDD VSS drv
xdfc4 FC4 SF4 SFB4 VDD VSS drv
xdfc5 FC5 SF5 SFB5 VDD VSS drv
xself T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VC1F SF0 SFB0 SF1 SFB1 SF2 SFB2 SF3 SFB3 SF4 SFB4 SF5 SFB5 STOP selector

* filter
xbiquad INP INN OUTP OUTN DRV2P DRV2N OUT1P OUT1N DRV1P DRV1N VC1F VB VCM IBF1 IBF2 IBF3 IBF4 VDD VSS biquad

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

* master, reference ladder and comparator
xladder WAKEB VAP VAN VBP VBN VMID VCM IBM3 IBM4 VDD VSS ladder
xmaster VAP VAN VMID VCM VC1M VB DRVMP DRVMN MOP MON IBM1 IBM2 RSTP RSTB INTP INTB VDD VSS master
xcomp MOP MON VBP VBN CK DECISION VDD VSS strongarm

* wire loads
cw1 VC1F VSS 200f
cw2 VC1M VSS 100f
cw3 VB VSS 300f
cw4 VCM VSS 200f
cw5 STOP VSS 100f
cw6 CKB VSS 5f
cw7 DRVMP VSS 20f
cw8 DRVMN VSS 20f
.ends pontune_core
