# Linear-range bench on tanh and cubic stand-ins of ota_do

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

set figures {peak_ratio fundamental_db flatness_pct hd3_dbc iout_limit_ua}
foreach step $elk::bench::lin_steps {
    foreach name {gm_us peak_ratio fundamental_db flatness_pct hd3_dbc} {
        lappend figures ${name}_cm$step
    }
}

# Working peak, HD3 peak, differential sweep end and flatness window (V).
# They are written out rather than read from the bench, so that a changed
# amplitude or window in the bench fails the hand values.
set peak 0.304
set hd3_peak 0.29
set sweep 0.8
set window 0.1

proc run_case {name cell params {path ""}} {
    if {$path eq ""} {
        set path $::deck
    }
    elk::measure::run $path -dir [file join $::scratch $name] \
        -cell [file join $::cases $cell] -expect $::figures -params $params
}

# A copy of the bench with one piece of its text replaced
proc altered_deck {name from to} {
    set handle [open $::deck]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "'$from' is not in the bench"
    }
    set path [file join $::scratch $name.sp]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

proc reason {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, got: $message"
}

# stand-in transfers, output current against differential input

proc tanh_current {gm imax centre v} {
    expr {$imax * tanh($gm * ($v - $centre) / $imax)}
}
proc cubic_current {gm cube v} {
    expr {$gm * $v + $cube * $v * $v * $v}
}

# Harmonic n of the current for a sine of peak A about an offset: (2/pi)
# times the integral over 0..pi of I(offset + A cos t) cos(n t) dt, summed by
# the midpoint rule on 20000 steps. I(offset + A cos t) is even in t, so the
# sine parts are zero.
proc harmonic {current amplitude offset order} {
    set steps 20000
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set t [expr {$pi * ($k + 0.5) / $steps}]
        set value [{*}$current [expr {$offset + $amplitude * cos($t)}]]
        set sum [expr {$sum + $value * cos($order * $t)}]
    }
    expr {2.0 * $sum / $steps}
}

# hand figures, with gm0 the incremental gm at zero input
proc hand_fundamental {current gm0 {offset 0}} {
    expr {20 * log10([harmonic $current $::peak $offset 1] / ($gm0 * $::peak))}
}
proc hand_hd3 {current {offset 0}} {
    set first [harmonic $current $::hd3_peak $offset 1]
    set third [harmonic $current $::hd3_peak $offset 3]
    expr {20 * log10(abs($third / $first))}
}
proc hand_swing {current offset} {
    set middle [{*}$current $offset]
    set up [expr {[{*}$current [expr {$offset + $::sweep}]] - $middle}]
    set down [expr {$middle - [{*}$current [expr {$offset - $::sweep}]]}]
    expr {min($up, $down)}
}
proc hand_ratio {current gm0 {offset 0}} {
    expr {[hand_swing $current $offset] / ($gm0 * $::peak)}
}
proc hand_limit_ua {current {offset 0}} {
    expr {[hand_swing $current $offset] * 1e6}
}
proc tanh_flatness {gm imax} {
    expr {100 * (1 - 1 / cosh($gm * $::window / $imax) ** 2)}
}
proc cubic_flatness {gm cube} {
    expr {100 * 3 * abs($cube) * $::window ** 2 / $gm}
}
proc tanh_gm {gm imax centre} {
    expr {$gm / cosh($gm * $centre / $imax) ** 2}
}

# Stand-ins for a target value at gm = 40 uS. The ratio and the fundamental
# of a tanh both fall as imax falls, so imax is found by bisection; the
# flatness of a tanh and the cubic term have closed forms.
proc imax_for {figure target} {
    set low 1e-6
    set high 1e-3
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set current [list tanh_current 40e-6 $middle 0]
        set value [hand_$figure $current 40e-6]
        if {$value > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {sqrt($low * $high)}
}
proc imax_for_flatness {target} {
    set x [expr {1 / sqrt(1 - $target / 100.0)}]
    expr {40e-6 * $::window / log($x + sqrt($x * $x - 1))}
}
proc cube_for_fundamental {target} {
    expr {(10 ** ($target / 20.0) - 1) * 4 * 40e-6 / (3 * $::peak ** 2)}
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

# Fundamental and third harmonic to 0.002 dB and 0.01 dB, the rest to 1e-3 or
# finer. Subtracting the current at the offset takes out the 1.5 nA that the
# stand-in's 1 GOhm load draws from the held output, so the peak ratio and
# the current limit are held to 1e-4.
proc check {result suffix expected} {
    set tolerances {
        gm_us          {1e-4 1}
        peak_ratio     {1e-4 1}
        fundamental_db {0.002 0}
        flatness_pct   {1e-3 1}
        hd3_dbc        {0.01 0}
        iout_limit_ua  {1e-4 1}
    }
    set outcome {}
    dict for {name value} $expected {
        lappend outcome [near [dict get $result $name$suffix] $value {*}[dict get $tolerances $name]]
    }
    return $outcome
}

set centred {tanh_current 40e-6 18.4e-6 0}

# hand values

# The series of the fundamental, x - x^3/4 + x^5/12 - 17 x^7/576 with
# x = 40 uS x 0.304 V / 18.4 uA = 0.6609, gives 0.5979 and -0.870 dB.
test lin-1.0 {hand values of the centred tanh} -body {
    list [format %.4f [hand_ratio $centred 40e-6]] [format %.4f [hand_fundamental $centred 40e-6]] \
        [format %.3f [tanh_flatness 40e-6 18.4e-6]]
} -result {1.4226 -0.8710 4.581}

# For gm v + a v^3 the fundamental is gm A + 3 a A^3/4 and the third
# harmonic a A^3/4, which the midpoint sum gives exactly.
test lin-1.1 {hand harmonics of a cubic match the closed forms} -body {
    set cubic {cubic_current 40e-6 5e-5}
    list [near [harmonic $cubic $hd3_peak 0 1] [expr {40e-6 * $hd3_peak + 0.75 * 5e-5 * $hd3_peak ** 3}] 1e-9] \
        [near [harmonic $cubic $hd3_peak 0 3] [expr {0.25 * 5e-5 * $hd3_peak ** 3}] 1e-9]
} -result {ok ok}

test lin-1.2 {centred tanh: every figure by hand} -body {
    set result [run_case centred ota_tanh_cm.spice {gm 40u imax 18.4u kcm 0}]
    check $result "" [dict create \
        peak_ratio [hand_ratio $centred 40e-6] \
        fundamental_db [hand_fundamental $centred 40e-6] \
        flatness_pct [tanh_flatness 40e-6 18.4e-6] \
        hd3_dbc [hand_hd3 $centred] \
        iout_limit_ua [hand_limit_ua $centred]]
} -result {ok ok ok ok ok}

test lin-1.3 {a centred tanh compresses: the fundamental falls} -body {
    set result [run_case centred_sign ota_tanh_cm.spice {gm 40u imax 18.4u kcm 0}]
    expr {[dict get $result fundamental_db] < -0.8}
} -result 1

test lin-1.4 {a pair from a plain tanh: 138 uS into 18.4 uA compresses by several dB} -body {
    set result [run_case plain ota_tanh_cm.spice {gm 138u imax 18.4u kcm 0}]
    set plain {tanh_current 138e-6 18.4e-6 0}
    list {*}[check $result "" [dict create fundamental_db [hand_fundamental $plain 138e-6] \
        flatness_pct [tanh_flatness 138e-6 18.4e-6] hd3_dbc [hand_hd3 $plain]]] \
        [expr {[dict get $result fundamental_db] < -5}]
} -result {ok ok ok 1}

test lin-1.5 {an expanding cubic: the fundamental grows and is printed positive} -body {
    set result [run_case expanding ota_cubic_cm.spice {gm 40u a3 5e-5 kcm 0}]
    set cubic {cubic_current 40e-6 5e-5}
    list {*}[check $result "" [dict create \
        peak_ratio [hand_ratio $cubic 40e-6] \
        fundamental_db [hand_fundamental $cubic 40e-6] \
        flatness_pct [cubic_flatness 40e-6 5e-5] \
        hd3_dbc [hand_hd3 $cubic]]] \
        [expr {[dict get $result fundamental_db] > 0.7}]
} -result {ok ok ok ok 1}

test lin-1.6 {a compressing cubic gives the same flatness and a negative fundamental} -body {
    set result [run_case compressing ota_cubic_cm.spice {gm 40u a3 -5e-5 kcm 0}]
    set cubic {cubic_current 40e-6 -5e-5}
    list {*}[check $result "" [dict create \
        fundamental_db [hand_fundamental $cubic 40e-6] \
        flatness_pct [cubic_flatness 40e-6 -5e-5] \
        hd3_dbc [hand_hd3 $cubic]]] \
        [expr {[dict get $result fundamental_db] < -0.7}]
} -result {ok ok ok 1}

# the worst common mode, from either end

# imax moves by kcm per volt about 1.5 V, so it is least at 1.25 V for
# kcm = 0.4 and at 1.75 V for kcm = -0.4, and every figure is worst there.
foreach {number kcm worst other} {0 0.4 1.25 1.75 1 -0.4 1.75 1.25} {
    test lin-2.$number "tanh whose limit moves with the common mode: worst at $worst V" -body {
        set result [run_case tanh_worst_$worst ota_tanh_cm.spice [dict create gm 40u imax 18.4u kcm $kcm]]
        set imax [expr {18.4e-6 * (1 - 0.4 * 0.25)}]
        set current [list tanh_current 40e-6 $imax 0]
        set outcome [check $result "" [dict create \
            peak_ratio [hand_ratio $current 40e-6] \
            fundamental_db [hand_fundamental $current 40e-6] \
            flatness_pct [tanh_flatness 40e-6 $imax] \
            hd3_dbc [hand_hd3 $current]]]
        foreach name {peak_ratio fundamental_db flatness_pct hd3_dbc} {
            lappend outcome [expr {[dict get $result $name] == [dict get $result ${name}_cm$worst]}] \
                [expr {[dict get $result $name] != [dict get $result ${name}_cm$other]}]
        }
        set outcome
    } -result {ok ok ok ok 1 1 1 1 1 1 1 1}
}

# a3 moves by kcm per volt about 1.5 V. With a3 = -10 and kcm = 160 (in
# uA/V^3) the cubic term is -50 at 1.25 V and +30 at 1.75 V, so 1.25 V
# compresses by more than 1.75 V expands; with a3 = +10 it is -30 and +50,
# and 1.75 V expands by more than 1.25 V compresses. The worst fundamental
# keeps its sign, and the flatness and HD3 are worst where |a3| is greatest.
foreach {number a3 worst other sign} {2 -1e-5 1.25 1.75 -1 3 1e-5 1.75 1.25 1} {
    test lin-2.$number "cubic term changing sign with the common mode: worst at $worst V, sign $sign" -body {
        set result [run_case cubic_worst_$worst ota_cubic_cm.spice [dict create gm 40u a3 $a3 kcm 1.6e-4]]
        set cube [expr {$a3 + 1.6e-4 * ($worst - 1.5)}]
        set current [list cubic_current 40e-6 $cube]
        set outcome [check $result "" [dict create \
            fundamental_db [hand_fundamental $current 40e-6] \
            flatness_pct [cubic_flatness 40e-6 $cube] \
            hd3_dbc [hand_hd3 $current]]]
        set fundamental [dict get $result fundamental_db]
        set opposite [dict get $result fundamental_db_cm$other]
        lappend outcome [expr {$fundamental * $sign > 0}] [expr {$opposite * $sign < 0}]
        foreach name {fundamental_db flatness_pct hd3_dbc} {
            lappend outcome [expr {[dict get $result $name] == [dict get $result ${name}_cm$worst]}]
        }
        set outcome
    } -result {ok ok ok 1 1 1 1 1}
}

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
foreach {name target} {
    peak_ratio     1.39
    peak_ratio     1.41
    fundamental_db -1.01
    fundamental_db -0.99
    flatness_pct   9.9
    flatness_pct   10.1
} {
    test lin-4.$number "$name of a tanh stand-in built for $target is printed as $target" -body {
        switch $name {
            peak_ratio     {set imax [imax_for ratio $target]}
            fundamental_db {set imax [imax_for fundamental $target]}
            flatness_pct   {set imax [imax_for_flatness $target]}
        }
        set value [dict get [run_case bar_${name}_$target ota_tanh_cm.spice \
            [dict create gm 40u imax $imax kcm 0]] $name]
        near $value $target 2e-3
    } -result ok
    incr number
}
foreach target {0.99 1.01} {
    test lin-4.$number "fundamental_db of an expanding cubic built for $target is printed as $target" -body {
        set value [dict get [run_case bar_expanding_$target ota_cubic_cm.spice \
            [dict create gm 40u a3 [cube_for_fundamental $target] kcm 0]] fundamental_db]
        near $value $target 2e-3
    } -result ok
    incr number
}

# broken cells and benches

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

set number 2
foreach name {fundamental_db flatness_pct hd3_dbc} {
    test lin-5.$number "a bench that does not print $name fails the reader" -body {
        set path [altered_deck no_$name "echo \"$name = \$$name\"" ""]
        reason {run_case no_$name ota_tanh_cm.spice {gm 40u imax 18.4u kcm 0} $path}
    } -match glob -result "*: no figure '$name' in the output, see *"
    incr number
}

foreach {source name} {vth fundamental vthd hd3} {
    test lin-5.$number "a phase sweep of the $name sine short of 128 points fails" -body {
        set path [altered_deck short_$source "dc $source 0.0245436926 6.2831853 0.0490873852" \
            "dc $source 0.0245436926 6.2831853 0.0981747704"]
        reason {run_case short_$source ota_tanh_cm.spice {gm 40u imax 18.4u kcm 0} $path}
    } -match glob -result {*: ngspice reported 'error: phase sweep gave 64 points instead of 128', see *}
    incr number
}

test lin-5.$number "a gm sweep with another count of points fails" -body {
    set path [altered_deck short_gm "dc vid -0.12 0.12 0.002" "dc vid -0.12 0.12 0.0025"]
    reason {run_case short_gm ota_tanh_cm.spice {gm 40u imax 18.4u kcm 0} $path}
} -match glob -result {*: ngspice reported 'error: gm sweep gave 97 points instead of 121', see *}
incr number

# input offset

# The study finds the .param line of the bench by its exact form, and sets
# the offset by a later .param line of its own.
test lin-6.0 {the offset has its own .param line, right after the bench's parameters} -body {
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set index [lsearch -regexp $lines {^\.param vcm=}]
    list [regexp {^\.param vcm=\S+ itune=\S+ bias=1$} [lindex $lines $index]] [lindex $lines $index+1] \
        [lsearch -inline $lines {Vos *}]
} -result {1 {.param vos=0} {Vos OS HD DC {vos}}}

# gm at zero input falls to gm / cosh^2(gm X / imax), so the figures against
# it rise by that factor, while the current swing about X and the amplitude
# of the fundamental are those of the centred tanh.
test lin-6.1 {a tanh centred on vos = 50 mV gives the swing and fundamental of a centred one} -body {
    set shifted [run_case centred_on_offset ota_tanh.spice {gm 40u imax 18.4u vos 0.05}]
    set plain [run_case centred_on_zero ota_tanh.spice {gm 40u imax 18.4u vos 0}]
    set gm0 [tanh_gm 40e-6 18.4e-6 0.05]
    set current {tanh_current 40e-6 18.4e-6 0.05}
    set outcome [check $shifted _cm1.5 [dict create gm_us [expr {$gm0 * 1e6}]]]
    lappend outcome {*}[check $shifted "" [dict create \
        peak_ratio [hand_ratio $current $gm0 0.05] \
        fundamental_db [hand_fundamental $current $gm0 0.05] \
        hd3_dbc [hand_hd3 $current 0.05] \
        iout_limit_ua [hand_limit_ua $current 0.05]]]
    foreach step $elk::bench::lin_steps {
        set gm_shifted [dict get $shifted gm_us_cm$step]
        set gm_plain [dict get $plain gm_us_cm$step]
        lappend outcome \
            [near [expr {[dict get $shifted peak_ratio_cm$step] * $gm_shifted}] \
                [expr {[dict get $plain peak_ratio_cm$step] * $gm_plain}] 1e-4] \
            [near [expr {[dict get $shifted fundamental_db_cm$step] + 20 * log10($gm_shifted)}] \
                [expr {[dict get $plain fundamental_db_cm$step] + 20 * log10($gm_plain)}] 0.002 0] \
            [near [dict get $shifted hd3_dbc_cm$step] [dict get $plain hd3_dbc_cm$step] 0.01 0]
    }
    set outcome
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok ok}

# A tanh centred on zero is read about +X and -X. The weaker side of the
# swing is the upper one at +X and the lower one at -X, the flatness stays
# about zero, and the offset adds even harmonics that move HD3.
foreach {number offset} {2 0.05 3 -0.05} {
    test lin-6.$number "a centred tanh read about vos = $offset V gives the hand values about the offset" -body {
        set result [run_case offset_$offset ota_tanh_cm.spice [dict create gm 40u imax 18.4u kcm 0 vos $offset]]
        list {*}[check $result "" [dict create \
            peak_ratio [hand_ratio $centred 40e-6 $offset] \
            fundamental_db [hand_fundamental $centred 40e-6 $offset] \
            flatness_pct [tanh_flatness 40e-6 18.4e-6] \
            hd3_dbc [hand_hd3 $centred $offset] \
            iout_limit_ua [hand_limit_ua $centred $offset]]] \
            [expr {[dict get $result peak_ratio] < [hand_ratio $centred 40e-6] - 0.01}]
    } -result {ok ok ok ok ok 1}
}

cleanupTests
