# SPICE subcircuit writer

namespace eval elk::spice {}

proc elk::spice::device_line {device} {
    dict with device {
        set total [expr {$w * $nf}]
        return [format "X%s %s %s %s %s sky130_fd_pr__%s L=%g W=%g nf=%d" \
            $name $d $g $s $b $model $l $total $nf]
    }
}

proc elk::spice::subckt {cell ports devices {banner ""}} {
    set lines {}
    if {$banner ne ""} {
        lappend lines "* $banner"
    }
    lappend lines ".subckt $cell [join $ports]"
    foreach device $devices {
        lappend lines [device_line $device]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}
