package require csv
package require Tcl 8.6

namespace eval ::rocsyn::results {
    # Conditions of the run, not measurements. A repeated one must repeat
    # its value, since there is no worst to pick.
    variable conditions {vdd temp index/slew index/load index/constraint_slew}
    variable lists {index/slew index/load}

    # A transition limit shrinks with every failing state, so its worst is
    # the least value. Every other measurement keeps the greatest.
    variable least {^[^/]+/[^/]+/max_transition$}

    variable forms {
        {^(vdd|temp|index/constraint_slew)$}
        {^index/(slew|load)$}
        {^\w+/area$}
        {^\w+/leakage/[^/\s]+$}
        {^\w+/leakage_read/[^/\s]+$}
        {^\w+/\w+/capacitance/(rise|fall)$}
        {^\w+/\w+/\w+/(cell_rise|cell_fall|rise_transition|fall_transition|rise_energy|fall_energy)/(0|[1-9][0-9]*)/(0|[1-9][0-9]*)$}
        {^\w+/\w+/energy/rise/(0|[1-9][0-9]*)/(00|11)$}
        {^\w+/\w+/energy/fall/(0|[1-9][0-9]*)/(00|01|10|11)$}
        {^\w+/\w+/(setup_rising|hold_rising)/(rise|fall)$}
        {^\w+/\w+/min_pulse_width/(high|low)$}
        {^\w+/\w+/max_transition$}
    }
}

# NUMBERS

# A decimal or exponent number as a double, or "" for anything else
# (Tcl itself would also take Inf, NaN, hex and overflowing exponents).
proc ::rocsyn::results::number {text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return ""
    }
    set value [expr {double($text)}]
    if {[string match -nocase *inf* $value]} {
        return ""
    }
    return $value
}

# READER

proc ::rocsyn::results::read {path} {
    variable conditions
    variable lists
    variable least
    variable forms

    if {![file isfile $path]} {
        error "results file not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set results {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set texts [lrange $words 1 end]

        set known 0
        foreach form $forms {
            if {[regexp $form $key]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "$where: unknown key $key"
        }
        if {![llength $texts]} {
            error "$where: key $key has no value"
        }
        if {$key ni $lists && [llength $texts] > 1} {
            error "$where: key $key takes one value, found [llength $texts]"
        }
        set values {}
        foreach item $texts {
            set value [number $item]
            if {$value eq ""} {
                error "$where: value '$item' of $key is not a number"
            }
            lappend values $value
        }
        if {$key in $lists} {
            foreach lower [lrange $values 0 end-1] higher [lrange $values 1 end] {
                if {$higher <= $lower} {
                    error "$where: values of $key do not rise ($lower, then $higher)"
                }
            }
            set value $values
        }

        if {![dict exists $results $key]} {
            dict set results $key $value
            continue
        }
        set kept [dict get $results $key]
        if {$key in $conditions} {
            if {$kept ne $value} {
                error "$where: $key repeated with another value ($value, earlier $kept)"
            }
        } elseif {[regexp $least $key]} {
            dict set results $key [expr {min($kept, $value)}]
        } else {
            dict set results $key [expr {max($kept, $value)}]
        }
    }

    if {![dict size $results]} {
        error "$path holds no values"
    }
    return $results
}

proc ::rocsyn::results::get {results key {file ""}} {
    if {[dict exists $results $key]} {
        return [dict get $results $key]
    }
    if {$file ne ""} {
        error "$file: no value for $key"
    }
    error "results have no value for $key"
}

# STUDY TABLES
# The lines of a values.csv of signoff sim, each as its line number, row,
# corner, value, unit and netlist. WHO names the reader in its messages.
proc ::rocsyn::results::study_table {path who} {
    set header row,where,value,unit,netlist
    if {$path eq ""} {error "$who: no values.csv given"}
    if {![file exists $path]} {error "$who: no $path (make study writes it)"}
    if {![file isfile $path]} {error "$who: $path is not a file"}
    set handle [open $path r]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne $header} {
        error "$who: $path:1: expected the header $header, found '[lindex $lines 0]'"
    }

    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            error "$who: $path:$number: expected the five fields $header, found '$line'"
        }
        lappend entries [list $number {*}$fields]
    }
    return $entries
}
