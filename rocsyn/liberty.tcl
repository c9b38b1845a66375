package require Tcl 8.6

namespace eval ::rocsyn::liberty {
    variable supplies {VDD primary_power VSS primary_ground}
    variable scales {time 1e9 capacitance 1e12 power 1e12 energy 1e12 plain 1}
    variable delays {cell_rise rise_transition cell_fall fall_transition}
}

# FUNCTIONS
# Liberty precedence, from the tightest: ! then ^ then & then |. Every name
# must be one of the given pins.

proc ::rocsyn::liberty::expression {text pins} {
    set tokens [regexp -all -inline {\w+|\S} $text]
    set tree [either tokens $text $pins]
    if {[llength $tokens]} {
        error "cannot read '$text': unexpected '[lindex $tokens 0]'"
    }
    return $tree
}

proc ::rocsyn::liberty::either {name text pins} {
    upvar 1 $name tokens
    set tree [both tokens $text $pins]
    while {[lindex $tokens 0] eq "|"} {
        set tokens [lrange $tokens 1 end]
        set tree [list | $tree [both tokens $text $pins]]
    }
    return $tree
}

proc ::rocsyn::liberty::both {name text pins} {
    upvar 1 $name tokens
    set tree [unequal tokens $text $pins]
    while {[lindex $tokens 0] eq "&"} {
        set tokens [lrange $tokens 1 end]
        set tree [list & $tree [unequal tokens $text $pins]]
    }
    return $tree
}

proc ::rocsyn::liberty::unequal {name text pins} {
    upvar 1 $name tokens
    set tree [atom tokens $text $pins]
    while {[lindex $tokens 0] eq "^"} {
        set tokens [lrange $tokens 1 end]
        set tree [list ^ $tree [atom tokens $text $pins]]
    }
    return $tree
}

proc ::rocsyn::liberty::atom {name text pins} {
    upvar 1 $name tokens
    set tokens [lassign $tokens token]
    if {$token eq "!"} {
        return [list ! [atom tokens $text $pins]]
    }
    if {$token eq "("} {
        set tree [either tokens $text $pins]
        set tokens [lassign $tokens closing]
        if {$closing ne ")"} {
            error "cannot read '$text': no ')' where '$closing' is"
        }
        return $tree
    }
    if {$token eq ""} {
        error "cannot read '$text': it ends where a pin is expected"
    }
    if {![regexp {^[A-Za-z_]\w*$} $token]} {
        error "cannot read '$text': unexpected '$token'"
    }
    if {$token ni $pins} {
        error "'$text' names $token, which is not among [join $pins {, }]"
    }
    return [list pin $token]
}

proc ::rocsyn::liberty::names {tree} {
    if {[lindex $tree 0] eq "pin"} {
        return [lrange $tree 1 1]
    }
    set result {}
    foreach part [lrange $tree 1 end] {
        foreach pin [names $part] {
            if {$pin ni $result} {lappend result $pin}
        }
    }
    return $result
}

proc ::rocsyn::liberty::evaluate {tree state} {
    lassign $tree operator first second
    switch -- $operator {
        pin {return [dict get $state $first]}
        ! {return [expr {![evaluate $first $state]}]}
        & {return [expr {[evaluate $first $state] && [evaluate $second $state]}]}
        | {return [expr {[evaluate $first $state] || [evaluate $second $state]}]}
        ^ {return [expr {[evaluate $first $state] != [evaluate $second $state]}]}
    }
    error "unknown operator $operator"
}

# The sense of PIN in FUNCTION over INPUTS, from every row of the truth
# table. An input that the function does not depend on has no sense.
proc ::rocsyn::liberty::timing_sense {function pin inputs} {
    set tree [expression $function $inputs]
    if {$pin ni $inputs} {
        error "$pin is not among the inputs [join $inputs {, }]"
    }
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set rises 0
    set falls 0
    for {set row 0} {$row < (1 << [llength $others])} {incr row} {
        set state {}
        set bit 0
        foreach other $others {
            dict set state $other [expr {($row >> $bit) & 1}]
            incr bit
        }
        set low [evaluate $tree [dict replace $state $pin 0]]
        set high [evaluate $tree [dict replace $state $pin 1]]
        if {$high > $low} {incr rises}
        if {$high < $low} {incr falls}
    }
    if {$rises && $falls} {return non_unate}
    if {$rises} {return positive_unate}
    if {$falls} {return negative_unate}
    error "'$function' does not depend on $pin"
}

# FIGURES

proc ::rocsyn::liberty::need {cell results key} {
    if {![dict exists $results $key]} {
        error "rocsyn::liberty::write $cell: no value for $key in its results"
    }
    return [dict get $results $key]
}

proc ::rocsyn::liberty::convert {value unit} {
    variable scales
    set scaled [expr {$value * [dict get $scales $unit]}]
    if {$scaled == 0} {
        return 0
    }
    return [format %.6g $scaled]
}

proc ::rocsyn::liberty::figure {cell results key unit} {
    return [convert [need $cell $results $key] $unit]
}

proc ::rocsyn::liberty::listing {values unit} {
    return "\"[join [lmap value $values {convert $value $unit}] {, }]\""
}

proc ::rocsyn::liberty::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# GROUPS
# Every group is a list of lines, indented by its parent.

proc ::rocsyn::liberty::group {head body} {
    set lines [list "$head \{"]
    foreach line $body {
        lappend lines "  $line"
    }
    lappend lines "\}"
    return $lines
}

proc ::rocsyn::liberty::table {kind template cell results prefix grid unit} {
    lassign $grid slews loads
    set rows {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        set entries {}
        for {set column 0} {$column < [llength $loads]} {incr column} {
            lappend entries [figure $cell $results $prefix/$row/$column $unit]
        }
        lappend rows "\"[join $entries {, }]\""
    }
    set body [list "index_1 ([listing $slews time]);" "index_2 ([listing $loads capacitance]);" "values ( \\"]
    foreach line [lrange $rows 0 end-1] {
        lappend body "  $line, \\"
    }
    lappend body "  [lindex $rows end] \\" ");"
    return [group "$kind ($template)" $body]
}

proc ::rocsyn::liberty::passive {kind template cell results prefix slews {suffix ""}} {
    set entries {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        lappend entries [figure $cell $results $prefix/$row$suffix energy]
    }
    return [group "$kind ($template)" [list "index_1 ([listing $slews time]);" "values (\"[join $entries {, }]\");"]]
}

proc ::rocsyn::liberty::scalar {kind value} {
    return [group "$kind (scalar)" [list "values (\"$value\");"]]
}

proc ::rocsyn::liberty::templates {grid} {
    lassign $grid slews loads
    set size [llength $slews]x[llength $loads]
    set indices [list "index_1 ([listing $slews time]);" "index_2 ([listing $loads capacitance]);"]
    return [list \
        {*}[group "lu_table_template (delay_template_$size)" [list \
            "variable_1 : input_net_transition;" \
            "variable_2 : total_output_net_capacitance;" {*}$indices]] \
        {*}[group "power_lut_template (power_template_$size)" [list \
            "variable_1 : input_transition_time;" \
            "variable_2 : total_output_net_capacitance;" {*}$indices]] \
        {*}[group "power_lut_template (passive_power_template_[llength $slews])" [list \
            "variable_1 : input_transition_time;" [lindex $indices 0]]]]
}

# PINS

proc ::rocsyn::liberty::supply_pins {} {
    variable supplies
    set lines {}
    dict for {pin type} $supplies {
        lappend lines {*}[group "pg_pin ($pin)" [list "pg_type : $type;" "voltage_name : \"$pin\";"]]
    }
    return $lines
}

proc ::rocsyn::liberty::input_pin {cell results pin grid {extra {}} {limit ""}} {
    set prefix $cell/$pin/capacitance
    set rise [need $cell $results $prefix/rise]
    set fall [need $cell $results $prefix/fall]
    if {$limit eq ""} {
        set limit [lindex $grid 0 end]
    }
    return [list \
        "direction : input;" \
        "related_power_pin : \"VDD\";" \
        "related_ground_pin : \"VSS\";" \
        "capacitance : [convert [mean [list $rise $fall]] capacitance];" \
        "rise_capacitance : [convert $rise capacitance];" \
        "fall_capacitance : [convert $fall capacitance];" \
        "max_transition : [convert $limit time];" \
        {*}$extra]
}

proc ::rocsyn::liberty::arc {cell results from to grid head} {
    variable delays
    set size [llength [lindex $grid 0]]x[llength [lindex $grid 1]]
    set timing $head
    foreach kind $delays {
        lappend timing {*}[table $kind delay_template_$size $cell $results $cell/$from/$to/$kind $grid time]
    }
    set power [list "related_pin : \"$from\";"]
    foreach kind {rise fall} {
        lappend power {*}[table ${kind}_power power_template_$size $cell $results $cell/$from/$to/${kind}_energy $grid energy]
    }
    return [list [group "timing ()" $timing] [group "internal_power ()" $power]]
}

# CELLS

# Signal ports of a cell in order, after the supplies are checked.
proc ::rocsyn::liberty::signal_ports {cell} {
    variable supplies
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    set directions [dict get $cell directions]
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "rocsyn::liberty::write $name: port $port has no direction"
        }
    }
    foreach supply [dict keys $supplies] {
        if {$supply ni $ports} {
            error "rocsyn::liberty::write $name: no $supply port"
        }
        if {[dict get $directions $supply] ne "B"} {
            error "rocsyn::liberty::write $name: supply $supply has direction [dict get $directions $supply], not B"
        }
    }
    return [lmap port $ports {
        if {[dict exists $supplies $port]} continue
        set port
    }]
}

proc ::rocsyn::liberty::expect_direction {name cell port direction} {
    set found [dict get $cell directions $port]
    if {$found ne $direction} {
        error "rocsyn::liberty::write $name: $port has direction $found, its logic needs $direction"
    }
}

proc ::rocsyn::liberty::leakage {name results signals} {
    set states [lsort [lmap key [dict keys $results] {
        if {![string match $name/leakage/* $key]} continue
        string range $key [string length $name/leakage/] end
    }]]
    if {![llength $states]} {
        error "rocsyn::liberty::write $name: no value for $name/leakage/WHEN in its results"
    }
    set values {}
    set groups {}
    foreach state $states {
        if {[catch {expression $state $signals} message]} {
            error "rocsyn::liberty::write $name: leakage state: $message"
        }
        set value [dict get $results $name/leakage/$state]
        lappend values $value
        lappend groups {*}[group "leakage_power ()" [list "value : [convert $value power];" "when : \"$state\";"]]
    }
    return [list "cell_leakage_power : [convert [mean $values] power];" {*}$groups]
}

proc ::rocsyn::liberty::comb_pins {name cell results signals grid functions} {
    set outputs [dict keys $functions]
    foreach output $outputs {
        if {$output ni $signals} {
            error "rocsyn::liberty::write $name: output $output of its logic is not a signal port"
        }
        expect_direction $name $cell $output O
    }
    set inputs [lmap port $signals {
        if {$port in $outputs} continue
        set port
    }]
    foreach input $inputs {
        expect_direction $name $cell $input I
    }
    set used {}
    set senses {}
    dict for {output function} $functions {
        if {[catch {expression $function $inputs} tree]} {
            error "rocsyn::liberty::write $name: function of $output: $tree"
        }
        foreach input $inputs {
            if {$input ni [names $tree]} continue
            if {[catch {timing_sense $function $input $inputs} sense]} {
                error "rocsyn::liberty::write $name: $sense"
            }
            dict set senses $output $input $sense
            dict set used $input 1
        }
    }
    foreach input $inputs {
        if {![dict exists $used $input]} {
            error "rocsyn::liberty::write $name: input $input is in no function of its logic"
        }
    }

    set lines {}
    foreach port $signals {
        if {$port in $inputs} {
            lappend lines {*}[group "pin ($port)" [input_pin $name $results $port $grid]]
            continue
        }
        set body [list \
            "direction : output;" \
            "related_power_pin : \"VDD\";" \
            "related_ground_pin : \"VSS\";" \
            "function : \"[dict get $functions $port]\";" \
            "max_capacitance : [convert [lindex $grid 1 end] capacitance];"]
        set powers {}
        dict for {input sense} [dict get $senses $port] {
            lassign [arc $name $results $input $port $grid [list \
                "related_pin : \"$input\";" \
                "timing_sense : $sense;" \
                "timing_type : combinational;"]] timing power
            lappend body {*}$timing
            lappend powers {*}$power
        }
        lappend lines {*}[group "pin ($port)" [concat $body $powers]]
    }
    return $lines
}

proc ::rocsyn::liberty::dff_pins {name cell results signals grid roles} {
    foreach role {data clock output} {
        if {![dict exists $roles $role]} {
            error "rocsyn::liberty::write $name: its dff logic names no $role pin"
        }
        set pin [dict get $roles $role]
        if {$pin ni $signals} {
            error "rocsyn::liberty::write $name: $role pin $pin of its logic is not a signal port"
        }
        expect_direction $name $cell $pin [expr {$role eq "output" ? "O" : "I"}]
    }
    set data [dict get $roles data]
    set clock [dict get $roles clock]
    set output [dict get $roles output]
    foreach port $signals {
        if {$port ni [list $data $clock $output]} {
            error "rocsyn::liberty::write $name: port $port has no place in its dff logic"
        }
    }
    set slews [lindex $grid 0]

    set checks {}
    foreach check {setup_rising hold_rising} {
        set body [list "related_pin : \"$clock\";" "timing_type : $check;"]
        foreach edge {rise fall} {
            lappend body {*}[scalar ${edge}_constraint [figure $name $results $name/$data/$check/$edge time]]
        }
        lappend checks {*}[group "timing ()" $body]
    }

    # The clock limit of the results can exceed the slews characterised, and
    # the tables are not extrapolated, so the smaller of the two is stated.
    set limit [expr {min([need $name $results $name/$clock/max_transition], [lindex $slews end])}]
    set pulse [list "related_pin : \"$clock\";" "timing_type : min_pulse_width;"]
    foreach {edge level} {rise high fall low} {
        lappend pulse {*}[scalar ${edge}_constraint [figure $name $results $name/$clock/min_pulse_width/$level time]]
    }
    # The clock's own energy has a group for each state of D and Q. A rising
    # edge with D unlike Q switches Q, and its energy is already in the
    # internal power of Q related to the clock, so its rise_power is 0 here,
    # as in the kit's sg13g2_dfrbp_1.
    set passive {}
    set template passive_power_template_[llength $slews]
    foreach state {00 01 10 11} {
        lassign [split $state ""] level stored
        set when [expr {$level ? $data : "!$data"}]&[expr {$stored ? $output : "!$output"}]
        set body [list "when : \"$when\";"]
        if {$level == $stored} {
            lappend body {*}[passive rise_power $template $name $results $name/$clock/energy/rise $slews /$state]
        } else {
            lappend body {*}[scalar rise_power 0]
        }
        lappend body {*}[passive fall_power $template $name $results $name/$clock/energy/fall $slews /$state]
        lappend passive {*}[group "internal_power ()" $body]
    }
    set clocking [list "clock : true;" \
        {*}[input_pin $name $results $clock $grid [concat [group "timing ()" $pulse] $passive] $limit]]

    lassign [arc $name $results $clock $output $grid [list \
        "related_pin : \"$clock\";" \
        "timing_sense : non_unate;" \
        "timing_type : rising_edge;"]] timing power
    set storing [list \
        "direction : output;" \
        "related_power_pin : \"VDD\";" \
        "related_ground_pin : \"VSS\";" \
        "function : \"IQ\";" \
        "max_capacitance : [convert [lindex $grid 1 end] capacitance];" \
        {*}$timing {*}$power]

    set lines {}
    foreach port $signals {
        if {$port eq $data} {
            lappend lines {*}[group "pin ($port)" [input_pin $name $results $port $grid $checks]]
        } elseif {$port eq $clock} {
            lappend lines {*}[group "pin ($port)" $clocking]
        } else {
            lappend lines {*}[group "pin ($port)" $storing]
        }
    }
    lappend lines {*}[group "ff (IQ,IQN)" [list "clocked_on : \"$clock\";" "next_state : \"$data\";"]]
    return $lines
}

# The cell group, and the grid of the first timed cell in gridname, which
# every later timed cell must share.
proc ::rocsyn::liberty::cell_group {cell cornerinfo all gridname} {
    upvar 1 $gridname grid
    foreach key {name logic ports directions} {
        if {![dict exists $cell $key]} {
            error "rocsyn::liberty::write: cell [expr {[dict exists $cell name] ? [dict get $cell name] : "without a name"}] has no $key"
        }
    }
    set name [dict get $cell name]
    if {![dict exists $all $name]} {
        error "rocsyn::liberty::write $name: no results"
    }
    set results [dict get $all $name]
    set signals [signal_ports $cell]

    foreach {key unit} {vdd V temp C} {
        set value [need $name $results $key]
        if {$value != [dict get $cornerinfo $key]} {
            error "rocsyn::liberty::write $name: results are at $value $unit, the corner at [dict get $cornerinfo $key] $unit"
        }
    }
    set body [list "area : [figure $name $results $name/area plain];"]

    set logic [dict get $cell logic]
    set kind [lindex $logic 0]
    if {$kind eq "none"} {
        return [group "cell ($name)" [list {*}$body "dont_touch : true;" "dont_use : true;" {*}[supply_pins]]]
    }
    if {$kind ni {comb dff}} {
        error "rocsyn::liberty::write $name: unknown logic '$kind' (comb, dff or none)"
    }
    if {[catch {dict size [lindex $logic 1]}]} {
        error "rocsyn::liberty::write $name: logic '$logic' is not a kind and a list of pairs"
    }

    set slews [need $name $results index/slew]
    set loads [need $name $results index/load]
    if {![info exists grid]} {
        set grid [list $slews $loads $name]
    }
    foreach index {slew load} values [list $slews $loads] first [lrange $grid 0 1] {
        if {[llength $values] != [llength $first] || [lsearch -exact [lmap a $values b $first {expr {$a == $b}}] 0] >= 0} {
            error "rocsyn::liberty::write $name: index/$index differs from that of [lindex $grid 2]"
        }
    }

    lappend body {*}[leakage $name $results $signals] {*}[supply_pins]
    if {$kind eq "comb"} {
        lappend body {*}[comb_pins $name $cell $results $signals [list $slews $loads] [lindex $logic 1]]
    } else {
        lappend body {*}[dff_pins $name $cell $results $signals [list $slews $loads] [lindex $logic 1]]
    }
    return [group "cell ($name)" $body]
}

# WRITER
# Every figure is checked while the text is built in memory, and the file is
# written only at the end, so a missing figure leaves no file at PATH.

proc ::rocsyn::liberty::write {path corner cornerinfo cells results} {
    file delete -force $path

    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $corner]} {
        error "rocsyn::liberty::write: corner name '$corner' is not a plain identifier"
    }
    foreach key {process vdd temp} {
        if {![dict exists $cornerinfo $key]} {
            error "rocsyn::liberty::write: corner $corner has no $key"
        }
    }
    set process [dict get $cornerinfo process]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $process]} {
        error "rocsyn::liberty::write: process '$process' of corner $corner is not a plain identifier"
    }
    foreach key {vdd temp} {
        if {[rocsyn::results::number [dict get $cornerinfo $key]] eq ""} {
            error "rocsyn::liberty::write: $key '[dict get $cornerinfo $key]' of corner $corner is not a number"
        }
    }
    set vdd [convert [dict get $cornerinfo vdd] plain]
    set temp [convert [dict get $cornerinfo temp] plain]
    if {![llength $cells]} {
        error "rocsyn::liberty::write: no cells for corner $corner"
    }

    set groups {}
    set names {}
    foreach cell $cells {
        set name [expr {[dict exists $cell name] ? [dict get $cell name] : ""}]
        if {$name in $names} {
            error "rocsyn::liberty::write $name: the cell is listed twice"
        }
        lappend names $name
        lappend groups {*}[cell_group $cell $cornerinfo $results grid]
    }

    set conditions [string map {. p - m} ${process}_${vdd}V_${temp}C]
    set body [list \
        "delay_model : table_lookup;" \
        "time_unit : \"1ns\";" \
        "voltage_unit : \"1V\";" \
        "current_unit : \"1uA\";" \
        "leakage_power_unit : \"1pW\";" \
        "capacitive_load_unit (1,pf);"]
    foreach kind {input output} {
        foreach edge {rise fall} {
            lappend body "${kind}_threshold_pct_$edge : 50;"
        }
    }
    foreach {bound value} {lower 20 upper 80} {
        foreach edge {rise fall} {
            lappend body "slew_${bound}_threshold_pct_$edge : $value;"
        }
    }
    lappend body \
        "slew_derate_from_library : 1;" \
        "nom_process : 1;" \
        "nom_voltage : $vdd;" \
        "nom_temperature : $temp;" \
        "voltage_map (VDD, $vdd);" \
        "voltage_map (VSS, 0);" \
        {*}[group "operating_conditions ($conditions)" [list "process : 1;" "voltage : $vdd;" "temperature : $temp;"]] \
        "default_operating_conditions : $conditions;"
    if {[info exists grid]} {
        lappend body {*}[templates $grid]
    }
    lappend body {*}$groups

    set lines [list "/* Generated by rocsyn::liberty::write for corner $corner (process $process, $vdd V, $temp C) */"]
    lappend lines {*}[group "library (rocsyn_dense_$corner)" $body]

    return [::rocsyn::write_whole $path "[join $lines \n]\n"]
}
