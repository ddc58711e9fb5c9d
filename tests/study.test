package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set cases [file join $root tests cases study]
set runs [file join $cases runs]

proc reason {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, got '$message'"
    }
    return $message
}

proc lag_of {case} {
    global runs
    dict get [elk::study::run_figures [file join $runs $case] lag_deg] lag_deg
}

# samples of gm1/gm2 = 1 with the given ratios put in at the given places
proc pairs {count args} {
    set result [lrepeat $count {1e-4 1e-4}]
    foreach {index ratio} $args {
        lset result $index [list [expr {1e-4 * $ratio}] 1e-4]
    }
    return $result
}

# ngspice output

test study-1.0 {figures of a good run} -body {
    elk::study::run_figures [file join $runs good] {gm_us lag_deg replica_ratio}
} -result {gm_us 181.977 lag_deg 0.464752 replica_ratio 1.05768}

test study-1.1 {no run.out fails} -body {
    reason {lag_of missing}
} -match glob -result {*no ngspice output*}

test study-1.2 {an empty run.out fails} -body {
    reason {lag_of empty}
} -match glob -result {*empty ngspice output*}

test study-1.3 {a garbled value fails} -body {
    reason {lag_of garbled}
} -match glob -result {*figure 'lag_deg' is '0.46.4752', not a number*}

test study-1.4 {nan fails} -body {
    reason {lag_of nan}
} -match glob -result {*figure 'lag_deg' is 'nan', not a number*}

test study-1.5 {an overflowing value fails} -body {
    reason {lag_of infinite}
} -match glob -result {*figure 'lag_deg'*not finite*}

test study-1.6 {a blank value fails} -body {
    reason {lag_of blank}
} -match glob -result {*figure 'lag_deg' is '', not a number*}

test study-1.7 {a truncated output misses its figure} -body {
    reason {lag_of truncated}
} -match glob -result {*figure 'lag_deg' missing*}

test study-1.8 {a figure printed twice fails} -body {
    reason {lag_of twice}
} -match glob -result {*figure 'lag_deg' printed twice*}

test study-1.9 {a nonzero exit fails even with good figures} -body {
    reason {lag_of failed}
} -match glob -result {*ngspice exited with status 1*}

test study-1.10 {no exit status fails} -body {
    reason {lag_of unrun}
} -match glob -result {*no exit status, ngspice did not run*}

test study-1.11 {an unreadable exit status fails} -body {
    reason {lag_of status}
} -match glob -result {*exit status 'x1' is unreadable*}

test study-1.12 {an ngspice error line fails even with good figures} -body {
    reason {lag_of error}
} -match glob -result {*ngspice error: Error: no such vector ph_hi*}

test study-1.13 {a figure that is not asked for is not checked} -body {
    elk::study::figures "lag_deg = 0.5\nnoise = junk\n" lag_deg text
} -result {lag_deg 0.5}

# worst, least and spread

test study-2.0 {greatest in every position} -body {
    list [elk::study::greatest {0.9 0.2 0.5}] [elk::study::greatest {0.2 0.9 0.5}] \
        [elk::study::greatest {0.2 0.5 0.9}]
} -result {0 1 2}

test study-2.1 {least in every position} -body {
    list [elk::study::least {0.1 0.8 0.5}] [elk::study::least {0.8 0.1 0.5}] \
        [elk::study::least {0.8 0.5 0.1}]
} -result {0 1 2}

test study-2.2 {ties go to the first listed} -body {
    list [elk::study::greatest {0.3 0.7 0.7}] [elk::study::least {0.7 0.3 0.3}] \
        [elk::study::greatest {0.5 0.5 0.5}]
} -result {1 1 0}

test study-2.3 {negative values are compared as values} -body {
    list [elk::study::greatest {-2 -1 -3}] [elk::study::least {-2 -1 -3}]
} -result {1 2}

test study-2.4 {a garbled value in a list fails} -body {
    reason {elk::study::greatest {0.1 x 0.3}}
} -match glob -result {*not a number*}

test study-2.6 {sample standard deviation by hand} -body {
    format %.9f [elk::study::sigma {1 2 3 4}]
} -result [format %.9f [expr {sqrt(5.0 / 3.0)}]]

test study-2.7 {a spread of one value fails} -body {
    reason {elk::study::sigma {1.0}}
} -match glob -result {*at least two values*}

test study-2.8 {Qd error on both sides of one} -body {
    list [format %.12f [elk::study::qd_error 1.0816]] [format %.12f [elk::study::qd_error 0.9216]]
} -result {0.040000000000 0.040000000000}

# The ratios are 1.05, 0.95 and 38 times 1.0, so the mean is 1.0 and the
# squares sum to 2 x 0.05^2 = 0.005. The sample sigma is sqrt(0.005/39) = 0.011323.
test study-2.9 {40 samples give spread and worst sample} -body {
    set spread [elk::study::mismatch [pairs 40 7 1.05 30 0.95]]
    list [dict get $spread count] [dict get $spread worst_sample] \
        [format %.6f [dict get $spread worst_error]] [format %.6f [dict get $spread sigma]]
} -result [list 40 30 [format %.6f [expr {1 - sqrt(0.95)}]] 0.011323]

test study-2.10 {the worst sample is found first and last} -body {
    list [dict get [elk::study::mismatch [pairs 40 0 1.08 39 1.02]] worst_sample] \
        [dict get [elk::study::mismatch [pairs 40 0 1.02 39 1.08]] worst_sample]
} -result {0 39}

test study-2.11 {a low ratio outweighs a high one of the same distance} -body {
    dict get [elk::study::mismatch [pairs 40 3 1.10 4 0.90]] worst_sample
} -result 4

test study-2.12 {39 samples fail} -body {
    reason {elk::study::mismatch [pairs 39]}
} -match glob -result {*39 samples, expected exactly 40*}

test study-2.13 {41 samples fail} -body {
    reason {elk::study::mismatch [pairs 41]}
} -match glob -result {*41 samples, expected exactly 40*}

test study-2.14 {no samples fail} -body {
    reason {elk::study::mismatch {}}
} -match glob -result {*0 samples, expected exactly 40*}

# shared decks and records

test study-5.0 {the model set is named without its path} -body {
    elk::study::models_name
} -result {$PDK_ROOT/sky130A/libs.tech/combined}

test study-5.1 {no PDK_ROOT stops with a message} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    reason {elk::study::models}
} -cleanup {
    array set ::env $saved
} -match glob -result {PDK_ROOT: not set*}

test study-5.2 {the SS header takes high R and C} -body {
    set text [elk::study::header /kit {a title} {corner ss vdd 3.0 temp 125} 7 1]
    list [string match "\* a title\n*" $text] \
        [regexp -all -line {^\.include /kit/.*(_high|ss)[^/]*\.spice$} $text] \
        [regexp -line {^\.option seed=7$} $text] [regexp -line {^\.param MC_MM_SWITCH=1 } $text] \
        [regexp -line {^\.temp 125$} $text] [regexp -line {^\.param vdd=3.0$} $text]
} -result {1 6 1 1 1 1}

test study-5.3 {scaling keeps whole finger counts and snaps widths} -body {
    list [elk::study::scaled {w 4.5 nf 5} 2.0 case] \
        [elk::study::scaled {w 6.0 nf 4} [expr {10.6 / 9.2}] case]
} -result [list {w 4.5 nf 10} [list w [elk::cell::snap [expr {6.0 * 10.6 / 9.2}]] nf 4]]

test study-5.4 {a width that cannot be snapped near its scale fails} -body {
    reason {elk::study::scaled {w 0.42 nf 1} 1.0059 case}
} -match glob -result {*off the scaled width by more than 0.5 %*}

# input stage: needed Itune

set stage_cases [file join $cases input_stage]
set grid $elk::study::input::grid

proc power_law {exponent} {
    lmap ratio $::grid {expr {40e-6 * $ratio ** $exponent}}
}

test study-6.0 {needed Itune of a 0.75 power law, capacitance up 11.5 %} -body {
    set trim [elk::study::input::trim $grid [power_law 0.75] [expr {40e-6 * 1.115}]]
    list [dict get $trim reach] [format %.9f [dict get $trim ratio]]
} -result [list ok [format %.9f [expr {1.115 ** (1 / 0.75)}]]]

test study-6.1 {needed Itune of the same law, capacitance down 11.5 %} -body {
    set trim [elk::study::input::trim $grid [power_law 0.75] [expr {40e-6 * 0.885}]]
    list [dict get $trim reach] [format %.9f [dict get $trim ratio]]
} -result [list ok [format %.9f [expr {0.885 ** (1 / 0.75)}]]]

test study-6.2 {a target on a grid point gives that point} -body {
    format %.9f [dict get [elk::study::input::trim $grid [power_law 0.75] [expr {40e-6 * 1.4 ** 0.75}]] ratio]
} -result 1.400000000

test study-6.3 {a target beyond 2x is out of reach, flagged high} -body {
    elk::study::input::trim $grid [power_law 0.75] [expr {40e-6 * 2 ** 0.75 * 1.001}]
} -result {ratio 2.0 reach high}

test study-6.4 {a target under 0.5x is out of reach, flagged low} -body {
    elk::study::input::trim $grid [power_law 0.75] [expr {40e-6 * 0.5 ** 0.75 * 0.999}]
} -result {ratio 0.5 reach low}

test study-6.5 {an out-of-reach trim fails its bar at the end of the range} -body {
    set candidate [dict create name far figures [elk::study::read_dict [file join $stage_cases passing.tcl]]]
    list [lmap miss [elk::study::input::misses [dict set candidate figures trim ss_3.0V_125C 2.0]] {lindex $miss 0}] \
        [lmap miss [elk::study::input::misses [dict set candidate figures trim ss_3.0V_125C 0.5]] {lindex $miss 0}]
} -result {trim trim}

test study-6.6 {gm that does not rise with bias fails} -body {
    set gms [power_law 0.75]
    lset gms 5 [lindex $gms 4]
    reason {elk::study::input::trim $grid $gms 40e-6}
} -match glob -result {*gm does not rise with bias*}

test study-6.7 {a garbled gm fails the trim} -body {
    set gms [power_law 0.75]
    lset gms 3 4.1e-5x
    reason {elk::study::input::trim $grid $gms 40e-6}
} -match glob -result {*not a number*}

test study-6.8 {alpha of a 0.75 power law} -body {
    format %.9f [elk::study::input::alpha $grid [power_law 0.75]]
} -result 0.750000000

test study-6.9 {gm between grid points follows the same law} -body {
    format %.6e [elk::study::input::gm_at $grid [power_law 0.75] 1.7]
} -result [format %.6e [expr {40e-6 * 1.7 ** 0.75}]]

# input stage: section supply and samples

# By hand: OTA1 131.2, OTA2 131.2 - 38.1 (1 - 0.34509/1.0592) = 105.5131,
# OTA3 (131.2 - 38.1)/4 = 23.275, bias cell 15 and Itune 10.
test study-7.0 {section supply estimate by hand} -body {
    set parts [elk::study::input::section_parts 131.2e-6 38.1e-6 15e-6 10e-6]
    list [lmap key {ota1 ota2 ota3 bias section} {format %.4f [expr {[dict get $parts $key] * 1e6}]}] \
        [format %.4f [expr {[elk::study::input::section_supply 131.2e-6 38.1e-6 15e-6 10e-6] * 1e6}]]
} -result {{131.2000 105.5131 23.2750 25.0000 284.9881} 284.9881}

test study-7.1 {a replica current above the OTA current fails} -body {
    reason {elk::study::input::section_supply 40e-6 41e-6 5e-6 4e-6}
} -match glob -result {*OTA current*replica current*}

test study-7.1.1 {a replica current equal to the OTA current fails} -body {
    reason {elk::study::input::section_supply 40e-6 40e-6 5e-6 4e-6}
} -match glob -result {*OTA current*replica current*}

test study-7.1.2 {a garbled bias cell current fails} -body {
    reason {elk::study::input::section_supply 40e-6 10e-6 5e-6x 4e-6}
} -match glob -result {*bias cell current*not a number*}

test study-7.1.3 {a garbled Itune fails} -body {
    reason {elk::study::input::section_supply 40e-6 10e-6 5e-6 4e-6x}
} -match glob -result {*Itune*not a number*}

test study-7.1.4 {no bias cell current or no Itune fails} -body {
    list [reason {elk::study::input::section_supply 40e-6 10e-6 0 4e-6}] \
        [reason {elk::study::input::section_supply 40e-6 10e-6 5e-6 -4e-6}]
} -match glob -result {*must be positive*must be positive*}

test study-7.2 {samples are numbered seed by seed} -body {
    list [elk::study::input::sample_number 1 1] [elk::study::input::sample_number 1 20] \
        [elk::study::input::sample_number 2 1] [elk::study::input::sample_number 2 20] \
        [elk::study::input::sample_place 21] [elk::study::input::sample_place 40] \
        [elk::study::input::sample_place 200]
} -result {1 20 21 40 {2 1} {2 20} {10 20}}

# The case decks put gm1/gm2 = 1.03 at sample 21 (seed 2, pair 1) and 1.09
# at sample 41 (seed 3, pair 1), so the worst of the first 40 is sample 21.
test study-7.3 {200 samples from 10 decks: spread over all, worst over the first 40} -body {
    set folders [lmap seed {01 02 03 04 05 06 07 08 09 10} {file join $cases pairs mc_$seed}]
    set pairs [elk::study::input::samples $folders]
    set spread [elk::study::input::spread $pairs]
    list [llength $pairs] [lmap gm [lindex $pairs 20] {format %.3e $gm}] [dict get $spread worst_sample] \
        [format %.9f [dict get $spread worst_error]] [format %.9f [dict get $spread sigma]] \
        [dict get $spread head]
} -result [list 200 {1.030e-04 1.000e-04} 20 [format %.9f [expr {sqrt(1.03) - 1}]] 0.007736189 40]

test study-7.4 {two equal pairs in one deck fail} -body {
    reason {elk::study::input::deck_pairs [file join $cases pairs_shared mc_01]}
} -match glob -result {*pairs 1 and 2 are equal*}

test study-7.5 {nine decks fail} -body {
    set folders [lmap seed {01 02 03 04 05 06 07 08 09} {file join $cases pairs mc_$seed}]
    reason {elk::study::input::samples $folders}
} -match glob -result {*9 decks, expected exactly 10*}

test study-7.6 {a deck that did not run fails the samples} -body {
    set folders [lmap seed {01 02 03 04 05 06 07 08 09} {file join $cases pairs mc_$seed}]
    lappend folders [file join $runs unrun]
    reason {elk::study::input::samples $folders}
} -match glob -result {*no exit status*}

# input stage: bars and the pick

proc stage_candidate {name case args} {
    set figures [elk::study::read_dict [file join $::stage_cases $case.tcl]]
    foreach {bar point value} $args {
        dict set figures $bar $point $value
    }
    return [dict create name $name figures $figures]
}

proc missed {candidate} {
    lmap miss [elk::study::input::misses $candidate] {lindex $miss 0}
}

test study-8.0 {the case candidate meets every bar} -body {
    missed [stage_candidate a passing]
} -result {}

set edges {
    peak_ratio     ff_3.0V_-40C            1.399     1.401
    compression_db ss_3.0V_125C            1.001     0.999
    trim           tt_3.0V_-40C            0.549     0.551
    trim           ss_3.0V_125C            1.801     1.799
    lag            ss_3.0V_125C            1.001     0.999
    gain           {ff_5.5V_-40C at 0.5x}  1999      2001
    gain           {tt_3.0V_-40C at 1x}    1999      2001
    gain_high      {ss_3.0V_125C at 2x}    999       1001
    sigma          tt_3.3V_27C             0.02601   0.02599
    qd             tt_3.3V_27C             0.04001   0.03999
    supply         tt_3.3V_27C             340.1e-6  339.9e-6
}
set index 0
foreach {bar point past inside} $edges {
    test study-8.1.$index "$bar just past its bar at $point fails, just inside passes" -body {
        set failing [stage_candidate a passing $bar $point $past]
        set passing [stage_candidate a passing $bar $point $inside]
        list [missed $failing] [dict get [elk::study::input::pick [list $failing]] chosen] \
            [missed $passing] [dict get [elk::study::input::pick [list $passing]] chosen]
    } -result [list $bar {} {} a]
    incr index
}

test study-8.2 {a figure on its limit meets the bar} -body {
    missed [stage_candidate a passing peak_ratio tt_3.3V_27C 1.4 lag tt_3.0V_-40C 1.0 \
        trim tt_3.0V_-40C 0.55 trim tt_3.0V_125C 1.8 supply tt_3.3V_27C 340e-6]
} -result {}

test study-8.3 {the miss names the worst point and counts the points} -body {
    elk::study::input::misses [stage_candidate a passing lag tt_3.0V_125C 1.2 lag ss_3.0V_125C 1.1]
} -result {{lag tt_3.0V_125C 1.2 0.19999999999999996 2 4}}

test study-8.4 {least supply among passing, in both orders} -body {
    set low [stage_candidate low passing supply tt_3.3V_27C 250e-6]
    set high [stage_candidate high passing supply tt_3.3V_27C 300e-6]
    list [dict get [elk::study::input::pick [list $low $high]] chosen] \
        [dict get [elk::study::input::pick [list $high $low]] chosen]
} -result {low low}

test study-8.5 {a failing candidate with less supply is passed over, in both orders} -body {
    set cheap [stage_candidate cheap passing supply tt_3.3V_27C 200e-6 lag ss_3.0V_125C 1.01]
    set fine [stage_candidate fine passing supply tt_3.3V_27C 300e-6]
    list [dict get [elk::study::input::pick [list $cheap $fine]] chosen] \
        [dict get [elk::study::input::pick [list $fine $cheap]] chosen] \
        [dict get [elk::study::input::pick [list $cheap $fine]] passing]
} -result {fine fine fine}

test study-8.6 {equal supply goes to the smaller sigma, in both orders} -body {
    set wide [stage_candidate wide passing sigma tt_3.3V_27C 0.024]
    set narrow [stage_candidate narrow passing sigma tt_3.3V_27C 0.018]
    list [dict get [elk::study::input::pick [list $wide $narrow]] chosen] \
        [dict get [elk::study::input::pick [list $narrow $wide]] chosen]
} -result {narrow narrow}

test study-8.7 {a full tie goes to the first listed} -body {
    set first [stage_candidate first passing]
    set second [stage_candidate second passing]
    list [dict get [elk::study::input::pick [list $first $second]] chosen] \
        [dict get [elk::study::input::pick [list $second $first]] chosen]
} -result {first second}

test study-8.8 {with none passing, the fewest missed bars is named closest, in both orders} -body {
    set one [stage_candidate one passing qd tt_3.3V_27C 0.08]
    set two [stage_candidate two passing lag ss_3.0V_125C 1.01 sigma tt_3.3V_27C 0.0261]
    list [elk::study::input::pick [list $two $one]] \
        [dict get [elk::study::input::pick [list $one $two]] best]
} -result [list [dict create chosen {} best one passing {} misses [dict create \
    two [list [list lag ss_3.0V_125C 1.01 [expr {(1.01 - 1.0) / 1.0}] 1 4] \
              [list sigma tt_3.3V_27C 0.0261 [expr {(0.0261 - 0.026) / 0.026}] 1 1]] \
    one [list [list qd tt_3.3V_27C 0.08 [expr {(0.08 - 0.04) / 0.04}] 1 1]]]] one]

test study-8.9 {with equal counts the smaller worst shortfall is closest, in both orders} -body {
    set near [stage_candidate near passing supply tt_3.3V_27C 350e-6]
    set far [stage_candidate far passing gain {tt_3.0V_-40C at 1x} 1500]
    list [dict get [elk::study::input::pick [list $far $near]] best] \
        [dict get [elk::study::input::pick [list $near $far]] best]
} -result {near near}

test study-8.10 {a garbled figure fails the pick} -body {
    reason {elk::study::input::pick [list [stage_candidate a passing] [stage_candidate b garbled]]}
} -match glob -result {*figure 'trim' is '1.4x1', not a number*}

test study-8.11 {a missing figure fails the pick} -body {
    reason {elk::study::input::pick [list [stage_candidate a passing] [stage_candidate b missing]]}
} -match glob -result {*b has no figure 'qd'*}

test study-8.12 {a figure without points fails the pick} -body {
    set empty [stage_candidate b passing]
    dict set empty figures lag {}
    reason {elk::study::input::pick [list [stage_candidate a passing] $empty]}
} -match glob -result {*b figure 'lag' holds no points*}

test study-8.13 {no candidates fail} -body {
    reason {elk::study::input::pick {}}
} -match glob -result {*no candidates*}

test study-8.14 {why a candidate lost} -body {
    set chosen [stage_candidate chosen passing supply tt_3.3V_27C 290e-6]
    set dear [stage_candidate dear passing supply tt_3.3V_27C 312.5e-6]
    set poor [stage_candidate poor passing peak_ratio ss_3.0V_125C 1.2 trim ss_3.0V_125C 2.0]
    set pick [elk::study::input::pick [list $chosen $dear $poor]]
    list [elk::study::input::reason $dear $chosen [dict get $pick misses dear]] \
        [elk::study::input::reason $poor $chosen [dict get $pick misses poor] \
            {trim {ss_3.0V_125C high}}]
} -result [list {meets every bar, draws 22.5 uA more than chosen} \
    [join {{peak ratio 1.200 at ss_3.0V_125C (1 of 4 points), bar at least 1.400}
           {needed Itune beyond 2.000 x (out of reach) at ss_3.0V_125C (1 of 4 points), bar 0.550 x to 1.800 x}} {; }]]

# input stage: the bias cell of a candidate

set bias_cases [file join $cases bias]
set ota_committed [elk::cell::read [file join $root sized ota_do.tcl]]
set bias_committed [elk::cell::read [file join $root sized bias_tune.tcl]]
set ota_case [elk::cell::read [file join $bias_cases triplet_i9u2_w3.tcl]]
set bias_case [elk::cell::read [file join $bias_cases triplet_i9u2_w3_bias.tcl]]

# Differences between two records, numbers compared as numbers
proc differences {record expected} {
    set result {}
    if {[dict get $record ibias] != [dict get $expected ibias]} {
        lappend result "ibias [dict get $record ibias] against [dict get $expected ibias]"
    }
    set groups [dict get $record groups]
    dict for {group sizes} [dict get $expected groups] {
        if {![dict exists $groups $group]} {
            lappend result "no $group"
            continue
        }
        foreach key {model l w nf} {
            set value [dict get $groups $group $key]
            set wanted [dict get $sizes $key]
            if {$key eq "model" ? $value ne $wanted : $value != $wanted} {
                lappend result "$group $key $value against $wanted"
            }
        }
    }
    foreach group [dict keys $groups] {
        if {![dict exists $expected groups $group]} {
            lappend result "extra $group"
        }
    }
    return $result
}

proc plain_tails {width} {
    set ota $::ota_committed
    dict set ota stage plain
    dict set ota groups tail [list model nfet_g5v0d10v5 l 4.0 w $width nf 1]
    return $ota
}

test study-9.0 {the committed ota_do gives back the committed bias_tune} -body {
    differences [elk::study::input::bias_variant $ota_committed $bias_committed] $bias_committed
} -result {}

test study-9.1 {the 9.2 uA candidate with 3 um mirrors gives the bias cell worked by hand} -body {
    differences [elk::study::input::bias_variant $ota_case $bias_committed] $bias_case
} -result {}

test study-9.2 {cascode copies at their cascodes' density, tops at 3.5 and 6 times under the mirror's W/L} -body {
    set groups [dict get [elk::study::input::bias_variant $ota_case $bias_committed] groups]
    set own [dict get $ota_case groups]
    set current [dict get $ota_case ibias]
    set branch [expr {$current / 2.4 / 2}]
    set result {}
    foreach {copy cascode} {vcp_diode cascode_p vcn_diode cascode_n} {
        set copied [expr {$branch / ([dict get $groups $copy w] * [dict get $groups $copy nf])}]
        set served [expr {$current / ([dict get $own $cascode w] * [dict get $own $cascode nf])}]
        lappend result [format %.2f [expr {$copied / $served}]]
    }
    foreach {top mirror} {vcp_top mirror_p vcn_top mirror_n} {
        set ratio [expr {[dict get $groups $top w] / [dict get $groups $top l] / $branch}]
        set served [expr {[dict get $own $mirror w] / [dict get $own $mirror l] / $current}]
        lappend result [format %.3f [expr {$served / $ratio}]]
    }
    set result
} -result {1.00 1.00 3.500 6.000}

test study-9.3 {the candidate's tails run at its current per side from its bias cell} -body {
    format %.4f [elk::study::input::check_side $ota_case [elk::study::input::bias_variant $ota_case $bias_committed]]
} -result 1.0010

# The diode's width is the width of both tails over 9.6, shared by the
# committed cell's three fingers, so two tails of 6.225 um (12.45 um
# together) ask for 0.43229 um a finger, which the grid puts at 0.43
# (-0.53 %), and two of 6.15 um ask for 0.42708 um, put at 0.425 (-0.49 %).
test study-9.4 {an Itune diode just past 0.5 % off the grid fails, just inside passes} -body {
    list [reason {elk::study::input::bias_variant [plain_tails 6.225] $bias_committed}] \
        [dict get [elk::study::input::bias_variant [plain_tails 6.15] $bias_committed] groups mirror_in w]
} -result {{bias mirror_in w: 0.43 um is off the exact 0.4323 um by more than 0.5 %} 0.425}

test study-9.5 {tails at two lengths fail} -body {
    set ota $ota_committed
    dict set ota groups tail_centre l 5.0
    reason {elk::study::input::bias_variant $ota $bias_committed}
} -match glob -result {ota_do: tails differ in L or model*}

test study-9.6 {a bias group with no sizing rule fails} -body {
    set base $bias_committed
    dict set base groups bias_extra {model nfet_g5v0d10v5 l 4.0 w 1.0 nf 1}
    reason {elk::study::input::bias_variant $ota_case $base}
} -result {bias_tune: no rule to size group bias_extra for a candidate}

test study-9.7 {a bias record without one of its groups fails} -body {
    set base $bias_committed
    dict unset base groups vcp_top
    reason {elk::study::input::bias_variant $ota_case $base}
} -result {bias_tune: missing key 'groups vcp_top'}

test study-9.8 {an OTA record without a group the bias cell copies fails} -body {
    set ota $ota_case
    dict unset ota groups cascode_n
    reason {elk::study::input::bias_variant $ota $bias_committed}
} -result {ota_do: missing key 'groups cascode_n'}

test study-9.9 {a garbled current per side fails} -body {
    reason {elk::study::input::bias_variant [dict replace $ota_case ibias 9.2u] $bias_committed}
} -match glob -result {*current per side*'9.2u', not a number*}

# input stage: what the tool writes

set tool [file join $root tools input_stage_study.tcl]
set written [file join $root build tests input_stage]

test study-10.0 {the tool writes 45 candidates, none with the triode stage, each with its own bias cell} -setup {
    file delete -force $written
} -body {
    set output [exec tclsh $tool -run no -out $written]
    set names [glob -tails -directory $written -type d *]
    set candidate [file join $written triplet_i9u2_w3]
    set deck [elk::study::slurp [file join $candidate sweep_tt_3.3V_27C run.sp]]
    set netlist [elk::study::slurp [file join $candidate netlist.spice]]
    list [string match "*of 45 candidates*nothing was run" $output] [llength $names] \
        [llength [lsearch -all $names triode*]] \
        [differences [elk::cell::read [file join $candidate record.tcl]] $ota_case] \
        [differences [elk::cell::read [file join $candidate bias.tcl]] $bias_case] \
        [regexp -all -line {^\.subckt (ota_do|bias_tune) } $netlist] \
        [regexp -all -line {^\.param vcm=1\.5 itune=3\.83333e-06 bias=1$} $deck] \
        [regexp -all -line {^xbias ITUNE VCP VCN VDD VSS bias_tune$} $deck]
} -result {1 45 0 {} {} 2 1 1}

test study-10.1 {the OTAs of a mismatch pair share one bias cell and its Itune} -body {
    set deck [elk::study::slurp [file join $written triplet_i9u2_w3 mc_01 run.sp]]
    list [regexp -all -line {^Itune\d\d 0 ITUNE\d\d \{itune\}$} $deck] \
        [regexp -all -line {^xbias\d\d ITUNE\d\d VCP\d\d VCN\d\d VDD VSS bias_tune$} $deck] \
        [regexp -inline -all -line {^x07[ab] .*$} $deck]
} -result {20 20 {{x07a INP INN OUT07a OUTRP07a OUTRN07a ITUNE07 VCP07 VCN07 VDD VSS ota_do} {x07b INP INN OUT07b OUTRP07b OUTRN07b ITUNE07 VCP07 VCN07 VDD VSS ota_do}}}

test study-10.2 {a triode candidate is no longer known} -body {
    catch {exec tclsh $tool -run no -only triode_i12u0_w5 -out $written} message
    string match "*-only: no candidate triode_i12u0_w5*" $message
} -result 1

cleanupTests
