package require tcltest 2
namespace import ::tcltest::*
package require elk

# Test bodies run at global level and share the interpreter with the
# other files, so the globals made here are removed again at the end.
set survey_globals [info globals]

set root $::env(ELK_ROOT)
source [file join $root tools bias_survey.tcl]
set cases [file join $root tests cases survey]
set scratch [file join $root build tests survey]
file delete -force $scratch
file mkdir $scratch

proc reason {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, got '$message'"
    }
    return $message
}

proc small_inventory {{bias bias_tune_small.spice} {ota ota_do_small.spice}} {
    global cases
    set inventory {}
    foreach {cell file} [list bias_tune $bias ota_do $ota] {
        set path [file join $cases $file]
        dict set inventory $cell [survey::netlist_devices [elk::study::slurp $path] $cell $path]
    }
    return $inventory
}

set small_steps {vdd {3.0} ratio {1 2} vcm {1.5}}

proc read_case {name {inventory ""}} {
    global cases small_steps
    if {$inventory eq ""} {
        set inventory [small_inventory]
    }
    survey::read_run [file join $cases runs $name] tt 27 $inventory $small_steps 5e-6
}

proc operating_point {vds vdsat} {
    dict create vds $vds vgs 1.0 vbs 0 vdsat $vdsat id 1e-6
}

# small inventory at every label, changes as "cell device label vds vdsat"
proc small_values {labels args} {
    set result {}
    foreach label $labels {
        foreach {cell name} {bias_tune MNI1 bias_tune MPCT bias_tune MNCT ota_do MTAILC ota_do MCOP} {
            dict set result $label $cell $name [operating_point 0.9 0.2]
        }
    }
    foreach change $args {
        lassign $change cell name label vds vdsat
        dict set result $label $cell $name [operating_point $vds $vdsat]
    }
    return $result
}

proc short_names {verdict} {
    lmap entry [dict get $verdict short] {list [dict get $entry name] [dict get $entry at]}
}

proc band {name value low high} {
    if {$value >= $low && $value <= $high} {
        return "$name ok"
    }
    return "$name [format %.4g $value] outside $low to $high"
}

# judgement

test survey-1.0 {a margin of -1 mV is short of saturation} -body {
    set verdict [survey::judge [small_values a {ota_do MTAILC a 0.299 0.300}] a [small_inventory]]
    list [short_names $verdict] [format %.3f [dict get $verdict least ota_do MTAILC margin]]
} -result {{{MTAILC a}} -1.000}

test survey-1.1 {a margin of +1 mV passes, and so does a margin of exactly zero} -body {
    set plus [survey::judge [small_values a {ota_do MTAILC a 0.301 0.300}] a [small_inventory]]
    set zero [survey::judge [small_values a {ota_do MTAILC a 0.300 0.300}] a [small_inventory]]
    list [short_names $plus] [format %.3f [dict get $plus least ota_do MTAILC margin]] [short_names $zero]
} -result {{} 1.000 {}}

test survey-1.2 {the least margin is found with the smaller one first or last} -body {
    set first [survey::judge [small_values {a b} {ota_do MCOP a 0.35 0.30} {ota_do MCOP b 0.45 0.30}] {a b} [small_inventory]]
    set last [survey::judge [small_values {a b} {ota_do MCOP a 0.45 0.30} {ota_do MCOP b 0.35 0.30}] {a b} [small_inventory]]
    list [dict get $first least ota_do MCOP at] [format %.1f [dict get $first least ota_do MCOP margin]] \
        [dict get $last least ota_do MCOP at] [format %.1f [dict get $last least ota_do MCOP margin]]
} -result {a 50.0 b 50.0}

test survey-1.3 {magnitudes are compared, as for a PMOS with its signs as drawn} -body {
    set verdict [survey::judge [small_values a {ota_do MCOP a -0.31 -0.30}] a [small_inventory]]
    format %.1f [dict get $verdict least ota_do MCOP margin]
} -result 10.0

test survey-1.4 {a missing value fails the judgement} -body {
    set values [small_values a]
    dict unset values a ota_do MCOP vdsat
    reason {survey::judge $values a [small_inventory]}
} -match glob -result {*no vdsat of ota_do MCOP*}

test survey-1.5 {a garbled value fails the judgement} -body {
    set values [small_values a]
    dict set values a ota_do MCOP vds 0.3.1
    reason {survey::judge $values a [small_inventory]}
} -match glob -result {*vds is '0.3.1', not a number*}

test survey-1.6 {a device without values at a point fails the judgement} -body {
    set values [small_values {a b}]
    dict unset values b ota_do MTAILC
    reason {survey::judge $values {a b} [small_inventory]}
} -match glob -result {b: no values of ota_do MTAILC}

test survey-1.7 {the triode tops are listed apart by name and not judged} -body {
    set verdict [survey::judge [small_values a {bias_tune MPCT a 0.25 0.41} {bias_tune MNCT a 0.24 0.32}] a [small_inventory]]
    list [short_names $verdict] [dict keys [dict get $verdict least bias_tune]] \
        [dict keys [dict get $verdict apart bias_tune]] \
        [string match "works in triode by design*" [dict get $verdict apart bias_tune MPCT reason]]
} -result {{} MNI1 {MPCT MNCT} 1}

test survey-1.8 {a device that is not listed as triode is judged even beside them} -body {
    set verdict [survey::judge [small_values a {bias_tune MNI1 a 0.25 0.41}] a [small_inventory]]
    short_names $verdict
} -result {{MNI1 a}}

test survey-1.9 {a listed triode device that is absent from its netlist fails} -body {
    reason {survey::judge [small_values a] a [small_inventory bias_tune_no_mnct.spice]}
} -match glob -result {*triode device MNCT is listed but not in the netlist*}

# ngspice output

test survey-2.0 {a good run gives every device at every step} -body {
    set values [read_case good]
    list [lsort [dict keys $values]] [dict get $values tt_3.0V_27C_2x_1.5V ota_do MTAILC vdsat] \
        [format %.1f [survey::margin [dict get $values tt_3.0V_27C_1x_1.5V bias_tune MNI1]]]
} -result {{tt_3.0V_27C_1x_1.5V tt_3.0V_27C_2x_1.5V} 0.3189 800.0}

test survey-2.1 {a missing value fails} -body {
    reason {read_case missing_value}
} -match glob -result {*device line with 9 fields, expected 10*}

test survey-2.2 {a garbled value fails} -body {
    reason {read_case garbled}
} -match glob -result {*ota_do MCOP vds is '0.71.23', not a number*}

test survey-2.3 {a missing device fails} -body {
    reason {read_case missing_device}
} -match glob -result {*no values of ota_do MCOP at tt_3.0V_27C_2x_1.5V*}

test survey-2.4 {a nonzero exit status fails even with good output} -body {
    reason {read_case failed}
} -match glob -result {*ngspice exited with status 1*}

test survey-2.5 {a run without an exit status fails} -body {
    reason {read_case unrun}
} -match glob -result {*no exit status, ngspice did not run*}

test survey-2.6 {an ngspice error fails even with every value there} -body {
    reason {read_case error}
} -match glob -result {*ngspice: Error: no such device or model name*}

test survey-2.7 {a step whose Itune did not take fails} -body {
    reason {read_case not_taken}
} -match glob -result {*Itune is 5e-06 at step 3.0/2/1.5, set to 1e-05*}

test survey-2.8 {an output line the reader does not know fails} -body {
    reason {read_case unexpected}
} -match glob -result {*unexpected line 'binary raw file "run.raw"'*}

test survey-2.9 {a device of the full netlist that the run does not print fails} -body {
    set inventory [small_inventory]
    dict set inventory ota_do MCDP [dict get $inventory ota_do MCOP]
    reason {read_case good $inventory}
} -match glob -result {*no values of ota_do MCDP at tt_3.0V_27C_1x_1.5V*}

# netlists and decks

test survey-3.0 {the netlists of both cells are read device by device} -body {
    set setup [survey::setup [file join $scratch netlists]]
    set inventory [dict get $setup inventory]
    list [dict size [dict get $inventory bias_tune]] [dict size [dict get $inventory ota_do]] \
        [dict get $inventory ota_do MTAILA] [dict get $setup itune]
} -result {10 26 {model nfet_g5v0d10v5 polarity n l 4 w 62.64 nf 6 d ta g NB s VSS b VSS} 5e-06}

test survey-3.1 {a device line the survey cannot read fails} -body {
    reason {small_inventory bias_tune_small.spice ota_do_bad_line.spice}
} -match glob -result {*line 4 is not a device line the survey reads*}

test survey-3.2 {ports that the fixture does not connect fail} -body {
    reason {small_inventory bias_tune_small.spice ota_do_old_ports.spice}
} -match glob -result {*ports 'INP INN OUT OUTRP OUTRN IBIAS VDD VSS' of ota_do*}

test survey-3.3 {the deck steps by alterparam and reset in loops and has no meas} -body {
    set deck [survey::deck "* header" {bias_tune b.spice ota_do o.spice} [small_inventory] 5e-6 \
        {vdd {3.0 5.5} ratio {0.5 1 2} vcm {1.25 1.5 1.75}}]
    set lines [split $deck \n]
    list [llength [lsearch -all -regexp $lines {^foreach }]] \
        [llength [lsearch -all -regexp $lines {^alterparam }]] \
        [llength [lsearch -all -exact $lines reset]] [llength [lsearch -all -regexp $lines {^meas}]] \
        [lsearch -inline -regexp $lines {xmtailc.*\[vdsat\]}]
} -result {3 3 1 0 {let q_vdsat = @m.xdut.xmtailc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]}}

# knee of a drain sweep

# square law sampled every mV
proc square_law {overdrive lambda} {
    set points {}
    for {set step 1} {$step <= 2000} {incr step} {
        set v [expr {$step * 0.001}]
        if {$v < $overdrive} {
            set i [expr {1e-4 * (2 * $overdrive * $v - $v * $v)}]
        } else {
            set i [expr {1e-4 * $overdrive * $overdrive * (1 + $lambda * ($v - $overdrive))}]
        }
        lappend points [list $v $i]
    }
    return $points
}

test survey-4.0 {the knee of a square law is where it falls 10 % below its line} -body {
    set flat [survey::knee [square_law 0.3 0] 0.10 {1.0 2.0}]
    set sloped [survey::knee [square_law 0.3 0.05] 0.10 {1.0 2.0}]
    set q [expr {0.9 * 0.09}]
    set b [expr {0.6 - $q * 0.05}]
    set c [expr {$q * (1 - 0.05 * 0.3)}]
    set expected [expr {($b - sqrt($b * $b - 4 * $c)) / 2}]
    list [format %.4f $flat] [format %.4f [expr {0.3 * (1 - sqrt(0.1))}]] \
        [format %.4f $sloped] [format %.4f $expected]
} -result {0.2051 0.2051 0.2031 0.2031}

test survey-4.1 {a sweep that starts inside its line has no knee} -body {
    reason {survey::knee [lmap point [square_law 0.3 0] {list [lindex $point 0] 1e-5}] 0.10 {1.0 2.0}}
} -match glob -result {*within 10 % of its saturated line at the first point*}

test survey-4.2 {a fit window without points fails} -body {
    reason {survey::knee [square_law 0.3 0] 0.10 {2.5 3.0}}
} -match glob -result {*0 sweep points in the fit window*}

# cross-check against a drain sweep

# We hold the PMOS output cascode MCOP at its worst point, where it is deep
# in triode. There its margin is large against the spread between BSIM4's
# vdsat and the 10 % knee, so the bands pass the real figures and still
# reject a margin that is doubled, halved or turned over.
set held ""

test survey-5.0 {a drain sweep of MCOP holds the survey's vdsat and margin at ss_3.0V_125C_2x_1.75V} -body {
    set out [file join $scratch hold]
    set setup [survey::setup $out]
    set steps {vdd 3.0 ratio 2 vcm 1.75}
    set folder [survey::survey_folder $setup ss 125 $steps]
    elk::study::run_all [list $folder] 1 [file join $out folders.txt]
    set values [survey::read_run $folder ss 125 [dict get $setup inventory] $steps [dict get $setup itune]]
    set point {corner ss vdd 3.0 temp 125 ratio 2 vcm 1.75}
    set entry [dict get $values [survey::label $point] ota_do MCOP]
    set held [survey::hold $setup ota_do MCOP $point $entry]
    dict with held {}
    list [band "current at the survey's vds" [expr {$sweep_id / $id}] 0.99 1.01] \
        [band "knee over vdsat" [expr {$knee / $vdsat}] 0.7 1.4] \
        [band "margin of the sweep over the survey's" [expr {$sweep_margin / $margin}] 0.7 1.4] \
        [expr {$margin < 0}]
} -result {{current at the survey's vds ok} {knee over vdsat ok} {margin of the sweep over the survey's ok} 1}

test survey-5.1 {the bands of survey-5.0 reject a margin doubled, halved or turned over} -body {
    dict with held {}
    list [band doubled [expr {$sweep_margin / (2 * $margin)}] 0.7 1.4] \
        [band halved [expr {$sweep_margin / (0.5 * $margin)}] 0.7 1.4] \
        [band "turned over" [expr {$sweep_margin / (-$margin)}] 0.7 1.4] \
        [band "vdsat doubled" [expr {$knee / (2 * $vdsat)}] 0.7 1.4] \
        [band "vdsat halved" [expr {$knee / (0.5 * $vdsat)}] 0.7 1.4]
} -match regexp -result {^\{doubled \S+ outside 0.7 to 1.4\} \{halved \S+ outside 0.7 to 1.4\} \{turned over \S+ outside 0.7 to 1.4\} \{vdsat doubled \S+ outside 0.7 to 1.4\} \{vdsat halved \S+ outside 0.7 to 1.4\}$}

# reports

test survey-6.0 {a report's least margins read back as written} -body {
    set verdict [survey::judge [small_values {a b} {ota_do MTAILC b 0.132 0.3189} {ota_do MCOP a 0.4553 0.4481}] \
        {a b} [small_inventory]]
    set run {command c commit c netlists n ngspice n models m points p itune 5e-06 point_count 2}
    set margins [survey::report_margins [survey::report $verdict $run] report]
    list $margins [survey::short_of $margins]
} -result {{bias_tune {MNI1 700.0} ota_do {MTAILC -186.9 MCOP 7.2}} {{ota_do MTAILC -186.9 mV}}}

test survey-6.1 {the committed survey report has no judged device short of saturation} -body {
    set path [file join $root doc bias_survey.md]
    survey::short_of [survey::report_margins [elk::study::slurp $path] $path]
} -result {}

test survey-6.2 {the committed survey report was made from the netlists of the current sizes} -body {
    set setup [survey::setup [file join $scratch current]]
    set text [elk::study::slurp [file join $root doc bias_survey.md]]
    set found [regexp {\| netlists \| bias_tune\.spice sha256 ([0-9a-f]+)\.\.\., ota_do\.spice sha256 ([0-9a-f]+)\.\.\.} \
        $text -> bias ota]
    list $found [expr {$found && $bias eq [survey::checksum [dict get $setup paths bias_tune]]}] \
        [expr {$found && $ota eq [survey::checksum [dict get $setup paths ota_do]]}]
} -result {1 1 1}

# command line

test survey-7.0 {without the kit the survey exits 3 and writes no report} -body {
    set report [file join $scratch nokit.md]
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) ""
    set status [catch {exec [info nameofexecutable] [file join $root tools bias_survey.tcl] \
        -out [file join $scratch nokit] -report $report} message options]
    unset ::env(PDK_ROOT)
    array set ::env $saved
    list $status [lindex [dict get $options -errorcode] 2] [file exists $report]
} -result {1 3 0}

test survey-7.1 {an unknown option exits 2} -body {
    catch {exec [info nameofexecutable] [file join $root tools bias_survey.tcl] -fast 1} message options
    lindex [dict get $options -errorcode] 2
} -result 2

foreach name [info globals] {
    if {$name ni $survey_globals && $name ne "survey_globals"} {
        unset -nocomplain ::$name
    }
}
unset survey_globals

cleanupTests
