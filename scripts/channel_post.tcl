# Post step of the channel benches: reads run.log and prints figures
source [file join [file dirname [info script]] measure.tcl]

proc post_figures {argv} {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {convert transfer}} {
        error "usage: channel_post.tcl convert|transfer"
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    set figures [galmo::[lindex $argv 0]_figures $log]
    dict for {name value} $figures {
        puts [format "%s = %.5f" $name $value]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {post_figures $argv} message]} {
        puts stderr "channel_post: $message"
        exit 1
    }
}
