# SNDR against input amplitude in both modes and the fine-mode DNL at 12 bits, on the model
source [file join [file dirname [info script]] sndr.tcl]

namespace eval galmo::sndr_long {
    # amplitudes as a share of the full 0.8 V peak-to-peak differential
    variable shares {0.001 0.003 0.01 0.03 0.1 0.3 0.5 0.7 0.9 1.0}
}

proc galmo::sndr_long::main {} {
    variable shares
    lassign [galmo::model::characterised] params
    set folder [galmo::required SIGNOFF_DIR]
    set image [galmo::model::compile [file join $folder model]]
    set corner [galmo::required SIGNOFF_CORNER]
    set full $galmo::sndr::amplitude

    set rows {corner,mode,amplitude_vpp,sndr_db}
    foreach share $shares {
        set galmo::sndr::amplitude [expr {$full * $share}]
        foreach mode {1 0} name {fine fast} seed {21 22} {
            set place [file join $folder [format "%s_%g" $name $share]]
            set sndr [galmo::sndr::measure $image $place $params $mode $seed]
            lappend rows [format "%s,%s,%.4f,%.3f" $corner $name [expr {2 * $galmo::sndr::amplitude}] $sndr]
            puts [format "%s_db_%g = %.3f" $name $share $sndr]
        }
    }
    set galmo::sndr::amplitude $full
    galmo::spit [file join $folder sndr_amplitude.csv] "[join $rows \n]\n"

    # DNL with 128 conversions a code
    set galmo::dnl::conversions 524288
    set estimates [galmo::dnl::estimates $folder $params]
    puts [format "dnl_lsb12 = %.4f" [galmo::dnl_lsb $estimates $galmo::dnl::low $galmo::dnl::high $galmo::dnl::bits]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch galmo::sndr_long::main message]} {
        puts stderr "sndr_long: $message"
        exit 1
    }
}
