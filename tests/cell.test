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
    foreach group {input input_narrow input_centre tail tail_centre degen degen_diode} {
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
    triode  {input {model nfet_g5v0d10v5 l 2.0 w 5.0 nf 2}
             degen {model nfet_g5v0d10v5 l 4.0 w 4.0 nf 1}
             degen_diode {model nfet_g5v0d10v5 l 8.0 w 1.0 nf 1}}
}

test ota-1.0 {device count of each stage: 25 shared devices and the stage's own} -body {
    lmap stage {plain doublet triplet triode} {
        llength [elk::ota::devices [with_stage $stage [dict get $stage_groups $stage]]]
    }
} -result {31 35 40 35}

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
} -result {ota_do: unknown stage 'quadruplet' (known: plain, doublet, triplet, triode)}

test ota-1.6 {a record without a stage is refused} -body {
    catch {elk::ota::devices [dict remove $good stage]} message
    set message
} -result {ota_do: missing key 'stage'}

# Every input device drains into a mirror node, and the two halves of every
# input device sit on the same input, drain and source.
test ota-1.7 {input devices of each stage drain into dp or dn from one source node per side} -body {
    set result {}
    foreach stage {plain doublet triplet triode} {
        set record [with_stage $stage [dict get $stage_groups $stage]]
        set drains {}
        foreach device [elk::ota::devices $record] {
            if {![string match input* [dict get $device group]]} continue
            dict lappend drains [dict get $device d] [dict get $device g]
        }
        lappend result $stage [lsort -unique [dict get $drains dp]] [lsort -unique [dict get $drains dn]]
    }
    set result
} -result {plain INP INN doublet INP INN triplet INP INN triode INP INN}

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
} -result {.subckt ota_do INP INN OUT OUTRP OUTRN IBIAS VDD VSS}

cleanupTests
