# Layout of galmo_int1 from circuits/galmo_int1.spice, written to build/core (make core)

# MIM array plan
# Rows 0 to 4 of the core are written here. Rows 5 to 9 are their point mirror with the
# sides exchanged, so every unit of the + side has its twin of the - side at the mirrored
# slot. A ring of dummies surrounds the core. "--" is a spare slot, drawn as a dummy.
# C1 and C2 of a half sit together in rows 3 to 6 next to their own trunks, because v_f
# floats and every fF on it is lost from the sampling capacitance. The units of the
# common charge (DAC, background, refill, trim) hold the middle columns.
set array_plan {
    {CI+ CI+ CI+ CR+ CR- CR+ CR- CI- CI- CI-}
    {CI+ CI+ CI+ UB+ CF+ CF- UB- CI- CI- CI-}
    {CY+ CI+ --  U0+ UB- UB+ U1- --  --  CY-}
    {C1+ C2+ C1+ CR- U2+ UT- CR+ C1- C2- C1-}
    {C2+ C1+ C2+ --  CR+ CF- C1- C2- C1- C2-}
}

# MIM roles: the instances on the + side and on the - side
# A role takes every unit of an instance whose name starts with the path given. A MIM
# without a role goes into a spare slot.
set mim_roles {
    C1 {XP.XC1 XN.XC1}
    C2 {XP.XC2 XN.XC2}
    CY {XP.XCY XN.XCY}
    U0 {XP.XU0 XN.XU0}
    U1 {XP.XU1 XN.XU1}
    U2 {XP.XU2 XN.XU2}
    UB {XP.XUB XN.XUB}
    UT {XP.XUT XN.XUT}
    CR {XP.XCR XN.XCR}
    CF {XP.XCF XN.XCF}
    CI {XP.XCI XN.XCI}
}

# Device rows of the + side, from the outer edge towards the array
# The - side is the mirror image, with XN for XP and XBN for XBP. A device with no twin
# leaves its mirror slot empty. A device missing here goes into an extra row at the bottom.
# Each bootstrap takes two rows, its gate drivers above and the devices on its gate below,
# so that the boosted gate is one track between them. The v_f clamp ends row 2, level with
# the C1 and C2 units, so that v_f stays short.
set device_rows {
    {XP.XPRE XP.XMT XP.XSP XP.XSE XP.XMC XP.XRN}
    {XP.XU0N XP.XU1N XP.XU2N XP.XUBN XP.XUTN XP.XURN}
    {XP.XU0P XP.XU1P XP.XU2P XP.XUBP XP.XUTP XP.XURP XP.XRP XP.XKN XP.XKP}
    {XP.XPPRE XP.XMTP XP.XPSP XP.XPSE XP.XMCP}
    {XBP.XON XBP.XOC XBP.XOF XBP.XCB XBP.XBB XBP.XXK}
    {XP.XTN XBP.XBT XBP.XXH XBP.XXL XBP.XINA XBP.XINB}
    {XBJ.XON XBJ.XOC XBJ.XOF XBJ.XCB XBJ.XBB XBJ.XXK}
    {XJN XBJ.XBT XBJ.XXH XBJ.XXL XBJ.XINA XBJ.XINB}
}
set twins {XP XN XBP XBN}

# Grid, in um
# The dummies take the size of the DAC unit. The pitch keeps a MIM 1.34 um from the next
# slot's metal3 (capm.11), which allows units of up to 7 um.
set unit_instance XP.XU0
set unit_limit 7.0
set unit_pitch 10.0
set cap_track_pitch 1.0
set dev_track_pitch 0.8
set trunk_pitch 1.0
set device_gap 1.6
set finger_limit 20.0

file mkdir build/core/mag

# Netlist reader
proc read_subckts {text} {
    regsub -all {\n\+} $text " " text
    set cells {}
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set cells $name pins [lrange $words 2 end]
                dict set cells $name devices {}
            }
            .ends { set name "" }
            x* {
                if {$name eq ""} continue
                set params {}
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} {
                        lassign [split $word =] key value
                        dict set params $key $value
                    } else {
                        lappend nodes $word
                    }
                }
                set devices [dict get $cells $name devices]
                lappend devices [list [lindex $words 0] [lindex $nodes end] [lrange $nodes 0 end-1] $params]
                dict set cells $name devices $devices
            }
        }
    }
    return $cells
}

# Flat device list: path, model, nets, parameters
# Inner nets are named after their instance path (xp_vf for vf in XP).
proc flatten {cells cell prefix netmap} {
    set flat {}
    foreach device [dict get $cells $cell devices] {
        lassign $device name model nodes params
        set nets {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets [string tolower [string map {. _} "$prefix.$node"]]
            }
        }
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[dict exists $cells $model]} {
            lappend flat {*}[flatten $cells $model $path \
                [dict create {*}[concat {*}[lmap pin [dict get $cells $model pins] net $nets {list $pin $net}]]]]
        } else {
            lappend flat [list $path $model $nets $params]
        }
    }
    return $flat
}

set f [open circuits/galmo_int1.spice]
set source [read $f]
close $f
set cells [read_subckts $source]
set top_pins [dict get $cells galmo_int1 pins]
set top_map {}
foreach pin $top_pins {dict set top_map $pin $pin}
set flat [flatten $cells galmo_int1 "" $top_map]

# Side of a path: - for the twins' instances, + for the rest
proc path_side {path} {
    set group [lindex [split $path .] 0]
    return [expr {$group in [lmap {a b} $::twins {set b}] ? "-" : "+"}]
}
proc twin_path {path} {
    set parts [split $path .]
    set pairs [concat $::twins [lreverse $::twins]]
    if {![dict exists $pairs [lindex $parts 0]]} {return ""}
    return [join [lreplace $parts 0 0 [dict get $pairs [lindex $parts 0]]] .]
}

# MIM units: every MIM instance takes one slot and is drawn at its own size
set units {}
# A MIM listed in device_rows is drawn there, beside its switches.
set devices {}
set listed [concat {*}$device_rows]
foreach device $flat {
    lassign $device path model nets params
    if {![string match *cap_mim* $model] || $path in $listed || [twin_path $path] in $listed} {
        dict set devices $path $device
        continue
    }
    set role ""
    set sign ""
    set best 0
    dict for {key paths} $mim_roles {
        foreach rolepath $paths s {+ -} {
            if {[string match $rolepath* $path] && [string length $rolepath] > $best} {
                set role $key
                set sign $s
                set best [string length $rolepath]
            }
        }
    }
    if {$role eq ""} {
        set role [lindex [split $path .] end]
        set sign [path_side $path]
    }
    set w [dict get $params w]
    set l [dict get $params l]
    if {$w > $unit_limit || $l > $unit_limit} {error "MIM $path ($w by $l um) is larger than a slot takes"}
    dict lappend units "$role$sign" [list $nets $w $l]
    if {[string match $unit_instance $path]} {set unit_side $w}
}
if {![info exists unit_side]} {error "no DAC unit $unit_instance in the schematic"}

# Full array plan
set plan {}
foreach row $array_plan {lappend plan $row}
for {set r [expr {[llength $array_plan] - 1}]} {$r >= 0} {incr r -1} {
    set mirrored {}
    foreach token [lreverse [lindex $array_plan $r]] {
        switch -glob -- $token {
            *+ {lappend mirrored "[string range $token 0 end-1]-"}
            *- {
                if {$token eq "--"} {lappend mirrored --} else {
                    lappend mirrored "[string range $token 0 end-1]+"
                }
            }
            default {error "array plan token $token has no side"}
        }
    }
    lappend plan $mirrored
}
set rows [llength $plan]
set columns [llength [lindex $plan 0]]

# Each slot takes the plates of one unit. Units left over go into spare slots, and slots
# left over become dummies.
set slots {}
set left $units
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set token [lindex $plan $r $c]
        if {$token eq "--"} continue
        if {![dict exists $left $token] || [llength [dict get $left $token]] == 0} {
            puts "note: no unit left for the $token slot in row $r, column $c, so it is a dummy"
            lset plan $r $c --
            continue
        }
        dict set slots "$r $c" [lindex [dict get $left $token] 0]
        dict set left $token [lrange [dict get $left $token] 1 end]
    }
}
dict for {token rest} $left {
    foreach unit $rest {
        set found 0
        for {set r 0} {$r < $rows && !$found} {incr r} {
            for {set c 0} {$c < $columns && !$found} {incr c} {
                if {[lindex $plan $r $c] eq "--" && ![dict exists $slots "$r $c"]} {
                    dict set slots "$r $c" $unit
                    lset plan $r $c $token
                    set found 1
                }
            }
        }
        if {!$found} {error "no spare slot left for $token"}
        puts "note: $token placed in a spare slot"
    }
}

# Drawing helpers, all in um
proc um {value} {return [format %.3fum $value]}
proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc paint_at {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc grid {value} {return [expr {round($value * 100) / 100.0}]}

# Rectangles of a saved cell by layer, in um
proc cell_rects {path} {
    set rects {}
    set layer ""
    foreach line [split [read [set f [open $path]]] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $f
    return $rects
}

# Magic saves cells in the working folder, so the run stays in the output folder from here on
cd build/core/mag

# Generated cells
proc make_cell {generator args} {
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    load $name
    save $name
    return $name
}

# MIM cells by size, with the x of the top plate and of the bottom plate's metal4 strip
# and the lowest y of each
set mim_cells {}
proc mim_cell {w l} {
    global mim_cells
    if {[dict exists $mim_cells "$w $l"]} {return [dict get $mim_cells "$w $l"]}
    set name [make_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set rects [cell_rects $name.mag]
    lassign [lindex [dict get $rects mimcapcontact] 0] x1 y1 x2 y2
    set top [list [expr {($x1 + $x2) / 2}] $y1]
    lassign [lindex [dict get $rects via3] 0] x1 y1 x2 y2
    set bottom [list [expr {($x1 + $x2) / 2}] $y1]
    set info [list $name $top $bottom]
    dict set mim_cells "$w $l" $info
    return $info
}

# Device cells and their terminals (gate up, drain and source down, body at the lower corner)
set device_info {}
proc device_cell {model params} {
    global device_info
    set w [dict get $params w]
    set l [dict get $params l]
    set key "$model $w $l"
    if {[dict exists $device_info $key]} {return [dict get $device_info $key]}
    if {[string match *cap_mim* $model]} {
        lassign [mim_cell $w $l] name top bottom
        load $name
        select top cell
        lassign [lmap v [box values] {expr {$v * 0.005}}] x1 y1 x2 y2
        select clear
        set keepout 1.0
        set info [dict create cell $name mim 1 top $top bottom $bottom \
            bbox [list [expr {$x1 - $keepout}] [expr {$y1 - $keepout}] [expr {$x2 + $keepout}] [expr {$y2 + $keepout}]]]
        dict set device_info $key $info
        return $info
    }
    set name [make_cell $model w $w l $l nf 1 botc 0]
    set rects [cell_rects $name.mag]
    set contacts [lsort -real -index 1 [dict get $rects viali]]
    set gate [lindex $contacts end]
    set sides [lsort -real -index 0 [lrange $contacts 0 end-1]]
    set ring {}
    foreach layer {locali psubdiffcont nsubdiffcont} {
        if {[dict exists $rects $layer]} {lappend ring {*}[dict get $rects $layer]}
    }
    set xlo [tcl::mathfunc::min {*}[lmap r $ring {lindex $r 0}]]
    set xhi [tcl::mathfunc::max {*}[lmap r $ring {lindex $r 2}]]
    set ylo [tcl::mathfunc::min {*}[lmap r $ring {lindex $r 1}]]
    load $name
    select top cell
    set bbox [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    set info [dict create cell $name mim 0 bbox $bbox \
        left [list [expr {([lindex $sides 0 0] + [lindex $sides 0 2]) / 2}] [lindex $sides 0 1]] \
        right [list [expr {([lindex $sides 1 0] + [lindex $sides 1 2]) / 2}] [lindex $sides 1 1]] \
        gate [list [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}] [lindex $gate 3]] \
        ring [list $xlo $xhi $ylo]]
    dict set device_info $key $info
    return $info
}

mim_cell $unit_side $unit_side
dict for {token list} $units {
    foreach unit $list {mim_cell [lindex $unit 1] [lindex $unit 2]}
}

cellname create galmo_int1
load galmo_int1
box values 0 0 0 0
drc off

# Placed instance bounding box in um
proc place {cell x y} {
    set instance [getcell $cell child 0 0 parent [um $x] [um $y]]
    select cell $instance
    set bbox [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    return $bbox
}

# Device rows, with the extra row for devices not listed
set extra {}
foreach path [dict keys $devices] {
    if {[path_side $path] eq "+" && $path ni $listed} {lappend extra $path}
}
foreach path $listed {
    if {![dict exists $devices $path]} {
        puts "note: $path is not in the schematic"
        set device_rows [lmap row $device_rows {lsearch -all -inline -not -exact $row $path}]
    }
}
if {[llength $extra]} {
    puts "note: devices placed in an extra row: $extra"
    lappend device_rows $extra
}

# Wide transistors are drawn as parallel fingers, each a device of its own
set expanded {}
foreach row $device_rows {
    set entries {}
    foreach path $row {
        lassign [dict get $devices $path] - model nets params
        set w [dict get $params w]
        if {[string match *cap_mim* $model] || $w <= $finger_limit} {
            lappend entries $path
            continue
        }
        set count [expr {int(ceil($w / $finger_limit))}]
        foreach copy [list $path [twin_path $path]] {
            if {$copy eq "" || ![dict exists $devices $copy]} continue
            lassign [dict get $devices $copy] - model nets params
            for {set i 0} {$i < $count} {incr i} {
                dict set devices "$copy#$i" [list "$copy#$i" $model $nets \
                    [dict replace $params w [format %.3f [expr {double($w) / $count}]]]]
            }
            dict unset devices $copy
        }
        for {set i 0} {$i < $count} {incr i} {lappend entries "$path#$i"}
    }
    lappend expanded $entries
}
set device_rows $expanded

# Device on a side for an entry of the + rows ("" where it has no twin)
proc side_device {side path} {
    global devices
    if {$side eq "-"} {set path [twin_path $path]}
    if {$path eq "" || ![dict exists $devices $path]} {return ""}
    return [dict get $devices $path]
}

# Row widths and heights, so that both sides share one grid
set row_sizes {}
foreach row $device_rows {
    set width 0
    set height 0
    foreach path $row {
        set device [side_device + $path]
        set info [device_cell [lindex $device 1] [lindex $device 3]]
        set bbox [dict get $info bbox]
        set width [expr {$width + [lindex $bbox 2] - [lindex $bbox 0] + $device_gap}]
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
    }
    lappend row_sizes [list $width $height]
}
load galmo_int1
set side_width [tcl::mathfunc::max {*}[lmap size $row_sizes {lindex $size 0}]]
set row_count [llength $device_rows]

# Net lists of the device channels: channel i lies above device row i
# It takes the gates of row i and the drains, sources and bodies of row i-1. One net met from
# both sides gets a single track at the border between the two groups, so that a bootstrapped
# gate stays on one short track.
set device_channel_nets {}
for {set i 0} {$i <= $row_count} {incr i} {
    foreach side {+ -} {
        set upper {}
        set lower {}
        if {$i > 0} {
            foreach path [lindex $device_rows [expr {$i - 1}]] {
                set device [side_device $side $path]
                if {$device eq ""} continue
                lassign [lindex $device 2] drain gate source body
                set nets [list $drain $source $body]
                if {[string match *cap_mim* [lindex $device 1]]} {set nets [lindex $device 2]}
                foreach net $nets {
                    if {$net ni $upper} {lappend upper $net}
                }
            }
        }
        if {$i < $row_count} {
            foreach path [lindex $device_rows $i] {
                set device [side_device $side $path]
                if {$device eq "" || [string match *cap_mim* [lindex $device 1]]} continue
                set gate [lindex $device 2 1]
                if {$gate ni $lower} {lappend lower $gate}
            }
        }
        set both [lsearch -all -inline -exact -not [lmap net $lower {expr {$net in $upper ? $net : ""}}] ""]
        if {[llength $both]} {
            set net [lindex $both 0]
            set upper [concat [lsearch -all -inline -exact -not $upper $net] [list $net]]
            set lower [lsearch -all -inline -exact -not $lower $net]
        }
        dict set device_channel_nets "$side $i" [list $upper $lower]
    }
}

# Array channel nets: channel r lies below array row r (rows -1 and $rows are dummies)
proc slot_unit {r c} {
    global slots unit_side
    if {[dict exists $slots "$r $c"]} {return [dict get $slots "$r $c"]}
    return [list {vssa vssa} $unit_side $unit_side]
}
# The + side's tracks come first and the - side's last, with vssa between them as a shield.
set array_channel_nets {}
for {set r -1} {$r <= $rows} {incr r} {
    set plus {}
    set minus {}
    for {set c -1} {$c <= $columns} {incr c} {
        set token [expr {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns ? "--" : [lindex $plan $r $c]}]
        foreach net [lindex [slot_unit $r $c] 0] {
            if {$net eq "vssa"} continue
            if {[string match *- $token] && $token ne "--"} {
                if {$net ni $minus} {lappend minus $net}
            } elseif {$net ni $plus} {
                lappend plus $net
            }
        }
    }
    dict set array_channel_nets $r [concat $plus vssa $minus]
}

# Sides of the array units on each net, whose array trunks they use
set array_sides {vssa {+ -}}
dict for {key unit} $slots {
    lassign $key r c
    set nets [lindex $unit 0]
    set side [expr {[string match *- [lindex $plan $r $c]] ? "-" : "+"}]
    foreach net $nets {
        if {![dict exists $array_sides $net] || $side ni [dict get $array_sides $net]} {
            dict lappend array_sides $net $side
        }
    }
}

# Trunk banks: on each side one bank for the device tracks and one for the array tracks
set banks {}
foreach key {"+ dev" "- dev" "+ cap" "- cap"} {dict set banks $key {}}
dict for {r nets} $array_channel_nets {
    foreach net $nets {
        foreach side [dict get $array_sides $net] {
            if {$net ni [dict get $banks "$side cap"]} {dict lappend banks "$side cap" $net}
        }
    }
}

# A device net whose stubs all meet on one track needs no trunk
set device_track_count {}
dict for {key lists} $device_channel_nets {
    foreach list $lists {
        foreach net $list {dict lappend device_track_count $net [lindex $key 0]}
    }
}
set cap_nets [concat [dict get $banks "+ cap"] [dict get $banks "- cap"]]

# An array net with a single device track on its side runs that track on to its array
# trunk and needs no trunk of its own there. These trunks go to the outer end of the bank,
# so that no array track crosses them on metal3.
set direct {}
dict for {net sides} $device_track_count {
    if {[llength $sides] == 1 && $net ni $cap_nets && $net ni $top_pins} continue
    foreach side [lsort -unique $sides] {
        if {[llength [lsearch -all -exact $sides $side]] == 1 && $net ni $top_pins
                && $net in [dict get $banks "$side cap"]} {
            dict set direct "$side $net" 1
            continue
        }
        dict lappend banks "$side dev" $net
    }
}
foreach side {+ -} {
    set inner {}
    set outer {}
    foreach net [dict get $banks "$side cap"] {
        if {[dict exists $direct "$side $net"]} {lappend outer $net} else {lappend inner $net}
    }
    # v_f first, so that it takes the innermost direct trunk where the landings allow
    set outer [concat [lsearch -all -inline $outer *_vf] [lsearch -all -inline -not $outer *_vf]]
    dict set banks "$side cap" [concat $inner $outer]
}
foreach net $top_pins {
    set present 0
    dict for {key nets} $banks {
        if {$net in $nets} {set present 1}
    }
    if {!$present} {dict lappend banks "+ dev" $net}
}

# The - banks list their nets in the + banks' order, so the two sides are mirror images.
# A net's twin is the net on the same terminal of the twin device.
set twin_nets {}
dict for {path device} $devices {
    set twin [twin_path $path]
    if {[path_side $path] ne "+" || ![dict exists $devices $twin]} continue
    foreach net [lindex $device 2] other [lindex [dict get $devices $twin] 2] {
        if {![dict exists $twin_nets $net]} {dict set twin_nets $net $other}
    }
}
# A net whose twin crosses to the other side (vmn, through the join switch) crosses too, on
# a trunk of its own, so that the two sampling plates carry alike wiring.
proc sides_of {net} {
    set sides {}
    dict for {bank nets} $::banks {
        if {$net in $nets} {lappend sides [lindex $bank 0]}
    }
    return [lsort -unique $sides]
}
set balance {}
dict for {net other} $twin_nets {
    if {$net eq $other} continue
    if {[sides_of $other] eq {+ -} && [sides_of $net] eq {+}} {
        dict lappend banks "- dev" $net
        lappend balance [list "- dev" $net "+ dev" $other]
    }
    if {[sides_of $net] eq {+ -} && [sides_of $other] eq {-}} {
        dict lappend banks "+ dev" $other
        lappend balance [list "+ dev" $other "- dev" $net]
    }
}

foreach kind {dev cap} {
    set ordered {}
    foreach net [dict get $banks "+ $kind"] {
        set other [expr {[dict exists $twin_nets $net] ? [dict get $twin_nets $net] : $net}]
        if {$other in [dict get $banks "- $kind"] && $other ni $ordered} {lappend ordered $other}
    }
    foreach net [dict get $banks "- $kind"] {
        if {$net ni $ordered} {lappend ordered $net}
    }
    dict set banks "- $kind" $ordered
}

# Nets with more than one trunk are joined across the top
set trunk_count {}
dict for {key nets} $banks {
    foreach net $nets {dict incr trunk_count $net}
}
set joined {}
dict for {net count} $trunk_count {
    if {$count > 1} {lappend joined $net}
}

# Floorplan in x: + devices, + banks, array, - banks, - devices
proc bank_width {kind} {
    global banks trunk_pitch
    return [expr {max([llength [dict get $banks "+ $kind"]], [llength [dict get $banks "- $kind"]]) * $trunk_pitch}]
}
set x_bank_dev [grid [expr {$side_width + 2.0}]]
set x_bank_cap [grid [expr {$x_bank_dev + [bank_width dev] + 1.0}]]
set x_array [grid [expr {$x_bank_cap + [bank_width cap] + 3.0}]]
set array_width [expr {($columns + 2) * $unit_pitch}]
set x_axis [expr {$x_array + $array_width / 2.0}]
proc mirror_x {x} {return [grid [expr {2 * $::x_axis - $x}]]}

# Trunk x of a net (each bank counts from the array outwards)
proc trunk_x {side kind net} {
    global banks x_bank_cap x_array trunk_pitch
    set index [lsearch -exact [dict get $banks "$side $kind"] $net]
    if {$index < 0} {error "no $kind trunk for $net on side $side"}
    set start [expr {$kind eq "dev" ? $x_bank_cap - 1.0 : $x_array - 3.0}]
    set x [grid [expr {$start - 0.5 * $trunk_pitch - $index * $trunk_pitch}]]
    return [expr {$side eq "+" ? $x : [mirror_x $x]}]
}

# Top channel: nets whose spans are clear of each other share a track (left-edge packing)
set top_spans {}
foreach net $joined {
    set xs {}
    dict for {bank nets} $banks {
        if {$net in $nets} {lappend xs [trunk_x {*}$bank $net]}
    }
    lappend top_spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set top_tracks {}
set top_track_of {}
foreach span [lsort -real -index 1 $top_spans] {
    lassign $span net lo hi
    set k 0
    foreach end $top_tracks {
        if {$end + 1.5 < $lo} break
        incr k
    }
    if {$k == [llength $top_tracks]} {lappend top_tracks $hi} else {lset top_tracks $k $hi}
    dict set top_track_of $net $k
}

# Floorplan in y, from the top down
set y_top 0.0
set y_body_top [expr {$y_top - 3.0 - [llength $top_tracks] * $cap_track_pitch}]

# Array rows
set capm_half [expr {$unit_limit / 2}]
set track_margin 1.45
set unit_rows {}
set array_tracks {}
set y [expr {$y_body_top - $capm_half - 0.5}]
for {set r -1} {$r <= $rows} {incr r} {
    dict set unit_rows $r $y
    set first [expr {$y - $capm_half - $track_margin - 0.25}]
    set k 0
    foreach net [dict get $array_channel_nets $r] {
        dict set array_tracks "$r $net" [expr {$first - $k * $cap_track_pitch}]
        incr k
    }
    set y [expr {$first - ($k - 1) * $cap_track_pitch - 0.25 - $track_margin - $capm_half}]
}

# Device rows: channel i above row i, the row above's terminals first, then row i's gates
set device_tracks {}
set device_row_top {}
set y $y_body_top
for {set i 0} {$i <= $row_count} {incr i} {
    set worst 0
    set y [expr {$y - 0.8}]
    foreach side {+ -} {
        lassign [dict get $device_channel_nets "$side $i"] upper lower
        set worst [expr {max($worst, [llength $upper] + [llength $lower])}]
        set k 0
        foreach net [concat $upper $lower] {
            dict set device_tracks "$side $i $k" [expr {$y - $k * $dev_track_pitch}]
            incr k
        }
    }
    set y [expr {$y - ($worst - 1) * $dev_track_pitch - 0.8}]
    if {$i < $row_count} {
        dict set device_row_top $i $y
        set y [expr {$y - [lindex $row_sizes $i 1]}]
    }
}

# Track of a net in a device channel, for a terminal coming from above or below
proc device_track {side channel net from} {
    global device_tracks device_channel_nets
    lassign [dict get $device_channel_nets "$side $channel"] upper lower
    set offset [lsearch -exact $lower $net]
    if {$from eq "above" || $offset < 0} {
        set offset [lsearch -exact $upper $net]
    } else {
        incr offset [llength $upper]
    }
    return [dict get $device_tracks "$side $channel $offset"]
}

# Order of the direct trunks: the array tracks of a direct net cross every direct trunk
# further in, so none may pass over the metal3 landing of such a trunk's device track.
proc permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -exact -not $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}
proc landing_y {side net} {
    global device_channel_nets
    dict for {key lists} $device_channel_nets {
        lassign $key s channel
        if {$s ne $side} continue
        lassign $lists upper lower
        if {$net in $upper} {return [device_track $side $channel $net above]}
        if {$net in $lower} {return [device_track $side $channel $net below]}
    }
    error "no device track for $net on side $side"
}
proc landings_clear {side order} {
    global array_tracks
    foreach inner $order {
        set y [landing_y $side $inner]
        foreach outer [lrange $order [expr {[lsearch -exact $order $inner] + 1}] end] {
            dict for {key y_track} $array_tracks {
                if {[lindex $key 1] eq $outer && abs($y_track - $y) < 1.0} {return 0}
            }
        }
    }
    return 1
}
set plus_direct [lmap net [dict get $banks "+ cap"] {expr {[dict exists $direct "+ $net"] ? $net : [continue]}}]
set found 0
foreach order [permutations $plus_direct] {
    set twin_order [lmap net $order {dict get $twin_nets $net}]
    if {[landings_clear + $order] && [landings_clear - $twin_order]} {
        set found 1
        break
    }
}
if {!$found} {error "no order of the direct trunks keeps their landings clear"}
puts "direct trunks, outwards: $order and $twin_order"
foreach side {+ -} list [list $order $twin_order] {
    set inner [lmap net [dict get $banks "$side cap"] {expr {$net in $list ? [continue] : $net}}]
    dict set banks "$side cap" [concat $inner $list]
}

# Draw the MIM array
proc m4_via_m3 {x y} {
    paint_at m3 $x $y 0.5 0.5
    paint_at m4 $x $y 0.5 0.5
    paint_at via3 $x $y 0.32 0.32
}
set track_spans {}
proc extend_span {key x} {
    global track_spans
    if {[dict exists $track_spans $key]} {
        lassign [dict get $track_spans $key] lo hi
        dict set track_spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set track_spans $key [list $x $x]
    }
}

for {set r -1} {$r <= $rows} {incr r} {
    set yc [dict get $unit_rows $r]
    for {set c -1} {$c <= $columns} {incr c} {
        set xc [grid [expr {$x_array + ($c + 1.5) * $unit_pitch}]]
        lassign [slot_unit $r $c] plates w l
        lassign [mim_cell $w $l] cell top bottom
        place $cell $xc $yc
        foreach net $plates terminal [list $top $bottom] width {0.5 0.48} {
            lassign $terminal dx dy
            set x [grid [expr {$xc + $dx}]]
            set yt [dict get $array_tracks "$r $net"]
            paint_box m4 [expr {$x - $width / 2}] [expr {$yc + $dy + 0.05}] [expr {$x + $width / 2}] [expr {$yt - 0.25}]
            m4_via_m3 $x $yt
            extend_span "array $r $net" $x
        }
    }
}

# Array tracks run to their trunks
set trunk_spans {}
proc extend_trunk {bank net y} {
    global trunk_spans
    set key "$bank $net"
    if {[dict exists $trunk_spans $key]} {
        lassign [dict get $trunk_spans $key] lo hi
        dict set trunk_spans $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set trunk_spans $key [list $y $y]
    }
}
dict for {key span} $track_spans {
    lassign $key - r net
    set y [dict get $array_tracks "$r $net"]
    lassign $span lo hi
    foreach side [dict get $array_sides $net] {
        set x [trunk_x $side cap $net]
        set lo [expr {min($lo, $x)}]
        set hi [expr {max($hi, $x)}]
        m4_via_m3 $x $y
        extend_trunk "$side cap" $net $y
    }
    paint_box m3 [expr {$lo - 0.25}] [expr {$y - 0.25}] [expr {$hi + 0.25}] [expr {$y + 0.25}]
}

# Draw the devices
proc m1_via_m2 {x y} {
    paint_at m1 $x $y 0.32 0.38
    paint_at m2 $x $y 0.38 0.4
    paint_at via1 $x $y 0.26 0.26
}
proc m2_via_m4 {x y} {
    paint_at m2 $x $y 0.4 0.4
    paint_at via2 $x $y 0.28 0.28
    m4_via_m3 $x $y
}
foreach side {+ -} {
    for {set i 0} {$i < $row_count} {incr i} {
        set x [expr {$side_width - [lindex $row_sizes $i 0]}]
        set y_row [dict get $device_row_top $i]
        foreach path [lindex $device_rows $i] {
            set info [device_cell {*}[lmap k {1 3} {lindex [side_device + $path] $k}]]
            lassign [dict get $info bbox] bx1 by1 bx2 by2
            set x0 [grid [expr {$x + $device_gap / 2 - $bx1}]]
            set y0 [grid [expr {$y_row - $by2}]]
            set x [expr {$x + $bx2 - $bx1 + $device_gap}]
            set device [side_device $side $path]
            if {$device eq ""} continue
            set info [device_cell [lindex $device 1] [lindex $device 3]]
            set mirror [expr {$side eq "-"}]
            if {$mirror} {set x0 [mirror_x $x0]}
            place [dict get $info cell] $x0 $y0
            if {[dict get $info mim]} {
                foreach net [lindex $device 2] terminal [list [dict get $info top] [dict get $info bottom]] width {0.5 0.48} {
                    lassign $terminal dx dy
                    set xs [grid [expr {$x0 + $dx}]]
                    set yt [device_track $side [expr {$i + 1}] $net above]
                    paint_box m4 [expr {$xs - $width / 2}] [expr {$y0 + $dy + 0.05}] [expr {$xs + $width / 2}] $yt
                    m2_via_m4 $xs $yt
                    extend_span "dev $side [expr {$i + 1}] $net above" $xs
                }
                continue
            }
            lassign [lindex $device 2] drain gate source body
            lassign [dict get $info left] lx ly
            lassign [dict get $info right] rx ry
            lassign [dict get $info gate] gx gy
            lassign [dict get $info ring] ring_lo ring_hi ring_y
            if {$mirror} {
                set terminals [list $drain $lx $ly $source $rx $ry]
                set body_x [expr {$ring_hi - 0.085}]
            } else {
                set terminals [list $source $lx $ly $drain $rx $ry]
                set body_x [expr {$ring_lo + 0.085}]
            }
            lappend terminals $body $body_x [expr {$ring_y + 0.085}]
            foreach {net dx dy} $terminals {
                set xs [grid [expr {$x0 + $dx}]]
                set ys [expr {$y0 + $dy}]
                set yt [device_track $side [expr {$i + 1}] $net above]
                if {$dx == $body_x} {
                    paint_at viali $xs $ys 0.17 0.17
                    paint_at m1 $xs $ys 0.23 0.29
                }
                paint_box m1 [expr {$xs - 0.115}] [expr {$ys + 0.02}] [expr {$xs + 0.115}] $yt
                m1_via_m2 $xs $yt
                extend_span "dev $side [expr {$i + 1}] $net above" $xs
            }
            set xs [grid [expr {$x0 + $gx}]]
            set yt [device_track $side $i $gate below]
            paint_box m1 [expr {$xs - 0.115}] [expr {$y0 + $gy - 0.02}] [expr {$xs + 0.115}] $yt
            m1_via_m2 $xs $yt
            set from [expr {$gate in [lindex [dict get $device_channel_nets "$side $i"] 1] ? "below" : "above"}]
            extend_span "dev $side $i $gate $from" $xs
        }
    }
}

# Device tracks run to their trunks
dict for {key span} $track_spans {
    if {[lindex $key 0] ne "dev"} continue
    lassign $key - side channel net from
    set y [device_track $side $channel $net $from]
    lassign $span lo hi
    set kind [expr {[dict exists $direct "$side $net"] ? "cap" : "dev"}]
    if {$net in [dict get $banks "$side $kind"]} {
        set x [trunk_x $side $kind $net]
        set lo [expr {min($lo, $x)}]
        set hi [expr {max($hi, $x)}]
        m2_via_m4 $x $y
        extend_trunk "$side $kind" $net $y
    }
    paint_box m2 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
}

# Top channel tracks join the trunks of each net
foreach net $joined {
    set y [expr {$y_top - 0.75 - [dict get $top_track_of $net] * $cap_track_pitch}]
    set xs {}
    dict for {bank nets} $banks {
        if {$net ni $nets} continue
        set x [trunk_x {*}$bank $net]
        m4_via_m3 $x $y
        extend_trunk $bank $net $y
        lappend xs $x
    }
    paint_box m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
}

# A balancing trunk is as long as its twin's
foreach entry $balance {
    lassign $entry bank net twin_bank twin
    lassign [dict get $trunk_spans "$twin_bank $twin"] lo hi
    extend_trunk $bank $net $lo
}

# Trunks, and the port labels at their top ends
set pin_trunks {}
dict for {key span} $trunk_spans {
    lassign $key side kind net
    lassign $span lo hi
    set x [trunk_x $side $kind $net]
    if {$net in $top_pins} {
        set hi [expr {max($hi, $y_top - 0.5)}]
        if {![dict exists $pin_trunks $net]} {dict set pin_trunks $net $x}
    }
    paint_box m4 [expr {$x - 0.25}] [expr {$lo - 0.25}] [expr {$x + 0.25}] [expr {$hi + 0.25}]
}
set index 1
foreach net $top_pins {
    if {![dict exists $pin_trunks $net]} {error "port $net has no trunk"}
    set x [dict get $pin_trunks $net]
    box values [um [expr {$x - 0.25}]] [um [expr {$y_top - 0.75}]] [um [expr {$x + 0.25}]] [um [expr {$y_top - 0.25}]]
    label $net c metal4
    port make $index
    incr index
}

# Outputs
select top cell
set bbox [lmap v [box values] {expr {$v * 0.005}}]
puts [format "galmo_int1: %.1f x %.1f um, %d MIM units, %d devices" \
    [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
    [expr {($rows + 2) * ($columns + 2)}] [dict size $devices]]
puts [format "trunks: %d and %d for devices, %d and %d for the array; %d tracks across the top" \
    [llength [dict get $banks "+ dev"]] [llength [dict get $banks "- dev"]] \
    [llength [dict get $banks "+ cap"]] [llength [dict get $banks "- cap"]] [llength $top_tracks]]
select clear
save galmo_int1
gds write ../galmo_int1.gds
quit -noprompt
