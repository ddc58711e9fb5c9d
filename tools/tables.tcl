#!/usr/bin/env tclsh
# gm/ID and gds/ID tables of the 5 V devices, one ngspice run per corner

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elk

proc usage {} {
    puts stderr "usage: tclsh tools/tables.tcl -out DIR"
    exit 2
}

proc quit {message} {
    puts stderr "tables: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
}

# command line

if {[llength $argv] != 2 || [lindex $argv 0] ne "-out"} usage
set begun [clock milliseconds]
set out [file normalize [lindex $argv 1]]

set pdk sky130A
if {[info exists env(PDK)] && $env(PDK) ne ""} {
    set pdk $env(PDK)
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    quit "PDK_ROOT is not set: point it at the folder that holds $pdk"
}
set library [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
if {![file isfile $library]} {
    quit "no combined models at \$PDK_ROOT/$pdk/libs.tech/combined/sky130.lib.spice (PDK_ROOT is $env(PDK_ROOT))"
}
set model_text "\$PDK_ROOT/$pdk/libs.tech/combined/sky130.lib.spice"
if {[auto_execok ngspice] eq ""} {
    quit "ngspice is not on PATH"
}

set template [file join $root tools gmid_sweep.sp]
if {[catch {slurp $template} deck_template]} {
    quit "no sweep deck: $deck_template"
}

# sweep grid

set lengths [elk::tables::axis l]
set temperatures [elk::tables::axis temp]
set vgs_values [elk::tables::axis vgs]
set vds_values [elk::tables::axis vds]
set vstop [lindex $elk::tables::supply 1]
set quantities $elk::tables::quantities
set devices $elk::tables::devices
set corners $elk::tables::corners
set widths $elk::tables::widths

# The two devices share wval in the deck, so the union of their widths is
# swept and each keeps its own.
set swept_widths [lsort -real -unique [concat {*}[dict values $widths]]]

# finger widths that the bins must cover (um)
set span {1 15}

set prefix {}
dict set prefix nfet_g5v0d10v5 @m.xn.msky130_fd_pr__nfet_g5v0d10v5
dict set prefix pfet_g5v0d10v5 @m.xp.msky130_fd_pr__pfet_g5v0d10v5
set vectors {v-sweep v(g) v(d)}
foreach device $devices {
    foreach quantity $quantities {
        lappend vectors "[dict get $prefix $device]\[$quantity\]"
    }
}

# run folders

# The folder is named after the output folder, so that the committed and
# the build copy can be made at the same time without sharing a folder.
set relative [file split $out]
set top [file split $root]
if {[lrange $relative 0 [llength $top]-1] eq $top} {
    set relative [lrange $relative [llength $top] end]
}
set work [file join $root build tables_runs [regsub -all {[^A-Za-z0-9.]+} [join $relative _] _]]

set folders {}
foreach corner $corners {
    set deck [string map [list \
        @MODELS@ $library @CORNER@ $corner \
        @LENGTH@ [lindex $lengths 0] @WIDTH@ [lindex $swept_widths 0] \
        @LENGTHS@ $lengths @WIDTHS@ $swept_widths @TEMPERATURES@ $temperatures \
        @VSTOP@ $vstop \
        @VGSSTEP@ [dict get $elk::tables::steps vgs] \
        @VDSSTEP@ [dict get $elk::tables::steps vds]] $deck_template]
    if {[regexp {@[A-Z]+@} $deck placeholder]} {
        quit "$template: placeholder $placeholder is not filled in"
    }
    set folder [file join $work ${pdk}_$corner]
    file delete -force $folder
    write_file [file join $folder run.sp] $deck
    # The sky130 models need ngspice's HSPICE mode, which ngspice reads from
    # .spiceinit in the folder it is started in.
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\n"
    dict set folders $corner $folder
}

# three ngspice processes, one thread each

set started [clock milliseconds]
set script {cd "$1" || exit 1; OMP_NUM_THREADS=1 ngspice -b run.sp > run.out 2> run.err; echo $? > rc}
set pipes {}
dict for {corner folder} $folders {
    dict set pipes $corner [open |[list sh -c $script sh $folder 2>@1] r]
}
set failures {}
dict for {corner pipe} $pipes {
    set chatter [read $pipe]
    if {[catch {close $pipe} message]} {
        lappend failures "$corner: run script failed: $message"
    } elseif {[string trim $chatter] ne ""} {
        lappend failures "$corner: run script printed '[string trim $chatter]'"
    }
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

# checks of one run

# Some pfet bins of the kit carry a negative Eta0 (phv_model.39 in tt and ff,
# phv_model.32 in ss, both at L of 1 to 2 um), and BSIM4's parameter check
# says so whenever one is loaded. That warning, right after its "Checking
# parameters" line, is let through and no other.
proc check_run {folder} {
    set complaint ""
    foreach stream {run.err run.out} {
        set path [file join $folder $stream]
        if {![file exists $path]} {
            error "$path: missing"
        }
        set number 0
        set previous ""
        foreach line [split [slurp $path] \n] {
            incr number
            if {[regexp {^Warning: Eta0 = \S+ is negative\.$} $line]
                    && [regexp {^Checking parameters for BSIM 4\.5 model \S+$} $previous]} {
                set previous $line
                continue
            }
            if {[regexp -nocase {^\s*(error|fatal|warning)\M} $line]
                    || [regexp -nocase {singular matrix|stepping failed|timestep too small|iteration limit|no such vector} $line]} {
                set complaint "$path:$number: ngspice reports '[string trim $line]'"
                break
            }
            if {[string trim $line] ne ""} {
                set previous $line
            }
        }
        if {$complaint ne ""} break
    }
    set status [file join $folder rc]
    if {![file exists $status]} {
        error "$folder: no exit status, ngspice did not run"
    }
    set code [string trim [slurp $status]]
    if {$code ne "0"} {
        error "$folder: ngspice exited with status '$code'[expr {$complaint eq "" ? "" : "; $complaint"}]"
    }
    if {$complaint ne ""} {
        error $complaint
    }
    set log [slurp [file join $folder run.out]]
    if {![regexp -line {^elk sweep complete$} $log]} {
        error "$folder/run.out: the sweep did not reach its end"
    }
    if {![regexp -line {^\*\* (ngspice-\S+)\s*$} $log -> version]} {
        error "$folder/run.out: no ngspice version line"
    }
    return $version
}

# One wrdata file holds one width, L and temperature, VGS running fastest.
proc read_sweep {path} {
    global vectors vgs_values vds_values
    if {![file exists $path]} {
        error "$path: missing"
    }
    set lines [split [string trimright [slurp $path] \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $vectors} {
        error "$path:1: vectors '$names' are not '$vectors'"
    }
    set expected [expr {[llength $vgs_values] * [llength $vds_values]}]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $expected} {
        error "$path: [llength $rows] rows where $expected belong"
    }
    set result {}
    set index 0
    foreach vds $vds_values {
        foreach vgs $vgs_values {
            set line [lindex $rows $index]
            incr index
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != [llength $vectors]} {
                error "$path:[expr {$index + 1}]: [llength $words] columns where [llength $vectors] belong"
            }
            foreach word $words {
                elk::tables::number "$path:[expr {$index + 1}]" $word value
            }
            if {abs([lindex $words 1] - $vgs) > 1e-6 || abs([lindex $words 2] - $vds) > 1e-6} {
                error "$path:[expr {$index + 1}]: bias [lindex $words 1] V, [lindex $words 2] V where $vgs V, $vds V belongs"
            }
            lappend result [lrange $words 3 end]
        }
    }
    return $result
}

# The bins ngspice chose, from the showmod lines after each "elk bins" line:
# a dict of width, length and instance to model, lmin, lmax, wmin, wmax in um.
proc read_bins {path} {
    global swept_widths lengths
    set bins {}
    set here {}
    set model {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[regexp {^elk bins w (\S+) l (\S+)$} $line -> width length]} {
            set here [list $width $length]
            set model {}
        } elseif {[regexp {^\s*model\s+(x[np]):(\S+)$} $line -> instance name]} {
            if {$here eq ""} {
                error "$path:$number: model line ahead of any 'elk bins' line"
            }
            set model [concat $here $instance]
            dict set bins {*}$model model $name
        } elseif {[regexp {^\s*(lmin|lmax|wmin|wmax)\s+(\S+)$} $line -> key value]} {
            if {$model eq ""} {
                error "$path:$number: '$key' outside a showmod listing"
            }
            elk::tables::number "$path:$number" $value $key
            dict set bins {*}$model $key [format %.6g [expr {$value * 1e6}]]
        }
    }
    foreach width $swept_widths {
        foreach length $lengths {
            foreach instance {xn xp} {
                foreach key {model lmin lmax wmin wmax} {
                    if {![dict exists $bins $width $length $instance $key]} {
                        error "$path: no $key of $instance at w $width l $length"
                    }
                }
            }
        }
    }
    return $bins
}

# Bins of one device, one per pair of reference widths. Every surprise is
# an error: a width whose bin moves with L, a pair split over two bins, two
# pairs in one bin, or bins that leave part of the span uncovered.
proc device_bins {bins device} {
    global widths lengths span
    set instance [dict get {nfet_g5v0d10v5 xn pfet_g5v0d10v5 xp} $device]
    set chosen {}
    foreach width [dict get $widths $device] {
        set edges {}
        foreach length $lengths {
            set bin [dict get $bins $width $length $instance]
            if {[dict get $bin lmin] > $length * (1 + 1e-9) || [dict get $bin lmax] < $length * (1 - 1e-9)} {
                error "$device w $width l $length: ngspice chose [dict get $bin model], of L [dict get $bin lmin] to [dict get $bin lmax] um"
            }
            set here [list [dict get $bin wmin] [dict get $bin wmax]]
            if {$edges eq ""} {
                set edges $here
            } elseif {$here ne $edges} {
                error "$device w $width: the bin moves with L, W [join $edges { to }] um at l [lindex $lengths 0] and [join $here { to }] um at l $length"
            }
        }
        lappend chosen $edges
    }
    set result {}
    foreach {low high} $chosen {low_width high_width} [dict get $widths $device] {
        if {$low ne $high} {
            error "$device: references $low_width and $high_width fall in two bins, W [join $low { to }] and [join $high { to }] um"
        }
        if {$low in $result} {
            error "$device: two pairs of references in the bin W [join $low { to }] um"
        }
        lappend result $low
    }
    set first [lindex [dict get $widths $device] 0]
    set last [lindex [dict get $widths $device] end]
    if {$first > [lindex $span 0] || $last < [lindex $span 1]} {
        error "$device: the references run from $first to $last um and do not cover [join $span { to }] um"
    }
    return $result
}

proc figure {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

proc table_text {corner version sweeps bins} {
    global pdk model_text devices widths lengths temperatures vds_values vgs_values quantities
    set lines [list \
        "# gm/ID and gds/ID table, $pdk corner $corner" \
        "# generated by make tables: tclsh tools/tables.tcl" \
        "# Source and body at 0 (VSB = 0). The pfet is swept with gate and drain below" \
        "# ground and is stored as VSG, VSD and the magnitude of ID." \
        "# Every block holds one finger (nf = 1) of a reference width W (um). The widths" \
        "# come in pairs, one pair to each model bin (wmin wmax, um) that ngspice chose" \
        "# for them. A finger is looked up in its own bin, with ID, gm, gds and the" \
        "# capacitances per um of width blended linearly in 1/W between the pair." \
        "# The capacitances are the intrinsic BSIM4 entries (cgs = dQg/dVs, cgd = dQg/dVd," \
        "# cdd = dQd/dVd), overlap and junction parts left out, signed as ngspice reports them." \
        "# One block per device, W, L (um), temperature (C) and VDS (V); one row per VGS (V)." \
        "format $elk::tables::format" \
        "kit $pdk" \
        "corner $corner" \
        "models .lib $model_text $corner" \
        "simulator $version" \
        "bias vsb 0" \
        "devices [llength $devices] $devices"]
    foreach device $devices {
        set references [dict get $widths $device]
        set edges [dict get $bins $device]
        lappend lines "widths $device [llength $references] $references" \
            "bins $device [llength $edges] [concat {*}$edges]"
    }
    lappend lines \
        "l [llength $lengths] $lengths" \
        "temp [llength $temperatures] $temperatures" \
        "vds [llength $vds_values] $vds_values" \
        "vgs [llength $vgs_values] $vgs_values" \
        "columns [expr {[llength $quantities] + 1}] vgs $quantities" \
        "units [expr {[llength $quantities] + 1}] V [dict values $elk::tables::units]"
    set count [llength $quantities]
    set offset 0
    foreach device $devices {
        set last [expr {$offset + $count - 1}]
        foreach width [dict get $widths $device] {
            foreach l $lengths {
                foreach temp $temperatures {
                    set rows [dict get $sweeps $width $l $temp]
                    set index 0
                    foreach vds $vds_values {
                        lappend lines "block $device w $width l $l temp $temp vds $vds"
                        foreach vgs $vgs_values {
                            set values [lrange [lindex $rows $index] $offset $last]
                            incr index
                            lset values 0 [expr {abs([lindex $values 0])}]
                            lappend lines "$vgs [join [lmap value $values {figure $value}]]"
                        }
                    }
                }
            }
        }
        incr offset $count
    }
    lappend lines end
    return "[join $lines \n]\n"
}

# tables

set texts {}
set versions {}
dict for {corner folder} $folders {
    if {[catch {
        set version [check_run $folder]
        set chosen [read_bins [file join $folder run.out]]
        set bins {}
        foreach device $devices {
            dict set bins $device [device_bins $chosen $device]
        }
        set sweeps {}
        foreach width $swept_widths {
            foreach l $lengths {
                foreach temp $temperatures {
                    dict set sweeps $width $l $temp [read_sweep [file join $folder sweep-w$width-l$l-t$temp.txt]]
                }
            }
        }
        dict set texts $corner [table_text $corner $version $sweeps $bins]
        lappend versions $version
    } message]} {
        lappend failures "$corner: $message"
    }
}
if {[llength [lsort -unique $versions]] > 1} {
    lappend failures "corners ran on different ngspice versions: $versions"
}
if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "tables: $failure"
    }
    quit "no table written"
}

# Every table is read back before any is put in place, so that a run that
# fails leaves the output folder as it was.
file mkdir $out
dict for {corner text} $texts {
    set path [file join $out ${pdk}_$corner.tbl]
    write_file $path.part $text
    if {[catch {elk::tables::read $path.part} message]} {
        foreach name [dict keys $texts] {
            file delete [file join $out ${pdk}_$name.tbl.part]
        }
        quit "written table does not read back: $message"
    }
}
dict for {corner text} $texts {
    set path [file join $out ${pdk}_$corner.tbl]
    file rename -force $path.part $path
    puts "tables: [file tail $path], [file size $path] bytes"
}
puts "tables: ngspice took $elapsed s for [dict size $folders] corners, [expr {([clock milliseconds] - $begun) / 1000}] s in all"
