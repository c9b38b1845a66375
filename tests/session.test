package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn
source [file join $root tests helpers.tcl]

set work [file join $root build tests session]
file delete -force $work
file mkdir $work
set rocsyn::progress 0

# THE README'S SESSION
# bin/rocsyn reads the session from its standard input, line by line as a user
# types it. It runs on inv_1 and the tap that check needs beside it, listed in
# a manifest of their own, so its time does not grow with the library. The
# cells go to a folder of their own instead of build/.
set manifest [file join $root tests cases session library.tcl]
set library_report [file join $root build signoff rocsyn]
set before [snapshot $library_report]
set session [join {
    "rocsyn::rules load"
    "rocsyn::template load dense"
    "rocsyn::synth tap -sch xschem/tap.sch -out build/tests/session -library tests/cases/session/library.tcl"
    "rocsyn::synth inv_1 -sch xschem/inv_1.sch -drive 1 -out build/tests/session -library tests/cases/session/library.tcl"
    "rocsyn::check inv_1 -out build/tests/session -library tests/cases/session/library.tcl"
    "rocsyn::views inv_1 -out build/tests/session -library tests/cases/session/library.tcl"
    "quit -noprompt"
} \n]
set status [catch {exec -ignorestderr sh -c "cd [list $root] && bin/rocsyn 2>[list $work/stderr]" << $session} output]
set handle [open [file join $work stderr]]
set errors [read $handle]
close $handle

# what check printed, up to signoff's verdict, and what views printed after it
set lines [split $output \n]
set verdict [lsearch -regexp $lines {^SIGNOFF PARTIAL check-inv_1 }]
set checking [lrange $lines 0 $verdict]
set viewing [expr {$verdict < 0 ? {} : [lrange $lines $verdict+1 end]}]

test session-1.1 {the session ends without an error} -body {
    list $status $errors
} -result {0 {}}

test session-1.2 {synth prints its steps for both cells} -body {
    list [regexp -line {^synth tap: wrote under .*build/tests/session: } $output] \
        [regexp -line {^synth inv_1: placement 1 of \d+ \(dense, 1\.44 um\) routed} $output]
} -result {1 1}

test session-1.3 {the layout, abstract and reference of inv_1 are written} -body {
    lmap path {gds/inv_1.gds mag/inv_1.mag lef/inv_1.lef netlist/inv_1.spice synth/inv_1.report synth/inv_1.rules} {
        file exists [file join $work $path]
    }
} -result {1 1 1 1 1 1}

test session-1.4 {check characterises both cells first, a line a cell and corner, then prints signoff's verdict on inv_1 with every check passed} -body {
    set progress [lsearch -all -inline -regexp $checking {^views: (tt|ss) \S+ done, \d+ of \d+$}]
    list [lsearch -all -inline -regexp $checking {^views: (characterising|kept) }] \
        [lsort [lmap line $progress {lrange $line 1 2}]] [lmap line $progress {lrange $line end-2 end}] \
        [expr {$verdict >= 0}] \
        [lmap check {drc abutment lvs pex lef original logic arcs} {expr {[lsearch -regexp $checking "^PASS +$check "] >= 0}}]
} -result {{{views: characterising inv_1, tap at tt and ss}} {{ss inv_1} {ss tap} {tt inv_1} {tt tap}} {{1 of 4} {2 of 4} {3 of 4} {4 of 4}} 1 {1 1 1 1 1 1 1 1}}

test session-1.6 {views on inv_1 after check keeps its results and writes the views} -body {
    list [lsearch -all -inline -regexp $viewing {^views: (characterising|kept|tt|ss) }] \
        [lmap path {lib/rocsyn_dense_tt.lib lib/rocsyn_dense_ss.lib verilog/rocsyn_dense.v lef/rocsyn_dense.lef doc/datasheet.md} {
            file exists [file join $work $path]
        }]
} -result {{{views: kept the results of inv_1, tap at tt and ss, made from the same inputs}} {1 1 1 1 1}}

test session-1.7 {only inv_1 and the tap are drawn, characterised and in the Liberty} -body {
    set handle [open [file join $work lib rocsyn_dense_tt.lib]]
    set liberty [read $handle]
    close $handle
    list [lmap path [lsort [glob -directory [file join $work gds] *.gds]] {file tail $path}] \
        [lmap corner {tt ss} {lmap path [lsort [glob -directory [file join $work char $corner] *.txt]] {file tail $path}}] \
        [lsort [regexp -all -inline -line {^\s*cell\s*\(\s*"?\w+"?\s*\)} $liberty]]
} -match glob -result {{inv_1.gds tap.gds} {{inv_1.txt tap.txt} {inv_1.txt tap.txt}} {*inv_1* *tap*}}

test session-1.5 {check writes its own report under the output folder and leaves the library's untouched} -body {
    list [file exists [file join $work signoff check-inv_1 report.json]] \
        [changes $before [snapshot $library_report]]
} -result {1 {}}

# CHECK'S OWN REFUSALS
# A stand-in signoff on PATH gives the verdicts that check must pass on.
proc fake_signoff {folder text status} {
    file mkdir $folder
    set handle [open [file join $folder says] w]
    puts $handle $text
    close $handle
    set path [file join $folder signoff]
    set handle [open $path w]
    puts $handle "#!/bin/sh"
    puts $handle "cat [file join $folder says]"
    puts $handle "exit $status"
    close $handle
    file attributes $path -permissions 0755
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

test session-2.1 {a cell that the manifest lacks} -body {
    catch {rocsyn::check case_unlisted -out build/tests/session} message
    set message
} -match glob -result {rocsyn::check case_unlisted: case_unlisted is not in the manifest */library.tcl; add a row*}

test session-2.2 {a cell that has not been synthesised names the missing file} -setup {
    file mkdir [file join $work empty]
} -body {
    catch {rocsyn::check tspc_mdff -out build/tests/session/empty} message
    set message
} -result {rocsyn::check tspc_mdff: build/tests/session/empty/gds/tspc_mdff.gds is missing (run rocsyn::synth tspc_mdff first)}

test session-2.3 {a row cell needs the tap beside it} -setup {
    set out [file join $work no_tap]
    file mkdir $out
    foreach folder {gds netlist lef} {
        file mkdir [file join $out $folder]
        file copy -force {*}[glob [file join $work $folder inv_1.*]] [file join $out $folder]
    }
} -body {
    catch {rocsyn::check inv_1 -out build/tests/session/no_tap} message
    set message
} -result {rocsyn::check inv_1: build/tests/session/no_tap/gds/tap.gds is missing (run rocsyn::synth tap first)}

test session-2.4 {an output folder outside the repository} -body {
    catch {rocsyn::check inv_1 -out /tmp} message
    set message
} -match glob -result {rocsyn::check inv_1: the output folder /tmp is not inside the repository *}

test session-2.5 {signoff missing from PATH} -body {
    set saved $env(PATH)
    set env(PATH) [file join $work empty]
    catch {rocsyn::check inv_1 -out build/tests/session -library $manifest} message
    set env(PATH) $saved
    set message
} -result {rocsyn::check inv_1: signoff is not on PATH}

test session-2.6 {a failing verdict is an error that quotes it} -setup {
    fake_signoff [file join $work fail] "SIGNOFF FAIL check-inv_1 (not signed off): 5 passed; failed: drc" 1
} -body {
    with_path [file join $work fail] {
        catch {rocsyn::check inv_1 -out build/tests/session -library $manifest} message
    }
    set message
} -output "SIGNOFF FAIL check-inv_1 (not signed off): 5 passed; failed: drc\n" \
  -result {rocsyn::check inv_1: SIGNOFF FAIL check-inv_1 (not signed off): 5 passed; failed: drc}

test session-2.7 {a run that ends without a verdict is an error} -setup {
    fake_signoff [file join $work silent] "PASS  drc" 0
} -body {
    with_path [file join $work silent] {
        catch {rocsyn::check inv_1 -out build/tests/session -library $manifest} message
    }
    set message
} -output "PASS  drc\n" -result {rocsyn::check inv_1: signoff ended without a verdict: PASS  drc}

test session-2.8 {a passing verdict is returned} -setup {
    fake_signoff [file join $work pass] "SIGNOFF PARTIAL check-inv_1 (not signed off): 9 passed" 0
} -body {
    with_path [file join $work pass] {
        rocsyn::check inv_1 -out build/tests/session -library $manifest
    }
} -output "SIGNOFF PARTIAL check-inv_1 (not signed off): 9 passed\n" \
  -result {SIGNOFF PARTIAL check-inv_1 (not signed off): 9 passed}

test session-2.9 {an unknown option} -body {
    catch {rocsyn::check inv_1 -corner tt} message
    set message
} -result {rocsyn::check: unknown option '-corner' (use -out FOLDER, -library FILE)}

test session-2.10 {a cell that the manifest given with -library lacks} -body {
    catch {rocsyn::check tspc_mdff -out build/tests/session -library $manifest} message
    set message
} -match glob -result {rocsyn::check tspc_mdff: tspc_mdff is not in the manifest */tests/cases/session/library.tcl; add a row*}

cleanupTests
