package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn
source [file join $root rocsyn results.tcl]

set cases [file join $root tests cases results]
set work [file join $root build tests results]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

# ROUND-NUMBER INVERTER

test results-read-1 {index keys are lists, every other key one number} -body {
    set inv [rocsyn::results::read [case inv_1.txt]]
    list [dict get $inv vdd] [dict get $inv temp] [dict get $inv index/slew] [dict get $inv index/load] \
        [dict get $inv inv_1/area] [dict get $inv inv_1/leakage/!A] [dict get $inv inv_1/A/Y/cell_rise/1/1]
} -result {1.2 25.0 {2e-11 1e-10 4e-10} {1e-15 1e-14} 3.6 5e-11 3e-11}

test results-read-2 {every key of the file is kept} -body {
    dict size [rocsyn::results::read [case inv_1.txt]]
} -result 46

test results-read-3 {a second source of the file leaves the reader working} -body {
    source [file join $root rocsyn results.tcl]
    dict get [rocsyn::results::read [case tspc_mdff.txt]] tspc_mdff/D/hold_rising/rise
} -result -5e-12

# CLOCK ENERGIES

test results-energy-1 {the clock energies by slew and the state of D and Q: rising where D equals Q, falling in all four} -body {
    set dff [rocsyn::results::read [case tspc_mdff.txt]]
    list [lmap state {00 11} {dict get $dff tspc_mdff/CLK/energy/rise/1/$state}] \
        [lmap state {00 01 10 11} {dict get $dff tspc_mdff/CLK/energy/fall/1/$state}] \
        [llength [dict keys $dff tspc_mdff/CLK/energy/*]]
} -result {{2.2e-15 -1.75e-15} {7.7e-15 7.4e-15 6.8e-15 1.85e-15} 18}

test results-energy-2 {earlier forms, a rising energy where the edge switches Q, and a garbled or long state are refused} -body {
    lmap file {energy_by_slew.txt energy_by_level.txt energy_rise_switching.txt energy_garbled_state.txt energy_long_state.txt} {
        catch {rocsyn::results::read [case $file]} message
        string range $message [string length [case $file]] end
    }
} -result {{:3: unknown key tspc_mdff/CLK/energy/rise/1} {:3: unknown key tspc_mdff/CLK/energy/fall/1/0} {:4: unknown key tspc_mdff/CLK/energy/rise/1/01} {:4: unknown key tspc_mdff/CLK/energy/fall/1/12} {:3: unknown key tspc_mdff/CLK/energy/fall/1/100}}

# REPEATED KEYS

test results-worst-1 {the greatest of repeated values, rising in the file} -body {
    set up [rocsyn::results::read [case worst_up.txt]]
    list [dict get $up inv_1/A/Y/cell_rise/0/0] [dict get $up inv_1/leakage/A] [dict get $up tspc_mdff/D/hold_rising/rise]
} -result {1.2e-11 3e-11 -5e-12}

test results-worst-2 {the greatest of repeated values, falling in the file} -body {
    set down [rocsyn::results::read [case worst_down.txt]]
    list [dict get $down inv_1/A/Y/cell_rise/0/0] [dict get $down inv_1/leakage/A] [dict get $down tspc_mdff/D/hold_rising/rise]
} -result {1.2e-11 3e-11 -5e-12}

test results-worst-3 {the least of repeated transition limits, in both orders} -body {
    list [dict get [rocsyn::results::read [case worst_up.txt]] tspc_mdff/CLK/max_transition] \
        [dict get [rocsyn::results::read [case worst_down.txt]] tspc_mdff/CLK/max_transition]
} -result {3e-10 3e-10}

test results-worst-4 {both orders give the same dict} -body {
    expr {[rocsyn::results::read [case worst_up.txt]] eq [rocsyn::results::read [case worst_down.txt]]}
} -result 1

test results-worst-5 {a repeated index key with other values} -body {
    rocsyn::results::read [case index_changed.txt]
} -returnCodes error -match glob -result {*index_changed.txt:3: index/slew repeated with another value (2e-11 1.00001e-10, earlier 2e-11 1e-10)}

test results-worst-6 {a repeated supply with another value} -body {
    rocsyn::results::read [case vdd_changed.txt]
} -returnCodes error -match glob -result {*vdd_changed.txt:4: vdd repeated with another value (1.08, earlier 1.2)}

# READER ERRORS

test results-error-1 {missing file} -body {
    rocsyn::results::read [file join $work absent.txt]
} -returnCodes error -match glob -result {results file not found: *absent.txt}

test results-error-2 {garbled number} -body {
    rocsyn::results::read [case garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:5: value '1,5e-15' of inv_1/A/capacitance/rise is not a number}

test results-error-3 {Inf} -body {
    rocsyn::results::read [case infinite.txt]
} -returnCodes error -match glob -result {*infinite.txt:3: value 'Inf' of inv_1/area is not a number}

test results-error-4 {NaN} -body {
    rocsyn::results::read [case nan.txt]
} -returnCodes error -match glob -result {*nan.txt:3: value 'NaN' of inv_1/leakage/A is not a number}

test results-error-5 {hexadecimal} -body {
    rocsyn::results::read [case hex.txt]
} -returnCodes error -match glob -result {*hex.txt:3: value '0x10' of inv_1/area is not a number}

test results-error-6 {an exponent just past the largest double, after one just below} -body {
    rocsyn::results::read [case overflow.txt]
} -returnCodes error -match glob -result {*overflow.txt:4: value '1.8e308' of inv_1/A/capacitance/rise is not a number}

test results-error-7 {key with no value} -body {
    rocsyn::results::read [case no_value.txt]
} -returnCodes error -match glob -result {*no_value.txt:3: key inv_1/area has no value}

test results-error-8 {delay key without its load index} -body {
    rocsyn::results::read [case unknown_key.txt]
} -returnCodes error -match glob -result {*unknown_key.txt:3: unknown key inv_1/A/Y/cell_rise/0}

test results-error-9 {table index with a leading zero} -body {
    rocsyn::results::read [case leading_zero.txt]
} -returnCodes error -match glob -result {*leading_zero.txt:3: unknown key inv_1/A/Y/cell_rise/0/01}

test results-error-10 {two values where one is taken} -body {
    rocsyn::results::read [case two_values.txt]
} -returnCodes error -match glob -result {*two_values.txt:3: key inv_1/area takes one value, found 2}

test results-error-11 {index with two equal neighbours} -body {
    rocsyn::results::read [case flat_index.txt]
} -returnCodes error -match glob -result {*flat_index.txt:2: values of index/slew do not rise (2e-11, then 2e-11)}

test results-error-12 {falling index} -body {
    rocsyn::results::read [case falling_index.txt]
} -returnCodes error -match glob -result {*falling_index.txt:2: values of index/load do not rise (1e-14, then 1e-15)}

test results-error-13 {file of comments only} -body {
    rocsyn::results::read [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt holds no values}

# LOOKUP

test results-get-1 {a key that is present} -body {
    rocsyn::results::get [rocsyn::results::read [case inv_1.txt]] inv_1/A/capacitance/rise
} -result 1.5e-15

test results-get-2 {a missing key, with the file named} -body {
    rocsyn::results::get [rocsyn::results::read [case inv_1_missing.txt]] inv_1/A/Y/cell_fall/2/1 [case inv_1_missing.txt]
} -returnCodes error -match glob -result {*inv_1_missing.txt: no value for inv_1/A/Y/cell_fall/2/1}

test results-get-3 {a missing key, without a file} -body {
    rocsyn::results::get {vdd 1.2} temp
} -returnCodes error -result {results have no value for temp}

cleanupTests
