# Bias cell of the section: device list from a size record

# Every branch is mirrored from the Itune diode, with no loop, so the cell
# has no zero-current state. MPCT and MNCT work in triode on purpose, and
# their drop is the margin that each cascode leaves its mirror. MPCB has its
# bulk on its source like the PMOS cascodes of ota_do that it copies.

namespace eval elk::bias {
    variable ports {ITUNE VCP VCN VDD VSS}

    # name group role drain gate source bulk
    variable topology {
        MNI1   mirror_in  unit ITUNE ITUNE VSS VSS
        MNI2   mirror_in  unit ITUNE ITUNE VSS VSS
        MNP    mirror_in  unit VCP   ITUNE VSS VSS
        MNB    mirror_in  unit PB    ITUNE VSS VSS

        MPPB   bias_p     unit PB    PB    VDD VDD
        MPCN   bias_p     unit VCN   PB    VDD VDD

        MPCT   vcp_top    unit xcp   VCP   VDD VDD
        MPCB   vcp_diode  unit VCP   VCP   xcp xcp
        MNCB   vcn_diode  unit VCN   VCN   xcn VSS
        MNCT   vcn_top    unit xcn   VCN   VSS VSS
    }
}

proc elk::bias::groups {record} {
    variable topology
    set groups {}
    foreach {name group role drain gate source bulk} $topology {
        if {$group ni $groups} {
            lappend groups $group
        }
    }
    return $groups
}

proc elk::bias::devices {record} {
    variable topology
    set groups [dict get $record groups]
    set result {}
    foreach {name group role drain gate source bulk} $topology {
        if {![dict exists $groups $group]} {
            elk::cell::fail [dict get $record cell] "missing key 'groups $group'"
        }
        set sizes [dict get $groups $group]
        lappend result [dict create name $name group $group role $role \
            model [dict get $sizes model] w [dict get $sizes w] l [dict get $sizes l] \
            nf [dict get $sizes nf] d $drain g $gate s $source b $bulk]
    }
    return $result
}
