package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts drawn_caps.tcl]

set cases [file join [file dirname [info script]] cases drawn_caps]
proc case {name} {
    set f [open [file join $::cases $name.spice]]
    set text [read $f]
    close $f
    return $text
}

test roles {each role's MIMs go to its own port, other devices and cells stay out} -body {
    set lines [lrange [split [drawn_caps::include [case half]] \n] 2 end]
} -result {{.subckt galmo_int1_drawn c1 c2 cint} {XC10 c1 0 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91} {XC11 c1 0 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91} {XC20 c2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=4} {XCI0 cint 0 sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35} {.ends galmo_int1_drawn}}

test by-name {a C1 unit wired to f_g is still drawn as C1} -body {
    string match "*XC10 c1 0 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91*" [drawn_caps::include [case c1_on_fg]]
} -result 1

test missing-role {a half without C2 fails} -body {
    drawn_caps::include [case no_c2]
} -returnCodes error -result {no sky130_fd_pr__cap_mim_m3_1 of role c2 (XC2*) in galmo_int1_half}

test other-model {a role drawn with another capacitor fails} -body {
    drawn_caps::include [case other_model]
} -returnCodes error -result {XCI0 of role cint is sky130_fd_pr__cap_mim_m3_2, not sky130_fd_pr__cap_mim_m3_1}

test garbled-size {a size that is not a number fails} -body {
    drawn_caps::include [case garbled_size]
} -returnCodes error -result {XC20 has no number for l}

test no-ends {a half without .ends fails} -body {
    drawn_caps::include [case no_ends]
} -returnCodes error -result {galmo_int1_half has no .ends}

test no-half {a netlist without the half fails} -body {
    drawn_caps::include [case no_half]
} -returnCodes error -result {expected one subcircuit galmo_int1_half, found 0}

test empty {an empty file fails} -body {
    drawn_caps::include ""
} -returnCodes error -result {expected one subcircuit galmo_int1_half, found 0}

cleanupTests
