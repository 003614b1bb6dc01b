# SNDR and DNL bench: a full-scale sine in both modes and a fine-mode ramp, on the model
source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval galmo::sndr {
    # 512 conversions and 31 sine cycles, coprime, so every conversion sees its own phase
    variable conversions 512
    variable cycles 31
    # 0.8 V peak-to-peak differential, the full input range, with no back-off
    variable amplitude 0.4
}

proc galmo::sndr::sine {} {
    variable conversions
    variable cycles
    variable amplitude
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set k 0} {$k < $conversions} {incr k} {
        lappend values [expr {$amplitude * sin(2.0 * $pi * $cycles * $k / $conversions)}]
    }
    return $values
}

# SNDR of one mode; the spectrum in dBFS is written beside it
proc galmo::sndr::measure {image folder params mode seed} {
    variable cycles
    variable amplitude
    variable conversions
    set sine [sine]
    set codes [galmo::model::convert $image $folder $params $seed [lmap vin $sine {list $mode $vin}]]
    set estimates [lmap code $codes {galmo::code_volts $code [galmo::cycles $mode]}]
    set full [expr {($amplitude * $conversions / 2.0) ** 2}]
    set rows {bin,power_dbfs}
    foreach power [galmo::spectrum $estimates] bin [lsearch -all [galmo::spectrum $estimates] *] {
        lappend rows [format "%d,%.3f" $bin [expr {10.0 * log10(max($power, 1e-30) / $full)}]]
    }
    galmo::spit [file join $folder spectrum.csv] "[join $rows \n]\n"
    return [galmo::sndr_db $estimates $cycles]
}

namespace eval galmo::dnl {
    variable bits 12
    # 32 conversions a code on average, with the model's noise on, so that the noise spreads
    # each input over its neighbouring codes as in a part; a count of n leaves about
    # 0.7/sqrt(n) LSB of scatter on each code
    variable conversions 131072
    variable low -0.4
    variable high 0.4
    # The ramp runs 1 % of the span past each end, so that every code of the histogram is
    # reached with a gain error of up to 2 %; the two end codes take the overflow and are
    # left out. A ramp that stopped at +-0.4 V left the end codes of a channel with a 0.2 %
    # low gain empty, which read as a DNL of -1.
    variable overdrive 0.01
    # the first conversions of the ramp are held against Icarus
    variable checked 32
}

proc galmo::dnl::ramp {} {
    variable conversions
    variable low
    variable high
    variable overdrive
    set margin [expr {$overdrive * ($high - $low)}]
    set start [expr {$low - $margin}]
    set span [expr {$high - $low + 2 * $margin}]
    set values {}
    for {set k 0} {$k < $conversions} {incr k} {
        lappend values [expr {$start + $span * ($k + 0.5) / $conversions}]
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

# Largest |DNL| at 12 bits, with every code's DNL written to dnl.csv in the folder
proc galmo::dnl::measure {folder params} {
    variable bits
    variable low
    variable high
    set rows {code,dnl_lsb}
    set worst 0.0
    set code 0
    foreach dnl [galmo::dnl_values [estimates $folder $params] $low $high $bits] {
        lappend rows [format "%d,%.4f" [incr code] $dnl]
        set worst [expr {max($worst, abs($dnl))}]
    }
    galmo::spit [file join $folder dnl.csv] "[join $rows \n]\n"
    return $worst
}

# One characterisation serves every figure. The fine-mode SNDR is taken again with the
# first stage's noise off, on the same seed, to show the floor that the rest leaves.
proc galmo::sndr::main {} {
    lassign [galmo::model::characterised] params
    set folder [galmo::required SIGNOFF_DIR]
    set image [galmo::model::compile [file join $folder model]]
    set fine [measure $image [file join $folder fine] $params 1 11]
    set fast [measure $image [file join $folder fast] $params 0 12]
    file copy -force [file join $folder fine spectrum.csv] [file join $folder spectrum_fine.csv]
    set quiet_params [galmo::model::changed $params [file join $folder model_s1_quiet.params] {s1_noise 0.0}]
    set quiet [measure $image [file join $folder fine_s1_quiet] $quiet_params 1 11]
    set dnl [galmo::dnl::measure $folder $params]
    puts [format "fine_db = %.3f" $fine]
    puts [format "fast_db = %.3f" $fast]
    puts [format "fine_s1_quiet_db = %.3f" $quiet]
    puts [format "dnl_lsb12 = %.4f" $dnl]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch galmo::sndr::main message]} {
        puts stderr "sndr: $message"
        exit 1
    }
}
