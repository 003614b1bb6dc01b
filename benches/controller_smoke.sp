controller smoke test, one fast conversion through d_cosim and galmo_drivers

* Supplies
* vdda feeds nothing here, but the corners set it
vdig vdig 0 {vdig}
vdda vdda 0 {vdd}
rdda vdda 0 1meg

* Clock, reset, start and mode
vclk clk 0 pulse(0 {vdig} 3.125n 0.1n 0.1n 3.025n 6.25n)
vrst rst_n 0 pwl(0 0 10n 0 12n {vdig})
vstart start 0 pwl(0 0 30n 0 32n {vdig} 38n {vdig} 40n 0)
vmode mode 0 0

* Quantizer and common-mode latch stand-ins
* Edges fall mid-cycle, away from the read at tick 3. t alternates between one and two
* thresholds exceeded, so y[k] is +1 for odd k and -1 for even k, and the code must be 68136.
vt0 t0 0 {vdig}
vt1 t1 0 pulse(0 {vdig} 78n 2n 2n 98n 200n)
vt2 t2 0 0
vcm1 cm1 0 pulse(0 {vdig} 78n 2n 2n 198n 400n)
vcm2 cm2 0 pulse(0 {vdig} 78n 2n 2n 398n 800n)

* Controller
ain [clk rst_n start mode t0 t1 t2 cm1 cm2]
+ [d_clk d_rst_n d_start d_mode d_t0 d_t1 d_t2 d_cm1 d_cm2] to_digital
* One threshold, so that no input passes through the unknown state on its edge
.model to_digital adc_bridge in_low={0.5*vdig} in_high={0.5*vdig}

acontroller [d_clk d_rst_n d_start d_mode d_t0 d_t1 d_t2 d_cm1 d_cm2]
+ [o_pre o_clamp o_track o_spill o_join o_sense o_sense2 o_step o_strobe o_preset
+ o_dac1p0 o_dac1p1 o_dac1p2 o_dac1n0 o_dac1n1 o_dac1n2 o_trim1
+ o_dac2p0 o_dac2p1 o_dac2p2 o_dac2n0 o_dac2n1 o_dac2n2 o_trim2 o_trim2_up o_valid] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/galmo_cosim.vvp"]

aout [o_pre o_clamp o_track o_spill o_join o_sense o_sense2 o_step o_strobe o_preset
+ o_dac1p0 o_dac1p1 o_dac1p2 o_dac1n0 o_dac1n1 o_dac1n2 o_trim1
+ o_dac2p0 o_dac2p1 o_dac2p2 o_dac2n0 o_dac2n1 o_dac2n2 o_trim2 o_trim2_up]
+ [c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset
+ c_dac1p0 c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1
+ c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0 c_dac2n1 c_dac2n2 c_trim2 c_trim2_up] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n

* Drivers
xdrivers
+ c_pre c_clamp c_track c_spill c_join c_sense c_sense2 c_step c_strobe c_preset
+ c_dac1p0 c_dac1p1 c_dac1p2 c_dac1n0 c_dac1n1 c_dac1n2 c_trim1
+ c_dac2p0 c_dac2p1 c_dac2p2 c_dac2n0 c_dac2n1 c_dac2n2 c_trim2 c_trim2_up
+ pre pre_b clamp clamp_b track track_b spill spill_b join join_b
+ sense sense_b sense2 sense2_b step step_b strobe preset preset_b
+ dac1p0 dac1p1 dac1p2 dac1n0 dac1n1 dac1n2 trim1
+ dac2p0 dac2p1 dac2p2 dac2n0 dac2n1 dac2n2 trim2 trim2_up
+ vdig 0 galmo_drivers

* Loads
* A phase line carries 8 to 16 switch gates of a few fF each and about 100 fF of wire.
* Track and join also reach the bootstrap drive of stage 1, and preset four long gates.
cpre pre 0 150f
cpre_b pre_b 0 150f
cclamp clamp 0 150f
cclamp_b clamp_b 0 150f
ctrack track 0 220f
ctrack_b track_b 0 220f
cspill spill 0 150f
cspill_b spill_b 0 150f
cjoin join 0 220f
cjoin_b join_b 0 220f
csense sense 0 150f
csense_b sense_b 0 150f
csense2 sense2 0 150f
csense2_b sense2_b 0 150f
cstep step 0 150f
cstep_b step_b 0 150f
cpreset preset 0 220f
cpreset_b preset_b 0 220f
cstrobe strobe 0 150f
* A unit enable reaches one unit's switches
cdac1p0 dac1p0 0 30f
cdac1p1 dac1p1 0 30f
cdac1p2 dac1p2 0 30f
cdac1n0 dac1n0 0 30f
cdac1n1 dac1n1 0 30f
cdac1n2 dac1n2 0 30f
ctrim1 trim1 0 30f
cdac2p0 dac2p0 0 30f
cdac2p1 dac2p1 0 30f
cdac2p2 dac2p2 0 30f
cdac2n0 dac2n0 0 30f
cdac2n1 dac2n1 0 30f
cdac2n2 dac2n2 0 30f
ctrim2 trim2 0 30f
ctrim2_up trim2_up 0 30f

.save v(pre) v(pre_b) v(clamp) v(clamp_b) v(track) v(track_b) v(spill) v(spill_b)
.save v(join) v(join_b) v(sense) v(sense_b) v(sense2) v(sense2_b) v(step) v(step_b)
.save v(strobe) v(preset) v(preset_b) v(dac1p0) v(dac1n0) v(dac1n1) v(trim1) v(trim2) v(trim2_up)
.save v(vdig) i(vdig)

.control
set num_threads=1
tran 1n 3480n
let supply = v(vdig)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* Cycle 5 of the conversion starts near 616 ns, so every edge below is counted from 600 ns.
* The falls of join, sense and step are counted from 640 ns, after those of cycle 4.
meas tran pre_up when v(pre)=$&half rise=1 td=600n
meas tran pre_down when v(pre)=$&half fall=1 td=600n
meas tran pre_next when v(pre)=$&half rise=2 td=600n
meas tran clamp_down when v(clamp)=$&half fall=1 td=600n
meas tran track_down when v(track)=$&half fall=1 td=600n
meas tran spill_up when v(spill)=$&half rise=1 td=600n
meas tran spill_down when v(spill)=$&half fall=1 td=600n
meas tran join_up when v(join)=$&half rise=1 td=600n
meas tran join_down when v(join)=$&half fall=1 td=640n
meas tran sense_up when v(sense)=$&half rise=1 td=600n
meas tran sense_down when v(sense)=$&half fall=1 td=640n
meas tran step_up when v(step)=$&half rise=1 td=600n
meas tran step_down when v(step)=$&half fall=1 td=640n
meas tran strobe_up when v(strobe)=$&half rise=1 td=600n
meas tran strobe_down when v(strobe)=$&half fall=1 td=600n
meas tran pre_rise trig v(pre) val=$&low rise=1 td=600n targ v(pre) val=$&high rise=1 td=600n
meas tran pre_fall trig v(pre) val=$&high fall=1 td=600n targ v(pre) val=$&low fall=1 td=600n

let pre_width_ns = (pre_down - pre_up)*1e9
let clamp_width_ns = (clamp_down - pre_up)*1e9
let track_width_ns = (track_down - pre_up)*1e9
let spill_width_ns = (spill_down - spill_up)*1e9
let join_width_ns = (join_down - join_up)*1e9
let sense_width_ns = (sense_down - sense_up)*1e9
let step_width_ns = (step_down - step_up)*1e9
let strobe_width_ns = (strobe_down - strobe_up)*1e9
let cycle_ns = (pre_next - pre_up)*1e9
let clamp_lead_ns = (pre_down - clamp_down)*1e9
let gap_12_ns = (spill_up - pre_down)*1e9
let gap_23_ns = (join_up - spill_down)*1e9
let gap_41_ns = (pre_next - sense_down)*1e9
let pre_rise_ns = pre_rise*1e9
let pre_fall_ns = pre_fall*1e9
echo "pre_width_ns = $&pre_width_ns"
echo "clamp_width_ns = $&clamp_width_ns"
echo "track_width_ns = $&track_width_ns"
echo "spill_width_ns = $&spill_width_ns"
echo "join_width_ns = $&join_width_ns"
echo "sense_width_ns = $&sense_width_ns"
echo "step_width_ns = $&step_width_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "cycle_ns = $&cycle_ns"
echo "clamp_lead_ns = $&clamp_lead_ns"
echo "gap_12_ns = $&gap_12_ns"
echo "gap_23_ns = $&gap_23_ns"
echo "gap_41_ns = $&gap_41_ns"
echo "pre_rise_ns = $&pre_rise_ns"
echo "pre_fall_ns = $&pre_fall_ns"

* True against complement, both edges of cycle 5
let skew_max_ns = 0
foreach name pre clamp track spill join sense sense2 step
  meas tran true_up when v($name)=$&half rise=1 td=600n
  meas tran comp_down when v({$name}_b)=$&half fall=1 td=600n
  meas tran true_down when v($name)=$&half fall=1 td=600n
  meas tran comp_up when v({$name}_b)=$&half rise=1 td=600n
  let skew = max(abs(true_up - comp_down), abs(true_down - comp_up))*1e9
  echo "skew_{$name}_ns = $&skew"
  let skew_max_ns = max(skew_max_ns, skew)
end
meas tran preset_down when v(preset)=$&half fall=1
meas tran preset_b_up when v(preset_b)=$&half rise=1
meas tran preset_up when v(preset)=$&half rise=1 td=1u
meas tran preset_b_down when v(preset_b)=$&half fall=1 td=1u
let skew_preset_ns = max(abs(preset_down - preset_b_up), abs(preset_up - preset_b_down))*1e9
echo "skew_preset_ns = $&skew_preset_ns"
let skew_max_ns = max(skew_max_ns, skew_preset_ns)
echo "skew_max_ns = $&skew_max_ns"

* Preset is low from cycle 1 to tick 3 of cycle P + 1, 32 cycles and 3 ticks.
let preset_low_ns = (preset_up - preset_down)*1e9
echo "preset_low_ns = $&preset_low_ns"

* sense2 stays low in cycle 1, which runs from about 216 to 316 ns.
meas tran sense2_cycle1_max max v(sense2) from=218n to=314n
meas tran sense2_cycle2_max max v(sense2) from=318n to=414n
echo "sense2_cycle1_max_v = $&sense2_cycle1_max"
echo "sense2_cycle2_max_v = $&sense2_cycle2_max"

* Driver supply during one conversion cycle
meas tran vdig_current avg i(vdig) from=616n to=716n
let driver_uw = -vdig_current*supply*1e6
echo "driver_uw = $&driver_uw"

* Overlap of pre, spill and sense over the whole run, each interval weighted by its length
let count = length(time)
let interval = time[1,count-1] - time[0,count-2]
let on_pre = v(pre) gt half
let on_spill = v(spill) gt half
let on_sense = v(sense) gt half
let both = on_pre*on_spill + on_pre*on_sense + on_spill*on_sense
let weighted = both[0,count-2]*interval
let overlap_ns = mean(weighted)*length(weighted)*1e9
echo "overlap_ns = $&overlap_ns"

* The two stage-2 trims take turns, one in the step of each of the 32 cycles from cycle 1
* (1600 ns in all), and never together.
let on_trim2 = v(trim2) gt half
let on_trim2_up = v(trim2_up) gt half
let trim_both = on_trim2*on_trim2_up
let trim_either = on_trim2 + on_trim2_up - trim_both
let weighted_both = trim_both[0,count-2]*interval
let weighted_either = trim_either[0,count-2]*interval
let trim2_overlap_ns = mean(weighted_both)*length(weighted_both)*1e9
let trim2_either_ns = mean(weighted_either)*length(weighted_either)*1e9
echo "trim2_overlap_ns = $&trim2_overlap_ns"
echo "trim2_either_ns = $&trim2_either_ns"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
