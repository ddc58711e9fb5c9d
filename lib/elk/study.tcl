# Studies of ota_do: decks and run folders, ngspice figures, summaries, the picks

namespace eval elk::study {
    variable samples 40

    # SS runs with high R and C and FF with low, as in the sign-off corners
    variable corners {
        tt {fet tt res nom cap nom rescap res_typical__cap_typical}
        ss {fet ss res high cap high rescap res_high__cap_high}
        ff {fet ff res low cap low rescap res_low__cap_low}
    }
}

proc elk::study::fail {source message} {
    return -code error -errorcode {ELK STUDY} "$source: $message"
}

proc elk::study::slurp {path} {
    if {![file exists $path]} {
        fail $path "no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc elk::study::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A file that holds one Tcl dict, with # comment lines
proc elk::study::read_dict {path} {
    if {![file exists $path]} {
        fail $path "no such file"
    }
    set body {}
    foreach line [split [slurp $path] \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body} count] || $count == 0} {
        fail $path "not a dict"
    }
    return $body
}

# Models and decks

# The kit is found through PDK_ROOT alone, and PDK names the kit (sky130A
# when unset). Reports name the model set by models_name, never by its path
# on the machine.
proc elk::study::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || [string trim $env(PDK_ROOT)] eq ""} {
        fail PDK_ROOT "not set: point it at the folder that holds [kit]"
    }
    set models [file join $env(PDK_ROOT) [kit] libs.tech combined]
    if {![file isdirectory $models]} {
        fail PDK_ROOT "no combined models of [kit] under PDK_ROOT ($env(PDK_ROOT))"
    }
    return $models
}

proc elk::study::kit {} {
    global env
    if {[info exists env(PDK)] && $env(PDK) ne ""} {
        return $env(PDK)
    }
    return sky130A
}

proc elk::study::models_name {} {
    return "\$PDK_ROOT/[kit]/libs.tech/combined"
}

# The 12 row points of the OTA: tt, ss and ff at 3.0 and 5.5 V and at -40
# and 125 C
proc elk::study::row_points {} {
    set points {}
    foreach corner {tt ss ff} {
        foreach vdd {3.0 5.5} {
            foreach temp {-40 125} {
                lappend points [dict create corner $corner vdd $vdd temp $temp]
            }
        }
    }
    return $points
}

proc elk::study::nominal_point {} {
    return {corner tt vdd 3.3 temp 27}
}

proc elk::study::point_name {point} {
    dict with point {
        return ${corner}_${vdd}V_${temp}C
    }
}

proc elk::study::header {models title point seed mismatch} {
    variable corners
    set corner [dict get $point corner]
    set files [dict get $corners $corner]
    set lines [list "* $title" \
        ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0" \
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    set continuous [list \
        parameters_fet_[dict get $files fet].spice \
        parameters_res_[dict get $files res].spice \
        parameters_cap_[dict get $files cap].spice \
        models_global.spice models_fet.spice models_bjt.spice models_diodes.spice \
        models_resistors.spice models_capacitors.spice]
    foreach file $continuous {
        lappend lines ".include [file join $models continuous $file]"
    }
    lappend lines ".include [file join $models corners $corner.spice]"
    lappend lines ".include [file join $models corners $corner specialized_cells.spice]"
    set rescap [dict get $files rescap]
    lappend lines ".include [file join $models rescap $rescap.spice]"
    lappend lines ".include [file join $models rescap ${rescap}__lin.spice]"
    lappend lines ".option seed=$seed" ".temp [dict get $point temp]" \
        ".param vdd=[dict get $point vdd]"
    return "[join $lines \n]\n"
}

# The sky130 models need ngspice's HSPICE compatibility, which ngspice
# reads from .spiceinit in the folder it is started in.
proc elk::study::run_folder {folder deck} {
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder run.sp] $deck
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\n"
    return $folder
}

# One ngspice process per folder, at most $jobs at once. The folder list
# goes to a file so that xargs never meets a command line too long. No
# wall-clock limit is set: a run ends under ngspice's own iteration counts,
# and a machine loaded by other jobs must not fail a good run.
proc elk::study::run_all {folders jobs list} {
    foreach program {ngspice xargs sh} {
        if {[auto_execok $program] eq ""} {
            fail $program "not found on PATH"
        }
    }
    write_file $list "[join $folders \n]\n"
    set script "cd \"\$1\" && OMP_NUM_THREADS=1 ngspice -b run.sp > run.out 2> run.err; echo \$? > rc"
    exec xargs -P $jobs -n 1 -a $list sh -c $script sh >@ stdout 2>@ stderr
}

# Markdown table lines of the study reports
proc elk::study::row {cells} {
    return "| [join $cells { | }] |"
}

proc elk::study::rule {count} {
    return "|[string repeat ---| $count]"
}

# Records

proc elk::study::record_text {record banner} {
    set lines [list "# $banner"]
    dict for {key value} $record {
        if {$key ne "groups"} {
            lappend lines "$key $value"
        }
    }
    lappend lines "groups \{"
    dict for {group sizes} [dict get $record groups] {
        set fields [lmap {key value} $sizes {list $key $value}]
        lappend lines [format "    %-12s {%s}" $group [join $fields]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Current density is kept by scaling the finger count where it comes out
# whole, and the finger width otherwise.
proc elk::study::scaled {sizes scale where} {
    set fingers [expr {[dict get $sizes nf] * $scale}]
    if {abs($fingers - round($fingers)) < 1e-9 && round($fingers) >= 1} {
        dict set sizes nf [expr {int(round($fingers))}]
        return $sizes
    }
    set width [elk::cell::snap [expr {[dict get $sizes w] * $scale}]]
    if {abs($width / ([dict get $sizes w] * $scale) - 1) > 0.005} {
        fail $where "width $width um is off the scaled width by more than 0.5 %"
    }
    dict set sizes w $width
    return $sizes
}

# ngspice output

proc elk::study::number {source name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail $source "figure '$name' is '$value', not a number"
    }
    set value [expr {double($value)}]
    if {abs($value) > 1e300} {
        fail $source "figure '$name' is '$value', not finite"
    }
    return $value
}

# Every name must be printed exactly once as "name = value". An ngspice
# error line fails the run even when the figures came out, because a
# failed meas or alter can leave an earlier value in place.
proc elk::study::figures {text names source} {
    if {[string trim $text] eq ""} {
        fail $source "empty ngspice output"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            fail $source "ngspice error: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail $source "figure '$name' printed twice"
        }
        dict set found $name $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            fail $source "figure '$name' missing"
        }
        dict set result $name [number $source $name [dict get $found $name]]
    }
    return $result
}

# A run folder holds run.sp, run.out (stdout), run.err (stderr) and rc
# (exit status). The two streams are kept apart because ngspice's buffered
# stdout and its stderr notes interleave mid-line in one file.
proc elk::study::run_status {folder} {
    set status [file join $folder rc]
    if {![file exists $status]} {
        fail $folder "no exit status, ngspice did not run"
    }
    set code [string trim [slurp $status]]
    if {![string is integer -strict $code]} {
        fail $folder "exit status '$code' is unreadable"
    }
    if {$code != 0} {
        fail $folder "ngspice exited with status $code"
    }
}

proc elk::study::run_figures {folder names} {
    run_status $folder
    set errors [file join $folder run.err]
    if {[file exists $errors]} {
        foreach line [split [slurp $errors] \n] {
            if {[regexp -nocase {^\s*error\M} $line]} {
                fail $errors "ngspice error: [string trim $line]"
            }
        }
    }
    set output [file join $folder run.out]
    if {![file exists $output]} {
        fail $folder "no ngspice output (run.out)"
    }
    return [figures [slurp $output] $names $output]
}

# Summaries

# Index of the greatest or least value; ties go to the first one listed.
proc elk::study::extreme {values direction} {
    if {[llength $values] == 0} {
        fail summary "no values"
    }
    set best 0
    set index 0
    foreach value $values {
        set value [number summary "value $index" $value]
        set held [lindex $values $best]
        if {($direction eq "greatest" && $value > $held)
                || ($direction eq "least" && $value < $held)} {
            set best $index
        }
        incr index
    }
    return $best
}

proc elk::study::greatest {values} {
    return [extreme $values greatest]
}

proc elk::study::least {values} {
    return [extreme $values least]
}

# Sample standard deviation (n - 1)
proc elk::study::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail summary "a spread needs at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number summary value $value]}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Qd = sqrt(gm1 C2/(gm2 C1)) with the capacitors taken as exact
proc elk::study::qd_error {ratio} {
    if {$ratio <= 0} {
        fail summary "gm1/gm2 of $ratio is not positive"
    }
    return [expr {abs(sqrt($ratio) - 1.0)}]
}

# One mismatch sample is a pair {gm1 gm2}. The spread is taken over every
# sample, the worst Qd error over the first $head of them (all by default).
proc elk::study::mismatch {pairs {expected ""} {head ""}} {
    variable samples
    if {$expected eq ""} {
        set expected $samples
    }
    if {[llength $pairs] != $expected} {
        fail mismatch "[llength $pairs] samples, expected exactly $expected"
    }
    if {$head eq ""} {
        set head $expected
    }
    if {$head < 1 || $head > $expected} {
        fail mismatch "worst of the first $head of $expected samples"
    }
    set ratios {}
    set errors {}
    foreach pair $pairs {
        lassign $pair first second
        if {$second == 0} {
            fail mismatch "gm2 of zero"
        }
        set ratio [expr {double($first) / $second}]
        lappend ratios $ratio
        lappend errors [qd_error $ratio]
    }
    set worst [greatest [lrange $errors 0 $head-1]]
    set sum 0.0
    foreach ratio $ratios {
        set sum [expr {$sum + $ratio}]
    }
    return [dict create count [llength $ratios] mean [expr {$sum / [llength $ratios]}] \
        sigma [sigma $ratios] worst_error [lindex $errors $worst] worst_sample $worst \
        head $head ratios $ratios]
}

# Input-stage study

namespace eval elk::study::input {
    # Itune ratios of the bias sweep (must hold 0.5, 1 and 2)
    variable grid {0.5 0.55 0.6 0.64 0.7 0.8 0.9 1.0 1.1 1.25 1.4 1.6 1.8 2.0}
    variable reach {0.5 2.0}

    # Mismatch samples: pairs per deck, decks (one seed each), and the
    # samples that the worst Qd error is taken over
    variable pairs_per_deck 20
    variable decks 10
    variable head 40

    # Section supply at Itune 2x. OTA2 has the g'm2 replicas, smaller than
    # OTA1's by replica_ota2/replica_ota1, and OTA3 is the unit at a
    # quarter with no replicas.
    variable replica_ota1 1.0592
    variable replica_ota2 0.34509
    variable ota3_share 0.25

    # Bias cell of a candidate. Itune is the current per side over 2.4, and
    # every branch of the cell carries Itune/2. A cascode copy runs at the
    # density of the cascodes it copies, and a triode top at a W/L this many
    # times under that of the mirror its cascode serves, per unit current.
    variable side_over_itune 2.4
    variable copies {vcp_diode cascode_p vcn_diode cascode_n}
    variable tops {vcp_top {mirror_p 3.5} vcn_top {mirror_n 6.0}}
    variable scaled_groups {bias_p}
    variable side_tolerance 0.005

    # Every limit of the pick, once. Kind least and most bound one side,
    # within both. A figure is a dict of point to value, and a bar is met
    # when every point meets it. Scale and unit are for the report.
    variable bars {
        peak_ratio     {label "peak ratio"                 kind least  limit 1.4         scale 1    format %.3f unit ""}
        compression_db {label "compression"                kind most   limit 1.0         scale 1    format %.2f unit dB}
        trim           {label "needed Itune"               kind within limit {0.55 1.8}  scale 1    format %.3f unit x}
        lag            {label "lag at 1 MHz"               kind most   limit 1.0         scale 1    format %.3f unit deg}
        gain           {label "gm/go at 0.5x and 1x"       kind least  limit 2000        scale 1    format %.0f unit ""}
        gain_high      {label "gm/go at 2x"                kind least  limit 1000        scale 1    format %.0f unit ""}
        sigma          {label "sigma of gm1/gm2"           kind most   limit 0.026       scale 100  format %.2f unit %}
        qd             {label "worst Qd error of 40"       kind most   limit 0.04        scale 100  format %.2f unit %}
        supply         {label "section supply estimate"    kind most   limit 340e-6      scale 1e6  format %.1f unit uA}
    }
}

# Needed Itune ratio

# ln gm is taken as linear in ln r between grid points. gm must rise along
# the grid, which also shows that the bias really moved. A target outside
# the grid gives the end of the grid, flagged low or high.
proc elk::study::input::trim {grid gms target} {
    if {[llength $grid] < 2 || [llength $grid] != [llength $gms]} {
        elk::study::fail trim "[llength $grid] bias ratios against [llength $gms] gm values"
    }
    set target [elk::study::number trim target $target]
    if {$target <= 0} {
        elk::study::fail trim "target gm $target is not positive"
    }
    set previous_ratio 0
    set previous_gm 0
    foreach ratio $grid gm $gms {
        set ratio [elk::study::number trim "bias ratio" $ratio]
        set gm [elk::study::number trim "gm at $ratio" $gm]
        if {$ratio <= $previous_ratio} {
            elk::study::fail trim "bias ratios must rise, $ratio follows $previous_ratio"
        }
        if {$gm <= $previous_gm} {
            elk::study::fail trim "gm does not rise with bias: $gm at $ratio after $previous_gm"
        }
        set previous_ratio $ratio
        set previous_gm $gm
    }
    if {$target < [lindex $gms 0]} {
        return [dict create ratio [lindex $grid 0] reach low]
    }
    if {$target > [lindex $gms end]} {
        return [dict create ratio [lindex $grid end] reach high]
    }
    return [dict create ratio [loglog $gms $grid $target] reach ok]
}

# gm at a bias ratio inside the grid, by the same interpolation
proc elk::study::input::gm_at {grid gms ratio} {
    if {$ratio < [lindex $grid 0] || $ratio > [lindex $grid end]} {
        elk::study::fail trim "bias ratio $ratio is outside the grid"
    }
    return [loglog $grid $gms $ratio]
}

# y at x, with ln y linear in ln x between the two points of xs (rising)
# around x; the caller keeps x inside xs
proc elk::study::input::loglog {xs ys x} {
    for {set index 1} {$index < [llength $xs] - 1} {incr index} {
        if {$x <= [lindex $xs $index]} {
            break
        }
    }
    set x_low [expr {log([lindex $xs $index-1])}]
    set x_high [expr {log([lindex $xs $index])}]
    set y_low [expr {log([lindex $ys $index-1])}]
    set y_high [expr {log([lindex $ys $index])}]
    return [expr {exp($y_low + (log($x) - $x_low) * ($y_high - $y_low) / ($x_high - $x_low))}]
}

# Exponent of gm against Itune over the whole range
proc elk::study::input::alpha {grid gms} {
    set low [lsearch -real $grid 0.5]
    set high [lsearch -real $grid 2.0]
    if {$low < 0 || $high < 0} {
        elk::study::fail alpha "the bias grid must hold 0.5 and 2"
    }
    return [expr {log([lindex $gms $high] / [lindex $gms $low]) / log(4)}]
}

# Section supply

# One bias cell serves the three OTAs of the section, so its supply current
# is counted once, and ITUNE comes on top. ota is one OTA's own supply
# current and cell that of the bias cell, Itune left out.
proc elk::study::input::section_parts {ota replicas cell itune} {
    variable replica_ota1
    variable replica_ota2
    variable ota3_share
    set ota [elk::study::number supply "OTA current" $ota]
    set replicas [elk::study::number supply "replica current" $replicas]
    set cell [elk::study::number supply "bias cell current" $cell]
    set itune [elk::study::number supply "Itune" $itune]
    if {$ota <= 0 || $replicas < 0 || $replicas >= $ota} {
        elk::study::fail supply "OTA current $ota A with replica current $replicas A"
    }
    if {$cell <= 0 || $itune <= 0} {
        elk::study::fail supply "bias cell current $cell A and Itune $itune A must be positive"
    }
    set ota2 [expr {$ota - $replicas * (1 - $replica_ota2 / $replica_ota1)}]
    set ota3 [expr {$ota3_share * ($ota - $replicas)}]
    set bias [expr {$cell + $itune}]
    return [dict create ota1 $ota ota2 $ota2 ota3 $ota3 bias $bias \
        section [expr {$ota + $ota2 + $ota3 + $bias}]]
}

proc elk::study::input::section_supply {ota replicas cell itune} {
    return [dict get [section_parts $ota $replicas $cell $itune] section]
}

# Bias cell of a candidate

# Total drawn width of the OTA's tails, with their L and model. The bias
# cell's diode copies every tail, so the tails must share one L and model.
proc elk::study::input::tails {ota} {
    set width 0.0
    set kinds {}
    foreach device [elk::ota::devices $ota] {
        if {[dict get $device group] ni {tail tail_centre}} {
            continue
        }
        set width [expr {$width + [dict get $device w] * [dict get $device nf]}]
        lappend kinds [list [dict get $device l] [dict get $device model]]
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        elk::study::fail [dict get $ota cell] "tails differ in L or model ([join $kinds {, }])"
    }
    return [concat $width [lindex $kinds 0]]
}

# A width or length snapped to the grid, within 0.5 % of the exact one
proc elk::study::input::fitted {value where} {
    set snapped [elk::cell::snap $value]
    if {abs($snapped / $value - 1) > 0.005} {
        elk::study::fail $where [format "%g um is off the exact %.4f um by more than 0.5 %%" \
            $snapped $value]
    }
    return [expr {double([format %.3f $snapped])}]
}

# Sizes of the bias cell for an OTA record, from the committed bias record
proc elk::study::input::bias_variant {ota base} {
    variable side_over_itune
    variable copies
    variable tops
    variable scaled_groups

    set current [elk::study::number bias "current per side" [dict get $ota ibias]]
    if {$current <= 0} {
        elk::study::fail bias "current per side $current is not positive"
    }
    set itune [expr {$current / $side_over_itune}]
    set branch [expr {$itune / 2}]
    set scale [expr {$itune / [dict get $base ibias]}]

    # both records hold every group they use
    elk::ota::devices $ota
    foreach group [elk::bias::groups $base] {
        if {![dict exists $base groups $group]} {
            elk::study::fail [dict get $base cell] "missing key 'groups $group'"
        }
    }
    set own [dict get $ota groups]

    set groups {}
    dict for {group sizes} [dict get $base groups] {
        if {$group eq "mirror_in"} {
            lassign [tails $ota] width length model
            set fingers [dict get $sizes nf]
            set exact [expr {$branch * $width / (2 * $current) / $fingers}]
            set sizes [list model $model l $length w [fitted $exact "bias mirror_in w"] nf $fingers]
        } elseif {[dict exists $copies $group]} {
            set served [dict get $own [dict get $copies $group]]
            set width [expr {[dict get $served w] * [dict get $served nf]}]
            set exact [expr {$branch * $width / $current}]
            set sizes [list model [dict get $served model] l [dict get $served l] \
                w [fitted $exact "bias $group w"] nf 1]
        } elseif {[dict exists $tops $group]} {
            lassign [dict get $tops $group] mirror factor
            set served [dict get $own $mirror]
            set ratio [expr {[dict get $served w] * [dict get $served nf] / [dict get $served l]}]
            set top [expr {$branch / $current * $ratio / $factor}]
            set width [dict get $sizes w]
            set sizes [list model [dict get $served model] \
                l [fitted [expr {$width / $top}] "bias $group l"] w $width nf 1]
        } elseif {$group in $scaled_groups} {
            set sizes [elk::study::scaled $sizes $scale "bias $group"]
        } else {
            elk::study::fail [dict get $base cell] "no rule to size group $group for a candidate"
        }
        dict set groups $group $sizes
    }

    set record $base
    dict set record ibias [format %.6g $itune]
    dict set record groups $groups
    return $record
}

# Current per side that the bias cell sets in the OTA's tails: the density
# of its Itune diode times the tails' width
proc elk::study::input::side_current {ota bias} {
    lassign [tails $ota] width length model
    set diode 0.0
    foreach device [elk::bias::devices $bias] {
        if {[dict get $device d] ne "ITUNE" || [dict get $device g] ne "ITUNE"} {
            continue
        }
        if {[dict get $device l] != $length || [dict get $device model] ne $model} {
            elk::study::fail [dict get $bias cell] [format \
                "diode %s (%s, L = %g um) does not match the tails (%s, L = %g um)" \
                [dict get $device name] [dict get $device model] [dict get $device l] $model $length]
        }
        set diode [expr {$diode + [dict get $device w] * [dict get $device nf]}]
    }
    if {$diode == 0} {
        elk::study::fail [dict get $bias cell] "no diode on ITUNE"
    }
    return [expr {[dict get $bias ibias] * $width / $diode / 2}]
}

proc elk::study::input::check_side {ota bias} {
    variable side_tolerance
    set side [side_current $ota $bias]
    set ratio [expr {$side / [dict get $ota ibias]}]
    if {abs($ratio - 1) > $side_tolerance} {
        elk::study::fail [dict get $bias cell] [format \
            "the tails run at %.4f uA per side, %+.2f %% off the OTA's ibias of %.4f uA" \
            [expr {$side * 1e6}] [expr {($ratio - 1) * 100}] [expr {[dict get $ota ibias] * 1e6}]]
    }
    return $ratio
}

# Mismatch samples

# Samples are numbered seed by seed: seed 1 holds samples 1 to 20, seed 2
# samples 21 to 40, and so on. Decks come in seed order.
proc elk::study::input::sample_number {seed pair} {
    variable pairs_per_deck
    return [expr {($seed - 1) * $pairs_per_deck + $pair}]
}

proc elk::study::input::sample_place {number} {
    variable pairs_per_deck
    return [list [expr {($number - 1) / $pairs_per_deck + 1}] [expr {($number - 1) % $pairs_per_deck + 1}]]
}

proc elk::study::input::pair_name {pair side} {
    return [format gm_%02d%s $pair $side]
}

# Pairs of one deck, read from its run folder. Two pairs of one deck that
# come out equal show that the instances did not draw their own mismatch.
proc elk::study::input::deck_pairs {folder} {
    variable pairs_per_deck
    set names {}
    for {set pair 1} {$pair <= $pairs_per_deck} {incr pair} {
        lappend names [pair_name $pair a] [pair_name $pair b]
    }
    set figures [elk::study::run_figures $folder $names]
    set pairs {}
    for {set pair 1} {$pair <= $pairs_per_deck} {incr pair} {
        lappend pairs [list [dict get $figures [pair_name $pair a]] [dict get $figures [pair_name $pair b]]]
    }
    if {[lindex $pairs 0] eq [lindex $pairs 1]} {
        elk::study::fail $folder "pairs 1 and 2 are equal, so the instances share their mismatch"
    }
    return $pairs
}

proc elk::study::input::samples {folders} {
    variable decks
    variable head
    if {[llength $folders] != $decks} {
        elk::study::fail mismatch "[llength $folders] decks, expected exactly $decks"
    }
    set pairs {}
    foreach folder $folders {
        lappend pairs {*}[deck_pairs $folder]
    }
    if {[lindex $pairs 0] eq [lindex $pairs [sample_number 2 1]-1]} {
        elk::study::fail mismatch "seeds 1 and 2 give the same first pair"
    }
    return $pairs
}

proc elk::study::input::spread {pairs} {
    variable pairs_per_deck
    variable decks
    variable head
    return [elk::study::mismatch $pairs [expr {$pairs_per_deck * $decks}] $head]
}

# Bars and the pick

# Shortfall of one value against a bar, as a fraction of the limit it
# misses; zero or less when the bar is met.
proc elk::study::input::shortfall {bar value} {
    variable bars
    set kind [dict get $bars $bar kind]
    set limit [dict get $bars $bar limit]
    switch -- $kind {
        least {
            return [expr {($limit - $value) / abs($limit)}]
        }
        most {
            return [expr {($value - $limit) / abs($limit)}]
        }
        within {
            lassign $limit low high
            return [expr {max(($low - $value) / abs($low), ($value - $high) / abs($high))}]
        }
    }
    elk::study::fail $bar "unknown kind of bar '$kind'"
}

# Each missed bar as {bar point value shortfall missed total}, at the
# point that misses it worst. Every figure of every bar must be there and
# be a number, or the candidate fails.
proc elk::study::input::misses {candidate} {
    variable bars
    if {![dict exists $candidate name]} {
        elk::study::fail pick "candidate without a name"
    }
    set name [dict get $candidate name]
    set result {}
    foreach bar [dict keys $bars] {
        if {![dict exists $candidate figures $bar]} {
            elk::study::fail pick "$name has no figure '$bar'"
        }
        set points [dict get $candidate figures $bar]
        if {[catch {dict size $points} count] || $count == 0} {
            elk::study::fail pick "$name figure '$bar' holds no points"
        }
        set worst ""
        set missed 0
        dict for {point value} $points {
            set value [elk::study::number "$name $point" $bar $value]
            set short [shortfall $bar $value]
            if {$short > 0} {
                incr missed
                if {$worst eq "" || $short > [lindex $worst 3]} {
                    set worst [list $bar $point $value $short]
                }
            }
        }
        if {$worst ne ""} {
            lappend result [concat $worst $missed $count]
        }
    }
    return $result
}

# Among the candidates that meet every bar the least supply estimate wins,
# ties going to the smaller sigma of gm1/gm2 and then to the first listed.
# With none passing the closest is named: fewest missed bars, then the
# smallest worst shortfall.
proc elk::study::input::pick {candidates} {
    if {[llength $candidates] == 0} {
        elk::study::fail pick "no candidates"
    }
    set passing {}
    set misses {}
    foreach candidate $candidates {
        set missed [misses $candidate]
        dict set misses [dict get $candidate name] $missed
        if {[llength $missed] == 0} {
            lappend passing $candidate
        }
    }
    if {[llength $passing] > 0} {
        set chosen [lindex $passing 0]
        foreach candidate [lrange $passing 1 end] {
            set held [worst_value $chosen supply]
            set supply [worst_value $candidate supply]
            if {$supply < $held || ($supply == $held
                    && [worst_value $candidate sigma] < [worst_value $chosen sigma])} {
                set chosen $candidate
            }
        }
        set name [dict get $chosen name]
        return [dict create chosen $name best $name \
            passing [lmap candidate $passing {dict get $candidate name}] misses $misses]
    }
    set best ""
    foreach candidate $candidates {
        set missed [dict get $misses [dict get $candidate name]]
        set score [list [llength $missed] [tcl::mathfunc::max {*}[lmap miss $missed {lindex $miss 3}]]]
        if {$best eq "" || [lindex $score 0] < [lindex $held 0]
                || ([lindex $score 0] == [lindex $held 0] && [lindex $score 1] < [lindex $held 1])} {
            set best [dict get $candidate name]
            set held $score
        }
    }
    return [dict create chosen "" best $best passing {} misses $misses]
}

# The one value of a single-point figure, or the worst of several
proc elk::study::input::worst_value {candidate bar} {
    variable bars
    set values [dict values [dict get $candidate figures $bar]]
    if {[dict get $bars $bar kind] eq "least"} {
        return [lindex $values [elk::study::least $values]]
    }
    return [lindex $values [elk::study::greatest $values]]
}

proc elk::study::input::show {bar value} {
    variable bars
    set entry [dict get $bars $bar]
    set text [format [dict get $entry format] [expr {$value * [dict get $entry scale]}]]
    if {[dict get $entry unit] ne ""} {
        append text " " [dict get $entry unit]
    }
    return $text
}

proc elk::study::input::limit_text {bar} {
    variable bars
    set entry [dict get $bars $bar]
    set limit [dict get $entry limit]
    switch -- [dict get $entry kind] {
        least {return "at least [show $bar $limit]"}
        most {return "at most [show $bar $limit]"}
        within {return "[show $bar [lindex $limit 0]] to [show $bar [lindex $limit 1]]"}
    }
}

# Why a candidate lost. A trim figure out of reach is shown as the end of
# the grid with the side it missed (notes: bar, then point to low or high).
proc elk::study::input::reason {candidate chosen misses {notes {}}} {
    if {[llength $misses] == 0} {
        set more [expr {[worst_value $candidate supply] - [worst_value $chosen supply]}]
        if {$more == 0} {
            return "meets every bar, draws as much as [dict get $chosen name] and loses the tie"
        }
        return [format "meets every bar, draws %.1f uA more than %s" [expr {$more * 1e6}] \
            [dict get $chosen name]]
    }
    set parts {}
    foreach miss $misses {
        lassign $miss bar point value short missed count
        set text "[dict get $elk::study::input::bars $bar label] [show $bar $value]"
        if {[dict exists $notes $bar $point]} {
            set side [dict get $notes $bar $point]
            set text [expr {$side eq "high" ? "needed Itune beyond [show $bar $value]" \
                : "needed Itune below [show $bar $value]"}]
            append text " (out of reach)"
        }
        append text " at $point"
        if {$count > 1} {
            append text " ($missed of $count points)"
        }
        append text ", bar [limit_text $bar]"
        lappend parts $text
    }
    return [join $parts "; "]
}
