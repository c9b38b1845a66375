namespace eval ::rocsyn::route {
    variable passes 150          ;# negotiation rounds
    variable repair_limit 12     ;# times the negotiation resumes after a failed shape check
    variable shapes {}
    variable grid {}
    variable report {}
}

# Shapes are lists {layer net x0 y0 x1 y1} in nanometres, with the cell's
# lower left corner at the origin and VSS along y = 0.
proc ::rocsyn::route::shape {layer net x0 y0 x1 y1} {
    return [list $layer $net [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]]
}

proc ::rocsyn::route::box {layer net x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    return [shape $layer $net [expr {$x - $hw}] [expr {$y - $hh}] \
        [expr {$x + $width - $hw}] [expr {$y + $height - $hh}]]
}

# DEVICES
proc ::rocsyn::route::devices {placement} {
    set result {}
    set width [dict get $placement width]
    set pitch [::rocsyn::nm [::rocsyn::tpl track_pitch]]
    set height [expr {[::rocsyn::tpl tracks] * $pitch}]
    set rail [::rocsyn::nm [::rocsyn::tpl rail_width]]
    lassign [::rocsyn::tpl nmos_active] nlow nhigh
    lassign [::rocsyn::tpl pmos_active] plow phigh
    set nlow [::rocsyn::nm $nlow]; set phigh [::rocsyn::nm $phigh]
    set gatey [expr {[::rocsyn::tpl gate_track] * $pitch}]
    set contact [::rocsyn::geom contact]
    set endcap [::rocsyn::geom end_cap]
    set cap [::rocsyn::geom m1_endcap]
    set end [::rocsyn::geom diffusion_end]
    set pad [::rocsyn::geom gate_pad]
    set step [::rocsyn::geom contact_space]
    set enclosure [expr {([::rocsyn::geom contact_active_min] - $contact) / 2}]

    # Metal keeps half its space from the cell's sides, so that neighbours
    # abut; the keep-outs are routing obstacles only and are never drawn
    set reach 2000
    foreach layer {m1 m2} {
        set space [space_for $layer]
        set half [expr {$space / 2}]
        set low [expr {$rail / 2 + $space}]
        set high [expr {$height - $rail / 2 - $space}]
        lappend result [shape $layer #edge [expr {-$reach}] $low [expr {-$half}] $high]
        lappend result [shape $layer #edge [expr {$width + $half}] $low [expr {$width + $reach}] $high]
    }

    # rails, well and implant hint
    lappend result [shape m1 VSS 0 [expr {-$rail / 2}] $width [expr {$rail / 2}]]
    lappend result [shape m1 VDD 0 [expr {$height - $rail / 2}] $width [expr {$height + $rail / 2}]]
    lappend result [shape nwell VDD 0 [::rocsyn::nm [::rocsyn::tpl nwell_y]] $width \
        [expr {$height + [::rocsyn::nm [::rocsyn::tpl nwell_over]]}]]
    lappend result [shape psd_hint "" 0 [::rocsyn::nm [::rocsyn::tpl nwell_y]] $width \
        [expr {$height + [::rocsyn::nm [::rocsyn::tpl psd_over]]}]]

    # finger widths by id
    set widths {}
    foreach column [dict get $placement columns] {
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry ne ""} {dict set widths [dict get $entry id] [dict get $entry w]}
        }
    }

    # Every finger gets its gate line and its active, which reaches the
    # middle of each shared junction, or past its contact at a diffusion end.
    # A column on the same gate net as the one before it is joined to it by a
    # poly bridge on the gate track instead of a pad of its own.
    # Each gate line runs across the whole bridge band. A line that stopped at
    # the track centre would leave a notched corner with a column that has a
    # finger in one row only, narrower than Gat.a across the diagonal.
    set junctions [dict get $placement junctions]
    set extension [::rocsyn::geom active_extension]
    set band [::rocsyn::geom poly_width]
    set band_low [expr {$gatey - $band / 2}]
    set band_high [expr {$gatey + $band - $band / 2}]
    set left ""
    foreach column [dict get $placement columns] {
        set x [dict get $column x]
        set gate [dict get $column gate]
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry eq ""} continue
            set length [dict get $entry l]
            set half [expr {$length / 2}]
            set w [dict get $entry w]
            if {$side eq "n"} {
                lappend result [shape poly $gate [expr {$x - $half}] [expr {$nlow - $endcap}] \
                    [expr {$x + $length - $half}] $band_high]
            } else {
                lappend result [shape poly $gate [expr {$x - $half}] $band_low \
                    [expr {$x + $length - $half}] [expr {$phigh + $endcap}]]
            }
            lappend result [finger_active $entry $side $x $junctions $widths $extension]
        }
        if {[dict get $column pad]} {
            lappend result [box poly $gate $x $gatey $pad $pad]
            lappend result [box pc $gate $x $gatey $contact $contact]
            lappend result [box m1 $gate $x $gatey [::rocsyn::geom gate_pad_m1_width] [::rocsyn::geom gate_pad_m1_height]]
        } else {
            lappend result [shape poly $gate $left $band_low $x $band_high]
        }
        set left $x
    }

    # diffusion contacts and their straps
    foreach junction $junctions {
        set kind [dict get $junction kind]
        if {$kind eq "uncontacted"} continue
        set side [dict get $junction row]
        set net [dict get $junction net]
        set xc [contact_x $junction $placement]
        # narrowest finger beside the contact
        set w ""
        foreach id [list [dict get $junction left] [dict get $junction right]] {
            if {$id eq ""} continue
            set fw [dict get $widths $id]
            set w [expr {$w eq "" ? $fw : min($w, $fw)}]
        }
        set count 1
        if {$net in {VDD VSS}} {
            set count [expr {max(1, ($w - 2 * $enclosure + $step - $contact) / $step)}]
        }
        set layer [expr {$side eq "n" ? "ndc" : "pdc"}]
        set first [::rocsyn::geom [expr {$side eq "n" ? "ndiff_contact_y" : "pdiff_contact_y"}]]
        set direction [expr {$side eq "n" ? 1 : -1}]
        set ys {}
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$first + $direction * $i * $step}]
            lappend ys $y
            lappend result [box $layer $net $xc $y $contact $contact]
        }
        # A supply contact column runs into its rail with end caps along it. A
        # signal contact is capped left and right instead, which keeps its
        # metal clear of the rail beside it.
        set low [expr {min([lindex $ys 0], [lindex $ys end]) - $contact / 2}]
        set high [expr {max([lindex $ys 0], [lindex $ys end]) + $contact - $contact / 2}]
        if {$net in {VDD VSS}} {
            if {$net eq "VSS"} {set low 0} else {set low [expr {$low - $cap}]}
            if {$net eq "VDD"} {set high $height} else {set high [expr {$high + $cap}]}
            lappend result [shape m1 $net [expr {$xc - $contact / 2}] $low \
                [expr {$xc + $contact - $contact / 2}] $high]
        } else {
            lappend result [shape m1 $net [expr {$xc - $contact / 2 - $cap}] $low \
                [expr {$xc + $contact - $contact / 2 + $cap}] $high]
        }
    }
    return $result
}

# the active of one finger, up to its junctions
proc ::rocsyn::route::finger_active {entry side x junctions widths extension} {
    set id [dict get $entry id]
    set w [dict get $entry w]
    set half [expr {[dict get $entry l] / 2}]
    set end [::rocsyn::geom diffusion_end]
    set left ""; set right ""
    foreach junction $junctions {
        if {[dict get $junction row] ne $side} continue
        if {[dict get $junction right] eq $id} {set left $junction}
        if {[dict get $junction left] eq $id} {set right $junction}
    }
    # where a wider finger meets a narrower one, the step keeps Act.c from
    # the wider gate
    if {[dict get $left kind] eq "end"} {
        set x0 [expr {$x - $half - $end - [dict get $left extra]}]
    } else {
        set x0 [expr {([dict get $left x0] + $x) / 2}]
        if {$w > [dict get $widths [dict get $left left]]} {
            set x0 [expr {min($x0, $x - $half - $extension)}]
        }
    }
    if {[dict get $right kind] eq "end"} {
        set x1 [expr {$x + $half + $end + [dict get $right extra]}]
    } else {
        set x1 [expr {($x + [dict get $right x1]) / 2}]
        if {$w > [dict get $widths [dict get $right right]]} {
            set x1 [expr {max($x1, $x + $half + $extension)}]
        }
    }
    lassign [::rocsyn::tpl nmos_active] nlow nhigh
    lassign [::rocsyn::tpl pmos_active] plow phigh
    if {$side eq "n"} {
        set low [::rocsyn::nm $nlow]
        return [shape ndiff $id $x0 $low $x1 [expr {$low + $w}]]
    }
    set high [::rocsyn::nm $phigh]
    return [shape pdiff $id $x0 [expr {$high - $w}] $x1 $high]
}

proc ::rocsyn::route::contact_x {junction placement} {
    set half [expr {[::rocsyn::geom contact] / 2}]
    set offset [expr {[::rocsyn::geom contact_gap] / 2}]
    set length 0
    foreach column [dict get $placement columns] {
        set length [expr {max($length, [::rocsyn::place::column_length $column])}]
    }
    if {[dict get $junction kind] ne "end"} {
        return [expr {([dict get $junction x0] + [dict get $junction x1]) / 2}]
    }
    set gap [expr {[::rocsyn::geom contact_gap] - [::rocsyn::geom contact]}]
    set gap [expr {$gap / 2}]
    set extra [dict get $junction extra]
    if {[dict get $junction x0] eq ""} {
        return [expr {[dict get $junction x1] - [finger_half $junction $placement] - $gap - $half - $extra}]
    }
    return [expr {[dict get $junction x0] + [finger_half $junction $placement] + $gap + $half + $extra}]
}

proc ::rocsyn::route::finger_half {junction placement} {
    set id [expr {[dict get $junction left] ne "" ? [dict get $junction left] : [dict get $junction right]}]
    foreach column [dict get $placement columns] {
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry ne "" && [dict get $entry id] eq $id} {return [expr {[dict get $entry l] / 2}]}
        }
    }
    error "junction names an unplaced finger $id"
}

# TAP AND FILL
# A tap holds an N+ tie in the well and a P+ tie in the substrate, each with
# a column of contacts strapped to its rail. A fill cell holds rails, well and
# implant only.
proc ::rocsyn::route::tie_placement {netlist kind} {
    set site [::rocsyn::nm [::rocsyn::tpl site_width]]
    if {$kind eq "tap"} {
        set width [::rocsyn::geom tap_width]
    } else {
        set width $site
    }
    return [dict create cell [dict get $netlist name] ports [dict get $netlist ports] \
        columns {} junctions {} width $width alternatives {}]
}

proc ::rocsyn::route::tie_routing {placement kind} {
    set width [dict get $placement width]
    set pitch [::rocsyn::nm [::rocsyn::tpl track_pitch]]
    set height [expr {[::rocsyn::tpl tracks] * $pitch}]
    set rail [::rocsyn::nm [::rocsyn::tpl rail_width]]
    set well [::rocsyn::nm [::rocsyn::tpl nwell_y]]
    set shapes {}
    lappend shapes [shape m1 VSS 0 [expr {-$rail / 2}] $width [expr {$rail / 2}]]
    lappend shapes [shape m1 VDD 0 [expr {$height - $rail / 2}] $width [expr {$height + $rail / 2}]]
    lappend shapes [shape nwell VDD 0 $well $width [expr {$height + [::rocsyn::nm [::rocsyn::tpl nwell_over]]}]]
    if {$kind eq "fill"} {
        lappend shapes [shape psd_hint "" 0 $well $width [expr {$height + [::rocsyn::nm [::rocsyn::tpl psd_over]]}]]
        return [dict create shapes $shapes passes 0 vias 0]
    }

    # ties inset by the well enclosure of an N+ tie on every side
    set inset [::rocsyn::geom tap_well_enclosure]
    set contact [::rocsyn::geom contact]
    set step [::rocsyn::geom contact_space]
    set enclosure [expr {([::rocsyn::geom contact_active_min] - $contact) / 2}]
    set x0 $inset
    set x1 [expr {$width - $inset}]
    set xc [expr {$width / 2}]
    lassign [::rocsyn::tpl nmos_active] nlow nhigh
    lassign [::rocsyn::tpl pmos_active] plow phigh
    # The well tie stops short of the pSD that the flipped row above runs
    # across the shared VDD edge.
    set wellhigh [expr {min([::rocsyn::nm $phigh], [::rocsyn::geom tap_well_top])}]
    foreach {net layer cut low high} [list \
            VSS psd psc [::rocsyn::nm $nlow] [::rocsyn::nm $nhigh] \
            VDD nsd nsc [::rocsyn::nm $plow] $wellhigh] {
        lappend shapes [shape $layer $net $x0 $low $x1 $high]
        set count [expr {($high - $low - 2 * $enclosure + $step - $contact) / $step}]
        set first [expr {($low + $high - ($count - 1) * $step) / 2}]
        for {set i 0} {$i < $count} {incr i} {
            lappend shapes [box $cut $net $xc [expr {$first + $i * $step}] $contact $contact]
        }
        set top [expr {$first + ($count - 1) * $step + $contact - $contact / 2 + [::rocsyn::geom m1_endcap]}]
        set bottom [expr {$first - $contact / 2 - [::rocsyn::geom m1_endcap]}]
        if {$net eq "VSS"} {set bottom 0} else {set top $height}
        lappend shapes [shape m1 $net [expr {$xc - $contact / 2}] $bottom [expr {$xc + $contact - $contact / 2}] $top]
    }
    return [dict create shapes $shapes passes 0 vias 0]
}

# SPACING
proc ::rocsyn::route::distance {a b} {
    lassign $a - - ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    set dx [expr {max(0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
}

proc ::rocsyn::route::overlap {a b} {
    lassign $a - - ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    return [expr {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)}]
}

# sharing an edge of positive length, so that the union has no neck
proc ::rocsyn::route::abut {a b} {
    lassign $a - - ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    if {($ax1 == $bx0 || $bx1 == $ax0) && min($ay1, $by1) > max($ay0, $by0)} {return 1}
    if {($ay1 == $by0 || $by1 == $ay0) && min($ax1, $bx1) > max($ax0, $bx0)} {return 1}
    return 0
}

proc ::rocsyn::route::space_for {layer} {
    switch -- $layer {
        m1 {return [::rocsyn::geom m1_space]}
        m2 {return [::rocsyn::geom m2_space]}
        via1 {return [::rocsyn::geom via_space]}
    }
    return 0
}

# A new shape of a net is legal when it keeps the layer's space to every shape
# of another net. Where it comes closer than that to a shape of its own net
# without touching it, the gap will be filled, so the filler must keep the
# space to other nets as well.
proc ::rocsyn::route::legal {new existing} {
    set layer [lindex $new 0]
    set net [lindex $new 1]
    set space [space_for $layer]
    set near {}
    foreach old $existing {
        if {[lindex $old 0] ne $layer} continue
        set gap [distance $new $old]
        if {$gap >= $space} continue
        if {[lindex $old 1] ne $net} {return 0}
        if {$gap > 0 || ![overlap $new $old] && ![abut $new $old]} {lappend near $old}
    }
    foreach old $near {
        set filler [filler $new $old]
        if {$filler eq ""} continue
        foreach other $existing {
            if {[lindex $other 0] ne $layer || [lindex $other 1] eq $net} continue
            if {[distance $filler $other] < $space} {return 0}
        }
    }
    return 1
}

# the rectangle that closes the gap between two shapes of one net
proc ::rocsyn::route::filler {a b} {
    lassign $a layer net ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    if {[overlap $a $b]} {return ""}
    set x0 [expr {min($ax1, $bx1)}]; set x1 [expr {max($ax0, $bx0)}]
    set y0 [expr {min($ay1, $by1)}]; set y1 [expr {max($ay0, $by0)}]
    if {max($ax0, $bx0) < min($ax1, $bx1)} {
        # side by side in y: keep the common x span
        set x0 [expr {max($ax0, $bx0)}]; set x1 [expr {min($ax1, $bx1)}]
    }
    if {max($ay0, $by0) < min($ay1, $by1)} {
        set y0 [expr {max($ay0, $by0)}]; set y1 [expr {min($ay1, $by1)}]
    }
    if {$x0 >= $x1 || $y0 >= $y1} {
        # touching at an edge or a corner only
        if {$x0 == $x1} {set x0 [expr {$x0 - 5}]; set x1 [expr {$x1 + 5}]}
        if {$y0 == $y1} {set y0 [expr {$y0 - 5}]; set y1 [expr {$y1 + 5}]}
    }
    return [list $layer $net $x0 $y0 $x1 $y1]
}

# Fill every gap narrower than the space between shapes of one net on one layer.
proc ::rocsyn::route::fill_gaps {net shapes layer} {
    set space [space_for $layer]
    set mine {}
    foreach item $shapes {
        if {[lindex $item 0] eq $layer && [lindex $item 1] eq $net} {lappend mine $item}
    }
    set fillers {}
    set count [llength $mine]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $mine $i]; set b [lindex $mine $j]
            set gap [distance $a $b]
            if {$gap >= $space} continue
            if {$gap == 0 && ([overlap $a $b] || [abut $a $b])} continue
            set filler [filler $a $b]
            if {$filler eq "" || [covered $filler $mine]} continue
            lappend fillers $filler
        }
    }
    return $fillers
}

proc ::rocsyn::route::covered {box shapes} {
    lassign $box - - x0 y0 x1 y1
    set inside {}
    foreach item $shapes {
        lassign $item - - a b c d
        if {$c <= $x0 || $a >= $x1 || $d <= $y0 || $b >= $y1} continue
        lappend inside [list - - [expr {max($a,$x0)}] [expr {max($b,$y0)}] [expr {min($c,$x1)}] [expr {min($d,$y1)}]]
    }
    if {![llength $inside]} {return 0}
    return [expr {[union_area $inside] == ($x1 - $x0) * ($y1 - $y0)}]
}

# GRID
proc ::rocsyn::route::build_grid {placement fixed} {
    set pitch [::rocsyn::nm [::rocsyn::tpl track_pitch]]
    set width [dict get $placement width]
    set xs {}
    foreach column [dict get $placement columns] {lappend xs [dict get $column x]}
    foreach junction [dict get $placement junctions] {
        if {[dict get $junction kind] eq "uncontacted"} continue
        lappend xs [contact_x $junction $placement]
    }
    set m2xs {}
    set m2pitch [::rocsyn::nm [::rocsyn::tpl m2_pitch]]
    for {set x [::rocsyn::nm [::rocsyn::tpl m2_offset]]} {$x < $width} {incr x $m2pitch} {
        lappend m2xs $x
        lappend xs $x
    }
    set xs [lsort -integer -unique $xs]
    set ys {}
    for {set t 1} {$t < [::rocsyn::tpl tracks]} {incr t} {lappend ys [expr {$t * $pitch}]}
    return [dict create xs $xs ys $ys m2xs $m2xs]
}

# TERMINALS
# Each terminal is a list of grid nodes {layer x y} any of which joins it.
proc ::rocsyn::route::terminals {placement grid} {
    set pitch [::rocsyn::nm [::rocsyn::tpl track_pitch]]
    set gatey [expr {[::rocsyn::tpl gate_track] * $pitch}]
    set nety [::rocsyn::geom ndiff_contact_y]
    set pety [::rocsyn::geom pdiff_contact_y]
    set result {}
    foreach column [dict get $placement columns] {
        if {![dict get $column pad]} continue
        dict lappend result [dict get $column gate] [list [list m1 [dict get $column x] $gatey]]
    }
    foreach junction [dict get $placement junctions] {
        set net [dict get $junction net]
        if {[dict get $junction kind] eq "uncontacted" || $net in {VDD VSS}} continue
        set x [contact_x $junction $placement]
        set y [expr {[dict get $junction row] eq "n" ? $nety : $pety}]
        dict lappend result $net [list [list m1 $x $y]]
    }
    return $result
}

# ROUTING
# Negotiated routing: every net is routed on its own, sharing is allowed at a
# price, and the price of the grid edges that stay shared grows each round
# until no two nets come closer than the spacing rules allow.
proc ::rocsyn::route::route {placement} {
    variable passes
    variable repair_limit
    set fixed [devices $placement]
    set grid [build_grid $placement $fixed]
    set terminals [terminals $placement $grid]
    set ports [dict get $placement ports]

    # every port may take any free pin bar; the negotiation picks one
    set pins {}
    foreach port $ports {
        if {$port in {VDD VSS} || ![dict exists $terminals $port]} continue
        set bars [pin_bars $port $grid $fixed]
        if {![llength $bars]} {error "routing: no free place for the pin of $port"}
        dict set pins $port $bars
        dict lappend terminals $port [list [list pin $port]]
    }

    set nets {}
    dict for {net list} $terminals {
        if {[llength $list] > 1} {lappend nets $net}
    }
    set nets [lsort $nets]

    set graph [build_graph $grid $fixed $nets $pins]
    set state [dict create routes {} history {} pressure 0.5 round 0]

    # Negotiate, then build the shapes and check what the edges alone can't
    # show (gap fillers, least areas). A failed check raises the price of
    # the edges that caused it and the negotiation goes on.
    set problems {}
    set repairs 0
    while {[dict get $state round] < $passes && $repairs <= $repair_limit} {
        incr repairs
        set state [negotiate $graph $nets $terminals $state $passes]
        set conflicts [dict get $state conflicts]
        if {[llength $conflicts]} break
        lassign [assemble $graph $nets [dict get $state routes] $fixed] shapes problems
        if {![llength $problems]} break
        set history [dict get $state history]
        foreach problem $problems {
            foreach edge [edges_near $graph [dict get $state routes] [lindex $problem 1]] {
                dict incr history $edge 50
            }
        }
        dict set state history $history
    }
    set rounds [dict get $state round]
    if {[llength [dict get $state conflicts]]} {
        error "routing failed after $rounds rounds: [join [dict get $state conflicts] {, }] still too close"
    }
    if {[llength $problems]} {
        error "routing failed after $rounds rounds: [join [lmap problem $problems {lindex $problem 0}] {; }]"
    }

    set labels {}
    foreach net $nets {
        foreach edge [dict get $state routes $net] {
            if {[dict exists $graph edges $edge spot]} {
                lappend labels [list label $net {*}[dict get $graph edges $edge spot]]
            }
        }
    }
    set shapes [concat [lsearch -all -inline -not -index 1 -exact $shapes #edge] $labels]
    set vias 0
    foreach item $shapes {if {[lindex $item 0] eq "via1"} {incr vias}}
    return [dict create shapes $shapes passes $rounds vias $vias grid $grid]
}

# Shapes of the routed nets with gap fillers and area fixes, and the problems
# left: {text box} pairs, where box is a shape near the cause.
proc ::rocsyn::route::assemble {graph nets routes fixed} {
    set shapes $fixed
    foreach net $nets {
        foreach edge [dict get $routes $net] {
            foreach piece [dict get $graph edges $edge pieces] {
                lset piece 1 $net
                lappend shapes $piece
            }
        }
    }
    foreach net $nets {
        foreach layer {m1 m2} {set shapes [concat $shapes [fill_gaps $net $shapes $layer]]}
    }
    set shapes [fix_m2_area $shapes]
    set shapes [fix_m1_area $shapes]
    set problems {}

    set pins {}
    foreach net $nets {
        foreach edge [dict get $routes $net] {
            if {[dict exists $graph edges $edge access]} {
                dict set pins $net [dict get $graph edges $edge access]
                break
            }
        }
    }
    lappend problems {*}[blocked_pins $pins $shapes]
    foreach fault [spacing_faults $shapes 1] {
        lassign $fault text a b
        lappend problems [list $text $a] [list $text $b]
    }
    set least [::rocsyn::geom m1_area]
    foreach group [components $shapes m1] {
        set area [union_area $group]
        if {$area < $least} {
            lassign [bounds $group] x0 y0 x1 y1
            lappend problems [list "Metal1 of net [lindex $group 0 1] at ([::rocsyn::um $x0], [::rocsyn::um $y0]) has [format %.4f [expr {$area / 1e6}]] um2, below M1.d" \
                [shape m1 [lindex $group 0 1] $x0 $y0 $x1 $y1]]
        }
    }
    return [list $shapes $problems]
}

# At least one of a pin's Via1 access points must stay clear of other nets'
# Metal2, so that the block router can reach the pin. PINS maps each net to
# the Metal2 landing boxes of its access points; a pin with every point
# covered gives one problem for each covering shape.
proc ::rocsyn::route::blocked_pins {pins shapes} {
    set space [space_for m2]
    set problems {}
    dict for {net points} $pins {
        set covering {}
        foreach point $points {
            set covered ""
            foreach item $shapes {
                if {[lindex $item 0] ne "m2" || [lindex $item 1] eq $net} continue
                if {[distance $point $item] < $space} {set covered $item; break}
            }
            if {$covered eq ""} {set covering {}; break}
            lappend covering $covered
        }
        foreach item $covering {
            lappend problems [list "Metal2 of [lindex $item 1] covers every access point of pin $net" $item]
        }
    }
    return $problems
}

# routed edges of the box's net whose shapes touch the box
proc ::rocsyn::route::edges_near {graph routes box} {
    set net [lindex $box 1]
    set result {}
    if {![dict exists $routes $net]} {return {}}
    foreach edge [dict get $routes $net] {
        foreach piece [dict get $graph edges $edge pieces] {
            set piece [lreplace $piece 0 1 [lindex $box 0] $net]
            if {[distance $piece $box] <= [space_for [lindex $box 0]]} {lappend result $edge; break}
        }
    }
    return $result
}

proc ::rocsyn::route::node_key {node} {return [join $node ,]}

# The pin of a port is a Metal1 bar on one track over neighbouring Metal2
# tracks, tall enough for a Via1 landing along its length. Every bar that fits
# among the fixed shapes is a candidate; the contact rows and the gate track
# cost more, because the bar takes their room.
proc ::rocsyn::route::pin_bars {net grid shapes} {
    set along [::rocsyn::geom via_m1_along]
    set across [::rocsyn::geom via_m1_across]
    set m2xs [dict get $grid m2xs]
    set count [::rocsyn::tpl pin_tracks]
    set pitch [::rocsyn::nm [::rocsyn::tpl track_pitch]]
    set gatey [expr {[::rocsyn::tpl gate_track] * $pitch}]
    set nety [::rocsyn::geom ndiff_contact_y]
    set pety [::rocsyn::geom pdiff_contact_y]
    set bars {}
    foreach y [dict get $grid ys] {
        set cost [expr {$y == $nety || $y == $pety ? 3000 : ($y == $gatey ? 2000 : 1000)}]
        for {set k 0} {$k + $count - 1 < [llength $m2xs]} {incr k} {
            set x0 [lindex $m2xs $k]
            set x1 [lindex $m2xs [expr {$k + $count - 1}]]
            set bar [shape m1 $net [expr {$x0 - $along / 2}] [expr {$y - $across / 2}] \
                [expr {$x1 + $along / 2}] [expr {$y + $across / 2}]]
            if {![legal $bar $shapes]} continue
            set nodes {}
            foreach x [dict get $grid xs] {
                if {$x >= $x0 && $x <= $x1} {lappend nodes [list m1 $x $y]}
            }
            set access {}
            for {set j $k} {$j < $k + $count} {incr j} {
                lappend access [box m2 $net [lindex $m2xs $j] $y \
                    [::rocsyn::geom via_m2_across] [::rocsyn::geom via_m2_along]]
            }
            lappend bars [dict create nodes $nodes pieces [list $bar] cost $cost access $access \
                spot [list [expr {($x0 + $x1) / 2}] $y]]
        }
    }
    return $bars
}

proc ::rocsyn::route::wire {layer net a b} {
    set width [expr {$layer eq "m1" ? [::rocsyn::geom m1_width] : [::rocsyn::geom m2_width]}]
    if {$layer eq "m2h"} {set width [::rocsyn::geom m2_width]}
    lassign $a - ax ay
    lassign $b - bx by
    set hw [expr {$width / 2}]
    if {$layer eq "m2h"} {
        return [shape m2 $net [expr {min($ax,$bx) - $hw}] [expr {$ay - $hw}] \
            [expr {max($ax,$bx) + $width - $hw}] [expr {$ay + $width - $hw}]]
    }
    if {$layer eq "m2"} {
        set cap [expr {[::rocsyn::geom via_m2_along] / 2}]
        return [shape m2 $net [expr {$ax - $hw}] [expr {min($ay,$by) - $cap}] \
            [expr {$ax + $width - $hw}] [expr {max($ay,$by) + $cap}]]
    }
    return [shape m1 $net [expr {min($ax,$bx) - $hw}] [expr {min($ay,$by) - $hw}] \
        [expr {max($ax,$bx) + $width - $hw}] [expr {max($ay,$by) + $width - $hw}]]
}

proc ::rocsyn::route::via {net x y} {
    set result {}
    set size [::rocsyn::geom m2_width]
    lappend result [box via1 $net $x $y $size $size]
    lappend result [box m1 $net $x $y [::rocsyn::geom via_m1_along] [::rocsyn::geom via_m1_across]]
    lappend result [box m2 $net $x $y [::rocsyn::geom via_m2_across] [::rocsyn::geom via_m2_along]]
    return $result
}

# GRAPH
# Edges are wire steps between neighbouring grid points and vias. Each keeps
# its shapes, its base cost, the nets that may not use it because of a fixed
# shape, and the other edges that come too close to it.
proc ::rocsyn::route::build_graph {grid fixed nets {pins {}}} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set m2xs [dict get $grid m2xs]
    set pitch [::rocsyn::nm [::rocsyn::tpl track_pitch]]
    set gatey [expr {[::rocsyn::tpl gate_track] * $pitch}]
    set nety [::rocsyn::geom ndiff_contact_y]
    set pety [::rocsyn::geom pdiff_contact_y]

    set edges {}
    set adjacent {}
    set id 0
    foreach y $ys {
        set factor [expr {$y == $nety || $y == $pety ? 3 : ($y == $gatey ? 2 : 1)}]
        add_line edges adjacent id m1 m1 [lmap x $xs {list $x $y}] $factor
    }
    foreach x $xs {
        add_line edges adjacent id m1 m1 [lmap y $ys {list $x $y}] 2
    }
    foreach x $m2xs {
        add_line edges adjacent id m2 m2 [lmap y $ys {list $x $y}] 3
        foreach y $ys {
            add_edge edges adjacent id [list m1 $x $y] [list m2 $x $y] [via "" $x $y] 700
        }
    }
    # Metal2 across the cell is the last resort, priced well above a detour
    if {[::rocsyn::tpl m2_across]} {
        foreach y $ys {
            add_line edges adjacent id m2 m2h [lmap x $m2xs {list $x $y}] 3
        }
    }

    # pin bars, each joined to every grid point it covers
    set owners {}
    dict for {net bars} $pins {
        set pin [list pin $net]
        foreach bar $bars {
            foreach node [dict get $bar nodes] {
                dict set owners $id $net
                add_edge edges adjacent id $pin $node [dict get $bar pieces] [dict get $bar cost]
                dict set edges [expr {$id - 1}] spot [dict get $bar spot]
                dict set edges [expr {$id - 1}] covers [lmap covered [dict get $bar nodes] {node_key $covered}]
                dict set edges [expr {$id - 1}] access [dict get $bar access]
            }
        }
    }

    # A via on a gate pad or a contact leaves too little Metal1 for M1.d, so
    # via positions whose landing overlaps such a terminal are closed to
    # every net.
    set terminal_metal {}
    foreach item $fixed {
        if {[lindex $item 0] ni {pc ndc pdc}} continue
        lassign $item - net x0 y0 x1 y1
        foreach metal $fixed {
            if {[lindex $metal 0] ne "m1" || [lindex $metal 1] ne $net} continue
            if {[overlap $metal $item] && [lindex $metal 1] ni {VDD VSS}} {lappend terminal_metal $metal}
        }
    }
    set terminal_nodes {}
    set m1space [space_for m1]
    dict for {edge data} $edges {
        if {[lindex [dict get $data pieces] 0 0] ne "via1"} continue
        set landing [lindex [dict get $data pieces] 1]
        foreach metal $terminal_metal {
            if {[overlap $landing $metal]} {
                dict set terminal_nodes [dict get $data a] 1
                break
            }
        }
    }

    # fixed shapes: which nets each edge is closed to. Only the fixed shapes
    # near an edge can close it, so they are found first; a shape of another
    # net closes it outright, and one of the net itself is checked for its
    # gap filler.
    set fixed_buckets {}
    set size 1000
    foreach item $fixed {
        if {[lindex $item 0] ni {m1 m2 via1}} continue
        foreach key [bucket_keys [list $item] $size] {dict lappend fixed_buckets $key $item}
    }
    dict for {edge data} $edges {
        if {[lindex [dict get $data pieces] 0 0] eq "via1" && [dict exists $terminal_nodes [dict get $data a]]} {
            dict set edges $edge closed $nets
            continue
        }
        if {[dict exists $owners $edge]} {
            dict set edges $edge closed [lsearch -all -inline -exact -not $nets [dict get $owners $edge]]
            continue
        }
        set near {}
        foreach key [bucket_keys [dict get $data pieces] $size] {
            if {[dict exists $fixed_buckets $key]} {lappend near {*}[dict get $fixed_buckets $key]}
        }
        set near [lsort -unique $near]
        set owners_near {}
        foreach piece [dict get $data pieces] {
            set layer [lindex $piece 0]
            set space [space_for $layer]
            foreach item $near {
                if {[lindex $item 0] ne $layer} continue
                if {[distance $piece $item] < $space} {dict set owners_near [lindex $item 1] 1}
            }
        }
        set closed {}
        foreach net $nets {
            set blocked 0
            foreach owner [dict keys $owners_near] {
                if {$owner ne $net} {set blocked 1; break}
            }
            if {!$blocked && [dict exists $owners_near $net]} {
                foreach piece [dict get $data pieces] {
                    lset piece 1 $net
                    if {![legal $piece $near]} {set blocked 1; break}
                }
            }
            if {$blocked} {lappend closed $net}
        }
        dict set edges $edge closed $closed
    }

    # edges too close to each other, found through a coarse bucket grid
    set size 1000
    set buckets {}
    dict for {edge data} $edges {
        foreach key [bucket_keys [dict get $data pieces] $size] {dict lappend buckets $key $edge}
    }
    set near {}
    set known {}
    dict for {key list} $buckets {
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            set e [lindex $list $i]
            set pe [dict get $edges $e pieces]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set f [lindex $list $j]
                if {[dict exists $near $e $f]} continue
                # bar edges repeat one shape many times, so clashes are cached by shape
                set pf [dict get $edges $f pieces]
                set pair [list $pe $pf]
                if {[dict exists $known $pair]} {
                    set hit [dict get $known $pair]
                } else {
                    set hit [clash $pe $pf]
                    dict set known $pair $hit
                }
                if {$hit} {
                    dict set near $e $f 1
                    dict set near $f $e 1
                }
            }
        }
    }
    dict for {edge data} $edges {
        set list [list $edge]
        if {[dict exists $near $edge]} {lappend list {*}[dict keys [dict get $near $edge]]}
        dict set edges $edge near $list
    }
    return [dict create edges $edges adjacent $adjacent]
}

# wire steps between neighbouring points of one line, priced by length
proc ::rocsyn::route::add_line {edgesName adjacentName idName layer kind points factor} {
    upvar $edgesName edges $adjacentName adjacent $idName id
    for {set i 0} {$i + 1 < [llength $points]} {incr i} {
        set a [list $layer {*}[lindex $points $i]]
        set b [list $layer {*}[lindex $points $i+1]]
        set length [expr {abs([lindex $a 1] - [lindex $b 1]) + abs([lindex $a 2] - [lindex $b 2])}]
        add_edge edges adjacent id $a $b [list [wire $kind "" $a $b]] [expr {$length * $factor}]
    }
}

proc ::rocsyn::route::add_edge {edgesName adjacentName idName a b pieces cost} {
    upvar $edgesName edges $adjacentName adjacent $idName id
    set ka [node_key $a]
    set kb [node_key $b]
    dict set edges $id [dict create a $ka b $kb pieces $pieces cost $cost]
    dict lappend adjacent $ka [list $id $kb]
    dict lappend adjacent $kb [list $id $ka]
    incr id
}

proc ::rocsyn::route::bucket_keys {pieces size} {
    set keys {}
    set reach 400
    foreach piece $pieces {
        lassign $piece - - x0 y0 x1 y1
        for {set bx [expr {($x0 - $reach) / $size}]} {$bx <= ($x1 + $reach) / $size} {incr bx} {
            for {set by [expr {($y0 - $reach) / $size}]} {$by <= ($y1 + $reach) / $size} {incr by} {
                lappend keys $bx,$by
            }
        }
    }
    return [lsort -unique $keys]
}

# two edges clash when any of their shapes on one layer break that layer's space
proc ::rocsyn::route::clash {a b} {
    foreach p $a {
        set layer [lindex $p 0]
        set space [space_for $layer]
        foreach q $b {
            if {[lindex $q 0] ne $layer} continue
            if {[distance $p $q] < $space} {return 1}
        }
    }
    return 0
}

# NEGOTIATION
proc ::rocsyn::route::negotiate {graph nets terminals state rounds} {
    set edges [dict get $graph edges]
    set history [dict get $state history]
    set routes [dict get $state routes]
    set pressure [dict get $state pressure]
    set occupancy {}
    dict for {net path} $routes {
        foreach edge $path {occupy occupancy $edges $edge $net 1}
    }
    set conflicts {}
    for {set round [expr {[dict get $state round] + 1}]} {$round <= $rounds} {incr round} {
        foreach net $nets {
            if {[dict exists $routes $net]} {
                foreach edge [dict get $routes $net] {occupy occupancy $edges $edge $net -1}
            }
            set path [route_net $net [dict get $terminals $net] $graph $occupancy $history $pressure]
            if {$path eq "none"} {
                return [dict create routes $routes history $history pressure $pressure \
                    round $rounds conflicts [list "$net has no path at all"]]
            }
            dict set routes $net $path
            foreach edge $path {occupy occupancy $edges $edge $net 1}
        }
        set conflicts [conflicts $edges $routes $occupancy]
        set count [llength $conflicts]
        if {![info exists fewest] || $count < $fewest} {
            set fewest $count
            set since $round
        } elseif {$round - $since > 40} {
            break
        }
        if {![llength $conflicts]} break
        foreach item $conflicts {
            lassign $item edge
            dict incr history $edge
        }
        set pressure [expr {$pressure * 1.35}]
    }
    set names {}
    foreach item $conflicts {lappend names [lindex $item 1]}
    return [dict create routes $routes history $history pressure $pressure \
        round [expr {min($round, $rounds)}] conflicts [lsort -unique $names]]
}

# every edge that clashes records the nets using it or its near edges
proc ::rocsyn::route::occupy {occupancyName edges edge net step} {
    upvar $occupancyName occupancy
    foreach other [dict get $edges $edge near] {
        set count [expr {[dict exists $occupancy $other $net] ? [dict get $occupancy $other $net] : 0}]
        incr count $step
        if {$count > 0} {
            dict set occupancy $other $net $count
        } elseif {[dict exists $occupancy $other $net]} {
            dict unset occupancy $other $net
        }
    }
}

proc ::rocsyn::route::conflicts {edges routes occupancy} {
    set result {}
    dict for {net path} $routes {
        foreach edge $path {
            if {![dict exists $occupancy $edge]} continue
            foreach other [dict keys [dict get $occupancy $edge]] {
                if {$other ne $net} {lappend result [list $edge $net]; break}
            }
        }
    }
    return $result
}

proc ::rocsyn::route::edge_cost {edges edge net occupancy history pressure} {
    set data [dict get $edges $edge]
    if {$net in [dict get $data closed]} {return ""}
    set base [dict get $data cost]
    set others 0
    if {[dict exists $occupancy $edge]} {
        foreach user [dict keys [dict get $occupancy $edge]] {
            if {$user ne $net} {incr others}
        }
    }
    set past [expr {[dict exists $history $edge] ? [dict get $history $edge] : 0}]
    return [expr {$base * (1.0 + $past) * (1.0 + $pressure * $others)}]
}

# Grow a tree from the first terminal to the nearest unjoined one until all
# are joined. Returns the edges used, or "none" when a terminal can't be
# reached at any price.
proc ::rocsyn::route::route_net {net terminals graph occupancy history pressure} {
    set tree {}
    foreach node [lindex $terminals 0] {dict set tree [node_key $node] 1}
    set remaining [lrange $terminals 1 end]
    set used {}
    while {[llength $remaining]} {
        set targets {}
        set index 0
        foreach terminal $remaining {
            foreach node $terminal {
                set key [node_key $node]
                if {[dict exists $tree $key]} {set targets {}; set hit $index; break}
                dict set targets $key $index
            }
            if {![dict size $targets] && [info exists hit]} break
            incr index
        }
        if {[info exists hit]} {
            foreach node [lindex $remaining $hit] {dict set tree [node_key $node] 1}
            set remaining [lreplace $remaining $hit $hit]
            unset hit
            continue
        }
        set found [search $net $tree $targets $graph $occupancy $history $pressure]
        if {$found eq ""} {return none}
        lassign $found reached path nodes
        lappend used {*}$path
        foreach key $nodes {dict set tree $key 1}
        foreach edge $path {
            if {[dict exists $graph edges $edge covers]} {
                foreach key [dict get $graph edges $edge covers] {dict set tree $key 1}
            }
        }
        foreach node [lindex $remaining $reached] {dict set tree [node_key $node] 1}
        set remaining [lreplace $remaining $reached $reached]
    }
    return [lsort -unique -integer $used]
}

proc ::rocsyn::route::search {net tree targets graph occupancy history pressure} {
    set edges [dict get $graph edges]
    set adjacent [dict get $graph adjacent]
    set cost {}
    set back {}
    set heap {}
    dict for {key -} $tree {
        dict set cost $key 0.0
        heap_push heap [list 0.0 $key]
    }
    set done {}
    while {[llength $heap]} {
        lassign [heap_pop heap] here key
        if {[dict exists $done $key]} continue
        dict set done $key 1
        if {[dict exists $targets $key]} {
            set path {}
            set nodes [list $key]
            while {[dict exists $back $key]} {
                lassign [dict get $back $key] edge key
                lappend path $edge
                lappend nodes $key
            }
            return [list [dict get $targets [lindex $nodes 0]] $path $nodes]
        }
        # a pin is reached, never passed through
        if {![dict exists $adjacent $key] || [string match pin,* $key]} continue
        foreach step [dict get $adjacent $key] {
            lassign $step edge next
            if {[dict exists $done $next]} continue
            set price [edge_cost $edges $edge $net $occupancy $history $pressure]
            if {$price eq ""} continue
            set total [expr {$here + $price}]
            if {[dict exists $cost $next] && [dict get $cost $next] <= $total} continue
            dict set cost $next $total
            dict set back $next [list $edge $key]
            heap_push heap [list $total $next]
        }
    }
    return ""
}

# binary heap of {cost key} pairs
proc ::rocsyn::route::heap_push {heapName item} {
    upvar $heapName heap
    lappend heap $item
    set i [expr {[llength $heap] - 1}]
    while {$i > 0} {
        set parent [expr {($i - 1) / 2}]
        if {[lindex $heap $parent 0] <= [lindex $item 0]} break
        lset heap $i [lindex $heap $parent]
        set i $parent
    }
    lset heap $i $item
}

proc ::rocsyn::route::heap_pop {heapName} {
    upvar $heapName heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lreplace $heap end end]
    set count [llength $heap]
    if {$count == 0} {return $top}
    set i 0
    while 1 {
        set left [expr {2 * $i + 1}]
        if {$left >= $count} break
        set child $left
        set right [expr {$left + 1}]
        if {$right < $count && [lindex $heap $right 0] < [lindex $heap $left 0]} {set child $right}
        if {[lindex $heap $child 0] >= [lindex $last 0]} break
        lset heap $i [lindex $heap $child]
        set i $child
    }
    lset heap $i $last
    return $top
}

# pairs of shapes of different nets closer than their layer's space
proc ::rocsyn::route::spacing_faults {shapes {detail 0}} {
    set faults {}
    set buckets {}
    set index 0
    set items {}
    foreach item $shapes {
        if {[lindex $item 0] ni {m1 m2 via1}} continue
        lappend items $item
        foreach key [bucket_keys [list $item] 1000] {dict lappend buckets $key $index}
        incr index
    }
    set seen {}
    dict for {key list} $buckets {
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            set ia [lindex $list $i]
            set a [lindex $items $ia]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set ib [lindex $list $j]
                set b [lindex $items $ib]
                if {[lindex $a 0] ne [lindex $b 0] || [lindex $a 1] eq [lindex $b 1]} continue
                set pair [expr {$ia < $ib ? "$ia,$ib" : "$ib,$ia"}]
                if {[dict exists $seen $pair]} continue
                dict set seen $pair 1
                if {[distance $a $b] < [space_for [lindex $a 0]]} {
                    set text "[lindex $a 1] and [lindex $b 1] on [lindex $a 0] at ([::rocsyn::um [lindex $a 2]], [::rocsyn::um [lindex $a 3]])"
                    lappend faults [expr {$detail ? [list $text $a $b] : $text}]
                }
            }
        }
    }
    return $faults
}

# AREA
# Metal2 pieces shorter than the least area are lengthened at both ends.
proc ::rocsyn::route::fix_m2_area {shapes} {
    set least [::rocsyn::geom m2_area]
    set grid [::rocsyn::geom grid]
    set result {}
    foreach group [components $shapes m2] {
        set area [union_area $group]
        if {$area >= $least} continue
        lassign [bounds $group] x0 y0 x1 y1
        set width [expr {$x1 - $x0}]
        set need [expr {($least + $width - 1) / $width}]
        set extra [expr {(($need - ($y1 - $y0)) / 2 + $grid) / $grid * $grid}]
        lappend shapes [shape m2 [lindex [lindex $group 0] 1] $x0 [expr {$y0 - $extra}] $x1 [expr {$y1 + $extra}]]
    }
    return $shapes
}

# A Metal1 piece below the least area grows from one of its shapes, in the
# first direction that keeps the spacing, step by step until the union holds
# the area.
proc ::rocsyn::route::fix_m1_area {shapes} {
    set least [::rocsyn::geom m1_area]
    set grid [::rocsyn::geom grid]
    foreach group [components $shapes m1] {
        if {[union_area $group] >= $least} continue
        set net [lindex $group 0 1]
        set fixed 0
        foreach piece $group {
            lassign $piece - - x0 y0 x1 y1
            foreach direction {up down left right vertical horizontal} {
                set grown ""
                for {set step $grid} {$step <= 400} {incr step $grid} {
                    switch $direction {
                        up    {set grow [list [shape m1 $net $x0 $y1 $x1 [expr {$y1 + $step}]]]}
                        down  {set grow [list [shape m1 $net $x0 [expr {$y0 - $step}] $x1 $y0]]}
                        left  {set grow [list [shape m1 $net [expr {$x0 - $step}] $y0 $x0 $y1]]}
                        right {set grow [list [shape m1 $net $x1 $y0 [expr {$x1 + $step}] $y1]]}
                        vertical {
                            set grow [list [shape m1 $net $x0 [expr {$y0 - $step}] $x1 $y0] \
                                [shape m1 $net $x0 $y1 $x1 [expr {$y1 + $step}]]]
                        }
                        horizontal {
                            set grow [list [shape m1 $net [expr {$x0 - $step}] $y0 $x0 $y1] \
                                [shape m1 $net $x1 $y0 [expr {$x1 + $step}] $y1]]
                        }
                    }
                    set ok 1
                    foreach piece $grow {
                        if {![legal $piece $shapes]} {set ok 0; break}
                    }
                    if {!$ok} break
                    if {[union_area [concat $group $grow]] >= $least} {set grown $grow; break}
                }
                if {$grown ne ""} {
                    lappend shapes {*}$grown
                    set fixed 1
                    break
                }
            }
            if {$fixed} break
        }
    }
    return $shapes
}

proc ::rocsyn::route::check_m1_area {shapes} {
    set least [::rocsyn::geom m1_area]
    foreach group [components $shapes m1] {
        set area [union_area $group]
        if {$area < $least} {
            lassign [bounds $group] x0 y0 x1 y1
            error "Metal1 of net [lindex [lindex $group 0] 1] at ([::rocsyn::um $x0], [::rocsyn::um $y0]) has [format %.4f [expr {$area / 1e6}]] um2, below M1.d"
        }
    }
}

proc ::rocsyn::route::bounds {group} {
    set x0 [lindex $group 0 2]; set y0 [lindex $group 0 3]
    set x1 [lindex $group 0 4]; set y1 [lindex $group 0 5]
    foreach item $group {
        lassign $item - - a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
        set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# connected groups of touching shapes on one layer; shapes of two nets never
# touch, so each net is grouped on its own
proc ::rocsyn::route::components {shapes layer} {
    set bynet {}
    foreach item $shapes {
        if {[lindex $item 0] eq $layer} {dict lappend bynet [lindex $item 1] $item}
    }
    set groups {}
    dict for {net items} $bynet {
        set count [llength $items]
        set parent {}
        for {set i 0} {$i < $count} {incr i} {lappend parent $i}
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                if {[distance [lindex $items $i] [lindex $items $j]] == 0} {
                    set a [find_root $parent $i]
                    set b [find_root $parent $j]
                    if {$a != $b} {lset parent $a $b}
                }
            }
        }
        set found {}
        for {set i 0} {$i < $count} {incr i} {
            dict lappend found [find_root $parent $i] [lindex $items $i]
        }
        lappend groups {*}[dict values $found]
    }
    return $groups
}

proc ::rocsyn::route::find_root {parent i} {
    while {[lindex $parent $i] != $i} {set i [lindex $parent $i]}
    return $i
}

proc ::rocsyn::route::union_area {group} {
    set xs {}; set ys {}
    foreach item $group {
        lassign $item - - x0 y0 x1 y1
        lappend xs $x0 $x1; lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set area 0
    for {set i 0} {$i + 1 < [llength $xs]} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs $i+1]
        for {set j 0} {$j + 1 < [llength $ys]} {incr j} {
            set ya [lindex $ys $j]; set yb [lindex $ys $j+1]
            foreach item $group {
                lassign $item - - x0 y0 x1 y1
                if {$x0 <= $xa && $x1 >= $xb && $y0 <= $ya && $y1 >= $yb} {
                    incr area [expr {($xb - $xa) * ($yb - $ya)}]
                    break
                }
            }
        }
    }
    return $area
}
