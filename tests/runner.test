# The test runner tests/all.tcl on small folders of cases in tests/cases/runner

package require tcltest 2
namespace import ::tcltest::*

set root $::env(ELK_ROOT)
set runner_cases [file join $root tests cases runner]

# Output and exit status of one run of the runner on a case folder
proc runner_run {folder} {
    set status 0
    if {[catch {exec tclsh [file join $::root tests all.tcl] [file join $::runner_cases $folder] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "runner did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [split $output \n]
}

test runner-1.0 {a name given in two files fails the run, though both pass} -body {
    lassign [runner_run duplicate] status lines
    list $status [lsearch -inline -glob $lines {duplicate test name:*}] [lindex $lines end]
} -result {1 {duplicate test name: dup-1.0 (run 2 times: PASSED, PASSED)} {3 passed, 1 failed}}

test runner-1.1 {one row of misses does not excuse two cases of the same name} -body {
    lassign [runner_run excused] status lines
    list $status [lsearch -inline -glob $lines {duplicate test name:*}] [lindex $lines end]
} -result {1 {duplicate test name: miss-1.0 (run 2 times: FAILED, FAILED)} {0 passed, 3 failed}}

test runner-1.2 {a listed miss does not fail the run} -body {
    lassign [runner_run clean] status lines
    list $status [lindex $lines 0] [lindex $lines end]
} -result {0 {listed miss: clean-1.1 (fails on purpose in the runner case)} {1 passed, 1 failed}}

test runner-1.3 {a failing case that is not listed fails the run} -body {
    lassign [runner_run unlisted] status lines
    list $status [lindex $lines 0] [lindex $lines end]
} -result {1 {FAILED: unlisted-1.0} {0 passed, 1 failed}}

test runner-1.4 {a line of misses without its reason fails the run} -body {
    runner_run garbled
} -result {1 {{misses: unreadable line 'clean-1.1'} {0 passed, 1 failed}}}

test runner-1.5 {a folder without misses fails the run} -body {
    lassign [runner_run absent] status lines
    list $status [string match {no list of known misses: *} [lindex $lines 0]] [lindex $lines end]
} -result {1 1 {0 passed, 1 failed}}

# Each run names its own log, and the log holds that run's cases only.
test runner-1.6 {two runs write two logs} -body {
    set logs {}
    foreach folder {clean unlisted} {
        lassign [runner_run $folder] status lines
        set line [lsearch -inline -glob $lines {log: *}]
        lappend logs [file join $root [string range $line 5 end]]
    }
    set texts {}
    foreach log $logs {
        set handle [open $log]
        lappend texts [read $handle]
        close $handle
    }
    list [expr {[lindex $logs 0] ne [lindex $logs 1]}] \
        [string match {*clean-1.0*} [lindex $texts 0]] [string match {*unlisted-1.0*} [lindex $texts 0]] \
        [string match {*unlisted-1.0*} [lindex $texts 1]] [string match {*clean-1.0*} [lindex $texts 1]]
} -result {1 1 0 1 0}

cleanupTests
