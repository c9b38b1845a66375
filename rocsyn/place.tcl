namespace eval ::rocsyn::place {
    variable exhaustive_limit 16     ;# fingers; above this the search is greedy
    variable rails {VDD VSS}
    variable alternatives 24         ;# complete placements kept for the router
}

# FINGERS
# Every device becomes one or more fingers, each a transistor of one row with
# its gate net and its two diffusion nets. Devices wider than the row allows
# are folded into equal fingers on the grid.
proc ::rocsyn::place::fingers {netlist} {
    lassign [::rocsyn::tpl nmos_active] nlow nhigh
    lassign [::rocsyn::tpl pmos_active] plow phigh
    set widest [dict create \
        n [expr {[::rocsyn::nm $nhigh] - [::rocsyn::nm $nlow]}] \
        p [expr {[::rocsyn::nm $phigh] - [::rocsyn::nm $plow]}]]
    set grid [::rocsyn::geom grid]
    set narrowest [::rocsyn::geom contact_active_min]
    set result {}
    foreach device [dict get $netlist devices] {
        set type [dict get $device type]
        set total [::rocsyn::nm [expr {[dict get $device w]}]]
        set length [::rocsyn::nm [dict get $device l]]
        set ng [dict get $device ng]
        set copies [dict get $device m]
        set per_gate [expr {$total / $ng}]
        if {$per_gate * $ng != $total || $per_gate % $grid} {
            error "device [dict get $device name]: width [::rocsyn::um $total] um does not split into $ng fingers on the [::rocsyn::um $grid] um grid"
        }
        set folds [expr {($per_gate + [dict get $widest $type] - 1) / [dict get $widest $type]}]
        set widths [split_width $per_gate $folds $grid]
        foreach width $widths {
            if {$width > [dict get $widest $type]} {
                error "device [dict get $device name]: finger of [::rocsyn::um $width] um is wider than the [expr {$type eq "n" ? "NMOS" : "PMOS"}] row ([::rocsyn::um [dict get $widest $type]] um)"
            }
            if {$width < $narrowest} {
                error "device [dict get $device name]: finger of [::rocsyn::um $width] um is narrower than a contacted diffusion ([::rocsyn::um $narrowest] um)"
            }
        }
        set index 0
        for {set copy 0} {$copy < $copies} {incr copy} {
            for {set gate 0} {$gate < $ng} {incr gate} {
                foreach width $widths {
                    set id [dict get $device name]
                    if {$copies * $ng * [llength $widths] > 1} {append id .$index}
                    incr index
                    lappend result [dict create id $id device [dict get $device name] \
                        type $type gate [dict get $device g] \
                        nets [list [dict get $device d] [dict get $device s]] \
                        w $width l $length]
                }
            }
        }
    }
    return $result
}

proc ::rocsyn::place::split_width {total count grid} {
    set steps [expr {$total / $grid}]
    set base [expr {$steps / $count}]
    set extra [expr {$steps % $count}]
    set widths {}
    for {set i 0} {$i < $count} {incr i} {
        lappend widths [expr {($base + ($i < $extra ? 1 : 0)) * $grid}]
    }
    return $widths
}

# NET ROLES
# A net is private when it joins exactly two diffusion terminals and nothing
# else; such a junction is left without a contact.
proc ::rocsyn::place::private_nets {netlist fingers} {
    set count {}
    foreach finger $fingers {
        foreach net [dict get $finger nets] {dict incr count $net}
    }
    set gates {}
    foreach finger $fingers {dict set gates [dict get $finger gate] 1}
    set private {}
    dict for {net number} $count {
        if {$number == 2 && ![dict exists $gates $net]
                && [lsearch -exact [dict get $netlist ports] $net] < 0} {
            lappend private $net
        }
    }
    return [lsort $private]
}

# SEARCH
# Columns are built left to right. A column holds one gate net with at most one
# PMOS and one NMOS finger on it. A partial placement is dropped when the same
# fingers have been placed before with the same last fingers of each row at no
# greater width, stretch and routing density, and when it cannot beat the
# widest of the placements kept. The kept placements are ordered by width,
# stretch, routing density, estimated wiring and name order (see cost), so the
# result does not depend on the netlist's order. The wiring is not part of the
# test for repeated states, so the fourth key is not searched exhaustively.
proc ::rocsyn::place::place {netlist {style dense}} {
    variable exhaustive_limit
    variable context
    if {$style ni {dense relaxed paired}} {error "placement style must be dense, relaxed or paired, not '$style'"}
    set fingers [fingers $netlist]
    set fingers [lsort -command compare_fingers $fingers]
    set private [private_nets $netlist $fingers]
    set exhaustive [expr {[llength $fingers] <= $exhaustive_limit}]
    variable seen
    variable least
    array unset seen
    array unset least
    set context [dict create fingers $fingers private $private \
        poly [::rocsyn::geom poly_space] pad [::rocsyn::geom gate_pad] \
        ports [dict get $netlist ports] best {} bestcost {} nodes 0 \
        exhaustive $exhaustive kept {} style $style lone [expr {$style ne "paired"}]]

    search [dict create columns {} used {} xs {} last {p "" n ""} density 0 stretch 0]
    set kept [dict get $context kept]
    if {![llength $kept]} {error "placement found no column order"}
    set result {}
    foreach item $kept {
        lappend result [finish $netlist $fingers $private [lindex $item 1] [dict get $context nodes] $exhaustive]
    }
    set best [lindex $result 0]
    dict set best alternatives [lrange $result 1 end]
    return $best
}

proc ::rocsyn::place::compare_fingers {a b} {
    foreach key {type gate id} {
        set order [string compare [dict get $a $key] [dict get $b $key]]
        if {$order} {return $order}
    }
    return 0
}

proc ::rocsyn::place::search {state} {
    variable context
    variable seen
    dict incr context nodes
    set fingers [dict get $context fingers]
    set used [dict get $state used]
    set columns [dict get $state columns]

    if {[dict size $used] == [llength $fingers]} {
        keep $columns [cost $columns]
        return
    }

    if {[llength $columns]} {
        set bound [dict get $context bestcost]
        if {$bound ne "" && [lower_bound $state] > [lindex $bound 0]} return
        set key [state_key $state]
        set x [lindex [dict get $state xs] end]
        set density [dict get $state density]
        set stretch [dict get $state stretch]
        if {[info exists seen($key)]} {
            foreach item $seen($key) {
                lassign $item px pdensity pstretch
                if {$px <= $x && $pdensity <= $density && $pstretch <= $stretch} return
            }
        }
        lappend seen($key) [list $x $density $stretch]
    }

    set candidates [candidates $state]
    if {![dict get $context exhaustive]} {
        set candidates [lrange $candidates 0 0]
    }
    foreach candidate $candidates {
        lassign $candidate score column
        search [advance $state $column]
    }
}

# Nets of the fingers already placed that the fingers still to place need too:
# the wires that cross the cut before the next column.
proc ::rocsyn::place::open_nets {used} {
    variable context
    set fingers [dict get $context fingers]
    set private [dict get $context private]
    set before {}
    set after {}
    set index 0
    foreach finger $fingers {
        set nets [concat [list [dict get $finger gate]] [dict get $finger nets]]
        foreach net $nets {
            if {$net in {VDD VSS} || $net in $private} continue
            if {[dict exists $used $index]} {dict set before $net 1} else {dict set after $net 1}
        }
        incr index
    }
    set open 0
    foreach net [dict keys $before] {
        if {[dict exists $after $net]} {incr open}
    }
    return $open
}

# The best few complete placements are kept, so that the router can fall back
# on the next one. The bound prunes against the worst of them once the list
# is full.
proc ::rocsyn::place::keep {columns cost} {
    variable context
    variable alternatives
    set list [dict get $context kept]
    lappend list [list $cost $columns]
    set list [lsort -command {apply {{a b} {
        if {[::rocsyn::place::better [lindex $a 0] [lindex $b 0]]} {return -1}
        if {[::rocsyn::place::better [lindex $b 0] [lindex $a 0]]} {return 1}
        return 0
    }}} $list]
    set list [lrange $list 0 [expr {$alternatives - 1}]]
    dict set context kept $list
    dict set context best [lindex $list 0 1]
    dict set context bestcost [expr {[llength $list] < $alternatives ? "" : [lindex $list end 0]}]
}

# What the rest of the search depends on: the fingers used, the last finger
# of each row with its distance back from the last column and the room its
# column's contacts take on the right, how far the poly of the last two gate
# runs reaches past the last column, the last column's gate and whether
# that column holds a pad. The pad decides the next column's least pitch,
# and two states that differ only there must both be searched.
proc ::rocsyn::place::state_key {state} {
    set xs [dict get $state xs]
    set x [lindex $xs end]
    set columns [dict get $state columns]
    set key [list [lsort -integer [dict keys [dict get $state used]]]]
    foreach side {p n} {
        set last [dict get $state last $side]
        if {$last eq ""} {lappend key -; continue}
        lassign $last entry index
        lappend key [dict get $entry index] [dict get $entry right] [expr {$x - [lindex $xs $index]}] \
            [end_extra [lindex $columns $index] right]
    }
    lappend key {*}[reach_key $state]
    set count [llength $columns]
    set gate [dict get [lindex $columns end] gate]
    lappend key $gate [expr {$count == 1 || [dict get [lindex $columns end-1] gate] ne $gate}]
    return $key
}

# The poly reach of the last run and of the run before it, past the last
# column. A reach is left out where it cannot hold back any later column,
# because every later column stands at least the least pitch past the last
# finger of a row, so that states it does not tell apart are searched once.
proc ::rocsyn::place::reach_key {state} {
    variable context
    set xs [dict get $state xs]
    set x [lindex $xs end]
    set columns [dict get $state columns]
    set gate [dict get [lindex $columns end] gate]
    set poly [dict get $context poly]
    set pad [dict get $context pad]

    # fingers still to place
    set used [dict get $state used]
    set shortest {}
    set longest 0
    set open 0
    set index 0
    foreach finger [dict get $context fingers] {
        if {![dict exists $used $index]} {
            set side [dict get $finger type]
            set length [dict get $finger l]
            if {![dict exists $shortest $side] || $length < [dict get $shortest $side]} {
                dict set shortest $side $length
            }
            set longest [expr {max($longest, $length)}]
            if {[dict get $finger gate] eq $gate} {set open 1}
        }
        incr index
    }

    # least x of any later column
    set floor ""
    dict for {side length} $shortest {
        set last [dict get $state last $side]
        if {$last eq ""} {set floor -; break}
        lassign $last entry at
        set reach [expr {[lindex $xs $at] + [least_pitch [dict get $entry l] $length]}]
        set floor [expr {$floor eq "" ? $reach : min($floor, $reach)}]
    }

    lassign [reaches $state] current previous
    set result {}
    foreach reach [list $current [expr {$open ? $previous : ""}]] \
            half [list [expr {max($pad / 2, $longest / 2)}] [expr {$longest / 2}]] {
        if {$reach eq "" || ($floor ni {"" -} && $reach + $poly + $half <= $floor)} {
            lappend result -
        } else {
            lappend result [expr {$reach - $x}]
        }
    }
    return $result
}

# Least gate pitch in one row, of any junction kind
proc ::rocsyn::place::least_pitch {left right} {
    variable least
    if {![info exists least($left,$right)]} {
        set least($left,$right) [expr {min([::rocsyn::template::gate_pitch uncontacted $left $right 0],
            [::rocsyn::template::gate_pitch contacted $left $right],
            [::rocsyn::template::gate_pitch break $left $right])}]
    }
    return $least($left,$right)
}

# All next columns: a gate net, an unused finger of each row on it (or none),
# each in both orientations. Only the first unused finger of a kind with equal
# gate, nets and width is offered, to avoid searching mirror images.
proc ::rocsyn::place::candidates {state} {
    variable context
    set fingers [dict get $context fingers]
    set used [dict get $state used]
    set last [dict create p "" n ""]
    foreach side {p n} {
        set item [dict get $state last $side]
        if {$item ne ""} {dict set last $side [lindex $item 0]}
    }

    set choices [dict create]
    set seen {}
    set index 0
    foreach finger $fingers {
        if {![dict exists $used $index]} {
            set signature [list [dict get $finger type] [dict get $finger gate] \
                [lsort [dict get $finger nets]] [dict get $finger w] [dict get $finger l]]
            if {[lsearch -exact $seen $signature] < 0} {
                lappend seen $signature
                dict lappend choices [dict get $finger gate] [list [dict get $finger type] $index]
            }
        }
        incr index
    }

    # A private net is always a shared junction of neighbouring columns: once
    # a row ends on one, the next column must continue that row with its
    # partner.
    set private [dict get $context private]
    set index [llength [dict get $state columns]]
    set pending [dict create p "" n ""]
    foreach side {p n} {
        set item [dict get $state last $side]
        if {$item eq ""} continue
        lassign $item entry at
        set net [dict get $entry right]
        if {$net ni $private || [partner_placed $fingers $used $net [dict get $entry index]]} continue
        if {$at != $index - 1} {return {}}
        dict set pending $side $net
    }

    set lone [dict get $context lone]
    set result {}
    dict for {gate list} $choices {
        set pchoices {{}}
        set nchoices {{}}
        foreach item $list {
            lassign $item type index
            if {$type eq "p"} {lappend pchoices $index} else {lappend nchoices $index}
        }
        foreach pindex $pchoices {
            foreach nindex $nchoices {
                if {$pindex eq "" && $nindex eq ""} continue
                # A lone finger only where the gate net has no partner left
                # in the other row, or where it closes a private junction of
                # its own row (see widened below). The paired style keeps to
                # the first rule alone.
                set closing ""
                if {$pindex eq "" && [llength $pchoices] > 1} {
                    if {!$lone || [dict get $pending n] eq ""} continue
                    set closing n
                }
                if {$nindex eq "" && [llength $nchoices] > 1} {
                    if {!$lone || [dict get $pending p] eq ""} continue
                    set closing p
                }
                foreach porient [orientations $fingers $pindex [dict get $last p]] {
                    foreach norient [orientations $fingers $nindex [dict get $last n]] {
                        set column [dict create gate $gate \
                            p [entry $fingers $pindex $porient] \
                            n [entry $fingers $nindex $norient]]
                        if {![private_fits $column $pending $private]} continue
                        if {$closing ne "" && ![widened $state $column $closing $nchoices $pchoices $pending]} continue
                        set score [step_score $last $column]
                        lappend result [list $score $column]
                    }
                }
            }
        }
    }
    return [lsort -index 0 -integer $result]
}

# A lone finger that closes a private junction is offered only when every
# partner from the other row would widen that junction past its own pitch,
# so the search does not grow where pairing costs nothing.
proc ::rocsyn::place::widened {state column side nchoices pchoices pending} {
    variable context
    set fingers [dict get $context fingers]
    set private [dict get $context private]
    set other [expr {$side eq "p" ? "n" : "p"}]
    set partners [expr {$other eq "n" ? $nchoices : $pchoices}]
    set last [dict get $state last $other]
    set previous [expr {$last eq "" ? "" : [lindex $last 0]}]
    set before [dict get $state stretch]
    foreach index $partners {
        if {$index eq ""} continue
        foreach orient [orientations $fingers $index $previous] {
            set paired $column
            dict set paired $other [entry $fingers $index $orient]
            if {![private_fits $paired $pending $private]} continue
            if {[dict get [advance $state $paired] stretch] == $before} {return 0}
        }
    }
    return 1
}

proc ::rocsyn::place::partner_placed {fingers used net self} {
    set index 0
    foreach finger $fingers {
        if {$index != $self && $net in [dict get $finger nets]} {
            return [dict exists $used $index]
        }
        incr index
    }
    return 1
}

proc ::rocsyn::place::private_fits {column pending private} {
    foreach side {p n} {
        set entry [dict get $column $side]
        set net [dict get $pending $side]
        if {$net ne ""} {
            if {$entry eq "" || [dict get $entry left] ne $net} {return 0}
        } elseif {$entry ne "" && [dict get $entry left] in $private} {
            return 0
        }
    }
    return 1
}

# A finger that can continue the row's diffusion is only offered that way.
proc ::rocsyn::place::orientations {fingers index previous} {
    if {$index eq ""} {return {0}}
    set nets [dict get [lindex $fingers $index] nets]
    if {[lindex $nets 0] eq [lindex $nets 1]} {return {0}}
    if {$previous ne ""} {
        set joint [dict get $previous right]
        if {[lindex $nets 0] eq $joint} {return {0}}
        if {[lindex $nets 1] eq $joint} {return {1}}
    }
    return {0 1}
}

proc ::rocsyn::place::entry {fingers index orient} {
    if {$index eq ""} {return ""}
    set finger [lindex $fingers $index]
    set nets [dict get $finger nets]
    if {$orient} {set nets [lreverse $nets]}
    return [dict create index $index id [dict get $finger id] left [lindex $nets 0] \
        right [lindex $nets 1] w [dict get $finger w] l [dict get $finger l] \
        device [dict get $finger device] type [dict get $finger type]]
}

# a quick score that orders candidates so that shared diffusion comes first
proc ::rocsyn::place::step_score {last column} {
    set score 0
    foreach side {p n} {
        set entry [dict get $column $side]
        set previous [dict get $last $side]
        if {$entry eq ""} {incr score 1; continue}
        if {$previous eq ""} continue
        if {[dict get $previous right] ne [dict get $entry left]} {incr score 2}
    }
    return $score
}

# POSITIONS
# Gate centres from left to right; each constraint is a least distance to an
# earlier column.
proc ::rocsyn::place::advance {state column} {
    variable context
    set private [dict get $context private]
    set xs [dict get $state xs]
    set columns [dict get $state columns]
    set index [llength $columns]
    set pad [::rocsyn::geom gate_pad]
    set poly [::rocsyn::geom poly_space]
    set end [::rocsyn::geom diffusion_end]
    set half_break [expr {[::rocsyn::geom diffusion_break] / 2}]

    set x [expr {($pad + $poly) / 2}]
    set extra [end_extra $column left]
    foreach side {p n} {
        set entry [dict get $column $side]
        if {$entry eq ""} continue
        set x [expr {max($x, [dict get $entry l] / 2 + $end + [side_margin $side] + $extra)}]
    }
    # Neighbours on one gate net share a pad through a poly bridge, so a
    # column has a pad only when its gate differs from the one before.
    set haspad [expr {$index == 0 || [dict get [lindex $columns end] gate] ne [dict get $column gate]}]
    set padbefore [expr {$index > 0 && ($index == 1
        || [dict get [lindex $columns end-1] gate] ne [dict get [lindex $columns end] gate])}]
    # Every pad and gate line on the gate track keeps Gat.b from the poly of
    # the gate net before its own, which reaches back past any padless columns
    # to that net's pad. A pad clears the run that ends at the last column, and
    # a padless column the run before its own pad.
    lassign [reaches $state] last_run run_before
    set length [column_length $column]
    set neighbour [expr {$haspad ? $last_run : $run_before}]
    if {$neighbour ne ""} {
        set x [expr {max($x, $neighbour + $poly + [poly_half $length $haspad $pad left])}]
    }
    set pads [expr {$haspad + $padbefore}]
    set own {}
    foreach side {p n} {
        set entry [dict get $column $side]
        if {$entry eq ""} continue
        set previous [dict get $state last $side]
        if {$previous eq ""} continue
        lassign $previous pentry pindex
        set kind [junction_kind $pentry $entry [expr {$pindex == $index - 1}] $private]
        if {$kind eq "contacted" && [dict get $context style] ne "dense"} {set kind relaxed}
        set step [expr {[dict get $pentry w] != [dict get $entry w]}]
        set pitch [::rocsyn::template::gate_pitch $kind [dict get $pentry l] [dict get $entry l] $pads $step]
        if {$kind eq "break"} {
            incr pitch [expr {[end_extra [lindex $columns $pindex] right] + $extra}]
        }
        if {$kind eq "uncontacted"} {lappend own $pitch}
        set x [expr {max($x, [lindex $xs $pindex] + $pitch)}]
    }
    # a net on both rows between the same two columns goes straight through the middle
    if {$index > 0} {
        set before [lindex $columns end]
        if {[crossing_net $before $column $private] ne ""} {
            set pitch [::rocsyn::template::gate_pitch crossing \
                [column_length $before] [column_length $column]]
            set x [expr {max($x, [lindex $xs end] + $pitch)}]
        }
    }
    if {$index > 0} {
        dict set state density [expr {max([dict get $state density], [open_nets [dict get $state used]])}]
    }
    # how much wider than its own pitch each uncontacted junction is drawn
    foreach pitch $own {
        dict incr state stretch [expr {$x - [lindex $xs end] - $pitch}]
    }
    set edge [expr {$x + [poly_half $length $haspad $pad right]}]
    if {$haspad} {
        dict set state reach [list $edge $last_run]
    } else {
        dict set state reach [list [expr {max($last_run, $edge)}] $run_before]
    }
    dict lappend state xs $x
    dict lappend state columns $column
    foreach side {p n} {
        set entry [dict get $column $side]
        if {$entry ne ""} {
            dict set state last $side [list $entry $index]
            dict set state used [dict get $entry index] 1
        }
    }
    return $state
}

# Room between a diffusion end and the cell's side: half of Act.b, and for
# PMOS at least pSD.c, because Magic grows pSD around P+ diffusion by that
# much and it must not cross into a neighbour that has none there (a tap).
proc ::rocsyn::place::side_margin {side} {
    set half [expr {[::rocsyn::geom diffusion_break] / 2}]
    if {$side eq "p"} {return [expr {max($half, [::rocsyn::geom psd_enclosure])}]}
    return $half
}

proc ::rocsyn::place::right_edge {state} {
    set xs [dict get $state xs]
    set pad [::rocsyn::geom gate_pad]
    set poly [::rocsyn::geom poly_space]
    set end [::rocsyn::geom diffusion_end]
    set half_break [expr {[::rocsyn::geom diffusion_break] / 2}]
    set right [expr {max([lindex $xs end] + ($pad + $poly) / 2,
        [lindex [reaches $state] 0] + $poly - $poly / 2)}]
    foreach side {p n} {
        set last [dict get $state last $side]
        if {$last eq ""} continue
        lassign $last entry index
        set extra [end_extra [lindex [dict get $state columns] $index] right]
        set right [expr {max($right, [lindex $xs $index] + [dict get $entry l] / 2 + $end + [side_margin $side] + $extra)}]
    }
    return $right
}

proc ::rocsyn::place::positions {columns} {
    set state [dict create columns {} used {} xs {} last {p "" n ""} density 0 stretch 0]
    foreach column $columns {set state [advance $state $column]}
    return [list [dict get $state xs] [right_edge $state] [dict get $state stretch]]
}

# A net that ends both diffusion rows on the same side of a column runs
# straight up between its two contacts, so each contact moves out to keep the
# crossing clearance from the column's gate pad.
proc ::rocsyn::place::end_extra {column side} {
    set nets {}
    foreach row {p n} {
        set entry [dict get $column $row]
        if {$entry eq ""} {return 0}
        lappend nets [dict get $entry $side]
    }
    lassign $nets pnet nnet
    if {$pnet ne $nnet || $pnet in {VDD VSS}} {return 0}
    set reach [expr {[::rocsyn::geom contact_gap] / 2 + [column_length $column] / 2}]
    return [expr {max(0, [::rocsyn::geom crossing_clearance] - $reach)}]
}

# Reach of a column's poly on the gate track from its centre: the gate line,
# and the pad where the column has one.
proc ::rocsyn::place::poly_half {length padded pad side} {
    if {$side eq "left"} {
        set half [expr {$length / 2}]
        set padhalf [expr {$pad / 2}]
    } else {
        set half [expr {$length - $length / 2}]
        set padhalf [expr {$pad - $pad / 2}]
    }
    if {$padded} {set half [expr {max($half, $padhalf)}]}
    return $half
}

# A run is a column with a pad and the padless columns bridged to it. The
# result is the rightmost poly edge of the last run and of the run before it,
# "" where there is none.
proc ::rocsyn::place::poly_reach {columns xs} {
    set pad [::rocsyn::geom gate_pad]
    set reaches {}
    set reach ""
    for {set index [expr {[llength $columns] - 1}]} {$index >= 0} {incr index -1} {
        set column [lindex $columns $index]
        set padded [expr {$index == 0 || [dict get [lindex $columns $index-1] gate] ne [dict get $column gate]}]
        set edge [expr {[lindex $xs $index] + [poly_half [column_length $column] $padded $pad right]}]
        set reach [expr {$reach eq "" ? $edge : max($reach, $edge)}]
        if {$padded} {
            lappend reaches $reach
            set reach ""
            if {[llength $reaches] == 2} break
        }
    }
    lassign $reaches current previous
    return [list $current $previous]
}

# The reaches that advance keeps, or for a state made elsewhere those of its
# columns
proc ::rocsyn::place::reaches {state} {
    if {[dict exists $state reach]} {return [dict get $state reach]}
    return [poly_reach [dict get $state columns] [dict get $state xs]]
}

proc ::rocsyn::place::column_length {column} {
    set length 0
    foreach side {p n} {
        set entry [dict get $column $side]
        if {$entry ne ""} {set length [expr {max($length, [dict get $entry l])}]}
    }
    return $length
}

proc ::rocsyn::place::junction_kind {left right adjacent private} {
    if {[dict get $left right] ne [dict get $right left]} {return break}
    if {$adjacent && [lsearch -exact $private [dict get $left right]] >= 0} {return uncontacted}
    return contacted
}

proc ::rocsyn::place::crossing_net {left right private} {
    foreach side {p n} {
        if {[dict get $left $side] eq "" || [dict get $right $side] eq ""} {return ""}
    }
    set pnet [dict get $left p right]
    set nnet [dict get $left n right]
    if {$pnet ne $nnet} {return ""}
    if {[dict get $right p left] ne $pnet || [dict get $right n left] ne $nnet} {return ""}
    if {[lsearch -exact {VDD VSS} $pnet] >= 0} {return ""}
    return $pnet
}

# COST
# Width in whole sites first, then the stretch of the uncontacted junctions,
# then the routing density (the most nets whose spans cross one vertical cut,
# which is what the few free tracks must carry), then the summed net spans,
# then the name order.
proc ::rocsyn::place::cost {columns} {
    variable context
    lassign [positions $columns] xs right stretch
    set site [::rocsyn::nm [::rocsyn::tpl site_width]]
    set width [expr {($right + $site - 1) / $site * $site}]
    set private [dict get $context private]
    set spans {}
    set index 0
    foreach column $columns {
        set x [lindex $xs $index]
        set points [list [dict get $column gate] $x]
        set reach [expr {[::rocsyn::geom contact_gap] / 2}]
        foreach side {p n} {
            set entry [dict get $column $side]
            if {$entry ne ""} {
                lappend points [dict get $entry left] [expr {$x - $reach}] \
                    [dict get $entry right] [expr {$x + $reach}]
            }
        }
        foreach {net point} $points {
            if {$net in {VDD VSS} || $net in $private} continue
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $point)}] [expr {max($high, $point)}]]
            } else {
                dict set spans $net [list $point $point]
            }
        }
        incr index
    }
    set wire 0
    set cuts {}
    dict for {net span} $spans {
        incr wire [expr {[lindex $span 1] - [lindex $span 0]}]
        lappend cuts {*}$span
    }
    set density 0
    foreach cut [lsort -integer -unique $cuts] {
        set count 0
        dict for {net span} $spans {
            if {[lindex $span 0] <= $cut && [lindex $span 1] > $cut} {incr count}
        }
        set density [expr {max($density, $count)}]
    }
    set key {}
    foreach column $columns {
        foreach side {p n} {
            set entry [dict get $column $side]
            lappend key [expr {$entry eq "" ? "-" : "[dict get $entry id]/[dict get $entry left]"}]
        }
    }
    return [list $width $stretch $density $wire [join $key " "]]
}

proc ::rocsyn::place::better {a b} {
    foreach x [lrange $a 0 3] y [lrange $b 0 3] {
        if {$x != $y} {return [expr {$x < $y}]}
    }
    return [expr {[string compare [lindex $a 4] [lindex $b 4]] < 0}]
}

# Width so far, or in each row the fingers still to come at the least pitch
# that row allows (Gat.b and no pad between), whichever is wider, rounded up
# to whole sites as the final cost is. Lone fingers can stand a few grid
# steps apart in different rows, so only the pitch within one row bounds.
proc ::rocsyn::place::lower_bound {state} {
    variable context
    set used [dict get $state used]
    set counts {p 0 n 0}
    set shortest {}
    set index 0
    foreach finger [dict get $context fingers] {
        if {![dict exists $used $index]} {
            set side [dict get $finger type]
            dict incr counts $side
            set length [dict get $finger l]
            if {![dict exists $shortest $side] || $length < [dict get $shortest $side]} {
                dict set shortest $side $length
            }
        }
        incr index
    }
    set poly [::rocsyn::geom poly_space]
    set end [::rocsyn::geom diffusion_end]
    set estimate [right_edge $state]
    foreach side {p n} {
        set count [dict get $counts $side]
        if {!$count} continue
        set length [dict get $shortest $side]
        set last [dict get $state last $side]
        set pitch [expr {$length + $poly}]
        set reach [expr {$length / 2 + $end + [side_margin $side]}]
        if {$last eq ""} {
            set far [expr {$reach + ($count - 1) * $pitch}]
        } else {
            lassign $last entry at
            set pitch [expr {min($pitch, ([dict get $entry l] + $length) / 2 + $poly)}]
            set far [expr {[lindex [dict get $state xs] $at] + $count * $pitch}]
        }
        set estimate [expr {max($estimate, $far + $reach)}]
    }
    set site [::rocsyn::nm [::rocsyn::tpl site_width]]
    return [expr {($estimate + $site - 1) / $site * $site}]
}

# RESULT
proc ::rocsyn::place::finish {netlist fingers private columns nodes exhaustive} {
    variable context
    lassign [positions $columns] xs right stretch
    set site [::rocsyn::nm [::rocsyn::tpl site_width]]
    set natural $right
    set width [expr {($natural + $site - 1) / $site * $site}]
    set grid [::rocsyn::geom grid]
    set shift [expr {($width - $natural) / 2 / $grid * $grid}]
    set placed {}
    set index 0
    set previous ""
    foreach column $columns {
        dict set column x [expr {[lindex $xs $index] + $shift}]
        dict set column pad [expr {[dict get $column gate] ne $previous}]
        set previous [dict get $column gate]
        lappend placed $column
        incr index
    }

    # junctions and diffusion trails of each row
    set junctions {}
    set trails {}
    foreach side {p n} {
        set trail {}
        set previous ""
        set pindex -1
        set index 0
        foreach column $placed {
            set entry [dict get $column $side]
            if {$entry eq ""} {incr index; continue}
            set x [dict get $column x]
            if {$previous eq ""} {
                lappend junctions [dict create row $side net [dict get $entry left] \
                    kind end x0 "" x1 $x left "" right [dict get $entry id] \
                    extra [end_extra $column left]]
            } else {
                set kind [junction_kind $previous $entry [expr {$pindex == $index - 1}] $private]
                set px [dict get [lindex $placed $pindex] x]
                if {$kind eq "break"} {
                    lappend junctions [dict create row $side net [dict get $previous right] \
                        kind end x0 $px x1 "" left [dict get $previous id] right "" \
                        extra [end_extra [lindex $placed $pindex] right]]
                    lappend junctions [dict create row $side net [dict get $entry left] \
                        kind end x0 "" x1 $x left "" right [dict get $entry id] \
                        extra [end_extra $column left]]
                    lappend trails [list $side $trail]
                    set trail {}
                } else {
                    lappend junctions [dict create row $side net [dict get $entry left] \
                        kind $kind x0 $px x1 $x left [dict get $previous id] right [dict get $entry id] \
                        extra 0]
                }
            }
            lappend trail [dict get $entry id]
            set previous $entry
            set pindex $index
            incr index
        }
        if {$previous ne ""} {
            set px [dict get [lindex $placed $pindex] x]
            lappend junctions [dict create row $side net [dict get $previous right] \
                kind end x0 $px x1 "" left [dict get $previous id] right "" \
                extra [end_extra [lindex $placed $pindex] right]]
            lappend trails [list $side $trail]
        }
    }

    set uncontacted {}
    foreach junction $junctions {
        if {[dict get $junction kind] eq "uncontacted"} {lappend uncontacted [dict get $junction net]}
    }
    return [dict create cell [dict get $netlist name] ports [dict get $netlist ports] \
        columns $placed junctions $junctions trails $trails width $width \
        style [dict get $context style] \
        private $private uncontacted [lsort $uncontacted] stretch $stretch nodes $nodes \
        exhaustive $exhaustive fingers [llength $fingers] fingerlist $fingers]
}

# Gate pitch each row asks for at a junction, for reports and tests
proc ::rocsyn::place::junction_pitch {placement net} {
    set result {}
    foreach junction [dict get $placement junctions] {
        if {[dict get $junction net] ne $net || [dict get $junction kind] eq "end"} continue
        lappend result [expr {[dict get $junction x1] - [dict get $junction x0]}]
    }
    return $result
}
