if {![namespace exists ::rocsyn::results]} {
    source [file join [file dirname [file normalize [info script]]] results.tcl]
}

if {![namespace exists ::rocsyn::droop]} {
    source [file join [file dirname [file normalize [info script]]] droop.tcl]
}

namespace eval ::rocsyn::compare {
    variable corners {tt ss}
    variable cells {ours tspc_mdff kit sg13g2_dfrbp_1}    ;# key in the spec row names, and cell
    variable states {low high held toggle}    ;# D held low, held high, their mean, and D toggling
    variable figures {
        supply_low_fj fJ
        supply_high_fj fJ
        supply_held_fj fJ
        supply_toggle_fj fJ
        pin_low_fj fJ
        pin_high_fj fJ
        pin_held_fj fJ
        pin_toggle_fj fJ
        total_low_fj fJ
        total_high_fj fJ
        total_held_fj fJ
        total_toggle_fj fJ
        rise_ps ps
        fall_ps ps
        fmax_ghz GHz
    }    ;# figure of the compare bench, after the cell key, and its unit
    variable inverters {ours inv_1 kit sg13g2_inv_1}    ;# key in the spec row names after compare_inv, and cell
    variable inverter_figures {
        cin_ff fF
        fo4_rise_ps ps
        fo4_fall_ps ps
        fo4_ps ps
    }    ;# figure of the compare_inv bench, after the cell key, and its unit
    variable pin_band {0.7 1.4}      ;# clock pin energy over C V^2 of the hand clock load
    variable input_band {0.8 1.25}   ;# inverter input capacitance over its hand gate and wiring load
    variable exact 1e-6              ;# relative difference allowed between a mean or sum and its parts
    variable lefs {}    ;# cell and LEF file, when not the defaults of lef_files
}

# NUMBERS
# Tcl's own test lets through Inf, NaN, hexadecimal and padding.
proc ::rocsyn::compare::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {return 0}
    return [expr {abs(double($text)) < Inf}]
}

# AREA FROM THE LEF
# Our cells come from the library LEF, or from one LEF a cell when the name
# holds {cell}, and the kit's cells from its own LEF.
proc ::rocsyn::compare::lef_files {{library lef/rocsyn_dense.lef}} {
    variable lefs
    if {[llength $lefs]} {return $lefs}
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "rocsyn::compare: PDK_ROOT is not set, so the LEF of sg13g2_dfrbp_1 cannot be found"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    return [list tspc_mdff [string map {{{cell}} tspc_mdff} $library] inv_1 [string map {{{cell}} inv_1} $library] \
        sg13g2_dfrbp_1 $kit sg13g2_inv_1 $kit]
}

proc ::rocsyn::compare::area {path cell} {
    if {![file isfile $path]} {error "rocsyn::compare: no LEF $path for $cell"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq [list MACRO $cell]} {
            set inside 1
        } elseif {$inside && [lrange $words 0 1] eq [list END $cell]} {
            break
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                    || ![number [lindex $words 1]] || ![number [lindex $words 3]]
                    || [lindex $words 1] <= 0 || [lindex $words 3] <= 0} {
                error "rocsyn::compare: $path:$number: cannot read the size of $cell from '[string trim $line]'"
            }
            return [expr {double([lindex $words 1]) * [lindex $words 3]}]
        }
    }
    error "rocsyn::compare: $path has no SIZE of MACRO $cell"
}

# FIGURES OF BOTH PAIRS
# Reads the values.csv of the compare and compare_inv benches and returns, per
# corner and figure, the value of each cell and the ratio of ours to the kit's.
# The figures of the inverters carry inv_ before their names. Rows of other
# benches are passed over, but every line must parse.
proc ::rocsyn::compare::figures {path {lefs ""}} {
    variable corners
    variable cells
    variable figures
    variable inverters
    variable inverter_figures
    set entries [::rocsyn::results::study_table $path rocsyn::compare]
    if {$lefs eq ""} {set lefs [lef_files]}

    set groups [list compare "" $cells $figures compare_inv inv_ $inverters $inverter_figures]
    set wanted {}
    foreach {bench prefix pairing names} $groups {
        dict for {key cell} $pairing {
            dict for {figure unit} $names {
                dict set wanted [row_name $bench $key $figure] [list $cell $prefix$figure $unit]
            }
        }
    }

    set found {}
    foreach entry $entries {
        lassign $entry number row corner value unit netlist
        set place "rocsyn::compare: $path:$number:"
        if {![dict exists $wanted $row]} continue
        lassign [dict get $wanted $row] cell figure expected
        if {$corner ni $corners} {
            error "$place $row at corner $corner, which the comparison does not cover ([join $corners { and }])"
        }
        if {$unit ne $expected} {error "$place $row at corner $corner is in '$unit', not '$expected'"}
        if {$netlist ne "layout"} {
            error "$place $row at corner $corner comes from the $netlist netlist, not the layout"
        }
        if {![number $value]} {error "$place $row at corner $corner is not a number: '$value'"}
        if {$value <= 0} {
            error "$place $row at corner $corner is $value $unit, and only a positive value is a result"
        }
        if {[dict exists $found $corner $cell $figure]} {error "$place $row appears twice at corner $corner"}
        dict set found $corner $cell $figure [expr {double($value)}]
    }

    dict for {row entry} $wanted {
        lassign $entry cell figure
        foreach corner $corners {
            if {![dict exists $found $corner $cell $figure]} {error "rocsyn::compare: $path has no $row at corner $corner"}
        }
    }

    set areas {}
    foreach cell [concat [dict values $cells] [dict values $inverters]] {
        if {![dict exists $lefs $cell]} {error "rocsyn::compare: no LEF given for $cell"}
        dict set areas $cell [area [dict get $lefs $cell] $cell]
    }

    set result {}
    foreach corner $corners {
        foreach {bench prefix pairing names} $groups {
            set values [lmap cell [dict values $pairing] {dict get $areas $cell}]
            dict set result $corner ${prefix}area_um2 [pair $pairing {*}$values]
            dict for {figure unit} $names {
                set values {}
                dict for {key cell} $pairing {
                    lappend values [dict get $found $corner $cell $prefix$figure]
                }
                dict set result $corner $prefix$figure [pair $pairing {*}$values]
            }
        }
    }
    consistent $path $result
    return $result
}

proc ::rocsyn::compare::row_name {bench key figure} {
    return ${bench}_${key}_[regsub {_[a-z]+$} $figure {}]
}

proc ::rocsyn::compare::pair {pairing ours kit} {
    return [dict create [dict get $pairing ours] $ours [dict get $pairing kit] $kit ratio [expr {$ours / $kit}]]
}

# SUMS AND MEANS
# The benches print each held figure as the mean of D low and D high, each
# total as supply plus pin, and the mean FO4 delay of both edges. A table in
# which one of them does not hold has rows out of place.
proc ::rocsyn::compare::consistent {path result} {
    variable corners
    variable cells
    variable inverters
    variable states
    variable exact
    set checks {}
    foreach kind {supply pin total} {
        lappend checks compare $cells ${kind}_held_fj mean [list ${kind}_low_fj ${kind}_high_fj]
    }
    foreach state $states {
        lappend checks compare $cells total_${state}_fj sum [list supply_${state}_fj pin_${state}_fj]
    }
    lappend checks compare_inv $inverters fo4_ps mean {fo4_rise_ps fo4_fall_ps}
    foreach corner $corners {
        foreach {bench pairing figure how parts} $checks {
            set prefix [expr {$bench eq "compare" ? "" : "inv_"}]
            dict for {key cell} $pairing {
                set value [dict get $result $corner $prefix$figure $cell]
                set values [lmap part $parts {dict get $result $corner $prefix$part $cell}]
                set expected [expr {[tcl::mathop::+ {*}$values] / ($how eq "mean" ? [llength $values] : 1)}]
                if {abs($value - $expected) > $exact * abs($expected)} {
                    set names [lmap part $parts {row_name $bench $key $part}]
                    error "rocsyn::compare: $path: [row_name $bench $key $figure] at corner $corner is $value, but the $how of [join $names { and }] is $expected"
                }
            }
        }
    }
}

# HAND PIN LOAD
# The capacitance that an input pin charges: every extracted capacitor on the
# pin, counted to ground, and the gate capacitance of every device on the pin
# from the PSP card (channel, both overlaps and fringes, bulk overlap). A
# diffusion on the pin fails, as the hand value has no term for it.
proc ::rocsyn::compare::pin_load {args} {
    set options [dict merge {-pin CLK -parm ""} $args]
    foreach key {-netlist -cell -corner_lib -section} {
        if {![dict exists $options $key]} {error "rocsyn::compare: pin_load needs $key"}
    }
    set pin [dict get $options -pin]
    set parm [dict get $options -parm]
    if {$parm eq ""} {
        set parm [file join [file dirname [dict get $options -corner_lib]] sg13g2_moslv_parm.lib]
    }
    set netlist [::rocsyn::droop::read_netlist [dict get $options -netlist] [dict get $options -cell]]
    if {$pin ni [dict get $netlist ports]} {
        error "rocsyn::compare: $pin is not a port of [dict get $options -cell]"
    }
    set model [dict create corner [::rocsyn::droop::read_section [dict get $options -corner_lib] [dict get $options -section]] \
        cards [::rocsyn::droop::read_cards $parm] parm $parm card ""]

    set wiring 0.0
    foreach capacitor [dict get $netlist capacitors] {
        set ends [list [dict get $capacitor first] [dict get $capacitor second]]
        if {$pin in $ends && [lindex $ends 0] ne [lindex $ends 1]} {
            set wiring [expr {$wiring + [dict get $capacitor value]}]
        }
    }

    set gates 0.0
    set devices {}
    dict for {name device} [dict get $netlist devices] {
        foreach role {drain source} {
            if {[dict get $device $role] eq $pin} {
                error "rocsyn::compare: device $name has its $role on $pin"
            }
        }
        if {[dict get $device gate] ne $pin} continue
        set type [dict get $device model]
        if {![dict exists $::rocsyn::droop::cards $type]} {
            error "rocsyn::compare: device $name on $pin uses $type, which has no card here"
        }
        dict set model card [lindex [dict get $::rocsyn::droop::cards $type] 0]
        if {![dict exists [dict get $model cards] [dict get $model card]]} {
            error "rocsyn::compare: card [dict get $model card] not found in $parm"
        }
        set caps [::rocsyn::droop::device_caps $model $netlist $name 0]
        set value [expr {[dict get $caps channel] + 2 * ([dict get $caps overlap] + [dict get $caps fringe])
            + [dict get $caps bulk_overlap]}]
        set gates [expr {$gates + $value}]
        lappend devices $name
    }
    if {![llength $devices]} {error "rocsyn::compare: no gate on $pin"}
    return [dict create wiring $wiring gates $gates total [expr {$wiring + $gates}] devices [lsort -dictionary $devices]]
}

# DEVICE WIDTHS
# The width of the PMOS and of the NMOS devices whose gates are on the pin, in
# m, summed over devices and copies.
proc ::rocsyn::compare::widths {netlist cell {pin A}} {
    set parsed [::rocsyn::droop::read_netlist $netlist $cell]
    set result {pmos 0.0 nmos 0.0}
    dict for {name device} [dict get $parsed devices] {
        if {[dict get $device gate] ne $pin} continue
        switch -- [dict get $device model] {
            sg13_lv_pmos {set type pmos}
            sg13_lv_nmos {set type nmos}
            default {error "rocsyn::compare: device $name of $cell uses [dict get $device model], not sg13_lv_pmos or sg13_lv_nmos"}
        }
        set width [expr {[::rocsyn::droop::device_value $parsed $name w] * [::rocsyn::droop::device_option $parsed $name m 1]}]
        dict set result $type [expr {[dict get $result $type] + $width}]
    }
    foreach type {pmos nmos} {
        if {[dict get $result $type] <= 0} {error "rocsyn::compare: $cell has no [string toupper $type] on $pin in $netlist"}
    }
    return $result
}

# The widths of both inverters in the netlist of the compare_inv run at tt,
# which signoff leaves beside the values.csv.
proc ::rocsyn::compare::inverter_widths {path} {
    variable inverters
    set netlist [file join [file dirname $path] compare_inv tt cells.spice]
    set result {}
    dict for {key cell} $inverters {
        dict set result $cell [widths $netlist $cell]
    }
    return $result
}

# CROSS-CHECKS OF THE BENCHES
# Every clock pin figure of the compare bench (the charge that the clock
# source gives while high, times VDD), at both corners and for both cells,
# against C V^2 of the hand clock load on the very netlist that the run
# simulated. The hand value counts the full gate oxide and every wiring
# capacitor to ground, and each figure must lie within the pin band of it, so
# that a factor of 2 either way falls outside. Returns a line a cell and
# corner, or fails.
proc ::rocsyn::compare::cross_check {folder models args} {
    variable cells
    variable states
    variable pin_band
    set options [check_options $args]
    set figures [figures [file join $folder values.csv] [dict get $options -lefs]]
    set words {low "D low" high "D high" held "D held" toggle "D toggling"}
    set lines {}
    dict for {corner supply} [corner_supplies [dict get $options -limits]] {
        lassign $supply vdd section
        dict for {key cell} $cells {
            set found [pin_load -netlist [file join $folder compare $corner cells.spice] -cell $cell \
                -corner_lib $models -section $section -parm [dict get $options -parm]]
            set hand [expr {[dict get $found total] * $vdd ** 2 * 1e15}]
            set line [format "%s at %s: wiring %.3f fF, gates %.3f fF, hand %.3f fJ" $cell $corner \
                [expr {[dict get $found wiring] * 1e15}] [expr {[dict get $found gates] * 1e15}] $hand]
            set outside {}
            foreach state $states {
                set simulated [dict get $figures $corner pin_${state}_fj $cell]
                set ratio [expr {$simulated / $hand}]
                append line [format ", %s %.3f fJ (ratio %.3f)" [dict get $words $state] $simulated $ratio]
                if {$ratio <= [lindex $pin_band 0] || $ratio >= [lindex $pin_band 1]} {
                    lappend outside [dict get $words $state]
                }
            }
            if {[llength $outside]} {
                error "rocsyn::compare: clock pin energy with [join $outside { and }] out of [join $pin_band { to }] times the hand value: $line"
            }
            lappend lines $line
        }
    }
    return $lines
}

# The input capacitance of both inverters at tt against the hand load of
# their A pin on the netlist that the compare_inv run simulated. It must lie
# within the input band, so that a factor of 1.5 either way falls outside.
# A charge taken in the window of the other edge makes the figure negative,
# which the reader refuses. Returns a line a cell, or fails.
proc ::rocsyn::compare::input_check {folder models args} {
    variable inverters
    variable input_band
    set options [check_options $args]
    set figures [figures [file join $folder values.csv] [dict get $options -lefs]]
    lassign [dict get [corner_supplies [dict get $options -limits]] tt] vdd section
    set lines {}
    dict for {key cell} $inverters {
        set found [pin_load -netlist [file join $folder compare_inv tt cells.spice] -cell $cell -pin A \
            -corner_lib $models -section $section -parm [dict get $options -parm]]
        set hand [expr {[dict get $found total] * 1e15}]
        set simulated [dict get $figures tt inv_cin_ff $cell]
        set ratio [expr {$simulated / $hand}]
        set line [format "%s at tt: wiring %.3f fF, gates %.3f fF, hand %.3f fF, simulated %.3f fF, ratio %.3f" \
            $cell [expr {[dict get $found wiring] * 1e15}] [expr {[dict get $found gates] * 1e15}] $hand $simulated $ratio]
        if {$ratio <= [lindex $input_band 0] || $ratio >= [lindex $input_band 1]} {
            error "rocsyn::compare: input capacitance out of [join $input_band { to }] times the hand value: $line"
        }
        lappend lines $line
    }
    return $lines
}

proc ::rocsyn::compare::check_options {arguments} {
    if {[llength $arguments] % 2} {error "rocsyn::compare: expected ?-lefs dict? ?-parm file? ?-limits file?, got '$arguments'"}
    set options {-lefs "" -parm "" -limits ""}
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "rocsyn::compare: expected ?-lefs dict? ?-parm file? ?-limits file?, got '$arguments'"
        }
        dict set options $key $value
    }
    if {[dict get $options -limits] eq ""} {
        dict set options -limits [file join $::rocsyn::root signoff rocsyn.limits.toml]
    }
    return $options
}

# The supply and model section of every corner of the comparison, from the
# locked limits.
proc ::rocsyn::compare::corner_supplies {limits} {
    variable corners
    set known {}
    foreach corner [::rocsyn::char::corners $limits] {
        dict set known [dict get $corner name] $corner
    }
    set result {}
    foreach name $corners {
        if {![dict exists $known $name]} {error "rocsyn::compare: $limits has no corner $name"}
        set corner [dict get $known $name]
        dict set result $name [list [dict get $corner vdd] mos_[dict get $corner process]]
    }
    return $result
}

# FO4 DELAY FROM THE LIBERTY
if {![namespace exists ::rocsyn::verilog]} {
    source [file join [file dirname [file normalize [info script]]] verilog.tcl]
}

namespace eval ::rocsyn::compare {
    variable fo4_band {0.8 1.25}    ;# bench FO4 delay over the Liberty estimate
    variable fo4_steps 10           ;# passes of the slew through the chain
    variable fo4_start 30           ;# ps, the bench's source edge
}

# A table of one timing arc as its two axes, in ps and fF, and its values.
proc ::rocsyn::compare::fo4_table {timing kind templates units what} {
    lassign $units time capacitance
    set tables [::rocsyn::verilog::children $timing $kind]
    if {[llength $tables] != 1} {error "$what has [llength $tables] $kind tables, not one"}
    set table [lindex $tables 0]
    set name [lindex [dict get $table names] 0]
    set attributes [dict get $table attributes]
    if {![dict exists $templates $name]} {error "$what: $kind uses the template '$name', which the library does not define"}
    set template [dict get $templates $name]

    set axes {}
    foreach position {1 2} {
        set variable [::rocsyn::verilog::attribute $template variable_$position]
        switch -- $variable {
            input_net_transition {set key slew; set scale $time}
            total_output_net_capacitance {set key load; set scale $capacitance}
            default {error "$what: $kind varies with '$variable', not the input slew and output load"}
        }
        if {[dict exists $attributes index_$position]} {
            set index [dict get $attributes index_$position]
        } else {
            set index [::rocsyn::verilog::attribute $template index_$position]
        }
        set points [lmap entry [split [join $index ,] ,] {string trim $entry}]
        if {[llength $points] < 2} {error "$what: $kind has [llength $points] points in index_$position, not two or more"}
        foreach point $points {
            if {![number $point]} {error "$what: $kind has index_$position '$point', which is not a number"}
        }
        dict set axes $key [list $position [lmap point $points {expr {$point * $scale}}]]
    }
    if {[dict size $axes] != 2} {error "$what: $kind does not vary with both the input slew and the output load"}

    if {![dict exists $attributes values]} {error "$what: $kind has no values"}
    set rows [lmap row [dict get $attributes values] {lmap entry [split $row ,] {string trim $entry}}]
    set first [lindex [dict get $axes [expr {[lindex [dict get $axes slew] 0] == 1 ? "slew" : "load"}]] 1]
    set second [lindex [dict get $axes [expr {[lindex [dict get $axes slew] 0] == 2 ? "slew" : "load"}]] 1]
    if {[llength $rows] != [llength $first]} {
        error "$what: $kind holds [llength $rows] rows for [llength $first] points of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "$what: $kind holds a row of [llength $row] values for [llength $second] points of index_2"
        }
        foreach entry $row {
            if {![number $entry]} {error "$what: $kind holds '$entry', which is not a number"}
        }
    }
    return [dict create kind $kind slew_first [expr {[lindex [dict get $axes slew] 0] == 1}] \
        slew [lindex [dict get $axes slew] 1] load [lindex [dict get $axes load] 1] \
        rows [lmap row $rows {lmap entry $row {expr {$entry * $time}}}]]
}

# Bilinear between the four points around (slew, load), and never beyond the index.
proc ::rocsyn::compare::fo4_lookup {table slew load what} {
    set found {}
    foreach axis {slew load} value [list $slew $load] unit {ps fF} {
        set points [dict get $table $axis]
        for {set index 1} {$index < [llength $points]} {incr index} {
            if {[lindex $points $index] <= [lindex $points $index-1]} {
                error "$what: [dict get $table kind] has a $axis index that does not rise"
            }
        }
        if {$value < [lindex $points 0] || $value > [lindex $points end]} {
            error [format "%s: %s spans %g to %g %s in %s, and %.4g %s lies outside" $what [dict get $table kind] \
                [lindex $points 0] [lindex $points end] $unit $axis $value $unit]
        }
        for {set index 1} {$index < [llength $points] - 1 && $value > [lindex $points $index]} {incr index} {}
        set low [lindex $points $index-1]
        dict set found $axis [list [expr {$index - 1}] $index [expr {($value - $low) / ([lindex $points $index] - $low)}]]
    }
    lassign [dict get $found slew] slew_low slew_high slew_share
    lassign [dict get $found load] load_low load_high load_share
    set result 0.0
    foreach i [list $slew_low $slew_high] slew_weight [list [expr {1 - $slew_share}] $slew_share] {
        foreach j [list $load_low $load_high] load_weight [list [expr {1 - $load_share}] $load_share] {
            set entry [expr {[dict get $table slew_first] ? [lindex [dict get $table rows] $i $j] : [lindex [dict get $table rows] $j $i]}]
            set result [expr {$result + $slew_weight * $load_weight * $entry}]
        }
    }
    return $result
}

# The FO4 delay of both edges of one inverter from its Liberty. Each stage
# drives four copies of A, and the slew on A is that of a long chain of such
# stages, found by passing it through the chain from the bench's source edge.
# Transitions are turned into the 20 to 80 % slew of the bench by a straight
# ramp through the library's thresholds and its derate.
proc ::rocsyn::compare::fo4_liberty {path cell} {
    variable fo4_steps
    variable fo4_start
    set what "rocsyn::compare: $path"
    if {![file isfile $path]} {error "$what: no such Liberty file"}
    if {[catch {::rocsyn::verilog::read_liberty $path} library]} {error "rocsyn::compare: $library"}

    # Units
    set unit [::rocsyn::verilog::attribute $library time_unit]
    if {![regexp {^(1|10|100)(ps|ns)$} $unit -> count prefix]} {
        error "$what: time_unit '$unit' is not one of 1, 10 or 100 ps or ns"
    }
    set time [expr {$count * ($prefix eq "ns" ? 1000.0 : 1.0)}]
    set unit [::rocsyn::verilog::attribute $library capacitive_load_unit]
    if {[llength $unit] != 2 || ![number [lindex $unit 0]] || [string tolower [lindex $unit 1]] ni {pf ff}} {
        error "$what: capacitive_load_unit '$unit' is not a number of pf or ff"
    }
    set capacitance [expr {[lindex $unit 0] * ([string tolower [lindex $unit 1]] eq "pf" ? 1000.0 : 1.0)}]

    # Thresholds
    set settings {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
            slew_upper_threshold_pct_fall slew_derate_from_library} {
        set value [::rocsyn::verilog::attribute $library $name]
        if {![number $value]} {error "$what: $name is '$value', not a number"}
        dict set settings $name [expr {double($value)}]
    }
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $settings $name] != 50} {
            error "$what: $name is [dict get $settings $name], and the bench measures delay at 50 %"
        }
    }
    set ramp {}
    foreach edge {rise fall} {
        set lower [dict get $settings slew_lower_threshold_pct_$edge]
        set upper [dict get $settings slew_upper_threshold_pct_$edge]
        if {$lower < 0 || $upper > 100 || $upper <= $lower || [dict get $settings slew_derate_from_library] <= 0} {
            error "$what: slew thresholds $lower to $upper % or derate [dict get $settings slew_derate_from_library] cannot be read"
        }
        dict set ramp $edge [expr {[dict get $settings slew_derate_from_library] * 60.0 / ($upper - $lower)}]
    }

    # Cell and pins
    set cells [::rocsyn::verilog::children $library cell $cell]
    if {[llength $cells] != 1} {error "$what has [llength $cells] cells named $cell, not one"}
    set what "$what: $cell"
    set pins {}
    foreach name {A Y} {
        set found [::rocsyn::verilog::children [lindex $cells 0] pin $name]
        if {[llength $found] != 1} {error "$what has [llength $found] pins named $name, not one"}
        dict set pins $name [lindex $found 0]
    }
    set loads {}
    foreach edge {rise fall} {
        set value [::rocsyn::verilog::attribute [dict get $pins A] ${edge}_capacitance]
        if {$value eq ""} {set value [::rocsyn::verilog::attribute [dict get $pins A] capacitance]}
        if {![number $value] || $value <= 0} {error "$what: pin A has no ${edge}_capacitance or capacitance, but '$value'"}
        dict set loads $edge [expr {4 * $value * $capacitance}]
    }
    set timing [::rocsyn::verilog::timing "$what has" [dict get $pins Y] A combinational]
    if {[::rocsyn::verilog::attribute $timing timing_sense] ne "negative_unate"} {
        error "$what: Y is [::rocsyn::verilog::attribute $timing timing_sense] to A, not negative_unate"
    }

    set templates {}
    foreach template [::rocsyn::verilog::children $library lu_table_template] {
        dict set templates [lindex [dict get $template names] 0] $template
    }
    set tables {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $kind [fo4_table $timing $kind $templates [list $time $capacitance] $what]
    }

    # Slew on A at the fixed point of the chain
    # The input index is in library slew, so it is scaled to the bench's 20 to 80 % as well.
    set points [lmap point [dict get $tables fall_transition slew] {expr {$point * [dict get $ramp fall]}}]
    set start [lindex $points 0]
    foreach point $points {
        if {abs($point - $fo4_start) < abs($start - $fo4_start)} {set start $point}
    }
    set slews [list rise $start fall $start]
    for {set step 0} {$step < $fo4_steps} {incr step} {
        set next {}
        foreach edge {rise fall} other {fall rise} {
            set library_slew [expr {[dict get $slews $other] / [dict get $ramp $other]}]
            set value [fo4_lookup [dict get $tables ${edge}_transition] $library_slew [dict get $loads $edge] $what]
            dict set next $edge [expr {$value * [dict get $ramp $edge]}]
        }
        set slews $next
    }

    # Delays
    # Y rising follows A falling, whose slew is the falling output of the stage before.
    set result [dict create load_rise_ff [dict get $loads rise] load_fall_ff [dict get $loads fall] \
        slew_rise_ps [dict get $slews rise] slew_fall_ps [dict get $slews fall]]
    foreach edge {rise fall} other {fall rise} {
        set library_slew [expr {[dict get $slews $other] / [dict get $ramp $other]}]
        dict set result ${edge}_ps [fo4_lookup [dict get $tables cell_$edge] $library_slew [dict get $loads $edge] $what]
    }
    return $result
}

# CROSS-CHECK OF THE FO4 DELAYS
# Both FO4 edges of both inverters at tt against the estimate from each
# one's tt Liberty. The kit has no Liberty at our ss corner, so ss is not
# compared. Each figure must lie within the FO4 band of its estimate, so a
# factor of 2 either way falls outside. A swap of rise and fall is caught
# only when the two edges of a cell differ by more than the band allows,
# which they do not in either inverter at tt (69.1 against 76.5 ps in ours,
# 60.5 against 67.7 ps in the kit's). A swap of our figures with the kit's
# is caught for the same reason only when the cells differ that much.
# Returns a line a figure, or fails naming every figure outside.
proc ::rocsyn::compare::fo4_check {values ours kit {lefs ""} {manifest ""}} {
    variable inverters
    variable fo4_band
    if {$manifest ne "" && [dict get $inverters ours] ni [lmap row $manifest {lindex $row 0}]} {
        return [list "[dict get $inverters ours] is not in the manifest, so the FO4 delays have nothing to compare"]
    }
    set figures [figures $values $lefs]
    set lines {}
    set outside {}
    foreach {key cell} $inverters {
        set estimate [fo4_liberty [dict get [list ours $ours kit $kit] $key] $cell]
        foreach edge {rise fall} other {fall rise} {
            set bench [dict get $figures tt inv_fo4_${edge}_ps $cell]
            set hand [dict get $estimate ${edge}_ps]
            set ratio [expr {$bench / $hand}]
            set line [format "%s FO4 %s at tt: bench %.2f ps, Liberty %.2f ps at %.2f ps slew and %.3f fF load, ratio %.3f" \
                $cell $edge $bench $hand [dict get $estimate slew_${other}_ps] [dict get $estimate load_${edge}_ff] $ratio]
            if {$ratio <= [lindex $fo4_band 0] || $ratio >= [lindex $fo4_band 1]} {
                lappend outside [row_name compare_inv $key fo4_${edge}_ps]
                append line ", outside [join $fo4_band { to }]"
            }
            lappend lines $line
        }
    }
    if {[llength $outside]} {
        error "rocsyn::compare: FO4 delay of [join $outside { and }] at tt out of [join $fo4_band { to }] times the Liberty estimate\n  [join $lines "\n  "]"
    }
    return $lines
}
