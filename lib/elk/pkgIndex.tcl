package ifneeded elk 0.1 [list apply {{dir} {
    foreach file {cell.tcl ota.tcl bias.tcl spice.tcl bench.tcl study.tcl measure.tcl
            poly.tcl tables.tcl target.tcl section.tcl split.tcl size.tcl} {
        source [file join $dir $file]
    }
    package provide elk 0.1
}} $dir]
