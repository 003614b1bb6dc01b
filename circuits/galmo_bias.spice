* galmo bias generator
.subckt galmo_bias ibias vg vcas vd vgp vcasp vdp vnb vdda vssa

* master mirror
* The gate is reached through 10 kOhm and a MIM so that the ibias pin noise is filtered
XM0 ibias vnb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR0 ibias vnb vssa sky130_fd_pr__res_high_po w=1 l=30
XC0 vssa vnb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pfet reference, about 1 uA
XM1 vpb vnb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 vpb vpb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 vpb vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* N levels
* The string sets the f_g level (nfg, 0.30 V) and the bucket level (nd, 0.57 V) from vssa.
* Every N bucket fills from vssa to about this level in each cycle, through vd from vdda,
* so the level sets most of the analog power; 0.30 V leaves f_g 40 mV above vssa at its
* lowest at ff_hot.
* The 0.27 V between them keeps MT saturated at the end of sense, so that the node does not
* reach the end level of f_g through the drain of MT.
* Each replica runs at the current density of its device at the end of spill and sense.
XM3 vcas vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 vcas vcas nd vssa sky130_fd_pr__nfet_01v8 w=7.6 l=2 ad=2.2 as=2.2 pd=15.78 ps=15.78
XR1 nd nfg vssa sky130_fd_pr__res_high_po w=1 l=1015
XM5 vg vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 vg vg nfg vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XR2 nfg vssa vssa sky130_fd_pr__res_high_po w=1 l=570
XC2 vssa vcas sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC3 vssa vg sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* N spill level
* The follower copies the cascode replica, so vd lands on nd. It sources the spill pulses
* of four halves, and the MIM carries their fast part.
XM7 vdda vcas vd vssa sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The spills draw about 24 uA on average through XM7, so its own tail only holds it on
* between them: 0.5 uA, a quarter of the master.
XM8 vd vnb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC4 vssa vd sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* P levels
* These hang from vdda (npg 0.2 V below, npd 0.39 V below) so that the refill node
* stays under vdda + 0.2 V and the P cascode keeps its margin at the top of node 1.
* The P replicas are lvt like the devices they copy.
XR3 vdda npg vssa sky130_fd_pr__res_high_po w=1 l=609
XM9 vgp vgp npg vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10 vgp vnb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 npg npd vssa sky130_fd_pr__res_high_po w=1 l=1169
XM11 vcasp vcasp npd vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM12 vcasp vnb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC5 vssa vgp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC6 vssa vcasp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* P spill level
* The spills of four halves pump about 8 uA into vdp, so the follower is wide enough to
* carry that at the replica's current density.
XM13 vssa vcasp vdp vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* The spills keep XM13 on, so its pull-up carries only about 0.5 uA.
XM14 vdp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC7 vssa vdp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends galmo_bias
