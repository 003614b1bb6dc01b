* Phase and enable drivers on vdig, one device per polarity and stage
.subckt galmo_drivers
+ c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset c_dac1p0
+ c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1 c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0
+ c_dac2n1 c_dac2n2 c_trim2 c_trim2_up pre pre_b clamp clamp_b track track_b spill spill_b join
+ join_b sense sense_b sense2 sense2_b step step_b strobe preset preset_b dac1p0 dac1p1 dac1p2
+ dac1n0 dac1n1 dac1n2 trim1 dac2p0 dac2p1 dac2p2 dac2n0 dac2n1 dac2n2 trim2 trim2_up vdig vssa

* True and complement pairs
* The true output takes two stages from its input and the complement three, each path on its
* own. The slow first stage of the true path (fanout 5) matches the three fast stages of the
* complement, so the two crossings stay within about 20 ps at every corner. pfets are three
* times the nfet for equal rise and fall. Output stages of 4.5 um switch a 150 fF line in
* 0.15 ns at tt.

* pre, about 125 fF a line (4 fill gates, 4 refill gates, wire)
XNA_pre pre_a c_pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPA_pre pre_a c_pre vdig vdig sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XNT_pre pre pre_a vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPT_pre pre pre_a vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XNB_pre pre_b1 c_pre vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPB_pre pre_b1 c_pre vdig vdig sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XNC_pre pre_b2 pre_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPC_pre pre_b2 pre_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XND_pre pre_b pre_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPD_pre pre_b pre_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* clamp, about 105 fF a line (2 clamp gates, wire)
XNA_clamp clamp_a c_clamp vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPA_clamp clamp_a c_clamp vdig vdig sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XNT_clamp clamp clamp_a vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPT_clamp clamp clamp_a vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XNB_clamp clamp_b1 c_clamp vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPB_clamp clamp_b1 c_clamp vdig vdig sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XNC_clamp clamp_b2 clamp_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPC_clamp clamp_b2 clamp_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XND_clamp clamp_b clamp_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPD_clamp clamp_b clamp_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* track, about 140 fF a line plus the stage-1 bootstrap drive, sized for 220 fF
XNA_track track_a c_track vssa vssa sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XPA_track track_a c_track vdig vdig sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
XNT_track track track_a vssa vssa sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XPT_track track track_a vdig vdig sky130_fd_pr__pfet_01v8 w=20.25 l=0.15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08
XNB_track track_b1 c_track vssa vssa sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
XPB_track track_b1 c_track vdig vdig sky130_fd_pr__pfet_01v8 w=4.95 l=0.15 ad=1.4355 as=1.4355 pd=10.48 ps=10.48
XNC_track track_b2 track_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
XPC_track track_b2 track_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=7.65 l=0.15 ad=2.2185 as=2.2185 pd=15.88 ps=15.88
XND_track track_b track_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XPD_track track_b track_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=20.25 l=0.15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08

* spill, about 150 fF a line (4 spill gates, wire)
XNA_spill spill_a c_spill vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPA_spill spill_a c_spill vdig vdig sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XNT_spill spill spill_a vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPT_spill spill spill_a vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XNB_spill spill_b1 c_spill vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPB_spill spill_b1 c_spill vdig vdig sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XNC_spill spill_b2 spill_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPC_spill spill_b2 spill_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XND_spill spill_b spill_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPD_spill spill_b spill_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* join, about 110 fF a line plus the stage-1 bootstrap drive, sized for 220 fF
XNA_join join_a c_join vssa vssa sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XPA_join join_a c_join vdig vdig sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
XNT_join join join_a vssa vssa sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XPT_join join join_a vdig vdig sky130_fd_pr__pfet_01v8 w=20.25 l=0.15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08
XNB_join join_b1 c_join vssa vssa sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
XPB_join join_b1 c_join vdig vdig sky130_fd_pr__pfet_01v8 w=4.95 l=0.15 ad=1.4355 as=1.4355 pd=10.48 ps=10.48
XNC_join join_b2 join_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
XPC_join join_b2 join_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=7.65 l=0.15 ad=2.2185 as=2.2185 pd=15.88 ps=15.88
XND_join join_b join_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XPD_join join_b join_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=20.25 l=0.15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08

* sense, about 125 fF a line (2 sense gates, wire)
XNA_sense sense_a c_sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPA_sense sense_a c_sense vdig vdig sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XNT_sense sense sense_a vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPT_sense sense sense_a vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XNB_sense sense_b1 c_sense vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPB_sense sense_b1 c_sense vdig vdig sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XNC_sense sense_b2 sense_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPC_sense sense_b2 sense_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XND_sense sense_b sense_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPD_sense sense_b sense_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* sense2, about 125 fF a line (2 sense gates, wire)
XNA_sense2 sense2_a c_sense2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPA_sense2 sense2_a c_sense2 vdig vdig sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XNT_sense2 sense2 sense2_a vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPT_sense2 sense2 sense2_a vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XNB_sense2 sense2_b1 c_sense2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPB_sense2 sense2_b1 c_sense2 vdig vdig sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XNC_sense2 sense2_b2 sense2_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPC_sense2 sense2_b2 sense2_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XND_sense2 sense2_b sense2_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPD_sense2 sense2_b sense2_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* step, about 135 fF a line (4 background and 4 refill plate drivers, wire)
XNA_step step_a c_step vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPA_step step_a c_step vdig vdig sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XNT_step step step_a vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPT_step step step_a vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XNB_step step_b1 c_step vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPB_step step_b1 c_step vdig vdig sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XNC_step step_b2 step_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPC_step step_b2 step_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XND_step step_b step_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPD_step step_b step_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* preset, about 210 fF a line (4 preset gates of 3 um by 1 um, wire)
XNA_preset preset_a c_preset vssa vssa sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XPA_preset preset_a c_preset vdig vdig sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
XNT_preset preset preset_a vssa vssa sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XPT_preset preset preset_a vdig vdig sky130_fd_pr__pfet_01v8 w=20.25 l=0.15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08
XNB_preset preset_b1 c_preset vssa vssa sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
XPB_preset preset_b1 c_preset vdig vdig sky130_fd_pr__pfet_01v8 w=4.95 l=0.15 ad=1.4355 as=1.4355 pd=10.48 ps=10.48
XNC_preset preset_b2 preset_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
XPC_preset preset_b2 preset_b1 vdig vdig sky130_fd_pr__pfet_01v8 w=7.65 l=0.15 ad=2.2185 as=2.2185 pd=15.88 ps=15.88
XND_preset preset_b preset_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XPD_preset preset_b preset_b2 vdig vdig sky130_fd_pr__pfet_01v8 w=20.25 l=0.15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08

* strobe, about 130 fF (five latch clocks, wire)
XNA_strobe strobe_a c_strobe vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPA_strobe strobe_a c_strobe vdig vdig sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XNT_strobe strobe strobe_a vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPT_strobe strobe strobe_a vdig vdig sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* unit enables, each on one unit's plate drivers and wire (about 30 fF)
XNA_dac1p0 dac1p0_a c_dac1p0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac1p0 dac1p0_a c_dac1p0 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac1p0 dac1p0 dac1p0_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac1p0 dac1p0 dac1p0_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac1p1 dac1p1_a c_dac1p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac1p1 dac1p1_a c_dac1p1 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac1p1 dac1p1 dac1p1_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac1p1 dac1p1 dac1p1_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac1p2 dac1p2_a c_dac1p2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac1p2 dac1p2_a c_dac1p2 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac1p2 dac1p2 dac1p2_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac1p2 dac1p2 dac1p2_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac1n0 dac1n0_a c_dac1n0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac1n0 dac1n0_a c_dac1n0 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac1n0 dac1n0 dac1n0_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac1n0 dac1n0 dac1n0_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac1n1 dac1n1_a c_dac1n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac1n1 dac1n1_a c_dac1n1 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac1n1 dac1n1 dac1n1_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac1n1 dac1n1 dac1n1_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac1n2 dac1n2_a c_dac1n2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac1n2 dac1n2_a c_dac1n2 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac1n2 dac1n2 dac1n2_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac1n2 dac1n2 dac1n2_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_trim1 trim1_a c_trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_trim1 trim1_a c_trim1 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_trim1 trim1 trim1_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_trim1 trim1 trim1_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac2p0 dac2p0_a c_dac2p0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac2p0 dac2p0_a c_dac2p0 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac2p0 dac2p0 dac2p0_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac2p0 dac2p0 dac2p0_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac2p1 dac2p1_a c_dac2p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac2p1 dac2p1_a c_dac2p1 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac2p1 dac2p1 dac2p1_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac2p1 dac2p1 dac2p1_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac2p2 dac2p2_a c_dac2p2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac2p2 dac2p2_a c_dac2p2 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac2p2 dac2p2 dac2p2_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac2p2 dac2p2 dac2p2_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac2n0 dac2n0_a c_dac2n0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac2n0 dac2n0_a c_dac2n0 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac2n0 dac2n0 dac2n0_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac2n0 dac2n0 dac2n0_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac2n1 dac2n1_a c_dac2n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac2n1 dac2n1_a c_dac2n1 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac2n1 dac2n1 dac2n1_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac2n1 dac2n1 dac2n1_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_dac2n2 dac2n2_a c_dac2n2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_dac2n2 dac2n2_a c_dac2n2 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_dac2n2 dac2n2 dac2n2_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_dac2n2 dac2n2 dac2n2_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_trim2 trim2_a c_trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_trim2 trim2_a c_trim2 vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_trim2 trim2 trim2_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_trim2 trim2 trim2_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA_trim2_up trim2_up_a c_trim2_up vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA_trim2_up trim2_up_a c_trim2_up vdig vdig sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNT_trim2_up trim2_up trim2_up_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT_trim2_up trim2_up trim2_up_a vdig vdig sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
