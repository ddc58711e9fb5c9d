# Runs an ngspice deck in batch mode and collects its "name = number" figures

namespace eval elk::measure {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc elk::measure::fail {source message} {
    return -code error -errorcode {ELK MEASURE} "$source: $message"
}

# Tcl takes nan, inf and hex as doubles, so the spelling is checked first.
proc elk::measure::is_number {text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text)) < 1e308}} finite]} {
        return 0
    }
    return $finite
}

# The cell goes right after the title line. ngspice keeps the last
# definition of a parameter, so the run's parameters go after every line of
# the deck, just ahead of .end (or at the very end of a deck without one).
proc elk::measure::prepare {text cell vdd params} {
    set lines [split $text \n]
    set result [list [lindex $lines 0]]
    if {$cell ne ""} {
        lappend result ".include \"$cell\""
    }
    set body [lmap line [lrange $lines 1 end] {string map [list "{vdd}" $vdd] $line}]

    set cards {}
    dict for {name value} $params {
        lappend cards ".param $name=$value"
    }
    set end [lsearch -regexp $body {(?i)^\s*\.end\M}]
    if {$end >= 0} {
        lappend result {*}[lrange $body 0 $end-1] {*}$cards {*}[lrange $body $end end]
    } else {
        if {[lindex $body end] eq ""} {
            set body [lrange $body 0 end-1]
        }
        lappend result {*}$body {*}$cards ""
    }
    return [join $result \n]
}

# Reads figures from the log of one run. A line is a figure when it starts
# with a bare name and "="; meas may add "at=" or "targ=" after the value.
proc elk::measure::figures {log source} {
    set result {}
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        set rest [string trim $rest]
        regexp {^(\S*)\s*(.*)$} $rest -> value tail
        if {$tail ne "" && ![regexp {^[A-Za-z_]\w*\s*=} $tail]} {
            set value $rest
        }
        if {![is_number $value]} {
            fail $source "figure '$name' is not a number: '$value'"
        }
        if {![dict exists $result $name]} {
            dict set result $name $value
        } elseif {[dict get $result $name] != $value} {
            fail $source "figure '$name' printed twice, as [dict get $result $name] and $value"
        }
    }
    return $result
}

proc elk::measure::first_error {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\y} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc elk::measure::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc elk::measure::run {deck args} {
    variable root
    set cell ""
    set vdd 3.3
    set params {}
    set expect {}
    set dir ""
    set ngspice ngspice
    if {[llength $args] % 2} {
        fail $deck "options come in pairs"
    }
    foreach {key value} $args {
        if {$key ni {-cell -vdd -params -expect -dir -ngspice}} {
            fail $deck "unknown option '$key'"
        }
        set [string range $key 1 end] $value
    }

    # inputs
    if {![file isfile $deck]} {
        fail $deck "no such deck"
    }
    if {$cell ne ""} {
        if {![file isfile $cell]} {
            fail $deck "no such cell netlist '$cell'"
        }
        set cell [file normalize $cell]
    }
    if {![is_number $vdd]} {
        fail $deck "vdd '$vdd' is not a number"
    }
    set program [auto_execok $ngspice]
    if {$program eq ""} {
        fail $deck "ngspice not found as '$ngspice'"
    }
    if {$dir eq ""} {
        set dir [file join $root build tests runs [file rootname [file tail $deck]]]
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set log_path [file join $dir run.log]

    # deck for this run
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    write [file join $dir run.sp] [prepare $text $cell $vdd $params]
    file delete $log_path

    # ngspice takes its thread count from the deck, but OpenMP builds also
    # read OMP_NUM_THREADS, so it is pinned to one for the child as well.
    set here [pwd]
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    try {
        cd $dir
        set status [catch {exec {*}$program -b run.sp < /dev/null > run.log 2>@1} message options]
    } finally {
        cd $here
        unset ::env(OMP_NUM_THREADS)
        if {[llength $saved]} {
            set ::env(OMP_NUM_THREADS) [lindex $saved 1]
        }
    }

    set log ""
    if {[file exists $log_path]} {
        set handle [open $log_path r]
        set log [read $handle]
        close $handle
    }
    set error_line [first_error $log]

    # exit status
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "ngspice exited with status [lindex $code 2]"
        } else {
            set reason "ngspice failed ($message)"
        }
        if {$error_line ne ""} {
            append reason " after '$error_line'"
        }
        fail $deck "$reason, see $log_path"
    }

    # figures
    if {[catch {figures $log $deck} result]} {
        if {$error_line ne ""} {
            append result " (ngspice reported '$error_line')"
        }
        return -code error -errorcode {ELK MEASURE} $result
    }
    foreach name $expect {
        if {![dict exists $result $name]} {
            fail $deck "no figure '$name' in the output, see $log_path"
        }
    }
    if {[dict size $result] == 0} {
        fail $deck "no figures in the output, see $log_path"
    }
    if {$error_line ne ""} {
        fail $deck "ngspice reported '$error_line', see $log_path"
    }
    return $result
}
