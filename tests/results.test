package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts results_table.tcl]
set cases [file join $here cases results]

test results-table {each row gets its limit, its corners in order and a star when missed} -body {
    galmo::results::table [file join $cases limits.toml] [file join $cases values.csv]
} -match glob -result {*   \* - Stage gain error (gain)
     - -2 to 2 %
     - 1.5
     - -2.5 \*
     - 0.25
   \* - Fine SNDR (stretch) (sndr)
     - at least 72 dB
     - 65.37 \*
     - 
     - 
}

test results-garbled {a value that is not a number fails} -body {
    galmo::results::table [file join $cases limits.toml] [file join $cases garbled.csv]
} -returnCodes error -match glob -result {value 'abc' of gain is not a number}

test results-missing-row {a row with no figure fails} -body {
    galmo::results::table [file join $cases limits.toml] [file join $cases values_short.csv]
} -returnCodes error -match glob -result {row sndr has no figure*}

test results-no-file {a missing values file fails} -body {
    galmo::results::table [file join $cases limits.toml] [file join $cases no_such.csv]
} -returnCodes error -match glob -result {no values file*}

cleanupTests
