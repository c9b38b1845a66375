package require Tcl 8.6
package provide rocsyn 0.1

namespace eval ::rocsyn {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build]
    variable library [file join $root library.tcl]    ;# the manifest
    variable tries {dense 2 relaxed 24 paired 12}    ;# placements routed before giving up
    variable workers [expr {min(4, max(1, [exec nproc]))}]    ;# routing processes at a time
    if {[info exists ::env(ROCSYN_WORKERS)] && $::env(ROCSYN_WORKERS) ne ""} {
        set workers $::env(ROCSYN_WORKERS)
    }
    variable progress 1                    ;# one line per synthesis step on stdout
    variable checks {drc abutment lvs pex lef original logic arcs}    ;# of rocsyn::check
}

foreach part {rules template netlist place route char results liberty verilog library_lef compare constraints cells datasheet supplies} {
    source [file join $::rocsyn::root rocsyn $part.tcl]
}
unset part

namespace eval ::rocsyn::template {
    namespace export load check values loaded folder
    namespace ensemble create
}

# The painter and the LEF writer need Magic; everything else runs in tclsh.
if {[llength [info commands ::magic::*]] || [llength [info commands ::paint]]} {
    source [file join $::rocsyn::root rocsyn draw.tcl]
    source [file join $::rocsyn::root rocsyn lef.tcl]
}

proc ::rocsyn::in_magic {} {
    return [expr {[llength [info commands ::magic::paint]] > 0}]
}

# SYNTHESIS
# Every file of a run is written into a scratch folder beside the results and
# moved into place only when all steps have succeeded, so a failed run leaves
# the files of the last good one as they were.
proc ::rocsyn::synth {cell args} {
    variable build
    variable workers
    variable library
    set given [parse_options synth $cell $args {-sch FILE -drive N -out FOLDER -library FILE}]
    set options [dict merge [list -out $build -library $library] $given]
    set out [dict get $options -out]
    check_cell_name $cell
    if {[catch {manifest_entry $cell [dict get $options -library]} entry]} {error "rocsyn::synth $cell: $entry"}
    lassign $entry - schematic drive kind
    if {[dict exists $given -sch]} {set schematic [dict get $given -sch]}
    if {[dict exists $given -drive]} {set drive [dict get $given -drive]}
    if {![file readable $schematic]} {error "rocsyn::synth $cell: schematic $schematic not found"}
    if {![string is integer -strict $drive] || $drive < 1} {
        error "rocsyn::synth $cell: drive must be a whole number of at least 1, not '$drive'"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "rocsyn::synth $cell: ROCSYN_WORKERS must be a whole number of at least 1, not '$workers'"
    }
    if {![rules loaded]} {error "rocsyn::synth $cell: no rule table (run rocsyn::rules load)"}
    if {[template loaded] eq ""} {error "rocsyn::synth $cell: no template (run rocsyn::template load dense)"}

    set started [::tcl::clock::milliseconds]
    rules clear_used
    template check

    set fresh [expr {![file exists $out]}]
    set scratch [file join $out .synth-$cell-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    try {
        set result [synth_steps $cell $schematic $drive $kind $scratch]
        dict set result milliseconds [expr {[::tcl::clock::milliseconds] - $started}]
        write_report $cell $result $scratch
        set written [publish $scratch $out]
        if {[in_magic]} {
            # Magic keeps the folder each cell was saved to
            cellname filepath $cell [file normalize [file join $out mag]]
        }
    } on error {message options} {
        # A folder made by this run goes too, unless another run uses it.
        file delete -force $scratch
        if {$fresh} {catch {file delete $out}}
        # messages name the files where they would have been written
        set message [string map [list [file normalize $scratch] [file normalize $out] $scratch $out] $message]
        return -code error -errorcode [dict get $options -errorcode] $message
    } finally {
        file delete -force $scratch
    }
    say $cell "wrote under [file normalize $out]: [join [lmap path $written {
        file join [file tail [file dirname $path]] [file tail $path]}] {, }]"
    return [summary $result]
}

# Option pairs of a command, checked against the options it knows (each
# with a word for its value).
proc ::rocsyn::parse_options {command cell arguments known} {
    if {[llength $arguments] % 2} {
        error "rocsyn::$command $cell: option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        if {![dict exists $known $option]} {
            set usage [join [lmap {name word} $known {string cat $name " " $word}] ", "]
            error "rocsyn::$command: unknown option '$option' (use $usage)"
        }
    }
    return $arguments
}

proc ::rocsyn::synth_steps {cell schematic drive kind out} {
    # netlist, scaled for the drive
    set raw [file join $out netlist $cell.xschem.spice]
    netlist::xschem $schematic $raw

    # xschem's netlist lives in the scratch folder, which goes with a failed
    # run, so its faults are given by schematic and line
    if {[catch {netlist::read $raw $cell} netlist]} {
        set rest [string range $netlist [string length $raw] end]
        if {![string equal -length [string length $raw] $raw $netlist]} {
            set netlist "netlist of $schematic: $netlist"
        } elseif {[regexp {^:(\d+): (.*)$} $rest -> line text]} {
            set handle [open $raw]
            set quoted [string trim [lindex [split [read $handle] \n] $line-1]]
            close $handle
            set netlist "line $line of the netlist of $schematic ($quoted): $text"
        } else {
            set netlist "netlist of $schematic[string trimleft $rest]"
        }
        error "rocsyn::synth $cell: $netlist"
    }
    set devices [dict get $netlist devices]
    say $cell "netlist read from $schematic: [llength $devices] devices, [expr {[llength [dict get $netlist ports]] + [llength [inner_nets $netlist]]}] nets"
    lassign [scale_drive $netlist $drive] netlist scaled
    if {[llength $scaled]} {
        say $cell "drive $drive widens [join $scaled {, }]"
    }

    if {[llength $devices] && $kind ne "row"} {
        error "rocsyn::synth $cell: the manifest makes it a $kind cell, which holds no device, but the schematic has [llength $devices]"
    }
    if {[llength $devices]} {
        lassign [place_and_route $netlist $drive] placement routing attempts
    } else {
        if {$kind ni {tap fill}} {
            error "rocsyn::synth $cell: the schematic has no device, and the manifest does not make it a tap or fill cell"
        }
        set placement [route::tie_placement $netlist $kind]
        set routing [route::tie_routing $placement $kind]
        set attempts "-"
        say $cell "$kind cell, [um [dict get $placement width]] um wide"
    }
    dict set placement directions [dict get $netlist directions]
    dict set placement inner_labels [inner_nets $netlist]
    dict set placement lef_class [lef_class $kind]

    # provenance of every rule value used, before anything is written
    set used [rules verify]

    write_reference $netlist $drive $scaled $schematic [file join $out netlist $cell.spice]

    set result [dict create cell $cell drive $drive kind $kind schematic $schematic placement $placement \
        routing $routing used $used attempts $attempts devices [llength $devices] scaled $scaled]
    if {[in_magic]} {
        say $cell "drawing in Magic"
        draw::cell $cell $placement $routing $out
        set lef [lef::write $cell $out]
        if {[catch {supplies::check_lef $lef $cell} message]} {error "rocsyn::synth $cell: $message"}
    }
    return $result
}

# The LVS reference is the schematic's netlist with the drive applied, and its
# header names the widened devices.
proc ::rocsyn::write_reference {netlist drive scaled schematic path} {
    set header [list "LVS reference for [dict get $netlist name] at drive $drive, written by rocsyn::synth from $schematic"]
    if {[llength $scaled]} {
        lappend header "widths multiplied by $drive: [join $scaled {, }]"
    } else {
        lappend header "no device scaled"
    }
    netlist::write $netlist $path $header
}

# Moves every file of the scratch folder to the same place under the output
# folder, and returns the paths written.
proc ::rocsyn::publish {scratch out} {
    set written {}
    foreach folder [lsort [glob -nocomplain -types d -directory $scratch *]] {
        set target [file join $out [file tail $folder]]
        file mkdir $target
        foreach path [lsort [glob -nocomplain -types f -directory $folder *]] {
            set destination [file join $target [file tail $path]]
            file rename -force $path $destination
            lappend written $destination
        }
    }
    return $written
}

proc ::rocsyn::say {cell message {command synth}} {
    variable progress
    if {!$progress} return
    puts [expr {$cell eq "" ? "$command: $message" : "$command $cell: $message"}]
    flush stdout
}

proc ::rocsyn::check_cell_name {cell {command synth}} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "rocsyn::$command: cell name '$cell' is not a plain identifier (letters, digits and underscores, starting with a letter)"
    }
}

# signoff takes paths from the repository root, so an output folder must lie
# inside it; returns the folder's path from the root.
proc ::rocsyn::inside_root {out who} {
    variable root
    set folder [file normalize $out]
    set inside [file split $root]
    if {[lrange [file split $folder] 0 [llength $inside]-1] ne $inside || $folder eq $root} {
        error "$who: the output folder $out is not inside the repository $root"
    }
    return [file join {*}[lrange [file split $folder] [llength $inside] end]]
}

# CHECK OF ONE CELL
# signoff judges the cell and the tap on signoff/cell.toml, which holds none
# of the library's spec rows and writes to signoff/check-CELL under the output
# folder, so the library's own report is never touched. A block is not routed
# for one cell.

proc ::rocsyn::check {cell args} {
    variable root
    variable build
    variable checks
    variable library
    set options [dict merge [list -out $build -library $library] [parse_options check $cell $args {-out FOLDER -library FILE}]]
    set out [dict get $options -out]
    check_cell_name $cell check
    if {[catch {manifest_entry $cell [dict get $options -library]} entry]} {error "rocsyn::check $cell: $entry"}
    set kind [lindex $entry 3]

    set relative [inside_root $out "rocsyn::check $cell"]
    set folder [file normalize $out]
    set needed [list $cell]
    if {$kind ne "tap"} {lappend needed tap}
    foreach name $needed {
        foreach path [list gds/$name.gds netlist/$name.spice lef/$name.lef] {
            if {![file exists [file join $folder $path]]} {
                error "rocsyn::check $cell: [file join $out $path] is missing (run rocsyn::synth $name first)"
            }
        }
    }
    # logic and arcs read the views, which must be those of the cell as drawn
    views -out $out -library [dict get $options -library]

    set command [list signoff run signoff/cell.toml -D cell=$cell -D build=$relative \
        --out [file join $relative signoff check-$cell] --only [join $checks ,]]
    set here [pwd]
    cd $root
    try {
        set pipe [open |[concat $command {2>@1}] r]
    } trap {POSIX ENOENT} {} {
        error "rocsyn::check $cell: signoff is not on PATH"
    } finally {
        cd $here
    }
    set last ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {set last $line}
    }
    if {[catch {close $pipe} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "rocsyn::check $cell: signoff did not run: $message"
        }
        error "rocsyn::check $cell: $last"
    }
    if {![string match "SIGNOFF *" $last]} {
        error "rocsyn::check $cell: signoff ended without a verdict: $last"
    }
    return $last
}

# Writes a file under a scratch name and renames it, so a failed or broken-off
# write never leaves a partial file at PATH.
proc ::rocsyn::write_whole {path text} {
    file mkdir [file dirname $path]
    set scratch $path.[pid].part
    try {
        set handle [open $scratch w]
        fconfigure $handle -translation lf -encoding utf-8
        puts -nonewline $handle $text
        close $handle
        file rename -force $scratch $path
    } on error {message options} {
        catch {close $handle}
        file delete -force $scratch
        return -options $options $message
    }
    return [file normalize $path]
}

# VIEWS
# Characterises every cell of the manifest whose results are missing or were
# made from other inputs, at every corner of the locked limits, then writes
# the Liberty, Verilog, library LEF and datasheet of the whole manifest under
# the output folder (lib/, verilog/, lef/rocsyn_dense.lef, doc/datasheet.md).
# With -force the named cells, or every cell when none is named, are
# characterised anyway.
proc ::rocsyn::views {args} {
    variable root
    variable build
    variable library
    set out $build
    set manifest $library
    set force 0
    set names {}
    while {[llength $args]} {
        set args [lassign $args word]
        if {$word in {-out -library}} {
            if {![llength $args]} {error "rocsyn::views: option $word has no value"}
            set args [lassign $args value]
            if {$word eq "-out"} {set out $value} else {set manifest $value}
        } elseif {$word eq "-force"} {
            set force 1
        } elseif {[string match -* $word]} {
            error "rocsyn::views: unknown option '$word' (use -out FOLDER, -library FILE or -force)"
        } else {
            check_cell_name $word views
            lappend names $word
        }
    }
    set relative [inside_root $out rocsyn::views]
    set rows [manifest $manifest]
    set logic [manifest_logic $manifest]
    foreach name $names {
        if {[lsearch -index 0 -exact $rows $name] < 0} {
            error "rocsyn::views $name: $name is not in the manifest $manifest"
        }
    }
    set corners [char::corners [file join $root signoff rocsyn.limits.toml]]

    # the datasheet describes the row of the library's template
    if {[template loaded] eq ""} {
        if {![rules loaded]} {rules load}
        template load dense
    }
    set datasheet::site [tpl site_name]
    set datasheet::site_width [tpl site_width]
    set datasheet::row_height [um [nm [expr {[tpl tracks] * [tpl track_pitch]}]]]
    set datasheet::tap_pitch [format %g [tpl tap_pitch]]

    # cells with their ports, area and logic
    set cells {}
    foreach row $rows {
        lassign $row name - - kind
        if {![dict exists $logic $name]} {
            error "rocsyn::views $name: the manifest gives no logic for $name"
        }
        set reference [file join $out netlist $name.spice]
        set abstract [file join $out lef $name.lef]
        set layout [file join $out gds $name.gds]
        foreach path [list $reference $abstract $layout] {
            if {![file readable $path]} {error "rocsyn::views $name: $path is missing (run rocsyn::synth $name first)"}
        }
        set netlist [netlist::read $reference $name]
        lappend cells [dict create name $name kind $kind logic [dict get $logic $name] \
            ports [dict get $netlist ports] directions [dict get $netlist directions] \
            area [lef_area $abstract] extracted [file join $out extracted $name.spice] layout $layout]
    }

    # which cells to characterise: results missing, unreadable or recording
    # other inputs, and with -force the cells asked for
    set signatures [char::signatures $corners $cells]
    set wanted {}
    set kept {}
    foreach cell $cells {
        set name [dict get $cell name]
        set fresh [expr {!$force || ([llength $names] && $name ni $names)}]
        foreach corner $corners {
            set path [file join $out char [dict get $corner name] $name.txt]
            set signature [dict get $signatures [dict get $corner name] $name]
            if {$signature eq "" || [char::recorded $path] ne $signature || [catch {results::read $path}]} {
                set fresh 0
            }
        }
        if {$fresh} {lappend kept $name} else {lappend wanted $cell}
    }
    set simulated [lmap cell $wanted {
        if {[lindex [dict get $cell logic] 0] eq "none"} continue
        dict get $cell name
    }]
    set listed [join [lmap corner $corners {dict get $corner name}] { and }]
    if {[llength $kept]} {
        say "" "kept the results of [join $kept {, }] at $listed, made from the same inputs" views
    }
    if {[llength $wanted]} {
        say "" "characterising [join [lmap cell $wanted {dict get $cell name}] {, }] at $listed" views
    }
    if {[llength $simulated]} {extract $simulated $relative}
    if {[llength $wanted]} {characterise $wanted $corners $out}

    # every cell's results at every corner
    set results {}
    foreach corner $corners {
        set corner_name [dict get $corner name]
        foreach cell $cells {
            set name [dict get $cell name]
            dict set results $corner_name $name [results::read [file join $out char $corner_name $name.txt]]
        }
    }

    # LIBRARY VIEWS
    # Every view is written into a scratch folder, and the set is moved into
    # place only when all of them are written, so a failure leaves the last
    # good set and never a mix of two runs.
    set scratch [file join $out .views-[pid]]
    file delete -force $scratch
    set views {}
    try {
        foreach corner $corners {
            set corner_name [dict get $corner name]
            set view [file join lib rocsyn_dense_$corner_name.lib]
            liberty::write [file join $scratch $view] $corner_name [dict remove $corner name] $cells \
                [dict get $results $corner_name]
            lappend views $view
        }
        set view [file join verilog rocsyn_dense.v]
        verilog::write [file join $scratch $view] [file join $scratch lib rocsyn_dense_tt.lib] $cells
        lappend views $view
        set view [file join lef rocsyn_dense.lef]
        library_lef::write [file join $scratch $view] [lmap cell $cells {file join $out lef [dict get $cell name].lef}]
        lappend views $view

        # The study tables are named from the root, as the datasheet prints
        # them. The comparison takes tspc_mdff's area, and the datasheet every
        # cell's size and pins, from the library LEF just written, not from the
        # committed one, which may be a build behind.
        set view [file join doc datasheet.md]
        set path [file normalize [file join $scratch $view]]
        set library_lef [file normalize [file join $scratch lef rocsyn_dense.lef]]
        set here [pwd]
        cd $root
        set saved $compare::lefs
        set saved_lef $datasheet::lef
        try {
            set compare::lefs [compare::lef_files $library_lef]
            set datasheet::lef $library_lef
            datasheet::write $path $cells $results -counter [file join $relative study ripple16 spec values.csv] \
                -toggle [file join $relative study toggle_search spec values.csv] \
                -compare [file join $relative study compare spec values.csv] \
                -constraints [file join $relative study constraints spec values.csv]
        } finally {
            set compare::lefs $saved
            set datasheet::lef $saved_lef
            cd $here
        }
        lappend views $view

        foreach view $views {file mkdir [file dirname [file join $out $view]]}
        set written {}
        foreach view $views {
            file rename -force [file join $scratch $view] [file join $out $view]
            lappend written [file join $out $view]
        }
    } on error {message options} {
        # messages name the files where they would have been written
        set message [string map [list [file normalize $scratch] [file normalize $out] $scratch $out] $message]
        return -code error -errorcode [dict get $options -errorcode] $message
    } finally {
        file delete -force $scratch
    }
    say "" "wrote [join [lmap path $written {file tail $path}] {, }] under [file normalize $out]" views
    return $written
}

proc ::rocsyn::manifest_logic {{path ""}} {
    variable library
    if {$path eq ""} {set path $library}
    if {![file readable $path]} {error "manifest $path not found"}
    if {[catch {apply {{path} {
        set logic {}
        source $path
        return $logic
    }} $path} logic]} {
        error "manifest $path could not be read: $logic"
    }
    if {[catch {llength $logic} count] || $count % 2} {
        error "manifest $path: its logic is not a list of cells each with its logic"
    }
    set result {}
    foreach {cell entry} $logic {
        if {[dict exists $result $cell]} {error "manifest $path: the logic of $cell is given twice"}
        dict set result $cell $entry
    }
    return $result
}

proc ::rocsyn::lef_area {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*MACRO\s+\S+.*?\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path has no macro SIZE"
    }
    return [format %.6g [expr {$width * $height}]]
}

# signoff's extraction of the cells, which characterisation must use. Its
# logs go to a folder of their own, because signoff empties the one it
# writes to.
proc ::rocsyn::extract {names relative} {
    variable root
    set here [pwd]
    cd $root
    try {
        exec signoff extract signoff/rocsyn.toml -D build=$relative --to [file join $relative extracted] \
            --out [file join $relative signoff extract] {*}$names 2>@1
    } trap {POSIX ENOENT} {} {
        error "rocsyn::views: signoff is not on PATH"
    } trap CHILDSTATUS {message} {
        error "rocsyn::views: signoff extract failed: $message"
    } finally {
        cd $here
    }
    foreach name $names {
        if {![file exists [file join $root $relative extracted $name.spice]]} {
            error "rocsyn::views $name: signoff extract wrote no [file join $relative extracted $name.spice]"
        }
    }
}

# One worker process a corner, as many at a time as there are cores. A
# cell's results file appears whole, once all of its figures are in, and is
# reported as it appears.
proc ::rocsyn::characterise {cells corners out} {
    variable root
    set limit [expr {max(1, [exec nproc])}]
    set pending $corners
    set running {}
    set failures {}
    set started {}
    set reported {}
    set done 0
    set total [expr {[llength $cells] * [llength $corners]}]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $limit} {
            set pending [lassign $pending corner]
            set name [dict get $corner name]
            lappend started $name
            set folder [file normalize [file join $out char $name]]
            file mkdir $folder
            # a worker that dies before it starts must not leave old results standing
            foreach cell $cells {file delete -force [file join $folder [dict get $cell name].txt]}
            set input [file join $folder input]
            set handle [open $input w]
            puts $handle [dict create corner $name info [dict remove $corner name] cells $cells folder $folder]
            close $handle
            set log [file join $folder worker.log]
            set pid [exec tclsh [file join $root rocsyn char_worker.tcl] $input >$log 2>@1 &]
            dict set running $name [list $pid $log]
        }
        after 200
        dict for {name item} $running {
            lassign $item pid log
            if {![ended $pid]} continue
            dict unset running $name
            set handle [open $log]
            set text [string trim [read $handle]]
            close $handle
            foreach cell $cells {
                if {![file exists [file join $out char $name [dict get $cell name].txt]]} {
                    lappend failures "$name: [expr {$text eq "" ? "no results for [dict get $cell name]" : $text}]"
                    break
                }
            }
        }

        # progress
        foreach name $started {
            foreach cell $cells {
                set cell_name [dict get $cell name]
                if {[dict exists $reported $name $cell_name]} continue
                if {![file exists [file join $out char $name $cell_name.txt]]} continue
                dict set reported $name $cell_name 1
                say "" "$name $cell_name done, [incr done] of $total" views
            }
        }
    }
    if {[llength $failures]} {error "rocsyn::views: characterisation failed\n  [join $failures "\n  "]"}
}

# The widest cell that still fits between two taps of an inner row. OpenROAD
# rounds the tap pitch down to whole sites (30 um gives 29.76 um).
proc ::rocsyn::tap_spacing {} {
    set site [nm [tpl site_width]]
    return [expr {[nm [tpl tap_pitch]] / $site * $site}]
}

proc ::rocsyn::widest_cell {} {
    return [expr {[tap_spacing] - [geom tap_width]}]
}

proc ::rocsyn::check_fit {placement cell drive} {
    set width [dict get $placement width]
    set widest [widest_cell]
    if {$width <= $widest} return

    # the device with the most fingers, first in name order among equals
    set counts {}
    set widths {}
    foreach column [dict get $placement columns] {
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry eq ""} continue
            dict incr counts [dict get $entry device]
            dict incr widths [dict get $entry device] [dict get $entry w]
        }
    }
    set most ""
    foreach device [lsort [dict keys $counts]] {
        if {$most eq "" || [dict get $counts $device] > [dict get $counts $most]} {set most $device}
    }
    set advice [expr {$drive > 1 ? "Use a lower drive." : "Narrow the device."}]
    error "rocsyn::synth $cell: at drive $drive the densest placement is [um $width] um wide, more than the [um $widest] um that fit between two taps (tap pitch [tpl tap_pitch] um on the [tpl site_width] um site grid, [um [tap_spacing]] um, less the tap's [um [geom tap_width]] um). Device $most ([um [dict get $widths $most]] um) folds into [dict get $counts $most] fingers. $advice"
}

# The densest placements are routed first; when none of them routes, the
# relaxed ones, whose contacted junctions all leave room for a wire through
# the middle, are tried in their order, and last the relaxed ones that pair
# every gate as far as the rows allow (no lone finger at a private junction),
# which use fewer columns and pads. Placements are routed by worker
# processes, several at a time, and the first in order that routes is taken,
# so the result does not depend on how many run at once.
proc ::rocsyn::place_and_route {netlist {drive 1}} {
    variable tries
    set cell [dict get $netlist name]
    set candidates {}
    set tried {}
    dict for {style count} $tries {
        set placement [place::place $netlist $style]
        if {$style eq "dense"} {check_fit $placement $cell $drive}
        set list [concat [list $placement] [dict get $placement alternatives]]
        set list [lrange $list 0 [expr {$count - 1}]]
        set list [lmap candidate $list {
            if {[dict get $candidate width] > [widest_cell]} continue
            set candidate
        }]
        set fitting [llength $list]
        set list [lmap candidate $list {
            if {[dict get $candidate columns] in $tried} continue
            lappend tried [dict get $candidate columns]
            set candidate
        }]
        foreach candidate $list {
            lappend candidates [list $style $candidate]
        }
        if {[llength $list]} {
            set narrowest [um [dict get [lindex $list 0] width]]
            set widest [um [dict get [lindex $list end] width]]
            set range [expr {$narrowest eq $widest ? $narrowest : "$narrowest to $widest"}]
            say $cell "[llength $list] $style placements, $range um wide"
        } elseif {$fitting} {
            say $cell "no $style placement that was not tried already"
        } else {
            say $cell "no $style placement fits between two taps"
        }
    }
    set outcomes [route_in_workers [lmap item $candidates {lindex $item 1}] \
        [lmap item $candidates {list $cell [lindex $item 0] [dict get [lindex $item 1] width]}]]
    set failures {}
    set attempt 0
    foreach item $candidates outcome $outcomes {
        incr attempt
        lassign $item style candidate
        lassign $outcome status routing used
        if {$status eq "ok"} {
            foreach key $used {rule $key}
            return [list $candidate $routing "$attempt ($style)"]
        }
        if {$status eq "error"} {
            lappend failures "placement $attempt, $style, [um [dict get $candidate width]] um: $routing"
        }
    }
    error "no placement of $cell routes:\n  [join $failures "\n  "]"
}

# Routes the candidates in order with up to "workers" processes at a time,
# each on the same rule table and template as this one, and
# returns one outcome per candidate: {ok ROUTING USED}, {error MESSAGE}, or
# {skipped} after an earlier candidate has routed. Each outcome is reported
# as it arrives, with the cell, style and width that "names" gives.
proc ::rocsyn::route_in_workers {candidates {names {}}} {
    variable workers
    variable build
    set folder [file join $build route [pid]]
    file delete -force $folder
    set script [file join $::rocsyn::root rocsyn route_worker.tcl]
    set tclsh [info nameofexecutable]
    if {[in_magic] || ![string match *tclsh* [file tail $tclsh]]} {set tclsh tclsh}
    set count [llength $candidates]
    set outcomes [lrepeat $count {}]
    set running {}
    set next 0
    set first ""
    while 1 {
        # start workers while there is room and no earlier candidate has routed
        while {[dict size $running] < $workers && $next < $count && $first eq ""} {
            set run [file join $folder $next]
            file mkdir $run
            set input [file join $run placement]
            set handle [open $input w]
            puts -nonewline $handle [lindex $candidates $next]
            close $handle
            set pid [exec $tclsh $script [rules origin] [template loaded] [template folder] \
                $input [file join $run result] &]
            dict set running $next $pid
            incr next
        }
        if {![dict size $running]} break
        after 50
        dict for {index pid} $running {
            set output [file join $folder $index result]
            if {![file exists $output]} {
                # a worker that ended without its result file has failed
                if {[ended $pid] && ![file exists $output]} {
                    lset outcomes $index [list error "routing worker $pid ended without a result"]
                    dict unset running $index
                    report_outcome $names $index $count [lindex $outcomes $index]
                }
                continue
            }
            set handle [open $output]
            lset outcomes $index [read $handle]
            close $handle
            dict unset running $index
            report_outcome $names $index $count [lindex $outcomes $index]
            if {[lindex $outcomes $index 0] eq "ok" && ($first eq "" || $index < $first)} {
                set first $index
            }
        }
        # a routed candidate makes every later one unnecessary
        if {$first ne ""} {
            dict for {index pid} $running {
                if {$index > $first} {
                    catch {exec kill $pid}
                    dict unset running $index
                    lset outcomes $index skipped
                }
            }
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $outcomes $index] eq ""} {lset outcomes $index skipped}
    }
    file delete -force $folder
    return $outcomes
}

proc ::rocsyn::report_outcome {names index count outcome} {
    if {![llength $names]} return
    lassign [lindex $names $index] cell style width
    set what "placement [expr {$index + 1}] of $count ($style, [um $width] um)"
    lassign $outcome status routing
    if {$status eq "ok"} {
        say $cell "$what routed in [dict get $routing passes] passes with [dict get $routing vias] vias"
    } else {
        say $cell "$what failed: [lindex [split $routing \n] 0]"
    }
}

# true once a process has exited (gone, or a zombie waiting to be reaped)
proc ::rocsyn::ended {pid} {
    set path /proc/$pid/stat
    if {![file exists $path]} {return 1}
    if {[catch {open $path} handle]} {return 1}
    set text [read $handle]
    close $handle
    return [expr {[lindex [string range $text [expr {[string last ")" $text] + 2}] end] 0] eq "Z"}]
}

proc ::rocsyn::inner_nets {netlist} {
    set nets {}
    foreach device [dict get $netlist devices] {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {$net ni [dict get $netlist ports]} {dict set nets $net 1}
        }
    }
    return [lsort [dict keys $nets]]
}

proc ::rocsyn::lef_class {kind} {
    return [dict get {row CORE tap {CORE WELLTAP} fill {CORE SPACER}} $kind]
}

# The rows of a manifest: cell, schematic, drive and kind. A schematic's path
# is taken from the manifest's folder.
proc ::rocsyn::manifest {{path ""}} {
    variable library
    if {$path eq ""} {set path $library}
    if {![file readable $path]} {error "manifest $path not found"}
    if {[catch {apply {{path} {
        source $path
        if {![info exists library]} {error "it sets no library"}
        return $library
    }} $path} rows]} {
        error "manifest $path could not be read: $rows"
    }
    if {[catch {llength $rows}]} {error "manifest $path: its library is not a list of rows"}
    set folder [file dirname [file normalize $path]]
    set result {}
    set cells {}
    foreach row $rows {
        if {[catch {llength $row} count] || $count != 4} {
            error "manifest $path: row '$row' is not cell, schematic, drive and kind"
        }
        lassign $row cell schematic drive kind
        set where "manifest $path: row '$row'"
        if {[catch {check_cell_name $cell manifest}]} {
            error "$where: the cell name '$cell' is not a plain identifier (letters, digits and underscores, starting with a letter)"
        }
        if {$cell in $cells} {error "$where: $cell has a row already"}
        if {[string trim $schematic] eq ""} {error "$where: $cell has no schematic"}
        if {![string is integer -strict $drive] || $drive < 1} {
            error "$where: $cell has drive '$drive' (a whole number of at least 1)"
        }
        if {$kind ni {row tap fill}} {error "$where: $cell has kind '$kind' (row, tap or fill)"}
        lappend cells $cell
        lappend result [list $cell [file join $folder $schematic] $drive $kind]
    }
    return $result
}

proc ::rocsyn::manifest_entry {cell {path ""}} {
    variable library
    if {$path eq ""} {set path $library}
    set entry [lsearch -index 0 -inline -exact [manifest $path] $cell]
    if {$entry eq ""} {
        error "$cell is not in the manifest $path; add a row with its schematic, drive and kind"
    }
    return $entry
}

# CELLS OF THE MANIFEST AND OF SIGN-OFF
# The cells = [...] of the [library] table of a signoff configuration. Only
# that key is read, as an array of plain strings over one or more lines.
proc ::rocsyn::signoff_cells {path} {
    if {![file readable $path]} {error "signoff configuration $path not found"}
    set handle [open $path]
    set text [read $handle]
    close $handle

    set table ""
    set tables 0
    set value ""
    set open 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [toml_scan $line] 0]]
        if {$open} {
            append value " " $line
        } elseif {[regexp {^(\[+)([^\[\]]*)\]+$} $line -> brackets table]} {
            set table [string trim $table]
            if {$brackets ne "\["} {set table "\[$table\]"}
            if {$table eq "library" && [incr tables] > 1} {error "$path:$number: a second \[library\] table"}
            continue
        } elseif {$table eq "library" && [regexp {^cells\s*=\s*(.*)$} $line -> value]} {
            if {[info exists found]} {error "$path:$number: \[library\] gives cells twice"}
            set found $number
            set open 1
        } else {
            continue
        }
        # the array may run over several lines, up to a ] outside a string
        if {[string index $value 0] ne "\[" || [lindex [toml_scan $value] 1]} {set open 0}
    }
    if {!$tables} {error "signoff configuration $path has no \[library\] table"}
    if {![info exists found]} {error "$path: \[library\] has no cells"}
    if {$open} {error "$path:$found: the cells of \[library\] have no closing \]"}

    set value [string trim $value]
    if {![regexp {^\[(.*)\]$} $value -> items]} {
        error "$path:$found: garbled cells of \[library\]: $value"
    }
    set cells {}
    set items [string trim $items]
    while {$items ne ""} {
        if {![regexp {^"([^"\\]*)"\s*(,?)\s*(.*)$} $items -> cell comma rest] || ($comma eq "" && $rest ne "")} {
            error "$path:$found: garbled cells of \[library\] at '$items'"
        }
        if {[catch {check_cell_name $cell}]} {
            error "$path:$found: '$cell' in the cells of \[library\] is not a plain identifier"
        }
        if {$cell in $cells} {error "$path:$found: the cells of \[library\] list $cell twice"}
        lappend cells $cell
        set items $rest
    }
    if {![llength $cells]} {error "$path:$found: the cells of \[library\] list no cell"}
    return $cells
}

# A line of TOML without its comment, and whether it holds a ] outside a
# string. Basic strings only, which is all that a cell list holds.
proc ::rocsyn::toml_scan {line} {
    set quoted 0
    set closed 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "#"} {
            return [list [string range $line 0 $index-1] $closed]
        } elseif {!$quoted && $char eq "\]"} {
            set closed 1
        }
        incr index
    }
    return [list $line $closed]
}

# The manifest and signoff's configuration must list the same cells, and the
# manifest's logic must cover exactly its rows. Returns the cells, or fails
# naming every cell that is missing somewhere.
proc ::rocsyn::check_agreement {{manifest ""} {configuration ""}} {
    variable library
    variable root
    if {$manifest eq ""} {set manifest $library}
    if {$configuration eq ""} {set configuration [file join $root signoff rocsyn.toml]}
    set cells [lmap row [manifest $manifest] {lindex $row 0}]
    set listed [signoff_cells $configuration]
    set logic [manifest_logic $manifest]

    set problems {}
    foreach cell $cells {
        if {$cell ni $listed} {lappend problems "$cell has a row in $manifest but is not in the cells of \[library\] in $configuration"}
    }
    foreach cell $listed {
        if {$cell ni $cells} {lappend problems "$cell is in the cells of \[library\] in $configuration but has no row in $manifest"}
    }
    foreach cell $cells {
        if {![dict exists $logic $cell]} {lappend problems "$cell has no logic in $manifest"}
    }
    foreach cell [dict keys $logic] {
        if {$cell ni $cells} {lappend problems "$cell has logic but no row in $manifest"}
    }
    if {[llength $problems]} {error [join $problems "; "]}
    return $cells
}

# Cells of the manifest with a layout under OUT whose last synthesis used
# another schematic, drive or kind than their row, or left no record of it.
# -drive stands for the drive of every row, as the synthesis cases are built
# at several drives from one manifest.
proc ::rocsyn::stale {out args} {
    variable library
    set options [dict merge [list -library $library] [parse_options stale $out $args {-library FILE -drive N}]]
    set result {}
    foreach entry [manifest [dict get $options -library]] {
        lassign $entry cell schematic drive kind
        if {[dict exists $options -drive]} {set drive [dict get $options -drive]}
        if {![file exists [file join $out gds $cell.gds]]} continue
        set wanted [options_record $schematic $drive $kind]
        set path [file join $out synth $cell.options]
        set used ""
        if {[file readable $path]} {
            set handle [open $path]
            set used [string trim [read $handle]]
            close $handle
        }
        if {$used ne $wanted} {lappend result $cell}
    }
    return $result
}

# Every field of a manifest row that changes what synth writes. A schematic
# inside the repository is named from its root, so that a copy of the
# repository with its build folder is not out of date.
proc ::rocsyn::options_record {schematic drive kind} {
    variable root
    set path [file split [file normalize $schematic]]
    set inside [file split $root]
    if {[lrange $path 0 [llength $inside]-1] eq $inside} {
        set path [lrange $path [llength $inside] end]
    }
    return [list schematic [file join {*}$path] drive $drive kind $kind]
}

# Devices whose drain or source is an output port are widened by the drive.
proc ::rocsyn::scale_drive {netlist drive} {
    set outputs [netlist_outputs $netlist]
    set scaled {}
    set devices {}
    foreach device [dict get $netlist devices] {
        if {$drive > 1 && ([dict get $device d] in $outputs || [dict get $device s] in $outputs)} {
            dict set device w [um [expr {[nm [dict get $device w]] * $drive}]]
            lappend scaled [dict get $device name]
        }
        lappend devices $device
    }
    dict set netlist devices $devices
    return [list $netlist $scaled]
}

proc ::rocsyn::netlist_outputs {netlist} {
    if {[dict exists $netlist directions]} {
        set outputs {}
        dict for {port direction} [dict get $netlist directions] {
            if {$direction eq "O"} {lappend outputs $port}
        }
        return $outputs
    }
    error "netlist of [dict get $netlist name] states no port directions"
}

# REPORT
proc ::rocsyn::write_report {cell result out} {
    file mkdir [file join $out synth]

    # the options of this run, which make compares with the manifest
    set handle [open [file join $out synth $cell.options] w]
    puts $handle [options_record [dict get $result schematic] [dict get $result drive] [dict get $result kind]]
    close $handle

    set handle [open [file join $out synth $cell.rules] w]
    puts $handle [format "%-12s %-10s %-10s %s" key rule value source]
    foreach key [dict get $result used] {
        set entry [rules info $key]
        puts $handle [format "%-12s %-10s %-10s %s:%s" $key [dict get $entry name] \
            [dict get $entry value] [dict get $entry file] [dict get $entry line]]
    }
    close $handle

    set placement [dict get $result placement]
    set routing [dict get $result routing]
    set handle [open [file join $out synth $cell.report] w]
    if {![dict exists $placement fingers]} {
        puts $handle "cell        $cell"
        puts $handle "kind        [dict get $result kind]"
        puts $handle "schematic   [dict get $result schematic]"
        puts $handle "size        [um [dict get $placement width]] x [expr {[tpl tracks] * [tpl track_pitch]}] um"
        puts $handle "devices     none"
        puts $handle "rules used  [llength [dict get $result used]] (see $cell.rules)"
        puts $handle "time        [dict get $result milliseconds] ms"
        close $handle
        return
    }
    puts $handle "cell        $cell"
    puts $handle "kind        [dict get $result kind]"
    puts $handle "schematic   [dict get $result schematic]"
    puts $handle "drive       [dict get $result drive]"
    puts $handle "widened     [join [dict get $result scaled] { }]"
    puts $handle "size        [um [dict get $placement width]] x [expr {[tpl tracks] * [tpl track_pitch]}] um"
    puts $handle "devices     [dict get $result devices]"
    puts $handle "fingers     [dict get $placement fingers]"
    puts $handle "search      [expr {[dict get $placement exhaustive] ? "exhaustive" : "greedy"}], [dict get $placement nodes] nodes"
    foreach trail [dict get $placement trails] {
        puts $handle "trail       [lindex $trail 0]: [join [lindex $trail 1] { }]"
    }
    set pitches [lmap net [dict get $placement uncontacted] {
        format "%s %s um" $net [um [place::junction_pitch $placement $net]]
    }]
    if {[llength $pitches]} {
        lappend pitches "[um [dict get $placement stretch]] um over their own pitch"
    }
    puts $handle "uncontacted [join $pitches {, }]"
    puts $handle "placement   [dict get $result attempts] routed"
    puts $handle "passes      [dict get $routing passes]"
    puts $handle "vias        [dict get $routing vias]"
    puts $handle "rules used  [llength [dict get $result used]] (see $cell.rules)"
    puts $handle "time        [dict get $result milliseconds] ms"
    close $handle
}

proc ::rocsyn::summary {result} {
    set placement [dict get $result placement]
    if {![dict exists $placement fingers]} {
        return [format "%s: %s x %s um, no devices, %d rules, %.1f s" [dict get $result cell] \
            [um [dict get $placement width]] [expr {[tpl tracks] * [tpl track_pitch]}] \
            [llength [dict get $result used]] [expr {[dict get $result milliseconds] / 1000.0}]]
    }
    set routing [dict get $result routing]
    return [format "%s: drive %d, %s x %s um, %s in %s, %s, uncontacted {%s}, %s, %s, %d rules, %.1f s" \
        [dict get $result cell] [dict get $result drive] [um [dict get $placement width]] \
        [expr {[tpl tracks] * [tpl track_pitch]}] \
        [count [dict get $result devices] device] [count [dict get $placement fingers] finger] \
        [count [llength [dict get $placement trails]] trail] \
        [join [dict get $placement uncontacted] " "] [count [dict get $routing passes] "routing pass" "routing passes"] \
        [count [dict get $routing vias] via] [llength [dict get $result used]] \
        [expr {[dict get $result milliseconds] / 1000.0}]]
}

proc ::rocsyn::count {number singular {plural ""}} {
    if {$plural eq ""} {set plural ${singular}s}
    return "$number [expr {$number == 1 ? $singular : $plural}]"
}
