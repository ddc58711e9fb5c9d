#!/usr/bin/env tclsh
# Wall time of the sizer on a target, without simulation

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elk

set path [file join $root targets inverse_gaussian5]
set runs 20
if {[llength $argv] >= 1} {
    set path [lindex $argv 0]
}
if {[llength $argv] == 2} {
    set runs [lindex $argv 1]
}
if {![string is integer -strict $runs] || $runs < 1} {
    puts stderr "usage: tclsh tools/time_sizer.tcl ?TARGET? ?RUNS?"
    exit 2
}

# read, split, size both records and hold them to the target, as make does
proc size_all {path} {
    set target [elk::target::read $path]
    foreach record [list [elk::size::filter $target 50e-6] \
            [elk::size::section $target biquad_hq A 1e6 50e-6]] {
        set text [elk::size::text $record timing]
        elk::size::invariant [elk::size::parse $text timing] $target
    }
}

size_all $path
set microseconds [lindex [time {size_all $path} $runs] 0]
puts [format "sizer on %s: %.1f ms a run, mean of %d runs" [file tail $path] [expr {$microseconds / 1e3}] $runs]
