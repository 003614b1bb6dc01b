galmo int1 packet sweep above the background
.param vid=0 np2=0 np1=0 np0=0 nn2=0 nn1=0 nn0=0 ntrim=0 nstep=1
.param tk=6.25n tc=100n npre=3

.include benches/int1_held.inc
.include benches/int1_harness.inc

.save v(node1p)

* The + half takes 0 to 3 units and a held input, the - half the background alone, with
* the refill running. Each point reads the first cycle after the preset and subtracts its
* nominal packet, so a tail error shows as delivered charge that follows the packet.
.control
set num_threads=1
let cint = 1.5e-12
let sweep = vector(7)
set sweep_units = ( 0 0 1 2 3 3 3 )
set sweep_vid = ( 0 0.1 0 0 0 0.4 1.0 )
set sweep_fc = ( 0 15 50 100 150 210 300 )
foreach i 1 2 3 4 5 6 7
  let u = $sweep_units[$i]
  let on0 = u ge 1
  let on1 = u ge 2
  let on2 = u ge 3
  alterparam np0 = $&on0
  alterparam np1 = $&on1
  alterparam np2 = $&on2
  alterparam vid = $sweep_vid[$i]
  reset
  tran 0.5n 400n 0 0.5n
  meas tran sw0 find v(node1p) at=297n
  meas tran sw1 find v(node1p) at=397n
  let const.sweep[$i - 1] = (sw0 - sw1)*cint*1e15 - $sweep_fc[$i]
end

setplot const
let sweep_q15_fc = sweep[1] - sweep[0]
let sweep_q50_fc = sweep[2] - sweep[0]
let sweep_q100_fc = sweep[3] - sweep[0]
let sweep_q150_fc = sweep[4] - sweep[0]
let sweep_q210_fc = sweep[5] - sweep[0]
let sweep_q300_fc = sweep[6] - sweep[0]
echo "sweep_q15_fc = $&sweep_q15_fc"
echo "sweep_q50_fc = $&sweep_q50_fc"
echo "sweep_q100_fc = $&sweep_q100_fc"
echo "sweep_q150_fc = $&sweep_q150_fc"
echo "sweep_q210_fc = $&sweep_q210_fc"
echo "sweep_q300_fc = $&sweep_q300_fc"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
