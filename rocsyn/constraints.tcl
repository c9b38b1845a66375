if {![namespace exists ::rocsyn::results]} {
    source [file join [file dirname [file normalize [info script]]] results.tcl]
}

namespace eval ::rocsyn::constraints {
    variable corners {tt ss}
    variable cells {ours tspc_mdff kit sg13g2_dfrbp_1}    ;# key in the figure names, and cell
    variable checks {setup_rise setup_fall hold_rise hold_fall}    ;# constraint and the edge of D
    variable criteria {captured delay}
    variable bounds {-400 600}    ;# ps, the span that the bench searches
    variable step 0.5             ;# ps, a little over one bisection step of the bench
    variable slew 30              ;# ps, 20 to 80 % on D and CLK in the bench
    variable tolerance {ours 2 kit 10}    ;# ps, bench against Liberty
    variable listed {
        sg13g2_dfrbp_1 hold_rise
        sg13g2_dfrbp_1 hold_fall
    }    ;# printed when outside, and not failed: the kit's hold follows neither criterion
    variable kit_files {
        tt sg13g2_stdcell_typ_1p20V_25C.lib
        ss sg13g2_stdcell_slow_1p08V_125C.lib
    }    ;# the kit's Liberty at the process of our corner, by its name
}

# Tcl's own test lets through Inf, NaN, hexadecimal and padding.
proc ::rocsyn::constraints::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {return 0}
    return [expr {abs(double($text)) < Inf}]
}

# BENCH TABLE
# Reads the values.csv of the constraints bench and returns the figures in ps
# as corner, cell, check and criterion. Rows of other benches are passed
# over, but every line must parse and every figure must be there.
proc ::rocsyn::constraints::figures {path} {
    variable corners
    variable cells
    variable checks
    variable criteria
    variable bounds
    variable step
    set wanted {}
    dict for {key cell} $cells {
        foreach check $checks {
            foreach criterion $criteria {
                dict set wanted constraints_${key}_${check}_$criterion [list $cell $check $criterion]
            }
        }
    }

    set found {}
    foreach entry [::rocsyn::results::study_table $path rocsyn::constraints] {
        lassign $entry number row corner value unit netlist
        set place "rocsyn::constraints: $path:$number:"
        if {![dict exists $wanted $row]} continue
        if {$corner ni $corners} {
            error "$place $row at corner $corner, which the bench does not cover ([join $corners { and }])"
        }
        if {$unit ne "ps"} {error "$place $row at corner $corner is in '$unit', not 'ps'"}
        if {$netlist ne "layout"} {
            error "$place $row at corner $corner comes from the $netlist netlist, not the layout"
        }
        if {![number $value]} {error "$place $row at corner $corner is not a number: '$value'"}
        lassign $bounds low high
        if {$value < $low || $value > $high} {
            error "$place $row at corner $corner is $value ps, outside the $low to $high ps that the bench searches"
        }
        if {[dict exists $found $corner {*}[dict get $wanted $row]]} {
            error "$place $row appears twice at corner $corner"
        }
        dict set found $corner {*}[dict get $wanted $row] [expr {double($value)}]
    }

    foreach corner $corners {
        dict for {row entry} $wanted {
            if {![dict exists $found $corner {*}$entry]} {
                error "rocsyn::constraints: $path has no $row at corner $corner"
            }
        }
        # The delay criterion adds a condition to the captured value, so its
        # search stops no later.
        dict for {key cell} $cells {
            foreach check $checks {
                set captured [dict get $found $corner $cell $check captured]
                set delay [dict get $found $corner $cell $check delay]
                if {$captured > $delay + $step} {
                    error "rocsyn::constraints: $path gives $cell $check at corner $corner as $captured ps by the captured value, above the $delay ps of the delay criterion, which asks more"
                }
            }
        }
    }
    return $found
}

# LIBERTY
# Setup and hold of pin D to CLK of one cell, in ps, at the bench's slew on
# both pins, with the voltage and temperature of the library.
proc ::rocsyn::constraints::liberty {path cell} {
    set library [::rocsyn::verilog::read_liberty $path]
    set problem "rocsyn::constraints: $path:"
    set unit [::rocsyn::verilog::attribute $library time_unit]
    if {![regexp {^(1|10|100)(ps|ns)$} $unit -> count prefix]} {
        error "$problem time_unit '$unit' is not one of 1, 10 or 100 ps or ns"
    }
    set scale [expr {$count * ($prefix eq "ns" ? 1000.0 : 1.0)}]
    set result {}
    foreach attribute {nom_voltage nom_temperature} {
        set value [::rocsyn::verilog::attribute $library $attribute]
        if {![number $value]} {error "$problem $attribute is '$value', not a number"}
        dict set result $attribute [expr {double($value)}]
    }

    set templates {}
    foreach template [::rocsyn::verilog::children $library lu_table_template] {
        dict set templates [lindex [dict get $template names] 0] [dict get $template attributes]
    }
    set found [::rocsyn::verilog::children $library cell $cell]
    if {[llength $found] != 1} {error "$problem [llength $found] cells named $cell, not one"}
    set pins [::rocsyn::verilog::children [lindex $found 0] pin D]
    if {[llength $pins] != 1} {error "$problem $cell has [llength $pins] pins named D, not one"}

    foreach {type check} {setup_rising setup hold_rising hold} {
        set timing [::rocsyn::verilog::timing "$problem $cell has" [lindex $pins 0] CLK $type]
        foreach edge {rise fall} {
            set tables [::rocsyn::verilog::children $timing ${edge}_constraint]
            if {[llength $tables] != 1} {
                error "$problem $cell has [llength $tables] ${edge}_constraint tables in $type of D, not one"
            }
            set value [lookup [lindex $tables 0] $templates $scale "$problem $cell ${edge}_constraint of $type"]
            dict set result ${check}_$edge $value
        }
    }
    return $result
}

# One table at the bench's slew on the constrained and the related pin,
# interpolated between its points and never beyond them.
proc ::rocsyn::constraints::lookup {table templates scale what} {
    variable slew
    set name [lindex [dict get $table names] 0]
    set attributes [dict get $table attributes]
    if {![dict exists $attributes values]} {error "$what has no values"}
    set rows [lmap row [dict get $attributes values] {lmap entry [split $row ,] {string trim $entry}}]
    foreach row $rows {
        foreach entry $row {
            if {![number $entry]} {error "$what holds '$entry', which is not a number"}
        }
    }
    if {$name eq "scalar"} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {error "$what is scalar but holds more than one value"}
        return [expr {[lindex $rows 0 0] * $scale}]
    }
    if {![dict exists $templates $name]} {error "$what uses the template $name, which the library does not define"}
    set template [dict get $templates $name]

    set axes {}
    foreach position {1 2} {
        if {![dict exists $template variable_$position]} continue
        set variable [dict get $template variable_$position]
        if {$variable ni {constrained_pin_transition related_pin_transition}} {
            error "$what varies with $variable, which the bench does not set"
        }
        if {[dict exists $attributes index_$position]} {
            set index [dict get $attributes index_$position]
        } elseif {[dict exists $template index_$position]} {
            set index [dict get $template index_$position]
        } else {
            error "$what has no index_$position"
        }
        set points [lmap entry [split [join $index ,] ,] {string trim $entry}]
        foreach point $points {
            if {![number $point]} {error "$what has index_$position '$point', which is not a number"}
        }
        lappend axes [lmap point $points {expr {$point * $scale}}]
    }
    if {![llength $axes]} {error "$what: template $name has no variable_1"}

    if {[llength $axes] == 1} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength [lindex $axes 0]]} {
            error "$what holds [llength $rows] rows for [llength [lindex $axes 0]] index points"
        }
        lassign [bracket [lindex $axes 0] $slew $what] low high share
        set row [lindex $rows 0]
        return [expr {([lindex $row $low] * (1 - $share) + [lindex $row $high] * $share) * $scale}]
    }
    lassign $axes first second
    if {[llength $rows] != [llength $first]} {
        error "$what holds [llength $rows] rows for [llength $first] points of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "$what holds a row of [llength $row] values for [llength $second] points of index_2"
        }
    }
    lassign [bracket $first $slew $what] low1 high1 share1
    lassign [bracket $second $slew $what] low2 high2 share2
    set value 0.0
    foreach row [list $low1 $high1] weight1 [list [expr {1 - $share1}] $share1] {
        foreach column [list $low2 $high2] weight2 [list [expr {1 - $share2}] $share2] {
            set value [expr {$value + $weight1 * $weight2 * [lindex $rows $row $column]}]
        }
    }
    return [expr {$value * $scale}]
}

# The points on either side of a value on a rising index, and the share of
# the way from the first to the second.
proc ::rocsyn::constraints::bracket {points value what} {
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index] <= [lindex $points $index-1]} {error "$what has an index that does not rise"}
    }
    if {[llength $points] == 1} {
        if {$value == [lindex $points 0]} {return {0 0 0.0}}
        error "$what has the one index point [format %g [lindex $points 0]] ps, and the bench's slew is $value ps"
    }
    if {$value < [lindex $points 0] || $value > [lindex $points end]} {
        error "$what spans [format %g [lindex $points 0]] to [format %g [lindex $points end]] ps, and the bench's slew of $value ps lies outside"
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        set high [lindex $points $index]
        if {$value <= $high} {
            set low [lindex $points $index-1]
            return [list [expr {$index - 1}] $index [expr {($value - $low) / double($high - $low)}]]
        }
    }
}

# CROSS-CHECKS
# Our cell's figures by the delay criterion against our Liberty, which was
# made by that criterion, and the kit cell's figures by the captured value
# against the kit's Liberty. Each pair must lie within the tolerance of its
# cell. The kit's files are matched to our corners by process name, and their
# voltage and temperature must be those of the corner. Returns a line a
# figure, or fails with all of them. The kit's setup follows the captured
# value, while its hold lies between the two criteria in our runs. The kit's
# hold is therefore a listed miss: it is printed as outside, and not counted.
# With a manifest that lacks our flip-flop there is nothing to compare.
proc ::rocsyn::constraints::cross_check {path ours kit_folder limits {manifest ""}} {
    variable corners
    variable checks
    variable tolerance
    variable kit_files
    variable listed
    variable cells
    if {$manifest ne ""} {
        set ours_cell [dict get $cells ours]
        if {$ours_cell ni [lmap row $manifest {lindex $row 0}]} {
            return [list "$ours_cell is not in the manifest, so the setup and hold bench has nothing to compare"]
        }
    }
    set figures [figures $path]
    set settings {}
    foreach corner [::rocsyn::char::corners $limits] {
        dict set settings [dict get $corner name] $corner
    }

    set lines {}
    set faults 0
    foreach corner $corners {
        if {![dict exists $settings $corner]} {error "rocsyn::constraints: $limits has no corner $corner"}
        set setting [dict get $settings $corner]
        set sources [list tspc_mdff [string map [list {{corner}} $corner] $ours] delay]
        if {[dict exists $kit_files $corner]} {
            lappend sources sg13g2_dfrbp_1 [file join $kit_folder [dict get $kit_files $corner]] captured
        } else {
            lappend lines "$corner: the kit has no Liberty at this corner, so sg13g2_dfrbp_1 is not checked here"
        }
        foreach {cell library criterion} $sources {
            set table [liberty $library $cell]
            foreach {attribute key unit} {nom_voltage vdd V nom_temperature temp C} {
                if {[dict get $table $attribute] != [dict get $setting $key]} {
                    error "rocsyn::constraints: $library is at [dict get $table $attribute] $unit, and corner $corner at [dict get $setting $key] $unit"
                }
            }
            set allowed [dict get $tolerance [expr {$cell eq "tspc_mdff" ? "ours" : "kit"}]]
            set words [dict get {captured "the captured value" delay "the delay criterion"} $criterion]
            foreach check $checks {
                set bench [dict get $figures $corner $cell $check $criterion]
                set table_value [dict get $table $check]
                set difference [expr {$bench - $table_value}]
                set outside [expr {abs($difference) > $allowed}]
                set miss 0
                foreach {name item} $listed {
                    if {$outside && $name eq $cell && $item eq $check} {set miss 1}
                }
                lappend lines [format "%s %s %s: bench %.2f ps by %s, Liberty %.2f ps, difference %.2f ps, %s the %g ps allowed%s" \
                    $corner $cell $check $bench $words $table_value [expr {abs($difference) < 0.005 ? 0.0 : $difference}] \
                    [expr {$outside ? "outside" : "within"}] $allowed [expr {$miss ? " (listed miss)" : ""}]]
                if {$outside && !$miss} {incr faults}
            }
        }
    }
    if {$faults} {
        error "rocsyn::constraints: $faults setup and hold figures lie outside their tolerance\n  [join $lines "\n  "]"
    }
    return $lines
}
