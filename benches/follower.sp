galmo_follower testbench: gain, level and settling onto the stage-2 sampling plates
.param vdd={vdd}
.param vdig={vdig}
.param vcm=0.9
.param vdiff=0.2
.param tick=6.25n
.param t0=10n

vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vcm vcm 0 {vcm}

* follower bias, as galmo_bias makes it
ib vdda vnb 2u
XMB vnb vnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* node1 as a 1.5 pF storage node; 1 Tohm only sets the operating point
vn1p sn1p 0 {vcm+vdiff/2}
vn1n sn1n 0 {vcm-vdiff/2}
rn1p sn1p node1p 1e12
rn1n sn1n node1n 1e12
XC1P node1p 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC1N node1n 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* phases, 100 ns cycle from t0, true and complement on vdig
vtrk trk 0 pulse(0 {vdig} {t0} 0.2n 0.2n {7*tick-0.2n} 100n)
vtrkb trk_b 0 pulse({vdig} 0 {t0} 0.2n 0.2n {7*tick-0.2n} 100n)
vjn jn 0 pulse(0 {vdig} {t0+8*tick} 0.2n 0.2n {7*tick-0.2n} 100n)
vjnb jn_b 0 pulse({vdig} 0 {t0+8*tick} 0.2n 0.2n {7*tick-0.2n} 100n)

xf node1p node1n outp outn vnb vdda 0 galmo_follower

* stage-2 sampling plates, C1 in series with C2 onto f_g held at vssa
* v_f is left free (1 Tohm sets its operating point), so the v_f clamp kick of the
* integrator is not part of this load.
.subckt plate out vm vcm trk trk_b vdig
XTN out trk vm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP out trk_b vm vdig sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 vm vf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 vf 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
RVF vf vcm 1e12
.ends plate

* join switch between the two v_m plates
.subckt join a b jn jn_b vdig
XJN a jn b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJP a jn_b b vdig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends join

xpp outp vmp vcm trk trk_b vdig plate
xpn outn vmn vcm trk trk_b vdig plate
xjoin vmp vmn jn jn_b vdig join

.control
set num_threads=1
option method=gear

* level and small-signal gain from a sweep of node1p
dc vn1p 0.6 1.1 0.002
let gain = deriv(v(outp))
meas dc follower_gain find gain at=0.9
meas dc follower_gain_lo find gain at=0.7
meas dc follower_gain_hi find gain at=1.04
meas dc follower_out_v find v(outp) at=0.9
meas dc out_lo find v(outp) at=0.7
meas dc out_hi find v(outp) at=1.04
let follower_gain_chord = (out_hi - out_lo)/0.34
echo "follower_gain_chord = $&follower_gain_chord"

* settling over three cycles, read at the end of track in the third
op
let follower_tail_ua = (-i(vdda) - 2e-6)*1e6/2
echo "follower_tail_ua = $&follower_tail_ua"
let vtpv = v(outp)
let vtnv = v(outn)
set vtp = "$&vtpv"
set vtn = "$&vtnv"
tran 0.05n 310n 0 0.1n
let tend = 10n + 43.75n + 200n - 0.1n
meas tran vpa find v(vmp) at=$&tend
meas tran vna find v(vmn) at=$&tend
meas tran vpjoin find v(vmp) at=209n
meas tran n1p0 find v(node1p) at=209n
meas tran n1p1 find v(node1p) at=309n
meas tran n1pmax max v(node1p) from=209n to=309n
meas tran n1pmin min v(node1p) from=209n to=309n
let vstep = ($vtp - $vtn)/2
let follower_step_mv = 1000*($vtp - vpjoin)
let follower_settle_pct = 100*max(abs(vpa - $vtp), abs(vna - $vtn))/vstep
let follower_gain_tran = (vpa - vna)/0.2
let node1_kick_peak_fc = 1.5e3*max(n1pmax - n1p0, n1p0 - n1pmin)
let node1_kick_net_fc = 1.5e3*(n1p1 - n1p0)
echo "follower_step_mv = $&follower_step_mv"
echo "follower_settle_pct = $&follower_settle_pct"
echo "follower_gain_tran = $&follower_gain_tran"
echo "node1_kick_peak_fc = $&node1_kick_peak_fc"
echo "node1_kick_net_fc = $&node1_kick_net_fc"

* run cost: wall time, then ngspice's processor ticks (stat fields 14 and 15)
rusage totalcputime
shell cat /proc/"$$"/stat
.endc
.end
