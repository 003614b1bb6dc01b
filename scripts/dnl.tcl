# DNL bench: a fine-mode ramp through the model, as a histogram at 12 bits
source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval galmo::dnl {
    variable bits 12
    # 32 conversions a code on average, with the model's noise on, so that the noise spreads
    # each input over its neighbouring codes as in a part; a count of n leaves about
    # 0.7/sqrt(n) LSB of scatter on each code
    variable conversions 131072
    variable low -0.4
    variable high 0.4
    # the first conversions of the ramp are held against Icarus
    variable checked 32
}

proc galmo::dnl::ramp {} {
    variable conversions
    variable low
    variable high
    set values {}
    for {set k 0} {$k < $conversions} {incr k} {
        lappend values [expr {$low + ($high - $low) * ($k + 0.5) / $conversions}]
    }
    return $values
}

# Fine-mode estimates of the ramp from the Verilator build, whose first codes are held
# against Icarus's; the noise runs through both in the same order
proc galmo::dnl::estimates {folder params} {
    variable conversions
    variable checked
    set ramp [lmap vin [ramp] {list 1 $vin}]
    set binary [galmo::model::build_fast [file join $folder verilated]]
    set codes [galmo::model::convert_fast $binary [file join $folder ramp] $params 1 $ramp]

    set sample [lrange $ramp 0 [expr {$checked - 1}]]
    set expected [lrange $codes 0 [expr {$checked - 1}]]
    set image [galmo::model::compile [file join $folder model]]
    set icarus [galmo::model::convert $image [file join $folder check] $params 1 $sample]
    if {$icarus ne $expected} {
        error "Verilator's codes differ from Icarus's on the same inputs"
    }
    return [lmap code $codes {galmo::code_volts $code 128}]
}

proc galmo::dnl::main {} {
    variable bits
    variable low
    variable high
    lassign [galmo::model::characterised] params
    set folder [galmo::required SIGNOFF_DIR]
    set rows {code,dnl_lsb}
    set worst 0.0
    set code 0
    foreach dnl [galmo::dnl_values [estimates $folder $params] $low $high $bits] {
        lappend rows [format "%d,%.4f" [incr code] $dnl]
        set worst [expr {max($worst, abs($dnl))}]
    }
    galmo::spit [file join $folder dnl.csv] "[join $rows \n]\n"
    puts [format "dnl_lsb12 = %.4f" $worst]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch galmo::dnl::main message]} {
        puts stderr "dnl: $message"
        exit 1
    }
}
