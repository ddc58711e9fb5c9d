# Splitting a target into Fig. 2 sections and a lossy integrator

namespace eval elk::split {
    # single OTA pole, in units of the section's w0d, for the f0n shift score
    variable lag_pole 15.0
    variable criteria {dc shift replica}
}

proc elk::split::fail {message} {
    return -code error -errorcode {ELK SPLIT} $message
}

# Pole pairs A, B, ... by falling Qd; zero pairs Z1, Z2, ... by falling Qn.
# Frequencies stay in the target's normalized w. The numerator is kept as
# the sections will realize it, with zero pairs near the axis moved onto it.
# With refuse 1 a DC gain that neither a section nor an integrator makes is
# an error; the product check passes 0 and judges H(0) itself.
proc elk::split::factor {target {refuse 1}} {
    set denominator [elk::poly::factors [dict get $target denominator] 1]
    set numerator [elk::poly::factors [dict get $target numerator] 1]
    if {[llength [dict get $numerator linears]] > 0} {
        fail "an odd number of real zeros ([join [dict get $numerator linears] {, }]) can't be placed in Fig. 2 sections"
    }
    foreach pair [dict get $denominator quadratics] {
        lassign $pair w0 q
        if {!($q > 0) || $q == Inf} {
            fail "the pole pair at w = [format %.6g $w0] is not in the left half plane"
        }
    }
    foreach root [dict get $denominator linears] {
        if {$root >= 0} {
            fail "the real pole at s = [format %.6g $root] is not in the left half plane"
        }
    }
    set poles [lsort -real -decreasing -index 1 [dict get $denominator quadratics]]
    set zeros [lsort -real -decreasing -index 1 [dict get $numerator quadratics]]
    if {[llength $zeros] > [llength $poles]} {
        fail "[llength $zeros] zero pairs for [llength $poles] pole pairs: every section carries at most one zero pair"
    }

    set result [dict create gain [expr {[dict get $numerator constant] / [dict get $denominator constant]}] \
        numerator [dict get $numerator polynomial] denominator [elk::poly::trim [dict get $target denominator]]]
    set letters {A B C D E F G H}
    if {[llength $poles] > [llength $letters]} {
        fail "[llength $poles] pole pairs, more than the sizer names"
    }
    set named {}
    foreach pair $poles letter [lrange $letters 0 [expr {[llength $poles] - 1}]] {
        dict set named $letter [dict create w0 [lindex $pair 0] q [lindex $pair 1]]
    }
    dict set result poles $named
    set named {}
    set index 0
    foreach pair $zeros {
        dict set named Z[incr index] [dict create w0 [lindex $pair 0] q [lindex $pair 1]]
    }
    dict set result zeros $named
    dict set result real_poles [lmap root [dict get $denominator linears] {expr {-$root}}]
    if {$refuse} {
        unity $result
    }
    return $result
}

# Without a real pole H(0) must be 1 to within the product check's bound,
# because every Fig. 2 section has a DC gain of exactly 1.
proc elk::split::unity {factored} {
    set gain [dict get $factored gain]
    if {[llength [dict get $factored real_poles]] > 0 || abs($gain - 1.0) <= $elk::size::tolerance} {
        return
    }
    set left [format "%+.3f dB" [expr {20.0 * log10(abs($gain))}]]
    if {$gain < 0} {
        append left ", inverted"
    }
    fail "H(0) = [format %.6g $gain] ($left) is left over: the target has no real pole for a lossy integrator, and every Fig. 2 section has a DC gain of exactly 1. Option -dc unity scales the numerator to H(0) = 1"
}

# Scores of one pole pair with one zero pair, at gm1 = gm2 = 1 and w0d = 1.
#  dc: the delta coefficients of H(0), OTA3 loaded by every replica drain on VOUT
#  shift: f0n/f0d moved by one OTA pole at lag_pole w0d on every transconductance, in %
#  replica: replica current of OTA1 and OTA2 in units of the unit OTA's side current
proc elk::split::score {pole zero} {
    variable lag_pole
    set qd [dict get $pole q]
    set targets [dict create w0d 1.0 qd $qd]
    if {$zero ne ""} {
        dict set targets w0n [expr {[dict get $zero w0] / [dict get $pole w0]}]
        dict set targets qn [dict get $zero q]
    }
    set values [elk::section::design $targets -gm1 1.0]
    if {$zero eq ""} {
        return [dict create dc 1.0 shift 0.0 replica 0.0 k1 {} k2 {}]
    }
    dict with values {}
    set first [expr {1.0 / ($k1 * $gm3)}]
    set second [expr {1.0 / ($k2 * $gm3)}]
    set dc [expr {abs($first - 1.0) + abs($second) + 1.0 + abs($first) + abs($second)}]
    set replica [expr {2.0 * (1.0 / abs($k1) + 1.0 / abs($k2))}]

    # V1 - V2 = s C2 V2 / gm2(s) and VIN - V2 = s C1 V1 / gm1(s), with gm(s) = gm / (1 + s/p)
    set lag [list 1.0 [expr {1.0 / $lag_pole}]]
    set lag2 [elk::poly::multiply $lag $lag]
    set first_term [elk::poly::multiply {0.0 1.0} [elk::poly::scale $lag $c1]]
    set second_term [elk::poly::multiply {0.0 0.0 1.0} [elk::poly::scale $lag2 [expr {$c1 * $c2}]]]
    set denominator [elk::poly::add {1.0} $first_term $second_term]
    set numerator [elk::poly::add {1.0} \
        [elk::poly::scale [elk::poly::add $first_term $second_term] $first] \
        [elk::poly::scale [elk::poly::multiply {0.0 1.0} [elk::poly::scale $lag $c2]] $second]]
    set ideal [dict get $targets w0n]
    set shift [expr {100.0 * ([dominant $numerator] / [dominant $denominator] / $ideal - 1.0)}]
    return [dict create dc $dc shift $shift replica $replica k1 $k1 k2 $k2]
}

# w0 of the two roots of least magnitude, a complex pair or two real roots
proc elk::split::dominant {p} {
    set magnitudes [lsort -real [lmap z [elk::poly::raw_roots $p] {elk::poly::cabs $z}]]
    return [expr {sqrt([lindex $magnitudes 0] * [lindex $magnitudes 1])}]
}

# Every assignment of zero pairs to distinct pole pairs among `sections`.
proc elk::split::assignments {sections zeros} {
    if {[llength $sections] == 0} {
        return [list {}]
    }
    set result {}
    set first [lindex $sections 0]
    set rest [lrange $sections 1 end]
    # the first section without zeros, when there are fewer zero pairs than sections
    if {[llength $zeros] < [llength $sections]} {
        foreach tail [assignments $rest $zeros] {
            lappend result [concat [list $first {}] $tail]
        }
    }
    foreach zero $zeros {
        set others [lsearch -all -inline -not -exact $zeros $zero]
        foreach tail [assignments $rest $others] {
            lappend result [concat [list $first $zero] $tail]
        }
    }
    return $result
}

# Candidates for the given pole pairs, each with its summed scores. The
# f0n shift of a candidate is its worst section's.
proc elk::split::candidates {factored sections} {
    set poles [dict get $factored poles]
    set zeros [dict keys [dict get $factored zeros]]
    foreach section $sections {
        if {![dict exists $poles $section]} {
            fail "no pole pair '$section' (known: [join [dict keys $poles] {, }])"
        }
    }
    set result {}
    foreach assignment [assignments $sections $zeros] {
        set name {}
        set total [dict create dc 0.0 shift 0.0 replica 0.0]
        set scored {}
        foreach {section zero} $assignment {
            set zero_values [expr {$zero eq "" ? "" : [dict get $factored zeros $zero]}]
            set part [score [dict get $poles $section] $zero_values]
            dict set scored $section [dict merge $part [dict create zeros $zero]]
            lappend name "$section:[expr {$zero eq "" ? "-" : $zero}]"
            dict set total dc [expr {[dict get $total dc] + [dict get $part dc]}]
            dict set total replica [expr {[dict get $total replica] + [dict get $part replica]}]
            if {abs([dict get $part shift]) > abs([dict get $total shift])} {
                dict set total shift [dict get $part shift]
            }
        }
        lappend result [dict merge $total [dict create name [join $name " "] sections $scored]]
    }
    return $result
}

# Each criterion is taken relative to the worst candidate's, and the least sum
# wins. Candidates whose sums agree within 1e-9 go by name, so that the order
# of the list never decides.
proc elk::split::pick {candidates} {
    variable criteria
    if {[llength $candidates] == 0} {
        fail "no pairing candidate"
    }
    set worst {}
    foreach criterion $criteria {
        set largest 0.0
        foreach candidate $candidates {
            set largest [expr {max($largest, abs([dict get $candidate $criterion]))}]
        }
        dict set worst $criterion $largest
    }
    set ranked {}
    foreach candidate $candidates {
        set sum 0.0
        foreach criterion $criteria {
            set largest [dict get $worst $criterion]
            if {$largest > 0} {
                set sum [expr {$sum + abs([dict get $candidate $criterion]) / $largest}]
            }
        }
        lappend ranked [dict merge $candidate [dict create score $sum]]
    }
    set best [lindex $ranked 0]
    foreach candidate [lrange $ranked 1 end] {
        set difference [expr {[dict get $candidate score] - [dict get $best score]}]
        if {$difference < -1e-9 || (abs($difference) <= 1e-9 &&
                [string compare [dict get $candidate name] [dict get $best name]] < 0)} {
            set best $candidate
        }
    }
    return [list $ranked [dict get $best name]]
}

# tables for the command line

proc elk::split::factor_table {factored} {
    set lines [list [format "%-10s %10s %10s  %s" factor w0 Q use]]
    dict for {name pair} [dict get $factored poles] {
        lappend lines [format "%-10s %10.6f %10.6f  %s" "pole $name" [dict get $pair w0] [dict get $pair q] "section $name"]
    }
    foreach wp [dict get $factored real_poles] {
        lappend lines [format "%-10s %10.6f %10s  %s" "real pole" $wp "" \
            "lossy integrator, K = [format %.6f [dict get $factored gain]]"]
    }
    dict for {name pair} [dict get $factored zeros] {
        set q [dict get $pair q]
        if {$q == Inf} {
            lappend lines [format "%-10s %10.6f %10s  %s" "zero $name" [dict get $pair w0] infinity "imaginary axis"]
        } else {
            set side [expr {$q > 0 ? "left" : "right"}]
            lappend lines [format "%-10s %10.6f %10.6f  %s" "zero $name" [dict get $pair w0] $q "$side half plane"]
        }
    }
    return [join $lines \n]
}

proc elk::split::candidate_table {ranked chosen} {
    set lines [list [format "%-16s %12s %18s %18s %8s" pairing "dc (x delta)" "f0n/f0d shift (%)" "replica (x Iside)" score]]
    foreach candidate $ranked {
        lappend lines [format "%-16s %12.3f %18.3f %18.3f %8.3f" [dict get $candidate name] \
            [dict get $candidate dc] [dict get $candidate shift] [dict get $candidate replica] \
            [dict get $candidate score]]
    }
    lappend lines "chosen: $chosen"
    return [join $lines \n]
}
