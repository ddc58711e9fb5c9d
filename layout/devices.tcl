# Device cells drawn by the PDK's own MOS generators

namespace eval elk::layout {
    # Magic internal unit with magscale 1 2
    variable unit 0.005
    variable cells {}
    variable scratch ""

    # per model: generator, diffusion contact type, channel type
    variable kinds {
        nfet_g5v0d10v5 {draw sky130::sky130_fd_pr__nfet_g5v0d10v5_draw
                        defaults sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults
                        contact mvndiffc gate mvnmos}
        pfet_g5v0d10v5 {draw sky130::sky130_fd_pr__pfet_g5v0d10v5_draw
                        defaults sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults
                        contact mvpdiffc gate mvpmos}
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

# Rectangles of a saved .mag, by layer name, in internal units. Magic saves
# a cell in lambda, without a magscale line, whenever all of it lies on the
# lambda grid, and in internal units only when it needs the finer grid.
# Which of the two a device gets depends on its W and L, so the scale must be
# read from every file.
proc elk::layout::read_mag {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    lassign [tech lambda] lambda_units internal_units
    set numerator 1
    set denominator 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    set scale [expr {$numerator * $internal_units}]
    set divisor [expr {$denominator * $lambda_units}]
    if {$scale % $divisor != 0} {
        error "$path: magscale $numerator $denominator is finer than the internal grid"
    }
    set scale [expr {$scale / $divisor}]

    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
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
    check_gates $name $layers [dict get $kind gate] $w $l $nf
    set cell [dict create name $name columns $columns pads $pads \
        bbox [bounds $all] diffusion [bounds $diffusion] \
        channels [dict get $layers [dict get $kind gate]]]
    dict set cells $key $cell
    return $cell
}

# The cell as read back must have nf gates of W by L. The kit draws each
# gate from its centre, so W and L may come out one internal unit long when
# half of them is off the grid.
proc elk::layout::check_gates {name layers type w l nf} {
    if {![dict exists $layers $type]} {
        error "$name: no $type in the generated device"
    }
    set rects [dict get $layers $type]
    lassign [bounds $rects] x0 y0 x1 y1
    set area 0
    foreach rect $rects {
        lassign $rect a b c d
        incr area [expr {($c - $a) * ($d - $b)}]
    }
    set height [expr {$y1 - $y0}]
    set width [iu $w]
    set length [iu $l]
    set least [expr {$nf * ($width - 1) * ($length - 1)}]
    set most [expr {$nf * ($width + 1) * ($length + 1)}]
    if {abs($height - $width) > 1 || $area < $least || $area > $most} {
        error [format "%s: gates read back %.3f um tall with %.3f um2 in all, not %d of %s um by %s um" \
            $name [um $height] [expr {[um 1] * [um $area]}] $nf $w $l]
    }
}
