# Layout of galmo_int1 from circuits/galmo_int1.spice, written to build/core (make core-gds)
# We draw the + side and paint every shape again turned by 180 degrees about the centre of
# the MIM array, which gives the - side.

# Device rows of the + side, top down
# A row with a bar is split at the centre line, where the gap's trunks come up.
set device_rows {
    {XBJA.XCB XBJA.XON XBJA.XXK XBJA.XBB XBJA.XOC XBJA.XOF}
    {XJNA XBJA.XBT XBJA.XXH XBJA.XXL XBJA.XINA XBJA.XINB}
    {XBP.XCB XBP.XON XBP.XXK XBP.XBB XBP.XOC XBP.XOF}
    {XP.XTN XBP.XBT XBP.XXH XBP.XXL XBP.XINA XBP.XINB}
    {XP.XU0N XP.XU1N XP.XU2N XP.XUBN XP.XUTN XP.XURN}
    {XP.XU0P XP.XU1P XP.XU2P XP.XUBP XP.XUTP XP.XURP}
    {XP.XPSP XP.XPSE XP.XPPRE XP.XMTP | XP.XMCP}
    {XP.XSP XP.XSE XP.XPRE XP.XMT XP.XKN | XP.XKP XP.XMC XP.XRN XP.XRP}
}
set twins {XP XN XBP XBN XBJA XBJB XJNA XJNB}

# Array roles, planned in this order from the centre outwards
set mim_roles {C2 XP.XC2 C1 XP.XC1 U0 XP.XU0 U1 XP.XU1 U2 XP.XU2 UT XP.XUT
    UB XP.XUB CR XP.XCR CF XP.XCF CY XP.XCY CI XP.XCI}
set columns 12
set unit_instance XP.XU0

# Track order in the array channels and the bank
set net_order {vmp xp_vf xp_fg vssa xp_y node1p xp_fgp xp_pur vcasp xp_pub xp_put xp_pu0 xp_pu1 xp_pu2}
set spaced {xp_vf node1p}
# Trunks in the array's centre gap, from the middle out; v_f sits beside f_g, so that its
# coupling adds to C2.
set centre_nets {node1p xp_fgp xp_fg xp_vf}

# Grid, in um
# A slot holds a MIM of up to 7 um, 1.34 um from the next slot's metal3 (capm.11).
foreach {name value} {unit_limit 7.0 unit_pitch 10.0 cap_track_pitch 1.0 dev_track_pitch 0.8 trunk_pitch 1.0
    centre_pitch 2.0 device_gap 1.6 finger_limit 20.0 track_margin 1.45} {set $name $value}

# Netlist
set f [open circuits/galmo_int1.spice]
set cells {}
set name ""
foreach line [split [regsub -all {\n\+} [read $f] " "] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt {dict set cells [set name [lindex $words 1]] [dict create pins [lrange $words 2 end] devices {}]}
        .ends {set name ""}
        x* {
            set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
            set params [concat {*}[lmap word [lsearch -all -inline $words *=*] {split $word =}]]
            if {$name ne ""} {dict with cells $name {lappend devices [list [lindex $words 0] [lindex $nodes end] [lrange $nodes 0 end-1] $params]}}
        }
    }
}

# Flat devices {path model nets params}; inner nets are named after their path (xp_vf)
proc flatten {cell prefix netmap} {
    set flat {}
    foreach device [dict get $::cells $cell devices] {
        lassign $device name model nodes params
        set path [string trimleft $prefix.$name .]
        set nets [lmap node $nodes {expr {[dict exists $netmap $node] ? [dict get $netmap $node] : [string tolower [string map {. _} [string trimleft $prefix.$node .]]]}}]
        if {![dict exists $::cells $model]} {lappend flat [list $path $model $nets $params]; continue}
        lappend flat {*}[flatten $model $path [concat {*}[lmap pin [dict get $::cells $model pins] net $nets {list $pin $net}]]]
    }
    return $flat
}
set top_pins [dict get $cells galmo_int1 pins]

# Sides and net classes
# A shared net is its own twin. An other net is the - side's own (vmn for XJNA), which the
# + side lands on the turned copy of its twin's trunk.
set devices {}
set minus {}
foreach device [flatten galmo_int1 "" [concat {*}[lmap pin $top_pins {list $pin $pin}]]] {
    set group [lindex [split [lindex $device 0] .] 0]
    if {[dict exists $twins $group]} {dict set devices [lindex $device 0] $device; continue}
    if {$group ni [dict values $twins]} {error "[lindex $device 0] belongs to neither side"}
    dict set minus [lindex $device 0] $device
}
if {[dict size $devices] != [dict size $minus]} {error "the sides differ in device count"}
set twin_net {}
set home_minus {}
dict for {path device} $devices {
    set parts [split $path .]
    set twin [join [lreplace $parts 0 0 [dict get $twins [lindex $parts 0]]] .]
    if {![dict exists $minus $twin]} {error "$path has no twin $twin"}
    foreach net [lindex $device 2] other [lindex [dict get $minus $twin] 2] {
        if {[dict exists $twin_net $net] && [dict get $twin_net $net] ne $other} {error "net $net has two twins"}
        dict set twin_net $net $other
        if {[lindex $parts 0] in {XP XBP}} {dict set home_minus $other 1}
    }
}
proc net_class {net} {expr {[dict get $::twin_net $net] eq $net ? "shared" : [dict exists $::home_minus $net] ? "other" : "own"}}

# Array units by role, largest first
set listed [lsearch -all -inline -not -exact [concat {*}$device_rows] |]
set units [dict map {role prefix} $mim_roles {list}]
dict for {path device} $devices {
    lassign $device - model nets params
    if {![string match *cap_mim* $model] || $path in $listed} continue
    set roles [dict keys [dict filter $mim_roles script {role prefix} {string match $prefix* $path}]]
    if {![llength $roles]} {error "MIM $path has no role in the array"}
    lassign [list [dict get $params w] [dict get $params l]] w l
    if {max($w, $l) > $unit_limit} {error "MIM $path ($w by $l um) is larger than a slot"}
    dict lappend units [lindex $roles end] [list $path $nets $w $l]
}
set unit_side [dict get [lindex [dict get $devices $unit_instance] 3] w]
set units [dict map {role list} $units {lsort -decreasing -real -index 2 $list}]

# Plan
# Slots are {row column}, row 0 at the top. Only the top half is planned, in half rows from
# the gap outwards; a quad takes four slots as + - - +, where - puts the + unit in the
# turned slot, so its centroid is the array's centre. Pairs go + -, singles +.
set rows [expr {2 * int(ceil([llength [concat {*}[dict values $units]]] / double($columns)))}]
proc turned {slot} {list [expr {$::rows - 1 - [lindex $slot 0]}] [expr {$::columns - 1 - [lindex $slot 1]}]}
set half [lsearch -all [lrepeat [expr {$columns / 2}] x] x]
set segments {}
for {set r [expr {$rows / 2 - 1}]} {$r >= 0} {incr r -1} {
    lappend segments [lmap k $half {list $r [expr {$columns / 2 - 1 - $k}]}] [lmap k $half {list $r [expr {$columns / 2 + $k}]}]
}
set nearest [concat {*}[lmap {left right} $segments {concat {*}[lmap a $left b $right {list $a $b}]}]]
set free [dict create {*}[concat {*}[lmap slot [concat {*}$segments] {list $slot 1}]]]
set placed {}
set sums {}
dict for {role list} $units {
    while {[llength $list]} {
        set slots {}
        for {set take [expr {min(4, [llength $list] >= 2 ? [llength $list] & ~1 : 1)}]} {$take && ![llength $slots]} {set take [expr {$take / 2}]} {
            foreach segment [expr {$take > 1 ? $segments : [list $nearest]}] {
                set open [lmap slot $segment {if {[dict exists $free $slot]} {set slot} else continue}]
                if {[llength $open] >= $take} {set slots [lrange $open 0 $take-1]; break}
            }
        }
        if {![llength $slots]} {error "no slot left for $role"}
        foreach slot $slots turn [dict get {4 {0 1 1 0} 2 {0 1} 1 0} [llength $slots]] unit [lrange $list 0 [llength $slots]-1] {
            dict unset free $slot
            set slot [expr {$turn ? [turned $slot] : $slot}]
            dict set placed $slot $unit
            set weight [expr {[lindex $unit 2] * [lindex $unit 3]}]
            dict lappend sums $role [list [expr {$weight * ([lindex $slot 1] - ($columns - 1) / 2.0)}] [expr {$weight * (($rows - 1) / 2.0 - [lindex $slot 0])}] $weight]
        }
        set list [lrange $list [llength $slots] end]
    }
}
puts "array: $rows by $columns slots in a ring of dummies, [dict size $placed] units a side"
dict for {role list} $sums {
    lassign [lmap k {0 1 2} {tcl::mathop::+ {*}[lsearch -all -inline -index $k -subindices $list *]}] sx sy sw
    puts [format "centroid of %s: %+.2f, %+.2f slots from the centre" $role [expr {$sx / $sw}] [expr {$sy / $sw}]]
}

# Slots the + side draws, with dummies in its free slots and its half of the ring
set dummy [list {} {vssa vssa} $unit_side $unit_side]
set side_slots $placed
foreach slot [dict keys $free] {dict set side_slots $slot $dummy}
for {set c -1} {$c <= $columns} {incr c} {dict set side_slots "-1 $c" $dummy}
for {set r 0} {$r < $rows} {incr r} {dict set side_slots "$r -1" $dummy}

# Painting, every shape as given and turned about the origin
proc um {value} {format %.3fum $value}
proc grid {value} {expr {round($value * 100) / 100.0}}
proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
    box values [um [expr {-max($x1, $x2)}]] [um [expr {-max($y1, $y2)}]] [um [expr {-min($x1, $x2)}]] [um [expr {-min($y1, $y2)}]]
    paint $layer
}
proc paint_at {layer x y w h} {paint_box $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]}
proc m1_via_m2 {x y} {paint_at m1 $x $y 0.32 0.38; paint_at m2 $x $y 0.38 0.4; paint_at via1 $x $y 0.26 0.26}
proc m4_via_m3 {x y} {paint_at m3 $x $y 0.5 0.5; paint_at m4 $x $y 0.5 0.5; paint_at via3 $x $y 0.32 0.32}
proc m2_via_m4 {x y} {paint_at m2 $x $y 0.4 0.4; paint_at via2 $x $y 0.28 0.28; m4_via_m3 $x $y}

# Device cells from the kit's generators, with terminals {net index, x, y, kind}
proc cell_box {name} {load $name; select top cell; lmap v [box values] {expr {$v * 0.005}}}
proc middle {rect} {expr {([lindex $rect 0] + [lindex $rect 2]) / 2}}
set device_info {}
proc device_cell {model params} {
    set key [list $model [dict get $params w] [dict get $params l]]
    if {[dict exists $::device_info $key]} {return [dict get $::device_info $key]}
    set mim [string match *cap_mim* $model]
    set name [magic::gencell_makecell sky130::$model w [dict get $params w] l [dict get $params l] {*}[expr {$mim ? "" : "nf 1 botc 0"}]]
    load $name
    save $name
    set rects {}
    set f [open $name.mag]
    foreach line [split [read $f] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}]
        }
    }
    close $f
    set bbox [cell_box $name]
    if {$mim} {
        set top [lindex [dict get $rects mimcapcontact] 0]
        set bottom [lindex [dict get $rects via3] 0]
        set terminals [list [list 0 [middle $top] [lindex $top 1] plate] [list 1 [middle $bottom] [lindex $bottom 1] strip]]
        set bbox [lmap v $bbox d {-1 -1 1 1} {expr {$v + $d}}]
    } else {
        set contacts [lsort -real -index 1 [dict get $rects viali]]
        lassign [lsort -real -index 0 [lrange $contacts 0 end-1]] left right
        set gate [lindex $contacts end]
        set ring [concat {*}[lmap layer {locali psubdiffcont nsubdiffcont} {if {[dict exists $rects $layer]} {dict get $rects $layer} else continue}]]
        set corner [lmap k {0 1} {expr {[tcl::mathfunc::min {*}[lmap rect $ring {lindex $rect $k}]] + 0.085}}]
        set terminals [list [list 2 [middle $left] [lindex $left 1] diff] [list 0 [middle $right] [lindex $right 1] diff] \
            [list 3 {*}$corner body] [list 1 [middle $gate] [lindex $gate 3] gate]]
    }
    dict set ::device_info $key [dict create cell $name bbox $bbox terminals $terminals]
    return [dict get $::device_info $key]
}

# Rows: a device no row lists gets an extra row, and a wide transistor equal fingers
foreach path $listed {if {![dict exists $devices $path]} {error "$path of device_rows is not in the schematic"}}
set extra [lmap path [dict keys $devices] {if {$path ni $listed && $path ni [lmap unit [concat {*}[dict values $units]] {lindex $unit 0}]} {set path} else continue}]
if {[llength $extra]} {puts "note: devices placed in an extra row: $extra"; lappend device_rows $extra}
set device_rows [lmap row $device_rows {
    concat {*}[lmap path $row {
        if {$path eq "|" || [string match *cap_mim* [lindex [set device [dict get $devices $path]] 1]]} {list $path} else {
            set count [expr {int(ceil([dict get [lindex $device 3] w] / $finger_limit))}]
            lset device 3 [dict replace [lindex $device 3] w [format %.3f [expr {double([dict get [lindex $device 3] w]) / $count}]]]
            dict set devices $path $device
            lrepeat $count $path
        }
    }]
}]
set row_count [llength $device_rows]

# Magic saves cells in the working folder, so the run stays in the output folder from here on
file mkdir build/core/mag
cd build/core/mag
cellname create galmo_int1
proc size_of {path k} {
    set bbox [dict get [device_cell [lindex [dict get $::devices $path] 1] [lindex [dict get $::devices $path] 3]] bbox]
    expr {[lindex $bbox [expr {$k + 2}]] - [lindex $bbox $k]}
}
proc part_width {paths} {tcl::mathop::+ 0 {*}[lmap path $paths {expr {[size_of $path 0] + $::device_gap}}]}
set row_heights [lmap row $device_rows {tcl::mathfunc::max 0 {*}[lmap path [lsearch -all -inline -not -exact $row |] {size_of $path 1}]}]
dict for {slot unit} $side_slots {device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w [lindex $unit 2] l [lindex $unit 3]]}
load galmo_int1
box values 0 0 0 0
drc off

# Channels
# Device channel i takes the terminals of row i-1 above the gates of row i, with a net met
# from both between them, which keeps a bootstrapped gate short. Array channel j takes the
# + stubs of row j-1 above the - tracks that the turn brings from row rows-j.
proc rank {net} {
    set k [lsearch -exact $::net_order $net]
    expr {$k >= 0 || $net in $::array_nets ? 10 + ($k < 0 ? 99 : $k) : $net eq "vcm" ? 5 : [net_class $net] eq "own" && $net ni $::top_pins ? 0 : 200}
}
proc by_rank {a b} {expr {[rank $a] != [rank $b] ? [rank $a] - [rank $b] : [string compare $a $b]}}
proc row_devices {i} {lmap path [lindex $::device_rows $i] {if {$path eq "|"} continue; dict get $::devices $path}}
proc without {list drop} {lmap item $list {if {$item in $drop} continue; set item}}
set channel_nets {}
for {set i 0} {$i <= $row_count} {incr i} {
    set upper [concat {*}[lmap device [expr {$i ? [row_devices [expr {$i - 1}]] : ""}] {
        expr {[string match *cap_mim* [lindex $device 1]] ? [lindex $device 2] : [lmap k {0 2 3} {lindex $device 2 $k}]}
    }]]
    set lower [lmap device [row_devices $i] {if {[string match *cap_mim* [lindex $device 1]]} continue; lindex $device 2 1}]
    set both [lmap net [lsort -unique $lower] {if {$net in $upper} {set net} else continue}]
    dict set channel_nets "dev $i" [concat [lsort -unique [without $upper $both]] $both [lsort -unique [without $lower $both]]]
}
set array_nets [lsort -unique [concat {*}[lmap unit [dict values $side_slots] {lindex $unit 1}]]]
for {set j 0} {$j <= $rows} {incr j} {
    set spread {}
    foreach net [lsort -unique -command by_rank [concat {*}[lmap {slot unit} $side_slots {if {[lindex $slot 0] == $j - 1} {lindex $unit 1} else continue}]]] {
        if {$net in $spaced && [llength $spread] && [lindex $spread end] ne ""} {lappend spread ""}
        lappend spread $net {*}[expr {$net in $spaced ? {{}} : {}}]
    }
    dict set channel_nets "array $j" $spread
}

# Floorplan in y: array rows centred on the origin, the device block 3 um above them
set capm_half [expr {$unit_limit / 2}]
set y 0.0
set row_y {-1 0.0}
for {set j 0} {$j <= $rows} {incr j} {
    set count [expr {[llength [dict get $channel_nets "array $j"]] + [llength [dict get $channel_nets "array [expr {$rows - $j}]"]]}]
    dict set row_y $j [set y [expr {$y - 2 * $capm_half - 2 * $track_margin - 0.5 - ($count - 1) * $cap_track_pitch}]]
}
set row_y [dict map {r value} $row_y {grid [expr {$value - $y / 2}]}]
for {set j 0} {$j <= $rows} {incr j} {dict set channel_top "array $j" [expr {[dict get $row_y [expr {$j - 1}]] - $capm_half - $track_margin - 0.25}]}
set y [expr {[dict get $row_y -1] + $capm_half + 4.0}]
for {set i $row_count} {$i >= 0} {incr i -1} {
    dict set channel_top "dev $i" [set y [expr {$y + 0.8 + max(0, [llength [dict get $channel_nets "dev $i"]] - 1) * $dev_track_pitch}]]
    set y [expr {$y + 0.8}]
    if {$i > 0} {dict set device_row_top [expr {$i - 1}] [set y [expr {$y + [lindex $row_heights $i-1]}]]}
}
proc track_y {key} {
    set channel [lrange $key 0 1]
    set k [lsearch -exact [dict get $::channel_nets $channel] [lindex $key 2]]
    if {$k < 0} {error "no track for $key"}
    grid [expr {[dict get $::channel_top $channel] - $k * ([lindex $key 0] eq "dev" ? $::dev_track_pitch : $::cap_track_pitch)}]
}

# Floorplan in x: the gap, then the bank beyond the array and the device rows
set shift [expr {max(0, 2.75 + ([llength $centre_nets] - 1) * $centre_pitch + $unit_limit / 2 + 0.2 - $unit_pitch / 2)}]
proc slot_x {c} {grid [expr {($c - ($::columns - 1) / 2.0) * $::unit_pitch + ($c < $::columns / 2 ? -$::shift : $::shift)}]}
set widths [lmap row $device_rows {
    set bar [lsearch -exact $row |]
    expr {$bar < 0 ? [part_width $row] : 2 * max([part_width [lrange $row 0 $bar-1]], [part_width [lrange $row $bar+1 end]])}
}]
set bank_edge [grid [expr {max([slot_x $columns] + $unit_limit / 2 + 3.0, [tcl::mathfunc::max {*}$widths] / 2 + 2.0)}]]

# Cells and their stubs; tracks are keyed {kind channel net} and hold the x of each stub
proc add_cell {info x0 y0 nets kind channel} {
    getcell [dict get $info cell] child 0 0 parent [um $x0] [um $y0]
    getcell [dict get $info cell] 180 child 0 0 parent [um [expr {-$x0}]] [um [expr {-$y0}]]
    foreach terminal [dict get $info terminals] {
        lassign $terminal index dx dy stub
        set key [list $kind [expr {$stub eq "gate" ? $channel - 1 : $channel}] [lindex $nets $index]]
        lassign [list [grid [expr {$x0 + $dx}]] [expr {$y0 + $dy}] [track_y $key] [expr {$stub eq "plate" ? 0.25 : 0.24}]] x y yt w
        dict lappend ::tracks $key $x
        switch -glob $stub/$kind {
            */array {paint_box m4 [expr {$x - $w}] [expr {$y + 0.05}] [expr {$x + $w}] [expr {$yt - 0.25}]; m4_via_m3 $x $yt}
            plate/* - strip/* {paint_box m4 [expr {$x - $w}] [expr {$y + 0.05}] [expr {$x + $w}] $yt; m2_via_m4 $x $yt}
            gate/* {paint_box m1 [expr {$x - 0.115}] [expr {$y - 0.02}] [expr {$x + 0.115}] $yt; m1_via_m2 $x $yt}
            default {
                if {$stub eq "body"} {paint_at viali $x $y 0.17 0.17; paint_at m1 $x $y 0.23 0.29}
                paint_box m1 [expr {$x - 0.115}] [expr {$y + 0.02}] [expr {$x + 0.115}] $yt; m1_via_m2 $x $yt
            }
        }
    }
}
for {set i 0} {$i < $row_count} {incr i} {
    set row [lindex $device_rows $i]
    set bar [lsearch -exact $row |]
    set x [expr {$bar < 0 ? 2.0 - $bank_edge : -[part_width [lrange $row 0 $bar-1]]}]
    foreach path $row {
        if {$path eq "|"} {set x 0.0; continue}
        lassign [dict get $devices $path] - model nets params
        set info [device_cell $model $params]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        add_cell $info [grid [expr {$x + $device_gap / 2 - $bx1}]] [grid [expr {[dict get $device_row_top $i] - $by2}]] $nets dev [expr {$i + 1}]
        set x [expr {$x + $bx2 - $bx1 + $device_gap}]
    }
}
dict for {slot unit} $side_slots {
    set info [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w [lindex $unit 2] l [lindex $unit 3]]]
    add_cell $info [slot_x [lindex $slot 1]] [dict get $row_y [lindex $slot 0]] [lindex $unit 1] array [expr {[lindex $slot 0] + 1}]
}

# Trunks
# The bank holds, from its inner edge, the bootstraps' inner nodes, vcm, the array nets in
# net_order, then the rest.
dict for {key xs} $tracks {dict incr track_count [lindex $key 2]}
set trunk_nets [lsort -unique [lmap {net count} $track_count {
    switch [net_class $net] {
        shared {set net}
        own {if {$count > 1 || $net in $top_pins} {set net} else continue}
        other {dict get $twin_net $net}
    }
}]]
set bank_nets [lsort -command by_rank [without $trunk_nets $centre_nets]]
puts "trunks from the bank's inner edge: $bank_nets"
proc trunk_x {net} {
    if {$net in $::centre_nets} {return [grid [expr {-1.0 - [lsearch -exact $::centre_nets $net] * $::centre_pitch}]]}
    if {$net ni $::bank_nets} {error "no trunk for $net"}
    grid [expr {-$::bank_edge - 0.5 - [lsearch -exact $::bank_nets $net] * $::trunk_pitch}]
}

# Tracks, each to its trunk; a shared device track runs on to the turned bank as well
dict for {key xs} $tracks {
    set net [lindex $key 2]
    set y [track_y $key]
    set ends [dict get [list own [expr {$net in $trunk_nets ? [list $net 1] : ""}] other [list [dict get $twin_net $net] -1] \
        shared [expr {[lindex $key 0] eq "dev" ? [list $net 1 $net -1] : [list $net 1]}]] [net_class $net]]
    set ends [lmap {trunk sign} $ends {
        dict lappend landings $trunk [expr {$sign * $y}]
        expr {$sign * [trunk_x $trunk]}
    }]
    lassign [expr {[lindex $key 0] eq "dev" ? {m2 0.2 m2_via_m4} : {m3 0.25 m4_via_m3}}] layer w via
    foreach x $ends {$via $x $y}
    paint_box $layer [expr {[tcl::mathfunc::min {*}$xs {*}$ends] - $w}] [expr {$y - $w}] [expr {[tcl::mathfunc::max {*}$xs {*}$ends] + $w}] [expr {$y + $w}]
}

# Trunks from their lowest to their highest landing
foreach net $trunk_nets {
    set ys [dict get $landings $net]
    set x [trunk_x $net]
    paint_box m4 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    dict set trunk_top $net [list $x [tcl::mathfunc::max {*}$ys]]
}

# Ports, on metal4 at the top end of a trunk, or of the turned trunk for a - port
set plus_of [lreverse $twin_net]
foreach net $top_pins {
    set sign [expr {[dict exists $trunk_top $net] ? 1 : -1}]
    set trunk [expr {$sign > 0 ? $net : [dict exists $plus_of $net] ? [dict get $plus_of $net] : ""}]
    if {![dict exists $trunk_top $trunk]} {error "port $net has no trunk"}
    lassign [lmap v [dict get $trunk_top $trunk] {expr {$sign * $v}}] x y
    box values [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
    label $net c metal4
    port make [expr {[lsearch -exact $top_pins $net] + 1}]
}

lassign [cell_box galmo_int1] x1 y1 x2 y2
puts [format "galmo_int1: %.1f x %.1f um, %d MIM slots" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($rows + 2) * ($columns + 2)}]]
save galmo_int1
gds write ../galmo_int1.gds
quit -noprompt
