* galmo second integrator
.subckt galmo_int2_half vin vm node dac2 dac1 dac0 trim trim_up_b pre pre_b clamp clamp_b track
+ track_b spill spill_b sense sense_b step step_b preset preset_b vrefp vrefn vcm vpreset vg vcas vd
+ vgp vcasp vdp vdda vssa

* input plate
* The follower output sits near 0.45 V, where the lvt nfet carries the switch.
* In the channel the v_f clamp of this stage is held through track, because the follower
* cannot sink the f_g spill step that would otherwise reach the plate.
XTN vm track vin vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP vm track_b vin vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C1 = C2 = 784 fF, so that one DAC2 unit equals a 1/15 V step of node 1 through the
* followers and the plates (dac_ratio in integrator2 at tt)
XC1 vm vf sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
XC2 fg vf sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65

* v_f clamp
* The clamp stays on through spill, so it sets the capacitance of f_g at the end of spill.
* A small clamp let v_f follow f_g by an amount that moved with vdig and process, and the
* spill level and the drain moved with it. The nfet is lvt because v_f sits near 1 V.
XKN vf clamp vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP vf clamp_b vcm vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fill, transfer and spill
XPRE fg pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MT is wide so that the end of sense is well into weak inversion, and long so that its
* drain barely moves the end level of f_g
XMT x vg fg vssa sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XSP x spill vd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSE x sense y vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Small gate area, so that MC adds little nonlinear capacitance to the node
XMC node vcas y vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Between senses MC keeps charging Y in weak inversion. The MIM slows that creep so
* that Y stays about 0.1 V below the lowest node level and MC stays saturated.
XCY vssa y sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* DAC units, 50 fF each (25 fC, the doubled feedback on 400 fF)
XU0 pu0 fg sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU0P pu0 dac0 vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0N pu0 dac0 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1 pu1 fg sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU1P pu1 dac1 vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1N pu1 dac1 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2 pu2 fg sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU2P pu2 dac2 vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2N pu2 dac2 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* background unit, 350 fF (175 fC), above the 42 fC largest negative input half step
* Pull-down as wide as in stage 1, against the same kick of the plate in sense
XUB pub fg sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XUBP pub step vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBN pub step vrefn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim unit, 44 fF (22 fC)
XUT put fg sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
XUTP put trim vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUTN put trim vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P refill
XPPRE fgp pre_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP xp vgp fgp vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPSP xp spill_b vdp vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPSE xp sense_b yp vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCP node vcasp yp vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The refill MIM is stepped up, so its plate driver takes step_b
* XURP is wide because its n-well sits on vdda, up to 0.83 V above its source, and the plate
* must recover from the sense kick before sense ends. At W = 2 um the refill fell with the supply.
* Centred on the drain, so that the common-mode excess changes sign between ss_cold and
* ff_hot and the two trims share the cycles (integrator2)
XCR pur fgp sky130_fd_pr__cap_mim_m3_1 w=16.07 l=16.07
XURP pur step_b vrefp vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XURN pur step_b vrefn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* P trim unit, 56 fF
* Like the refill it delivers less than 0.5 fC per fF, so it is drawn larger than the N trim
* for about the same charge.
XUQ puq fgp sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
XUQP puq trim_up_b vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUQN puq trim_up_b vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A fixed 300 fF keeps the refill swing near 0.35 V
XCF vssa fgp sky130_fd_pr__cap_mim_m3_1 w=12.08 l=12.08

* integrating node
* At 1.62 V and -20 C a standard-threshold pair barely conducts at vcm (190 kOhm), and the
* node kept the idle cycles' charge through the preset cycle. The lvt pair gives about 3 kOhm
* there. Off, each gate sits 0.9 V beyond its source, so the leakage stays that of a junction.
XRN node preset vpreset vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP node preset_b vpreset vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Drawn about 94 fF below 400 fF for the junctions of MC, MCP and the preset switches and
* for four latch inputs, so that one DAC unit moves the node by 62.5 mV (integrator2)
XCI vssa node sky130_fd_pr__cap_mim_m3_1 w=12.22 l=12.22
.ends galmo_int2_half

.subckt galmo_int2 vinp vinn node2p node2n dacp2 dacp1 dacp0 dacn2 dacn1 dacn0 trim trim_up pre
+ pre_b clamp clamp_b track track_b spill spill_b join join_b sense sense_b step step_b preset
+ preset_b vrefp vrefn vcm vpreset vg vcas vd vgp vcasp vdp vdda vssa
XP vinp vmp node2p dacp2 dacp1 dacp0 trim trim_up_b pre pre_b clamp clamp_b track track_b spill
+ spill_b sense sense_b step step_b preset preset_b vrefp vrefn vcm vpreset vg vcas vd vgp vcasp vdp
+ vdda vssa galmo_int2_half
XN vinn vmn node2n dacn2 dacn1 dacn0 trim trim_up_b pre pre_b clamp clamp_b track track_b spill
+ spill_b sense sense_b step step_b preset preset_b vrefp vrefn vcm vpreset vg vcas vd vgp vcasp vdp
+ vdda vssa galmo_int2_half

* P trim enable
* The P trim plate must rise when trim_up is asserted, so its plate drivers take the
* complement, made here from the true-only enable line.
XQN trim_up_b trim_up vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQP trim_up_b trim_up vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* plate join
XJN vmp join vmn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJP vmp join_b vmn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends galmo_int2
