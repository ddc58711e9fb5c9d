# Floorplan of ota_do, bottom level first

proc elk::layout::floorplan_ota_do {devices} {
    set bias {dummy MBCP MTAIL1 MBD MTAIL2 MBPB dummy}
    set input {dummy MINP1 MINN1 MINN2 MINP2 dummy}
    set mirror {MCNMD MNMD MNMO MCNMO}
    set output {MCOP MCRP MPRP MPOP MPDP MCDP MCDN MPDN MPON MPRN MCRN MCON}
    set pbias {MPPB MPCN MPCP}

    # the mirror nodes, whose wiring sets most of the excess phase
    set quiet {dp dn nd}

    # The PMOS row has its gate channel facing the NMOS levels and sends nd,
    # OUT and VCN down through it, so the spines of dp, dn and nd only cross
    # the gap between the wells. The PMOS bias devices go first so that MCON
    # lands above the NMOS mirror.
    set pmos [dict create name pmos polarity p gates below \
        toward_gates {nd OUT VCN} quiet $quiet segments [list $pbias $output]]

    # The VCN diode joins the bias row between its dummies unless that makes
    # the cell wider than putting it beside the NMOS mirror. The end dummy
    # then keeps the size of MBPB rather than that of the long diode.
    set inside [list \
        [dict create name bias polarity n gates below segments [list [linsert [lreplace $bias end end dummy=MBPB] end-1 MNCN]]] \
        [dict create name input polarity n gates below toward_gates tail \
            quiet $quiet segments [list $input $mirror]] \
        $pmos]
    set beside [list \
        [dict create name bias polarity n gates below segments [list $bias]] \
        [dict create name input polarity n gates below toward_gates tail \
            quiet $quiet segments [list $input [linsert $mirror end MNCN]]] \
        $pmos]
    if {[floorplan_width $inside $devices] <= [floorplan_width $beside $devices]} {
        return $inside
    }
    return $beside
}
