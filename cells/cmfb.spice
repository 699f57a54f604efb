* Differential-difference common-mode detector
.subckt cmfb OUTP OUTN VCM CMC IB VDD VSS
* No wire loads here: the cell that places this one estimates them, and integrator 1 is extracted.
* CMC falls when (OUTP+OUTN)/2 rises above VCM.

* bias
xmib IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reference diode
xmpb1 pbias IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA
xmpb2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmta taila pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xmtb tailb pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

* two pairs, output devices summed on the CMC diode
xma1 CMC OUTP taila VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma2 ref VCM taila VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb1 CMC OUTN tailb VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 ref VCM tailb VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads; the CMC diode is wide so its Vgs stays below the pair sources at ff hot
* The 50 mV source resistor matches the op-amp's CMC sinks, which are degenerated for noise.
xmdc CMC CMC sdc VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA
xrdc sdc VSS VSS sky130_fd_pr__res_high_po w=0.5 l=14.5 $ 10 kOhm, twice the CMC sinks'
xmdr ref ref sdr VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ keeps the pairs symmetric
xrdr sdr VSS VSS sky130_fd_pr__res_high_po w=0.5 l=14.5 $ matches xrdc
.ends cmfb
