#!/usr/bin/env tclsh
# Runs every tests/*.test file and ends with "N passed, N failed".
#
# A case named in tests/misses is a known miss: it is still run and
# counted as failed, but it does not fail the run. A listed miss that
# passes fails the run, so the list never goes stale.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# set ahead of tcltest, whose cleanupTests unsets every env entry made after it loads
set ::env(ELK_ROOT) $root
package require tcltest 2
set logdir [file join $root build tests]
file mkdir $logdir
set log [file join $logdir tcltest.log]
file delete $log

# known misses
set misses {}
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "tests/misses: unreadable line '$line'"
        exit 1
    }
    dict set misses $name $reason
}
close $handle

tcltest::configure -testdir $here -singleproc 1 -outfile $log -verbose {body error}
lappend auto_path [file join $root lib]

tcltest::runAllTests
tcltest::configure -outfile stdout

# counts, failed names and file errors from the log
set passed -1
set names {}
set broken {}
set handle [open $log]
foreach line [split [read $handle] \n] {
    if {[regexp {^all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total passed skipped failed]} {
        continue
    }
    if {[regexp {^==== (\S+) FAILED} $line -> name]} {
        lappend names $name
    }
    if {[regexp {^Test file error: (.*)$} $line -> message]} {
        lappend broken $message
    }
}
close $handle
if {$passed < 0} {
    puts "no summary from tcltest in build/tests/tcltest.log"
    puts "0 passed, 1 failed"
    exit 1
}

set unlisted {}
foreach name $names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "FAILED: $name"
        lappend unlisted $name
    }
}
set stale {}
dict for {name reason} $misses {
    if {$name ni $names} {
        puts "listed miss passes now, take it off tests/misses: $name"
        lappend stale $name
    }
}
foreach entry $broken {
    puts "test file error: $entry"
    incr failed
}
if {$skipped > 0} {
    puts "skipped: $skipped (a skipped case is a failure here)"
    incr failed $skipped
}
if {[llength $unlisted] > 0} {
    puts "details in build/tests/tcltest.log"
}
puts "$passed passed, $failed failed"
if {[llength $unlisted] || [llength $broken] || [llength $stale] || $skipped} {
    exit 1
}
exit 0
