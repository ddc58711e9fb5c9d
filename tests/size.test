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

cleanupTests
