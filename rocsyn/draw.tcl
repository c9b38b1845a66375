namespace eval ::rocsyn::draw {
    # painting order: later types are painted over earlier ones
    variable order {nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc m1 m2 via1}
    variable magic_type {
        nwell nwell ndiff ndiff pdiff pdiff psd psd nsd nsd poly poly
        ndc ndc pdc pdc psc psc nsc nsc pc pc m1 m1 m2 m2 via1 via1
    }
    variable directions {I input O output B inout}
}

proc ::rocsyn::draw::um {nm} {
    return "[::rocsyn::um $nm]um"
}

# Magic prints the box after "box x0 y0 x1 y1", but not after position and size
proc ::rocsyn::draw::set_box {x0 y0 x1 y1} {
    box position [um $x0] [um $y0]
    box size [um [expr {$x1 - $x0}]] [um [expr {$y1 - $y0}]]
}

proc ::rocsyn::draw::cell {cell placement routing out} {
    variable order
    variable magic_type
    set shapes [dict get $routing shapes]
    set width [dict get $placement width]
    set height [::rocsyn::nm [expr {[::rocsyn::tpl tracks] * [::rocsyn::tpl track_pitch]}]]

    magic::suspendall
    drc off
    set existing [cellname list exists $cell]
    if {$existing ne "" && $existing ne "0"} {
        load $cell -silent
        select top cell
        erase *
        magic::select clear
    } else {
        load $cell -silent
    }
    box values 0 0 0 0

    foreach layer $order {
        foreach item $shapes {
            if {[lindex $item 0] ne $layer} continue
            lassign $item - net x0 y0 x1 y1
            set_box $x0 $y0 $x1 $y1
            paint [dict get $magic_type $layer]
        }
    }

    # ports in the schematic's order, then inner net names
    set ports [dict get $placement ports]
    set directions [dict get $placement directions]
    set index 1
    foreach port $ports {
        if {[catch {port_spot $port $shapes $width} spot]} {error "draw $cell: $spot"}
        if {$spot eq ""} {error "draw $cell: no shape to hold port $port"}
        lassign $spot x y layer
        set_box $x $y $x $y
        label $port c $layer
        port make $index
        set direction [dict get $::rocsyn::draw::directions [dict get $directions $port]]
        port class $direction
        switch -- $port {
            VDD {port use power}
            VSS {port use ground}
            default {port use signal}
        }
        incr index
    }
    set diffusion_labels {}
    foreach net [dict get $placement inner_labels] {
        set spot [net_spot $net $shapes $placement]
        if {$spot eq ""} continue
        lassign $spot x y layer
        set_box $x $y $x $y
        label $net c $layer
        if {$layer in {ndiff pdiff}} {
            lappend diffusion_labels $net [::rocsyn::um $x] [::rocsyn::um $y]
        }
    }

    # abstract properties
    property LEFclass [dict get $placement lef_class]
    property LEFsite [::rocsyn::tpl site_name]
    property LEFsymmetry [::rocsyn::tpl macro_symmetry]
    set_box 0 0 $width $height
    property FIXED_BBOX [box values]
    foreach item $shapes {
        if {[lindex $item 0] ne "psd_hint"} continue
        lassign $item - - x0 y0 x1 y1
        property MASKHINTS_PSD "[um $x0] [um $y0] [um $x1] [um $y1]"
    }
    magic::resumeall

    # Magic names a cell after the path given to save, so save from its folder
    file mkdir [file join $out mag] [file join $out gds]
    set here [pwd]
    cd [file join $out mag]
    save $cell
    cd $here
    set gds [file normalize [file join $out gds $cell.gds]]
    gds write $gds

    # The kit's output rules write labels on diffusion only for ports, so
    # names of nets with no metal (uncontacted junctions) are added as text
    # on Activ, where Magic's GDS reader takes them back as labels.
    if {[llength $diffusion_labels]} {
        set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
        exec $python [file join $::rocsyn::root rocsyn gds_labels.py] $gds $cell {*}$diffusion_labels
    }
    return $gds
}

# A port label sits on its pin bar, and a supply on its rail: VDD on the one
# inside the template's NWell, VSS on the other. The rail must be drawn there
# for the same net, so that the label cannot name the other supply.
proc ::rocsyn::draw::port_spot {port shapes width} {
    set rails [::rocsyn::supplies::rails]
    if {[dict exists $rails $port]} {
        set x [expr {$width / 2}]
        set y [dict get $rails $port]
        foreach item $shapes {
            lassign $item layer net x0 y0 x1 y1
            if {$layer eq "m1" && $net eq $port && $x0 <= 0 && $x1 >= $width && $y0 < $y && $y1 > $y} {
                return [list $x $y m1]
            }
        }
        error "no Metal1 of $port runs across the cell on the rail at y = [::rocsyn::um $y] um, which the template makes $port"
    }
    foreach item $shapes {
        if {[lindex $item 0] eq "label" && [lindex $item 1] eq $port} {
            return [list [lindex $item 2] [lindex $item 3] m1]
        }
    }
    return ""
}

# An inner net is named on its first Metal1 shape, or on the diffusion of an
# uncontacted junction.
proc ::rocsyn::draw::net_spot {net shapes placement} {
    set cuts {}
    foreach item $shapes {
        if {[lindex $item 0] in {ndc pdc pc via1}} {lappend cuts $item}
    }
    foreach item $shapes {
        if {[lindex $item 0] ne "m1" || [lindex $item 1] ne $net} continue
        lassign $item - - x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        set clear 1
        foreach cut $cuts {
            lassign $cut - - a b c d
            if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} {set clear 0; break}
        }
        if {$clear} {return [list $x $y m1]}
    }
    set pitch [::rocsyn::nm [::rocsyn::tpl track_pitch]]
    foreach junction [dict get $placement junctions] {
        if {[dict get $junction net] ne $net || [dict get $junction kind] ne "uncontacted"} continue
        set x [expr {([dict get $junction x0] + [dict get $junction x1]) / 2}]
        if {[dict get $junction row] eq "n"} {
            return [list $x [::rocsyn::geom ndiff_contact_y] ndiff]
        }
        return [list $x [::rocsyn::geom pdiff_contact_y] pdiff]
    }
    return ""
}
