# Bias benches on stand-ins of bias_tune and ota_do, and on the real netlists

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

# rows of the sign-off configuration on the bias benches, by figure
proc rows {} {
    set text [slurp [file join $::root signoff biquad_hq.toml]]
    set result {}
    foreach block [regexp -all -inline {\[\[spec\]\][^\[]*} $text] {
        if {![regexp {\nfigure = "(bias|start)\.(\w+)"} $block -> bench figure]} {
            continue
        }
        if {[dict exists $result $figure]} {
            error "two rows on $bench.$figure"
        }
        set row {}
        foreach key {min max} {
            if {[regexp "\n$key = (\[-0-9.eE+\]+)" $block -> value]} {
                dict set row $key $value
            }
        }
        dict set result $figure $row
    }
    return $result
}

# Like signoff, a value that meets a lone max only by being negative fails.
proc side {figure value} {
    set row [dict get [rows] $figure]
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return fails
    }
    if {[dict exists $row max]} {
        if {$value > [dict get $row max]} {
            return fails
        }
        if {![dict exists $row min] && $value < 0} {
            return fails
        }
    }
    return passes
}

# The real netlists with the kit's combined models at one point. A patch
# from tests/cases is applied to a copy of the bias cell's netlist.
proc real_case {name corner vdd temp {patch ""}} {
    global env
    set dir [file join $::scratch $name]
    file mkdir $dir
    set netlist [tool netlist bias_tune]
    if {$patch ne ""} {
        set copy [write [file join $dir bias_tune.spice] $netlist]
        exec patch --fuzz=0 --no-backup-if-mismatch -s $copy [file join $::cases $patch]
        set netlist [slurp $copy]
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) [dict get $::bias kit] libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "no combined models under PDK_ROOT ($env(PDK_ROOT))"
    }
    set cells [write [file join $dir cells.spice] [join [list \
        "* models and cells at $corner, $vdd V, $temp C" ".lib \"$models\" $corner" \
        ".temp $temp" ".option seed=1" $netlist [tool netlist ota_do]] \n]]

    # The kit's models need ngspice's HSPICE compatibility, which ngspice
    # reads from .spiceinit in the folder it starts in.
    write [file join $dir .spiceinit] "set ngbehavior=hsa\n"
    elk::measure::run [dict get $::decks dc] -dir $dir -cell $cells -vdd $vdd \
        -expect [dict get $::figures dc]
}

# bench text

test bias-1.0 {committed bias benches are the ones make writes} -body {
    lmap kind {dc start} {
        expr {[slurp [file join $root benches bias_tune_$kind.sp]] eq [slurp [dict get $decks $kind]]}
    }
} -result {1 1}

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

test bias-3.7 {a bias cell that settles too slowly fails the start-up row} -body {
    set result [start_case slow {tcell 2u}]
    list [near [dict get $result settle_err_pct] [lag_pct 2e-6] 1e-3] \
        [side settle_err_pct [dict get $result settle_err_pct]]
} -result {ok fails}

# each row, just past and just inside each bound

test bias-4.0 {the four rows on the bias benches} -body {
    rows
} -result {cell_ua {max 20.0} cell_ratio {min 1.35 max 1.65} side_ratio {min 2.16 max 2.64} settle_err_pct {max 2.0}}

set number 1
dict for {figure row} [rows] {
    dict for {bound value} $row {
        set out [expr {$bound eq "max" ? 1.005 : 0.995}]
        foreach {scale verdict} [list $out fails [expr {2 - $out}] passes] {
            set target [expr {$value * $scale}]
            test bias-4.$number "$figure at [format %.5g $target] $verdict its row" -body {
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
                list [near $found $target 1e-3] [side $figure $found]
            } -result [list ok $verdict]
            incr number
        }
    }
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

# the real netlists at tt, 3.0 V and 125 C

test bias-6.0 {the real cells are inside the cell ratio row} -body {
    set result [real_case real_tt_3.0_125 tt 3.0 125]
    side cell_ratio [dict get $result cell_ratio]
} -result passes

test bias-6.1 {the planted fault changes MPCT alone} -body {
    set original [split [tool netlist bias_tune] \n]
    set copy [write [file join $scratch patched bias_tune.spice] [join $original \n]]
    exec patch --fuzz=0 --no-backup-if-mismatch -s $copy [file join $cases bias_mpct_weak.patch]
    set changed {}
    foreach before $original after [split [slurp $copy] \n] {
        if {$before ne $after} {
            lappend changed $after
        }
    }
    set changed
} -result {{XMPCT xcp VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1}}

test bias-6.2 {with the VCP branch out of saturation the cell ratio leaves its row} -body {
    set result [real_case fault_tt_3.0_125 tt 3.0 125 bias_mpct_weak.patch]
    side cell_ratio [dict get $result cell_ratio]
} -result fails

cleanupTests
