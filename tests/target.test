# Target reader

package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set handle [open [file join $root targets inverse_gaussian5]]
set good [read $handle]
close $handle

# the first target with some lines replaced
proc variant {args} {
    return [string map $args $::good]
}

proc reason {text} {
    catch {elk::target::parse $text case} message
    return $message
}

# line numbers in the committed target
proc line_of {key} {
    set number 0
    foreach line [split $::good \n] {
        incr number
        if {[regexp "^$key\\s" $line]} {
            return $number
        }
    }
}

test target-1.0 {the first target reads} -body {
    set target [elk::target::parse $good case]
    list [dict get $target name] [dict get $target numerator] [dict get $target scale] \
        [dict get $target supply] [dict get $target temperature]
} -result {inverse_gaussian5 {968.38 0.0 -854.03 0.0 1752.25} 1000000.0 {3.0 5.5} {-40.0 125.0}}

test target-1.1 {the committed file reads} -body {
    dict get [elk::target::read [file join $root targets inverse_gaussian5]] denominator
} -result {945.0 2268.0 2419.2 1451.5 497.7 79.6}

test target-1.2 {missing file} -body {
    elk::target::read [file join $root targets nokit_filter]
} -returnCodes error -match glob -result {*nokit_filter: no such target file}

test target-2.0 {missing coefficient list} -body {
    reason [variant "numerator    968.38 0 -854.03 0 1752.25\n" ""]
} -result {case: missing key 'numerator'}

test target-2.1 {empty coefficient list} -body {
    reason [variant "968.38 0 -854.03 0 1752.25" ""]
} -result "case:[line_of numerator]: numerator: empty coefficient list"

test target-2.2 {a word where a number belongs} -body {
    reason [variant 2419.2 2419,2]
} -result "case:[line_of denominator]: denominator: '2419,2' is not a number"

test target-2.3 {nan is not a number} -body {
    reason [variant 1752.25 nan]
} -result "case:[line_of numerator]: numerator: 'nan' is not a number"

test target-2.4 {zero leading coefficient} -body {
    reason [variant " 79.6" " 0.0"]
} -result "case:[line_of denominator]: denominator: leading coefficient (of s^5) is zero"

test target-2.5 {numerator of higher degree than the denominator} -body {
    reason [variant "0 1752.25" "0 1752.25 0 1 2"]
} -result "case:[line_of numerator]: numerator of degree 7 is above the denominator's 5"

test target-2.6 {numerator of the denominator's degree is allowed} -body {
    dict get [elk::target::parse [variant "0 1752.25" "0 1752.25 3"] case] numerator
} -result {968.38 0.0 -854.03 0.0 1752.25 3.0}

test target-2.7 {denominator with a root in the right half plane} -body {
    reason [variant "945 2268 2419.2 1451.5 497.7 79.6" "945 -2268 2419.2 1451.5 497.7 79.6"]
} -match glob -result "case:[line_of denominator]: denominator has a root with real part *, not in the left half plane"

test target-2.8 {denominator with a root on the imaginary axis} -body {
    # (s^2 + 1)(s + 1)(s + 2)(s + 3)
    reason [variant "945 2268 2419.2 1451.5 497.7 79.6" "6 11 12 12 6 1"]
} -match glob -result "case:[line_of denominator]: denominator has a root with real part *"

test target-2.9 {denominator with a root at the origin} -body {
    # s (s + 1)^4
    reason [variant "945 2268 2419.2 1451.5 497.7 79.6" "0 1 4 6 4 1"]
} -match glob -result "case:[line_of denominator]: denominator has a root with real part 0,*"

test target-3.0 {scale that is zero} -body {
    reason [variant "scale        1e6" "scale        0"]
} -result "case:[line_of scale]: scale 0 must be positive"

test target-3.1 {scale that is negative} -body {
    reason [variant "scale        1e6" "scale        -1e6"]
} -result "case:[line_of scale]: scale -1e6 must be positive"

test target-3.2 {scale with two numbers} -body {
    reason [variant "scale        1e6" "scale        1e6 2e6"]
} -result "case:[line_of scale]: scale takes one number, the frequency in Hz of w = 1"

test target-4.0 {supply window just under the tables} -body {
    reason [variant "supply       3.0 5.5" "supply       2.99 5.5"]
} -result "case:[line_of supply]: supply window 2.99 to 5.5 V is outside the tables' 3.0 to 5.5 V"

test target-4.1 {supply window just over the tables} -body {
    reason [variant "supply       3.0 5.5" "supply       3.0 5.51"]
} -result "case:[line_of supply]: supply window 3.0 to 5.51 V is outside the tables' 3.0 to 5.5 V"

test target-4.2 {temperature window just under the tables} -body {
    reason [variant "temperature  -40 125" "temperature  -40.1 125"]
} -result "case:[line_of temperature]: temperature window -40.1 to 125 C is outside the tables' -40 to 125 C"

test target-4.3 {temperature window just over the tables} -body {
    reason [variant "temperature  -40 125" "temperature  -40 125.1"]
} -result "case:[line_of temperature]: temperature window -40 to 125.1 C is outside the tables' -40 to 125 C"

test target-4.4 {windows inside the tables read} -body {
    set target [elk::target::parse [variant "supply       3.0 5.5" "supply       3.3 5.0" \
        "temperature  -40 125" "temperature  0 85"] case]
    list [dict get $target supply] [dict get $target temperature]
} -result {{3.3 5.0} {0.0 85.0}}

test target-4.5 {window upside down} -body {
    reason [variant "supply       3.0 5.5" "supply       5.5 3.0"]
} -result "case:[line_of supply]: supply window 5.5 to 3.0 V is empty"

test target-4.6 {window with one number} -body {
    reason [variant "temperature  -40 125" "temperature  27"]
} -result "case:[line_of temperature]: temperature takes two numbers, low and high"

test target-5.0 {unknown key} -body {
    reason [variant "scale " "frequency "]
} -result "case:[line_of scale]: unknown key 'frequency' (known: name numerator, denominator, scale, supply, temperature)"

test target-5.1 {key given twice} -body {
    reason "$good\nscale 2e6\n"
} -match glob -result "case:*: 'scale' given twice, first on line [line_of scale]"

test target-5.2 {unbalanced brace} -body {
    reason [variant "scale        1e6" "scale        \{1e6"]
} -result "case:[line_of scale]: unreadable line"

test target-6.0 {a bad target writes no sizing record} -setup {
    set out [file join $root build tests target_nothing.tcl]
    file delete $out
} -body {
    set status [catch {exec tclsh [file join $root bin elkbiquadsizer] size \
        [file join $root tests cases targets rhp_pole] -o $out} message]
    list $status [file exists $out] [string match "*denominator has a root*" $message]
} -result {1 0 1}

test target-7.0 {numerator with no constant term is refused} -body {
    reason [variant "numerator    968.38 0" "numerator    0 0"]
} -result "case:[line_of numerator]: numerator has no constant term, so H(s) has a zero at s = 0, and a Fig. 2 section passes DC"

test target-7.1 {the axis tolerance for poles: 0.9e-9 of |z| is refused, 1.1e-9 is read} -body {
    # pole pair at |z| = 1 with real part -offset, times (s + 1)
    lmap offset {0.9e-9 1.1e-9} {
        set pair [list 1.0 [expr {2.0 * $offset}] 1.0]
        set denominator [join [elk::poly::multiply $pair {1.0 1.0}]]
        set text [variant "945 2268 2419.2 1451.5 497.7 79.6" $denominator "968.38 0 -854.03 0 1752.25" 1]
        expr {[catch {elk::target::parse $text case}] ? "refused" : "read"}
    }
} -result {refused read}

test target-7.2 {the numerator scaled to H(0) = 1 keeps its factor} -body {
    set target [elk::target::unity [elk::target::parse $good case]]
    list [format %.6f [dict get $target dc_scale]] \
        [format %.12f [expr {[lindex [dict get $target numerator] 0] / [lindex [dict get $target denominator] 0]}]]
} -result {0.975857 1.000000000000}

cleanupTests
