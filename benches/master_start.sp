pontune master start: out of the reset state with both op-amp outputs at VDD, BUSY and reset held
.include cells/integrator.spice
.include cells/integrator1.spice
.include cells/biquad.spice
.include cells/master.spice
.include cells/pontune_core.spice

vsup VDD 0 {vdd}
vss VSS 0 0

bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
cref IREF 0 1p

evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k

* filter and master at code 63, as in the trial that found the dead state
vfc5 FC5 0 {vdd}
vfc4 FC4 0 {vdd}
vfc3 FC3 0 {vdd}
vfc2 FC2 0 {vdd}
vfc1 FC1 0 {vdd}
vfc0 FC0 0 {vdd}
vmc5 MC5 0 {vdd}
vmc4 MC4 0 {vdd}
vmc3 MC3 0 {vdd}
vmc2 MC2 0 {vdd}
vmc1 MC1 0 {vdd}
vmc0 MC0 0 {vdd}

* awake and in reset for the whole run
vbusy BUSY 0 {vdd}
vrst RST 0 {vdd}
vint INT 0 0
vstrobe STROBE 0 0

xdut INP INN OUTP OUTN VCM IREF FC5 FC4 FC3 FC2 FC1 FC0 MC5 MC4 MC3 MC2 MC1 MC0 BUSY RST INT STROBE DECISION OUT1P OUT1N OUT1P OUT1N OUTP OUTN MOP MON MOP MON VDD VSS pontune_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* the dead state: op-amp outputs and inputs at the rail
.ic v(MOP)={vdd} v(MON)={vdd} v(xdut.xmaster.AP)={vdd} v(xdut.xmaster.AN)={vdd}

.control
set num_threads=1
save MOP MON VCM
tran 5n 10u 0 5n

* Settled means both outputs within 5 mV of their values at 10 us, and those a working reset,
* their mean within 50 mV of VCM. A master still at the rail gets the whole run.
meas tran mop_end find v(MOP) at=10u
meas tran mon_end find v(MON) at=10u
meas tran vcm_end find v(VCM) at=10u
let outside = (abs(v(MOP)-mop_end) gt 5m) + (abs(v(MON)-mon_end) gt 5m)
let recovery_us = 1e6*vecmax(time*(outside gt 0))
if abs((mop_end+mon_end)/2-vcm_end) gt 50m
  let recovery_us = 1e6*vecmax(time)
end
print recovery_us
quit
.endc
