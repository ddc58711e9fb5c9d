# Guard rings drawn as ladders of tap bars, and the n-wells of the PMOS levels

namespace eval elk::layout {
    variable tap_width 0.50
    variable band_width 0.30
    variable well_margin 0.33

    variable taps {
        n {diffusion mvpsd contact mvpsc}
        p {diffusion mvnsd contact mvnsc}
    }
}

# One bar: tap, a single line of contacts, local interconnect, mcon and
# first metal. Contacts stop short of the ends so that those of a crossing
# bar are never closer than the contact spacing.
proc elk::layout::draw_bar {polarity x0 y0 x1 y1 inset} {
    variable taps
    variable tap_width
    variable band_width
    set diffusion [dict get $taps $polarity diffusion]
    set contact [dict get $taps $polarity contact]
    set half [expr {[iu $tap_width] / 2}]
    set band [expr {[iu $band_width] / 2}]
    set cut [iu 0.085]
    set horizontal [expr {$y0 == $y1}]

    if {$horizontal} {
        paint_rect $diffusion [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
        paint_rect li [expr {$x0 - $half}] [expr {$y0 - $band}] [expr {$x1 + $half}] [expr {$y0 + $band}]
        paint_rect m1 [expr {$x0 - $half}] [expr {$y0 - $band}] [expr {$x1 + $half}] [expr {$y0 + $band}]
        set a [expr {$x0 - $half + $inset}]
        set b [expr {$x1 + $half - $inset}]
        paint_rect $contact $a [expr {$y0 - $cut}] $b [expr {$y0 + $cut}]
        paint_rect mcon $a [expr {$y0 - $cut}] $b [expr {$y0 + $cut}]
    } else {
        paint_rect $diffusion [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
        paint_rect li [expr {$x0 - $band}] [expr {$y0 - $half}] [expr {$x0 + $band}] [expr {$y1 + $half}]
        paint_rect m1 [expr {$x0 - $band}] [expr {$y0 - $half}] [expr {$x0 + $band}] [expr {$y1 + $half}]
        set a [expr {$y0 + $half + $inset}]
        set b [expr {$y1 - $half - $inset}]
        if {$b - $a >= 2 * $cut} {
            paint_rect $contact [expr {$x0 - $cut}] $a [expr {$x0 + $cut}] $b
            paint_rect mcon [expr {$x0 - $cut}] $a [expr {$x0 + $cut}] $b
        }
    }
}

# A level's rings: bars along the bottom and top of each ring and one at
# every strip boundary. Levels of one polarity stacked on each other share a
# bar where neither has islands.
proc elk::layout::draw_ring {level} {
    set polarity [dict get $level polarity]
    set bottom [dict get $level bottom]
    set top [dict get $level top]
    set end_inset [iu 0.12]
    set cross_inset [iu 0.30]
    foreach run [ring_runs $level] {
        lassign $run left right xs
        draw_bar $polarity $left $bottom $right $bottom $end_inset
        draw_bar $polarity $left $top $right $top $end_inset
        foreach x $xs {
            draw_bar $polarity $x $bottom $x $top $cross_inset
        }
    }
}

# One well for each ring, no larger than the kit's enclosure of its taps
proc elk::layout::draw_well {level} {
    variable tap_width
    variable well_margin
    set grow [expr {[iu $tap_width] / 2 + [iu $well_margin]}]
    foreach run [ring_runs $level] {
        lassign $run left right
        paint_rect nwell [expr {$left - $grow}] [expr {[dict get $level bottom] - $grow}] \
            [expr {$right + $grow}] [expr {[dict get $level top] + $grow}]
    }
}
