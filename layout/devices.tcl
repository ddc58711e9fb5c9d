# Device cells drawn by the PDK's own MOS generators

namespace eval elk::layout {
    # Magic internal unit with magscale 1 2
    variable unit 0.005
    variable cells {}
    variable scratch ""

    # per model: generator, diffusion contact type, gate contact type
    variable kinds {
        nfet_g5v0d10v5 {draw sky130::sky130_fd_pr__nfet_g5v0d10v5_draw
                        defaults sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults
                        contact mvndiffc}
        pfet_g5v0d10v5 {draw sky130::sky130_fd_pr__pfet_g5v0d10v5_draw
                        defaults sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults
                        contact mvpdiffc}
    }
}

proc elk::layout::iu {um} {
    variable unit
    return [expr {int(round($um / $unit))}]
}

proc elk::layout::um {value} {
    variable unit
    return [expr {$value * $unit}]
}

proc elk::layout::paint_rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Rectangles of a saved .mag, by layer name
proc elk::layout::read_mag {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
        }
    }
    return $layers
}

proc elk::layout::bounds {rects} {
    set x0 [lindex $rects 0 0]
    set y0 [lindex $rects 0 1]
    set x1 [lindex $rects 0 2]
    set y1 [lindex $rects 0 3]
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# One cell per distinct size, with the gate contacted only on the side that
# faces the row's gate channel
proc elk::layout::device_cell {model w l nf gates} {
    variable cells
    variable kinds
    variable scratch

    set key [list $model $w $l $nf $gates]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    if {![dict exists $kinds $model]} {
        error "no layout generator for model '$model'"
    }
    set kind [dict get $kinds $model]

    set name [string map {. p} "dev_${model}_w${w}_l${l}_nf${nf}_$gates"]
    # The generator draws diffusion, poly, contacts and local interconnect
    # only. First metal is added where a terminal leaves the row, so that no
    # strip of it runs beside the gates.
    set top [expr {$gates eq "above"}]
    set parameters [dict merge [[dict get $kind defaults]] [dict create \
        w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] \
        full_metal 1 viasrc 0 viadrn 0 viagate 0]]

    cellname create $name
    load $name
    box values 0 0 0 0
    [dict get $kind draw] $parameters
    set here [pwd]
    cd $scratch
    save $name
    cd $here

    set layers [read_mag [file join $scratch $name.mag]]
    set all {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint}} {
            lappend all {*}$rects
        }
    }
    set contact [dict get $kind contact]
    set columns [lsort -integer -index 0 [dict get $layers $contact]]
    set pads [lsort -integer -index 0 [dict get $layers polycont]]
    set diffusion {}
    foreach layer [list $contact mvndiff mvpdiff mvnmos mvpmos] {
        if {[dict exists $layers $layer]} {
            lappend diffusion {*}[dict get $layers $layer]
        }
    }
    if {[llength $columns] != $nf + 1 || [llength $pads] != $nf} {
        error "$name: expected [expr {$nf + 1}] contact columns and $nf gate contacts"
    }
    set cell [dict create name $name columns $columns pads $pads \
        bbox [bounds $all] diffusion [bounds $diffusion]]
    dict set cells $key $cell
    return $cell
}
