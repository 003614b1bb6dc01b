# Layout of galmo_int1 from circuits/galmo_int1.spice, written to build/core (make core)
#
# The core is point-symmetric. The + side (XP, its track bootstrap XBP, and one half of the
# plate join, XBJA and XJNA) is drawn once, and the same shapes turned by 180 degrees about
# the centre of the MIM array are the - side (XN, XBN, XBJB, XJNB), so the two halves carry
# the same wiring net for net. The + devices sit in rows above the array with their trunks
# in a bank on its left; turned, the - devices sit below it with their trunks on the right.
# The MIM units of both halves share one array, placed so that each set of a half has its
# centroid at the array's centre, inside a ring of dummies.

# Device rows of the + side, from the top down; the last row is next to the array.
# Each bootstrap takes two rows, its capacitor and gate drivers above and the devices on
# its boosted gate below, so that the gate is one track between them; the capacitor and
# the x drivers start the row, next to the bank where their trunks are. The v_f clamp
# starts the row next to the array and the bank, so that v_f stays short.
set device_rows {
    {XBJA.XCB XBJA.XON XBJA.XXK XBJA.XBB XBJA.XOC XBJA.XOF}
    {XJNA XBJA.XBT XBJA.XXH XBJA.XXL XBJA.XINA XBJA.XINB}
    {XBP.XCB XBP.XON XBP.XXK XBP.XBB XBP.XOC XBP.XOF}
    {XP.XTN XBP.XBT XBP.XXH XBP.XXL XBP.XINA XBP.XINB}
    {XP.XPPRE XP.XMTP XP.XPSP XP.XPSE XP.XMCP}
    {XP.XPRE XP.XMT XP.XSP XP.XSE XP.XMC XP.XRN XP.XRP}
    {XP.XU0N XP.XU1N XP.XU2N XP.XUBN XP.XUTN XP.XURN}
    {XP.XKN XP.XKP XP.XU0P XP.XU1P XP.XU2P XP.XUBP XP.XUTP XP.XURP}
}
# Instances of the + side and their twins on the - side
set twins {XP XN XBP XBN XBJA XBJB XJNA XJNB}

# MIM roles of the array, by instance path of the + side. Roles with four units or more
# take them in quads first (order below), largest units first; what is left goes, one
# pair or unit at a time, to the free place that keeps the role's centroid nearest the
# centre. The places depend only on the number of units of each role, so resizing an odd
# unit moves nothing. The DAC and trim units (first_singles) are placed before the quads,
# so that they get the four slots around the centre.
set mim_roles {C1 XP.XC1 C2 XP.XC2 CI XP.XCI CR XP.XCR CF XP.XCF UB XP.XUB CY XP.XCY
    U0 XP.XU0 U1 XP.XU1 U2 XP.XU2 UT XP.XUT}
set quad_order {CI C1 C2 CR UB CF CY}
# C1 and C2 take their quads from the centre rows outwards and the inner columns first, so
# that v_f, whose wiring does not follow the MIM corner, stays short; the others fill from
# the outer rows and columns inwards.
set centre_first {C1 C2}
set first_singles {U0 U1 U2 UT}
set single_order {C1 C2 CI CR CF UB CY}
set columns 10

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
set track_margin 1.45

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
                lappend nets [string tolower [string map {. _} [expr {$prefix eq "" ? $node : "$prefix.$node"}]]]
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

# The + side's devices, and the net classes seen from it
# A shared net is its own twin (a phase, a bias, a supply). An own net belongs to the +
# side. An other net is the - side's own (vmn, reached by the + half of the join); the +
# side lands it on the turned copy of its twin's trunk.
set plus [dict create {*}[concat {*}[lmap {a b} $twins {list $a +}]]]
set minus [dict create {*}[concat {*}[lmap {a b} $twins {list $b -}]]]
set devices {}
set minus_devices {}
foreach device $flat {
    set group [lindex [split [lindex $device 0] .] 0]
    if {[dict exists $plus $group]} {
        dict set devices [lindex $device 0] $device
    } elseif {[dict exists $minus $group]} {
        dict set minus_devices [lindex $device 0] $device
    } else {
        error "[lindex $device 0] belongs to neither side"
    }
}
proc twin_path {path} {
    set parts [split $path .]
    set pair [dict get [concat $::twins] [lindex $parts 0]]
    return [join [lreplace $parts 0 0 $pair] .]
}
set twin_net {}
dict for {path device} $devices {
    set twin [twin_path $path]
    if {![dict exists $minus_devices $twin]} {error "$path has no twin $twin"}
    foreach net [lindex $device 2] other [lindex [dict get $minus_devices $twin] 2] {
        if {[dict exists $twin_net $net] && [dict get $twin_net $net] ne $other} {
            error "net $net has two twins"
        }
        dict set twin_net $net $other
    }
}
if {[dict size $devices] != [dict size $minus_devices]} {error "the sides differ in device count"}
set home_minus {}
dict for {path device} $minus_devices {
    if {[lindex [split $path .] 0] in {XN XBN}} {
        foreach net [lindex $device 2] {dict set home_minus $net 1}
    }
}
proc net_class {net} {
    global twin_net home_minus
    if {[dict get $twin_net $net] eq $net} {return shared}
    if {[dict exists $home_minus $net]} {return other}
    return own
}
proc twin_of {net} {return [dict get $::twin_net $net]}

# MIM units of the array, by role, largest first
set listed [concat {*}$device_rows]
set units {}
set unit_side ""
dict for {path device} $devices {
    lassign $device - model nets params
    if {![string match *cap_mim* $model] || $path in $listed} continue
    set role ""
    dict for {key prefix} $mim_roles {
        if {[string match $prefix* $path]} {set role $key}
    }
    if {$role eq ""} {error "MIM $path has no role in the array"}
    set w [dict get $params w]
    set l [dict get $params l]
    if {$w > $unit_limit || $l > $unit_limit} {error "MIM $path ($w by $l um) is larger than a slot takes"}
    dict lappend units $role [list $path $nets $w $l]
    if {$path eq $unit_instance} {set unit_side $w}
}
if {$unit_side eq ""} {error "no DAC unit $unit_instance in the schematic"}
dict for {role list} $units {
    dict set units $role [lsort -decreasing -real -index 2 $list]
}

# Array plan
# Slots are (row column) of the core, row 0 at the top, and the turn maps (r c) to
# (rows-1-r columns-1-c). A + unit in a slot puts its - twin in the turned slot, so only
# the top half is planned and each plan entry takes one slot there and its turned one.
set unit_count [llength [concat {*}[dict values $units]]]
set rows [expr {2 * int(ceil($unit_count / double($columns)))}]
proc turned {slot} {
    lassign $slot r c
    return [list [expr {$::rows - 1 - $r}] [expr {$::columns - 1 - $c}]]
}
proc slot_xy {slot} {
    lassign $slot r c
    return [list [expr {$c - ($::columns - 1) / 2.0}] [expr {($::rows - 1) / 2.0 - $r}]]
}
set free {}
for {set r 0} {$r < $rows / 2} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {dict set free "$r $c" 1}
}
set placed {}
set moments {}
proc place_unit {role unit slot} {
    global placed moments
    dict set placed $slot $unit
    lassign [slot_xy $slot] x y
    set weight [expr {[lindex $unit 2] * [lindex $unit 3]}]
    lassign {0 0 0} sx sy sw
    if {[dict exists $moments $role]} {lassign [dict get $moments $role] sx sy sw}
    dict set moments $role [list [expr {$sx + $weight * $x}] [expr {$sy + $weight * $y}] [expr {$sw + $weight}]]
}
proc use {args} {
    foreach slot $args {
        if {![dict exists $::free $slot]} {error "slot $slot is taken"}
        dict unset ::free $slot
    }
}
# Centroid offset of a role if it took these units at these slots, in slots
proc offset_with {role list} {
    global moments
    lassign {0 0 0} sx sy sw
    if {[dict exists $moments $role]} {lassign [dict get $moments $role] sx sy sw}
    foreach {unit slot} $list {
        lassign [slot_xy $slot] x y
        set weight [expr {[lindex $unit 2] * [lindex $unit 3]}]
        set sx [expr {$sx + $weight * $x}]
        set sy [expr {$sy + $weight * $y}]
        set sw [expr {$sw + $weight}]
    }
    return [expr {hypot($sx, $sy) / $sw}]
}
set left $units
proc place_singles {roles} {
    global left free
    foreach role $roles {
        if {![dict exists $left $role]} continue
        foreach unit [dict get $left $role] {
            set best ""
            foreach slot [dict keys $free] {
                foreach option [list $slot [turned $slot]] {
                    set cost [offset_with $role [list $unit $option]]
                    if {$best eq "" || $cost < [lindex $best 0] - 1e-9} {set best [list $cost $option $slot]}
                }
            }
            if {$best eq ""} {error "no slot left for a unit of $role"}
            use [lindex $best 2]
            place_unit $role $unit [lindex $best 1]
        }
        dict unset left $role
    }
}
# The DAC and trim units first, so that they take the slots around the centre
place_singles $first_singles
foreach role $quad_order {
    if {![dict exists $left $role]} continue
    set list [dict get $left $role]
    while {[llength $list] >= 4} {
        set done 0
        set order {}
        for {set r 0} {$r < $rows / 2} {incr r} {lappend order $r}
        if {$role in $centre_first} {set order [lreverse $order]}
        foreach r $order {
            if {$done} break
            set pairs {}
            for {set c 0} {$c < $columns / 2} {incr c} {
                set m [expr {$columns - 1 - $c}]
                if {[dict exists $free "$r $c"] && [dict exists $free "$r $m"]} {lappend pairs $c}
            }
            if {[llength $pairs] < 2} continue
            lassign [expr {$role in $centre_first ? [lreverse $pairs] : $pairs}] a b
            set ma [expr {$columns - 1 - $a}]
            set mb [expr {$columns - 1 - $b}]
            use "$r $a" "$r $ma" "$r $b" "$r $mb"
            foreach unit [lrange $list 0 3] slot [list "$r $a" "$r $ma" [turned "$r $b"] [turned "$r $mb"]] {
                place_unit $role $unit $slot
            }
            set list [lrange $list 4 end]
            set done 1
        }
        if {!$done} {error "no row has room for a quad of $role"}
    }
    dict set left $role $list
}
# Pairs next, then the other single units
foreach role $quad_order {
    if {![dict exists $left $role]} continue
    set list [dict get $left $role]
    if {[llength $list] < 2} continue
    lassign $list u1 u2
    set best ""
    set order {}
    for {set r 0} {$r < $rows / 2} {incr r} {lappend order $r}
    if {$role in $centre_first} {set order [lreverse $order]}
    foreach r $order {
        for {set c 0} {$c < $columns / 2} {incr c} {
            set m [expr {$columns - 1 - $c}]
            if {!([dict exists $free "$r $c"] && [dict exists $free "$r $m"])} continue
            foreach option [list [list "$r $c" "$r $m"] [list "$r $c" [turned "$r $m"]] [list "$r $m" [turned "$r $c"]]] {
                set cost [offset_with $role [list $u1 [lindex $option 0] $u2 [lindex $option 1]]]
                if {$best eq "" || $cost < [lindex $best 0] - 1e-9} {set best [list $cost $option "$r $c" "$r $m"]}
            }
        }
    }
    if {$best eq ""} {error "no room for a pair of $role"}
    use {*}[lrange $best 2 3]
    place_unit $role $u1 [lindex $best 1 0]
    place_unit $role $u2 [lindex $best 1 1]
    dict set left $role [lrange $list 2 end]
}
place_singles $single_order
dict for {role list} $left {
    if {[llength $list]} {error "units of $role were not placed"}
}
puts "array: $rows by $columns slots in a ring of dummies, [dict size $placed] units a side"
foreach role [dict keys $units] {
    lassign [dict get $moments $role] sx sy sw
    puts [format "centroid of %s: %+.2f, %+.2f slots from the centre" $role [expr {$sx / $sw}] [expr {$sy / $sw}]]
}
# The full plan, for the log: + and - units by role, -- for a dummy
set role_of {}
dict for {role list} $units {
    foreach unit $list {dict set role_of [lindex $unit 0] $role}
}
for {set r 0} {$r < $rows} {incr r} {
    set line ""
    for {set c 0} {$c < $columns} {incr c} {
        if {[dict exists $placed "$r $c"]} {
            append line [format " %-3s" "[dict get $role_of [lindex [dict get $placed "$r $c"] 0]]+"]
        } elseif {[dict exists $placed [turned "$r $c"]]} {
            append line [format " %-3s" "[dict get $role_of [lindex [dict get $placed [turned "$r $c"]] 0]]-"]
        } else {
            append line " -- "
        }
    }
    puts "plan:$line"
}

# Slots the + side draws: its units, the dummies of the top half's free slots, and the
# ring's top row and left column; the turn draws the rest of the ring.
set dummy [list {} {vssa vssa} $unit_side $unit_side]
set side_slots $placed
foreach slot [dict keys $free] {dict set side_slots $slot $dummy}
for {set c -1} {$c <= $columns} {incr c} {dict set side_slots "-1 $c" $dummy}
for {set r 0} {$r < $rows} {incr r} {dict set side_slots "$r -1" $dummy}

# Drawing: every shape goes down twice, as given and turned about the origin
proc um {value} {return [format %.3fum $value]}
proc paint_box {layer x1 y1 x2 y2} {
    foreach sign {1 -1} {
        set xa [expr {$sign * $x1}]
        set xb [expr {$sign * $x2}]
        set ya [expr {$sign * $y1}]
        set yb [expr {$sign * $y2}]
        box values [um [expr {min($xa, $xb)}]] [um [expr {min($ya, $yb)}]] \
            [um [expr {max($xa, $xb)}]] [um [expr {max($ya, $yb)}]]
        paint $layer
    }
}
proc paint_at {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    getcell $cell 180 child 0 0 parent [um [expr {-$x}]] [um [expr {-$y}]]
}
proc grid {value} {return [expr {round($value * 100) / 100.0}]}
proc m1_via_m2 {x y} {
    paint_at m1 $x $y 0.32 0.38
    paint_at m2 $x $y 0.38 0.4
    paint_at via1 $x $y 0.26 0.26
}
proc m4_via_m3 {x y} {
    paint_at m3 $x $y 0.5 0.5
    paint_at m4 $x $y 0.5 0.5
    paint_at via3 $x $y 0.32 0.32
}
proc m2_via_m4 {x y} {
    paint_at m2 $x $y 0.4 0.4
    paint_at via2 $x $y 0.28 0.28
    m4_via_m3 $x $y
}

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

proc make_cell {generator args} {
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    load $name
    save $name
    return $name
}

# Device cells and their terminals: a MIM's top plate and bottom plate strip (x and lowest
# y of each); a transistor's gate (up), its two diffusion contacts and its ring's corner
set device_info {}
proc device_cell {model params} {
    global device_info
    set w [dict get $params w]
    set l [dict get $params l]
    set key "$model $w $l"
    if {[dict exists $device_info $key]} {return [dict get $device_info $key]}
    if {[string match *cap_mim* $model]} {
        set name [make_cell $model w $w l $l]
        set rects [cell_rects $name.mag]
        lassign [lindex [dict get $rects mimcapcontact] 0] x1 y1 x2 y2
        set top [list [expr {($x1 + $x2) / 2}] $y1]
        lassign [lindex [dict get $rects via3] 0] x1 y1 x2 y2
        set bottom [list [expr {($x1 + $x2) / 2}] $y1]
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
    set ylo [tcl::mathfunc::min {*}[lmap r $ring {lindex $r 1}]]
    load $name
    select top cell
    set bbox [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    set info [dict create cell $name mim 0 bbox $bbox \
        left [list [expr {([lindex $sides 0 0] + [lindex $sides 0 2]) / 2}] [lindex $sides 0 1]] \
        right [list [expr {([lindex $sides 1 0] + [lindex $sides 1 2]) / 2}] [lindex $sides 1 1]] \
        gate [list [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}] [lindex $gate 3]] \
        corner [list [expr {$xlo + 0.085}] [expr {$ylo + 0.085}]]]
    dict set device_info $key $info
    return $info
}

# Device rows: every + device listed once; wide transistors as equal parallel fingers
set array_paths [lmap unit [concat {*}[dict values $units]] {lindex $unit 0}]
set extra {}
dict for {path device} $devices {
    if {$path ni $listed && $path ni $array_paths} {lappend extra $path}
}
foreach path $listed {
    if {![dict exists $devices $path]} {error "$path of device_rows is not in the schematic"}
}
if {[llength $extra]} {
    puts "note: devices placed in an extra row: $extra"
    lappend device_rows $extra
}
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
        for {set i 0} {$i < $count} {incr i} {
            dict set devices "$path#$i" [list "$path#$i" $model $nets \
                [dict replace $params w [format %.3f [expr {double($w) / $count}]]]]
            lappend entries "$path#$i"
        }
        dict unset devices $path
    }
    lappend expanded $entries
}
set device_rows $expanded
set row_count [llength $device_rows]

cellname create galmo_int1
load galmo_int1
box values 0 0 0 0
drc off

# Row sizes and the device block's width
set row_sizes {}
foreach row $device_rows {
    set width 0
    set height 0
    foreach path $row {
        set info [device_cell [lindex [dict get $devices $path] 1] [lindex [dict get $devices $path] 3]]
        lassign [dict get $info bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $device_gap}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    lappend row_sizes [list $width $height]
}
device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $unit_side l $unit_side]
foreach unit [concat {*}[dict values $units]] {
    device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w [lindex $unit 2] l [lindex $unit 3]]
}
load galmo_int1
set block_width [tcl::mathfunc::max {*}[lmap size $row_sizes {lindex $size 0}]]

# Device channels: channel i lies above device row i and takes the terminals of row i-1
# (upper tracks) and the gates of row i (lower tracks). A net met from both gets one track
# between the two groups, so that a bootstrapped gate stays on one short track.
set device_channel_nets {}
for {set i 0} {$i <= $row_count} {incr i} {
    set upper {}
    set lower {}
    if {$i > 0} {
        foreach path [lindex $device_rows [expr {$i - 1}]] {
            lassign [dict get $devices $path] - model nets
            if {![string match *cap_mim* $model]} {set nets [lmap k {0 2 3} {lindex $nets $k}]}
            foreach net $nets {
                if {$net ni $upper} {lappend upper $net}
            }
        }
    }
    if {$i < $row_count} {
        foreach path [lindex $device_rows $i] {
            lassign [dict get $devices $path] - model nets
            if {[string match *cap_mim* $model]} continue
            if {[lindex $nets 1] ni $lower} {lappend lower [lindex $nets 1]}
        }
    }
    foreach net $lower {
        if {$net in $upper} {
            set upper [concat [lsearch -all -inline -exact -not $upper $net] [list $net]]
            set lower [lsearch -all -inline -exact -not $lower $net]
            break
        }
    }
    dict set device_channel_nets $i [list $upper $lower]
}

# Array channels: channel j lies between rows j-1 and j (rows -1 and $rows are the ring).
# Its upper tracks take the + units of row j-1, whose stubs come down; the turn puts the
# - units' tracks, from row $rows-j, under them.
# Tracks and trunks of the array nets go in this order: v_f between the input plate v_m
# and f_g, so that its wiring couples into C1 and C2 rather than to ground; vssa and Y
# between them and the node; f_g's P twin next to its own refill plate; then the bias
# line vcasp as a shield (trunks only), so that no N plate (background, trim, DAC) lies
# beside f_gp and each DAC unit sees the same wiring.
set net_order {vmp xp_vf xp_fg vssa xp_y node1p xp_fgp xp_pur vcasp xp_pub xp_put xp_pu0 xp_pu1 xp_pu2}
# v_f and the node get an empty track (and trunk place) on each side: their wiring does not
# follow the MIM corner, so every fF on them widens the spread of the stage over corners.
set spaced {xp_vf node1p}
proc spread {nets} {
    set out {}
    foreach net $nets {
        if {$net in $::spaced} {
            if {[llength $out] && [lindex $out end] ne ""} {lappend out ""}
            lappend out $net ""
        } else {
            lappend out $net
        }
    }
    return $out
}
proc net_rank {net} {
    set k [lsearch -exact $::net_order $net]
    return [expr {$k < 0 ? [llength $::net_order] : $k}]
}
set array_channel_nets {}
for {set j 0} {$j <= $rows} {incr j} {
    set nets {}
    dict for {slot unit} $side_slots {
        if {[lindex $slot 0] != $j - 1} continue
        foreach net [lindex $unit 1] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set nets [lsort -command {apply {{a b} {
        set d [expr {[net_rank $a] - [net_rank $b]}]
        expr {$d != 0 ? $d : [string compare $a $b]}
    }}} $nets]
    dict set array_channel_nets $j [spread $nets]
}

# Floorplan in y: array rows centred on the origin, the device block above them
set capm_half [expr {$unit_limit / 2}]
set row_y {}
set channel_height {}
set y 0.0
dict set row_y -1 $y
for {set j 0} {$j <= $rows} {incr j} {
    set count [expr {[llength [dict get $array_channel_nets $j]] + [llength [dict get $array_channel_nets [expr {$rows - $j}]]]}]
    set h [expr {2 * $track_margin + 0.5 + ($count - 1) * $cap_track_pitch}]
    dict set channel_height $j $h
    set y [expr {$y - 2 * $capm_half - $h}]
    dict set row_y $j $y
}
set shift [expr {-$y / 2}]
dict for {r y} $row_y {dict set row_y $r [grid [expr {$y + $shift}]]}
proc array_track_y {j k} {
    return [expr {[dict get $::row_y [expr {$j - 1}]] - $::capm_half - $::track_margin - 0.25 - $k * $::cap_track_pitch}]
}
set array_top [expr {[dict get $row_y -1] + $capm_half + 1.0}]

# Device rows and channels, from the top down, then moved to sit 3 um above the array
set device_tracks {}
set device_row_top {}
set y 0.0
for {set i 0} {$i <= $row_count} {incr i} {
    lassign [dict get $device_channel_nets $i] upper lower
    set y [expr {$y - 0.8}]
    set k 0
    foreach net [concat $upper $lower] {
        dict set device_tracks "$i $k" [expr {$y - $k * $dev_track_pitch}]
        incr k
    }
    set y [expr {$y - max(0, $k - 1) * $dev_track_pitch - 0.8}]
    if {$i < $row_count} {
        dict set device_row_top $i $y
        set y [expr {$y - [lindex $row_sizes $i 1]}]
    }
}
set lift [grid [expr {$array_top + 3.0 - $y}]]
dict for {key y} $device_tracks {dict set device_tracks $key [expr {$y + $lift}]}
dict for {key y} $device_row_top {dict set device_row_top $key [expr {$y + $lift}]}
proc device_track {channel net from} {
    global device_tracks device_channel_nets
    lassign [dict get $device_channel_nets $channel] upper lower
    set offset [lsearch -exact $lower $net]
    if {$from eq "above" || $offset < 0} {
        set offset [lsearch -exact $upper $net]
    } else {
        incr offset [llength $upper]
    }
    if {$offset < 0} {error "no track for $net in device channel $channel"}
    return [dict get $device_tracks "$channel $offset"]
}

# Floorplan in x: the bank's inner edge clears both the array and the device block
set array_half [expr {($columns + 2) * $unit_pitch / 2.0}]
set bank_edge [grid [expr {max($array_half + 3.0, $block_width / 2.0 + 2.0)}]]
set x_block [expr {-$bank_edge + 2.0}]

# Tracks: key {kind channel net from}, with the x of every stub on it
set tracks {}
proc add_stub {key x} {dict lappend ::tracks $key $x}

# Devices
set instances {}
for {set i 0} {$i < $row_count} {incr i} {
    set x $x_block
    set y_row [dict get $device_row_top $i]
    foreach path [lindex $device_rows $i] {
        lassign [dict get $devices $path] - model nets params
        set info [device_cell $model $params]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set x0 [grid [expr {$x + $device_gap / 2 - $bx1}]]
        set y0 [grid [expr {$y_row - $by2}]]
        set x [expr {$x + $bx2 - $bx1 + $device_gap}]
        lappend instances [list [dict get $info cell] $x0 $y0]
        if {[dict get $info mim]} {
            foreach net $nets terminal [list [dict get $info top] [dict get $info bottom]] width {0.5 0.48} {
                lassign $terminal dx dy
                set xs [grid [expr {$x0 + $dx}]]
                lappend instances [list stub_m4 $xs [expr {$y0 + $dy + 0.05}] $width [list dev [expr {$i + 1}] $net above]]
                add_stub [list dev [expr {$i + 1}] $net above] $xs
            }
            continue
        }
        lassign $nets drain gate source body
        lassign [dict get $info left] lx ly
        lassign [dict get $info right] rx ry
        lassign [dict get $info gate] gx gy
        lassign [dict get $info corner] cx cy
        foreach {net dx dy} [list $source $lx $ly $drain $rx $ry $body $cx $cy] kind {diff diff body} {
            set xs [grid [expr {$x0 + $dx}]]
            lappend instances [list stub_m1 $xs [expr {$y0 + $dy}] $kind [list dev [expr {$i + 1}] $net above]]
            add_stub [list dev [expr {$i + 1}] $net above] $xs
        }
        set from [expr {$gate in [lindex [dict get $device_channel_nets $i] 1] ? "below" : "above"}]
        set xs [grid [expr {$x0 + $gx}]]
        lappend instances [list stub_gate $xs [expr {$y0 + $gy}] gate [list dev $i $gate $from]]
        add_stub [list dev $i $gate $from] $xs
    }
}

# Array slots
proc slot_center {slot} {
    lassign $slot r c
    return [list [grid [expr {($c - ($::columns - 1) / 2.0) * $::unit_pitch}]] [dict get $::row_y $r]]
}
dict for {slot unit} $side_slots {
    lassign $unit - nets w l
    set info [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $w l $l]]
    lassign [slot_center $slot] xc yc
    lappend instances [list [dict get $info cell] $xc $yc]
    set j [expr {[lindex $slot 0] + 1}]
    foreach net $nets terminal [list [dict get $info top] [dict get $info bottom]] width {0.5 0.48} {
        lassign $terminal dx dy
        set x [grid [expr {$xc + $dx}]]
        lappend instances [list stub_cap $x [expr {$yc + $dy + 0.05}] $width [list array $j $net below]]
        add_stub [list array $j $net below] $x
    }
}
proc track_y {key} {
    lassign $key kind channel net from
    if {$kind eq "dev"} {return [device_track $channel $net $from]}
    return [array_track_y $channel [lsearch -exact [dict get $::array_channel_nets $channel] $net]]
}

# Trunks: one in the + bank for each own or shared net that has more than one track, is a
# port, or is the twin of an other net; a shared net's tracks run on to the turned bank.
set track_count {}
dict for {key xs} $tracks {dict incr track_count [lindex $key 2]}
set trunk_nets {}
dict for {net count} $track_count {
    switch [net_class $net] {
        shared {lappend trunk_nets $net}
        own {if {$count > 1 || $net in $top_pins} {lappend trunk_nets $net}}
        other {lappend trunk_nets [twin_of $net]}
    }
}
# Order in the bank, from the inner edge: the + side's nets that only join device tracks
# (a bootstrap's inner nodes, whose every fF takes from its boost), vcm, then the array
# nets in net_order, then the rest.
set trunk_nets [lsort -unique $trunk_nets]
set array_nets [lsort -unique [concat {*}[dict values $array_channel_nets]]]
proc bank_rank {net} {
    if {$net in $::array_nets || $net in $::net_order} {return [expr {10 + [net_rank $net]}]}
    if {$net eq "vcm"} {return 5}
    if {[net_class $net] eq "own" && $net ni $::top_pins} {return 0}
    return 99
}
set trunk_nets [spread [lsort -command {apply {{a b} {
    set d [expr {[bank_rank $a] - [bank_rank $b]}]
    expr {$d != 0 ? $d : [string compare $a $b]}
}}} $trunk_nets]]
puts "trunks from the inner edge: [lmap net $trunk_nets {expr {$net eq "" ? "(gap)" : $net}}]"
proc trunk_x {net} {
    set index [lsearch -exact $::trunk_nets $net]
    if {$index < 0} {error "no trunk for $net"}
    return [grid [expr {-$::bank_edge - 0.5 - $index * $::trunk_pitch}]]
}

# Landings of every track on the trunks, as (trunk net, y), with the turned bank's landings
# at -y on the + trunk of the same twin
set landings {}
set track_ends {}
dict for {key xs} $tracks {
    set net [lindex $key 2]
    set y [track_y $key]
    set ends {}
    switch [net_class $net] {
        own {
            if {$net in $trunk_nets} {
                lappend ends [trunk_x $net]
                dict lappend landings $net $y
            }
        }
        shared {
            lappend ends [trunk_x $net]
            dict lappend landings $net $y
            if {[lindex $key 0] eq "dev"} {
                lappend ends [expr {-[trunk_x $net]}]
                dict lappend landings $net [expr {-$y}]
            }
        }
        other {
            set twin [twin_of $net]
            lappend ends [expr {-[trunk_x $twin]}]
            dict lappend landings $twin [expr {-$y}]
        }
    }
    dict set track_ends $key $ends
}

# Draw: devices and units, their stubs, the tracks and the trunks
foreach item $instances {
    lassign $item what x y width key
    switch $what {
        stub_m4 {
            set yt [track_y $key]
            paint_box m4 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] $yt
            m2_via_m4 $x $yt
        }
        stub_cap {
            set yt [track_y $key]
            paint_box m4 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] [expr {$yt - 0.25}]
            m4_via_m3 $x $yt
        }
        stub_m1 {
            set yt [track_y $key]
            if {$width eq "body"} {
                paint_at viali $x $y 0.17 0.17
                paint_at m1 $x $y 0.23 0.29
            }
            paint_box m1 [expr {$x - 0.115}] [expr {$y + 0.02}] [expr {$x + 0.115}] $yt
            m1_via_m2 $x $yt
        }
        stub_gate {
            set yt [track_y $key]
            paint_box m1 [expr {$x - 0.115}] [expr {$y - 0.02}] [expr {$x + 0.115}] $yt
            m1_via_m2 $x $yt
        }
        default {place $what $x $y}
    }
}
dict for {key xs} $tracks {
    set y [track_y $key]
    set ends [dict get $track_ends $key]
    set lo [tcl::mathfunc::min {*}$xs {*}$ends]
    set hi [tcl::mathfunc::max {*}$xs {*}$ends]
    if {[lindex $key 0] eq "dev"} {
        foreach x $ends {m2_via_m4 $x $y}
        paint_box m2 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
    } else {
        foreach x $ends {m4_via_m3 $x $y}
        paint_box m3 [expr {$lo - 0.25}] [expr {$y - 0.25}] [expr {$hi + 0.25}] [expr {$y + 0.25}]
    }
}
set trunk_top {}
foreach net $trunk_nets {
    if {$net eq ""} continue
    if {![dict exists $landings $net]} {error "trunk of $net has no landing"}
    set ys [dict get $landings $net]
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    set x [trunk_x $net]
    paint_box m4 [expr {$x - 0.25}] [expr {$lo - 0.25}] [expr {$x + 0.25}] [expr {$hi + 0.25}]
    dict set trunk_top $net [list $x $hi]
}

# Port labels, on metal4 at the top end of a trunk (the turned trunk for a - port)
set plus_of {}
dict for {net other} $twin_net {dict set plus_of $other $net}
proc twin_of_port {net} {
    if {[dict exists $::plus_of $net]} {return [dict get $::plus_of $net]}
    return ""
}
set index 1
foreach net $top_pins {
    if {[dict exists $trunk_top $net]} {
        lassign [dict get $trunk_top $net] x y
    } elseif {[dict exists $trunk_top [twin_of_port $net]]} {
        lassign [dict get $trunk_top [twin_of_port $net]] x y
        set x [expr {-$x}]
        set y [expr {-$y}]
    } else {
        error "port $net has no trunk"
    }
    box values [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
    label $net c metal4
    port make $index
    incr index
}

# Outputs
select top cell
set bbox [lmap v [box values] {expr {$v * 0.005}}]
puts [format "galmo_int1: %.1f x %.1f um, %d MIM slots, %d devices a side, %d trunks a side" \
    [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
    [expr {($rows + 2) * ($columns + 2)}] [dict size $devices] [llength $trunk_nets]]
select clear
save galmo_int1
gds write ../galmo_int1.gds
quit -noprompt
