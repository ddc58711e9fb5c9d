# OTA bench on ideal stand-ins of ota_do, and the ngspice runner behind it

package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set cases [file join $root tests cases]
set scratch [file join $root build tests bench]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1)}]
set figures {gm_us gain lag_deg replica_ratio}

# bench from the committed size record
set deck [file join $scratch ota_do_ac.sp]
set handle [open $deck w]
puts -nonewline $handle [elk::bench::ac [elk::cell::read [file join $root sized ota_do.tcl]]]
close $handle

# hand values
proc lag_of {fp} {
    expr {(atan(1e6 / $fp) - atan(1e3 / $fp)) * 180 / $::pi}
}

# Solves tan(lag) = (x - y)/(1 + x y) with x = 1e6/fp and y = 1e3/fp for fp.
# The quadratic has a second root at 1e9/fp (near 18 Hz) with the same lag,
# so the larger root is taken.
proc pole_for {lag} {
    set t [expr {tan($lag * $::pi / 180)}]
    expr {(999e3 + sqrt(999e3 ** 2 - 4 * $t * $t * 1e9)) / (2 * $t)}
}

set pole_fp [expr {1 / (2 * $pi * 1e3 * 1.768388e-12)}]
set zero_fz [expr {138e-6 / (2 * $pi * 0.2440376e-12)}]

# runs
proc run_case {name args} {
    set dir [file join $::scratch $name]
    elk::measure::run $::deck -dir $dir -expect $::figures {*}$args
}

proc stand_in {name} {
    global cache
    if {![info exists cache($name)]} {
        set cache($name) [run_case $name -cell [file join $::cases ota_$name.spice]]
    }
    return $cache($name)
}

proc sense {name} {
    set dir [file join $::scratch sense_$name]
    set result [elk::measure::run [file join $::cases sense_dc.sp] -dir $dir \
        -cell [file join $::cases ota_$name.spice] -expect {out_mv outrp_mv outrn_mv}]
    set signs {}
    foreach figure {out_mv outrp_mv outrn_mv} {
        set value [dict get $result $figure]
        lappend signs [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
    }
    return $signs
}

proc near {value expected tolerance {relative 1}} {
    set error [expr {abs($value - $expected)}]
    if {$relative} {
        set error [expr {$error / abs($expected)}]
    }
    if {$error <= $tolerance} {
        return ok
    }
    return "$value is off $expected by more than $tolerance[expr {$relative ? { relative} : {}}]"
}

proc reason {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, got: $message"
}

proc echo_deck {name lines} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set path [file join $dir deck.sp]
    set handle [open $path w]
    puts $handle "* figure printing check\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".endc\n.end"
    close $handle
    return $path
}

# bench text

test bench-1.2 {ota_do takes its tail gate from bias_tune, fed by Itune from ground} -body {
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    lmap pattern {{.param *} {Itune *} {xbias *} {xdut *}} {
        lsearch -inline $lines $pattern
    }
} -result {{.param vcm=1.5 itune=5e-06 bias=1} {Itune 0 ITUNE {itune*bias}} {xbias ITUNE VCP VCN VDD VSS bias_tune} {xdut INP INN OUT OUTRP OUTRN ITUNE VCP VCN VDD VSS ota_do}}

test bench-1.3 {itune is the nominal Itune of the bias cell's record} -body {
    expr {[dict get [elk::cell::read [file join $root sized bias_tune.tcl]] ibias] == 5e-6}
} -result 1

test bench-1.4 {the AC sources for other tools hold the bench's own parameters and both cells} -body {
    set text [elk::bench::ac_sources [elk::cell::read [file join $root sized ota_do.tcl]] 1.25]
    set lines [split $text \n]
    list [lindex $lines 0] [llength [lsearch -all $lines {x*}]] [lsearch -inline $lines {Vinn *}]
} -result {{.param vcm=1.25 itune=5e-06 bias=1} 2 {Vinn INN 0 DC {vcm} AC 0.5 180}}

# one pole at 90 MHz

test bench-2.0 {pole stand-in: gm 138 uS} -body {
    near [dict get [stand_in pole] gm_us] 138 1e-3
} -result ok

test bench-2.1 {pole stand-in: gain 5000} -body {
    near [dict get [stand_in pole] gain] 5000 5e-3
} -result ok

test bench-2.2 {pole stand-in: lag of a 90 MHz pole} -body {
    near [dict get [stand_in pole] lag_deg] [lag_of $pole_fp] 0.01 0
} -result ok

test bench-2.3 {pole stand-in: replica ratio 1.0592} -body {
    near [dict get [stand_in pole] replica_ratio] 1.0592 1e-4 0
} -result ok

test bench-2.4 {hand lag of the pole stand-in is 0.636 degree} -body {
    format %.3f [lag_of $pole_fp]
} -result 0.636

# one zero at 90 MHz

test bench-3.0 {zero stand-in gives a negative lag of the same size} -body {
    set lag [dict get [stand_in zero] lag_deg]
    list [expr {$lag < 0}] [near $lag [expr {-[lag_of $zero_fz]}] 0.01 0]
} -result {1 ok}

test bench-3.1 {zero stand-in keeps gm, gain and replica ratio} -body {
    set result [stand_in zero]
    list [near [dict get $result gm_us] 138 1e-3] [near [dict get $result gain] 5000 5e-3] \
        [near [dict get $result replica_ratio] 1.0592 1e-4 0]
} -result {ok ok ok}

# stand-ins built for values near the bars

set nominal [dict create gm 138e-6 go 27.6e-9 fpole 90e6 ratio 1.0592]
set bars {
    lag_1.01     lag_deg       1.01    {fpole @1.01}
    lag_0.99     lag_deg       0.99    {fpole @0.99}
    ratio_1.0646 replica_ratio 1.0646  {ratio 1.0646}
    ratio_1.0644 replica_ratio 1.0644  {ratio 1.0644}
    gain_1990    gain          1990    {go 69.346734e-9}
    gain_2010    gain          2010    {go 68.656716e-9}
    gm_31.5      gm_us         31.5    {gm 31.5e-6 go 6.3e-9}
    gm_32.5      gm_us         32.5    {gm 32.5e-6 go 6.5e-9}
    gm_66.5      gm_us         66.5    {gm 66.5e-6 go 13.3e-9}
    gm_65.5      gm_us         65.5    {gm 65.5e-6 go 13.1e-9}
}
set tolerances {gm_us {1e-3 1} gain {5e-3 1} lag_deg {0.01 0} replica_ratio {1e-4 0}}

set number 0
foreach {name figure expected change} $bars {
    set params [dict merge $nominal $change]
    if {[string match @* [dict get $params fpole]]} {
        dict set params fpole [pole_for [string range [dict get $params fpole] 1 end]]
    }
    test bench-4.$number "$figure of a stand-in built for $expected is printed as $expected" -body {
        set value [dict get [run_case bar_$name -cell [file join $cases ota_param.spice] \
            -params $params] $figure]
        near $value $expected {*}[dict get $tolerances $figure]
    } -result ok
    incr number
}

test bench-4.12 {gain cases are gm/go of their parameters} -body {
    list [format %.1f [expr {138e-6 / 69.346734e-9}]] [format %.1f [expr {138e-6 / 68.656716e-9}]]
} -result {1990.0 2010.0}

test bench-4.13 {pole_for inverts lag_of} -body {
    format %.6f [lag_of [pole_for 1.01]]
} -result 1.010000

# sense of the outputs

# The DC deck reads each output as a voltage across a load resistor, so it
# does not lean on the sign convention of ngspice's source currents.
test sense-1.0 {pole stand-in sources into OUT and OUTRP and sinks from OUTRN} -body {
    sense pole
} -result {1 1 -1}

test sense-1.1 {a cell that sources into OUT gives a positive gm and replica ratio} -body {
    set result [stand_in pole]
    list [expr {[dict get $result gm_us] > 0}] [expr {[dict get $result replica_ratio] > 0}]
} -result {1 1}

test sense-1.2 {inverted stand-in sinks from OUT at DC} -body {
    sense inverted
} -result {-1 -1 1}

test sense-1.3 {inverted stand-in gives a negative gm and gain} -body {
    set result [stand_in inverted]
    list [near [dict get $result gm_us] -138 1e-3] [near [dict get $result gain] -5000 5e-3]
} -result {ok ok}

# The phase sits near 180 degrees here, so this also covers the unwrapping.
test sense-1.4 {inverted stand-in keeps the lag and the replica ratio} -body {
    set result [stand_in inverted]
    list [near [dict get $result lag_deg] [lag_of $pole_fp] 0.01 0] \
        [near [dict get $result replica_ratio] 1.0592 1e-4 0]
} -result {ok ok}

test sense-1.5 {swapped replicas turn round at DC} -body {
    sense swapped
} -result {1 -1 1}

test sense-1.6 {swapped replicas give a negative replica ratio} -body {
    set result [stand_in swapped]
    list [near [dict get $result replica_ratio] -1.0592 1e-4 0] [near [dict get $result gm_us] 138 1e-3]
} -result {ok ok}

# runner

test measure-1.0 {missing deck} -body {
    reason {elk::measure::run [file join $scratch none.sp]}
} -match glob -result {*/none.sp: no such deck}

test measure-1.1 {missing cell netlist} -body {
    reason {elk::measure::run $deck -cell [file join $cases ota_none.spice]}
} -match glob -result {*: no such cell netlist '*/ota_none.spice'}

test measure-1.2 {missing ngspice} -body {
    reason {elk::measure::run $deck -cell [file join $cases ota_pole.spice] \
        -ngspice /nonexistent/ngspice -dir [file join $scratch no_ngspice]}
} -match glob -result {*: ngspice not found as '/nonexistent/ngspice'}

test measure-1.3 {stand-in without an operating point makes ngspice fail} -body {
    reason {run_case singular -cell [file join $cases ota_singular.spice]}
} -match glob -result {*: ngspice exited with status 1 after 'Error: *', see */singular/run.log}

test measure-1.4 {parametrised stand-in without its parameters} -body {
    reason {run_case no_params -cell [file join $cases ota_param.spice]}
} -match glob -result {*: ngspice exited with status 1 *}

test measure-1.5 {open output leaves gain without a value} -body {
    reason {stand_in open}
} -match glob -result {*: figure 'gain' is not a number: '' (ngspice reported 'Error: *')}

test measure-1.6 {deck that lacks a figure} -body {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set short [file join $scratch short.sp]
    set handle [open $short w]
    puts -nonewline $handle [string map {{echo "replica_ratio = $replica_ratio"} {}} $text]
    close $handle
    reason {elk::measure::run $short -cell [file join $cases ota_pole.spice] -expect $figures \
        -dir [file join $scratch short]}
} -match glob -result {*: no figure 'replica_ratio' in the output, see *}

test measure-1.7 {garbled figure} -body {
    reason {elk::measure::run [echo_deck garbled {{echo "gain = 5.O00"}}]}
} -match glob -result {*: figure 'gain' is not a number: '5.O00'}

test measure-1.8 {nan, inf and an out-of-range exponent are no numbers} -body {
    set found {}
    foreach value {nan -nan inf 1e400} {
        lappend found [reason {elk::measure::run [echo_deck bad_$value [list "echo \"lag_deg = $value\""]]}]
    }
    set found
} -match glob -result {{*: figure 'lag_deg' is not a number: 'nan'} {*: figure 'lag_deg' is not a number: '-nan'} {*: figure 'lag_deg' is not a number: 'inf'} {*: figure 'lag_deg' is not a number: '1e400'}}

test measure-1.9 {same figure printed twice with different values} -body {
    reason {elk::measure::run [echo_deck twice {{echo "gm_us = 138"} {echo "gm_us = 139"}}]}
} -match glob -result {*: figure 'gm_us' printed twice, as 138 and 139}

test measure-1.10 {same figure printed twice with one value} -body {
    elk::measure::run [echo_deck again {{echo "gm_us = 138"} {echo "gm_us = 138.0"}}]
} -result {gm_us 138}

test measure-1.11 {ngspice error with every figure printed} -body {
    reason {elk::measure::run [echo_deck error {{let x = nosuchvector * 2} {echo "gm_us = 138"}}] \
        -expect gm_us}
} -match glob -result {*: ngspice reported 'Error: *', see *}

test measure-1.12 {value followed by text} -body {
    reason {elk::measure::run [echo_deck trailing {{echo "gain = 5000 S/S"}}]}
} -match glob -result {*: figure 'gain' is not a number: '5000 S/S'}

test measure-1.13 {deck that prints no figures} -body {
    reason {elk::measure::run [echo_deck silent {{echo "nothing here"}}]}
} -match glob -result {*: no figures in the output, see *}

test measure-1.14 {a failed run never returns the figures of an earlier one} -body {
    set dir [file join $scratch rerun]
    elk::measure::run $deck -cell [file join $cases ota_pole.spice] -dir $dir
    reason {elk::measure::run $deck -cell [file join $cases ota_pole.spice] -dir $dir \
        -ngspice [auto_execok false]}
} -match glob -result {*: ngspice exited with status 1, see */rerun/run.log}

test measure-1.15 {cell goes after the title, and vdd is a number} -body {
    elk::measure::run $deck -cell [file join $cases ota_pole.spice] -vdd 5.5 \
        -dir [file join $scratch prepared]
    set handle [open [file join $scratch prepared run.sp]]
    set lines [split [read $handle] \n]
    close $handle
    list [string match {\* ota_do *} [lindex $lines 0]] \
        [string match {.include "*/tests/cases/ota_pole.spice"} [lindex $lines 1]] \
        [lsearch -inline [lrange $lines 2 end] {Vdd *}] [string first "{vdd}" [join $lines \n]]
} -result {1 1 {Vdd VDD 0 5.5} -1}

test measure-1.16 {vdd must be a number} -body {
    reason {elk::measure::run $deck -vdd 3.3V}
} -match glob -result {*: vdd '3.3V' is not a number}

test measure-1.17 {errors carry their own code} -body {
    catch {elk::measure::run [file join $scratch none.sp]} message options
    dict get $options -errorcode
} -result {ELK MEASURE}

test measure-1.18 {meas lines are figures as well} -body {
    set result [stand_in pole]
    list [near [dict get $result go_a] -27.6e-9 1e-6] [dict exists $result ph_hi]
} -result {ok 1}

cleanupTests
