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
* Every cycle steps the same units on both halves (fb = 0): one unit a half in every
* cycle and a second one in odd cycles.
vdp2 c_dacp2 0 0
vdp1 c_dacp1 0 pulse(0 {vdig} {tc+8*tk} 0.2n 0.2n {8*tk-0.2n} {2*tc})
vdp0 c_dacp0 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn2 c_dacn2 0 0
vdn1 c_dacn1 0 pulse(0 {vdig} {tc+8*tk} 0.2n 0.2n {8*tk-0.2n} {2*tc})
vdn0 c_dacn0 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

* common-mode trim, as the controller fires it
* The latch decides at the strobe (tick 0), the flop takes its output at the start of
* spill, and the trim steps with the background in ticks 8 to 15.
.model level_in adc_bridge(in_low=0.7 in_high=0.8)
.model level_out dac_bridge(out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n)
.model trim_flop d_dff
.model trim_gate d_and
abridges [cm1 c_spill c_step] [cm_high spill_clock step_window] level_in
aflop cm_high spill_clock null null trim_hold trim_hold_b trim_flop
agate [trim_hold step_window] trim_fire trim_gate
adrive [trim_fire] [c_trim] level_out

.include benches/int1_harness.inc

.save v(node1p) v(node1n) v(c_trim) v(vdig)

* Cycle 3 takes a 0.5 V input step, so node1 starts the run near 0.1 V differential.
* The two runs of opposite sign separate the decay from the offset drift.
* Part of the step's packet arrives a cycle late, and the decay alternates with the unit
* pattern. The loss is therefore fitted from cycle 5 on, over whole pairs of cycles, to
* the node difference at the end of every sense. The rate falls slowly as the trim loop
* settles, so a short count reads high: 16 cycles stay within 0.005 %/cycle of 32.
.control
set num_threads=1
let cycles = 16
let t_start = 397n
let t_end = t_start + cycles*100n
let t_stop = t_end + 3n
let sensed = cycles + 2
let cycle = vector(sensed) + 2
let node = vector(sensed)*0
let start = vector(2)
let end = vector(2)
let cm_lo = vector(2)
let cm_hi = vector(2)
let duty = vector(2)
set run_vid = ( -0.5 0.5 )
foreach i 1 2
  alterparam vid1 = $run_vid[$i]
  reset
  tran 0.5n $&t_stop 0 0.5n
  meas tran p0 find v(node1p) at=$&t_start
  meas tran n0 find v(node1n) at=$&t_start
  meas tran p1 find v(node1p) at=$&t_end
  meas tran n1 find v(node1n) at=$&t_end
  meas tran trim_area integ v(c_trim) from=$&t_start to=$&t_end
  meas tran high find v(vdig) at=$&t_start
  let cm = (v(node1p) + v(node1n))/2
  meas tran cm_min min cm from=$&t_start to=$&t_end
  meas tran cm_max max cm from=$&t_start to=$&t_end
  let k = $i - 1
  let const.start[k] = p0 - n0
  let const.end[k] = p1 - n1
  let const.cm_lo[k] = cm_min
  let const.cm_hi[k] = cm_max
  let const.duty[k] = trim_area/(high*50n*cycles)

  * node difference after each sense, cycles 2 to cycles + 3
  let diff = v(node1p) - v(node1n)
  let polarity = 3 - 2*$i
  let j = 0
  while j < sensed
    let t_sense = t_start + (j - 1)*100n
    meas tran sense_end find diff at=$&t_sense
    let const.node[j] = const.node[j] + polarity*sense_end/2
    let j = j + 1
  end
end

setplot const
let first = (start[0] - start[1])/2
let drift_mv_per_cycle = ((end[0] + end[1]) - (start[0] + start[1]))/2/cycles*1000
let start_mv = first*1000
let node1_cm_min = min(cm_lo[0], cm_lo[1])
let node1_cm_max = max(cm_hi[0], cm_hi[1])
let trim_duty = (duty[0] + duty[1])/2
print cycle node

* log-linear fit from cycle 5 over an even number of cycles
let span = 2*floor((cycles - 2)/2)
let count = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let j = 3
while j <= 3 + span
  let y = ln(abs(node[j]))
  let count = count + 1
  let sum_x = sum_x + j
  let sum_y = sum_y + y
  let sum_xx = sum_xx + j*j
  let sum_xy = sum_xy + j*y
  let j = j + 1
end
let slope = (count*sum_xy - sum_x*sum_y)/(count*sum_xx - sum_x*sum_x)
let loss_pct_per_cycle = (1 - exp(slope))*100

* Late part of the step's packet: cycle 4's change with its own decay added back. That
* decay is taken from the later even cycles, which share cycle 4's phase of the units.
let same_phase = 0
let log_keep = 0
let j = 4
while j <= 3 + span
  let log_keep = log_keep + ln(node[j]/node[j - 1])
  let same_phase = same_phase + 1
  let j = j + 2
end
let keep = exp(log_keep/same_phase)
let packet = node[1] - node[0]
let deferred_pct = (node[2] - keep*node[1])/packet*100

echo "loss_pct_per_cycle = $&loss_pct_per_cycle"
echo "deferred_pct = $&deferred_pct"
echo "start_mv = $&start_mv"
echo "drift_mv_per_cycle = $&drift_mv_per_cycle"
echo "node1_cm_min = $&node1_cm_min"
echo "node1_cm_max = $&node1_cm_max"
echo "trim_duty = $&trim_duty"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
