* Galmo channel, every analog block and the switch drivers
.subckt galmo_channel vinp vinn vrefp vrefn vcm ibias
+ c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset
+ c_dac1p0 c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1
+ c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0 c_dac2n1 c_dac2n2 c_trim2 c_trim2_up
+ t0 t1 t2 cm1 cm2 vdda vssa vdig

* bias lines
xbias ibias vg vcas vd vgp vcasp vdp vnb vdda vssa galmo_bias

* switch drivers
xdrivers c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset
+ c_dac1p0 c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1
+ c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0 c_dac2n1 c_dac2n2 c_trim2 c_trim2_up
+ pre pre_b clamp clamp_b track track_b spill spill_b join join_b
+ sense sense_b sense2 sense2_b step step_b strobe preset preset_b
+ dac1p0 dac1p1 dac1p2 dac1n0 dac1n1 dac1n2 trim1
+ dac2p0 dac2p1 dac2p2 dac2n0 dac2n1 dac2n2 trim2 trim2_up vdig vssa galmo_drivers

* stage 1
xint1 vinp vinn node1p node1n dac1p2 dac1p1 dac1p0 dac1n2 dac1n1 dac1n0 trim1
+ pre pre_b clamp clamp_b track track_b spill spill_b join join_b sense sense_b
+ step step_b preset preset_b vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda vssa galmo_int1

* node-1 read
xfollower node1p node1n read1p read1n vnb vdda vssa galmo_follower

* stage 2, with its own sense so that cycle 1 can skip it
* Its v_f clamp is held through track, so the f_g spill step never reaches the follower.
xint2 read1p read1n node2p node2n dac2p2 dac2p1 dac2p0 dac2n2 dac2n1 dac2n0 trim2 trim2_up
+ pre pre_b track track_b track track_b spill spill_b join join_b sense2 sense2_b
+ step step_b preset preset_b vrefp vrefn vcm vcm2 vg vcas vd vgp vcasp vdp vdda vssa galmo_int2

* stage-2 common-mode level, 21 units of 32 above vrefn (0.978 V), as the quantizer's mid tap
* Node 2 sits 78 mV above vcm, where its swing, the latch offsets and the trim steps fit
* the window of its cascodes at ss_cold. A divider of its own keeps the preset charge and
* the common-mode latch's kick off the quantizer's thresholds. The MIM makes the level dip
* at the strobe about as far as node 2, as the ladder taps do, for the two latch gates on it.
XRL1 vrefp rl1 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL2 rl1 rl2 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL3 rl2 rl3 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL4 rl3 rl4 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL5 rl4 rl5 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL6 rl5 rl6 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL7 rl6 rl7 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL8 rl7 rl8 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL9 rl8 rl9 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL10 rl9 rl10 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL11 rl10 vcm2 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL12 vcm2 rl12 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL13 rl12 rl13 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL14 rl13 rl14 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL15 rl14 rl15 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL16 rl15 rl16 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL17 rl16 rl17 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL18 rl17 rl18 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL19 rl18 rl19 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL20 rl19 rl20 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL21 rl20 rl21 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL22 rl21 rl22 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL23 rl22 rl23 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL24 rl23 rl24 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL25 rl24 rl25 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL26 rl25 rl26 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL27 rl26 rl27 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL28 rl27 rl28 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL29 rl28 rl29 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL30 rl29 rl30 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL31 rl30 rl31 vssa sky130_fd_pr__res_high_po w=0.69 l=8
XRL32 rl31 vrefn vssa sky130_fd_pr__res_high_po w=0.69 l=8
XCL vcm2 vssa sky130_fd_pr__cap_mim_m3_1 w=9.55 l=9.55

* quantizer
xquant node2p node2n vrefp vrefn strobe t2 t1 t0 vdda vssa galmo_quant

* common-mode latches, high when the node mean is above its target
xcm1 node1p vcm vcm node1n strobe cm1 cm1_b vdda vssa galmo_latch
xcm2 node2p vcm2 vcm2 node2n strobe cm2 cm2_b vdda vssa galmo_latch
.ends
