galmo int1 branch charges into a held node
.param k0=0 k1=0 k2=0
.param tk=6.25n tc=100n npre=1

* node 1 held 96 mV apart about vcm
vholdp node1p 0 0.948
vholdn node1n 0 0.852

* input at vcm, so each half takes the background and its units alone
vsp vinp 0 0.9
vsn vinn 0 0.9

* background and refill step in every cycle
vstep c_step 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

* the same units on both halves in cycles 2 to 5, none after
vunits units_on 0 pulse(0 1 {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
bdp0 c_dacp0 0 v = {vdig*k0}*v(units_on)*(time > 2*{tc})*(time < 6*{tc})
bdp1 c_dacp1 0 v = {vdig*k1}*v(units_on)*(time > 2*{tc})*(time < 6*{tc})
bdp2 c_dacp2 0 v = {vdig*k2}*v(units_on)*(time > 2*{tc})*(time < 6*{tc})
bdn0 c_dacn0 0 v = v(c_dacp0)
bdn1 c_dacn1 0 v = v(c_dacp1)
bdn2 c_dacn2 0 v = v(c_dacp2)
vtrim c_trim 0 0

.include benches/int1_harness.inc

.save v(node1p) v(node1n) i(vholdp) i(vholdn)
.save v(xdut.xp.fg) v(xdut.xn.fg) v(xdut.xp.fgp) v(xdut.xn.fgp)
.save v(xdut.xp.y) v(xdut.xn.y) v(xdut.xp.yp) v(xdut.xn.yp) v(vg) v(vgp) v(vcas) v(vcasp)
.save @m.xdut.xp.xmc.msky130_fd_pr__nfet_01v8[id] @m.xdut.xn.xmc.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xp.xmcp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xn.xmcp.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xp.xrn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xn.xrn.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xp.xrp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xn.xrp.msky130_fd_pr__pfet_01v8_lvt[id]

* Charges are in fC a cycle drawn from the node, each window running from 3.25 ns after
* one sense to 3.25 ns after the next, as loss1 reads the node. Window 5 is the last
* cycle with units (the steady one), window 6 the first without. The device currents
* are channel currents only, so "other" holds the capacitive and junction parts. ngspice
* gives a pfet's drain current with the opposite sign, so it is negated.
.control
set num_threads=1
let unit_fc = 99.69e-15*0.5*1e15
set branches = ( mc mcp preset other total )
let steady = vector(40)
let late = vector(40)
let level = vector(32)
let split = vector(32)
foreach k 0 1 2 3
  let on0 = $k ge 1
  let on1 = $k ge 2
  let on2 = $k ge 3
  alterparam k0 = $&on0
  alterparam k1 = $&on1
  alterparam k2 = $&on2
  reset
  tran 0.5n 703n 0 0.5n

  let base = 10*$k
  set halves = ( xp xn )
  set holds = ( vholdp vholdn )
  foreach h 1 2
    let mc = @m.xdut.$halves[$h].xmc.msky130_fd_pr__nfet_01v8[id]
    let mcp = -@m.xdut.$halves[$h].xmcp.msky130_fd_pr__pfet_01v8_lvt[id]
    let preset = @m.xdut.$halves[$h].xrn.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.$halves[$h].xrp.msky130_fd_pr__pfet_01v8_lvt[id]
    let total = -i($holds[$h])
    let other = total - mc - mcp - preset
    let col = base + 5*($h - 1)
    let b = 0
    foreach branch $branches
      meas tran q5 integ $branch from=497n to=597n
      meas tran q6 integ $branch from=597n to=697n
      let const.steady[col + b] = q5*1e15
      let const.late[col + b] = q6*1e15
      let b = b + 1
    end
  end

* end levels of the steady cycle 5: the + half, and + less - in uV
  let base = 8*$k
  set level_nodes = ( fg fg fgp fgp y yp )
  set level_times = ( 543.5n 593.5n 543.5n 593.5n 593.5n 593.5n )
  foreach j 1 2 3 4 5 6
    meas tran lp find v(xdut.xp.$level_nodes[$j]) at=$level_times[$j]
    meas tran ln find v(xdut.xn.$level_nodes[$j]) at=$level_times[$j]
    let const.level[base + $j - 1] = lp
    let const.split[base + $j - 1] = (lp - ln)*1e6
  end
  meas tran l6 find v(vg) at=593.5n
  meas tran l7 find v(vgp) at=593.5n
  let const.level[base + 6] = l6
  let const.level[base + 7] = l7
end

setplot const
echo
echo "steady cycle: charge drawn from the node, fC (half sum, then + less -)"
echo "units  branch    sum        difference   sum less 0 units"
foreach k 0 1 2 3
  let b = 0
  foreach branch $branches
    let p = steady[10*$k + b]
    let n = steady[10*$k + 5 + b]
    let s = p + n
    let d = p - n
    let e = s - steady[b] - steady[5 + b]
    echo "$k      $branch     $&s     $&d     $&e"
    let b = b + 1
  end
end
echo
echo "first cycle without units: charge drawn from the node less that of 0 units, fC"
echo "units  branch    sum        difference   sum in % of the packet"
foreach k 1 2 3
  let b = 0
  foreach branch $branches
    let s = late[10*$k + b] + late[10*$k + 5 + b] - late[b] - late[5 + b]
    let d = late[10*$k + b] - late[10*$k + 5 + b] - late[b] + late[5 + b]
    let pct = s/(2*$k*unit_fc)*100
    echo "$k      $branch     $&s     $&d     $&pct"
    let b = b + 1
  end
end
echo
echo "end levels of the steady cycle, + half, V"
echo "units  fg_spill fg_sense fgp_spill fgp_sense y_sense yp_sense vg_sense vgp_sense"
foreach k 0 1 2 3
  let b = 8*$k
  let l0 = level[b]
  let l1 = level[b + 1]
  let l2 = level[b + 2]
  let l3 = level[b + 3]
  let l4 = level[b + 4]
  let l5 = level[b + 5]
  let l6 = level[b + 6]
  let l7 = level[b + 7]
  echo "$k      $&l0 $&l1 $&l2 $&l3 $&l4 $&l5 $&l6 $&l7"
end
echo
echo "the same, + half less - half, uV"
echo "units  fg_spill fg_sense fgp_spill fgp_sense y_sense yp_sense"
foreach k 0 1 2 3
  let b = 8*$k
  let l0 = split[b]
  let l1 = split[b + 1]
  let l2 = split[b + 2]
  let l3 = split[b + 3]
  let l4 = split[b + 4]
  let l5 = split[b + 5]
  echo "$k      $&l0 $&l1 $&l2 $&l3 $&l4 $&l5"
end

* named figures, both halves together
foreach k 1 2 3
  let d = steady[10*$k + 4] - steady[10*$k + 9]
  let late_pct = (late[10*$k + 4] + late[10*$k + 9] - late[4] - late[9])/(2*$k*unit_fc)*100
  echo "node_diff_fc_$k = $&d"
  echo "late_pct_$k = $&late_pct"
end

rusage totalcputime
.endc
.end
