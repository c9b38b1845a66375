package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rocsyn compare.tcl]

set cases [file join $root tests cases compare]
set work [file join $root build tests compare]
file delete -force $work
file mkdir $work

set lefs [list tspc_mdff [file join $cases ours.lef] sg13g2_dfrbp_1 [file join $cases kit.lef]]
set values [file join $cases values.csv]

proc case_lines {} {
    set handle [open $::values r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

proc write_lines {name lines} {
    set path [file join $::work $name.csv]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The lines of the case with one line replaced, removed (an empty line) or added.
proc replaced {name index line} {
    if {$line eq ""} {
        return [write_lines $name [lreplace [case_lines] $index $index]]
    }
    return [write_lines $name [lreplace [case_lines] $index $index $line]]
}

proc message {path} {
    catch {rocsyn::compare::figures $path $::lefs} found
    return [string map [list $::work/ {} $::cases/ {}] $found]
}

proc row {figures corner figure} {
    return [lmap key {tspc_mdff sg13g2_dfrbp_1 ratio} {format %.6g [dict get $figures $corner $figure $key]}]
}

# ROUND-NUMBER CASE
# Areas 5 x 3 = 15 um2 and 10 x 4 = 40 um2, so the ratio is 0.375. Every
# ratio of values.csv is exact: 5/20 = 0.25, 150/200 = 0.75, 3.5/2.5 = 1.4,
# 240/300 = 0.8, 2.0/1.6 = 1.25, 0.25/16 = 0.015625.

test compare-figures-1 {area and ratios against the hand values} -body {
    set figures [rocsyn::compare::figures $values $lefs]
    list [row $figures tt area_um2] [row $figures tt held_fj] [row $figures tt fall_ps] [row $figures tt fmax_ghz] \
        [row $figures ss fall_ps] [row $figures ss fmax_ghz] [row $figures ss held_high_fj]
} -result {{15 40 0.375} {5 20 0.25} {150 200 0.75} {3.5 2.5 1.4} {240 300 0.8} {2 1.6 1.25} {0.25 16 0.015625}}

test compare-figures-2 {every figure at both corners, in a fixed order} -body {
    set figures [rocsyn::compare::figures $values $lefs]
    list [dict keys $figures] [dict keys [dict get $figures tt]] [dict keys [dict get $figures ss]]
} -result {{tt ss} {area_um2 held_fj held_low_fj held_high_fj toggle_fj clock_pin_fj rise_ps fall_ps fmax_ghz} {area_um2 held_fj held_low_fj held_high_fj toggle_fj clock_pin_fj rise_ps fall_ps fmax_ghz}}

test compare-figures-3 {unequal values land with their cell, in both orders} -body {
    set swapped [case_lines]
    set first [lsearch -glob $swapped compare_ours_rise,tt,*]
    set second [lsearch -glob $swapped compare_kit_rise,tt,*]
    set swapped [lreplace $swapped $first $first compare_ours_rise,tt,160,ps,layout]
    set swapped [lreplace $swapped $second $second compare_kit_rise,tt,120,ps,layout]
    list [row [rocsyn::compare::figures $values $lefs] tt rise_ps] \
        [row [rocsyn::compare::figures [write_lines swapped $swapped] $lefs] tt rise_ps]
} -result {{120 160 0.75} {160 120 1.33333}}

test compare-figures-4 {lines in reverse order give the same figures} -body {
    set lines [case_lines]
    set reversed [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]]
    string equal [rocsyn::compare::figures [write_lines reversed $reversed] $lefs] [rocsyn::compare::figures $values $lefs]
} -result 1

test compare-figures-5 {the least positive value passes, and zero or a negative value fails} -body {
    set index [lsearch -glob [case_lines] compare_kit_fmax,ss,*]
    list [row [rocsyn::compare::figures [replaced small $index compare_kit_fmax,ss,1e-9,GHz,layout] $lefs] ss fmax_ghz] \
        [message [replaced zero $index compare_kit_fmax,ss,0,GHz,layout]] \
        [message [replaced negative $index compare_kit_fmax,ss,-1.6,GHz,layout]]
} -result {{2 1e-09 2e+09} {rocsyn::compare: zero.csv:34: compare_kit_fmax at corner ss is 0 GHz, and only a positive value is a result} {rocsyn::compare: negative.csv:34: compare_kit_fmax at corner ss is -1.6 GHz, and only a positive value is a result}}

# MISSING AND GARBLED INPUT

test compare-missing-1 {a figure missing at one corner fails, never a zero} -body {
    set index [lsearch -glob [case_lines] compare_kit_toggle,ss,*]
    message [replaced no_toggle $index ""]
} -result {rocsyn::compare: no_toggle.csv has no compare_kit_toggle at corner ss}

test compare-missing-2 {the header alone, as signoff leaves it when the deck printed nothing, fails} -body {
    message [write_lines header [lrange [case_lines] 0 0]]
} -result {rocsyn::compare: header.csv has no compare_ours_held at corner tt}

test compare-missing-3 {a missing file, an empty path or a folder fails} -body {
    list [message [file join $work none.csv]] [message ""] [message $work]
} -match glob -result {{rocsyn::compare: no none.csv (make study writes it)} {rocsyn::compare: no values.csv given} {rocsyn::compare: */compare is not a file}}

test compare-missing-4 {a LEF without the cell or without its file fails} -body {
    list [catch {rocsyn::compare::figures $values [list tspc_mdff [file join $cases ours.lef] sg13g2_dfrbp_1 [file join $cases ours.lef]]} first] \
        [string map [list $cases/ {}] $first] \
        [catch {rocsyn::compare::figures $values [list tspc_mdff [file join $cases ours.lef]]} second] $second \
        [catch {rocsyn::compare::figures $values [list tspc_mdff [file join $work none.lef] sg13g2_dfrbp_1 [file join $cases kit.lef]]} third] \
        [string map [list $work/ {}] $third]
} -result {1 {rocsyn::compare: ours.lef has no SIZE of MACRO sg13g2_dfrbp_1} 1 {rocsyn::compare: no LEF given for sg13g2_dfrbp_1} 1 {rocsyn::compare: no LEF none.lef for tspc_mdff}}

test compare-garbled-1 {a garbled number fails with file and line} -body {
    set index [lsearch -glob [case_lines] compare_ours_fall,tt,*]
    list [message [replaced letters $index compare_ours_fall,tt,15O,ps,layout]] \
        [message [replaced not_a_number $index compare_ours_fall,tt,nan,ps,layout]] \
        [message [replaced infinite $index compare_ours_fall,tt,1e999,ps,layout]]
} -result {{rocsyn::compare: letters.csv:15: compare_ours_fall at corner tt is not a number: '15O'} {rocsyn::compare: not_a_number.csv:15: compare_ours_fall at corner tt is not a number: 'nan'} {rocsyn::compare: infinite.csv:15: compare_ours_fall at corner tt is not a number: '1e999'}}

test compare-garbled-2 {a line cut short, even of another bench, fails} -body {
    list [message [replaced short 20 compare_ours_rise,tt,120]] [message [replaced other 3 ripple16_fmax,tt]]
} -result {{rocsyn::compare: short.csv:21: expected the five fields row,where,value,unit,netlist, found 'compare_ours_rise,tt,120'} {rocsyn::compare: other.csv:4: expected the five fields row,where,value,unit,netlist, found 'ripple16_fmax,tt'}}

test compare-garbled-3 {another unit, netlist, corner, header or a repeated row fails} -body {
    set index [lsearch -glob [case_lines] compare_ours_rise,tt,*]
    list [message [replaced unit $index compare_ours_rise,tt,0.12,ns,layout]] \
        [message [replaced schematic $index compare_ours_rise,tt,120,ps,schematic]] \
        [message [replaced fast $index compare_ours_rise,ff,120,ps,layout]] \
        [message [replaced heading 0 row,where,value,unit]] \
        [message [write_lines twice [linsert [case_lines] 2 compare_ours_held,tt,5,fJ,layout]]]
} -result {{rocsyn::compare: unit.csv:13: compare_ours_rise at corner tt is in 'ns', not 'ps'} {rocsyn::compare: schematic.csv:13: compare_ours_rise at corner tt comes from the schematic netlist, not the layout} {rocsyn::compare: fast.csv:13: compare_ours_rise at corner ff, which the comparison does not cover (tt and ss)} {rocsyn::compare: heading.csv:1: expected the header row,where,value,unit,netlist, found 'row,where,value,unit'} {rocsyn::compare: twice.csv:3: compare_ours_held appears twice at corner tt}}

test compare-garbled-4 {a garbled LEF size fails with file and line} -body {
    catch {rocsyn::compare::figures $values [list tspc_mdff [file join $cases ours.lef] sg13g2_dfrbp_1 [file join $cases kit_garbled.lef]]} found
    string map [list $cases/ {}] $found
} -result {rocsyn::compare: kit_garbled.lef:7: cannot read the size of sg13g2_dfrbp_1 from 'SIZE 10.000 BY ;'}

# HAND CLOCK LOAD
# The round-number cards of the droop cases: Cox 10 fF/um2, overlap 0.5 fF
# and fringe 0.1 fF per um of width on each side, no shifts. X1 (1 x 0.2 um)
# gives 2 + 1.2 = 3.2 fF, X2 (2 x 0.1 um) 2 + 2.4 = 4.4 fF, and Cw1 and Cw2
# add 1.5 fF, so CLK has 9.1 fF and 13.104 fJ at 1.2 V. D has X4 (1 x 0.5 um),
# 5 + 1.2 fF, and Cw3, 6.5 fF in all.

proc load {name args} {
    set droop [file join $::root tests cases droop]
    return [rocsyn::compare::clock_load -netlist [file join $::cases $name.spice] -cell $name \
        -corner_lib [file join $droop corner.lib] -section mos_tt -parm [file join $droop parm.lib] {*}$args]
}

test compare-load-1 {the round-number clock load against the hand value} -body {
    set found [load clocked]
    list [format %.4f [expr {[dict get $found wiring] * 1e15}]] [format %.4f [expr {[dict get $found gates] * 1e15}]] \
        [format %.4f [expr {[dict get $found total] * 1.2 ** 2 * 1e15}]] [dict get $found devices]
} -result {1.5000 7.6000 13.1040 {X1 X2}}

test compare-load-2 {another pin counts its own devices} -body {
    set found [load clocked -pin D]
    list [format %.4f [expr {[dict get $found total] * 1e15}]] [dict get $found devices]
} -result {6.5000 X4}

test compare-load-3 {a diffusion on the pin, no gate on it or a pin that is no port fails} -body {
    list [catch {load diffusion} first] $first [catch {load ungated} second] $second \
        [catch {load clocked -pin CK} third] $third
} -result {1 {rocsyn::compare: device X1 has its source on CLK} 1 {rocsyn::compare: no gate on CLK} 1 {rocsyn::compare: CK is not a port of clocked}}

test compare-lef-1 {tspc_mdff's area is read from the LEF named, by default the committed library LEF} -body {
    set named [rocsyn::compare::lef_files build/lef/tspc_mdff.lef]
    set default [rocsyn::compare::lef_files]
    list [dict get $named tspc_mdff] [dict get $default tspc_mdff] [string match *sg13g2_stdcell.lef [dict get $named sg13g2_dfrbp_1]]
} -result {build/lef/tspc_mdff.lef lef/rocsyn_dense.lef 1}

cleanupTests
