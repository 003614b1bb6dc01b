# Model runs in Icarus, and the figures taken from them
source [file join [file dirname [info script]] spice_jobs.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval galmo::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc galmo::model::compile {folder} {
    variable root
    file mkdir $folder
    set image [file join $folder model_tb.vvp]
    exec iverilog -g2012 -o $image [file join $root benches model_tb.sv] \
        [file join $root model galmo_model.sv] [file join $root rtl galmo_controller.sv] 2>@1
    return $image
}

# Codes of a list of conversions, each {mode vin}, from one run of the model's simulator
proc galmo::model::run {command folder params seed conversions} {
    file mkdir $folder
    set inputs [file join $folder inputs.txt]
    set lines {}
    foreach conversion $conversions {
        lassign $conversion mode vin
        lappend lines [format "%d %.9f" $mode $vin]
    }
    galmo::spit $inputs "[join $lines \n]\n"
    set log [file join $folder model.log]
    if {[catch {exec {*}$command +model_params=$params +model_seed=$seed +inputs=$inputs > $log 2>@1} message]} {
        error "model run failed: $message"
    }
    set text [galmo::slurp $log]
    if {[regexp -line {^(FATAL|ERROR|%Error|%Fatal).*$} $text line]} {
        error "model run failed: $line"
    }
    set codes [lmap {- code} [regexp -all -inline -line {^code = (-?\d+)$} $text] {set code}]
    if {[llength $codes] != [llength $conversions]} {
        error "model gave [llength $codes] codes for [llength $conversions] conversions"
    }
    return $codes
}

proc galmo::model::convert {image folder params seed conversions} {
    return [run [list vvp -n $image] $folder $params $seed $conversions]
}

# Power of each bin from 0 to N/2 of a real record, one-sided, unwindowed
proc galmo::spectrum {samples} {
    set count [llength $samples]
    if {$count < 16} {
        error "a spectrum needs 16 samples or more, not $count"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sample '$value' is not a number"
        }
    }
    set pi [expr {acos(-1.0)}]
    set powers {}
    for {set bin 0} {2 * $bin <= $count} {incr bin} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $samples {
            set phase [expr {2.0 * $pi * $bin * $n / $count}]
            set re [expr {$re + $value * cos($phase)}]
            set im [expr {$im - $value * sin($phase)}]
            incr n
        }
        set power [expr {$re * $re + $im * $im}]
        # DC and the Nyquist bin have no mirror, so they count half
        if {$bin == 0 || 2 * $bin == $count} {
            set power [expr {$power / 2.0}]
        }
        lappend powers $power
    }
    return $powers
}

# SNDR of a coherently sampled sine, in dB: the sine's bin against every other bin
# but DC. The record is not windowed, so the cycle count must be a whole number.
proc galmo::sndr_db {samples cycles} {
    set count [llength $samples]
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "the sine must complete a whole number of cycles below Nyquist, not '$cycles'"
    }
    set powers [spectrum $samples]
    set signal [lindex $powers $cycles]
    set rest 0.0
    foreach power [lrange $powers 1 end] bin [lsearch -all [lrange $powers 1 end] *] {
        if {$bin + 1 != $cycles} {
            set rest [expr {$rest + $power}]
        }
    }
    if {$rest <= 0.0} {
        error "no noise or distortion at all: the record cannot give an SNDR"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# DNL in LSB of each code of a ramp histogram at the given resolution over the span
# (low, high) in volts. The two end codes take the ramp's overflow, so they are left out,
# and the list starts at code 1.
proc galmo::dnl_values {values low high bits} {
    set levels [expr {1 << $bits}]
    set lsb [expr {($high - $low) / double($levels)}]
    if {[llength $values] < 4 * $levels} {
        error "a ramp histogram at $bits bits needs [expr {4 * $levels}] samples or more, not [llength $values]"
    }
    set hits [lrepeat $levels 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sample '$value' is not a number"
        }
        set code [expr {min($levels - 1, max(0, int(floor(($value - $low) / $lsb))))}]
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set inner [lrange $hits 1 end-1]
    set mean [expr {[tcl::mathop::+ {*}$inner] / double([llength $inner])}]
    return [lmap count $inner {expr {$count / $mean - 1.0}}]
}

# Largest |DNL| of the same histogram
proc galmo::dnl_lsb {values low high bits} {
    set worst 0.0
    foreach dnl [dnl_values $values $low $high $bits] {
        set worst [expr {max($worst, abs($dnl))}]
    }
    return $worst
}

# The same model in Verilator, for records too long for Icarus. Its first codes are
# held against Icarus's before it is used.
proc galmo::model::build_fast {folder} {
    variable root
    file mkdir $folder
    exec verilator --binary --timing --build-jobs 1 -Wno-fatal -Wno-lint -Wno-style \
        --top-module model_tb -Mdir $folder -o model_tb \
        [file join $root benches model_tb.sv] [file join $root model galmo_model.sv] \
        [file join $root rtl galmo_controller.sv] > [file join $folder build.log] 2>@1
    return [file join $folder model_tb]
}

proc galmo::model::convert_fast {binary folder params seed conversions} {
    return [run [list $binary] $folder $params $seed $conversions]
}

# The model's parameter files from a characterisation's logs, as characterised and with
# the noise off; the figures worth a glance are printed
proc galmo::model::parameter_files {folder logs} {
    set parameters [galmo::characterise::parameters $logs]
    galmo::characterise::write_parameters [file join $folder model.params] $parameters
    foreach stage {1 2} {
        set prefix s$stage
        # stage 2's refill ratio is the N side's stand-in, so it is not printed
        foreach name [lrange {gain cubic cs_over_cfg cs_over_cfgp} 0 end-[expr {$stage - 1}]] {
            puts [format "%s_%s = %.6g" $prefix $name [dict get $parameters ${prefix}_$name]]
        }
        foreach {name key scale} {noise_mv noise 1e3 fit_rms_mv rms 1e3 loss_pct loss 1e2 deferred_pct deferred 1e2 deferral_pct deferral 1e2} {
            puts [format "%s_%s = %.6g" $prefix $name [expr {$scale * [dict get $parameters ${prefix}_$key]}]]
        }
    }
    foreach name {s1_noise s2_noise q_noise} {
        dict set parameters $name 0.0
    }
    galmo::characterise::write_parameters [file join $folder model_quiet.params] $parameters
    return [list [file join $folder model.params] [file join $folder model_quiet.params]]
}

# A copy of a parameter file with some values replaced, each name required
proc galmo::model::changed {source path changes} {
    set lines [split [string trim [galmo::slurp $source]] \n]
    dict for {name value} $changes {
        set index [lsearch -glob $lines "$name *"]
        if {$index < 0} {
            error "parameter $name is not in $source"
        }
        lset lines $index [format "%s %.10g" $name $value]
    }
    galmo::spit $path "[join $lines \n]\n"
    return $path
}

# A characterisation at the bench's corner, and the model's parameter files from it
proc galmo::model::characterised {} {
    set folder [galmo::required SIGNOFF_DIR]
    set logs [galmo::run_spice $folder [galmo::characterise::jobs [galmo::required SIGNOFF_HEADER] \
        [galmo::required SIGNOFF_NETLIST]] $galmo::model::root]
    return [parameter_files $folder $logs]
}
