* One conversion of the channel, for decks that set vin and mode

.param cycles={mode > 0.5 ? 128 : 32}
.param tstart=300n
.param tstop={tstart + (cycles + 4)*100n}

* input, held by the column, through 2 kOhm with 2 ns edges
vinps inps 0 pwl(0 0.9 20n 0.9 22n {0.9 + vin/2})
vinns inns 0 pwl(0 0.9 20n 0.9 22n {0.9 - vin/2})
rinp inps vinp 2k
rinn inns vinn 2k
vset vinset 0 {vin}

* one start pulse after three idle cycles
vstart start 0 pwl(0 0 {tstart} 0 {tstart + 2n} {vdig} {tstart + 10n} {vdig} {tstart + 12n} 0)

.include benches/channel_harness.inc

.save v(valid) v(vinset) v(vdda) v(vdig) i(vdda) i(vrefp) i(vrefn) i(vcm)
.save v(xchannel.node1p) v(xchannel.node1n) v(xchannel.node2p) v(xchannel.node2n)
.save v(xchannel.preset) v(xchannel.trim1) v(xchannel.trim2) v(xchannel.trim2_up)
.save v(xchannel.xint2.vmp) v(xchannel.xint2.vmn)
* KLU runs this netlist about 1.6 times faster than the default solver. The default reltol
* leaves the last decisions of a conversion to the solver's error (channel-step-control.rst).
.option klu reltol=3e-4
.tran 1n {tstop}

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit when it holds a code model, so we put back
* SPICE's 7
set xtrtol=7
run
rusage totiter traniter tranpoints accept rejected time trantime tranloadtime transolvetime

let vin_value = v(vinset)[0]
echo "vin = $&vin_value"
let half = v(vdig)[0]/2

* conversion window, from the end of the preset cycle to valid
meas tran conversion_start when v(xchannel.preset)=half fall=1
meas tran conversion_end when v(valid)=half rise=1

* analog power: vdda, the references, vcm and the bias current, which vdda feeds
let analog_power = -(v(vdda)*i(vdda) + 1.15*i(vrefp) + 0.65*i(vrefn) + 0.9*i(vcm))
meas tran analog_w avg analog_power from=conversion_start to=conversion_end
let analog_uw = analog_w*1e6
echo "analog_uw = $&analog_uw"
* its parts: vdda (bias, both stages, followers, quantizer and latches), the references, vcm
let vdda_power = -v(vdda)*i(vdda)
let ref_power = -(1.15*i(vrefp) + 0.65*i(vrefn))
let vcm_power = -0.9*i(vcm)
meas tran vdda_w avg vdda_power from=conversion_start to=conversion_end
meas tran ref_w avg ref_power from=conversion_start to=conversion_end
meas tran vcm_w avg vcm_power from=conversion_start to=conversion_end
let vdda_uw = vdda_w*1e6
let ref_uw = ref_w*1e6
let vcm_uw = vcm_w*1e6
echo "vdda_uw = $&vdda_uw"
echo "ref_uw = $&ref_uw"
echo "vcm_uw = $&vcm_uw"

* node common modes, node-2 swing and the stage-2 plate join, sampled in every cycle
* Node 2 dips by about 0.1 V while the latches fire, so continuous extremes would only
* show the kickback. Nodes are read at tick 15, after sense, and the joined plates at
* the end of sense.
let cm1 = 0.5*(v(xchannel.node1p) + v(xchannel.node1n))
let cm2 = 0.5*(v(xchannel.node2p) + v(xchannel.node2n))
let swing2 = v(xchannel.node2p) - v(xchannel.node2n)
let joined2 = abs(v(xchannel.xint2.vmp) - v(xchannel.xint2.vmn))
let cycle_count = floor((conversion_end - conversion_start)/100n)
let cm1_samples = vector(cycle_count)
let cm2_samples = vector(cycle_count)
let swing2_samples = vector(cycle_count)
let joined2_samples = vector(cycle_count)
let cycle = 1
while cycle <= cycle_count
  let after_sense = conversion_start + cycle*100n - 4n
  let end_of_sense = conversion_start + cycle*100n - 7n
  meas tran sample find cm1 at=$&after_sense
  let cm1_samples[cycle - 1] = sample
  meas tran sample find cm2 at=$&after_sense
  let cm2_samples[cycle - 1] = sample
  meas tran sample find swing2 at=$&after_sense
  let swing2_samples[cycle - 1] = sample
  meas tran sample find joined2 at=$&end_of_sense
  let joined2_samples[cycle - 1] = sample
  let cycle = cycle + 1
end
let node1_cm_min = vecmin(cm1_samples)
let node1_cm_max = vecmax(cm1_samples)
let node2_cm_min = vecmin(cm2_samples)
let node2_cm_max = vecmax(cm2_samples)
let node2_diff_min = vecmin(swing2_samples)
let node2_diff_max = vecmax(swing2_samples)
let join2_residual_mv = 1e3*vecmax(joined2_samples)
echo "node1_cm_min = $&node1_cm_min"
echo "node1_cm_max = $&node1_cm_max"
echo "node2_cm_min = $&node2_cm_min"
echo "node2_cm_max = $&node2_cm_max"
echo "node2_diff_min = $&node2_diff_min"
echo "node2_diff_max = $&node2_diff_max"
echo "join2_residual_mv = $&join2_residual_mv"

* a fired trim unit is stepped for half of its cycle
meas tran trim1_level avg v(xchannel.trim1) from=conversion_start to=conversion_end
meas tran trim2_level avg v(xchannel.trim2) from=conversion_start to=conversion_end
meas tran trim2_up_level avg v(xchannel.trim2_up) from=conversion_start to=conversion_end
let trim1_duty = 2*trim1_level/v(vdig)[0]
let trim2_duty = 2*trim2_level/v(vdig)[0]
let trim2_up_duty = 2*trim2_up_level/v(vdig)[0]
echo "trim1_duty = $&trim1_duty"
echo "trim2_duty = $&trim2_duty"
echo "trim2_up_duty = $&trim2_up_duty"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
