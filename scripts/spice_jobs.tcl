# Single-thread ngspice runs for the command benches, from a pool

namespace eval galmo {
    # Sign-off gives each bench run one core and never runs more ngspice processes than cores
    variable pool_size 1
}

proc galmo::required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc galmo::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc galmo::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A bench text with its harness written in and project paths made absolute
proc galmo::bench_text {root bench harness} {
    set body [slurp [file join $root $bench]]
    set inline [slurp [file join $root $harness]]
    set included [string map [list ".include $harness" $inline] $body]
    if {$included eq $body} {
        error "$bench does not include $harness"
    }
    return [string map [list {$ROOT} $root ".include circuits/" ".include $root/circuits/"] $included]
}

proc galmo::job_done {name channel} {
    variable job_places
    variable job_spans
    variable job_logs
    variable job_failures
    variable jobs_running
    variable job_started
    append job_logs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend job_failures "$name: [string range $message 0 200]"
    }
    lappend job_spans [list $name $job_started($name) [clock milliseconds]]
    set seconds [expr {([clock milliseconds] - $job_started($name)) / 1000.0}]
    spit [file join $job_places($name) run.log] $job_logs($name)
    spit [file join $job_places($name) run.time] "$seconds\n"
    incr jobs_running -1
}

proc galmo::job_start {name place} {
    variable job_places
    variable job_logs
    variable jobs_running
    variable job_started
    set job_logs($name) ""
    set job_places($name) $place
    set job_started($name) [clock milliseconds]
    set channel [open "|sh -c [list "cd '$place' && exec ngspice -b run.sp"] 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list galmo::job_done $name $channel]
    incr jobs_running
}

# Each job is a folder name and a deck text. ngspice runs once in each folder, at most
# pool_size at a time in the order given, and the logs come back as a dict by folder name.
# Each folder gets its run.log and wall time in seconds (run.time) as its run ends, so
# that a bench stopped by its time-out still leaves the runs it finished.
proc galmo::run_spice {folder jobs root} {
    variable pool_size
    variable job_places
    variable job_logs
    variable job_failures
    variable jobs_running
    variable job_started
    array unset job_logs
    array unset job_started
    array unset job_places
    variable job_spans {}
    set job_failures {}
    set jobs_running 0

    set waiting {}
    foreach {name deck} $jobs {
        set place [file join $folder $name]
        file mkdir $place
        spit [file join $place run.sp] $deck
        spit [file join $place .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs sourcepath = ( \$sourcepath '$root' )\n"
        lappend waiting $name $place
    }
    while {[llength $waiting] > 0 || $jobs_running > 0} {
        if {[llength $waiting] > 0 && $jobs_running < $pool_size} {
            job_start {*}[lrange $waiting 0 1]
            set waiting [lrange $waiting 2 end]
            continue
        }
        vwait galmo::jobs_running
    }

    set logs {}
    foreach {name deck} $jobs {
        dict set logs $name $job_logs($name)
    }
    if {[llength $job_failures] > 0} {
        error "ngspice failed: [join $job_failures \n]"
    }
    return $logs
}

# Values printed as "name = number"; every name asked for must be there exactly once
proc galmo::printed {log names} {
    set found {}
    foreach name $names {
        set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\\s*$" $log]
        if {[llength $values] != 2} {
            error "expected one line '$name = number', found [expr {[llength $values] / 2}]"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name = '$value' is not a number"
        }
        dict set found $name $value
    }
    return $found
}
