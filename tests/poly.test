# Root finder, clustering and factors

package require tcltest 2
namespace import ::tcltest::*
package require elk

# polynomial from real roots and upper-half-plane roots
proc from_roots {real {pairs {}}} {
    set parts {}
    foreach r $real {
        lappend parts [list [expr {-$r}] 1.0]
    }
    foreach z $pairs {
        lassign $z re im
        lappend parts [list [expr {$re * $re + $im * $im}] [expr {-2.0 * $re}] 1.0]
    }
    return [elk::poly::product $parts]
}

# largest distance from each wanted root to the nearest found one, relative
proc root_error {found real pairs} {
    set got [concat [lmap r [dict get $found real] {list $r 0.0}] [dict get $found complex]]
    set wanted [concat [lmap r $real {list $r 0.0}] $pairs]
    if {[llength $got] != [llength $wanted]} {
        return "count [llength $got] against [llength $wanted]"
    }
    set worst 0.0
    foreach z $wanted {
        set best Inf
        foreach w $got {
            set best [expr {min($best, [elk::poly::distance $z $w] / [elk::poly::cabs $z])}]
        }
        set worst [expr {max($worst, $best)}]
    }
    return $worst
}

proc within {value limit} {
    return [expr {[string is double -strict $value] && $value <= $limit}]
}

set target_den {945 2268 2419.2 1451.5 497.7 79.6}
set target_num {968.38 0 -854.03 0 1752.25}

test poly-1.0 {first target: pole pairs as the architecture's table gives them} -body {
    set factors [elk::poly::factors $target_den 1]
    lmap pair [lsort -real -decreasing -index 1 [dict get $factors quadratics]] {
        list [format %.6f [lindex $pair 0]] [format %.6f [lindex $pair 1]]
    }
} -result {{1.774743 0.917043} {1.572711 0.563021}}

test poly-1.1 {first target: real pole} -body {
    format %.6f [expr {-[dict get [elk::poly::factors $target_den 1] linears]}]
} -result 1.523877

test poly-1.2 {first target: zero pairs in both half planes} -body {
    set factors [elk::poly::factors $target_num 0]
    lmap pair [lsort -real -decreasing -index 1 [dict get $factors quadratics]] {
        list [format %.6f [lindex $pair 0]] [format %.6f [lindex $pair 1]]
    }
} -result {{0.862209 0.613645} {0.862209 -0.613645}}

test poly-1.3 {first target: zeros are the quadruple at +-0.7025 +-j0.4999} -body {
    lmap z [dict get [elk::poly::roots $target_num] complex] {
        format {%.4f %.4f} {*}$z
    }
} -result {{-0.7025 0.4999} {0.7025 0.4999}}

test poly-1.4 {first target: product of the factors within 1e-12} -body {
    set den [elk::poly::mismatch [elk::poly::rebuild [elk::poly::factors $target_den 1]] $target_den]
    set num [elk::poly::mismatch [elk::poly::rebuild [elk::poly::factors $target_num 0]] $target_num]
    list [within $den 1e-12] [within $num 1e-12]
} -result {1 1}

test poly-2.0 {double pair (s^2+s+1)^2 (s+1): two equal quadratics} -body {
    set p [elk::poly::product {{1 1 1} {1 1 1} {1 1}}]
    set factors [elk::poly::factors $p 1]
    list [lmap pair [dict get $factors quadratics] {format {%.9f %.9f} {*}$pair}] \
        [format %.9f [dict get $factors linears]]
} -result {{{1.000000000 1.000000000} {1.000000000 1.000000000}} -1.000000000}

test poly-2.1 {double pair: partners come back exactly conjugate} -body {
    set p [elk::poly::product {{1 1 1} {1 1 1} {1 1}}]
    set roots [elk::poly::roots $p]
    set first [lindex [dict get $roots complex] 0]
    set second [lindex [dict get $roots complex] 1]
    list [llength [dict get $roots complex]] [expr {$first eq $second}]
} -result {2 1}

test poly-2.2 {double pair: raw Aberth roots are not conjugate to 1e-9, clustering mends them} -body {
    set p [elk::poly::product {{1 1 1} {1 1 1} {1 1}}]
    set spread 0.0
    foreach z [elk::poly::raw_roots $p] {
        if {[lindex $z 1] > 0} {
            set spread [expr {max($spread, [elk::poly::distance $z {-0.5 0.8660254037844386}])}]
        }
    }
    expr {$spread > 1e-9}
} -result 1

test poly-2.3 {triple real root and a triple pair} -body {
    set a [root_error [elk::poly::roots [from_roots {-2 -2 -2}]] {-2 -2 -2} {}]
    set b [root_error [elk::poly::roots [from_roots {} {{-1 2} {-1 2} {-1 2}}]] {} {{-1 2} {-1 2} {-1 2}}]
    list [within $a 1e-12] [within $b 1e-12]
} -result {1 1}

test poly-3.0 {nearly real pair with a tiny imaginary part stays one quadratic} -body {
    set p {1.0 2.0 1.0000000001}
    set factors [elk::poly::factors $p 0]
    list [llength [dict get $factors quadratics]] [llength [dict get $factors linears]] \
        [within [elk::poly::mismatch [elk::poly::rebuild $factors] $p] 1e-12]
} -result {1 0 1}

test poly-3.1 {nearly real pair that comes back as two real roots forms one quadratic} -body {
    set p {1.0 2.0 0.9999999999}
    set roots [elk::poly::roots $p]
    set factors [elk::poly::factors $p 0]
    list [llength [dict get $roots real]] [llength [dict get $factors quadratics]] \
        [format %.6f [lindex [dict get $factors quadratics] 0 1]] \
        [within [elk::poly::mismatch [elk::poly::rebuild $factors] $p] 1e-9]
} -result {2 1 0.500000 1}

test poly-4.0 {all real roots: closest pairs become quadratics, one is left} -body {
    set p [from_roots {-1 -1.2 -5 -6 -30}]
    set factors [elk::poly::factors $p 1]
    list [lmap pair [dict get $factors quadratics] {format %.6f [expr {[lindex $pair 0] ** 2}]}] \
        [format %.6f [dict get $factors linears]] \
        [within [elk::poly::mismatch [elk::poly::rebuild $factors] $p] 1e-12]
} -result {{1.200000 30.000000} -30.000000 1}

test poly-4.1 {real roots of opposite sign can't form a quadratic} -body {
    elk::poly::factors [from_roots {-1 2}] 0
} -returnCodes error -result {real roots -1.0, 2.0 can't be paired into quadratic factors}

test poly-4.2 {a root at the origin is refused by factors} -body {
    elk::poly::factors {0 1 1} 1
} -returnCodes error -result {polynomial has a root at s = 0}

# degrees 1 to 8, roots spread over two decades
set cases {
    1 {-2.5} {}
    2 {} {{-1 2}}
    3 {-0.5} {{-1 1}}
    4 {} {{-0.3 1} {-2 0.5}}
    5 {-1} {{-0.309 0.951} {-0.809 0.588}}
    6 {-0.1 -10} {{-0.2 3} {-5 0.5}}
    7 {-0.7} {{-0.05 0.3} {-0.2 3} {-5 0.5}}
    8 {} {{-0.05 0.3} {-0.2 3} {-5 0.5} {-0.9 9}}
}
foreach {degree real pairs} $cases {
    test poly-5.$degree "degree $degree: every root found" -body {
        set p [from_roots $real $pairs]
        list [elk::poly::degree $p] [within [root_error [elk::poly::roots $p] $real $pairs] 1e-9]
    } -result [list $degree 1]
}

test poly-5.9 {eight separate real roots (ill-conditioned) come back real} -body {
    set real {-1 -2 -3 -4 -5 -6 -7 -8}
    within [root_error [elk::poly::roots [from_roots $real]] $real {}] 1e-9
} -result 1

test poly-6.0 {roots at the origin are taken out exactly} -body {
    dict get [elk::poly::roots {0 0 2 1}] real
} -result {-2.0 0.0 0.0}

test poly-6.1 {the iteration limit is a count, and running out fails} -body {
    set saved $elk::poly::iterations
    set elk::poly::iterations 2
    try {
        elk::poly::roots $target_den
    } finally {
        set elk::poly::iterations $saved
    }
} -returnCodes error -match glob -result {root finder: * roots not found after 2 Aberth steps}

test poly-7.0 {mismatch after scaling to a unit constant term} -body {
    list [elk::poly::mismatch {2 4 6} {1 2 3}] [format %.3g [elk::poly::mismatch {1 2 3.00003} {1 2 3}]]
} -result {0.0 1e-05}

test poly-7.1 {mismatch sees a missing top coefficient} -body {
    expr {[elk::poly::mismatch {1 2} {1 2 3}] > 0.9}
} -result 1

test poly-7.2 {zero constant term can't be compared} -body {
    elk::poly::mismatch {0 1} {1 1}
} -returnCodes error -result {polynomial with a zero constant term can't be scaled to a unit constant}

test poly-7.3 {a coefficient within rounding of zero is compared against the largest} -body {
    # the odd terms that moving a pair onto the axis leaves behind
    list [within [elk::poly::mismatch {1 0 2} {1 -4e-27 2}] 1e-12] \
        [within [elk::poly::mismatch {1 4e-27 2} {1 0 2}] 1e-12]
} -result {1 1}

test poly-7.4 {a small coefficient above rounding is still compared against itself} -body {
    format %.3g [elk::poly::mismatch {1 1.00001e-10 2} {1 1e-10 2}]
} -result 1e-05

# division and the imaginary axis

test poly-8.0 {division by a quadratic against a hand calculation} -body {
    # (2 + 3s + s^2)(1 + s) + (5 + 7s) = 7 + 12s + 4s^2 + s^3
    elk::poly::divide {7 12 4 1} {2 3 1}
} -result {{1 1} {5 7}}

test poly-8.1 {division by a zero polynomial fails} -body {
    elk::poly::divide {1 2 3} {0 0}
} -returnCodes error -result {division by a zero polynomial}

proc axis_pair {offset} {
    # zero pair at |z| = 2 with real part offset * |z|
    set re [expr {2.0 * $offset}]
    set im [expr {sqrt(4.0 - $re * $re)}]
    return [from_roots {} [list [list $re $im]]]
}

test poly-8.2 {a pair exactly on the axis has Q = Inf and leaves the polynomial as it is} -body {
    set factors [elk::poly::factors {4.0 0.0 1.0} 0]
    list [dict get $factors quadratics] [dict get $factors polynomial]
} -result {{{2.0 Inf}} {4.0 0.0 1.0}}

test poly-8.3 {pairs off the axis by 1e-12 of |z| to either side are moved onto it} -body {
    lmap offset {-1e-12 1e-12} {
        set factors [elk::poly::factors [axis_pair $offset] 0]
        lassign [lindex [dict get $factors quadratics] 0] w0 q
        list [format %.12f $w0] $q [within [elk::poly::mismatch [dict get $factors polynomial] {4 0 1}] 1e-12]
    }
} -result {{2.000000000000 Inf 1} {2.000000000000 Inf 1}}

test poly-8.4 {the axis tolerance: 0.9e-9 of |z| is on the axis, 1.1e-9 is not} -body {
    lmap offset {-0.9e-9 0.9e-9 -1.1e-9 1.1e-9} {
        set q [lindex [dict get [elk::poly::factors [axis_pair $offset] 0] quadratics] 0 1]
        if {$q == Inf} {
            set q axis
        } else {
            format %.4g $q
        }
    }
} -result {axis axis 4.545e+08 -4.545e+08}

test poly-8.5 {a pair moved onto the axis inside a larger polynomial keeps the other factors} -body {
    set p [elk::poly::multiply [axis_pair 1e-12] [from_roots {-1} {{-0.5 3}}]]
    set factors [elk::poly::factors $p 1]
    set wanted [elk::poly::multiply {4 0 1} [from_roots {-1} {{-0.5 3}}]]
    list [lsort [lmap pair [dict get $factors quadratics] {format %.6f [lindex $pair 1]}]] \
        [within [elk::poly::mismatch [dict get $factors polynomial] $wanted] 1e-12]
} -result {{3.041381 inf} 1}

cleanupTests
