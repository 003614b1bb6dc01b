* galmo first integrator

* bootstrapped gate
* The capacitor is charged to vdda while rest is high and is then lifted onto the input.
* Its bottom plate is grounded by rest and not by on_b, because grounding it while the
* gate is still falling would pull the sampled input down through XINA.
.subckt galmo_int1_boot gate ina inb on on_b rest vdda vssa
XCB bot top sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XBB bot rest vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBT vdda gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* When on rises, XXK must pull x down to the bottom plate before XXH, still on, charges
* that floating plate up. XXK is 2 um wide against XXH's 0.42 um at twice the length, so
* it wins with 20 fF of wiring on x (an equal pair lost at fs_cold and ss_rc_low).
XXH x gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XON gate x top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXK x on bot vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXL x gate bot vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XINA bot gate ina vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XINB bot gate inb vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* off: a cascode on vdda keeps the pull-down within its voltage rating
XOC gate vdda mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF mid on_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends galmo_int1_boot

.subckt galmo_int1_half vin vm node dac2 dac1 dac0 trim pre pre_b clamp clamp_b tgate
+ spill spill_b sense sense_b step step_b preset preset_b vrefp vrefn vcm vg vcas vd vgp vcasp vdp
+ vdda vssa

* input plate
* The gate comes from a bootstrap, so the switch keeps a constant overdrive over the
* plate range at every supply.
XTN vm tgate vin vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sampling pair, top plates on v_f
* C1 is five units and an odd 102 fF cap, sized on the extracted core so that the channel's
* conversion gain is right at tt; its v_f wiring adds about 60 fF to C2, 50 fF to C1 and
* 40 fF to ground.
XC10 vf vm sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC11 vf vm sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC12 vf vm sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC13 vf vm sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC14 vf vm sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC1X vf vm sky130_fd_pr__cap_mim_m3_1 w=6.97 l=6.97
XC20 vf fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC21 vf fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC22 vf fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC23 vf fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC24 vf fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XC25 vf fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91

* v_f clamp
* Kept small because its junctions are the v_f parasitic that reduces Cs1
XKN vf clamp vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP vf clamp_b vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fill, transfer and spill
XPRE fg pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MT is wide so that the end of sense is well into weak inversion, and long so that its
* drain barely moves the end level of f_g
XMT x vg fg vssa sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XSP x spill vd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSE x sense y vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Small gate area, so that MC adds little nonlinear capacitance to the node
XMC node vcas y vssa sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Between senses MC keeps charging Y in weak inversion. Two units slow that creep so
* that Y stays about 0.1 V below the lowest node level and MC stays saturated.
XCY0 vssa y sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCY1 vssa y sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91

* DAC units, one array unit each
XU0 pu0 fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XU0P pu0 dac0 vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0N pu0 dac0 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1 pu1 fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XU1P pu1 dac1 vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1N pu1 dac1 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2 pu2 fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XU2P pu2 dac2 vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2N pu2 dac2 vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* background, four units (200 fC)
XUB0 pub fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XUB1 pub fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XUB2 pub fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XUB3 pub fg sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XUBP pub step vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBN pub step vrefn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim, one unit (50 fC) taken off the P refill
* It steps down on f_gp while the refill steps up. On f_g it went through the N transfer's
* curvature with the signal packet, so the cycles where it fired had a 1.4 % larger gain,
* which the model showed as distortion.
XUT put fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XUTP put trim vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUTN put trim vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P refill
XPPRE fgp pre_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The P devices are lvt so that they keep 50 mV of saturation margin at 1.62 V with the
* node at vcm + 0.14 V
XMTP xp vgp fgp vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPSP xp spill_b vdp vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The sense switch and the cascode are strong enough that the first nanoseconds of sense
* are not limited by them. The node loss at 85 C falls as the cascode grows, because the
* refill then ends on its transfer device and not on the cascode current.
XPSE xp sense_b yp vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCP node vcasp yp vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
* The refill MIM is stepped up, so its plate driver takes step_b
XCR0 pur fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCR1 pur fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCR2 pur fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCR3 pur fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCR4 pur fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCR5 pur fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
* Two odd caps, 82 and 10 fF, keep the CM excess of the extracted core between a quarter
* and three quarters of a trim step at every corner
XCR6 pur fgp sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCR7 pur fgp sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* Wide, because sense kicks pur down and it must be back at vrefp by the end of sense
XURP pur step_b vrefp vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XURN pur step_b vrefn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two fixed units and the trim unit keep the refill swing near 0.3 V
XCF0 vssa fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCF1 vssa fgp sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91

* integrating node
* At 1.62 V and -20 C a standard-threshold pair barely conducts at vcm (190 kOhm), and the
* node kept the idle cycles' charge through the preset cycle. The lvt pair gives about 3 kOhm
* there. Off, each gate sits 0.9 V beyond its source, so the leakage stays that of a junction.
XRN node preset vcm vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP node preset_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Twelve units and an odd 42 fF cap, top plates on the node, sized on the extracted core
* for the stage gain: its wiring adds about 240 fF to the node
XCI0 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI1 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI2 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI3 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI4 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI5 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI6 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI7 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI8 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI9 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI10 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCI11 node vssa sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCIX node vssa sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
.ends galmo_int1_half

.subckt galmo_int1 vinp vinn node1p node1n dacp2 dacp1 dacp0 dacn2 dacn1 dacn0 trim pre pre_b
+ clamp clamp_b track track_b spill spill_b join join_b sense sense_b step step_b preset preset_b
+ vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda vssa
XP vinp vmp node1p dacp2 dacp1 dacp0 trim pre pre_b clamp clamp_b tgatep spill spill_b
+ sense sense_b step step_b preset preset_b vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda vssa
+ galmo_int1_half
XN vinn vmn node1n dacn2 dacn1 dacn0 trim pre pre_b clamp clamp_b tgaten spill spill_b
+ sense sense_b step step_b preset preset_b vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda vssa
+ galmo_int1_half

* track gates, recharged during join
XBP tgatep vinp vinp track track_b join vdda vssa galmo_int1_boot
XBN tgaten vinn vinn track track_b join vdda vssa galmo_int1_boot

* plate join, in two halves, each with its bootstrap recharged during track
* The core draws one half with each side, turned by 180 degrees, so the two plates see the
* same join switch and bootstrap wiring. Each bootstrap reaches both plates.
XBJA jgatea vmp vmn join join_b track vdda vssa galmo_int1_boot
XJNA vmp jgatea vmn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBJB jgateb vmn vmp join join_b track vdda vssa galmo_int1_boot
XJNB vmn jgateb vmp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends galmo_int1
