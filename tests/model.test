package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A sine of 5 cycles in 64 samples with a second tone 40 dB down at bin 9
proc tones {signal_bin other_bin} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < 64} {incr n} {
        lappend samples [expr {0.4 * sin(2 * $pi * $signal_bin * $n / 64) + 0.004 * cos(2 * $pi * $other_bin * $n / 64)}]
    }
    return $samples
}

test sndr-known {a tone 40 dB below the sine gives 40 dB} -body {
    near [galmo::sndr_db [tones 5 9] 5] 40.0 1e-6
} -result 1

test sndr-wrong-bin {the other tone taken as the signal gives -40 dB} -body {
    near [galmo::sndr_db [tones 5 9] 9] -40.0 1e-6
} -result 1

test sndr-dc-ignored {a DC offset does not count as noise} -body {
    set samples [lmap value [tones 5 9] {expr {$value + 0.1}}]
    near [galmo::sndr_db $samples 5] 40.0 1e-6
} -result 1

test sndr-silent {a silent record cannot give an SNDR} -body {
    galmo::sndr_db [lrepeat 64 0.0] 4
} -returnCodes error -match glob -result {*cannot give an SNDR*}

test sndr-bad-cycles {a cycle count at Nyquist fails} -body {
    galmo::sndr_db [tones 5 9] 32
} -returnCodes error -match glob -result {*below Nyquist*}

test sndr-garbled {a sample that is not a number fails} -body {
    galmo::sndr_db [lreplace [tones 5 9] 3 3 abc] 5
} -returnCodes error -match glob -result {*not a number*}

test spectrum-dc {a constant of 0.25 over 32 samples puts (0.25 * 32)^2 / 2 in bin 0} -body {
    set powers [galmo::spectrum [lrepeat 32 0.25]]
    list [llength $powers] [near [lindex $powers 0] 32.0 1e-9] [near [lindex $powers 1] 0.0 1e-9]
} -result {17 1 1}

# A ramp of 4 bits over 0 to 1.6 V, 5 hits a code, with extra hits in code 5 and fewer in code 9
proc ramp {extra missing} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        set hits 5
        if {$code == 5} { incr hits $extra }
        if {$code == 9} { incr hits -$missing }
        for {set k 0} {$k < $hits} {incr k} {
            lappend values [expr {0.1 * $code + 0.1 * ($k + 0.5) / $hits}]
        }
    }
    return $values
}

test dnl-values {one code with 3 extra hits of 5 and one with 2 fewer} -body {
    set dnl [galmo::dnl_values [ramp 3 2] 0.0 1.6 4]
    set mean [expr {(5 * 12 + 8 + 3) / 14.0}]
    list [llength $dnl] [near [lindex $dnl 4] [expr {8 / $mean - 1}] 1e-9] [near [lindex $dnl 8] [expr {3 / $mean - 1}] 1e-9]
} -result {14 1 1}

foreach {name extra missing} {dnl-worst-high 3 1 dnl-worst-low 1 3} {
    test $name "the larger of +$extra and -$missing hits is the worst" -body {
        set mean [expr {(5 * 12 + 5 + $extra + 5 - $missing) / 14.0}]
        set expected [expr {max(abs((5 + $extra) / $mean - 1), abs((5 - $missing) / $mean - 1))}]
        near [galmo::dnl_lsb [ramp $extra $missing] 0.0 1.6 4] $expected 1e-9
    } -result 1
}

test dnl-too-few {a histogram with under 4 hits a code fails} -body {
    galmo::dnl_lsb [lrange [ramp 0 0] 0 40] 0.0 1.6 4
} -returnCodes error -match glob -result {*needs 64 samples*}

test dnl-garbled {a garbled sample fails} -body {
    galmo::dnl_lsb [lreplace [ramp 0 0] 7 7 x] 0.0 1.6 4
} -returnCodes error -match glob -result {*not a number*}

# Fast-mode codes: 1674992 * 6 counts make 1 V, so 8040 counts are 0.8 mV, 0.1 % of full scale
foreach {name first second} {agreement-first 8040 4020 agreement-second 4020 8040} {
    test $name "the larger of $first and $second counts apart is the figure" -body {
        near [galmo::agreement_pct_fs [list 100 -5000 7] [list [expr {100 + $first}] [expr {-5000 - $second}] 7] 32] 0.1 1e-6
    } -result 1
}

test agreement-lengths {lists of unequal length fail} -body {
    galmo::agreement_pct_fs {1 2 3} {1 2} 32
} -returnCodes error -match glob -result {*two equal*}

test agreement-garbled {a garbled code fails} -body {
    galmo::agreement_pct_fs {1 2 x} {1 2 3} 32
} -returnCodes error -match glob -result {*not an integer*}

# The model itself, with ideal parameters: the fast-mode estimate of +0.25 V is within
# two counts of the last weight's step, and a missing parameter file stops it
test model-ideal {ideal parameters convert +0.25 V and -0.1 V within 1 mV} -body {
    set folder [file join $here .. build tests model_ideal]
    set image [galmo::model::compile $folder]
    set codes [galmo::model::convert $image $folder [file join $cases model_ideal.params] 1 {{0 0.25} {1 -0.1}}]
    list [near [galmo::code_volts [lindex $codes 0] 32] 0.25 1e-3] [near [galmo::code_volts [lindex $codes 1] 128] -0.1 1e-4]
} -result {1 1}

test model-no-parameters {a missing parameter file fails} -body {
    set folder [file join $here .. build tests model_missing]
    set image [galmo::model::compile $folder]
    galmo::model::convert $image $folder [file join $cases no_such.params] 1 {{0 0.1}}
} -returnCodes error -match glob -result {model run failed*}

test params-changed {one value is replaced and the others kept} -body {
    set folder [file join $here .. build tests params_changed]
    file mkdir $folder
    set path [galmo::model::changed [file join $cases model_ideal.params] [file join $folder quiet.params] {s1_noise 0.0005}]
    set before [split [string trim [galmo::slurp [file join $cases model_ideal.params]]] \n]
    set after [split [string trim [galmo::slurp $path]] \n]
    set differ [lmap old $before new $after {if {$old eq $new} continue; list $old $new}]
    list [llength $before] [llength $after] [llength $differ] [lindex $differ 0 1]
} -result [list [llength [split [string trim [galmo::slurp [file join $cases model_ideal.params]]] \n]] \
    [llength [split [string trim [galmo::slurp [file join $cases model_ideal.params]]] \n]] 1 {s1_noise 0.0005}]

test params-changed-missing {a name that is not in the file fails} -body {
    galmo::model::changed [file join $cases model_ideal.params] [file join $here .. build tests params_changed x.params] {s1_noize 0.0}
} -returnCodes error -match glob -result {parameter s1_noize is not in*}

test dnl-ramp-overdrive {the ramp runs 1 % of the span past each end, evenly} -body {
    source [file join $here .. scripts sndr.tcl]
    set galmo::dnl::conversions 1000
    set ramp [galmo::dnl::ramp]
    set galmo::dnl::conversions 131072
    set step [expr {0.816 / 1000}]
    list [llength $ramp] [near [lindex $ramp 0] [expr {-0.408 + $step / 2}] 1e-12] \
        [near [lindex $ramp end] [expr {0.408 - $step / 2}] 1e-12] [near [expr {[lindex $ramp 1] - [lindex $ramp 0]}] $step 1e-12]
} -result {1000 1 1 1}

cleanupTests
