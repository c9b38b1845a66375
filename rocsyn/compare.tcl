package require csv

if {![namespace exists ::rocsyn::droop]} {
    source [file join [file dirname [file normalize [info script]]] droop.tcl]
}

namespace eval ::rocsyn::compare {
    variable corners {tt ss}
    variable header row,where,value,unit,netlist
    variable cells {ours tspc_mdff kit sg13g2_dfrbp_1}    ;# key in the spec row names, and cell
    variable figures {
        held_fj fJ
        held_low_fj fJ
        held_high_fj fJ
        toggle_fj fJ
        clock_pin_fj fJ
        rise_ps ps
        fall_ps ps
        fmax_ghz GHz
    }    ;# figure of the compare bench, after the cell key, and its unit
    variable lefs {}    ;# cell and LEF file, when not the defaults of lef_files
}

# NUMBERS
# Tcl's own test lets through Inf, NaN, hexadecimal and padding.
proc ::rocsyn::compare::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {return 0}
    return [expr {abs(double($text)) < Inf}]
}

# AREA FROM THE LEF
proc ::rocsyn::compare::lef_files {{library lef/rocsyn_dense.lef}} {
    variable lefs
    if {[llength $lefs]} {return $lefs}
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "rocsyn::compare: PDK_ROOT is not set, so the LEF of sg13g2_dfrbp_1 cannot be found"
    }
    return [list tspc_mdff $library \
        sg13g2_dfrbp_1 [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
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

# FIGURES OF BOTH CELLS
# Reads the values.csv of the compare bench and returns, per corner and
# figure, the value of each cell and the ratio of ours to the kit's. Rows of
# other benches are passed over, but every line must parse.
proc ::rocsyn::compare::figures {path {lefs ""}} {
    variable corners
    variable header
    variable cells
    variable figures
    if {$path eq ""} {error "rocsyn::compare: no values.csv given"}
    if {![file exists $path]} {error "rocsyn::compare: no $path (make study writes it)"}
    if {![file isfile $path]} {error "rocsyn::compare: $path is not a file"}
    if {$lefs eq ""} {set lefs [lef_files]}

    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne $header} {
        error "rocsyn::compare: $path:1: expected the header $header, found '[lindex $lines 0]'"
    }

    set wanted {}
    dict for {key cell} $cells {
        dict for {figure unit} $figures {
            dict set wanted compare_${key}_[regsub {_[a-z]+$} $figure {}] [list $cell $figure $unit]
        }
    }

    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set place "rocsyn::compare: $path:$number:"
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            error "$place expected the five fields $header, found '$line'"
        }
        lassign $fields row corner value unit netlist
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

    set areas {}
    dict for {key cell} $cells {
        if {![dict exists $lefs $cell]} {error "rocsyn::compare: no LEF given for $cell"}
        dict set areas $cell [area [dict get $lefs $cell] $cell]
    }

    set result {}
    foreach corner $corners {
        dict set result $corner area_um2 [pair [dict get $areas tspc_mdff] [dict get $areas sg13g2_dfrbp_1]]
        dict for {figure unit} $figures {
            set values {}
            dict for {row entry} $wanted {
                lassign $entry cell name
                if {$name ne $figure} continue
                if {![dict exists $found $corner $cell $figure]} {
                    error "rocsyn::compare: $path has no $row at corner $corner"
                }
                lappend values [dict get $found $corner $cell $figure]
            }
            dict set result $corner $figure [pair {*}$values]
        }
    }
    return $result
}

proc ::rocsyn::compare::pair {ours kit} {
    return [dict create tspc_mdff $ours sg13g2_dfrbp_1 $kit ratio [expr {$ours / $kit}]]
}

# HAND CLOCK LOAD
# The capacitance that the clock pin charges: every extracted capacitor on
# the pin, counted to ground, and the gate capacitance of every device on the
# pin from the PSP card (channel, both overlaps and fringes, bulk overlap).
# A diffusion on the pin fails, as the hand value has no term for it.
proc ::rocsyn::compare::clock_load {args} {
    set options [dict merge {-pin CLK -parm ""} $args]
    foreach key {-netlist -cell -corner_lib -section} {
        if {![dict exists $options $key]} {error "rocsyn::compare: clock_load needs $key"}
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

# CROSS-CHECK OF THE BENCH
# The clock pin figure of the compare bench at tt (the charge that the clock
# source gives while high, times VDD) against C V^2 of the hand clock load on
# the very netlists that the run simulated, for both cells. The hand value
# counts the full gate oxide and every wiring capacitor to ground, and the
# simulated figure must lie within 0.7 to 1.4 times it, so that a factor of 2
# either way falls outside. Returns a line a cell, or fails.
proc ::rocsyn::compare::cross_check {folder models {lefs ""}} {
    set figures [figures [file join $folder values.csv] $lefs]
    set typical [lsearch -inline -index 1 [::rocsyn::char::corners [file join $::rocsyn::root signoff rocsyn.limits.toml]] tt]
    set vdd [dict get $typical vdd]
    set lines {}
    foreach cell {tspc_mdff sg13g2_dfrbp_1} {
        set simulated [dict get $figures tt clock_pin_fj $cell]
        set found [clock_load -netlist [file join $folder compare tt cells.spice] -cell $cell \
            -corner_lib $models -section mos_tt]
        set hand [expr {[dict get $found total] * $vdd ** 2 * 1e15}]
        set ratio [expr {$simulated / $hand}]
        set line [format "%s at tt: wiring %.3f fF, gates %.3f fF, hand %.3f fJ, simulated %.3f fJ, ratio %.3f" \
            $cell [expr {[dict get $found wiring] * 1e15}] [expr {[dict get $found gates] * 1e15}] $hand $simulated $ratio]
        if {$ratio <= 0.7 || $ratio >= 1.4} {error "rocsyn::compare: clock energy cross-check out of 0.7 to 1.4: $line"}
        lappend lines $line
    }
    return $lines
}
