#!/usr/bin/env tclsh
# Builds and runs the decimator test from the project root

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
file mkdir build/rtl

set image build/rtl/decimator_tb.vvp
exec iverilog -g2012 -I benches -o $image tests/decimator/decimator_tb.sv rtl/galmo_controller.sv >@ stdout 2>@ stderr

# vvp's exit status alone is not trusted, so the closing line is read as well.
set status [catch {exec vvp -n $image 2>@ stderr} output]
puts $output
if {$status != 0 || ![regexp {(\d+) passed, (\d+) failed} $output -> passed failed] || $failed != 0} {
    exit 1
}
