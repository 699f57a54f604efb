* pontune top level: analog core and the calibration logic through d_cosim
.subckt pontune INP INN OUTP OUTN VCM IREF CLK RST_N RECAL TM CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 BUSY VDD VSS
xcore INP INN OUTP OUTN VCM IREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MC5 MC4 MC3 MC2 MC1 MC0 BUSY RST INT STROBE DECISION OUT1P OUT1N OUT1P OUT1N OUTP OUTN MOP MON MOP MON VDD VSS pontune_core

* The logic is simulated by Icarus through d_cosim; the bridges stand for its cell library's
* input thresholds and output drivers, with set delays and edges.
aadc [CLK RST_N RECAL TM CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 DECISION] [dclk drst drecal dtm di5 di4 di3 di2 di1 di0 ddec] logic_in
acal [dclk drst drecal dtm di5 di4 di3 di2 di1 di0 ddec] [dc5 dc4 dc3 dc2 dc1 dc0 dm5 dm4 dm3 dm2 dm1 dm0 dbusy drst_phase dint dstrobe] logic
adac [dc5 dc4 dc3 dc2 dc1 dc0 dm5 dm4 dm3 dm2 dm1 dm0 dbusy drst_phase dint dstrobe] [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MC5 MC4 MC3 MC2 MC1 MC0 BUSY RST INT STROBE] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.5n fall_delay=0.5n
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pontune_cal_cosim.vvp"] delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends pontune
