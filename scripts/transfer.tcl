# Transfer bench: seven fast conversions from -0.40 to +0.40 V on transistors and on the model
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set inputs {-0.4 -0.266667 -0.133333 0.0 0.133333 0.266667 0.4}

# One deck a point: the sign-off header and netlist, then the conversion with
# its harness written in and the controller image named in full
proc point_deck {vin} {
    global root
    set body [galmo::bench_text $root benches/conversion.inc benches/channel_harness.inc]
    return "transfer point at $vin V
.include [galmo::required SIGNOFF_HEADER]
.include [galmo::required SIGNOFF_NETLIST]
.param vin=$vin mode=0
$body
.end
"
}

proc run_transfer {} {
    global inputs root
    set folder [galmo::required SIGNOFF_DIR]
    set header [galmo::required SIGNOFF_HEADER]
    set netlist [galmo::required SIGNOFF_NETLIST]

    # The characterisation and its fits come ahead of the seven conversions, so that a
    # deck or fit that fails stops the bench early
    set logs [galmo::run_spice $folder [galmo::characterise::jobs $header $netlist] $root]
    lassign [galmo::model::parameter_files $folder $logs] - quiet
    set jobs {}
    foreach vin $inputs index [lsearch -all $inputs *] {
        lappend jobs point$index [point_deck $vin]
    }
    set logs [galmo::run_spice $folder $jobs $root]

    # one log in input order, as the measurement reads it
    set combined ""
    foreach index [lsearch -all $inputs *] {
        append combined [dict get $logs point$index]
    }
    galmo::spit [file join $folder run.log] $combined
    set figures [galmo::transfer_figures [file join $folder run.log]]
    dict for {name value} $figures {
        puts [format "%s = %.5f" $name $value]
    }

    # node windows over all points
    set found [galmo::read_log [file join $folder run.log] {node1_cm_min node1_cm_max node2_cm_min node2_cm_max analog_uw code}]
    foreach name {node1_cm_min node2_cm_min} {
        puts [format "%s = %.4f" $name [tcl::mathfunc::min {*}[dict get $found $name]]]
    }
    foreach name {node1_cm_max node2_cm_max} {
        puts [format "%s = %.4f" $name [tcl::mathfunc::max {*}[dict get $found $name]]]
    }

    # The model on the same seven inputs, with its noise off, because the transistor runs
    # are noiseless
    set image [galmo::model::compile [file join $folder model]]
    set model_codes [galmo::model::convert $image [file join $folder model] $quiet 1 [lmap vin $inputs {list 0 $vin}]]
    set codes [dict get $found code]
    puts [format "model_agreement_pct_fs = %.5f" [galmo::agreement_pct_fs $codes $model_codes 32]]

    set rows [list vin_v,transistor_mv,model_mv]
    foreach vin $inputs code $codes model_code $model_codes {
        lappend rows [format "%.6f,%.4f,%.4f" $vin [expr {1e3 * ([galmo::code_volts $code 32] - $vin)}] \
            [expr {1e3 * ([galmo::code_volts $model_code 32] - $vin)}]]
    }
    galmo::spit [file join $folder transfer.csv] "[join $rows \n]\n"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch run_transfer message]} {
        puts stderr "transfer: $message"
        exit 1
    }
}
