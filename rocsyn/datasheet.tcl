if {![namespace exists ::rocsyn::compare]} {
    source [file join [file dirname [file normalize [info script]]] compare.tcl]
}
if {![namespace exists ::rocsyn::constraints]} {
    source [file join [file dirname [file normalize [info script]]] constraints.tcl]
}

namespace eval ::rocsyn::datasheet {
    variable library rocsyn_dense
    variable corners {tt mos_tt ss mos_ss}    ;# corner and its section of the kit's model library
    variable site DenseSite
    variable site_width 0.48    ;# um
    variable row_height 2.94    ;# um
    variable tap_pitch 30       ;# um
    variable lef ""             ;# the library LEF, set by rocsyn::views
    variable state IQ           ;# state of a flip-flop's Verilog model
    variable scales {ps 1e12 fF 1e15 fJ 1e15 pW 1e12 um2 1 ns 1e9 us 1e6}
    variable counter_rows {
        ripple16_fmax {fmax_ghz GHz}
        ripple16_energy {energy_fj fJ}
        ripple16_recheck {recheck_pass {}}
        ripple16_above {above_pass {}}
    }    ;# spec row of signoff, figure of the ripple16 bench and its unit
    variable toggle_rows {
        toggle_low {low_mhz MHz}
        toggle_low_recheck {low_recheck_pass {}}
        toggle_low_below {low_below_pass {}}
        toggle_high {high_ghz GHz}
        toggle_high_recheck {high_recheck_pass {}}
        toggle_high_above {high_above_pass {}}
        toggle_rise {rise_ns ns}
        toggle_rise_recheck {rise_recheck_pass {}}
        toggle_rise_above {rise_above_pass {}}
        toggle_fall {fall_ns ns}
        toggle_fall_recheck {fall_recheck_pass {}}
        toggle_fall_above {fall_above_pass {}}
        toggle_stopped {stopped_runs count}
    }    ;# spec row of signoff, figure of the toggle_search bench and its unit
}

# The text is put together in memory and written only when every figure of
# every cell and corner has been found, so a failure leaves no file. Sizes and
# pins come from the library LEF that the variable lef names. With
# -counter, -toggle, -compare and -constraints, the figures of the ripple
# counter, of the toggle searches, of the comparison with the kit's flip-flop
# and of both flip-flops' setup and hold are read from the values.csv that
# signoff sim leaves, and a missing file is reported as not simulated.
proc ::rocsyn::datasheet::write {path cells results args} {
    variable corners
    variable lef
    file delete $path
    set studies {}
    set pairs [expr {[llength $args] % 2 ? [list - {*}$args] : $args}]
    foreach {option csv} $pairs {
        if {$option ni {-counter -toggle -compare -constraints} || [dict exists $studies $option]} {
            error "rocsyn::datasheet: expected path cells results ?-counter csv? ?-toggle csv? ?-compare csv? ?-constraints csv?, got '$args' after the results"
        }
        dict set studies $option $csv
    }
    if {![llength $cells]} {error "rocsyn::datasheet: no cells given"}
    foreach corner [dict keys $results] {
        if {![dict exists $corners $corner]} {
            error "rocsyn::datasheet: results for corner $corner, which the datasheet does not cover ([join [dict keys $corners] { and }])"
        }
    }
    foreach corner [dict keys $corners] {
        if {![dict exists $results $corner]} {error "rocsyn::datasheet: no results for corner $corner"}
    }
    foreach cell $cells {
        foreach field {name kind logic ports directions} {
            if {![dict exists $cell $field]} {error "rocsyn::datasheet: cell '$cell' has no $field"}
        }
        set name [dict get $cell name]
        foreach corner [dict keys $corners] {
            if {![dict exists $results $corner $name]} {
                error "rocsyn::datasheet $name: no results at corner $corner ([source_file $corner $name])"
            }
        }
    }

    if {$lef eq ""} {error "rocsyn::datasheet: no library LEF given (rocsyn::datasheet::lef)"}
    set physical [::rocsyn::library_lef::macros $lef]
    check_site $physical

    set figures {}
    set tables {}
    dict for {option csv} $studies {
        dict set figures $option [[string range $option 1 end] $csv]
        if {[dict size [dict get $figures $option]]} {lappend tables $csv}
    }

    set lines [introduction $cells $results]
    if {[llength $tables]} {
        lset lines 0 [string map [list ", made by make views." ", made by make views, and from [join $tables { and }], made by make study."] [lindex $lines 0]]
    }
    foreach cell $cells {
        lappend lines "" {*}[section $cell $results $physical]
    }
    lappend lines "" {*}[openroad_section]
    if {[dict exists $figures -counter]} {
        lappend lines "" {*}[counter_section [dict get $figures -counter]]
    }
    if {[dict exists $figures -toggle]} {
        lappend lines "" {*}[toggle_section [dict get $figures -toggle]]
    }
    if {[dict exists $figures -compare]} {
        lappend lines "" {*}[compare_section [dict get $figures -compare]]
    }
    if {[dict exists $figures -constraints]} {
        lappend lines "" {*}[constraints_section [dict get $figures -constraints]]
    }

    return [::rocsyn::write_whole $path "[join $lines \n]\n"]
}

# INTRODUCTION
proc ::rocsyn::datasheet::introduction {cells results} {
    variable library
    variable corners
    variable site
    variable site_width
    variable row_height
    set names [dict keys $corners]
    set libraries [lmap corner $names {string cat lib/ $library _ $corner .lib}]
    set char [lmap corner $names {string cat build/char/ $corner /CELL.txt}]
    set lines [list "<!-- Generated by rocsyn::datasheet::write from [join $char { and }], the results behind [join $libraries { and }], and from lef/$library.lef, made by make views. Do not edit. -->"]
    lappend lines "# $library" ""
    lappend lines "$library is a library of standard cells for IHP SG13G2 on dense rows $row_height um high, with the site $site, $site_width um wide. The timing, capacitance, energy and leakage figures were simulated in ngspice on the netlists that signoff extracts from the layouts, with the models of the kit's [join [dict values $corners] { and }] sections. The same results make the Liberty files [join $libraries { and }]." ""
    lappend lines "| corner | models | supply (V) | temperature (C) |" "|---|---|---|---|"
    dict for {corner section} $corners {
        lassign [conditions $cells $results $corner] vdd temp
        lappend lines "| $corner | $section | [format %g $vdd] | [format %g $temp] |"
    }
    lappend lines "" "Delays run from 50% to 50% of the supply and transitions from 20% to 80%. Times are given in ps, capacitances in fF, energies in fJ, leakage in pW and areas in um2, to three significant digits."
    return $lines
}

# The supply and temperature of a corner, which every cell must share.
proc ::rocsyn::datasheet::conditions {cells results corner} {
    set found {}
    foreach cell $cells {
        set name [dict get $cell name]
        set values [list [figure $results $corner $name vdd] [figure $results $corner $name temp]]
        if {$found eq ""} {
            set found $values
            set first $name
        } elseif {[lindex $values 0] != [lindex $found 0] || [lindex $values 1] != [lindex $found 1]} {
            lassign [lmap value [concat $values $found] {format %g $value}] vdd temp first_vdd first_temp
            error "rocsyn::datasheet $name: corner $corner is at $vdd V and $temp C, but $first at $first_vdd V and $first_temp C"
        }
    }
    return $found
}

# SECTION OF ONE CELL
proc ::rocsyn::datasheet::section {cell results physical} {
    variable tap_pitch
    set name [dict get $cell name]
    set logic [dict get $cell logic]
    set lines [list "## $name" ""]
    switch [lindex $logic 0] {
        comb {
            set equations [lmap {output function} [lindex $logic 1] {string cat "`$output = $function`"}]
            lappend lines "Combinational logic, [join $equations {, }]." ""
        }
        dff {
            set pins [pins $cell]
            lassign [lmap role {data clock output} {dict get $pins $role}] data clock output
            lappend lines "Rising-edge D flip-flop without reset. $output takes the value of $data at each rising edge of $clock." ""
        }
        none {
            switch [dict get $cell kind] {
                tap {
                    lappend lines "Well tap, which ties the n-well to VDD and the substrate to VSS. Every row needs a tap at both ends and at most $tap_pitch um between the centres of neighbouring taps (see Using the library in OpenROAD)." ""
                }
                fill {
                    lappend lines "Filler, which contains no devices and closes a gap in a row with its rails, well and implant." ""
                }
                default {
                    error "rocsyn::datasheet $name: a [dict get $cell kind] cell must have logic, not none"
                }
            }
        }
        default {
            error "rocsyn::datasheet $name: unknown logic '$logic'"
        }
    }
    lappend lines {*}[size_table $cell $results $physical] "" {*}[pin_table $cell $results $physical]
    if {[lindex $logic 0] eq "none"} {return $lines}

    if {[lindex $logic 0] eq "comb"} {
        lappend lines "" {*}[comb_table $cell $results]
    } else {
        lappend lines "" {*}[dff_table $cell $results]
    }
    lappend lines "" {*}[instance $cell]
    return $lines
}

proc ::rocsyn::datasheet::area {cell results} {
    variable corners
    set name [dict get $cell name]
    set area ""
    foreach corner [dict keys $corners] {
        set value [figure $results $corner $name $name/area]
        if {$area eq ""} {
            set area $value
            set first $corner
        } elseif {$value != $area} {
            error "rocsyn::datasheet $name: $name/area is $area um2 at corner $first but $value um2 at corner $corner"
        }
    }
    return $area
}

# SIZE AND PINS
# The library's site must be the one of the template that views loaded.
proc ::rocsyn::datasheet::check_site {physical} {
    variable site
    variable site_width
    variable row_height
    set file [dict get $physical file]
    set found [dict get $physical site]
    if {$found ne $site} {error "rocsyn::datasheet: $file defines SITE $found, not $site"}
    set width [dict get $physical width]
    set height [dict get $physical height]
    if {abs($width - $site_width) > 1e-6 || abs($height - $row_height) > 1e-6} {
        error "rocsyn::datasheet: $file gives SITE $site a size of [format %g $width] x [format %g $height] um, not $site_width x $row_height um"
    }
}

proc ::rocsyn::datasheet::macro {name physical} {
    if {![dict exists $physical macros $name]} {
        error "rocsyn::datasheet $name: [dict get $physical file] has no MACRO $name"
    }
    return [dict get $physical macros $name]
}

# The LEF size must give the area that the results were made with, which
# catches a LEF of another build.
proc ::rocsyn::datasheet::size_table {cell results physical} {
    variable site_width
    variable row_height
    set name [dict get $cell name]
    set file [dict get $physical file]
    set macro [macro $name $physical]
    set width [dict get $macro width]
    set height [dict get $macro height]
    set sites [expr {round($width / $site_width)}]
    if {$sites < 1 || abs($sites * $site_width - $width) > 1e-6} {
        error "rocsyn::datasheet $name: MACRO $name in $file is [format %g $width] um wide, not a whole number of $site_width um sites"
    }
    if {abs($height - $row_height) > 1e-6} {
        error "rocsyn::datasheet $name: MACRO $name in $file is [format %g $height] um high, not $row_height um"
    }
    set area [area $cell $results]
    if {abs($width * $height - $area) > 1e-6} {
        error "rocsyn::datasheet $name: MACRO $name in $file is [format %g $width] x [format %g $height] um, but $name/area is $area um2"
    }
    return [list "| width (um) | height (um) | sites | area (um2) |" "|---|---|---|---|" \
        "| [format %g $width] | [format %g $height] | $sites | [scaled $area um2] |"]
}

# Every port is a pin of the LEF with the same direction, and the LEF has
# no other pin. A cell with logic adds the input capacitance and the largest
# load of each output at every corner.
proc ::rocsyn::datasheet::pin_table {cell results physical} {
    variable corners
    variable library
    set name [dict get $cell name]
    set names [dict keys $corners]
    set pins [dict get [macro $name $physical] pins]
    set ports [dict get $cell ports]
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} {error "rocsyn::datasheet $name: [dict get $physical file] has PIN $pin, which is not a port of $name"}
    }
    set logic [expr {[lindex [dict get $cell logic] 0] ne "none"}]

    set header "| pin | direction | layers |"
    if {$logic} {
        append header [join [lmap corner $names {string cat " capacitance at $corner (fF) |"}] {}]
        append header [join [lmap corner $names {string cat " largest load at $corner (fF) |"}] {}]
    }
    set lines [list $header "|---|---|---|[string repeat ---| [expr {$logic ? 2 * [llength $names] : 0}]]"]
    foreach port $ports {
        set direction [direction $cell $port]
        set row "| $port | $direction | [join [pin_layers $name $port $direction $pins [dict get $physical file]] {, }] |"
        if {$logic} {
            foreach corner $names {
                if {$direction eq "input"} {
                    set rise [figure $results $corner $name $name/$port/capacitance/rise]
                    set fall [figure $results $corner $name $name/$port/capacitance/fall]
                    append row " [scaled [expr {($rise + $fall) / 2.0}] fF] |"
                } else {
                    append row " - |"
                }
            }
            foreach corner $names {
                if {$direction eq "output"} {
                    append row " [scaled [largest_load $name $results $corner] fF] |"
                } else {
                    append row " - |"
                }
            }
        }
        lappend lines $row
    }

    set notes [list "Sizes, pins and layers are those of lef/$library.lef."]
    if {$logic} {
        lappend notes "Input capacitance is the mean of the rising and falling values. The largest load of an output is the last load of the Liberty tables, which the Liberty gives as its max_capacitance, because the tables are not extrapolated. [made]"
    } else {
        lappend notes "Made by `make views`."
    }
    lappend lines "" [join $notes " "]
    return $lines
}

proc ::rocsyn::datasheet::pin_layers {name port direction pins file} {
    if {![dict exists $pins $port]} {error "rocsyn::datasheet $name: $file has no PIN $port"}
    set pin [dict get $pins $port]
    set wanted [dict get {input INPUT output OUTPUT inout INOUT power INOUT ground INOUT} $direction]
    if {[dict get $pin direction] ne $wanted} {
        error "rocsyn::datasheet $name: PIN $port in $file has DIRECTION [dict get $pin direction], but the port's direction is $direction"
    }
    set use [dict get $pin use]
    if {($direction eq "power") != ($use eq "POWER") || ($direction eq "ground") != ($use eq "GROUND")} {
        error "rocsyn::datasheet $name: PIN $port in $file has USE [expr {$use eq "" ? "none" : $use}], but the port is a [expr {$direction in {power ground} ? $direction : "signal"}] pin"
    }
    return [dict get $pin layers]
}

proc ::rocsyn::datasheet::direction {cell port} {
    set name [dict get $cell name]
    set directions [dict get $cell directions]
    if {![dict exists $directions $port]} {error "rocsyn::datasheet $name: port $port has no direction"}
    set direction [dict get $directions $port]
    switch -- $direction {
        I {return input}
        O {return output}
        B {
            switch -- $port {
                VDD {return power}
                VSS {return ground}
                default {return inout}
            }
        }
    }
    error "rocsyn::datasheet $name: port $port has direction '$direction' (I, O or B)"
}

proc ::rocsyn::datasheet::inputs {cell} {
    return [lmap port [dict get $cell ports] {
        if {[direction $cell $port] ne "input"} continue
        set port
    }]
}

proc ::rocsyn::datasheet::outputs {cell} {
    set name [dict get $cell name]
    set outputs [dict keys [lindex [dict get $cell logic] 1]]
    if {![llength $outputs]} {error "rocsyn::datasheet $name: comb logic names no output"}
    foreach output $outputs {
        if {$output ni [dict get $cell ports] || [direction $cell $output] ne "output"} {
            error "rocsyn::datasheet $name: logic output $output is not an output port"
        }
    }
    return $outputs
}

# The data, clock and output pins of a flip-flop.
proc ::rocsyn::datasheet::pins {cell} {
    set name [dict get $cell name]
    set pins [lindex [dict get $cell logic] 1]
    foreach {role wanted} {data input clock input output output} {
        if {![dict exists $pins $role]} {error "rocsyn::datasheet $name: dff logic names no $role pin"}
        set port [dict get $pins $role]
        if {$port ni [dict get $cell ports] || [direction $cell $port] ne $wanted} {
            error "rocsyn::datasheet $name: $role pin $port is not an $wanted port"
        }
    }
    return $pins
}

# FIGURES
proc ::rocsyn::datasheet::comb_table {cell results} {
    variable corners
    set name [dict get $cell name]
    set rows {}
    set arcs 0
    foreach output [outputs $cell] {
        foreach input [inputs $cell] {
            set arc $name/$input/$output
            lappend rows \
                [list "delay $input to $output, $output rising (ps)" $arc/cell_rise/1/1 ps] \
                [list "delay $input to $output, $output falling (ps)" $arc/cell_fall/1/1 ps] \
                [list "transition of $output rising, from $input (ps)" $arc/rise_transition/1/1 ps] \
                [list "transition of $output falling, from $input (ps)" $arc/fall_transition/1/1 ps] \
                [list "internal energy $input to $output, rise plus fall (fJ)" [list $arc/rise_energy/1/1 $arc/fall_energy/1/1] fJ]
            incr arcs
        }
    }
    set lines [table $name $rows $results]
    foreach corner [dict keys $corners] {
        set read [states $results $corner $name leakage_read]
        if {[llength $read]} {
            error "rocsyn::datasheet $name: $name/leakage_read/[lindex $read 0] at corner $corner, but the leakage of a combinational cell is its DC operating point ([source_file $corner $name])"
        }
    }
    set notes {}
    if {$arcs} {
        lassign [table_point $name $results] slew load
        lappend notes "Delays, transitions and energies are given at an input slew of $slew ps and a load of $load fF (point (1,1) of the Liberty tables). The energy leaves out leakage and the charge of the load."
    }
    lappend notes "Leakage is the DC operating point in each input state." [made]
    lappend lines "" [join $notes " "]
    return $lines
}

proc ::rocsyn::datasheet::dff_table {cell results} {
    set name [dict get $cell name]
    set pins [pins $cell]
    set data [dict get $pins data]
    set clock [dict get $pins clock]
    set output [dict get $pins output]
    set arc $name/$clock/$output
    set rows [list \
        [list "$clock to $output, $output rising (ps)" $arc/cell_rise/1/1 ps] \
        [list "$clock to $output, $output falling (ps)" $arc/cell_fall/1/1 ps] \
        [list "setup, $data rising (ps)" $name/$data/setup_rising/rise ps] \
        [list "setup, $data falling (ps)" $name/$data/setup_rising/fall ps] \
        [list "hold, $data rising (ps)" $name/$data/hold_rising/rise ps] \
        [list "hold, $data falling (ps)" $name/$data/hold_rising/fall ps] \
        [list "minimum pulse width, $clock high (ps)" $name/$clock/min_pulse_width/high ps] \
        [list "minimum pulse width, $clock low (ps)" $name/$clock/min_pulse_width/low ps] \
        [list "largest $clock transition (ps)" {} ps [list ::rocsyn::datasheet::clock_limit $clock]]]
    set words [dict create 00 "$data and $output low" 01 "$data low and $output high" \
        10 "$data high and $output low" 11 "$data and $output high"]
    foreach {edge label states} {rise rising {00 11} fall falling {00 01 10 11}} {
        foreach state $states {
            lappend rows [list "energy of a $label $clock edge, [dict get $words $state] (fJ)" $name/$clock/energy/$edge/1/$state fJ]
        }
    }
    set lines [table $name $rows $results]
    lassign [table_point $name $results] slew load
    set constraint [constraint_slew $name $results]
    lappend lines "" "$clock to $output is given at a $clock slew of $slew ps and a load of $load fF (point (1,1) of the Liberty tables), and the clock energies at the same slew in the state of $data and $output named. The clock energies are the Liberty's internal power of $clock, which has a `when` for each state of $data and $output, and leave out the charge of the $clock pin capacitance, which the clock's driver supplies. A rising edge with $data unlike $output changes $output, and its energy is counted in the internal power of $output related to $clock, so the groups of $clock give 0 for it. A falling edge with $data unlike $output was read after the rising edge that stored $output, as in a divider, with $data changed in the high phase between them, and the energy of that $data edge is not counted. A falling edge with $data equal to $output was read after a rising edge that left $output unchanged. Setup, hold and pulse width were found with a slew of $constraint ps on $data and $clock, each as the least value at which $output takes its new value with a clock-to-$output delay within 10% of the relaxed one and stays within 10% of its rail to the end of the phase. [transition_note $cell $results]"
    lappend lines "" "Leakage is read in each held state. The state of $clock, $data and the stored $output is clocked in and every input is then held. The power of the supply and the inputs is averaged over doubling windows after the inputs stop (1 to 2 ns, 2 to 4 ns and so on) and read in the first window from which none of the next three falls by more than 2%, with $output within 10% of its rail to their end. The power falls while the currents of the last edges die away and rises again as a held node droops, so a clock stopped for much longer than its window draws more. The table gives each state with the start of its window. [made]"
    lappend lines "" {*}[reading_table $name $results]
    return $lines
}

proc ::rocsyn::datasheet::transition_note {cell results} {
    variable corners
    set name [dict get $cell name]
    set pins [pins $cell]
    set clock [dict get $pins clock]
    set output [dict get $pins output]
    if {![info exists ::rocsyn::char::slowest]} {
        error "rocsyn::datasheet $name: the characteriser's slowest clock edge (rocsyn::char::slowest) is not loaded"
    }
    set slowest $::rocsyn::char::slowest
    set ends {}
    set found {}
    set searched 1
    foreach corner [dict keys $corners] {
        dict set ends $corner [lindex [index_values $name $results $corner index/slew] end]
        set value [figure $results $corner $name $name/$clock/max_transition]
        dict set found $corner $value
        if {$value < $slowest} {set searched 0}
    }
    set trial [expr {$searched ? "the slowest it tries" : "in a search that ends at [scaled $slowest ps] ps"}]
    return "The largest $clock transition is the max_transition of $clock in the Liberty, the smaller of the last slew of the tables ([across $ends ps]) and the slowest $clock edge with which $output still took both values in the characteriser's trial ([across $found ps], $trial). The tables are not extrapolated beyond their last slew, and the slowest clock edges with which the cell still toggles are study figures."
}

# A figure of every corner, as one value when the corners share it.
proc ::rocsyn::datasheet::across {values unit} {
    set texts [lmap {corner value} $values {scaled $value $unit}]
    if {[llength [lsort -unique $texts]] == 1} {
        return "[lindex $texts 0] $unit at [join [dict keys $values] { and }]"
    }
    return [join [lmap {corner value} $values text $texts {string cat "$text $unit at $corner"}] " and "]
}

# The start of the reading windows of a flip-flop's held-state leakage, from
# the least to the greatest at each corner, in us once the greatest reaches
# 1 us. Every leakage state needs its reading time, and a reading time needs
# its state.
# Leakage of each held state with the start of its reading window, a time
# below 1 us in ns and any other in us.
proc ::rocsyn::datasheet::reading_table {name results} {
    variable corners
    set names [dict keys $corners]
    foreach corner $names {reading_times $results $corner $name}
    set header "| state |"
    foreach corner $names {append header " leakage at $corner (pW) | window from, at $corner |"}
    set lines [list $header "|---|[string repeat ---| [expr {2 * [llength $names]}]]"]
    foreach state [states $results [lindex $names 0] $name leakage] {
        set row "| `$state` |"
        foreach corner $names {
            set power [figure $results $corner $name $name/leakage/$state]
            set start [figure $results $corner $name $name/leakage_read/$state]
            set unit [expr {$start < 1e-6 ? "ns" : "us"}]
            append row " [scaled $power pW] | [scaled $start $unit] $unit |"
        }
        lappend lines $row
    }
    return $lines
}

proc ::rocsyn::datasheet::reading_times {results corner name} {
    set states [states $results $corner $name leakage]
    set read [states $results $corner $name leakage_read]
    if {![llength $states]} {
        error "rocsyn::datasheet $name: no $name/leakage/WHEN at corner $corner ([source_file $corner $name])"
    }
    foreach state $states {
        if {$state ni $read} {
            error "rocsyn::datasheet $name: no $name/leakage_read/$state at corner $corner ([source_file $corner $name])"
        }
    }
    foreach state $read {
        if {$state ni $states} {
            error "rocsyn::datasheet $name: $name/leakage_read/$state at corner $corner has no $name/leakage/$state ([source_file $corner $name])"
        }
    }
    set least ""
    set greatest ""
    foreach state $states {
        set value [figure $results $corner $name $name/leakage_read/$state]
        if {$value <= 0} {
            error "rocsyn::datasheet $name: $name/leakage_read/$state at corner $corner is $value s, and a reading starts after the inputs stop ([source_file $corner $name])"
        }
        if {$least eq "" || $value < $least} {set least $value}
        if {$greatest eq "" || $value > $greatest} {set greatest $value}
    }
    return [list $least $greatest]
}

# The states of a cell's keys NAME/KIND/WHEN, in sorted order.
proc ::rocsyn::datasheet::states {results corner name kind} {
    set prefix $name/$kind/
    return [lsort [lmap key [dict keys [dict get $results $corner $name]] {
        if {![string match $prefix* $key]} continue
        string range $key [string length $prefix] end
    }]]
}

# A table with one column per corner. A row is a label, a key (or a list of
# keys whose values are added) and a unit, or a label, no key, a unit and a
# command that gives the value from results, corner and cell. Leakage closes
# every table.
proc ::rocsyn::datasheet::table {name rows results} {
    variable corners
    set names [dict keys $corners]
    set lines [list "| figure |[join [lmap corner $names {string cat " $corner |"}] {}]"]
    lappend lines "|---|[string repeat ---| [llength $names]]"
    foreach row $rows {
        lassign $row label keys unit command
        set line "| $label |"
        foreach corner $names {
            set sum 0.0
            foreach key $keys {
                set sum [expr {$sum + [figure $results $corner $name $key]}]
            }
            if {$command ne ""} {set sum [{*}$command $results $corner $name]}
            append line " [scaled $sum $unit] |"
        }
        lappend lines $line
    }
    set mean "| leakage, mean of the states (pW) |"
    set greatest "| leakage, greatest state (pW) |"
    foreach corner $names {
        lassign [leakage $results $corner $name] average worst state
        append mean " [scaled $average pW] |"
        append greatest " [scaled $worst pW] (`[string map {| \\|} $state]`) |"
    }
    lappend lines $mean $greatest
    return $lines
}

# Mean and greatest leakage of a cell at one corner, and the state of the
# greatest. States are taken in sorted order, so the first of equal values
# wins whatever the order of the results file.
proc ::rocsyn::datasheet::leakage {results corner name} {
    set prefix $name/leakage/
    set states [states $results $corner $name leakage]
    if {![llength $states]} {
        error "rocsyn::datasheet $name: no ${prefix}WHEN at corner $corner ([source_file $corner $name])"
    }
    set sum 0.0
    set worst ""
    foreach state $states {
        set value [figure $results $corner $name $prefix$state]
        set sum [expr {$sum + $value}]
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set greatest $state
        }
    }
    return [list [expr {$sum / [llength $states]}] $worst $greatest]
}

# The values of a table index, which must rise, so that the last is the
# greatest as the Liberty takes it.
proc ::rocsyn::datasheet::index_values {name results corner key} {
    if {![dict exists $results $corner $name $key]} {
        error "rocsyn::datasheet $name: no $key at corner $corner ([source_file $corner $name])"
    }
    set values [dict get $results $corner $name $key]
    if {![llength $values]} {
        error "rocsyn::datasheet $name: $key at corner $corner has no values ([source_file $corner $name])"
    }
    set last ""
    foreach value $values {
        if {![number $value] || $value <= 0} {
            error "rocsyn::datasheet $name: $key at corner $corner holds '$value', not a positive number ([source_file $corner $name])"
        }
        if {$last ne "" && $value <= $last} {
            error "rocsyn::datasheet $name: $key at corner $corner does not rise: $last before $value ([source_file $corner $name])"
        }
        set last $value
    }
    return $values
}

proc ::rocsyn::datasheet::largest_load {name results corner} {
    return [lindex [index_values $name $results $corner index/load] end]
}

# The largest clock transition as the Liberty states it: the characteriser's
# limit, or the last slew of the tables when that is smaller.
proc ::rocsyn::datasheet::clock_limit {clock results corner name} {
    set found [figure $results $corner $name $name/$clock/max_transition]
    if {$found <= 0} {
        error "rocsyn::datasheet $name: $name/$clock/max_transition at corner $corner is $found, and only a positive value is a result ([source_file $corner $name])"
    }
    set last [lindex [index_values $name $results $corner index/slew] end]
    return [expr {min($found, $last)}]
}

# Slew and load of table point (1,1), in ps and fF. Corners are compared at
# one point, so every corner must share it.
proc ::rocsyn::datasheet::table_point {name results} {
    return [list [shared_index $name $results index/slew 1 ps] [shared_index $name $results index/load 1 fF]]
}

proc ::rocsyn::datasheet::constraint_slew {name results} {
    return [shared_index $name $results index/constraint_slew 0 ps]
}

proc ::rocsyn::datasheet::shared_index {name results key position unit} {
    variable corners
    set found ""
    foreach corner [dict keys $corners] {
        if {![dict exists $results $corner $name $key]} {
            error "rocsyn::datasheet $name: no $key at corner $corner ([source_file $corner $name])"
        }
        set values [dict get $results $corner $name $key]
        if {[llength $values] <= $position} {
            error "rocsyn::datasheet $name: $key at corner $corner has [llength $values] values, and point $position is needed ([source_file $corner $name])"
        }
        set value [lindex $values $position]
        if {![number $value]} {
            error "rocsyn::datasheet $name: $key at corner $corner is not a number: '$value' ([source_file $corner $name])"
        }
        if {$found eq ""} {
            set found $value
            set first $corner
        } elseif {$value != $found} {
            error "rocsyn::datasheet $name: point $position of $key is $found at corner $first but $value at corner $corner"
        }
    }
    return [scaled $found $unit]
}

# VERILOG
# The module and its ports are those that rocsyn::verilog writes, every port
# but the supplies in the order of the cell.
proc ::rocsyn::datasheet::instance {cell} {
    variable library
    variable state
    set name [dict get $cell name]
    set signals [lmap port [dict get $cell ports] {
        if {[direction $cell $port] in {power ground}} continue
        set port
    }]
    set connections [join [lmap port $signals {string cat .$port ( [string tolower $port] )}] ", "]
    set lines [list "An instance in Verilog, with the module of verilog/$library.v:" "" "```verilog" "$name u0 ($connections);" "```"]
    if {[lindex [dict get $cell logic] 0] ne "dff"} {return $lines}

    set pins [pins $cell]
    lassign [lmap role {data clock output} {dict get $pins $role}] data clock output
    lappend lines "" "$name has no reset. In silicon $output can come up at either level, and it takes a defined level only at the first rising edge of $clock. In the Verilog model the state $state starts as x, so $output is x until a rising edge of $clock stores a known $data. A ripple divider needs no reset to divide, because each of its states is one of its counts, but the phase of its output is unknown. Its simulation must set $state of each stage at time zero (for example `initial dut.u0.$state = 1'b0;` in the testbench), because with an inverter from $output to $data the x would never clear."
    return $lines
}

# OPENROAD
# The steps of block/route.tcl, which CI runs for every block.
proc ::rocsyn::datasheet::openroad_section {} {
    variable library
    variable site
    variable site_width
    variable row_height
    variable tap_pitch
    set distance [format %g [expr {$tap_pitch / 2.0}]]
    set offset [format %g [expr {$site_width / 2.0}]]
    set lines [list "## Using the library in OpenROAD" ""]
    lappend lines "Our blocks are placed and routed by block/route.tcl, a short OpenROAD script, and another design can use the library in the same way. Its steps are these:" ""
    lappend lines \
        "- Read the kit's technology LEF (`\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`), then lef/$library.lef, which defines the site and every cell, and the Liberty of the corner to be timed (lib/${library}_tt.lib or lib/${library}_ss.lib). block/route.tcl reads the tt file." \
        "- Make the rows with `initialize_floorplan -site $site`. The site is $site_width x $row_height um with symmetry Y, and the rows are flipped alternately so that neighbours share a rail and the n-well." \
        "- Make the tracks of Metal1 to Metal5 on the cells' grid with `make_tracks LAYER -x_offset $offset -x_pitch $site_width -y_offset 0.21 -y_pitch 0.42`. The Via1 pads of the pins lie on the Metal2 tracks." \
        "- Place the taps with `tapcell -distance $distance -tapcell_master tap -endcap_master tap`, which puts a tap at both ends of every row and between them as described below." \
        "- Connect the Metal1 rails, 0.26 um wide, with `add_pdn_stripe -layer Metal1 -width 0.26 -followpins`, and connect them to straps on Metal4. The via stack of a strap lands a Metal2 pad on the rail, closer than M2.b to any Metal2 that a cell has beside the rail, so block/route.tcl keeps cells out of one site on either side of an inner strap's centre with a placement blockage." \
        "- Route the signals on Metal2 to Metal4 (`set_routing_layers -signal Metal2-Metal4`)." \
        "- After routing, close the gaps of the rows with `filler_placement fill`."
    lappend lines "" "Every row needs a tap at both ends and at most $tap_pitch um between the centres of neighbouring taps, so that every device lies within [format %g [expr {$tap_pitch / 2.0}]] um of a well and substrate tie, inside the 20 um of the kit's latch-up rules LU.a and LU.b. The distance of `tapcell` is the spacing of its checkerboard, so `-distance $distance` puts the taps of one row twice as far apart, rounded down to the site grid, and those of the next row half way between. The bottom and top rows get a tap at every step of the distance."
    lappend lines "" "The library has no buffer yet, so a block is built without the resizer and without clock tree synthesis."
    lappend lines "" "The kit's sg13g2_stdcell cells stand on the site CoreSite, 0.48 x 3.78 um, and ours on $site, $row_height um high. The two kinds of cell never share a row."
    return $lines
}

# RIPPLE COUNTER
# The figures of the ripple16 bench as a dict of corner and figure name, or
# an empty dict when the file does not exist.
proc ::rocsyn::datasheet::counter {path} {
    variable counter_rows
    return [study_figures $path $counter_rows "the ripple counter"]
}

# STUDY TABLES
# Rows of other benches are passed over, but every line must parse. A unit of
# count is a whole number of zero or more and is printed without a unit.
proc ::rocsyn::datasheet::study_figures {path rows subject} {
    variable corners
    if {$path eq ""} {error "rocsyn::datasheet: no values.csv given for $subject"}
    if {![file exists $path]} {return {}}

    set found {}
    foreach entry [::rocsyn::results::study_table $path rocsyn::datasheet] {
        lassign $entry number row corner value unit netlist
        set place "rocsyn::datasheet: $path:$number:"
        if {![dict exists $rows $row]} continue
        lassign [dict get $rows $row] name wanted
        if {![dict exists $corners $corner]} {
            error "$place $row at corner $corner, which the datasheet does not cover ([join [dict keys $corners] { and }])"
        }
        set printed [expr {$wanted eq "count" ? "" : $wanted}]
        if {$unit ne $printed} {
            error "$place $row at corner $corner is in '$unit', not '$printed'"
        }
        if {$netlist ne "layout"} {
            error "$place $row at corner $corner comes from the $netlist netlist, not the layout"
        }
        if {![number $value]} {
            error "$place $row at corner $corner is not a number: '$value'"
        }
        if {$wanted eq "count"} {
            if {$value < 0 || $value != round($value)} {
                error "$place $row at corner $corner is $value, but a count is a whole number of zero or more"
            }
        } elseif {$unit eq "" && $value != 0 && $value != 1} {
            error "$place $row at corner $corner is $value, but a check gives 0 or 1"
        } elseif {$unit ne "" && $value <= 0} {
            error "$place $row at corner $corner is $value $unit, and only a positive value is a result"
        }
        if {[dict exists $found $corner $name]} {
            error "$place $row appears twice at corner $corner"
        }
        dict set found $corner $name $value
    }

    set figures {}
    foreach corner [dict keys $corners] {
        dict for {row entry} $rows {
            set name [lindex $entry 0]
            if {![dict exists $found $corner $name]} {
                error "rocsyn::datasheet: $path has no $row at corner $corner"
            }
            dict set figures $corner $name [dict get $found $corner $name]
        }
    }
    return $figures
}

proc ::rocsyn::datasheet::counter_section {figures} {
    variable corners
    set names [dict keys $corners]
    set lines [list "## Ripple counter" ""]
    if {![dict size $figures]} {
        lappend lines "The divide-by-16 ripple counter has not been simulated yet."
        return $lines
    }

    lappend lines "The divide-by-16 ripple counter is made of four tspc_mdff, each with an inv_1 from Q to D. The first flip-flop is clocked by the input and each of the others by the Q of the one before. The counter was simulated in ngspice on the netlists that signoff extracts from the layouts, with an ideal input clock of 20 ps ramps." ""
    lappend lines "| figure |[join [lmap corner $names {string cat " $corner |"}] {}]"
    lappend lines "|---|[string repeat ---| [llength $names]]"
    foreach {label name} {
        "highest input frequency (GHz)" fmax_ghz
        "energy per input cycle (fJ)" energy_fj
    } {
        lappend lines "| $label |[join [lmap corner $names {string cat " [significant [dict get $figures $corner $name]] |"}] {}]"
    }
    foreach {label name} {
        "divides by 16 at the highest frequency" recheck_pass
        "divides by 16 one search step above" above_pass
    } {
        lappend lines "| $label |[join [lmap corner $names {string cat " [expr {[dict get $figures $corner $name] == 1 ? {yes} : {no}}] |"}] {}]"
    }
    lappend lines "" "The highest input frequency was found by a log bisection of eight steps between 0.25 and 8 GHz, so the limit lies less than 1.4% above it. A frequency passes when, after one output period in which the counter leaves the state of the DC point, every Q rises through half the supply exactly as often as the input divided by 2, 4, 8 and 16 gives, and crosses 90% and 10% of the supply as often. The energy is the charge drawn from VDD over two output periods at the highest frequency, times VDD and divided by the 32 input cycles. It leaves out the energy of the input clock. The last two rows repeat the counter over two output periods with a step four times finer than the search, and confirm the search when the counter divides by 16 at the highest frequency and fails one step above it. [made study]"
    return $lines
}

# TOGGLE SEARCHES
# The figures of the toggle_search bench as a dict of corner and figure name,
# or an empty dict when the file does not exist.
proc ::rocsyn::datasheet::toggle {path} {
    variable toggle_rows
    return [study_figures $path $toggle_rows "the toggle searches"]
}

proc ::rocsyn::datasheet::toggle_section {figures} {
    variable corners
    set names [dict keys $corners]
    set lines [list "## Toggle limits of tspc_mdff" ""]
    set ff_failure "At ff and 125 C it fails to toggle cleanly at 1 MHz, because its stored levels decay within half a clock period."
    if {![dict size $figures]} {
        lappend lines "The toggle searches of tspc_mdff have not been simulated yet. $ff_failure"
        return $lines
    }

    lappend lines "tspc_mdff was simulated as a divide-by-2 stage, with an inv_1 from Q to D, in ngspice on the netlists that signoff extracts from the layouts. The clock is ideal, with 20 ps ramps unless its rise or fall time is searched. A clock frequency or ramp is clean when, after one output period that leaves the state of the DC point, Q changes side of half the supply exactly once in every clock period of 16 output periods, crosses 10% and 90% of the supply exactly twice in each, and lies within 10% of a rail just before every rising clock edge. A leak that pulls Q away from its rail and back is caught by the extra crossings. $ff_failure" ""
    lappend lines "| figure |[join [lmap corner $names {string cat " $corner |"}] {}]"
    lappend lines "|---|[string repeat ---| [llength $names]]"
    foreach {label name} {
        "lowest clean toggle frequency (kHz)" low_mhz
        "highest clean toggle frequency (GHz)" high_ghz
        "largest clock rise time at 10 MHz (ns)" rise_ns
        "largest clock fall time at 10 MHz (ns)" fall_ns
    } {
        set scale [expr {$name eq "low_mhz" ? 1000 : 1}]
        lappend lines "| $label |[join [lmap corner $names {string cat " [significant [expr {[dict get $figures $corner $name] * $scale}]] |"}] {}]"
    }
    foreach {label name} {
        "clean at the lowest frequency, second run" low_recheck_pass
        "clean one step below it, second run" low_below_pass
        "clean at the highest frequency, second run" high_recheck_pass
        "clean one step above it, second run" high_above_pass
        "clean at the largest rise time, second run" rise_recheck_pass
        "clean one step above it, second run" rise_above_pass
        "clean at the largest fall time, second run" fall_recheck_pass
        "clean one step above it, second run" fall_above_pass
    } {
        lappend lines "| $label |[join [lmap corner $names {string cat " [expr {[dict get $figures $corner $name] == 1 ? {yes} : {no}}] |"}] {}]"
    }
    lappend lines "| search runs stopped by the simulator |[join [lmap corner $names {string cat " [expr {int([dict get $figures $corner stopped_runs])}] |"}] {}]"
    lappend lines "" "Each figure was found by a log bisection of ten steps, from 200 MHz down to 1 kHz for the lowest frequency, from 0.5 to 16 GHz for the highest, and from 0.02 to 40 ns for each clock ramp, which is a full-swing linear edge (its 20% to 80% slew is 60% of it) while the other edge stays at 20 ps. The search confirms a figure when the second runs, over 32 output periods with a finer step, find the cell clean at the figure and not clean one step beyond it. A \"no\" in the first or a \"yes\" in the second marks a limit that depends on the count of periods judged, and the figure is then no sharper than the band between the two values. A run that the simulator stopped with a timestep too small counts as not clean. [made study]"
    return $lines
}

# COMPARISON WITH THE KIT'S CELLS
# The figures of the compare and compare_inv benches with the LEF areas, as
# rocsyn::compare gives them, and the inverters' widths from the netlist of
# the run, or an empty dict when the file does not exist.
proc ::rocsyn::datasheet::compare {path} {
    if {$path eq ""} {error "rocsyn::datasheet: no values.csv given for the comparison with sg13g2_dfrbp_1"}
    if {![file exists $path]} {return {}}
    set figures [::rocsyn::compare::figures $path]
    dict set figures widths [::rocsyn::compare::inverter_widths $path]
    return $figures
}

proc ::rocsyn::datasheet::compare_section {figures} {
    variable corners
    set lines [list "## Comparison with sg13g2_dfrbp_1" ""]
    if {![dict size $figures]} {
        lappend lines "The comparison with sg13g2_dfrbp_1 has not been simulated yet."
        return $lines
    }

    lappend lines "tspc_mdff is compared with the kit's sg13g2_dfrbp_1, a static master-slave flip-flop with reset, which was only simulated for this table. Both were simulated in one ngspice deck on the netlists that signoff extracts from the layouts, each instance with its own supply and clock source. The clock has a slew of 30 ps (a 50 ps linear ramp) and runs at 250 MHz, Q carries 3 fF, RESET_B of the kit cell is held high and its Q_N is left open." ""
    set rows [list "area (um2)" area_um2]
    foreach {state words} {low "D low" high "D high" held "D held" toggle "D toggling"} {
        lappend rows "supply energy per cycle, $words (fJ)" supply_${state}_fj \
            "clock pin energy per cycle, $words (fJ)" pin_${state}_fj \
            "total energy per cycle, $words (fJ)" total_${state}_fj
    }
    lappend rows "CLK to Q, Q rising (ps)" rise_ps "CLK to Q, Q falling (ps)" fall_ps "highest toggle frequency (GHz)" fmax_ghz
    lappend lines {*}[compare_table $figures {tspc_mdff sg13g2_dfrbp_1} $rows]
    lappend lines "" "The ratio is that of tspc_mdff to sg13g2_dfrbp_1, and the total energy is the figure to compare. tspc_mdff has no clock inverter of its own, so its clocked devices draw their charge through CLK alone, while sg13g2_dfrbp_1 buffers its clock inside and draws that charge from its own supply. Areas are the LEF sizes. The supply energy is the charge drawn from the cell's supply over four whole clock cycles, after two that leave the state of the DC point, times VDD and divided by the four cycles. With D toggling it holds the charge of the 3 fF load. The clock pin energy is the charge that the clock source gives while the clock is high, times VDD, which a clock driver would draw from its own supply. The total is the sum of the two, and the held figures are the mean of D low and D high. Every clock pin energy lies within [join $::rocsyn::compare::pin_band { to }] times C V2 of the extracted clock load (the gate capacitance of the devices on CLK from the kit's PSP cards and the wiring capacitance on CLK), which `make study` checks. CLK to Q runs from 50% of the clock to 50% of Q, for the edge that raises Q and the one after it that lowers it, with D changing at the falling clock edges. The highest toggle frequency is the highest clock frequency at which the cell with an inverter from Q to D (inv_1 for tspc_mdff and the kit's sg13g2_inv_1 for sg13g2_dfrbp_1, and no other load) divides exactly by 2, found by a log bisection of eight steps between 0.25 and 8 GHz, so the limit lies less than 1.4% above it. A frequency passes when, over 8 output periods after a settling one, Q rises through half the supply once in every output period and crosses 90% and 10% of the supply as often. [made study]"
    lappend lines "" {*}[inverter_comparison $figures]
    return $lines
}

# A table of both cells and their ratio at every corner.
proc ::rocsyn::datasheet::compare_table {figures pair rows} {
    variable corners
    lassign $pair ours kit
    set header "| figure |"
    set rule "|---|"
    foreach corner [dict keys $corners] {
        append header " $ours at $corner | $kit at $corner | ratio at $corner |"
        append rule [string repeat ---| 3]
    }
    set lines [list $header $rule]
    foreach {label name} $rows {
        set row "| $label |"
        foreach corner [dict keys $corners] {
            foreach key [list $ours $kit ratio] {
                append row " [significant [dict get $figures $corner $name $key]] |"
            }
        }
        lappend lines $row
    }
    return $lines
}

# The inverters' table. Its sentence on the trade takes its words from the
# ratios at tt and the device widths of the simulated netlists.
proc ::rocsyn::datasheet::inverter_comparison {figures} {
    set lines [list "### inv_1 and sg13g2_inv_1" "" "inv_1 is compared with the kit's sg13g2_inv_1 on the same bench for both, in a second ngspice deck on the netlists that signoff extracts from the layouts." ""]
    lappend lines {*}[compare_table $figures {inv_1 sg13g2_inv_1} {
        "area (um2)" inv_area_um2
        "input capacitance (fF)" inv_cin_ff
        "FO4 delay, Y rising (ps)" inv_fo4_rise_ps
        "FO4 delay, Y falling (ps)" inv_fo4_fall_ps
        "FO4 delay, mean of both edges (ps)" inv_fo4_ps
    }]

    set area [dict get $figures tt inv_area_um2 ratio]
    set load [dict get $figures tt inv_cin_ff ratio]
    set delay [dict get $figures tt inv_fo4_ps ratio]
    set widths [lmap cell {inv_1 sg13g2_inv_1} {
        lmap type {pmos nmos} {format %.2f [expr {[dict get $figures widths $cell $type] * 1e6}]}
    }]
    lassign $widths ours kit
    set text "At tt inv_1 takes [significant $area] times the area of sg13g2_inv_1 and [significant $load] times its input capacitance, and its FO4 delay is [significant $delay] times the kit's. Its PMOS and NMOS are [lindex $ours 0] um and [lindex $ours 1] um wide, against [lindex $kit 0] um and [lindex $kit 1] um in sg13g2_inv_1."
    if {$area < 1 && $load < 1 && $delay > 1} {
        append text " They are narrower so that each is one finger of the $::rocsyn::datasheet::row_height um row, which trades the smaller area and input capacitance for the slower FO4 delay."
    }
    lappend lines "" "$text Each cell drives four copies of itself, whose outputs are open, and its input comes from a copy of its own kind that drives it and three more copies, fed by an ideal edge of 30 ps slew (a 50 ps linear ramp). The FO4 delay runs from 50% of the cell's input to 50% of its output. The input capacitance is the charge that flows into the cell's input over an edge, divided by the supply, as the mean of both edges. At tt it lies within [join $::rocsyn::compare::input_band { to }] times the gate capacitance of the devices on A from the kit's PSP cards with the wiring capacitance on A, which `make study` checks. Areas are the LEF sizes. [made study]"
    return $lines
}

# SETUP AND HOLD BY TWO CRITERIA
# The figures of the constraints bench in ps, as rocsyn::constraints gives
# them, or an empty dict when the file does not exist.
proc ::rocsyn::datasheet::constraints {path} {
    if {$path eq ""} {error "rocsyn::datasheet: no values.csv given for setup and hold by two criteria"}
    if {![file exists $path]} {return {}}
    return [::rocsyn::constraints::figures $path]
}

proc ::rocsyn::datasheet::constraints_section {figures} {
    variable corners
    set lines [list "## Setup and hold by two criteria" ""]
    if {![dict size $figures]} {
        lappend lines "Setup and hold of tspc_mdff and sg13g2_dfrbp_1 have not been simulated by both criteria yet."
        return $lines
    }

    lappend lines "Setup and hold of tspc_mdff and of the kit's sg13g2_dfrbp_1 were simulated in one ngspice deck on the netlists that signoff extracts from the layouts, with the waveforms and load of our characterisation: a slew of 30 ps on D and CLK (a 50 ps linear ramp) and 3 fF on Q. RESET_B of the kit cell is held high and its Q_N is left open. Each trial clocks the opposite value into the cell first, so that Q must change at the edge under test." ""
    lappend lines "- By the captured value, a trial passes when Q crosses half the supply towards the value to be stored after the clock edge, and stays within 10% of that rail from its 90% point to the end of the clock's high phase." \
        "- By the delay criterion, Q must also cross half the supply with a clock-to-Q delay within 10% of the delay with D at 0.6 ns from the edge." \
        "" "The Liberty of rocsyn_dense gives setup and hold by the delay criterion." ""

    set header "| figure |"
    set rule "|---|"
    foreach corner [dict keys $corners] {
        append header " tspc_mdff at $corner | sg13g2_dfrbp_1 at $corner | ratio at $corner |"
        append rule [string repeat ---| 3]
    }
    lappend lines $header $rule
    foreach {check words} {setup_rise "setup, D rising" setup_fall "setup, D falling" hold_rise "hold, D rising" hold_fall "hold, D falling"} {
        foreach {criterion label} {captured "captured value" delay "delay criterion"} {
            set row "| $words, $label (ps) |"
            foreach corner [dict keys $corners] {
                set ours [dict get $figures $corner tspc_mdff $check $criterion]
                set kit [dict get $figures $corner sg13g2_dfrbp_1 $check $criterion]
                set ratio [expr {$ours > 0 && $kit > 0 ? [significant [expr {$ours / $kit}]] : "n/a"}]
                append row " [significant $ours] | [significant $kit] | $ratio |"
            }
            lappend lines $row
        }
    }
    lappend lines "" "Setup runs from 50% of D to 50% of the clock edge, and hold from 50% of the clock edge to 50% of D. The edge of D in each row is the one that moves, which for hold comes after the clock and must leave the value before it stored. A negative setup lets D arrive that long after the clock edge, and a negative hold lets it change that long before. The ratio is that of tspc_mdff to sg13g2_dfrbp_1, given only where both figures are positive. Each figure was found by a sweep of 20 points 50 ps apart from 0.6 ns towards -0.4 ns and a bisection of 7 steps between the last pass and the first failure, so the limit lies less than 0.4 ps beyond it. `make views` holds the figures of tspc_mdff by the delay criterion within 2 ps of its Liberty, and the setup of sg13g2_dfrbp_1 by the captured value within 10 ps of the kit's own Liberty. The kit's Liberty hold lies between the two criteria of this bench and follows neither. [made study]"
    return $lines
}

# LOOK-UP AND FORMAT
proc ::rocsyn::datasheet::figure {results corner name key} {
    if {![dict exists $results $corner $name $key]} {
        error "rocsyn::datasheet $name: no $key at corner $corner ([source_file $corner $name])"
    }
    set value [dict get $results $corner $name $key]
    if {![number $value]} {
        error "rocsyn::datasheet $name: $key at corner $corner is not a number: '$value' ([source_file $corner $name])"
    }
    return $value
}

# Tcl's own test lets through Inf, NaN, hexadecimal and padding, and an
# exponent past the range of a double reads as Inf.
proc ::rocsyn::datasheet::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {return 0}
    return [expr {abs(double($text)) < Inf}]
}

proc ::rocsyn::datasheet::source_file {corner name} {
    return build/char/$corner/$name.txt
}

proc ::rocsyn::datasheet::made {{target views}} {
    variable corners
    return "Made by `make $target` at [join [dict keys $corners] { and }]."
}

# A value in SI units, in the given unit to three significant digits.
proc ::rocsyn::datasheet::scaled {value unit} {
    variable scales
    return [significant [expr {$value * [dict get $scales $unit]}]]
}

# Rounding can carry into one more digit (9.996 gives 10.00), which is then
# written with one decimal less.
proc ::rocsyn::datasheet::significant {value} {
    if {$value == 0} {return 0}
    set exponent [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, 2 - $exponent)}]
    set text [format %.*f $decimals $value]
    if {$decimals > 0 && abs($text) >= 10.0 ** ($exponent + 1)} {
        set text [format %.*f [expr {$decimals - 1}] $value]
    }
    return $text
}
