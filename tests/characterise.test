package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts characterise.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test solve-known {a 3 by 3 system with a zero first pivot} -body {
    set x [galmo::characterise::solve {{0 2 1} {1 1 1} {2 1 3}} {7 6 13}]
    list [near [lindex $x 0] 1 1e-12] [near [lindex $x 1] 2 1e-12] [near [lindex $x 2] 3 1e-12]
} -result {1 1 1}

test solve-singular {a singular system fails} -body {
    galmo::characterise::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {singular fit*}

# Records made from known parameters, on the stage-1 sequence, must give them back
proc synthetic {truth {deferral 0.0}} {
    set records {}
    set before 0.0
    set trim 0
    lassign [lindex [galmo::characterise::sequence 1] 0] previous m_before
    set late 0.0
    foreach cycle [lrange [galmo::characterise::sequence 1] 1 end] {
        lassign $cycle vid m
        set trim [expr {1 - $trim}]
        set u [expr {$vid + [lindex [dict get $truth levels] $m]}]
        set u_before [expr {$previous + [lindex [dict get $truth levels] $m_before]}]
        set packet [expr {[dict get $truth gain] * ($u + [dict get $truth cubic] * $u ** 3) * (1 + [dict get $truth trim_gain] * $trim)}]
        set late [expr {[dict get $truth gain] * ($u_before + [dict get $truth cubic] * $u_before ** 3)}]
        set step [expr {(1 - $deferral) * $packet + $deferral * $late \
            - [dict get $truth loss] * $before + [dict get $truth trim] * $trim + [dict get $truth memory] * ($previous - $vid)}]
        lappend records [list $vid $m $trim $step $before 0 0 0 0 [expr {$previous - $vid}] 0 $m_before]
        set before [expr {$before + $step}]
        set previous $vid
        set m_before $m
    }
    return $records
}

test fit-recovers {the fit gives back gain, cubic, trim, memory and levels} -body {
    set truth {gain -0.2013 cubic 0.021 trim 0.0003 trim_gain 0.015 memory -0.0009 loss 0.0005 levels {-0.503 -0.165 0.168 0.501}}
    set fit [galmo::characterise::fit_stage [synthetic $truth] 0.1666667 0.2 0.0005]
    set ok {}
    foreach name {gain cubic trim trim_gain memory} {
        lappend ok [near [dict get $fit $name] [dict get $truth $name] 1e-7]
    }
    foreach level {0 1 2 3} {
        lappend ok [near [dict get $fit level$level] [lindex [dict get $truth levels] $level] 1e-7]
    }
    lappend ok [expr {[dict get $fit rms] < 1e-9}]
} -result {1 1 1 1 1 1 1 1 1 1}

test fit-trim-held {with the trim off f_g, trim_gain stays zero and the rest comes back} -body {
    set truth {gain -0.2013 cubic 0.021 trim 0.0003 trim_gain 0.0 memory -0.0009 loss 0.0005 levels {-0.503 -0.165 0.168 0.501}}
    set fit [galmo::characterise::fit_stage [synthetic $truth] 0.1666667 0.2 0.0005 0]
    list [dict get $fit trim_gain] [near [dict get $fit gain] -0.2013 1e-7] [near [dict get $fit level2] 0.168 1e-7] [expr {[dict get $fit rms] < 1e-9}]
} -result {0.0 1 1 1}

test fit-deferral {with a deferral of 0.4 % on the whole packet, the rest comes back and memory stays zero} -body {
    set truth {gain -0.2013 cubic 0.021 trim 0.0003 trim_gain 0.0 memory 0.0 loss 0.0009 levels {-0.503 -0.165 0.168 0.501}}
    set fit [galmo::characterise::fit_stage [synthetic $truth 0.004] 0.1666667 0.2 0.0009 0 0.004]
    list [dict get $fit memory] [near [dict get $fit gain] -0.2013 1e-7] [near [dict get $fit level1] -0.165 1e-7] \
        [near [dict get $fit cubic] 0.021 1e-6] [expr {[dict get $fit rms] < 1e-9}]
} -result {0.0 1 1 1 1}

test fit-deferral-ignored {the same records fitted without the deferral leave a residue} -body {
    set truth {gain -0.2013 cubic 0.021 trim 0.0003 trim_gain 0.0 memory 0.0 loss 0.0009 levels {-0.503 -0.165 0.168 0.501}}
    set fit [galmo::characterise::fit_stage [synthetic $truth 0.004] 0.1666667 0.2 0.0009 0]
    expr {[dict get $fit rms] > 1e-5}
} -result 1

test deferral-search {the search finds a deferral of 0.6 % from the residue} -body {
    set truth {gain -0.2013 cubic 0.021 trim 0.0003 trim_gain 0.0 memory 0.0 loss 0.0009 levels {-0.503 -0.165 0.168 0.501}}
    near [galmo::characterise::best_deferral [synthetic $truth 0.006] 0.1666667 0.2 0.0009 0] 0.006 1e-5
} -result 1

test deferral-search-edge {records with no deferral at all fail at the edge of the search} -body {
    set truth {gain -0.2013 cubic 0.021 trim 0.0003 trim_gain 0.0 memory 0.0 loss 0.0009 levels {-0.503 -0.165 0.168 0.501}}
    galmo::characterise::best_deferral [synthetic $truth 0.0] 0.1666667 0.2 0.0009 0
} -returnCodes error -match glob -result {*edge of its search*}

test fit-sign {a positive gain is found as positive} -body {
    set truth {gain 0.15 cubic 0.0 trim 0.0 trim_gain 0.0 memory 0.0 loss 0.0 levels {-0.5 -0.1666667 0.1666667 0.5}}
    near [dict get [galmo::characterise::fit_stage [synthetic $truth] 0.1666667 0.2 0.0] gain] 0.15 1e-9
} -result 1

test fit-too-few {a fit from ten cycles fails} -body {
    set truth {gain -0.2 cubic 0.0 trim 0.0 trim_gain 0.0 memory 0.0 loss 0.0 levels {-0.5 -0.1666667 0.1666667 0.5}}
    galmo::characterise::fit_stage [lrange [synthetic $truth] 0 9] 0.1666667 0.2 0.0
} -returnCodes error -match glob -result {*12 cycles or more*}

test sequence-stage1 {each held input meets every unit count and stays inside the window} -body {
    set cycles [lrange [galmo::characterise::sequence 1] 1 end]
    set counts {}
    set node [expr {0.2 / 6}]
    set worst 0.0
    foreach cycle $cycles {
        lassign $cycle vid m
        dict lappend counts $vid $m
        set node [expr {$node - 0.2 * ($vid + (2 * $m - 3) / 6.0)}]
        set worst [expr {max($worst, abs($node))}]
    }
    set complete 1
    dict for {vid list} $counts {
        foreach m {0 1 2 3} {
            if {$m ni $list} { set complete 0 }
        }
    }
    list [dict size $counts] $complete [expr {$worst <= 0.2}]
} -result {5 1 1}

test printed-values {printed lines are read by name} -body {
    galmo::printed "a = 1.5\nb = -2e-3\nnoise\n" {b a}
} -result {b -2e-3 a 1.5}

test printed-missing {a missing value fails} -body {
    galmo::printed "a = 1.5\n" {a b}
} -returnCodes error -match glob -result {expected one line 'b = number', found 0}

test printed-twice {a value printed twice fails} -body {
    galmo::printed "a = 1.5\na = 1.6\n" {a}
} -returnCodes error -match glob -result {expected one line 'a = number', found 2}

test printed-garbled {a value that is not a number fails} -body {
    galmo::printed "a = nan\n" {a}
} -returnCodes error -match glob -result {a = 'nan' is not a number}

foreach {name value} {low -0.0999 high 0.0999} {
    test searched-edge-$name "a common-mode offset at the $name edge of its search fails" -body {
        galmo::characterise::searched [dict create q_vt0 -0.0625 q_vt1 0.0 q_vt2 0.0625 cm1_offset 0.003 cm2_offset $value]
    } -returnCodes error -match glob -result {cm2_offset = * is at the edge*}
}

test searched-inside {thresholds inside their ranges pass} -body {
    galmo::characterise::searched [dict create q_vt0 -0.0625 q_vt1 0.0 q_vt2 0.0625 cm1_offset 0.003 cm2_offset 0.0497]
} -result {}

# Loss logs: the half-difference of the runs decays by 0.08 % a cycle from a start of 50 mV,
# with 0.4 % of the step's packet arriving in cycle 1
proc loss_log {loss deferred {flip 0} {cycles 6}} {
    set start 0.05
    set text ""
    for {set k 0} {$k <= $cycles} {incr k} {
        set height [expr {$start * (1 - $loss) ** $k}]
        if {$k == 0} {
            set height [expr {$start * (1 - $deferred)}]
        }
        set drift [expr {0.002 + 0.0001 * $k}]
        if {$flip} {
            set height [expr {-$height}]
        }
        append text [format "a_%d = %.12g\nb_%d = %.12g\n" $k [expr {$drift - $height}] $k [expr {$drift + $height}]]
    }
    return $text
}

test loss-steady {the steady decay and the late share come back} -body {
    set found [galmo::characterise::steady_loss [loss_log 0.0008 0.004]]
    list [near [dict get $found loss] 0.0008 1e-9] [near [dict get $found deferred] 0.004 1e-9] [near [dict get $found step_mv] 50.0 1e-6]
} -result {1 1 1}

test loss-negative-step {runs of the opposite order give the same decay} -body {
    set found [galmo::characterise::steady_loss [loss_log 0.0008 0.004 1]]
    list [near [dict get $found loss] 0.0008 1e-9] [near [dict get $found deferred] 0.004 1e-9]
} -result {1 1}

test loss-early-cycles {the deferred cycle does not enter the decay} -body {
    set early [galmo::characterise::steady_loss [loss_log 0.0008 0.02]]
    near [dict get $early loss] 0.0008 1e-9
} -result 1

test loss-missing {a log without the last cycle fails} -body {
    galmo::characterise::steady_loss [loss_log 0.0008 0.004 0 5]
} -returnCodes error -match glob -result {expected one line 'a_6 = number'*}

test loss-sign {a half-difference that changes sign fails} -body {
    galmo::characterise::steady_loss [string map {"b_4 = " "b_4 = -"} [loss_log 0.0008 0.004]]
} -returnCodes error -match glob -result {*do not keep their sign*}

# Collect levels made with Cs/C_fg = 0.17 and a trim step of f_gp of 0.3 unit weights
proc collect_points {ratio refill_step {unit 0.05}} {
    set points {}
    foreach x {-0.3 -0.1 0.0 0.2 0.35 0.1} trim {0 1 0 1 1 0} {
        lappend points [list $x $trim [expr {0.4 - $ratio * $x + 0.003 * $trim}] [expr {1.2 + 0.001 * $x + $refill_step * $unit * $trim}]]
    }
    return $points
}

test plate-ratios {both ratios come back} -body {
    lassign [galmo::characterise::plate_ratios [collect_points 0.17 -0.3] 0.05] ratio refill
    list [near $ratio 0.17 1e-9] [near $refill 0.3 1e-9]
} -result {1 1}

test plate-ratios-rising {an f_g that rises with the packet fails} -body {
    galmo::characterise::plate_ratios [collect_points -0.17 -0.3] 0.05
} -returnCodes error -match glob -result {f_g does not fall*}

test plate-ratios-trim-up {a trim that steps f_gp up fails} -body {
    galmo::characterise::plate_ratios [collect_points 0.17 0.3] 0.05
} -returnCodes error -match glob -result {the trim does not step f_gp down*}

test plate-ratios-no-refill {without the refill, a rising f_gp is not read and the N ratio stands in} -body {
    lassign [galmo::characterise::plate_ratios [collect_points 0.17 0.3] 0.05 0] ratio refill
    list [near $ratio 0.17 1e-9] [near $refill 0.17 1e-9]
} -result {1 1}

# Node 1's drive: the charge of a step's pulse is C1 times half the step, on each half
test node1-charge {a 0.3 V step puts 0.225 pC on each half, in the cycle before} -body {
    set text [galmo::characterise::node1_drive {0.0 0.3}]
    regexp -line {^in1p 0 node1p pwl\((.*)\)$} $text -> points
    set points [lmap value $points {
        if {[regexp {^([0-9.e+-]+)\*\((.*)\)$} $value -> scale step]} {
            expr {$scale * $step}
        } else {
            string trimright $value n
        }
    }]
    set charge 0.0
    foreach {t0 i0} [lrange $points 0 end-2] {t1 i1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        set charge [expr {$charge + ($t1 - $t0) * 1e-9 * ($i0 + $i1) / 2.0}]
    }
    list [near $charge 0.225e-12 1e-18] [lindex $points 2] [string match "in1n node1n 0 *" [lindex [split $text \n] 1]]
} -result {1 375 1}

# Pool: jobs run one at a time in order, each log kept by name
test pool-one-at-a-time {three decks never overlap and come back by name} -body {
    set folder [file join $here .. build tests pool]
    file delete -force $folder
    set jobs {}
    foreach name {first second third} number {1 2 3} {
        lappend jobs $name "pool test $name\nv1 1 0 1\nr1 1 0 1k\n.control\nop\necho \"job = $number\"\n.endc\n.end\n"
    }
    set logs [galmo::run_spice $folder $jobs $here]
    set spans [lsort -integer -index 1 $galmo::job_spans]
    set apart 1
    foreach earlier [lrange $spans 0 end-1] later [lrange $spans 1 end] {
        if {[lindex $later 1] < [lindex $earlier 2]} { set apart 0 }
    }
    list $galmo::pool_size $apart [lmap span $spans {lindex $span 0}] [dict get [galmo::printed [dict get $logs second] job] job] \
        [file exists [file join $folder third run.log]]
} -result {1 1 {first second third} 2 1}

test fg-nets {f_g named as in the extraction or in the schematic} -body {
    list [galmo::characterise::fg_nets [file join $here cases fg_nets_extracted.spice] galmo_int1] \
        [galmo::characterise::fg_nets [file join $here .. circuits galmo_int1.spice] galmo_int1]
} -result {{xdut.xp_fg xdut.xn_fg} {xdut.xp.fg xdut.xn.fg}}

test fg-nets-missing {a netlist without the cell fails} -body {
    galmo::characterise::fg_nets [file join $here cases fg_nets_extracted.spice] galmo_int2
} -returnCodes error -match glob -result {galmo_int2 is not in*}

cleanupTests
