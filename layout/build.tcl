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
#
# Each segment of a level sits in a strip between two tap bars. Strips whose
# devices have their bulk on the level's supply share bars with their
# neighbours. A PMOS segment whose bulk is another net gets a strip of its
# own, an island with its own ring and n-well, tied to that net.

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
    # between two 5 V n-wells on different nets (nwell.8)
    variable hv_well_space 2.00

    variable supplies {n VSS p VDD}
}

proc elk::layout::device_map {devices} {
    set map [dict create]
    foreach device $devices {
        dict set map [dict get $device name] $device
    }
    return $map
}

# Bar centre to bar centre between two strips whose wells are on different nets
proc elk::layout::well_pitch {} {
    variable tap_width
    variable well_margin
    variable hv_well_space
    return [expr {[iu $tap_width] + 2 * [iu $well_margin] + [iu $hv_well_space]}]
}

# The net that a segment's wells and taps are tied to: the bulk of its devices
proc elk::layout::segment_body {slots devices} {
    set body ""
    foreach slot $slots {
        if {[string match dummy* $slot] || ![dict exists $devices $slot]} {
            continue
        }
        set bulk [dict get $devices $slot b]
        if {$body ne "" && $bulk ne $body} {
            error "segment {$slots} holds devices with bulk $body and with bulk $bulk"
        }
        set body $bulk
    }
    return $body
}

proc elk::layout::place_level {level devices number} {
    variable supplies
    variable ring_clear
    variable tap_width
    set polarity [dict get $level polarity]
    set gates [dict get $level gates]
    set supply [dict get $supplies $polarity]
    set clear [expr {[iu $tap_width] / 2 + [iu $ring_clear]}]
    set apart [well_pitch]

    set quiet {}
    if {[dict exists $level quiet]} {
        set quiet [dict get $level quiet]
    }

    set strips {}
    set placed {}
    set segment 0
    foreach slots [dict get $level segments] {
        set body [segment_body $slots $devices]
        if {$body eq ""} {
            set body $supply
        }
        set island [expr {$body ne $supply}]
        if {$island && $polarity ne "p"} {
            error "level [dict get $level name]: NMOS segment {$slots} has its bulk on $body, and there is no isolated p-well"
        }

        set left 0
        if {[llength $strips] > 0} {
            set previous [lindex $strips end]
            set left [dict get $previous right]
            if {$island || [dict get $previous island]} {
                set left [expr {$left + $apart}]
            }
        }

        # In its own well the drain junction sits between drain and source,
        # so there the drain gets the fewest columns.
        set list [segment_devices $slots $devices $body L${number}S[expr {$segment + 1}]]
        set own $quiet
        if {$island} {
            foreach device $list {
                foreach net [list [dict get $device d] [dict get $device s]] {
                    if {$net ne $body} {
                        lappend own $net
                    }
                }
            }
        }
        set list [choose_flips $list $own]

        lassign [place_segment $list [expr {$left + $clear}] $gates] list edge
        foreach device $list {
            lappend placed [dict replace $device segment $segment]
        }
        lappend strips [dict create left $left right [expr {$edge + $clear}] \
            net $body island $island]
        incr segment
    }
    dict set level supply $supply
    dict set level devices $placed
    dict set level strips $strips
    return $level
}

proc elk::layout::level_width {level} {
    return [dict get [lindex [dict get $level strips] end] right]
}

proc elk::layout::has_islands {level} {
    foreach strip [dict get $level strips] {
        if {[dict get $strip island]} {
            return 1
        }
    }
    return 0
}

# Contiguous strips on the level's supply make one ring with a bar at every
# boundary, and each island is a ring of its own. Returns left, right and
# the x of every vertical bar of each ring.
proc elk::layout::ring_runs {level} {
    set runs {}
    set previous ""
    foreach strip [dict get $level strips] {
        set left [dict get $strip left]
        set right [dict get $strip right]
        if {$previous ne "" && ![dict get $strip island] && ![dict get $previous island]
                && [dict get $previous right] == $left} {
            lset runs end 1 $right
            lset runs end 2 end+1 $right
        } else {
            lappend runs [list $left $right [list $left $right]]
        }
        set previous $strip
    }
    return $runs
}

# Levels placed along x, and the width of the widest
proc elk::layout::place_levels {floorplan devices} {
    set levels {}
    set number 0
    set width 0
    foreach level $floorplan {
        incr number
        set level [place_level $level $devices $number]
        set width [expr {max($width, [level_width $level])}]
        lappend levels $level
    }
    return [list $levels $width]
}

# A level narrower than the cell is filled from the left, unless it names
# devices to centre. The segments from the first of those on then move right
# until the named devices sit about the middle of the cell, as far as the
# room left over allows. A strip on the supply stretches to close the gap
# and the last one to reach the cell's edge, but an island keeps its size,
# since its well loads the net it is tied to.
proc elk::layout::fit_level {level width} {
    set strips [dict get $level strips]
    set room [expr {$width - [level_width $level]}]
    if {[dict exists $level centre] && $room > 0} {
        set names [dict get $level centre]
        set first ""
        set low ""
        set high ""
        foreach device [dict get $level devices] {
            if {[dict get $device name] ni $names} {
                continue
            }
            lassign [dict get $device cell diffusion] x0 y0 x1 y1
            set x [dict get $device x]
            set segment [dict get $device segment]
            if {$first eq "" || $segment < $first} {set first $segment}
            if {$low eq "" || $x + $x0 < $low} {set low [expr {$x + $x0}]}
            if {$high eq "" || $x + $x1 > $high} {set high [expr {$x + $x1}]}
        }
        if {$first eq ""} {
            error "level [dict get $level name] centres devices that it does not hold: $names"
        }
        set shift [expr {min($room, max(0, ($width - $low - $high) / 2))}]
        set devices {}
        foreach device [dict get $level devices] {
            if {[dict get $device segment] >= $first} {
                dict set device x [expr {[dict get $device x] + $shift}]
            }
            lappend devices $device
        }
        dict set level devices $devices

        set moved [lindex $strips $first]
        set stretch 0
        if {$first == 0} {
            set stretch [expr {![dict get $moved island]}]
        } else {
            set before [lindex $strips $first-1]
            if {![dict get $moved island] && ![dict get $before island]} {
                dict set before right [expr {[dict get $before right] + $shift}]
                lset strips $first-1 $before
            }
        }
        for {set i $first} {$i < [llength $strips]} {incr i} {
            set strip [lindex $strips $i]
            dict set strip right [expr {[dict get $strip right] + $shift}]
            if {$i > $first || !$stretch} {
                dict set strip left [expr {[dict get $strip left] + $shift}]
            }
            lset strips $i $strip
        }
    }
    set last [lindex $strips end]
    if {![dict get $last island]} {
        lset strips end [dict replace $last right $width]
    }
    return [dict replace $level strips $strips]
}

# Small segments, given as polarity and slots, each go at the end of the
# lowest level of their polarity that has room for them, or else of the
# narrowest one
proc elk::layout::add_fillers {floorplan fillers devices} {
    foreach {polarity slots} $fillers {
        lassign [place_levels $floorplan $devices] levels width
        set chosen ""
        set narrowest ""
        set index 0
        foreach level $levels {
            if {[dict get $level polarity] eq $polarity} {
                set trial [lindex $floorplan $index]
                dict lappend trial segments $slots
                set wide [level_width [place_level $trial $devices 0]]
                if {$wide <= $width} {
                    set chosen $index
                    break
                }
                set own [level_width $level]
                if {$narrowest eq "" || $own < $least} {
                    set narrowest $index
                    set least $own
                }
            }
            incr index
        }
        if {$chosen eq ""} {
            if {$narrowest eq ""} {
                error "no level of polarity $polarity to take $slots"
            }
            set chosen $narrowest
        }
        set level [lindex $floorplan $chosen]
        dict lappend level segments $slots
        lset floorplan $chosen $level
    }
    return $floorplan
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

# Terminals of a level: every contact column once, one gate per device,
# taken at its middle finger, and the tie of every island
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

    set strips [dict get $level strips]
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
            if {$net eq $supply && [dict get [lindex $strips [dict get $device segment]] island]} {
                error "level [dict get $level name]: [dict get $device name] has $net on a column inside an island"
            }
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
    lappend terminals {*}[island_ties $level $terminals]
    return $terminals
}

# An island's ring reaches its net through a tie, a first-metal stub from
# the ring's bar to the net's track in the channel that its columns go to.
# It runs halfway between the outer contact column and the island's side
# bar, on the side whose outer column is already on that net, so the track
# grows the least.
proc elk::layout::island_ties {level terminals} {
    set ties {}
    set number 0
    foreach strip [dict get $level strips] {
        if {![dict get $strip island]} {
            incr number
            continue
        }
        set net [dict get $strip net]
        set order [dict get $level sd_order]
        set columns {}
        foreach terminal $terminals {
            if {[dict get $terminal kind] ne "column"} {
                continue
            }
            set device [lindex [dict get $level devices] [dict get $terminal device]]
            if {[dict get $device segment] == $number} {
                lappend columns [list [dict get $terminal x] [dict get $terminal net]]
                if {[dict get $terminal net] eq $net} {
                    set order [dict get $terminal order]
                }
            }
        }
        set columns [lsort -integer -index 0 $columns]
        lassign [lindex $columns 0] left_x left_net
        lassign [lindex $columns end] right_x right_net
        if {$left_net ne $net && $right_net eq $net} {
            set x [expr {($right_x + [dict get $strip right]) / 2}]
        } else {
            set x [expr {($left_x + [dict get $strip left]) / 2}]
        }
        lappend ties [dict create net $net x $x order $order supply 0 kind tie]
        incr number
    }
    return $ties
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

# Placement and routing plan of a floorplan, with the size it comes to
proc elk::layout::plan {floorplan devices ports} {
    variable supplies
    variable well_gap
    variable tap_width

    # placement along x, every level as wide as the widest
    lassign [place_levels $floorplan $devices] levels width
    set list {}
    set terminals {}
    set order 0
    foreach level $levels {
        set level [number_channels [fit_level $level $width] $order]
        incr order 2
        set found [level_terminals $level]
        lappend terminals {*}$found
        lappend list [dict replace $level terminals $found]
    }
    set levels $list

    # routing plan
    set quiet {}
    foreach level $levels {
        if {[dict exists $level quiet]} {
            lappend quiet {*}[dict get $level quiet]
        }
    }
    set spines [place_spines $terminals [dict values $supplies] 0 $width [lsort -unique $quiet]]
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

    # placement along y; levels of one polarity share a bar, unless one of
    # them has islands
    set list {}
    set bottom 0
    set previous ""
    foreach level $levels {
        if {$previous ne ""} {
            set bottom [dict get $previous top]
            if {[dict get $previous polarity] ne [dict get $level polarity]} {
                set bottom [expr {$bottom + [iu $tap_width] + [iu $well_gap]}]
            } elseif {[has_islands $previous] || [has_islands $level]} {
                set bottom [expr {$bottom + [well_pitch]}]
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

    return [dict create levels $levels channels $channels spines $spines \
        width $width height [dict get $previous top]]
}

# Area of a floorplan as it would be drawn, for floorplan decisions
proc elk::layout::floorplan_area {floorplan devices ports} {
    set plan [plan $floorplan $devices $ports]
    return [expr {[dict get $plan width] * [dict get $plan height]}]
}

proc elk::layout::check_floorplan {floorplan devices} {
    set placed {}
    foreach level $floorplan {
        foreach slots [dict get $level segments] {
            foreach slot $slots {
                if {[string match dummy* $slot]} {
                    continue
                }
                if {$slot in $placed} {
                    error "floorplan places $slot twice"
                }
                lappend placed $slot
            }
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $placed} {
            error "floorplan leaves out $name"
        }
    }
}

# Rectangle of a device's cell moved to where the device is placed
proc elk::layout::placed_rect {device rect} {
    lassign $rect x0 y0 x1 y1
    set x [dict get $device x]
    set y [dict get $device y]
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Distance between two rectangles, negative where they overlap
proc elk::layout::rect_gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set gap_x [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    set gap_y [expr {max($by0 - $ay1, $ay0 - $by1)}]
    return [expr {max($gap_x, $gap_y)}]
}

proc elk::layout::rect_um {rect} {
    return [format "(%.3f, %.3f)-(%.3f, %.3f) um" {*}[lmap value $rect {um $value}]]
}

# The plan is checked against itself before anything is drawn. Devices may
# only touch by sharing a contact column with their left neighbour, every
# device keeps its ring clearance inside its own strip, and levels do not
# overlap. Any error here is a fault of the generator or of a floorplan, and
# drawing on would only move it to DRC and LVS.
proc elk::layout::check_placement {plan} {
    variable device_gap
    variable ring_clear
    variable tap_width
    set gap [iu $device_gap]
    set half_tap [expr {[iu $tap_width] / 2}]
    set clear [expr {$half_tap + [iu $ring_clear]}]

    set previous ""
    foreach level [dict get $plan levels] {
        set name [dict get $level name]
        set strips [dict get $level strips]
        set bottom [expr {[dict get $level bottom] + $half_tap}]
        set top [expr {[dict get $level top] - $half_tap}]
        if {$previous ne "" && [dict get $level bottom] < [dict get $previous top]} {
            error "placement: level $name starts below the top of level [dict get $previous name]"
        }
        if {$previous ne "" && [dict get $previous polarity] eq "p" && [dict get $level polarity] eq "p"
                && ([has_islands $previous] || [has_islands $level])
                && [dict get $level bottom] - [dict get $previous top] < [well_pitch]} {
            error "placement: the wells of level $name come closer than [um [well_pitch]] um bar to bar to those of level [dict get $previous name]"
        }
        set before ""
        foreach strip $strips {
            set left [dict get $strip left]
            set right [dict get $strip right]
            if {$right - $left < 2 * $clear} {
                error "placement: level $name has a strip from [um $left] to [um $right] um with no room inside its ring"
            }
            if {$before ne ""} {
                set apart [expr {$left - [dict get $before right]}]
                if {[dict get $strip island] || [dict get $before island]} {
                    if {$apart < [well_pitch]} {
                        error "placement: level $name has wells on [dict get $before net] and [dict get $strip net] [um $apart] um apart bar to bar, less than [um [well_pitch]] um"
                    }
                } elseif {$apart != 0} {
                    error "placement: level $name has strips on its supply at [um $left] um that do not share their bar"
                }
            }
            set before $strip
        }

        set devices [dict get $level devices]
        set count [llength $devices]
        for {set i 0} {$i < $count} {incr i} {
            set device [lindex $devices $i]
            set label "[dict get $device name] in level $name"
            set diffusion [placed_rect $device [dict get $device cell diffusion]]
            lassign $diffusion x0 - x1 -
            lassign [placed_rect $device [dict get $device cell bbox]] - y0 - y1
            set segment [dict get $device segment]
            set low [expr {[dict get [lindex $strips $segment] left] + $clear}]
            set high [expr {[dict get [lindex $strips $segment] right] - $clear}]
            if {$x0 < $low || $x1 > $high} {
                error "placement: $label at [rect_um $diffusion] leaves its strip, [um $low] to [um $high] um"
            }
            if {$y0 < $bottom || $y1 > $top} {
                error "placement: $label reaches from [um $y0] to [um $y1] um, past its ring at [um $bottom] and [um $top] um"
            }

            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set other [lindex $devices $j]
                set pair "[dict get $device name] and [dict get $other name] in level $name"
                foreach {a b} [list $device $other $other $device] {
                    set area [placed_rect $b [dict get $b cell diffusion]]
                    foreach channel [dict get $a cell channels] {
                        set channel [placed_rect $a $channel]
                        if {[rect_gap $channel $area] < 0} {
                            error "placement: $pair overlap, a gate of [dict get $a name] at [rect_um $channel] lies on the diffusion of [dict get $b name]"
                        }
                    }
                }
                set other_diffusion [placed_rect $other [dict get $other cell diffusion]]
                set apart [rect_gap $diffusion $other_diffusion]
                if {$j == $i + 1 && [dict get $other shared]} {
                    set column [expr {[dict get $device x] + [column_x [dict get $device cell columns] end]}]
                    set other_column [expr {[dict get $other x] + [column_x [dict get $other cell columns] 0]}]
                    if {$column != $other_column} {
                        error "placement: $pair share a column that sits at [um $column] um in one and [um $other_column] um in the other"
                    }
                } elseif {$apart < $gap} {
                    error "placement: $pair are [um $apart] um apart, less than the [um $gap] um between unshared diffusions"
                }
            }
        }
        set previous $level
    }
}

proc elk::layout::build {cell devices floorplan ports} {
    check_floorplan $floorplan $devices
    set plan [plan $floorplan $devices $ports]
    check_placement $plan
    cellname create $cell
    load $cell
    draw_levels [dict get $plan levels] [dict get $plan channels] [dict get $plan spines]
    label_ports [dict get $plan levels] [dict get $plan channels] [dict get $plan spines] $ports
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
            if {[dict get $terminal kind] eq "tie"} {
                set from [expr {$side eq "below" ? [dict get $level bottom] : [dict get $level top]}]
            } else {
                set from [draw_exit [lindex $devices [dict get $terminal device]] $terminal $side]
            }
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

# Supplies are labelled on the first metal of their ring, in the first
# level that has a strip on them, other ports on their spine where they
# have one, else on their track.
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
                foreach strip [dict get $level strips] {
                    if {![dict get $strip island]} {
                        set x [expr {[dict get $strip left] + [iu 1.0]}]
                        set place [list $x [dict get $level bottom] metal1]
                        break
                    }
                }
                if {$place ne ""} {
                    break
                }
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
