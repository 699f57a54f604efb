* Two-stage Miller op-amp with floating class-AB output
.subckt opamp INP INN OUTP OUTN CMC IB VDD VSS
* No wire loads here: the cell that places this one estimates them, and integrator 1 is extracted.
* CMC up raises the output common mode: it adds sink current at both folding nodes.
* Signal and bias devices are lvt. Names ending in p or n belong to the OUTP or OUTN half.
* Every NMOS mirror of IB has a res_high_po source resistor dropping 0.12 V at 27 C, with W and R
* scaled to its current, so the ratios hold and the folding sinks stay quiet.

* bias from the 10 uA at IB
xmib IB IB sib VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ reference diode, 0.33 uA/um
xrib sib VSS VSS sky130_fd_pr__res_high_po w=1 l=35.7 $ 12 kOhm
xmpb1 pbias IB spb VSS sky130_fd_pr__nfet_01v8_lvt w=17.5 l=4 ad=5.08 as=5.08 pd=35.58 ps=35.58 $ 6 uA
xrpb1 spb VSS VSS sky130_fd_pr__res_high_po w=1 l=60.3 $ 20 kOhm
xmpb2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ PMOS reference, 0.5 uA/um

* cascode gate
* The folding nodes sit one cascode Vds under the output NMOS gate, whose Vgs falls with
* temperature. A diode at low current density tracks it where a resistor drop would not.
xmcb1 vcn pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA
xmcb2 vcn vcn cbot VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode density
xmcb3 cbot cbot VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ folding nodes 0.12 V under the output gate

* Monticelli bias for the floating PMOS
xmfp1 fpa fpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.14 l=0.5 ad=0.33 as=0.33 pd=2.86 ps=2.86 $ output PMOS replica, ratio trimmed for its low Vds
xmfp2 vfp vfp fpa fpa sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ floating PMOS replica, own well
xmfp3 vfp IB sfp VSS sky130_fd_pr__nfet_01v8_lvt w=8.25 l=4 ad=2.39 as=2.39 pd=17.08 ps=17.08 $ 2.75 uA, trimmed for 65 uA output current
xrfp3 sfp VSS VSS sky130_fd_pr__res_high_po w=1 l=133 $ 44 kOhm

* Monticelli bias for the floating NMOS
xmfn3 vfn pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA
xmfn2 vfn vfn fna VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating NMOS replica
xmfn1 fna fna VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.3 ad=1.07 as=1.07 pd=7.98 ps=7.98 $ output NMOS replica, ratio trimmed to 65 uA

* input pair
xmtail tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 60 uA, input gm for noise
xmin1 foldp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=500 l=1.2 ad=145 as=145 pd=1000.58 ps=1000.58 $ moderate inversion, 600 um2 for flicker, about 1 pF of gate
xmin2 foldn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=500 l=1.2 ad=145 as=145 pd=1000.58 ps=1000.58 $ as xmin1

* folding sinks, fixed part and CMC part
xmsp foldp IB ssp VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 26 uA, wide for a low Vdsat at 125 C
xrsp ssp VSS VSS sky130_fd_pr__res_high_po w=2 l=27.2 $ 4.6 kOhm, sets the sink noise
xmsn foldn IB ssn VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xmsp
xrsn ssn VSS VSS sky130_fd_pr__res_high_po w=2 l=27.2 $ as xrsp
xmcp foldp CMC scp VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA, twice the cmfb diode for CMFB gain
xrcp scp VSS VSS sky130_fd_pr__res_high_po w=1 l=14.5 $ 5 kOhm, half the cmfb diode's
xmcn foldn CMC scn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xmcp
xrcn scn VSS VSS sky130_fd_pr__res_high_po w=1 l=14.5 $ as xrcp

* summing branch
xmkp ngp vcn foldp VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode, 6 uA
xmkn ngn vcn foldn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmkp
xmtp pgp pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=39 l=6 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ 6 uA; long because there is no cascode room at ff hot
xmtn pgn pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=39 l=6 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ as xmtp

* floating class-AB control, 3 uA each device
* The PMOS sit in their own wells to keep the Vsg stack under 1.62 V at ss cold.
xmflpp ngp vfp pgp pgp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xmfp2
xmflnp pgp vfn ngp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmfn2
xmflpn ngn vfp pgn pgn sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xmfp2
xmflnn pgn vfn ngn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmfn2

* output stage, 65 uA quiescent
xmop OUTP pgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ Vsg above 0.3 V at ff hot for the top sources
xmon OUTP ngp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm for the second pole
xmopn OUTN pgn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xmop
xmonn OUTN ngn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as xmon

* Miller compensation, split over both gates
* Each capacitor has a series resistor on its gate side. The zero it adds near the crossover
* holds the phase margin with beta near 1, as in the master's auto-zero phase.
xrzpp pgp zpp VSS sky130_fd_pr__res_high_po w=1 l=22 $ 7.5 kOhm
xccpp zpp OUTP sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, crossover above 20 MHz into 16 pF
xrznp ngp znp VSS sky130_fd_pr__res_high_po w=1 l=22 $ as xrzpp
xccnp znp OUTP sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xccpp
xrzpn pgn zpn VSS sky130_fd_pr__res_high_po w=1 l=22 $ as xrzpp
xccpn zpn OUTN sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xccpp
xrznn ngn znn VSS sky130_fd_pr__res_high_po w=1 l=22 $ as xrzpp
xccnn znn OUTN sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xccpp

* sleep clamps
* With no current at IB nothing holds the output gates, and the NMOS gate floats up
* to VDD. We clamp both gates off while IB is dead, so the output stage stays off.
xmsd1 sleep IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins over the pull-up when awake
* weak pull-up, about 0.35 uA awake; L=20 fails the ss model check, so four L=8 in series
xmsd2 sleep VSS su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd3 su1 VSS su2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd4 su2 VSS su3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd5 su3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsi1 wake sleep VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xmsi2 wake sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xmcgp ngp sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate clamp, off awake
xmcgn ngn sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmcgp
xmcpp pgp wake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate clamp, off awake
xmcpn pgn wake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmcpp
xmcfn vfn sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the floating NMOS off asleep
xmcfp vfp wake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the floating PMOS off asleep
* The outputs are held low while asleep, because leakage of the output PMOS at 125 C
* otherwise charges them up over microseconds and the master couples that drift into VCM.
xmcop OUTP sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 3 kOhm, against some uA of leakage
xmcon OUTN sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xmcop
.ends opamp
