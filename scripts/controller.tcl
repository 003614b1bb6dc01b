# Controller bench: galmo_controller around galmo_model in Icarus, with its reset test

namespace eval controller {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {checks failures reset_unknowns}
    variable seed 1
}

proc controller::slurp {path} {
    if {![file readable $path]} {
        error "no log at '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The three counts of a bench log, as a dict. A $fatal, or a count that is missing, repeated or
# not a plain decimal number, is an error.
proc controller::counts {path} {
    variable names
    set text [slurp $path]
    if {[regexp -line {^FATAL:.*$} $text line]} {
        error "the bench stopped in '$path': $line"
    }
    set counts [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name\\s*=.*$" $text]
        if {[llength $lines] != 1} {
            error "expected one '$name' line in '$path', found [llength $lines]"
        }
        set line [lindex $lines 0]
        if {![regexp "^$name\\s*=\\s*(\\d+)\\s*$" $line -> value]} {
            error "unreadable count '$line' in '$path'"
        }
        dict set counts $name [scan $value %lld]
    }
    return $counts
}

proc controller::run {} {
    variable root
    variable names
    variable seed

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build controller]
    }
    file mkdir $folder
    set image [file join $folder controller_tb.vvp]
    set log [file join $folder run.log]
    file delete -force $image $log

    # build
    set sources {}
    foreach source {benches/controller_tb.sv model/galmo_model.sv rtl/galmo_controller.sv} {
        lappend sources [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -I [file join $root benches] -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }

    # run
    set params [file join $root tests cases model_ideal.params]
    set status [catch {
        exec vvp -n $image +model_params=$params +model_seed=$seed >& $log
    } message]
    if {[file readable $log]} {
        foreach line [split [slurp $log] \n] {
            if {[regexp {^(FAIL|FATAL|reset test:)} $line]} {
                puts stderr $line
            }
        }
    }
    if {$status} {
        error "vvp failed: $message"
    }

    set counts [counts $log]
    foreach name $names {
        puts "$name = [dict get $counts $name]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch controller::run message]} {
        puts stderr "controller: $message"
        exit 1
    }
}
