# Linear-range bench on tanh stand-ins of ota_do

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

set figures {peak_ratio compression_db iout_limit_ua}
set peak $elk::bench::lin_peak
set sweep $elk::bench::lin_sweep

proc run_case {name cell params} {
    elk::measure::run $::deck -dir [file join $::scratch $name] \
        -cell [file join $::cases $cell] -expect $::figures -params $params
}

# Hand values for I = imax tanh(gm v / imax). The fundamental of a sine of
# peak A is (2/pi) times the integral over 0..pi of I(A cos t) cos t dt,
# summed here by the midpoint rule on 20000 steps.
proc hand_fundamental {gm imax amplitude} {
    set steps 20000
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set t [expr {$pi * ($k + 0.5) / $steps}]
        set sum [expr {$sum + $imax * tanh($gm * $amplitude * cos($t) / $imax) * cos($t)}]
    }
    expr {2.0 * $sum / $steps}
}
proc hand_compression {gm imax} {
    expr {20 * log10($gm * $::peak / [hand_fundamental $gm $imax $::peak])}
}
proc hand_ratio {gm imax} {
    expr {$imax * tanh($gm * $::sweep / $imax) / ($gm * $::peak)}
}

# imax that puts a figure at a target for gm = 40 uS, by bisection; the
# ratio falls and the compression rises as imax falls
proc imax_for {figure target} {
    set low 1e-6
    set high 1e-3
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set value [hand_$figure 40e-6 $middle]
        if {($figure eq "ratio") == ($value > $target)} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {sqrt($low * $high)}
}

proc near {value expected tolerance {relative 1}} {
    set error [expr {abs($value - $expected)}]
    if {$relative} {
        set error [expr {$error / abs($expected)}]
    }
    if {$error <= $tolerance} {
        return ok
    }
    return "$value is off $expected by more than $tolerance"
}

# hand values

# The stand-in's 1 GOhm output load takes 1.5 nA from the held output, about
# 1e-4 of the current limit, so the ratio is held to 3e-4.
test lin-1.0 {centred tanh: peak ratio and compression by hand} -body {
    set result [run_case centred ota_tanh_cm.spice {gm 40u imax 18.4u kcm 0}]
    list [near [dict get $result peak_ratio] [hand_ratio 40e-6 18.4e-6] 3e-4] \
        [near [dict get $result compression_db] [hand_compression 40e-6 18.4e-6] 0.002 0] \
        [near [dict get $result iout_limit_ua] [expr {18.4 * tanh(40.0 * $sweep / 18.4)}] 1e-4]
} -result {ok ok ok}

# The series of the fundamental, x - x^3/4 + x^5/12 - 17 x^7/576 with
# x = 40 uS x 0.304 V / 18.4 uA = 0.6609, gives 0.5979 and 0.870 dB.
test lin-1.1 {hand values of the centred case} -body {
    list [format %.4f [hand_ratio 40e-6 18.4e-6]] [format %.4f [hand_compression 40e-6 18.4e-6]]
} -result {1.4226 0.8710}

test lin-1.2 {a pair from a plain tanh: 138 uS into 18.4 uA compresses by several dB} -body {
    set result [run_case plain ota_tanh_cm.spice {gm 138u imax 18.4u kcm 0}]
    list [near [dict get $result compression_db] [hand_compression 138e-6 18.4e-6] 0.002 0] \
        [expr {[dict get $result compression_db] > 5}]
} -result {ok 1}

# the worst common mode, from either end

test lin-2.0 {limit falling with the common mode: worst at 1.25 V} -body {
    set result [run_case low_worst ota_tanh_cm.spice {gm 40u imax 18.4u kcm 0.4}]
    set imax [expr {18.4e-6 * (1 - 0.4 * 0.25)}]
    list [near [dict get $result peak_ratio] [hand_ratio 40e-6 $imax] 3e-4] \
        [near [dict get $result compression_db] [hand_compression 40e-6 $imax] 0.002 0] \
        [near [dict get $result peak_ratio_cm1.25] [dict get $result peak_ratio] 1e-9]
} -result {ok ok ok}

test lin-2.1 {limit rising with the common mode: worst at 1.75 V} -body {
    set result [run_case high_worst ota_tanh_cm.spice {gm 40u imax 18.4u kcm -0.4}]
    set imax [expr {18.4e-6 * (1 - 0.4 * 0.25)}]
    list [near [dict get $result peak_ratio] [hand_ratio 40e-6 $imax] 3e-4] \
        [near [dict get $result compression_db] [hand_compression 40e-6 $imax] 0.002 0] \
        [near [dict get $result peak_ratio_cm1.75] [dict get $result peak_ratio] 1e-9]
} -result {ok ok ok}

# bias reaches the cell

# The stand-in runs 2.4 Itune per side, as ota_do does.
test lin-3.0 {bias of 0.6 scales the current limit} -body {
    set nominal [run_case bias_1 ota_tanh_bias.spice {gm 40u}]
    set low [run_case bias_0.6 ota_tanh_bias.spice {gm 40u bias 0.6}]
    set ibias [expr {2.4 * [dict get [elk::cell::read [file join $root sized bias_tune.tcl]] ibias]}]
    list [near [dict get $nominal iout_limit_ua] [expr {2e6 * $ibias * tanh(40e-6 * $sweep / (2 * $ibias))}] 1e-3] \
        [near [dict get $low iout_limit_ua] [expr {1.2e6 * $ibias * tanh(40e-6 * $sweep / (1.2 * $ibias))}] 1e-3]
} -result {ok ok}

# stand-ins built for values near the bars

set number 0
foreach {figure target} {
    ratio       1.39
    ratio       1.41
    compression 1.01
    compression 0.99
} {
    set name [expr {$figure eq "ratio" ? "peak_ratio" : "compression_db"}]
    test lin-4.$number "$name of a stand-in built for $target is printed as $target" -body {
        set imax [imax_for $figure $target]
        set value [dict get [run_case bar_${figure}_$target ota_tanh_cm.spice \
            [dict create gm 40u imax $imax kcm 0]] $name]
        near $value $target 2e-3
    } -result ok
    incr number
}

# broken cells

# With gm = 0 the peak ratio divides by zero.
test lin-5.0 {a cell with no transconductance leaves the peak ratio without a value} -body {
    catch {run_case dead ota_tanh_cm.spice {gm 0 imax 18.4u kcm 0}} message
    set message
} -match glob -result {*ota_do_lin.sp: figure 'peak_ratio_cm1.25' is not a number: '' (ngspice reported 'Error: *divide*')}

# The runner names only ngspice's fatal error, so the missing kcm is read
# from the run's log.
test lin-5.1 {a missing stand-in parameter stops ngspice, and its log names the parameter} -body {
    catch {run_case unset ota_tanh_cm.spice {gm 40u imax 18.4u}} message
    set handle [open [file join $scratch unset run.log]]
    set output [read $handle]
    close $handle
    list $message [regexp -line {^Undefined parameter \[kcm\]$} $output]
} -match glob -result {{*ota_do_lin.sp: ngspice exited with status 1 after 'ERROR: fatal error in ngspice*', see */unset/run.log} 1}

cleanupTests
