# Transfer bench: seven fast conversions from -0.40 to +0.40 V, run side by side
source [file join [file dirname [info script]] measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set inputs {-0.4 -0.266667 -0.133333 0.0 0.133333 0.266667 0.4}

proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One deck a point: the sign-off header and netlist, then the conversion with
# its harness written in and the controller image named in full
proc point_deck {vin} {
    global root
    set body [slurp [file join $root benches conversion.inc]]
    set harness [slurp [file join $root benches channel_harness.inc]]
    set included [string map [list ".include benches/channel_harness.inc" $harness] $body]
    if {$included eq $body} {
        error "conversion.inc does not include the channel harness"
    }
    set body [string map [list {$ROOT} $root ".include circuits/" ".include $root/circuits/"] $included]
    return "transfer point at $vin V
.include [required SIGNOFF_HEADER]
.include [required SIGNOFF_NETLIST]
.param vin=$vin mode=0
$body
.end
"
}

proc finished {index channel} {
    global running failures logs
    append logs($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "point $index: ngspice failed: [string range $message 0 200]"
    }
    incr running -1
}

proc run_transfer {} {
    global inputs root running failures logs
    set folder [required SIGNOFF_DIR]
    set failures {}
    set running 0

    foreach vin $inputs index [lsearch -all $inputs *] {
        set point [file join $folder point$index]
        file mkdir $point
        spit [file join $point run.sp] [point_deck $vin]
        spit [file join $point .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs sourcepath = ( \$sourcepath '$root' )\n"
        set logs($index) ""
        set channel [open "|sh -c [list "cd '$point' && exec ngspice -b run.sp"] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $index $channel]
        incr running
    }
    while {$running > 0} {
        vwait running
    }

    # one log in input order, as the measurement reads it
    set combined ""
    foreach index [lsort -integer [array names logs]] {
        spit [file join $folder point$index run.log] $logs($index)
        append combined $logs($index)
    }
    spit [file join $folder run.log] $combined
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }

    set figures [galmo::transfer_figures [file join $folder run.log]]
    dict for {name value} $figures {
        puts [format "%s = %.5f" $name $value]
    }

    # node windows over all points
    set found [galmo::read_log [file join $folder run.log] {node1_cm_min node1_cm_max node2_cm_min node2_cm_max analog_uw}]
    foreach name {node1_cm_min node2_cm_min} {
        puts [format "%s = %.4f" $name [tcl::mathfunc::min {*}[dict get $found $name]]]
    }
    foreach name {node1_cm_max node2_cm_max} {
        puts [format "%s = %.4f" $name [tcl::mathfunc::max {*}[dict get $found $name]]]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch run_transfer message]} {
        puts stderr "transfer: $message"
        exit 1
    }
}
