package require Tcl 8.6

namespace eval ::rocsyn::verilog {
    variable supplies {VDD VSS}
    variable declarations {I input O output B inout}
}

# LIBERTY READER
# Enough of Liberty for the files of rocsyn::liberty::write: groups, simple
# attributes and complex attributes. A group is a dict of its kind, names,
# attributes and child groups.

proc ::rocsyn::verilog::read_liberty {path} {
    if {![file isfile $path]} {
        error "Liberty file not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t]*\r?\n} $text " " text
    if {[regexp -all {"} $text] % 2} {error "$path has a string that is not closed"}

    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set at 0
    set top [statements $path tokens at 0]
    set libraries [children $top library]
    if {[llength $libraries] != 1 || [llength [dict get $top groups]] != 1} {
        error "$path does not hold exactly one library group"
    }
    return [lindex $libraries 0]
}

proc ::rocsyn::verilog::statements {path tokensName atName depth {kind file} {names {}}} {
    upvar 1 $tokensName tokens $atName at
    set attributes {}
    set groups {}
    while 1 {
        if {$at >= [llength $tokens]} {
            if {$depth} {
                error "$path is cut off inside $kind ([join $names ,])"
            }
            break
        }
        set word [lindex $tokens $at]
        incr at
        if {$word eq ";"} continue
        if {$word eq "\}"} {
            if {!$depth} {
                error "$path has one \} too many"
            }
            break
        }
        if {![regexp {^[A-Za-z_]\w*$} $word]} {
            error "$path: unexpected '$word' in $kind ([join $names ,])"
        }
        set next [lindex $tokens $at]
        incr at
        if {$next eq ":"} {
            set values {}
            while {[set token [lindex $tokens $at]] ne ";"} {
                if {$token in {"" "\{" "\}" ":"}} {
                    error "$path: attribute $word in $kind ([join $names ,]) has no ';'"
                }
                lappend values [string trim $token \"]
                incr at
            }
            incr at
            dict set attributes $word [join $values " "]
        } elseif {$next eq "("} {
            set values {}
            while {[set token [lindex $tokens $at]] ne ")"} {
                if {$token in {"" "\{" "\}" ";" "("}} {
                    error "$path: '$word (' in $kind ([join $names ,]) has no ')'"
                }
                if {$token ne ","} {
                    lappend values [string trim $token \"]
                }
                incr at
            }
            incr at
            if {[lindex $tokens $at] eq "\{"} {
                incr at
                lappend groups [statements $path tokens at [expr {$depth + 1}] $word $values]
            } else {
                dict set attributes $word $values
            }
        } else {
            error "$path: unexpected '$next' after $word in $kind ([join $names ,])"
        }
    }
    return [dict create kind $kind names $names attributes $attributes groups $groups]
}

proc ::rocsyn::verilog::children {group kind {name ""}} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child kind] ne $kind} continue
        if {$name ne "" && [lindex [dict get $child names] 0] ne $name} continue
        set child
    }]
}

proc ::rocsyn::verilog::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        return ""
    }
    return [dict get $group attributes $name]
}

# LIBERTY FIGURES
# Every figure is taken as written in the Liberty file, so the Verilog and
# the Liberty agree to the last digit.

proc ::rocsyn::verilog::timing {problem pin related type} {
    set found {}
    foreach group [children $pin timing] {
        if {[attribute $group related_pin] eq $related && [attribute $group timing_type] eq $type} {
            lappend found $group
        }
    }
    set name [lindex [dict get $pin names] 0]
    if {[llength $found] != 1} {
        error "$problem [llength $found] $type timing groups on pin $name related to $related, not one"
    }
    return [lindex $found 0]
}

proc ::rocsyn::verilog::point {problem timing kind row column} {
    set tables [children $timing $kind]
    set what "$kind of [attribute $timing timing_type] from [attribute $timing related_pin]"
    if {[llength $tables] != 1} {
        error "$problem [llength $tables] $what tables, not one"
    }
    set rows [attribute [lindex $tables 0] values]
    set entries [lmap entry [split [lindex $rows $row] ,] {string trim $entry}]
    if {$row >= [llength $rows] || $column >= [llength $entries]} {
        error "$problem no point ($row, $column) in $what"
    }
    set value [lindex $entries $column]
    if {[rocsyn::results::number $value] eq ""} {
        error "$problem '$value' at ($row, $column) of $what, which is not a number"
    }
    return $value
}

proc ::rocsyn::verilog::scalar {problem timing kind} {
    set rows [attribute [lindex [children $timing $kind] 0] values]
    if {[llength [children $timing $kind]] != 1 || [llength $rows] != 1 || [llength [split [lindex $rows 0] ,]] != 1} {
        error "$problem no single $kind value in [attribute $timing timing_type] from [attribute $timing related_pin]"
    }
    return [point $problem $timing $kind 0 0]
}

# MODULES

# A function as a Verilog expression. Every inner operation is put in
# parentheses, because Verilog binds & before ^ and Liberty the other way.
proc ::rocsyn::verilog::expression {tree {top 1}} {
    lassign $tree operator first second
    switch -- $operator {
        pin {return $first}
        ! {return "~[expression $first 0]"}
    }
    set text "[expression $first 0] $operator [expression $second 0]"
    if {$top} {
        return $text
    }
    return "($text)"
}

proc ::rocsyn::verilog::module {cell library path} {
    variable supplies
    variable declarations
    foreach key {name logic ports directions} {
        if {![dict exists $cell $key]} {
            error "rocsyn::verilog::write: cell [expr {[dict exists $cell name] ? [dict get $cell name] : "without a name"}] has no $key"
        }
    }
    set name [dict get $cell name]
    set problem "rocsyn::verilog::write $name: $path has"
    set signals {}
    foreach port [dict get $cell ports] {
        if {$port in $supplies} continue
        if {![dict exists $cell directions $port]} {
            error "rocsyn::verilog::write $name: port $port has no direction"
        }
        lappend signals $port
    }
    set found [children $library cell $name]
    if {[llength $found] != 1} {
        error "$problem [llength $found] groups of cell $name, not one"
    }
    set group [lindex $found 0]

    set lines [list "module $name[expr {[llength $signals] ? " ([join $signals {, }])" : ""}];"]
    foreach port $signals {
        lappend lines "  [dict get $declarations [dict get $cell directions $port]] $port;"
    }
    lassign [dict get $cell logic] kind roles
    set paths {}
    switch -- $kind {
        none {
        }
        comb {
            set inputs [lmap port $signals {
                if {[dict exists $roles $port]} continue
                set port
            }]
            lappend lines ""
            dict for {output function} $roles {
                set tree [rocsyn::liberty::expression $function $inputs]
                set pins [children $group pin $output]
                if {![llength $pins]} {
                    error "$problem no pin $output in cell $name"
                }
                set pin [lindex $pins 0]
                if {[attribute $pin function] ne $function} {
                    error "$problem function '[attribute $pin function]' on pin $output, but its logic gives '$function'"
                }
                lappend lines "  assign $output = [expression $tree];"
                foreach input $inputs {
                    if {$input ni [rocsyn::liberty::names $tree]} continue
                    set arc [timing $problem $pin $input combinational]
                    lappend paths "    ($input => $output) = ([point $problem $arc cell_rise 1 1], [point $problem $arc cell_fall 1 1]);"
                }
            }
        }
        dff {
            foreach role {data clock output} {
                set $role [dict get $roles $role]
                set pins [children $group pin [set $role]]
                if {![llength $pins]} {
                    error "$problem no pin [set $role] in cell $name"
                }
                set pin($role) [lindex $pins 0]
            }
            lappend lines "" "  reg IQ;" "" "  always @(posedge $clock) IQ <= $data;" "  assign $output = IQ;"

            set arc [timing $problem $pin(output) $clock rising_edge]
            lappend paths "    (posedge $clock => ($output : $data)) = ([point $problem $arc cell_rise 1 1], [point $problem $arc cell_fall 1 1]);"
            set setup [timing $problem $pin(data) $clock setup_rising]
            set hold [timing $problem $pin(data) $clock hold_rising]
            foreach {edge constraint} {posedge rise_constraint negedge fall_constraint} {
                lappend paths "    \$setup($edge $data, posedge $clock, [scalar $problem $setup $constraint]);"
            }
            foreach {edge constraint} {posedge rise_constraint negedge fall_constraint} {
                lappend paths "    \$hold(posedge $clock, $edge $data, [scalar $problem $hold $constraint]);"
            }
            set width [timing $problem $pin(clock) $clock min_pulse_width]
            foreach {edge constraint} {posedge rise_constraint negedge fall_constraint} {
                lappend paths "    \$width($edge $clock, [scalar $problem $width $constraint]);"
            }
        }
        default {
            error "rocsyn::verilog::write $name: unknown logic '$kind' (comb, dff or none)"
        }
    }
    if {[llength $paths]} {
        lappend lines "" "  specify" {*}$paths "  endspecify"
    }
    lappend lines endmodule
    return $lines
}

# WRITER

proc ::rocsyn::verilog::write {path libertypath cells} {
    file delete -force $path
    set library [read_liberty $libertypath]
    set unit [attribute $library time_unit]
    if {$unit ne "1ns"} {
        error "rocsyn::verilog::write: $libertypath states time_unit '$unit', the Verilog needs 1ns"
    }
    if {![llength $cells]} {
        error "rocsyn::verilog::write: no cells"
    }

    set lines [list "// Generated by rocsyn::verilog::write from [file tail $libertypath]" "`timescale 1ns/1ps"]
    foreach cell $cells {
        lappend lines "" {*}[module $cell $library $libertypath]
    }

    return [::rocsyn::write_whole $path "[join $lines \n]\n"]
}
