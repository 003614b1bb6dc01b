# Conversion figures from channel bench logs

namespace eval galmo {
    variable full_scale 0.8
    variable step [expr {1.0 / 6.0}]
}

proc galmo::cycles {mode} {
    switch -- $mode {
        0 - fast { return 32 }
        1 - fine { return 128 }
        default { error "unknown mode '$mode'" }
    }
}

# Sum of T(n)^2 for n = 2..P, with T(n) = n(n-1)/2
proc galmo::scale {cycles} {
    if {![string is integer -strict $cycles] || $cycles < 2} {
        error "cycle count must be an integer of 2 or more, not '$cycles'"
    }
    set sum 0
    for {set n 2} {$n <= $cycles} {incr n} {
        set triangle [expr {$n * ($n - 1) / 2}]
        incr sum [expr {$triangle * $triangle}]
    }
    return $sum
}

proc galmo::code_volts {code cycles} {
    variable step
    if {![string is wide -strict $code]} {
        error "code '$code' is not an integer"
    }
    return [expr {$step * $code / double([scale $cycles])}]
}

proc galmo::error_pct_fs {code cycles vin} {
    variable full_scale
    if {![string is double -strict $vin]} {
        error "input '$vin' is not a number"
    }
    return [expr {100.0 * ([code_volts $code $cycles] - $vin) / $full_scale}]
}

# Largest deviation from the least-squares line, in % of full scale.
# Each point is {input output}, both in volts.
proc galmo::inl_pct_fs {points} {
    variable full_scale
    set count [llength $points]
    if {$count < 3} {
        error "a best-fit line needs 3 points or more, not $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "point '$point' is not an input and an output"
        }
        lassign $point x y
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                error "'$value' is not a number"
            }
        }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-18} {
        error "inputs do not spread, so no line fits"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set deviation [expr {abs($y - ($offset + $slope * $x))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# Every "name = value" line of a log, as a dict of value lists in log order.
# Lines with a known name and an unreadable value are an error, never skipped.
proc galmo::read_log {path names} {
    if {![file readable $path]} {
        error "no log at '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach name $names {
        dict set found $name {}
    }
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name rest]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        # ngspice's measure lines may add the time of the value (at=, from=, to=)
        if {![regexp {^(\S+)((\s+(at|from|to)=\s*\S+)*)$} $rest -> value]
                || ![string is double -strict $value]} {
            error "unreadable value '$rest' for $name in '$path'"
        }
        dict lappend found $name $value
    }
    return $found
}

proc galmo::only {found name} {
    set values [dict get $found $name]
    if {[llength $values] != 1} {
        error "expected one '$name' in the log, found [llength $values]"
    }
    return [lindex $values 0]
}

# Figures of one conversion: the log holds one code, its input and its mode
proc galmo::convert_figures {path} {
    set found [read_log $path {code vin mode}]
    set cycles [cycles [expr {int([only $found mode])}]]
    set code [only $found code]
    set vin [only $found vin]
    return [list error_pct_fs [error_pct_fs [expr {wide($code)}] $cycles $vin]]
}

# Figures of the transfer: the log holds as many codes as inputs, in order
proc galmo::transfer_figures {path} {
    set found [read_log $path {code vin mode}]
    set modes [lsort -unique [dict get $found mode]]
    if {[llength $modes] != 1} {
        error "expected one mode for every conversion, found '[dict get $found mode]'"
    }
    set cycles [cycles [expr {int([lindex $modes 0])}]]
    set codes [dict get $found code]
    set inputs [dict get $found vin]
    if {[llength $codes] != [llength $inputs]} {
        error "[llength $inputs] inputs but [llength $codes] codes in '$path'"
    }
    set points {}
    set worst_error 0.0
    foreach code $codes vin $inputs {
        set code [expr {wide($code)}]
        lappend points [list $vin [code_volts $code $cycles]]
        set error [error_pct_fs $code $cycles $vin]
        if {abs($error) > abs($worst_error)} {
            set worst_error $error
        }
    }
    return [list inl_pct_fs [inl_pct_fs $points] worst_error_pct_fs $worst_error]
}

# Largest difference between two sets of codes of the same inputs, as input estimates
# in % of full scale
proc galmo::agreement_pct_fs {codes other_codes cycles} {
    variable full_scale
    if {[llength $codes] != [llength $other_codes] || [llength $codes] == 0} {
        error "expected two equal, non-empty lists of codes, not [llength $codes] and [llength $other_codes]"
    }
    set worst 0.0
    foreach code $codes other $other_codes {
        set difference [expr {[code_volts $other $cycles] - [code_volts $code $cycles]}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    return [expr {100.0 * abs($worst) / $full_scale}]
}
