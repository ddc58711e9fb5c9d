# Floorplan of ota_do, bottom level first

namespace eval elk::layout {
    # Per input stage: its common-centroid strips from the bottom up, the
    # tail row and the nets the tails feed
    variable ota_do_stages {
        plain {
            strips {
                {dummy MINP1 MINN1 MINN2 MINP2 dummy}
            }
            tails {dummy MTAIL1 MTAIL2 dummy}
            nets {tail}
        }
        doublet {
            strips {
                {dummy MAN1 MBP1 MBP2 MAN2 dummy}
                {dummy MAP1 MBN1 MBN2 MAP2 dummy}
            }
            tails {dummy MTAILA MTAILB dummy}
            nets {ta tb}
        }
        triplet {
            strips {
                {dummy MAN1 MBP1 MBP2 MAN2 dummy}
                {dummy MCP1 MCN1 MCN2 MCP2 dummy}
                {dummy MAP1 MBN1 MBN2 MAP2 dummy}
            }
            tails {dummy MTAILA MTAILC MTAILB dummy}
            nets {ta tb tc}
        }
    }
}

# Every candidate is placed and routed on paper, and the smallest is drawn.
# Ties go to the earlier candidate, which keeps nd shorter.
proc elk::layout::floorplan_ota_do {record devices} {
    variable ota_do_stages
    set stage [dict get $ota_do_stages [elk::ota::stage $record]]
    set ports [elk::cell::ports $record]

    set best ""
    foreach floorplan [ota_do_candidates $stage] {
        set area [floorplan_area $floorplan $devices $ports]
        if {$best eq "" || $area < $best} {
            set best $area
            set chosen $floorplan
        }
    }
    return $chosen
}

proc elk::layout::ota_do_candidates {stage} {
    # the mirror nodes, whose wiring sets most of the excess phase
    set quiet {dp dn nd}
    set nets [dict get $stage nets]
    set tails [dict get $stage tails]

    # NMOS mirror and its cascodes
    set mirror {MCNMD MNMD MNMO MCNMO}

    # Every PMOS cascode has its bulk on its source, so each one is an
    # island of its own. The diode cascodes flank the PMOS mirrors, which
    # keeps dp and dn on one level, and the output cascodes share the other
    # with their replicas beside them.
    set diodes [list MCDP {MPDP MPOP MPRP MPRN MPON MPDN} MCDN]
    set outputs {MCOP MCRP MCRN MCON}

    # strips each on a level of their own, or two neighbours sharing one
    set strips [dict get $stage strips]
    set alone [lmap strip $strips {list $strip}]
    set groupings [list $alone]
    for {set i 1} {$i < [llength $strips]} {incr i} {
        lappend groupings [lreplace $alone $i-1 $i [lrange $strips $i-1 $i]]
    }

    set candidates {}
    foreach mirror_level {input tails} {
        foreach grouping $groupings {
            set segments [list $tails]
            if {$mirror_level eq "tails"} {
                lappend segments $mirror
            }
            set levels [list [dict create name tails polarity n gates above \
                toward_gates [concat $nets nd] quiet $quiet \
                centre [lrange $tails 1 end-1] segments $segments]]

            set count [llength $grouping]
            set index 0
            foreach group $grouping {
                incr index
                set outer [lmap strip $group {lindex $strip 1}]
                lappend outer {*}[lmap strip $group {lindex $strip end-1}]
                if {$index == $count && $mirror_level eq "input"} {
                    lappend group $mirror
                }
                lappend levels [dict create name input$index polarity n gates below \
                    toward_gates $nets quiet $quiet centre $outer segments $group]
            }

            lappend levels \
                [dict create name pmos_lower polarity p gates below \
                    toward_gates {nd OUT VCN dp dn} quiet $quiet centre {MCDP MCDN} \
                    segments $diodes] \
                [dict create name pmos_upper polarity p gates below \
                    toward_gates {nd OUT VCN} quiet $quiet centre {MCOP MCON} \
                    segments $outputs]
            lappend candidates $levels
        }
    }
    return $candidates
}
