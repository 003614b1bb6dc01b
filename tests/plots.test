package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts plots.tcl]

set cases [file join [file dirname [info script]] cases]

proc dnl_rows {count} {
    set rows {}
    for {set code 1} {$code <= $count} {incr code} {
        lappend rows [list $code [expr {$code == 100 ? 0.25 : 0.0}]]
    }
    return $rows
}

# numbers
test number-plain {decimal numbers pass} -body {
    lmap text {0 -0.4 +12 .5 3. -1.5e-3 2E+6} {galmo::plots::is_number $text}
} -result {1 1 1 1 1 1 1}

test number-other {hex, NaN, Inf and stray text fail} -body {
    lmap text {0x10 NaN Inf 1e - 0.18O0 {} { 1}} {galmo::plots::is_number $text}
} -result {0 0 0 0 0 0 0 0}

# transfer file
test transfer-good {seven rows read back with their values} -body {
    set rows [galmo::plots::check transfer [file join $cases plots_transfer.csv]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 3]
} -result {7 {-0.400000 -0.4200 -0.3900} {0.000000 0.1800 0.0200}}

test transfer-reversed {rows written from +0.4 V down come back in input order} -body {
    string equal [galmo::plots::check transfer [file join $cases plots_transfer_reversed.csv]] \
        [galmo::plots::check transfer [file join $cases plots_transfer.csv]]
} -result 1

test transfer-header {a wrong header fails} -body {
    galmo::plots::check transfer [file join $cases plots_transfer_header.csv]
} -returnCodes error -match glob -result {*header is 'vin_v,transistor_mv,model', expected 'vin_v,transistor_mv,model_mv'}

test transfer-garbled {a garbled number fails with its line} -body {
    galmo::plots::check transfer [file join $cases plots_transfer_garbled.csv]
} -returnCodes error -match glob -result {*line 5: transistor_mv '0.18O0' is not a number}

test transfer-six {six rows fail} -body {
    galmo::plots::check transfer [file join $cases plots_transfer_six.csv]
} -returnCodes error -match glob -result {*6 rows, expected 7}

test transfer-missing {a missing file fails} -body {
    galmo::plots::check transfer [file join $cases plots_no_such.csv]
} -returnCodes error -match glob -result {no file *plots_no_such.csv'}

test transfer-twice {an input given twice fails} -body {
    galmo::plots::check_transfer {{0.1 0 0} {0.2 0 0} {0.3 0 0} {0.1 0 0} {0.4 0 0} {0.5 0 0} {0.6 0 0}}
} -returnCodes error -result {input 0.1 V appears twice}

test fields-short {a row with a field missing fails} -body {
    galmo::plots::check spectrum [file join $cases plots_spectrum_short_row.csv]
} -returnCodes error -match glob -result {*line 3: 1 fields, expected 2}

# spectrum
test spectrum-good {sixteen bins with the tone at bin 5} -body {
    set rows [galmo::plots::check spectrum [file join $cases plots_spectrum.csv]]
    list [llength $rows] [lindex $rows 5]
} -result {16 {5 -1.50}}

test spectrum-order {a bin out of order fails} -body {
    galmo::plots::check spectrum [file join $cases plots_spectrum_order.csv]
} -returnCodes error -match glob -result {*bin 8 does not follow bin 9}

test spectrum-few {fifteen bins fail} -body {
    galmo::plots::check_spectrum [lrange [galmo::plots::check spectrum [file join $cases plots_spectrum.csv]] 0 14]
} -returnCodes error -result {15 rows, expected 16 bins or more}

test spectrum-sign {a tone at +1.5 dBFS, as with a swapped sign, fails} -body {
    set rows [galmo::plots::check spectrum [file join $cases plots_spectrum.csv]]
    galmo::plots::check_spectrum [lreplace $rows 5 5 {5 1.50}]
} -returnCodes error -result {bin 5 at 1.50 dBFS is above full scale}

test spectrum-fraction {a bin that is not an integer fails} -body {
    set rows [galmo::plots::check spectrum [file join $cases plots_spectrum.csv]]
    galmo::plots::check_spectrum [lreplace $rows 3 3 {3.5 -110}]
} -returnCodes error -result {bin '3.5' is not an integer}

# SNDR against amplitude
test amplitude-good {six series of three, fine first, each in amplitude order} -body {
    set series [galmo::plots::check amplitude [file join $cases plots_amplitude.csv]]
    list [dict keys $series] [dict get $series {ss_cold fast}] [lindex [dict get $series {ff_hot fine}] end]
} -result {{{tt fine} {ss_cold fine} {ff_hot fine} {tt fast} {ss_cold fast} {ff_hot fast}} {{0.008 9.80} {0.08 29.50} {0.8 48.70}} {0.8 70.60}}

test amplitude-short {a series of two amplitudes fails} -body {
    galmo::plots::check amplitude [file join $cases plots_amplitude_short.csv]
} -returnCodes error -match glob -result {*ff_hot fine: fewer than 3 amplitudes}

test amplitude-corner {an unknown corner fails} -body {
    galmo::plots::check amplitude [file join $cases plots_amplitude_corner.csv]
} -returnCodes error -match glob -result {*line 8: corner 'tt_cold' is not one of tt, ss_cold, ff_hot}

test amplitude-zero {a zero amplitude fails} -body {
    galmo::plots::check_amplitude {{tt fine 0 10}}
} -returnCodes error -result {tt fine: amplitude 0 V is not positive}

# DNL
test dnl-good {4094 codes pass} -body {
    set rows [galmo::plots::check_dnl [dnl_rows 4094]]
    list [llength $rows] [lindex $rows 99]
} -result {4094 {100 0.25}}

test dnl-count {4093 codes fail} -body {
    galmo::plots::check_dnl [dnl_rows 4093]
} -returnCodes error -result {4093 rows, expected 4094}

test dnl-skipped {a skipped code fails} -body {
    galmo::plots::check_dnl [lreplace [dnl_rows 4095] 9 9]
} -returnCodes error -result {code '11' where code 10 was expected}

test dnl-below {a DNL below -1 LSB fails, -1 itself passes} -body {
    set rows [lreplace [dnl_rows 4094] 19 20 {20 -1.0} {21 -1.2}]
    galmo::plots::check_dnl $rows
} -returnCodes error -result {code 21 has a DNL of -1.2 LSB, below -1}

# gnuplot scripts, which need no gnuplot to write
test script-title {the title names the run and the source} -body {
    set rows [galmo::plots::check transfer [file join $cases plots_transfer.csv]]
    set text [galmo::plots::script transfer $rows "run of abc1234, first stage extracted" /tmp/t.png]
    list [regexp -line {^set label 1 'Fast-mode transfer error \(transistors and model\), run of abc1234, first stage extracted' at screen} $text] \
        [regexp {title 'transistors'.*title 'model'} $text] \
        [regexp -line {^set output '/tmp/t.png'$} $text]
} -result {1 1 1}

test script-quote {a quote in the run name is doubled} -body {
    set text [galmo::plots::script dnl [dnl_rows 4094] "tt's run" /tmp/d.png]
    regexp -line {^set label 1 'DNL at 12 bits \(model\), tt''s run'} $text
} -result 1

test script-amplitude {six curves on a log axis} -body {
    set series [galmo::plots::check amplitude [file join $cases plots_amplitude.csv]]
    set text [galmo::plots::script amplitude $series "model run" /tmp/a.png]
    list [regexp -all {with linespoints} $text] [regexp -line {^set logscale x$} $text]
} -result {6 1}

test script-long-title {a run name too long for one line fails} -body {
    galmo::plots::script dnl [dnl_rows 4094] [string repeat "long " 30] /tmp/d.png
} -returnCodes error -match glob -result {the title * is too long for one line}

# options
test main-missing {a missing file fails before any drawing} -body {
    galmo::plots::main [list -out /tmp/galmo_plots_unused -run "run, first stage extracted" \
        -transfer [file join $cases plots_no_such.csv]]
} -returnCodes error -match glob -result {no file *}

test main-no-run {a plot without a run name fails} -body {
    galmo::plots::main [list -out /tmp/galmo_plots_unused -transfer [file join $cases plots_transfer.csv]]
} -returnCodes error -result {transfer: no run named, give -run or -transfer-run}

test main-transfer-source {a transfer run that does not say schematic or extracted fails} -body {
    galmo::plots::main [list -out /tmp/galmo_plots_unused -run "model run" \
        -transfer [file join $cases plots_transfer.csv]]
} -returnCodes error -match glob -result {transfer: the run 'model run' must say*}

test main-unknown {an unknown option fails} -body {
    galmo::plots::main {-out doc -sndr x.csv}
} -returnCodes error -match glob -result {unknown option '-sndr'*}

test main-nothing {no plot asked for fails} -body {
    galmo::plots::main {-run x}
} -returnCodes error -match glob -result {no plot asked for*}

cleanupTests
