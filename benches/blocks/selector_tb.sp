selector M testbench: code 0 to 63 and back into 10 pF
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.include ../../cells/string.spice
.include ../../cells/selector.spice
.options num_threads=1

vsup VDD 0 {vdd}

* PTAT reference
biref 0 IREF i=10u*(temper+273.15)/300.15
riref IREF 0 10meg
ciref IREF 0 1p

xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 VDD 0 VDD 0 bias
vlf IBF1 0 0.7
vlf2 IBF2 0 0.7
vlf3 IBF3 0 0.7
vlf4 IBF4 0 0.7
vlm1 IBM1 0 0.7
vlm2 IBM2 0 0.7

* code steps with 2 ns edges, all bits together
vs0 S0 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
vs0b S0B 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd})
vs1 S1 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
vs1b S1B 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd})
vs2 S2 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
vs2b S2B 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd})
vs3 S3 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
vs3b S3B 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd})
vs4 S4 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
vs4b S4B 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd})
vs5 S5 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
vs5b S5B 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd})

xstring VB STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41
+ T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62
+ T63 0 string
xselect T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41
+ T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62
+ T63 VC1 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B STOP selector
cvc1 VC1 0 10p
cvb VB 0 45p

.control
save VC1 VB
tran 2n 11u
let start = v(VC1)[0]
meas tran high find v(VC1) at=5.9u
meas tran low find v(VC1) at=10.9u
let band = 1e-3 * abs(high - start)

* last time outside 0.1 % of the step, after each edge
let up_last = 1u
let down_last = 6u
let k = 0
while k lt length(time)
  if time[k] gt 1u
    if time[k] lt 5.9u
      if abs(v(VC1)[k] - high) gt band
        let up_last = time[k]
      end
    end
  end
  if time[k] gt 6u
    if abs(v(VC1)[k] - low) gt band
      let down_last = time[k]
    end
  end
  let k = k + 1
end
let settle_up_ns = 1e9 * (up_last - 1u)
let settle_down_ns = 1e9 * (down_last - 6u)
let step_mv = 1e3 * (high - start)
print step_mv settle_up_ns settle_down_ns
.endc
.end
