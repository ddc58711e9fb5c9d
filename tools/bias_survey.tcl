#!/usr/bin/env tclsh
# Saturation survey of bias_tune and ota_do on their schematic netlists

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elk

namespace eval survey {
    variable root $::root

    # fixture ports and instances
    variable cells {
        bias_tune {instance xbias ports {ITUNE VCP VCN VDD VSS}}
        ota_do    {instance xdut  ports {INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS}}
    }
    variable models {nfet_g5v0d10v5 n pfet_g5v0d10v5 p}

    # operating points
    variable corners {tt ss ff}
    variable temps {-40 125}
    variable vdds {3.0 5.5}
    variable ratios {0.5 1 2}
    variable common_modes {1.25 1.5 1.75}

    # least margin, mV
    variable limit 0.0

    # Triode devices are taken out by name. Each must be in its cell's
    # netlist, so a renamed device cannot drop out of the survey unseen.
    variable triode {
        bias_tune {
            MPCT "works in triode by design and sets the PMOS cascode bias VCP"
            MNCT "works in triode by design and sets the NMOS cascode bias VCN"
        }
    }

    variable quantities {vds vgs vbs vdsat id}

    # read-back tolerance per step
    variable step_tolerance 1e-4

    # harmless ngspice stdout lines
    variable chatter {
        {^\s*$}
        {^Circuit: }
        {^option SCALE: }
        {^Doing analysis at TEMP}
        {^Using SPARSE}
        {^Using KLU}
        {^No\. of Data Rows}
        {^Reset re-loads circuit}
        {^Note: }
        {^\s*Reference value : }
    }

    # The ff models give the L = 1 um PMOS bin a negative Eta0, and BSIM4's
    # parameter check says so on every load. We accept that message on
    # stderr and no other warning.
    variable notes {
        {^\s*$}
        {^Note: }
        {^Checking parameters for BSIM 4\.5 model \S+$}
        {^Warning: Eta0 = \S+ is negative\.$}
    }

    # The knee of the drain sweep is where the current sits 10 % below the
    # line fitted over 1 to 2 V. BSIM4's vdsat came out at 0.75 to 1.3 times
    # that knee on the devices we tried, so it only checks the margin coarsely.
    variable sweep_top 2.0
    variable sweep_step 0.001
    variable fit_window {1.0 2.0}
    variable knee_drop 0.10
}

proc survey::fail {source message} {
    return -code error -errorcode {ELK SURVEY} "$source: $message"
}

proc survey::number {source name text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail $source "$name is '$text', not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        fail $source "$name is '$text', not finite"
    }
    return $value
}

# Points

proc survey::points {} {
    variable corners
    variable temps
    variable vdds
    variable ratios
    variable common_modes
    set result {}
    foreach corner $corners {
        foreach vdd $vdds {
            foreach temp $temps {
                foreach ratio $ratios {
                    foreach vcm $common_modes {
                        lappend result [dict create corner $corner vdd $vdd temp $temp \
                            ratio $ratio vcm $vcm]
                    }
                }
            }
        }
    }
    return $result
}

proc survey::label {point} {
    dict with point {
        return "${corner}_${vdd}V_${temp}C_[format %g $ratio]x_${vcm}V"
    }
}

proc survey::run_name {corner temp} {
    return ${corner}_${temp}C
}

# Netlists

# devices of one subcircuit
proc survey::netlist_devices {text cell source} {
    variable cells
    variable models
    set ports [dict get $cells $cell ports]
    set inside 0
    set seen 0
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$name ne $cell} {
                fail $source "line $number: subcircuit '$name', expected '$cell'"
            }
            if {$rest ne [join $ports]} {
                fail $source "ports '$rest' of $cell, the fixture connects '[join $ports]'"
            }
            set inside 1
            incr seen
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            fail $source "line $number outside the subcircuit: '$line'"
        }
        set pattern {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+L=(\S+)\s+W=(\S+)\s+nf=(\S+)$}
        if {![regexp $pattern $line -> name d g s b model l w nf]} {
            fail $source "line $number is not a device line the survey reads: '$line'"
        }
        if {![dict exists $models $model]} {
            fail $source "line $number: model '$model' is not one the survey knows"
        }
        if {[dict exists $devices $name]} {
            fail $source "device $name drawn twice"
        }
        foreach key {l w} {
            if {[number $source "$name $key" [set $key]] <= 0} {
                fail $source "$name $key is not positive"
            }
        }
        if {![string is integer -strict $nf] || $nf < 1} {
            fail $source "$name nf '$nf' is not a finger count"
        }
        dict set devices $name [dict create model $model polarity [dict get $models $model] \
            l $l w $w nf $nf d $d g $g s $s b $b]
    }
    if {$seen != 1} {
        fail $source "expected one subcircuit $cell, found $seen"
    }
    if {[dict size $devices] == 0} {
        fail $source "no devices in $cell"
    }
    return $devices
}

# listed triode devices of a cell
proc survey::triode_devices {cell devices} {
    variable triode
    if {![dict exists $triode $cell]} {
        return {}
    }
    dict for {name reason} [dict get $triode $cell] {
        if {![dict exists $devices $name]} {
            fail $cell "triode device $name is listed but not in the netlist"
        }
    }
    return [dict get $triode $cell]
}

# Decks

proc survey::probe {cell name model quantity} {
    variable cells
    set instance [dict get $cells $cell instance]
    return "@m.$instance.x[string tolower $name].msky130_fd_pr__$model\[$quantity\]"
}

# One deck per corner and temperature. Each step sets the supply, Itune and
# common mode by alterparam and rebuilds the circuit by reset before its op.
# The applied values are printed back with every step, because a step whose
# op fails leaves the last good values in place.
proc survey::deck {header netlists inventory itune steps} {
    variable quantities
    set lines [list [string trimright $header \n]]
    foreach cell {bias_tune ota_do} {
        lappend lines ".include [dict get $netlists $cell]"
    }
    lappend lines ".param bias=1 vcm=1.5 itune=$itune" \
        "Vdd VDD 0 {vdd}" "Vss VSS 0 0" \
        "Itune 0 IT {itune*bias}" "Vitune IT ITUNE 0" \
        "xbias ITUNE VCP VCN VDD VSS bias_tune" \
        "Vcm CM 0 {vcm}" "Vout OUT CM 0" "Voutrp OUTRP CM 0" "Voutrn OUTRN CM 0" \
        "xdut CM CM OUT OUTRP OUTRN ITUNE VCP VCN VDD VSS ota_do" \
        .control "set num_threads=1" \
        "foreach vdd_step [dict get $steps vdd]" \
        "foreach bias_step [dict get $steps ratio]" \
        "foreach vcm_step [dict get $steps vcm]" \
        "alterparam vdd = \$vdd_step" \
        "alterparam bias = \$bias_step" \
        "alterparam vcm = \$vcm_step" \
        reset op \
        "let vdd_now = v(vdd)" "let vcm_now = v(cm)" "let itune_now = i(vitune)" \
        "echo \"step \$vdd_step \$bias_step \$vcm_step \$&vdd_now \$&vcm_now \$&itune_now\""
    foreach cell {bias_tune ota_do} {
        dict for {name device} [dict get $inventory $cell] {
            set fields {}
            foreach quantity $quantities {
                lappend lines "let q_$quantity = [probe $cell $name [dict get $device model] $quantity]"
                lappend fields "\$&q_$quantity"
            }
            lappend lines "echo \"device \$vdd_step \$bias_step \$vcm_step $cell $name [join $fields]\""
        }
    }
    lappend lines end end end .endc .end
    return "[join $lines \n]\n"
}

# Output

# steps of one run
proc survey::parse_run {output errors source corner temp inventory steps itune} {
    variable quantities
    variable chatter
    variable notes
    variable step_tolerance

    foreach line [split $errors \n] {
        if {![known $notes $line]} {
            fail $source "ngspice: [string trim $line]"
        }
    }
    if {[string trim $output] eq ""} {
        fail $source "empty ngspice output"
    }

    set wanted {}
    foreach vdd [dict get $steps vdd] {
        foreach ratio [dict get $steps ratio] {
            foreach vcm [dict get $steps vcm] {
                dict set wanted [list $vdd $ratio $vcm] [dict create corner $corner vdd $vdd \
                    temp $temp ratio $ratio vcm $vcm]
            }
        }
    }

    set applied {}
    set values {}
    set number 0
    foreach line [split $output \n] {
        incr number
        set where "$source line $number"
        if {[regexp {^step\M} $line]} {
            set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[llength $fields] != 6} {
                fail $where "step line with [llength $fields] fields, expected 6: '$line'"
            }
            set key [step_key $wanted [lrange $fields 0 2] $where]
            if {[dict exists $applied $key]} {
                fail $where "step [join $key /] printed twice"
            }
            lassign [lrange $fields 3 5] vdd_now vcm_now itune_now
            lassign $key vdd ratio vcm
            foreach {name now target} [list supply $vdd_now $vdd "common mode" $vcm_now $vcm \
                    Itune $itune_now [expr {$itune * $ratio}]] {
                set now [number $where $name $now]
                if {abs($now - $target) > $step_tolerance * abs($target)} {
                    fail $where [format "%s is %g at step %s, set to %g" $name $now [join $key /] $target]
                }
            }
            dict set applied $key 1
            continue
        }
        if {[regexp {^device\M} $line]} {
            set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
            set count [expr {5 + [llength $quantities]}]
            if {[llength $fields] != $count} {
                fail $where "device line with [llength $fields] fields, expected $count: '$line'"
            }
            set key [step_key $wanted [lrange $fields 0 2] $where]
            if {![dict exists $applied $key]} {
                fail $where "device line before its step line"
            }
            lassign [lrange $fields 3 4] cell name
            if {![dict exists $inventory $cell $name]} {
                fail $where "device $cell $name is not in the inventory"
            }
            set label [label [dict get $wanted $key]]
            if {[dict exists $values $label $cell $name]} {
                fail $where "$cell $name printed twice at $label"
            }
            set entry {}
            foreach quantity $quantities text [lrange $fields 5 end] {
                dict set entry $quantity [number $where "$cell $name $quantity" $text]
            }
            dict set values $label $cell $name $entry
            continue
        }
        if {[regexp -nocase {error|warning|abort|singular|too small|converge} $line]} {
            fail $where "ngspice: [string trim $line]"
        }
        if {![known $chatter $line]} {
            fail $where "unexpected line '$line'"
        }
    }

    dict for {key point} $wanted {
        set label [label $point]
        if {![dict exists $applied $key]} {
            fail $source "no step $label"
        }
        dict for {cell devices} $inventory {
            dict for {name device} $devices {
                if {![dict exists $values $label $cell $name]} {
                    fail $source "no values of $cell $name at $label"
                }
            }
        }
    }
    return $values
}

proc survey::known {patterns line} {
    foreach pattern $patterns {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# printed step against the deck's
proc survey::step_key {wanted fields where} {
    foreach key [dict keys $wanted] {
        set match 1
        foreach value $key text $fields {
            if {![string is double -strict $text] || $text != $value} {
                set match 0
                break
            }
        }
        if {$match} {
            return $key
        }
    }
    fail $where "step '[join $fields /]' is not one of the deck's"
}

# run.sp, run.out, run.err and rc
proc survey::status {folder} {
    elk::study::run_status $folder
    foreach file {run.out run.err} {
        if {![file exists [file join $folder $file]]} {
            fail $folder "no $file"
        }
    }
}

proc survey::read_run {folder corner temp inventory steps itune} {
    status $folder
    return [parse_run [elk::study::slurp [file join $folder run.out]] [elk::study::slurp [file join $folder run.err]] \
        $folder $corner $temp $inventory $steps $itune]
}

# Judgement

proc survey::margin {entry} {
    return [expr {1000.0 * (abs([dict get $entry vds]) - abs([dict get $entry vdsat]))}]
}

proc survey::saturated {margin} {
    variable limit
    return [expr {$margin >= $limit}]
}

# least margins, shorts and triode devices
proc survey::judge {values labels inventory} {
    if {[llength $labels] == 0} {
        fail judge "no points"
    }
    set least {}
    set short {}
    set apart {}
    dict for {cell devices} $inventory {
        set triode [triode_devices $cell $devices]
        dict for {name device} $devices {
            set worst ""
            foreach label $labels {
                if {![dict exists $values $label $cell $name]} {
                    fail $label "no values of $cell $name"
                }
                set entry [dict get $values $label $cell $name]
                foreach quantity {vds vdsat} {
                    if {![dict exists $entry $quantity]} {
                        fail $label "no $quantity of $cell $name"
                    }
                    number "$label $cell $name" $quantity [dict get $entry $quantity]
                }
                set margin [margin $entry]
                if {$worst eq "" || $margin < [dict get $worst margin]} {
                    set worst [dict merge $entry [dict create margin $margin at $label]]
                }
                if {![dict exists $triode $name] && ![saturated $margin]} {
                    lappend short [dict merge $entry [dict create cell $cell name $name \
                        margin $margin at $label]]
                }
            }
            if {[dict exists $triode $name]} {
                dict set apart $cell $name [dict merge $worst [dict create reason [dict get $triode $name]]]
            } else {
                dict set least $cell $name $worst
            }
        }
    }
    return [dict create least $least short $short apart $apart]
}

# Report

proc survey::mv {value} {
    return [format %.1f $value]
}

proc survey::report {verdict run} {
    variable limit
    set lines [list "# Saturation survey of bias_tune and ota_do" "" \
        "Generated by tools/bias_survey.tcl from the run below. Do not edit by hand, run the tool again." ""]

    lappend lines "## Run" "" [elk::study::row {item value}] [elk::study::rule 2]
    foreach {item key} {command command commit commit netlists netlists ngspice ngspice \
            models models points points} {
        lappend lines [elk::study::row [list $item [dict get $run $key]]]
    }
    lappend lines ""

    lappend lines "## How it was run" "" \
        "Both cells run from their schematic netlists, as bin/elkbiquadsizer netlist writes them, in one fixture. A current source drives Itune = [format %g [expr {1e6 * [dict get $run itune]}]] uA times the ratio into ITUNE, which is also the tail gate NB of ota_do, and VCP and VCN of bias_tune feed the cascode gates of ota_do. Both inputs sit at the common mode, and OUT, OUTRP and OUTRN are held there by voltage sources. Each corner and temperature is one ngspice process that steps the supply, the Itune ratio and the common mode by alterparam and reset and takes an operating point at each step. Every step prints back its supply, common mode and Itune, and the tool checks them against the step." "" \
        "The margin of a device is |vds| - |vdsat| in mV, from the model's own operating point (BSIM4 vds and vdsat). A judged device is short of saturation when its margin is below [format %g $limit] mV at any point. Voltages in the tables are magnitudes." ""

    set short [dict get $verdict short]
    set points {}
    foreach entry $short {
        dict lappend points "[dict get $entry cell] [dict get $entry name]" [dict get $entry at]
    }
    set judged 0
    dict for {cell devices} [dict get $verdict least] {
        incr judged [dict size $devices]
    }
    set count [expr {$judged * [dict get $run point_count]}]
    lappend lines "## Verdict" ""
    if {[llength $short] == 0} {
        lappend lines "All $judged judged devices stay in saturation at every point ($count device points)." ""
    } else {
        set verb [expr {[dict size $points] == 1 ? "is" : "are"}]
        lappend lines "Of the $judged judged devices, [dict size $points] $verb short of saturation, at [llength $short] of the $count device points. The tool exits with status 1 on this run." "" \
            [elk::study::row {cell device "points short" "least margin (mV)" at}] [elk::study::rule 5]
        dict for {key list} $points {
            lassign $key cell name
            set entry [dict get $verdict least $cell $name]
            lappend lines [elk::study::row [list $cell $name [llength $list] [mv [dict get $entry margin]] [dict get $entry at]]]
        }
        lappend lines ""
    }

    lappend lines "## Devices short of saturation" ""
    if {[llength $short] == 0} {
        lappend lines "None." ""
    } else {
        lappend lines [elk::study::row {cell device point "vds (mV)" "vdsat (mV)" "margin (mV)"}] [elk::study::rule 6]
        foreach entry [lsort -command compare_short $short] {
            lappend lines [elk::study::row [list [dict get $entry cell] [dict get $entry name] [dict get $entry at] \
                [mv [expr {1000 * abs([dict get $entry vds])}]] \
                [mv [expr {1000 * abs([dict get $entry vdsat])}]] [mv [dict get $entry margin]]]]
        }
        lappend lines ""
    }

    lappend lines "## Least margin of every judged device" "" \
        [elk::study::row {cell device "least margin (mV)" at "vds (mV)" "vdsat (mV)" "id (uA)" "points short"}] [elk::study::rule 8]
    dict for {cell devices} [dict get $verdict least] {
        dict for {name entry} $devices {
            set short_points 0
            if {[dict exists $points "$cell $name"]} {
                set short_points [llength [dict get $points "$cell $name"]]
            }
            lappend lines [elk::study::row [list $cell $name [mv [dict get $entry margin]] [dict get $entry at] \
                [mv [expr {1000 * abs([dict get $entry vds])}]] \
                [mv [expr {1000 * abs([dict get $entry vdsat])}]] \
                [format %.3f [expr {1e6 * abs([dict get $entry id])}]] $short_points]]
        }
    }
    lappend lines ""

    lappend lines "## Devices not judged" "" \
        [elk::study::row {cell device why "least margin (mV), not judged" at}] [elk::study::rule 5]
    dict for {cell devices} [dict get $verdict apart] {
        dict for {name entry} $devices {
            lappend lines [elk::study::row [list $cell $name [dict get $entry reason] [mv [dict get $entry margin]] \
                [dict get $entry at]]]
        }
    }
    lappend lines ""

    lappend lines "## Not covered" "" \
        "This run covers the schematic netlists only. Signoff cannot probe device operating points on the extracted netlists, where the devices are renumbered. Mismatch is off, the inputs carry no differential signal and the outputs do not swing, so a device close to its limit here can cross it in use. The cross-check of the margin figure against a drain sweep of one device is the test survey-5.0 in tests/survey.test and is not part of this run." ""
    return "[join $lines \n]\n"
}

proc survey::compare_short {a b} {
    foreach key {cell name} {
        set order [string compare [dict get $a $key] [dict get $b $key]]
        if {$order != 0} {
            return $order
        }
    }
    return [expr {[dict get $a margin] < [dict get $b margin] ? -1 : [dict get $a margin] > [dict get $b margin]}]
}

# least margins from a report
proc survey::report_margins {text source} {
    set found 0
    set margins {}
    foreach line [split $text \n] {
        if {[regexp {^## } $line]} {
            set found [expr {$line eq "## Least margin of every judged device"}]
            continue
        }
        if {!$found || ![regexp {^\|} $line] || [regexp {^\|(-+\|)+$} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "cell"} {
            continue
        }
        if {[llength $cells] != 8} {
            fail $source "row with [llength $cells] cells: '$line'"
        }
        lassign $cells cell name margin
        dict set margins $cell $name [number $source "$cell $name margin" $margin]
    }
    if {[dict size $margins] == 0} {
        fail $source "no least-margin table"
    }
    return $margins
}

# devices short of saturation
proc survey::short_of {margins} {
    set result {}
    dict for {cell devices} $margins {
        dict for {name margin} $devices {
            if {![saturated $margin]} {
                lappend result "$cell $name [mv $margin] mV"
            }
        }
    }
    return $result
}

# Cross-check

# A lone copy of one device at the survey's VGS and VBS, with its drain
# swept from the source outwards, |vds| against |id| in sweep.dat. BSIM4
# reports a PMOS's voltages with their signs turned, as for an NMOS, so
# they are turned back here.
proc survey::sweep_deck {header device bias} {
    variable sweep_top
    variable sweep_step
    set sign [expr {[dict get $device polarity] eq "n" ? 1 : -1}]
    set lines [list [string trimright $header \n] \
        "Vg g 0 [expr {$sign * [dict get $bias vgs]}]" \
        "Vb b 0 [expr {$sign * [dict get $bias vbs]}]" "Vd d 0 0" \
        [format "X1 d g 0 b sky130_fd_pr__%s L=%s W=%s nf=%s" [dict get $device model] \
            [dict get $device l] [dict get $device w] [dict get $device nf]] \
        .control "set num_threads=1" \
        "dc vd 0 [expr {$sign * $sweep_top}] [expr {$sign * $sweep_step}]" \
        "let vds_abs = abs(v(d))" "let id_abs = abs(i(vd))" \
        "wrdata sweep.dat vds_abs id_abs" .endc .end]
    return "[join $lines \n]\n"
}

# wrdata writes the scale before each vector, so a line is
# "scale |vds| scale |id|".
proc survey::read_sweep {text source} {
    variable sweep_top
    variable sweep_step
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail $source "line $number has [llength $fields] fields, expected 4"
        }
        set vds [number $source "line $number vds" [lindex $fields 1]]
        set id [number $source "line $number id" [lindex $fields 3]]
        lappend points [list $vds $id]
    }
    set expected [expr {int(round($sweep_top / $sweep_step)) + 1}]
    if {[llength $points] != $expected} {
        fail $source "[llength $points] sweep points, expected $expected"
    }
    return $points
}

# knee of a drain sweep
proc survey::knee {points {drop ""} {window ""}} {
    variable knee_drop
    variable fit_window
    if {$drop eq ""} {
        set drop $knee_drop
    }
    if {$window eq ""} {
        set window $fit_window
    }
    lassign $window low high
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set previous -1
    foreach point $points {
        lassign $point x y
        if {$x <= $previous} {
            fail knee "|vds| does not rise along the sweep at $x"
        }
        set previous $x
        if {$x >= $low && $x <= $high} {
            incr count
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
    }
    if {$count < 10} {
        fail knee "$count sweep points in the fit window $low to $high V"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    if {$offset <= 0} {
        fail knee "the saturated line does not cross zero drain voltage above zero current"
    }

    set last ""
    foreach point $points {
        lassign $point x y
        set gap [expr {$y - (1 - $drop) * ($offset + $slope * $x)}]
        if {$gap >= 0} {
            if {$last eq ""} {
                fail knee "the current is within [format %g [expr {100 * $drop}]] % of its saturated line at the first point"
            }
            lassign $last x0 gap0
            return [expr {$x0 + ($x - $x0) * (-$gap0) / ($gap - $gap0)}]
        }
        set last [list $x $gap]
    }
    fail knee "the current never comes within [format %g [expr {100 * $drop}]] % of its saturated line"
}

# current at one drain voltage
proc survey::current_at {points vds} {
    set last ""
    foreach point $points {
        lassign $point x y
        if {$x >= $vds && $last ne ""} {
            lassign $last x0 y0
            return [expr {$y0 + ($y - $y0) * ($vds - $x0) / ($x - $x0)}]
        }
        set last $point
    }
    fail sweep "|vds| $vds is outside the sweep"
}

# netlists, devices, Itune and models
proc survey::setup {out} {
    variable root
    set models [elk::study::models]
    file mkdir $out
    set paths {}
    set inventory {}
    foreach cell {bias_tune ota_do} {
        set path [file join $out $cell.spice]
        exec [info nameofexecutable] [file join $root bin elkbiquadsizer] netlist $cell -o $path
        dict set paths $cell $path
        dict set inventory $cell [netlist_devices [elk::study::slurp $path] $cell $path]
        triode_devices $cell [dict get $inventory $cell]
    }
    set record [elk::cell::read [file join $root sized bias_tune.tcl]]
    return [dict create models $models paths $paths inventory $inventory \
        itune [dict get $record ibias] out $out]
}

# folder of one corner and temperature
proc survey::survey_folder {setup corner temp steps} {
    set point [dict create corner $corner vdd [lindex [dict get $steps vdd] 0] temp $temp]
    set header [elk::study::header [dict get $setup models] \
        "bias_tune and ota_do saturation survey at $corner, $temp C, written by tools/bias_survey.tcl" \
        $point 1 0]
    set netlists [dict create bias_tune ../bias_tune.spice ota_do ../ota_do.spice]
    return [elk::study::run_folder [file join [dict get $setup out] [run_name $corner $temp]] \
        [deck $header $netlists [dict get $setup inventory] [dict get $setup itune] $steps]]
}

# drain sweep at a survey point
proc survey::hold {setup cell name point entry} {
    variable notes
    set device [dict get $setup inventory $cell $name]
    set header [elk::study::header [dict get $setup models] \
        "$cell $name drain sweep at [label $point], written by tools/bias_survey.tcl" $point 1 0]
    set folder [elk::study::run_folder [file join [dict get $setup out] sweep_$name] [sweep_deck $header $device $entry]]
    elk::study::run_all [list $folder] 1 [file join [dict get $setup out] sweep_folders.txt]
    status $folder
    foreach line [split [elk::study::slurp [file join $folder run.err]] \n] {
        if {![known $notes $line]} {
            fail $folder "ngspice: [string trim $line]"
        }
    }
    set points [read_sweep [elk::study::slurp [file join $folder sweep.dat]] [file join $folder sweep.dat]]
    set vds [expr {abs([dict get $entry vds])}]
    set knee [knee $points]
    return [dict create vds $vds vdsat [expr {abs([dict get $entry vdsat])}] margin [margin $entry] \
        knee $knee sweep_margin [expr {1000.0 * ($vds - $knee)}] \
        id [expr {abs([dict get $entry id])}] sweep_id [current_at $points $vds]]
}

proc survey::checksum {path} {
    package require sha256
    return [string range [::sha2::sha256 -hex -file $path] 0 11]
}

proc survey::main {argv} {
    variable root
    variable corners
    variable temps
    variable vdds
    variable ratios
    variable common_modes

    set options [dict create -jobs 4 -out [file join $root build bias_survey] \
        -report [file join $root doc bias_survey.md]]
    if {[llength $argv] % 2} {
        usage
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 8} {
        puts stderr "bias_survey: -jobs must be 1 to 8"
        exit 2
    }
    set out [file normalize [dict get $options -out]]
    set report [file normalize [dict get $options -report]]

    # decks
    if {[catch {
        file delete -force $out
        set setup [setup $out]
        set inventory [dict get $setup inventory]
        set itune [dict get $setup itune]
        set steps [dict create vdd $vdds ratio $ratios vcm $common_modes]
        set folders {}
        foreach corner $corners {
            foreach temp $temps {
                lappend folders [survey_folder $setup $corner $temp $steps]
            }
        }
    } message]} {
        puts stderr "bias_survey: $message"
        exit 3
    }

    # runs
    set started [clock milliseconds]
    if {[catch {elk::study::run_all $folders $jobs [file join $out folders.txt]} message]} {
        puts stderr "bias_survey: $message"
        exit 3
    }
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    set processes [llength [glob -nocomplain -directory $out */rc]]

    # values and verdict
    set values {}
    set failures {}
    foreach corner $corners {
        foreach temp $temps {
            set folder [file join $out [run_name $corner $temp]]
            if {[catch {read_run $folder $corner $temp $inventory $steps $itune} result]} {
                lappend failures $result
            } else {
                set values [dict merge $values $result]
            }
        }
    }
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "bias_survey: $failure"
        }
        puts stderr "bias_survey: [llength $failures] of [llength $folders] runs could not be read, no report written"
        exit 3
    }
    set labels [lmap point [points] {label $point}]
    if {[catch {judge $values $labels $inventory} verdict]} {
        puts stderr "bias_survey: $verdict"
        exit 3
    }

    # report
    set commit [string trim [exec git -C $root rev-parse HEAD]]
    set changed [string trim [exec git -C $root status --porcelain -- lib sized tools bin]]
    set version unknown
    catch {regexp {ngspice-(\S+)} [exec ngspice -v] -> version}
    set command "tclsh tools/bias_survey.tcl[expr {[llength $argv] ? " [join $argv]" : ""}]"
    set run [dict create \
        command "`$command`" \
        commit "$commit[expr {$changed eq "" ? "" : " with local changes in bin, lib, sized or tools"}]" \
        netlists "bias_tune.spice sha256 [checksum [dict get $setup paths bias_tune]]..., ota_do.spice sha256 [checksum [dict get $setup paths ota_do]]..., from bin/elkbiquadsizer netlist" \
        ngspice "$version, $processes processes (one per corner and temperature), at most $jobs at once, one thread each, [format %.0f $elapsed] s" \
        models "[elk::study::models_name], included file by file as in the studies with R and C at the FET corner's side, ngbehavior=hsa, mismatch and process variation off, seed 1" \
        points "[llength $labels]: [join $corners {, }] at [join $vdds { and }] V and [join $temps { and }] C, Itune [join [lmap ratio $ratios {format %gx $ratio}] {, }], common mode [join $common_modes {, }] V" \
        itune [format %g $itune] point_count [llength $labels]]
    set text [report $verdict $run]
    file mkdir [file dirname $report]
    set handle [open $report w]
    puts -nonewline $handle $text
    close $handle
    set handle [open [file join $out values.tcl] w]
    puts $handle [list values $values]
    close $handle
    puts -nonewline $text

    if {[llength [dict get $verdict short]]} {
        exit 1
    }
    exit 0
}

proc survey::usage {} {
    puts stderr "usage: tclsh tools/bias_survey.tcl ?-jobs N? ?-out DIR? ?-report FILE?"
    puts stderr "exit status: 0 every judged device saturated, 1 a device short of saturation, 3 a run or value that could not be read"
    exit 2
}

# A crash exits 3 like any other unreadable run, never 1, which means a
# device short of saturation.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {survey::main $argv} message]} {
        puts stderr "bias_survey: $message"
        exit 3
    }
}
