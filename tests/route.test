package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn
set rocsyn::progress 0

rocsyn::rules load
rocsyn::template load dense

set cases [file join $root tests cases]

proc rule_nm {key} {
    return [rocsyn::nm [rocsyn::rule $key]]
}

proc shapes_on {shapes layer {net *}} {
    lmap item $shapes {
        if {[lindex $item 0] ne $layer || ![string match $net [lindex $item 1]]} continue
        set item
    }
}

proc grown {box by} {
    lassign $box layer net x0 y0 x1 y1
    return [list $layer $net [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

# true when the shapes cover every point of the box
proc covers {shapes box} {
    lassign $box - - x0 y0 x1 y1
    set inside {}
    foreach item $shapes {
        lassign $item - - a b c d
        if {$c <= $x0 || $a >= $x1 || $d <= $y0 || $b >= $y1} continue
        lappend inside [list - - [expr {max($a, $x0)}] [expr {max($b, $y0)}] [expr {min($c, $x1)}] [expr {min($d, $y1)}]]
    }
    return [expr {[rocsyn::route::union_area $inside] == ($x1 - $x0) * ($y1 - $y0)}]
}

proc area_of {shapes layer net} {
    foreach group [rocsyn::route::components $shapes $layer] {
        if {[lindex $group 0 1] eq $net} {return [rocsyn::route::union_area $group]}
    }
    return 0
}

# A pad of net A with a shape of net B at the given gap to its right.
proc pair {layer width height gap} {
    set pad [rocsyn::route::shape $layer A 0 0 $width $height]
    set x [expr {$width + $gap}]
    set other [rocsyn::route::shape $layer B $x 0 [expr {$x + $width}] $height]
    return [list $pad $other]
}

# SPACING HELPERS

test route-distance-1 {distance side by side, diagonal, and touching} -body {
    set a {m1 A 0 0 100 100}
    list [rocsyn::route::distance $a {m1 B 250 0 300 100}] \
        [rocsyn::route::distance $a {m1 B 0 -230 100 -30}] \
        [rocsyn::route::distance $a {m1 B 130 140 200 200}] \
        [rocsyn::route::distance $a {m1 B 100 100 200 200}] \
        [rocsyn::route::distance $a {m1 B 50 50 150 150}]
} -result {150.0 30.0 50.0 0.0 0.0}

test route-distance-2 {distance does not depend on the order of the two shapes} -body {
    set a {m1 A 0 0 100 100}
    set b {m1 B 130 140 200 200}
    expr {[rocsyn::route::distance $a $b] == [rocsyn::route::distance $b $a]}
} -result 1

test route-overlap-1 {overlap needs a common area, not a common edge} -body {
    set a {m1 A 0 0 100 100}
    list [rocsyn::route::overlap $a {m1 B 50 50 150 150}] \
        [rocsyn::route::overlap $a {m1 B 20 20 80 80}] \
        [rocsyn::route::overlap $a {m1 B 100 0 200 100}] \
        [rocsyn::route::overlap $a {m1 B 100 100 200 200}] \
        [rocsyn::route::overlap $a {m1 B 300 0 400 100}]
} -result {1 1 0 0 0}

test route-abut-1 {abut needs a shared edge of positive length} -body {
    set a {m1 A 0 0 100 100}
    list [rocsyn::route::abut $a {m1 A 100 50 200 150}] \
        [rocsyn::route::abut $a {m1 A -100 0 0 100}] \
        [rocsyn::route::abut $a {m1 A 0 100 40 300}] \
        [rocsyn::route::abut $a {m1 A 100 100 200 200}] \
        [rocsyn::route::abut $a {m1 A 50 50 150 150}] \
        [rocsyn::route::abut $a {m1 A 105 0 200 100}]
} -result {1 1 1 0 0 0}

test route-legal-1 {Metal1 of another net exactly at M1.b is legal} -body {
    lassign [pair m1 160 260 [rule_nm M1_b]] pad other
    list [rule_nm M1_b] [rocsyn::route::legal $pad [list $other]]
} -result {180 1}

test route-legal-2 {Metal1 of another net one grid step inside M1.b is illegal} -body {
    lassign [pair m1 160 260 175] pad other
    rocsyn::route::legal $pad [list $other]
} -result 0

test route-legal-3 {Metal2 of another net exactly at its space is legal} -body {
    lassign [pair m2 200 290 [rule_nm Mn_b]] pad other
    list [rule_nm Mn_b] [rocsyn::route::legal $pad [list $other]]
} -result {210 1}

test route-legal-4 {Metal2 of another net one grid step inside its space is illegal} -body {
    lassign [pair m2 200 290 205] pad other
    rocsyn::route::legal $pad [list $other]
} -result 0

test route-legal-5 {Via1 of another net exactly at V1.b is legal} -body {
    lassign [pair via1 190 190 [rule_nm V1_b]] pad other
    list [rule_nm V1_b] [rocsyn::route::legal $pad [list $other]]
} -result {220 1}

test route-legal-6 {Via1 of another net one grid step inside V1.b is illegal} -body {
    lassign [pair via1 190 190 215] pad other
    rocsyn::route::legal $pad [list $other]
} -result 0

test route-legal-7 {another layer and the same net never make a shape illegal} -body {
    set pad {m1 A 0 0 160 260}
    list [rocsyn::route::legal $pad {{m2 B 160 0 320 260}}] \
        [rocsyn::route::legal $pad {{m1 A 160 0 320 260}}] \
        [rocsyn::route::legal $pad {{m1 A 100 0 320 260}}]
} -result {1 1 1}

test route-legal-8 {the gap filler to a shape of the same net must keep M1.b to other nets} -body {
    # A gap of 0.17 um to the net's own shape is filled; the other net sits
    # 0.17 um above the filler and 0.18 um from both shapes.
    set existing {{m1 A 0 0 160 260} {m1 B 220 430 270 600}}
    set near [rocsyn::route::legal {m1 A 330 0 490 260} $existing]
    lset existing 1 {m1 B 220 440 270 600}
    list $near [rocsyn::route::legal {m1 A 330 0 490 260} $existing]
} -result {0 1}

test route-filler-1 {the filler closes the gap over the common span} -body {
    list [rocsyn::route::filler {m1 A 0 0 160 260} {m1 A 330 40 490 300}] \
        [rocsyn::route::filler {m1 A 0 0 160 260} {m1 A 0 200 160 400}]
} -result {{m1 A 160 40 330 260} {}}

# AREA HELPERS

test route-area-1 {union area of overlapping rectangles counts the overlap once} -body {
    rocsyn::route::union_area {{m1 A 0 0 100 100} {m1 A 50 50 150 150} {m1 A 20 20 40 40} {m1 A 300 0 310 10}}
} -result [expr {100 * 100 + 100 * 100 - 50 * 50 + 10 * 10}]

test route-area-2 {union area does not depend on the order of the rectangles} -body {
    set group {{m1 A 0 0 100 100} {m1 A 50 50 150 150} {m1 A 0 90 200 120}}
    expr {[rocsyn::route::union_area $group] == [rocsyn::route::union_area [lreverse $group]]}
} -result 1

test route-components-1 {touching shapes form one group, separate ones their own} -body {
    set shapes {{m1 A 0 0 100 100} {m1 A 100 0 200 100} {m1 A 400 0 500 100} {m2 A 0 0 500 100}}
    lsort -integer [lmap group [rocsyn::route::components $shapes m1] {llength $group}]
} -result {1 2}

test route-m1-area-1 {a lone 0.16 x 0.26 pad grows to the Metal1 least area} -body {
    set shapes [rocsyn::route::fix_m1_area {{m1 A 0 0 160 260}}]
    set added [lrange $shapes 1 end]
    list [expr {[area_of $shapes m1 A] >= [rocsyn::geom m1_area]}] \
        [lsearch -all -inline -not [lmap item $added {expr {[lindex $item 2] % 5 + [lindex $item 3] % 5 + [lindex $item 4] % 5 + [lindex $item 5] % 5}}] 0] \
        [rocsyn::route::spacing_faults $shapes]
} -result {1 {} {}}

test route-m1-area-2 {a pad with another net at M1.b above grows away from it and stays legal} -body {
    set shapes [rocsyn::route::fix_m1_area {{m1 A 0 0 160 260} {m1 B -200 440 400 600}}]
    list [expr {[area_of $shapes m1 A] >= [rocsyn::geom m1_area]}] [rocsyn::route::spacing_faults $shapes]
} -result {1 {}}

test route-m1-area-3 {a piece exactly at the least area is left alone, one step below is grown} -body {
    set exact [rocsyn::route::fix_m1_area {{m1 A 0 0 200 450}}]
    set short [rocsyn::route::fix_m1_area {{m1 A 0 0 200 445}}]
    list [llength $exact] [llength $short] [expr {[area_of $short m1 A] >= 90000}]
} -result {1 2 1}

test route-m1-area-4 {a pad boxed in by other nets stays small and the area check fails} -body {
    set shapes {{m1 A 0 0 160 260} {m1 B -500 440 660 600} {m1 B -500 -340 660 -180}
        {m1 B -340 -180 -180 440} {m1 B 340 -180 500 440}}
    rocsyn::route::check_m1_area [rocsyn::route::fix_m1_area $shapes]
} -returnCodes error -match glob -result {Metal1 of net A at (0, 0) has 0.0416 um2, below M1.d}

test route-m2-area-1 {a lone Metal2 landing grows to the Metal2 least area} -body {
    set shapes [rocsyn::route::fix_m2_area {{m2 A 0 0 200 290}}]
    list [expr {[area_of $shapes m2 A] >= [rocsyn::geom m2_area]}] [rocsyn::route::spacing_faults $shapes]
} -result {1 {}}

test route-m2-area-2 {a Metal2 piece exactly at the least area is left alone, one step below is grown} -body {
    set exact [rocsyn::route::fix_m2_area {{m2 A 0 0 200 720}}]
    set short [rocsyn::route::fix_m2_area {{m2 A 0 0 200 715}}]
    list [llength $exact] [llength $short] [expr {[area_of $short m2 A] >= 144000}]
} -result {1 2 1}

# HEAP

proc drain {costs} {
    set heap {}
    set index 0
    foreach cost $costs {
        rocsyn::route::heap_push heap [list $cost item$index]
        incr index
    }
    set result {}
    while {[llength $heap]} {
        lappend result [lindex [rocsyn::route::heap_pop heap] 0]
    }
    return $result
}

test route-heap-1 {costs pushed in increasing order come out in order} -body {
    drain {0.0 1.0 2.5 3.0 7.0 11.0 12.5}
} -result {0.0 1.0 2.5 3.0 7.0 11.0 12.5}

test route-heap-2 {costs pushed in decreasing order come out in order} -body {
    drain {12.5 11.0 7.0 3.0 2.5 1.0 0.0}
} -result {0.0 1.0 2.5 3.0 7.0 11.0 12.5}

test route-heap-3 {costs pushed in mixed order, with repeats, come out in order} -body {
    drain {7.0 0.0 12.5 3.0 3.0 11.0 1.0 2.5 7.0 0.5}
} -result {0.0 0.5 1.0 2.5 3.0 3.0 7.0 7.0 11.0 12.5}

test route-heap-4 {pops between pushes still return the least cost} -body {
    set heap {}
    set result {}
    foreach cost {5 9 2} {rocsyn::route::heap_push heap [list $cost a]}
    lappend result [lindex [rocsyn::route::heap_pop heap] 0]
    foreach cost {1 8} {rocsyn::route::heap_push heap [list $cost b]}
    while {[llength $heap]} {lappend result [lindex [rocsyn::route::heap_pop heap] 0]}
    set result
} -result {2 1 5 8 9}

# DEVICE GEOMETRY OF TSPC_MDFF

set tspc [rocsyn::netlist::read [file join $cases place tspc_mdff.spice]]
set placement [rocsyn::place::place $tspc]
set fixed [rocsyn::route::devices $placement]
set tspc_width [dict get $placement width]

test route-devices-1 {every diffusion contact lies inside its row's active with Cnt.c} -body {
    set enclosure [rule_nm Cnt_c]
    set wrong {}
    foreach {cut active} {ndc ndiff pdc pdiff} {
        set actives [shapes_on $fixed $active]
        foreach contact [shapes_on $fixed $cut] {
            if {![covers $actives [grown $contact $enclosure]]} {lappend wrong $contact}
        }
    }
    list [llength [shapes_on $fixed ndc]] [llength [shapes_on $fixed pdc]] $wrong
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]* \{\}$}

test route-devices-2 {every gate runs at least Gat.c past both edges of its active} -body {
    set endcap [rule_nm Gat_c]
    set wrong {}
    set count 0
    foreach column [dict get $placement columns] {
        set x [dict get $column x]
        foreach {side layer} {p pdiff n ndiff} {
            set entry [dict get $column $side]
            if {$entry eq ""} continue
            set active [lindex [shapes_on $fixed $layer [dict get $entry id]] 0]
            lassign $active - - ax0 ay0 ax1 ay1
            set gate ""
            foreach poly [shapes_on $fixed poly [dict get $column gate]] {
                lassign $poly - - px0 py0 px1 py1
                if {$px0 <= $x - 65 && $px1 >= $x + 65 && $px1 - $px0 == [dict get $entry l]
                        && $py0 < $ay1 && $py1 > $ay0} {
                    set gate $poly
                }
            }
            incr count
            if {$gate eq ""} {lappend wrong "[dict get $entry id] has no gate"; continue}
            lassign $gate - - px0 py0 px1 py1
            if {$ay0 - $py0 < $endcap || $py1 - $ay1 < $endcap} {
                lappend wrong "[dict get $entry id] caps [expr {$ay0 - $py0}] and [expr {$py1 - $ay1}]"
            }
        }
    }
    list $count $wrong
} -result {11 {}}

test route-devices-3 {no signal contact's metal comes closer than M1.b to a rail} -body {
    set space [rule_nm M1_b]
    set rails [list [lindex [shapes_on $fixed m1 VSS] 0] [lindex [shapes_on $fixed m1 VDD] 0]]
    set contacts [concat [shapes_on $fixed ndc] [shapes_on $fixed pdc]]
    set wrong {}
    set count 0
    foreach metal [shapes_on $fixed m1] {
        set net [lindex $metal 1]
        if {$net in {VDD VSS #edge}} continue
        set over 0
        foreach contact $contacts {
            if {[lindex $contact 1] eq $net && [rocsyn::route::overlap $metal $contact]} {set over 1}
        }
        if {!$over} continue
        incr count
        foreach rail $rails {
            if {[rocsyn::route::distance $metal $rail] < $space} {lappend wrong $metal}
        }
    }
    list [expr {$count > 0}] $wrong
} -result {1 {}}

test route-devices-4 {the rails span the cell, centred on its lower and upper edges} -body {
    set height [expr {[rocsyn::tpl tracks] * [rocsyn::nm [rocsyn::tpl track_pitch]]}]
    set half [expr {[rocsyn::nm [rocsyn::tpl rail_width]] / 2}]
    set width [dict get $placement width]
    list [expr {[list m1 VSS 0 -$half $width $half] in [shapes_on $fixed m1 VSS]}] \
        [expr {[list m1 VDD 0 [expr {$height - $half}] $width [expr {$height + $half}]] in [shapes_on $fixed m1 VDD]}]
} -result {1 1}

test route-devices-5 {the device shapes keep the Metal1 space between nets} -body {
    rocsyn::route::spacing_faults $fixed
} -result {}

# GATE POLY AT UNEQUAL COLUMNS
# Around the gate track, every finger and every bridge to the column before it
# must be covered by poly of its gate net over the whole bridge band, or the
# corner between them leaves a neck narrower than Gat.a.

proc gate_band_gaps {netlist} {
    set placement [rocsyn::place::place $netlist]
    set shapes [rocsyn::route::devices $placement]
    set band [rocsyn::geom poly_width]
    set gatey [expr {[rocsyn::tpl gate_track] * [rocsyn::nm [rocsyn::tpl track_pitch]]}]
    set low [expr {$gatey - $band / 2}]
    set high [expr {$gatey + $band - $band / 2}]
    set gaps {}
    set unequal 0
    set before ""
    foreach column [dict get $placement columns] {
        set gate [dict get $column gate]
        set x [dict get $column x]
        set entry [expr {[dict get $column p] ne "" ? [dict get $column p] : [dict get $column n]}]
        set half [expr {[dict get $entry l] / 2}]
        if {[dict get $column p] eq "" || [dict get $column n] eq ""} {incr unequal}
        set poly [shapes_on $shapes poly $gate]
        if {![covers $poly [list poly $gate [expr {$x - $half}] $low [expr {$x + $half}] $high]]} {
            lappend gaps "finger at $x"
        }
        if {![dict get $column pad] && $before ne ""} {
            if {![covers $poly [list poly $gate [expr {$before - $half}] $low [expr {$x + $half}] $high]]} {
                lappend gaps "bridge from $before to $x"
            }
        }
        set before $x
    }
    return [list $unequal $gaps]
}

foreach {number name} {1 one_row 2 two_over_one 3 three_over_two} {
    foreach drive {1 2} {
        test route-poly-$number.$drive "gate poly covers the bridge band: $name at drive $drive" -body {
            set netlist [rocsyn::netlist::read [file join $cases route $name.spice]]
            lassign [rocsyn::scale_drive $netlist $drive] netlist
            lassign [gate_band_gaps $netlist] unequal gaps
            list [expr {$unequal > 0}] $gaps
        } -result {1 {}}
    }
}

# FULL ROUTES

test route-tap-1 {the tap cell's ties keep every spacing} -body {
    set tap [rocsyn::netlist::read [file join $cases route tap.spice]]
    set placement [rocsyn::route::tie_placement $tap tap]
    set routing [rocsyn::route::tie_routing $placement tap]
    list [expr {[dict get $placement width] % 480}] [llength [shapes_on [dict get $routing shapes] psc]] \
        [llength [shapes_on [dict get $routing shapes] nsc]] [rocsyn::route::spacing_faults [dict get $routing shapes]]
} -match regexp -result {^0 [1-9][0-9]* [1-9][0-9]* \{\}$}

set inverter [rocsyn::place::place [rocsyn::netlist::read [file join $cases route inv.spice]]]
set routed [rocsyn::route::route $inverter]

test route-inverter-1 {the routed inverter has no spacing fault} -body {
    rocsyn::route::spacing_faults [dict get $routed shapes]
} -result {}

test route-inverter-2 {the routed inverter meets the Metal1 least area} -body {
    rocsyn::route::check_m1_area [dict get $routed shapes]
} -result {}

test route-inverter-3 {the routed inverter labels its pins A and Y} -body {
    lsort [lmap item [shapes_on [dict get $routed shapes] label] {lindex $item 1}]
} -result {A Y}

test route-inverter-4 {the routing keeps no keep-out shape} -body {
    shapes_on [dict get $routed shapes] m1 #edge
} -result {}

# PIN ACCESS
# Two access points 0.48 um apart on one track; Metal2 of another net comes
# from above onto one or both.
proc access_points {} {
    set across [rocsyn::geom via_m2_across]
    set along [rocsyn::geom via_m2_along]
    return [list [rocsyn::route::box m2 D 240 1680 $across $along] \
        [rocsyn::route::box m2 D 720 1680 $across $along]]
}
proc metal2_over {net x gap} {
    # a vertical wire whose lower end is GAP above the access landing
    set top [expr {1680 + [rocsyn::geom via_m2_along] / 2}]
    return [rocsyn::route::shape m2 $net [expr {$x - 100}] [expr {$top + $gap}] [expr {$x + 100}] 2800]
}

test route-access-1 {one covered access point leaves the pin reachable} -body {
    rocsyn::route::blocked_pins [dict create D [access_points]] [list [metal2_over y1 240 0]]
} -result {}

test route-access-2 {both access points covered, in either order of the shapes} -body {
    set a [metal2_over y1 240 0]
    set b [metal2_over y2 720 0]
    list [llength [rocsyn::route::blocked_pins [dict create D [access_points]] [list $a $b]]] \
        [llength [rocsyn::route::blocked_pins [dict create D [access_points]] [list $b $a]]]
} -result {2 2}

test route-access-3 {Metal2 exactly Mn.b away does not cover, one grid step closer does} -body {
    set space [rocsyn::geom m2_space]
    set far [list [metal2_over y1 240 $space] [metal2_over y2 720 $space]]
    set near [list [metal2_over y1 240 [expr {$space - 5}]] [metal2_over y2 720 [expr {$space - 5}]]]
    list [llength [rocsyn::route::blocked_pins [dict create D [access_points]] $far]] \
        [llength [rocsyn::route::blocked_pins [dict create D [access_points]] $near]]
} -result {0 2}

test route-access-4 {Metal2 of the pin's own net never blocks it} -body {
    rocsyn::route::blocked_pins [dict create D [access_points]] \
        [list [metal2_over D 240 0] [metal2_over D 720 0]]
} -result {}

# STEP PITCH
test route-step-1 {an uncontacted junction with a width step keeps Act.c plus Gat.d} -body {
    set step [expr {130 + [rule_nm Act_c] + [rule_nm Gat_d]}]
    list [rocsyn::template::gate_pitch uncontacted 130 130 0 1] \
        [rocsyn::template::gate_pitch uncontacted 130 130 1 1] \
        [rocsyn::template::gate_pitch uncontacted 130 130 2 1] \
        [rocsyn::template::gate_pitch uncontacted 130 130 0 0] $step
} -result {430 430 480 310 430}

# PMOS SIDE MARGIN
test route-margin-1 {PMOS diffusion ends at least pSD.c inside the cell's sides} -body {
    set least [rule_nm pSD_c]
    set width $tspc_width
    set bad {}
    foreach item $fixed {
        if {[lindex $item 0] ne "pdiff"} continue
        lassign $item - id x0 - x1 -
        if {$x0 < $least || $width - $x1 < $least} {lappend bad $id}
    }
    set bad
} -result {}

# ROUTING WORKERS
test route-workers-1 {one worker and two give the same placement and shapes} -setup {
    set netlist [rocsyn::netlist::read [file join $cases route inv.spice]]
    set saved $::rocsyn::workers
} -body {
    set ::rocsyn::workers 1
    lassign [rocsyn::place_and_route $netlist] one_placement one_routing
    set ::rocsyn::workers 2
    lassign [rocsyn::place_and_route $netlist] two_placement two_routing
    list [expr {[dict get $one_placement columns] eq [dict get $two_placement columns]}] \
        [expr {[dict get $one_routing shapes] eq [dict get $two_routing shapes]}]
} -cleanup {
    set ::rocsyn::workers $saved
} -result {1 1}

test route-workers-2 {a worker that dies without a result is a failed candidate, not a wait} -setup {
    set netlist [rocsyn::netlist::read [file join $cases route inv.spice]]
    set placement [rocsyn::place::place $netlist]
    set saved [info body ::rocsyn::route_in_workers]
    set script [file join $root rocsyn route_worker.tcl]
    # a worker script that exits at once stands in for one that crashed
    set broken [file join $root build tests route broken_worker.tcl]
    file mkdir [file dirname $broken]
    set handle [open $broken w]
    puts $handle "exit 3"
    close $handle
    proc ::rocsyn::route_in_workers_test {candidates {names {}}} [string map [list $script $broken {[file join $::rocsyn::root rocsyn route_worker.tcl]} [list $broken]] $saved]
} -body {
    set outcome [rocsyn::route_in_workers_test [list $placement]]
    list [lindex $outcome 0 0] [string match "*ended without a result*" [lindex $outcome 0 1]]
} -cleanup {
    rename ::rocsyn::route_in_workers_test {}
} -result {error 1}

cleanupTests
