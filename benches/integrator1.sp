pontune integrator 1 alone: loop stability of the drawn block with its real loads
* The block's bench: bias, control voltages and the neighbours' terminals stand in as sources and
* the passive load that they present, since only integrator 1 is drawn.
vsup VDD 0 {vdd}
vss VSS 0 0
vvcm VCM 0 0.30

* control voltages of the typical trim (code 36) and the PTAT bias currents
vvc2 VC2 0 1.08
vvc1 VC1 0 1.215
bibop 0 IBOP I = 10e-6*(temper+273.15)/300.15
bibcm 0 IBCM I = 10e-6*(temper+273.15)/300.15

* input from the driver, 1 kOhm a side; feedback from integrator 2's output, an op-amp output
rinp VCM INP 1k
rinn VCM INN 1k
rfbp VCM FBP 50
rfbn VCM FBN 50

* next stage: quad G2 into integrator 2's virtual ground, r*G of about 125 uS and 3.6 pF of
* gate a side, and 150 fF of wire
rg2p OUTP VCM 8k
rg2n OUTN VCM 8k
cg2p OUTP 0 3.75p
cg2n OUTN 0 3.75p

* loop break between the op-amp's outputs and their loads
vfilter1p OUTP DRVP dc 0 ac 0
vfilter1n OUTN DRVN dc 0 ac 0
ifilter1p 0 OUTP dc 0 ac 0
ifilter1n 0 OUTN dc 0 ac 0

xdut INP INN FBP FBN DRVP DRVN OUTP OUTN VC1 VC2 VCM IBOP IBCM VDD VSS integrator1

.control
set num_threads=1

* Tian injection, voltage then current, differential (180) then common mode (0); T is written
* as frequency, real, imaginary to stab_MODE_filter1.txt for stab_post.py.
foreach angle 180 0
  if $angle = 180
    set mode = dm
  else
    set mode = cm
  end

  alter @vfilter1p[acmag] = 0.5
  alter @vfilter1n[acmag] = 0.5
  alter @vfilter1n[acphase] = $angle
  ac dec 40 10 1g
  set voltage_plot = $curplot
  let polarity = cos($angle*pi/180)
  let tv = -(v(DRVP)+polarity*v(DRVN))/(v(OUTP)+polarity*v(OUTN))
  alter @vfilter1p[acmag] = 0
  alter @vfilter1n[acmag] = 0
  alter @vfilter1n[acphase] = 0

  alter @ifilter1p[acmag] = 1
  alter @ifilter1n[acmag] = 1
  alter @ifilter1n[acphase] = $angle
  ac dec 40 10 1g
  let polarity = cos($angle*pi/180)
  let iamp = i(vfilter1p)+polarity*i(vfilter1n)
  let ti = iamp/(2-iamp)
  let t = ({$voltage_plot}.tv*ti-1)/({$voltage_plot}.tv+ti+2)
  alter @ifilter1p[acmag] = 0
  alter @ifilter1n[acmag] = 0
  alter @ifilter1n[acphase] = 0

  set file = stab_{$mode}_filter1.txt
  wrdata $file t
  let tmag = abs(t)
  meas ac ugf_{$mode}_hz when tmag=1 fall=last
  print ugf_{$mode}_hz
end
quit
.endc
.end
