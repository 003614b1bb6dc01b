# Reports of make model-check and make sndr-long, from the folders their runs leave
source [file join [file dirname [info script]] spice_jobs.tcl]

proc galmo::command_log {folder} {
    set path [file join $folder command.log]
    if {![file readable $path]} {
        error "no log at '$path'"
    }
    return [galmo::slurp $path]
}

proc galmo::csv_rows {path header} {
    if {![file readable $path]} {
        error "no file at '$path'"
    }
    set lines [split [string trim [galmo::slurp $path]] \n]
    if {[lindex $lines 0] ne $header} {
        error "'$path' does not start with '$header'"
    }
    return [lmap line [lrange $lines 1 end] {split $line ,}]
}

# model-check: the seven points and the agreement of one transfer run
proc galmo::model_check {folder} {
    set agreement [dict get [galmo::printed [command_log $folder] model_agreement_pct_fs] model_agreement_pct_fs]
    puts "input (V)   transistors (mV)   model (mV)"
    foreach row [csv_rows [file join $folder transfer.csv] vin_v,transistor_mv,model_mv] {
        lassign $row vin transistor model
        puts [format "%+8.4f   %+12.3f   %+10.3f" $vin $transistor $model]
    }
    puts [format "model agreement   %.4f %% FS (limit 0.1)" $agreement]
}

# sndr-long: one table in doc/ of every corner's SNDR against amplitude and DNL
proc galmo::sndr_long {folder out run} {
    set rows {}
    set dnl {}
    foreach corner {tt ss_cold ff_hot} {
        set place [file join $folder $corner]
        lappend rows {*}[csv_rows [file join $place sndr_amplitude.csv] corner,mode,amplitude_vpp,sndr_db]
        dict set dnl $corner [dict get [galmo::printed [command_log $place] dnl_lsb12] dnl_lsb12]
    }
    set csv [list corner,mode,amplitude_vpp,sndr_db]
    foreach row $rows {
        lappend csv [join $row ,]
    }
    galmo::spit [file join $out sndr_amplitude.csv] "[join $csv \n]\n"

    set text "SNDR and DNL on the model\n==========================\n\n"
    append text "These figures come from the model, with parameters from block runs of the extracted\nfirst stage and the other blocks' schematics at each corner ($run). A coherent sine of\n512 conversions is swept in amplitude, and the DNL comes from a fine-mode ramp of\n524288 conversions (128 a code) with the model's noise on, at 12 bits.\n\n"
    append text ".. list-table:: SNDR (dB) against amplitude\n   :header-rows: 1\n\n   * - Amplitude (V pp diff)\n"
    foreach corner {tt ss_cold ff_hot} {
        foreach mode {fine fast} {
            append text "     - $corner $mode\n"
        }
    }
    set amplitudes [lsort -real -unique [lmap row $rows {lindex $row 2}]]
    foreach amplitude $amplitudes {
        append text "   * - $amplitude\n"
        foreach corner {tt ss_cold ff_hot} {
            foreach mode {fine fast} {
                set value -
                foreach row $rows {
                    if {[lindex $row 0] eq $corner && [lindex $row 1] eq $mode && [lindex $row 2] == $amplitude} {
                        set value [format %.1f [lindex $row 3]]
                    }
                }
                append text "     - $value\n"
            }
        }
    }
    append text "\nAt full scale (0.8 V pp) the specification asks for 66 dB in fine mode and 56 dB in fast\nmode. The fine-mode DNL at 12 bits is [format %.3f [dict get $dnl tt]] LSB at tt, [format %.3f [dict get $dnl ss_cold]] LSB at ss_cold and\n[format %.3f [dict get $dnl ff_hot]] LSB at ff_hot, against the stretch goal of 0.5 LSB.\n"
    galmo::spit [file join $out sndr_long.rst] $text
    puts $text
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set status [catch {
        switch -- [lindex $argv 0] {
            model-check { galmo::model_check [lindex $argv 1] }
            sndr-long { galmo::sndr_long [lindex $argv 1] [lindex $argv 2] [lindex $argv 3] }
            default { error "usage: long_report.tcl model-check FOLDER | sndr-long FOLDER OUT RUN" }
        }
    } message]
    if {$status} {
        puts stderr "long_report: $message"
        exit 1
    }
}
