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
