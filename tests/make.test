package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set inputs [file join $root tests cases make]
set work [file join $root build tests make]
file delete -force $work
file mkdir $work
source [file join $root tests helpers.tcl]

# MAKE ON A COPY
# Every test runs make in its own copy of the repository, so the Makefile,
# library.tcl and build/ of the work tree are never touched. The make of the
# calling shell must not pass its flags or jobserver on.
proc make_in {folder environment args} {
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u BUILD ROCSYN_WORKERS=1 {*}$environment \
        make --no-print-directory -C $folder BUILD=build {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "make did not run: $output"}
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# the cells that the output of make -n would synthesise
proc planned {output} {
    lsort -unique [lmap {- cell} [regexp -all -inline {rocsyn::synth (\w+)} $output] {set cell}]
}

proc fresh {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    exec cp -a [file join $::work base] $folder
    return $folder
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the stand-in signoff on a PATH of the test's own; its calls are logged
proc stand_in {folder} {
    set bin [file join $folder stand-in]
    file mkdir $bin
    file copy -force [file join $::inputs signoff] $bin
    file attributes [file join $bin signoff] -permissions 0755
    return [list PATH=$bin:$::env(PATH)]
}

proc calls {folder} {
    set path [file join $folder stand-in calls]
    if {![file exists $path]} {return {}}
    return [split [string trim [read_file $path]] \n]
}

proc synth_outputs {cell} {
    list gds/$cell.gds mag/$cell.mag lef/$cell.lef netlist/$cell.spice netlist/$cell.xschem.spice \
        synth/$cell.report synth/$cell.rules synth/$cell.options
}

set views {lib/rocsyn_dense_tt.lib lib/rocsyn_dense_ss.lib verilog/rocsyn_dense.v lef/rocsyn_dense.lef doc/datasheet.md}

# THE BASE COPY
# The work tree without build/ and .git, with a manifest of tap and fill
# only, so that the cells build in seconds. Every test starts from a copy of it.
set base [file join $work base]
file mkdir $base
exec tar -C $root --exclude=./build --exclude=./.git -cf - . | tar -C $base -xf -
file copy -force [file join $inputs library.tcl] [file join $base library.tcl]
lassign [make_in $base {} -j2] status output
if {$status} {error "make -j2 of the base copy failed: $output"}

# A FAILED STEP FAILS MAKE
test make-1.1 {a Tcl error in the views recipe makes make exit non-zero} -setup {
    set copy [fresh views_error]
    file delete [file join $copy build netlist tap.spice]
} -body {
    lassign [make_in $copy {} -o all -o study views] status output
    list [expr {$status != 0}] [string match "*build/netlist/tap.spice is missing*" $output]
} -result {1 1}

test make-1.2 {a Tcl error in the figure check of either study bench makes make exit non-zero} -setup {
    set copy [fresh study_error]
    set environment [stand_in $copy]
    # the comparison reads tspc_mdff's area first, from the committed library LEF here
    file copy [file join $copy lef rocsyn_dense.lef] [file join $copy build lef tspc_mdff.lef]
} -body {
    lassign [make_in $copy $environment build/study/ripple16/spec/values.csv] counter counter_output
    lassign [make_in $copy $environment build/study/compare/spec/values.csv] compare compare_output
    list [expr {$counter != 0}] [string match "*has no ripple16_fmax*" $counter_output] \
        [expr {$compare != 0}] [string match "*rocsyn::compare:*has no compare_*" $compare_output]
} -result {1 1 1 1}

# NO TABLE OF A FAILED STUDY RUN
# The stand-in leaves a table with the header only, and exits 0 as signoff sim
# does when a deck prints no figure, or 1 as it does when ngspice is missing.
# A table with every figure then goes into place, and the next make runs nothing.
foreach {name status} {2.1 0 2.2 1} {
    test make-$name "after a study run whose table has no figure and signoff exits $status, no values.csv is left and the next make runs the bench again" -setup {
        set copy [fresh study_again_$status]
        set environment [concat [stand_in $copy] STAND_IN_STATUS=$status]
        set target build/study/ripple16/spec/values.csv
        set table [file join $copy $target]
    } -body {
        lassign [make_in $copy $environment $target] first
        set left_first [file exists $table]
        lassign [make_in $copy $environment $target] second
        set left_second [file exists $table]
        set failed_calls [calls $copy]
        lassign [make_in $copy [list {*}[stand_in $copy] STAND_IN_TABLE=[file join $::inputs stand_in_ripple16.csv]] $target] good
        lassign [make_in $copy [stand_in $copy] $target] again
        list [expr {$first != 0}] $left_first [expr {$second != 0}] $left_second $failed_calls \
            $good [file exists $table] [file exists [file join $copy build study ripple16.part]] $again [calls $copy]
    } -result {1 0 1 0 {ripple16 ripple16} 0 1 0 0 {ripple16 ripple16 ripple16}}
}

# VIEWS WHOLE OR NOT AT ALL
# A view is written anew under a scratch name and renamed, so its inode
# tells a rewrite with the same text within the same second.
proc snapshot_file {path} {
    if {![file exists $path]} {return missing}
    file stat $path status
    list $status(ino) $status(mtime) [read_file $path]
}

test make-3.1 {views with a study table that lacks a figure exit non-zero and write no view} -setup {
    set copy [fresh views_none]
    write_file [file join $copy build study ripple16 spec values.csv] "row,where,value,unit,netlist\n"
} -body {
    lassign [make_in $copy {} -o study views] status output
    list [expr {$status != 0}] [string match "*has no ripple16_fmax*" $output] \
        [lmap view $views {file exists [file join $copy build $view]}] \
        [glob -nocomplain -directory [file join $copy build] .views-*]
} -result {1 1 {0 0 0 0 0} {}}

test make-3.2 {views that fail on a study table leave the last good set of views as it was} -setup {
    set copy [fresh views_kept]
    lassign [make_in $copy {} -o study views] first
    set before [lmap view $views {snapshot_file [file join $copy build $view]}]
    write_file [file join $copy build study ripple16 spec values.csv] "row,where,value,unit,netlist\n"
} -body {
    lassign [make_in $copy {} -o study views] status output
    list $first [expr {$status != 0}] [string match "*has no ripple16_fmax*" $output] \
        [expr {[lmap view $views {snapshot_file [file join $copy build $view]}] eq $before}]
} -result {0 1 1 1}

# UPDATE-VIEWS COPIES ALL OR NONE
# -o views stands the views of build/ in for a views run.
test make-4.1 {update-views with one view missing copies none, and with all of them copies all} -setup {
    set copy [fresh update_views]
    foreach view $views {
        write_file [file join $copy build $view] "stand-in $view\n"
    }
    file delete [file join $copy build verilog rocsyn_dense.v]
    set committed [lmap folder {lib verilog lef doc} {file join $copy $folder}]
    set before [concat {*}[lmap folder $committed {snapshot $folder}]]
} -body {
    lassign [make_in $copy {} -o views update-views] missing output
    set changed [changes $before [concat {*}[lmap folder $committed {snapshot $folder}]]]
    write_file [file join $copy build verilog rocsyn_dense.v] "stand-in verilog/rocsyn_dense.v\n"
    lassign [make_in $copy {} -o views update-views] complete
    list [expr {$missing != 0}] [string match "*rocsyn_dense.v*" $output] $changed $complete \
        [lmap view $views {expr {[read_file [file join $copy $view]] eq "stand-in $view\n"}}] \
        [glob -nocomplain -directory $copy */*.part]
} -result {1 1 {} 0 {1 1 1 1 1} {}}

# MAKE REBUILDS WHAT IS MISSING
test make-5.1 {with any one file that synth writes deleted, make rebuilds that cell and no other} -setup {
    set copy [fresh missing]
} -body {
    set planned {}
    foreach path [synth_outputs tap] {
        set file [file join $copy build $path]
        file rename $file $file.kept
        lassign [make_in $copy {} -n] status output
        file rename $file.kept $file
        lappend planned [list $path $status [planned $output]]
    }
    set planned
} -result [lmap path [synth_outputs tap] {list $path 0 tap}]

test make-5.2 {a deleted cell LEF is written again by make, and the other cell is left as it was} -setup {
    set copy [fresh missing_lef]
    set before [snapshot [file join $copy build]]
    file delete [file join $copy build lef tap.lef]
} -body {
    lassign [make_in $copy {} ] status output
    set changed [changes $before [snapshot [file join $copy build]]]
    list $status [file exists [file join $copy build lef tap.lef]] \
        [lsearch -all -inline -glob $changed *fill*] [lsearch -all -inline -glob $changed */tap.*]
} -result [list 0 1 {} [lsort [lmap path [list {*}[synth_outputs tap] log/tap.log] {file join $work missing_lef build $path}]]]

# AN EDIT OF ONE ROW REBUILDS ONE CELL
test make-6.1 {a new drive in the tap's row rebuilds the tap and not the fill, once} -setup {
    set copy [fresh drive_edit]
    set manifest [file join $copy library.tcl]
    write_file $manifest [string map {"xschem/tap.sch         1" "xschem/tap.sch         2"} [read_file $manifest]]
    set before [snapshot [file join $copy build]]
} -body {
    lassign [make_in $copy {} -n] - planned
    lassign [make_in $copy {}] status
    set changed [changes $before [snapshot [file join $copy build]]]
    lassign [make_in $copy {} -q] again
    list [planned $planned] $status [lsearch -all -inline -glob $changed *fill*] \
        [string match "*drive 2 *" [read_file [file join $copy build synth tap.options]]] $again
} -result {tap 0 {} 1 0}

test make-6.2 {a new kind in the fill's row makes the fill and nothing else out of date} -setup {
    set copy [fresh kind_edit]
    set manifest [file join $copy library.tcl]
    write_file $manifest [string map [list "1      fill\}" "1      tap\}"] [read_file $manifest]]
} -body {
    lassign [make_in $copy {} -n] status output
    list $status [planned $output]
} -result {0 fill}

test make-6.3 {a row's own schematic is the prerequisite of its cell} -setup {
    set copy [fresh schematic_edit]
    file mkdir [file join $copy alt]
    file copy [file join $copy xschem tap.sch] [file join $copy alt tap.sch]
    set manifest [file join $copy library.tcl]
    write_file $manifest [string map {xschem/tap.sch alt/tap.sch} [read_file $manifest]]
} -body {
    lassign [make_in $copy {} -n] - moved
    lassign [make_in $copy {}] built
    exec touch [file join $copy xschem tap.sch]
    lassign [make_in $copy {} -n] - old_touched
    exec touch [file join $copy alt tap.sch]
    lassign [make_in $copy {} -n] - new_touched
    list [planned $moved] $built [planned $old_touched] [planned $new_touched]
} -result {tap 0 {} tap}

test make-6.4 {a new row is built, and the cells already built are not} -setup {
    set copy [fresh new_row]
    set manifest [file join $copy library.tcl]
    write_file $manifest [string map [list "set library \{" "set library \{\n    {inv_1 xschem/inv_1.sch 1 row}"] \
        [read_file $manifest]]
} -body {
    lassign [make_in $copy {} -n] status output
    list $status [planned $output]
} -result {0 inv_1}

# Stand-in files of two synthesis cases at drive 1, with the record that
# synth would leave, take the place of a synthesis of each.
test make-6.5 {an edit of one row of the cases' manifest rebuilds that case only, and its drive is not used} -setup {
    set copy [fresh case_edit]
    set out [file join $copy build cases x1]
    set targets {}
    foreach cell {case_one_row case_two_over_one} {
        foreach path [synth_outputs $cell] {
            write_file [file join $out $path] "stand-in\n"
            lappend targets build/cases/x1/$path
        }
        set record [exec tclsh [file join $copy bin rocsyn-tcl] \
            "puts \[rocsyn::options_record [file join $copy tests cases synth $cell.sch] 1 row\]"]
        write_file [file join $out synth $cell.options] $record\n
    }
    lassign [make_in $copy {} -n {*}$targets] - untouched
    set manifest [file join $copy tests cases synth library.tcl]
    set text [read_file $manifest]
    regsub {(case_one_row\.sch\s+1\s+)row} $text {\1tap} text
    regsub {(case_two_over_one\.sch\s+)1} $text {\12} text
    write_file $manifest $text
} -body {
    lassign [make_in $copy {} -n {*}$targets] status output
    list [planned $untouched] $status [planned $output]
} -result {{} 0 case_one_row}

# A MANIFEST THAT DOES NOT LOAD STOPS MAKE
test make-7.1 {a manifest that fails its reader's checks or does not parse stops make with the reader's message} -setup {
    set copy [fresh manifest_error]
    set manifest [file join $copy library.tcl]
    set cases [file join $copy tests cases synth library.tcl]
    set good [read_file $manifest]
    set good_cases [read_file $cases]
} -body {
    set result {}
    foreach {path input pattern} [list \
        $manifest bad_kind.tcl "*kind 'well'*" \
        $manifest unclosed.tcl "*missing close-brace*" \
        $cases bad_kind.tcl "*kind 'well'*"] {
        file copy -force [file join $::inputs $input] $path
        lassign [make_in $copy {} -n] status output
        lappend result [list [expr {$status != 0}] [string match $pattern $output] [planned $output]]
        write_file $manifest $good
        write_file $cases $good_cases
    }
    set result
} -result {{1 1 {}} {1 1 {}} {1 1 {}}}

test make-7.2 {clean runs while the manifest does not load, and all still stops} -setup {
    set copy [fresh manifest_clean]
    file copy -force [file join $::inputs unclosed.tcl] [file join $copy library.tcl]
} -body {
    lassign [make_in $copy {} -n all] all_status all_output
    lassign [make_in $copy {} clean] status output
    list [expr {$all_status != 0}] [string match "*missing close-brace*" $all_output] \
        $status [file exists [file join $copy build]]
} -result {1 1 0 0}

cleanupTests
