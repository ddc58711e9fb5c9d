# Mirror study: ngspice figures, summaries over points and samples, the pick

namespace eval elk::study {
    variable lag_limit 1.0
    variable qd_limit 0.04
    variable samples 40
}

proc elk::study::fail {source message} {
    return -code error -errorcode {ELK STUDY} "$source: $message"
}

proc elk::study::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ngspice output

proc elk::study::number {source name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail $source "figure '$name' is '$value', not a number"
    }
    set value [expr {double($value)}]
    if {abs($value) > 1e300} {
        fail $source "figure '$name' is '$value', not finite"
    }
    return $value
}

# Every name must be printed exactly once as "name = value". An ngspice
# error line fails the run even when the figures came out, because a
# failed meas or alter can leave an earlier value in place.
proc elk::study::figures {text names source} {
    if {[string trim $text] eq ""} {
        fail $source "empty ngspice output"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            fail $source "ngspice error: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail $source "figure '$name' printed twice"
        }
        dict set found $name $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            fail $source "figure '$name' missing"
        }
        dict set result $name [number $source $name [dict get $found $name]]
    }
    return $result
}

# A run folder holds run.sp, run.out (stdout), run.err (stderr) and rc
# (exit status). The two streams are kept apart because ngspice's buffered
# stdout and its stderr notes interleave mid-line in one file.
proc elk::study::run_figures {folder names} {
    set status [file join $folder rc]
    if {![file exists $status]} {
        fail $folder "no exit status, ngspice did not run"
    }
    set code [string trim [slurp $status]]
    if {![string is integer -strict $code]} {
        fail $folder "exit status '$code' is unreadable"
    }
    if {$code != 0} {
        fail $folder "ngspice exited with status $code"
    }
    set errors [file join $folder run.err]
    if {[file exists $errors]} {
        foreach line [split [slurp $errors] \n] {
            if {[regexp -nocase {^\s*error\M} $line]} {
                fail $errors "ngspice error: [string trim $line]"
            }
        }
    }
    set output [file join $folder run.out]
    if {![file exists $output]} {
        fail $folder "no ngspice output (run.out)"
    }
    return [figures [slurp $output] $names $output]
}

# Control lines that print the phase lag of one node between two frequencies
proc elk::study::phase_control {node low high} {
    return [join [list \
        "ac dec 10 $low [expr {10.0 * $high}]" \
        "let pole_ph = cph(v($node))" \
        "meas ac pole_ph_lo find pole_ph at=$low" \
        "meas ac pole_ph_hi find pole_ph at=$high" \
        "let pole_lag_deg = (pole_ph_lo - pole_ph_hi) * 180 / pi" \
        "print pole_lag_deg"] \n]
}

# Control lines that drive the node with the AC current of source Iprobe
# (placed in the deck with AC 0) after silencing the named sources, and
# print the node's conductance and capacitance at one frequency
proc elk::study::admittance_control {node silenced frequency} {
    set lines {}
    foreach source $silenced {
        lappend lines "alter @[string tolower $source]\[acmag\] = 0"
    }
    lappend lines "alter @iprobe\[acmag\] = 1" \
        "ac lin 1 $frequency $frequency" \
        "let probe_y = 1 / v($node)" \
        "let probe_g = real(probe_y)" \
        "let probe_c = imag(probe_y) / (2 * pi * $frequency)" \
        "print probe_g" "print probe_c"
    return [join $lines \n]
}

# Pole and node capacitance

# The lag is read against the low frequency, not against DC, so we solve
# atan(high/fp) - atan(low/fp) = lag for fp. With low = 0 this is the
# plain fp = high/tan(lag).
proc elk::study::pole_from_phase {low high lag_deg} {
    if {![string is double -strict $lag_deg] || $lag_deg <= 0 || $lag_deg >= 90} {
        fail pole "lag $lag_deg deg gives no single pole"
    }
    set pi [expr {acos(-1)}]
    set slope [expr {tan($lag_deg * $pi / 180)}]
    if {$low == 0} {
        return [expr {$high / $slope}]
    }
    set span [expr {$high - $low}]
    set discriminant [expr {$span * $span - 4 * $slope * $slope * $high * $low}]
    if {$discriminant < 0} {
        fail pole "lag $lag_deg deg between $low and $high Hz is more than one pole can give"
    }
    set inverse [expr {($span - sqrt($discriminant)) / (2 * $slope * $high * $low)}]
    return [expr {1.0 / $inverse}]
}

proc elk::study::pole_from_op {gm capacitance} {
    if {$gm <= 0 || $capacitance <= 0} {
        fail pole "gm $gm S and capacitance $capacitance F give no pole"
    }
    return [expr {$gm / (2 * acos(-1) * $capacitance)}]
}

# BSIM4 operating-point names read per device for the node capacitance
proc elk::study::capacitance_names {} {
    set names {}
    foreach from {g d s b} {
        foreach to {g d s b} {
            lappend names c$from$to
        }
    }
    return [concat $names {cgso cgdo cgbo capbd capbs}]
}

# Capacitance from a node to everything else. The intrinsic part sums the
# BSIM4 entries c<t><u> over the terminals t and u that sit on the node,
# because the reported cgg and friends leave out the overlaps. Overlap and
# junction capacitors count when exactly one of their ends is on the node.
proc elk::study::node_capacitance {devices node values} {
    set total 0.0
    set extrinsic {cgso {g s} cgdo {g d} cgbo {g b} capbd {b d} capbs {b s}}
    foreach device $devices {
        set on {}
        foreach terminal {g d s b} {
            if {[dict get $device $terminal] eq $node} {
                lappend on $terminal
            }
        }
        if {[llength $on] == 0} {
            continue
        }
        set name [dict get $device name]
        if {![dict exists $values $name]} {
            fail $node "no operating point for device $name"
        }
        set figures [dict get $values $name]
        foreach from $on {
            foreach to $on {
                set total [expr {$total + [dict get $figures c$from$to]}]
            }
        }
        dict for {key ends} $extrinsic {
            lassign $ends first second
            if {($first in $on) != ($second in $on)} {
                set total [expr {$total + [dict get $figures $key]}]
            }
        }
    }
    return $total
}

# Summaries

# Index of the greatest or least value; ties go to the first one listed.
proc elk::study::extreme {values direction} {
    if {[llength $values] == 0} {
        fail summary "no values"
    }
    set best 0
    set index 0
    foreach value $values {
        set value [number summary "value $index" $value]
        set held [lindex $values $best]
        if {($direction eq "greatest" && $value > $held)
                || ($direction eq "least" && $value < $held)} {
            set best $index
        }
        incr index
    }
    return $best
}

proc elk::study::greatest {values} {
    return [extreme $values greatest]
}

proc elk::study::least {values} {
    return [extreme $values least]
}

# Sample standard deviation (n - 1)
proc elk::study::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail summary "a spread needs at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number summary value $value]}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Qd = sqrt(gm1 C2/(gm2 C1)) with the capacitors taken as exact
proc elk::study::qd_error {ratio} {
    if {$ratio <= 0} {
        fail summary "gm1/gm2 of $ratio is not positive"
    }
    return [expr {abs(sqrt($ratio) - 1.0)}]
}

# One mismatch sample is a pair {gm1 gm2}.
proc elk::study::mismatch {pairs} {
    variable samples
    if {[llength $pairs] != $samples} {
        fail mismatch "[llength $pairs] samples, expected exactly $samples"
    }
    set ratios {}
    set errors {}
    foreach pair $pairs {
        lassign $pair first second
        if {$second == 0} {
            fail mismatch "gm2 of zero"
        }
        set ratio [expr {double($first) / $second}]
        lappend ratios $ratio
        lappend errors [qd_error $ratio]
    }
    set worst [greatest $errors]
    set sum 0.0
    foreach ratio $ratios {
        set sum [expr {$sum + $ratio}]
    }
    return [dict create count [llength $ratios] mean [expr {$sum / [llength $ratios]}] \
        sigma [sigma $ratios] worst_error [lindex $errors $worst] worst_sample $worst \
        ratios $ratios]
}

# Worst lag over the corner points, as {lag point}
proc elk::study::worst_lag {points} {
    if {[dict size $points] == 0} {
        fail lag "no corner points"
    }
    set index [greatest [dict values $points]]
    return [list [lindex [dict values $points] $index] [lindex [dict keys $points] $index]]
}

proc elk::study::passes {candidate} {
    variable lag_limit
    variable qd_limit
    return [expr {[dict get $candidate lag] <= $lag_limit
        && [dict get $candidate qd] <= $qd_limit}]
}

# Each candidate is a dict with name, lag, qd and supply. The chosen one
# draws the least supply current among those that pass; ties go to the
# smaller Qd error, then to the one listed first. With none passing we
# name the one closest to passing, by its larger fraction of the two limits.
proc elk::study::pick {candidates} {
    variable lag_limit
    variable qd_limit
    if {[llength $candidates] == 0} {
        fail pick "no candidates"
    }
    set passing {}
    foreach candidate $candidates {
        foreach key {name lag qd supply} {
            if {![dict exists $candidate $key]} {
                fail pick "candidate without '$key'"
            }
        }
        if {[passes $candidate]} {
            lappend passing $candidate
        }
    }
    if {[llength $passing] > 0} {
        set chosen [lindex $passing 0]
        foreach candidate [lrange $passing 1 end] {
            set supply [dict get $candidate supply]
            set held [dict get $chosen supply]
            if {$supply < $held
                    || ($supply == $held && [dict get $candidate qd] < [dict get $chosen qd])} {
                set chosen $candidate
            }
        }
        set names {}
        foreach candidate $passing {
            lappend names [dict get $candidate name]
        }
        return [dict create chosen [dict get $chosen name] passing $names best [dict get $chosen name]]
    }
    set scores {}
    foreach candidate $candidates {
        lappend scores [expr {max([dict get $candidate lag] / $lag_limit,
                                  [dict get $candidate qd] / $qd_limit)}]
    }
    set best [lindex $candidates [least $scores]]
    return [dict create chosen "" passing {} best [dict get $best name]]
}
