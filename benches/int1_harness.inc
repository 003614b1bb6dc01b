* First integrator under its drivers, with its real node-1 loads

* supplies, references, bias current
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
ibias vdda ibias 2u

* controller outputs, ticks of 6.25 ns
vpre c_pre 0 pulse(0 {vdig} 0 0.2n 0.2n {3*tk-0.2n} {tc})
vclamp c_clamp 0 pulse(0 {vdig} 0 0.2n 0.2n {2*tk-0.2n} {tc})
vtrack c_track 0 pulse(0 {vdig} 0 0.2n 0.2n {7*tk-0.2n} {tc})
vspill c_spill 0 pulse(0 {vdig} {4*tk} 0.2n 0.2n {3*tk-0.2n} {tc})
vjoin c_join 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {7*tk-0.2n} {tc})
vsense c_sense 0 pulse(0 {vdig} {12*tk} 0.2n 0.2n {3*tk-0.2n} {tc})
vstrobe c_strobe 0 pulse(0 {vdig} 0 0.2n 0.2n {tk-0.2n} {tc})
vpreset c_preset 0 pwl(0 {vdig} {npre*tc} {vdig} {npre*tc+0.2n} 0)

* switch drivers, stage 2 enables tied low
xdrivers c_pre c_clamp c_track c_spill c_join c_sense c_sense c_step c_strobe c_preset
+ c_dacp0 c_dacp1 c_dacp2 c_dacn0 c_dacn1 c_dacn2 c_trim 0 0 0 0 0 0 0 0
+ pre pre_b clamp clamp_b track track_b spill spill_b join join_b
+ sense sense_b sense2 sense2_b step step_b strobe preset preset_b
+ dacp0 dacp1 dacp2 dacn0 dacn1 dacn2 trim
+ dac2p0 dac2p1 dac2p2 dac2n0 dac2n1 dac2n2 trim2 trim2_up vdig 0 galmo_drivers

xbias ibias vg vcas vd vgp vcasp vdp vnb vdda 0 galmo_bias
xdut vinp vinn node1p node1n dacp2 dacp1 dacp0 dacn2 dacn1 dacn0 trim pre pre_b
+ clamp clamp_b track track_b spill spill_b join join_b sense sense_b step step_b preset preset_b
+ vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda 0 galmo_int1

* node1 loads as in the channel
* Stage 2 runs with its node preset held on, so node2 stays at vcm.
xfollower node1p node1n read1p read1n vnb vdda 0 galmo_follower
xint2 read1p read1n node2p node2n dac2p2 dac2p1 dac2p0 dac2n2 dac2n1 dac2n0 trim2 trim2_up
+ pre pre_b track track_b track track_b spill spill_b join join_b sense2 sense2_b
+ step step_b vdig 0 vrefp vrefn vcm vcm vg vcas vd vgp vcasp vdp vdda 0 galmo_int2
xcm1 node1p vcm vcm node1n strobe cm1 cm1_b vdda 0 galmo_latch

.option klu
.option method=gear reltol=1e-4
