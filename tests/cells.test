package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rocsyn cells.tcl]

set cases [file join $root tests cases cells]
set work [file join $root build tests cells]
file delete -force $work
file mkdir $work

set values [file join $cases values.csv]
set held [file join $cases held_{corner}.lib]
set dc_point [file join $cases dc_point_{corner}.lib]
set outside "rocsyn::cells: the cells bench and the Liberty differ by more than the factor 0.74 to 1.35,\
    or an energy by more than 7 % of the larger of the Liberty's magnitude and 1.0 fJ:"

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc value_lines {} {
    return [split [string trimright [read_text $::values] \n] \n]
}

# TABLES
# The bench's table with one row set, removed (an empty line) or added.
proc table_with {name row corner line} {
    set lines [value_lines]
    set index [lsearch -glob $lines $row,$corner,*]
    if {$index < 0} {
        lappend lines $line
    } elseif {$line eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index $line]
    }
    return [write_text $name.csv [join $lines \n]\n]
}

proc table_value {name row corner value} {
    set unit [dict get [rocsyn::cells::rows] $row]
    return [table_with $name $row $corner "$row,$corner,$value,$unit,layout"]
}

proc message {script} {
    catch {uplevel 1 $script} found
    return [string map [list $::work/ {} $::cases/ {}] $found]
}

# LIBERTY FILES
# Both corners of a Liberty copied with a change at one corner: each pair of
# the list replaces its first occurrence after the line that starts the cell.
proc liberty_with {name corner cell changes {source held}} {
    foreach other {tt ss} {
        set text [read_text [file join $::cases ${source}_$other.lib]]
        if {$other eq $corner} {
            set start [string first "  cell ($cell) \{" $text]
            if {$start < 0} {error "no cell $cell in the case"}
            foreach {old new} $changes {
                set at [string first $old $text $start]
                if {$at < 0} {error "no '$old' in cell $cell of the case"}
                set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
            }
        }
        write_text ${name}_$other.lib $text
    }
    return [file join $::work ${name}_{corner}.lib]
}

proc liberty_figures {pattern corner cell} {
    set path [string map [list \{corner\} $corner] $pattern]
    set library [rocsyn::cells::parse $path]
    return [rocsyn::cells::cell $library $cell [rocsyn::cells::units $library $path] $path]
}

proc rounded {figures keys} {
    return [lmap key $keys {format %.6g [dict get $figures $key]}]
}

# BENCH TABLE
test cells-1.1 {the bench's table gives every row at both corners} -body {
    set found [rocsyn::cells::figures $values]
    list [dict keys $found] [dict size [dict get $found tt]] [dict size [dict get $found ss]] \
        [dict get $found tt inv_1_rise] [dict get $found ss tspc_mdff_leakage_clk1_d0_q1]
} -result {{tt ss} 31 31 35.75555 4646.7993855}

test cells-1.2 {every row has its unit} -body {
    set units [rocsyn::cells::rows]
    list [dict get $units inv_1_fall_transition] [dict get $units tspc_mdff_clk_cap] \
        [dict get $units tspc_mdff_leakage_worst] [dict get $units inv_1_leakage_a0]
} -result {ps fF pW pW}

test cells-1.3 {no path, no file and a folder fail} -body {
    list [message {rocsyn::cells::figures ""}] \
        [message {rocsyn::cells::figures [file join $work none.csv]}] \
        [message {rocsyn::cells::figures $work}]
} -result [list {rocsyn::cells: no values.csv given} \
    {rocsyn::cells: no none.csv (make study writes it)} \
    "rocsyn::cells: $work is not a file"]

test cells-1.4 {a wrong header fails} -body {
    set lines [value_lines]
    set path [write_text header.csv [join [lreplace $lines 0 0 row,where,value,unit] \n]\n]
    message {rocsyn::cells::figures $path}
} -result {rocsyn::cells: header.csv:1: expected the header row,where,value,unit,netlist, found 'row,where,value,unit'}

test cells-1.5 {a line of four fields fails} -body {
    set path [table_with four inv_1_rise tt "inv_1_rise,tt,35.7,ps"]
    message {rocsyn::cells::figures $path}
} -match glob -result {rocsyn::cells: four.csv:*: expected the five fields row,where,value,unit,netlist, found 'inv_1_rise,tt,35.7,ps'}

test cells-1.6 {values that are not numbers fail} -body {
    lmap value {1.2.3 nan 0x10 " 35"} {
        message {rocsyn::cells::figures [table_value garbled inv_1_fall ss $value]}
    }
} -match glob -result {{*inv_1_fall at corner ss is not a number: '1.2.3'} {*is not a number: 'nan'} {*is not a number: '0x10'} {*is not a number: ' 35'}}

test cells-1.7 {zero and negative figures fail} -body {
    lmap value {0 -12.5} {
        message {rocsyn::cells::figures [table_value sign tspc_mdff_leakage_clk0_d0_q0 tt $value]}
    }
} -match glob -result {{*tspc_mdff_leakage_clk0_d0_q0 at corner tt is 0 pW, and only a positive value is a result} {*is -12.5 pW, and only a positive value is a result}}

test cells-1.8 {a wrong unit, netlist or corner fails} -body {
    list [message {rocsyn::cells::figures [table_with unit inv_1_rise tt "inv_1_rise,tt,0.0357,ns,layout"]}] \
        [message {rocsyn::cells::figures [table_with netlist inv_1_rise tt "inv_1_rise,tt,35.7,ps,schematic"]}] \
        [message {rocsyn::cells::figures [table_with corner inv_1_rise tt "inv_1_rise,ff,35.7,ps,layout"]}]
} -match glob -result {{*inv_1_rise at corner tt is in 'ns', not 'ps'} {*inv_1_rise at corner tt comes from the schematic netlist, not the layout} {*inv_1_rise at corner ff, which the cross-check does not cover (tt and ss)}}

test cells-1.9 {a row twice fails} -body {
    set path [write_text twice.csv [join [concat [value_lines] [list "inv_1_a_cap,ss,2.2,fF,layout"]] \n]\n]
    message {rocsyn::cells::figures $path}
} -match glob -result {rocsyn::cells: twice.csv:*: inv_1_a_cap appears twice at corner ss}

test cells-1.10 {a row missing at one corner fails} -body {
    message {rocsyn::cells::figures [table_with missing tspc_mdff_leakage_clk1_d1_q1 ss ""]}
} -result {rocsyn::cells: missing.csv has no tspc_mdff_leakage_clk1_d1_q1 at corner ss}

test cells-1.11 {rows of other benches are passed over} -body {
    set path [write_text other.csv [join [concat [value_lines] [list "toggle_tspc_mdff,tt,0,,layout"]] \n]\n]
    dict size [dict get [rocsyn::cells::figures $path] tt]
} -result 31

test cells-1.12 {the clock energies are read in fJ with their sign} -body {
    set found [rocsyn::cells::figures $values]
    list [dict get [rocsyn::cells::rows] tspc_mdff_clk_fall_10] [dict get $found tt tspc_mdff_clk_rise_11] \
        [dict get $found ss tspc_mdff_clk_fall_10]
} -result {fJ -1.773829144 5.5660243898}

test cells-1.13 {an energy of 0 or below is a result, and one that is missing, garbled or in pJ fails} -body {
    list [dict get [rocsyn::cells::figures [table_value zero tspc_mdff_clk_fall_01 ss 0]] ss tspc_mdff_clk_fall_01] \
        [dict get [rocsyn::cells::figures [table_value below tspc_mdff_clk_rise_00 tt -0.5]] tt tspc_mdff_clk_rise_00] \
        [message {rocsyn::cells::figures [table_with gone tspc_mdff_clk_fall_10 tt ""]}] \
        [message {rocsyn::cells::figures [table_value garbled tspc_mdff_clk_fall_11 ss 1.5fJ]}] \
        [message {rocsyn::cells::figures [table_with unit tspc_mdff_clk_rise_11 ss "tspc_mdff_clk_rise_11,ss,-0.0014,pJ,layout"]}]
} -match glob -result {0.0 -0.5 {rocsyn::cells: gone.csv has no tspc_mdff_clk_fall_10 at corner tt} {*tspc_mdff_clk_fall_11 at corner ss is not a number: '1.5fJ'} {*tspc_mdff_clk_rise_11 at corner ss is in 'pJ', not 'fJ'}}

# LIBERTY
test cells-2.1 {the units of the Liberty give ps, fF and pW} -body {
    set path [string map {\{corner\} tt} $held]
    rocsyn::cells::units [rocsyn::cells::parse $path] $path
} -result {time 1000.0 capacitance 1000.0 leakage 1.0 energy 1000.0}

test cells-2.2 {the figures of inv_1 at 30 ps and 3 fF} -body {
    rounded [liberty_figures $held tt inv_1] {rise fall rise_transition fall_transition a_cap leakage_mean leakage_a0 leakage_a1 leakage_worst}
} -result {35.7463 32.321 27.2691 21.0242 2.28648 38.1328 23.028 53.2376 53.2376}

test cells-2.3 {the leakage states of tspc_mdff are named as the bench names them} -body {
    set figures [liberty_figures $held tt tspc_mdff]
    list [rounded $figures {leakage_clk1_d0_q1 leakage_clk0_d1_q0 leakage_worst}] \
        [dict get $figures when_clk1_d0_q1] [dict get $figures when_clk0_d1_q0]
} -result {{5671.06 76.9375 5671.06} CLK&!D&Q !CLK&D&!Q}

test cells-2.4 {the worst state is the greatest, first or last in the cell} -body {
    set first [liberty_with first tt tspc_mdff {"value : 96.6786;" "value : 9000;"}]
    set last [liberty_with last tt tspc_mdff {"value : 107.706;" "value : 9000;"}]
    list [dict get [liberty_figures $first tt tspc_mdff] leakage_worst] \
        [dict get [liberty_figures $last tt tspc_mdff] leakage_worst]
} -result {9000.0 9000.0}

test cells-2.5 {a missing Liberty fails} -body {
    message {rocsyn::cells::parse [file join $work none.lib]}
} -result {rocsyn::cells: no Liberty none.lib (rocsyn::views writes it)}

test cells-2.6 {a string that is not closed fails} -body {
    set path [liberty_with open tt inv_1 {{when : "!A";} {when : "!A;}}]
    message {rocsyn::cells::parse [string map {\{corner\} tt} $path]}
} -result {rocsyn::cells: open_tt.lib has a string that is not closed}

test cells-2.7 {a group left open or closed twice fails} -body {
    set text [read_text [string map {\{corner\} tt} $held]]
    set cut [write_text cut.lib [string range $text 0 [string last "\}" $text]-1]]
    set extra [write_text extra.lib "$text\}\n"]
    list [message {rocsyn::cells::parse $cut}] [message {rocsyn::cells::parse $extra}]
} -result [list {rocsyn::cells: cut.lib is cut off inside library (rocsyn_dense_tt)} "rocsyn::cells: extra.lib has one \} too many"]

test cells-2.8 {units other than those read fail} -body {
    set text [read_text [string map {\{corner\} tt} $held]]
    lmap {old new} {
        {time_unit : "1ns";} {time_unit : "1fs";}
        {capacitive_load_unit (1,pf);} {capacitive_load_unit (1,nf);}
        {leakage_power_unit : "1pW";} {leakage_power_unit : "1W";}
    } {
        set path [write_text unit.lib [string map [list $old $new] $text]]
        message {rocsyn::cells::units [rocsyn::cells::parse $path] $path}
    }
} -result {{rocsyn::cells: unit.lib has the time unit '1fs', not 1, 10 or 100 ps or ns} {rocsyn::cells: unit.lib has the capacitive load unit (1,nf), not fF or pF} {rocsyn::cells: unit.lib has the leakage power unit '1W', not 1, 10 or 100 pW, nW, uW or mW}}

test cells-2.9 {a table without the point at 30 ps and 3 fF fails} -body {
    set slew [liberty_with slew tt inv_1 {{index_1 ("0.01, 0.03,} {index_1 ("0.01, 0.04,}}]
    set load [liberty_with load tt inv_1 {{index_2 ("0.001, 0.003,} {index_2 ("0.001, 0.0031,}}]
    list [message {liberty_figures $slew tt inv_1}] [message {liberty_figures $load tt inv_1}]
} -result {{rocsyn::cells: the slew of cell_rise of inv_1 from A to Y has no point at 30.0 ps} {rocsyn::cells: the load of cell_rise of inv_1 from A to Y has no point at 3.0 fF}}

test cells-2.10 {a table with a row too many or a value too few fails} -body {
    set first {"0.0188376, 0.0273251, 0.048336, 0.0981726, 0.222411"}
    set rows [liberty_with rows tt inv_1 [list $first "$first, \"1, 2, 3, 4, 5\""]]
    set short [liberty_with short tt inv_1 [list $first {"0.0188376, 0.0273251, 0.048336, 0.0981726"}]]
    list [message {liberty_figures $rows tt inv_1}] [message {liberty_figures $short tt inv_1}]
} -result {{rocsyn::cells: cell_rise of inv_1 from A to Y has 6 rows of values for 5 slews} {rocsyn::cells: cell_rise of inv_1 from A to Y has a row of 4 values for 5 loads}}

test cells-2.11 {a template that indexes load first fails} -body {
    set path [string map {\{corner\} tt} $held]
    set text [read_text $path]
    set text [string map {
        "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;"
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"
    } $text]
    set path [write_text swapped_tt.lib $text]
    message {liberty_figures $path tt inv_1}
} -result {rocsyn::cells: template delay_template_5x5 does not index input_net_transition, then total_output_net_capacitance}

test cells-2.12 {a garbled or repeated leakage state fails} -body {
    set garbled [liberty_with garbled tt tspc_mdff {{when : "CLK&D&Q";} {when : "CLK&&D&Q";}}]
    set twice [liberty_with twice tt tspc_mdff {{when : "CLK&D&Q";} {when : "CLK&D&!Q";}}]
    set pin [liberty_with pin tt tspc_mdff {{when : "CLK&D&Q";} {when : "CLK&D&clk";}}]
    list [message {liberty_figures $garbled tt tspc_mdff}] [message {liberty_figures $twice tt tspc_mdff}] \
        [message {liberty_figures $pin tt tspc_mdff}]
} -result {{rocsyn::cells: cannot read the leakage state 'CLK&&D&Q' of tspc_mdff} {rocsyn::cells: cell tspc_mdff of twice_tt.lib has two leakage_power groups for CLK&D&!Q} {rocsyn::cells: the leakage state 'CLK&D&clk' of tspc_mdff names clk twice}}

test cells-2.13 {a missing cell, pin or arc fails} -body {
    set cell [liberty_with cell tt inv_1 {{cell (inv_1)} {cell (inv_2)}}]
    set pin [liberty_with pin tt tspc_mdff {{pin (D)} {pin (DATA)}}]
    set arc [liberty_with arc tt inv_1 {{related_pin : "A";} {related_pin : "B";}}]
    list [message {liberty_figures $cell tt inv_1}] [message {liberty_figures $pin tt tspc_mdff}] \
        [message {liberty_figures $arc tt inv_1}]
} -result {{rocsyn::cells: cell_tt.lib has 0 cell groups named 'inv_1', not one} {rocsyn::cells: cell tspc_mdff of pin_tt.lib has 0 pin groups named 'D', not one} {rocsyn::cells: cell inv_1 of arc_tt.lib has 0 timing groups of Y related to A, not one}}

test cells-2.14 {a leakage that is not positive fails} -body {
    set path [liberty_with zero tt inv_1 {{value : 23.028;} {value : 0;}}]
    message {liberty_figures $path tt inv_1}
} -result {rocsyn::cells: the leakage_power !A of inv_1 is '0', not a positive number}

# CLOCK ENERGIES OF THE LIBERTY
set energies {clk_rise_00 clk_rise_11 clk_fall_00 clk_fall_01 clk_fall_10 clk_fall_11}

test cells-2.15 {the clock energies at 30 ps are read in fJ at both corners, keyed by D then Q} -body {
    list [rounded [liberty_figures $held tt tspc_mdff] $energies] [rounded [liberty_figures $held ss tspc_mdff] $energies] \
        [dict get [liberty_figures $held tt tspc_mdff] when_clk_10]
} -result {{1.09321 -1.75971 7.72111 7.70636 6.87635 1.88575} {1.03103 -1.38398 6.23696 6.20582 5.56063 1.48402} D&!Q}

test cells-2.16 {a rising edge that switches Q with a rise_power other than 0, or none, fails} -body {
    set table {rise_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0, 0, 0, 0, 0");
        }}
    set tiny [liberty_with tiny tt tspc_mdff {{values ("0");} {values ("1e-12");}}]
    set anchor "when : \"D&!Q\";\n        rise_power (scalar) \{\n          values (\"0\");"
    set later [liberty_with later ss tspc_mdff [list $anchor [string map {{"0"} {"-0.0001"}} $anchor]]]
    set zeros [liberty_with zeros tt tspc_mdff [list {rise_power (scalar) {
          values ("0");
        }} $table]]
    set nonzero [liberty_with nonzero tt tspc_mdff [list {rise_power (scalar) {
          values ("0");
        }} [string map {"0, 0, 0, 0, 0" "0, 0, 0, 0, 0.001"} $table]]]
    set none [liberty_with none tt tspc_mdff {{rise_power (scalar) {
          values ("0");
        }} {}}]
    list [message {liberty_figures $tiny tt tspc_mdff}] [message {liberty_figures $later ss tspc_mdff}] \
        [format %.5g [dict get [liberty_figures $zeros tt tspc_mdff] clk_fall_01]] \
        [message {liberty_figures $nonzero tt tspc_mdff}] [message {liberty_figures $none tt tspc_mdff}]
} -result {{rocsyn::cells: rise_power !D&Q of tspc_mdff/CLK holds 1e-12, and must be 0 because that edge switches Q} {rocsyn::cells: rise_power D&!Q of tspc_mdff/CLK holds -0.0001, and must be 0 because that edge switches Q} 7.7064 {rocsyn::cells: rise_power !D&Q of tspc_mdff/CLK holds 0.001, and must be 0 because that edge switches Q} {rocsyn::cells: the internal_power !D&Q of tspc_mdff/CLK has 0 rise_power groups, not one}}

test cells-2.17 {a clock energy state that is missing, repeated or garbled fails} -body {
    set gone [liberty_with gone tt tspc_mdff {{when : "D&!Q";} {when : "D&Q&!Q";}}]
    set twice [liberty_with twice ss tspc_mdff {{when : "D&Q";} {when : "!Q&D";}}]
    set repeated [liberty_with repeated ss tspc_mdff {{when : "!D&Q";} {when : "!D&!Q";}}]
    set clock [liberty_with clock tt tspc_mdff {{when : "!D&!Q";} {when : "!CLK&!D&!Q";}}]
    set short [liberty_with short tt tspc_mdff {{when : "D&Q";} {when : "D";}}]
    set without [liberty_with without tt tspc_mdff {{when : "D&Q";} {}}]
    lmap path [list $gone $twice $repeated $clock $short $without] corner {tt ss ss tt tt tt} {
        message {liberty_figures $path $corner tspc_mdff}
    }
} -result {{rocsyn::cells: cannot read the clock energy state 'D&Q&!Q' of tspc_mdff, which must give D and Q once each} {rocsyn::cells: cell tspc_mdff of twice_ss.lib has two internal_power groups of CLK for !Q&D} {rocsyn::cells: cell tspc_mdff of repeated_ss.lib has two internal_power groups of CLK for !D&!Q} {rocsyn::cells: cannot read the clock energy state '!CLK&!D&!Q' of tspc_mdff, which must give D and Q once each} {rocsyn::cells: cannot read the clock energy state 'D' of tspc_mdff, which must give D and Q once each} {rocsyn::cells: an internal_power group of tspc_mdff/CLK has 0 when attributes, not one}}

test cells-2.18 {a clock energy table without the 30 ps point, with a garbled value or a wrong template fails} -body {
    set slew [liberty_with slew tt tspc_mdff {{index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00790299} {index_1 ("0.01, 0.04, 0.08, 0.2, 0.5");
          values ("0.00790299}}]
    set garbled [liberty_with garbled ss tspc_mdff {{"-0.00132834, -0.00138398,} {"-0.00132834, --0.00138398,}}]
    set short [liberty_with short tt tspc_mdff {{"0.00690718, 0.00687635, 0.00681322, 0.00669742, 0.00661423"} {"0.00690718, 0.00687635, 0.00681322, 0.00669742"}}]
    set lost [liberty_with lost tt tspc_mdff {{fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00189591, 0.00188575, 0.0018733, 0.00182374, 0.0017701");
        }} {}}]
    set text [read_text [string map {\{corner\} tt} $held]]
    set template [write_text template_tt.lib [string map {"variable_1 : input_transition_time;\n    index_1" "variable_1 : total_output_net_capacitance;\n    index_1"} $text]]
    list [message {liberty_figures $slew tt tspc_mdff}] [message {liberty_figures $garbled ss tspc_mdff}] \
        [message {liberty_figures $short tt tspc_mdff}] [message {liberty_figures $lost tt tspc_mdff}] \
        [message {liberty_figures $template tt tspc_mdff}]
} -result {{rocsyn::cells: the slew of fall_power !D&!Q of tspc_mdff/CLK has no point at 30.0 ps} {rocsyn::cells: values of rise_power D&Q of tspc_mdff/CLK holds '--0.00138398', which is not a number} {rocsyn::cells: fall_power D&!Q of tspc_mdff/CLK has 4 values for 5 slews} {rocsyn::cells: the internal_power D&Q of tspc_mdff/CLK has 0 fall_power groups, not one} {rocsyn::cells: template passive_power_template_5 does not index input_transition_time alone}}

test cells-2.19 {the voltage unit scales the energies, and one that is not read fails} -body {
    set text [read_text [string map {\{corner\} tt} $held]]
    set milli [write_text milli.lib [string map {{voltage_unit : "1V";} {voltage_unit : "100mV";}} $text]]
    set kilo [write_text kilo.lib [string map {{voltage_unit : "1V";} {voltage_unit : "1kV";}} $text]]
    list [format %.4g [dict get [rocsyn::cells::units [rocsyn::cells::parse $milli] $milli] energy]] \
        [message {rocsyn::cells::units [rocsyn::cells::parse $kilo] $kilo}]
} -result {10 {rocsyn::cells: kilo.lib has the voltage unit '1kV', not 1, 10 or 100 mV or V}}

# CROSS-CHECK
test cells-3.1 {the bench agrees with a Liberty of held-state leakage} -body {
    set lines [rocsyn::cells::cross_check $values $held]
    list [llength $lines] [lindex $lines 0] [lindex $lines 22]
} -result {62 {tt inv_1 rise delay: bench 35.76 ps, Liberty 35.75 ps, ratio 1} {tt tspc_mdff leakage CLK&D&!Q: bench 89.37 pW, Liberty 89.37 pW, ratio 1}}

test cells-3.2 {the Liberty of today, with leakage at the DC operating point, fails} -body {
    set found [message {rocsyn::cells::cross_check $values $dc_point}]
    set lines [split $found \n]
    list [lindex $lines 0] [llength $lines] [lsearch -all -inline $lines "* CLK&!D&Q:*"] [lsearch -all -inline $lines "*inv_1*"]
} -result [list $outside 19 \
    [list {  tt tspc_mdff leakage CLK&!D&Q: bench 5671 pW, Liberty 4.134e+05 pW, ratio 0.0137} \
        {  ss tspc_mdff leakage CLK&!D&Q: bench 4647 pW, Liberty 1070 pW, ratio 4.34}] {}]

test cells-3.10 {a manifest of tap and fill only leaves nothing to compare, and reads no file} -body {
    rocsyn::cells::cross_check [file join $work none.csv] [file join $work none_{corner}.lib] \
        {{tap xschem/tap.sch 1 tap} {fill xschem/fill.sch 1 fill}}
} -result {{no row cell in the manifest, so the cells bench has nothing to compare}}

test cells-3.11 {a row cell that the bench does not cover fails} -body {
    message {rocsyn::cells::cross_check $values $held {{inv_1 xschem/inv_1.sch 1 row} {nand2_1 xschem/nand2_1.sch 1 row}}}
} -result {rocsyn::cells: nand2_1 is a row cell of the manifest, and the cells bench gives no figures for it}

test cells-3.12 {the row cells of the manifest are compared, the flip-flop among them} -body {
    set inverter [rocsyn::cells::cross_check $values $dc_point {{inv_1 xschem/inv_1.sch 1 row} {tap xschem/tap.sch 1 tap}}]
    set both [message {rocsyn::cells::cross_check $values $dc_point {{inv_1 xschem/inv_1.sch 1 row} {tspc_mdff xschem/tspc_mdff.sch 2 row}}}]
    list [llength $inverter] [lindex [split $both \n] 0]
} -result [list 18 $outside]

# A bench table with one figure set to the Liberty's times a ratio.
proc ratio_case {name row corner ratio} {
    set cell [expr {[string match inv_1_* $row] ? "inv_1" : "tspc_mdff"}]
    set key [string range $row [string length ${cell}_] end]
    set liberty [dict get [liberty_figures $::held $corner $cell] $key]
    return [table_value $name $row $corner [format %.10g [expr {$liberty * $ratio}]]]
}

test cells-3.3 {a delay just past either end of the factor fails} -body {
    lmap ratio {1.351 0.739} {
        message {rocsyn::cells::cross_check [ratio_case past inv_1_rise ss $ratio] $held}
    }
} -result [list "$outside
  ss inv_1 rise delay: bench 67.25 ps, Liberty 49.78 ps, ratio 1.35" "$outside
  ss inv_1 rise delay: bench 36.78 ps, Liberty 49.78 ps, ratio 0.739"]

test cells-3.4 {a delay just inside either end of the factor passes} -body {
    lmap ratio {1.349 0.741} {
        llength [rocsyn::cells::cross_check [ratio_case inside inv_1_rise ss $ratio] $held]
    }
} -result {62 62}

test cells-3.5 {a leakage state just past either end of the factor fails, and just inside passes} -body {
    set result {}
    foreach ratio {1.351 0.739} {
        set found [message {rocsyn::cells::cross_check [ratio_case state tspc_mdff_leakage_clk0_d1_q1 tt $ratio] $held}]
        lappend result [lindex [split $found \n] 1]
    }
    foreach ratio {1.349 0.741} {
        lappend result [llength [rocsyn::cells::cross_check [ratio_case state tspc_mdff_leakage_clk0_d1_q1 tt $ratio] $held]]
    }
    set result
} -result {{  tt tspc_mdff leakage !CLK&D&Q: bench 118.5 pW, Liberty 87.73 pW, ratio 1.35} {  tt tspc_mdff leakage !CLK&D&Q: bench 64.83 pW, Liberty 87.73 pW, ratio 0.739} 62 62}

test cells-3.6 {a capacitance twice the Liberty's fails} -body {
    set found [message {rocsyn::cells::cross_check [ratio_case twice tspc_mdff_d_cap tt 2] $held}]
    lindex [split $found \n] 1
} -result {  tt tspc_mdff D capacitance: bench 3.607 fF, Liberty 1.804 fF, ratio 2}

test cells-3.7 {a Liberty with a state twice, or with one that the bench lacks, fails} -body {
    set fewer [liberty_with fewer ss inv_1 {{when : "!A";} {when : "A";}}]
    set more [liberty_with more ss inv_1 {{when : "!A";} {when : "!A&!B";}}]
    list [message {rocsyn::cells::cross_check $values $fewer}] [message {rocsyn::cells::cross_check $values $more}]
} -result {{rocsyn::cells: cell inv_1 of fewer_ss.lib has two leakage_power groups for A} {rocsyn::cells: more_ss.lib gives inv_1 leakage in state !A&!B, which the cells bench does not hold}}

test cells-3.8 {a Liberty with a state of the bench left out fails} -body {
    set path [liberty_with gone ss inv_1 {{leakage_power () {
      value : 77.2897;
      when : "!A";
    }} {}}]
    message {rocsyn::cells::cross_check $values $path}
} -result {rocsyn::cells: gone_ss.lib has no leakage_power of inv_1 in state a0 of the cells bench}

test cells-3.9 {a missing Liberty or table fails} -body {
    file delete [file join $work lost_ss.lib]
    write_text lost_tt.lib [read_text [string map {\{corner\} tt} $held]]
    list [message {rocsyn::cells::cross_check $values [file join $work lost_{corner}.lib]}] \
        [message {rocsyn::cells::cross_check [file join $work none.csv] $held}]
} -result {{rocsyn::cells: no Liberty lost_ss.lib (rocsyn::views writes it)} {rocsyn::cells: no none.csv (make study writes it)}}

test cells-3.13 {an energy just past 7 % of a Liberty figure above 1 fJ fails, of either sign, and just inside passes} -body {
    set result {}
    foreach {row corner} {tspc_mdff_clk_fall_10 tt tspc_mdff_clk_rise_11 ss} {
        foreach ratio {1.0701 0.9299} {
            lappend result [lindex [split [message {rocsyn::cells::cross_check [ratio_case energy $row $corner $ratio] $held}] \n] 1]
        }
        foreach ratio {1.0699 0.9301} {
            lappend result [llength [rocsyn::cells::cross_check [ratio_case energy $row $corner $ratio] $held]]
        }
    }
    set result
} -result {{  tt tspc_mdff CLK fall_power D&!Q: bench 7.358 fJ, Liberty 6.876 fJ, difference 0.482 fJ, at most 0.481 fJ} {  tt tspc_mdff CLK fall_power D&!Q: bench 6.394 fJ, Liberty 6.876 fJ, difference -0.482 fJ, at most 0.481 fJ} 62 62 {  ss tspc_mdff CLK rise_power D&Q: bench -1.481 fJ, Liberty -1.384 fJ, difference -0.097 fJ, at most 0.0969 fJ} {  ss tspc_mdff CLK rise_power D&Q: bench -1.287 fJ, Liberty -1.384 fJ, difference 0.097 fJ, at most 0.0969 fJ} 62 62}

test cells-3.14 {below 1 fJ an energy may differ by 0.07 fJ, and just past fails} -body {
    set small [liberty_with small tt tspc_mdff {{"0.00136759, 0.00109321,} {"0.00136759, 0.0005,}}]
    set result {}
    foreach offset {0.0701 -0.0701} {
        set table [table_value small tspc_mdff_clk_rise_00 tt [expr {0.5 + $offset}]]
        lappend result [lindex [split [message {rocsyn::cells::cross_check $table $small}] \n] 1]
    }
    foreach offset {0.0699 -0.0699} {
        lappend result [llength [rocsyn::cells::cross_check [table_value small tspc_mdff_clk_rise_00 tt [expr {0.5 + $offset}]] $small]]
    }
    set result
} -result {{  tt tspc_mdff CLK rise_power !D&!Q: bench 0.5701 fJ, Liberty 0.5 fJ, difference 0.0701 fJ, at most 0.07 fJ} {  tt tspc_mdff CLK rise_power !D&!Q: bench 0.4299 fJ, Liberty 0.5 fJ, difference -0.0701 fJ, at most 0.07 fJ} 62 62}

test cells-3.15 {every energy twice or half the Liberty's fails at both corners} -body {
    set caught 0
    foreach key $energies {
        foreach corner {tt ss} {
            foreach ratio {2 0.5} {
                set found [message {rocsyn::cells::cross_check [ratio_case factor tspc_mdff_$key $corner $ratio] $held}]
                if {[llength [split $found \n]] == 2 && [string match "$outside\n  $corner tspc_mdff CLK *" $found]} {incr caught}
            }
        }
    }
    set caught
} -result 24

# A Liberty with two strings of tspc_mdff exchanged at one corner, and the
# figures that the cross-check then finds outside.
proc swapped {name corner first second} {
    set path [liberty_with $name $corner tspc_mdff [list $first @@ $second $first @@ $second]]
    set found [message {rocsyn::cells::cross_check $::values $path}]
    set lines [lrange [split $found \n] 1 end]
    if {![string match "$::outside*" $found]} {return $found}
    return [lmap line $lines {regsub {:.*} [string trim $line] {}}]
}

test cells-3.16 {groups or tables of two states or edges exchanged are caught where their figures differ by more than 7 %} -body {
    list [swapped when_00_11 tt {when : "!D&!Q";} {when : "D&Q";}] \
        [swapped when_01_10 ss {when : "!D&Q";} {when : "D&!Q";}] \
        [swapped fall_00_10 tt {"0.00790299, 0.00772111,} {"0.00690718, 0.00687635,}] \
        [swapped fall_01_10 tt {"0.00785191, 0.00770636,} {"0.00690718, 0.00687635,}] \
        [swapped fall_10_11 ss {"0.00557835, 0.00556063,} {"0.00148472, 0.00148402,}] \
        [swapped edge_00 tt {"0.00136759, 0.00109321,} {"0.00790299, 0.00772111,}] \
        [swapped when_00_01 tt {when : "!D&!Q";} {when : "!D&Q";}]
} -result {{{tt tspc_mdff CLK rise_power D&Q} {tt tspc_mdff CLK fall_power D&Q} {tt tspc_mdff CLK rise_power !D&!Q} {tt tspc_mdff CLK fall_power !D&!Q}} {{ss tspc_mdff CLK fall_power D&!Q} {ss tspc_mdff CLK fall_power !D&Q}} {{tt tspc_mdff CLK fall_power !D&!Q} {tt tspc_mdff CLK fall_power D&!Q}} {{tt tspc_mdff CLK fall_power !D&Q} {tt tspc_mdff CLK fall_power D&!Q}} {{ss tspc_mdff CLK fall_power D&!Q} {ss tspc_mdff CLK fall_power D&Q}} {{tt tspc_mdff CLK rise_power !D&!Q} {tt tspc_mdff CLK fall_power !D&!Q}} {rocsyn::cells: rise_power !D&Q of tspc_mdff/CLK holds 0.00136759, and must be 0 because that edge switches Q}}

test cells-3.17 {fall 00 and fall 01 exchanged pass, because they differ by 0.2 % at tt and 0.5 % at ss} -body {
    list [llength [rocsyn::cells::cross_check $values [liberty_with fall_00_01 tt tspc_mdff \
            {{"0.00790299, 0.00772111,} @@ {"0.00785191, 0.00770636,} {"0.00790299, 0.00772111,} @@ {"0.00785191, 0.00770636,}}]]] \
        [llength [rocsyn::cells::cross_check $values [liberty_with fall_00_01 ss tspc_mdff \
            {{"0.00634784, 0.00623696,} @@ {"0.00630271, 0.00620582,} {"0.00634784, 0.00623696,} @@ {"0.00630271, 0.00620582,}}]]]
} -result {62 62}

# THE DECK ON STAND-IN CELLS
# bench/cells.sp runs in ngspice on the cells of tests/cases/cells/standin.sp,
# which need no kit, and each way of refusing a figure leaves it unprinted.
proc deck_run {name slave_leak supply_leak back_current {edge_cap 0}} {
    set lines [split [read_text [file join $::root bench cells.sp]] \n]
    set deck [join [concat [list "Stand-in run of the cells bench" \
        ".param vdd=1.2 slave_leak=$slave_leak supply_leak=$supply_leak back_current=$back_current edge_cap=$edge_cap" \
        ".include [file join $::cases standin.sp]"] [lrange $lines 1 end]] \n]
    set path [write_text $name.sp $deck]
    set status [catch {exec ngspice -b $path 2>@1} output]
    set printed {}
    set said {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> figure value]} {dict set printed $figure $value}
        if {[string match "cells: *" $line]} {lappend said $line}
    }
    return [list $printed $said]
}

test cells-4.1 {a flip-flop that holds gives every figure, with the power of the supply} -body {
    lassign [deck_run hold 1e15 1e10 0] printed said
    list [llength [dict keys $printed]] [format %.4g [dict get $printed tspc_mdff_leakage_clk1_d0_q1_pw]] \
        [format %.4g [dict get $printed inv_1_leakage_a1_pw]] [format %.4g [dict get $printed tspc_mdff_held_us]] \
        [format %.3g [dict get $printed tspc_mdff_clk_cap_ff]] [format %.3g [dict get $printed inv_1_a_cap_ff]] \
        [llength $said] [lindex $said 5]
} -result {32 144 144 200 4 2 10 {cells: clk1_d0_q1 is read from 1E-09 s after the inputs stop}}

test cells-4.2 {a flip-flop that loses Q at once gives no leakage, and inv_1 still gives its own} -body {
    lassign [deck_run lose 1e6 1e10 0] printed said
    list [lsearch -all -inline [dict keys $printed] tspc_mdff_leakage*] [lsearch -all -inline [dict keys $printed] inv_1_leakage*] \
        [lsearch -all -inline $said "*not stopped*"] [lrange $said end-1 end]
} -result {{} {inv_1_leakage_a0_pw inv_1_leakage_a1_pw inv_1_leakage_mean_pw inv_1_leakage_worst_pw} {{cells: the power of clk0_d0_q1 has not stopped falling while its output holds} {cells: the power of clk0_d1_q1 has not stopped falling while its output holds}} {{cells: a held state of tspc_mdff has no reading or no positive power, so its leakage is not printed} {cells: tspc_mdff has no held leakage to take out, so its clock energies are not printed}}}

test cells-4.3 {a supply that is given power back prints no leakage and no clock energy} -body {
    lassign [deck_run back 1e15 1e10 1e-9] printed said
    list [lsearch -all -inline [dict keys $printed] tspc_mdff_leakage*] [lsearch -all -inline [dict keys $printed] *_fj] \
        [lrange $said end-1 end]
} -result {{} {} {{cells: a held state of tspc_mdff has no reading or no positive power, so its leakage is not printed} {cells: tspc_mdff has no held leakage to take out, so its clock energies are not printed}}}

test cells-4.4 {a flip-flop that stores nothing prints no timing} -body {
    lassign [deck_run none 1 1e10 0] printed said
    list [lsearch -all -inline [dict keys $printed] tspc_mdff*] [lindex $said 0]
} -result {{} {cells: tspc_mdff did not store 1 at 3 ns and 0 at 5 ns, so its timing is not printed}}

test cells-4.5 {each clock window reads the energy of its own edge and state} -body {
    lassign [deck_run edges 1e15 1e10 0 1e-15] printed said
    lmap key {rise_00 rise_11 fall_00 fall_01 fall_10 fall_11} {format %.4g [dict get $printed tspc_mdff_clk_${key}_fj]}
} -result {1.44 5.76 4.32 12.96 8.64 17.28}

test cells-4.6 {a flip-flop that stores nothing prints no clock energy} -body {
    lassign [deck_run empty 1 1e10 0 1e-15] printed said
    list [lsearch -all -inline [dict keys $printed] *_fj] [lsearch -all -inline $said "*clock*"]
} -result {{} {{cells: a clock instance of tspc_mdff did not hold the Q of its states, so its clock energies are not printed}}}

cleanupTests
