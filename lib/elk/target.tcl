# Target files: a rational H(s) in normalized s with its scale and windows

namespace eval elk::target {
    variable keys {numerator denominator scale supply temperature}
}

proc elk::target::fail {source message} {
    return -code error -errorcode {ELK TARGET} "$source: $message"
}

proc elk::target::read {path} {
    if {![file isfile $path]} {
        fail $path "no such target file"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return [parse $text $path]
}

# One "key value ..." line each, # starts a comment. Coefficients are in
# ascending powers of s, and the scale is the frequency in Hz of w = 1.
proc elk::target::parse {text source} {
    variable keys
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        set where "$source:$number"
        if {[catch {llength $line}]} {
            fail $where "unreadable line"
        }
        set key [lindex $line 0]
        set words [lrange $line 1 end]
        if {$key ni [concat name $keys]} {
            fail $where "unknown key '$key' (known: name [join $keys {, }])"
        }
        if {[dict exists $entries $key]} {
            fail $where "'$key' given twice, first on line [lindex [dict get $entries $key] 0]"
        }
        if {$key ne "name"} {
            foreach word $words {
                if {![elk::measure::is_number $word]} {
                    fail $where "$key: '$word' is not a number"
                }
            }
        }
        dict set entries $key [list $number $words]
    }
    foreach key $keys {
        if {![dict exists $entries $key]} {
            fail $source "missing key '$key'"
        }
    }

    set result [dict create source $source]
    if {[dict exists $entries name]} {
        lassign [dict get $entries name] line words
        if {[llength $words] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $words 0]]} {
            fail "$source:$line" "name must be one lower-case word"
        }
        dict set result name [lindex $words 0]
    } else {
        dict set result name [file rootname [file tail $source]]
    }

    # coefficients
    foreach key {numerator denominator} {
        lassign [dict get $entries $key] line words
        set where "$source:$line"
        if {[llength $words] == 0} {
            fail $where "$key: empty coefficient list"
        }
        set coefficients {}
        foreach word $words {
            lappend coefficients [expr {double($word)}]
        }
        if {[lindex $coefficients end] == 0} {
            fail $where "$key: leading coefficient (of s^[expr {[llength $coefficients] - 1}]) is zero"
        }
        dict set result $key $coefficients
    }
    lassign [dict get $entries numerator] line
    if {[lindex [dict get $result numerator] 0] == 0} {
        fail "$source:$line" "numerator has no constant term, so H(s) has a zero at s = 0, and a Fig. 2 section passes DC"
    }
    set numerator_degree [expr {[llength [dict get $result numerator]] - 1}]
    set denominator_degree [expr {[llength [dict get $result denominator]] - 1}]
    if {$numerator_degree > $denominator_degree} {
        fail "$source:$line" "numerator of degree $numerator_degree is above the denominator's $denominator_degree"
    }
    if {$denominator_degree < 1} {
        lassign [dict get $entries denominator] line
        fail "$source:$line" "denominator: a constant has no poles to realize"
    }
    lassign [dict get $entries denominator] line
    if {[catch {elk::poly::roots [dict get $result denominator]} found]} {
        fail "$source:$line" "denominator: $found"
    }
    # a root within rounding of the imaginary axis counts as on it
    foreach z [concat [lmap r [dict get $found real] {list $r 0.0}] [dict get $found complex]] {
        set re [lindex $z 0]
        if {$re >= -$elk::poly::axis * [elk::poly::cabs $z]} {
            fail "$source:$line" "denominator has a root with real part [format %.6g $re], not in the left half plane"
        }
    }

    # scale and windows
    lassign [dict get $entries scale] line words
    if {[llength $words] != 1} {
        fail "$source:$line" "scale takes one number, the frequency in Hz of w = 1"
    }
    if {!([lindex $words 0] > 0)} {
        fail "$source:$line" "scale [lindex $words 0] must be positive"
    }
    dict set result scale [expr {double([lindex $words 0])}]

    set coverage [elk::tables::coverage]
    foreach {key unit} {supply V temperature C} {
        lassign [dict get $entries $key] line words
        set where "$source:$line"
        if {[llength $words] != 2} {
            fail $where "$key takes two numbers, low and high"
        }
        lassign $words low high
        if {!($low < $high)} {
            fail $where "$key window $low to $high $unit is empty"
        }
        lassign [dict get $coverage $key] least most
        if {$low < $least || $high > $most} {
            fail $where "$key window $low to $high $unit is outside the tables' $least to $most $unit"
        }
        dict set result $key [list [expr {double($low)}] [expr {double($high)}]]
    }
    return $result
}

proc elk::target::scaled {target factor} {
    dict set target numerator [elk::poly::scale [dict get $target numerator] $factor]
    dict set target dc_scale $factor
    return $target
}

# The target with its numerator scaled so that H(0) = 1 (option -dc unity).
# The factor is kept as dc_scale for the sizing record.
proc elk::target::unity {target} {
    scaled $target [expr {[lindex [dict get $target denominator] 0] / [lindex [dict get $target numerator] 0]}]
}

# The target as the sizing record says it was sized
proc elk::target::as_sized {target record} {
    if {![dict exists $record dc_scale]} {
        return $target
    }
    scaled $target [dict get $record dc_scale]
}
