#!/usr/bin/env tclsh
# Runs every tests/*.test file and ends with "N passed, N failed".
# An optional argument names another folder of .test files and its misses
# file, which tests/runner.test uses on its cases.
#
# A case named in tests/misses is a known miss: it is still run and
# counted as failed, but it does not fail the run. A listed miss that
# passes fails the run, so the list never goes stale.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {[llength $argv] > 1} {
    puts "usage: tclsh tests/all.tcl ?folder of .test files?"
    puts "0 passed, 1 failed"
    exit 1
}
set testdir $here
if {[llength $argv] == 1} {
    set testdir [file normalize [lindex $argv 0]]
}

# set ahead of tcltest, whose cleanupTests unsets every env entry made after it loads
set ::env(ELK_ROOT) $root
package require tcltest 2

# Each run logs into a folder of its own, so that two runs never share a log.
set stamp [clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]
# The test files run in this interpreter's global scope, so the log's path is
# kept in a namespace of its own, out of reach of their variables.
namespace eval all {}
set all::logname [file join build tests runs $stamp tcltest.log]
set all::log [file join $root $all::logname]
file mkdir [file dirname $all::log]

# known misses
set all::misses {}
if {[catch {open [file join $testdir misses]} handle]} {
    puts "no list of known misses: $handle"
    puts "0 passed, 1 failed"
    exit 1
}
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "misses: unreadable line '$line'"
        puts "0 passed, 1 failed"
        exit 1
    }
    dict set all::misses $name $reason
}
close $handle

# Passes and skips are logged too, so that every case's name can be counted.
tcltest::configure -testdir $testdir -singleproc 1 -outfile $all::log -verbose {body error pass skip}
lappend auto_path [file join $root lib]

tcltest::runAllTests
tcltest::configure -outfile stdout

# counts, case names and file errors from the log
set passed -1
set names {}
set runs {}
set broken {}
set handle [open $all::log]
foreach line [split [read $handle] \n] {
    if {[regexp {^all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total passed skipped failed]} {
        continue
    }
    if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
        lappend names $name
        dict lappend runs $name FAILED
    }
    if {[regexp {^\+\+\+\+ (\S+) (PASSED$|SKIPPED:)} $line -> name outcome]} {
        dict lappend runs $name [string trimright $outcome :]
    }
    if {[regexp {^Test file error: (.*)$} $line -> message]} {
        lappend broken $message
    }
}
close $handle
if {$passed < 0} {
    puts "no summary from tcltest in $all::logname"
    puts "0 passed, 1 failed"
    exit 1
}

# every case named in the log
set outcomes {}
dict for {name list} $runs {
    lappend outcomes {*}$list
}
set uncounted {}
foreach {outcome count} [list PASSED $passed FAILED $failed SKIPPED $skipped] {
    set logged [llength [lsearch -all -exact $outcomes $outcome]]
    if {$logged != $count} {
        puts "names unread: the log names $logged cases $outcome where tcltest counted $count"
        lappend uncounted $outcome
        incr failed
    }
}
# A name given twice would let one row of tests/misses excuse two cases.
set duplicates {}
dict for {name list} $runs {
    if {[llength $list] > 1} {
        puts "duplicate test name: $name (run [llength $list] times: [join $list {, }])"
        lappend duplicates $name
        incr failed
    }
}

set unlisted {}
foreach name $names {
    if {[dict exists $all::misses $name]} {
        puts "listed miss: $name ([dict get $all::misses $name])"
    } else {
        puts "FAILED: $name"
        lappend unlisted $name
    }
}
set stale {}
dict for {name reason} $all::misses {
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
set refused [concat $unlisted $broken $duplicates $uncounted]
if {[llength $refused]} {
    puts "details in $all::logname"
}
puts "log: $all::logname"
puts "$passed passed, $failed failed"
if {[llength $refused] || [llength $stale] || $skipped} {
    exit 1
}
exit 0
