* Galmo channel, every analog block and the switch drivers
.subckt galmo_channel vinp vinn vrefp vrefn vcm ibias
+ c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset
+ c_dac1p0 c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1
+ c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0 c_dac2n1 c_dac2n2 c_trim2
+ t0 t1 t2 cm1 cm2 vdda vssa vdig

* bias lines
xbias ibias vg vcas vd vgp vcasp vdp vnb vdda vssa galmo_bias

* switch drivers
xdrivers c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset
+ c_dac1p0 c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1
+ c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0 c_dac2n1 c_dac2n2 c_trim2
+ pre pre_b clamp clamp_b track track_b spill spill_b join join_b
+ sense sense_b sense2 sense2_b step step_b strobe preset preset_b
+ dac1p0 dac1p1 dac1p2 dac1n0 dac1n1 dac1n2 trim1
+ dac2p0 dac2p1 dac2p2 dac2n0 dac2n1 dac2n2 trim2 vdig vssa galmo_drivers

* stage 1
xint1 vinp vinn node1p node1n dac1p2 dac1p1 dac1p0 dac1n2 dac1n1 dac1n0 trim1
+ pre pre_b clamp clamp_b track track_b spill spill_b join join_b sense sense_b
+ step step_b preset preset_b vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda vssa galmo_int1

* node-1 read
xfollower node1p node1n read1p read1n vnb vdda vssa galmo_follower

* stage 2, with its own sense so that cycle 1 can skip it
* Its v_f clamp is held through track, so the f_g spill step never reaches the follower.
xint2 read1p read1n node2p node2n dac2p2 dac2p1 dac2p0 dac2n2 dac2n1 dac2n0 trim2
+ pre pre_b track track_b track track_b spill spill_b join join_b sense2 sense2_b
+ step step_b preset preset_b vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda vssa galmo_int2

* quantizer
xquant node2p node2n vrefp vrefn strobe t2 t1 t0 vdda vssa galmo_quant

* common-mode latches, high when the node mean is above vcm
xcm1 node1p vcm vcm node1n strobe cm1 cm1_b vdda vssa galmo_latch
xcm2 node2p vcm vcm node2n strobe cm2 cm2_b vdda vssa galmo_latch
.ends
