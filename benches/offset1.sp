galmo int1 input-referred offset
.param vid=0 np2=0 np1=1 np0=1 nn2=0 nn1=1 nn0=1 ntrim=0 nstep=1
.param tk=6.25n tc=100n npre=3

* supplies, references, bias current
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
ibias vdda ibias 2u

* held differential input
vsp sp 0 pwl(0 0.9 2n {0.9+vid/2})
vsn sn 0 pwl(0 0.9 2n {0.9-vid/2})
rsp sp vinp 2k
rsn sn vinn 2k

* controller outputs, ticks of 6.25 ns
vpre c_pre 0 pulse(0 {vdig} 0 0.2n 0.2n {3*tk-0.2n} {tc})
vclamp c_clamp 0 pulse(0 {vdig} 0 0.2n 0.2n {2*tk-0.2n} {tc})
vtrack c_track 0 pulse(0 {vdig} 0 0.2n 0.2n {7*tk-0.2n} {tc})
vspill c_spill 0 pulse(0 {vdig} {4*tk} 0.2n 0.2n {3*tk-0.2n} {tc})
vjoin c_join 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {7*tk-0.2n} {tc})
vsense c_sense 0 pulse(0 {vdig} {12*tk} 0.2n 0.2n {3*tk-0.2n} {tc})
vstep c_step 0 pulse(0 {vdig*nstep} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vstrobe c_strobe 0 pulse(0 {vdig} 0 0.2n 0.2n {tk-0.2n} {tc})
vpreset c_preset 0 pwl(0 {vdig} {npre*tc} {vdig} {npre*tc+0.2n} 0)

* unit enables, ticks 8 to 15
vdp2 c_dacp2 0 pulse(0 {vdig*np2} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdp1 c_dacp1 0 pulse(0 {vdig*np1} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdp0 c_dacp0 0 pulse(0 {vdig*np0} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn2 c_dacn2 0 pulse(0 {vdig*nn2} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn1 c_dacn1 0 pulse(0 {vdig*nn1} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn0 c_dacn0 0 pulse(0 {vdig*nn0} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vtrim c_trim 0 pulse(0 {vdig*ntrim} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

* switch drivers, stage 2 enables tied low
xdrivers c_pre c_clamp c_track c_spill c_join c_sense c_sense c_step c_strobe c_preset
+ c_dacp0 c_dacp1 c_dacp2 c_dacn0 c_dacn1 c_dacn2 c_trim 0 0 0 0 0 0 0
+ pre pre_b clamp clamp_b track track_b spill spill_b join join_b
+ sense sense_b sense2 sense2_b step step_b strobe preset preset_b
+ dacp0 dacp1 dacp2 dacn0 dacn1 dacn2 trim
+ dac2p0 dac2p1 dac2p2 dac2n0 dac2n1 dac2n2 trim2 vdig 0 galmo_drivers

xbias ibias vg vcas vd vgp vcasp vdp vnb vdda 0 galmo_bias
xdut vinp vinn node1p node1n dacp2 dacp1 dacp0 dacn2 dacn1 dacn0 trim pre pre_b
+ clamp clamp_b track track_b spill spill_b join join_b sense sense_b step step_b preset preset_b
+ vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda 0 galmo_int1

* node1 loads as in the channel
* Stage 2 runs with its node preset held on, so node2 stays at vcm.
xfollower node1p node1n read1p read1n vnb vdda 0 galmo_follower
xint2 read1p read1n node2p node2n dac2p2 dac2p1 dac2p0 dac2n2 dac2n1 dac2n0 trim2
+ pre pre_b track track_b track track_b spill spill_b join join_b sense2 sense2_b
+ step step_b vdig 0 vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda 0 galmo_int2
xcm1 node1p vcm vcm node1n strobe cm1 cm1_b vdda 0 galmo_latch

.option klu
.option method=gear reltol=1e-4
.save v(node1p) v(node1n) v(xdut.xp.fg) v(xdut.xn.fg)

* zero input, two units on each half, so fb = 0
.control
set num_threads=1
tran 0.5n 600n 0 0.5n
meas tran p3 find v(node1p) at=397n
meas tran n3 find v(node1n) at=397n
meas tran p5 find v(node1p) at=597n
meas tran n5 find v(node1n) at=597n
let cm = (v(node1p)+v(node1n))/2
meas tran fgp4 min v(xdut.xp.fg) from=450n to=475n
meas tran fgn4 min v(xdut.xn.fg) from=450n to=475n
let fgl = vector(2)
let fgl[0] = fgp4
let fgl[1] = fgn4
let fg_min = vecmin(fgl)
let node1_cm_min = vecmin(cm)
let node1_cm_max = vecmax(cm)
let offset_mv = -(p5 - n5 - p3 + n3)/2*(1.5/0.3)*1000
echo "offset_mv = $&offset_mv"
echo "node1_cm_min = $&node1_cm_min"
echo "node1_cm_max = $&node1_cm_max"
echo "fg_min = $&fg_min"
.endc
.end
