galmo_latch testbench: offset, delay, kickback on a 400 fF node
.param vdd={vdd}
.param vdig={vdig}
.param vcm=0.9
.param vdm=0
.param vstep=0

vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdig} 10n 0.2n 0.2n 6.05n 100n)

* offset and delay
* The input difference is vdm up to 50 ns and vdm + vstep after, so the second strobe
* (110 ns) sees a change of state.
vip sip 0 pwl(0 {vcm+vdm/2} 50n {vcm+vdm/2} 52n {vcm+vdm/2+vstep/2})
vin sin 0 pwl(0 {vcm-vdm/2} 50n {vcm-vdm/2} 52n {vcm-vdm/2-vstep/2})
vref sref 0 {vcm}
rip sip ip 2k
rin sin in 2k
rrp sref rp 2k
rrn sref rn 2k
xcip ip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdut ip in rp rn clk outp outn vdda 0 galmo_latch
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* kickback on floating 400 fF nodes
* 1 Tohm only sets the operating point; its time constant is 200 s.
* Own reference resistors, so that this latch's kickback stays off the offset search.
vkp skp 0 0.95
vkn skn 0 0.85
rkp skp kp 1e12
rkn skn kn 1e12
xckp kp 0 sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
xckn kn 0 sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
rkrp sref krp 2k
rkrn sref krn 2k
xkick kp kn krp krn clk koutp koutn vdda 0 galmo_latch

.control
set num_threads=1
option method=gear
let vsup = 1.0*@vdda[dc]
let halfv = vsup/2
set half = "$&halfv"

* offset search on the second strobe
* Search state is kept in shell variables because each tran starts a new plot.
set lo = -0.04
set hi = 0.04
set iter = 0
while $iter < 14
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  let mid1 = mid - 0.02
  alterparam vdm = $&mid1
  alterparam vstep = 0.02
  reset
  tran 0.05n 135n
  let vo = v(outp)[length(v(outp))-1]
  if vo > $half
    set hi = $midv
  else
    set lo = $midv
  end
  let next = $iter + 1
  set iter = "$&next"
end
let latch_offset_mv = 1000*($lo + $hi)/2
echo "latch_offset_mv = $&latch_offset_mv"

* delay at 1 mV and 10 mV beyond the offset, from the opposite state
foreach od 0.001 0.01
  let vd1 = ($lo + $hi)/2 - 0.02
  alterparam vdm = $&vd1
  let vs1 = 0.02 + $od
  alterparam vstep = $&vs1
  reset
  tran 0.05n 134.37n 0 0.02n
  meas tran tdly trig v(clk) val=$half rise=1 td=100n targ v(outp) val=$half rise=1 td=100n
  let dly = tdly*1e9
  if $od < 0.005
    echo "latch_delay_ns = $&dly"
  else
    echo "latch_delay10_ns = $&dly"
  end
end

* kickback over three strobes, second and third cycles
alterparam vdm = 0.05
alterparam vstep = 0
reset
save v(kp) v(kn) v(koutp) v(clk) i(vdda)
tran 0.04n 310n
let ckick = 400e-15
meas tran vp0 find v(kp) at=109n
meas tran vp1 find v(kp) at=209n
meas tran vp7 find v(kp) at=153.75n
meas tran vn0 find v(kn) at=109n
meas tran vn1 find v(kn) at=209n
meas tran vn7 find v(kn) at=153.75n
meas tran vpi find v(kp) at=9n
meas tran vhold find v(koutp) at=209n
meas tran vpmax max v(kp) from=109n to=209n
meas tran vpmin min v(kp) from=109n to=209n
meas tran vnmax max v(kn) from=109n to=209n
meas tran vnmin min v(kn) from=109n to=209n
let kickback_net_fc = 1e15*ckick*(vp1 - vp0)
let kickback_netn_fc = 1e15*ckick*(vn1 - vn0)
let kickback_first_fc = 1e15*ckick*(vp0 - vpi)
let kickback_tick7_fc = 1e15*ckick*(vp7 - vp0)
let kickback_tick7n_fc = 1e15*ckick*(vn7 - vn0)
let kpk = max(abs(vpmax - vp0), abs(vpmin - vp0))
let knk = max(abs(vnmax - vn0), abs(vnmin - vn0))
let kickback_peak_mv = 1000*max(kpk, knk)
let kickback_peak_fc = 1e15*ckick*max(kpk, knk)
let latch_hold_v = vhold
echo "latch_hold_v = $&latch_hold_v"
echo "kickback_net_fc = $&kickback_net_fc"
echo "kickback_netn_fc = $&kickback_netn_fc"
echo "kickback_first_fc = $&kickback_first_fc"
echo "kickback_tick7_fc = $&kickback_tick7_fc"
echo "kickback_tick7n_fc = $&kickback_tick7n_fc"
echo "kickback_peak_mv = $&kickback_peak_mv"
echo "kickback_peak_fc = $&kickback_peak_fc"

* supply charge per strobe and the idle current before the next one
meas tran qsup integ i(vdda) from=109n to=209n
meas tran iidle avg i(vdda) from=200n to=209n
let latch_energy_fj = -1e15*qsup*$half
let latch_idle_na = -1e9*iidle/2
echo "latch_energy_fj = $&latch_energy_fj"
echo "latch_idle_na = $&latch_idle_na"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
