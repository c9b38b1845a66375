package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn

set cases [file join $root tests cases supplies]
set work [file join $root build tests supplies]
file delete -force $work
file mkdir $work
set rocsyn::progress 0

rocsyn::rules load
rocsyn::template load dense

proc case {name} {
    return [file join $::cases $name]
}

# Checks the LEF of the case and returns the code and the message with the
# case folder left out.
proc checked {name cell} {
    set failed [catch {rocsyn::supplies::check_lef [case $name] $cell} message]
    return [list $failed [string map [list $::cases/ ""] $message]]
}

# RAILS OF THE TEMPLATE
test supplies-rails-1 {VDD is the top rail, inside the NWell, and VSS the bottom one} -body {
    rocsyn::supplies::rails
} -result {VDD 2940 VSS 0}

test supplies-rails-2 {an NWell that holds both rails gives no VDD} -setup {
    set saved $rocsyn::template::values
    dict set rocsyn::template::values nwell_y 0.0
} -body {
    rocsyn::supplies::rails
} -cleanup {
    set rocsyn::template::values $saved
} -returnCodes error -result {the NWell of the template (0 to 3.22 um) holds 2 of the rails at 0 and 2.94 um, so no rail is VDD}

test supplies-rails-3 {an NWell that starts 5 nm above the top edge holds no rail} -setup {
    set saved $rocsyn::template::values
    dict set rocsyn::template::values nwell_y 2.945
} -body {
    rocsyn::supplies::rails
} -cleanup {
    set rocsyn::template::values $saved
} -returnCodes error -match glob -result {*holds 0 of the rails*}

test supplies-rails-4 {an NWell that starts at the top edge, or 5 nm above the bottom one, holds the top rail only} -setup {
    set saved $rocsyn::template::values
} -body {
    lmap low {2.94 0.005} {
        dict set rocsyn::template::values nwell_y $low
        rocsyn::supplies::rails
    }
} -cleanup {
    set rocsyn::template::values $saved
} -result {{VDD 2940 VSS 0} {VDD 2940 VSS 0}}

# SUPPLY LABELS OF THE PAINTER
# port_spot is the painter's only use of the rails and calls no Magic
# command, so draw.tcl is read here for it alone.
source [file join $root rocsyn draw.tcl]
set ::rocsyn::workers 1
set inverter [rocsyn::netlist::read [file join $root tests cases route inv.spice]]
lassign [rocsyn::place_and_route $inverter] inverter_placement inverter_routing
set kinds [dict create row [list [dict get $inverter_placement width] [dict get $inverter_routing shapes]]]
foreach kind {tap fill} {
    set placement [rocsyn::route::tie_placement [dict create name $kind ports {VDD VSS}] $kind]
    dict set kinds $kind [list [dict get $placement width] [dict get [rocsyn::route::tie_routing $placement $kind] shapes]]
}

test supplies-painter-1 {VDD is labelled on the rail inside the NWell and VSS on the other, in a row cell, a tap and a fill} -body {
    dict map {kind entry} $kinds {
        lassign $entry width shapes
        list [rocsyn::draw::port_spot VDD $shapes $width] [rocsyn::draw::port_spot VSS $shapes $width]
    }
} -result {row {{720 2940 m1} {720 0 m1}} tap {{480 2940 m1} {480 0 m1}} fill {{240 2940 m1} {240 0 m1}}}

test supplies-painter-2 {rails drawn with their nets exchanged leave the label no rail of its own net} -body {
    dict map {kind entry} $kinds {
        lassign $entry width shapes
        set swapped [lmap item $shapes {
            lset item 1 [string map {VDD VSS VSS VDD} [lindex $item 1]]
        }]
        catch {rocsyn::draw::port_spot VDD $swapped $width} message
        set message
    }
} -result {row {no Metal1 of VDD runs across the cell on the rail at y = 2.94 um, which the template makes VDD} tap {no Metal1 of VDD runs across the cell on the rail at y = 2.94 um, which the template makes VDD} fill {no Metal1 of VDD runs across the cell on the rail at y = 2.94 um, which the template makes VDD}}

# LEF OF A BUILT CELL
# The good files are the LEFs of a make run, and each swapped one has the
# shapes of its VDD and VSS pins exchanged, pin names and uses kept, as Magic
# writes them when the two labels are exchanged.
test supplies-lef-1 {the fill, tap and inv_1 of a build pass} -body {
    lmap cell {fill tap inv_1} {checked $cell.lef $cell}
} -result {{0 {VDD 2.94 VSS 0}} {0 {VDD 2.94 VSS 0}} {0 {VDD 2.94 VSS 0}}}

test supplies-lef-2 {a fill with its supplies exchanged fails, naming the cell and the pin} -body {
    checked fill_swapped.lef fill
} -result {1 {supply pins of fill: pin VDD reaches the VSS rail at y = 0 um with RECT 0 -0.13 0.48 0.13 in fill_swapped.lef}}

test supplies-lef-3 {a tap with its supplies exchanged fails} -body {
    checked tap_swapped.lef tap
} -result {1 {supply pins of tap: pin VDD reaches the VSS rail at y = 0 um with RECT 0 -0.13 0.96 0.13 in tap_swapped.lef}}

test supplies-lef-4 {an inv_1 with its supplies exchanged fails} -body {
    checked inv_1_swapped.lef inv_1
} -result {1 {supply pins of inv_1: pin VDD reaches the VSS rail at y = 0 um with RECT 0 -0.13 1.44 0.13 in inv_1_swapped.lef}}

test supplies-lef-5 {a LEF without the VSS pin fails} -body {
    checked fill_no_vss.lef fill
} -result {1 {supply pins of fill: fill_no_vss.lef has no pin VSS}}

test supplies-lef-6 {a missing LEF fails} -body {
    set failed [catch {rocsyn::supplies::check_lef [file join $work absent.lef] fill} message]
    list $failed [string map [list $work/ ""] $message]
} -result {1 {supply pins of fill: LEF absent.lef not found}}

test supplies-lef-7 {a RECT with three numbers fails, naming the line} -body {
    checked fill_garbled_rect.lef fill
} -result {1 {supply pins of fill: fill_garbled_rect.lef:23: garbled or unsupported shape in pin VDD: RECT 0.000 2.810 0.480 ;}}

test supplies-lef-8 {a RECT with a word for a number fails} -body {
    checked fill_word_rect.lef fill
} -result {1 {supply pins of fill: fill_word_rect.lef:31: garbled RECT in pin VSS: RECT 0.000 -0.130 0.48O 0.130 ;}}

test supplies-lef-9 {a VDD rail 5 nm short of the cell's edge is no rail} -body {
    checked fill_short_rail.lef fill
} -result {1 {supply pins of fill: pin VDD has no Metal1 across the rail inside the NWell at y = 2.94 um in fill_short_rail.lef}}

test supplies-lef-10 {a VDD rail that stops at the row edge is no rail} -body {
    checked fill_half_rail.lef fill
} -result {1 {supply pins of fill: pin VDD has no Metal1 across the rail inside the NWell at y = 2.94 um in fill_half_rail.lef}}

test supplies-lef-11 {a VDD pin with the use of ground fails} -body {
    checked fill_vdd_ground.lef fill
} -result {1 {supply pins of fill: pin VDD has USE GROUND in fill_vdd_ground.lef, not POWER}}

test supplies-lef-12 {a macro lower than the template's row fails} -body {
    checked fill_low.lef fill
} -result {1 {supply pins of fill: fill_low.lef gives the macro a height of 2.52 um, the template 2.94 um}}

test supplies-lef-13 {a VDD strap down to the VSS rail's centre fails, and 5 nm above it passes} -body {
    list [checked tap_vdd_to_vss_rail.lef tap] [checked tap_vdd_near_vss_rail.lef tap]
} -result {{1 {supply pins of tap: pin VDD reaches the VSS rail at y = 0 um with RECT 0.4 0 0.56 2.81 in tap_vdd_to_vss_rail.lef}} {0 {VDD 2.94 VSS 0}}}

test supplies-lef-14 {a LEF of another cell fails} -body {
    checked fill.lef tap
} -result {1 {supply pins of tap: fill.lef has no MACRO tap}}

test supplies-lef-15 {every cell of the committed library LEF has its supplies on their own rails} -body {
    lmap row [rocsyn::manifest] {
        set cell [lindex $row 0]
        list $cell [rocsyn::supplies::check_lef [file join $root lef rocsyn_dense.lef] $cell]
    }
} -match glob -result {{inv_1 {VDD 2.94 VSS 0}} *}

# THE PAINTER WITH ITS SUPPLIES EXCHANGED
# A copy of the package with the deliberate bug of
# tests/faults/supplies_exchanged.patch synthesises fill in Magic, which must
# fail and write nothing. The same copy without the patch builds it.
proc copy_package {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach part {bin rocsyn templates xschem library.tcl} {
        file copy [file join $::root $part] $folder
    }
    return $folder
}

proc magic_fill {folder out} {
    set script [join [list "rocsyn::rules load" "rocsyn::template load dense" \
        [list rocsyn::synth fill -out $out]] \n]
    exec [file join $folder bin rocsyn] -c $script 2>@1
}

test supplies-fault-1 {the painter with exchanged supplies fails the synthesis of fill and writes nothing} -setup {
    set copy [copy_package [file join $work copy]]
    set good [file join $work good]
    set bad [file join $work bad]
} -body {
    set built [catch {magic_fill $copy $good} log]
    exec patch -s -p1 -d $copy < [file join $root tests faults supplies_exchanged.patch]
    set failed [catch {magic_fill $copy $bad} message]
    list $built [file exists [file join $good lef fill.lef]] $failed \
        [regexp -line {^rocsyn: rocsyn::synth fill: supply pins of fill: pin VDD reaches the VSS rail at y = 0 um} $message] \
        [file exists $bad]
} -result {0 1 1 1 0}

cleanupTests
