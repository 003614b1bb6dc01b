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
proc synthetic {truth} {
    set records {}
    set before 0.0
    set previous 0.0
    set trim 0
    foreach cycle [lrange [galmo::characterise::sequence 1] 1 end] {
        lassign $cycle vid m
        set trim [expr {1 - $trim}]
        set u [expr {$vid + [lindex [dict get $truth levels] $m]}]
        set step [expr {[dict get $truth gain] * ($u + [dict get $truth cubic] * $u ** 3) * (1 + [dict get $truth trim_gain] * $trim) \
            - [dict get $truth loss] * $before + [dict get $truth trim] * $trim + [dict get $truth memory] * ($previous - $vid)}]
        lappend records [list $vid $m $trim $step $before 0 0 0 0 [expr {$previous - $vid}]]
        set before [expr {$before + $step}]
        set previous $vid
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

cleanupTests
