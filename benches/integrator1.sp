galmo int1 transfer gain, DAC ratio and packet sweep
.param vid=0.0833333 np2=0 np1=1 np0=1 nn2=0 nn1=1 nn0=1 ntrim=0 nstep=1
.param tk=6.25n tc=100n npre=3

* held differential input
vsp sp 0 pwl(0 0.9 2n {0.9+vid/2})
vsn sn 0 pwl(0 0.9 2n {0.9-vid/2})
rsp sp vinp 2k
rsn sn vinn 2k

* background and refill step
vstep c_step 0 pulse(0 {vdig*nstep} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

* unit enables, ticks 8 to 15
vdp2 c_dacp2 0 pulse(0 {vdig*np2} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdp1 c_dacp1 0 pulse(0 {vdig*np1} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdp0 c_dacp0 0 pulse(0 {vdig*np0} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn2 c_dacn2 0 pulse(0 {vdig*nn2} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn1 c_dacn1 0 pulse(0 {vdig*nn1} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn0 c_dacn0 0 pulse(0 {vdig*nn0} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vtrim c_trim 0 pulse(0 {vdig*ntrim} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

.include benches/int1_harness.inc

.save v(node1p) v(node1n) v(xdut.xp.fg) v(xdut.xn.fg) v(xdut.xp.fgp) v(xdut.xn.fgp)

.control
set num_threads=1

* A and B: input 1/6 V apart, two units on each half
alterparam vid = 0.0833333
reset
tran 0.5n 600n 0 0.5n
meas tran p3 find v(node1p) at=397n
meas tran n3 find v(node1n) at=397n
meas tran p5 find v(node1p) at=597n
meas tran n5 find v(node1n) at=597n
let cm = (v(node1p)+v(node1n))/2
meas tran fg4 min v(xdut.xp.fg) from=450n to=475n
meas tran fgn4 min v(xdut.xn.fg) from=450n to=475n
meas tran fg5 min v(xdut.xp.fg) from=550n to=575n
meas tran fgn5 min v(xdut.xn.fg) from=550n to=575n
let fg = vector(4)
let fg[0] = fg4
let fg[1] = fgn4
let fg[2] = fg5
let fg[3] = fgn5
let fgp = v(xdut.xp.fgp)
let fgpn = v(xdut.xn.fgp)
let sa_v = ((p5 - n5 - p3 + n3)/2)
set sa = "$&sa_v"
let cma_v = ((p5 + n5 - p3 - n3)/4)
set cma = "$&cma_v"
let cmlo_v = vecmin(cm)
set cmlo = "$&cmlo_v"
let cmhi_v = vecmax(cm)
set cmhi = "$&cmhi_v"
let fglo_v = vecmin(fg)
set fglo = "$&fglo_v"
set fglon = "$&fglo_v"
let fgphi_v = vecmax(fgp)
set fgphi = "$&fgphi_v"
let fgphin_v = vecmax(fgpn)
set fgphin = "$&fgphin_v"

alterparam vid = -0.0833333
reset
tran 0.5n 600n 0 0.5n
meas tran p3 find v(node1p) at=397n
meas tran n3 find v(node1n) at=397n
meas tran p5 find v(node1p) at=597n
meas tran n5 find v(node1n) at=597n
let cm = (v(node1p)+v(node1n))/2
meas tran fg4 min v(xdut.xp.fg) from=450n to=475n
meas tran fgn4 min v(xdut.xn.fg) from=450n to=475n
meas tran fg5 min v(xdut.xp.fg) from=550n to=575n
meas tran fgn5 min v(xdut.xn.fg) from=550n to=575n
let fg = vector(4)
let fg[0] = fg4
let fg[1] = fgn4
let fg[2] = fg5
let fg[3] = fgn5
let fgp = v(xdut.xp.fgp)
let fgpn = v(xdut.xn.fgp)
let sb_v = ((p5 - n5 - p3 + n3)/2)
set sb = "$&sb_v"
let cmb_v = ((p5 + n5 - p3 - n3)/4)
set cmb = "$&cmb_v"
let cmlo2_v = vecmin(cm)
set cmlo2 = "$&cmlo2_v"
let cmhi2_v = vecmax(cm)
set cmhi2 = "$&cmhi2_v"
let fglo2_v = vecmin(fg)
set fglo2 = "$&fglo2_v"
set fglon2 = "$&fglo2_v"
let fgphi2_v = vecmax(fgp)
set fgphi2 = "$&fgphi2_v"
let fgphin2_v = vecmax(fgpn)
set fgphin2 = "$&fgphin2_v"

* C: as B with one more unit on the + half
alterparam np2 = 1
reset
tran 0.5n 600n 0 0.5n
meas tran p3 find v(node1p) at=397n
meas tran n3 find v(node1n) at=397n
meas tran p5 find v(node1p) at=597n
meas tran n5 find v(node1n) at=597n
let sc_v = ((p5 - n5 - p3 + n3)/2)
set sc = "$&sc_v"
let cmc_v = ((p5 + n5 - p3 - n3)/4)
set cmc = "$&cmc_v"

* D: as B with the trim unit stepped on both halves
alterparam np2 = 0
alterparam ntrim = 1
reset
tran 0.5n 600n 0 0.5n
meas tran p3 find v(node1p) at=397n
meas tran n3 find v(node1n) at=397n
meas tran p5 find v(node1p) at=597n
meas tran n5 find v(node1n) at=597n
let cmd_v = ((p5 + n5 - p3 - n3)/4)
set cmd = "$&cmd_v"

* packet sweep of the + half with step held low, so neither background nor refill acts
alterparam ntrim = 0
alterparam nstep = 0
alterparam nn1 = 0
alterparam nn0 = 0
alterparam vid = 0
alterparam np0 = 0
alterparam np1 = 0
alterparam np2 = 0
reset
tran 0.5n 400n 0 0.5n
meas tran sw0 find v(node1p) at=297n
meas tran sw1 find v(node1p) at=397n
let sw_v = (sw0 - sw1)*1.5e-12
set sw0 = "$&sw_v"
alterparam vid = 0.1
alterparam np0 = 0
alterparam np1 = 0
alterparam np2 = 0
reset
tran 0.5n 400n 0 0.5n
meas tran sw0 find v(node1p) at=297n
meas tran sw1 find v(node1p) at=397n
let sw_v = (sw0 - sw1)*1.5e-12
set sw15 = "$&sw_v"
alterparam vid = 0
alterparam np0 = 1
alterparam np1 = 0
alterparam np2 = 0
reset
tran 0.5n 400n 0 0.5n
meas tran sw0 find v(node1p) at=297n
meas tran sw1 find v(node1p) at=397n
let sw_v = (sw0 - sw1)*1.5e-12
set sw50 = "$&sw_v"
alterparam vid = 0
alterparam np0 = 1
alterparam np1 = 1
alterparam np2 = 0
reset
tran 0.5n 400n 0 0.5n
meas tran sw0 find v(node1p) at=297n
meas tran sw1 find v(node1p) at=397n
let sw_v = (sw0 - sw1)*1.5e-12
set sw100 = "$&sw_v"
alterparam vid = 0
alterparam np0 = 1
alterparam np1 = 1
alterparam np2 = 1
reset
tran 0.5n 400n 0 0.5n
meas tran sw0 find v(node1p) at=297n
meas tran sw1 find v(node1p) at=397n
let sw_v = (sw0 - sw1)*1.5e-12
set sw150 = "$&sw_v"
alterparam vid = 0.4
alterparam np0 = 1
alterparam np1 = 1
alterparam np2 = 1
reset
tran 0.5n 400n 0 0.5n
meas tran sw0 find v(node1p) at=297n
meas tran sw1 find v(node1p) at=397n
let sw_v = (sw0 - sw1)*1.5e-12
set sw210 = "$&sw_v"
alterparam vid = 1.0
alterparam np0 = 1
alterparam np1 = 1
alterparam np2 = 1
reset
tran 0.5n 400n 0 0.5n
meas tran sw0 find v(node1p) at=297n
meas tran sw1 find v(node1p) at=397n
let sw_v = (sw0 - sw1)*1.5e-12
set sw300 = "$&sw_v"

let cint = 1.5e-12
let g0 = 0.3e-12/cint
let gain = -($sa - $sb)/0.1666667
let gain_error_pct = (gain/g0 - 1)*100
let dac_ratio = ($sc - $sb)/($sa - $sb)
* excess at the mean of 1.5 units a half, from the 2-unit runs and the extra unit of C
let cm_excess_fc = (($cma + $cmb)/2 - ($cmc - $cmb))*cint*1e15
let trim_fc = ($cmb - $cmd)*cint*1e15
let lo = vector(2)
let lo[0] = $cmlo
let lo[1] = $cmlo2
let node1_cm_min = vecmin(lo)
let lo[0] = -$cmhi
let lo[1] = -$cmhi2
let node1_cm_max = -vecmin(lo)
let lo4 = vector(4)
let lo4[0] = $fglo
let lo4[1] = $fglon
let lo4[2] = $fglo2
let lo4[3] = $fglon2
let fg_min = vecmin(lo4)
let lo4[0] = -$fgphi
let lo4[1] = -$fgphin
let lo4[2] = -$fgphi2
let lo4[3] = -$fgphin2
let fgp_max = -vecmin(lo4)
echo "gain_error_pct = $&gain_error_pct"
echo "dac_ratio = $&dac_ratio"
echo "cm_excess_fc = $&cm_excess_fc"
echo "trim_fc = $&trim_fc"
echo "node1_cm_min = $&node1_cm_min"
echo "node1_cm_max = $&node1_cm_max"
echo "fg_min = $&fg_min"
echo "fgp_max = $&fgp_max"
let sweep_q15_fc = ($sw15 - $sw0)*1e15 - 15
let sweep_q50_fc = ($sw50 - $sw0)*1e15 - 50
let sweep_q100_fc = ($sw100 - $sw0)*1e15 - 100
let sweep_q150_fc = ($sw150 - $sw0)*1e15 - 150
let sweep_q210_fc = ($sw210 - $sw0)*1e15 - 210
let sweep_q300_fc = ($sw300 - $sw0)*1e15 - 300
echo "sweep_q15_fc = $&sweep_q15_fc"
echo "sweep_q50_fc = $&sweep_q50_fc"
echo "sweep_q100_fc = $&sweep_q100_fc"
echo "sweep_q150_fc = $&sweep_q150_fc"
echo "sweep_q210_fc = $&sweep_q210_fc"
echo "sweep_q300_fc = $&sweep_q300_fc"
.endc
.end
