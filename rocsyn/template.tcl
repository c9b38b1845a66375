namespace eval ::rocsyn::template {
    variable values {}
    variable name ""
    variable geometry {}
    variable required {
        track_pitch tracks site_name site_width symmetry macro_symmetry rail_layer rail_width
        nwell_y nwell_over psd_over nmos_active pmos_active gate_track
        m2_pitch m2_offset m2_across pin_layer pin_tracks tap_pitch
    }
}

# Lengths are handled as integer nanometres from here on, so that the 5 nm
# grid is exact and comparisons never meet a rounding error.
proc ::rocsyn::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc ::rocsyn::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "" || $text eq "-"} {return 0}
    return $text
}

proc ::rocsyn::tpl {key} {
    variable template::values
    if {![dict exists $values $key]} {
        error "template value '$key' is not set (is a template loaded?)"
    }
    return [dict get $values $key]
}

# TEMPLATE LOADING
proc ::rocsyn::template::load {template args} {
    variable values
    variable name
    set dir [file join $::rocsyn::root templates]
    foreach {option value} $args {
        switch -- $option {
            -dir {set dir $value}
            default {error "rocsyn::template load: unknown option $option"}
        }
    }
    set path [file join $dir $template.tcl]
    if {![file readable $path]} {
        error "template '$template' not found at $path"
    }
    set read [read_file $path]
    check_values $read
    variable folder
    set saved [list $values $name [expr {[info exists folder] ? $folder : ""}]]
    set values $read
    set name $template
    set folder $dir
    if {[catch {check} message options]} {
        lassign $saved values name folder
        if {$name ne ""} {derive}
        return -options $options "template '$template' rejected: $message"
    }
    return $template
}

# A template file holds "value NAME VALUE" lines, and may start with
# "inherit NAME" to take the values of another template of the project.
proc ::rocsyn::template::read_file {path {depth 0}} {
    if {$depth > 4} {error "template file $path: inherit nests too deep"}
    set reader [interp create -safe]
    $reader eval {set ::values {}; set ::parent ""}
    $reader eval {proc value {key text} {dict set ::values $key $text}}
    $reader eval {proc inherit {name} {
        if {[dict size $::values] || $::parent ne ""} {error "inherit must come first, and once"}
        set ::parent $name
    }}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "template file $path: $message"
    }
    set result [$reader eval {set ::values}]
    set parent [$reader eval {set ::parent}]
    interp delete $reader
    if {$parent ne ""} {
        set base [file join $::rocsyn::root templates $parent.tcl]
        if {![file readable $base]} {error "template file $path: inherited template '$parent' not found at $base"}
        set result [dict merge [read_file $base [expr {$depth + 1}]] $result]
    }
    return $result
}

proc ::rocsyn::template::check_values {read} {
    variable required
    foreach key $required {
        if {![dict exists $read $key]} {error "template lacks value '$key'"}
    }
    foreach key {track_pitch rail_width nwell_y nwell_over psd_over site_width m2_pitch m2_offset tap_pitch} {
        if {![string is double -strict [dict get $read $key]]} {
            error "template value '$key' is not a number: [dict get $read $key]"
        }
    }
    foreach key {tracks gate_track pin_tracks m2_across} {
        if {![string is integer -strict [dict get $read $key]]} {
            error "template value '$key' is not an integer: [dict get $read $key]"
        }
    }
    foreach key {nmos_active pmos_active} {
        set pair [dict get $read $key]
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            error "template value '$key' must be two numbers: $pair"
        }
    }
}

# CHECK AGAINST THE RULE TABLE
# Each clause is: rule names, the left side, the relation, the right side, and
# a few words. Both sides are in nanometres.
proc ::rocsyn::template::check {} {
    variable geometry
    set geometry {}
    derive
    set failures {}
    foreach clause [clauses] {
        lassign $clause rules left relation right words
        if {![expr "$left $relation $right"]} {
            lappend failures "[join $rules {, }]: $words ([::rocsyn::um $left] [opposite $relation] [::rocsyn::um $right] um)"
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    return {}
}

proc ::rocsyn::template::opposite {relation} {
    return [dict get {>= < <= > < >= > <= == != != ==} $relation]
}

proc ::rocsyn::template::r {key} {
    return [::rocsyn::nm [::rocsyn::rule $key]]
}

proc ::rocsyn::template::v {key} {
    return [::rocsyn::nm [::rocsyn::tpl $key]]
}

proc ::rocsyn::template::clauses {} {
    set pitch [v track_pitch]
    set height [expr {[::rocsyn::tpl tracks] * $pitch}]
    set rail [v rail_width]
    lassign [::rocsyn::tpl nmos_active] nlow nhigh
    lassign [::rocsyn::tpl pmos_active] plow phigh
    set nlow [::rocsyn::nm $nlow]; set nhigh [::rocsyn::nm $nhigh]
    set plow [::rocsyn::nm $plow]; set phigh [::rocsyn::nm $phigh]
    set well [v nwell_y]
    set welltop [expr {$height + [v nwell_over]}]
    set psdtop [expr {$height + [v psd_over]}]
    set gatey [expr {[::rocsyn::tpl gate_track] * $pitch}]
    set landing [::rocsyn::geom via_m1_across]
    set pad [::rocsyn::geom gate_pad]
    set padmetal [::rocsyn::geom gate_pad_m1_height]
    set grid [r grid]
    set lastrack [expr {([::rocsyn::tpl tracks] - 1) * $pitch}]

    return [list \
        [list {grid} [expr {$pitch % $grid}] == 0 "track pitch on the grid"] \
        [list {grid} [expr {[v site_width] % $grid}] == 0 "site width on the grid"] \
        [list {M1.a} $rail >= [r M1_a] "rail width"] \
        [list {M1.e} $rail < [::rocsyn::nm [::rocsyn::rule M1_e_w]] "rail width below the wide-metal threshold"] \
        [list {M1.a M1.b} $pitch >= [expr {[r M1_a] + [r M1_b]}] "track pitch"] \
        [list {M1.b V1.c} [expr {$pitch - $landing / 2 - $rail / 2}] >= [r M1_b] "Via1 landing on the first inner track to the rail"] \
        [list {M1.b V1.c} [expr {$pitch - $landing}] >= [r M1_b] "Via1 landings on adjacent tracks"] \
        [list {Gat.c Gat.b} [expr {2 * $nlow}] >= [expr {2 * [r Gat_c] + [r Gat_b]}] "NMOS active to the VSS edge"] \
        [list {Gat.c Gat.b} [expr {2 * ($height - $phigh)}] >= [expr {2 * [r Gat_c] + [r Gat_b]}] "PMOS active to the VDD edge"] \
        [list {Act.a Cnt.a Cnt.c} [expr {$nhigh - $nlow}] >= [expr {[r Cnt_a] + 2 * [r Cnt_c]}] "NMOS active span holds a contact"] \
        [list {Act.a Cnt.a Cnt.c} [expr {$phigh - $plow}] >= [expr {[r Cnt_a] + 2 * [r Cnt_c]}] "PMOS active span holds a contact"] \
        [list {NW.d} [expr {$well - $nhigh}] >= [r NW_d] "NWell edge to NMOS active"] \
        [list {NW.c} [expr {$plow - $well}] >= [r NW_c] "NWell edge to PMOS active"] \
        [list {NW.c} [expr {$welltop - $phigh}] >= [r NW_c] "NWell past the VDD edge"] \
        [list {NW.a} [expr {$welltop - $well}] >= [r NW_a] "NWell width"] \
        [list {pSD.c} [expr {$plow - $well}] >= [r pSD_c] "pSD edge to PMOS active"] \
        [list {pSD.i} [expr {$plow - $well}] >= [r pSD_i] "pSD edge to PFET gate"] \
        [list {pSD.i} [expr {$psdtop - $phigh}] >= [r pSD_i] "pSD past the VDD edge"] \
        [list {pSD.j} [expr {$well - $nhigh}] >= [r pSD_j] "pSD edge to NFET gate"] \
        [list {pSD.d} [expr {$well - $nhigh}] >= [r pSD_d] "pSD edge to NMOS active"] \
        [list {Cnt.e} [expr {$gatey - [r Cnt_a] / 2 - $nhigh}] >= [r Cnt_e] "gate contact to NMOS active"] \
        [list {Cnt.e} [expr {$plow - $gatey - [r Cnt_a] / 2}] >= [r Cnt_e] "gate contact to PMOS active"] \
        [list {Gat.d} [expr {$gatey - $pad / 2 - $nhigh}] >= [r Gat_d] "gate pad to NMOS active"] \
        [list {Gat.d} [expr {$plow - $gatey - $pad / 2}] >= [r Gat_d] "gate pad to PMOS active"] \
        [list {M1.b} [expr {$gatey - $padmetal / 2 - ($gatey - $pitch) - $landing / 2}] >= [r M1_b] "gate pad metal to a Via1 landing on the next track"] \
        [list {M1.b} [expr {[::rocsyn::geom ndiff_contact_y] + [r Cnt_a] / 2 + [r M1_c] + [r M1_b]}] <= [expr {2 * $pitch - $landing / 2}] "NMOS contact metal to a landing on track 2"] \
        [list {M1.b} [expr {[::rocsyn::geom pdiff_contact_y] - [r Cnt_a] / 2 - [r M1_c] - [r M1_b]}] >= [expr {$lastrack - $pitch + $landing / 2}] "PMOS contact metal to a landing on track 5"] \
        [list {M1.b M1.c} [expr {[::rocsyn::geom ndiff_contact_y] - [r Cnt_a] / 2 - [r M1_c] - $rail / 2}] >= [r M1_b] "NMOS signal contact metal to the VSS rail"] \
        [list {M1.b M1.c} [expr {$height - $rail / 2 - [::rocsyn::geom pdiff_contact_y] - [r Cnt_a] / 2 - [r M1_c]}] >= [r M1_b] "PMOS signal contact metal to the VDD rail"] \
        [list {Mn.a Mn.b} [v m2_pitch] >= [expr {[r Mn_a] + [r Mn_b]}] "Metal2 track pitch"] \
        [list {grid} [expr {[v site_width] % [v m2_pitch]}] == 0 "site width a multiple of the Metal2 pitch"] \
        [list {LU.a} [expr {[v tap_pitch] / 2}] <= [::rocsyn::nm [::rocsyn::rule LU_a]] "half the tap pitch within the latch-up distance"] \
    ]
}

# DERIVED GEOMETRY
# Every derived length is kept with the rule keys it was computed from, and a
# lookup marks those keys as used by the cell under synthesis.
proc ::rocsyn::template::derive {} {
    variable geometry
    set geometry {}
    set pitch [v track_pitch]
    lassign [::rocsyn::tpl nmos_active] nlow nhigh
    lassign [::rocsyn::tpl pmos_active] plow phigh

    put grid            {grid}                 [r grid]
    put contact         {Cnt_a}                [r Cnt_a]
    put contact_space   {Cnt_a Cnt_b}          [expr {[r Cnt_a] + [r Cnt_b]}]
    put contact_gap     {Cnt_a Cnt_f}          [expr {[r Cnt_a] + 2 * [r Cnt_f]}]
    put diffusion_end   {Cnt_a Cnt_c Cnt_f Act_c} [expr {max([r Cnt_f] + [r Cnt_a] + [r Cnt_c], [r Act_c])}]
    put diffusion_break {Act_b}                [r Act_b]
    put poly_space      {Gat_b}                [r Gat_b]
    put poly_width      {Gat_a}                [r Gat_a]
    put end_cap         {Gat_c}                [r Gat_c]
    put gate_pad        {Cnt_a Cnt_d}          [expr {[r Cnt_a] + 2 * [r Cnt_d]}]
    put gate_pad_m1_height {Cnt_a M1_c1}       [expr {[r Cnt_a] + 2 * [r M1_c1]}]
    put gate_pad_m1_width  {Cnt_a M1_c}        [expr {[r Cnt_a] + 2 * [r M1_c]}]
    put m1_width        {M1_a}                 [r M1_a]
    put m1_space        {M1_b}                 [r M1_b]
    put m1_area         {M1_d}                 [expr {int(round([::rocsyn::rule M1_d] * 1e6))}]
    put m1_endcap       {M1_c1}                [r M1_c1]
    put via             {V1_a}                 [r V1_a]
    put via_space       {V1_b}                 [r V1_b]
    put via_m1_along    {V1_a V1_c1}           [expr {[r V1_a] + 2 * [r V1_c1]}]
    put via_m1_across   {V1_a V1_c}            [expr {[r V1_a] + 2 * [r V1_c]}]
    put via_m2_across   {V1_a M2_c Mn_a}       [expr {max([r V1_a] + 2 * [r M2_c], [r Mn_a])}]
    put via_m2_along    {V1_a M2_c1}           [expr {[r V1_a] + 2 * [r M2_c1]}]
    put m2_width        {Mn_a V1_a M2_c}       [expr {max([r Mn_a], [r V1_a] + 2 * [r M2_c])}]
    put m2_space        {Mn_b}                 [r Mn_b]
    put m2_area         {M2_d}                 [expr {int(round([::rocsyn::rule M2_d] * 1e6))}]
    put active_min      {Act_a}                [r Act_a]
    put active_extension {Act_c}               [r Act_c]
    put step_gap        {Act_c Gat_d}          [expr {[r Act_c] + [r Gat_d]}]
    put psd_enclosure   {pSD_c}                [r pSD_c]
    put active_area     {Act_d}                [expr {int(round([::rocsyn::rule Act_d] * 1e6))}]
    put contact_active_min {Cnt_a Cnt_c}       [expr {[r Cnt_a] + 2 * [r Cnt_c]}]

    # contact rows sit at the outer edge of each active, next to the rails
    put ndiff_contact_y {Cnt_a Cnt_c}          [expr {[::rocsyn::nm $nlow] + [r Cnt_c] + [r Cnt_a] / 2}]
    put pdiff_contact_y {Cnt_a Cnt_c}          [expr {[::rocsyn::nm $phigh] - [r Cnt_c] - [r Cnt_a] / 2}]

    # a wire through the middle beside a gate pad
    put crossing_clearance {Cnt_a M1_c M1_b M1_a} \
        [expr {[r Cnt_a] / 2 + [r M1_c] + [r M1_b] + [r M1_a] / 2}]

    # tap cell
    put tap_well_enclosure {NW_e}              [r NW_e]
    put tap_substrate_space {NW_f}             [r NW_f]
    put tap_well_top    {pSD_d1}               [expr {[::rocsyn::tpl tracks] * $pitch - [v psd_over] - [r pSD_d1]}]
    put latchup_distance {LU_a}                [::rocsyn::nm [::rocsyn::rule LU_a]]
    set site [v site_width]
    set natural [expr {2 * [r NW_e] + [r Cnt_a] + 2 * [r Cnt_c]}]
    put tap_width       {NW_e Cnt_a Cnt_c}     [expr {($natural + $site - 1) / $site * $site}]
}

proc ::rocsyn::template::put {name keys value} {
    variable geometry
    dict set geometry $name [list $value $keys]
}

proc ::rocsyn::geom {name} {
    variable template::geometry
    if {![dict exists $geometry $name]} {
        error "derived length '$name' is unknown (is a template loaded?)"
    }
    lassign [dict get $geometry $name] value keys
    foreach key $keys {::rocsyn::rule $key}
    return $value
}

proc ::rocsyn::geom_sources {name} {
    variable template::geometry
    return [lindex [dict get $geometry $name] 1]
}

# Pitches between neighbouring gate centres in one diffusion row, for gate
# lengths left and right. Kinds: contacted, crossing (a contacted junction
# whose net runs straight through the middle to the other row), relaxed (a
# contacted junction given the crossing pitch whatever its net), uncontacted,
# and break (two separate diffusions).
proc ::rocsyn::template::gate_pitch {kind left right {pads 2} {step 0}} {
    set half [expr {($left + $right) / 2}]
    switch -- $kind {
        contacted {
            return [expr {$half + [::rocsyn::geom contact_gap]}]
        }
        relaxed {
            # every contacted junction wide enough for a wire through the middle
            return [gate_pitch crossing $left $right]
        }
        crossing {
            set clearance [expr {2 * [::rocsyn::geom crossing_clearance]}]
            return [expr {max($half + [::rocsyn::geom contact_gap], $clearance)}]
        }
        uncontacted {
            # Gat.b alone, or with the gate pads beside the junction
            set space [::rocsyn::geom poly_space]
            set pad [::rocsyn::geom gate_pad]
            switch -- $pads {
                0 {set pitch [expr {$half + $space}]}
                1 {set pitch [expr {$pad / 2 + $space + max($left, $right) / 2}]}
                2 {set pitch [expr {$pad + $space}]}
                default {error "pads beside a junction must be 0, 1 or 2"}
            }
            # a width step needs Act.c from the wider gate and Gat.d to the
            # narrower gate's end
            if {$step} {
                set pitch [expr {max($pitch, $half + [::rocsyn::geom step_gap])}]
            }
            return $pitch
        }
        break {
            return [expr {$half + 2 * [::rocsyn::geom diffusion_end] + [::rocsyn::geom diffusion_break]}]
        }
    }
    error "unknown junction kind '$kind'"
}

proc ::rocsyn::template::values {} {
    variable values
    return $values
}

proc ::rocsyn::template::loaded {} {
    variable name
    return $name
}

proc ::rocsyn::template::folder {} {
    variable folder
    return $folder
}
