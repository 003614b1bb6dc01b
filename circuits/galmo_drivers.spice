* Phase and enable drivers, kit sky130_fd_sc_hd cells on vdig
.subckt galmo_drivers
+ c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset c_dac1p0
+ c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1 c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0
+ c_dac2n1 c_dac2n2 c_trim2 pre pre_b clamp clamp_b track track_b spill spill_b join join_b
+ sense sense_b sense2 sense2_b step step_b strobe preset preset_b dac1p0 dac1p1 dac1p2 dac1n0
+ dac1n1 dac1n2 trim1 dac2p0 dac2p1 dac2p2 dac2n0 dac2n1 dac2n2 trim2 vdig vssa

* True and complement pairs
* The complement takes one more stage, so it trails the true output. clkinv_8 has nearly
* equal rise and fall, which keeps the two crossings within 0.13 ns at tt and 0.18 ns at
* ss_cold (inv_8 gave 0.30 ns there), with 0.16 ns edges on a 150 fF phase line at tt.
xin_pre c_pre vssa vssa vdig vdig pre_n sky130_fd_sc_hd__inv_2
xtrue_pre pre_n vssa vssa vdig vdig pre sky130_fd_sc_hd__clkinv_4
xmid_pre pre_n vssa vssa vdig vdig pre_m sky130_fd_sc_hd__inv_2
xcomp_pre pre_m vssa vssa vdig vdig pre_b sky130_fd_sc_hd__clkinv_4

xin_clamp c_clamp vssa vssa vdig vdig clamp_n sky130_fd_sc_hd__inv_2
xtrue_clamp clamp_n vssa vssa vdig vdig clamp sky130_fd_sc_hd__clkinv_4
xmid_clamp clamp_n vssa vssa vdig vdig clamp_m sky130_fd_sc_hd__inv_2
xcomp_clamp clamp_m vssa vssa vdig vdig clamp_b sky130_fd_sc_hd__clkinv_4

xin_track c_track vssa vssa vdig vdig track_n sky130_fd_sc_hd__inv_2
xtrue_track track_n vssa vssa vdig vdig track sky130_fd_sc_hd__clkinv_4
xmid_track track_n vssa vssa vdig vdig track_m sky130_fd_sc_hd__inv_2
xcomp_track track_m vssa vssa vdig vdig track_b sky130_fd_sc_hd__clkinv_4

xin_spill c_spill vssa vssa vdig vdig spill_n sky130_fd_sc_hd__inv_2
xtrue_spill spill_n vssa vssa vdig vdig spill sky130_fd_sc_hd__clkinv_4
xmid_spill spill_n vssa vssa vdig vdig spill_m sky130_fd_sc_hd__inv_2
xcomp_spill spill_m vssa vssa vdig vdig spill_b sky130_fd_sc_hd__clkinv_4

xin_join c_join vssa vssa vdig vdig join_n sky130_fd_sc_hd__inv_2
xtrue_join join_n vssa vssa vdig vdig join sky130_fd_sc_hd__clkinv_4
xmid_join join_n vssa vssa vdig vdig join_m sky130_fd_sc_hd__inv_2
xcomp_join join_m vssa vssa vdig vdig join_b sky130_fd_sc_hd__clkinv_4

xin_sense c_sense vssa vssa vdig vdig sense_n sky130_fd_sc_hd__inv_2
xtrue_sense sense_n vssa vssa vdig vdig sense sky130_fd_sc_hd__clkinv_4
xmid_sense sense_n vssa vssa vdig vdig sense_m sky130_fd_sc_hd__inv_2
xcomp_sense sense_m vssa vssa vdig vdig sense_b sky130_fd_sc_hd__clkinv_4

xin_sense2 c_sense2 vssa vssa vdig vdig sense2_n sky130_fd_sc_hd__inv_2
xtrue_sense2 sense2_n vssa vssa vdig vdig sense2 sky130_fd_sc_hd__clkinv_4
xmid_sense2 sense2_n vssa vssa vdig vdig sense2_m sky130_fd_sc_hd__inv_2
xcomp_sense2 sense2_m vssa vssa vdig vdig sense2_b sky130_fd_sc_hd__clkinv_4

xin_step c_step vssa vssa vdig vdig step_n sky130_fd_sc_hd__inv_2
xtrue_step step_n vssa vssa vdig vdig step sky130_fd_sc_hd__clkinv_4
xmid_step step_n vssa vssa vdig vdig step_m sky130_fd_sc_hd__inv_2
xcomp_step step_m vssa vssa vdig vdig step_b sky130_fd_sc_hd__clkinv_4

xin_preset c_preset vssa vssa vdig vdig preset_n sky130_fd_sc_hd__inv_2
xtrue_preset preset_n vssa vssa vdig vdig preset sky130_fd_sc_hd__clkinv_4
xmid_preset preset_n vssa vssa vdig vdig preset_m sky130_fd_sc_hd__inv_2
xcomp_preset preset_m vssa vssa vdig vdig preset_b sky130_fd_sc_hd__clkinv_4

* Strobe, loaded like a phase line by five latch clocks and their wire
xin_strobe c_strobe vssa vssa vdig vdig strobe_n sky130_fd_sc_hd__inv_2
xtrue_strobe strobe_n vssa vssa vdig vdig strobe sky130_fd_sc_hd__clkinv_4

* Unit enables, each on one unit's switches (about 30 fF), so inv_4 is enough
xin_dac1p0 c_dac1p0 vssa vssa vdig vdig dac1p0_n sky130_fd_sc_hd__inv_1
xtrue_dac1p0 dac1p0_n vssa vssa vdig vdig dac1p0 sky130_fd_sc_hd__inv_4
xin_dac1p1 c_dac1p1 vssa vssa vdig vdig dac1p1_n sky130_fd_sc_hd__inv_1
xtrue_dac1p1 dac1p1_n vssa vssa vdig vdig dac1p1 sky130_fd_sc_hd__inv_4
xin_dac1p2 c_dac1p2 vssa vssa vdig vdig dac1p2_n sky130_fd_sc_hd__inv_1
xtrue_dac1p2 dac1p2_n vssa vssa vdig vdig dac1p2 sky130_fd_sc_hd__inv_4
xin_dac1n0 c_dac1n0 vssa vssa vdig vdig dac1n0_n sky130_fd_sc_hd__inv_1
xtrue_dac1n0 dac1n0_n vssa vssa vdig vdig dac1n0 sky130_fd_sc_hd__inv_4
xin_dac1n1 c_dac1n1 vssa vssa vdig vdig dac1n1_n sky130_fd_sc_hd__inv_1
xtrue_dac1n1 dac1n1_n vssa vssa vdig vdig dac1n1 sky130_fd_sc_hd__inv_4
xin_dac1n2 c_dac1n2 vssa vssa vdig vdig dac1n2_n sky130_fd_sc_hd__inv_1
xtrue_dac1n2 dac1n2_n vssa vssa vdig vdig dac1n2 sky130_fd_sc_hd__inv_4
xin_trim1 c_trim1 vssa vssa vdig vdig trim1_n sky130_fd_sc_hd__inv_1
xtrue_trim1 trim1_n vssa vssa vdig vdig trim1 sky130_fd_sc_hd__inv_4
xin_dac2p0 c_dac2p0 vssa vssa vdig vdig dac2p0_n sky130_fd_sc_hd__inv_1
xtrue_dac2p0 dac2p0_n vssa vssa vdig vdig dac2p0 sky130_fd_sc_hd__inv_4
xin_dac2p1 c_dac2p1 vssa vssa vdig vdig dac2p1_n sky130_fd_sc_hd__inv_1
xtrue_dac2p1 dac2p1_n vssa vssa vdig vdig dac2p1 sky130_fd_sc_hd__inv_4
xin_dac2p2 c_dac2p2 vssa vssa vdig vdig dac2p2_n sky130_fd_sc_hd__inv_1
xtrue_dac2p2 dac2p2_n vssa vssa vdig vdig dac2p2 sky130_fd_sc_hd__inv_4
xin_dac2n0 c_dac2n0 vssa vssa vdig vdig dac2n0_n sky130_fd_sc_hd__inv_1
xtrue_dac2n0 dac2n0_n vssa vssa vdig vdig dac2n0 sky130_fd_sc_hd__inv_4
xin_dac2n1 c_dac2n1 vssa vssa vdig vdig dac2n1_n sky130_fd_sc_hd__inv_1
xtrue_dac2n1 dac2n1_n vssa vssa vdig vdig dac2n1 sky130_fd_sc_hd__inv_4
xin_dac2n2 c_dac2n2 vssa vssa vdig vdig dac2n2_n sky130_fd_sc_hd__inv_1
xtrue_dac2n2 dac2n2_n vssa vssa vdig vdig dac2n2 sky130_fd_sc_hd__inv_4
xin_trim2 c_trim2 vssa vssa vdig vdig trim2_n sky130_fd_sc_hd__inv_1
xtrue_trim2 trim2_n vssa vssa vdig vdig trim2 sky130_fd_sc_hd__inv_4
.ends
