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
        @LENGTH@ [lindex $lengths 0] @WIDTH@ $elk::tables::width \
        @LENGTHS@ $lengths @TEMPERATURES@ $temperatures \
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

proc check_run {folder} {
    set complaint ""
    foreach stream {run.err run.out} {
        set path [file join $folder $stream]
        if {![file exists $path]} {
            error "$path: missing"
        }
        set number 0
        foreach line [split [slurp $path] \n] {
            incr number
            if {[regexp -nocase {^\s*(error|fatal|warning)\M} $line]
                    || [regexp -nocase {singular matrix|stepping failed|timestep too small|iteration limit|no such vector} $line]} {
                set complaint "$path:$number: ngspice reports '[string trim $line]'"
                break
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

# One wrdata file holds one L and temperature, VGS running fastest.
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

proc figure {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

proc table_text {corner version sweeps} {
    global pdk model_text devices lengths temperatures vds_values vgs_values quantities
    set width $elk::tables::width
    set lines [list \
        "# gm/ID and gds/ID table, $pdk corner $corner" \
        "# generated by make tables: tclsh tools/tables.tcl" \
        "# Source and body at 0 (VSB = 0). The pfet is swept with gate and drain below" \
        "# ground and is stored as VSG, VSD and the magnitude of ID." \
        "# Reference width W = $width um, nf = 1: ID, gm, gds and the capacitances scale with W/$width." \
        "# The capacitances are the intrinsic BSIM4 entries (cgs = dQg/dVs, cgd = dQg/dVd," \
        "# cdd = dQd/dVd), overlap and junction parts left out, signed as ngspice reports them." \
        "# One block per device, L (um), temperature (C) and VDS (V); one row per VGS (V)." \
        "format $elk::tables::format" \
        "kit $pdk" \
        "corner $corner" \
        "models .lib $model_text $corner" \
        "simulator $version" \
        "bias vsb 0" \
        "width $width nf $elk::tables::fingers" \
        "devices [llength $devices] $devices" \
        "l [llength $lengths] $lengths" \
        "temp [llength $temperatures] $temperatures" \
        "vds [llength $vds_values] $vds_values" \
        "vgs [llength $vgs_values] $vgs_values" \
        "columns [expr {[llength $quantities] + 1}] vgs $quantities" \
        "units [expr {[llength $quantities] + 1}] V [dict values $elk::tables::units]"]
    set count [llength $quantities]
    set offset 0
    foreach device $devices {
        set last [expr {$offset + $count - 1}]
        foreach l $lengths {
            foreach temp $temperatures {
                set rows [dict get $sweeps $l $temp]
                set index 0
                foreach vds $vds_values {
                    lappend lines "block $device l $l temp $temp vds $vds"
                    foreach vgs $vgs_values {
                        set values [lrange [lindex $rows $index] $offset $last]
                        incr index
                        lset values 0 [expr {abs([lindex $values 0])}]
                        lappend lines "$vgs [join [lmap value $values {figure $value}]]"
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
        set sweeps {}
        foreach l $lengths {
            foreach temp $temperatures {
                dict set sweeps $l $temp [read_sweep [file join $folder sweep-l$l-t$temp.txt]]
            }
        }
        dict set texts $corner [table_text $corner $version $sweeps]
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
puts "tables: ngspice took $elapsed s for [dict size $folders] corners"
