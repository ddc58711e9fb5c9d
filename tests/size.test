# Sizing records and the product invariant

package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set target [elk::target::read [file join $root targets inverse_gaussian5]]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set records {}
foreach name {biquad_hq inverse_gaussian5} {
    dict set records $name [slurp [file join $root sized $name.tcl]]
}

proc check {text} {
    elk::size::invariant [elk::size::parse $text case] $::target
}

# The record's text with one value of one section (or of the integrator)
# multiplied by 1 + error.
proc planted {text path error} {
    set record [elk::size::parse $text case]
    dict set record {*}$path [expr {[dict get $record {*}$path] * (1.0 + $error)}]
    return [elk::size::text $record "a test"]
}

proc value_paths {text} {
    set record [elk::size::parse $text case]
    set paths {}
    dict for {section entry} [dict get $record sections] {
        foreach key [dict keys [dict get $entry values]] {
            lappend paths [list sections $section values $key]
        }
    }
    if {[dict exists $record integrator]} {
        foreach key {gm_a gm_b c} {
            lappend paths [list integrator $key]
        }
    }
    return $paths
}

test size-1.0 {committed records hold the product invariant at 1e-6} -body {
    lmap name {biquad_hq inverse_gaussian5} {
        set errors [check [dict get $records $name]]
        expr {[dict get $errors numerator] < 1e-9 && [dict get $errors denominator] < 1e-9 && [dict get $errors gain] < 1e-9}
    }
} -result {1 1}

test size-1.1 {records say which command wrote them} -body {
    lmap name {biquad_hq inverse_gaussian5} {
        lindex [split [dict get $records $name] \n] 0
    }
} -result {{# Ideal values of biquad_hq, written by bin/elkbiquadsizer size targets/inverse_gaussian5 -section A -f0d 1e6 -name biquad_hq (make sized)} {# Ideal values of inverse_gaussian5, written by bin/elkbiquadsizer size targets/inverse_gaussian5 (make sized)}}

test size-1.2 {first-release section: pole pair A at 1.00 MHz with the LHP zeros, scale 563.46 kHz} -body {
    set record [elk::size::parse [dict get $records biquad_hq] case]
    list [format %.2f [expr {[dict get $record scale] / 1e3}]] [dict get $record pairing chosen] \
        [format %.6f [expr {[dict get $record sections A response f0d] / 1e6}]] \
        [format %.6f [dict get $record sections A response qd]] \
        [format %.6f [dict get $record sections A response qn]]
} -result {563.46 A:Z1 1.000000 0.917043 0.613645}

test size-1.3 {whole filter: two sections and the lossy integrator with K = H(0)} -body {
    set record [elk::size::parse [dict get $records inverse_gaussian5] case]
    list [dict keys [dict get $record sections]] [format %.6f [dict get $record integrator gain]] \
        [format %.6f [expr {[dict get $record integrator gm_a] / [dict get $record integrator gm_b]}]]
} -result {{A B} 1.024741 1.024741}

test size-2.0 {an error of 1e-5 planted in any one sized value fails the invariant} -body {
    set caught {}
    set missed {}
    dict for {name text} $records {
        foreach path [value_paths $text] {
            if {[catch {check [planted $text $path 1e-5]}]} {
                lappend caught $path
            } else {
                lappend missed "$name $path"
            }
        }
    }
    list [llength $caught] $missed
} -result {24 {}}

test size-2.1 {an error of 1e-5 in C1 is reported with its size} -body {
    check [planted [dict get $records biquad_hq] {sections A values c1} 1e-5]
} -returnCodes error -match glob -result {biquad_hq: rebuilt * differs from the target by * relative, above 1e-6}

test size-2.2 {an error of 1e-8 in any one sized value stays inside 1e-6} -body {
    set failed {}
    dict for {name text} $records {
        foreach path [value_paths $text] {
            if {[catch {check [planted $text $path 1e-8]}]} {
                lappend failed "$name $path"
            }
        }
    }
    set failed
} -result {}

test size-3.0 {missing record} -body {
    elk::size::read [file join $root sized nokit_section.tcl]
} -returnCodes error -match glob -result {*nokit_section.tcl: no such sizing record}

test size-3.1 {empty record} -body {
    elk::size::parse "# nothing\n" case
} -returnCodes error -result {case: empty sizing record}

test size-3.2 {garbled value} -body {
    elk::size::parse [string map {"c1 8.6776" "c1 8.67x76"} [dict get $records biquad_hq]] case
} -returnCodes error -match glob -result {case: section A: c1 '8.67x76*' is not a number}

test size-3.3 {missing key} -body {
    elk::size::parse [string map {"\nscale " "\nskale "} [dict get $records biquad_hq]] case
} -returnCodes error -result {case: missing key 'scale'}

test size-3.4 {unbalanced braces} -body {
    elk::size::parse [string range [dict get $records biquad_hq] 0 end-3] case
} -returnCodes error -match glob -result {case: not a dict*}

test size-3.5 {section entry without values} -body {
    set record [elk::size::parse [dict get $records biquad_hq] case]
    dict unset record sections A values
    elk::size::parse [elk::size::text $record "a test"] case
} -returnCodes error -result {case: section A: missing key 'values'}

test size-4.0 {size of an unknown pole pair fails} -body {
    elk::size::section $target biquad_hq C 1e6 50e-6
} -returnCodes error -match glob -result {*inverse_gaussian5: no pole pair 'C' (known: A, B)}

test size-4.1 {size at a negative f0d fails} -body {
    elk::size::section $target biquad_hq A -1e6 50e-6
} -returnCodes error -result {f0d must be a positive number, not '-1e6'}

test size-4.2 {the size command writes a record only after the product check} -setup {
    set out [file join $root build tests size_command.tcl]
    file delete $out
} -body {
    exec tclsh [file join $root bin elkbiquadsizer] size [file join $root targets inverse_gaussian5] \
        -section A -f0d 1e6 -name biquad_hq -o $out
    string match "# Ideal values of biquad_hq*" [slurp $out]
} -result 1

# zeros on the imaginary axis

proc case_target {name} {
    elk::target::read [file join $::root tests cases targets $name]
}

proc notch_with {numerator} {
    dict replace [case_target notch] numerator $numerator
}

# a record through its text, as the size command checks it
proc checked {record target} {
    set parsed [elk::size::parse [elk::size::text $record "a test"] case]
    list $parsed [elk::size::invariant $parsed $target]
}

test size-5.0 {notch: zeros on the axis sized with k2 = -k1 C2/C1, Qn = Inf, product check held} -body {
    set case [case_target notch]
    lassign [checked [elk::size::filter $case 50e-6] $case] record errors
    dict with record sections A values {}
    list [dict get $record sections A response qn] [expr {abs($k2 / (-$k1 * $c2 / $c1) - 1) < 1e-12}] \
        [expr {[dict get $errors numerator] < 1e-9 && [dict get $errors gain] < 1e-12}]
} -result {Inf 1 1}

test size-5.1 {notch: the record writes Qn as Inf and reads it back} -body {
    set text [elk::size::text [elk::size::filter [case_target notch] 50e-6] "a test"]
    list [regexp -line {^\s+qn Inf$} $text] [dict get [elk::size::parse $text case] sections A response qn]
} -result {1 Inf}

test size-5.2 {notch off the axis by 1e-12 of |z| to either side: the values of the notch on it} -body {
    set exact [dict get [elk::size::filter [case_target notch] 50e-6] sections A values]
    lmap b {2e-12 -2e-12} {
        set case [notch_with [list 1.0 $b 1.0]]
        lassign [checked [elk::size::filter $case 50e-6] $case] record errors
        set values [dict get $record sections A values]
        set worst 0.0
        foreach key {c1 c2 k1 k2} {
            set worst [expr {max($worst, abs([dict get $values $key] / [dict get $exact $key] - 1))}]
        }
        list [dict get $record sections A response qn] [expr {$worst < 1e-12}] [expr {[dict get $errors numerator] < 1e-9}]
    }
} -result {{Inf 1 1} {Inf 1 1}}

test size-5.3 {notch just outside the tolerance: an ordinary finite-Q pair of either sign} -body {
    set exact [dict get [elk::size::filter [case_target notch] 50e-6] sections A values k2]
    lmap b {4.4e-9 -4.4e-9} {
        set case [notch_with [list 1.0 $b 1.0]]
        lassign [checked [elk::size::filter $case 50e-6] $case] record errors
        set k2 [dict get $record sections A values k2]
        list [format %.4g [dict get $record sections A response qn]] [expr {$k2 != $exact}] \
            [expr {[dict get $errors numerator] < 1e-6}]
    }
} -result {{2.273e+08 1 1} {-2.273e+08 1 1}}

test size-5.4 {notch as one section placed at 1 MHz} -body {
    set case [case_target notch]
    lassign [checked [elk::size::section $case notch_a A 1e6 50e-6] $case] record errors
    list [format %.6f [expr {[dict get $record sections A response f0n] / 1e6}]] \
        [dict get $record sections A response qn] [expr {[dict get $errors numerator] < 1e-9}]
} -result {1.250000 Inf 1}

test size-5.5 {elliptic target: two sections with zeros on the axis and the integrator, product check held} -body {
    set case [case_target elliptic5]
    lassign [checked [elk::size::filter $case 50e-6] $case] record errors
    list [lmap section {A B} {dict get $record sections $section response qn}] \
        [format %.6f [dict get $record integrator gain]] \
        [expr {[dict get $errors numerator] < 1e-9 && [dict get $errors denominator] < 1e-9 && [dict get $errors gain] < 1e-9}]
} -result {{Inf Inf} 1.000000 1}

test size-5.6 {elliptic target: 1e-5 planted in any one value of it fails the check} -body {
    set case [case_target elliptic5]
    set text [elk::size::text [elk::size::filter $case 50e-6] "a test"]
    set missed {}
    foreach path [value_paths $text] {
        if {![catch {elk::size::invariant [elk::size::parse [planted $text $path 1e-5] case] $target}]} {
            lappend missed $path
        }
    }
    list [llength [value_paths $text]] $missed
} -result {17 {}}

test size-5.7 {notch: k2 off by 1e-7, under the coefficient check, is caught as zeros off the axis} -body {
    set case [case_target notch]
    set text [planted [elk::size::text [elk::size::filter $case 50e-6] "a test"] {sections A values k2} 1e-7]
    elk::size::invariant [elk::size::parse $text case] $case
} -returnCodes error -match glob -result {notch: rebuilt zeros of section A are off the imaginary axis (Qn = *)}

test size-5.8 {notch: the axis check's edge, 2e-9 of Qn's scale (2.5 here), from either side} -body {
    # 1 + k1 C2/(k2 C1) is about the relative error of k2; the bound is 2 x 1e-9 x 2.5
    set case [case_target notch]
    set text [elk::size::text [elk::size::filter $case 50e-6] "a test"]
    lmap error {4.5e-9 -4.5e-9 5.5e-9 -5.5e-9} {
        expr {[catch {elk::size::invariant [elk::size::parse [planted $text {sections A values k2} $error] case] $case}] ? "off" : "on"}
    }
} -result {on on off off}

# DC gain

test size-6.0 {first target with the integrator's K forced to 1 fails on H(0)} -body {
    set record [elk::size::parse [dict get $records inverse_gaussian5] case]
    dict set record integrator gm_a [dict get $record integrator gm_b]
    check [elk::size::text $record "a test"]
} -returnCodes error -match glob -result {inverse_gaussian5: rebuilt gain differs from the target by 0.024* relative, above 1e-6}

test size-6.1 {first target with -dc unity: K = 1, the factor kept, product check on the scaled target} -body {
    lassign [checked [elk::size::filter [elk::target::unity $target] 50e-6] $target] record errors
    list [format %.6f [dict get $record dc_scale]] [format %.6f [dict get $record integrator gain]] \
        [expr {[dict get $errors gain] < 1e-12}]
} -result {0.975857 1.000000 1}

test size-6.2 {first target: the factor recorded but K left unscaled fails on H(0)} -body {
    set record [elk::size::filter [elk::target::unity $target] 50e-6]
    dict set record integrator gm_a [expr {1.0247407407407407 * [dict get $record integrator gm_b]}]
    checked $record $target
} -returnCodes error -match glob -result {inverse_gaussian5: rebuilt gain differs from the target by 0.024* relative, above 1e-6}

test size-6.3 {Chebyshev target: refused without the option} -body {
    elk::size::filter [case_target chebyshev4] 50e-6
} -returnCodes error -match glob -result {H(0) = 0.944061 (-0.500 dB) is left over:*-dc unity*}

test size-6.4 {Chebyshev target with -dc unity: sized, factor kept, product check held} -body {
    set original [case_target chebyshev4]
    lassign [checked [elk::size::filter [elk::target::unity $original] 50e-6] $original] record errors
    list [format %.6f [dict get $record dc_scale]] [dict keys [dict get $record sections]] \
        [expr {[dict get $errors numerator] < 1e-9 && [dict get $errors gain] < 1e-12}]
} -result {1.059254 {A B} 1}

test size-6.5 {Chebyshev target: a record with its factor dropped fails on H(0)} -body {
    set original [case_target chebyshev4]
    set record [elk::size::filter [elk::target::unity $original] 50e-6]
    dict unset record dc_scale
    checked $record $original
} -returnCodes error -match glob -result {chebyshev4: rebuilt gain differs from the target by 0.0593 relative, above 1e-6}

test size-6.6 {a garbled or zero dc_scale is refused by the reader} -body {
    set record [elk::size::filter [elk::target::unity [case_target chebyshev4]] 50e-6]
    lmap value {x1 0} {
        dict set record dc_scale $value
        catch {elk::size::parse [elk::size::text $record "a test"] case} message
        set message
    }
} -result {{case: dc_scale 'x1' is not a nonzero number} {case: dc_scale '0.0' is not a nonzero number}}

test size-6.7 {the size command with -dc unity prints the factor and writes it to the record} -setup {
    set out [file join $root build tests size_unity.tcl]
    file delete $out
} -body {
    set text [exec tclsh [file join $root bin elkbiquadsizer] size \
        [file join $root tests cases targets chebyshev4] -dc unity -o $out]
    list [lsearch -inline [split $text \n] {numerator scaled*}] \
        [format %.6f [dict get [elk::size::read $out] dc_scale]] \
        [string match "*/chebyshev4 -dc unity (make sized)" [lindex [split [slurp $out] \n] 0]]
} -result {{numerator scaled by 1.05925 (+0.500 dB) to H(0) = 1 (-dc unity)} 1.059254 1}

test size-6.8 {the size command refuses the Chebyshev target without the option and writes nothing} -setup {
    set out [file join $root build tests size_refused.tcl]
    file delete $out
} -body {
    set status [catch {exec tclsh [file join $root bin elkbiquadsizer] size \
        [file join $root tests cases targets chebyshev4] -o $out} message]
    list $status [file exists $out] [string match "*-0.500 dB*-dc unity*" $message]
} -result {1 0 1}

test size-6.9 {a record reads back to the very doubles it was written from} -body {
    set record [elk::size::filter [case_target elliptic5] 50e-6]
    set parsed [elk::size::parse [elk::size::text $record "a test"] case]
    set differ {}
    foreach section {A B} {
        foreach key [dict keys [dict get $record sections $section values]] {
            if {[dict get $parsed sections $section values $key] != [dict get $record sections $section values $key]} {
                lappend differ "$section $key"
            }
        }
    }
    set differ
} -result {}

cleanupTests
