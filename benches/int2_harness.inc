* Second integrator under its drivers, read through the followers, with its real node-2 loads

* supplies, references, bias current
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
* preset level and common-mode target of node 2, a divider inside the channel
vcm2 vcm2 0 0.978125
ibias vdda ibias 2u

* controller outputs, ticks of 6.25 ns
vpre c_pre 0 pulse(0 {vdig} 0 0.2n 0.2n {3*tk-0.2n} {tc})
vclamp c_clamp 0 pulse(0 {vdig} 0 0.2n 0.2n {2*tk-0.2n} {tc})
vtrack c_track 0 pulse(0 {vdig} 0 0.2n 0.2n {7*tk-0.2n} {tc})
vspill c_spill 0 pulse(0 {vdig} {4*tk} 0.2n 0.2n {3*tk-0.2n} {tc})
vjoin c_join 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {7*tk-0.2n} {tc})
vsense c_sense 0 pulse(0 {vdig} {12*tk} 0.2n 0.2n {3*tk-0.2n} {tc})
vstrobe c_strobe 0 pulse(0 {vdig} 0 0.2n 0.2n {tk-0.2n} {tc})
* Preset opens at tick 4, after the latches have reset. Opened at tick 0, it traps their
* kick on node 2 and moves the first cycle by tens of mV.
vpreset c_preset 0 pwl(0 {vdig} {npre*tc+4*tk} {vdig} {npre*tc+4*tk+0.2n} 0)

* switch drivers, stage 1 enables tied low
xdrivers c_pre c_clamp c_track c_spill c_join c_sense c_sense c_step c_strobe c_preset
+ 0 0 0 0 0 0 0 c_dacp0 c_dacp1 c_dacp2 c_dacn0 c_dacn1 c_dacn2 c_trim c_trim_up
+ pre pre_b clamp clamp_b track track_b spill spill_b join join_b
+ sense sense_b sense2 sense2_b step step_b strobe preset preset_b
+ dac1p0 dac1p1 dac1p2 dac1n0 dac1n1 dac1n2 trim1
+ dacp0 dacp1 dacp2 dacn0 dacn1 dacn2 trim trim_up vdig 0 galmo_drivers

* stage 1's share of the phase lines, its gates and half the wire
cpre pre 0 60f
cpre_b pre_b 0 60f
ctrack track 0 110f
ctrack_b track_b 0 110f
cspill spill 0 60f
cspill_b spill_b 0 70f
cjoin join 0 80f
cjoin_b join_b 0 80f
cstep step 0 60f
cstep_b step_b 0 60f
cpreset preset 0 100f
cpreset_b preset_b 0 100f

xbias ibias vg vcas vd vgp vcasp vdp vnb vdda 0 galmo_bias

* node 1 held
* A 1.5 pF node behind 1 Gohm, about the output resistance of its two cascodes, so the
* follower's gate kick stays on it as it would in the channel.
vn1p s1p 0 {node1_cm+vid/2}
vn1n s1n 0 {node1_cm-vid/2}
rn1p s1p node1p 1g
rn1n s1n node1n 1g
xc1p node1p 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc1n node1n 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xfollower node1p node1n read1p read1n vnb vdda 0 galmo_follower

* stage 2 as in the channel, v_f clamp held through track
xdut read1p read1n node2p node2n dacp2 dacp1 dacp0 dacn2 dacn1 dacn0 trim trim_up
+ pre pre_b track track_b track track_b spill spill_b join join_b sense2 sense2_b
+ step step_b preset preset_b vrefp vrefn vcm vcm2 vg vcas vd vgp vcasp vdp vdda 0 galmo_int2

* node-2 loads: quantizer and common-mode latch
.include circuits/galmo_quant.spice
xquant node2p node2n vrefp vrefn strobe t2 t1 t0 vdda 0 galmo_quant
xcm2 node2p vcm2 vcm2 node2n strobe cm2 cm2_b vdda 0 galmo_latch

.option klu
.option method=gear reltol=1e-4
