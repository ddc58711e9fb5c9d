# Layout generator, run by Magic: CELL=ota_do magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/draw.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require elk
foreach part {devices rows route rings build} {
    source [file join $here $part.tcl]
}

proc elk::layout::main {root cell} {
    variable scratch
    set layout [file join $root build layout]
    set lef [file join $root build lef]
    set scratch [file join $layout devices]
    file delete -force $scratch
    file mkdir $scratch $lef

    uplevel #0 [list source [file join $root layout $cell.tcl]]
    set record [elk::cell::read [file join $root sized $cell.tcl]]
    set devices [device_map [elk::cell::devices $record]]
    snap internal
    set floorplan [floorplan_$cell $record $devices]

    # the chosen floorplan, bottom level first, into the log
    foreach level $floorplan {
        puts "floorplan [dict get $level name]: [join [dict get $level segments] { | }]"
    }
    build $cell $devices $floorplan [elk::cell::ports $record]

    select top cell
    set here [pwd]
    cd $layout
    save $cell
    gds write $cell.gds
    cd $lef
    lef write $cell
    cd $here

    # generator line ahead of Magic's own text
    set path [file join $lef $cell.lef]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle "# LEF of $cell, written by layout/draw.tcl from sized/$cell.tcl (make layouts)"
    puts -nonewline $handle $text
    close $handle
}

if {[catch {elk::layout::main $root $env(CELL)} message]} {
    puts stderr "layout/draw.tcl: $::errorInfo"
    exit 1
}
exit 0
