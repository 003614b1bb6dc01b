# Unit tests of the measurement scripts and the decimator, with one closing count
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# tcltest files
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped"
        incr failed $skip
    }
}

# decimator against its formula, in Icarus
set status [catch {exec tclsh [file join $here decimator run.tcl] 2>@1} output]
puts $output
if {[regexp {(\d+) passed, (\d+) failed} $output -> pass fail]} {
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        puts "decimator: the run failed"
        incr failed
    }
} else {
    puts "decimator: no result line"
    incr failed
}

puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
