# Real polynomials in ascending powers, their roots and their factors

namespace eval elk::poly {
    variable epsilon 2.220446049250313e-16
    variable iterations 500
    variable polish_steps 3
    # cluster tolerance at multiplicity m is spread * epsilon^(1/m), relative
    variable spread 10.0
    # a root whose real part is within axis * |root| of zero lies on the imaginary axis
    variable axis 1e-9
}

proc elk::poly::fail {message} {
    return -code error -errorcode {ELK POLY} $message
}

# arithmetic

proc elk::poly::trim {p} {
    while {[llength $p] > 1 && [lindex $p end] == 0} {
        set p [lrange $p 0 end-1]
    }
    return $p
}

proc elk::poly::degree {p} {
    return [expr {[llength [trim $p]] - 1}]
}

proc elk::poly::multiply {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $x * $y}]
            incr j
        }
        incr i
    }
    return $result
}

proc elk::poly::add {args} {
    set count 0
    foreach p $args {
        set count [expr {max($count, [llength $p])}]
    }
    set result [lrepeat $count 0.0]
    foreach p $args {
        set i 0
        foreach x $p {
            lset result $i [expr {[lindex $result $i] + $x}]
            incr i
        }
    }
    return $result
}

proc elk::poly::product {polynomials} {
    set result {1.0}
    foreach p $polynomials {
        set result [multiply $result $p]
    }
    return $result
}

proc elk::poly::scale {p factor} {
    set result {}
    foreach x $p {
        lappend result [expr {$x * $factor}]
    }
    return $result
}

proc elk::poly::derivative {p} {
    set result {}
    for {set i 1} {$i < [llength $p]} {incr i} {
        lappend result [expr {$i * [lindex $p $i]}]
    }
    if {$result eq ""} {
        return {0.0}
    }
    return $result
}

proc elk::poly::evaluate {p x} {
    set value 0.0
    for {set i [expr {[llength $p] - 1}]} {$i >= 0} {incr i -1} {
        set value [expr {$value * $x + [lindex $p $i]}]
    }
    return $value
}

# Scales to a unit constant term, the form in which sections are compared.
proc elk::poly::unit_constant {p} {
    set constant [lindex $p 0]
    if {$constant == 0} {
        fail "polynomial with a zero constant term can't be scaled to a unit constant"
    }
    return [scale [trim $p] [expr {1.0 / $constant}]]
}

# Largest coefficient difference relative to the coefficient of b, after
# both are scaled to a unit constant term. A coefficient of b that is zero,
# or within rounding of zero (as the odd terms of a numerator whose zeros
# were moved onto the axis are), is compared against the largest
# coefficient of b instead.
proc elk::poly::mismatch {a b} {
    variable epsilon
    set a [unit_constant $a]
    set b [unit_constant $b]
    set count [expr {max([llength $a], [llength $b])}]
    set largest 0.0
    foreach x $b {
        set largest [expr {max($largest, abs($x))}]
    }
    set worst 0.0
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i < [llength $a] ? [lindex $a $i] : 0.0}]
        set y [expr {$i < [llength $b] ? [lindex $b $i] : 0.0}]
        set reference [expr {abs($y) > 16.0 * $epsilon * $largest ? abs($y) : $largest}]
        set worst [expr {max($worst, abs($x - $y) / $reference)}]
    }
    return $worst
}

# complex numbers as {re im}

proc elk::poly::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc elk::poly::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc elk::poly::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# Value, derivative and the rounding bound sum |a_i| |z|^i at z.
proc elk::poly::horner {p z} {
    lassign $z zr zi
    set magnitude [expr {hypot($zr, $zi)}]
    set vr 0.0
    set vi 0.0
    set dr 0.0
    set di 0.0
    set bound 0.0
    for {set i [expr {[llength $p] - 1}]} {$i >= 0} {incr i -1} {
        set t [expr {$dr * $zr - $di * $zi + $vr}]
        set di [expr {$dr * $zi + $di * $zr + $vi}]
        set dr $t
        set t [expr {$vr * $zr - $vi * $zi + [lindex $p $i]}]
        set vi [expr {$vr * $zi + $vi * $zr}]
        set vr $t
        set bound [expr {$bound * $magnitude + abs([lindex $p $i])}]
    }
    return [list [list $vr $vi] [list $dr $di] $bound]
}

# roots

# Aberth iteration from a circle, then Newton steps on the given polynomial.
# A root counts as found once its residual is at the rounding level of the
# evaluation, which a multiple root reaches only to about sqrt(epsilon).
proc elk::poly::raw_roots {p} {
    variable epsilon
    variable iterations

    set p [trim $p]
    set original $p
    set zeros {}
    while {[llength $p] > 1 && [lindex $p 0] == 0} {
        lappend zeros {0.0 0.0}
        set p [lrange $p 1 end]
    }
    set n [expr {[llength $p] - 1}]
    if {$n < 1} {
        return $zeros
    }
    set lead [lindex $p end]
    set monic [scale $p [expr {1.0 / $lead}]]
    if {$n == 1} {
        return [concat $zeros [list [list [expr {-[lindex $monic 0]}] 0.0]]]
    }

    # start on a circle at the geometric mean of the root magnitudes, turned off the real axis
    set radius [expr {pow(abs([lindex $monic 0]), 1.0 / $n)}]
    set pi [expr {acos(-1.0)}]
    set z {}
    for {set k 0} {$k < $n} {incr k} {
        set angle [expr {2.0 * $pi * $k / $n + 0.7}]
        lappend z [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    set done [lrepeat $n 0]
    set open $n
    for {set step 0} {$step < $iterations && $open > 0} {incr step} {
        for {set k 0} {$k < $n} {incr k} {
            if {[lindex $done $k]} continue
            set zk [lindex $z $k]
            lassign [horner $monic $zk] value derivative bound
            if {[cabs $value] <= 8.0 * $epsilon * $bound} {
                lset done $k 1
                incr open -1
                continue
            }
            set sum {0.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j == $k} continue
                lassign $zk zr zi
                lassign [lindex $z $j] yr yi
                set difference [list [expr {$zr - $yr}] [expr {$zi - $yi}]]
                if {[cabs $difference] == 0} {
                    set difference [list [expr {$epsilon * max(1.0, $radius)}] 0.0]
                }
                lassign [cdiv {1.0 0.0} $difference] sr si
                set sum [list [expr {[lindex $sum 0] + $sr}] [expr {[lindex $sum 1] + $si}]]
            }
            if {[cabs $derivative] == 0} {
                set derivative [list [expr {$epsilon * $bound}] 0.0]
            }
            set newton [cdiv $value $derivative]
            lassign [cmul $newton $sum] wr wi
            set correction [cdiv $newton [list [expr {1.0 - $wr}] [expr {-$wi}]]]
            lset z $k [list [expr {[lindex $zk 0] - [lindex $correction 0]}] \
                [expr {[lindex $zk 1] - [lindex $correction 1]}]]
        }
    }
    if {$open > 0} {
        fail "root finder: $open of $n roots not found after $iterations Aberth steps"
    }

    set polished {}
    foreach zk $z {
        lappend polished [polish $original $zk]
    }
    return [concat $zeros $polished]
}

# Newton steps on the given coefficients, each kept only where it lowers the residual
proc elk::poly::polish {p z} {
    variable polish_steps
    lassign [horner $p $z] value derivative
    set residual [cabs $value]
    for {set step 0} {$step < $polish_steps} {incr step} {
        if {[cabs $derivative] == 0 || $residual == 0} break
        set correction [cdiv $value $derivative]
        set trial [list [expr {[lindex $z 0] - [lindex $correction 0]}] \
            [expr {[lindex $z 1] - [lindex $correction 1]}]]
        lassign [horner $p $trial] trial_value trial_derivative
        if {[cabs $trial_value] >= $residual} break
        set z $trial
        set value $trial_value
        set derivative $trial_derivative
        set residual [cabs $value]
    }
    return $z
}

proc elk::poly::tolerance {multiplicity} {
    variable epsilon
    variable spread
    return [expr {$spread * pow($epsilon, 1.0 / $multiplicity)}]
}

# Groups roots that lie within the tolerance of the group's multiplicity and
# returns {root multiplicity} pairs. The mean of a cluster is far closer to
# a multiple root than any of its members, and an m-fold root is a simple
# root of the (m-1)th derivative, on which Newton steps then polish it.
proc elk::poly::clusters {roots {p {}}} {
    set open $roots
    set groups {}
    while {[llength $open] > 0} {
        set seed [lindex $open 0]
        set others {}
        foreach z [lrange $open 1 end] {
            lappend others [list [distance $seed $z] $z]
        }
        set nearest [lmap entry [lsort -real -index 0 $others] {lindex $entry 1}]

        # the largest group around the seed that fits its own tolerance
        set members [list $seed]
        for {set m [llength $open]} {$m >= 2} {incr m -1} {
            set trial [concat [list $seed] [lrange $nearest 0 [expr {$m - 2}]]]
            set mean [mean $trial]
            set spread 0.0
            foreach z $trial {
                set spread [expr {max($spread, [distance $z $mean])}]
            }
            if {$spread <= [tolerance $m] * [cabs $mean]} {
                set members $trial
                break
            }
        }
        foreach z $members {
            set index [lsearch -exact $open $z]
            set open [lreplace $open $index $index]
        }
        lappend groups [list [mean $members] [llength $members]]
    }
    if {$p eq ""} {
        return $groups
    }
    set result {}
    foreach group $groups {
        lassign $group z m
        if {$m > 1} {
            set z [polish [nth_derivative $p [expr {$m - 1}]] $z]
        }
        lappend result [list $z $m]
    }
    return $result
}

proc elk::poly::distance {a b} {
    return [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
}

proc elk::poly::mean {points} {
    set re 0.0
    set im 0.0
    foreach z $points {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    set count [llength $points]
    return [list [expr {$re / $count}] [expr {$im / $count}]]
}

proc elk::poly::nth_derivative {p n} {
    for {set i 0} {$i < $n} {incr i} {
        set p [derivative $p]
    }
    return $p
}

# Roots with exact conjugate symmetry: returns {real {r ...} complex {z ...}},
# each real root and each upper-half-plane root once per multiplicity. A
# root without a mirror image can only be real, so its imaginary part is
# dropped, within a bound that stops a lost root from passing as real.
proc elk::poly::roots {p} {
    set real {}
    set upper {}
    set lower {}
    foreach group [clusters [raw_roots $p] [trim $p]] {
        lassign $group z m
        lassign $z re im
        if {abs($im) <= [tolerance $m] * [cabs $z]} {
            lappend real {*}[lrepeat $m $re]
        } elseif {$im > 0} {
            lappend upper {*}[lrepeat $m $z]
        } else {
            lappend lower {*}[lrepeat $m $z]
        }
    }

    # mirror pairs, nearest first
    set pairs {}
    set i 0
    foreach z $upper {
        set j 0
        foreach w $lower {
            set gap [expr {hypot([lindex $z 0] - [lindex $w 0], [lindex $z 1] + [lindex $w 1])}]
            if {$gap <= 0.5 * [lindex $z 1]} {
                lappend pairs [list $gap $i $j]
            }
            incr j
        }
        incr i
    }
    set used_upper {}
    set used_lower {}
    set complex {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair gap i j
        if {$i in $used_upper || $j in $used_lower} continue
        lappend used_upper $i
        lappend used_lower $j
        lassign [lindex $upper $i] re im
        lassign [lindex $lower $j] wre wim
        lappend complex [list [expr {($re + $wre) / 2.0}] [expr {($im - $wim) / 2.0}]]
    }
    foreach {list used} [list $upper $used_upper $lower $used_lower] {
        set index 0
        foreach z $list {
            if {$index ni $used} {
                if {abs([lindex $z 1]) > 1e-6 * [cabs $z]} {
                    fail "root finder: root [format {%.6g%+.6gj} {*}$z] has no mirror image"
                }
                lappend real [lindex $z 0]
            }
            incr index
        }
    }
    return [dict create real [lsort -real $real] complex [lsort -real -index 0 $complex]]
}

# Quotient and remainder of p / q, both in ascending powers
proc elk::poly::divide {p q} {
    set p [trim $p]
    set q [trim $q]
    set n [expr {[llength $p] - 1}]
    set m [expr {[llength $q] - 1}]
    set lead [lindex $q end]
    if {$lead == 0} {
        fail "division by a zero polynomial"
    }
    if {$m > $n} {
        return [list {0.0} $p]
    }
    if {$m == 0} {
        return [list [scale $p [expr {1.0 / $lead}]] {0.0}]
    }
    set remainder $p
    set quotient [lrepeat [expr {$n - $m + 1}] 0.0]
    for {set i [expr {$n - $m}]} {$i >= 0} {incr i -1} {
        set c [expr {[lindex $remainder [expr {$i + $m}]] / $lead}]
        lset quotient $i $c
        for {set j 0} {$j <= $m} {incr j} {
            set k [expr {$i + $j}]
            lset remainder $k [expr {[lindex $remainder $k] - $c * [lindex $q $j]}]
        }
    }
    return [list $quotient [lrange $remainder 0 [expr {$m - 1}]]]
}

proc elk::poly::largest {p} {
    set result 0.0
    foreach x $p {
        set result [expr {max($result, abs($x))}]
    }
    return $result
}

# factors

# Splits p into its constant, quadratic factors 1 + s/(w0 Q) + s^2/w0^2 and
# linear factors 1 - s/r. Every conjugate pair is a quadratic; real roots
# of one sign are paired, closest first, until at most `leave` are left.
#
# A pair within the axis tolerance of the imaginary axis is placed on it,
# with Q = Inf. The returned polynomial is p with those pairs moved: p is
# divided by each pair's quadratic as found and multiplied by the quadratic
# on the axis, so the product check still sees the rest of p as written.
proc elk::poly::factors {p {leave 1}} {
    variable axis
    set p [trim $p]
    if {[lindex $p 0] == 0} {
        fail "polynomial has a root at s = 0"
    }
    set found [roots $p]
    set quadratics {}
    set moved $p
    foreach z [dict get $found complex] {
        lassign $z re im
        set w0 [expr {hypot($re, $im)}]
        if {abs($re) > $axis * $w0} {
            lappend quadratics [list $w0 [expr {-$w0 / (2.0 * $re)}]]
            continue
        }
        lappend quadratics [list $w0 Inf]
        if {$re == 0} continue
        set as_found [list 1.0 [expr {-2.0 * $re / ($w0 * $w0)}] [expr {1.0 / ($w0 * $w0)}]]
        lassign [divide $moved $as_found] quotient remainder
        if {[largest $remainder] > $axis * [largest $moved]} {
            fail "root finder: the pair at w = [format %.6g $w0] does not divide the polynomial"
        }
        set moved [multiply $quotient [quadratic $w0 Inf]]
    }

    set real [dict get $found real]
    while {[llength $real] > $leave} {
        set best {}
        set best_distance 0.0
        for {set i 0} {$i < [llength $real]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $real]} {incr j} {
                set a [lindex $real $i]
                set b [lindex $real $j]
                if {$a * $b <= 0} continue
                set distance [expr {abs($a - $b) / max(abs($a), abs($b))}]
                if {$best eq "" || $distance < $best_distance} {
                    set best [list $i $j]
                    set best_distance $distance
                }
            }
        }
        if {$best eq ""} {
            fail "real roots [join $real {, }] can't be paired into quadratic factors"
        }
        lassign $best i j
        set a [lindex $real $i]
        set b [lindex $real $j]
        set w0 [expr {sqrt($a * $b)}]
        lappend quadratics [list $w0 [expr {-$w0 / ($a + $b)}]]
        set real [lreplace [lreplace $real $j $j] $i $i]
    }
    return [dict create constant [lindex $p 0] quadratics $quadratics linears $real polynomial $moved]
}

proc elk::poly::quadratic {w0 q} {
    return [list 1.0 [expr {1.0 / ($w0 * $q)}] [expr {1.0 / ($w0 * $w0)}]]
}

proc elk::poly::linear {root} {
    return [list 1.0 [expr {-1.0 / $root}]]
}

# The polynomial of a factor dict, for the product check
proc elk::poly::rebuild {factors} {
    set parts {}
    foreach pair [dict get $factors quadratics] {
        lappend parts [quadratic {*}$pair]
    }
    foreach root [dict get $factors linears] {
        lappend parts [linear $root]
    }
    return [scale [product $parts] [dict get $factors constant]]
}
