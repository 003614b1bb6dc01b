# Controller through the stock OpenROAD flow: violations and slacks at the slow and fast corners

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable design galmo_controller
    variable corners {slow fast}
    # RC rules of each corner: worst wiring with the slow cells, best with the fast ones
    variable rc_rules {slow max fast min}
}

proc flow::slurp {path} {
    if {![file isfile $path]} {
        error "no report '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc flow::required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc flow::count {text} {
    if {![regexp {^[0-9]+$} $text]} {
        error "unreadable count '$text'"
    }
    return [scan $text %d]
}

# Configuration

proc flow::fill_template {text fields} {
    set filled [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $filled field]} {
        error "template field $field is not filled in"
    }
    return $filled
}

proc flow::config_value {text name} {
    set values [regexp -all -inline -line "^export\\s+$name\\s*\\??=\\s*(.*?)\\s*$" $text]
    if {[llength $values] != 2} {
        error "expected one '$name' in the flow configuration, found [expr {[llength $values] / 2}]"
    }
    return [lindex $values 1]
}

# Routing reports
# The router writes an empty report when it ends clean, so every count is checked against the
# closing count of its log, and neither is taken alone.

proc flow::route_violations {report log} {
    set listed 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type:*" $line]} {
            incr listed
        } elseif {![regexp {^\s+(srcs:|bbox\s*=|comment:)} $line]} {
            error "unreadable line in the route report: '$line'"
        }
    }
    set counts [regexp -all -inline -line {Number of violations\s*=\s*(\S+?)\.?$} $log]
    if {[llength $counts] == 0} {
        error "the route log has no violation count"
    }
    set logged [count [lindex $counts end]]
    if {$logged != $listed} {
        error "the route log ends on $logged violations but its report lists $listed"
    }
    return $listed
}

proc flow::antenna_violations {report log} {
    set listed 0
    foreach line [split $report \n] {
        if {[string match "Net:*" $line]} {
            incr listed
        }
    }
    if {$listed == 0 && [string trim $report] ne ""} {
        error "the antenna report names no net"
    }
    set counts [regexp -all -inline -line {Found\s+(\S+)\s+net violations} $log]
    if {[llength $counts] == 0} {
        error "the route log has no antenna check"
    }
    set logged [count [lindex $counts end]]
    if {$logged != $listed} {
        error "the route log ends on $logged antenna nets but its report lists $listed"
    }
    return $listed
}

# Session output

proc flow::session_count {text name} {
    set values [regexp -all -inline -line "^$name = (.*)$" $text]
    if {[llength $values] != 2} {
        error "expected one '$name' in the session log, found [expr {[llength $values] / 2}]"
    }
    return [count [string trim [lindex $values 1]]]
}

# Worst slack of a path report, one path per group; kind is max (setup) or min (hold)
proc flow::worst_slack {text kind} {
    set types [regexp -all -inline -line {^Path Type:\s*(\S+)} $text]
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)} $text]
    set paths [expr {[llength $types] / 2}]
    if {$paths == 0} {
        error "no timing path in the report"
    }
    if {[llength $slacks] / 2 != $paths} {
        error "$paths paths but [expr {[llength $slacks] / 2}] slacks in the report"
    }
    foreach {line type} $types {
        if {$type ne $kind} {
            error "a $type path in a $kind report"
        }
    }
    set worst {}
    foreach {line slack} $slacks {
        # Plain decimals only: Tcl would take INF and NaN as numbers too
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $slack]} {
            error "unreadable slack '$slack'"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# openroad sessions on the final layout

proc flow::layout_script {odb} {
    return [string map [list @ODB@ $odb] {read_db @ODB@
set block [ord::get_db_block]

set unplaced 0
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        incr unplaced
    }
}

set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}

puts "unplaced_instances = $unplaced"
puts "unrouted_nets = $unrouted"
}]
}

# The hierarchical database names the cells of each operator "module/cell", which a SPEF
# read back does not resolve, so timing reads the flow's flat final DEF with those names joined
# by a dot.
proc flow::timing_script {lefs def sdc liberty rules spef setup hold} {
    set fields [list @DEF@ $def @SDC@ $sdc @LIBERTY@ $liberty @RULES@ $rules @SPEF@ $spef \
        @SETUP@ $setup @HOLD@ $hold]
    set text "read_liberty @LIBERTY@\n"
    foreach lef $lefs {
        append text "read_lef $lef\n"
    }
    append text {read_def @DEF@
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
    set name [$object getName]
    if {[string first / $name] >= 0} {
        $object rename [string map {/ .} $name]
    }
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
read_spef @SPEF@

set ::clock_tree_built 1
read_sdc @SDC@
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers without parasitics
# Outputs that drive nothing (spare adder outputs, the tree's dummy loads) have nothing to
# annotate, so only drivers with a load count.
set drivers [get_pins -quiet -hierarchical -filter "direction == output" *]
foreach port [get_ports -quiet -filter "direction == input" *] {
    lappend drivers [sta::get_port_pin $port]
}
set unannotated 0
foreach pin $drivers {
    # A pin on no net gives NULL rather than an empty list
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    set outputs [get_ports -quiet -of_objects $net -filter "direction == output"]
    if {[llength $loads] + [llength $outputs] == 0} {
        continue
    }
    if {![sta::parasitics_annotated $pin [sta::cmd_scene]]} {
        incr unannotated
    }
}
puts "unannotated_nets = $unannotated"

report_checks -path_delay max -group_path_count 1 -digits 4 > @SETUP@
report_checks -path_delay min -group_path_count 1 -digits 4 > @HOLD@
}
    return [string map $fields $text]
}

proc flow::openroad {script log} {
    if {[catch {exec openroad -no_init -exit -threads 1 $script > $log 2>@1} message]} {
        error "openroad failed on [file tail $script], see $log"
    }
    return [slurp $log]
}

# Figures of a finished flow in folder, from its filled configuration

proc flow::judge {folder config} {
    variable root
    variable design
    variable corners
    variable rc_rules

    set flow_home [required FLOW_HOME]
    set pdk_root [required PDK_ROOT]
    set stage [file join sky130hd $design base]
    set results [file join $folder results $stage]
    set reports [file join $folder reports $stage]
    set logs [file join $folder logs $stage]
    set odb [file join $results 6_final.odb]
    set def [file join $results 6_final.def]
    foreach path [list $odb $def] {
        if {![file isfile $path]} {
            error "the flow left no [file tail $path]"
        }
    }

    # Violations
    set route_log [slurp [file join $logs 5_2_route.log]]
    set violations [route_violations [slurp [file join $reports 5_route_drc.rpt]] $route_log]
    incr violations [antenna_violations [slurp [file join $reports drt_antennas.log]] $route_log]
    set script [file join $folder layout.tcl]
    spit $script [layout_script $odb]
    set text [openroad $script [file join $folder layout.log]]
    incr violations [session_count $text unplaced_instances]
    incr violations [session_count $text unrouted_nets]
    dict set figures violations $violations

    # Timing, one corner a session
    set platform [file join $flow_home platforms sky130hd lef]
    set lefs [list [file join $platform sky130_fd_sc_hd.tlef] [file join $platform sky130_fd_sc_hd_merged.lef]]
    set rules_folder [file join $pdk_root sky130A libs.tech openlane]
    foreach corner $corners {
        set name [string toupper $corner]_LIB_FILES
        set liberty [config_value $config $name]
        if {![file isfile $liberty]} {
            error "$name names a missing file '$liberty'"
        }
        set rules [file join $rules_folder rules.openrcx.sky130A.[dict get $rc_rules $corner].calibre]
        set setup [file join $folder setup_$corner.rpt]
        set hold [file join $folder hold_$corner.rpt]
        file delete $setup $hold
        set script [file join $folder timing_$corner.tcl]
        spit $script [timing_script $lefs $def [file join $root flow constraint.sdc] $liberty \
            $rules [file join $folder $corner.spef] $setup $hold]
        set text [openroad $script [file join $folder timing_$corner.log]]
        set unannotated [session_count $text unannotated_nets]
        if {$unannotated > 0} {
            error "$unannotated loaded nets have no parasitics at the $corner corner"
        }
        dict set figures setup_slack_${corner}_ns [worst_slack [slurp $setup] max]
        dict set figures hold_slack_${corner}_ns [worst_slack [slurp $hold] min]
    }
    return $figures
}

proc flow::run {} {
    variable root

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    set flow_home [required FLOW_HOME]
    set pdk_root [required PDK_ROOT]
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }

    # Configuration
    set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
    set config [fill_template [slurp [file join $root flow config.mk]] \
        [list @ROOT@ $root @WORK@ $folder @LIBERTY@ $liberty]]
    foreach name {logs objects reports results} {
        file delete -force [file join $folder $name]
    }
    file mkdir $folder
    spit [file join $folder config.mk] $config

    # Stock flow, to the final stage
    set log [file join $folder flow.log]
    set command [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $folder config.mk]]
    set ::env(TMPDIR) /tmp
    if {[catch {exec sh -c "cd [list $folder] && exec [join $command]" > $log 2>@1}]} {
        error "the flow failed, see $log"
    }

    set figures [judge $folder $config]
    foreach name {violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
        if {$name eq "violations"} {
            puts "violations = [dict get $figures violations]"
        } else {
            puts [format "%s = %.4f" $name [dict get $figures $name]]
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch flow::run message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
