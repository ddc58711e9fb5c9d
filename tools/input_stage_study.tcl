#!/usr/bin/env tclsh
# Input-stage study of ota_do: input stage, current per side, mirror size,
# cascode bias and the length of OTA3's NMOS mirror

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elk

proc usage {} {
    puts stderr "usage: tclsh tools/input_stage_study.tcl ?-candidates FILE? ?-jobs N? ?-out DIR? ?-only NAMES? ?-run yes|no? ?-direct NAME? ?-sample auto|N?"
    exit 2
}

proc quit {message} {
    puts stderr "input_stage_study: $message"
    exit 1
}

# command line

set options [dict create \
    -candidates [file join $root tools input_stage_candidates.tcl] \
    -jobs 6 \
    -out [file join $root build input_stage] \
    -only {} \
    -run yes \
    -direct {} \
    -sample auto]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![dict exists $options $key]} usage
    dict set options $key $value
}
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 8} {
    puts stderr "input_stage_study: -jobs must be 1 to 8"
    exit 2
}
set out [file normalize [dict get $options -out]]
set run [dict get $options -run]
if {$run ni {yes no}} usage
set only [split [string map {, " "} [dict get $options -only]]]
set only [lsearch -all -inline -not -exact $only ""]
set direct_name [dict get $options -direct]
set direct_sample [dict get $options -sample]
set sample_count [expr {$elk::study::input::pairs_per_deck * $elk::study::input::decks}]
if {$direct_sample ne "auto" && (![string is integer -strict $direct_sample]
        || $direct_sample < 1 || $direct_sample > $sample_count)} {
    puts stderr "input_stage_study: -sample must be auto or 1 to $sample_count"
    exit 2
}

if {[catch {elk::study::models} models]} {
    quit $models
}

# operating conditions

set nominal [elk::study::nominal_point]
set points [elk::study::row_points]
set sweep_points [concat $points [list $nominal]]

# The linear range is run at the nominal point at 1x, and at the three
# points whose trim pushes the input stage hardest.
set lin_points [list $nominal \
    {corner ff vdd 5.5 temp -40} \
    {corner ss vdd 3.0 temp 125} \
    {corner ff vdd 3.0 temp -40}]

set grid $elk::study::input::grid
foreach ratio {0.5 1.0 2.0} {
    if {[lsearch -real $grid $ratio] < 0} {
        quit "the bias grid must hold $ratio"
    }
}
set mim {w 20 l 20}
set probe 1e3
set vcm 1.5

# Within this the lin bench's gm at its bias must match the sweep's gm
# interpolated at the same bias, which shows that its .param took.
set bias_tolerance 0.01

interp alias {} point_name {} elk::study::point_name

proc header {title point seed mismatch} {
    global models
    return [elk::study::header $models $title $point $seed $mismatch]
}

# decks

# A lin run at a trimmed bias puts its ratio on a .param line after the
# bench's own, since ngspice keeps the later of two definitions. The bench
# must hold the candidate's own bias cell and Itune.
proc fixture {text bias {ratio ""}} {
    set itune [format %g [dict get $bias ibias]]
    if {![regexp -line "^\\.param vcm=\\S+ itune=[string map {. \\.} $itune] bias=1\$" $text]} {
        elk::study::fail bench "no .param line with the candidate's itune $itune"
    }
    if {$ratio ne ""} {
        set count [regsub -line {^(\.param vcm=.*\mbias=1)$} $text "\\1\n.param bias=$ratio" text]
        if {$count != 1} {
            elk::study::fail bench "no single .param line with bias=1"
        }
    }
    set lines [regexp -all -inline -line {^xbias ITUNE VCP VCN VDD VSS \S+$} $text]
    if {[llength $lines] != 1 || [lindex $lines 0 end] ne [dict get $bias cell]} {
        elk::study::fail bench "no single xbias line for cell [dict get $bias cell]"
    }
    return $text
}

proc sweep_deck {name record bias netlist point} {
    global grid mim probe vcm
    set lines [list [header "$name bias sweep and MIM capacitance at [point_name $point]" $point 1 0] \
        ".include $netlist" [fixture [elk::bench::ac_sources $record $vcm $bias] $bias] \
        "Vcap CAP 0 DC 0 AC 1" \
        "Xcap CAP 0 sky130_fd_pr__cap_mim_m3_1 w=[dict get $mim w] l=[dict get $mim l]" \
        .control "set num_threads=1" "set numdgt=10" \
        "ac lin 1 $probe $probe" \
        "let cap_f = imag(-i(vcap)) / (2 * pi * $probe)" "print cap_f"]

    # Each step measures as the OTA bench does. The reset rebuilds the
    # circuit from the parsed deck with the new bias, which also clears the
    # alters of the step before.
    lappend lines "foreach bias_step $grid" \
        "alterparam bias = \$bias_step" reset \
        op \
        "let supply_a = -i(vdd)" \
        "let replica_a = i(vorp) + i(vorn)" \
        "let ota_a = [drain_sum xdut [elk::ota::devices $record] {s VDD}]" \
        "let cell_a = [drain_sum xbias [elk::bias::devices $bias] {s VDD}]" \
        "let itune_a = [drain_sum xbias [elk::bias::devices $bias] {d ITUNE g ITUNE}]"
    foreach figure {supply replica ota cell itune} {
        lappend lines "echo \"${figure}_b\$bias_step = \$&${figure}_a\""
    }
    lappend lines \
        "ac dec 10 1k 10Meg" \
        "let iout_re = real(i(vout))" \
        "let irep_re = real(i(vorp) - i(vorn))" \
        "let iout_ph = cph(i(vout))" \
        "meas ac gm_a find iout_re at=1e3" \
        "meas ac gmr_a find irep_re at=1e3" \
        "meas ac ph_lo find iout_ph at=1e3" \
        "meas ac ph_hi find iout_ph at=1e6" \
        "let replica_ratio = gmr_a / gm_a" \
        "let lag_deg = (ph_lo - ph_hi) * 180 / pi" \
        "set gm_held = \$&gm_a" \
        "echo \"gm_b\$bias_step = \$&gm_a\"" \
        "echo \"lag_b\$bias_step = \$&lag_deg\"" \
        "echo \"ratio_b\$bias_step = \$&replica_ratio\"" \
        "alter @vinp\[acmag\] = 0" \
        "alter @vinn\[acmag\] = 0" \
        "alter @vout\[acmag\] = 1" \
        "ac dec 10 1k 10k" \
        "let go_re = real(i(vout))" \
        "meas ac go_a find go_re at=1e3" \
        "let gain = \$gm_held / (-go_a)" \
        "echo \"gain_b\$bias_step = \$&gain\"" \
        end .endc .end
    return "[join $lines \n]\n"
}

# Sum of the drain currents of the instance's devices whose terminals
# match, as an ngspice expression
proc drain_sum {instance devices terminals} {
    set terms {}
    foreach device $devices {
        set match 1
        dict for {terminal net} $terminals {
            if {[dict get $device $terminal] ne $net} {
                set match 0
            }
        }
        if {!$match} continue
        set name [string tolower [dict get $device name]]
        lappend terms "abs(@m.$instance.x$name.msky130_fd_pr__[dict get $device model]\[id\])"
    }
    if {[llength $terms] == 0} {
        elk::study::fail $instance "no device with $terminals"
    }
    return [join $terms " + "]
}

set step_figures {supply replica ota cell itune gm lag ratio gain}

proc sweep_names {} {
    global grid step_figures
    set names cap_f
    foreach ratio $grid {
        foreach figure $step_figures {
            lappend names ${figure}_b$ratio
        }
    }
    return $names
}

# The lin bench holds its offset on a .param line of its own, and a run
# about an offset puts the value on a second line after it, since ngspice
# keeps the later definition. Every run prints the offset that Vos holds
# before the first step, which shows that the line took.
proc lin_deck {name record bias netlist point ratio vos note} {
    set title "$name linear range at [point_name $point], bias $ratio, offset $vos V"
    set text [fixture [elk::bench::lin $record 1.5 $bias] $bias $ratio]
    if {![regexp -line {^\.param vos=0$} $text]} {
        elk::study::fail bench "no .param vos=0 line in the lin bench"
    }
    if {$vos != 0} {
        regsub -line {^\.param vos=0$} $text "&\n.param vos=$vos" text
    }
    set count [regsub -line {^foreach step } $text \
        "let vos_set = @vos\[dc\]\necho \"vos_set = \$\\&vos_set\"\n&" text]
    if {$count != 1} {
        elk::study::fail bench "no single step loop in the lin bench"
    }
    set comment ""
    if {$note ne ""} {
        set comment "* $note\n"
    }
    return "[header $title $point 1 0]$comment.include $netlist\n$text"
}

set lin_names {peak_ratio fundamental_db flatness_pct hd3_dbc iout_limit_ua vos_set}
foreach step $elk::bench::lin_steps {
    lappend lin_names gm_us_cm$step peak_ratio_cm$step fundamental_db_cm$step \
        flatness_pct_cm$step hd3_dbc_cm$step
}

# lin runs of each point: at zero input and about plus and minus the
# one-sigma offset at OTA3's input
set offsets {zero 0 plus 1 minus -1}

proc offset_point {point offset} {
    switch -- $offset {
        zero {return $point}
        plus {return "$point at +sigma"}
        minus {return "$point at -sigma"}
    }
}

proc summer_cell {length} {
    return ota_sum_l[elk::study::input::tag $length]
}

proc banner {name what source} {
    return "$what of study variant $name, written by tools/input_stage_study.tcl from $source"
}

proc mismatch_deck {name entry seed {direct {}}} {
    global nominal vcm
    dict with entry {}
    set count $elk::study::input::pairs_per_deck
    set title "$name mismatch, seed $seed, $count sections of OTA1, OTA2 and OTA3 at [llength $lengths] mirror lengths"
    if {[llength $direct]} {
        append title ", sample [dict get $direct sample] wired as the section"
    }
    set cells [dict create bias [dict get $bias_cell cell] ota1 ota_do ota2 ota_do2 \
        ota3 [lmap length $lengths {summer_cell $length}]]
    set values [dict create vcm $vcm itune [dict get $bias_cell ibias] iinj $iinj]
    return [elk::study::input::mismatch_deck [header $title $nominal $seed 1] $netlist $cells $values $direct]
}

# Writes the variant's records, netlist and first run folders
proc prepare {base base_bias name candidate} {
    global out sweep_points folders
    set record [elk::study::input::variant $base $name $candidate]
    set text [elk::study::record_text $record [banner $name "ota_do (OTA1)" sized/ota_do.tcl]]
    set record [elk::cell::parse $text "$name record"]
    set bias_text [elk::study::record_text \
        [elk::study::input::bias_variant $record $base_bias [dict get $candidate tops]] \
        [banner $name bias_tune sized/bias_tune.tcl]]
    set bias_cell [elk::cell::parse $bias_text "$name bias record"]
    elk::study::input::check_side $record $bias_cell

    set ota2_text [elk::study::record_text [elk::study::input::ota2 $record] \
        [banner $name "ota_do with the g'm2 replicas (OTA2), netlisted as ota_do2," record.tcl]]
    set ota2 [elk::cell::parse $ota2_text "$name OTA2 record"]
    set lengths [dict get $candidate lengths]
    set summers {}
    set summer_texts {}
    foreach length $lengths {
        set summer_text [elk::study::record_text [elk::study::input::ota3 $record $length] \
            [banner $name "ota_sum (OTA3) with its NMOS mirror at L = $length um, netlisted as [summer_cell $length]," record.tcl]]
        dict set summers $length [elk::cell::parse $summer_text "$name OTA3 record at L = $length um"]
        dict set summer_texts $length $summer_text
    }
    set iinj [dict get [lindex [dict values $summers] 0] injected]

    set directory [file join $out $name]
    file delete -force $directory
    elk::study::write_file [file join $directory record.tcl] $text
    elk::study::write_file [file join $directory bias.tcl] $bias_text
    elk::study::write_file [file join $directory ota2.tcl] $ota2_text
    dict for {length summer_text} $summer_texts {
        elk::study::write_file [file join $directory ota3_l[elk::study::input::tag $length].tcl] $summer_text
    }
    set netlist [file join $directory netlist.spice]
    set cells {}
    foreach {subckt ports devices} [list \
            ota_do $elk::ota::ports [elk::cell::devices $record] \
            ota_do2 $elk::ota::ports [elk::ota::devices $ota2] \
            [dict get $bias_cell cell] [elk::cell::ports $bias_cell] [elk::cell::devices $bias_cell]] {
        append cells [elk::spice::subckt $subckt $ports $devices "$subckt of $name, written by tools/input_stage_study.tcl"]
    }
    dict for {length summer} $summers {
        append cells [elk::spice::subckt [summer_cell $length] [elk::cell::ports $summer] \
            [elk::cell::devices $summer] "[summer_cell $length] of $name, written by tools/input_stage_study.tcl"]
    }
    elk::study::write_file $netlist $cells

    set entry [dict create record $record bias_cell $bias_cell ota2 $ota2 summers $summers \
        lengths $lengths iinj $iinj tops [dict get $candidate tops] directory $directory netlist $netlist]
    foreach point $sweep_points {
        lappend folders [elk::study::run_folder [file join $directory sweep_[point_name $point]] \
            [sweep_deck $name $record $bias_cell $netlist $point]]
    }
    for {set seed 1} {$seed <= $elk::study::input::decks} {incr seed} {
        lappend folders [elk::study::run_folder [file join $directory [format mc_%02d $seed]] \
            [mismatch_deck $name $entry $seed]]
    }
    return $entry
}

# Within this the Itune diode carries the candidate's Itune times the step,
# which shows that the deck's Itune and bias took, and the supply current is
# the OTA's and the bias cell's.
set current_tolerance 0.01

# Reads the sweeps and the mismatch decks, and solves the trim and the
# offset
proc first_figures {name entry} {
    global sweep_points points nominal grid step_figures current_tolerance
    dict with entry {}
    set itune [dict get $bias_cell ibias]
    set sweeps {}
    foreach point $sweep_points {
        set folder [file join $directory sweep_[point_name $point]]
        set figures [elk::study::run_figures $folder [sweep_names]]
        set steps {}
        foreach ratio $grid {
            foreach figure $step_figures {
                dict set steps $ratio $figure [dict get $figures ${figure}_b$ratio]
            }
            set step [dict get $steps $ratio]
            set expected [expr {$itune * $ratio}]
            if {abs([dict get $step itune] / $expected - 1) > $current_tolerance} {
                elk::study::fail $folder [format "Itune diode carries %.4g uA at %sx, not %.4g uA" \
                    [expr {[dict get $step itune] * 1e6}] $ratio [expr {$expected * 1e6}]]
            }
            set own [expr {[dict get $step ota] + [dict get $step cell]}]
            if {abs($own / [dict get $step supply] - 1) > $current_tolerance} {
                elk::study::fail $folder [format \
                    "supply %.4g uA at %sx is not the OTA's %.4g uA and the bias cell's %.4g uA" \
                    [expr {[dict get $step supply] * 1e6}] $ratio [expr {[dict get $step ota] * 1e6}] \
                    [expr {[dict get $step cell] * 1e6}]]
            }
        }
        if {[dict get $figures cap_f] <= 0} {
            elk::study::fail $directory "MIM capacitance [dict get $figures cap_f] F is not positive"
        }
        dict set sweeps [point_name $point] [dict create cap [dict get $figures cap_f] steps $steps]
    }

    set nominal_name [point_name $nominal]
    set reference [dict get $sweeps $nominal_name]
    set gm_reference [dict get $reference steps 1.0 gm]
    set cap_reference [dict get $reference cap]
    set trim {}
    foreach point $points {
        set sweep [dict get $sweeps [point_name $point]]
        set gms [lmap ratio $grid {dict get $sweep steps $ratio gm}]
        set target [expr {$gm_reference * [dict get $sweep cap] / $cap_reference}]
        dict set trim [point_name $point] [elk::study::input::trim $grid $gms $target]
    }

    # the nominal sweep must rise with bias as well
    set gms [lmap ratio $grid {dict get $reference steps $ratio gm}]
    elk::study::input::trim $grid $gms $gm_reference
    set alpha [elk::study::input::alpha $grid $gms]

    set folders {}
    for {set seed 1} {$seed <= $elk::study::input::decks} {incr seed} {
        lappend folders [file join $directory [format mc_%02d $seed]]
    }
    set samples [elk::study::input::samples $folders [llength $lengths]]
    set spread [elk::study::input::spread $samples]
    set offsets [elk::study::input::offsets $samples $lengths $iinj]
    set length [elk::study::input::ota3_length $offsets]

    set high [dict get $reference steps 2.0]
    set supply [elk::study::input::section_supply [dict get $high ota] [dict get $high replica] \
        [dict get $high cell] [dict get $high itune]]
    return [dict create sweeps $sweeps trim $trim alpha $alpha spread $spread supply $supply \
        samples $samples offsets $offsets length $length \
        vos [format %.6g [dict get $offsets [dict get $length length] input_sigma]]]
}

# Lin run of one point at its trimmed bias, clamped to the grid, at one of
# the offsets
proc lin_plan {name entry point offset} {
    global nominal offsets
    dict with entry {}
    set ratio 1
    set note ""
    if {$point ne $nominal} {
        set trim [dict get $first trim [point_name $point]]
        set ratio [format %.4f [dict get $trim ratio]]
        switch -- [dict get $trim reach] {
            low {set note "needed Itune ratio is below the grid, run at its end ($ratio)"}
            high {set note "needed Itune ratio is beyond the grid, run at its end ($ratio)"}
        }
    }
    set vos [format %.6g [expr {[dict get $offsets $offset] * [dict get $first vos]}]]
    set folder_name lin_[point_name $point][expr {$offset eq "zero" ? "" : "_$offset"}]
    set folder [elk::study::run_folder [file join $directory $folder_name] \
        [lin_deck $name $record $bias_cell $netlist $point $ratio $vos $note]]
    return [dict create folder $folder bias $ratio vos $vos note $note]
}

proc lin_figures {entry point plan} {
    global lin_names grid bias_tolerance
    set folder [dict get $plan folder]
    set figures [elk::study::run_figures $folder $lin_names]
    set vos [dict get $plan vos]
    if {abs([dict get $figures vos_set] - $vos) > 1e-5 * abs($vos) + 1e-12} {
        elk::study::fail $folder "the bench's offset is [dict get $figures vos_set] V, not $vos V"
    }
    set bias [dict get $plan bias]
    set steps [dict get $entry first sweeps [point_name $point] steps]
    set gms [lmap ratio $grid {dict get $steps $ratio gm}]
    set expected [elk::study::input::gm_at $grid $gms $bias]
    set gm [expr {[dict get $figures gm_us_cm1.5] * 1e-6}]
    if {abs($gm / $expected - 1) > $bias_tolerance} {
        elk::study::fail $folder [format \
            "gm %.4g uS at 1.5 V does not match the sweep's %.4g uS at bias %s, so the bias did not take" \
            [expr {$gm * 1e6}] [expr {$expected * 1e6}] $bias]
    }
    return [dict merge $figures [dict create bias $bias vos $vos note [dict get $plan note] \
        gm_sweep $expected]]
}

# The direct run: one sample of the candidate's mismatch deck wired as the
# section at DC around the OTA3 of the chosen length
proc direct_plan {name entry number} {
    dict with entry {}
    lassign [elk::study::input::sample_place $number] seed pair
    set length [dict get $first length length]
    set index [expr {[lsearch -exact $lengths $length] + 1}]
    set folder [elk::study::run_folder [file join $directory [format direct_s%03d $number]] \
        [mismatch_deck $name $entry $seed [dict create sample $pair ota3 $index]]]
    return [dict create folder $folder number $number seed $seed pair $pair length $length index $index]
}

proc direct_figures {entry plan} {
    set count $elk::study::input::pairs_per_deck
    dict with plan {}
    set names {vout_direct input_direct}
    for {set other 1} {$other <= $count} {incr other} {
        if {$other != $pair} {
            lappend names [elk::study::input::figure_name gm $other a]
        }
    }
    set figures [elk::study::run_figures $folder $names]
    set samples [dict get $entry first samples]
    set first_sample [elk::study::input::sample_number $seed 1]
    set deck [lrange $samples $first_sample-1 [expr {$first_sample + $count - 2}]]
    set change [elk::study::input::same_draws $deck $figures $pair]
    set estimate [elk::study::input::offset [lindex $samples $number-1] $index [dict get $entry iinj]]
    set check [elk::study::input::direct_check [dict get $estimate vout] [dict get $figures vout_direct]]
    return [dict merge $plan $check [dict create input_estimate [dict get $estimate input] \
        input_direct [dict get $figures input_direct] draw_change $change]]
}

# study

if {[catch {
    set base [elk::cell::read [file join $root sized ota_do.tcl]]
    set base_bias [elk::cell::read [file join $root sized bias_tune.tcl]]
    set candidates [elk::study::input::candidates [dict get $options -candidates]]
} message]} {
    quit $message
}
foreach name $only {
    if {![dict exists $candidates $name]} {
        quit "-only: no candidate $name (known: [join [dict keys $candidates] {, }])"
    }
}
if {[llength $only]} {
    set candidates [dict filter $candidates script {name candidate} {expr {$name in $only}}]
}
if {$direct_name ne "" && ![dict exists $candidates $direct_name]} {
    quit "-direct: no candidate $direct_name among those run"
}
file mkdir $out

set folders {}
set plan {}
dict for {name candidate} $candidates {
    if {[catch {dict set plan $name [prepare $base $base_bias $name $candidate]} message]} {
        quit "$name: $message"
    }
}
if {$run eq "no"} {
    puts "records, netlists and first decks of [dict size $plan] candidates are in $out, nothing was run"
    exit 0
}

set started [clock milliseconds]
set processes [llength $folders]
if {[catch {elk::study::run_all $folders $jobs [file join $out folders.txt]} message]} {
    quit $message
}

set failures {}
dict for {name entry} $plan {
    if {[catch {dict set plan $name first [first_figures $name $entry]} message]} {
        lappend failures "$name: $message"
        dict unset plan $name
    }
}

set folders {}
dict for {name entry} $plan {
    if {[catch {
        foreach point $lin_points {
            foreach offset [dict keys $offsets] {
                dict set plan $name lin [point_name $point] $offset [lin_plan $name $entry $point $offset]
            }
        }
    } message]} {
        lappend failures "$name: $message"
        dict unset plan $name
        continue
    }
    foreach point $lin_points {
        foreach offset [dict keys $offsets] {
            lappend folders [dict get $plan $name lin [point_name $point] $offset folder]
        }
    }
}
incr processes [llength $folders]
if {[llength $folders] && [catch {elk::study::run_all $folders $jobs [file join $out folders_lin.txt]} message]} {
    quit $message
}

# figures

set results {}
dict for {name entry} $plan {
    if {[catch {
        set lin {}
        foreach point $lin_points {
            foreach offset [dict keys $offsets] {
                dict set lin [point_name $point] $offset [lin_figures $entry $point \
                    [dict get $entry lin [point_name $point] $offset]]
            }
        }
        set first [dict get $entry first]
        set sweeps [dict get $first sweeps]
        set nominal_steps [dict get $sweeps [point_name $nominal] steps]
        set record [dict get $entry record]
        set high [dict get $nominal_steps 2.0]

        set figures {}
        set notes {}
        dict for {point runs} $lin {
            dict for {offset run} $runs {
                set at [offset_point $point $offset]
                dict set figures peak_ratio $at [dict get $run peak_ratio]
                dict set figures fundamental_db $at [dict get $run fundamental_db]
                if {$offset eq "zero"} {
                    dict set figures flatness_pct $at [dict get $run flatness_pct]
                }
            }
        }
        dict for {point trim} [dict get $first trim] {
            dict set figures trim $point [dict get $trim ratio]
            if {[dict get $trim reach] ne "ok"} {
                dict set notes trim $point [dict get $trim reach]
            }
        }
        foreach point $points {
            set steps [dict get $sweeps [point_name $point] steps]
            dict set figures lag [point_name $point] [dict get $steps 1.0 lag]
            dict set figures gain "[point_name $point] at 0.5x" [dict get $steps 0.5 gain]
            dict set figures gain "[point_name $point] at 1x" [dict get $steps 1.0 gain]
            dict set figures gain_high "[point_name $point] at 2x" [dict get $steps 2.0 gain]
        }
        set spread [dict get $first spread]
        set at [point_name $nominal]
        dict set figures sigma $at [dict get $spread sigma]
        dict set figures qd $at [dict get $spread worst_error]
        dict set figures offset $at [dict get $first length sigma]
        dict set figures supply $at [dict get $first supply]

        set ratios {}
        foreach point $points {
            lappend ratios [dict get $sweeps [point_name $point] steps 1.0 ratio]
        }
        set caps {}
        foreach point $points {
            dict set caps [point_name $point] [dict get $sweeps [point_name $point] cap]
        }
        set offsets_kept {}
        dict for {length stats} [dict get $first offsets] {
            dict set offsets_kept $length [dict remove $stats values inputs]
        }
        dict set results $name [dict create \
            stage [dict get $record stage] current [dict get $record ibias] \
            itune [dict get $entry bias_cell ibias] bias_cell [dict get $entry bias_cell] \
            mirror [dict get $record groups mirror_p] mirror_n [dict get $record groups mirror_n] tops [dict get $entry tops] \
            summers [dict get $entry summers] iinj [dict get $entry iinj] \
            figures $figures notes $notes \
            gm [dict get $nominal_steps 1.0 gm] alpha [dict get $first alpha] \
            ota [dict get $nominal_steps 1.0 ota] ota_high [dict get $high ota] \
            replicas_high [dict get $high replica] \
            cell_high [dict get $high cell] itune_high [dict get $high itune] \
            replica_least [tcl::mathfunc::min {*}$ratios] replica_greatest [tcl::mathfunc::max {*}$ratios] \
            mean [dict get $spread mean] \
            qd_sample [expr {[dict get $spread worst_sample] + 1}] \
            offsets $offsets_kept ota3_length [dict get $first length] vos [dict get $first vos] \
            caps $caps cap_nominal [dict get $sweeps [point_name $nominal] cap] \
            lin $lin sweeps $sweeps]
    } message]} {
        lappend failures "$name: $message"
    }
}
if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "input_stage_study: $failure"
    }
    exit 1
}

# pick

set entries {}
dict for {name result} $results {
    lappend entries [dict create name $name figures [dict get $result figures]]
}
if {[catch {elk::study::input::pick $entries} pick]} {
    quit $pick
}
set chosen [dict get $pick chosen]
if {$chosen eq ""} {
    set chosen [dict get $pick best]
}

# direct run

set direct_of [expr {$direct_name eq "" ? $chosen : $direct_name}]
if {[catch {
    set number $direct_sample
    if {$number eq "auto"} {
        set first [dict get $plan $direct_of first]
        set number [elk::study::input::direct_sample \
            [dict get $first offsets [dict get $first length length] values]]
    }
    set direct_run [direct_plan $direct_of [dict get $plan $direct_of] $number]
} message]} {
    quit "$direct_of: $message"
}
incr processes
if {[catch {elk::study::run_all [list [dict get $direct_run folder]] 1 [file join $out folders_direct.txt]} message]} {
    quit $message
}
set direct_error ""
if {[catch {set direct [direct_figures [dict get $plan $direct_of] $direct_run]} message]} {
    set direct_error "$direct_of: $message"
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

# report

proc worst_of {points direction} {
    switch -- $direction {
        least {set index [elk::study::least [dict values $points]]}
        greatest {set index [elk::study::greatest [dict values $points]]}
        size {set index [elk::study::greatest [lmap value [dict values $points] {expr {abs($value)}}]]}
    }
    return [list [lindex [dict values $points] $index] [lindex [dict keys $points] $index]]
}

proc trim_text {value reach} {
    switch -- $reach {
        low {return [format "<%.2f" $value]}
        high {return [format ">%.2f" $value]}
    }
    return [format %.3f $value]
}

proc mv {value} {
    return [format %.1f [expr {$value * 1e3}]]
}

set commit [string trim [exec git -C $root rev-parse HEAD]]
set changed [string trim [exec git -C $root status --porcelain -- lib tools sized]]
set version unknown
catch {regexp {ngspice-(\S+)} [exec ngspice -v] -> version}
set command "tclsh tools/input_stage_study.tcl[expr {[llength $argv] ? " [join $argv]" : ""}]"

set lines {}
lappend lines "Generated by tools/input_stage_study.tcl. Do not edit by hand; rerun the tool." ""
lappend lines "| item | value |" "|---|---|"
lappend lines "| command | `$command` |"
lappend lines "| date | [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] |"
lappend lines "| commit | $commit[expr {$changed eq "" ? "" : " with local changes in lib, tools or sized"}] |"
lappend lines "| ngspice | $version, $processes processes, at most $jobs at once, one thread each, [format %.0f $elapsed] s |"
lappend lines "| models | [elk::study::models_name], ngbehavior=hsa, one thread |"
lappend lines ""

lappend lines "Bars of the pick" "" "| bar | limit | where |" "|---|---|---|"
set where {
    peak_ratio "lin bench, least over the input common modes, at the 4 lin points at zero input and about plus and minus the one-sigma offset at OTA3's input"
    fundamental_db "lin bench, greatest magnitude over the input common modes, the same 12 runs"
    flatness_pct "lin bench, greatest over the input common modes, the 4 runs at zero input"
    trim "Itune ratio that brings gm/C back to its value at tt, 3.3 V, 27 C, 12 points"
    lag "phase of the output current at 1 MHz against 1 kHz, 12 points at 1x"
    gain "12 points at 0.5x and 1x"
    gain_high "12 points at 2x"
    sigma "200 mismatch samples of OTA1 and OTA2 at tt, 3.3 V, 27 C"
    qd "the first 40 of those samples, Qd = sqrt(gm1 C2/(gm2 C1))"
    offset "VOUT - VIN estimated for the same 200 samples, at the shortest OTA3 mirror length that meets the bar (or the least sigma)"
    supply "from one OTA and its bias cell at tt, 3.3 V, 27 C at 2x"
}
dict for {bar entry} $elk::study::input::bars {
    lappend lines [elk::study::row [list [dict get $entry label] [elk::study::input::limit_text $bar] [dict get $where $bar]]]
}
lappend lines ""

set header {candidate stage "current per side (uA)" "Itune (uA)" "mirror W/L, PMOS and NMOS (um)" "tops PMOS, NMOS" \
    "gm at 1x (uS)" alpha "Itune least" at "Itune greatest" at "worst lag (deg)" at \
    "least gm/go 0.5x, 1x" at "least gm/go 2x" at "least peak ratio" at "worst fundamental (dB)" at \
    "worst flatness (%)" at "sigma gm1/gm2 (%)" "worst Qd error (%)" sample \
    "sigma VOUT offset (mV)" "OTA3 mirror L (um)" "OTA at 1x (uA)" "OTA at 2x (uA)" \
    "section at 2x (uA)" "bars missed" passes}
lappend lines "Candidates" "" [elk::study::row $header] [elk::study::rule [llength $header]]
dict for {name result} $results {
    dict with result {}
    set missed [dict get $pick misses $name]
    set reach {}
    dict for {point trim} [dict get $plan $name first trim] {
        dict set reach $point [dict get $trim reach]
    }
    lassign [worst_of [dict get $figures trim] least] trim_low trim_low_at
    lassign [worst_of [dict get $figures trim] greatest] trim_high trim_high_at
    lassign [worst_of [dict get $figures lag] greatest] lag lag_at
    lassign [worst_of [dict get $figures gain] least] gain gain_at
    lassign [worst_of [dict get $figures gain_high] least] gain_high gain_high_at
    lassign [worst_of [dict get $figures peak_ratio] least] peak peak_at
    lassign [worst_of [dict get $figures fundamental_db] size] fundamental fundamental_at
    lassign [worst_of [dict get $figures flatness_pct] greatest] flatness flatness_at
    lassign [elk::study::input::sample_place $qd_sample] seed pair
    lappend lines [elk::study::row [list $name $stage [format %.1f [expr {$current * 1e6}]] \
        [format %.3f [expr {$itune * 1e6}]] \
        "[dict get $mirror w]/[dict get $mirror l], [dict get $mirror_n w]/[dict get $mirror_n l]" [join $tops {, }] \
        [format %.2f [expr {$gm * 1e6}]] [format %.3f $alpha] \
        [trim_text $trim_low [dict get $reach $trim_low_at]] $trim_low_at \
        [trim_text $trim_high [dict get $reach $trim_high_at]] $trim_high_at \
        [format %.3f $lag] $lag_at [format %.0f $gain] $gain_at \
        [format %.0f $gain_high] $gain_high_at \
        [format %.3f $peak] $peak_at [format %+.2f $fundamental] $fundamental_at \
        [format %.2f $flatness] $flatness_at \
        [format %.2f [expr {[dict values [dict get $figures sigma]] * 100}]] \
        [format %.2f [expr {[dict values [dict get $figures qd]] * 100}]] \
        "$qd_sample (seed $seed, pair $pair)" \
        [mv [dict values [dict get $figures offset]]] [dict get $ota3_length length] \
        [format %.1f [expr {$ota * 1e6}]] [format %.1f [expr {$ota_high * 1e6}]] \
        [format %.1f [expr {[dict values [dict get $figures supply]] * 1e6}]] \
        [llength $missed] [expr {[llength $missed] ? "no" : "yes"}]]]
}
lappend lines ""

if {[dict get $pick chosen] ne ""} {
    lappend lines "Chosen: $chosen, the least section supply estimate of the candidates that meet every bar ([join [dict get $pick passing] {, }])."
} else {
    lappend lines "No candidate meets every bar. Closest: $chosen, with the fewest missed bars and then the smallest worst shortfall: [elk::study::input::reason [dict create name $chosen figures [dict get $results $chosen figures]] {} [dict get $pick misses $chosen] [dict get $results $chosen notes]]."
}
lappend lines "" "Why the others lost" "" "| candidate | reason |" "|---|---|"
set held [dict create name $chosen figures [dict get $results $chosen figures]]
dict for {name result} $results {
    if {$name eq $chosen} continue
    lappend lines [elk::study::row [list $name [elk::study::input::reason \
        [dict create name $name figures [dict get $result figures]] $held \
        [dict get $pick misses $name] [dict get $result notes]]]]
}
lappend lines ""

lappend lines "Offset at VOUT per OTA3 mirror length (VOUT - VIN over 200 samples; the worst is the greatest magnitude of the first 40; * marks the length kept)" "" \
    [elk::study::row {candidate "OTA3 mirror_n W x nf / L (um)" "sigma (mV)" "mean (mV)" "worst of 40 (mV)" sample "sigma of OTA3 input (mV)" kept}] \
    [elk::study::rule 8]
dict for {name result} $results {
    dict for {length stats} [dict get $result offsets] {
        set mirror [dict get $result summers $length groups mirror_n]
        lassign [elk::study::input::sample_place [dict get $stats worst_number]] seed pair
        lappend lines [elk::study::row [list $name \
            "[dict get $mirror w] x [dict get $mirror nf] / [dict get $mirror l]" \
            [mv [dict get $stats sigma]] [mv [dict get $stats mean]] [mv [dict get $stats worst]] \
            "[dict get $stats worst_number] (seed $seed, pair $pair)" [mv [dict get $stats input_sigma]] \
            [expr {$length == [dict get $result ota3_length length] ? "*" : ""}]]]
    }
}
lappend lines ""

lappend lines "Direct run of one sample wired as the section at DC, against its estimate (allowed: [format %.1f [expr {[dict get $elk::study::input::direct_tolerance absolute] * 1e3}]] mV plus [format %.0f [expr {[dict get $elk::study::input::direct_tolerance relative] * 100}]] % of the estimate)" ""
if {$direct_error ne ""} {
    lappend lines "The direct run of $direct_of failed: $direct_error" ""
} else {
    foreach key {number seed pair length estimate difference allowed input_estimate input_direct draw_change agrees} {
        set $key [dict get $direct $key]
    }
    lappend lines [elk::study::row {candidate sample "OTA3 mirror L (um)" "estimate VOUT - VIN (mV)" "direct (mV)" \
        "difference (mV)" "allowed (mV)" "OTA3 input, estimate (mV)" "direct (mV)" "largest change of gm1 in the other samples" agrees}] \
        [elk::study::rule 11] \
        [elk::study::row [list $direct_of "$number (seed $seed, pair $pair)" $length [format %.2f [expr {$estimate * 1e3}]] \
            [format %.2f [expr {[dict get $direct direct] * 1e3}]] [format %+.2f [expr {$difference * 1e3}]] \
            [format %.2f [expr {$allowed * 1e3}]] [format %.2f [expr {$input_estimate * 1e3}]] \
            [format %.2f [expr {$input_direct * 1e3}]] [format %.1e $draw_change] \
            [expr {$agrees ? "yes" : "no"}]]] ""
}

set names [lmap point $points {point_name $point}]
lappend lines "Needed Itune ratio at each point (< and > mark a ratio out of the 0.5 to 2 reach)" "" \
    [elk::study::row [concat candidate $names]] [elk::study::rule [expr {[llength $names] + 1}]]
dict for {name result} $results {
    set cells [list $name]
    foreach point $names {
        set trim [dict get $plan $name first trim $point]
        lappend cells [trim_text [dict get $trim ratio] [dict get $trim reach]]
    }
    lappend lines [elk::study::row $cells]
}
lappend lines ""

lappend lines "Lag at 1 MHz against 1 kHz at 1x (deg)" "" \
    [elk::study::row [concat candidate $names]] [elk::study::rule [expr {[llength $names] + 1}]]
dict for {name result} $results {
    lappend lines [elk::study::row [concat $name [lmap point $names {format %.3f [dict get $result figures lag $point]}]]]
}
lappend lines ""

lappend lines "gm/go at 0.5x, 1x and 2x, least over the 12 points" "" \
    [elk::study::row {candidate "0.5x" at "1x" at "2x" at "replica ratio at 1x, least" "greatest"}] [elk::study::rule 9]
dict for {name result} $results {
    set cells [list $name]
    foreach ratio {0.5 1.0 2.0} {
        set values {}
        foreach point $names {
            dict set values $point [dict get $result sweeps $point steps $ratio gain]
        }
        lassign [worst_of $values least] value at
        lappend cells [format %.0f $value] $at
    }
    lappend cells [format %.4f [dict get $result replica_least]] [format %.4f [dict get $result replica_greatest]]
    lappend lines [elk::study::row $cells]
}
lappend lines ""

set lin_names_shown [lmap point $lin_points {point_name $point}]
set header [list candidate]
foreach point $lin_names_shown {
    lappend header "$point bias" "peak ratio" "fundamental (dB)" "flatness (%)" "HD3 (dBc)" "limit (uA)"
}
lappend lines "Linear range at the trimmed bias and zero input (lin bench, worst over the input common modes; HD3 is printed only; * marks a bias held at the end of the reach)" "" \
    [elk::study::row $header] [elk::study::rule [llength $header]]
dict for {name result} $results {
    set cells [list $name]
    foreach point $lin_names_shown {
        set run [dict get $result lin $point zero]
        lappend cells "[format %.3f [dict get $run bias]][expr {[dict get $run note] ne "" ? " *" : ""}]" \
            [format %.3f [dict get $run peak_ratio]] [format %+.2f [dict get $run fundamental_db]] \
            [format %.2f [dict get $run flatness_pct]] [format %.1f [dict get $run hd3_dbc]] \
            [format %.1f [dict get $run iout_limit_ua]]
    }
    lappend lines [elk::study::row $cells]
}
lappend lines ""

set header [list candidate "offset (mV)"]
foreach point $lin_names_shown {
    lappend header "$point peak ratio +" "fundamental + (dB)" "peak ratio -" "fundamental - (dB)"
}
lappend lines "Linear range about plus and minus the one-sigma offset at OTA3's input, at the same biases" "" \
    [elk::study::row $header] [elk::study::rule [llength $header]]
dict for {name result} $results {
    set cells [list $name [mv [dict get $result vos]]]
    foreach point $lin_names_shown {
        foreach offset {plus minus} {
            set run [dict get $result lin $point $offset]
            lappend cells [format %.3f [dict get $run peak_ratio]] [format %+.2f [dict get $run fundamental_db]]
        }
    }
    lappend lines [elk::study::row $cells]
}
lappend lines ""

lappend lines "Section supply at Itune 2x (uA)" "" \
    [elk::study::row {candidate "I_ota" "I_rep" "bias cell" "Itune" "OTA1" "OTA2" "OTA3" "bias cell and ITUNE" "section"}] [elk::study::rule 10]
dict for {name result} $results {
    dict with result {}
    set parts [elk::study::input::section_parts $ota_high $replicas_high $cell_high $itune_high]
    lappend lines [elk::study::row [concat $name [lmap value [list $ota_high $replicas_high $cell_high $itune_high \
        [dict get $parts ota1] [dict get $parts ota2] [dict get $parts ota3] [dict get $parts bias] \
        [dict get $parts section]] {format %.1f [expr {$value * 1e6}]}]]]
}
lappend lines ""

# the MIM unit does not depend on the candidate, but every candidate measures it
set first_name [lindex [dict keys $results] 0]
set caps [dict get $results $first_name caps]
set spread 0.0
dict for {name result} $results {
    dict for {point cap} [dict get $result caps] {
        set spread [expr {max($spread, abs($cap / [dict get $caps $point] - 1))}]
    }
}
lappend lines "MIM capacitance of one cap_mim_m3_1, [dict get $mim w] um x [dict get $mim l] um (fF; largest difference between candidates [format %.1e $spread])" "" \
    [elk::study::row [concat [point_name $nominal] $names]] [elk::study::rule [expr {[llength $names] + 1}]]
lappend lines [elk::study::row [concat [format %.2f [expr {[dict get $results $first_name cap_nominal] * 1e15}]] \
    [lmap point $names {format %.2f [expr {[dict get $caps $point] * 1e15}]}]]]

set table "[join $lines \n]\n"
elk::study::write_file [file join $out table.md] $table
set kept {}
dict for {name result} $results {
    dict set kept $name [dict merge $result [dict create trim [dict get $plan $name first trim]]]
}
set direct_kept [expr {$direct_error ne "" ? [dict create candidate $direct_of error $direct_error] \
    : [dict merge [dict create candidate $direct_of] [dict remove $direct folder]]}]
elk::study::write_file [file join $out results.tcl] \
    "[list pick $pick chosen $chosen direct $direct_kept results $kept]\n"
puts -nonewline $table

if {$direct_error ne ""} {
    quit $direct_error
}
if {![dict get $direct agrees]} {
    quit [format "%s: the direct run gives %.2f mV against the estimate's %.2f mV, more than the %.2f mV allowed" \
        $direct_of [expr {[dict get $direct direct] * 1e3}] [expr {[dict get $direct estimate] * 1e3}] \
        [expr {[dict get $direct allowed] * 1e3}]]
}
