# Double-output symmetrical OTA: device list from a size record

namespace eval elk::ota {
    variable ports {INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS}

    # name group role drain gate source bulk
    # Roles: unit is the group's size, replica is trimmed by replica_ratio.
    # The input stage and its tails come from the record's stage, the rest
    # is shared by every stage.
    #
    # The cell has no bias of its own: the tail gate NB and the cascode
    # gates VCP and VCN come from the bias cell bias_tune. Each PMOS cascode
    # sits in its own well with its bulk on its source, so that the
    # substrate current of impact ionisation, which at 5.5 V and -40 C is
    # most of the output conductance, returns through the cascode instead
    # of bypassing it.

    # the two offset pairs of the doublet and the triplet
    variable offset_pairs {
        MAP1   input        unit dp   INP   ta   VSS
        MAP2   input        unit dp   INP   ta   VSS
        MAN1   input_narrow unit dn   INN   ta   VSS
        MAN2   input_narrow unit dn   INN   ta   VSS
        MBP1   input_narrow unit dp   INP   tb   VSS
        MBP2   input_narrow unit dp   INP   tb   VSS
        MBN1   input        unit dn   INN   tb   VSS
        MBN2   input        unit dn   INN   tb   VSS
    }
    variable offset_tails {
        MTAILA tail         unit ta   NB    VSS  VSS
        MTAILB tail         unit tb   NB    VSS  VSS
    }

    variable stages [dict create \
        plain {
            MINP1  input        unit dp   INP   tail VSS
            MINP2  input        unit dp   INP   tail VSS
            MINN1  input        unit dn   INN   tail VSS
            MINN2  input        unit dn   INN   tail VSS
            MTAIL1 tail         unit tail NB    VSS  VSS
            MTAIL2 tail         unit tail NB    VSS  VSS
        } \
        doublet [concat $offset_pairs $offset_tails] \
        triplet [concat $offset_pairs {
            MCP1   input_centre unit dp   INP   tc   VSS
            MCP2   input_centre unit dp   INP   tc   VSS
            MCN1   input_centre unit dn   INN   tc   VSS
            MCN2   input_centre unit dn   INN   tc   VSS
        } $offset_tails {
            MTAILC tail_centre  unit tc   NB    VSS  VSS
        }]]

    variable common {
        MPDP   mirror_p  unit    sdp  dp   VDD VDD
        MPOP   mirror_p  unit    sop  dp   VDD VDD
        MPRP   mirror_p  replica srp  dp   VDD VDD
        MPDN   mirror_p  unit    sdn  dn   VDD VDD
        MPON   mirror_p  unit    son  dn   VDD VDD
        MPRN   mirror_p  replica srn  dn   VDD VDD

        MCDP   cascode_p unit    dp    VCP sdp sdp
        MCOP   cascode_p unit    OUT   VCP sop sop
        MCRP   cascode_p replica OUTRP VCP srp srp
        MCDN   cascode_p unit    dn    VCP sdn sdn
        MCON   cascode_p unit    nd    VCP son son
        MCRN   cascode_p replica OUTRN VCP srn srn

        MNMD   mirror_n  unit    snd  nd   VSS VSS
        MNMO   mirror_n  unit    sno  nd   VSS VSS
        MCNMD  cascode_n unit    nd   VCN  snd VSS
        MCNMO  cascode_n unit    OUT  VCN  sno VSS
    }
}

proc elk::ota::stage {record} {
    variable stages
    if {![dict exists $record stage]} {
        elk::cell::fail [dict get $record cell] "missing key 'stage'"
    }
    set stage [dict get $record stage]
    if {![dict exists $stages $stage]} {
        elk::cell::fail [dict get $record cell] \
            "unknown stage '$stage' (known: [join [dict keys $stages] {, }])"
    }
    return $stage
}

proc elk::ota::topology {record} {
    variable stages
    variable common
    return [concat [dict get $stages [stage $record]] $common]
}

# Groups that a record of this stage must hold
proc elk::ota::groups {record} {
    set groups {}
    foreach {name group role drain gate source bulk} [topology $record] {
        if {$group ni $groups} {
            lappend groups $group
        }
    }
    return $groups
}

proc elk::ota::devices {record} {
    return [build $record [topology $record]]
}

proc elk::ota::build {record topology} {
    set ratio 1.0
    if {[dict exists $record replica_ratio]} {
        set ratio [dict get $record replica_ratio]
    }

    # drawn replica width: ideal ratio times the simulated correction
    if {[dict exists $record replica_trim]} {
        set ratio [expr {$ratio * [dict get $record replica_trim]}]
    }
    set groups [dict get $record groups]
    set result {}
    foreach {name group role drain gate source bulk} $topology {
        if {![dict exists $groups $group]} {
            elk::cell::fail [dict get $record cell] "missing key 'groups $group'"
        }
        set sizes [dict get $groups $group]
        set width [dict get $sizes w]
        if {$role eq "replica"} {
            set width [elk::cell::snap [expr {$width * $ratio}]]
        }
        lappend result [dict create name $name group $group role $role \
            model [dict get $sizes model] w $width l [dict get $sizes l] \
            nf [dict get $sizes nf] d $drain g $gate s $source b $bulk]
    }
    return $result
}

# Summing OTA ota_sum (OTA3 of the section): the stage and common devices
# of ota_do without the replicas, with the NMOS mirror's diode node nd
# brought out as INJ, where the negative replica currents come in.

namespace eval elk::ota::sum {
    variable ports {INP INN OUT INJ NB VCP VCN VDD VSS}
}

proc elk::ota::sum::topology {record} {
    set result {}
    foreach {name group role drain gate source bulk} [elk::ota::topology $record] {
        if {$role eq "replica"} {
            continue
        }
        set nets [lmap net [list $drain $gate $source $bulk] {expr {$net eq "nd" ? "INJ" : $net}}]
        lappend result $name $group $role {*}$nets
    }
    return $result
}

proc elk::ota::sum::groups {record} {
    set groups {}
    foreach {name group role drain gate source bulk} [topology $record] {
        if {$group ni $groups} {
            lappend groups $group
        }
    }
    return $groups
}

proc elk::ota::sum::devices {record} {
    return [elk::ota::build $record [topology $record]]
}
