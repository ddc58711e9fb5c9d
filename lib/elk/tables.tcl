# gm/ID and gds/ID tables: sweep grid, reader and lookup

namespace eval elk::tables {
    variable supply {3.0 5.5}
    variable temperatures {-40 27 125}
    variable lengths {0.5 1 2 4 8}
    variable steps {vgs 0.1 vds 0.25}
    variable width 5
    variable fingers 1
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable corners {tt ss ff}
    variable quantities {id gm gds cgg cgs cgd cdd}
    variable units {id A gm S gds S cgg F cgs F cgd F cdd F}
    variable format "elk-tables 1"
    variable header_keys {format kit corner models simulator bias width devices l temp vds vgs columns units}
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
        width {
            if {[llength $rest] != 3 || [lindex $rest 1] ne "nf"} {
                fail $source "width: 'width W nf N' expected, found '[join $words]'"
            }
            set value [number $source [lindex $rest 0] width]
            if {$value <= 0} {
                fail $source "width: $value must be positive"
            }
            if {[lindex $rest 2] ne "1"} {
                fail $source "width: nf [lindex $rest 2] is not 1"
            }
            return $value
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

    # header lines in their fixed order
    foreach key $header_keys {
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
        if {[lindex $words 0] ne $key} {
            fail $where "'$key' line expected, found '[string trim $line]'"
        }
        dict set header $key [parse_header $where $key $words]
    }

    set vgs [dict get $header vgs]
    set count [llength $vgs]
    set columns [llength [dict get $header columns]]
    set row_pattern "^\\s*${number_pattern}(?:\\s+${number_pattern}){[expr {$columns - 1}]}\\s*\$"

    # blocks in the order device, l, temp, vds
    set data {}
    foreach device [dict get $header devices] {
        set per_length {}
        foreach l [dict get $header l] {
            set per_temp {}
            foreach temp [dict get $header temp] {
                set per_vds {}
                foreach vds [dict get $header vds] {
                    set expected "block $device l $l temp $temp vds $vds"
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
        dict set data $device $per_length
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

proc elk::tables::lookup {table device l vgs vds temp {w {}}} {
    variable quantities
    set source [dict get $table source]
    set devices [dict get $table devices]
    if {$device ni $devices} {
        fail $source "unknown device '$device' (known: [join $devices {, }])"
    }
    foreach name {l vgs vds temp} {
        number $source [set $name] $name
    }
    set width [dict get $table width]
    if {$w eq ""} {
        set w $width
    }
    if {[number $source $w width] <= 0} {
        fail $source "width $w must be positive"
    }

    set rows [lindex [dict get $table data $device] [length_index $source [dict get $table l] $l]]
    set brackets [list \
        [bracket $source temp [dict get $table temp] $temp] \
        [bracket $source vds [dict get $table vds] $vds] \
        [bracket $source vgs [dict get $table vgs] $vgs]]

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

    set scale [expr {double($w) / $width}]
    set result {}
    foreach name $quantities value [lindex $points 0] {
        dict set result $name [expr {$value * $scale}]
    }
    return $result
}
