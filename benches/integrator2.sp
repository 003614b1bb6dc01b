galmo int2 transfer gain, DAC ratio and common-mode balance through the followers
.param vid=0.0333333 np2=0 np1=1 np0=1 nn2=0 nn1=1 nn0=1 ntrim=0 ntrimup=0
.param tk=6.25n tc=100n npre=3
.param node1_cm=0.9

* background and refill step
vstep c_step 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

* unit enables, ticks 8 to 15
vdp2 c_dacp2 0 pulse(0 {vdig*np2} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdp1 c_dacp1 0 pulse(0 {vdig*np1} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdp0 c_dacp0 0 pulse(0 {vdig*np0} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn2 c_dacn2 0 pulse(0 {vdig*nn2} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn1 c_dacn1 0 pulse(0 {vdig*nn1} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn0 c_dacn0 0 pulse(0 {vdig*nn0} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vtrim c_trim 0 pulse(0 {vdig*ntrim} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vtrimup c_trim_up 0 pulse(0 {vdig*ntrimup} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

.include benches/int2_harness.inc

.save v(node2p) v(node2n) v(xdut.xp.fg) v(xdut.xn.fg)

.control
set num_threads=1

* Runs of five cycles, preset for three. Nodes are read at tick 15 of cycles 3 and 4, after
* sense and away from the latch kick at tick 0, and one cycle apart so that the nodes stay
* inside their window at ss_cold.
* A and B: node 1 apart by C_u2 (vrefp - vrefn) / Cs2 = 1/15 V, two units on each half
* C: three units on the + half and one on the - half against node 1 at -2/15 V, so that
* the two nearly cancel and node 2 stays where it is
* D: as B with one unit on each half and the trim unit, which also nearly cancel
* E: as B with three units on each half and the P trim unit, which also nearly cancel
* Results are kept in shell lists because each tran starts a new plot.
set steps = ( )
set cm_steps = ( )
set cm_lows = ( )
set cm_highs = ( )
set fg_lows = ( )
let pass = 0
while pass < 5
  if pass = 0
    alterparam vid = 0.0333333
  end
  if pass = 1
    alterparam vid = -0.0333333
  end
  if pass = 2
    alterparam vid = -0.1333333
    alterparam np2 = 1
    alterparam nn1 = 0
  end
  if pass = 3
    alterparam vid = -0.0333333
    alterparam np2 = 0
    alterparam np1 = 0
    alterparam ntrim = 1
  end
  if pass = 4
    alterparam np2 = 1
    alterparam np1 = 1
    alterparam nn2 = 1
    alterparam nn1 = 1
    alterparam ntrim = 0
    alterparam ntrimup = 1
  end
  reset
  tran 0.5n 500n 0 0.5n
  meas tran p3 find v(node2p) at=397n
  meas tran n3 find v(node2n) at=397n
  meas tran p4 find v(node2p) at=497n
  meas tran n4 find v(node2n) at=497n
  let diff_step = p4 - n4 - p3 + n3
  let cm_step = (p4 + n4 - p3 - n3)/2
  set steps = ( $steps "$&diff_step" )
  set cm_steps = ( $cm_steps "$&cm_step" )
  let cm_low = min((p3 + n3)/2, (p4 + n4)/2)
  let cm_high = max((p3 + n3)/2, (p4 + n4)/2)
  set cm_lows = ( $cm_lows "$&cm_low" )
  set cm_highs = ( $cm_highs "$&cm_high" )
  meas tran fgp3 min v(xdut.xp.fg) from=350n to=375n
  meas tran fgn3 min v(xdut.xn.fg) from=350n to=375n
  meas tran fgp4 min v(xdut.xp.fg) from=450n to=475n
  meas tran fgn4 min v(xdut.xn.fg) from=450n to=475n
  let fg_low = min(min(fgp3, fgn3), min(fgp4, fgn4))
  set fg_lows = ( $fg_lows "$&fg_low" )
  let pass = pass + 1
end

* Cs2 times the follower gain over C_int2, 375 fF over 400 fF
let cint = 400e-15
let g0 = 375/400
let gain = -($steps[1] - $steps[2])/(1/15)
let gain_error_pct = (gain/g0 - 1)*100
* one unit's step on its own node, from C's residue
let unit_step = gain/15 - $steps[3]/2
let dac_ratio = unit_step/(gain/15)
let unit_step_mv = unit_step*1000
* excess at the mean of 1.5 units a half, half a unit less drain than the 2-unit runs
let cm_excess_fc = (($cm_steps[1] + $cm_steps[2])/2 + unit_step/2)*cint*1e15
let trim_fc = (unit_step - $cm_steps[4] + $cm_steps[2])*cint*1e15
let trim_up_fc = (unit_step + $cm_steps[5] - $cm_steps[2])*cint*1e15
* N trim duty that balances the excess, with the P trim in the other cycles
let trim_duty = (cm_excess_fc + trim_up_fc)/(trim_fc + trim_up_fc)
let node2_cm_min = min($cm_lows[1], $cm_lows[2])
let node2_cm_max = max($cm_highs[1], $cm_highs[2])
* lowest f_g in collect over the five runs
let fg_min = min(min(min($fg_lows[1], $fg_lows[2]), min($fg_lows[3], $fg_lows[4])), $fg_lows[5])
echo "gain_error_pct = $&gain_error_pct"
echo "dac_ratio = $&dac_ratio"
echo "unit_step_mv = $&unit_step_mv"
echo "cm_excess_fc = $&cm_excess_fc"
echo "trim_fc = $&trim_fc"
echo "trim_up_fc = $&trim_up_fc"
echo "trim_duty = $&trim_duty"
echo "node2_cm_min = $&node2_cm_min"
echo "node2_cm_max = $&node2_cm_max"
echo "fg_min = $&fg_min"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
