namespace eval ::rocsyn::supplies {
    variable uses {VDD POWER VSS GROUND}
}

# RAILS OF THE TEMPLATE
# The rails are centred on the row edges. VDD is the one inside the NWell of
# the template (from nwell_y to nwell_over past the top edge), VSS the other.
# Returns the y of each in nm.
proc ::rocsyn::supplies::rails {} {
    set height [::rocsyn::nm [expr {[::rocsyn::tpl tracks] * [::rocsyn::tpl track_pitch]}]]
    set low [::rocsyn::nm [::rocsyn::tpl nwell_y]]
    set high [expr {$height + [::rocsyn::nm [::rocsyn::tpl nwell_over]]}]
    set inside {}
    foreach edge [list 0 $height] {
        if {$edge >= $low && $edge <= $high} {lappend inside $edge}
    }
    if {[llength $inside] != 1} {
        error "the NWell of the template ([::rocsyn::um $low] to [::rocsyn::um $high] um) holds [llength $inside] of the rails at 0 and [::rocsyn::um $height] um, so no rail is VDD"
    }
    set vdd [lindex $inside 0]
    return [dict create VDD $vdd VSS [expr {$vdd == 0 ? $height : 0}]]
}

# LEF OF ONE CELL
# Each supply pin must carry its USE, hold a Metal1 rect across the whole
# width of its own rail and reach the other rail nowhere. Magic writes one
# statement a line, which the reader relies on.
proc ::rocsyn::supplies::check_lef {path cell} {
    variable uses
    set who "supply pins of $cell"
    if {![file readable $path]} {error "$who: LEF $path not found"}
    set handle [open $path]
    set text [read $handle]
    close $handle

    set pins [pins $path $text $cell]
    lassign [dict get $pins ""] width height
    set rails [rails]
    set top [::rocsyn::nm [expr {[::rocsyn::tpl tracks] * [::rocsyn::tpl track_pitch]}]]
    if {$height != $top} {
        error "$who: $path gives the macro a height of [::rocsyn::um $height] um, the template [::rocsyn::um $top] um"
    }

    foreach {pin use} $uses {
        if {![dict exists $pins $pin]} {error "$who: $path has no pin $pin"}
        set entry [dict get $pins $pin]
        if {[dict get $entry use] eq ""} {error "$who: pin $pin has no USE in $path"}
        if {[dict get $entry use] ne $use} {
            error "$who: pin $pin has USE [dict get $entry use] in $path, not $use"
        }
        set rects [dict get $entry Metal1]
        if {![llength $rects]} {error "$who: pin $pin has no Metal1 in $path"}
        set partner [expr {$pin eq "VDD" ? "VSS" : "VDD"}]
        set own [dict get $rails $pin]
        set other [dict get $rails $partner]
        set on_rail 0
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$y0 <= $other && $y1 >= $other} {
                error "$who: pin $pin reaches the $partner rail at y = [::rocsyn::um $other] um with RECT [join [lmap value $rect {::rocsyn::um $value}]] in $path"
            }
            if {$x0 <= 0 && $x1 >= $width && $y0 < $own && $y1 > $own} {set on_rail 1}
        }
        if {!$on_rail} {
            error "$who: pin $pin has no Metal1 across the [expr {$pin eq "VDD" ? "rail inside the NWell" : "rail outside the NWell"}] at y = [::rocsyn::um $own] um in $path"
        }
    }
    return [list VDD [::rocsyn::um [dict get $rails VDD]] VSS [::rocsyn::um [dict get $rails VSS]]]
}

# The size of the macro under the key "" and, for each pin, its USE and the
# rects of each layer in nm.
proc ::rocsyn::supplies::pins {path text cell} {
    set result {}
    set inside 0
    set pin ""
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set words [regexp -all -inline {[^\s;]+} $line]
        set keyword [lindex $words 0]
        if {!$inside} {
            if {$keyword eq "MACRO" && [lindex $words 1] eq $cell} {set inside 1}
            continue
        }
        switch -- $keyword {
            SIZE {
                if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]
                        || ![string is double -strict $width] || ![string is double -strict $height]} {
                    error "supply pins of $cell: $path:$number: garbled SIZE: $line"
                }
                dict set result "" [list [::rocsyn::nm $width] [::rocsyn::nm $height]]
            }
            PIN {
                set pin [lindex $words 1]
                if {$pin eq ""} {error "supply pins of $cell: $path:$number: PIN without a name"}
                if {[dict exists $result $pin]} {error "supply pins of $cell: $path:$number: pin $pin appears twice"}
                dict set result $pin [dict create use "" Metal1 {}]
                set layer ""
            }
            USE {
                if {$pin ne ""} {dict set result $pin use [lindex $words 1]}
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT - POLYGON {
                if {$pin eq ""} continue
                if {$keyword eq "POLYGON" || ![regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$} $line -> x0 y0 x1 y1]} {
                    error "supply pins of $cell: $path:$number: garbled or unsupported shape in pin $pin: $line"
                }
                foreach value [list $x0 $y0 $x1 $y1] {
                    if {![string is double -strict $value]} {
                        error "supply pins of $cell: $path:$number: garbled RECT in pin $pin: $line"
                    }
                }
                if {$layer eq "Metal1"} {
                    set rects [dict get $result $pin Metal1]
                    lappend rects [list [::rocsyn::nm [expr {min($x0, $x1)}]] [::rocsyn::nm [expr {min($y0, $y1)}]] \
                        [::rocsyn::nm [expr {max($x0, $x1)}]] [::rocsyn::nm [expr {max($y0, $y1)}]]]
                    dict set result $pin Metal1 $rects
                }
            }
            END {
                set name [lindex $words 1]
                if {$name eq ""} continue
                if {$pin ne "" && $name eq $pin} {
                    set pin ""
                } elseif {$name eq $cell} {
                    if {$pin ne ""} {error "supply pins of $cell: $path:$number: pin $pin has no END"}
                    if {![dict exists $result ""]} {error "supply pins of $cell: $path: MACRO $cell has no SIZE"}
                    return $result
                }
            }
        }
    }
    if {!$inside} {error "supply pins of $cell: $path has no MACRO $cell"}
    error "supply pins of $cell: $path: MACRO $cell has no END $cell"
}
