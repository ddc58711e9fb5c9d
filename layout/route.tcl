# Routing: first-metal stubs, second-metal tracks in the channels and
# third-metal spines between channels

namespace eval elk::layout {
    variable stub_width 0.23
    variable via1_size 0.26
    variable via2_size 0.28
    variable track_width 0.30
    variable track_pitch 0.50
    variable track_space 0.30
    variable spine_width 0.40
    variable spine_pitch 0.80
}

# A spine for every net that reaches more than one channel. Spines whose
# channel ranges overlap keep a full pitch apart, and two pitches beside a
# quiet net. The longest are placed first.
proc elk::layout::place_spines {terminals supplies left right quiet} {
    variable spine_pitch
    set pitch [iu $spine_pitch]
    set nets [dict create]
    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {$net in $supplies} {
            continue
        }
        dict lappend nets $net $terminal
    }

    # The spine goes where its tracks need the least extension, which is at
    # the median of the ends of the net's spans in its channels.
    set wanted {}
    dict for {net list} $nets {
        set spans [dict create]
        foreach terminal $list {
            dict lappend spans [dict get $terminal order] [dict get $terminal x]
        }
        set orders [lsort -integer [dict keys $spans]]
        if {[llength $orders] < 2} {
            continue
        }
        set ends {}
        foreach order $orders {
            set xs [lsort -integer [dict get $spans $order]]
            lappend ends [lindex $xs 0] [lindex $xs end]
        }
        set ends [lsort -integer $ends]
        set half [expr {[llength $ends] / 2}]
        set middle [expr {([lindex $ends $half-1] + [lindex $ends $half]) / 2}]
        set span [expr {[lindex $orders end] - [lindex $orders 0]}]
        lappend wanted [list $net $middle [lindex $orders 0] [lindex $orders end] $span]
    }
    set wanted [lsort -integer -decreasing -index 4 [lsort -index 0 $wanted]]

    set spines [dict create]
    set margin [iu 1.0]
    foreach item $wanted {
        lassign $item net middle low high
        set calm [expr {$net in $quiet}]
        set step 0
        while 1 {
            set found ""
            foreach candidate [list [expr {$middle + $step}] [expr {$middle - $step}]] {
                if {$candidate < $left + $margin || $candidate > $right - $margin} {
                    continue
                }
                set free 1
                dict for {other spine} $spines {
                    if {[dict get $spine high] < $low || [dict get $spine low] > $high} {
                        continue
                    }
                    set apart [expr {$calm || [dict get $spine calm] ? 2 * $pitch : $pitch}]
                    if {abs([dict get $spine x] - $candidate) < $apart} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set found $candidate
                    break
                }
            }
            if {$found ne ""} {
                break
            }
            incr step 10
            if {$step > $right - $left} {
                error "no room for the spine of net $net"
            }
        }
        dict set spines $net [dict create x $found low $low high $high calm $calm]
    }
    return $spines
}

# Left-edge track assignment in one channel. Track 0 lies next to the row.
# A quiet net keeps the tracks on either side of it free along its length,
# which takes the coupling off the nodes that set the OTA's excess phase.
# Returns a dict net -> {track t x0 x1}.
proc elk::layout::assign_tracks {terminals spines order ports quiet} {
    variable track_space
    set extension [iu 0.24]
    set nets [dict create]
    foreach terminal $terminals {
        if {[dict get $terminal order] != $order || [dict get $terminal supply]} {
            continue
        }
        dict lappend nets [dict get $terminal net] [dict get $terminal x]
    }

    set intervals {}
    dict for {net xs} $nets {
        if {[dict exists $spines $net]} {
            lappend xs [dict get $spines $net x]
        } elseif {[llength $xs] < 2 && $net ni $ports} {
            continue
        }
        set xs [lsort -integer $xs]
        set x0 [expr {[lindex $xs 0] - $extension}]
        set x1 [expr {[lindex $xs end] + $extension}]
        # a port alone in its channel still gets a track for its label
        if {$x1 - $x0 < [iu 1.0]} {
            set x1 [expr {$x0 + [iu 1.0]}]
        }
        lappend intervals [list $net $x0 $x1]
    }
    set intervals [lsort -integer -index 1 [lsort -index 0 $intervals]]

    set space [iu $track_space]
    set placed {}
    set result [dict create]
    foreach interval $intervals {
        lassign $interval net x0 x1
        set calm [expr {$net in $quiet}]
        for {set track 0} 1 {incr track} {
            set free 1
            foreach other $placed {
                lassign $other t a b still
                set reach [expr {$calm || $still ? 1 : 0}]
                if {abs($t - $track) > $reach} {
                    continue
                }
                if {$x0 < $b + $space && $a < $x1 + $space} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
        }
        lappend placed [list $track $x0 $x1 $calm]
        dict set result $net [dict create track $track x0 $x0 x1 $x1]
    }
    return $result
}

proc elk::layout::draw_via1 {x y} {
    variable via1_size
    set half [expr {[iu $via1_size] / 2}]
    paint_rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc elk::layout::draw_via2 {x y} {
    variable via2_size
    set half [expr {[iu $via2_size] / 2}]
    paint_rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vertical first-metal stub from a terminal to a track, landing on a via,
# or into a ring bar. The landing is only as wide as the via so that it
# clears a gate stub passing beside it at the shortest gate length.
proc elk::layout::draw_stub {x from to {via 1}} {
    variable stub_width
    variable via1_size
    set half [expr {[iu $stub_width] / 2}]
    set end $to
    if {$via} {
        set pad [expr {[iu $via1_size] / 2}]
        set beyond [expr {$pad + [iu 0.06]}]
        set end [expr {$to > $from ? $to + $beyond : $to - $beyond}]
        paint_rect m1 [expr {$x - $pad}] [expr {$to - $beyond}] [expr {$x + $pad}] [expr {$to + $beyond}]
        draw_via1 $x $to
    }
    paint_rect m1 [expr {$x - $half}] $from [expr {$x + $half}] $end
}

proc elk::layout::draw_track {x0 x1 y} {
    variable track_width
    set half [expr {[iu $track_width] / 2}]
    paint_rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc elk::layout::draw_spine {x ys} {
    variable spine_width
    variable via2_size
    set half [expr {[iu $spine_width] / 2}]
    set ys [lsort -integer $ys]
    set beyond [expr {[iu $via2_size] / 2 + [iu 0.06]}]
    foreach y $ys {
        draw_via2 $x $y
    }
    paint_rect m3 [expr {$x - $half}] [expr {[lindex $ys 0] - $beyond}] \
        [expr {$x + $half}] [expr {[lindex $ys end] + $beyond}]
}
