# Cell assembly: levels of device rows, channels, rings and ports
#
# A level is one row of devices with a gate channel on one side and a
# source/drain channel on the other, closed by tap bars. Every terminal
# leaves its row on first metal towards one of the two channels, so a channel
# is only ever entered from one side and its tracks can be packed without
# vertical constraints. Nets that reach more than one channel are joined by
# third-metal spines.
#
# Gates leave towards the gate channel, and so do the drains of diodes and
# the nets a floorplan names in toward_gates. The other sources and drains
# leave towards the source/drain channel.

namespace eval elk::layout {
    # device diffusion to the inner edge of a tap bar, along the row
    variable ring_clear 0.60
    # row edge to the nearest track centre, and outer track centre to bar centre
    variable row_to_track 0.45
    variable track_to_bar 0.60
    # row edge to bar centre when the channel holds no track
    variable empty_channel 1.05
    # between the tap bars of an NMOS level and a PMOS level
    variable well_gap 1.20

    variable supplies {n VSS p VDD}
}

proc elk::layout::device_map {devices} {
    set map [dict create]
    foreach device $devices {
        dict set map [dict get $device name] $device
    }
    return $map
}

proc elk::layout::place_level {level devices number} {
    variable supplies
    variable ring_clear
    variable tap_width
    set polarity [dict get $level polarity]
    set gates [dict get $level gates]
    set supply [dict get $supplies $polarity]
    set clear [expr {[iu $tap_width] / 2 + [iu $ring_clear]}]

    set bars [list 0]
    set placed {}
    set segment 0
    foreach slots [dict get $level segments] {
        incr segment
        set list [choose_flips [segment_devices $slots $devices $supply L${number}S$segment]]
        lassign [place_segment $list [expr {[lindex $bars end] + $clear}] $gates] list edge
        lappend placed {*}$list
        lappend bars [expr {$edge + $clear}]
    }
    dict set level supply $supply
    dict set level devices $placed
    dict set level bars $bars
    return $level
}

# Levels placed along x, and the width of the widest
proc elk::layout::place_levels {floorplan devices} {
    set levels {}
    set number 0
    set width 0
    foreach level $floorplan {
        incr number
        set level [place_level $level $devices $number]
        set width [expr {max($width, [lindex [dict get $level bars] end])}]
        lappend levels $level
    }
    return [list $levels $width]
}

# Width of a floorplan as it would be placed, for floorplan decisions
proc elk::layout::floorplan_width {floorplan devices} {
    lindex [place_levels $floorplan $devices] 1
}

proc elk::layout::opposite {side} {
    return [expr {$side eq "below" ? "above" : "below"}]
}

# Channels are numbered from the bottom of the cell up, two to a level
proc elk::layout::number_channels {level first} {
    set gates [dict get $level gates]
    if {$gates eq "below"} {
        dict set level gate_order $first
        dict set level sd_order [expr {$first + 1}]
    } else {
        dict set level sd_order $first
        dict set level gate_order [expr {$first + 1}]
    }
    dict set level sides [dict create \
        [dict get $level gate_order] $gates \
        [dict get $level sd_order] [opposite $gates]]
    return $level
}

# Terminals of a level: every contact column once, and one gate per device,
# taken at its middle finger
proc elk::layout::level_terminals {level} {
    set supply [dict get $level supply]
    set gate_order [dict get $level gate_order]
    set sd_order [dict get $level sd_order]
    set toward {}
    if {[dict exists $level toward_gates]} {
        set toward [dict get $level toward_gates]
    }
    foreach device [dict get $level devices] {
        lappend toward [dict get $device g]
    }

    set terminals {}
    set seen {}
    set index 0
    foreach device [dict get $level devices] {
        set cell [dict get $device cell]
        set x [dict get $device x]
        set k 0
        foreach column [dict get $cell columns] {
            lassign $column x0 y0 x1 y1
            set cx [expr {$x + ($x0 + $x1) / 2}]
            set net [column_net $device $k]
            set order [expr {$net ne $supply && $net in $toward ? $gate_order : $sd_order}]
            if {$cx ni $seen} {
                lappend seen $cx
                lappend terminals [dict create net $net x $cx order $order \
                    supply [expr {$net eq $supply}] kind column device $index column $k]
            }
            incr k
        }
        set finger [expr {[dict get $device nf] / 2}]
        lassign [lindex [dict get $cell pads] $finger] x0 y0 x1 y1
        set net [dict get $device g]
        lappend terminals [dict create net $net x [expr {$x + ($x0 + $x1) / 2}] \
            order $gate_order supply [expr {$net eq $supply}] kind gate \
            device $index finger $finger]
        incr index
    }
    return $terminals
}

proc elk::layout::channel_span {tracks} {
    set count 0
    dict for {net track} $tracks {
        set count [expr {max($count, [dict get $track track] + 1)}]
    }
    return $count
}

# Vertical placement of one level from the centre of its bottom bar. The
# devices are aligned on the diffusion edge that faces the gate channel, so
# that their gate contacts line up.
proc elk::layout::stack_level {level bottom counts} {
    variable row_to_track
    variable track_to_bar
    variable track_pitch
    variable empty_channel
    set pitch [iu $track_pitch]
    set near [iu $row_to_track]
    set far [iu $track_to_bar]
    set empty [iu $empty_channel]
    set gates [dict get $level gates]
    set below [dict get $counts [expr {$gates eq "below" ? "gate" : "sd"}]]
    set above [dict get $counts [expr {$gates eq "below" ? "sd" : "gate"}]]

    set low ""
    set high ""
    foreach device [dict get $level devices] {
        lassign [dict get $device cell bbox] bx0 by0 bx1 by1
        lassign [dict get $device cell diffusion] dx0 dy0 dx1 dy1
        set edge [expr {$gates eq "below" ? $dy0 : $dy1}]
        set a [expr {$by0 - $edge}]
        set b [expr {$by1 - $edge}]
        if {$low eq "" || $a < $low} {set low $a}
        if {$high eq "" || $b > $high} {set high $b}
    }

    if {$below > 0} {
        set row_bottom [expr {$bottom + $far + ($below - 1) * $pitch + $near}]
    } else {
        set row_bottom [expr {$bottom + $empty}]
    }
    set reference [expr {$row_bottom - $low}]
    set row_top [expr {$reference + $high}]
    if {$above > 0} {
        set top [expr {$row_top + $near + ($above - 1) * $pitch + $far}]
    } else {
        set top [expr {$row_top + $empty}]
    }

    set devices {}
    foreach device [dict get $level devices] {
        lassign [dict get $device cell diffusion] dx0 dy0 dx1 dy1
        set edge [expr {$gates eq "below" ? $dy0 : $dy1}]
        lappend devices [dict replace $device y [expr {$reference - $edge}]]
    }
    return [dict replace $level devices $devices bottom $bottom top $top \
        row_bottom $row_bottom row_top $row_top]
}

# Centre of a track of one of the level's channels
proc elk::layout::track_y {level order track} {
    variable row_to_track
    variable track_pitch
    set offset [expr {[iu $row_to_track] + $track * [iu $track_pitch]}]
    if {[dict get $level sides $order] eq "below"} {
        return [expr {[dict get $level row_bottom] - $offset}]
    }
    return [expr {[dict get $level row_top] + $offset}]
}

proc elk::layout::build {cell record floorplan ports} {
    variable supplies
    variable well_gap
    variable tap_width
    set devices [device_map [elk::ota::devices $record]]

    # placement along x, every level as wide as the widest
    lassign [place_levels $floorplan $devices] levels width
    set list {}
    set terminals {}
    set order 0
    foreach level $levels {
        set bars [dict get $level bars]
        lset bars end $width
        set level [number_channels [dict replace $level bars $bars] $order]
        incr order 2
        set found [level_terminals $level]
        lappend terminals {*}$found
        lappend list [dict replace $level terminals $found]
    }
    set levels $list

    # routing plan
    set spines [place_spines $terminals [dict values $supplies] 0 $width]
    set channels [dict create]
    foreach level $levels {
        set quiet {}
        if {[dict exists $level quiet]} {
            set quiet [dict get $level quiet]
        }
        foreach k [list [dict get $level gate_order] [dict get $level sd_order]] {
            dict set channels $k [assign_tracks $terminals $spines $k $ports $quiet]
        }
    }

    # placement along y; levels of one polarity share a bar
    set list {}
    set bottom 0
    set previous ""
    foreach level $levels {
        if {$previous ne ""} {
            set bottom [dict get $previous top]
            if {[dict get $previous polarity] ne [dict get $level polarity]} {
                set bottom [expr {$bottom + [iu $tap_width] + [iu $well_gap]}]
            }
        }
        set counts [dict create \
            gate [channel_span [dict get $channels [dict get $level gate_order]]] \
            sd [channel_span [dict get $channels [dict get $level sd_order]]]]
        set level [stack_level $level $bottom $counts]
        lappend list $level
        set previous $level
    }
    set levels $list

    cellname create $cell
    load $cell
    draw_levels $levels $channels $spines
    label_ports $levels $channels $spines $ports
}

proc elk::layout::place_device {device} {
    set cell [dict get $device cell]
    set use [getcell [dict get $cell name] child 0 0 parent [dict get $device x] [dict get $device y]]
    flatten -doinplace $use
}

proc elk::layout::draw_levels {levels channels spines} {
    set landings [dict create]
    foreach level $levels {
        set devices [dict get $level devices]
        foreach device $devices {
            place_device $device
            draw_gate_bar $device
        }

        set vias [dict create]
        foreach terminal [dict get $level terminals] {
            set net [dict get $terminal net]
            set order [dict get $terminal order]
            set tracks [dict get $channels $order]
            set supply [dict get $terminal supply]
            if {!$supply && ![dict exists $tracks $net]} {
                continue
            }
            set side [dict get $level sides $order]
            set from [draw_exit [lindex $devices [dict get $terminal device]] $terminal $side]
            set x [dict get $terminal x]
            if {$supply} {
                set bar [expr {$side eq "below" ? [dict get $level bottom] : [dict get $level top]}]
                draw_stub $x $from $bar 0
            } else {
                set y [track_y $level $order [dict get $tracks $net track]]
                draw_stub $x $from $y
                dict lappend vias $y $x
            }
        }
        bridge_landings $vias

        foreach order [list [dict get $level gate_order] [dict get $level sd_order]] {
            dict for {net track} [dict get $channels $order] {
                set y [track_y $level $order [dict get $track track]]
                draw_track [dict get $track x0] [dict get $track x1] $y
                if {[dict exists $spines $net]} {
                    dict lappend landings $net $y
                }
            }
        }

        draw_ring $level
        if {[dict get $level polarity] eq "p"} {
            draw_well $level
        }
    }
    dict for {net ys} $landings {
        draw_spine [dict get $spines $net x] $ys
    }
}

# Landings on one track closer than the metal spacing belong to one net and
# are joined, as a gate beside its own drain on a short diode can be.
proc elk::layout::bridge_landings {vias} {
    variable via1_size
    set half [expr {[iu $via1_size] / 2}]
    set beyond [expr {$half + [iu 0.06]}]
    set space [iu 0.14]
    dict for {y xs} $vias {
        set xs [lsort -integer -unique $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a - 2 * $half < $space} {
                paint_rect m1 $a [expr {$y - $beyond}] $b [expr {$y + $beyond}]
            }
        }
    }
}

# Local interconnect over the gate contacts of every finger, as wide as the
# generator's own pads
proc elk::layout::draw_gate_bar {device} {
    set pads [dict get $device cell pads]
    set x [dict get $device x]
    set y [dict get $device y]
    set surround [iu [dict get $sky130::ruleset metal_surround]]
    paint_rect li [expr {$x + [lindex $pads 0 0] - $surround}] [expr {$y + [lindex $pads 0 1]}] \
        [expr {$x + [lindex $pads end 2] + $surround}] [expr {$y + [lindex $pads 0 3]}]
}

# An mcon where the terminal leaves the row: on the gate contact of its
# finger, or at the end of its contact column that faces the channel.
# Returns where the first-metal stub starts.
proc elk::layout::draw_exit {device terminal side} {
    set x [dict get $device x]
    set y [dict get $device y]
    set cut [iu 0.17]
    set over [iu 0.06]
    set cx [dict get $terminal x]
    if {[dict get $terminal kind] eq "gate"} {
        lassign [lindex [dict get $device cell pads] [dict get $terminal finger]] x0 y0 x1 y1
        set a [expr {$y + $y0}]
        set b [expr {$y + $y1}]
    } else {
        lassign [lindex [dict get $device cell columns] [dict get $terminal column]] x0 y0 x1 y1
        if {$side eq "below"} {
            set a [expr {$y + $y0}]
            set b [expr {$a + $cut}]
        } else {
            set b [expr {$y + $y1}]
            set a [expr {$b - $cut}]
        }
    }
    paint_rect mcon [expr {$cx - $cut / 2}] $a [expr {$cx + $cut / 2}] $b
    return [expr {$side eq "below" ? $b + $over : $a - $over}]
}

# Supplies are labelled on the first metal of their ring, other ports on
# their spine where they have one, else on their track.
proc elk::layout::label_ports {levels channels spines ports} {
    set size [iu 0.20]
    set index 0
    foreach port $ports {
        incr index
        set place ""
        foreach level $levels {
            if {$place ne ""} {
                break
            }
            if {[dict get $level supply] eq $port} {
                set x [expr {[lindex [dict get $level bars] 0] + [iu 1.0]}]
                set place [list $x [dict get $level bottom] metal1]
                break
            }
            foreach order [list [dict get $level gate_order] [dict get $level sd_order]] {
                set tracks [dict get $channels $order]
                if {![dict exists $tracks $port]} {
                    continue
                }
                set y [track_y $level $order [dict get $tracks $port track]]
                if {[dict exists $spines $port]} {
                    set place [list [dict get $spines $port x] $y metal3]
                } else {
                    set place [list [expr {[dict get $tracks $port x0] + [iu 0.30]}] $y metal2]
                }
                break
            }
        }
        if {$place eq ""} {
            error "port $port has no metal to carry its label"
        }
        lassign $place x y layer
        set half [expr {$size / 2}]
        box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        label $port c $layer
        port make $index
    }
}
