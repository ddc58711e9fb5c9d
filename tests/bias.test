# Bias benches on stand-ins of bias_tune and ota_do, and the planted fault of the bias cell

package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set cases [file join $root tests cases]
set scratch [file join $root build tests bias]
file delete -force $scratch
file mkdir $scratch

set tool [file join $root bin elkbiquadsizer]
set ota [elk::cell::read [file join $root sized ota_do.tcl]]
set bias [elk::cell::read [file join $root sized bias_tune.tcl]]
set replica [expr {[dict get $ota replica_ratio] * [dict get $ota replica_trim]}]
set itune [dict get $bias ibias]

set figures {
    dc {cell_ua cell_ratio side_ratio}
    start {cell_err_pct ota_err_pct outrp_err_pct outrn_err_pct settle_err_pct}
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc tool {args} {
    exec -keepnewline [info nameofexecutable] $::tool {*}$args
}

# benches as make writes them
set decks {}
foreach kind {dc start} {
    dict set decks $kind [write [file join $scratch bias_tune_$kind.sp] [tool bench bias_tune $kind]]
}

# runs
proc run_case {kind name cell params args} {
    elk::measure::run [dict get $::decks $kind] -dir [file join $::scratch $name] \
        -cell [file join $::cases $cell] -expect [dict get $::figures $kind] -params $params {*}$args
}

proc dc_case {name params args} {
    run_case dc $name bias_param.spice [dict merge [list replica $::replica] $params] {*}$args
}

# The lags that a case leaves out are 100 ns, settled long before the end.
proc start_case {name params} {
    run_case start $name bias_lag.spice [dict merge {tcell 100n tota 100n trp 100n trn 100n} $params]
}

proc reason {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, got: $message"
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

# Hand value of a first-order lag tau behind a ramp of 10 us, read at 11 us:
# past the ramp the lag trails the end value by (tau/T)(1 - exp(-T/tau)),
# which then decays as exp(-(t - T)/tau).
proc lag_pct {tau} {
    set ramp 10e-6
    set end 11e-6
    expr {100 * $tau / $ramp * (1 - exp(-$ramp / $tau)) * exp(-($end - $ramp) / $tau)}
}

# the lag that gives an error, by bisection; the error rises with the lag
proc lag_for {pct} {
    set low 1e-8
    set high 30e-6
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lag_pct $middle] > $pct} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2}
}

# bench text

test bias-1.1 {the bias cell has a supply of its own, and Itune comes from ground} -body {
    set lines [split [slurp [dict get $decks dc]] \n]
    lmap pattern {{Vdd VDD 0 *} {Vddb VDDB 0 *} {Itune *} {xbias *} {xdut *} {.param *}} {
        lsearch -inline $lines $pattern
    }
} -result {{Vdd VDD 0 {vdd}} {Vddb VDDB 0 {vdd}} {Itune 0 ITUNE {itune*bias}} {xbias ITUNE VCP VCN VDDB VSS bias_tune} {xdut INP INN OUT OUTRP OUTRN ITUNE VCP VCN VDD VSS ota_do} {.param vcm=1.5 itune=5e-06 bias=1}}

test bias-1.2 {both supplies ramp from 0 over 10 us, and the transient ends 1 us later} -body {
    set lines [split [slurp [dict get $decks start]] \n]
    lmap pattern {{Vdd *} {Vddb *} {tran *}} {
        lsearch -inline $lines $pattern
    }
} -result {{Vdd VDD 0 DC {vdd} PWL(0 0 10u {vdd})} {Vddb VDDB 0 DC {vdd} PWL(0 0 10u {vdd})} {tran 20n 11u 0 20n}}

test bias-1.3 {each cell has its own benches} -body {
    list [reason {tool bench bias_tune ac}] [reason {tool bench ota_do start}]
} -match glob -result {{*bias_tune: unknown bench 'ac' (known: dc, start)*} {*ota_do: unknown bench 'start' (known: ac, lin)*}}

# hand values of the DC bench

test bias-2.0 {cell current, its ratio and the side ratio by hand} -body {
    set result [dc_case plain {supply 1.5 sidep 2.4 siden 2.4}]
    list [near [dict get $result cell_ua] [expr {1.5 * $itune * 1e6}] 1e-5] \
        [near [dict get $result cell_ratio] 1.5 1e-5] [near [dict get $result side_ratio] 2.4 1e-5]
} -result {ok ok ok}

test bias-2.1 {the side ratio is the mean of the two sides, either way round} -body {
    set high_p [dc_case sides_pn {supply 1.5 sidep 2.6 siden 2.2}]
    set high_n [dc_case sides_np {supply 1.5 sidep 2.2 siden 2.6}]
    list [near [dict get $high_p side_ratio] 2.4 1e-5] [near [dict get $high_n side_ratio] 2.4 1e-5]
} -result {ok ok}

test bias-2.2 {ratios hold at 0.5x and 2x Itune, the current follows it} -body {
    set low [dc_case bias_0.5 {supply 1.5 sidep 2.4 siden 2.4 bias 0.5}]
    set high [dc_case bias_2 {supply 1.5 sidep 2.4 siden 2.4 bias 2}]
    list [near [dict get $low cell_ua] [expr {0.75 * $itune * 1e6}] 1e-5] \
        [near [dict get $low cell_ratio] 1.5 1e-5] [near [dict get $low side_ratio] 2.4 1e-5] \
        [near [dict get $high cell_ua] [expr {3 * $itune * 1e6}] 1e-5] \
        [near [dict get $high cell_ratio] 1.5 1e-5] [near [dict get $high side_ratio] 2.4 1e-5]
} -result {ok ok ok ok ok ok}

# The stand-in's ota_do draws vdd/100k of its own, 55 uA at 5.5 V.
test bias-2.3 {ota_do's own supply current stays out of the cell current} -body {
    set result [dc_case supply_5.5 {supply 1.5 sidep 2.4 siden 2.4} -vdd 5.5]
    near [dict get $result cell_ua] [expr {1.5 * $itune * 1e6}] 1e-5
} -result ok

test bias-2.4 {replica outputs at 1:1 read low by the record's replica ratio and trim} -body {
    set result [dc_case unit_replica {supply 1.5 sidep 2.4 siden 2.4 replica 1}]
    near [dict get $result side_ratio] [expr {2.4 / $replica}] 1e-5
} -result ok

# hand values of the start-up bench

test bias-3.0 {each current's own figure by hand, and the worst of them} -body {
    set result [start_case own {tcell 0.9u tota 0.6u trp 0.7u trn 0.8u}]
    list [near [dict get $result cell_err_pct] [lag_pct 0.9e-6] 1e-3] \
        [near [dict get $result ota_err_pct] [lag_pct 0.6e-6] 1e-3] \
        [near [dict get $result outrp_err_pct] [lag_pct 0.7e-6] 1e-3] \
        [near [dict get $result outrn_err_pct] [lag_pct 0.8e-6] 1e-3] \
        [near [dict get $result settle_err_pct] [lag_pct 0.9e-6] 1e-3]
} -result {ok ok ok ok ok}

test bias-3.1 {hand errors of the lags of 0.6, 0.7, 0.8 and 0.9 us} -body {
    lmap tau {0.6e-6 0.7e-6 0.8e-6 0.9e-6} {format %.3f [lag_pct $tau]}
} -result {1.133 1.678 2.292 2.963}

set number 2
foreach {worst params} {
    ota   {tcell 0.6u tota 0.9u trp 0.7u trn 0.8u}
    outrp {tcell 0.8u tota 0.6u trp 0.9u trn 0.7u}
    outrn {tcell 0.7u tota 0.8u trp 0.6u trn 0.9u}
    cell  {tcell 0.9u tota 0.8u trp 0.7u trn 0.6u}
} {
    test bias-3.$number "settle error is the worst of the four when $worst lags most" -body {
        set result [start_case worst_$worst $params]
        list [near [dict get $result settle_err_pct] [lag_pct 0.9e-6] 1e-3] \
            [expr {[dict get $result settle_err_pct] == [dict get $result ${worst}_err_pct]}]
    } -result {ok 1}
    incr number
}

test bias-3.6 {a cell without lags settles at once} -body {
    set result [run_case start instant bias_param.spice [list replica $replica supply 1.5 sidep 2.4 siden 2.4]]
    expr {[dict get $result settle_err_pct] < 1e-3}
} -result 1

test bias-3.7 {settle error of a cell lagging 2 us is printed as its hand value} -body {
    set result [start_case slow {tcell 2u}]
    near [dict get $result settle_err_pct] [lag_pct 2e-6] 1e-3
} -result ok

# stand-ins built for values near the bars

set number 1
foreach {figure target} {
    cell_ua        20.1
    cell_ua        19.9
    cell_ratio     1.34325
    cell_ratio     1.35675
    cell_ratio     1.65825
    cell_ratio     1.64175
    side_ratio     2.1492
    side_ratio     2.1708
    side_ratio     2.6532
    side_ratio     2.6268
    settle_err_pct 2.01
    settle_err_pct 1.99
} {
    test bias-4.$number "$figure of a stand-in built for $target is printed as $target" -body {
        switch -- $figure {
            cell_ua {
                set params [list supply [expr {$target / ($itune * 1e6)}] sidep 2.4 siden 2.4]
            }
            cell_ratio {
                set params [list supply $target sidep 2.4 siden 2.4]
            }
            side_ratio {
                set params [list supply 1.5 sidep $target siden $target]
            }
            settle_err_pct {
                set params [list tcell [lag_for $target]]
            }
        }
        if {$figure eq "settle_err_pct"} {
            set found [dict get [start_case bar_${figure}_$target $params] $figure]
        } else {
            set found [dict get [dc_case bar_${figure}_$target $params] $figure]
        }
        near $found $target 1e-3
    } -result ok
    incr number
}

# broken cells and decks

test bias-5.0 {a missing ota_do fails both benches} -body {
    list [reason {run_case dc alone_dc bias_alone.spice {}}] \
        [reason {run_case start alone_start bias_alone.spice {}}]
} -match glob -result {{*bias_tune_dc.sp: ngspice exited with status 1 after 'Error: unknown subckt: xdut *'*} {*bias_tune_start.sp: ngspice exited with status 1 after 'Error: unknown subckt: xdut *'*}}

test bias-5.1 {a stand-in without its parameter fails} -body {
    reason {run_case dc no_supply bias_param.spice [list replica $replica sidep 2.4 siden 2.4]}
} -match glob -result {*bias_tune_dc.sp: ngspice exited with status 1 *}

test bias-5.2 {a bench without its itune parameter fails} -body {
    set text [slurp [dict get $decks dc]]
    set short [write [file join $scratch no_itune.sp] [string map {{ itune=5e-06} {}} $text]]
    list [string equal $text [slurp $short]] \
        [reason {elk::measure::run $short -dir [file join $scratch no_itune] \
            -cell [file join $cases bias_param.spice] -params [list replica $replica supply 1.5 sidep 2.4 siden 2.4]}]
} -match glob -result {0 {*no_itune.sp: ngspice exited with status 1 *}}

test bias-5.3 {a figure printed with its unit is garbled} -body {
    set text [slurp [dict get $decks dc]]
    set garbled [write [file join $scratch garbled.sp] \
        [string map {{"cell_ratio = $&cell_ratio"} {"cell_ratio = $&cell_ratio x"}} $text]]
    list [string equal $text [slurp $garbled]] \
        [reason {elk::measure::run $garbled -dir [file join $scratch garbled] \
            -cell [file join $cases bias_param.spice] -params [list replica $replica supply 1.5 sidep 2.4 siden 2.4]}]
} -match glob -result {0 {*garbled.sp: figure 'cell_ratio' is not a number: '1.5 x'}}

test bias-5.4 {a branch with no current at DC leaves its start-up figure without a value} -body {
    reason {run_case start dead_side bias_param.spice [list replica $replica supply 1.5 sidep 0 siden 2.4]}
} -match glob -result {*bias_tune_start.sp: figure 'outrp_err_pct' is not a number: '' (ngspice reported 'Error: *divide*')}

# the planted fault

set fault_patch [file join $cases bias_mpct_weak.patch]

proc netlist_of {path} {
    set record [elk::cell::read $path]
    elk::spice::subckt bias_tune [elk::cell::ports $record] [elk::cell::devices $record]
}

test bias-6.0 {the fault's patch says in its first line that it is a deliberate test bug} -body {
    lindex [split [slurp $fault_patch] \n] 0
} -match glob -result {Deliberate test bug*}

# The patch is made against the repository root, so it goes into a copy laid
# out the same way.
test bias-6.1 {the planted fault changes MPCT alone} -body {
    set fault [file join $scratch fault]
    set original [file join $root sized bias_tune.tcl]
    set copy [file join $fault sized bias_tune.tcl]
    file mkdir [file dirname $copy]
    file copy -force $original $copy
    exec patch -p1 --fuzz=0 --no-backup-if-mismatch -s -d $fault -i $fault_patch

    set before [split [netlist_of $original] \n]
    set after [split [netlist_of $copy] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [expr {[llength $before] == [llength $after]}] $changed
} -result {1 {{XMPCT xcp VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1}}}

cleanupTests
