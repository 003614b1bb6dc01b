package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts long_report.tcl]
set cases [file join $here cases]

test model-check {the report lists the points and the run's agreement} -body {
    galmo::model_check [file join $cases model_check]
} -match regexp -output {\+0\.4000\s+-0\.834\s+\+0\.500\n.*model agreement\s+0\.1776 % FS}

test model-check-header {a table with another header fails} -body {
    galmo::model_check [file join $cases model_check_garbled]
} -returnCodes error -match glob -result {*does not start with 'vin_v,transistor_mv,model_mv'}

test model-check-missing {a folder with no log fails} -body {
    galmo::model_check [file join $cases no_such_folder]
} -returnCodes error -match glob -result {no log at*}

cleanupTests
