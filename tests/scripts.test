package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts transfer.tcl]
source [file join $here .. scripts typ_report.tcl]
source [file join $here .. scripts channel_post.tcl]
set cases [file join $here cases]

test point-deck {a transfer point sets its input, keeps fast mode and has the harness written in} -setup {
    set ::env(SIGNOFF_HEADER) /run/header.spice
    set ::env(SIGNOFF_NETLIST) /run/cells.spice
} -body {
    set deck [point_deck -0.133333]
    list [regexp -line {^\.param vin=-0\.133333 mode=0$} $deck] \
        [string match "*.include /run/header.spice\n.include /run/cells.spice*" $deck] \
        [string match {*acontroller*} $deck] \
        [string match {*$ROOT*} $deck] \
        [regexp -line {^\.include benches/} $deck] \
        [string match "transfer point at -0.133333 V*" $deck]
} -result {1 1 1 0 0 1}

test point-deck-no-header {a transfer point without the sign-off header fails} -setup {
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    point_deck 0.4
} -returnCodes error -result {SIGNOFF_HEADER is not set}

test typ-report {the report gives the code and a 1 % FS error} -body {
    report_typ [file join $cases typ]
} -match regexp -output {code\s+4100381\n.*error\s+\+1\.0000 % FS}

test typ-report-two {two conversion logs under the folder fail} -body {
    report_typ [file join $cases typ_two]
} -returnCodes error -match glob -result {expected one conversion log*found 2}

test typ-report-none {an empty folder fails} -body {
    report_typ [file join $cases typ_none]
} -returnCodes error -match glob -result {expected one conversion log*found 0}

test post-convert {the post step prints the error of the run's log} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases typ tt_vin_0.4]
} -body {
    post_figures convert
} -match regexp -output {^error_pct_fs = 1\.0000\d\n$}

test post-no-folder {the post step fails without its run folder} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    post_figures convert
} -returnCodes error -result {SIGNOFF_DIR is not set}

test post-bad-kind {an unknown figure set fails} -body {
    post_figures sndr
} -returnCodes error -match glob -result {usage*}

cleanupTests
