* Master integrator: a replica of integrator 2 with auto-zero and reset switches
.subckt master VAP VAN VMID VCM VC1 VC2 DRVP DRVN OUTP OUTN IBOP IBCM RST RSTB INT INTB VDD VSS
* DRVP, DRVN are the op-amp outputs and OUTP, OUTN everything they drive. The level above joins
* them, and the stability bench breaks the loop between them.
* Every reset and the idle quad input go to VMID, the ladder's low-impedance midpoint, and only
* the CMFB takes VCM. The charge that the master dumps at wake and in each reset then never
* reaches VCM, which the filter shares and which has 15 kOhm behind it.
* input switches, Va while INT and VMID otherwise
xsip VAP INT QP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 60 um: about 10 Ohm, so the r*G current of the quad drops under 0.1% of Va
xsin VAN INT QN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches xsip
xszp VMID INTB QP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the quad input at VMID
xszn VMID INTB QN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xszp

* replica quad of integrator 2
xquad QP QN XP XN VC1 VC2 VSS quad w=20.3

* Offset storage in series with the op-amp inputs. The op-amp's input gate Cg (about 1.8 pF with
* wiring) divides the loop gain by 1 + Cg/Caz, which adds (Cg/Caz) r G/(C wt) to the master's
* gain error and nothing to integrator 2's: 0.6 to 0.8% with 10 pF. At 40 pF a side it is a
* quarter of that.
xazp1 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit, eight a side for 40 pF
xazp2 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazp3 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazp4 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazp5 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazp6 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazp7 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazp8 XP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazn1 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit, eight a side for 40 pF
xazn2 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazn3 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazn4 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazn5 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazn6 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazn7 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xazn8 XN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xazp1
xop AP AN DRVP DRVN CMC IBOP VDD VSS opamp
xcmfb OUTP OUTN VCM CMC IBCM VDD VSS cmfb

* Replica of integrator 2's load. In the filter, integrator 1's feedback quad hangs on integrator
* 2's outputs with r G to a virtual ground, and that load lowers the op-amp's second-stage gain
* and with it the Miller multiplication that sets its mid-band wt. Same W/L as a quad device
* (g = uCox W/L Vov), so the load tracks r G over corners, at 1/25 of the gate area on VC1 and VC2.
xlp1 OUTP VC1 VMID VSS sky130_fd_pr__nfet_01v8_lvt w=4.06 l=5.88 ad=1.18 as=1.18 pd=8.7 ps=8.7 $ 20.3/29.4 over 5
xlp2 OUTP VC2 VMID VSS sky130_fd_pr__nfet_01v8_lvt w=4.06 l=5.88 ad=1.18 as=1.18 pd=8.7 ps=8.7 $ as xlp1
xln1 OUTN VC1 VMID VSS sky130_fd_pr__nfet_01v8_lvt w=4.06 l=5.88 ad=1.18 as=1.18 pd=8.7 ps=8.7 $ as xlp1
xln2 OUTN VC2 VMID VSS sky130_fd_pr__nfet_01v8_lvt w=4.06 l=5.88 ad=1.18 as=1.18 pd=8.7 ps=8.7 $ as xlp1

* integrating capacitors, 20 pF a side as in the filter
xcp1 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp2 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp3 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp4 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn1 XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn2 XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn3 XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn4 XN BP sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Reset: the op-amp closes on itself and stores its offset, both plates of each integrating
* capacitor sit at VCM, so the output starts from a true zero when the capacitors are put back.
xsap AP RST OUTN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 80 um: 40 Ohm, so its pole with the 40 pF offset capacitor sits near 100 MHz, well above the auto-zero crossover
xsan AN RST OUTP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xsap
xsxp XP RST VMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets 60 pF within about 0.1 us
xsxn XN RST VMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xsxp
xsbp BP RST VMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the bottom plate
xsbn BN RST VMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xsbp
xsop BP RSTB OUTP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 um: 0.3 kOhm in the integrating loop, far below the quad
xson BN RSTB OUTN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches xsop

* Dead-state kick. In reset the op-amp's inputs follow its outputs, so its common-mode loop has
* a second DC solution with both outputs at VDD, the input pair cut off and the CMFB out of range.
* The nfet reset switches then let AP and AN follow only by subthreshold current, so the inputs
* sit above anything a working master reaches (VCM, about 0.3 V). A NOR with a high threshold
* sees either input above VDD - |Vtp| and pulls IBOP down, the op-amp's sleep clamps pull its
* outputs and, through the reset switches, its inputs to VSS, and the NOR lets go as the inputs
* fall. The op-amp then wakes as from sleep. Only gates sit on AP and AN.
xdp1 dk1 AP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against xdn1, so the NOR trips only with the pfet nearly off
xdp2 DK AN dk1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xdp1
xdn1 DK AP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak; 2 nA with its gate at VCM at ff 125 C
xdn2 DK AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xdn1
xdqp KILL DK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xdqn KILL DK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xdk IBOP KILL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes all 10 uA of IBOP with tens of mV; leaks 60 pA at ff 125 C

* wire loads, the quad's, op-amp's and CMFB's pins included
cw1 QP VSS 70f
cw2 QN VSS 70f
cw3 XP VSS 90f
cw4 XN VSS 90f
cw5 AP VSS 60f
cw6 AN VSS 60f
cw7 OUTP VSS 100f
cw8 OUTN VSS 100f
cw9 CMC VSS 40f
cw10 DRVP VSS 40f
cw11 DRVN VSS 40f
cw12 VC1 VSS 40f
cw13 VC2 VSS 40f
cw14 IBOP VSS 20f
cw15 IBCM VSS 20f
cw16 VMID VSS 40f
.ends master
