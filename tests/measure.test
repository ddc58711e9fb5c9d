# Parameters of a run against the deck's own .param lines

package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set cases [file join $root tests cases]
set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir $scratch

proc seen {deck name args} {
    set dir [file join $::scratch $name]
    set result [elk::measure::run [file join $::cases $deck] -dir $dir -expect bias_seen {*}$args]
    return [format %g [dict get $result bias_seen]]
}

proc prepared {name} {
    set handle [open [file join $::scratch $name run.sp]]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# deck with a control block

test measure-2.0 {without -params the deck's own bias comes out} -body {
    seen param_control.sp control_own
} -result 1

test measure-2.1 {-params overrides a parameter that the deck also defines} -body {
    seen param_control.sp control_override -params {bias 0.6}
} -result 0.6

test measure-2.2 {the other parameters of the deck's .param line are kept} -body {
    set result [elk::measure::run [file join $cases param_control.sp] \
        -dir [file join $scratch control_rest] -params {bias 0.6}]
    list [format %g [dict get $result bias_seen]] [format %g [dict get $result vcm_seen]]
} -result {0.6 1.5}

test measure-2.3 {the run's parameters follow the deck's and precede .end} -body {
    seen param_control.sp control_order -params {bias 0.6}
    set lines [prepared control_order]
    set own [lsearch $lines {.param vcm=1.5 bias=1}]
    set run [lsearch $lines {.param bias=0.6}]
    set end [lsearch $lines .end]
    list [expr {$own > 0}] [expr {$run > $own}] [expr {$end == $run + 1}]
} -result {1 1 1}

# deck without a control block

test measure-2.4 {deck without a control block keeps its own bias} -body {
    seen param_plain.sp plain_own
} -result 1

test measure-2.5 {deck without a control block takes the run's bias} -body {
    seen param_plain.sp plain_override -params {bias 0.6}
} -result 0.6

# parameter the deck does not define

test measure-2.6 {a parameter that only the run defines reaches it} -body {
    seen param_free.sp free -params {bias 0.6}
} -result 0.6

test measure-2.7 {deck without .end gets the parameters at its end} -body {
    set handle [open [file join $cases param_control.sp]]
    set text [read $handle]
    close $handle
    set deck [file join $scratch no_end.sp]
    set handle [open $deck w]
    puts -nonewline $handle [string map [list ".endc\n.end\n" ".endc\n"] $text]
    close $handle
    set result [elk::measure::run $deck -dir [file join $scratch no_end] -params {bias 0.6}]
    list [format %g [dict get $result bias_seen]] [lindex [prepared no_end] end-1]
} -result {0.6 {.param bias=0.6}}

cleanupTests
