# SNDR bench: a coherently sampled full-scale sine through the model in both modes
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

proc galmo::sndr::main {} {
    lassign [galmo::model::characterised] params
    set folder [galmo::required SIGNOFF_DIR]
    set image [galmo::model::compile [file join $folder model]]
    set fine [measure $image [file join $folder fine] $params 1 11]
    set fast [measure $image [file join $folder fast] $params 0 12]
    file copy -force [file join $folder fine spectrum.csv] [file join $folder spectrum_fine.csv]
    puts [format "fine_db = %.3f" $fine]
    puts [format "fast_db = %.3f" $fast]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch galmo::sndr::main message]} {
        puts stderr "sndr: $message"
        exit 1
    }
}
