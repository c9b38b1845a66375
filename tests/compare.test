package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rocsyn compare.tcl]
source [file join $root rocsyn char.tcl]

set cases [file join $root tests cases compare]
set droop [file join $root tests cases droop]
set limits [file join $root signoff rocsyn.limits.toml]
set work [file join $root build tests compare]
file delete -force $work
file mkdir $work

set lefs [list tspc_mdff [file join $cases ours.lef] inv_1 [file join $cases ours.lef] \
    sg13g2_dfrbp_1 [file join $cases kit.lef] sg13g2_inv_1 [file join $cases kit.lef]]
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
    set pair [dict get $figures $corner $figure]
    return [lmap key [dict keys $pair] {format %.6g [dict get $pair $key]}]
}

proc line_of {lines name corner} {
    return [lsearch -glob $lines $name,$corner,*]
}

# The lines of the case with the given rows set, and every held and total row
# of the compare bench made again from its parts.
proc rebuilt {lines settings} {
    set table {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] name corner value
        dict set table $name,$corner $value
    }
    dict for {key value} $settings {dict set table $key $value}
    foreach key {ours kit} {
        foreach corner {tt ss} {
            foreach kind {supply pin} {
                dict set table compare_${key}_${kind}_held,$corner [expr {([dict get $table compare_${key}_${kind}_low,$corner]
                    + [dict get $table compare_${key}_${kind}_high,$corner]) / 2.0}]
            }
            foreach state {low high held toggle} {
                dict set table compare_${key}_total_$state,$corner [expr {[dict get $table compare_${key}_supply_$state,$corner]
                    + [dict get $table compare_${key}_pin_$state,$corner]}]
            }
        }
    }
    set result [lrange $lines 0 0]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        set key [join [lrange $fields 0 1] ,]
        if {[dict exists $table $key]} {lset fields 2 [dict get $table $key]}
        lappend result [join $fields ,]
    }
    return $result
}

# ROUND-NUMBER CASE
# Areas 5 x 3 = 15 um2 and 10 x 4 = 40 um2, so the ratio is 0.375, and 1 x 3
# against 1 x 4 um2 for the inverters. Every ratio of values.csv is exact:
# 18/25 = 0.72, 6.5/25 = 0.26, 12.25/25 = 0.49, 27.5/55 = 0.5, 150/200 = 0.75,
# 3.5/2.5 = 1.4, 240/300 = 0.8, 2.0/1.6 = 1.25, 0.25/16 = 0.015625, 2/2.5 = 0.8,
# 25/20 = 1.25.

test compare-figures-1 {area and ratios against the hand values} -body {
    set figures [rocsyn::compare::figures $values $lefs]
    list [row $figures tt area_um2] [row $figures tt total_held_fj] [row $figures tt fall_ps] [row $figures tt fmax_ghz] \
        [row $figures ss fall_ps] [row $figures ss fmax_ghz] [row $figures ss supply_high_fj]
} -result {{15 40 0.375} {12.25 25 0.49} {150 200 0.75} {3.5 2.5 1.4} {240 300 0.8} {2 1.6 1.25} {0.25 16 0.015625}}

test compare-figures-2 {every figure at both corners, in a fixed order} -body {
    set figures [rocsyn::compare::figures $values $lefs]
    list [dict keys $figures] [dict keys [dict get $figures tt]] [string equal [dict keys [dict get $figures tt]] [dict keys [dict get $figures ss]]]
} -result {{tt ss} {area_um2 supply_low_fj supply_high_fj supply_held_fj supply_toggle_fj pin_low_fj pin_high_fj pin_held_fj pin_toggle_fj total_low_fj total_high_fj total_held_fj total_toggle_fj rise_ps fall_ps fmax_ghz inv_area_um2 inv_cin_ff inv_fo4_rise_ps inv_fo4_fall_ps inv_fo4_ps} 1}

test compare-figures-3 {unequal values land with their cell, in both orders} -body {
    set swapped [case_lines]
    set first [line_of $swapped compare_ours_rise tt]
    set second [line_of $swapped compare_kit_rise tt]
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
    set index [line_of [case_lines] compare_kit_fmax ss]
    list [row [rocsyn::compare::figures [replaced small $index compare_kit_fmax,ss,1e-9,GHz,layout] $lefs] ss fmax_ghz] \
        [message [replaced zero $index compare_kit_fmax,ss,0,GHz,layout]] \
        [message [replaced negative $index compare_kit_fmax,ss,-1.6,GHz,layout]]
} -result {{2 1e-09 2e+09} {rocsyn::compare: zero.csv:62: compare_kit_fmax at corner ss is 0 GHz, and only a positive value is a result} {rocsyn::compare: negative.csv:62: compare_kit_fmax at corner ss is -1.6 GHz, and only a positive value is a result}}

test compare-figures-6 {the inverters carry their own cells and areas} -body {
    set figures [rocsyn::compare::figures $values $lefs]
    list [dict get $figures tt inv_area_um2] [row $figures tt inv_cin_ff] [row $figures ss inv_cin_ff] \
        [row $figures tt inv_fo4_ps] [row $figures ss inv_fo4_fall_ps]
} -result {{inv_1 3.0 sg13g2_inv_1 4.0 ratio 0.75} {2 2.5 0.8} {1.9 2.4 0.791667} {25 20 1.25} {35 24 1.45833}}

test compare-figures-7 {the clock energies with the pin, by the sum, against the hand values} -body {
    set figures [rocsyn::compare::figures $values $lefs]
    lmap state {low high held toggle} {row $figures ss total_${state}_fj}
} -result {{14.4 20 0.72} {5.05 20 0.2525} {9.725 20 0.48625} {22 44 0.5}}

# SUMS AND MEANS

test compare-sums-1 {a total that is not supply plus pin fails, just past the tolerance, for either cell} -body {
    set lines [case_lines]
    set ours [line_of $lines compare_ours_total_low tt]
    set kit [line_of $lines compare_kit_total_toggle ss]
    list [row [rocsyn::compare::figures [replaced close $ours compare_ours_total_low,tt,18.000009,fJ,layout] $lefs] tt total_low_fj] \
        [message [replaced ours_total $ours compare_ours_total_low,tt,18.000019,fJ,layout]] \
        [message [replaced kit_total $kit compare_kit_total_toggle,ss,43.99995,fJ,layout]]
} -result {{18 25 0.72} {rocsyn::compare: ours_total.csv: compare_ours_total_low at corner tt is 18.000019, but the sum of compare_ours_supply_low and compare_ours_pin_low is 18.0} {rocsyn::compare: kit_total.csv: compare_kit_total_toggle at corner ss is 43.99995, but the sum of compare_kit_supply_toggle and compare_kit_pin_toggle is 44.0}}

test compare-sums-2 {a held figure that is not the mean of D low and D high fails} -body {
    set lines [case_lines]
    list [message [write_lines pin_held [lreplace $lines [line_of $lines compare_ours_pin_held ss] [line_of $lines compare_ours_pin_held ss] compare_ours_pin_held,ss,6.4,fJ,layout]]] \
        [message [write_lines supply_held [lreplace $lines [line_of $lines compare_kit_supply_held tt] [line_of $lines compare_kit_supply_held tt] compare_kit_supply_held,tt,20.5,fJ,layout]]]
} -result {{rocsyn::compare: pin_held.csv: compare_ours_pin_held at corner ss is 6.4, but the mean of compare_ours_pin_low and compare_ours_pin_high is 5.6} {rocsyn::compare: supply_held.csv: compare_kit_supply_held at corner tt is 20.5, but the mean of compare_kit_supply_low and compare_kit_supply_high is 20.0}}

test compare-sums-3 {a mean FO4 delay that is not the mean of both edges fails} -body {
    set index [line_of [case_lines] compare_inv_kit_fo4 ss]
    message [replaced fo4 $index compare_inv_kit_fo4,ss,40,ps,layout]
} -result {rocsyn::compare: fo4.csv: compare_inv_kit_fo4 at corner ss is 40.0, but the mean of compare_inv_kit_fo4_rise and compare_inv_kit_fo4_fall is 32.0}

# MISSING AND GARBLED INPUT

test compare-missing-1 {a figure missing at one corner fails, never a zero} -body {
    list [message [replaced no_toggle [line_of [case_lines] compare_kit_supply_toggle ss] ""]] \
        [message [replaced no_cin [line_of [case_lines] compare_inv_ours_cin tt] ""]]
} -result {{rocsyn::compare: no_toggle.csv has no compare_kit_supply_toggle at corner ss} {rocsyn::compare: no_cin.csv has no compare_inv_ours_cin at corner tt}}

test compare-missing-2 {the header alone, as signoff leaves it when the deck printed nothing, fails} -body {
    message [write_lines header [lrange [case_lines] 0 0]]
} -result {rocsyn::compare: header.csv has no compare_ours_supply_low at corner tt}

test compare-missing-3 {a missing file, an empty path or a folder fails} -body {
    list [message [file join $work none.csv]] [message ""] [message $work]
} -match glob -result {{rocsyn::compare: no none.csv (make study writes it)} {rocsyn::compare: no values.csv given} {rocsyn::compare: */compare is not a file}}

test compare-missing-4 {a LEF without the cell or without its file fails} -body {
    list [catch {rocsyn::compare::figures $values [dict replace $lefs sg13g2_dfrbp_1 [file join $cases ours.lef]]} first] \
        [string map [list $cases/ {}] $first] \
        [catch {rocsyn::compare::figures $values [dict remove $lefs sg13g2_inv_1]} second] $second \
        [catch {rocsyn::compare::figures $values [dict replace $lefs tspc_mdff [file join $work none.lef]]} third] \
        [string map [list $work/ {}] $third] \
        [catch {rocsyn::compare::figures $values [dict replace $lefs inv_1 [file join $cases kit.lef]]} fourth] \
        [string map [list $cases/ {}] $fourth]
} -result {1 {rocsyn::compare: ours.lef has no SIZE of MACRO sg13g2_dfrbp_1} 1 {rocsyn::compare: no LEF given for sg13g2_inv_1} 1 {rocsyn::compare: no LEF none.lef for tspc_mdff} 1 {rocsyn::compare: kit.lef has no SIZE of MACRO inv_1}}

test compare-missing-5 {a table without figures is named before any LEF is read} -body {
    set header [write_lines header_only [lrange [case_lines] 0 0]]
    catch {rocsyn::compare::figures $header [list tspc_mdff [file join $work none.lef]]} found
    string map [list $work/ {}] $found
} -result {rocsyn::compare: header_only.csv has no compare_ours_supply_low at corner tt}

test compare-garbled-1 {a garbled number fails with file and line} -body {
    set index [line_of [case_lines] compare_ours_fall tt]
    list [message [replaced letters $index compare_ours_fall,tt,15O,ps,layout]] \
        [message [replaced not_a_number $index compare_ours_fall,tt,nan,ps,layout]] \
        [message [replaced infinite $index compare_ours_fall,tt,1e999,ps,layout]]
} -result {{rocsyn::compare: letters.csv:29: compare_ours_fall at corner tt is not a number: '15O'} {rocsyn::compare: not_a_number.csv:29: compare_ours_fall at corner tt is not a number: 'nan'} {rocsyn::compare: infinite.csv:29: compare_ours_fall at corner tt is not a number: '1e999'}}

test compare-garbled-2 {a line cut short, even of another bench, fails} -body {
    list [message [replaced short 26 compare_ours_rise,tt,120]] [message [replaced other 3 ripple16_fmax,tt]]
} -result {{rocsyn::compare: short.csv:27: expected the five fields row,where,value,unit,netlist, found 'compare_ours_rise,tt,120'} {rocsyn::compare: other.csv:4: expected the five fields row,where,value,unit,netlist, found 'ripple16_fmax,tt'}}

test compare-garbled-3 {another unit, netlist, corner, header or a repeated row fails} -body {
    set index [line_of [case_lines] compare_ours_rise tt]
    set cin [line_of [case_lines] compare_inv_kit_cin ss]
    list [message [replaced unit $index compare_ours_rise,tt,0.12,ns,layout]] \
        [message [replaced farad $cin compare_inv_kit_cin,ss,2.4e-15,F,layout]] \
        [message [replaced schematic $index compare_ours_rise,tt,120,ps,schematic]] \
        [message [replaced fast $index compare_ours_rise,ff,120,ps,layout]] \
        [message [replaced heading 0 row,where,value,unit]] \
        [message [write_lines twice [linsert [case_lines] 2 compare_ours_supply_low,tt,10,fJ,layout]]]
} -result {{rocsyn::compare: unit.csv:27: compare_ours_rise at corner tt is in 'ns', not 'ps'} {rocsyn::compare: farad.csv:75: compare_inv_kit_cin at corner ss is in 'F', not 'fF'} {rocsyn::compare: schematic.csv:27: compare_ours_rise at corner tt comes from the schematic netlist, not the layout} {rocsyn::compare: fast.csv:27: compare_ours_rise at corner ff, which the comparison does not cover (tt and ss)} {rocsyn::compare: heading.csv:1: expected the header row,where,value,unit,netlist, found 'row,where,value,unit'} {rocsyn::compare: twice.csv:3: compare_ours_supply_low appears twice at corner tt}}

test compare-garbled-4 {a garbled LEF size fails with file and line} -body {
    catch {rocsyn::compare::figures $values [dict replace $lefs sg13g2_dfrbp_1 [file join $cases kit_garbled.lef]]} found
    string map [list $cases/ {}] $found
} -result {rocsyn::compare: kit_garbled.lef:7: cannot read the size of sg13g2_dfrbp_1 from 'SIZE 10.000 BY ;'}

# HAND PIN LOAD
# The round-number cards of the droop cases: Cox 10 fF/um2, overlap 0.5 fF
# and fringe 0.1 fF per um of width on each side, no shifts. X1 (1 x 0.2 um)
# gives 2 + 1.2 = 3.2 fF, X2 (2 x 0.1 um) 2 + 2.4 = 4.4 fF, and Cw1 and Cw2
# add 1.5 fF, so CLK has 9.1 fF and 13.104 fJ at 1.2 V. D has X4 (1 x 0.5 um),
# 5 + 1.2 fF, and Cw3, 6.5 fF in all.

proc load {name args} {
    return [rocsyn::compare::pin_load -netlist [file join $::cases $name.spice] -cell $name \
        -corner_lib [file join $::droop corner.lib] -section mos_tt -parm [file join $::droop parm.lib] {*}$args]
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

test compare-lef-1 {our areas are read from the LEF named, by default the committed library LEF, or one LEF a cell} -body {
    set named [rocsyn::compare::lef_files build/lef/{cell}.lef]
    set default [rocsyn::compare::lef_files]
    list [dict get $named tspc_mdff] [dict get $named inv_1] [dict get $default tspc_mdff] [dict get $default inv_1] \
        [string match *sg13g2_stdcell.lef [dict get $named sg13g2_dfrbp_1]] [string match *sg13g2_stdcell.lef [dict get $named sg13g2_inv_1]]
} -result {build/lef/tspc_mdff.lef build/lef/inv_1.lef lef/rocsyn_dense.lef lef/rocsyn_dense.lef 1 1}

# DEVICE WIDTHS

test compare-widths-1 {the widths of both inverters from the netlist beside the values.csv} -body {
    rocsyn::compare::inverter_widths $values
} -result {inv_1 {pmos 2.5e-7 nmos 5e-7} sg13g2_inv_1 {pmos 5e-7 nmos 7.5e-7}}

test compare-widths-2 {copies add up, and a cell without a PMOS or with another device fails} -body {
    set path [file join $work widths.spice]
    set handle [open $path w]
    puts $handle ".subckt twice A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2\nX2 Y A VDD VDD sg13_lv_pmos w=0.7u l=0.13u\n.ends twice"
    puts $handle ".subckt lonely A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends lonely"
    puts $handle ".subckt other A Y VDD VSS\nX1 Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u\n.ends other"
    close $handle
    list [rocsyn::compare::widths $path twice] [catch {rocsyn::compare::widths $path lonely} first] \
        [string map [list $work/ {}] $first] [catch {rocsyn::compare::widths $path other} second] $second
} -result {{pmos 7e-7 nmos 1e-6} 1 {rocsyn::compare: lonely has no PMOS on A in widths.spice} 1 {rocsyn::compare: device X1 of other uses sg13_hv_nmos, not sg13_lv_pmos or sg13_lv_nmos}}

test compare-widths-3 {no netlist of the inverter bench fails} -body {
    set lone [file join $work lone values.csv]
    file mkdir [file dirname $lone]
    file copy -force $values $lone
    catch {rocsyn::compare::inverter_widths $lone} found
    string map [list $work/ {}] $found
} -result {netlist lone/compare_inv/tt/cells.spice cannot be read}

# CROSS-CHECKS
# The round cells of compare/CORNER/cells.spice give 5 fF on the CLK of
# tspc_mdff and 4 fF on that of sg13g2_dfrbp_1, so C V^2 is 7.2 and 5.76 fJ
# at 1.2 V and 5.832 and 4.6656 fJ at 1.08 V. The inverters of
# compare_inv/tt/cells.spice have 2 and 2.5 fF on A.

# A copy of the case folder with the given rows set and the sums made again.
proc checked_folder {name settings} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {compare compare_inv} {file copy [file join $::cases $part] $folder}
    set handle [open [file join $folder values.csv] w]
    puts $handle [join [rebuilt [case_lines] $settings] \n]
    close $handle
    return $folder
}

proc cross {folder args} {
    set code [catch {rocsyn::compare::cross_check $folder [file join $::droop corner.lib] -lefs $::lefs \
        -parm [file join $::droop parm.lib] -limits $::limits {*}$args} found]
    return [list $code [string map [list $::work/ {}] $found]]
}

proc input {folder args} {
    set code [catch {rocsyn::compare::input_check $folder [file join $::droop corner.lib] -lefs $::lefs \
        -parm [file join $::droop parm.lib] -limits $::limits {*}$args} found]
    return [list $code [string map [list $::work/ {}] $found]]
}

test compare-cross-1 {every clock pin figure at both corners against C V^2 of the round clock load} -body {
    cross [checked_folder plain {}]
} -result {0 {{tspc_mdff at tt: wiring 1.800 fF, gates 3.200 fF, hand 7.200 fJ, D low 8.000 fJ (ratio 1.111), D high 6.000 fJ (ratio 0.833), D held 7.000 fJ (ratio 0.972), D toggling 7.500 fJ (ratio 1.042)} {sg13g2_dfrbp_1 at tt: wiring 0.800 fF, gates 3.200 fF, hand 5.760 fJ, D low 5.000 fJ (ratio 0.868), D high 5.000 fJ (ratio 0.868), D held 5.000 fJ (ratio 0.868), D toggling 5.000 fJ (ratio 0.868)} {tspc_mdff at ss: wiring 1.800 fF, gates 3.200 fF, hand 5.832 fJ, D low 6.400 fJ (ratio 1.097), D high 4.800 fJ (ratio 0.823), D held 5.600 fJ (ratio 0.960), D toggling 6.000 fJ (ratio 1.029)} {sg13g2_dfrbp_1 at ss: wiring 0.800 fF, gates 3.200 fF, hand 4.666 fJ, D low 4.000 fJ (ratio 0.857), D high 4.000 fJ (ratio 0.857), D held 4.000 fJ (ratio 0.857), D toggling 4.000 fJ (ratio 0.857)}}}

test compare-cross-2 {a pin figure just inside each limit passes, and just past it fails} -body {
    list [lindex [cross [checked_folder low_in {compare_ours_pin_high,tt 5.05}]] 0] \
        [cross [checked_folder low_out {compare_ours_pin_high,tt 5.03}]] \
        [lindex [cross [checked_folder high_in {compare_ours_pin_low,tt 10.07}]] 0] \
        [cross [checked_folder high_out {compare_ours_pin_low,tt 10.09}]]
} -result {0 {1 {rocsyn::compare: clock pin energy with D high out of 0.7 to 1.4 times the hand value: tspc_mdff at tt: wiring 1.800 fF, gates 3.200 fF, hand 7.200 fJ, D low 8.000 fJ (ratio 1.111), D high 5.030 fJ (ratio 0.699), D held 6.515 fJ (ratio 0.905), D toggling 7.500 fJ (ratio 1.042)}} 0 {1 {rocsyn::compare: clock pin energy with D low out of 0.7 to 1.4 times the hand value: tspc_mdff at tt: wiring 1.800 fF, gates 3.200 fF, hand 7.200 fJ, D low 10.090 fJ (ratio 1.401), D high 6.000 fJ (ratio 0.833), D held 8.045 fJ (ratio 1.117), D toggling 7.500 fJ (ratio 1.042)}}}

test compare-cross-3 {a fault of either cell, at either corner, in either state, is the one named} -body {
    list [cross [checked_folder kit_ss {compare_kit_pin_toggle,ss 2}]] \
        [cross [checked_folder ours_ss {compare_ours_pin_toggle,ss 12}]] \
        [cross [checked_folder kit_tt {compare_kit_pin_low,tt 12 compare_kit_pin_high,tt 12}]]
} -result {{1 {rocsyn::compare: clock pin energy with D toggling out of 0.7 to 1.4 times the hand value: sg13g2_dfrbp_1 at ss: wiring 0.800 fF, gates 3.200 fF, hand 4.666 fJ, D low 4.000 fJ (ratio 0.857), D high 4.000 fJ (ratio 0.857), D held 4.000 fJ (ratio 0.857), D toggling 2.000 fJ (ratio 0.429)}} {1 {rocsyn::compare: clock pin energy with D toggling out of 0.7 to 1.4 times the hand value: tspc_mdff at ss: wiring 1.800 fF, gates 3.200 fF, hand 5.832 fJ, D low 6.400 fJ (ratio 1.097), D high 4.800 fJ (ratio 0.823), D held 5.600 fJ (ratio 0.960), D toggling 12.000 fJ (ratio 2.058)}} {1 {rocsyn::compare: clock pin energy with D low and D high and D held out of 0.7 to 1.4 times the hand value: sg13g2_dfrbp_1 at tt: wiring 0.800 fF, gates 3.200 fF, hand 5.760 fJ, D low 12.000 fJ (ratio 2.083), D high 12.000 fJ (ratio 2.083), D held 12.000 fJ (ratio 2.083), D toggling 5.000 fJ (ratio 0.868)}}}

test compare-cross-4 {each corner reads its own netlist, and a missing or garbled netlist fails} -body {
    set folder [checked_folder no_ss {}]
    file delete [file join $folder compare ss cells.spice]
    set garbled [checked_folder garbled {}]
    set handle [open [file join $garbled compare tt cells.spice] a]
    puts $handle ".subckt tspc_mdff D CLK Q VDD VSS\nCw9 CLK VSS 1x\n.ends tspc_mdff"
    close $handle
    list [cross $folder] [cross $garbled]
} -match glob -result {{1 {netlist no_ss/compare/ss/cells.spice cannot be read}} {1 {garbled/compare/tt/cells.spice line 18: capacitor Cw9: "1x" is not a number}}}

test compare-cross-5 {a garbled table, a corner missing from the limits or an unknown option fails} -body {
    set folder [checked_folder table {}]
    set handle [open [file join $folder values.csv] a]
    puts $handle compare_ours_pin_low,tt
    close $handle
    set typical [file join $work typical.toml]
    set handle [open $typical w]
    puts $handle "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25"
    close $handle
    list [cross $folder] [cross [checked_folder typical {}] -limits $typical] [cross [checked_folder option {}] -corner tt]
} -match glob -result {{1 {rocsyn::compare: table/values.csv:79: expected the five fields row,where,value,unit,netlist, found 'compare_ours_pin_low,tt'}} {1 {rocsyn::compare: typical.toml has no corner ss}} {1 {rocsyn::compare: expected ?-lefs dict? ?-parm file? ?-limits file?, got '-lefs * -corner tt'}}}

test compare-input-1 {the input capacitance of both inverters against the round gate and wiring load} -body {
    input [checked_folder plain {}]
} -result {0 {{inv_1 at tt: wiring 0.100 fF, gates 1.900 fF, hand 2.000 fF, simulated 2.000 fF, ratio 1.000} {sg13g2_inv_1 at tt: wiring 0.000 fF, gates 2.500 fF, hand 2.500 fF, simulated 2.500 fF, ratio 1.000}}}

test compare-input-2 {an input capacitance just inside each limit passes, and just past it fails} -body {
    lmap value {1.61 1.59 2.49 2.51} {
        lindex [input [checked_folder band [list compare_inv_ours_cin,tt $value]]] 0
    }
} -result {0 1 0 1}

test compare-input-3 {a fault of either inverter is the one named, in both orders} -body {
    list [input [checked_folder ours {compare_inv_ours_cin,tt 4}]] [input [checked_folder kit {compare_inv_kit_cin,tt 1.25}]]
} -result {{1 {rocsyn::compare: input capacitance out of 0.8 to 1.25 times the hand value: inv_1 at tt: wiring 0.100 fF, gates 1.900 fF, hand 2.000 fF, simulated 4.000 fF, ratio 2.000}} {1 {rocsyn::compare: input capacitance out of 0.8 to 1.25 times the hand value: sg13g2_inv_1 at tt: wiring 0.000 fF, gates 2.500 fF, hand 2.500 fF, simulated 1.250 fF, ratio 0.500}}}

test compare-input-4 {a charge taken in the other edge's window, so negative, or a missing netlist fails} -body {
    set folder [checked_folder no_inv {}]
    file delete -force [file join $folder compare_inv]
    list [input [checked_folder swapped {compare_inv_kit_cin,tt -2.5}]] [input $folder]
} -result {{1 {rocsyn::compare: swapped/values.csv:71: compare_inv_kit_cin at corner tt is -2.5 fF, and only a positive value is a result}} {1 {netlist no_inv/compare_inv/tt/cells.spice cannot be read}}}

# FO4 DELAY FROM THE LIBERTY
# fo4_ours.lib has loads of 4 x 2 and 4 x 2.5 fF and slews that do not vary
# with the input slew: 30 ps rising at 8 fF and 40 ps falling at 10 fF. Its
# tables then give 18 + 0.75 x 16 = 30 ps for Y rising and 16 + 0.5 x 8 =
# 20 ps for Y falling. fo4_kit.lib is linear, so bilinear is exact: with
# 10 fF, rise slew 10 + s_f / 4 and fall slew 8 + s_r / 4 meet at 12.8 and
# 11.2 ps, which give 10 + 5.6 + 8.4 = 24 ps and 4 + 6.4 + 5.6 = 16 ps.

set fo4_ours [file join $cases fo4_ours.lib]
set fo4_kit [file join $cases fo4_kit.lib]

proc estimate {path cell} {
    set found [rocsyn::compare::fo4_liberty $path $cell]
    return [lmap key [dict keys $found] {format %.2f [dict get $found $key]}]
}

proc fo4 {folder args} {
    set options [dict merge [list -ours $::fo4_ours -kit $::fo4_kit] $args]
    set code [catch {rocsyn::compare::fo4_check [file join $folder values.csv] [dict get $options -ours] \
        [dict get $options -kit] $::lefs} found]
    return [list $code [string map [list $::work/ {} $::cases/ {}] $found]]
}

# The tt FO4 rows of one inverter set, with the mean row to match.
proc fo4_folder {name key rise fall} {
    return [checked_folder $name [list compare_inv_${key}_fo4_rise,tt $rise compare_inv_${key}_fo4_fall,tt $fall \
        compare_inv_${key}_fo4,tt [expr {($rise + $fall) / 2.0}]]]
}

# A copy of a case Liberty with one piece of text replaced.
proc fo4_variant {name path from to} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {error "fo4_variant: '$from' is not in $path"}
    set target [file join $::work $name.lib]
    set handle [open $target w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $target
}

test compare-fo4-1 {the estimate of both small tables against the hand values} -body {
    list [estimate $fo4_ours inv_1] [estimate $fo4_kit sg13g2_inv_1]
} -result {{8.00 10.00 30.00 40.00 30.00 20.00} {10.00 10.00 12.80 11.20 24.00 16.00}}

test compare-fo4-2 {the case figures equal their estimates} -body {
    fo4 [checked_folder fo4_plain {}]
} -result {0 {{inv_1 FO4 rise at tt: bench 30.00 ps, Liberty 30.00 ps at 40.00 ps slew and 8.000 fF load, ratio 1.000} {inv_1 FO4 fall at tt: bench 20.00 ps, Liberty 20.00 ps at 30.00 ps slew and 10.000 fF load, ratio 1.000} {sg13g2_inv_1 FO4 rise at tt: bench 24.00 ps, Liberty 24.00 ps at 11.20 ps slew and 10.000 fF load, ratio 1.000} {sg13g2_inv_1 FO4 fall at tt: bench 16.00 ps, Liberty 16.00 ps at 12.80 ps slew and 10.000 fF load, ratio 1.000}}}

test compare-fo4-3 {a figure just inside each end of the band passes, and just past it fails} -body {
    list [lindex [fo4 [fo4_folder fo4_low_in ours 24.03 20]] 0] [lindex [fo4 [fo4_folder fo4_low_out ours 23.97 20]] 0] \
        [lindex [fo4 [fo4_folder fo4_high_in ours 37.46 20]] 0] [lindex [fo4 [fo4_folder fo4_high_out ours 37.54 20]] 0] \
        [lindex [fo4 [fo4_folder fo4_kit_low_in kit 24 12.82]] 0] [lindex [fo4 [fo4_folder fo4_kit_low_out kit 24 12.78]] 0] \
        [lindex [fo4 [fo4_folder fo4_kit_high_in kit 24 19.98]] 0] [lindex [fo4 [fo4_folder fo4_kit_high_out kit 24 20.02]] 0]
} -result {0 1 0 1 0 1 0 1}

test compare-fo4-4 {the figure outside is the one named} -body {
    fo4 [fo4_folder fo4_named kit 24 20.02]
} -result {1 {rocsyn::compare: FO4 delay of compare_inv_kit_fo4_fall at tt out of 0.8 to 1.25 times the Liberty estimate
  inv_1 FO4 rise at tt: bench 30.00 ps, Liberty 30.00 ps at 40.00 ps slew and 8.000 fF load, ratio 1.000
  inv_1 FO4 fall at tt: bench 20.00 ps, Liberty 20.00 ps at 30.00 ps slew and 10.000 fF load, ratio 1.000
  sg13g2_inv_1 FO4 rise at tt: bench 24.00 ps, Liberty 24.00 ps at 11.20 ps slew and 10.000 fF load, ratio 1.000
  sg13g2_inv_1 FO4 fall at tt: bench 20.02 ps, Liberty 16.00 ps at 12.80 ps slew and 10.000 fF load, ratio 1.251, outside 0.8 to 1.25}}

test compare-fo4-5 {rise and fall swapped in either cell fail on both edges, as the edges differ by 1.5} -body {
    list [lindex [split [lindex [fo4 [fo4_folder fo4_swap_ours ours 20 30]] 1] \n] 0] \
        [lindex [split [lindex [fo4 [fo4_folder fo4_swap_kit kit 16 24]] 1] \n] 0]
} -result {{rocsyn::compare: FO4 delay of compare_inv_ours_fo4_rise and compare_inv_ours_fo4_fall at tt out of 0.8 to 1.25 times the Liberty estimate} {rocsyn::compare: FO4 delay of compare_inv_kit_fo4_rise and compare_inv_kit_fo4_fall at tt out of 0.8 to 1.25 times the Liberty estimate}}

test compare-fo4-6 {a missing or garbled file, cell, pin, capacitance or table fails} -body {
    set folder [checked_folder fo4_faults {}]
    set faults [list \
        -ours [file join $work none.lib] \
        -kit [fo4_variant cut $fo4_kit "  \}\n\}" "  \}\n"] \
        -ours [fo4_variant cell $fo4_ours "cell (inv_1)" "cell (inv_2)"] \
        -kit [fo4_variant pin $fo4_kit "pin (A)" "pin (B)"] \
        -ours [fo4_variant capacitance $fo4_ours "      capacitance : 2.2;\n      rise_capacitance : 2;\n" ""] \
        -kit [fo4_variant table $fo4_kit "fall_transition (delay_2x2)" "fall_power (delay_2x2)"] \
        -ours [fo4_variant row $fo4_ours "values (\"10, 18\", \"18, 26\")" "values (\"10, 18\")"] \
        -kit [fo4_variant number $fo4_kit "0.03586" "0.0358x6"] \
        -ours [fo4_variant template $fo4_ours "delay_2x2) \{\n    variable_1" "delay_2x3) \{\n    variable_1"] \
        -kit [fo4_variant derate $fo4_kit "  slew_derate_from_library : 1;\n" ""] \
        -ours [fo4_variant unit $fo4_ours "(1,ff)" "(1,af)"] \
        -kit [fo4_variant sense $fo4_kit negative_unate positive_unate]]
    lmap {option path} $faults {lindex [fo4 $folder $option $path] 1}
} -result {{rocsyn::compare: none.lib: no such Liberty file} {rocsyn::compare: cut.lib is cut off inside library (fo4_kit)} {rocsyn::compare: cell.lib has 0 cells named inv_1, not one} {rocsyn::compare: pin.lib: sg13g2_inv_1 has 0 pins named A, not one} {rocsyn::compare: capacitance.lib: inv_1: pin A has no rise_capacitance or capacitance, but ''} {rocsyn::compare: table.lib: sg13g2_inv_1 has 0 fall_transition tables, not one} {rocsyn::compare: row.lib: inv_1: cell_fall holds 1 rows for 2 points of index_1} {rocsyn::compare: number.lib: sg13g2_inv_1: cell_rise holds '0.0358x6', which is not a number} {rocsyn::compare: template.lib: inv_1: cell_rise uses the template 'delay_2x2', which the library does not define} {rocsyn::compare: derate.lib: slew_derate_from_library is '', not a number} {rocsyn::compare: unit.lib: capacitive_load_unit '1 af' is not a number of pf or ff} {rocsyn::compare: sense.lib: sg13g2_inv_1: Y is positive_unate to A, not negative_unate}}

test compare-fo4-7 {a slew or load outside the index fails, and the capacitance stands in for a missing rise_capacitance} -body {
    set folder [checked_folder fo4_index {}]
    list [estimate [fo4_variant fallback $fo4_ours "      rise_capacitance : 2;\n" ""] inv_1] [lindex [fo4 $folder -kit [fo4_variant slew $fo4_kit "0.005, 0.045" "0.0115, 0.045"]] 1] \
        [lindex [fo4 $folder -ours [fo4_variant load $fo4_ours "rise_capacitance : 2;" "rise_capacitance : 0.99;"]] 1] \
        [lindex [fo4 $folder -ours [fo4_variant high $fo4_ours "fall_capacitance : 2.5;" "fall_capacitance : 3.01;"]] 1]
} -result {{8.80 10.00 32.00 40.00 31.60 20.40} {rocsyn::compare: slew.lib: sg13g2_inv_1: rise_transition spans 11.5 to 45 ps in slew, and 9.866 ps lies outside} {rocsyn::compare: load.lib: inv_1: rise_transition spans 4 to 12 fF in load, and 3.96 fF lies outside} {rocsyn::compare: high.lib: inv_1: fall_transition spans 4 to 12 fF in load, and 12.04 fF lies outside}}

test compare-fo4-8 {other slew thresholds scale the slews and leave the delays, and a delay threshold other than 50 % fails} -body {
    set thresholds [fo4_variant thresholds $fo4_kit "slew_derate_from_library : 1;" "slew_derate_from_library : 0.5;"]
    foreach {from to} {lower_threshold_pct_fall\ :\ 20 lower_threshold_pct_fall\ :\ 30 lower_threshold_pct_rise\ :\ 20 lower_threshold_pct_rise\ :\ 30
            upper_threshold_pct_fall\ :\ 80 upper_threshold_pct_fall\ :\ 70 upper_threshold_pct_rise\ :\ 80 upper_threshold_pct_rise\ :\ 70} {
        set thresholds [fo4_variant thresholds $thresholds $from $to]
    }
    set input [fo4_variant input $fo4_kit "input_threshold_pct_rise : 50" "input_threshold_pct_rise : 40"]
    catch {rocsyn::compare::fo4_liberty $input sg13g2_inv_1} message
    list [estimate $thresholds sg13g2_inv_1] [string map [list $work/ {}] $message]
} -result {{10.00 10.00 9.60 8.40 24.00 16.00} {rocsyn::compare: input.lib: input_threshold_pct_rise is 40.0, and the bench measures delay at 50 %}}

test compare-fo4-9 {the excerpt of the kit's typical Liberty gives the figures of the full file} -body {
    estimate [file join $root tests fixtures compare sg13g2_inv_1_typ.lib] sg13g2_inv_1
} -result {11.68 11.26 59.59 47.54 62.48 60.47}

test compare-fo4-10 {a manifest without inv_1 has nothing to compare, and one with it reads the table} -body {
    list [rocsyn::compare::fo4_check [file join $work none.csv] $fo4_ours $fo4_kit $lefs {{tap tap.sch 1 tap} {fill fill.sch 1 fill}}] \
        [lindex [fo4 [checked_folder fo4_manifest {}]] 0] \
        [string match "*none.csv*" [lindex [list [catch {rocsyn::compare::fo4_check [file join $work none.csv] $fo4_ours $fo4_kit $lefs {{inv_1 inv_1.sch 1 row}}} message] $message] 1]]
} -result {{{inv_1 is not in the manifest, so the FO4 delays have nothing to compare}} 0 1}

cleanupTests
