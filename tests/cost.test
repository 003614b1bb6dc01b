package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cost_table.tcl]
set cases [file join $here cases cost]

# A copy of a case with its files stamped a set time apart from the run's start
proc stamped {name spans} {
    set copy [file join [temporaryDirectory] cost_$name]
    file delete -force $copy
    file copy [file join $::cases $name] $copy
    set start 1700000000
    foreach path [exec find $copy -type f] {
        file mtime $path $start
    }
    foreach {path seconds} $spans {
        file mtime [file join $copy $path] [expr {$start + $seconds}]
    }
    return $copy
}

proc row_text {row} {
    lassign $row name bench point count total longest bases
    list $bench $point $count [format %.1f $total] [format %.1f $longest] $bases
}

test cost-known {processor ticks, run.time and log stamps, each counted once} -body {
    set folder [stamped known {spec/flow/tt/logs/5_2_route.log 1800}]
    lassign [galmo::cost::rows $folder 100] name checks rows
    list $name $checks [lmap row $rows {row_text $row}]
} -cleanup {
    file delete -force $folder
} -result {galmo {drc {pass 44.4} spec {fail 5000.0} faults {pass 600}} {{flow tt 1 1800.0 1800.0 stamps} {loss1 ff_hot_temp_85 1 91.8 91.8 processor} {sndr tt 2 42.5 30.5 {processor wall}}}}

test cost-document {the total adds the bench runs and the other checks, spec left out} -body {
    set folder [stamped known {spec/flow/tt/logs/5_2_route.log 1800}]
    galmo::cost::document "test run" [list $folder]
} -cleanup {
    file delete -force $folder
} -match glob -result {*   \* - galmo
     - loss1
     - ff_hot_temp_85
     - 1
     - 1.5
     - 1.5
     - processor
*   \* - galmo
     - faults
     - pass
     - 10.0
*Total: 43.0 core-minutes.
}

test cost-longest-a {samples of a corner share a row, the longest picked} -body {
    lassign [galmo::cost::rows [file join $cases order_a] 100] name checks rows
    lmap row $rows {row_text $row}
} -result {{offset1 tt 2 120.0 90.0 processor}}

test cost-longest-b {the same with the samples swapped} -body {
    lassign [galmo::cost::rows [file join $cases order_b] 100] name checks rows
    lmap row $rows {row_text $row}
} -result {{offset1 tt 2 120.0 90.0 processor}}

test cost-flow-steps {a flow's step logs give its processor time, its top log is not read again} -body {
    lassign [galmo::cost::rows [file join $cases flow_steps] 100] name checks rows
    lmap row $rows {row_text $row}
} -result {{flow tt 1 137.0 137.0 processor}}

test cost-garbled-steps {a step time that is no number fails} -body {
    galmo::cost::rows [file join $cases garbled_steps] 100
} -returnCodes error -match glob -result {garbled step time in *}

test cost-missing-log {a run without its log fails} -body {
    galmo::cost::rows [file join $cases missing_log] 100
} -returnCodes error -match glob -result {no run.log and run.log.cmd in *}

test cost-missing-report {a folder without report.json fails} -body {
    galmo::cost::rows [file join $cases missing_report] 100
} -returnCodes error -match glob -result {unreadable report*no record at*}

test cost-garbled-stat {a stat line with a garbled tick count fails} -body {
    galmo::cost::rows [file join $cases garbled_stat] 100
} -returnCodes error -match glob -result {garbled stat line in *}

test cost-garbled-time {a run.time that is no number fails} -body {
    galmo::cost::rows [file join $cases garbled_time] 100
} -returnCodes error -match glob -result {garbled run.time in *}

test cost-garbled-report {a cut report fails} -body {
    galmo::cost::rows [file join $cases garbled_report] 100
} -returnCodes error -match glob -result {unreadable report*}

cleanupTests
