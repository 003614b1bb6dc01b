galmo int1 transfer gain, DAC ratio and refill ends
.param vid=0.0833333 np2=0 np1=1 np0=1 nn2=0 nn1=1 nn0=1 ntrim=0 nstep=1
.param tk=6.25n tc=100n npre=3

.include benches/int1_held.inc

* thermal voltage, a measurement constant for the saturation margins
bthermal ut 0 v={8.617e-5*(temper+273.15)}

.include benches/int1_harness.inc

* drawn C1, C2 and C_int of a half, each charged at 1 V/us so that its current is its value
.include build/core/galmo_int1_drawn.inc
xdrawn drawn_c1 drawn_c2 drawn_cint galmo_int1_drawn
vdrawn_c1 drawn_c1 0 pwl(0 0 1u 1)
vdrawn_c2 drawn_c2 0 pwl(0 0 1u 1)
vdrawn_cint drawn_cint 0 pwl(0 0 1u 1)

.save v(node1p) v(node1n) v(vinp) v(vinn) v(xdut.vmp) v(xdut.vmn) v(vcasp) v(ut)
.save v(xdut.xp.fg) v(xdut.xn.fg) v(xdut.xp.fgp) v(xdut.xn.fgp)
.save v(xdut.xp.xp) v(xdut.xn.xp) v(xdut.xp.yp) v(xdut.xn.yp)
.save i(vdrawn_c1) i(vdrawn_c2) i(vdrawn_cint)

* Cycle 4 is read: spill ends at 443.75 ns, step at 450 ns, sense ends at 493.75 ns.
* A DAC unit is one drawn unit of 99.69 fF and the refill MIM about seven.
.control
set num_threads=1
let unit_f = 99.69e-15
let refill_f = 7*unit_f
* node capacitance for the common-mode charges: C_int with its wiring, junctions and loads
let cint = 1.5e-12
let vcm = 0.9

* runs A to D: input 1/6 V apart, two units a half; C adds a unit on the + half, D the trim
set run_vid = ( 0.0833333 -0.0833333 -0.0833333 -0.0833333 )
set run_np2 = ( 0 0 1 0 )
set run_trim = ( 0 0 0 1 )
let step_diff = vector(4)
let step_cm = vector(4)
let fg_collect = vector(4)
let cm_lo = vector(2)
let cm_hi = vector(2)
let fg_lo = vector(2)
let fgp_hi = vector(2)
let plate_err = vector(2)
let ends = vector(36)
let vcasp_v = vector(1)
let ut_v = vector(1)
let drawn = vector(3)
foreach i 1 2 3 4
  alterparam vid = $run_vid[$i]
  alterparam np2 = $run_np2[$i]
  alterparam ntrim = $run_trim[$i]
  reset
  tran 0.5n 600n 0 0.5n
  meas tran p3 find v(node1p) at=397n
  meas tran n3 find v(node1n) at=397n
  meas tran p5 find v(node1p) at=597n
  meas tran n5 find v(node1n) at=597n
  meas tran fgc find v(xdut.xp.fg) at=474n
  let k = $i - 1
  let const.step_diff[k] = (p5 - n5 - p3 + n3)/2
  let const.step_cm[k] = (p5 + n5 - p3 - n3)/4
  let const.fg_collect[k] = fgc
  if $i eq 1
    meas tran ic1 find i(vdrawn_c1) at=300n
    meas tran ic2 find i(vdrawn_c2) at=300n
    meas tran icint find i(vdrawn_cint) at=300n
    let const.drawn[0] = -ic1*1u
    let const.drawn[1] = -ic2*1u
    let const.drawn[2] = -icint*1u
  end
  if $i le 2
    let cm = (v(node1p) + v(node1n))/2
    let const.cm_lo[k] = vecmin(cm)
    let const.cm_hi[k] = vecmax(cm)
    meas tran fga min v(xdut.xp.fg) from=450n to=475n
    meas tran fgb min v(xdut.xn.fg) from=450n to=475n
    meas tran fgc min v(xdut.xp.fg) from=550n to=575n
    meas tran fgd min v(xdut.xn.fg) from=550n to=575n
    let const.fg_lo[k] = min(min(fga, fgb), min(fgc, fgd))
    let const.fgp_hi[k] = max(vecmax(v(xdut.xp.fgp)), vecmax(v(xdut.xn.fgp)))
    meas tran vmp find v(xdut.vmp) at=443.5n
    meas tran vmn find v(xdut.vmn) at=443.5n
    meas tran vip find v(vinp) at=443.5n
    meas tran vin find v(vinn) at=443.5n
    let const.plate_err[k] = abs((vmp - vmn) - (vip - vin))

*   ends of spill and sense, both halves: f_g, fgp, the P bucket and cascode source
    let base = 18*k
    set fg_node = ( xdut.xp.fg xdut.xn.fg )
    set fgp_node = ( xdut.xp.fgp xdut.xn.fgp )
    set bucket_node = ( xdut.xp.xp xdut.xn.xp )
    set source_node = ( xdut.xp.yp xdut.xn.yp )
    foreach h 1 2
      meas tran n_spill find v($fg_node[$h]) at=443.5n
      meas tran n_sense find v($fg_node[$h]) at=493.5n
      meas tran n_early find v($fg_node[$h]) at=491.5n
      meas tran p_spill find v($fgp_node[$h]) at=443.5n
      meas tran p_sense find v($fgp_node[$h]) at=493.5n
      meas tran p_early find v($fgp_node[$h]) at=491.5n
      meas tran p_step find v($fgp_node[$h]) at=474n
      meas tran x_spill find v($bucket_node[$h]) at=443.5n
      meas tran x_sense find v($bucket_node[$h]) at=493.5n
      meas tran y_sense find v($source_node[$h]) at=493.5n
      let const.ends[base] = n_spill
      let const.ends[base + 1] = n_sense
      let const.ends[base + 2] = (n_sense - n_early)/2n
      let const.ends[base + 3] = p_spill
      let const.ends[base + 4] = p_sense
      let const.ends[base + 5] = (p_early - p_sense)/2n
      let const.ends[base + 6] = refill_f*0.5/(p_step - p_spill)
      let const.ends[base + 7] = min(p_spill - x_spill, p_sense - x_sense)
      let const.ends[base + 8] = y_sense
      let base = base + 9
    end
    meas tran vcasp_end find v(vcasp) at=493.5n
    meas tran ut_end find v(ut) at=493.5n
    let vcasp_v = vcasp_end
    let ut_v = ut_end
  end
end

setplot const
let drawn_ratio = drawn[0]*drawn[1]/(drawn[0] + drawn[1])/drawn[2]
let gain = -(step_diff[0] - step_diff[1])/0.1666667
let gain_error_pct = (gain/drawn_ratio - 1)*100
let c1_drawn_ff = drawn[0]*1e15
let c2_drawn_ff = drawn[1]*1e15
let cint_drawn_ff = drawn[2]*1e15
let dac_ratio = (step_diff[2] - step_diff[1])/(step_diff[0] - step_diff[1])
* excess at the mean of 1.5 units a half, from the 2-unit runs and the extra unit of C
let cm_excess_fc = ((step_cm[0] + step_cm[1])/2 - (step_cm[2] - step_cm[1]))*cint*1e15
let trim_fc = (step_cm[1] - step_cm[3])*cint*1e15
let node1_cm_min = min(cm_lo[0], cm_lo[1])
let node1_cm_max = max(cm_hi[0], cm_hi[1])
let fg_min = min(fg_lo[0], fg_lo[1])
let fgp_max = max(fgp_hi[0], fgp_hi[1])
let plate_error_mv = max(plate_err[0], plate_err[1])*1000

* f_g capacitance in collect and sense, from the extra + unit of run C (the trim unit is
* on the refill node, so run D leaves f_g where it is)
let fg_cap = unit_f*0.5/(fg_collect[1] - fg_collect[2])

* run A, + half
let n_spill_end_v = ends[0]
let n_sense_end_v = ends[1]
let n_end_ua = ends[2]*fg_cap*1e6
let p_spill_end_v = ends[3]
let p_sense_end_v = ends[4]
let p_end_ua = ends[5]*ends[6]*1e6

* worst half of runs A and B
let n_steps = vector(4)
let p_steps = vector(4)
let margins = vector(8)
foreach j 0 1 2 3
  let b = 9*$j
  let n_steps[$j] = abs(ends[b + 1] - ends[b])
  let p_steps[$j] = abs(ends[b + 4] - ends[b + 3])
  let margins[2*$j] = ends[b + 7] - 4*ut_v
  let margins[2*$j + 1] = ends[b + 8] - (vcm + 0.14) - 4*ut_v
end
let n_end_step_mv = vecmax(n_steps)*1000
let p_end_step_mv = vecmax(p_steps)*1000
let p_margin_mv = vecmin(margins)*1000


echo "gain_error_pct = $&gain_error_pct"
echo "gain = $&gain"
echo "drawn_ratio = $&drawn_ratio"
echo "c1_drawn_ff = $&c1_drawn_ff"
echo "c2_drawn_ff = $&c2_drawn_ff"
echo "cint_drawn_ff = $&cint_drawn_ff"
echo "plate_error_mv = $&plate_error_mv"
echo "dac_ratio = $&dac_ratio"
echo "cm_excess_fc = $&cm_excess_fc"
echo "trim_fc = $&trim_fc"
echo "node1_cm_min = $&node1_cm_min"
echo "node1_cm_max = $&node1_cm_max"
echo "fg_min = $&fg_min"
echo "fgp_max = $&fgp_max"
echo "vcasp_v = $&vcasp_v"
echo "p_margin_mv = $&p_margin_mv"
echo "n_spill_end_v = $&n_spill_end_v"
echo "n_sense_end_v = $&n_sense_end_v"
echo "n_end_step_mv = $&n_end_step_mv"
echo "n_end_ua = $&n_end_ua"
echo "p_spill_end_v = $&p_spill_end_v"
echo "p_sense_end_v = $&p_sense_end_v"
echo "p_end_step_mv = $&p_end_step_mv"
echo "p_end_ua = $&p_end_ua"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
