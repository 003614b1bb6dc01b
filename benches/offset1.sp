galmo int1 input-referred offset
.param vid=0 np2=0 np1=1 np0=1 nn2=0 nn1=1 nn0=1 ntrim=0 nstep=1
.param tk=6.25n tc=100n npre=3

.include benches/int1_held.inc

.include benches/int1_harness.inc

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

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
