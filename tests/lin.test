# Linear range bench on tanh stand-ins of ota_do

package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set cases [file join $root tests cases]
set scratch [file join $root build tests lin]
file delete -force $scratch
file mkdir $scratch

set deck [file join $scratch ota_do_lin.sp]
set handle [open $deck w]
puts -nonewline $handle [elk::bench::lin [elk::cell::read [file join $root sized ota_do.tcl]]]
close $handle

set figures {gm_peak_us lin_mv iout_limit_ua}

proc run_tanh {name vos} {
    elk::measure::run $::deck -dir [file join $::scratch $name] \
        -cell [file join $::cases ota_tanh.spice] -expect $::figures \
        -params [dict create gm 138u imax 18.4u vos $vos]
}

# Hand values. gm falls to 0.9 of its peak where tanh^2 = 0.1, so the range
# is atanh(sqrt(0.1)) imax/gm less the offset; the current at the sweep end
# on the weaker side is imax tanh(gm (0.4 - |vos|)/imax).
proc hand_lin_mv {vos} {
    set x [expr {sqrt(0.1)}]
    set atanh [expr {0.5 * log((1 + $x) / (1 - $x))}]
    expr {1000 * ($atanh * 18.4e-6 / 138e-6 - abs($vos))}
}
proc hand_limit_ua {vos} {
    set u [expr {138e-6 * (0.4 - abs($vos)) / 18.4e-6}]
    expr {18.4 * (exp(2 * $u) - 1) / (exp(2 * $u) + 1)}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test lin-1.0 {centred tanh: range, limit and peak gm by hand} -body {
    set result [run_tanh centred 0]
    list [near [dict get $result lin_mv] [hand_lin_mv 0] 0.005] \
        [near [dict get $result iout_limit_ua] [hand_limit_ua 0] 0.001] \
        [near [dict get $result gm_peak_us] 138 0.001]
} -result {1 1 1}

test lin-1.1 {hand value of the range itself} -body {
    format %.2f [hand_lin_mv 0]
} -result 43.66

# an offset makes the two sides unequal; the narrower one must be taken
test lin-1.2 {positive offset: the negative side is narrower} -body {
    set result [run_tanh plus 0.005]
    list [near [dict get $result lin_mv] [hand_lin_mv 0.005] 0.005] \
        [near [dict get $result iout_limit_ua] [hand_limit_ua 0.005] 0.001]
} -result {1 1}

test lin-1.3 {negative offset: the positive side is narrower} -body {
    set result [run_tanh minus -0.005]
    list [near [dict get $result lin_mv] [hand_lin_mv -0.005] 0.005] \
        [near [dict get $result iout_limit_ua] [hand_limit_ua -0.005] 0.001]
} -result {1 1}

test lin-1.4 {an offset shrinks the range by its own size} -body {
    set centred [dict get [run_tanh centred_again 0] lin_mv]
    set shifted [dict get [run_tanh plus_again 0.005] lin_mv]
    expr {abs($centred - $shifted - 5.0) < 0.2}
} -result 1

test lin-2.0 {no compression in the sweep is a failure, not a figure} -body {
    catch {elk::measure::run $::deck -dir [file join $::scratch linear] \
        -cell [file join $::cases ota_linear.spice] -expect $::figures} message
    string match *ota_do_lin.sp* $message
} -result 1

cleanupTests
