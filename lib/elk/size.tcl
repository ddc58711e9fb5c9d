# Sizing records: ideal component values of a filter or of one section

namespace eval elk::size {
    variable tolerance 1e-6
    variable section_keys {zeros targets response values}
}

proc elk::size::fail {source message} {
    return -code error -errorcode {ELK SIZE} "$source: $message"
}

proc elk::size::two_pi {} {
    return [expr {2.0 * acos(-1.0)}]
}

# Physical targets of a section from normalized factors at the given scale (Hz of w = 1)
proc elk::size::section_targets {factored section zero scale} {
    set omega [expr {[two_pi] * $scale}]
    set pole [dict get $factored poles $section]
    set targets [dict create w0d [expr {[dict get $pole w0] * $omega}] qd [dict get $pole q]]
    if {$zero ne ""} {
        set pair [dict get $factored zeros $zero]
        dict set targets w0n [expr {[dict get $pair w0] * $omega}]
        dict set targets qn [dict get $pair q]
    }
    return $targets
}

proc elk::size::section_entry {factored section zero scale choice} {
    set targets [section_targets $factored $section $zero $scale]
    set values [elk::section::design $targets {*}$choice]
    set response [elk::section::response $values]
    set normalized [dict create pole [dict get $factored poles $section]]
    if {$zero ne ""} {
        dict set normalized zeros [dict get $factored zeros $zero]
    }
    set hertz {}
    dict for {key value} $response {
        if {[string match w0* $key]} {
            dict set hertz f0[string index $key end] [expr {$value / [two_pi]}]
        } else {
            dict set hertz $key $value
        }
    }
    return [dict create zeros [expr {$zero eq "" ? "none" : $zero}] targets $normalized \
        response $hertz values $values]
}

# The whole target at its own scale: every section and the lossy integrator.
# gm1 of every section and gm_b of the integrator are the unit OTA's gm.
proc elk::size::filter {target gm} {
    set factored [elk::split::factor $target]
    set sections [dict keys [dict get $factored poles]]
    lassign [elk::split::pick [elk::split::candidates $factored $sections]] ranked chosen
    set record [dict create name [dict get $target name] kind filter \
        target [dict get $target source] scale [dict get $target scale] gm $gm \
        gain [dict get $factored gain]]
    if {[dict exists $target dc_scale]} {
        dict set record dc_scale [dict get $target dc_scale]
    }
    dict set record pairing [pairing_entry $ranked $chosen]
    dict set record sections [sections_of $factored [chosen_candidate $ranked $chosen] \
        [dict get $target scale] [list -gm1 $gm]]
    set real [dict get $factored real_poles]
    if {[llength $real] > 0} {
        set wp [expr {[lindex $real 0] * [two_pi] * [dict get $target scale]}]
        dict set record integrator [dict merge \
            [dict create wp [lindex $real 0] fp [expr {$wp / [two_pi]}] gain [dict get $factored gain]] \
            [elk::section::integrator [dict get $factored gain] $wp $gm]]
    }
    return $record
}

# One section alone, its pole pair placed at f0d. Its own pairing score decides its zeros.
proc elk::size::section {target name section f0d gm} {
    elk::section::positive f0d $f0d
    set factored [elk::split::factor $target]
    if {![dict exists $factored poles $section]} {
        fail [dict get $target source] "no pole pair '$section' (known: [join [dict keys [dict get $factored poles]] {, }])"
    }
    set scale [expr {$f0d / [dict get $factored poles $section w0]}]
    lassign [elk::split::pick [elk::split::candidates $factored [list $section]]] ranked chosen
    set record [dict create name $name kind section target [dict get $target source] \
        scale $scale gm $gm f0d $f0d]
    if {[dict exists $target dc_scale]} {
        dict set record dc_scale [dict get $target dc_scale]
    }
    dict set record pairing [pairing_entry $ranked $chosen]
    dict set record sections [sections_of $factored [chosen_candidate $ranked $chosen] $scale [list -gm1 $gm]]
    return $record
}

proc elk::size::chosen_candidate {ranked chosen} {
    foreach candidate $ranked {
        if {[dict get $candidate name] eq $chosen} {
            return $candidate
        }
    }
    fail pairing "chosen candidate '$chosen' is not among the candidates"
}

proc elk::size::pairing_entry {ranked chosen} {
    set candidates {}
    foreach candidate $ranked {
        dict set candidates [dict get $candidate name] [dict filter $candidate key dc shift replica score]
    }
    return [dict create chosen $chosen candidates $candidates]
}

proc elk::size::sections_of {factored candidate scale choice} {
    set result {}
    dict for {section scored} [dict get $candidate sections] {
        dict set result $section [section_entry $factored $section [dict get $scored zeros] $scale $choice]
    }
    return $result
}

# record text

# Numbers are written in the shortest form that reads back to the same
# double. Twelve digits were not enough for a zero pair just off the axis,
# where k2 sits within a part in 1e8 of -k1 C2/C1 and the s term of the
# numerator is the small difference of two large ones.
proc elk::size::format_value {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {abs($value) == Inf} {
        return [expr {$value > 0 ? "Inf" : "-Inf"}]
    }
    return [expr {double($value)}]
}

# Nested dicts of the record, written one key a line
proc elk::size::branch {path} {
    foreach pattern {pairing {pairing candidates} {pairing candidates *} sections {sections *}
            {sections * targets} {sections * targets *} {sections * response}
            {sections * values} integrator} {
        if {[llength $pattern] == [llength $path] && [string match $pattern $path]} {
            return 1
        }
    }
    return 0
}

proc elk::size::format_dict {value path} {
    set indent [string repeat "    " [llength $path]]
    set lines {}
    dict for {key item} $value {
        set here [concat $path [list $key]]
        if {[branch $here]} {
            lappend lines "$indent[list $key] \{"
            lappend lines {*}[format_dict $item $here]
            lappend lines "$indent\}"
        } else {
            lappend lines "$indent[list $key] [list [format_value $item]]"
        }
    }
    return $lines
}

proc elk::size::text {record generator} {
    set lines [list "# Ideal values of [dict get $record name], written by $generator (make sized)"]
    lappend lines {*}[format_dict $record {}]
    return "[join $lines \n]\n"
}

proc elk::size::read {path} {
    if {![file isfile $path]} {
        fail $path "no such sizing record"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return [parse $text $path]
}

proc elk::size::parse {text source} {
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body} count]} {
        fail $source "not a dict ($count)"
    }
    if {$count == 0} {
        fail $source "empty sizing record"
    }
    foreach key {name kind target scale sections} {
        if {![dict exists $body $key]} {
            fail $source "missing key '$key'"
        }
    }
    if {[dict get $body kind] ni {filter section}} {
        fail $source "kind '[dict get $body kind]' is neither filter nor section"
    }
    if {[dict exists $body dc_scale] && (![elk::measure::is_number [dict get $body dc_scale]]
            || [dict get $body dc_scale] == 0)} {
        fail $source "dc_scale '[dict get $body dc_scale]' is not a nonzero number"
    }
    variable section_keys
    dict for {section entry} [dict get $body sections] {
        if {[catch {dict size $entry}]} {
            fail $source "section $section is not a dict"
        }
        foreach key $section_keys {
            if {![dict exists $entry $key]} {
                fail $source "section $section: missing key '$key'"
            }
        }
        dict for {key value} [dict get $entry values] {
            if {![elk::measure::is_number $value]} {
                fail $source "section $section: $key '$value' is not a number"
            }
        }
    }
    return $body
}

# invariant

proc elk::size::normalized {p omega} {
    set result {}
    set power 1.0
    foreach coefficient $p {
        lappend result [expr {$coefficient * $power}]
        set power [expr {$power * $omega}]
    }
    return $result
}

# Rebuilds every section from its values, multiplies them in normalized s
# and holds the product against the target factor by factor of the record's
# kind: the whole target for a filter, the section's own factors for one
# section. The target is the one read from its file; the record's dc_scale,
# where it has one, is applied to it here. Returns the mismatches; fails
# past the tolerance.
proc elk::size::invariant {record target} {
    variable tolerance
    set target [elk::target::as_sized $target $record]
    set omega [expr {[two_pi] * [dict get $record scale]}]
    set numerators {}
    set denominators {}
    dict for {section entry} [dict get $record sections] {
        set polynomials [elk::section::polynomials [dict get $entry values]]
        lappend numerators [normalized [dict get $polynomials numerator] $omega]
        lappend denominators [normalized [dict get $polynomials denominator] $omega]
    }
    set gain 1.0
    if {[dict exists $record integrator]} {
        set polynomials [elk::section::integrator_polynomials [dict get $record integrator]]
        set gain [lindex [dict get $polynomials numerator] 0]
        lappend denominators [normalized [dict get $polynomials denominator] $omega]
    }
    set numerator [elk::poly::scale [elk::poly::product $numerators] $gain]
    set denominator [elk::poly::product $denominators]

    set factored [elk::split::factor $target 0]
    if {[dict get $record kind] eq "filter"} {
        set wanted_numerator [dict get $factored numerator]
        set wanted_denominator [dict get $factored denominator]
        set wanted_gain [expr {[lindex $wanted_numerator 0] / [lindex $wanted_denominator 0]}]
    } else {
        set parts_n {}
        set parts_d {}
        dict for {section entry} [dict get $record sections] {
            set pole [dict get $factored poles $section]
            lappend parts_d [elk::poly::quadratic [dict get $pole w0] [dict get $pole q]]
            set zero [dict get $entry zeros]
            if {$zero ne "none"} {
                set pair [dict get $factored zeros $zero]
                lappend parts_n [elk::poly::quadratic [dict get $pair w0] [dict get $pair q]]
            }
        }
        set wanted_numerator [elk::poly::product $parts_n]
        set wanted_denominator [elk::poly::product $parts_d]
        set wanted_gain 1.0
    }
    set result [dict create \
        numerator [elk::poly::mismatch $numerator $wanted_numerator] \
        denominator [elk::poly::mismatch $denominator $wanted_denominator] \
        gain [expr {abs([lindex $numerator 0] / [lindex $denominator 0] - $wanted_gain) / abs($wanted_gain)}]]
    dict for {name error} $result {
        if {!($error <= $tolerance)} {
            fail [dict get $record name] "rebuilt $name differs from the target by [format %.3g $error] relative, above $tolerance"
        }
    }

    # The s term of a numerator with zeros on the axis is zero, so the
    # coefficients above see a wrong k2 only through the largest coefficient.
    # Such zeros must come back on the axis, within its tolerance.
    dict for {section entry} [dict get $record sections] {
        set zero [dict get $entry zeros]
        if {$zero eq "none" || [dict get $factored zeros $zero q] != Inf} continue
        set qn [dict get [elk::section::response [dict get $entry values]] qn]
        if {$qn != Inf} {
            fail [dict get $record name] "rebuilt zeros of section $section are off the imaginary axis (Qn = [format %.6g $qn])"
        }
    }
    return $result
}

proc elk::size::report {record errors} {
    set lines {}
    set candidates {}
    dict for {name scores} [dict get $record pairing candidates] {
        lappend candidates [dict merge $scores [dict create name $name]]
    }
    lappend lines [elk::split::candidate_table $candidates [dict get $record pairing chosen]] ""
    lappend lines [format "%-8s %-5s %10s %8s %10s %9s %9s %9s %9s %9s %9s %8s %8s" \
        section zeros "f0d (kHz)" Qd "f0n (kHz)" Qn "gm1 (uS)" "gm2 (uS)" "gm3 (uS)" k1 k2 "C1 (pF)" "C2 (pF)"]
    dict for {section entry} [dict get $record sections] {
        set response [dict get $entry response]
        set values [dict get $entry values]
        set row [list $section [dict get $entry zeros] [expr {[dict get $response f0d] / 1e3}] [dict get $response qd]]
        if {[dict exists $values k1]} {
            lappend row [expr {[dict get $response f0n] / 1e3}] [dict get $response qn]
        } else {
            lappend row - -
        }
        lappend row [expr {[dict get $values gm1] * 1e6}] [expr {[dict get $values gm2] * 1e6}]
        if {[dict exists $values k1]} {
            lappend row [expr {[dict get $values gm3] * 1e6}] [dict get $values k1] [dict get $values k2]
        } else {
            lappend row - - -
        }
        lappend row [expr {[dict get $values c1] * 1e12}] [expr {[dict get $values c2] * 1e12}]
        set cells {}
        foreach value $row {
            if {[string is double -strict $value] && abs($value) == Inf} {
                lappend cells infinity
            } elseif {[string is double -strict $value]} {
                lappend cells [format %.6g $value]
            } else {
                lappend cells $value
            }
        }
        lappend lines [format "%-8s %-5s %10s %8s %10s %9s %9s %9s %9s %9s %9s %8s %8s" {*}$cells]
    }
    if {[dict exists $record integrator]} {
        dict with record integrator {
            lappend lines [format "integrator: K = %.6f, fp = %.6g kHz, gm_a = %.6g uS, gm_b = %.6g uS, C = %.6g pF" \
                $gain [expr {$fp / 1e3}] [expr {$gm_a * 1e6}] [expr {$gm_b * 1e6}] [expr {$c * 1e12}]]
        }
    }
    if {[dict exists $record dc_scale]} {
        lappend lines [dc_scale_line [dict get $record dc_scale]]
    }
    lappend lines [format "product check: numerator %.2g, denominator %.2g, H(0) %.2g relative (limit %g)" \
        [dict get $errors numerator] [dict get $errors denominator] [dict get $errors gain] $elk::size::tolerance]
    return [join $lines \n]
}

proc elk::size::dc_scale_line {factor} {
    return [format "numerator scaled by %.6g (%+.3f dB) to H(0) = 1 (-dc unity)" \
        $factor [expr {20.0 * log10(abs($factor))}]]
}
