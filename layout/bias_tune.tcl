# Floorplan of bias_tune, bottom level first

# The two units of the ITUNE diode sit either side of the two sinks, so that
# the sinks share the diode's centroid. MPCB has its bulk on its source xcp
# and becomes an island beside MPCT, which feeds it. The NMOS cascode bias
# goes either on a level of its own or at the end of the mirror's level,
# whichever gives the smaller cell.
proc elk::layout::floorplan_bias_tune {record devices} {
    set ports [elk::cell::ports $record]
    set mirror [dict create name mirror polarity n gates above \
        segments {{dummy MNI1 MNP MNB MNI2 dummy}}]
    set cascode [dict create name vcn polarity n gates above \
        segments {{MNCB MNCT}}]
    set pmos [dict create name pmos polarity p gates below toward_gates {VCN} \
        segments {{dummy MPPB MPCN dummy} MPCT MPCB}]

    set candidates [list \
        [list [list $mirror $cascode $pmos] {}] \
        [list [list $mirror $pmos] {n {MNCB MNCT}}]]

    set best ""
    foreach candidate $candidates {
        lassign $candidate levels fillers
        set floorplan [add_fillers $levels $fillers $devices]
        set area [floorplan_area $floorplan $devices $ports]
        if {$best eq "" || $area < $best} {
            set best $area
            set chosen $floorplan
        }
    }
    return $chosen
}
