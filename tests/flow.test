package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]
set cases [file join $here cases]

proc case {name} {
    flow::slurp [file join $::cases $name]
}

# Path reports with their paths in reverse order
proc reversed {text} {
    set paths {}
    foreach start [lreverse [regexp -all -indices -inline -line {^Startpoint:} $text]] {
        set first [lindex $start 0]
        lappend paths [string range $text $first end]
        set text [string range $text 0 [expr {$first - 1}]]
    }
    return [join $paths ""]
}

# Slacks

test setup-worst {the clock group's -0.8579 ns beats the reset's +2.38 ns} -body {
    flow::worst_slack [case flow_setup_slow.rpt] max
} -result -0.8579

test hold-worst {the reset's removal at 0.2254 ns beats the clock group's 0.2814 ns} -body {
    flow::worst_slack [case flow_hold_fast.rpt] min
} -result 0.2254

foreach {name file kind expected} {
    setup flow_setup_slow.rpt max -0.8579
    hold flow_hold_fast.rpt min 0.2254
} {
    test $name-reversed "the worst $name slack with the paths in reverse order" -body {
        flow::worst_slack [reversed [case $file]] $kind
    } -result $expected
}

test reversed-order {reversing moves the worst path of each report} -body {
    set setup [reversed [case flow_setup_slow.rpt]]
    set hold [reversed [case flow_hold_fast.rpt]]
    list [expr {[string first -0.8579 $setup] < [string first 2.3822 $setup]}] \
        [expr {[string first 0.2814 $hold] < [string first 0.2254 $hold]}]
} -result {1 1}

test slack-wrong-kind {a setup report read as hold fails} -body {
    flow::worst_slack [case flow_setup_slow.rpt] min
} -returnCodes error -result {a max path in a min report}

test slack-garbled {a garbled slack fails} -body {
    flow::worst_slack [case flow_setup_garbled.rpt] max
} -returnCodes error -result {unreadable slack '-0.8x79'}

test slack-infinite {an infinite slack is no reading} -body {
    flow::worst_slack [string map {-0.8579 INF} [case flow_setup_slow.rpt]] max
} -returnCodes error -result {unreadable slack 'INF'}

test slack-truncated {a path cut off before its slack fails} -body {
    flow::worst_slack [case flow_setup_truncated.rpt] max
} -returnCodes error -result {2 paths but 1 slacks in the report}

test slack-no-paths {a report without paths fails} -body {
    flow::worst_slack [case flow_no_paths.rpt] max
} -returnCodes error -result {no timing path in the report}

test slack-missing {a missing report fails} -body {
    case flow_no_such.rpt
} -returnCodes error -match glob -result {no report '*flow_no_such.rpt'}

# Routing and antenna violations

test route-three {three violations in the report and at the end of the log} -body {
    flow::route_violations [case flow_route_three.rpt] [case flow_route_three.log]
} -result 3

test route-clean {an empty report with a clean log is no violation} -body {
    flow::route_violations [case flow_route_empty.rpt] [case flow_route_clean.log]
} -result 0

test route-disagree {an empty report after a log that ends on 3 fails} -body {
    flow::route_violations [case flow_route_empty.rpt] [case flow_route_three.log]
} -returnCodes error -result {the route log ends on 3 violations but its report lists 0}

test route-no-count {a log without a violation count fails} -body {
    flow::route_violations [case flow_route_empty.rpt] [case flow_route_no_count.log]
} -returnCodes error -result {the route log has no violation count}

test route-garbled-log {a garbled count fails} -body {
    flow::route_violations [case flow_route_empty.rpt] [case flow_route_garbled.log]
} -returnCodes error -result {unreadable count 'none'}

test route-garbled-report {a report line out of the format fails} -body {
    flow::route_violations [case flow_route_garbled.rpt] [case flow_route_three.log]
} -returnCodes error -result {unreadable line in the route report: 'Metal Spacing at met1'}

test antenna-two {two antenna nets in the report and at the end of the log} -body {
    flow::antenna_violations [case flow_antenna_two.rpt] [case flow_route_antenna.log]
} -result 2

test antenna-clean {the last antenna check counts, not an earlier one} -body {
    flow::antenna_violations [case flow_route_empty.rpt] [case flow_route_clean.log]
} -result 0

test antenna-disagree {two listed nets after a clean check fail} -body {
    flow::antenna_violations [case flow_antenna_two.rpt] [case flow_route_clean.log]
} -returnCodes error -result {the route log ends on 0 antenna nets but its report lists 2}

test antenna-no-check {a log without an antenna check fails} -body {
    flow::antenna_violations [case flow_route_empty.rpt] "Design area 24341 um^2 42% utilization.\n"
} -returnCodes error -result {the route log has no antenna check}

# Session counts

test session-count {two unrouted nets} -body {
    flow::session_count "unplaced_instances = 0\nunrouted_nets = 2\n" unrouted_nets
} -result 2

test session-missing {a count that the session did not print fails} -body {
    flow::session_count "unplaced_instances = 0\n" unrouted_nets
} -returnCodes error -result {expected one 'unrouted_nets' in the session log, found 0}

test session-twice {a count printed twice fails} -body {
    flow::session_count "unrouted_nets = 0\nunrouted_nets = 1\n" unrouted_nets
} -returnCodes error -result {expected one 'unrouted_nets' in the session log, found 2}

test session-garbled {a count that is not a number fails} -body {
    flow::session_count "unrouted_nets = -1\n" unrouted_nets
} -returnCodes error -result {unreadable count '-1'}

# Configuration and sessions

test config-corners {the filled template names the cold ss and ff views} -body {
    set text [flow::fill_template [flow::slurp [file join $here .. flow config.mk]] \
        {@ROOT@ /project @WORK@ /work @LIBERTY@ /lib}]
    list [flow::config_value $text CORNERS] [flow::config_value $text SLOW_LIB_FILES] \
        [flow::config_value $text FAST_LIB_FILES] [flow::config_value $text WORK_HOME]
} -result {{slow fast} /lib/sky130_fd_sc_hd__ss_n40C_1v60.lib /lib/sky130_fd_sc_hd__ff_n40C_1v95.lib /work}

test config-unfilled {a field left in the template fails} -body {
    flow::fill_template "export WORK_HOME = @WORK@\n" {@ROOT@ /project}
} -returnCodes error -result {template field @WORK@ is not filled in}

test config-missing {a variable that is not set fails} -body {
    flow::config_value "export CORNERS = slow fast\n" SLOW_LIB_FILES
} -returnCodes error -result {expected one 'SLOW_LIB_FILES' in the flow configuration, found 0}

test timing-derate {each corner's session derates 5 % both ways and reads its own view} -body {
    set text [flow::timing_script {/t.lef /c.lef} /f.def /c.sdc /ss.lib /max.calibre /s.spef \
        /setup.rpt /hold.rpt]
    list [regexp -line {^set_timing_derate -early 0\.95$} $text] \
        [regexp -line {^set_timing_derate -late 1\.05$} $text] \
        [regexp -line {^read_liberty /ss\.lib$} $text] \
        [regexp {read_lef /t\.lef\nread_lef /c\.lef\nread_def /f\.def\n} $text] \
        [regexp -line {^extract_parasitics -ext_model_file /max\.calibre$} $text] \
        [regexp -line {^report_checks -path_delay max .*> /setup\.rpt$} $text] \
        [regexp -line {^report_checks -path_delay min .*> /hold\.rpt$} $text]
} -result {1 1 1 1 1 1 1}

cleanupTests
