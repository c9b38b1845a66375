package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn

rocsyn::rules load
rocsyn::template load dense

set cases [file join $root tests cases place]

proc case {name} {
    return [rocsyn::netlist::read [file join $::cases $name]]
}

proc with_devices {netlist order} {
    set devices [dict get $netlist devices]
    dict set netlist devices [lmap index $order {lindex $devices $index}]
    return $netlist
}

# what fixes a placement: gate, x and the finger of each row with its left net
proc layout_of {placement} {
    set result {}
    foreach column [dict get $placement columns] {
        set item [list [dict get $column gate] [dict get $column x]]
        foreach side {p n} {
            set entry [dict get $column $side]
            lappend item [expr {$entry eq "" ? "-" : [list [dict get $entry id] [dict get $entry left] [dict get $entry right]]}]
        }
        lappend result $item
    }
    return $result
}

proc column_of {placement id} {
    set index 0
    foreach column [dict get $placement columns] {
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry ne "" && [dict get $entry id] eq $id} {return $index}
        }
        incr index
    }
    error "finger $id is not placed"
}

proc junctions_of {placement net} {
    lmap junction [dict get $placement junctions] {
        if {[dict get $junction net] ne $net} continue
        set junction
    }
}

proc finger_named {placement id} {
    foreach finger [dict get $placement fingerlist] {
        if {[dict get $finger id] eq $id} {return $finger}
    }
    error "no finger $id"
}

proc finger_widths {fingers device} {
    lmap finger $fingers {
        if {[dict get $finger device] ne $device} continue
        dict get $finger w
    }
}

set tspc [case tspc_mdff.spice]
lassign [rocsyn::scale_drive $tspc 1] tspc scaled
set placed [rocsyn::place::place $tspc]

# CELL WIDTH
# Hand values for inv_1 (L 0.13 um). The gate lies half a gate (0.065 um), a
# contacted diffusion end (Cnt.f + Cnt.a + Cnt.c = 0.34 um) and the pSD
# enclosure (pSD.c 0.18 um) from the left edge, at 0.585 um. Y ends both rows
# on the right, so its contacts move out by 0.34 - (0.19 + 0.065) = 0.085 um,
# and the right edge lies at 0.585 + 0.585 + 0.085 = 1.255 um, three sites.
test place-width-1 {inv_1 is its diffusion and margins wide, rounded up to whole sites} -body {
    set placement [rocsyn::place::place [case inv_1.spice]]
    lassign [rocsyn::place::positions [dict get $placement columns]] xs right
    list [lindex $xs 0] $right [dict get $placement width]
} -result {585 1255 1440}

test place-width-2 {the spare width is shared out on both sides, on the grid} -body {
    set placement [rocsyn::place::place [case inv_1.spice]]
    dict get [lindex [dict get $placement columns] 0] x
} -result 675

# TSPC_MDFF AT DRIVE 1

test place-tspc-1 {the case netlist is the eleven devices of tspc_mdff, none scaled at drive 1} -body {
    list [dict get $tspc name] [llength [dict get $tspc devices]] $scaled [dict get $placed fingers]
} -result {tspc_mdff 11 {} 11}

test place-tspc-2 {n1 and n2 are the private nets and the uncontacted junctions} -body {
    list [dict get $placed private] [dict get $placed uncontacted]
} -result {{n1 n2} {n1 n2}}

test place-tspc-3 {the PMOS row asks the two-pad uncontacted pitch at n1} -body {
    set asked {}
    foreach junction [junctions_of $placed n1] {
        if {[dict get $junction row] ne "p"} continue
        set left [lindex [dict get $placed columns] [column_of $placed [dict get $junction left]]]
        set right [lindex [dict get $placed columns] [column_of $placed [dict get $junction right]]]
        lappend asked [dict get $junction kind] [rocsyn::template::gate_pitch [dict get $junction kind] \
            [dict get $left p l] [dict get $right p l]]
    }
    list $asked [rocsyn::template::gate_pitch uncontacted 130 130]
} -result {{uncontacted 480} 480}

test place-tspc-4 {n1 is drawn at the two-pad uncontacted pitch, not widened by the NMOS row} -body {
    list [rocsyn::place::junction_pitch $placed n1] [rocsyn::template::gate_pitch uncontacted 130 130]
} -result {480 480}

test place-tspc-5 {every junction of a private net is shared by adjacent columns} -body {
    set wrong {}
    foreach net [dict get $placed private] {
        set found [junctions_of $placed $net]
        if {[llength $found] != 1} {
            lappend wrong "$net has [llength $found] junctions"
            continue
        }
        set junction [lindex $found 0]
        if {[dict get $junction kind] ne "uncontacted"} {
            lappend wrong "$net is [dict get $junction kind]"
            continue
        }
        set step [expr {[column_of $placed [dict get $junction right]] - [column_of $placed [dict get $junction left]]}]
        if {$step != 1} {lappend wrong "$net spans $step columns"}
    }
    set wrong
} -result {}

test place-tspc-6 {the cell width is a whole number of 0.48 um sites} -body {
    set width [dict get $placed width]
    list [expr {$width % 480}] [expr {$width > 0}]
} -result {0 1}

test place-tspc-7 {every finger is placed exactly once} -body {
    set ids {}
    foreach column [dict get $placed columns] {
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry ne ""} {lappend ids [dict get $entry id]}
        }
    }
    set wanted [lmap device [dict get $tspc devices] {dict get $device name}]
    list [expr {[lsort $ids] eq [lsort $wanted]}] [llength $ids]
} -result {1 11}

test place-tspc-8 {each column has at most one finger per row, on the column's gate net} -body {
    set wrong {}
    foreach column [dict get $placed columns] {
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry eq ""} continue
            set finger [finger_named $placed [dict get $entry id]]
            if {[dict get $finger gate] ne [dict get $column gate] || [dict get $finger type] ne $side} {
                lappend wrong [dict get $entry id]
            }
        }
    }
    set wrong
} -result {}

test place-tspc-9 {gate centres stay on the grid and rise left to right} -body {
    set xs [lmap column [dict get $placed columns] {dict get $column x}]
    list [expr {$xs eq [lsort -integer $xs]}] [lsearch -all -inline -not [lmap x $xs {expr {$x % 5}}] 0]
} -result {1 {}}

# INPUT ORDER

test place-order-1 {devices in reverse order give the same placement} -body {
    set reversed [with_devices $tspc [lreverse [lsearch -all [dict get $tspc devices] *]]]
    expr {[layout_of [rocsyn::place::place $reversed]] eq [layout_of $placed]}
} -result 1

test place-order-2 {devices in a shuffled order give the same placement} -body {
    set shuffled [with_devices $tspc {4 9 0 7 2 10 5 1 8 3 6}]
    expr {[layout_of [rocsyn::place::place $shuffled]] eq [layout_of $placed]}
} -result 1

# FOLDING

set fold [rocsyn::place::fingers [case fold.spice]]

test place-fold-1 {an NMOS exactly as wide as the row stays one finger} -body {
    finger_widths $fold MN68
} -result 680

test place-fold-2 {an NMOS one grid step wider folds into two fingers whose widths add up} -body {
    set widths [finger_widths $fold MN685]
    list [llength $widths] [tcl::mathop::+ {*}$widths] [lmap width $widths {expr {$width <= 680}}]
} -result {2 685 {1 1}}

test place-fold-3 {a PMOS exactly as wide as the row stays one finger} -body {
    finger_widths $fold MP110
} -result 1100

test place-fold-4 {a PMOS one grid step wider folds into two fingers whose widths add up} -body {
    set widths [finger_widths $fold MP1105]
    list [llength $widths] [tcl::mathop::+ {*}$widths] [lmap width $widths {expr {$width <= 1100}}]
} -result {2 1105 {1 1}}

test place-fold-5 {folded fingers take numbered names and keep the device's nets} -body {
    lmap finger $fold {
        if {[dict get $finger device] ne "MP1105"} continue
        list [dict get $finger id] [dict get $finger gate] [dict get $finger nets]
    }
} -result {{MP1105.0 D {Y VDD}} {MP1105.1 D {Y VDD}}}

test place-fold-6 {a device exactly as narrow as a contacted diffusion is kept} -body {
    finger_widths $fold MN30
} -result 300

test place-fold-7 {a device narrower than a contacted diffusion fails} -body {
    rocsyn::place::fingers [case narrow.spice]
} -returnCodes error -result {device MN: finger of 0.295 um is narrower than a contacted diffusion (0.3 um)}

test place-fold-8 {every folded finger of an inverter at drive 2 is placed once} -body {
    set placement [rocsyn::place::place [case fold_inv.spice]]
    set ids {}
    foreach column [dict get $placement columns] {
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry ne ""} {lappend ids [dict get $entry id]}
        }
    }
    list [lsort $ids] [dict get $placement fingers]
} -result {{MN.0 MN.1 MP.0 MP.1} 4}

# GREEDY SEARCH ABOVE THE EXHAUSTIVE BOUND

test place-greedy-1 {above the exhaustive bound the placement is repeatable} -setup {
    set saved $rocsyn::place::exhaustive_limit
    set rocsyn::place::exhaustive_limit 4
} -body {
    set first [rocsyn::place::place $tspc]
    set second [rocsyn::place::place $tspc]
    list [dict get $first exhaustive] [expr {[layout_of $first] eq [layout_of $second]}] \
        [expr {[dict get $first width] % 480}]
} -cleanup {
    set rocsyn::place::exhaustive_limit $saved
} -result {0 1 0}

test place-greedy-2 {above the exhaustive bound the placement does not depend on the device order} -setup {
    set saved $rocsyn::place::exhaustive_limit
    set rocsyn::place::exhaustive_limit 4
} -body {
    set first [rocsyn::place::place $tspc]
    set reversed [rocsyn::place::place [with_devices $tspc [lreverse [lsearch -all [dict get $tspc devices] *]]]]
    expr {[layout_of $first] eq [layout_of $reversed]}
} -cleanup {
    set rocsyn::place::exhaustive_limit $saved
} -result 1

test place-greedy-3 {the bound is restored after the greedy tests} -body {
    list $rocsyn::place::exhaustive_limit [dict get [rocsyn::place::place $tspc] exhaustive]
} -result {16 1}

# A PRIVATE JUNCTION OVER A CONTACT
# The series PMOS pair of a NOR2 shares m, and the parallel NMOS pair under
# it shares a contacted Y. Paired columns would draw m at the contacted
# 0.51 um; a lone finger keeps it at 0.48 um in the same three sites.

set stack [case stack_over_pair.spice]
set stacked [rocsyn::place::place $stack]

proc paired {placement} {
    foreach column [dict get $placement columns] {
        if {[dict get $column p] eq "" || [dict get $column n] eq ""} {return 0}
    }
    return 1
}

test place-lone-1 {m is drawn at the two-pad uncontacted pitch in three sites} -body {
    list [dict get $stacked uncontacted] [rocsyn::place::junction_pitch $stacked m] [dict get $stacked width]
} -result {m 480 1920}

test place-lone-2 {the finger that closes m stands alone in its column} -body {
    set junction [lindex [junctions_of $stacked m] 0]
    set column [lindex [dict get $stacked columns] [column_of $stacked [dict get $junction right]]]
    list [dict get $junction row] [expr {[dict get $column p] ne ""}] [dict get $column n]
} -result {p 1 {}}

test place-lone-3 {paired columns, kept as an alternative, stretch m by 0.03 um} -body {
    set found {}
    foreach item [dict get $stacked alternatives] {
        if {[paired $item]} {
            lassign [rocsyn::place::positions [dict get $item columns]] xs right stretch
            lappend found [rocsyn::place::junction_pitch $item m] $stretch
            break
        }
    }
    set found
} -result {510 30}

test place-lone-4 {a gate with no private junction pending keeps its two fingers in one column} -body {
    set placement [rocsyn::place::place [case inv_1.spice]]
    list [llength [dict get $placement columns]] [paired $placement]
} -result {1 1}

# LOWER BOUND
# The bound taken at every step of a finished placement must not pass its
# width, or the search drops placements as narrow as the best.

proc bounds_of {netlist} {
    set placement [rocsyn::place::place $netlist]
    set state [dict create columns {} used {} xs {} last {p "" n ""} density 0 stretch 0]
    set bounds {}
    foreach column [dict get $placement columns] {
        set state [rocsyn::place::advance $state $column]
        lappend bounds [rocsyn::place::lower_bound $state]
    }
    list [dict get $placement width] $bounds
}

test place-bound-1 {the bound stays within the width while a lone finger closes m} -body {
    lassign [bounds_of $stack] width bounds
    list $width [lmap bound $bounds {expr {$bound <= $width}}]
} -result {1920 {1 1 1}}

test place-bound-2 {the bound stays within the width at every column of tspc_mdff} -body {
    lassign [bounds_of $tspc] width bounds
    lsort -unique [lmap bound $bounds {expr {$bound <= $width}}]
} -result 1

# PRIVATE JUNCTIONS IN BOTH ROWS
# Series pairs in both rows on the same gates meet at one boundary, where
# both rows ask the two-pad pitch.

set both [case stack_over_stack.spice]

test place-both-1 {m and k are drawn at the two-pad uncontacted pitch in paired columns} -body {
    set placement [rocsyn::place::place $both]
    list [dict get $placement uncontacted] [rocsyn::place::junction_pitch $placement m] \
        [rocsyn::place::junction_pitch $placement k] [paired $placement] [dict get $placement width]
} -result {{k m} 480 480 1 1920}

# REPEATED STATES
# At drive 2 the narrowest placement is 2.88 um. A search that drops a state
# when the same fingers were placed before at a smaller x, whatever the x,
# ends at 3.36 um.

test place-seen-1 {the stacked case at drive 2 is placed in six sites} -body {
    lassign [rocsyn::scale_drive $both 2] scaled
    dict get [rocsyn::place::place $scaled] width
} -result 2880

test place-seen-2 {a last column with or without its own pad gives two states} -body {
    set fingers [rocsyn::place::fingers $both]
    set ids [lmap finger $fingers {dict get $finger id}]
    set pa [lsearch -exact $ids MPA]
    set na [lsearch -exact $ids MNA]
    set first [dict create gate A p [rocsyn::place::entry $fingers $pa 1] n ""]
    set second [dict create gate A p "" n [rocsyn::place::entry $fingers $na 0]]
    set used [dict create $pa 1 $na 1]
    set bridged [dict create columns [list $first $second] used $used xs {600 900} density 0 stretch 0 \
        last [list p [list [dict get $first p] 0] n [list [dict get $second n] 1]]]
    set alone [dict create columns [list $second] used $used xs {900} density 0 stretch 0 \
        last [list p [list [dict get $first p] 0] n [list [dict get $second n] 0]]]
    list [lindex [rocsyn::place::state_key $bridged] end] [lindex [rocsyn::place::state_key $alone] end]
} -result {0 1}

# GATE PADS PAST A LONE FINGER
# A gate with its pad in one row and a lone finger in the other has a padless
# column bridged to the pad. The next gate's pad must clear that pad (pad plus
# Gat.b, 0.48 um), not only the lone finger's gate line (0.395 um). Each
# clocked stack of the latch ends in such a column. A placer that measured
# only from the column just before put the next pad 0.425 um from the earlier
# one, and the kit's DRC found Gat.b between the two pads.

set latch [case clocked_latch.spice]
set latches {}
foreach drive {1 2} {
    lassign [rocsyn::scale_drive $latch $drive] scaled
    foreach style {dense relaxed paired} {
        set placement [rocsyn::place::place $scaled $style]
        dict set latches $drive $style [concat [list $placement] [dict get $placement alternatives]]
    }
}

# Every pad against each earlier column back to the nearest pad: Gat.b between
# the two pads, and between the pad and the gate line of a padless column.
# Returns the faults and how many pads stand behind padless columns.
proc pad_faults {placement} {
    set pad [rocsyn::geom gate_pad]
    set space [rocsyn::geom poly_space]
    set columns [dict get $placement columns]
    set faults {}
    set bridged 0
    for {set index 1} {$index < [llength $columns]} {incr index} {
        set column [lindex $columns $index]
        if {![dict get $column pad]} continue
        set x [dict get $column x]
        if {![dict get [lindex $columns $index-1] pad]} {incr bridged}
        for {set back [expr {$index - 1}]} {$back >= 0} {incr back -1} {
            set before [lindex $columns $back]
            if {[dict get $before pad]} {
                set least [expr {$pad + $space}]
            } else {
                set length [rocsyn::place::column_length $before]
                set least [expr {$pad / 2 + $space + $length - $length / 2}]
            }
            set distance [expr {$x - [dict get $before x]}]
            if {$distance < $least} {
                lappend faults "[dict get $before gate] at [dict get $before x] to [dict get $column gate] at $x: $distance"
            }
            if {[dict get $before pad]} break
        }
    }
    list $faults $bridged
}

# Drawn poly of two gate nets closer than Gat.b, corner to corner included
proc poly_faults {placement} {
    set space [rocsyn::geom poly_space]
    set shapes [lsearch -all -inline -index 0 [rocsyn::route::devices $placement] poly]
    set faults {}
    foreach first $shapes {
        lassign $first layer net x0 y0 x1 y1
        foreach second $shapes {
            lassign $second layer other u0 v0 u1 v1
            if {[string compare $net $other] >= 0} continue
            set dx [expr {max(0, $u0 - $x1, $x0 - $u1)}]
            set dy [expr {max(0, $v0 - $y1, $y0 - $v1)}]
            if {$dx * $dx + $dy * $dy < $space * $space} {
                lappend faults "$net ($x0 $y0 $x1 $y1) $other ($u0 $v0 $u1 $v1)"
            }
        }
    }
    return $faults
}

test place-pads-1 {the densest latch at drive 1 puts a pad behind a lone finger and keeps pad and Gat.b to the pad before} -body {
    lassign [pad_faults [lindex [dict get $latches 1 dense] 0]] faults bridged
    list $faults [expr {$bridged > 0}]
} -result {{} 1}

test place-pads-2 {every kept placement of the latch at drive 1 and 2 keeps the pads apart} -body {
    set found {}
    set bridged 0
    dict for {drive styles} $latches {
        dict for {style placements} $styles {
            set rank 0
            foreach placement $placements {
                lassign [pad_faults $placement] faults count
                incr bridged $count
                if {[llength $faults]} {lappend found "x$drive $style $rank: $faults"}
                incr rank
            }
        }
    }
    list $found [expr {$bridged > 0}]
} -result {{} 1}

test place-pads-3 {the drawn poly of every kept placement of the latch keeps Gat.b between gate nets} -body {
    set found {}
    dict for {drive styles} $latches {
        dict for {style placements} $styles {
            set rank 0
            foreach placement $placements {
                set faults [poly_faults $placement]
                if {[llength $faults]} {lappend found "x$drive $style $rank: [lindex $faults 0]"}
                incr rank
            }
        }
    }
    set found
} -result {}

test place-pads-4 {runs of two and more padless columns on one gate, at drive 2, keep the next pad clear} -body {
    lassign [rocsyn::scale_drive [case one_row.spice] 2] scaled
    set placement [rocsyn::place::place $scaled]
    set found {}
    set long 0
    foreach item [concat [list $placement] [dict get $placement alternatives]] {
        lassign [pad_faults $item] faults
        lappend found {*}$faults
        set run 0
        foreach column [dict get $item columns] {
            if {![dict get $column pad]} {incr run; continue}
            if {$run >= 2} {incr long}
            set run 0
        }
        lappend found {*}[poly_faults $item]
    }
    list $found [expr {$long > 0}]
} -result {{} 1}

# The n fingers of X stand first in their row, so only the poly holds them
# back. CLK's pad ends at 0.585 + 0.15 um, and the first gate line of X starts
# Gat.b past it, at 0.98 - 0.065 um. The paired style gives the contacted
# junction on VSS the crossing pitch, so the second stands 0.68 um on.
test place-pads-5 {padless gate lines clear the pad of the gate net before their own} -setup {
    rocsyn::place::place [lindex [rocsyn::scale_drive $latch 2] 0] paired
} -body {
    set fingers [lsort -command rocsyn::place::compare_fingers \
        [rocsyn::place::fingers [lindex [rocsyn::scale_drive $latch 2] 0]]]
    set ids [lmap finger $fingers {dict get $finger id}]
    set columns {}
    foreach {gate p porient n norient} {CLK MP4 0 "" 0  X MPO.0 1 "" 0  X "" 0 MNO.0 0  X "" 0 MNO.1 1} {
        set pentry [expr {$p eq "" ? "" : [rocsyn::place::entry $fingers [lsearch -exact $ids $p] $porient]}]
        set nentry [expr {$n eq "" ? "" : [rocsyn::place::entry $fingers [lsearch -exact $ids $n] $norient]}]
        lappend columns [dict create gate $gate p $pentry n $nentry]
    }
    lassign [rocsyn::place::positions $columns] xs
    set edge [expr {[lindex $xs 0] + [rocsyn::geom gate_pad] / 2}]
    list $xs [lmap x [lrange $xs 2 3] {expr {$x - 130 / 2 - $edge}}]
} -result {{585 1605 980 1660} {180 860}}

test place-pads-6 {states that differ only where the gate before reaches give two states} -body {
    set fingers [lsort -command rocsyn::place::compare_fingers [rocsyn::place::fingers $both]]
    set ids [lmap finger $fingers {dict get $finger id}]
    rocsyn::place::place $both
    set pb [lsearch -exact $ids MPB]
    set pa [lsearch -exact $ids MPA]
    set first [dict create gate B p [rocsyn::place::entry $fingers $pb 0] n ""]
    set second [dict create gate A p [rocsyn::place::entry $fingers $pa 0] n ""]
    set columns [list $first $second]
    set last [list p [list [dict get $second p] 1] n ""]
    set used [dict create $pb 1 $pa 1]
    set near [dict create columns $columns used $used xs {600 1080} last $last density 0 stretch 0]
    set far [dict create columns $columns used $used xs {300 1080} last $last density 0 stretch 0]
    list [expr {[rocsyn::place::state_key $near] ne [rocsyn::place::state_key $far]}] \
        [rocsyn::place::reach_key $near] [rocsyn::place::reach_key $far]
} -result {1 {150 -330} {150 -630}}

# CLK stands at 0.6 um with its pad, X at 1.2 um. A later padless column of X
# is held back by CLK's poly only where the nearer row lets it come within
# 0.15 + 0.18 + 0.065 um of 0.6 um; a row's next finger stands at least
# 0.31 um past its last one.
test place-pads-7 {the reach of the run before is kept in the key only where the nearer row lets it hold a column back} -setup {
    rocsyn::place::place [lindex [rocsyn::scale_drive $latch 2] 0] paired
} -body {
    set fingers [lsort -command rocsyn::place::compare_fingers \
        [rocsyn::place::fingers [lindex [rocsyn::scale_drive $latch 2] 0]]]
    set ids [lmap finger $fingers {dict get $finger id}]
    set result {}
    foreach {p n} {MPO.0 MNO.0  MPO.0 ""  "" MNO.0} {
        set used {}
        set columns {}
        set last {}
        set first [dict create gate CLK]
        set second [dict create gate X]
        foreach side {p n} id [list MP4 MNI] later [list $p $n] {
            set index [lsearch -exact $ids $id]
            dict set first $side [rocsyn::place::entry $fingers $index 0]
            dict set used $index 1
            dict set last $side [list [dict get $first $side] 0]
            if {$later eq ""} {
                dict set second $side ""
                continue
            }
            set index [lsearch -exact $ids $later]
            dict set second $side [rocsyn::place::entry $fingers $index 0]
            dict set used $index 1
            dict set last $side [list [dict get $second $side] 1]
        }
        lappend result [rocsyn::place::reach_key [dict create columns [list $first $second] \
            used $used xs {600 1200} last $last density 0 stretch 0]]
    }
    set result
} -result {{150 -} {150 -450} {150 -450}}

test place-pads-8 {the reach of a run is its rightmost poly edge, whichever column holds it} -body {
    set fingers [rocsyn::place::fingers $both]
    set ids [lmap finger $fingers {dict get $finger id}]
    set b [dict create gate B p [rocsyn::place::entry $fingers [lsearch -exact $ids MPB] 0] n ""]
    set pad [dict create gate A p [rocsyn::place::entry $fingers [lsearch -exact $ids MPA] 0] n ""]
    set lone [dict create gate A p "" n [rocsyn::place::entry $fingers [lsearch -exact $ids MNA] 0]]
    list [rocsyn::place::poly_reach [list $b $pad $lone] {100 600 630}] \
        [rocsyn::place::poly_reach [list $b $pad $lone] {100 600 800}] \
        [rocsyn::place::poly_reach [list $pad $lone] {600 800}]
} -result {{750 250} {865 250} {865 {}}}

test place-pads-9 {a padded column reaches by its pad or by a longer gate, whichever is wider} -body {
    set pad [rocsyn::geom gate_pad]
    list [rocsyn::place::poly_half 130 1 $pad right] [rocsyn::place::poly_half 400 1 $pad right] \
        [rocsyn::place::poly_half 400 1 $pad left] [rocsyn::place::poly_half 130 0 $pad right] \
        [rocsyn::place::poly_half 131 0 $pad left] [rocsyn::place::poly_half 131 0 $pad right]
} -result {150 200 200 65 65 66}

test place-pads-10 {the bound stays within the width at every column of the latch} -body {
    set found {}
    foreach drive {1 2} {
        lassign [bounds_of [lindex [rocsyn::scale_drive $latch $drive] 0]] width bounds
        lappend found $width [lsort -unique [lmap bound $bounds {expr {$bound <= $width}}]]
    }
    set found
} -result {4800 1 5280 1}

# COST ORDER

test place-cost-1 {the narrower placement wins in either order} -body {
    set narrow {4800 30 4 9000 {MPS1/y2 MNS1/n3}}
    set wide {5280 0 2 3000 {MP1/n1 MN1/VSS}}
    list [rocsyn::place::better $narrow $wide] [rocsyn::place::better $wide $narrow]
} -result {1 0}

test place-cost-2 {at equal width the smaller stretch wins in either order, whatever the density} -body {
    set tight {5280 0 4 9000 b}
    set stretched {5280 30 3 3000 a}
    list [rocsyn::place::better $tight $stretched] [rocsyn::place::better $stretched $tight]
} -result {1 0}

test place-cost-3 {at equal width and stretch the lower routing density wins in either order} -body {
    set dense {5280 0 4 3000 a}
    set sparse {5280 0 3 9000 b}
    list [rocsyn::place::better $sparse $dense] [rocsyn::place::better $dense $sparse]
} -result {1 0}

test place-cost-6 {at equal width, stretch and density the shorter wiring wins in either order} -body {
    set short {5280 0 3 3000 b}
    set long {5280 0 3 3005 a}
    list [rocsyn::place::better $short $long] [rocsyn::place::better $long $short]
} -result {1 0}

test place-cost-4 {equal costs fall back to the name order, and a cost is not better than itself} -body {
    set first {5280 0 3 3000 {MN1/VSS MP1/n1}}
    set second {5280 0 3 3000 {MN1/y1 MP1/n1}}
    list [rocsyn::place::better $first $second] [rocsyn::place::better $second $first] \
        [rocsyn::place::better $first $first]
} -result {1 0 0}

test place-cost-5 {the kept placements run from narrowest to widest} -body {
    set widths [lmap item [concat [list $placed] [dict get $placed alternatives]] {dict get $item width}]
    expr {$widths eq [lsort -integer $widths]}
} -result 1

cleanupTests
