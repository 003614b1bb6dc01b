galmo_quant testbench: ladder taps and the three switching thresholds
.param vdd={vdd}
.param vdig={vdig}
.param vcm=0.978125
.param vdm=0

vdda vdda 0 {vdd}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vclk clk 0 pulse(0 {vdig} 10n 0.2n 0.2n 6.05n 100n)

* node2 as floating 400 fF integrating capacitors, at the stage-2 common-mode level
* 1 Tohm only sets the operating point, so the latches kick node2 as they will in the
* channel. Each search step is a fresh run and decides on its first strobe.
vip sip 0 {vcm+vdm/2}
vin sin 0 {vcm-vdm/2}
rip sip node2p 1e12
rin sin node2n 1e12
xcp node2p 0 sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
xcn node2n 0 sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
.include circuits/galmo_quant.spice
xdut node2p node2n vrefp vrefn clk t2 t1 t0 vdda 0 galmo_quant

* common-mode latch of stage 2, the fourth gate on each node2 side
vcm vcm 0 {vcm}
xcm node2p vcm vcm node2n clk cmhi cmlo vdda 0 galmo_latch

.control
set num_threads=1
option method=gear

* ladder
op
let quant_tap_hi = v(xdut.taphi)
let quant_tap_mid = v(xdut.tapmid)
let quant_tap_lo = v(xdut.taplo)
let quant_th_mv = 1000*(v(xdut.taphi) - v(xdut.taplo))
let quant_th_err_mv = quant_th_mv - 1000*50/400*0.5
let quant_mid_err_mv = 1000*(v(xdut.tapmid) - 0.978125)
let quant_ladder_ua = -1e6*i(vrefp)
echo "quant_tap_hi = $&quant_tap_hi"
echo "quant_tap_mid = $&quant_tap_mid"
echo "quant_tap_lo = $&quant_tap_lo"
echo "quant_th_mv = $&quant_th_mv"
echo "quant_th_err_mv = $&quant_th_err_mv"
echo "quant_mid_err_mv = $&quant_mid_err_mv"
echo "quant_ladder_ua = $&quant_ladder_ua"
let vsup = 1.0*@vdda[dc]
let halfv = vsup/2
set half = "$&halfv"

* switching threshold of each latch
* Search state is kept in shell variables because each tran starts a new plot.
foreach bit 2 1 0
  if $bit = 2
    set lo = 0.02
    set hi = 0.11
    set name = quant_vt2_mv
  end
  if $bit = 1
    set lo = -0.03
    set hi = 0.03
    set name = quant_vt1_mv
  end
  if $bit = 0
    set lo = -0.11
    set hi = -0.02
    set name = quant_vt0_mv
  end
  set iter = 0
  while $iter < 12
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam vdm = $midv
    reset
    tran 0.05n 30.3n 0 0.05n
    let vo = v(t$bit)[length(v(t$bit))-1]
    if vo > $half
      set hi = $midv
    else
      set lo = $midv
    end
    let next = $iter + 1
    set iter = "$&next"
  end
  let vth = 1000*($lo + $hi)/2
  echo "$name = $&vth"
end

* kickback on node2 from all three latches, third strobe against the second
alterparam vdm = 0.05
reset
save v(node2p) v(node2n) v(xdut.taphi) v(xdut.taplo)
tran 0.05n 310n 0 0.05n
meas tran vp0 find v(node2p) at=109n
meas tran vp1 find v(node2p) at=209n
meas tran vp7 find v(node2p) at=153.75n
meas tran vp12 find v(node2p) at=185n
meas tran vpmin min v(node2p) from=109n to=209n
meas tran vn0 find v(node2n) at=109n
meas tran vn1 find v(node2n) at=209n
meas tran vn7 find v(node2n) at=153.75n
meas tran vn12 find v(node2n) at=185n
meas tran vhmin min v(xdut.taphi) from=109n to=209n
meas tran vh0 find v(xdut.taphi) at=109n
let quant_kick_peak_mv = 1000*(vp0 - vpmin)
let quant_kick_net_fc = 1e15*400e-15*(vp1 - vp0)
let quant_kick_tick7_fc = 1e15*400e-15*(vp7 - vp0)
let quant_kick_tick12_fc = 1e15*400e-15*(vp12 - vp0)
let quant_kick_diff12_fc = 1e15*400e-15*((vp12 - vp0) - (vn12 - vn0))
let quant_tap_kick_mv = 1000*(vh0 - vhmin)
echo "quant_kick_peak_mv = $&quant_kick_peak_mv"
echo "quant_kick_net_fc = $&quant_kick_net_fc"
echo "quant_kick_tick7_fc = $&quant_kick_tick7_fc"
echo "quant_kick_tick12_fc = $&quant_kick_tick12_fc"
echo "quant_kick_diff12_fc = $&quant_kick_diff12_fc"
echo "quant_tap_kick_mv = $&quant_tap_kick_mv"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
