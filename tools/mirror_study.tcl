#!/usr/bin/env tclsh
# Mirror study of ota_do: mirror pole, corner lag, mismatch and supply current per candidate

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elk

proc usage {} {
    puts stderr "usage: tclsh tools/mirror_study.tcl ?-candidates FILE? ?-jobs N? ?-out DIR?"
    exit 2
}

# command line

set options [dict create \
    -candidates [file join $root tools mirror_candidates.tcl] \
    -jobs 4 \
    -out [file join $root build study]]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![dict exists $options $key]} usage
    dict set options $key $value
}
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
    puts stderr "mirror_study: -jobs must be 1 to 4"
    exit 2
}
set out [file normalize [dict get $options -out]]

if {[catch {elk::study::models} models]} {
    puts stderr "mirror_study: $models"
    exit 1
}

# operating conditions

set nominal [elk::study::nominal_point]
set points [elk::study::row_points]
set seeds {}
for {set seed 1} {$seed <= $elk::study::samples} {incr seed} {
    lappend seeds $seed
}
set probe_low 1e3
set probe_high 1e6
set vcm 1.5

interp alias {} point_name {} elk::study::point_name

proc header {title point seed mismatch} {
    global models
    return [elk::study::header $models $title $point $seed $mismatch]
}

# candidates and their records

proc read_candidates {path} {
    if {![file exists $path]} {
        elk::study::fail $path "no candidate file"
    }
    set body {}
    foreach line [split [elk::study::slurp $path] \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body} count] || $count == 0} {
        elk::study::fail $path "not a dict of candidates"
    }
    dict for {name candidate} $body {
        if {![regexp {^[a-z0-9_]+$} $name]} {
            elk::study::fail $path "candidate name '$name' must be lower case, digits and _"
        }
        foreach key {current mirror_w} {
            if {![dict exists $candidate $key]} {
                elk::study::fail $path "candidate $name has no '$key'"
            }
            elk::study::number $path "$name $key" [dict get $candidate $key]
        }
    }
    return $body
}

proc variant {base name candidate} {
    set scale [expr {[dict get $candidate current] / [dict get $base ibias]}]
    set record $base
    dict set record cell [dict get $base cell]_$name
    dict set record ibias [dict get $candidate current]
    set groups [dict get $base groups]
    foreach group {input bias_n} {
        dict set groups $group [elk::study::scaled [dict get $groups $group] $scale "$name $group"]
    }
    foreach group {mirror_p cascode_p mirror_n cascode_n} {
        dict set groups $group w [dict get $candidate mirror_w]
    }
    dict set record groups $groups
    return $record
}

# decks

proc operating_name {device parameter} {
    return op_[string tolower [dict get $device name]]_$parameter
}

# The diode of node dp is the PMOS whose gate is dp and whose drain feeds
# the cascode that closes the loop onto dp.
proc diode_device {devices node} {
    foreach device $devices {
        if {[dict get $device g] ne $node} continue
        foreach cascode $devices {
            if {[dict get $cascode s] eq [dict get $device d] && [dict get $cascode d] eq $node} {
                return $device
            }
        }
    }
    elk::study::fail $node "no diode device found"
}

proc node_devices {devices node} {
    set result {}
    foreach device $devices {
        foreach terminal {g d s b} {
            if {[dict get $device $terminal] eq $node} {
                lappend result $device
                break
            }
        }
    }
    return $result
}

proc operating_deck {record netlist devices} {
    global nominal probe_low probe_high vcm
    set cell [dict get $record cell]
    set lines [list [header "$cell mirror pole and supply current" $nominal 1 0] \
        ".include $netlist" [elk::bench::ac_sources $record $vcm] \
        "Iprobe 0 xdut.dp DC 0 AC 0" .control "set num_threads=1" "set numdgt=10" op \
        "let supply_a = -i(vdd)" "print supply_a"]
    foreach device [node_devices $devices dp] {
        set path "m.xdut.x[string tolower [dict get $device name]].msky130_fd_pr__[dict get $device model]"
        foreach parameter [concat gm [elk::study::capacitance_names]] {
            set name [operating_name $device $parameter]
            lappend lines "let $name = @$path\[$parameter\]" "print $name"
        }
    }
    lappend lines [elk::study::phase_control xdut.dp $probe_low $probe_high] \
        [elk::study::admittance_control xdut.dp {Vinp Vinn} $probe_high] .endc .end
    return "[join $lines \n]\n"
}

proc lag_deck {record netlist point} {
    set cell [dict get $record cell]
    return "[header "$cell lag at [point_name $point]" $point 1 0].include $netlist\n[elk::bench::ac $record]"
}

proc mismatch_deck {record netlist seed} {
    global nominal vcm
    set cell [dict get $record cell]
    set ibias [format %g [dict get $record ibias]]
    set lines [list [header "$cell mismatch sample $seed, two OTAs side by side" $nominal $seed 1] \
        ".include $netlist" ".param vcm=$vcm ibias=$ibias" \
        "Vdd VDD 0 {vdd}" "Vss VSS 0 0" \
        "Vinp INP 0 DC {vcm} AC 0.5" "Vinn INN 0 DC {vcm} AC 0.5 180"]
    foreach side {1 2} {
        lappend lines "Ibias$side VDD IBIAS$side {ibias}" \
            "Vout$side OUT$side 0 DC {vcm}" \
            "Vorp$side OUTRP$side 0 DC {vcm}" \
            "Vorn$side OUTRN$side 0 DC {vcm}" \
            "x$side INP INN OUT$side OUTRP$side OUTRN$side IBIAS$side VDD VSS $cell"
    }
    lappend lines .control "set num_threads=1" "set numdgt=10" "ac lin 1 1e3 1e3" \
        "let gm_first = real(i(vout1))" "let gm_second = real(i(vout2))" \
        "print gm_first" "print gm_second" .endc .end
    return "[join $lines \n]\n"
}

proc run_folder {folder deck} {
    return [elk::study::run_folder $folder $deck]
}

proc quit {message} {
    puts stderr "mirror_study: $message"
    exit 1
}

# Writes the variant's record, netlist and run folders and returns its plan
proc prepare {base name candidate} {
    global out points seeds folders
    set record [variant $base $name $candidate]
    set text [elk::study::record_text $record "ota_do study variant $name, written by tools/mirror_study.tcl from sized/ota_do.tcl"]
    set record [elk::cell::parse $text "$name record"]
    set directory [file join $out $name]
    file delete -force $directory
    elk::study::write_file [file join $directory record.tcl] $text
    set devices [elk::ota::devices $record]
    set netlist [file join $directory netlist.spice]
    elk::study::write_file $netlist [elk::spice::subckt [dict get $record cell] $elk::ota::ports $devices \
        "[dict get $record cell], written by tools/mirror_study.tcl"]

    lappend folders [run_folder [file join $directory op] [operating_deck $record $netlist $devices]]
    foreach point $points {
        lappend folders [run_folder [file join $directory lag_[point_name $point]] \
            [lag_deck $record $netlist $point]]
    }
    foreach seed $seeds {
        lappend folders [run_folder [file join $directory [format mc_%02d $seed]] \
            [mismatch_deck $record $netlist $seed]]
    }
    return [dict create record $record devices $devices directory $directory]
}

# study

if {[catch {
    set base [elk::cell::read [file join $root sized ota_do.tcl]]
    set candidates [read_candidates [dict get $options -candidates]]
} message]} {
    quit $message
}
file mkdir $out

set folders {}
set plan {}
dict for {name candidate} $candidates {
    if {[catch {dict set plan $name [prepare $base $name $candidate]} message]} {
        quit "$name: $message"
    }
}

set started [clock milliseconds]
if {[catch {elk::study::run_all $folders $jobs [file join $out folders.txt]} message]} {
    quit $message
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

# figures

set results {}
set failures {}
dict for {name entry} $plan {
    dict with entry {}
    if {[catch {
        set operating_names {supply_a pole_lag_deg probe_g probe_c}
        set on_node [node_devices $devices dp]
        foreach device $on_node {
            foreach parameter [concat gm [elk::study::capacitance_names]] {
                lappend operating_names [operating_name $device $parameter]
            }
        }
        set figures [elk::study::run_figures [file join $directory op] $operating_names]
        set values {}
        foreach device $on_node {
            foreach parameter [concat gm [elk::study::capacitance_names]] {
                dict set values [dict get $device name] $parameter \
                    [dict get $figures [operating_name $device $parameter]]
            }
        }
        set diode [diode_device $devices dp]
        set capacitance [elk::study::node_capacitance $devices dp $values]
        set gm [dict get $values [dict get $diode name] gm]
        set pole_phase [elk::study::pole_from_phase $probe_low $probe_high [dict get $figures pole_lag_deg]]
        set pole_op [elk::study::pole_from_op $gm $capacitance]
        set pole_node [elk::study::pole_from_op [dict get $figures probe_g] [dict get $figures probe_c]]

        set lags {}
        set gains {}
        foreach point $points {
            set bench [elk::study::run_figures [file join $directory lag_[point_name $point]] {lag_deg gain}]
            dict set lags [point_name $point] [dict get $bench lag_deg]
            dict set gains [point_name $point] [dict get $bench gain]
        }
        lassign [elk::study::worst_lag $lags] worst_lag worst_point
        set gain_index [elk::study::least [dict values $gains]]

        set pairs {}
        foreach seed $seeds {
            set sample [elk::study::run_figures [file join $directory [format mc_%02d $seed]] \
                {gm_first gm_second}]
            lappend pairs [list [dict get $sample gm_first] [dict get $sample gm_second]]
        }
        set spread [elk::study::mismatch $pairs]

        dict set results $name [dict create \
            current [dict get $record ibias] \
            mirror [dict get $record groups mirror_p] \
            diode [dict get $diode name] gm_diode $gm capacitance $capacitance \
            pole_phase $pole_phase pole_op $pole_op pole_node $pole_node \
            node_g [dict get $figures probe_g] node_c [dict get $figures probe_c] \
            lags $lags lag $worst_lag lag_point $worst_point \
            gain [lindex [dict values $gains] $gain_index] gain_point [lindex [dict keys $gains] $gain_index] \
            sigma [dict get $spread sigma] mean [dict get $spread mean] \
            qd [dict get $spread worst_error] \
            qd_seed [lindex $seeds [dict get $spread worst_sample]] \
            supply [dict get $figures supply_a]]
    } message]} {
        lappend failures "$name: $message"
    }
}
if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "mirror_study: $failure"
    }
    exit 1
}

# pick

set entries {}
dict for {name result} $results {
    lappend entries [dict create name $name lag [dict get $result lag] \
        qd [dict get $result qd] supply [dict get $result supply]]
}
set pick [elk::study::pick $entries]

# report

set commit [string trim [exec git -C $root rev-parse HEAD]]
set changed [string trim [exec git -C $root status --porcelain -- lib tools sized]]
set lines {}
lappend lines "Generated by tools/mirror_study.tcl. Do not edit by hand; rerun the tool." ""
lappend lines "| item | value |" "|---|---|"
lappend lines "| command | `tclsh tools/mirror_study.tcl[expr {[llength $argv] ? " [join $argv]" : ""}]` |"
lappend lines "| date | [clock format [clock seconds] -format {%Y-%m-%d %H:%M %Z}] |"
lappend lines "| commit | $commit[expr {$changed eq "" ? "" : " with local changes in lib, tools or sized"}] |"
lappend lines "| ngspice | [llength $folders] processes, at most $jobs at once, one thread each, [format %.0f $elapsed] s |"
lappend lines "| models | [elk::study::models_name], ngbehavior=hsa, one thread |"
lappend lines ""
lappend lines "| candidate | current per side (uA) | mirror W/L (um) | mirror pole (MHz) | worst lag (deg) | at | sigma gm1/gm2 (%) | worst Qd error (%) | seed | supply (uA) | passes |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
dict for {name result} $results {
    dict with result {}
    set passed [expr {[elk::study::passes [dict create lag $lag qd $qd]] ? "yes" : "no"}]
    lappend lines [format "| %s | %.2f | %g/%g | %.1f | %.3f | %s | %.2f | %.2f | %d | %.1f | %s |" \
        $name [expr {$current * 1e6}] [dict get $mirror w] [dict get $mirror l] \
        [expr {$pole_phase / 1e6}] $lag $lag_point [expr {$sigma * 100}] [expr {$qd * 100}] $qd_seed \
        [expr {$supply * 1e6}] $passed]
}
lappend lines ""
set limits "worst lag at most $elk::study::lag_limit deg and worst Qd error at most [expr {$elk::study::qd_limit * 100}] %"
if {[dict get $pick chosen] ne ""} {
    lappend lines "Chosen: [dict get $pick chosen], the least supply current of the candidates that pass ($limits): [join [dict get $pick passing] {, }]."
} else {
    lappend lines "No candidate passes ($limits). Closest: [dict get $pick best]."
}
lappend lines ""
lappend lines "Least gm/go of the main output over the same points (row ota_gain asks at least 2000, not part of the pick)" "" \
    "| candidate | least gm/go | at |" "|---|---|---|"
dict for {name result} $results {
    lappend lines [format "| %s | %.0f | %s |" $name [dict get $result gain] [dict get $result gain_point]]
}
lappend lines ""
set header "| point |"
set rule "|---|"
dict for {name result} $results {
    append header " $name |"
    append rule "---|"
}
lappend lines "Lag at 1 MHz against 1 kHz (deg)" "" $header $rule
foreach point $points {
    set row "| [point_name $point] |"
    dict for {name result} $results {
        append row [format " %.3f |" [dict get $result lags [point_name $point]]]
    }
    lappend lines $row
}
lappend lines ""
lappend lines "Mirror node dp at TT, 3.3 V, 27 C" "" \
    "| candidate | pole from phase of v(dp) (MHz) | pole from dp admittance (MHz) | g of dp (uS) | C of dp (fF) | pole from op (MHz) | gm of $diode (uS) | C summed at op (fF) | op/phase | mean gm1/gm2 |" \
    "|---|---|---|---|---|---|---|---|---|---|"
dict for {name result} $results {
    dict with result {}
    lappend lines [format "| %s | %.1f | %.1f | %.2f | %.1f | %.1f | %.2f | %.1f | %.3f | %.5f |" $name \
        [expr {$pole_phase / 1e6}] [expr {$pole_node / 1e6}] [expr {$node_g * 1e6}] [expr {$node_c * 1e15}] \
        [expr {$pole_op / 1e6}] [expr {$gm_diode * 1e6}] [expr {$capacitance * 1e15}] \
        [expr {$pole_op / $pole_phase}] $mean]
}
set table "[join $lines \n]\n"
elk::study::write_file [file join $out table.md] $table
elk::study::write_file [file join $out results.tcl] "$results\n"
puts -nonewline $table
