if {![namespace exists ::rocsyn::verilog]} {
    source [file join [file dirname [file normalize [info script]]] verilog.tcl]
}
if {![namespace exists ::rocsyn::results]} {
    source [file join [file dirname [file normalize [info script]]] results.tcl]
}

namespace eval ::rocsyn::cells {
    variable corners {tt ss}
    variable factor {0.74 1.35}    ;# least and greatest bench figure over the Liberty's
    variable slew 30.0             ;# ps, 20 to 80 %, of the table point
    variable load 3.0              ;# fF, of the table point
    variable arcs {
        inv_1 {output Y related A}
        tspc_mdff {output Q related CLK}
    }    ;# the output whose delay the bench measures, and its related pin
    variable inputs {
        inv_1 {A}
        tspc_mdff {CLK D}
    }
    variable states {
        inv_1 {a0 a1}
        tspc_mdff {clk0_d0_q0 clk0_d0_q1 clk0_d1_q0 clk0_d1_q1 clk1_d0_q0 clk1_d0_q1 clk1_d1_q0 clk1_d1_q1}
    }    ;# held states of the bench, each pin in lower case with its level
    variable tables {rise cell_rise fall cell_fall rise_transition rise_transition fall_transition fall_transition}
    variable clocks {
        tspc_mdff {clock CLK data D output Q}
    }    ;# flip-flops whose clock energies the bench measures
    variable edges {rise_00 rise_11 fall_00 fall_01 fall_10 fall_11}    ;# clock edge and state, D then Q
    variable spread 0.07    ;# widest difference of an energy, a part of the Liberty's
    variable floor 1.0      ;# fJ, least magnitude that the spread is taken of
}

# NUMBERS
# Tcl's own test lets through Inf, NaN, hexadecimal and padding.
proc ::rocsyn::cells::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {return 0}
    return [expr {abs(double($text)) < Inf}]
}

# ROWS OF THE CELLS BENCH
# Every row that the cross-check reads, with its unit.
proc ::rocsyn::cells::rows {} {
    variable arcs
    variable inputs
    variable states
    variable tables
    variable clocks
    variable edges
    set result {}
    dict for {cell arc} $arcs {
        foreach key [dict keys $tables] {dict set result ${cell}_$key ps}
        foreach pin [dict get $inputs $cell] {dict set result ${cell}_[string tolower $pin]_cap fF}
        foreach key [concat mean worst [dict get $states $cell]] {dict set result ${cell}_leakage_$key pW}
        if {[dict exists $clocks $cell]} {
            set clock [string tolower [dict get $clocks $cell clock]]
            foreach key $edges {dict set result ${cell}_${clock}_$key fJ}
        }
    }
    return $result
}

# Reads the values.csv of the cells bench and returns the value of every row
# at every corner. Rows of other benches are passed over, but every line must
# parse and every row must be there at every corner.
proc ::rocsyn::cells::figures {path} {
    variable corners
    set wanted [rows]
    set found {}
    foreach entry [::rocsyn::results::study_table $path rocsyn::cells] {
        lassign $entry number row corner value unit netlist
        set place "rocsyn::cells: $path:$number:"
        if {![dict exists $wanted $row]} continue
        if {$corner ni $corners} {
            error "$place $row at corner $corner, which the cross-check does not cover ([join $corners { and }])"
        }
        if {$unit ne [dict get $wanted $row]} {
            error "$place $row at corner $corner is in '$unit', not '[dict get $wanted $row]'"
        }
        if {$netlist ne "layout"} {
            error "$place $row at corner $corner comes from the $netlist netlist, not the layout"
        }
        if {![number $value]} {error "$place $row at corner $corner is not a number: '$value'"}

        # A rising clock can give charge back to the supply, so an energy
        # may have either sign.
        if {$value <= 0 && $unit ne "fJ"} {
            error "$place $row at corner $corner is $value $unit, and only a positive value is a result"
        }
        if {[dict exists $found $corner $row]} {error "$place $row appears twice at corner $corner"}
        dict set found $corner $row [expr {double($value)}]
    }

    foreach corner $corners {
        foreach row [dict keys $wanted] {
            if {![dict exists $found $corner $row]} {error "rocsyn::cells: $path has no $row at corner $corner"}
        }
    }
    return $found
}

# LIBERTY
# The file is read by rocsyn::verilog::read_liberty, and each group becomes a
# statement of its name, args and body. Its reader keeps one value an
# attribute and does not tell simple from complex attributes, so an
# attribute statement carries both its value (simple) and its args (complex).
proc ::rocsyn::cells::parse {path} {
    if {![file isfile $path]} {error "rocsyn::cells: no Liberty $path (rocsyn::views writes it)"}
    if {[catch {::rocsyn::verilog::read_liberty $path} library]} {error "rocsyn::cells: $library"}
    return [statement $library]
}

proc ::rocsyn::cells::statement {group} {
    set body {}
    dict for {name values} [dict get $group attributes] {
        lappend body [dict create name $name kind attribute value [join $values " "] args $values]
    }
    foreach child [dict get $group groups] {lappend body [statement $child]}
    return [dict create name [dict get $group kind] kind group args [dict get $group names] body $body]
}

# statements of a body with a given name and kind
proc ::rocsyn::cells::select {body name kind} {
    if {$kind in {simple complex}} {set kind attribute}
    set result {}
    foreach statement $body {
        if {[dict get $statement name] eq $name && [dict get $statement kind] eq $kind} {
            lappend result $statement
        }
    }
    return $result
}

# the one simple attribute of a body, or an error that names where
proc ::rocsyn::cells::attribute {body name where} {
    set found [select $body $name simple]
    if {[llength $found] != 1} {
        error "rocsyn::cells: $where has [llength $found] $name attributes, not one"
    }
    return [dict get [lindex $found 0] value]
}

proc ::rocsyn::cells::group {body name args_wanted where} {
    set found {}
    foreach statement [select $body $name group] {
        if {[dict get $statement args] eq $args_wanted} {lappend found $statement}
    }
    if {[llength $found] != 1} {
        error "rocsyn::cells: $where has [llength $found] $name groups named '[join $args_wanted ,]', not one"
    }
    return [dict get [lindex $found 0] body]
}

proc ::rocsyn::cells::positive {text what} {
    if {![number $text] || $text <= 0} {error "rocsyn::cells: $what is '$text', not a positive number"}
    return [expr {double($text)}]
}

# UNITS
# The scale from the Liberty's units to the bench's ps, fF and pW.
proc ::rocsyn::cells::units {library path} {
    set body [dict get $library body]
    set time [attribute $body time_unit $path]
    if {![regexp {^(1|10|100)(ps|ns)$} $time -> count unit]} {
        error "rocsyn::cells: $path has the time unit '$time', not 1, 10 or 100 ps or ns"
    }
    set scales [dict create time [expr {$count * ($unit eq "ns" ? 1000.0 : 1.0)}]]

    set found [select $body capacitive_load_unit complex]
    if {[llength $found] != 1} {error "rocsyn::cells: $path has [llength $found] capacitive_load_unit attributes, not one"}
    lassign [dict get [lindex $found 0] args] count unit
    if {![number $count] || $count <= 0 || [string tolower $unit] ni {ff pf}} {
        error "rocsyn::cells: $path has the capacitive load unit ([join [dict get [lindex $found 0] args] ,]), not fF or pF"
    }
    dict set scales capacitance [expr {$count * ([string tolower $unit] eq "pf" ? 1000.0 : 1.0)}]

    set power [attribute $body leakage_power_unit $path]
    if {![regexp {^(1|10|100)(pW|nW|uW|mW)$} $power -> count unit]} {
        error "rocsyn::cells: $path has the leakage power unit '$power', not 1, 10 or 100 pW, nW, uW or mW"
    }
    dict set scales leakage [expr {$count * [dict get {pW 1.0 nW 1e3 uW 1e6 mW 1e9} $unit]}]

    # Internal energy is in the capacitive load unit times the square of the
    # voltage unit.
    set voltage [attribute $body voltage_unit $path]
    if {![regexp {^(1|10|100)(mV|V)$} $voltage -> count unit]} {
        error "rocsyn::cells: $path has the voltage unit '$voltage', not 1, 10 or 100 mV or V"
    }
    set volts [expr {$count * ($unit eq "mV" ? 1e-3 : 1.0)}]
    dict set scales energy [expr {[dict get $scales capacitance] * $volts * $volts}]
    return $scales
}

# TABLE POINT
# The value of a delay or transition table at the bench's slew and load. The
# template must give input slew as the first variable and load as the second.
proc ::rocsyn::cells::point {library table where scales} {
    variable slew
    variable load
    set name [lindex [dict get $table args] 0]
    set template [group [dict get $library body] lu_table_template [list $name] "the library"]
    if {[attribute $template variable_1 "template $name"] ne "input_net_transition"
            || [attribute $template variable_2 "template $name"] ne "total_output_net_capacitance"} {
        error "rocsyn::cells: template $name does not index input_net_transition, then total_output_net_capacitance"
    }
    set body [dict get $table body]
    foreach key {index_1 index_2} {
        set found [select $body $key complex]
        if {![llength $found]} {set found [select $template $key complex]}
        if {[llength $found] != 1} {error "rocsyn::cells: $where has no single $key"}
        set $key [numbers [join [dict get [lindex $found 0] args] ,] "$key of $where"]
    }
    set found [select $body values complex]
    if {[llength $found] != 1} {error "rocsyn::cells: $where has no single values"}
    set rows [lmap row [dict get [lindex $found 0] args] {numbers $row "values of $where"}]
    if {[llength $rows] != [llength $index_1]} {
        error "rocsyn::cells: $where has [llength $rows] rows of values for [llength $index_1] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "rocsyn::cells: $where has a row of [llength $row] values for [llength $index_2] loads"
        }
    }
    set i [position $index_1 [dict get $scales time] $slew "slew of $where" ps]
    set j [position $index_2 [dict get $scales capacitance] $load "load of $where" fF]
    return [positive [lindex $rows $i $j] "the value of $where at $slew ps and $load fF"]
}

# The value of a power table indexed by input transition alone, at the
# bench's slew, with either sign.
proc ::rocsyn::cells::slew_point {library table where scales} {
    variable slew
    set name [lindex [dict get $table args] 0]
    set template [group [dict get $library body] power_lut_template [list $name] "the library"]
    if {[attribute $template variable_1 "template $name"] ne "input_transition_time"
            || [llength [select $template variable_2 simple]]} {
        error "rocsyn::cells: template $name does not index input_transition_time alone"
    }
    set body [dict get $table body]
    set found [select $body index_1 complex]
    if {![llength $found]} {set found [select $template index_1 complex]}
    if {[llength $found] != 1} {error "rocsyn::cells: $where has no single index_1"}
    set index [numbers [join [dict get [lindex $found 0] args] ,] "index_1 of $where"]
    set found [select $body values complex]
    if {[llength $found] != 1 || [llength [dict get [lindex $found 0] args]] != 1} {
        error "rocsyn::cells: $where has no single row of values"
    }
    set values [numbers [lindex [dict get [lindex $found 0] args] 0] "values of $where"]
    if {[llength $values] != [llength $index]} {
        error "rocsyn::cells: $where has [llength $values] values for [llength $index] slews"
    }
    return [lindex $values [position $index [dict get $scales time] $slew "slew of $where" ps]]
}

proc ::rocsyn::cells::numbers {text what} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![number $item]} {error "rocsyn::cells: $what holds '$item', which is not a number"}
        lappend result [expr {double($item)}]
    }
    return $result
}

proc ::rocsyn::cells::position {index scale value what unit} {
    set at 0
    foreach item $index {
        if {abs($item * $scale - $value) <= 1e-6 * $value} {return $at}
        incr at
    }
    error "rocsyn::cells: the $what has no point at $value $unit"
}

# CELL FIGURES
# The Liberty's figures of one cell, keyed as the rows of the bench, each in
# the bench's unit. The states of leakage_power are keyed by their when, each
# pin in lower case with its level, in the order of the pin names.
proc ::rocsyn::cells::cell {library cell scales path} {
    variable arcs
    variable inputs
    variable tables
    set where "cell $cell of $path"
    set body [group [dict get $library body] cell [list $cell] $path]
    set result {}

    set output [dict get $arcs $cell output]
    set related [dict get $arcs $cell related]
    set pin [group $body pin [list $output] $where]
    set timing {}
    foreach statement [select $pin timing group] {
        if {[attribute [dict get $statement body] related_pin "a timing group of $cell/$output"] eq $related} {
            lappend timing [dict get $statement body]
        }
    }
    if {[llength $timing] != 1} {
        error "rocsyn::cells: $where has [llength $timing] timing groups of $output related to $related, not one"
    }
    dict for {key name} $tables {
        set found [select [lindex $timing 0] $name group]
        if {[llength $found] != 1} {error "rocsyn::cells: $where has no single $name from $related to $output"}
        dict set result $key [expr {[point $library [lindex $found 0] "$name of $cell from $related to $output" $scales]
            * [dict get $scales time]}]
    }

    foreach input [dict get $inputs $cell] {
        set capacitance [attribute [group $body pin [list $input] $where] capacitance "pin $cell/$input"]
        dict set result [string tolower $input]_cap \
            [expr {[positive $capacitance "the capacitance of $cell/$input"] * [dict get $scales capacitance]}]
    }

    set scale [dict get $scales leakage]
    dict set result leakage_mean [expr {[positive [attribute $body cell_leakage_power $where] \
        "the cell_leakage_power of $cell"] * $scale}]
    set worst 0.0
    foreach statement [select $body leakage_power group] {
        set group [dict get $statement body]
        set when [attribute $group when "a leakage_power group of $cell"]
        set value [expr {[positive [attribute $group value "leakage_power $when of $cell"] \
            "the leakage_power $when of $cell"] * $scale}]
        set state [state $when $cell]
        if {[dict exists $result leakage_$state]} {error "rocsyn::cells: $where has two leakage_power groups for $when"}
        dict set result leakage_$state $value
        dict set result when_$state $when
        set worst [expr {max($worst, $value)}]
    }
    dict set result leakage_worst $worst

    variable clocks
    if {[dict exists $clocks $cell]} {
        set result [dict merge $result [clock_energies $library $body $cell $scales $where]]
    }
    return $result
}

# CLOCK ENERGIES
# The internal_power groups of the clock pin, one for each state of D and Q,
# each read at the bench's slew and keyed as the bench's rows (clk_fall_10).
# Where D is unlike Q, the rising edge switches Q and its energy is in the
# arc of Q, so that rise_power must be exactly 0.
proc ::rocsyn::cells::clock_energies {library body cell scales where} {
    variable clocks
    set clock [dict get $clocks $cell clock]
    set data [dict get $clocks $cell data]
    set output [dict get $clocks $cell output]
    set prefix [string tolower $clock]
    set pin [group $body pin [list $clock] $where]
    set result {}
    foreach statement [select $pin internal_power group] {
        set group [dict get $statement body]
        set when [attribute $group when "an internal_power group of $cell/$clock"]
        set state [clock_state $when $data $output $cell]
        if {[dict exists $result when_${prefix}_$state]} {
            error "rocsyn::cells: $where has two internal_power groups of $clock for $when"
        }
        dict set result when_${prefix}_$state $when
        foreach edge {rise fall} {
            set found [select $group ${edge}_power group]
            if {[llength $found] != 1} {
                error "rocsyn::cells: the internal_power $when of $cell/$clock has [llength $found] ${edge}_power groups, not one"
            }
            set table [lindex $found 0]
            set what "${edge}_power $when of $cell/$clock"
            if {$edge eq "rise" && [string index $state 0] ne [string index $state 1]} {
                set found [select [dict get $table body] values complex]
                if {[llength $found] != 1} {error "rocsyn::cells: $what has no single values"}
                set values [numbers [join [dict get [lindex $found 0] args] ,] "values of $what"]
                foreach value $values {
                    if {$value != 0} {
                        error "rocsyn::cells: $what holds $value, and must be 0 because that edge switches $output"
                    }
                }
                continue
            }
            dict set result ${prefix}_${edge}_$state [expr {[slew_point $library $table $what $scales]
                * [dict get $scales energy]}]
        }
    }
    foreach state {00 01 10 11} {
        if {![dict exists $result when_${prefix}_$state]} {
            lassign [split $state ""] level stored
            error "rocsyn::cells: $where has no internal_power of $clock for $data $level and $output $stored"
        }
    }
    return $result
}

# A when of the data and output pins (D&!Q) as the state of the bench's rows
# (10).
proc ::rocsyn::cells::clock_state {when data output cell} {
    set levels {}
    foreach term [split $when &] {
        if {![regexp {^(!?)([A-Za-z][A-Za-z0-9_]*)$} $term -> bar pin] || $pin ni [list $data $output]
                || [dict exists $levels $pin]} {
            error "rocsyn::cells: cannot read the clock energy state '$when' of $cell, which must give $data and $output once each"
        }
        dict set levels $pin [expr {$bar eq "" ? 1 : 0}]
    }
    if {[dict size $levels] != 2} {
        error "rocsyn::cells: cannot read the clock energy state '$when' of $cell, which must give $data and $output once each"
    }
    return [dict get $levels $data][dict get $levels $output]
}

# A when of plain pins joined by & (CLK&!D&Q) as the bench names the state
# (clk1_d0_q1).
proc ::rocsyn::cells::state {when cell} {
    set pieces {}
    set pins {}
    foreach term [split $when &] {
        if {![regexp {^(!?)([A-Za-z][A-Za-z0-9_]*)$} $term -> bar pin]} {
            error "rocsyn::cells: cannot read the leakage state '$when' of $cell"
        }
        set pin [string tolower $pin]
        if {$pin in $pins} {error "rocsyn::cells: the leakage state '$when' of $cell names $pin twice"}
        lappend pins $pin
        lappend pieces [list $pin [expr {$bar eq "" ? 1 : 0}]]
    }
    return [join [lmap piece [lsort -index 0 $pieces] {join $piece ""}] _]
}

proc ::rocsyn::cells::label {key liberty} {
    if {[regexp {^([a-z0-9_]+)_(rise|fall)_([01][01])$} $key -> clock edge state]
            && [dict exists $liberty when_${clock}_$state]} {
        return "[string toupper $clock] ${edge}_power [dict get $liberty when_${clock}_$state]"
    }
    set state [string range $key 8 end]
    if {[dict exists $liberty when_$state]} {return "leakage [dict get $liberty when_$state]"}
    switch -glob -- $key {
        leakage_mean {return "mean leakage"}
        leakage_worst {return "worst leakage"}
        *_cap {return "[string toupper [string range $key 0 end-4]] capacitance"}
        *_transition {return "[string range $key 0 end-11] transition"}
        default {return "$key delay"}
    }
}

# CROSS-CHECK
# Each figure of the cells bench against the Liberty of its corner (the file
# pattern holds {corner}): leakage state by state, its mean and its worst,
# delay, transition and pin capacitance at 30 ps and 3 fF, and the clock
# energy of each state at 30 ps. A figure passes when the bench's value over
# the Liberty's lies within the factor, both ends included. An energy can be
# small or negative, so it passes when it differs from the Liberty's by at
# most the spread of the larger of the Liberty's magnitude and the floor. The
# row cells of the manifest (rows as rocsyn::manifest
# returns them) are compared, and each must be one that the bench covers.
# Returns a line a figure, or fails and names every figure outside.
proc ::rocsyn::cells::cross_check {values pattern {manifest ""}} {
    variable corners
    variable factor
    variable arcs
    variable states
    variable spread
    variable floor
    lassign $factor least greatest
    if {$manifest eq ""} {
        set compared [dict keys $arcs]
    } else {
        set compared {}
        foreach row $manifest {
            lassign $row cell - - kind
            if {$kind ne "row"} continue
            if {![dict exists $arcs $cell]} {
                error "rocsyn::cells: $cell is a row cell of the manifest, and the cells bench gives no figures for it"
            }
            lappend compared $cell
        }
        if {![llength $compared]} {return [list "no row cell in the manifest, so the cells bench has nothing to compare"]}
    }
    set bench [figures $values]
    set rows [rows]
    set lines {}
    set outside {}
    foreach corner $corners {
        set path [string map [list \{corner\} $corner] $pattern]
        set library [parse $path]
        set scales [units $library $path]
        foreach cell $compared {
            set liberty [cell $library $cell $scales $path]
            set listed [lmap key [dict keys $liberty] {
                if {![string match leakage_* $key] || $key in {leakage_mean leakage_worst}} continue
                string range $key 8 end
            }]
            foreach state $listed {
                if {$state ni [dict get $states $cell]} {
                    error "rocsyn::cells: $path gives $cell leakage in state [dict get $liberty when_$state], which the cells bench does not hold"
                }
            }
            foreach state [dict get $states $cell] {
                if {$state ni $listed} {
                    error "rocsyn::cells: $path has no leakage_power of $cell in state $state of the cells bench"
                }
            }
            dict for {key value} $liberty {
                if {[string match when_* $key]} continue
                set row ${cell}_$key
                set measured [dict get $bench $corner $row]
                set label [label $key $liberty]
                if {[dict get $rows $row] eq "fJ"} {
                    set difference [expr {$measured - $value}]
                    set allowed [expr {$spread * max(abs($value), $floor)}]
                    set line [format "%s %s %s: bench %.4g fJ, Liberty %.4g fJ, difference %.3g fJ, at most %.3g fJ" \
                        $corner $cell $label $measured $value $difference $allowed]
                    if {abs($difference) > $allowed} {lappend outside $line}
                } else {
                    set ratio [expr {$measured / $value}]
                    set line [format "%s %s %s: bench %.4g %s, Liberty %.4g %s, ratio %.3g" \
                        $corner $cell $label $measured [dict get $rows $row] $value [dict get $rows $row] $ratio]
                    if {$ratio < $least || $ratio > $greatest} {lappend outside $line}
                }
                lappend lines $line
            }
        }
    }
    if {[llength $outside]} {
        error "rocsyn::cells: the cells bench and the Liberty differ by more than the factor $least to $greatest,\
            or an energy by more than [expr {round($spread * 100)}] % of the larger of the Liberty's magnitude and $floor fJ:\n  [join $outside "\n  "]"
    }
    return $lines
}
