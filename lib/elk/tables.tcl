# gm/ID and gds/ID tables: sweep grid, reader and lookup

namespace eval elk::tables {
    variable supply {3.0 5.5}
    variable temperatures {-40 27 125}
    variable lengths {0.5 1 2 4 8}
    variable steps {vgs 0.1 vds 0.25}
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}

    # Reference finger widths (um), two to a model bin. ngspice 45 puts a
    # finger on a shared bin edge into the lower bin, so each bin is held by
    # its upper edge and by the narrowest finger on the 5 nm grid above its
    # lower edge. The 0.75 to 1 um bin is there for the 1 um fingers.
    variable widths {
        nfet_g5v0d10v5 {0.755 1 1.005 3 3.005 5 5.005 7 7.005 15}
        pfet_g5v0d10v5 {0.755 1 1.005 3 3.005 7 7.005 15}
    }

    variable corners {tt ss ff}
    variable quantities {id gm gds cgg cgs cgd cdd}
    variable units {id A gm S gds S cgg F cgs F cgd F cdd F}
    variable format "elk-tables 2"
    variable header_keys {format kit corner models simulator bias devices l temp vds vgs columns units}
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc elk::tables::fail {source message} {
    return -code error -errorcode {ELK TABLES} "$source: $message"
}

proc elk::tables::coverage {} {
    variable supply
    variable temperatures
    return [dict create supply $supply \
        temperature [list [lindex $temperatures 0] [lindex $temperatures end]]]
}

# Swept values of one axis, printed as they appear in the table
proc elk::tables::axis {name} {
    variable supply
    variable temperatures
    variable lengths
    variable steps
    switch -- $name {
        l {
            return $lengths
        }
        temp {
            return $temperatures
        }
        vgs - vds {
            set step [dict get $steps $name]
            set count [expr {int(round([lindex $supply 1] / $step)) + 1}]
            set values {}
            for {set i 0} {$i < $count} {incr i} {
                lappend values [format %.6g [expr {$i * $step}]]
            }
            return $values
        }
    }
    fail tables "no axis '$name'"
}

proc elk::tables::number {source value what} {
    variable number_pattern
    if {![regexp "^$number_pattern\$" $value]} {
        fail $source "$what: '$value' is not a number"
    }
    if {abs(double($value)) > 1e300} {
        fail $source "$what: '$value' is not finite"
    }
    return $value
}

proc elk::tables::near {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
}

# Two references to a bin, both inside it
proc elk::tables::check_bins {source device widths bins} {
    if {[llength $widths] != 2 * [llength $bins]} {
        fail $source "widths $device: [llength $widths] references for [llength $bins] bins, two belong to each bin"
    }
    foreach bin $bins {low high} $widths {
        lassign $bin bottom top
        foreach width [list $low $high] {
            if {($width < $bottom && ![near $width $bottom]) || ($width > $top && ![near $width $top])} {
                fail $source "widths $device: reference $width lies outside its bin $bottom to $top"
            }
        }
    }
}

# reading

proc elk::tables::read {path} {
    if {![file exists $path]} {
        fail $path "no such table"
    }
    if {[catch {
        set handle [open $path r]
        set text [::read $handle]
        close $handle
    } message]} {
        fail $path "unreadable table ($message)"
    }
    return [parse $text $path]
}

# A list header line reads "key count value ...", so that a clipped or
# padded list is caught at the header rather than as shifted blocks.
proc elk::tables::header_list {source words} {
    set key [lindex $words 0]
    set count [lindex $words 1]
    if {![string is integer -strict $count] || $count < 1} {
        fail $source "$key: count '$count' is not a positive integer"
    }
    set values [lrange $words 2 end]
    if {[llength $values] != $count} {
        fail $source "$key: count says $count, the line lists [llength $values]"
    }
    return $values
}

proc elk::tables::check_axis {source key values} {
    set previous {}
    foreach value $values {
        number $source $value $key
        if {$previous ne "" && $value <= $previous} {
            fail $source "$key: $value does not rise from $previous"
        }
        set previous $value
    }
    if {$key eq "l" && [lindex $values 0] <= 0} {
        fail $source "l: lengths must be positive"
    }
}

proc elk::tables::parse_header {source key words} {
    variable format
    variable quantities
    variable units
    set rest [lrange $words 1 end]
    switch -- $key {
        format {
            if {$rest ne $format} {
                fail $source "format '$rest' is not '$format'"
            }
            return $rest
        }
        kit - corner - simulator {
            if {[llength $rest] != 1} {
                fail $source "$key: one word expected, found '$rest'"
            }
            return [lindex $rest 0]
        }
        models {
            if {[llength $rest] == 0} {
                fail $source "models: no model set named"
            }
            return [join $rest]
        }
        bias {
            if {$rest ne "vsb 0"} {
                fail $source "bias '$rest' is not 'vsb 0'"
            }
            return $rest
        }
        widths {
            set key "widths [lindex $words 1]"
            set values [header_list $source [concat [list $key] [lrange $words 2 end]]]
            check_axis $source $key $values
            if {[lindex $values 0] <= 0} {
                fail $source "$key: widths must be positive"
            }
            return $values
        }
        bins {
            set device [lindex $words 1]
            set count [lindex $words 2]
            if {![string is integer -strict $count] || $count < 1} {
                fail $source "bins $device: count '$count' is not a positive integer"
            }
            set edges [lrange $words 3 end]
            if {[llength $edges] != 2 * $count} {
                fail $source "bins $device: count says $count, the line lists [llength $edges] edges where [expr {2 * $count}] belong"
            }
            set bins {}
            foreach {low high} $edges {
                number $source $low "bins $device"
                number $source $high "bins $device"
                if {$low <= 0 || $high <= $low} {
                    fail $source "bins $device: bin $low to $high is empty or not positive"
                }
                if {[llength $bins]} {
                    set previous [lindex $bins end 1]
                    if {![near $low $previous]} {
                        if {$low < $previous} {
                            fail $source "bins $device: bin $low to $high overlaps the bin below, which ends at $previous"
                        }
                        fail $source "bins $device: gap from $previous to $low"
                    }
                }
                lappend bins [list $low $high]
            }
            return $bins
        }
        devices {
            return [header_list $source $words]
        }
        l - temp - vds - vgs {
            set values [header_list $source $words]
            check_axis $source $key $values
            return $values
        }
        columns {
            set values [header_list $source $words]
            if {$values ne [concat vgs $quantities]} {
                fail $source "columns '$values' are not 'vgs $quantities'"
            }
            return $values
        }
        units {
            set values [header_list $source $words]
            if {$values ne [concat V [dict values $units]]} {
                fail $source "units '$values' are not 'V [dict values $units]'"
            }
            return $values
        }
    }
}

proc elk::tables::parse {text source} {
    variable header_keys
    variable number_pattern

    set lines [split [string trimright $text] \n]
    set total [llength $lines]
    set index 0
    set header {}

    # header lines in their fixed order, a widths and a bins line per device
    set keys $header_keys
    set position 0
    while {$position < [llength $keys]} {
        set key [lindex $keys $position]
        incr position
        while {$index < $total && [regexp {^\s*(#|$)} [lindex $lines $index]]} {
            incr index
        }
        if {$index >= $total} {
            if {[dict size $header] == 0} {
                fail $source "empty table"
            }
            fail $source "truncated table: header ends before '$key'"
        }
        set line [lindex $lines $index]
        incr index
        set where "$source:$index"
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 [llength $key]-1] ne $key} {
            fail $where "'$key' line expected, found '[string trim $line]'"
        }
        lassign $key name device
        switch -- $name {
            widths - bins {
                dict set header $name $device [parse_header $where $name $words]
            }
            default {
                dict set header $name [parse_header $where $name $words]
            }
        }
        if {$name eq "devices"} {
            set expansion {}
            foreach device [dict get $header devices] {
                lappend expansion [list widths $device] [list bins $device]
            }
            set keys [linsert $keys $position {*}$expansion]
        }
        if {$name eq "bins"} {
            check_bins $where $device [dict get $header widths $device] [dict get $header bins $device]
        }
    }

    set vgs [dict get $header vgs]
    set count [llength $vgs]
    set columns [llength [dict get $header columns]]
    set row_pattern "^\\s*${number_pattern}(?:\\s+${number_pattern}){[expr {$columns - 1}]}\\s*\$"

    # blocks in the order device, width, l, temp, vds
    set data {}
    foreach device [dict get $header devices] {
        set per_width {}
        foreach width [dict get $header widths $device] {
            set per_length {}
            foreach l [dict get $header l] {
                set per_temp {}
                foreach temp [dict get $header temp] {
                    set per_vds {}
                    foreach vds [dict get $header vds] {
                        set expected "block $device w $width l $l temp $temp vds $vds"
                        while {$index < $total && [regexp {^\s*(#|$)} [lindex $lines $index]]} {
                            incr index
                        }
                        if {$index >= $total} {
                            fail $source "truncated table: '$expected' missing"
                        }
                        set line [lindex $lines $index]
                        incr index
                        if {[join [regexp -all -inline {\S+} $line]] ne $expected} {
                            fail "$source:$index" "'$expected' expected, found '[string trim $line]'"
                        }
                        set rows {}
                        foreach value $vgs {
                            if {$index >= $total} {
                                fail $source "truncated table: '$expected' ends after [llength $rows] of $count rows"
                            }
                            set line [lindex $lines $index]
                            incr index
                            if {![regexp $row_pattern $line]} {
                                row_fault "$source:$index" $line $columns $expected [llength $rows] $count
                            }
                            set row [string trim $line]
                            if {[regexp {[eE]\+?[0-9]{3}} $line]} {
                                foreach word $row {
                                    if {abs(double($word)) > 1e300} {
                                        fail "$source:$index" "'$word' is not finite"
                                    }
                                }
                            }
                            if {abs([lindex $row 0] - $value) > 1e-9} {
                                set next [lindex $vgs [llength $rows]+1]
                                set following [lindex [regexp -inline {\S+} [lindex $lines $index]] 0]
                                if {$next ne "" && abs([lindex $row 0] - $next) <= 1e-9
                                        && [string is double -strict $following] && $following != $value} {
                                    fail "$source:$index" "'$expected' has no row for vgs $value"
                                }
                                fail "$source:$index" "vgs [lindex $row 0] found where $value belongs"
                            }
                            lappend rows [lrange $row 1 end]
                        }
                        lappend per_vds $rows
                    }
                    lappend per_temp $per_vds
                }
                lappend per_length $per_temp
            }
            lappend per_width $per_length
        }
        dict set data $device $per_width
    }

    while {$index < $total && [regexp {^\s*(#|$)} [lindex $lines $index]]} {
        incr index
    }
    if {$index >= $total} {
        fail $source "truncated table: no 'end' line"
    }
    set line [lindex $lines $index]
    incr index
    if {[string trim $line] ne "end"} {
        fail "$source:$index" "'end' expected, found '[string trim $line]'"
    }
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {![regexp {^\s*(#|$)} $line]} {
            fail "$source:$index" "text after 'end': '[string trim $line]'"
        }
    }

    dict set header source $source
    dict set header data $data
    return $header
}

# Names the first fault of a row that failed the row pattern
proc elk::tables::row_fault {source line columns block done count} {
    variable number_pattern
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq "block" || [string trim $line] eq "end"} {
        fail $source "'$block' ends after $done of $count rows"
    }
    foreach word $words {
        if {![regexp "^$number_pattern\$" $word]} {
            fail $source "'$word' is not a number"
        }
    }
    fail $source "[llength $words] columns where $columns belong"
}

# lookup

# Brackets a value on a rising axis: lower index, upper index and the
# fraction between them. On a grid point both indices are that point.
# Temperatures are placed by 1/T in kelvin, on which the logarithm of the
# weak-inversion current runs close to a straight line.
proc elk::tables::bracket {source name axis value} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set slack [expr {1e-9 * max(1.0, abs($last - $first))}]
    if {$value < $first - $slack || $value > $last + $slack} {
        fail $source "$name $value is outside the swept $first to $last"
    }
    set count [llength $axis]
    for {set i 0} {$i < $count} {incr i} {
        if {abs($value - [lindex $axis $i]) <= $slack} {
            return [list $i $i 0.0]
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        set high [lindex $axis $i]
        if {$value < $high} {
            set low [lindex $axis [expr {$i - 1}]]
            if {$name eq "temp"} {
                set fraction [expr {(1.0 / ($value + 273.15) - 1.0 / ($low + 273.15))
                    / (1.0 / ($high + 273.15) - 1.0 / ($low + 273.15))}]
            } else {
                set fraction [expr {double($value - $low) / ($high - $low)}]
            }
            return [list [expr {$i - 1}] $i $fraction]
        }
    }
    fail $source "$name $value could not be bracketed"
}

# Two neighbours of one sign are blended in the logarithm, which follows
# the exponential ID and gm of weak inversion; a linear blend is off by
# tens of percent between 0.1 V points below threshold. Neighbours of
# opposite sign, or a zero, are blended linearly.
proc elk::tables::blend {first second fraction} {
    if {$fraction == 0.0} {
        return $first
    }
    set result {}
    foreach a $first b $second {
        if {$a * $b > 0} {
            set magnitude [expr {exp((1.0 - $fraction) * log(abs($a)) + $fraction * log(abs($b)))}]
            lappend result [expr {$a > 0 ? $magnitude : -$magnitude}]
        } else {
            lappend result [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return $result
}

# L must be one of the swept lengths. Between 0.5 and 1 um a blend in
# ln(L) missed ID by 10 % and gds by 60 % against ngspice, so the length
# is not interpolated.
proc elk::tables::length_index {source lengths l} {
    set first [lindex $lengths 0]
    set last [lindex $lengths end]
    if {$l < $first * (1 - 1e-9) || $l > $last * (1 + 1e-9)} {
        fail $source "l $l is outside the swept $first to $last"
    }
    set index 0
    foreach value $lengths {
        if {abs($l - $value) <= 1e-9 * $value} {
            return $index
        }
        incr index
    }
    fail $source "l $l is not a swept length ([join $lengths {, }])"
}

# The bin of a finger: the bin whose two references bracket it, else the
# bin whose edges hold it strictly (a finger off the 5 nm grid, between
# one bin's upper and the next bin's lower reference).
proc elk::tables::width_bin {source table device width} {
    set widths [dict get $table widths $device]
    set bins [dict get $table bins $device]
    set first [lindex $widths 0]
    set last [lindex $widths end]
    if {($width < $first && ![near $width $first]) || ($width > $last && ![near $width $last])} {
        fail $source "$device: finger width $width um is outside the bins of the table, which cover $first to $last um"
    }
    set index 0
    foreach {low high} $widths {
        if {($width >= $low || [near $width $low]) && ($width <= $high || [near $width $high])} {
            return $index
        }
        incr index
    }
    set index 0
    foreach bin $bins {
        lassign $bin bottom top
        if {$width > $bottom && $width < $top} {
            return $index
        }
        incr index
    }
    fail $source "$device: finger width $width um lies on a bin edge that neither bin's references hold"
}

# One reference width: the VGS, VDS and temperature blend of its rows
proc elk::tables::grid_point {rows brackets} {
    lassign [lindex $brackets 2] low high fraction
    set points {}
    foreach temp_index [lrange [lindex $brackets 0] 0 1] {
        foreach vds_index [lrange [lindex $brackets 1] 0 1] {
            set block [lindex $rows $temp_index $vds_index]
            lappend points [blend [lindex $block $low] [lindex $block $high] $fraction]
        }
    }

    # vds, then temp: each pass halves the points
    foreach axis {1 0} {
        set fraction [lindex $brackets $axis 2]
        set reduced {}
        foreach {first second} $points {
            lappend reduced [blend $first $second $fraction]
        }
        set points $reduced
    }
    return [lindex $points 0]
}

# Width is the finger width in um and fingers the finger count; the result
# is for the whole device. Inside a bin the values per um of width run
# close to a straight line in 1/W, so the two references of the finger's
# bin are blended that way and never scaled across a bin edge.
proc elk::tables::lookup {table device l vgs vds temp width {fingers 1}} {
    variable quantities
    set source [dict get $table source]
    set devices [dict get $table devices]
    if {$device ni $devices} {
        fail $source "unknown device '$device' (known: [join $devices {, }])"
    }
    foreach name {l vgs vds temp} {
        number $source [set $name] $name
    }
    if {[number $source $width width] <= 0} {
        fail $source "width $width must be positive"
    }
    if {![regexp {^[1-9][0-9]{0,5}$} $fingers]} {
        fail $source "fingers: '$fingers' is not a positive integer"
    }

    set bin [width_bin $source $table $device $width]
    set length [length_index $source [dict get $table l] $l]
    set brackets [list \
        [bracket $source temp [dict get $table temp] $temp] \
        [bracket $source vds [dict get $table vds] $vds] \
        [bracket $source vgs [dict get $table vgs] $vgs]]

    set pair [list [expr {2 * $bin}] [expr {2 * $bin + 1}]]
    set references [lmap index $pair {lindex [dict get $table widths $device] $index}]
    set points [lmap index $pair {
        grid_point [lindex [dict get $table data $device] $index $length] $brackets
    }]

    # On a reference the fraction is exactly 0 or 1, and the stored row
    # comes back times fingers.
    lassign $references low high
    set fraction [expr {(1.0 / $width - 1.0 / $low) / (1.0 / $high - 1.0 / $low)}]
    set result {}
    foreach name $quantities first [lindex $points 0] second [lindex $points 1] {
        set value [expr {(1.0 - $fraction) * $first * (double($width) / $low)
            + $fraction * $second * (double($width) / $high)}]
        dict set result $name [expr {$value * $fingers}]
    }
    return $result
}
