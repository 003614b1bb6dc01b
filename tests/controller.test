package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts controller.tcl]
set cases [file join $here cases]

test counts-pass {a clean run gives its three counts} -body {
    controller::counts [file join $cases controller_pass.log]
} -result {checks 229292 failures 0 reset_unknowns 0}

test counts-failed {failures and unknowns are read as printed, each from its own line} -body {
    controller::counts [file join $cases controller_failed.log]
} -result {checks 229292 failures 18 reset_unknowns 204}

test counts-missing {a log without its failures line fails} -body {
    controller::counts [file join $cases controller_no_failures.log]
} -returnCodes error -result "expected one 'failures' line in '[file join $cases controller_no_failures.log]', found 0"

test counts-garbled {a count that is not a decimal number fails} -body {
    controller::counts [file join $cases controller_garbled.log]
} -returnCodes error -match glob -result {unreadable count 'failures = 0x1'*}

test counts-twice {two runs in one log fail} -body {
    controller::counts [file join $cases controller_twice.log]
} -returnCodes error -match glob -result {expected one 'checks' line*found 2}

test counts-empty {an empty log fails} -body {
    controller::counts [file join $cases controller_empty.log]
} -returnCodes error -match glob -result {expected one 'checks' line*found 0}

test counts-fatal {a run stopped by $fatal fails} -body {
    controller::counts [file join $cases controller_fatal.log]
} -returnCodes error -match glob -result {the bench stopped*parameter s1_c0_p missing}

test counts-no-log {a log that was never written fails} -body {
    controller::counts [file join $cases controller_absent.log]
} -returnCodes error -match glob -result {no log at*}

cleanupTests
