package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn

set work [file join $root build tests synth]
file delete -force $work
file mkdir $work
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set tap [file join $root xschem tap.sch]
set cases [file join $root tests cases]
set manifest [file join $cases synth library.tcl]
set rocsyn::progress 0
source [file join $root tests helpers.tcl]

proc fresh {name} {
    set out [file join $::work $name]
    file delete -force $out
    return $out
}

# GOOD RUN
test synth-1.1 {the tap cell from its schematic, outside Magic} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh good]
} -body {
    set summary [rocsyn::synth tap -sch $tap -out $out]
    list [string match "tap: 0.96 x 2.94 um, no devices*" $summary] \
        [file exists [file join $out netlist tap.spice]] \
        [file exists [file join $out synth tap.rules]]
} -result {1 1 1}

test synth-1.2 {the synthesis report lists each rule used with its source} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh report]
} -body {
    rocsyn::synth tap -sch $tap -out $out
    set handle [open [file join $out synth tap.rules]]
    set text [read $handle]
    close $handle
    list [regexp {Gat_b\s+Gat\.b\s+0\.18\s+libs\.tech/klayout/tech/drc/rule_decks/feol/5_8_gatpoly\.drc:\d+} $text] \
        [regexp {NW_e\s+NW\.e\s+0\.24\s+libs\.tech/klayout/tech/drc/rule_decks/sg13g2_maximal\.drc:\d+} $text]
} -result {1 1}

test synth-1.3 {each step is printed as it happens, and the summary is returned} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh progress]
    set rocsyn::progress 1
} -body {
    set summary [rocsyn::synth tap -sch $tap -out $out]
    string match "tap: *" $summary
} -cleanup {
    set rocsyn::progress 0
} -match glob -output {synth tap: netlist read from *tap.sch: 0 devices, 2 nets
synth tap: tap cell, 0.96 um wide
synth tap: wrote under *progress: netlist/tap.spice, netlist/tap.xschem.spice, synth/tap.options, synth/tap.report, synth/tap.rules
} -result 1

test synth-1.4 {the options file records the schematic, drive and kind of the run} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh options]
} -body {
    rocsyn::synth tap -sch $tap -drive 3 -out $out
    set handle [open [file join $out synth tap.options]]
    set text [string trim [read $handle]]
    close $handle
    set text
} -result {schematic xschem/tap.sch drive 3 kind tap}

# PROVENANCE
test synth-2.1 {a rule of foreign source stops synthesis before any file} -setup {
    set deck [file join $work foreign drc]
    file delete -force [file join $work foreign]
    file mkdir $deck
    file copy [file join $kit libs.tech klayout tech drc rule_decks] $deck
    rocsyn::rules load -deck $deck
    rocsyn::template load dense
    set out [fresh foreign_out]
} -body {
    set failed [catch {rocsyn::synth tap -sch $tap -out $out} message]
    list $failed [string match "*Gat_b*" $message] [string match "*$deck*" $message] \
        [file exists [file join $out netlist tap.spice]] [file exists [file join $out synth tap.rules]]
} -cleanup {
    rocsyn::rules load
} -result {1 1 1 0 0}

test synth-2.2 {a deck file changed after load stops synthesis before any file} -setup {
    set pdk [file join $work changed pdk]
    file delete -force [file join $work changed]
    set drc [file join $pdk ihp-sg13g2 libs.tech klayout tech drc]
    file mkdir $drc
    file copy [file join $kit libs.tech klayout tech drc rule_decks] $drc
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $pdk
    rocsyn::rules load
    rocsyn::template load dense
    # the table keeps its own kit root, and xschem needs the real kit
    set env(PDK_ROOT) $saved
    set handle [open [file join $drc rule_decks feol 5_8_gatpoly.drc] a]
    puts $handle "# changed after load"
    close $handle
    set out [fresh changed_out]
} -body {
    set failed [catch {rocsyn::synth tap -sch $tap -out $out} message]
    list $failed [string match "*5_8_gatpoly.drc*" $message] \
        [file exists [file join $out netlist tap.spice]]
} -cleanup {
    set env(PDK_ROOT) $saved
    rocsyn::rules load
} -result {1 1 0}

# BAD INPUT
# Each refusal names the problem and leaves no output folder behind.
test synth-3.1 {a missing schematic} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh missing]
} -body {
    catch {rocsyn::synth tap -sch [file join $work none.sch] -out $out} message
    list $message [file exists $out]
} -match glob -result {{*schematic*none.sch not found*} 0}

test synth-3.2 {a drive of 0} -setup {
    set out [fresh zero]
} -body {
    catch {rocsyn::synth tap -sch $tap -drive 0 -out $out} message
    list $message [file exists $out]
} -match glob -result {{*drive must be a whole number of at least 1, not '0'} 0}

test synth-3.3 {a drive that is no whole number} -setup {
    set out [fresh half]
} -body {
    catch {rocsyn::synth tap -sch $tap -drive 1.5 -out $out} message
    list $message [file exists $out]
} -match glob -result {{*drive must be a whole number of at least 1, not '1.5'} 0}

test synth-3.4 {an unknown option} -body {
    catch {rocsyn::synth tap -sch $tap -speed 2} message
    set message
} -match glob -result {*unknown option*-speed*}

test synth-3.5 {a schematic with no device that the manifest does not call a tap or fill} -setup {
    set out [fresh empty]
} -body {
    catch {rocsyn::synth empty_row -library $manifest -out $out} message
    list $message [file exists $out]
} -match glob -result {{*has no device*} 0}

test synth-3.6 {a routing worker count that is no whole number} -setup {
    set saved $rocsyn::workers
    set rocsyn::workers two
} -body {
    catch {rocsyn::synth tap -sch $tap -out [fresh workers]} message
    set message
} -cleanup {
    set rocsyn::workers $saved
} -match glob -result {*ROCSYN_WORKERS must be a whole number of at least 1, not 'two'}

test synth-3.7 {a worker count of 0 is refused, and ROCSYN_WORKERS sets the count} -setup {
    set saved $rocsyn::workers
    set rocsyn::workers 0
} -body {
    catch {rocsyn::synth tap -sch $tap -out [fresh no_workers]} message
    set script "lappend auto_path [list [file join $root rocsyn]]; package require rocsyn; puts \$rocsyn::workers"
    list [string match "*not '0'" $message] [exec env ROCSYN_WORKERS=1 tclsh << $script] \
        [exec env ROCSYN_WORKERS=7 tclsh << $script]
} -cleanup {
    set rocsyn::workers $saved
} -result {1 1 7}

test synth-3.8 {an option without its value} -body {
    catch {rocsyn::synth tap -sch $tap -drive} message
    set message
} -match glob -result {*option -drive has no value}

test synth-3.9 {a cell that the manifest lacks is refused, naming the manifest} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh unlisted]
} -body {
    catch {rocsyn::synth case_unlisted -sch [file join $cases synth case_one_row.sch] -out $out} message
    list $message [file exists $out]
} -match glob -result {{rocsyn::synth case_unlisted: case_unlisted is not in the manifest */library.tcl; add a row*} 0}

test synth-3.10 {a missing manifest} -setup {
    set out [fresh no_manifest]
} -body {
    catch {rocsyn::synth tap -library [file join $work none.tcl] -out $out} message
    list $message [file exists $out]
} -match glob -result {{*manifest */none.tcl not found} 0}

test synth-3.11 {a manifest row without its kind} -setup {
    set path [file join $work short_row.tcl]
    set handle [open $path w]
    puts $handle {set library {{tap ../../../xschem/tap.sch 1}}}
    close $handle
    set out [fresh short_row]
} -body {
    catch {rocsyn::synth tap -library $path -out $out} message
    list $message [file exists $out]
} -match glob -result {{*row 'tap ../../../xschem/tap.sch 1' is not cell, schematic, drive and kind} 0}

test synth-3.12 {a manifest kind other than row, tap or fill} -setup {
    set path [file join $work bad_kind.tcl]
    set handle [open $path w]
    puts $handle {set library {{tap ../../../xschem/tap.sch 1 endcap}}}
    close $handle
    set out [fresh bad_kind]
} -body {
    catch {rocsyn::synth tap -library $path -out $out} message
    list $message [file exists $out]
} -match glob -result {{*tap has kind 'endcap' (row, tap or fill)} 0}

test synth-3.13 {a tap cell whose schematic holds devices} -setup {
    file mkdir [file join $work tap_with_device]
    file copy -force [file join $cases synth case_two_over_one.sch] [file join $work tap_with_device tap_with_device.sch]
    set path [file join $work tap_with_device library.tcl]
    set handle [open $path w]
    puts $handle {set library {{tap_with_device tap_with_device.sch 1 tap}}}
    close $handle
    set out [fresh tap_with_device_out]
} -body {
    catch {rocsyn::synth tap_with_device -library $path -out $out} message
    list $message [file exists $out]
} -match glob -result {{*makes it a tap cell, which holds no device, but the schematic has 2} 0}

test synth-3.14 {a device too wide for any fold between two taps is named with its fingers} -setup {
    set out [fresh wide_device]
} -body {
    catch {rocsyn::synth wide_device -library $manifest -out $out} message
    list $message [file exists $out]
} -match glob -result {{*at drive 1 the densest placement is 35.04 um wide, more than the 28.8 um*Device MN (45 um) folds into 67 fingers. Narrow the device.} 0}

test synth-3.15 {the manifest gives the schematic and drive when the options do not} -setup {
    set out [fresh defaults]
    set rocsyn::progress 1
} -body {
    catch {rocsyn::synth case_two_over_one -library $manifest -out $out} message
    set message
} -cleanup {
    set rocsyn::progress 0
} -match glob -output {synth case_two_over_one: netlist read from */tests/cases/synth/case_two_over_one.sch: 2 devices, 4 nets
*} -result {case_two_over_one: drive 1, *}

# LVS REFERENCE AT A DRIVE
# Hand count for tspc_mdff at drive 3: MPO 0.74 x 3 = 2.22 um and MNO
# 0.50 x 3 = 1.50 um drive Q; the other nine keep their schematic widths.
test synth-3.16 {the reference of tspc_mdff at drive 3 against a hand count of widths} -setup {
    set raw [rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] [file join $work drive3 tspc_mdff.xschem.spice]]
    set netlist [rocsyn::netlist::read $raw tspc_mdff]
} -body {
    lassign [rocsyn::scale_drive $netlist 3] scaled names
    set path [file join $work drive3 tspc_mdff.spice]
    rocsyn::write_reference $scaled 3 $names xschem/tspc_mdff.sch $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    set widths [lmap device [dict get [rocsyn::netlist::read $path tspc_mdff] devices] {
        list [dict get $device name] [dict get $device w]
    }]
    list [lsort -index 0 $widths] [regexp -line {^\* widths multiplied by 3: MPO, MNO$} $text]
} -result {{{MN1 0.3} {MN2 0.5} {MN3 0.5} {MNO 1.5} {MNS1 0.5} {MNS2 0.5} {MP1 0.5} {MP2 0.5} {MPO 2.22} {MPS1 0.5} {MPS2 0.5}} 1}

test synth-3.17 {at drive 1 the reference states that no device is scaled} -body {
    lassign [rocsyn::scale_drive $netlist 1] scaled names
    set path [file join $work drive3 tspc_mdff_1.spice]
    rocsyn::write_reference $scaled 1 $names xschem/tspc_mdff.sch $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    list $names [regexp -line {^\* no device scaled$} $text]
} -result {{} 1}

test synth-3.18 {inv_1 at drive 3 from its schematic: the reference and the report agree with the hand count} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh inv_drive3]
} -body {
    set summary [rocsyn::synth inv_1 -sch [file join $root xschem inv_1.sch] -drive 3 -out $out]
    set widths [lmap device [dict get [rocsyn::netlist::read [file join $out netlist inv_1.spice] inv_1] devices] {
        list [dict get $device name] [dict get $device w]
    }]
    set handle [open [file join $out synth inv_1.report]]
    set report [read $handle]
    close $handle
    list [string match "inv_1: drive 3, *, 2 devices in 6 fingers, *" $summary] $widths \
        [regexp -line {^widened\s+MP MN$} $report] [regexp -line {^devices\s+2$} $report]
} -result {1 {{MP 2.22} {MN 1.5}} 1 1}

# CELL NAMES
test synth-4.1 {plain identifiers are accepted as cell names} -body {
    lmap name {a A tspc_mdff inv_1 x9} {rocsyn::check_cell_name $name}
} -result {{} {} {} {} {}}

test synth-4.2 {a name that starts otherwise or holds another character is refused} -body {
    lmap name {1a _a a/b a-b a.b {a b} {}} {
        list [catch {rocsyn::check_cell_name $name}]
    }
} -result {1 1 1 1 1 1 1}

test synth-4.3 {a cell name with a slash is refused before anything is written} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh slash]
} -body {
    set failed [catch {rocsyn::synth x/y -sch $tap -out $out} message]
    list $failed [string match "*'x/y' is not a plain identifier*" $message] [file exists $out]
} -result {1 1 0}

# A FAILED RUN LEAVES THE LAST GOOD ONE
proc magic_synth {cell schematic out {drive 1}} {
    set script [join [list "rocsyn::rules load" "rocsyn::template load dense" \
        [list rocsyn::synth $cell -sch $schematic -drive $drive -out $out]] \n]
    exec [file join $::root bin rocsyn] -c $script 2>@1
}

set kept [fresh kept]
set good_run [catch {magic_synth tap $tap $kept} good_log]

test synth-5.1 {the good run that the next tests try to spoil wrote a layout} -body {
    list $good_run [file exists [file join $kept gds tap.gds]] [file exists [file join $kept lef tap.lef]]
} -result {0 1 1}

test synth-5.2 {a garbled schematic leaves every earlier file as it was} -setup {
    set before [snapshot $kept]
    set copy [file join $work garbled tap.sch]
    file mkdir [file dirname $copy]
    file copy -force [file join $cases netlist garbled.sch] $copy
} -body {
    set failed [catch {magic_synth tap $copy $kept} message]
    list $failed [string match "*SKIP RECORD*" $message] [changes $before [snapshot $kept]]
} -result {1 1 {}}

test synth-5.3 {a truncated schematic leaves every earlier file as it was} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set before [snapshot $kept]
    set copy [file join $work truncated tap.sch]
    file mkdir [file dirname $copy]
    set handle [open $tap]
    set text [read $handle]
    close $handle
    set handle [open $copy w]
    puts -nonewline $handle [string range $text 0 [expr {[string first "name=p1" $text] + 4}]]
    close $handle
} -body {
    set failed [catch {rocsyn::synth tap -sch $copy -out $kept} message]
    list $failed [changes $before [snapshot $kept]]
} -result {1 {}}

test synth-5.4 {a foreign model leaves every earlier file as it was and names the model} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set before [snapshot $kept]
    set copy [file join $work foreign_model tap.sch]
    file mkdir [file dirname $copy]
    file copy -force [file join $cases synth foreign_model.sch] $copy
} -body {
    set failed [catch {rocsyn::synth tap -sch $copy -out $kept} message]
    list $failed [string match "*sg13_hv_nmos*" $message] [changes $before [snapshot $kept]]
} -result {1 1 {}}

# DRIVE THAT FITS BETWEEN TAPS
# The test inverter (2.0 um over 0.5 um) is 28.80 um wide at drive 28, just
# at the 28.80 um between two taps, and 29.76 um at drive 29.
set inverter [rocsyn::netlist::read [file join $cases route two_over_one.spice]]

test synth-6.1 {the widest cell is the tap pitch on the site grid less the tap} -body {
    list [rocsyn::tap_spacing] [rocsyn::widest_cell] [rocsyn::geom tap_width]
} -result {29760 28800 960}

test synth-6.2 {a drive whose densest placement fits passes} -body {
    lassign [rocsyn::scale_drive $inverter 28] scaled
    set placement [rocsyn::place::place $scaled]
    list [dict get $placement width] [rocsyn::check_fit $placement case_two_over_one 28]
} -result {28800 {}}

test synth-6.3 {one drive more is refused, naming the drive, the limit and the widest device} -body {
    lassign [rocsyn::scale_drive $inverter 29] scaled
    set placement [rocsyn::place::place $scaled]
    catch {rocsyn::check_fit $placement case_two_over_one 29} message
    list [dict get $placement width] $message
} -result {29760 {rocsyn::synth case_two_over_one: at drive 29 the densest placement is 29.76 um wide, more than the 28.8 um that fit between two taps (tap pitch 30.0 um on the 0.48 um site grid, 29.76 um, less the tap's 0.96 um). Device MP (58 um) folds into 53 fingers. Use a lower drive.}}

test synth-6.4 {a synthesis at a drive that does not fit stops before routing and writes nothing} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [fresh too_wide]
    set rocsyn::progress 1
} -body {
    set failed [catch {rocsyn::synth case_two_over_one -library $manifest -drive 29 -out $out} message]
    list $failed [string match "*at drive 29*28.8 um*" $message] [glob -nocomplain -directory $out *]
} -cleanup {
    set rocsyn::progress 0
} -match glob -output {*drive 29 widens MP, MN
} -result {1 1 {}}

# MAKE AFTER A RUN WITH OTHER OPTIONS
test synth-7.1 {a cell synthesised with another drive than its row is out of date for make} -setup {
    set out [fresh make]
    set make [list make -C $root BUILD=$out]
} -body {
    exec {*}$make [file join $out gds tap.gds] 2>@1
    set built [catch {exec {*}$make -q [file join $out gds tap.gds]}]
    magic_synth tap $tap $out 2
    set changed [catch {exec {*}$make -q [file join $out gds tap.gds]}]
    exec {*}$make [file join $out gds tap.gds] 2>@1
    set rebuilt [catch {exec {*}$make -q [file join $out gds tap.gds]}]
    list $built $changed $rebuilt [rocsyn::stale $out]
} -result {0 1 0 {}}

test synth-7.2 {a make that fails to start Magic leaves every file of the cell} -setup {
    set out [fresh make_fails]
    exec make -C $root BUILD=$out [file join $out gds tap.gds] 2>@1
    set before [snapshot $out]
} -body {
    set failed [catch {exec env PDK_ROOT=[file join $work nokit] make -B -C $root BUILD=$out \
        [file join $out gds tap.gds] 2>@1} message]
    # make's log of the failed run is new, and no file of the cell changed
    set changed [lsearch -all -inline -not -glob [changes $before [snapshot $out]] [file join $out log *]]
    list $failed [string match "*start-up file*not found*" $message] $changed
} -result {1 1 {}}

proc write_options {out cell text} {
    file mkdir [file join $out synth]
    set handle [open [file join $out synth $cell.options] w]
    puts $handle $text
    close $handle
}

test synth-7.3 {stale names a cell whose options record is missing or differs, and only those} -setup {
    set out [fresh stale]
    file mkdir [file join $out gds] [file join $out synth]
    foreach cell {tspc_mdff tap} {close [open [file join $out gds $cell.gds] w]}
    write_options $out tap {schematic xschem/tap.sch drive 1 kind tap}
} -body {
    set first [rocsyn::stale $out]
    write_options $out tspc_mdff {schematic xschem/tspc_mdff.sch drive 2 kind row}
    set second [rocsyn::stale $out]
    write_options $out tspc_mdff {schematic xschem/tspc_mdff.sch drive 1 kind row}
    list $first $second [rocsyn::stale $out]
} -result {tspc_mdff {} tspc_mdff}

test synth-7.4 {a record that differs from the row in kind or schematic alone, or lacks the kind, is stale} -setup {
    set out [fresh stale_fields]
    file mkdir [file join $out gds]
    close [open [file join $out gds tap.gds] w]
} -body {
    lmap record {
        {schematic xschem/tap.sch drive 1 kind tap}
        {schematic xschem/tap.sch drive 1 kind fill}
        {schematic xschem/fill.sch drive 1 kind tap}
        {schematic xschem/tap.sch drive 1}
        {schematic xschem/tap.sch drive 1 kind tap kind tap}
        {schematic xschem/tap.sch drive 1 kind}
    } {
        write_options $out tap $record
        rocsyn::stale $out
    }
} -result {{} tap tap tap tap tap}

test synth-7.5 {the cases' manifest at a drive of its own: the row's drive is not compared} -setup {
    set out [fresh stale_cases]
    file mkdir [file join $out gds]
    foreach cell {case_one_row case_two_over_one} {close [open [file join $out gds $cell.gds] w]}
    write_options $out case_one_row {schematic tests/cases/synth/case_one_row.sch drive 2 kind row}
    write_options $out case_two_over_one {schematic tests/cases/synth/case_two_over_one.sch drive 1 kind row}
} -body {
    list [rocsyn::stale $out -library $manifest -drive 2] [rocsyn::stale $out -library $manifest -drive 1] \
        [rocsyn::stale $out -library $manifest]
} -result {case_two_over_one case_one_row case_one_row}

test synth-7.6 {a schematic outside the repository is recorded by its whole path} -body {
    list [rocsyn::options_record /tmp/elsewhere/tap.sch 1 tap] \
        [rocsyn::options_record [file join $root xschem .. xschem tap.sch] 1 tap]
} -result {{schematic /tmp/elsewhere/tap.sch drive 1 kind tap} {schematic xschem/tap.sch drive 1 kind tap}}

test synth-7.7 {stale refuses an unknown option and a manifest that is not there} -body {
    list [catch {rocsyn::stale $work -size 2} message] $message \
        [catch {rocsyn::stale $work -library [file join $work none.tcl]} message] $message
} -result [list 1 {rocsyn::stale: unknown option '-size' (use -library FILE, -drive N)} \
    1 "manifest [file join $work none.tcl] not found"]

# ORIGIN OF THE TABLE FOR ROUTING WORKERS
test synth-8.1 {the table's origin names the PDK_ROOT, kit and deck it was loaded from} -setup {
    set deck [file join $work origin drc]
    file delete -force [file join $work origin]
    file mkdir $deck
    file copy [file join $kit libs.tech klayout tech drc rule_decks] $deck
} -body {
    rocsyn::rules load
    set default [rocsyn::rules origin]
    rocsyn::rules load -deck $deck
    set copy [rocsyn::rules origin]
    list [dict get $default kit] [string match */libs.tech/klayout/tech/drc [dict get $default deck]] \
        [expr {[dict get $copy deck] eq [file normalize $deck]}] [expr {[dict get $copy pdk_root] eq $env(PDK_ROOT)}]
} -cleanup {
    rocsyn::rules load
} -result {ihp-sg13g2 1 1 1}

cleanupTests
