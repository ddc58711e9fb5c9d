# The Fig. 2 section: equations (7) and (8) both ways, and its polynomials

namespace eval elk::section {
    # free choices: gm2 = gm1 and gm3 = gm1 / 4
    variable gm3_ratio 0.25
    variable keys {gm1 gm2 gm3 k1 k2 c1 c2}
}

proc elk::section::fail {message} {
    return -code error -errorcode {ELK SECTION} $message
}

proc elk::section::positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
        fail "$name must be a positive number, not '$value'"
    }
}

# w0 in rad/s and Q of denominator and numerator from component values.
# A section without zeros (no k1, k2 or gm3) gives only w0d and Qd.
proc elk::section::response {values} {
    check_keys $values
    dict with values {}
    foreach name {gm1 gm2 c1 c2} {
        positive $name [set $name]
    }
    set result [dict create \
        w0d [expr {sqrt($gm1 * $gm2 / ($c1 * $c2))}] \
        qd [expr {sqrt($gm1 * $c2 / ($gm2 * $c1))}]]
    if {![dict exists $values k1]} {
        return $result
    }
    positive gm3 $gm3
    positive k1 $k1
    if {![string is double -strict $k2] || $k2 == 0} {
        fail "k2 must be a nonzero number, not '$k2'"
    }
    dict set result w0n [expr {sqrt($k1 * $gm3 * $gm2 / ($c1 * $c2))}]

    # zeros within the axis tolerance of the imaginary axis, as the target's factors place them
    set damping [expr {1.0 + $k1 * $c2 / ($k2 * $c1)}]
    set scale [expr {sqrt($k1 * $gm3 * $c2 / ($gm2 * $c1))}]
    if {abs($damping) <= 2.0 * $elk::poly::axis * $scale} {
        dict set result qn Inf
    } else {
        dict set result qn [expr {$scale / $damping}]
    }
    return $result
}

# Component values for w0d, Qd (and w0n, Qn where the section has zeros),
# with gm2 = gm1, gm3 = gm1/4 and either gm1 or C1 given. Qn = Inf (zeros
# on the imaginary axis) gives 1 + k1 C2/(k2 C1) = 0, so k2 = -k1 C2/C1.
proc elk::section::design {targets args} {
    variable gm3_ratio
    if {[llength $args] != 2 || [lindex $args 0] ni {-gm1 -c1}} {
        fail "design takes -gm1 VALUE or -c1 VALUE"
    }
    lassign $args option given
    positive [string range $option 1 end] $given
    dict with targets {}
    positive w0d $w0d
    positive qd $qd

    if {$option eq "-gm1"} {
        set gm1 $given
        set c1 [expr {$gm1 / ($w0d * $qd)}]
    } else {
        set c1 $given
        set gm1 [expr {$c1 * $w0d * $qd}]
    }
    set values [dict create gm1 $gm1 gm2 $gm1 c1 $c1 c2 [expr {$qd * $qd * $c1}]]
    if {![dict exists $targets w0n]} {
        return $values
    }

    positive w0n $w0n
    if {![string is double -strict $qn] || $qn == 0} {
        fail "qn must be a nonzero number, not '$qn'"
    }
    set gm3 [expr {$gm3_ratio * $gm1}]
    set c2 [dict get $values c2]
    set k1 [expr {($w0n / $w0d) ** 2 * $gm1 / $gm3}]
    set excess [expr {sqrt($k1 * $gm3 * $c2 / ($gm1 * $c1)) / $qn - 1.0}]
    if {abs($excess) < 1e-12} {
        fail "Qn = $qn needs no g'm2 replica (k2 infinite), which the sizer does not draw"
    }
    dict set values gm3 $gm3
    dict set values k1 $k1
    dict set values k2 [expr {$k1 * $c2 / ($excess * $c1)}]
    return $values
}

proc elk::section::check_keys {values} {
    set wanted {gm1 gm2 c1 c2}
    if {[dict exists $values k1] || [dict exists $values k2] || [dict exists $values gm3]} {
        lappend wanted gm3 k1 k2
    }
    foreach key $wanted {
        if {![dict exists $values $key]} {
            fail "section values lack '$key'"
        }
    }
}

# Denominator VIN/V2 and numerator VOUT/V2 in ascending powers of s (rad/s)
proc elk::section::polynomials {values} {
    check_keys $values
    dict with values {}
    set denominator [list 1.0 [expr {$c1 / $gm1}] [expr {$c1 * $c2 / ($gm1 * $gm2)}]]
    if {![dict exists $values k1]} {
        return [dict create numerator {1.0} denominator $denominator]
    }
    set numerator [list 1.0 [expr {($c1 / $k1 + $c2 / $k2) / $gm3}] \
        [expr {$c1 * $c2 / ($k1 * $gm3 * $gm2)}]]
    return [dict create numerator $numerator denominator $denominator]
}

# The lossy integrator K / (1 + s/wp): gm_a into C, loaded by gm_b as a resistor
proc elk::section::integrator {gain wp gm} {
    positive gain $gain
    positive wp $wp
    positive gm $gm
    return [dict create gm_a [expr {$gain * $gm}] gm_b $gm c [expr {$gm / $wp}]]
}

proc elk::section::integrator_polynomials {values} {
    dict with values {}
    return [dict create numerator [list [expr {$gm_a / $gm_b}]] denominator [list 1.0 [expr {$c / $gm_b}]]]
}
