# Device rows: dummies, shared diffusion and placement along x

namespace eval elk::layout {
    # diffusion to diffusion where two devices do not share a column
    variable device_gap 0.42
}

# Net of contact column k. With flip 0 the even columns are drains.
proc elk::layout::column_net {device k} {
    set even [expr {$k % 2 == 0}]
    if {$even != [dict get $device flip]} {
        return [dict get $device d]
    }
    return [dict get $device s]
}

proc elk::layout::end_nets {device} {
    set last [dict get $device nf]
    return [list [column_net $device 0] [column_net $device $last]]
}

proc elk::layout::shares {left right} {
    if {[dict get $left model] ne [dict get $right model]} {
        return 0
    }
    if {[dict get $left w] != [dict get $right w]} {
        return 0
    }
    return [expr {[lindex [end_nets $left] 1] eq [lindex [end_nets $right] 0]}]
}

# A dummy takes the size of its neighbour, so that it can share its
# diffusion, or that of the device named as in dummy=MPCN. Every terminal of
# a dummy is on the net that the segment's bulk is tied to.
proc elk::layout::segment_devices {slots devices body prefix} {
    set found {}
    set sizes {}
    foreach slot $slots {
        set like ""
        if {[regexp {^dummy(=(.+))?$} $slot -> - like]} {
            lappend found {}
        } elseif {![dict exists $devices $slot]} {
            error "floorplan names '$slot', which is not a device of the cell"
        } else {
            lappend found [dict get $devices $slot]
        }
        if {$like ne "" && ![dict exists $devices $like]} {
            error "floorplan sizes a dummy like '$like', which is not a device of the cell"
        }
        lappend sizes $like
    }
    set result {}
    set count [llength $slots]
    set number 0
    for {set i 0} {$i < $count} {incr i} {
        set device [lindex $found $i]
        if {$device eq ""} {
            if {[lindex $sizes $i] ne ""} {
                set neighbour [dict get $devices [lindex $sizes $i]]
            } else {
                set neighbour [lindex $found [expr {$i == 0 ? 1 : $i - 1}]]
            }
            if {$neighbour eq ""} {
                error "a dummy needs a device beside it"
            }
            incr number
            set device [dict create name ${prefix}_DUMMY$number \
                group dummy role dummy model [dict get $neighbour model] \
                w [dict get $neighbour w] l [dict get $neighbour l] nf 1 \
                d $body g $body s $body b $body]
        }
        lappend result $device
    }
    return $result
}

# Source and drain sides are chosen by dynamic programming so that the most
# neighbours share a column. Among those, quiet nets get the fewest columns,
# which keeps their junctions and tracks short. One shared column weighs more
# than all the columns of the segment. Remaining ties keep the drain on the
# even columns.
proc elk::layout::choose_flips {devices quiet} {
    set count [llength $devices]
    if {$count == 0} {
        return {}
    }
    set weight 1
    foreach device $devices {
        incr weight [expr {[dict get $device nf] + 1}]
    }
    set first [lindex $devices 0]
    set score [list [list [expr {-[quiet_columns $first 0 $quiet]}] \
        [expr {-[quiet_columns $first 1 $quiet]}]]]
    set from [list [list 0 0]]
    for {set i 1} {$i < $count} {incr i} {
        set row {}
        set back {}
        foreach flip {0 1} {
            set best ""
            set choice 0
            foreach previous {0 1} {
                set left [dict replace [lindex $devices [expr {$i - 1}]] flip $previous]
                set right [dict replace [lindex $devices $i] flip $flip]
                set value [expr {[lindex $score end $previous] + $weight * [shares $left $right]}]
                if {$best eq "" || $value > $best} {
                    set best $value
                    set choice $previous
                }
            }
            lappend row [expr {$best - [quiet_columns [lindex $devices $i] $flip $quiet]}]
            lappend back $choice
        }
        lappend score $row
        lappend from $back
    }
    set flip [expr {[lindex $score end 1] > [lindex $score end 0] ? 1 : 0}]
    set flips [list $flip]
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set flip [lindex $from $i $flip]
        set flips [linsert $flips 0 $flip]
    }
    set result {}
    foreach device $devices flip $flips {
        lappend result [dict replace $device flip $flip]
    }
    return $result
}

proc elk::layout::quiet_columns {device flip quiet} {
    set device [dict replace $device flip $flip]
    set count 0
    for {set k 0} {$k <= [dict get $device nf]} {incr k} {
        if {[column_net $device $k] in $quiet} {
            incr count
        }
    }
    return $count
}

# Place a segment from its inner left edge. Returns the devices with their
# x origin and the x of the right edge of the last diffusion.
proc elk::layout::place_segment {devices left gates} {
    variable device_gap
    set gap [iu $device_gap]
    set placed {}
    set previous {}
    set edge $left
    foreach device $devices {
        set cell [device_cell [dict get $device model] [dict get $device w] \
            [dict get $device l] [dict get $device nf] $gates]
        dict set device cell $cell
        set columns [dict get $cell columns]
        set first [column_x $columns 0]
        if {$previous ne "" && [shares $previous $device]} {
            set origin [expr {[dict get $previous right_column] - $first}]
            dict set device shared 1
        } else {
            set start [expr {$previous eq "" ? $edge : $edge + $gap}]
            set origin [expr {$start - [lindex [dict get $cell diffusion] 0]}]
            dict set device shared 0
        }
        dict set device x $origin
        set last [column_x $columns end]
        dict set device right_column [expr {$origin + $last}]
        set edge [expr {$origin + [lindex [dict get $cell diffusion] 2]}]
        lappend placed $device
        set previous $device
    }
    return [list $placed $edge]
}

proc elk::layout::column_x {columns index} {
    lassign [lindex $columns $index] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2}]
}
