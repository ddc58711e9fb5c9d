# Size record reader and the netlist written from it

package require tcltest 2
namespace import ::tcltest::*
package require elk

set root $::env(ELK_ROOT)
set good [elk::cell::read [file join $root sized ota_do.tcl]]

proc record {args} {
    set text [string map $args {kit sky130A
cell ota_do
ibias 9.2e-6
replica_ratio 1.0592
groups {
    input  {model nfet_g5v0d10v5 l @L@ w @W@ nf @NF@}
    mirror {model @MODEL@ l 1.0 w 4.0 nf 1}
}}]
    return [string map {@L@ 2.0 @W@ 5.0 @NF@ 4 @MODEL@ pfet_g5v0d10v5} $text]
}

proc reason {text} {
    catch {elk::cell::parse $text case.tcl} message
    return $message
}

test cell-1.0 {a correct record reads} -body {
    dict get [elk::cell::parse [record] case.tcl] groups input l
} -result 2.0

test cell-1.1 {missing key} -body {
    reason [string map {{ibias 9.2e-6} {}} [record]]
} -result {case.tcl: missing key 'ibias'}

test cell-1.2 {missing key inside a group} -body {
    reason [string map {{nf 1} {}} [record]]
} -match glob -result {case.tcl: missing key 'groups mirror nf'*}

test cell-1.3 {garbled number} -body {
    reason [record @W@ 5.O]
} -result {case.tcl: groups input w: '5.O' is not a number}

test cell-1.4 {garbled top-level number} -body {
    reason [string map {9.2e-6 9.2u} [record]]
} -result {case.tcl: ibias: '9.2u' is not a number}

test cell-1.5 {unknown kit} -body {
    reason [string map {{kit sky130A} {kit nokit}} [record]]
} -result {case.tcl: unknown kit 'nokit' (known: sky130A)}

test cell-1.6 {unknown device name} -body {
    reason [record @MODEL@ nfet_nokit]
} -result {case.tcl: group 'mirror': unknown device 'nfet_nokit' in kit 'sky130A'}

test cell-1.7 {length just under the kit minimum} -body {
    reason [record @L@ 0.495]
} -result {case.tcl: groups input l: 0.495 is under the kit's 0.5 um}

test cell-1.8 {length at the kit minimum} -body {
    dict get [elk::cell::parse [record @L@ 0.5] case.tcl] groups input l
} -result 0.5

test cell-1.9 {width just under the kit minimum} -body {
    reason [record @W@ 0.415]
} -result {case.tcl: groups input w: 0.415 is under the kit's 0.42 um}

test cell-1.10 {width off the drawing grid} -body {
    reason [record @W@ 5.0025]
} -result {case.tcl: groups input w: 5.0025 is off the 0.005 um grid}

test cell-1.11 {finger count that is no integer} -body {
    list [reason [record @NF@ 1.5]] [reason [record @NF@ 0]]
} -result {{case.tcl: groups input nf: '1.5' is not a finger count} {case.tcl: groups input nf: '0' is not a finger count}}

test cell-1.12 {negative bias current} -body {
    reason [string map {9.2e-6 -9.2e-6} [record]]
} -result {case.tcl: ibias: -9.2e-6 must be positive}

test cell-1.13 {text that is no dict} -body {
    reason "kit sky130A cell"
} -match glob -result {case.tcl: not a dict of sizes*}

test cell-1.14 {empty record} -body {
    reason "# nothing here\n"
} -result {case.tcl: empty size record}

test cell-1.15 {missing file names the file} -body {
    catch {elk::cell::read /nonexistent/ota_do.tcl} message
    set message
} -result {/nonexistent/ota_do.tcl: no such size record}

test cell-1.16 {errors carry their own code} -body {
    catch {elk::cell::parse [record @W@ x] case.tcl} message options
    dict get $options -errorcode
} -result {ELK CELL}

# devices of the committed record and of each input stage

# the committed record with another stage's own groups in place of its own
proc with_stage {stage groups} {
    set shared [dict get $::good groups]
    foreach group {input input_narrow input_centre tail tail_centre} {
        dict unset shared $group
    }
    dict set shared tail {model nfet_g5v0d10v5 l 4.0 w 8.0 nf 2}
    set record $::good
    dict set record stage $stage
    dict set record groups [dict merge $shared $groups]
    return $record
}

set stage_groups {
    plain   {input {model nfet_g5v0d10v5 l 2.0 w 5.0 nf 4}}
    doublet {input {model nfet_g5v0d10v5 l 2.0 w 4.5 nf 5}
             input_narrow {model nfet_g5v0d10v5 l 8.0 w 3.0 nf 2}}
    triplet {input {model nfet_g5v0d10v5 l 2.0 w 4.5 nf 5}
             input_narrow {model nfet_g5v0d10v5 l 8.0 w 2.5 nf 2}
             input_centre {model nfet_g5v0d10v5 l 8.0 w 2.0 nf 1}
             tail_centre {model nfet_g5v0d10v5 l 4.0 w 3.2 nf 2}}
}

test ota-1.0 {device count of each stage: 16 shared devices and the stage's own} -body {
    lmap stage {plain doublet triplet} {
        llength [elk::ota::devices [with_stage $stage [dict get $stage_groups $stage]]]
    }
} -result {22 26 31}

test ota-1.1 {replica finger width is the trimmed ratio on the grid} -body {
    set widths {}
    foreach device [elk::ota::devices $good] {
        dict set widths [dict get $device name] [dict get $device w]
    }
    set ratio [expr {[dict get $good replica_ratio] * [dict get $good replica_trim]}]
    list [expr {[dict get $widths MPRP] == [elk::cell::snap [expr {[dict get $widths MPOP] * $ratio}]]}] \
        [expr {[dict get $widths MCRN] == [elk::cell::snap [expr {[dict get $widths MCON] * $ratio}]]}] \
        [expr {[dict get $widths MPRP] != [dict get $widths MPOP]}]
} -result {1 1 1}

test ota-1.2 {replica keeps the finger count and length of its parent} -body {
    set found {}
    foreach device [elk::ota::devices $good] {
        dict set found [dict get $device name] [list [dict get $device l] [dict get $device nf]]
    }
    list [expr {[dict get $found MPRP] eq [dict get $found MPOP]}] \
        [expr {[dict get $found MCRP] eq [dict get $found MCOP]}]
} -result {1 1}

test ota-1.3 {missing group is reported} -body {
    set broken [dict remove [dict get $good groups] cascode_n]
    catch {elk::ota::devices [dict replace $good groups $broken]} message
    set message
} -result {ota_do: missing key 'groups cascode_n'}

test ota-1.4 {a stage's own group is required} -body {
    set record [with_stage triplet [dict get $stage_groups doublet]]
    catch {elk::ota::devices $record} message
    set message
} -result {ota_do: missing key 'groups input_centre'}

test ota-1.5 {unknown stage is refused} -body {
    catch {elk::ota::devices [dict replace $good stage quadruplet]} message
    set message
} -result {ota_do: unknown stage 'quadruplet' (known: plain, doublet, triplet)}

test ota-1.6 {a record without a stage is refused} -body {
    catch {elk::ota::devices [dict remove $good stage]} message
    set message
} -result {ota_do: missing key 'stage'}

# Every input device drains into a mirror node, and the two halves of every
# input device sit on the same input, drain and source.
test ota-1.7 {input devices of each stage drain into dp or dn from one source node per side} -body {
    set result {}
    foreach stage {plain doublet triplet} {
        set record [with_stage $stage [dict get $stage_groups $stage]]
        set drains {}
        foreach device [elk::ota::devices $record] {
            if {![string match input* [dict get $device group]]} continue
            dict lappend drains [dict get $device d] [dict get $device g]
        }
        lappend result $stage [lsort -unique [dict get $drains dp]] [lsort -unique [dict get $drains dn]]
    }
    set result
} -result {plain INP INN doublet INP INN triplet INP INN}

test ota-1.8 {the doublet pairs a wide and a narrow device on each tail} -body {
    set record [with_stage doublet [dict get $stage_groups doublet]]
    set tails {}
    foreach device [elk::ota::devices $record] {
        if {![string match input* [dict get $device group]]} continue
        dict lappend tails [dict get $device s] \
            "[dict get $device g]:[dict get $device group]"
    }
    list [lsort -unique [dict get $tails ta]] [lsort -unique [dict get $tails tb]]
} -result {{INN:input_narrow INP:input} {INN:input INP:input_narrow}}

test spice-1.0 {netlist gives the total width and finger count} -body {
    set record [with_stage doublet [dict get $stage_groups doublet]]
    set text [elk::spice::subckt ota_do $elk::ota::ports [elk::ota::devices $record]]
    regexp -line {^XMBN1 .*$} $text line
    set line
} -result {XMBN1 dn INN tb VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=22.5 nf=5}

test spice-1.1 {ports in the order of the symbol} -body {
    set text [elk::spice::subckt ota_do $elk::ota::ports [elk::ota::devices $good]]
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS}

test ota-1.9 {the triode stage is gone} -body {
    catch {elk::ota::devices [with_stage triode [dict get $stage_groups plain]]} message
    set message
} -result {ota_do: unknown stage 'triode' (known: plain, doublet, triplet)}

test ota-1.10 {every tail of every stage takes its gate from NB} -body {
    set gates {}
    foreach stage {plain doublet triplet} {
        foreach device [elk::ota::devices [with_stage $stage [dict get $stage_groups $stage]]] {
            if {[string match tail* [dict get $device group]]} {
                lappend gates [dict get $device g]
            }
        }
    }
    lsort -unique $gates
} -result NB

test ota-1.11 {the cell drives none of its bias lines and has no bias branch of its own} -body {
    set driven {}
    set names {}
    foreach device [elk::ota::devices $good] {
        if {[dict get $device d] in {NB VCP VCN} || [dict get $device s] in {NB VCP VCN}} {
            lappend driven [dict get $device name]
        }
        if {[dict get $device name] in {MBD MBCP MBPB MPPB MPCN MPCT MPCB MNCT MNCB}} {
            lappend names [dict get $device name]
        }
    }
    list $driven $names
} -result {{} {}}

test ota-1.12 {the committed record holds exactly the groups of its stage} -body {
    expr {[lsort [dict keys [dict get $good groups]]] eq [lsort [elk::ota::groups $good]]}
} -result 1

test ota-1.13 {each PMOS cascode has its bulk on its source} -body {
    set result {}
    foreach device [elk::ota::devices $good] {
        if {[dict get $device group] eq "cascode_p"} {
            lappend result [expr {[dict get $device b] eq [dict get $device s]}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

# the summing OTA

set summer [dict replace $good cell ota_sum]

test ota_sum-1.0 {a summer record dispatches to its own topology and ports} -body {
    set text [elk::spice::subckt ota_sum [elk::cell::ports $summer] [elk::cell::devices $summer]]
    list [elk::cell::topology $summer] [lindex [regexp -inline -line {^\.subckt .*$} $text] 0]
} -result {elk::ota::sum {.subckt ota_sum INP INN OUT INJ NB VCP VCN VDD VSS}}

test ota_sum-1.1 {the summer has every device of ota_do but the four replicas} -body {
    set own [lmap device [elk::cell::devices $summer] {dict get $device name}]
    set full [lmap device [elk::ota::devices $good] {dict get $device name}]
    list [lmap name $full {expr {$name in $own ? [continue] : $name}}] \
        [expr {[llength $own] + 4 == [llength $full]}] \
        [lsearch -all -inline [lmap device [elk::cell::devices $summer] {dict get $device role}] replica]
} -result {{MPRP MPRN MCRP MCRN} 1 {}}

test ota_sum-1.2 {INJ is the NMOS mirror's diode node, and nd is gone} -body {
    set found {}
    foreach device [elk::cell::devices $summer] {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$net in {INJ nd}} {
                lappend found "[dict get $device name].$terminal=$net"
            }
        }
    }
    set found
} -result {MCON.d=INJ MNMD.g=INJ MNMO.g=INJ MCNMD.d=INJ}

test ota_sum-1.3 {the summer keeps the sizes of its groups} -body {
    set devices [elk::cell::devices $summer]
    set widths {}
    foreach device $devices {
        if {[dict get $device name] in {MNMD MPOP MTAILA}} {
            lappend widths [dict get $device name] [dict get $device w] [dict get $device l]
        }
    }
    set widths
} -result {MTAILA 10.44 4.0 MPOP 6.0 2.0 MNMD 6.0 2.0}

# the bias cell

set bias_path [file join $root sized bias_tune.tcl]
set bias_good [elk::cell::read $bias_path]

proc bias_text {args} {
    return [string map $args [elk::study::slurp $::bias_path]]
}

test bias_tune-1.0 {the committed bias record reads and dispatches to its own topology} -body {
    list [elk::cell::topology $bias_good] [elk::cell::ports $bias_good] [llength [elk::cell::devices $bias_good]] \
        [elk::cell::topology $good] [elk::cell::ports $good]
} -result {elk::bias {ITUNE VCP VCN VDD VSS} 10 elk::ota {INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS}}

test bias_tune-1.1 {a missing group is reported} -body {
    set broken [dict remove [dict get $bias_good groups] vcn_top]
    catch {elk::cell::devices [dict replace $bias_good groups $broken]} message
    set message
} -result {bias_tune: missing key 'groups vcn_top'}

test bias_tune-1.2 {an unknown device is refused} -body {
    reason [bias_text {nfet_g5v0d10v5 l 4.0 w 4.35} {nfet_nokit l 4.0 w 4.35}]
} -result {case.tcl: group 'mirror_in': unknown device 'nfet_nokit' in kit 'sky130A'}

test bias_tune-1.3 {a garbled size is refused} -body {
    reason [bias_text {l 9.6} {l 9.x6}]
} -result {case.tcl: groups vcn_top l: '9.x6' is not a number}

test bias_tune-1.4 {dispatch of an unknown cell fails} -body {
    set other [dict replace $bias_good cell bias_other]
    list [catch {elk::cell::devices $other} message] $message \
        [catch {elk::cell::ports $other} message] $message
} -result {1 {bias_other: no topology for cell 'bias_other' (known: ota_do, ota_sum, bias_tune)} 1 {bias_other: no topology for cell 'bias_other' (known: ota_do, ota_sum, bias_tune)}}

test bias_tune-1.5 {a record without a cell fails the dispatch} -body {
    catch {elk::cell::devices [dict remove $bias_good cell]} message
} -result 1

test bias_tune-1.6 {the PMOS cascode copy sits in its own well like the cascodes} -body {
    set found {}
    foreach device [elk::cell::devices $bias_good] {
        dict set found [dict get $device name] [list [dict get $device s] [dict get $device b]]
    }
    list [dict get $found MPCB] [dict get $found MNCB]
} -result {{xcp xcp} {xcn VSS}}

test spice-1.2 {the bias cell's ports in the order of its symbol} -body {
    set text [elk::spice::subckt bias_tune [elk::cell::ports $bias_good] [elk::cell::devices $bias_good]]
    list [lindex [regexp -inline -line {^\.subckt .*$} $text] 0] [lindex [regexp -inline -line {^XMNI1 .*$} $text] 0]
} -result {{.subckt bias_tune ITUNE VCP VCN VDD VSS} {XMNI1 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=13.05 nf=3}}

# The tails mirror the Itune diode, so their current per side is Itune times
# the tails' width over the diode's, halved. By hand: two tails of 10.44 x 6
# against two diode devices of three 4.35 um fingers, 2.4 Itune.
test bias_tune-2.0 {the tails run at ota_do's current per side from bias_tune's Itune} -body {
    set groups [dict get $good groups]
    set tails [expr {2 * [dict get $groups tail w] * [dict get $groups tail nf]}]
    set diode [expr {2 * [dict get $bias_good groups mirror_in w] * [dict get $bias_good groups mirror_in nf]}]
    set side [expr {[dict get $bias_good ibias] * $tails / $diode / 2}]
    list [format %.4f [expr {$side * 1e6}]] \
        [format %.4f [expr {[elk::study::input::side_current $good $bias_good] * 1e6}]] \
        [expr {abs($side / [dict get $good ibias] - 1) <= 0.005}] \
        [format %.5f [elk::study::input::check_side $good $bias_good]]
} -result {12.0000 12.0000 1 1.00000}

proc side_case {ratio} {
    set side [elk::study::input::side_current $::good $::bias_good]
    set ota [dict replace $::good ibias [expr {$side / $ratio}]]
    if {[catch {elk::study::input::check_side $ota $::bias_good} message]} {
        return $message
    }
    return [format %.4f $message]
}

test bias_tune-2.1 {a current per side just past 0.5 % over ibias fails, just inside passes} -body {
    list [side_case 1.0051] [side_case 1.0049]
} -result {{bias_tune: the tails run at 12.0000 uA per side, +0.51 % off the OTA's ibias of 11.9391 uA} 1.0049}

test bias_tune-2.2 {a current per side just past 0.5 % under ibias fails, just inside passes} -body {
    list [side_case 0.9949] [side_case 0.9951]
} -result {{bias_tune: the tails run at 12.0000 uA per side, -0.51 % off the OTA's ibias of 12.0615 uA} 0.9951}

test bias_tune-2.3 {an Itune diode at another L than the tails fails the check} -body {
    set longer $bias_good
    dict set longer groups mirror_in l 4.5
    catch {elk::study::input::check_side $good $longer} message
    set message
} -result {bias_tune: diode MNI1 (nfet_g5v0d10v5, L = 4.5 um) does not match the tails (nfet_g5v0d10v5, L = 4 um)}

cleanupTests
