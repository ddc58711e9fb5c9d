# Equations (7) and (8) both ways, against the architecture's worked example

package require tcltest 2
namespace import ::tcltest::*
package require elk

# Holds a value to one unit in the last decimal that the expected figure is
# written with, because the architecture's table truncates as often as it rounds.
proc near {value expected} {
    set decimals [expr {[string first . $expected] < 0 ? 0 : [string length $expected] - [string first . $expected] - 1}]
    expr {abs($value - $expected) <= 10.0 ** -$decimals * 1.0001}
}

set pi [expr {acos(-1.0)}]
set w0d [expr {2.0 * $pi * 1e6}]
set ratio [expr {0.862209 / 1.774743}]
set pole_a [dict create w0d $w0d qd 0.917043]
set lhp [dict merge $pole_a [dict create w0n [expr {$ratio * $w0d}] qn 0.613645]]
set rhp [dict merge $pole_a [dict create w0n [expr {$ratio * $w0d}] qn -0.613645]]

test section-1.0 {worked example: C2/C1 = Qd^2} -body {
    set values [elk::section::design $lhp -gm1 50e-6]
    near [expr {[dict get $values c2] / [dict get $values c1]}] 0.840968
} -result 1

test section-1.1 {worked example: k1 gm3/gm1 and k1} -body {
    set values [elk::section::design $lhp -gm1 50e-6]
    dict with values {}
    list [near [expr {$k1 * $gm3 / $gm1}] 0.236022] [near $k1 0.94409] [near [expr {1.0 / $k1}] 1.0592]
} -result {1 1 1}

test section-1.2 {worked example: k2 and g'm2/gm2, LHP zeros} -body {
    set values [elk::section::design $lhp -gm1 50e-6]
    list [near [dict get $values k2] -2.8978] [near [expr {1.0 / [dict get $values k2]}] -0.34509]
} -result {1 1}

test section-1.3 {worked example: k2 and g'm2/gm2, RHP zeros} -body {
    set values [elk::section::design $rhp -gm1 50e-6]
    list [near [dict get $values k2] -0.45999] [near [expr {1.0 / [dict get $values k2]}] -2.1740]
} -result {1 1}

test section-1.4 {worked example: C1 and C2 at gm1 = gm2 = 50 uS} -body {
    set values [elk::section::design $lhp -gm1 50e-6]
    list [near [expr {[dict get $values c1] * 1e12}] 8.68] [near [expr {[dict get $values c2] * 1e12}] 7.30] \
        [expr {[dict get $values gm2] * 1e6}] [expr {[dict get $values gm3] * 1e6}]
} -result {1 1 50.0 12.5}

test section-1.5 {worked example: the DC gain coefficients g'm1/gm3 and g'm2/gm3} -body {
    set lhp_values [elk::section::design $lhp -gm1 50e-6]
    set rhp_values [elk::section::design $rhp -gm1 50e-6]
    set first [expr {[dict get $lhp_values gm1] / ([dict get $lhp_values k1] * [dict get $lhp_values gm3])}]
    set second_lhp [expr {[dict get $lhp_values gm2] / ([dict get $lhp_values k2] * [dict get $lhp_values gm3])}]
    set second_rhp [expr {[dict get $rhp_values gm2] / ([dict get $rhp_values k2] * [dict get $rhp_values gm3])}]
    list [near $first 4.237] [near [expr {$first - 1}] 3.24] [near $second_lhp -1.38] [near $second_rhp -8.70]
} -result {1 1 1 1}

test section-2.0 {component values to w0 and Q: the worked example's section} -body {
    set response [elk::section::response {gm1 50e-6 gm2 50e-6 gm3 12.5e-6 k1 0.944091
        k2 -2.89785 c1 8.67762e-12 c2 7.29759e-12}]
    list [near [expr {[dict get $response w0d] / $w0d}] 1.0000] [near [dict get $response qd] 0.91704] \
        [near [expr {[dict get $response w0n] / $w0d}] 0.48582] [near [dict get $response qn] 0.61364]
} -result {1 1 1 1}

test section-2.1 {w0 and Q from values and values from w0 and Q agree to 1e-12} -body {
    set worst 0.0
    foreach targets [list $lhp $rhp] {
        set response [elk::section::response [elk::section::design $targets -gm1 50e-6]]
        foreach key {w0d qd w0n qn} {
            set worst [expr {max($worst, abs([dict get $response $key] / [dict get $targets $key] - 1.0))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test section-2.2 {C1 given instead of gm1} -body {
    set values [elk::section::design $lhp -c1 8.67762e-12]
    near [expr {[dict get $values gm1] * 1e6}] 50.000
} -result 1

test section-2.3 {section without zeros has no OTA3 and no replicas} -body {
    set values [elk::section::design $pole_a -gm1 50e-6]
    list [lsort [dict keys $values]] [dict keys [elk::section::response $values]] \
        [dict get [elk::section::polynomials $values] numerator]
} -result {{c1 c2 gm1 gm2} {w0d qd} 1.0}

test section-2.4 {polynomials of the worked example: D(s) coefficients by hand} -body {
    set values [elk::section::design $lhp -gm1 50e-6]
    lassign [dict get [elk::section::polynomials $values] denominator] d0 d1 d2
    list $d0 [near [expr {$d1 * $w0d}] [format %.6f [expr {1 / 0.917043}]]] [near [expr {$d2 * $w0d * $w0d}] 1.000000]
} -result {1.0 1 1}

test section-3.0 {a negative gm fails} -body {
    elk::section::response {gm1 -50e-6 gm2 50e-6 c1 1e-12 c2 1e-12}
} -returnCodes error -result {gm1 must be a positive number, not '-50e-6'}

test section-3.1 {k2 of zero fails} -body {
    elk::section::response {gm1 50e-6 gm2 50e-6 gm3 12.5e-6 k1 1 k2 0 c1 1e-12 c2 1e-12}
} -returnCodes error -result {k2 must be a nonzero number, not '0'}

test section-3.2 {a section with k1 but no k2 fails} -body {
    elk::section::response {gm1 50e-6 gm2 50e-6 gm3 12.5e-6 k1 1 c1 1e-12 c2 1e-12}
} -returnCodes error -result {section values lack 'k2'}

test section-3.3 {garbled gm fails} -body {
    elk::section::design $lhp -gm1 50u
} -returnCodes error -result {gm1 must be a positive number, not '50u'}

test section-3.4 {Qn that needs no g'm2 replica is refused} -body {
    set qn [expr {sqrt(4 * $ratio * $ratio * 0.25 * 0.917043 * 0.917043)}]
    elk::section::design [dict merge $lhp [dict create qn $qn]] -gm1 50e-6
} -returnCodes error -match glob -result {Qn = * needs no g'm2 replica*}

test section-3.5 {design takes gm1 or C1 only} -body {
    elk::section::design $lhp -gm3 1e-6
} -returnCodes error -result {design takes -gm1 VALUE or -c1 VALUE}

test section-4.0 {lossy integrator K/(1 + s/wp)} -body {
    set values [elk::section::integrator 1.024741 [expr {1.523877 * $w0d}] 50e-6]
    set polynomials [elk::section::integrator_polynomials $values]
    list [near [expr {[dict get $values gm_a] * 1e6}] 51.2371] \
        [near [lindex [dict get $polynomials numerator] 0] 1.024741] \
        [near [expr {[lindex [dict get $polynomials denominator] 1] * 1.523877 * $w0d}] 1.000000]
} -result {1 1 1}

cleanupTests
