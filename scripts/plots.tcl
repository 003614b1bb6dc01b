# Datasheet figures from the CSV files of the runs, drawn by gnuplot

namespace eval galmo::plots {
    variable columns {
        transfer {vin_v number transistor_mv number model_mv number}
        spectrum {bin number power_dbfs number}
        amplitude {corner {tt ss_cold ff_hot} mode {fast fine} amplitude_vpp number sndr_db number}
        dnl {code number dnl_lsb number}
    }
    variable pictures {
        transfer transfer_error.png
        spectrum sndr_spectrum.png
        amplitude sndr_amplitude.png
        dnl dnl.png
    }
}

# Plain decimal numbers only, because Tcl would also take hex, Inf and NaN
proc galmo::plots::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Rows of a CSV file as lists of fields, after the header and every field are checked.
# Each column is a name and either "number" or the list of words it may hold.
proc galmo::plots::read_csv {path columns} {
    if {![file isfile $path]} {
        error "no file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    set header [join [dict keys $columns] ,]
    if {[lindex $lines 0] ne $header} {
        error "$path: header is '[lindex $lines 0]', expected '$header'"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [dict size $columns]} {
            error "$path line $number: [llength $fields] fields, expected [dict size $columns]"
        }
        foreach field $fields {name kind} $columns {
            if {$kind eq "number"} {
                if {![is_number $field]} {
                    error "$path line $number: $name '$field' is not a number"
                }
            } elseif {$field ni $kind} {
                error "$path line $number: $name '$field' is not one of [join $kind {, }]"
            }
        }
        lappend rows $fields
    }
    return $rows
}

proc galmo::plots::row_count {rows expected} {
    if {[llength $rows] != $expected} {
        error "[llength $rows] rows, expected $expected"
    }
}

proc galmo::plots::check_transfer {rows} {
    row_count $rows 7
    set rows [lsort -real -index 0 $rows]
    set previous ""
    foreach row $rows {
        set vin [lindex $row 0]
        if {$previous ne "" && $vin == $previous} {
            error "input $vin V appears twice"
        }
        set previous $vin
    }
    return $rows
}

proc galmo::plots::check_spectrum {rows} {
    if {[llength $rows] < 16} {
        error "[llength $rows] rows, expected 16 bins or more"
    }
    set previous -1
    foreach row $rows {
        lassign $row bin power
        if {![string is integer -strict $bin]} {
            error "bin '$bin' is not an integer"
        }
        if {$bin <= $previous} {
            error "bin $bin does not follow bin $previous"
        }
        if {$power > 1.0} {
            error "bin $bin at $power dBFS is above full scale"
        }
        set previous $bin
    }
    return $rows
}

# Every corner in both modes, each a series of three amplitudes or more
proc galmo::plots::check_amplitude {rows} {
    set series {}
    foreach row $rows {
        lassign $row corner mode amplitude sndr
        if {$amplitude <= 0} {
            error "$corner $mode: amplitude $amplitude V is not positive"
        }
        dict lappend series "$corner $mode" [list $amplitude $sndr]
    }
    set checked {}
    foreach mode {fine fast} {
        foreach corner {tt ss_cold ff_hot} {
            set key "$corner $mode"
            if {![dict exists $series $key] || [llength [dict get $series $key]] < 3} {
                error "$key: fewer than 3 amplitudes"
            }
            set points [lsort -real -index 0 [dict get $series $key]]
            set previous ""
            foreach point $points {
                if {$previous ne "" && [lindex $point 0] == $previous} {
                    error "$key: amplitude [lindex $point 0] V appears twice"
                }
                set previous [lindex $point 0]
            }
            dict set checked $key $points
        }
    }
    return $checked
}

# Codes 1 to 4094 of 12 bits, the two end codes having no width
proc galmo::plots::check_dnl {rows} {
    row_count $rows 4094
    set expected 1
    foreach row $rows {
        lassign $row code dnl
        if {![string is integer -strict $code] || $code != $expected} {
            error "code '$code' where code $expected was expected"
        }
        if {$dnl < -1.0 - 1e-9} {
            error "code $code has a DNL of $dnl LSB, below -1"
        }
        incr expected
    }
    return $rows
}

proc galmo::plots::quote {text} {
    return "'[string map {' ''} $text]'"
}

# Data goes in as a datablock, so gnuplot draws exactly the rows that were checked
proc galmo::plots::datablock {name points} {
    set block "\$$name << EOD\n"
    foreach point $points {
        append block [join $point " "] \n
    }
    return "${block}EOD\n"
}

# The title is a label centred on the picture, because a title centres on the graph,
# which an outside key moves. Its font goes from 10 points down to 7 to keep a long
# run name on one line.
proc galmo::plots::title_points {title} {
    set points [expr {min(10, int(610.0 / (0.68 * [string length $title])))}]
    if {$points < 7} {
        error "the title '$title' is too long for one line"
    }
    return $points
}

proc galmo::plots::preamble {png title} {
    return "set terminal pngcairo size 640,400 font 'Sans,10' noenhanced
set output [quote $png]
set label 1 [quote $title] at screen 0.5, screen 0.955 center font 'Sans,[title_points $title]'
set tmargin 3
set border 3 lw 1
set tics nomirror out scale 0.6
set grid lc rgb '#e4e4e4' lw 1
set key noautotitle
"
}

proc galmo::plots::script {plot checked run png} {
    switch -- $plot {
        transfer {
            set title "Fast-mode transfer error (transistors and model), $run"
            append text [preamble $png $title] \
                [datablock transfer $checked] \
                "set xlabel 'Differential input (V)'
set ylabel 'Transfer error (mV)'
set xrange \[-0.45:0.45\]
set xtics 0.2
set key outside right top Left reverse
plot \$transfer using 1:2 with linespoints lw 2 pt 7 ps 0.9 lc rgb '#1f5fa8' title 'transistors', \\
     \$transfer using 1:3 with linespoints lw 2 dt 2 pt 6 ps 1.1 lc rgb '#c0392b' title 'model'
"
        }
        spectrum {
            set title "Fine-mode output spectrum (model), $run"
            append text [preamble $png $title] \
                [datablock spectrum $checked] \
                "set xlabel 'Bin'
set ylabel 'Power (dBFS)'
set xrange \[0:[lindex $checked end 0]\]
set yrange \[*:10\]
plot \$spectrum using 1:2 with lines lw 1 lc rgb '#1f5fa8'
"
        }
        amplitude {
            set title "SNDR against amplitude (model), $run"
            set amplitudes [concat {*}[lmap {key points} $checked {lmap point $points {lindex $point 0}}]]
            set low [tcl::mathfunc::min {*}$amplitudes]
            set high [tcl::mathfunc::max {*}$amplitudes]
            append text [preamble $png $title]
            set curves {}
            set colours {tt #1f5fa8 ss_cold #2e8b57 ff_hot #c0392b}
            set index 0
            dict for {key points} $checked {
                lassign $key corner mode
                set name series$index
                append text [datablock $name $points]
                set style [expr {$mode eq "fine" ? "lw 2 pt 7 ps 0.8" : "lw 2 dt 2 pt 6 ps 0.9"}]
                lappend curves "\$$name using 1:2 with linespoints $style lc rgb '[dict get $colours $corner]' title '$corner $mode'"
                incr index
            }
            append text "set xlabel 'Input amplitude (V peak-to-peak differential)'
set ylabel 'SNDR (dB)'
set key top left Left reverse maxrows 3
set offsets 0, 0, graph 0.25, 0
"
            if {$high >= 10 * $low} {
                append text "set logscale x\nset xrange \[[expr {$low / 1.3}]:[expr {$high * 1.3}]\]\n"
            }
            append text "plot [join $curves ", \\\n     "]\n"
        }
        dnl {
            set title "DNL at 12 bits (model), $run"
            append text [preamble $png $title] \
                [datablock dnl $checked] \
                "set xlabel 'Code'
set ylabel 'DNL (LSB)'
set xrange \[0:4096\]
set xtics 512
plot \$dnl using 1:2 with impulses lw 1 lc rgb '#1f5fa8'
"
        }
        default {
            error "unknown plot '$plot'"
        }
    }
    return $text
}

proc galmo::plots::check {plot path} {
    variable columns
    if {![dict exists $columns $plot]} {
        error "unknown plot '$plot'"
    }
    set rows [read_csv $path [dict get $columns $plot]]
    if {[catch {check_$plot $rows} checked]} {
        error "$path: $checked"
    }
    return $checked
}

proc galmo::plots::draw {png text} {
    file delete $png

    # gnuplot warns on stderr and still exits 0, so any stderr text fails the plot
    if {[catch {exec gnuplot << $text} message]} {
        file delete $png
        error "gnuplot failed on [file tail $png]: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    return $png
}

# Options: -out FOLDER, -run TEXT, and for each plot -PLOT CSV with an optional -PLOT-run TEXT
proc galmo::plots::main {arguments} {
    variable pictures
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join $arguments]"
    }
    set options [dict create -out doc -run ""]
    set known {-out -run}
    foreach plot [dict keys $pictures] {
        lappend known -$plot -$plot-run
    }
    foreach {option value} $arguments {
        if {$option ni $known} {
            error "unknown option '$option', expected one of [join $known {, }]"
        }
        dict set options $option $value
    }

    # Every file and title is checked before any picture is replaced
    set jobs {}
    foreach plot [dict keys $pictures] {
        if {![dict exists $options -$plot]} {
            continue
        }
        set run [dict get $options -run]
        if {[dict exists $options -$plot-run]} {
            set run [dict get $options -$plot-run]
        }
        if {[string trim $run] eq ""} {
            error "$plot: no run named, give -run or -$plot-run"
        }
        if {$plot eq "transfer" && ![regexp {schematic|extracted} $run]} {
            error "transfer: the run '$run' must say whether the transistors are schematic or extracted"
        }
        set png [file join [dict get $options -out] [dict get $pictures $plot]]
        set checked [check $plot [dict get $options -$plot]]
        lappend jobs $png [script $plot $checked $run $png]
    }
    if {$jobs eq ""} {
        error "no plot asked for, give one or more of [join [lmap plot [dict keys $pictures] {string cat - $plot}] {, }]"
    }

    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    file mkdir [dict get $options -out]
    foreach {png text} $jobs {
        puts [draw $png $text]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {galmo::plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
