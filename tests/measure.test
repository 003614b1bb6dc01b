package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test scale-fast {sum of T(n)^2 for 32 cycles} -body {
    galmo::scale 32
} -result 1674992

test scale-fine {sum of T(n)^2 for 128 cycles} -body {
    galmo::scale 128
} -result 1717812160

test scale-bad {a cycle count of one fails} -body {
    galmo::scale 1
} -returnCodes error -match glob -result {cycle count must be*}

test error-exact {the ideal code of +0.40 V has no error} -body {
    near [galmo::error_pct_fs 4019981 32 0.4] 0.0 1e-4
} -result 1

test error-high {2 % high at +0.40 V is +1 % FS} -body {
    near [galmo::error_pct_fs 4100381 32 0.4] 1.0 1e-4
} -result 1

test error-sign {the same code against -0.40 V is a large positive error} -body {
    near [galmo::error_pct_fs 4019981 32 -0.4] 100.0 1e-3
} -result 1

test error-mode {the fast code read as fine is far off} -body {
    expr {abs([galmo::error_pct_fs 4019981 128 0.4]) > 40}
} -result 1

test inl-line {a straight line has no deviation} -body {
    set points {}
    foreach x {-0.4 -0.2 0.0 0.2 0.4} {
        lappend points [list $x [expr {1.01 * $x + 0.003}]]
    }
    near [galmo::inl_pct_fs $points] 0.0 1e-9
} -result 1

test inl-center {0.8 mV at the middle of seven points} -body {
    set points {}
    foreach k {0 1 2 3 4 5 6} {
        set x [expr {-0.4 + $k * 0.8 / 6}]
        lappend points [list $x [expr {$x + ($k == 3 ? 0.0008 : 0.0)}]]
    }
    near [galmo::inl_pct_fs $points] 0.085714 1e-5
} -result 1

# two unequal deviations, each in turn the larger, in both list orders
foreach {name first second expected} {
    inl-worst-a 0.0008 -0.0002 0.073214
    inl-worst-b -0.0002 0.0008 0.083929
} {
    foreach order {forward reverse} {
        test $name-$order "worst deviation, $order" -body {
            set points {}
            foreach k {0 1 2 3 4 5 6} {
                set x [expr {-0.4 + $k * 0.8 / 6}]
                set bump [expr {$k == 1 ? $first : ($k == 4 ? $second : 0.0)}]
                lappend points [list $x [expr {$x + $bump}]]
            }
            if {$order eq "reverse"} {
                set points [lreverse $points]
            }
            near [galmo::inl_pct_fs $points] $expected 1e-5
        } -result 1
    }
}

test inl-too-few {two points give no line to judge} -body {
    galmo::inl_pct_fs {{0 0} {1 1}}
} -returnCodes error -match glob -result {*3 points*}

test inl-garbled {a point that is not a number fails} -body {
    galmo::inl_pct_fs {{0 0} {0.1 x} {0.2 0.2}}
} -returnCodes error -match glob -result {*not a number*}

test convert-fast {fast log at +0.40 V, 2 % high} -body {
    set figures [galmo::convert_figures [file join $cases convert_fast_040.log]]
    near [dict get $figures error_pct_fs] 1.0 1e-4
} -result 1

test convert-fine {fine log at -0.30 V, 1.2 mV low} -body {
    set figures [galmo::convert_figures [file join $cases convert_fine_m030.log]]
    near [dict get $figures error_pct_fs] -0.15 1e-4
} -result 1

test convert-two-codes {two codes in a one-conversion log fail} -body {
    galmo::convert_figures [file join $cases convert_two_codes.log]
} -returnCodes error -match glob -result {expected one 'code'*}

test convert-garbled {a garbled code fails} -body {
    galmo::convert_figures [file join $cases convert_garbled.log]
} -returnCodes error -match glob -result {unreadable value*}

test convert-no-code {a log with no code fails} -body {
    galmo::convert_figures [file join $cases convert_no_code.log]
} -returnCodes error -match glob -result {expected one 'code'*}

test convert-no-log {a missing log fails} -body {
    galmo::convert_figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {no log*}

test transfer-center {seven codes, 0.8 mV high at 0 V} -body {
    set figures [galmo::transfer_figures [file join $cases transfer_center_bump.log]]
    list [near [dict get $figures inl_pct_fs] 0.085714 1e-4] \
        [near [dict get $figures worst_error_pct_fs] 0.1 1e-3]
} -result {1 1}

test transfer-mixed-modes {a fine conversion among fast ones fails} -body {
    galmo::transfer_figures [file join $cases transfer_mixed_modes.log]
} -returnCodes error -match glob -result {expected one mode*}

test read-measure-suffix {a measure line with its time reads as its value} -body {
    set found [galmo::read_log [file join $cases transfer_center_bump.log] {node1_cm_min}]
    lindex [dict get $found node1_cm_min] 0
} -result 8.265473e-01

test read-garbled-suffix {a measure line with a garbled suffix fails} -body {
    galmo::read_log [file join $cases measure_suffix_garbled.log] {node1_cm_min}
} -returnCodes error -match glob -result {unreadable value*}

test transfer-missing {a missing code fails} -body {
    galmo::transfer_figures [file join $cases transfer_missing_code.log]
} -returnCodes error -match glob -result {7 inputs but 6 codes*}

cleanupTests
