# Split of a target into sections, and the pairing of zeros to poles

package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set target [elk::target::read [file join $root targets inverse_gaussian5]]
set factored [elk::split::factor $target]

proc target_of {numerator denominator} {
    return [dict create source case name case numerator $numerator denominator $denominator scale 1e6]
}

proc scores_of {candidates name} {
    foreach candidate $candidates {
        if {[dict get $candidate name] eq $name} {
            return $candidate
        }
    }
}

test split-1.0 {first target: H(0) = 968.38/945 goes to the lossy integrator} -body {
    list [format %.6f [dict get $factored gain]] [format %.6f [dict get $factored real_poles]]
} -result {1.024741 1.523877}

test split-1.1 {first target: pole pairs named by falling Q, zero pairs by falling Qn} -body {
    list [dict keys [dict get $factored poles]] [format %.6f [dict get $factored poles A q]] \
        [dict keys [dict get $factored zeros]] [format %.6f [dict get $factored zeros Z2 q]]
} -result {{A B} 0.917043 {Z1 Z2} -0.613645}

test split-2.0 {section A alone: the LHP pair wins on every score} -body {
    lassign [elk::split::pick [elk::split::candidates $factored A]] ranked chosen
    set lhp [scores_of $ranked A:Z1]
    set rhp [scores_of $ranked A:Z2]
    list $chosen [expr {[dict get $lhp dc] < [dict get $rhp dc]}] \
        [expr {abs([dict get $lhp shift]) < abs([dict get $rhp shift])}] \
        [expr {[dict get $lhp replica] < [dict get $rhp replica]}]
} -result {A:Z1 1 1 1}

test split-2.1 {section A: DC scores against the architecture's delta coefficients} -body {
    lassign [elk::split::pick [elk::split::candidates $factored A]] ranked
    # |3.24| + |-1.38| + 1 for delta3 plus the replica drains 4.237 + 1.38 on VOUT; RHP with 8.70
    list [expr {abs([dict get [scores_of $ranked A:Z1] dc] - (3.24 + 1.38 + 1 + 4.237 + 1.38)) < 0.02}] \
        [expr {abs([dict get [scores_of $ranked A:Z2] dc] - (3.24 + 8.70 + 1 + 4.237 + 8.70)) < 0.02}]
} -result {1 1}

test split-2.2 {section A with the RHP pair: OTA3 loaded about 14 times its own conductance} -body {
    set k [dict get [elk::split::score [dict get $factored poles A] [dict get $factored zeros Z2]] k1]
    set k2 [dict get [elk::split::score [dict get $factored poles A] [dict get $factored zeros Z2]] k2]
    format %.1f [expr {1.0 + 4.0 / $k + 4.0 / abs($k2)}]
} -result 13.9

test split-2.3 {section A: replica current against 2 (1/k1 + |1/k2|) from the worked example} -body {
    lassign [elk::split::pick [elk::split::candidates $factored A]] ranked
    list [format %.3f [dict get [scores_of $ranked A:Z1] replica]] [format %.3f [expr {2 * (1.0592 + 0.34509)}]] \
        [format %.2f [dict get [scores_of $ranked A:Z2] replica]] [format %.2f [expr {2 * (1.0592 + 2.1740)}]]
} -result {2.809 2.809 6.47 6.47}

# First-order shift of the roots of p0 + e p1: dz = -e p1(z0) / p0'(z0), and of |z| with it.
proc first_order_shift {p0 p1 z0 e} {
    lassign [elk::poly::horner $p0 $z0] value derivative
    lassign [elk::poly::horner $p1 $z0] perturbation
    lassign [elk::poly::cdiv $perturbation $derivative] re im
    set dz [list [expr {-$e * $re}] [expr {-$e * $im}]]
    return [expr {([lindex $dz 0] * [lindex $z0 0] + [lindex $dz 1] * [lindex $z0 1]) / ([elk::poly::cabs $z0] ** 2)}]
}

test split-3.0 {f0n/f0d shift score against a first-order hand calculation at a far OTA pole} -body {
    set saved $elk::split::lag_pole
    set elk::split::lag_pole 1000.0
    try {
        set pole [dict get $factored poles A]
        set results {}
        foreach zero {Z1 Z2} {
            set score [dict get [elk::split::score $pole [dict get $factored zeros $zero]] shift]
            set values [elk::section::design [dict create w0d 1.0 qd [dict get $pole q] \
                w0n [expr {[dict get $factored zeros $zero w0] / [dict get $pole w0]}] \
                qn [dict get $factored zeros $zero q]] -gm1 1.0]
            dict with values {}
            set a1 [expr {1.0 / ($k1 * $gm3)}]
            set a2 [expr {1.0 / ($k2 * $gm3)}]
            # N and D at 1/p = 0, and their first derivatives in 1/p
            set n0 [list 1.0 [expr {$a1 * $c1 + $a2 * $c2}] [expr {$a1 * $c1 * $c2}]]
            set n1 [list 0.0 0.0 [expr {$a1 * $c1 + $a2 * $c2}] [expr {2.0 * $a1 * $c1 * $c2}]]
            set d0 [list 1.0 $c1 [expr {$c1 * $c2}]]
            set d1 [list 0.0 0.0 $c1 [expr {2.0 * $c1 * $c2}]]
            set zn [lindex [dict get [elk::poly::roots $n0] complex] 0]
            set zd [lindex [dict get [elk::poly::roots $d0] complex] 0]
            set hand [expr {100.0 * ([first_order_shift $n0 $n1 $zn 1e-3] - [first_order_shift $d0 $d1 $zd 1e-3])}]
            lappend results [expr {abs($score - $hand) < 0.01 * abs($hand)}] [expr {$score < 0}]
        }
        set results
    } finally {
        set elk::split::lag_pole $saved
    }
} -result {1 1 1 1}

test split-3.1 {no OTA pole, no f0n shift} -body {
    set saved $elk::split::lag_pole
    set elk::split::lag_pole 1e12
    try {
        format %.6f [dict get [elk::split::score [dict get $factored poles A] [dict get $factored zeros Z2]] shift]
    } finally {
        set elk::split::lag_pole $saved
    }
} -result -0.000000

test split-4.0 {whole target: both pairings scored over both sections} -body {
    set candidates [elk::split::candidates $factored {A B}]
    lmap candidate $candidates {dict get $candidate name}
} -result {{A:Z1 B:Z2} {A:Z2 B:Z1}}

test split-4.1 {whole target: sums of the sections' scores, worst section's shift} -body {
    set candidate [lindex [elk::split::candidates $factored {A B}] 0]
    set sections [dict get $candidate sections]
    list [expr {abs([dict get $candidate dc] - [dict get $sections A dc] - [dict get $sections B dc]) < 1e-12}] \
        [expr {[dict get $candidate shift] == [dict get $sections B shift]}]
} -result {1 1}

test split-4.2 {the split command prints every candidate and names the chosen one} -body {
    set text [exec tclsh [file join $root bin elkbiquadsizer] split [file join $root targets inverse_gaussian5]]
    list [regexp {\nA:Z1 B:Z2 +[0-9.]+ +-?[0-9.]+ +[0-9.]+ +[0-9.]+} $text] \
        [regexp {\nA:Z2 B:Z1 +[0-9.]+ +-?[0-9.]+ +[0-9.]+ +[0-9.]+} $text] [regexp {\nchosen: A:Z\d B:Z\d$} $text]
} -result {1 1 1}

# pick

proc candidate {name dc shift replica} {
    return [dict create name $name dc $dc shift $shift replica $replica]
}

test split-5.0 {equal scores in both orders pick the same candidate} -body {
    set first [candidate A:Z2 10.0 -1.0 3.0]
    set second [candidate A:Z1 10.0 -1.0 3.0]
    list [lindex [elk::split::pick [list $first $second]] 1] [lindex [elk::split::pick [list $second $first]] 1]
} -result {A:Z1 A:Z1}

test split-5.1 {unequal scores in both orders pick the better one} -body {
    set better [candidate A:Z2 10.0 -1.0 3.0]
    set worse [candidate A:Z1 10.0 -1.0 3.1]
    list [lindex [elk::split::pick [list $better $worse]] 1] [lindex [elk::split::pick [list $worse $better]] 1]
} -result {A:Z2 A:Z2}

test split-5.2 {a shift of the other sign counts by its size} -body {
    set small [candidate A:Z2 10.0 -1.0 3.0]
    set large [candidate A:Z1 10.0 1.5 3.0]
    list [lindex [elk::split::pick [list $small $large]] 1] [lindex [elk::split::pick [list $large $small]] 1]
} -result {A:Z2 A:Z2}

test split-5.3 {no candidate fails} -body {
    elk::split::pick {}
} -returnCodes error -result {no pairing candidate}

# targets of other shapes

test split-6.0 {all-pole target: a section without zeros and a lossy integrator} -body {
    set split [elk::split::factor [target_of {1} {1 2 2 1}]]
    lassign [elk::split::pick [elk::split::candidates $split A]] ranked chosen
    list $chosen [format %.6f [dict get $split poles A q]] [format %.6f [dict get $split gain]]
} -result {A:- 1.000000 1.000000}

test split-6.1 {fewer zero pairs than pole pairs leaves one section without zeros} -body {
    set numerator [elk::poly::quadratic 3.0 -2.0]
    set denominator [elk::poly::product [list [elk::poly::quadratic 1.0 2.0] [elk::poly::quadratic 1.5 0.7]]]
    set split [elk::split::factor [target_of $numerator $denominator]]
    lmap candidate [elk::split::candidates $split {A B}] {dict get $candidate name}
} -result {{A:- B:Z1} {A:Z1 B:-}}

test split-6.2 {an odd number of real zeros can't be placed} -body {
    elk::split::factor [target_of {1 1} {1 2 2 1}]
} -returnCodes error -match glob -result {an odd number of real zeros (-1.0*) can't be placed in Fig. 2 sections}

test split-6.3 {more zero pairs than pole pairs can't be placed} -body {
    elk::split::factor [target_of [elk::poly::product {{1 0.1 1} {1 0.2 4}}] {1 2 2 1}]
} -returnCodes error -result {2 zero pairs for 1 pole pairs: every section carries at most one zero pair}

test split-6.4 {H(0) other than 1 without a real pole is refused with the gain left over and the option} -body {
    elk::split::factor [target_of {2} {1 1 1}]
} -returnCodes error -result {H(0) = 2 (+6.021 dB) is left over: the target has no real pole for a lossy integrator, and every Fig. 2 section has a DC gain of exactly 1. Option -dc unity scales the numerator to H(0) = 1}

test split-6.5 {unknown pole pair} -body {
    elk::split::candidates $factored C
} -returnCodes error -result {no pole pair 'C' (known: A, B)}

# zeros on the imaginary axis

proc case_target {name} {
    elk::target::read [file join $::root tests cases targets $name]
}

# the notch case with its numerator replaced
proc notch_with {numerator} {
    dict replace [case_target notch] numerator $numerator
}

test split-7.0 {notch: a zero pair exactly on the axis is split with Qn = Inf} -body {
    set split [elk::split::factor [case_target notch]]
    list [dict get $split zeros] [format %.6f [dict get $split poles A q]]
} -result {{Z1 {w0 1.0 q Inf}} 2.000000}

test split-7.1 {notch: pairs off the axis by 1e-12 of |z| to either side split as on it} -body {
    lmap b {2e-12 -2e-12} {
        set split [elk::split::factor [notch_with [list 1.0 $b 1.0]]]
        list [format %.12f [dict get $split zeros Z1 w0]] [dict get $split zeros Z1 q] [dict get $split numerator]
    }
} -result {{1.000000000000 Inf {1.0 0.0 1.0}} {1.000000000000 Inf {1.0 0.0 1.0}}}

test split-7.2 {notch: a pair just outside the tolerance keeps its finite Q and its sign} -body {
    lmap b {4.4e-9 -4.4e-9} {
        format %.4g [dict get [elk::split::factor [notch_with [list 1.0 $b 1.0]]] zeros Z1 q]
    }
} -result {2.273e+08 -2.273e+08}

test split-7.3 {the factor table prints a pair on the axis as such, with Q infinity} -body {
    set lines [split [elk::split::factor_table [elk::split::factor [case_target notch]]] \n]
    regexp -inline {zero Z1 .*} [lsearch -inline $lines {zero Z1*}]
} -result {{zero Z1      1.000000   infinity  imaginary axis}}

test split-7.4 {notch: the pairing scores are finite, with k2 = -k1 C2/C1} -body {
    set split [elk::split::factor [case_target notch]]
    set scored [elk::split::score [dict get $split poles A] [dict get $split zeros Z1]]
    # gm1 = 1, w0d = 1: C1 = 1/Qd, C2 = Qd, so C2/C1 = Qd^2 = 4
    list [expr {[dict get $scored dc] < Inf && [dict get $scored replica] < Inf}] \
        [format %.6f [dict get $scored k2]] [format %.6f [expr {-4.0 * [dict get $scored k1]}]]
} -result {1 -25.000000 -25.000000}

test split-7.5 {elliptic target: two zero pairs on the axis, both pairings scored} -body {
    set split [elk::split::factor [case_target elliptic5]]
    lassign [elk::split::pick [elk::split::candidates $split {A B}]] ranked chosen
    list [lmap name {Z1 Z2} {dict get $split zeros $name q}] [llength [dict get $split real_poles]] \
        [format %.6f [dict get $split gain]] [llength $ranked] $chosen
} -result {{Inf Inf} 1 1.000000 2 {A:Z1 B:Z2}}

test split-7.6 {a pole pair on the imaginary axis stays an error} -body {
    elk::split::factor [target_of {1} {1 0 1}]
} -returnCodes error -result {the pole pair at w = 1 is not in the left half plane}

test split-7.7 {a pole pair right of the axis stays an error} -body {
    elk::split::factor [target_of {1} {1 -0.5 1}]
} -returnCodes error -result {the pole pair at w = 1 is not in the left half plane}

test split-7.8 {a real pole in the right half plane is an error} -body {
    elk::split::factor [target_of {1} {1 -1}]
} -returnCodes error -result {the real pole at s = 1 is not in the left half plane}

# DC gain

test split-8.0 {Chebyshev target of 0 dB peak: 0.5 dB left over, refused by default} -body {
    elk::split::factor [case_target chebyshev4]
} -returnCodes error -match glob -result {H(0) = 0.944061 (-0.500 dB) is left over:*Option -dc unity*}

test split-8.1 {an inverted target names its gain in dB and says so} -body {
    elk::split::factor [target_of {-0.5} {1 1 1}]
} -returnCodes error -match glob -result {H(0) = -0.5 (-6.021 dB, inverted) is left over:*}

test split-8.2 {H(0) just inside and just past the product check's bound} -body {
    list [catch {elk::split::factor [target_of {1.0000009} {1 1 1}]}] \
        [catch {elk::split::factor [target_of {1.0000011} {1 1 1}]}]
} -result {0 1}

test split-8.3 {with the numerator scaled to unity the Chebyshev target splits} -body {
    set target [elk::target::unity [case_target chebyshev4]]
    set split [elk::split::factor $target]
    list [format %.6f [dict get $target dc_scale]] [format %.12f [dict get $split gain]] [dict keys [dict get $split poles]]
} -result {1.059254 1.000000000000 {A B}}

test split-8.4 {the split command: refused without the option, scale printed with it} -body {
    set tool [file join $root bin elkbiquadsizer]
    set path [file join $root tests cases targets chebyshev4]
    set refused [catch {exec tclsh $tool split $path} message]
    set text [exec tclsh $tool split $path -dc unity]
    list $refused [string match "*-0.500 dB*-dc unity*" $message] \
        [lsearch -inline [split $text \n] {numerator scaled*}]
} -result {1 1 {numerator scaled by 1.05925 (+0.500 dB) to H(0) = 1 (-dc unity)}}

test split-8.5 {the split command takes no other -dc value} -body {
    catch {exec tclsh [file join $root bin elkbiquadsizer] split \
        [file join $root tests cases targets chebyshev4] -dc half} message
    set message
} -result {elkbiquadsizer: -dc takes 'unity', not 'half'}

cleanupTests
