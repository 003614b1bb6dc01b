galmo int1 charge loss per cycle
.param vid1=0.5
.param tk=6.25n tc=100n npre=3

* held differential input
vsp sp 0 pwl(0 0.9 {npre*tc} 0.9 {npre*tc+2n} {0.9+vid1/2} {npre*tc+8*tk} {0.9+vid1/2} {npre*tc+8*tk+2n} 0.9)
vsn sn 0 pwl(0 0.9 {npre*tc} 0.9 {npre*tc+2n} {0.9-vid1/2} {npre*tc+8*tk} {0.9-vid1/2} {npre*tc+8*tk+2n} 0.9)
rsp sp vinp 2k
rsn sn vinn 2k

* background and refill step
vstep c_step 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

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

.include benches/int1_harness.inc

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
