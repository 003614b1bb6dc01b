galmo int1 charge loss per cycle
.param vid1=0.5
.param tk=6.25n tc=100n npre=3

* supplies, references, bias current
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
ibias vdda ibias 2u

* held differential input
vsp sp 0 pwl(0 0.9 {npre*tc} 0.9 {npre*tc+2n} {0.9+vid1/2} {npre*tc+8*tk} {0.9+vid1/2} {npre*tc+8*tk+2n} 0.9)
vsn sn 0 pwl(0 0.9 {npre*tc} 0.9 {npre*tc+2n} {0.9-vid1/2} {npre*tc+8*tk} {0.9-vid1/2} {npre*tc+8*tk+2n} 0.9)
rsp sp vinp 2k
rsn sn vinn 2k

* controller outputs, ticks of 6.25 ns
vpre c_pre 0 pulse(0 {vdig} 0 0.2n 0.2n {3*tk-0.2n} {tc})
vclamp c_clamp 0 pulse(0 {vdig} 0 0.2n 0.2n {2*tk-0.2n} {tc})
vtrack c_track 0 pulse(0 {vdig} 0 0.2n 0.2n {7*tk-0.2n} {tc})
vspill c_spill 0 pulse(0 {vdig} {4*tk} 0.2n 0.2n {3*tk-0.2n} {tc})
vjoin c_join 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {7*tk-0.2n} {tc})
vsense c_sense 0 pulse(0 {vdig} {12*tk} 0.2n 0.2n {3*tk-0.2n} {tc})
vstep c_step 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vstrobe c_strobe 0 pulse(0 {vdig} 0 0.2n 0.2n {tk-0.2n} {tc})
vpreset c_preset 0 pwl(0 {vdig} {npre*tc} {vdig} {npre*tc+0.2n} 0)

* unit enables, ticks 8 to 15
* Every cycle steps the same units on both halves (fb = 0). One unit a half is stepped in
* every cycle and a second one in odd cycles. The trim unit stands in for the common-mode
* loop with a fixed pattern chosen from the measured excess: every other cycle, and every
* cycle at the high supply (ff_hot), where the refill excess is about twice as large.
.param trimper = {vdd > 1.9 ? tc : 2*tc}
vdp2 c_dacp2 0 0
vdp1 c_dacp1 0 pulse(0 {vdig} {tc+8*tk} 0.2n 0.2n {8*tk-0.2n} {2*tc})
vdp0 c_dacp0 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn2 c_dacn2 0 0
vdn1 c_dacn1 0 pulse(0 {vdig} {tc+8*tk} 0.2n 0.2n {8*tk-0.2n} {2*tc})
vdn0 c_dacn0 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vtrim c_trim 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {trimper})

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

* Cycle 3 takes a 0.5 V input step, so node1 starts the run near 0.1 V differential.
* The two runs of opposite sign separate the decay from the offset drift.
.control
set num_threads=1
alterparam vid1 = -0.5
reset
tran 0.5n 6800n 0 0.5n
meas tran p0 find v(node1p) at=397n
meas tran n0 find v(node1n) at=397n
meas tran p64 find v(node1p) at=6797n
meas tran n64 find v(node1n) at=6797n
meas tran fga min v(xdut.xp.fg) from=6450n to=6475n
meas tran fgb min v(xdut.xn.fg) from=6450n to=6475n
let cm = (v(node1p)+v(node1n))/2
let cmlo_v = vecmin(cm)
set cmlo = "$&cmlo_v"
let cmhi_v = vecmax(cm)
set cmhi = "$&cmhi_v"
let d0_v = p0 - n0
set da0 = "$&d0_v"
let d64_v = p64 - n64
set da64 = "$&d64_v"
let fgl = vector(2)
let fgl[0] = fga
let fgl[1] = fgb
let fgl_v = vecmin(fgl)
set fglo = "$&fgl_v"

alterparam vid1 = 0.5
reset
tran 0.5n 6800n 0 0.5n
meas tran p0 find v(node1p) at=397n
meas tran n0 find v(node1n) at=397n
meas tran p64 find v(node1p) at=6797n
meas tran n64 find v(node1n) at=6797n
let cm = (v(node1p)+v(node1n))/2
let cmlo_v = vecmin(cm)
set cmlo2 = "$&cmlo_v"
let cmhi_v = vecmax(cm)
set cmhi2 = "$&cmhi_v"
let d0_v = p0 - n0
set db0 = "$&d0_v"
let d64_v = p64 - n64
set db64 = "$&d64_v"

let start = ($da0 - $db0)/2
let end = ($da64 - $db64)/2
let loss_pct_per_cycle = (1 - (end/start)^(1/64))*100
let drift_mv_per_cycle = (($da64 + $db64) - ($da0 + $db0))/2/64*1000
let lo = vector(2)
let lo[0] = $cmlo
let lo[1] = $cmlo2
let node1_cm_min = vecmin(lo)
let lo[0] = -$cmhi
let lo[1] = -$cmhi2
let node1_cm_max = -vecmin(lo)
let fg_min = $fglo
let start_mv = start*1000
echo "loss_pct_per_cycle = $&loss_pct_per_cycle"
echo "start_mv = $&start_mv"
echo "drift_mv_per_cycle = $&drift_mv_per_cycle"
echo "node1_cm_min = $&node1_cm_min"
echo "node1_cm_max = $&node1_cm_max"
echo "fg_min = $&fg_min"
.endc
.end
