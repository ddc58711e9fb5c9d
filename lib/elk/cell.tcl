# Cell size records: reading and checking

namespace eval elk::cell {
    variable kits {
        sky130A {
            nfet_g5v0d10v5 {kind mos polarity n lmin 0.5 wmin 0.42}
            pfet_g5v0d10v5 {kind mos polarity p lmin 0.5 wmin 0.42}
            cap_mim_m3_1   {kind cap}
        }
    }
    variable grid 0.005
}

# Errors carry the file name so that a bad record is found at once.
proc elk::cell::fail {source message} {
    return -code error -errorcode {ELK CELL} "$source: $message"
}

proc elk::cell::read {path} {
    if {![file exists $path]} {
        fail $path "no such size record"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return [parse $text $path]
}

# Comment lines are dropped, then the rest must be one Tcl dict.
proc elk::cell::parse {text source} {
    set body {}
    set number 0
    set lines {}
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*#} $line]} {
            continue
        }
        append body $line \n
        lappend lines $number
    }
    if {[catch {dict size $body} message]} {
        fail $source "not a dict of sizes ($message)"
    }
    if {[dict size $body] == 0} {
        fail $source "empty size record"
    }
    check $body $source
    return $body
}

proc elk::cell::number {source key value {positive 1}} {
    if {![string is double -strict $value]} {
        fail $source "$key: '$value' is not a number"
    }
    if {$positive && $value <= 0} {
        fail $source "$key: $value must be positive"
    }
    return $value
}

proc elk::cell::require {source record keys {where ""}} {
    foreach key $keys {
        if {![dict exists $record $key]} {
            fail $source "missing key '$where$key'"
        }
    }
}

proc elk::cell::model {kit name} {
    variable kits
    return [dict get $kits $kit $name]
}

proc elk::cell::check {record source} {
    variable kits
    variable grid

    require $source $record {kit cell ibias groups}
    set kit [dict get $record kit]
    if {![dict exists $kits $kit]} {
        fail $source "unknown kit '$kit' (known: [join [dict keys $kits] {, }])"
    }
    number $source ibias [dict get $record ibias]
    foreach key {replica_ratio replica_trim} {
        if {[dict exists $record $key]} {
            number $source $key [dict get $record $key]
        }
    }

    dict for {group sizes} [dict get $record groups] {
        if {[catch {dict size $sizes}]} {
            fail $source "group '$group' is not a dict"
        }
        require $source $sizes {model l w nf} "groups $group "
        set name [dict get $sizes model]
        if {![dict exists $kits $kit $name]} {
            fail $source "group '$group': unknown device '$name' in kit '$kit'"
        }
        set limits [dict get $kits $kit $name]
        foreach key {l w} {
            set value [number $source "groups $group $key" [dict get $sizes $key]]
            set least [dict get $limits ${key}min]
            if {$value < $least} {
                fail $source "groups $group $key: $value is under the kit's $least um"
            }
            set steps [expr {$value / $grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                fail $source "groups $group $key: $value is off the $grid um grid"
            }
        }
        set fingers [dict get $sizes nf]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            fail $source "groups $group nf: '$fingers' is not a finger count"
        }
    }
    return $record
}

# The namespace that draws a cell's devices and ports, by the record's cell
proc elk::cell::topology {record} {
    set cell [dict get $record cell]
    switch -- $cell {
        ota_do {return elk::ota}
        ota_sum {return elk::ota::sum}
        bias_tune {return elk::bias}
    }
    fail $cell "no topology for cell '$cell' (known: ota_do, ota_sum, bias_tune)"
}

proc elk::cell::ports {record} {
    return [set [topology $record]::ports]
}

proc elk::cell::devices {record} {
    return [[topology $record]::devices $record]
}

# Finger width snapped to the drawing grid
proc elk::cell::snap {width} {
    variable grid
    return [expr {round($width / $grid) * $grid}]
}
