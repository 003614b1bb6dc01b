# Block characterisation for the model, at the corner of the calling bench
source [file join [file dirname [info script]] spice_jobs.tcl]

namespace eval galmo::characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tick 6.25e-9
    variable cycle 100e-9
    variable preset_cycles 3

    # Stage settings: inputs (V, differential), nominal gain and unit weight,
    # used only to order the cycles so that the nodes stay in their window
    variable stages {
        1 {inputs {0.3 -0.3 0.15 -0.15 0.0} gain 0.2 unit 0.1666667 window 0.2}
        2 {inputs {-0.15 -0.075 0.0 0.075 0.15} gain 0.9375 unit 0.0666667 window 0.2}
    }
}

# Cycles of a sequence deck, each {vid m}: m units on the + half and 3 - m on the - half,
# as in a conversion. A first cycle of one unit a half takes the preset switch's release.
#
# Stage 1 holds each input for a group of six cycles, as the channel holds its input: the
# four unit counts and two more, in the order that keeps the differential node nearest its
# preset level. Groups of five cycles and four inputs moved the fitted middle DAC levels by
# 1.5 mV and cost the model 10 dB of fine-mode SNDR, so the sequence keeps its length.
# Stage 2's input is node 1, which moves in every cycle of a conversion, so it takes every
# input with every count and the largest step that stays inside its window.
proc galmo::characterise::sequence {stage} {
    variable stages
    set settings [dict get $stages $stage]
    set gain [dict get $settings gain]
    set unit [dict get $settings unit]
    set limit [dict get $settings window]
    set order [list {0.0 1}]
    set node [expr {$gain * $unit}]

    if {$stage == 1} {
        foreach vid [dict get $settings inputs] {
            set best {}
            foreach extra {{0 0} {0 1} {0 2} {0 3} {1 1} {1 2} {1 3} {2 2} {2 3} {3 3}} {
                foreach counts [permutations [concat {0 1 2 3} $extra]] {
                    set level $node
                    set worst 0.0
                    foreach m $counts {
                        set level [expr {$level - $gain * ($vid + (2 * $m - 3) * $unit)}]
                        set worst [expr {max($worst, abs($level))}]
                    }
                    if {$best eq {} || $worst < $best_worst - 1e-12} {
                        set best $counts
                        set best_worst $worst
                        set best_node $level
                    }
                }
            }
            foreach m $best {
                lappend order [list $vid $m]
            }
            set node $best_node
        }
        return $order
    }

    set left {}
    foreach vid [dict get $settings inputs] {
        foreach m {0 1 2 3} {
            lappend left [list $vid $m [expr {-$gain * ($vid + (2 * $m - 3) * $unit)}]]
        }
    }
    set left [lsort -real -decreasing -command {apply {{a b} {
        expr {abs([lindex $a 2]) < abs([lindex $b 2]) ? -1 : abs([lindex $a 2]) > abs([lindex $b 2]) ? 1 : 0}
    }}} $left]
    while {[llength $left] > 0} {
        set pick -1
        foreach combo $left index [lsearch -all $left *] {
            if {abs($node + [lindex $combo 2]) <= $limit} {
                set pick $index
                break
            }
        }
        if {$pick < 0} {
            set pick 0
            foreach combo $left index [lsearch -all $left *] {
                if {abs($node + [lindex $combo 2]) < abs($node + [lindex $left $pick 2])} {
                    set pick $index
                }
            }
        }
        set combo [lindex $left $pick]
        lappend order [lrange $combo 0 1]
        set node [expr {$node + [lindex $combo 2]}]
        set left [lreplace $left $pick $pick]
    }
    return $order
}

proc galmo::characterise::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items index [lsearch -all $items *] {
        foreach rest [permutations [lreplace $items $index $index]] {
            lappend result [linsert $rest 0 $item]
        }
    }
    return [lsort -unique $result]
}

# Piecewise-linear sources

# Each cycle's value is reached between begin and end, in seconds from the cycle's start
proc galmo::characterise::level_pwl {name node center values begin end} {
    variable cycle
    variable preset_cycles
    set points [list 0 $center]
    set last $center
    foreach value $values index [lsearch -all $values *] {
        set start [expr {($preset_cycles + $index) * $cycle}]
        if {$value == $last} {
            continue
        }
        lappend points [format %.6gn [expr {($start + $begin) * 1e9}]] $last
        lappend points [format %.6gn [expr {($start + $end) * 1e9}]] $value
        set last $value
    }
    return "$name $node 0 pwl([join $points { }])"
}

# Enable pulses in ticks 8 to 15 of every cycle whose flag is 1
proc galmo::characterise::enable_pwl {name node flags} {
    variable cycle
    variable tick
    variable preset_cycles
    set points {0 0}
    foreach flag $flags index [lsearch -all $flags *] {
        if {!$flag} {
            continue
        }
        set start [expr {($preset_cycles + $index) * $cycle}]
        foreach {offset level} [list [expr {8 * $tick}] 0 [expr {8 * $tick + 0.2e-9}] {{vdig}} \
                                     [expr {16 * $tick}] {{vdig}} [expr {16 * $tick + 0.2e-9}] 0] {
            lappend points [format %.7gn [expr {($start + $offset) * 1e9}]] $level
        }
    }
    return "$name $node 0 pwl([join $points { }])"
}

# The first integrator's f_g nets, as named in the schematic or in the extraction
proc galmo::characterise::fg_nets {netlist cell} {
    # Searched as plain strings, because a non-greedy regexp over the extracted netlist
    # takes tens of seconds
    set text [galmo::slurp $netlist]
    set start [string first "\n.subckt $cell " $text]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "$cell is not in $netlist"
    }
    set body [string range $text $start $end]
    if {[regexp {\mxp_fg\M} $body]} {
        return {xdut.xp_fg xdut.xn_fg}
    }
    return {xdut.xp.fg xdut.xn.fg}
}

# Common-mode trim as the controller fires it: the latch decides at the strobe, a flop
# takes it at the start of spill, and the trim steps with the background.
proc galmo::characterise::trim_loop {latch_out fires} {
    set text ".model level_in adc_bridge(in_low=0.7 in_high=0.8)
.model level_out dac_bridge(out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n)
.model trim_flop d_dff
.model trim_gate d_and
abridges \[$latch_out c_spill c_step\] \[cm_high spill_clock step_window\] level_in
aflop cm_high spill_clock null null trim_hold trim_hold_b trim_flop
agate \[trim_hold step_window\] trim_fire trim_gate
adrive \[trim_fire\] \[c_trim\] level_out
"
    if {$fires eq "both"} {
        append text "agate_up \[trim_hold_b step_window\] trim_up_fire trim_gate
adrive_up \[trim_up_fire\] \[c_trim_up\] level_out
"
    }
    return $text
}

# Node 1 as the channel moves it: stage 1's sense charges the 1.5 pF node through its
# cascode, a current source in effect, in ticks 12 to 15 of the cycle before (75 to
# 93.75 ns). Each entry of steps is the differential change that node 1 takes before that
# cycle, cycle 0 being the first after preset. The harness's 1 Gohm still sets the operating
# point, so the followers' gate charge stays on node 1 as in the channel.
namespace eval galmo::characterise {
    variable node1_farad 1.5e-12
}

proc galmo::characterise::node1_drive {steps} {
    variable cycle
    variable tick
    variable preset_cycles
    variable node1_farad
    # sense is high for ticks 12 to 15, and the node is read at 97 ns, after it ends
    set width [expr {3 * $tick - 1e-9}]
    set points {0 0}
    foreach step $steps index [lsearch -all $steps *] {
        if {[string is double -strict $step] && $step == 0} {
            continue
        }
        # a step may be a parameter expression, so the current is left to ngspice
        set current [format "{%.6g*(%s)}" [expr {$node1_farad / 2.0 / $width}] $step]
        set start [expr {($preset_cycles + $index - 1) * $cycle + 12 * $tick}]
        foreach {offset level} [list 0 0 0.5e-9 $current $width $current [expr {$width + 0.5e-9}] 0] {
            lappend points [format %.7gn [expr {($start + $offset) * 1e9}]] $level
        }
    }
    set wave "pwl([join $points { }])"
    return "in1p 0 node1p $wave\nin1n node1n 0 $wave\n"
}

# The stage-2 harness with node 1 moved by node1_drive instead of held
proc galmo::characterise::stage2_harness {steps} {
    variable root
    set harness [galmo::slurp [file join $root benches int2_harness.inc]]
    set held "rn1n s1n node1n 1g\n"
    set changed [string map [list $held "$held[node1_drive $steps]"] $harness]
    if {$changed eq $harness} {
        error "int2_harness.inc no longer holds node 1 as expected"
    }
    return [string map [list ".include circuits/" ".include $root/circuits/"] $changed]
}

# Sequence deck: one transient over the cycles, reading both nodes at the end of every
# cycle, the trim of every cycle and the f_g and f_gp levels in collect. Stage 2 also reads
# node 1 at the end of the cycle before, which is the input it takes.
proc galmo::characterise::sequence_deck {stage header netlist} {
    variable root
    variable cycle
    variable tick
    variable preset_cycles
    set cycles [sequence $stage]
    set count [llength $cycles]

    set vids {}
    set units {{} {} {} {} {} {}}
    foreach combo $cycles {
        lassign $combo vid m
        lappend vids $vid
        for {set k 0} {$k < 3} {incr k} {
            lset units $k [concat [lindex $units $k] [expr {$k < $m}]]
            lset units [expr {3 + $k}] [concat [lindex $units [expr {3 + $k}]] [expr {$k < 3 - $m}]]
        }
    }
    set center 0.9
    if {$stage == 1} {
        set nodes {node1p node1n}
        set fg [fg_nets $netlist galmo_int1]
    } else {
        set nodes {node2p node2n}
        set fg {xdut.xp.fg xdut.xn.fg}
    }
    set fgp [string map {_fg _fgp .fg .fgp} $fg]

    set deck "galmo stage $stage characterisation: packet sequence\n"
    append deck ".include $header\n.include $netlist\n"
    append deck ".param tk=6.25n tc=100n npre=$preset_cycles vid=0 node1_cm=0.9\n\n"
    if {$stage == 1} {
        set plus [lmap vid $vids {expr {$center + $vid / 2.0}}]
        set minus [lmap vid $vids {expr {$center - $vid / 2.0}}]
        append deck "* per-cycle input\n"
        append deck [level_pwl vsp sp $center $plus 0.5e-9 2.5e-9] "\n"
        append deck [level_pwl vsn sn $center $minus 0.5e-9 2.5e-9] "\n"
        append deck "rsp sp vinp 2k\nrsn sn vinn 2k\n"
    }
    append deck "\n* background and refill step\nvstep c_step 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})\n"
    append deck "\n* unit enables, thermometer\n"
    foreach k {0 1 2} {
        append deck [enable_pwl vdp$k c_dacp$k [lindex $units $k]] "\n"
        append deck [enable_pwl vdn$k c_dacn$k [lindex $units [expr {3 + $k}]]] "\n"
    }
    if {$stage == 1} {
        append deck "\n" [trim_loop cm1 down]
        set harness [galmo::slurp [file join $root benches int1_harness.inc]]
        append deck "\n" [string map [list ".include circuits/" ".include $root/circuits/"] $harness]
    } else {
        append deck "\n" [trim_loop cm2 both]
        set steps {}
        set last 0.0
        foreach vid $vids {
            lappend steps [expr {$vid - $last}]
            set last $vid
        }
        append deck "\n* node 1 charged in ticks 12 to 15 of the cycle before, as stage 1's sense does\n"
        append deck [stage2_harness $steps]
    }

    set saved [list v([lindex $nodes 0]) v([lindex $nodes 1]) v([lindex $fg 0]) v([lindex $fg 1]) v([lindex $fgp 0]) v(c_trim)]
    if {$stage == 2} {
        lappend saved v(node1p) v(node1n)
    }
    append deck "\n.save [join $saved { }]\n"
    append deck ".control\nset num_threads=1\n"
    set stop [expr {($preset_cycles + $count) * $cycle + 1e-9}]
    append deck [format "tran 0.5n %.6gn 0 0.5n\n" [expr {$stop * 1e9}]]
    set names {p n fgplus fgminus fgpplus trim}
    if {$stage == 2} {
        lappend names in
    }
    for {set j 0} {$j < $count} {incr j} {
        set start [expr {($preset_cycles + $j) * $cycle}]
        set end_at [format %.6gn [expr {($start + 97e-9) * 1e9}]]
        set collect_at [format %.6gn [expr {($start + 74e-9) * 1e9}]]
        set trim_at [format %.6gn [expr {($start + 12 * $tick) * 1e9}]]
        append deck "meas tran p_$j find v([lindex $nodes 0]) at=$end_at\n"
        append deck "meas tran n_$j find v([lindex $nodes 1]) at=$end_at\n"
        append deck "meas tran fgplus_$j find v([lindex $fg 0]) at=$collect_at\n"
        append deck "meas tran fgminus_$j find v([lindex $fg 1]) at=$collect_at\n"
        append deck "meas tran fgpplus_$j find v([lindex $fgp 0]) at=$collect_at\n"
        append deck "meas tran trim_$j find v(c_trim) at=$trim_at\n"
        if {$stage == 2} {
            set before_at [format %.6gn [expr {($start - 3e-9) * 1e9}]]
            append deck "meas tran inp_$j find v(node1p) at=$before_at\n"
            append deck "meas tran inn_$j find v(node1n) at=$before_at\n"
            append deck "let in_$j = inp_$j - inn_$j\n"
        }
    }
    for {set j 0} {$j < $count} {incr j} {
        foreach name $names {
            append deck "echo \"${name}_$j = \$&${name}_$j\"\n"
        }
    }
    append deck ".endc\n.end\n"
    return [list $deck $cycles]
}

# Latch deck: the three quantizer thresholds and the two common-mode latch offsets,
# each by bisection on the decision of one strobe
namespace eval galmo::characterise {
    # Ten steps resolve 90 uV on a threshold and 0.2 mV on a common-mode offset. The
    # thresholds only pick codes within the stages' redundancy, and the offsets only time the
    # trims, so a finer search would buy nothing.
    variable bisections 10
    # output, knob, search range (V) and name of each bisection
    variable searches {
        t2 vdm 0.02 0.11 q_vt2
        t1 vdm -0.03 0.03 q_vt1
        t0 vdm -0.11 -0.02 q_vt0
        cm2hi vcs2 -0.1 0.1 cm2_offset
        cm1hi vcs1 -0.1 0.1 cm1_offset
    }
}

proc galmo::characterise::latch_deck {header netlist} {
    variable root
    variable searches
    variable bisections
    variable noise_band
    set deck "galmo latch characterisation: thresholds and common-mode offsets
.include $header
.include $netlist
.include $root/circuits/galmo_quant.spice
.param vcm2=0.978125 vcm1=0.9 vdm=0 vcs2=0 vcs1=0

vdda vdda 0 {vdd}
vrefp vrefp 0 dc 1.15 ac 1
vrefn vrefn 0 0.65
vclk clk 0 pulse(0 {vdig} 10n 0.2n 0.2n 6.05n 100n)

* node 2 and node 1 as floating integrating capacitors; 1 Tohm only sets the
* operating point, so each latch kicks its node as in the channel
vip sip 0 {vcm2+vcs2+vdm/2}
vin sin 0 {vcm2+vcs2-vdm/2}
rip sip node2p 1e12
rin sin node2n 1e12
xcp node2p 0 sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
xcn node2n 0 sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
vcm2 vcm2 0 {vcm2}
xquant node2p node2n vrefp vrefn clk t2 t1 t0 vdda 0 galmo_quant
xcm2 node2p vcm2 vcm2 node2n clk cm2hi cm2lo vdda 0 galmo_latch

vi1p s1p 0 {vcm1+vcs1}
vi1n s1n 0 {vcm1+vcs1}
r1p s1p node1p 1e12
r1n s1n node1n 1e12
xc1p node1p 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc1n node1n 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
vcm1 vcm1 0 {vcm1}
xcm1 node1p vcm1 vcm1 node1n clk cm1hi cm1lo vdda 0 galmo_latch

.save v(t2) v(t1) v(t0) v(cm2hi) v(cm1hi)
.control
set num_threads=1
option method=gear
let vsup = 1.0*@vdda\[dc\]
let halfv = vsup/2
set half = \"\$&halfv\"
"
    foreach {output knob low high name} $searches {
        append deck "
set lo = $low
set hi = $high
set iter = 0
while \$iter < $bisections
  let mid = (\$lo + \$hi)/2
  set midv = \"\$&mid\"
  alterparam vdm = 0
  alterparam vcs2 = 0
  alterparam vcs1 = 0
  alterparam $knob = \$midv
  reset
  tran 0.05n 30.3n 0 0.05n
  let vo = v($output)\[length(v($output))-1\]
  if vo > \$half
    set hi = \$midv
  else
    set lo = \$midv
  end
  let next = \$iter + 1
  set iter = \"\$&next\"
end
let $name = (\$lo + \$hi)/2
echo \"$name = \$&$name\"
"
    }
    append deck "
* ladder noise on the outer taps, from the res_high_po string
save all
op
noise v(xquant.taphi,xquant.taplo) vrefp $noise_band
let q_noise = onoise_total
echo \"q_noise = \$&q_noise\"
"
    append deck ".endc\n.end\n"
    return $deck
}

# Loss decks: a step onto the node in cycle 3, then cycles with the same units on both
# halves, in two runs of opposite sign so that the drift cancels. The node difference is
# read at the end of every cycle from the step's own, and the fit takes the steady decay
# from steady_from cycles after the step, when the step's packet has fully arrived.
namespace eval galmo::characterise {
    variable loss_cycles 6
    variable steady_from 2
}

proc galmo::characterise::loss_control {nodes steps} {
    variable loss_cycles
    set stop [expr {397 + $loss_cycles * 100 + 3}]
    set text ".save v([lindex $nodes 0]) v([lindex $nodes 1])\n.control\nset num_threads=1\n"
    foreach run {a b} step $steps {
        append text "alterparam vid1 = $step\nreset\ntran 0.5n ${stop}n 0 0.5n\n"
        for {set k 0} {$k <= $loss_cycles} {incr k} {
            set at [expr {397 + 100 * $k}]n
            append text "meas tran ${run}p_$k find v([lindex $nodes 0]) at=$at\n"
            append text "meas tran ${run}n_$k find v([lindex $nodes 1]) at=$at\n"
            append text "let ${run}_$k = ${run}p_$k - ${run}n_$k\n"
            append text "echo \"${run}_$k = \$&${run}_$k\"\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Stage 1 runs loss1's circuit, and its own readings in place of loss1's count
proc galmo::characterise::loss1_deck {header netlist} {
    variable root
    set text [galmo::bench_text $root benches/loss1.sp benches/int1_harness.inc]
    set at [string first "\n.control" $text]
    if {$at < 0 || ![regexp {\n\.param vid1=} $text]} {
        error "loss1.sp no longer steps vid1 before its .control block"
    }
    set lines [split [string range $text 0 $at] \n]
    set circuit [lmap line [lrange $lines 1 end] {
        if {[string match .save* $line]} continue
        set line
    }]
    return "galmo stage 1 characterisation: loss\n.include $header\n.include $netlist\n[join $circuit \n]\n[loss_control {node1p node1n} {-0.5 0.5}]"
}

# Stage 2 takes one packet of node 1 in cycle 3, which node 1 holds for that cycle only
proc galmo::characterise::loss2_deck {header netlist} {
    variable preset_cycles
    return "galmo stage 2 characterisation: loss
.include $header
.include $netlist
.param vid1=0.15 vid=0 node1_cm=0.9
.param tk=6.25n tc=100n npre=$preset_cycles

* background and refill step
vstep c_step 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

* one unit a half in every cycle and a second in odd cycles (fb = 0)
vdp2 c_dacp2 0 0
vdp1 c_dacp1 0 pulse(0 {vdig} {tc+8*tk} 0.2n 0.2n {8*tk-0.2n} {2*tc})
vdp0 c_dacp0 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})
vdn2 c_dacn2 0 0
vdn1 c_dacn1 0 pulse(0 {vdig} {tc+8*tk} 0.2n 0.2n {8*tk-0.2n} {2*tc})
vdn0 c_dacn0 0 pulse(0 {vdig} {8*tk} 0.2n 0.2n {8*tk-0.2n} {tc})

[trim_loop cm2 both]
* node 1 charged by vid1 before cycle 3 and back after it
[stage2_harness {vid1 -vid1}]
[loss_control {node2p node2n} {-0.15 0.15}]"
}

# Noise decks: .noise at the operating point of each phase configuration, with every
# switch line held at its level in that phase. The default solver is kept, because KLU
# gives wrong .noise results. A transfer device ends each spill and sense in its weak-inversion
# tail, so a fixture draws about the tail's end current (2 uA) through each N and P transfer
# device, which puts its noise at the frequencies it has at the end of the tail; the band
# runs from 1 mHz all the same, because the integral is what is sampled.

proc galmo::characterise::held_controls {harness} {
    set lines {}
    foreach line [split $harness \n] {
        if {[regexp {^(v\w+) (c_\w+) 0 (pulse|pwl)\(} $line -> name node]} {
            set line "$name $node 0 dc {lv_$node*vdig}"
        } elseif {[string trim $line] eq ".option klu"} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

namespace eval galmo::characterise {
    # Switch lines high at the end of each sampling phase
    variable configurations {
        track {{c_track c_spill c_step} plates}
        sense {{c_join c_sense c_step} {fg fgp}}
    }
    # The integral is what is sampled, so the band runs from 1 mHz; five points a decade
    # integrate the smooth spectra to well within the fit's own scatter
    variable noise_band {dec 5 1m 100g}
    variable controls {c_pre c_clamp c_track c_spill c_join c_sense c_strobe c_preset c_step c_dacp0 c_dacn0 c_dacp1 c_dacn1}
}

proc galmo::characterise::noise_deck {stage header netlist} {
    variable root
    variable noise_band
    variable configurations
    variable controls
    if {$stage == 1} {
        set harness [galmo::slurp [file join $root benches int1_harness.inc]]
        set plates {xdut.vmp xdut.vmn}
        set fg [fg_nets $netlist galmo_int1]
        set fgp [string map {_fg _fgp .fg .fgp} $fg]
        set inputs "vsp sp 0 dc 0.9 ac 1\nvsn sn 0 0.9\nrsp sp vinp 2k\nrsn sn vinn 2k\n"
        set source vsp
    } else {
        set harness [galmo::slurp [file join $root benches int2_harness.inc]]
        set plates {xdut.vmp xdut.vmn}
        set fg {xdut.xp.fg xdut.xn.fg}
        set fgp {xdut.xp.fgp xdut.xn.fgp}
        set inputs ""
        set source vn1p
    }
    # .noise needs an input source with an AC value, though only the output noise is read
    set harness [string map [list "vn1p s1p 0 {node1_cm+vid/2}" "vn1p s1p 0 dc {node1_cm+vid/2} ac 1"] $harness]
    set held [held_controls [string map [list ".include circuits/" ".include $root/circuits/"] $harness]]
    set deck "galmo stage $stage characterisation: noise of each phase configuration
.include $header
.include $netlist
.param tk=6.25n tc=100n npre=3 vid=0 node1_cm=0.9
.param [join [lmap control $controls {string cat lv_$control =0}] { }]
$inputs
vstep c_step 0 dc {lv_c_step*vdig}
vdp0 c_dacp0 0 dc {lv_c_dacp0*vdig}
vdn0 c_dacn0 0 dc {lv_c_dacn0*vdig}
vdp1 c_dacp1 0 dc {lv_c_dacp1*vdig}
vdn1 c_dacn1 0 dc {lv_c_dacn1*vdig}
vdp2 c_dacp2 0 0
vdn2 c_dacn2 0 0
vtrim c_trim 0 0
vtrimup c_trim_up 0 0
$held

* tail currents of the transfer devices
ifgplus [lindex $fg 0] 0 dc 2u
ifgminus [lindex $fg 1] 0 dc 2u
ifgpplus vdda [lindex $fgp 0] dc 2u
ifgpminus vdda [lindex $fgp 1] dc 2u
.option rshunt=1e18
.control
set num_threads=1
"
    foreach {name setting} $configurations {
        lassign $setting high outputs
        foreach control $controls {
            # one unit a half stepped, as in the middle of a conversion
            set level [expr {$control in $high || $control in {c_dacp0 c_dacn0}}]
            append deck "alterparam lv_$control = $level\n"
        }
        append deck "reset\n"
        foreach output $outputs {
            set nets [set $output]
            append deck "noise v([lindex $nets 0],[lindex $nets 1]) $source $noise_band\n"
            append deck "let ${name}_${output} = onoise_total\n"
            append deck "echo \"${name}_${output}_v = \$&${name}_${output}\"\n"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Fitting

# Gauss-Jordan elimination with partial pivoting
proc galmo::characterise::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular fit: parameter $column is not determined by the data"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set lead [lindex $matrix $column $column]
        lset matrix $column [lmap value [lindex $matrix $column] {expr {double($value) / $lead}}]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [lindex $matrix $row $column]
            if {$factor == 0} {
                continue
            }
            lset matrix $row [lmap value [lindex $matrix $row] pivot_value [lindex $matrix $column] {
                expr {$value - $factor * $pivot_value}
            }]
        }
    }
    return [lmap row $matrix {lindex $row end}]
}

# Least squares through the normal equations; rows of regressors against targets
proc galmo::characterise::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set normal {}
    set right {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend right $sum
    }
    return [solve $normal $right]
}

# Straight line through points {x y}: {intercept slope}
proc galmo::characterise::line {points} {
    set rows [lmap point $points {list 1.0 [lindex $point 0]}]
    return [least_squares $rows [lmap point $points {lindex $point 1}]]
}

# Per-cycle records of a sequence log: {vid m trim d_step d_before cm_step cm_before
# fg_plus fg_minus input_change fgp_plus m_before}, nodes against the preset level. Where the log
# reads the input (in_j, stage 2's node 1), that reading is the cycle's vid.
proc galmo::characterise::sequence_points {log cycles center} {
    set count [llength $cycles]
    set measured [regexp -line {^in_0 = } $log]
    set names {}
    for {set j 0} {$j < $count} {incr j} {
        lappend names p_$j n_$j fgplus_$j fgminus_$j fgpplus_$j trim_$j
        if {$measured} {
            lappend names in_$j
        }
    }
    set values [galmo::printed $log $names]
    set inputs {}
    for {set j 0} {$j < $count} {incr j} {
        lappend inputs [expr {$measured ? [dict get $values in_$j] : [lindex $cycles $j 0]}]
    }
    set records {}
    for {set j 1} {$j < $count} {incr j} {
        set i [expr {$j - 1}]
        set m [lindex $cycles $j 1]
        set vid [lindex $inputs $j]
        set p0 [dict get $values p_$i]
        set n0 [dict get $values n_$i]
        set p1 [dict get $values p_$j]
        set n1 [dict get $values n_$j]
        lappend records [list $vid $m [expr {[dict get $values trim_$j] > 0.5}] \
            [expr {$p1 - $n1 - $p0 + $n0}] [expr {$p0 - $n0}] \
            [expr {($p1 + $n1 - $p0 - $n0) / 2.0}] [expr {($p0 + $n0) / 2.0 - $center}] \
            [dict get $values fgplus_$j] [dict get $values fgminus_$j] [expr {[lindex $inputs $i] - $vid}] \
            [dict get $values fgpplus_$j] [lindex $cycles $i 1]]
    }
    return $records
}

# Steady decay and deferral from a loss log: the half-difference h[k] of the two runs at
# the end of cycle k after the step is fitted as A (1 - loss)^k over k >= steady_from. The
# part of the step's packet that arrives a cycle late is A - h[0], as a share of A.
proc galmo::characterise::steady_loss {log} {
    variable loss_cycles
    variable steady_from
    if {$loss_cycles - $steady_from < 4} {
        error "a steady decay needs 5 cycles or more after the step has arrived"
    }
    set names {}
    for {set k 0} {$k <= $loss_cycles} {incr k} {
        lappend names a_$k b_$k
    }
    set values [galmo::printed $log $names]
    set heights {}
    for {set k 0} {$k <= $loss_cycles} {incr k} {
        lappend heights [expr {([dict get $values b_$k] - [dict get $values a_$k]) / 2.0}]
    }
    set sign [expr {[lindex $heights 0] < 0 ? -1.0 : 1.0}]
    set points {}
    foreach height $heights k [lsearch -all $heights *] {
        if {$sign * $height <= 0} {
            error "the loss runs do not keep their sign: half-difference $height V in cycle $k"
        }
        if {$k >= $steady_from} {
            lappend points [list $k [expr {log($sign * $height)}]]
        }
    }
    lassign [line $points] intercept slope
    set start [expr {exp($intercept)}]
    return [dict create loss [expr {1.0 - exp($slope)}] \
        deferred [expr {($start - $sign * [lindex $heights 0]) / $start}] step_mv [expr {1e3 * $sign * $start}]]
}

# The differential step against the differential packet u = vid + level[m], with level[m]
# the DAC's differential level for m units on the + half and 3 - m on the - half:
# d_step = (1 - deferral) P(u) + deferral P(u_before) - loss d_before + trim_step trim
#          + memory (previous vid - vid), with P(u) = gain (u + cubic u^3) (1 + trim_gain trim)
# and u_before the packet of the cycle before, of which the deferral arrives a cycle late.
# The cubic is odd because the two halves' packets sit symmetrically about a fixed mean, so
# the even terms cancel. Where the trim unit does not sit on f_g (stage 1 takes it off the
# P refill), trim_scales is 0 and trim_gain is held at zero: the trim then only adds its
# step, and a free trim_gain would trade against the gain in a short sequence. The loss
# comes from its own deck, because the sequence's node range is too small to separate it
# from the levels. The memory term takes the input's change between cycles, which a held
# input never has.
proc galmo::characterise::fit_stage {records unit gain loss {trim_scales 1} {deferred 0.0}} {
    if {[llength $records] < 12} {
        error "a stage's fit needs 12 cycles or more, not [llength $records]"
    }
    # held parameters by index in theta: trim_gain, and memory where the deferral stands in
    set held {}
    if {!$trim_scales} {
        lappend held 3
    }
    if {$deferred != 0.0} {
        lappend held 4
    }
    set now [expr {1.0 - $deferred}]
    set theta [list $gain 0.0 0.0 0.0 0.0 [expr {-3 * $unit}] [expr {-$unit}] $unit [expr {3 * $unit}]]
    for {set iteration 0} {$iteration < 12} {incr iteration} {
        lassign $theta g cubic trim_step trim_gain memory
        set rows {}
        set residuals {}
        foreach record $records {
            lassign $record vid m trim step before - - - - change - m_before
            set u [expr {$vid + [lindex $theta [expr {5 + $m}]]}]
            set u_before [expr {$vid + $change + [lindex $theta [expr {5 + $m_before}]]}]
            set scale [expr {1.0 + $trim_gain * $trim}]
            set packet [expr {$g * ($u + $cubic * $u ** 3) * $scale}]
            set late [expr {$g * ($u_before + $cubic * $u_before ** 3)}]
            set model [expr {$now * $packet + $deferred * $late - $loss * $before + $trim_step * $trim + $memory * $change}]
            set slope [expr {$now * $g * (1.0 + 3.0 * $cubic * $u * $u) * $scale}]
            set slope_before [expr {$deferred * $g * (1.0 + 3.0 * $cubic * $u_before * $u_before)}]
            set row [list [expr {$now * ($u + $cubic * $u ** 3) * $scale + $deferred * ($u_before + $cubic * $u_before ** 3)}] \
                [expr {$now * $g * $u ** 3 * $scale + $deferred * $g * $u_before ** 3}] [expr {double($trim)}] \
                [expr {$now * $trim * $g * ($u + $cubic * $u ** 3)}] $change]
            foreach level {0 1 2 3} {
                lappend row [expr {($level == $m ? $slope : 0.0) + ($level == $m_before ? $slope_before : 0.0)}]
            }
            foreach index [lsort -integer -decreasing $held] {
                set row [lreplace $row $index $index]
            }
            lappend rows $row
            lappend residuals [expr {$step - $model}]
        }
        set delta [least_squares $rows $residuals]
        foreach index [lsort -integer $held] {
            set delta [linsert $delta $index 0.0]
        }
        set theta [lmap value $theta change $delta {expr {$value + $change}}]
    }
    set sum 0.0
    foreach residual $residuals {
        set sum [expr {$sum + $residual * $residual}]
    }
    set fit [dict create rms [expr {sqrt($sum / [llength $residuals])}]]
    dict set fit loss $loss
    foreach name {gain cubic trim trim_gain memory level0 level1 level2 level3} value $theta {
        dict set fit $name $value
    }
    return $fit
}

# The deferral in (0, 2 %) that leaves the smallest fit residue, by golden-section search
proc galmo::characterise::best_deferral {records unit gain loss trim_scales} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 0.0
    set high 0.02
    for {set iteration 0} {$iteration < 24} {incr iteration} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        set at_left [dict get [fit_stage $records $unit $gain $loss $trim_scales $left] rms]
        set at_right [dict get [fit_stage $records $unit $gain $loss $trim_scales $right] rms]
        if {$at_left < $at_right} {
            set high $right
        } else {
            set low $left
        }
    }
    set best [expr {($low + $high) / 2.0}]
    if {$best < 1e-4 || $best > 0.0199} {
        error "the deferral that fits best lies at the edge of its search (0 to 2 %): [expr {100 * $best}] %"
    }
    return $best
}

# Cs/C_fg and Cs/C_fgp from the collect levels, points {x trim fg fgp} with x the + half's
# packet in V of half-input. f_g falls by Cs/C_fg times the packet. The refill's f_gp does
# not see the packet, but the trim unit, drawn as one DAC unit, steps it down by Cu Vref/C_fgp,
# and a DAC unit is worth Cu Vref/Cs of half-input (unit_weight), so the two give Cs/C_fgp.
# Without refill, the N side's ratio stands in for the refill's.
proc galmo::characterise::plate_ratios {points unit_weight {refill 1}} {
    set rows [lmap point $points {list 1.0 [lindex $point 0] [expr {double([lindex $point 1])}]}]
    set ratio [expr {-[lindex [least_squares $rows [lmap point $points {lindex $point 2}]] 1]}]
    if {$ratio <= 0} {
        error "f_g does not fall with the packet (slope $ratio)"
    }
    if {!$refill} {
        return [list $ratio $ratio]
    }
    set trim_step [lindex [least_squares $rows [lmap point $points {lindex $point 3}]] 2]
    if {$trim_step >= 0 || $unit_weight <= 0} {
        error "the trim does not step f_gp down ($trim_step V) or the DAC unit weighs $unit_weight V"
    }
    return [list $ratio [expr {-$trim_step / $unit_weight}]]
}

# Model parameters of one stage from its sequence records and its noise and loss logs.
# The loss is the steady decay alone: the deferred part of a packet acts through the
# sequence fit's memory term, so it is printed but not applied a second time.
proc galmo::characterise::stage_parameters {stage records noise_log loss_log} {
    variable stages
    set unit [dict get $stages $stage unit]
    set decay [steady_loss $loss_log]
    # The deferral acts on each stage's whole packet, DAC units included, in place of the
    # memory term. Stage 1 takes it from its loss deck. Stage 2's loss deck reads node 2
    # with about 1 mV of scatter from cycle to cycle, too much for a share of 1 %, so its
    # deferral is the one that leaves the sequence fit the smallest residue. Where no
    # deferral inside the search fits better than the memory term alone (stage 2 at
    # ss_cold, whose node-2 window no longer passes the whole packet), the memory term stays.
    set trim_scales [expr {$stage == 2}]
    set gain [dict get $stages $stage gain]
    set loss [dict get $decay loss]
    if {$stage == 1} {
        set fit [fit_stage $records $unit $gain $loss $trim_scales [dict get $decay deferred]]
        set deferral [dict get $decay deferred]
    } else {
        set fit [fit_stage $records $unit $gain $loss $trim_scales 0.0]
        set deferral 0.0
        if {![catch {best_deferral $records $unit $gain $loss $trim_scales} best]} {
            set deferred_fit [fit_stage $records $unit $gain $loss $trim_scales $best]
            if {[dict get $deferred_fit rms] < [dict get $fit rms]} {
                set fit $deferred_fit
                set deferral $best
            }
        }
    }
    set found {}
    foreach name {gain cubic loss trim trim_gain memory rms} {
        dict set found s${stage}_$name [dict get $fit $name]
    }
    dict set found s${stage}_deferred [dict get $decay deferred]
    dict set found s${stage}_deferral $deferral

    # Unit weights of each half: the - half's units take the level span in equal shares,
    # because a conversion only ever steps m units on one half and 3 - m on the other, so
    # the split between the halves is not seen. Cycle 1 steps two a half and reads near zero.
    set span [expr {-[dict get $fit level0]}]
    foreach k {1 2 3} {
        dict set found s${stage}_wn$k [expr {$span * $k / 3.0}]
    }
    foreach m {1 2 3} {
        dict set found s${stage}_wp$m [expr {[dict get $fit level$m] + $span * (3 - $m) / 3.0}]
    }

    # Common mode: cm_step = cm_drift - cm_trim trim - cm_loss cm_before
    set rows {}
    set targets {}
    foreach record $records {
        lassign $record vid m trim - - cm_step cm_before
        lappend rows [list 1.0 [expr {-double($trim)}] [expr {-$cm_before}]]
        lappend targets $cm_step
    }
    lassign [least_squares $rows $targets] drift cm_trim cm_loss
    dict set found s${stage}_cm_drift $drift
    dict set found s${stage}_cm_trim $cm_trim
    dict set found s${stage}_cm_loss $cm_loss

    set points {}
    foreach record $records {
        lassign $record vid m trim - - - - fg_plus - - fgp_plus
        set x [expr {$vid / 2.0}]
        if {$m > 0} {
            set x [expr {$x + [dict get $found s${stage}_wp$m]}]
        }
        lappend points [list $x $trim $fg_plus $fgp_plus]
    }
    # Stage 2's N trim sits on f_g and its P trim on f_gp, so its trim does not give the
    # refill's ratio, and the N side's stands in.
    set unit_weight [expr {([dict get $fit level3] - [dict get $fit level0]) / 6.0}]
    lassign [plate_ratios $points $unit_weight [expr {$stage == 1}]] ratio ratio_refill
    dict set found s${stage}_cs_over_cfg $ratio
    dict set found s${stage}_cs_over_cfgp $ratio_refill

    # Noise per cycle: the sampled input, and four transfer tails (the N transfer's spill and
    # sense, and the P refill's), each referred through its own node's ratio
    set noise [galmo::printed $noise_log {track_plates_v sense_fg_v sense_fgp_v}]
    dict for {name value} $noise {
        if {$value <= 0} {
            error "stage $stage: $name is $value, so the switches and transfer devices make no noise in .noise"
        }
    }
    set tails [expr {2 * ([dict get $noise sense_fg_v] ** 2 / $ratio ** 2 + [dict get $noise sense_fgp_v] ** 2 / $ratio_refill ** 2)}]
    set sampled [dict get $noise track_plates_v]
    dict set found s${stage}_noise [expr {sqrt($sampled ** 2 + $tails)}]
    dict set found s${stage}_noise_sampled $sampled
    dict set found s${stage}_noise_tails [expr {sqrt($tails)}]
    return $found
}

# Decks and parameters

proc galmo::characterise::jobs {header netlist} {
    variable sequences
    set jobs {}
    foreach stage {1 2} {
        lassign [sequence_deck $stage $header $netlist] deck cycles
        dict set sequences $stage $cycles
        lappend jobs stage${stage} $deck noise${stage} [noise_deck $stage $header $netlist]
    }
    lappend jobs loss1 [loss1_deck $header $netlist] loss2 [loss2_deck $header $netlist]
    lappend jobs latches [latch_deck $header $netlist]
    return $jobs
}

# A bisection that ends at the edge of its range did not find its threshold
proc galmo::characterise::searched {latches} {
    variable searches
    foreach {- - low high name} $searches {
        set value [dict get $latches $name]
        set margin [expr {0.001 * ($high - $low)}]
        if {$value < $low + $margin || $value > $high - $margin} {
            error "$name = $value is at the edge of its search range ($low to $high V)"
        }
    }
}

# The model's parameters from the logs of the jobs above, by job name
proc galmo::characterise::parameters {logs} {
    variable sequences
    set found {}
    foreach stage {1 2} center {0.9 0.978125} {
        set records [sequence_points [dict get $logs stage$stage] [dict get $sequences $stage] $center]
        set found [dict merge $found [stage_parameters $stage $records [dict get $logs noise$stage] [dict get $logs loss$stage]]]
    }

    set latches [galmo::printed [dict get $logs latches] {q_vt0 q_vt1 q_vt2 cm1_offset cm2_offset q_noise}]
    if {[dict get $latches q_noise] <= 0} {
        error "the res_high_po ladder makes no noise in .noise"
    }
    searched $latches
    set found [dict merge $found $latches]
    # one threshold's share of the noise between the two outer taps
    dict set found q_noise [expr {[dict get $latches q_noise] / sqrt(2.0)}]
    dict set found vcm1 0.9
    dict set found vcm2 0.978125
    return $found
}

proc galmo::characterise::write_parameters {path found} {
    set lines {}
    dict for {name value} $found {
        lappend lines [format "%s %.10g" $name $value]
    }
    galmo::spit $path "[join $lines \n]\n"
}

# Alone, as a bench of its own: characterise at the bench's corner and print the figures
proc galmo::characterise::main {} {
    variable root
    set folder [file join [galmo::required SIGNOFF_DIR] characterise]
    set logs [galmo::run_spice $folder [jobs [galmo::required SIGNOFF_HEADER] [galmo::required SIGNOFF_NETLIST]] $root]
    set found [parameters $logs]
    write_parameters [file join [galmo::required SIGNOFF_DIR] model.params] $found
    return $found
}

