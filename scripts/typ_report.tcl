# Code and error of the one conversion that make typ ran
source [file join [file dirname [info script]] measure.tcl]

proc report_typ {folder} {
    set logs [glob -nocomplain -directory $folder -types f */run.log]
    if {[llength $logs] != 1} {
        error "expected one conversion log under '$folder', found [llength $logs]"
    }
    set log [lindex $logs 0]
    set found [galmo::read_log $log {code vin mode}]
    set code [expr {wide([galmo::only $found code])}]
    set cycles [galmo::cycles [expr {int([galmo::only $found mode])}]]
    set vin [galmo::only $found vin]
    puts [format "input      %+.4f V" $vin]
    puts [format "cycles     %d" $cycles]
    puts [format "code       %d" $code]
    puts [format "estimate   %+.6f V" [galmo::code_volts $code $cycles]]
    puts [format "error      %+.4f %% FS" [galmo::error_pct_fs $code $cycles $vin]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: typ_report.tcl FOLDER"
        exit 1
    }
    if {[catch {report_typ [lindex $argv 0]} message]} {
        puts stderr "typ_report: $message"
        exit 1
    }
}
