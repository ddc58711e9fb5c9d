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
# whole, and the finger width otherwise. Given a least finger width, a
# finger that would come out narrower, or off the grid by more than 0.5 %,
# is made from fewer and wider fingers, as many as allow it.
proc elk::study::scaled {sizes scale where {least 0}} {
    set fingers [expr {[dict get $sizes nf] * $scale}]
    if {abs($fingers - round($fingers)) < 1e-9 && round($fingers) >= 1} {
        dict set sizes nf [expr {int(round($fingers))}]
        return $sizes
    }
    set exact [expr {[dict get $sizes w] * $scale}]
    if {$least <= 0} {
        set width [elk::cell::snap $exact]
        if {abs($width / $exact - 1) > 0.005} {
            fail $where "width $width um is off the scaled width by more than 0.5 %"
        }
        dict set sizes w $width
        return $sizes
    }
    set total [expr {$exact * [dict get $sizes nf]}]
    for {set count [dict get $sizes nf]} {$count >= 1} {incr count -1} {
        set exact [expr {$total / $count}]
        set width [elk::cell::snap $exact]
        if {$exact >= $least && abs($width / $exact - 1) <= 0.005} {
            dict set sizes w $width
            dict set sizes nf $count
            return $sizes
        }
    }
    fail $where [format "a total width of %g um makes no finger of at least %g um within 0.5 %% of the grid" \
        $total $least]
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

proc elk::study::mean {values} {
    if {[llength $values] == 0} {
        fail summary "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number summary value $value]}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation (n - 1)
proc elk::study::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail summary "a spread needs at least two values, got $count"
    }
    set mean [mean $values]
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
    return [dict create count [llength $ratios] mean [mean $ratios] \
        sigma [sigma $ratios] worst_error [lindex $errors $worst] worst_sample $worst \
        head $head ratios $ratios]
}

# Input-stage study

namespace eval elk::study::input {
    # Itune ratios of the bias sweep (must hold 0.5, 1 and 2)
    variable grid {0.5 0.55 0.6 0.64 0.7 0.8 0.9 1.0 1.1 1.25 1.4 1.6 1.8 2.0}
    variable reach {0.5 2.0}

    # Mismatch samples: sections per deck, decks (one seed each), and the
    # samples that the worst Qd error and the worst offset are taken over
    variable pairs_per_deck 20
    variable decks 10
    variable head 40

    # OTA2 has the g'm2 replicas, smaller than OTA1's by
    # replica_ota2/replica_ota1, and OTA3 is the unit at a quarter with no
    # replicas, whose NMOS mirror also carries the negative replicas of OTA1
    # and OTA2. Its mirror fingers are kept at most this wide (um).
    variable replica_ota1 1.0592
    variable replica_ota2 0.34509
    variable ota3_share 0.25
    variable finger_most 10.0

    # Bias cell of a candidate. Itune is the current per side over 2.4, and
    # every branch of the cell carries Itune/2. A cascode copy runs at the
    # density of the cascodes it copies, and a triode top at a W/L this many
    # times under that of the mirror its cascode serves, per unit current
    # (the candidate may give its own factors).
    variable side_over_itune 2.4
    variable copies {vcp_diode cascode_p vcn_diode cascode_n}
    variable tops {vcp_top {mirror_p 2.5} vcn_top {mirror_n 6.0}}
    variable scaled_groups {bias_p}
    variable side_tolerance 0.005

    # The direct run of the section at DC must agree with the offset
    # estimate within absolute plus relative times the estimate. A sample
    # whose estimate is under least cannot show a factor of 2 or a sign
    # error past that tolerance, so it cannot be used.
    variable direct_tolerance {absolute 2e-3 relative 0.05 least 10e-3}

    # Every limit of the pick, once. Kind least and most bound one side,
    # within both. A figure is a dict of point to value, and a bar is met
    # when every point meets it. Scale and unit are for the report.
    variable bars {
        peak_ratio     {label "peak ratio"                 kind least  limit 1.4         scale 1    format %.3f unit ""}
        fundamental_db {label "fundamental"                kind within limit {-1.0 1.0} scale 1    format %+.2f unit dB}
        flatness_pct   {label "gm flatness to 0.1 V"       kind most   limit 10.0        scale 1    format %.2f unit %}
        trim           {label "needed Itune"               kind within limit {0.55 1.8}  scale 1    format %.3f unit x}
        lag            {label "lag at 1 MHz"               kind most   limit 1.0         scale 1    format %.3f unit deg}
        gain           {label "gm/go at 0.5x and 1x"       kind least  limit 2000        scale 1    format %.0f unit ""}
        gain_high      {label "gm/go at 2x"                kind least  limit 1000        scale 1    format %.0f unit ""}
        sigma          {label "sigma of gm1/gm2"           kind most   limit 0.026       scale 100  format %.2f unit %}
        qd             {label "worst Qd error of 40"       kind most   limit 0.04        scale 100  format %.2f unit %}
        offset         {label "sigma of the VOUT offset"   kind most   limit 45e-3       scale 1e3  format %.1f unit mV}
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

# Sizes of the bias cell for an OTA record, from the committed bias record.
# factors, when given, are the top factors {PMOS NMOS} of the candidate.
proc elk::study::input::bias_variant {ota base {factors {}}} {
    variable side_over_itune
    variable copies
    variable tops
    variable scaled_groups

    set current [elk::study::number bias "current per side" [dict get $ota ibias]]
    if {$current <= 0} {
        elk::study::fail bias "current per side $current is not positive"
    }
    set own_tops $tops
    if {[llength $factors]} {
        if {[llength $factors] != 2} {
            elk::study::fail bias "top factors '$factors' are not a pair {PMOS NMOS}"
        }
        foreach group {vcp_top vcn_top} factor $factors {
            set factor [elk::study::number bias "$group factor" $factor]
            if {$factor <= 0} {
                elk::study::fail bias "$group factor $factor is not positive"
            }
            dict set own_tops $group [list [lindex [dict get $tops $group] 0] $factor]
        }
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
        } elseif {[dict exists $own_tops $group]} {
            lassign [dict get $own_tops $group] mirror factor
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

# Candidates

proc elk::study::input::tag {value} {
    return [string map {. u} [format %g $value]]
}

proc elk::study::input::tidy {value} {
    return [expr {double([format %.3f $value])}]
}

# Positive numbers of a candidates file key, each list of the given length
# when length is set
proc elk::study::input::positives {path key values {length {}}} {
    if {[llength $values] == 0} {
        elk::study::fail $path "'$key' is empty"
    }
    foreach value $values {
        if {[llength $length] && [llength $value] ni $length} {
            elk::study::fail $path "$key: '$value' is not a list of [join $length { or }] numbers"
        }
        foreach number $value {
            if {[elk::study::number $path $key $number] <= 0} {
                elk::study::fail $path "$key: $number is not positive"
            }
        }
    }
    return $values
}

# Every stage is run at every current, mirror {w l} or {w l wn} and pair of
# top factors {PMOS NMOS}, and every candidate's OTA3 at every mirror
# length. wn is the NMOS mirror's finger width where it differs from the
# PMOS one. A name gives the stage, the current, the mirror's W and L, wn
# where given, and the PMOS top factor, and the NMOS factor too when the
# file holds more than one.
proc elk::study::input::candidates {path} {
    set body [elk::study::read_dict $path]
    foreach key {stages reference currents mirrors tops ota3_mirror_lengths} {
        if {![dict exists $body $key]} {
            elk::study::fail $path "no '$key'"
        }
    }
    if {[catch {dict size [dict get $body stages]} count] || $count == 0} {
        elk::study::fail $path "'stages' holds no stages"
    }
    dict for {name stage} [dict get $body stages] {
        if {![regexp {^[a-z0-9_]+$} $name]} {
            elk::study::fail $path "stage name '$name' must be lower case, digits and _"
        }
        if {[catch {dict size $stage}]} {
            elk::study::fail $path "stage $name is not a dict"
        }
        foreach key {stage groups} {
            if {![dict exists $stage $key]} {
                elk::study::fail $path "stage $name has no '$key'"
            }
        }
    }
    set reference [positives $path reference [dict get $body reference]]
    if {[llength $reference] != 1} {
        elk::study::fail $path "reference: '$reference' is not one current"
    }
    set currents [positives $path currents [dict get $body currents]]
    set mirrors [positives $path mirrors [dict get $body mirrors] {2 3}]
    set tops [positives $path tops [dict get $body tops] 2]
    set lengths [positives $path ota3_mirror_lengths [dict get $body ota3_mirror_lengths]]
    if {[llength [lsort -unique -real $lengths]] != [llength $lengths]} {
        elk::study::fail $path "ota3_mirror_lengths: '$lengths' repeats a length"
    }
    set several [expr {[llength [lsort -unique -real [lmap top $tops {lindex $top 1}]]] > 1}]

    set candidates {}
    dict for {stage_name stage} [dict get $body stages] {
        foreach current $currents {
            foreach mirror $mirrors {
                foreach top $tops {
                    lassign $mirror width length nmos_width
                    lassign $top pmos nmos
                    set name ${stage_name}_i[format %.1f [expr {$current * 1e6}]]_w[tag $width]_l[tag $length]
                    if {$nmos_width ne ""} {
                        append name _n[tag $nmos_width]
                    }
                    append name _t[tag $pmos]
                    if {$several} {
                        append name n[tag $nmos]
                    }
                    set name [string map {. u} $name]
                    if {[dict exists $candidates $name]} {
                        elk::study::fail $path "two candidates are named $name"
                    }
                    dict set candidates $name [dict create stage_name $stage_name \
                        stage [dict get $stage stage] groups [dict get $stage groups] \
                        reference $reference current $current mirror $mirror tops $top \
                        lengths $lengths]
                }
            }
        }
    }
    return $candidates
}

# Every group keeps its current density except the mirrors, which take the
# candidate's finger width and L in one finger. The cell keeps its name, so
# that each candidate's netlist holds an ota_do and a bias_tune of its own.
proc elk::study::input::variant {base name candidate} {
    set specific {input input_narrow input_centre tail tail_centre}
    set scale [expr {[dict get $candidate current] / [dict get $base ibias]}]
    set stage_scale [expr {[dict get $candidate current] / [dict get $candidate reference]}]
    lassign [dict get $candidate mirror] width length nmos_width
    if {$nmos_width eq ""} {
        set nmos_width $width
    }

    set record $base
    dict set record stage [dict get $candidate stage]
    dict set record ibias [dict get $candidate current]

    set groups [dict get $candidate groups]
    dict for {group sizes} [dict get $base groups] {
        if {$group ni $specific} {
            dict set groups $group $sizes
        }
    }
    dict for {group sizes} $groups {
        switch -- $group {
            mirror_p - mirror_n {
                dict set sizes w [tidy [expr {$group eq "mirror_p" ? $width : $nmos_width}]]
                dict set sizes l [tidy $length]
                dict set sizes nf 1
            }
            default {
                set factor [expr {$group in $specific ? $stage_scale : $scale}]
                set sizes [elk::study::scaled $sizes $factor "$name $group"]
                dict set sizes w [tidy [dict get $sizes w]]
            }
        }
        dict set groups $group $sizes
    }
    dict set record groups $groups

    set needed [elk::ota::groups $record]
    foreach group $needed {
        if {![dict exists $groups $group]} {
            elk::study::fail $name "stage [dict get $record stage] needs group $group"
        }
    }
    foreach group [dict keys $groups] {
        if {$group ni $needed} {
            elk::study::fail $name "group $group is not used by stage [dict get $record stage]"
        }
    }
    return $record
}

# OTA2 and OTA3 of a candidate

proc elk::study::input::ota2 {record} {
    variable replica_ota2
    dict set record replica_ratio $replica_ota2
    return $record
}

# Both negative replicas at balance, which OTA3's NMOS mirror carries on
# top of its own side current
proc elk::study::input::injected {record} {
    variable replica_ota2
    if {![dict exists $record replica_ratio]} {
        elk::study::fail [dict get $record cell] "missing key 'replica_ratio'"
    }
    set trim 1.0
    if {[dict exists $record replica_trim]} {
        set trim [dict get $record replica_trim]
    }
    return [expr {[dict get $record ibias] * ([dict get $record replica_ratio] + $replica_ota2) * $trim}]
}

# Fingers of at most finger_most um for an exact total width
proc elk::study::input::fingered {sizes total where} {
    variable finger_most
    set count [expr {max(1, int(ceil($total / $finger_most - 1e-9)))}]
    dict set sizes w [fitted [expr {$total / $count}] "$where w"]
    dict set sizes nf $count
    return $sizes
}

# OTA3 as ota_sum at one mirror length. The stage, mirror_p and cascode_p
# carry a quarter of the side current at the candidate's density. The NMOS
# mirror and its cascode carry that quarter and the injected current, at the
# candidate's W/L per unit current, with the mirror at the given length.
proc elk::study::input::ota3 {record length} {
    variable ota3_share
    set length [elk::study::number ota3 "mirror length" $length]
    if {$length <= 0} {
        elk::study::fail ota3 "mirror length $length is not positive"
    }
    set current [dict get $record ibias]
    set share [expr {$current * $ota3_share}]
    set inject [injected $record]
    set carried [expr {($share + $inject) / $current}]
    set kit [dict get $record kit]

    set groups {}
    dict for {group sizes} [dict get $record groups] {
        set width [expr {[dict get $sizes w] * [dict get $sizes nf]}]
        switch -- $group {
            mirror_n {
                set total [expr {$width / [dict get $sizes l] * $carried * $length}]
                set sizes [fingered $sizes $total "OTA3 mirror_n"]
                dict set sizes l [tidy $length]
            }
            cascode_n {
                set sizes [fingered $sizes [expr {$width * $carried}] "OTA3 cascode_n"]
            }
            default {
                set least [dict get [elk::cell::model $kit [dict get $sizes model]] wmin]
                set sizes [elk::study::scaled $sizes $ota3_share "OTA3 $group" $least]
                dict set sizes w [tidy [dict get $sizes w]]
            }
        }
        dict set groups $group $sizes
    }
    return [dict create kit $kit cell ota_sum stage [dict get $record stage] \
        ibias [format %.6g $share] injected [format %.6g $inject] groups $groups]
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

# Printed figures of one OTA of a sample. OTA1 is side a, OTA2 side b and
# the OTA3 at the k-th mirror length side ck. DC comes first: iout, and
# irp and irn of the replicas. Then the real part at 1 kHz per volt of
# differential input: gm, grp and grn.
proc elk::study::input::figure_name {figure pair side} {
    return [format %s_%02d%s $figure $pair $side]
}

proc elk::study::input::sides {count} {
    set sides {a b}
    for {set index 1} {$index <= $count} {incr index} {
        lappend sides c$index
    }
    return $sides
}

proc elk::study::input::side_figures {side} {
    if {$side in {a b}} {
        return {dc {iout irp irn} ac {gm grp grn}}
    }
    return {dc iout ac gm}
}

proc elk::study::input::sample_names {pair count} {
    set names {}
    foreach analysis {dc ac} {
        foreach side [sides $count] {
            foreach figure [dict get [side_figures $side] $analysis] {
                lappend names [figure_name $figure $pair $side]
            }
        }
    }
    return $names
}

proc elk::study::input::sample_of {figures pair count} {
    set sample {}
    foreach side [sides $count] {
        set figures_of [side_figures $side]
        foreach figure [concat [dict get $figures_of dc] [dict get $figures_of ac]] {
            set value [dict get $figures [figure_name $figure $pair $side]]
            if {$side in {a b}} {
                dict set sample $side $figure $value
            } else {
                dict set sample c [string range $side 1 end] $figure $value
            }
        }
    }
    return $sample
}

# Mismatch decks

proc elk::study::input::instance {name cell ports nets} {
    return "$name [lmap port $ports {dict get $nets $port}] $cell"
}

# Each sample is one section's OTAs on one bias cell: OTA1 (xNNa), OTA2
# (xNNb) and one OTA3 for each mirror length (xNNc1, xNNc2, ...), each
# with its outputs held at vcm and each OTA3 with the ideal injected
# current into INJ.
#
# cells names the subcircuits: bias, ota1, ota2 and ota3 (one per length),
# and values holds vcm, itune and iinj. With direct {sample N ota3 K}
# sample N is wired as the section at DC without capacitors around its
# OTA3 number K, and prints VOUT - VIN and V2 - VOUT. The instances keep
# their order, because ngspice draws the mismatch per instance in netlist
# order, so every sample keeps the draws of the plain deck. KLU solves these
# decks of some 3000 devices about twice as fast as the default solver.
proc elk::study::input::mismatch_deck {header netlist cells values {direct {}}} {
    variable pairs_per_deck
    set count [llength [dict get $cells ota3]]
    set rewired 0
    set chosen 0
    if {[llength $direct]} {
        set rewired [dict get $direct sample]
        set chosen [dict get $direct ota3]
        if {$rewired < 1 || $rewired > $pairs_per_deck || $chosen < 1 || $chosen > $count} {
            elk::study::fail deck "no sample $rewired with OTA3 number $chosen to rewire"
        }
    }
    set lines [list [string trimright $header \n] ".include $netlist" ".option klu" \
        [format ".param vcm=%s itune=%g iinj=%s" [dict get $values vcm] [dict get $values itune] \
            [dict get $values iinj]] \
        "Vdd VDD 0 {vdd}" "Vss VSS 0 0" \
        "Vinp INP 0 DC {vcm} AC 0.5" "Vinn INN 0 DC {vcm} AC 0.5 180"]
    set ota_ports $elk::ota::ports
    set sum_ports $elk::ota::sum::ports

    for {set pair 1} {$pair <= $pairs_per_deck} {incr pair} {
        set id [format %02d $pair]
        set bias_nets [dict create ITUNE ITUNE$id VCP VCP$id VCN VCN$id VDD VDD VSS VSS]
        set shared [dict merge $bias_nets [dict create NB ITUNE$id]]
        lappend lines "Itune$id 0 ITUNE$id {itune}" \
            [instance xbias$id [dict get $cells bias] $elk::bias::ports $bias_nets]

        # OTA1 and OTA2
        if {$pair == $rewired} {
            set v1 V1_$id
            set v2 V2_$id
            set vout VOUT_$id
            set inject INJ_$id
            lappend lines [instance x${id}a [dict get $cells ota1] $ota_ports [dict merge $shared \
                [dict create INP INP INN $v2 OUT $v1 OUTRP $vout OUTRN $inject]]]
            lappend lines [instance x${id}b [dict get $cells ota2] $ota_ports [dict merge $shared \
                [dict create INP $v1 INN $v2 OUT $v2 OUTRP $inject OUTRN $vout]]]
        } else {
            foreach side {a b} cell [list [dict get $cells ota1] [dict get $cells ota2]] {
                set tag $id$side
                lappend lines "Vout$tag OUT$tag 0 DC {vcm}" "Vorp$tag OUTRP$tag 0 DC {vcm}" \
                    "Vorn$tag OUTRN$tag 0 DC {vcm}" \
                    [instance x$tag $cell $ota_ports [dict merge $shared \
                        [dict create INP INP INN INN OUT OUT$tag OUTRP OUTRP$tag OUTRN OUTRN$tag]]]
            }
        }

        # OTA3 at each length
        set index 0
        foreach cell [dict get $cells ota3] {
            incr index
            set tag ${id}c$index
            if {$pair == $rewired && $index == $chosen} {
                lappend lines [instance x$tag $cell $sum_ports [dict merge $shared \
                    [dict create INP $v2 INN $vout OUT $vout INJ $inject]]]
                continue
            }
            lappend lines "Vout$tag OUT$tag 0 DC {vcm}" "Iinj$tag 0 INJ$tag {iinj}" \
                [instance x$tag $cell $sum_ports [dict merge $shared \
                    [dict create INP INP INN INN OUT OUT$tag INJ INJ$tag]]]
        }
    }

    # figures
    lappend lines .control "set num_threads=1" "set numdgt=10" op
    if {$rewired} {
        lappend lines "let vout_direct = v(VOUT_[format %02d $rewired]) - v(INP)" "print vout_direct" \
            "let input_direct = v(V2_[format %02d $rewired]) - v(VOUT_[format %02d $rewired])" \
            "print input_direct"
    }

    # One print per analysis: a print command of its own for each of the
    # 400 figures costs more than the operating point.
    foreach analysis {dc ac} {
        if {$analysis eq "ac"} {
            lappend lines "ac lin 1 1e3 1e3"
        }
        set names {}
        for {set pair 1} {$pair <= $pairs_per_deck} {incr pair} {
            if {$pair == $rewired} {
                continue
            }
            foreach side [sides $count] {
                foreach figure [dict get [side_figures $side] $analysis] {
                    set name [figure_name $figure $pair $side]
                    set source [dict get {iout vout irp vorp irn vorn gm vout grp vorp grn vorn} $figure]
                    set current "i($source[format %02d $pair]$side)"
                    if {$analysis eq "ac"} {
                        set current "real($current)"
                    }
                    lappend lines "let $name = $current"
                    lappend names $name
                }
            }
        }
        lappend lines "print [join $names]"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Samples of one deck, read from its run folder. Two samples of one deck
# whose gm1 and gm2 come out equal show that the instances did not draw
# their own mismatch.
proc elk::study::input::deck_samples {folder count} {
    variable pairs_per_deck
    set names {}
    for {set pair 1} {$pair <= $pairs_per_deck} {incr pair} {
        lappend names {*}[sample_names $pair $count]
    }
    set figures [elk::study::run_figures $folder $names]
    set samples {}
    for {set pair 1} {$pair <= $pairs_per_deck} {incr pair} {
        lappend samples [sample_of $figures $pair $count]
    }
    if {[gms [lindex $samples 0]] eq [gms [lindex $samples 1]]} {
        elk::study::fail $folder "samples 1 and 2 are equal, so the instances share their mismatch"
    }
    return $samples
}

proc elk::study::input::gms {sample} {
    return [list [dict get $sample a gm] [dict get $sample b gm]]
}

proc elk::study::input::samples {folders count} {
    variable decks
    if {[llength $folders] != $decks} {
        elk::study::fail mismatch "[llength $folders] decks, expected exactly $decks"
    }
    set samples {}
    foreach folder $folders {
        lappend samples {*}[deck_samples $folder $count]
    }
    if {[gms [lindex $samples 0]] eq [gms [lindex $samples [sample_number 2 1]-1]]} {
        elk::study::fail mismatch "seeds 1 and 2 give the same first sample"
    }
    return $samples
}

proc elk::study::input::spread {samples} {
    variable pairs_per_deck
    variable decks
    variable head
    return [elk::study::mismatch [lmap sample $samples {gms $sample}] \
        [expr {$pairs_per_deck * $decks}] $head]
}

# Offset at VOUT

proc elk::study::input::figure_of {sample path} {
    if {![dict exists $sample {*}$path]} {
        elk::study::fail offset "sample has no figure '$path'"
    }
    return [elk::study::number offset $path [dict get $sample {*}$path]]
}

proc elk::study::input::positive_gm {sample path} {
    set gm [figure_of $sample $path]
    if {$gm <= 0} {
        elk::study::fail offset "figure '$path' of $gm is not a positive gm"
    }
    return $gm
}

# One sample with its OTA3 number index. OTA1 (+VIN, -V2) and OTA2 (+V1,
# -V2) settle at the differential input that nulls their main output, and
# their replicas are read there. OTA1's positive replica and OTA2's
# negative one end on VOUT, and the other two flow through OTA3's mirror in
# place of the ideal iinj, so with VOUT held at V2 the net current into
# VOUT is
#   rp1 + rn2 - (rn1 + rp2 - iinj) + iout3
# and OTA3 nulls it by its own input V2 - VOUT = -net/gm3.
proc elk::study::input::offset {sample index iinj} {
    set iinj [elk::study::number offset iinj $iinj]
    foreach side {a b} {
        set gm [positive_gm $sample [list $side gm]]
        set null($side) [expr {-[figure_of $sample [list $side iout]] / $gm}]
        set positive($side) [expr {[figure_of $sample [list $side irp]]
            + [figure_of $sample [list $side grp]] * $null($side)}]
        set negative($side) [expr {[figure_of $sample [list $side irn]]
            + [figure_of $sample [list $side grn]] * $null($side)}]
    }
    set gm3 [positive_gm $sample [list c $index gm]]
    set net [expr {$positive(a) + $negative(b) - ($negative(a) + $positive(b) - $iinj)
        + [figure_of $sample [list c $index iout]]}]
    return [dict create vout [expr {-$null(a) + $net / $gm3}] input [expr {-$net / $gm3}] \
        net $net null1 $null(a) null2 $null(b)]
}

# Offsets of every sample at each OTA3 mirror length (the k-th length is
# OTA3 number k of the samples). sigma is over every sample (n - 1), the
# worst is the greatest |VOUT - VIN| of the first head samples, with its
# sample numbered from 1, and input_sigma is that of OTA3's DC input.
proc elk::study::input::offsets {samples lengths iinj {expected ""} {head ""}} {
    variable pairs_per_deck
    variable decks
    if {$expected eq ""} {
        set expected [expr {$pairs_per_deck * $decks}]
    }
    if {$head eq ""} {
        set head $elk::study::input::head
    }
    if {[llength $samples] != $expected} {
        elk::study::fail offset "[llength $samples] samples, expected exactly $expected"
    }
    if {$head < 1 || $head > $expected} {
        elk::study::fail offset "worst of the first $head of $expected samples"
    }
    set result {}
    set index 0
    foreach length $lengths {
        incr index
        set values {}
        set inputs {}
        set number 0
        foreach sample $samples {
            incr number
            if {[catch {offset $sample $index $iinj} estimate]} {
                elk::study::fail offset "sample $number, OTA3 mirror L = $length um: $estimate"
            }
            lappend values [dict get $estimate vout]
            lappend inputs [dict get $estimate input]
        }
        set sizes [lmap value [lrange $values 0 $head-1] {expr {abs($value)}}]
        set worst [elk::study::greatest $sizes]
        dict set result $length [dict create sigma [elk::study::sigma $values] mean [elk::study::mean $values] \
            worst [lindex $values $worst] worst_number [expr {$worst + 1}] \
            input_sigma [elk::study::sigma $inputs] values $values inputs $inputs]
    }
    return $result
}

# The shortest OTA3 mirror length whose offset meets its bar, or the one
# with the least sigma when none does (ties to the shorter)
proc elk::study::input::ota3_length {offsets} {
    variable bars
    if {[dict size $offsets] == 0} {
        elk::study::fail offset "no OTA3 mirror lengths"
    }
    set lengths [lsort -real [dict keys $offsets]]
    set sigmas [lmap length $lengths {
        elk::study::number offset "sigma at L = $length um" [dict get $offsets $length sigma]
    }]
    foreach length $lengths sigma $sigmas {
        if {[shortfall offset $sigma] <= 0} {
            return [dict create length $length sigma $sigma meets 1]
        }
    }
    set least [elk::study::least $sigmas]
    return [dict create length [lindex $lengths $least] sigma [lindex $sigmas $least] meets 0]
}

# The sample of the first deck whose estimate at the kept length is largest,
# so that the direct run sees a figure well above the tolerance (ties to the
# first). values are VOUT - VIN of every sample in order.
proc elk::study::input::direct_sample {values} {
    variable pairs_per_deck
    if {[llength $values] < $pairs_per_deck} {
        elk::study::fail direct "[llength $values] samples, fewer than the $pairs_per_deck of one deck"
    }
    set sizes [lmap value [lrange $values 0 $pairs_per_deck-1] {
        expr {abs([elk::study::number direct "VOUT - VIN" $value])}
    }]
    return [expr {[elk::study::greatest $sizes] + 1}]
}

# The direct run of one sample against its estimate
proc elk::study::input::direct_check {estimate direct} {
    variable direct_tolerance
    set estimate [elk::study::number direct estimate $estimate]
    set direct [elk::study::number direct "direct VOUT - VIN" $direct]
    if {abs($estimate) < [dict get $direct_tolerance least]} {
        elk::study::fail direct [format \
            "the estimate of %.2f mV is under %.1f mV, too small to tell a wrong scale or sign; use another sample" \
            [expr {$estimate * 1e3}] [expr {[dict get $direct_tolerance least] * 1e3}]]
    }
    set allowed [expr {[dict get $direct_tolerance absolute]
        + [dict get $direct_tolerance relative] * abs($estimate)}]
    set difference [expr {$direct - $estimate}]
    return [dict create estimate $estimate direct $direct difference $difference \
        allowed $allowed agrees [expr {abs($difference) <= $allowed}]]
}

# The other samples of the direct deck must keep the gm1 of the plain deck,
# which shows that the rewiring left every draw in place. Returns the
# largest relative change.
proc elk::study::input::same_draws {samples figures rewired {tolerance 1e-6}} {
    variable pairs_per_deck
    if {[llength $samples] != $pairs_per_deck} {
        elk::study::fail direct "[llength $samples] samples of the plain deck, expected $pairs_per_deck"
    }
    set largest 0.0
    for {set pair 1} {$pair <= $pairs_per_deck} {incr pair} {
        if {$pair == $rewired} {
            continue
        }
        set name [figure_name gm $pair a]
        if {![dict exists $figures $name]} {
            elk::study::fail direct "the direct deck printed no $name"
        }
        set held [dict get [lindex $samples $pair-1] a gm]
        set change [expr {abs([dict get $figures $name] / $held - 1)}]
        if {$change > $tolerance} {
            elk::study::fail direct [format \
                "sample %d: gm1 of %.6g S against %.6g S in the plain deck, so the draws moved" \
                $pair [dict get $figures $name] $held]
        }
        set largest [expr {max($largest, $change)}]
    }
    return $largest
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
