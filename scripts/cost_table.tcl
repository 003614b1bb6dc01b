# The sign-off's cost, bench by bench, from the records a signoff run leaves
package require json

namespace eval galmo::cost {
    # ngspice's /proc stat line, as the decks print it at their end
    variable stat_pattern {^\d+ \(ngspice\) }
}

proc galmo::cost::slurp {path} {
    if {![file readable $path]} {
        error "no record at '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc galmo::cost::ticks_per_second {} {
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks <= 0} {
        error "no clock tick rate from getconf CLK_TCK"
    }
    return $ticks
}

# Processor seconds of one ngspice run, from the last stat line in its log, or "" where
# the deck prints none
proc galmo::cost::processor_seconds {log ticks} {
    variable stat_pattern
    set text [slurp $log]
    set found ""
    foreach line [split $text \n] {
        if {[regexp $stat_pattern $line]} {
            set found $line
        }
    }
    if {$found eq ""} {
        return ""
    }
    # utime and stime are the 14th and 15th fields, counted past the bracketed name
    set fields [split [string trim [regsub $stat_pattern $found ""]] " "]
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    if {[llength $fields] < 13 || ![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "garbled stat line in '$log'"
    }
    return [expr {($user + $system) / double($ticks)}]
}

# Wall seconds from the start stamp to the newest file in a folder
proc galmo::cost::stamped_seconds {start folder} {
    if {![file exists $start]} {
        error "no record at '$start'"
    }
    set begun [file mtime $start]
    set ended [newest $folder]
    if {$ended < $begun} {
        error "'$folder' holds nothing written after '$start'"
    }
    return [expr {double($ended - $begun)}]
}

proc galmo::cost::newest {folder} {
    set latest 0
    foreach path [glob -nocomplain -directory $folder -types {f d} *] {
        if {[file isdirectory $path]} {
            set stamp [newest $path]
        } else {
            set stamp [file mtime $path]
        }
        if {$stamp > $latest} {
            set latest $stamp
        }
    }
    return $latest
}

# The runs of one point: a list of {seconds basis}, basis processor or wall
proc galmo::cost::point_runs {folder ticks} {
    if {[file exists [file join $folder command.log.cmd]]} {
        return [command_runs $folder $ticks]
    }
    set log [file join $folder run.log]
    if {![file exists [file join $folder run.log.cmd]] || ![file exists $log]} {
        error "no run.log and run.log.cmd in '$folder'"
    }
    set seconds [processor_seconds $log $ticks]
    if {$seconds ne ""} {
        return [list [list $seconds processor]]
    }
    return [list [list [stamped_seconds [file join $folder run.log.cmd] $folder] stamps]]
}

# A command bench counts its own ngspice runs, each in a folder with a run.sp. Without
# any, the step logs of a stock flow give its processor time, and failing those the
# command's span between its log stamps stands for one run.
proc galmo::cost::command_runs {folder ticks} {
    set decks [lsort [deck_folders $folder]]
    if {[llength $decks] == 0} {
        set seconds [step_seconds $folder]
        if {$seconds ne ""} {
            return [list [list $seconds processor]]
        }
        return [list [list [stamped_seconds [file join $folder command.log.cmd] $folder] stamps]]
    }
    set runs {}
    foreach deck $decks {
        set log [file join $deck run.log]
        if {![file exists $log]} {
            error "no run.log in '$deck'"
        }
        set seconds [processor_seconds $log $ticks]
        if {$seconds ne ""} {
            lappend runs [list $seconds processor]
            continue
        }
        set timed [string trim [slurp [file join $deck run.time]]]
        if {![string is double -strict $timed] || $timed < 0} {
            error "garbled run.time in '$deck'"
        }
        lappend runs [list $timed wall]
    }
    return $runs
}

# The stock flow ends each step's log with its own processor time. Only the logs in
# subfolders are read, because the flow's top log repeats those lines.
proc galmo::cost::step_seconds {folder} {
    set total ""
    foreach log [step_logs $folder 0] {
        foreach line [split [slurp $log] \n] {
            if {![string match "*CPU time:*" $line]} {
                continue
            }
            if {![regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} $line -> user system]
                    || ![string is double -strict $user] || ![string is double -strict $system]} {
                error "garbled step time in '$log'"
            }
            set total [expr {($total eq "" ? 0.0 : $total) + $user + $system}]
        }
    }
    return $total
}

proc galmo::cost::step_logs {folder depth} {
    set found {}
    if {$depth > 0} {
        set found [glob -nocomplain -directory $folder -types f *.log]
    }
    foreach path [glob -nocomplain -directory $folder -types d *] {
        lappend found {*}[step_logs $path [expr {$depth + 1}]]
    }
    return $found
}

proc galmo::cost::deck_folders {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types d *] {
        if {[file exists [file join $path run.sp]]} {
            lappend found $path
        }
        lappend found {*}[deck_folders $path]
    }
    return $found
}

# The report of a run: its name and the wall seconds of each check but spec
proc galmo::cost::report {folder} {
    set path [file join $folder report.json]
    if {[catch {::json::json2dict [slurp $path]} report]} {
        error "unreadable report '$path': $report"
    }
    if {![dict exists $report name] || ![dict exists $report checks]} {
        error "'$path' has no name or no checks"
    }
    set checks {}
    dict for {check record} [dict get $report checks] {
        if {![dict exists $record seconds]} {
            error "check $check in '$path' has no time"
        }
        set seconds [dict get $record seconds]
        if {![string is double -strict $seconds] || $seconds < 0} {
            error "check $check in '$path' has a garbled time '$seconds'"
        }
        dict set checks $check [list [dict get $record status] $seconds]
    }
    return [list [dict get $report name] $checks]
}

# Rows of one run folder: {name bench point runs seconds longest basis}, samples of a
# corner in one row
proc galmo::cost::rows {folder ticks} {
    lassign [report $folder] name checks
    set spec [file join $folder spec]
    if {[dict exists $checks spec] && ![file isdirectory $spec]} {
        error "the run of '$folder' judged spec but left no spec folder"
    }
    set rows {}
    foreach bench_folder [lsort [glob -nocomplain -directory $spec -types d *]] {
        set bench [file tail $bench_folder]
        set points {}
        foreach point_folder [lsort -dictionary [glob -nocomplain -directory $bench_folder -types d *]] {
            set point [regsub {_sample_\d+$} [file tail $point_folder] ""]
            dict lappend points $point {*}[point_runs $point_folder $ticks]
        }
        dict for {point runs} $points {
            lappend rows [row $name $bench $point $runs]
        }
    }
    return [list $name $checks $rows]
}

proc galmo::cost::row {name bench point runs} {
    set total 0.0
    set longest 0.0
    set bases {}
    foreach run $runs {
        lassign $run seconds basis
        set total [expr {$total + $seconds}]
        if {$seconds > $longest} {
            set longest $seconds
        }
        if {$basis ni $bases} {
            lappend bases $basis
        }
    }
    return [list $name $bench $point [llength $runs] $total $longest [lsort $bases]]
}

proc galmo::cost::minutes {seconds} {
    format %.1f [expr {$seconds / 60.0}]
}

proc galmo::cost::basis_text {bases} {
    set words {processor "processor" wall "wall, run.time" stamps "wall, log stamps"}
    set text {}
    foreach basis $bases {
        lappend text [dict get $words $basis]
    }
    return [join $text " and "]
}

# The whole document: a table of bench runs and one of the other checks
proc galmo::cost::document {run folders} {
    set ticks [ticks_per_second]
    set runs {}
    foreach folder $folders {
        lappend runs [rows $folder $ticks]
    }

    set text "Sign-off cost\n=============\n\n"
    append text "Generated by scripts/cost_table.tcl from [join $folders { and }] ($run); do not edit.\n\n"
    append text "Each ngspice run prints its own processor time (user and system, from /proc) at its end,\n"
    append text "and those times are added up here, as are the step times that the stock flow logs.\n"
    append text "Where a run printed none, its wall time stands in: from run.time for the decks of a\n"
    append text "command bench, or between the first and last stamps of its log folder. A wall time\n"
    append text "counts as one core. The other checks give the wall time that signoff records in\n"
    append text "report.json.\n\n"

    set grand 0.0
    append text ".. list-table:: Benches\n   :header-rows: 1\n\n"
    append text "   * - Configuration\n     - Bench\n     - Corner\n     - Runs\n     - Core-minutes\n     - Longest run (min)\n     - Basis\n"
    foreach entry $runs {
        lassign $entry name checks rows
        foreach row $rows {
            lassign $row name bench point count total longest bases
            set grand [expr {$grand + $total}]
            append text "   * - $name\n     - $bench\n     - $point\n     - $count\n"
            append text "     - [minutes $total]\n     - [minutes $longest]\n     - [basis_text $bases]\n"
        }
    }

    append text "\n.. list-table:: Other checks (wall time)\n   :header-rows: 1\n\n"
    append text "   * - Configuration\n     - Check\n     - Status\n     - Minutes\n"
    foreach entry $runs {
        lassign $entry name checks rows
        dict for {check record} $checks {
            if {$check eq "spec"} {
                continue
            }
            lassign $record status seconds
            set grand [expr {$grand + $seconds}]
            append text "   * - $name\n     - $check\n     - $status\n     - [minutes $seconds]\n"
        }
    }

    append text "\nTotal: [minutes $grand] core-minutes.\n"
    return $text
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set output ""
    if {[lindex $argv 0] eq "-o"} {
        set output [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: cost_table.tcl \[-o FILE\] RUN FOLDER ..."
        exit 1
    }
    if {[catch {galmo::cost::document [lindex $argv 0] [lrange $argv 1 end]} text]} {
        puts stderr "cost_table: $text"
        exit 1
    }

    # The file is written only once the whole table has been read.
    if {$output eq ""} {
        puts -nonewline $text
    } else {
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
    }
}
