package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn

set cases [file join $root tests cases manifest]

proc case {name} {
    return [file join $::cases $name]
}

# Runs the command and returns its code and its result with the case folder
# left out.
proc outcome {args} {
    set failed [catch {uplevel 1 $args} result]
    return [list $failed [string map [list $::cases/ ""] $result]]
}

# THE LIBRARY
test manifest-library-1 {library.tcl and signoff/rocsyn.toml list the same cells, each with its logic} -body {
    rocsyn::check_agreement
    return agreed
} -result agreed

# CELLS OF SIGN-OFF
test manifest-signoff-1 {the cells of [library] over several lines, with comments and a trailing comma} -body {
    rocsyn::signoff_cells [case agrees.toml]
} -result {tap inv_a dff_a}

test manifest-signoff-2 {a configuration without a [library] table; [[library]] is another table} -body {
    outcome rocsyn::signoff_cells [case no_library.toml]
} -result {1 {signoff configuration no_library.toml has no [library] table}}

test manifest-signoff-3 {a [library] table without cells; cells of another table do not count} -body {
    outcome rocsyn::signoff_cells [case no_cells.toml]
} -result {1 {no_cells.toml: [library] has no cells}}

test manifest-signoff-4 {a cell without its quotes} -body {
    outcome rocsyn::signoff_cells [case garbled.toml]
} -result {1 {garbled.toml:2: garbled cells of [library] at 'dff_a, "tap"'}}

test manifest-signoff-5 {two cells without a comma between them} -body {
    outcome rocsyn::signoff_cells [case no_comma.toml]
} -result {1 {no_comma.toml:2: garbled cells of [library] at '"inv_a" "dff_a", "tap"'}}

test manifest-signoff-6 {a list that is never closed} -body {
    outcome rocsyn::signoff_cells [case unclosed.toml]
} -result {1 {unclosed.toml:2: the cells of [library] have no closing ]}}

test manifest-signoff-7 {a cell listed twice} -body {
    outcome rocsyn::signoff_cells [case twice.toml]
} -result {1 {twice.toml:2: the cells of [library] list inv_a twice}}

test manifest-signoff-8 {a second [library] table} -body {
    outcome rocsyn::signoff_cells [case two_tables.toml]
} -result {1 {two_tables.toml:4: a second [library] table}}

test manifest-signoff-9 {a missing configuration} -body {
    outcome rocsyn::signoff_cells [case absent.toml]
} -result {1 {signoff configuration absent.toml not found}}

# AGREEMENT
test manifest-agreement-1 {a manifest and a configuration that agree give the manifest's cells} -body {
    rocsyn::check_agreement [case library.tcl] [case agrees.toml]
} -result {inv_a dff_a tap}

test manifest-agreement-2 {a configuration that lacks a cell of the manifest names the cell} -body {
    outcome rocsyn::check_agreement [case library.tcl] [case lacks.toml]
} -result {1 {dff_a has a row in library.tcl but is not in the cells of [library] in lacks.toml}}

test manifest-agreement-3 {a configuration with a cell that the manifest lacks names the cell} -body {
    outcome rocsyn::check_agreement [case library.tcl] [case extra.toml]
} -result {1 {nand_a is in the cells of [library] in extra.toml but has no row in library.tcl}}

test manifest-agreement-4 {a configuration without a [library] table fails} -body {
    outcome rocsyn::check_agreement [case library.tcl] [case no_library.toml]
} -result {1 {signoff configuration no_library.toml has no [library] table}}

test manifest-agreement-5 {a garbled cell list fails} -body {
    outcome rocsyn::check_agreement [case library.tcl] [case garbled.toml]
} -result {1 {garbled.toml:2: garbled cells of [library] at 'dff_a, "tap"'}}

test manifest-agreement-6 {a row without logic names the cell} -body {
    outcome rocsyn::check_agreement [case logic_missing.tcl] [case agrees.toml]
} -result {1 {dff_a has no logic in logic_missing.tcl}}

test manifest-agreement-7 {logic for a cell without a row names the cell} -body {
    outcome rocsyn::check_agreement [case logic_extra.tcl] [case agrees.toml]
} -result {1 {or2_a has logic but no row in logic_extra.tcl}}

test manifest-agreement-8 {every disagreement is named, in one message} -body {
    outcome rocsyn::check_agreement [case logic_missing.tcl] [case extra.toml]
} -result {1 {nand_a is in the cells of [library] in extra.toml but has no row in logic_missing.tcl; dff_a has no logic in logic_missing.tcl}}

# ROWS OF THE MANIFEST
test manifest-rows-1 {a cell name that is not a plain identifier names the manifest and the row} -body {
    outcome rocsyn::manifest [case bad_name.tcl]
} -result {1 {manifest bad_name.tcl: row 'or2-1    or2_1.sch       1      row': the cell name 'or2-1' is not a plain identifier (letters, digits and underscores, starting with a letter)}}

test manifest-rows-2 {a cell with two rows} -body {
    outcome rocsyn::manifest [case duplicate.tcl]
} -result {1 {manifest duplicate.tcl: row 'inv_a    inv_b.sch       2      row': inv_a has a row already}}

test manifest-rows-3 {a drive of 0} -body {
    outcome rocsyn::manifest [case bad_drive.tcl]
} -result {1 {manifest bad_drive.tcl: row 'inv_a    inv_a.sch       0      row': inv_a has drive '0' (a whole number of at least 1)}}

test manifest-rows-4 {an empty schematic} -body {
    outcome rocsyn::manifest [case no_schematic.tcl]
} -result {1 {manifest no_schematic.tcl: row 'inv_a    {}       1      row': inv_a has no schematic}}

test manifest-rows-5 {a manifest that is no Tcl names the manifest} -body {
    outcome rocsyn::manifest [case garbled.tcl]
} -match glob -result {1 {manifest garbled.tcl could not be read: missing close-brace*}}

test manifest-rows-6 {a manifest that sets no library} -body {
    outcome rocsyn::manifest [case no_rows.tcl]
} -result {1 {manifest no_rows.tcl could not be read: it sets no library}}

test manifest-rows-7 {a logic list of odd length} -body {
    outcome rocsyn::manifest_logic [case logic_odd.tcl]
} -result {1 {manifest logic_odd.tcl: its logic is not a list of cells each with its logic}}

test manifest-rows-8 {the logic of a cell given twice} -body {
    outcome rocsyn::manifest_logic [case logic_twice.tcl]
} -result {1 {manifest logic_twice.tcl: the logic of inv_a is given twice}}

test manifest-rows-9 {a good manifest gives its rows with the schematics from its folder} -body {
    lmap row [rocsyn::manifest [case library.tcl]] {
        lassign $row cell schematic drive kind
        list $cell [string map [list $::cases/ ""] $schematic] $drive $kind
    }
} -result {{inv_a inv_a.sch 1 row} {dff_a dff_a.sch 2 row} {tap tap.sch 1 tap}}

cleanupTests
