* Two-stage Miller op-amp with floating class-AB output
.subckt opamp INP INN OUTP OUTN CMC IB VDD VSS
* No wire loads here: the cell that places this one estimates them, and integrator 1 is extracted.
* CMC up raises the output common mode: it adds sink current at both folding nodes.
* Signal and bias devices are lvt. Names ending in p or n belong to the OUTP or OUTN half.

* bias from the 10 uA at IB
xmib IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reference diode, 0.83 uA/um
xmpb1 pbias IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 6 uA
xmpb2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ PMOS reference, 0.5 uA/um

* cascode gate, 0.25 V under the sinks at 3 uA
xmcb1 vcn pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA
xmcb2 vcn vcn cbot VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode density
xrcb cbot VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90 $ 83 kOhm, sink Vds 0.25 V

* Monticelli bias for the floating PMOS
xmfp1 fpa fpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.14 l=0.5 ad=0.33 as=0.33 pd=2.86 ps=2.86 $ output PMOS replica, ratio trimmed for its low Vds
xmfp2 vfp vfp fpa fpa sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ floating PMOS replica, own well
xmfp3 vfp IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=4 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 3 uA

* Monticelli bias for the floating NMOS
xmfn3 vfn pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA
xmfn2 vfn vfn fna VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating NMOS replica
xmfn1 fna fna VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.3 ad=1.07 as=1.07 pd=7.98 ps=7.98 $ output NMOS replica, ratio trimmed to 65 uA

* input pair
xmtail tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 30 uA
xmin1 foldp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion for gm and noise, sigma VT 1.1 mV
xmin2 foldn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* folding sinks, fixed part and CMC part
xmsp foldp IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18.5 l=4 ad=5.37 as=5.37 pd=37.58 ps=37.58 $ 15 uA, long for low noise
xmsn foldn IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18.5 l=4 ad=5.37 as=5.37 pd=37.58 ps=37.58
xmcp foldp CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 uA, mirrors the cmfb diode
xmcn foldn CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* summing branch
xmkp ngp vcn foldp VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode, 6 uA
xmkn ngn vcn foldn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmtp pgp pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=39 l=6 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ 6 uA; long because there is no cascode room at ff hot
xmtn pgn pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=39 l=6 ad=11.31 as=11.31 pd=78.58 ps=78.58

* floating class-AB control, 3 uA each device
* The PMOS sit in their own wells to keep the Vsg stack under 1.62 V at ss cold.
xmflpp ngp vfp pgp pgp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmflnp pgp vfn ngp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmflpn ngn vfp pgn pgn sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmflnn pgn vfn ngn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 65 uA quiescent
xmop OUTP pgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ Vsg above 0.3 V at ff hot for the top sources
xmon OUTP ngp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmopn OUTN pgn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmonn OUTN ngn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Miller compensation, split over both gates
xccpp pgp OUTP sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xccnp ngp OUTP sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xccpn pgn OUTN sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xccnn ngn OUTN sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* sleep clamps
* With no current at IB nothing holds the output gates, and the NMOS gate floats up
* to VDD. We clamp both gates off while IB is dead, so the output stage stays off.
xmsd1 sleep IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins over the pull-up when awake
* weak pull-up, about 0.35 uA awake; L=20 fails the ss model check, so four L=8 in series
xmsd2 sleep VSS su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd3 su1 VSS su2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd4 su2 VSS su3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd5 su3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsi1 wake sleep VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsi2 wake sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcgp ngp sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcgn ngn sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcpp pgp wake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcpn pgn wake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The outputs are held low while asleep, because leakage of the output PMOS at 125 C
* otherwise charges them up over microseconds and the master couples that drift into VCM.
xmcop OUTP sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 3 kOhm, against some uA of leakage
xmcon OUTN sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xmcop
.ends opamp
