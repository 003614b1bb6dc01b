galmo int1 input-referred offset
.param vid=0 np2=0 np1=1 np0=1 nn2=0 nn1=1 nn0=1 ntrim=0 nstep=1
.param tk=6.25n tc=100n npre=3

* supplies, references, bias current
vdda vdda 0 {vdd}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
ibias vdda ibias 2u

* held differential input
vsp sp 0 pwl(0 0.9 2n {0.9+vid/2})
vsn sn 0 pwl(0 0.9 2n {0.9-vid/2})
rsp sp vinp 2k
rsn sn vinn 2k

* phases, ticks of 6.25 ns
vpre pre 0 pulse(0 {vdig} 0 1n 1n {3*tk-2n} {tc})
vpreb pre_b 0 pulse({vdig} 0 0 1n 1n {3*tk-2n} {tc})
vclamp clamp 0 pulse(0 {vdig} 0 1n 1n {2*tk-2n} {tc})
vclampb clamp_b 0 pulse({vdig} 0 0 1n 1n {2*tk-2n} {tc})
vtrack track 0 pulse(0 {vdig} 0 1n 1n {7*tk-2n} {tc})
vtrackb track_b 0 pulse({vdig} 0 0 1n 1n {7*tk-2n} {tc})
vspill spill 0 pulse(0 {vdig} {4*tk} 1n 1n {3*tk-2n} {tc})
vspillb spill_b 0 pulse({vdig} 0 {4*tk} 1n 1n {3*tk-2n} {tc})
vjoin join 0 pulse(0 {vdig} {8*tk} 1n 1n {7*tk-2n} {tc})
vjoinb join_b 0 pulse({vdig} 0 {8*tk} 1n 1n {7*tk-2n} {tc})
vsense sense 0 pulse(0 {vdig} {12*tk} 1n 1n {3*tk-2n} {tc})
vsenseb sense_b 0 pulse({vdig} 0 {12*tk} 1n 1n {3*tk-2n} {tc})
vstep step 0 pulse(0 {vdig*nstep} {8*tk} 1n 1n {8*tk-2n} {tc})
vstepb step_b 0 pulse({vdig} {vdig*(1-nstep)} {8*tk} 1n 1n {8*tk-2n} {tc})
vpreset preset 0 pwl(0 {vdig} {npre*tc-1n} {vdig} {npre*tc} 0)
vpresetb preset_b 0 pwl(0 0 {npre*tc-1n} 0 {npre*tc} {vdig})

* unit enables, ticks 8 to 15
vdp2 dacp2 0 pulse(0 {vdig*np2} {8*tk} 1n 1n {8*tk-2n} {tc})
vdp1 dacp1 0 pulse(0 {vdig*np1} {8*tk} 1n 1n {8*tk-2n} {tc})
vdp0 dacp0 0 pulse(0 {vdig*np0} {8*tk} 1n 1n {8*tk-2n} {tc})
vdn2 dacn2 0 pulse(0 {vdig*nn2} {8*tk} 1n 1n {8*tk-2n} {tc})
vdn1 dacn1 0 pulse(0 {vdig*nn1} {8*tk} 1n 1n {8*tk-2n} {tc})
vdn0 dacn0 0 pulse(0 {vdig*nn0} {8*tk} 1n 1n {8*tk-2n} {tc})
vtrim trim 0 pulse(0 {vdig*ntrim} {8*tk} 1n 1n {8*tk-2n} {tc})

xbias ibias vg vcas vd vgp vcasp vdp vnb vdda 0 galmo_bias
xdut vinp vinn node1p node1n dacp2 dacp1 dacp0 dacn2 dacn1 dacn0 trim pre pre_b
+ clamp clamp_b track track_b spill spill_b join join_b sense sense_b step step_b preset preset_b
+ vrefp vrefn vcm vg vcas vd vgp vcasp vdp vdda 0 galmo_int1

* follower gate and wiring, 20 fF each node
xlp 0 node1p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xln 0 node1n sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17
.save v(node1p) v(node1n) v(xdut.xp.fg) v(xdut.xn.fg)

* zero input, two units on each half, so fb = 0
.control
set num_threads=1
tran 0.05n 600n 0 0.1n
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
