# Double-output symmetrical OTA: device list from a size record

namespace eval elk::ota {
    variable ports {INP INN OUT OUTRP OUTRN IBIAS VDD VSS}

    # name group role drain gate source bulk
    # Roles: unit is the group's size, replica is trimmed by replica_ratio.
    variable topology {
        MINP1  input     unit    dp   INP  tail VSS
        MINP2  input     unit    dp   INP  tail VSS
        MINN1  input     unit    dn   INN  tail VSS
        MINN2  input     unit    dn   INN  tail VSS

        MBD    bias_n    unit    IBIAS IBIAS VSS VSS
        MTAIL1 bias_n    unit    tail IBIAS VSS VSS
        MTAIL2 bias_n    unit    tail IBIAS VSS VSS
        MBCP   bias_c    unit    VCP  IBIAS VSS VSS
        MBPB   bias_c    unit    PB   IBIAS VSS VSS

        MPPB   bias_p    unit    PB   PB   VDD VDD
        MPCN   bias_p    unit    VCN  PB   VDD VDD
        MPCP   vcp_diode unit    VCP  VCP  VDD VDD
        MNCN   vcn_diode unit    VCN  VCN  VSS VSS

        MPDP   mirror_p  unit    sdp  dp   VDD VDD
        MPOP   mirror_p  unit    sop  dp   VDD VDD
        MPRP   mirror_p  replica srp  dp   VDD VDD
        MPDN   mirror_p  unit    sdn  dn   VDD VDD
        MPON   mirror_p  unit    son  dn   VDD VDD
        MPRN   mirror_p  replica srn  dn   VDD VDD

        MCDP   cascode_p unit    dp    VCP sdp VDD
        MCOP   cascode_p unit    OUT   VCP sop VDD
        MCRP   cascode_p replica OUTRP VCP srp VDD
        MCDN   cascode_p unit    dn    VCP sdn VDD
        MCON   cascode_p unit    nd    VCP son VDD
        MCRN   cascode_p replica OUTRN VCP srn VDD

        MNMD   mirror_n  unit    snd  nd   VSS VSS
        MNMO   mirror_n  unit    sno  nd   VSS VSS
        MCNMD  cascode_n unit    nd   VCN  snd VSS
        MCNMO  cascode_n unit    OUT  VCN  sno VSS
    }
}

proc elk::ota::devices {record} {
    variable topology
    set ratio 1.0
    if {[dict exists $record replica_ratio]} {
        set ratio [dict get $record replica_ratio]
    }

    # drawn replica width: ideal ratio times the simulated correction
    if {[dict exists $record replica_trim]} {
        set ratio [expr {$ratio * [dict get $record replica_trim]}]
    }
    set kit [dict get $record kit]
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
