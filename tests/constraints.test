package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn
source [file join $root rocsyn results.tcl]
source [file join $root rocsyn datasheet.tcl]
source [file join $root rocsyn constraints.tcl]

set cases [file join $root tests cases constraints]
set fixtures [file join $root tests fixtures constraints]
set limits [file join $root signoff rocsyn.limits.toml]
set work [file join $root build tests constraints]
file delete -force $work
file mkdir $work

set values [file join $cases values.csv]
set ours [file join $cases ours_{corner}.lib]
set typical [file join $fixtures sg13g2_stdcell_typ_1p20V_25C.lib]
set slow [file join $fixtures sg13g2_stdcell_slow_1p08V_125C.lib]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc case_lines {} {
    return [split [string trimright [read_text $::values] \n] \n]
}

proc write_lines {name lines} {
    return [write_text $name.csv "[join $lines \n]\n"]
}

# The case table with the value of ROW at CORNER set, for each ROW CORNER
# VALUE given.
proc changed {name args} {
    set lines [case_lines]
    foreach {row corner value} $args {
        set index [lsearch -glob $lines $row,$corner,*]
        if {$index < 0} {error "no $row at $corner in the case"}
        lset lines $index [join [list $row $corner $value ps layout] ,]
    }
    return [write_lines $name $lines]
}

proc message {script} {
    catch {uplevel 1 $script} found
    return [string map [list $::work/ {} $::cases/ {} $::fixtures/ {}] $found]
}

proc figure {figures corner cell check criterion} {
    return [format %.6g [dict get $figures $corner $cell $check $criterion]]
}

# A copy of a kit fixture with each pair of MAP applied to its text.
proc kit_copy {name source map} {
    return [write_text $name [string map $map [read_text $source]]]
}

# The case table with every captured-value figure of the kit cell set to the
# kit's Liberty at that corner, so that the cross-check passes, and the
# further changes given.
proc agreeing {name args} {
    set settings {}
    foreach {corner library} [list tt $::typical ss $::slow] {
        set table [rocsyn::constraints::liberty $library sg13g2_dfrbp_1]
        foreach check {setup_rise setup_fall hold_rise hold_fall} {
            lappend settings constraints_kit_${check}_captured $corner [format %.6f [dict get $table $check]]
        }
    }
    return [changed $name {*}$settings {*}$args]
}

proc cross {path {kit ""}} {
    if {$kit eq ""} {set kit $::fixtures}
    return [rocsyn::constraints::cross_check $path $::ours $kit $::limits]
}

# BENCH TABLE

test constraints-figures-1 {the case table gives every figure in ps at both corners} -body {
    set figures [rocsyn::constraints::figures $values]
    set count 0
    dict for {corner cells} $figures {
        dict for {cell checks} $cells {
            dict for {check criteria} $checks {incr count [dict size $criteria]}
        }
    }
    list $count [dict keys $figures] [dict keys [dict get $figures tt]] \
        [figure $figures tt tspc_mdff setup_rise delay] [figure $figures ss tspc_mdff hold_fall captured] \
        [figure $figures tt sg13g2_dfrbp_1 setup_rise captured] [figure $figures ss sg13g2_dfrbp_1 hold_fall delay]
} -result {32 {tt ss} {tspc_mdff sg13g2_dfrbp_1} 56.6406 -138.281 114.062 -40.2344}

test constraints-figures-2 {an empty path, a missing file or a folder fails} -body {
    list [message {rocsyn::constraints::figures ""}] \
        [message {rocsyn::constraints::figures [file join $work none.csv]}] \
        [message {rocsyn::constraints::figures $work}]
} -result [list {rocsyn::constraints: no values.csv given} \
    {rocsyn::constraints: no none.csv (make study writes it)} \
    "rocsyn::constraints: $work is not a file"]

test constraints-figures-3 {a wrong header fails} -body {
    message {rocsyn::constraints::figures [write_lines header [lreplace [case_lines] 0 0 row,corner,value,unit,netlist]]}
} -result {rocsyn::constraints: header.csv:1: expected the header row,where,value,unit,netlist, found 'row,corner,value,unit,netlist'}

test constraints-figures-4 {a line of four fields and a value that is not a plain number fail} -body {
    set short [lreplace [case_lines] 3 3 constraints_ours_setup_rise_delay,tt,56.64,ps]
    list [message {rocsyn::constraints::figures [write_lines short $short]}] \
        [message {rocsyn::constraints::figures [changed letters constraints_ours_setup_rise_delay tt 5O.6]}] \
        [message {rocsyn::constraints::figures [changed nan constraints_ours_setup_rise_delay tt nan]}] \
        [message {rocsyn::constraints::figures [changed hex constraints_ours_setup_rise_delay tt 0x38]}] \
        [message {rocsyn::constraints::figures [changed padded constraints_ours_setup_rise_delay tt " 56.6"]}]
} -result {{rocsyn::constraints: short.csv:4: expected the five fields row,where,value,unit,netlist, found 'constraints_ours_setup_rise_delay,tt,56.64,ps'} {rocsyn::constraints: letters.csv:4: constraints_ours_setup_rise_delay at corner tt is not a number: '5O.6'} {rocsyn::constraints: nan.csv:4: constraints_ours_setup_rise_delay at corner tt is not a number: 'nan'} {rocsyn::constraints: hex.csv:4: constraints_ours_setup_rise_delay at corner tt is not a number: '0x38'} {rocsyn::constraints: padded.csv:4: constraints_ours_setup_rise_delay at corner tt is not a number: ' 56.6'}}

test constraints-figures-5 {another unit, the schematic netlist or another corner fails} -body {
    set lines [case_lines]
    list [message {rocsyn::constraints::figures [write_lines unit [lreplace $lines 3 3 constraints_ours_setup_rise_delay,tt,0.0566,ns,layout]]}] \
        [message {rocsyn::constraints::figures [write_lines netlist [lreplace $lines 3 3 constraints_ours_setup_rise_delay,tt,56.64,ps,schematic]]}] \
        [message {rocsyn::constraints::figures [write_lines corner [lreplace $lines 3 3 constraints_ours_setup_rise_delay,ff,56.64,ps,layout]]}]
} -result {{rocsyn::constraints: unit.csv:4: constraints_ours_setup_rise_delay at corner tt is in 'ns', not 'ps'} {rocsyn::constraints: netlist.csv:4: constraints_ours_setup_rise_delay at corner tt comes from the schematic netlist, not the layout} {rocsyn::constraints: corner.csv:4: constraints_ours_setup_rise_delay at corner ff, which the bench does not cover (tt and ss)}}

test constraints-figures-6 {a missing or a repeated row fails} -body {
    set lines [case_lines]
    list [message {rocsyn::constraints::figures [write_lines missing [lreplace $lines end end]]}] \
        [message {rocsyn::constraints::figures [write_lines twice [linsert $lines 5 [lindex $lines 3]]]}]
} -result {{rocsyn::constraints: missing.csv has no constraints_kit_hold_fall_delay at corner ss} {rocsyn::constraints: twice.csv:6: constraints_ours_setup_rise_delay appears twice at corner tt}}

test constraints-figures-7 {the span that the bench searches holds at both ends, and a value just past either fails} -body {
    list [figure [rocsyn::constraints::figures [changed top constraints_kit_setup_rise_delay ss 600]] ss sg13g2_dfrbp_1 setup_rise delay] \
        [message {rocsyn::constraints::figures [changed above constraints_kit_setup_rise_delay ss 600.001]}] \
        [figure [rocsyn::constraints::figures [changed bottom constraints_ours_hold_fall_captured ss -400]] ss tspc_mdff hold_fall captured] \
        [message {rocsyn::constraints::figures [changed below constraints_ours_hold_fall_captured ss -400.001]}]
} -result {600 {rocsyn::constraints: above.csv:21: constraints_kit_setup_rise_delay at corner ss is 600.001 ps, outside the -400 to 600 ps that the bench searches} -400 {rocsyn::constraints: below.csv:15: constraints_ours_hold_fall_captured at corner ss is -400.001 ps, outside the -400 to 600 ps that the bench searches}}

test constraints-figures-8 {the captured value may lie up to 0.5 ps past the delay criterion, and no further} -body {
    list [figure [rocsyn::constraints::figures [changed step constraints_ours_hold_rise_captured tt 42.2968]] tt tspc_mdff hold_rise captured] \
        [message {rocsyn::constraints::figures [changed past constraints_ours_hold_rise_captured tt 42.297]}] \
        [figure [rocsyn::constraints::figures [changed below constraints_ours_hold_rise_captured tt -300]] tt tspc_mdff hold_rise captured]
} -result {42.2968 {rocsyn::constraints: past.csv gives tspc_mdff hold_rise at corner tt as 42.297 ps by the captured value, above the 41.796875 ps of the delay criterion, which asks more} -300}

test constraints-figures-9 {rows of other benches are passed over} -body {
    set lines [linsert [case_lines] 1 compare_ours_rise,tt,128.5,ps,layout compare_ours_rise,ff,1,ns,schematic]
    expr {[rocsyn::constraints::figures [write_lines other $lines]] eq [rocsyn::constraints::figures $values]}
} -result 1

# LIBERTY

test constraints-liberty-1 {scalar constraints of our Liberty in ps, with voltage and temperature} -body {
    lmap corner {tt ss} {
        set table [rocsyn::constraints::liberty [string map [list {{corner}} $corner] $ours] tspc_mdff]
        lmap key {nom_voltage nom_temperature setup_rise setup_fall hold_rise hold_fall} {format %.6g [dict get $table $key]}
    }
} -result {{1.2 25 56.6406 132.422 41.7969 46.875} {1.08 125 84.7656 211.328 70.7031 77.3437}}

test constraints-liberty-2 {the kit's tables give the bilinear value between their first two points at 30 ps on both pins} -body {
    set share [expr {(0.030 - 0.0186) / (0.51636 - 0.0186)}]
    set hand {}
    foreach {v00 v01 v10 v11} {
        0.112479 0.0401797 0.271798 0.185892
        0.114924 -0.0122326 0.294261 0.170613
        -0.0562394 -0.00274232 -0.189436 -0.137509
        -0.0317875 0.0696366 -0.189436 -0.094219
    } {
        lappend hand [format %.4f [expr {1000 * ($v00 * (1 - $share) ** 2 + ($v01 + $v10) * $share * (1 - $share) + $v11 * $share ** 2)}]]
    }
    set table [rocsyn::constraints::liberty $typical sg13g2_dfrbp_1]
    list $hand [lmap key {setup_rise setup_fall hold_rise hold_fall} {format %.4f [dict get $table $key]}]
} -result {{114.4648 116.1209 -58.0656 -33.0784} {114.4648 116.1209 -58.0656 -33.0784}}

test constraints-liberty-3 {the kit's slow file is read the same way} -body {
    set table [rocsyn::constraints::liberty $slow sg13g2_dfrbp_1]
    lmap key {nom_voltage nom_temperature setup_rise setup_fall hold_rise hold_fall} {format %.5g [dict get $table $key]}
} -result {1.08 125 190.8 184.54 -95.289 -47.759}

test constraints-liberty-4 {a slew on either end of the index gives the table's entry, and one just past fails} -body {
    set saved $rocsyn::constraints::slew
    try {
        set result {}
        foreach slew {18.6 18.599 2507.4 2507.401} {
            set rocsyn::constraints::slew $slew
            if {[catch {rocsyn::constraints::liberty $typical sg13g2_dfrbp_1} table]} {
                lappend result [string map [list $fixtures/ {}] $table]
            } else {
                lappend result [format %.6g [dict get $table setup_rise]]
            }
        }
    } finally {
        set rocsyn::constraints::slew $saved
    }
    set result
} -result {112.479 {rocsyn::constraints: sg13g2_stdcell_typ_1p20V_25C.lib: sg13g2_dfrbp_1 rise_constraint of setup_rising spans 18.6 to 2507.4 ps, and the bench's slew of 18.599 ps lies outside} 306.96 {rocsyn::constraints: sg13g2_stdcell_typ_1p20V_25C.lib: sg13g2_dfrbp_1 rise_constraint of setup_rising spans 18.6 to 2507.4 ps, and the bench's slew of 2507.401 ps lies outside}}

test constraints-liberty-5 {a time unit of 1 ps with the values scaled to it gives the same figures, and another unit fails} -body {
    set text [read_text $typical]
    set scaled [regsub -all {"(-?[0-9.e-]+)((, -?[0-9.e-]+)*)"} $text {[scale {\1\2}]}]
    proc scale {list} {return "\"[join [lmap entry [split $list ,] {expr {[string trim $entry] * 1000}}] {, }]\""}
    set path [write_text picoseconds.lib [subst -nobackslashes -novariables [string map {{time_unit : "1ns"} {time_unit : "1ps"}} $scaled]]]
    set table [rocsyn::constraints::liberty $path sg13g2_dfrbp_1]
    list [lmap key {setup_rise setup_fall hold_rise hold_fall} {format %.4f [dict get $table $key]}] \
        [message {rocsyn::constraints::liberty [kit_copy micro.lib $typical {{time_unit : "1ns"} {time_unit : "1us"}}] sg13g2_dfrbp_1}]
} -result {{114.4648 116.1209 -58.0656 -33.0784} {rocsyn::constraints: micro.lib: time_unit '1us' is not one of 1, 10 or 100 ps or ns}}

test constraints-liberty-6 {a missing file, cell, pin or timing group fails} -body {
    list [message {rocsyn::constraints::liberty [file join $work none.lib] sg13g2_dfrbp_1}] \
        [message {rocsyn::constraints::liberty $typical sg13g2_dfrbp_2}] \
        [message {rocsyn::constraints::liberty [kit_copy nopin.lib $typical {{pin (D)} {pin (DATA)}}] sg13g2_dfrbp_1}] \
        [message {rocsyn::constraints::liberty [kit_copy nohold.lib $typical {hold_rising hold_falling}] sg13g2_dfrbp_1}]
} -result [list {Liberty file not found: none.lib} \
    {rocsyn::constraints: sg13g2_stdcell_typ_1p20V_25C.lib: 0 cells named sg13g2_dfrbp_2, not one} \
    {rocsyn::constraints: nopin.lib: sg13g2_dfrbp_1 has 0 pins named D, not one} \
    {rocsyn::constraints: nohold.lib: sg13g2_dfrbp_1 has 0 hold_rising timing groups on pin D related to CLK, not one}]

test constraints-liberty-7 {garbled tables fail} -body {
    list [message {rocsyn::constraints::liberty [kit_copy letter.lib $typical {0.112479 0.11247x}] sg13g2_dfrbp_1}] \
        [message {rocsyn::constraints::liberty [kit_copy template.lib $typical {{lu_table_template (CONSTRAINT_4x4)} {lu_table_template (OTHER)}}] sg13g2_dfrbp_1}] \
        [message {rocsyn::constraints::liberty [kit_copy variable.lib $typical {{variable_2 : related_pin_transition} {variable_2 : total_output_net_capacitance}}] sg13g2_dfrbp_1}] \
        [message {rocsyn::constraints::liberty [kit_copy row.lib $typical {{"0.112479, 0.0401797, 0.00157274, -0.036949"} {"0.112479, 0.0401797, 0.00157274"}}] sg13g2_dfrbp_1}] \
        [message {rocsyn::constraints::liberty [kit_copy falling.lib $typical {{index_1 ("0.0186, 0.51636, 1.263, 2.5074")} {index_1 ("0.51636, 0.0186, 1.263, 2.5074")}}] sg13g2_dfrbp_1}] \
        [message {rocsyn::constraints::liberty [kit_copy voltage.lib $typical {{nom_voltage : 1.2;} {}}] sg13g2_dfrbp_1}]
} -result {{rocsyn::constraints: letter.lib: sg13g2_dfrbp_1 rise_constraint of setup_rising holds '0.11247x', which is not a number} {rocsyn::constraints: template.lib: sg13g2_dfrbp_1 rise_constraint of setup_rising uses the template CONSTRAINT_4x4, which the library does not define} {rocsyn::constraints: variable.lib: sg13g2_dfrbp_1 rise_constraint of setup_rising varies with total_output_net_capacitance, which the bench does not set} {rocsyn::constraints: row.lib: sg13g2_dfrbp_1 rise_constraint of setup_rising holds a row of 3 values for 4 points of index_2} {rocsyn::constraints: falling.lib: sg13g2_dfrbp_1 rise_constraint of setup_rising has an index that does not rise} {rocsyn::constraints: voltage.lib: nom_voltage is '', not a number}}

test constraints-liberty-8 {a scalar table with two values fails} -body {
    set path [write_text two.lib [string map {{values ("0.0566406");} {values ("0.0566406, 0.06");}} [read_text [file join $cases ours_tt.lib]]]]
    message {rocsyn::constraints::liberty $path tspc_mdff}
} -result {rocsyn::constraints: two.lib: tspc_mdff rise_constraint of setup_rising is scalar but holds more than one value}

test constraints-liberty-9 {a table of one variable is interpolated, and a single index point must be the bench's slew} -body {
    proc one_axis {name index values} {
        return [write_text $name "library (one) {\n  time_unit : \"1ns\";\n  nom_voltage : 1.2;\n  nom_temperature : 25;\n  lu_table_template (line) {\n    variable_1 : constrained_pin_transition;\n    index_1 (\"$index\");\n  }\n  cell (flop) {\n    pin (D) {\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n        rise_constraint (line) {\n          values (\"$values\");\n        }\n        fall_constraint (line) {\n          values (\"$values\");\n        }\n      }\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : hold_rising;\n        rise_constraint (line) {\n          values (\"$values\");\n        }\n        fall_constraint (line) {\n          values (\"$values\");\n        }\n      }\n    }\n  }\n}\n"]
    }
    list [format %.6g [dict get [rocsyn::constraints::liberty [one_axis line.lib "0.01, 0.05" "0.1, 0.2"] flop] setup_rise]] \
        [format %.6g [dict get [rocsyn::constraints::liberty [one_axis point.lib "0.03" "0.1"] flop] hold_fall]] \
        [message {rocsyn::constraints::liberty [one_axis off.lib "0.031" "0.1"] flop}]
} -result {150 100 {rocsyn::constraints: off.lib: flop rise_constraint of setup_rising has the one index point 31 ps, and the bench's slew is 30 ps}}

# CROSS-CHECKS

test constraints-check-1 {the case table: our cell agrees with our Liberty, and the kit's hold misses the kit's Liberty at both corners, printed as listed misses} -body {
    set lines [cross $values]
    list [llength $lines] [llength [lsearch -all -glob $lines "*within the*"]] [lmap line [lsearch -all -inline -glob $lines "* outside the * allowed (listed miss)"] {string map {" (listed miss)" ""} $line}]
} -result {16 12 {{tt sg13g2_dfrbp_1 hold_rise: bench -84.77 ps by the captured value, Liberty -58.07 ps, difference -26.70 ps, outside the 10 ps allowed} {tt sg13g2_dfrbp_1 hold_fall: bench -83.98 ps by the captured value, Liberty -33.08 ps, difference -50.91 ps, outside the 10 ps allowed} {ss sg13g2_dfrbp_1 hold_rise: bench -122.66 ps by the captured value, Liberty -95.29 ps, difference -27.37 ps, outside the 10 ps allowed} {ss sg13g2_dfrbp_1 hold_fall: bench -124.22 ps by the captured value, Liberty -47.76 ps, difference -76.46 ps, outside the 10 ps allowed}}}

test constraints-check-2 {with the kit's figures on its Liberty every line passes} -body {
    set lines [cross [agreeing agree]]
    list [llength $lines] [llength [lsearch -all -glob $lines "*within the*"]] [lindex $lines 0] [lindex $lines 4]
} -result {16 16 {tt tspc_mdff setup_rise: bench 56.64 ps by the delay criterion, Liberty 56.64 ps, difference 0.00 ps, within the 2 ps allowed} {tt sg13g2_dfrbp_1 setup_rise: bench 114.46 ps by the captured value, Liberty 114.46 ps, difference 0.00 ps, within the 10 ps allowed}}

test constraints-check-3 {our figures pass at 2 ps from our Liberty and fail just past it, above and below} -body {
    list [llength [cross [agreeing edge constraints_ours_setup_rise_delay tt 58.6406]]] \
        [lindex [split [message {cross [agreeing above constraints_ours_setup_rise_delay tt 58.6506]}] \n] 0] \
        [lindex [split [message {cross [agreeing below constraints_ours_setup_rise_delay tt 54.6306]}] \n] 0]
} -result {16 {rocsyn::constraints: 1 setup and hold figures lie outside their tolerance} {rocsyn::constraints: 1 setup and hold figures lie outside their tolerance}}

test constraints-check-4 {the kit's figures pass at 10 ps from its Liberty and fail just past it, above and below} -body {
    set table [rocsyn::constraints::liberty $slow sg13g2_dfrbp_1]
    set at [dict get $table setup_fall]
    list [llength [cross [agreeing edge constraints_kit_setup_fall_captured ss [format %.6f [expr {$at + 9.999}]]]]] \
        [lindex [split [message {cross [agreeing above constraints_kit_setup_fall_captured ss [format %.6f [expr {$at + 10.01}]]]}] \n] 0] \
        [lindex [split [message {cross [agreeing below constraints_kit_setup_fall_captured ss [format %.6f [expr {$at - 10.01}]]]}] \n] 0]
} -result {16 {rocsyn::constraints: 1 setup and hold figures lie outside their tolerance} {rocsyn::constraints: 1 setup and hold figures lie outside their tolerance}}

test constraints-check-5 {our swapped hold edges are caught, and the kit's, a listed miss, are only printed} -body {
    set ours_swapped [agreeing ours_swap constraints_ours_hold_rise_delay tt 46.875 constraints_ours_hold_fall_delay tt 41.796875 \
        constraints_ours_hold_rise_captured tt 21.09375 constraints_ours_hold_fall_captured tt -86.71875]
    set table [rocsyn::constraints::liberty $typical sg13g2_dfrbp_1]
    set kit_swapped [agreeing kit_swap constraints_kit_hold_rise_captured tt [format %.6f [dict get $table hold_fall]] \
        constraints_kit_hold_fall_captured tt [format %.6f [dict get $table hold_rise]]]
    list [lindex [split [message {cross $ours_swapped}] \n] 0] [llength [lsearch -all -glob [cross $kit_swapped] "*(listed miss)"]]
} -result {{rocsyn::constraints: 2 setup and hold figures lie outside their tolerance} 2}

test constraints-check-5.1 {a kit hold within its tolerance is not marked, and our hold is never a listed miss} -body {
    set table [rocsyn::constraints::liberty $typical sg13g2_dfrbp_1]
    set lines [cross [agreeing kit_hold_in constraints_kit_hold_rise_captured tt [format %.6f [expr {[dict get $table hold_rise] + 9.99}]]]]
    list [lsearch -inline -glob $lines "tt sg13g2_dfrbp_1 hold_rise*"] \
        [lindex [split [message {cross [agreeing ours_hold_out constraints_ours_hold_rise_delay tt 43.81]}] \n] 0]
} -result {{tt sg13g2_dfrbp_1 hold_rise: bench -48.08 ps by the captured value, Liberty -58.07 ps, difference 9.99 ps, within the 10 ps allowed} {rocsyn::constraints: 1 setup and hold figures lie outside their tolerance}}

test constraints-check-5.2 {a manifest without our flip-flop has nothing to compare, and one with it reads the table} -body {
    list [rocsyn::constraints::cross_check [file join $::work none.csv] $::ours $::fixtures $::limits {{tap tap.sch 1 tap} {fill fill.sch 1 fill}}] \
        [llength [rocsyn::constraints::cross_check $values $::ours $::fixtures $::limits {{tspc_mdff tspc_mdff.sch 2 row}}]] \
        [string match "*none.csv*" [message {rocsyn::constraints::cross_check [file join $::work none.csv] $::ours $::fixtures $::limits {{tspc_mdff tspc_mdff.sch 2 row}}}]]
} -result {{{tspc_mdff is not in the manifest, so the setup and hold bench has nothing to compare}} 16 1}

test constraints-check-6 {the kit's setup edges lie 1.7 ps apart at tt, so a swap of them is not caught} -body {
    set table [rocsyn::constraints::liberty $typical sg13g2_dfrbp_1]
    llength [cross [agreeing kit_setup_swap constraints_kit_setup_rise_captured tt [format %.6f [dict get $table setup_fall]] \
        constraints_kit_setup_fall_captured tt [format %.6f [dict get $table setup_rise]]]]
} -result 16

test constraints-check-7 {a kit file at another voltage than the corner fails} -body {
    set folder [file join $work wrong_kit]
    file mkdir $folder
    file copy -force $typical [file join $folder sg13g2_stdcell_typ_1p20V_25C.lib]
    file copy -force $typical [file join $folder sg13g2_stdcell_slow_1p08V_125C.lib]
    message {cross [agreeing wrong] $folder}
} -result {rocsyn::constraints: wrong_kit/sg13g2_stdcell_slow_1p08V_125C.lib is at 1.2 V, and corner ss at 1.08 V}

test constraints-check-8 {a corner without a kit file says so and still checks our cell there} -body {
    set saved $rocsyn::constraints::kit_files
    set rocsyn::constraints::kit_files [list tt [dict get $saved tt]]
    try {
        set lines [cross [agreeing no_slow]]
    } finally {
        set rocsyn::constraints::kit_files $saved
    }
    list [llength $lines] [lsearch -inline -glob $lines "ss:*"] [llength [lsearch -all -glob $lines "ss tspc_mdff *"]] \
        [llength [lsearch -all -glob $lines "ss sg13g2_dfrbp_1 *"]]
} -result {13 {ss: the kit has no Liberty at this corner, so sg13g2_dfrbp_1 is not checked here} 4 0}

test constraints-check-9 {a missing Liberty of ours or a missing corner in the limits fails} -body {
    set limits_tt [write_text limits_tt.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n"]
    list [message {rocsyn::constraints::cross_check [agreeing no_ours] [file join $work none_{corner}.lib] $fixtures $limits}] \
        [message {rocsyn::constraints::cross_check [agreeing no_corner] $ours $fixtures $limits_tt}]
} -result {{Liberty file not found: none_tt.lib} {rocsyn::constraints: limits_tt.toml has no corner ss}}

# DATASHEET

set compare_cases [file join $root tests cases compare]
set rocsyn::compare::lefs [list tspc_mdff [file join $compare_cases ours.lef] inv_1 [file join $compare_cases ours.lef] \
    sg13g2_dfrbp_1 [file join $compare_cases kit.lef] sg13g2_inv_1 [file join $compare_cases kit.lef]]
set datasheet_cases [file join $root tests cases datasheet]
set rocsyn::datasheet::lef [file join $datasheet_cases rocsyn_dense.lef]
set cells {
    {name inv_1 kind row logic {comb {Y {!A}}} ports {A Y VDD VSS} directions {A I Y O VDD B VSS B}}
    {name tspc_mdff kind row logic {dff {data D clock CLK output Q}} ports {D CLK Q VDD VSS} directions {D I CLK I Q O VDD B VSS B}}
    {name tap kind tap logic none ports {VDD VSS} directions {VDD B VSS B}}
    {name fill kind fill logic none ports {VDD VSS} directions {VDD B VSS B}}
}
set results {}
foreach corner {tt ss} {
    foreach name {inv_1 tspc_mdff tap fill} {
        dict set results $corner $name [rocsyn::results::read [file join $datasheet_cases $corner $name.txt]]
    }
}

proc sheet {name args} {
    set path [rocsyn::datasheet::write [file join $::work $name.md] $::cells $::results {*}$args]
    return [split [string trimright [read_text $path] \n] \n]
}

test constraints-datasheet-1 {the section states both criteria and the Liberty's, and gives both cells at both corners with ratios} -body {
    set lines [rocsyn::datasheet::constraints_section [rocsyn::datasheet::constraints $values]]
    list [lindex $lines 0] [lrange $lines 4 7] [lrange $lines 8 17]
} -result {{## Setup and hold by two criteria} {{- By the captured value, a trial passes when Q crosses half the supply towards the value to be stored after the clock edge, and stays within 10% of that rail from its 90% point to the end of the clock's high phase.} {- By the delay criterion, Q must also cross half the supply with a clock-to-Q delay within 10% of the delay with D at 0.6 ns from the edge.} {} {The Liberty of rocsyn_dense gives setup and hold by the delay criterion.}} {{} {| figure | tspc_mdff at tt | sg13g2_dfrbp_1 at tt | ratio at tt | tspc_mdff at ss | sg13g2_dfrbp_1 at ss | ratio at ss |} |---|---|---|---|---|---|---| {| setup, D rising, captured value (ps) | -19.9 | 114 | n/a | -28.1 | 195 | n/a |} {| setup, D rising, delay criterion (ps) | 56.6 | 165 | 0.344 | 84.8 | 281 | 0.301 |} {| setup, D falling, captured value (ps) | 81.2 | 120 | 0.678 | 133 | 193 | 0.687 |} {| setup, D falling, delay criterion (ps) | 132 | 149 | 0.887 | 212 | 246 | 0.859 |} {| hold, D rising, captured value (ps) | 21.1 | -84.8 | n/a | 35.9 | -123 | n/a |} {| hold, D rising, delay criterion (ps) | 41.8 | -16.8 | n/a | 70.7 | -10.9 | n/a |} {| hold, D falling, captured value (ps) | -86.7 | -84.0 | n/a | -138 | -124 | n/a |}}}

test constraints-datasheet-2 {the section ends with the run that made it} -body {
    lindex [rocsyn::datasheet::constraints_section [rocsyn::datasheet::constraints $values]] end
} -match glob -result {Setup runs from 50% of D to 50% of the clock edge, * Made by `make study` at tt and ss.}

test constraints-datasheet-3 {a missing table gives one sentence, and an empty path fails} -body {
    list [rocsyn::datasheet::constraints_section [rocsyn::datasheet::constraints [file join $work nothing.csv]]] \
        [message {rocsyn::datasheet::constraints ""}]
} -result {{{## Setup and hold by two criteria} {} {Setup and hold of tspc_mdff and sg13g2_dfrbp_1 have not been simulated by both criteria yet.}} {rocsyn::datasheet: no values.csv given for setup and hold by two criteria}}

test constraints-datasheet-4 {the section follows the comparison and is the last, and the first line names its table} -body {
    set lines [sheet placed -compare [file join $compare_cases values.csv] -constraints $values]
    set headings [lsearch -all -inline -glob $lines "## *"]
    list [lrange $headings end-1 end] [string match "*and $values, made by make study. Do not edit. -->" [lindex $lines 0]]
} -result {{{## Comparison with sg13g2_dfrbp_1} {## Setup and hold by two criteria}} 1}

test constraints-datasheet-5 {a garbled table fails and leaves no datasheet} -body {
    set path [file join $work garbled.md]
    write_text garbled.md "older datasheet\n"
    set bad [changed garbled_values constraints_kit_hold_fall_delay ss -4O.2]
    list [message {rocsyn::datasheet::write $path $cells $results -constraints $bad}] [file exists $path]
} -result {{rocsyn::constraints: garbled_values.csv:33: constraints_kit_hold_fall_delay at corner ss is not a number: '-4O.2'} 0}

cleanupTests
