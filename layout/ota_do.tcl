# Floorplan of ota_do, bottom level first

namespace eval elk::layout {
    # Per input stage: its common-centroid strips from the bottom up, the
    # tail row, the nets the tails feed and any extra PMOS bias device
    variable ota_do_stages {
        plain {
            strips {
                {dummy MINP1 MINN1 MINN2 MINP2 dummy}
            }
            tails {dummy MTAIL1 MBD MTAIL2 dummy}
            nets {tail}
            pbias {}
        }
        doublet {
            strips {
                {dummy MAN1 MBP1 MBP2 MAN2 dummy}
                {dummy MAP1 MBN1 MBN2 MAP2 dummy}
            }
            tails {dummy MTAILA MBD MTAILB dummy}
            nets {ta tb}
            pbias {}
        }
        triplet {
            strips {
                {dummy MAN1 MBP1 MBP2 MAN2 dummy}
                {dummy MCP1 MCN1 MCN2 MCP2 dummy}
                {dummy MAP1 MBN1 MBN2 MAP2 dummy}
            }
            tails {dummy MTAILA MBD MTAILB MTAILC dummy}
            nets {ta tb tc}
            pbias {}
        }
        triode {
            strips {
                {dummy MDGA MDGR MDGB dummy}
                {dummy MINP1 MINN1 MINN2 MINP2 dummy}
            }
            tails {dummy MTAILA MBD MTAILB dummy}
            nets {sa sb}
            pbias {MPDG}
        }
    }
}

# Every candidate is placed and routed on paper, and the smallest is drawn.
# Ties go to the earlier candidate, which keeps nd shorter.
proc elk::layout::floorplan_ota_do {record devices} {
    variable ota_do_stages
    set stage [dict get $ota_do_stages [elk::ota::stage $record]]

    set best ""
    foreach candidate [ota_do_candidates $stage] {
        lassign $candidate levels fillers
        set floorplan [add_fillers $levels $fillers $devices]
        set area [floorplan_area $floorplan $devices $elk::ota::ports]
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

    # NMOS mirror and its cascodes, and the small bias branches
    set mirror {MCNMD MNMD MNMO MCNMO}
    set fillers [list n {MBCP MBPB} n {MNCT MNCB} \
        p [concat [dict get $stage pbias] {MPPB MPCN MPCT MPCB}]]

    # The PMOS level next to the NMOS holds the diode side of both mirrors,
    # so that dp and dn end there. MCON goes with it where it fits, which
    # keeps nd short, and takes its replica MCRN along.
    set core {MCDP MPDP MPOP MPRP MPRN MPON MPDN MCDN}
    set pmos_plans [list \
        [list [concat $core {MCON MCRN}] {MCOP MCRP} {MCOP MCRP}] \
        [list $core {MCOP MCRP MCRN MCON} {MCRP MCRN}]]

    # strips each on a level of their own, or two neighbours sharing one
    set strips [dict get $stage strips]
    set alone [lmap strip $strips {list $strip}]
    set groupings [list $alone]
    for {set i 1} {$i < [llength $strips]} {incr i} {
        lappend groupings [lreplace $alone $i-1 $i [lrange $strips $i-1 $i]]
    }

    set candidates {}
    foreach mirror_level {input tails} {
        foreach pmos $pmos_plans {
            foreach grouping $groupings {
                lassign $pmos lower upper middle
                set tails [list [dict get $stage tails]]
                if {$mirror_level eq "tails"} {
                    lappend tails $mirror
                }
                set levels [list [dict create name tails polarity n gates above \
                    toward_gates [concat $nets nd] quiet $quiet centre MBD segments $tails]]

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
                        toward_gates {nd OUT VCN dp dn} quiet $quiet centre {MPRP MPRN} \
                        segments [list $lower]] \
                    [dict create name pmos_upper polarity p gates below \
                        toward_gates {nd OUT VCN} quiet $quiet centre $middle \
                        segments [list $upper]]
                lappend candidates [list $levels $fillers]
            }
        }
    }
    return $candidates
}
