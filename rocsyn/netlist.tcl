package require Tcl 8.6

namespace eval ::rocsyn::netlist {
    variable kit ihp-sg13g2
    variable models {sg13_lv_nmos n sg13_lv_pmos p}
    variable required {w l ng m}
}

# KIT RC FILE

proc ::rocsyn::netlist::rcfile {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech xschem xschemrc]
    if {![file isfile $path]} {
        error "xschemrc of kit $kit not found: $path"
    }
    return $path
}

# SCHEMATIC TO NETLIST

proc ::rocsyn::netlist::xschem {schematic outfile} {
    variable kit

    set program [auto_execok xschem]
    if {$program eq ""} {
        error "xschem not found on PATH, cannot netlist $schematic"
    }
    if {![file isfile $schematic]} {
        error "schematic not found: $schematic"
    }
    set channel [open $schematic r]
    set first [::gets $channel]
    close $channel
    if {![string match "v \{xschem version=*" $first]} {
        error "not an xschem schematic: $schematic"
    }
    set rc [rcfile]

    # Parallel runs without a ~/.xschem folder can exit with no netlist.
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    set outfile [file normalize $outfile]
    file mkdir [file dirname $outfile]
    file delete -force $outfile

    set command [list {*}$program -n -s -q -x -r --rcfile $rc \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o [file dirname $outfile] -N [file tail $outfile] \
        [file normalize $schematic]]

    # The kit's xschemrc builds its library and model paths from PDK, so an
    # inherited PDK of another kit must not reach it.
    set inherited [info exists ::env(PDK)]
    if {$inherited} {
        set saved $::env(PDK)
    }
    set ::env(PDK) $kit

    # The kit's xschemrc also reads PWD, which a process not started from a
    # shell may lack.
    set had_pwd [info exists ::env(PWD)]
    if {!$had_pwd} {set ::env(PWD) [pwd]}
    set failed [catch {exec {*}$command < /dev/null 2>@1} output options]
    if {!$had_pwd} {unset ::env(PWD)}
    if {$inherited} {
        set ::env(PDK) $saved
    } else {
        unset ::env(PDK)
    }

    regsub {\n?child process exited abnormally$} $output "" output
    set lines [split [string trim $output] \n]
    if {$failed} {
        set status [lindex [dict get $options -errorcode] end]
        error "xschem failed on $schematic (status $status): [join [lrange $lines end-4 end] {; }]"
    }
    if {![file isfile $outfile]} {
        error "xschem wrote no netlist for $schematic (expected $outfile)"
    }

    # xschem exits 0 on skipped records and missing symbols, so its log is read
    foreach line $lines {
        if {[regexp {Symbol not found|SKIP RECORD|unable to open file|Tcl_AppInit\(\) error} $line]} {
            error "xschem could not netlist $schematic cleanly: $line"
        }
    }
    set channel [open $outfile r]
    set text [::read $channel]
    close $channel
    if {[regexp -line {^\*.*IS MISSING.*$} $text missing]} {
        error "netlist of $schematic has a missing symbol: [string trim $missing]"
    }
    if {![regexp -line -nocase {^\s*\.subckt\s} $text]} {
        error "netlist of $schematic has no .subckt: $outfile"
    }
    return $outfile
}

# NUMBERS

proc ::rocsyn::netlist::length_um {text} {
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([unpUNP]?)$} $text -> mantissa suffix]} {
        error "garbled number"
    }
    set mantissa [scan $mantissa %g]
    set scale [dict get {"" 1e6 u 1.0 n 1e-3 p 1e-6} [string tolower $suffix]]
    if {$mantissa * $scale <= 0} {
        error "non-positive value"
    }

    # Rounded to 1e-6 um so that 500n, 0.5u and 5e-07 give the same value
    set value [expr {double(round($mantissa * $scale * 1e6)) / 1e6}]
    if {$value == 0} {
        error "value below the 1e-6 um resolution"
    }
    return $value
}

proc ::rocsyn::netlist::count {text} {
    if {![regexp {^[0-9]+$} $text]} {
        error "garbled count"
    }
    set value [scan $text %d]
    if {$value < 1} {
        error "count below 1"
    }
    return $value
}

proc ::rocsyn::netlist::format_um {value} {
    return [format %.10g $value]u
}

# LOGICAL LINES

# Continuation lines are joined and comments dropped, except *.PININFO, which
# carries the port directions. Each entry is the line number where the
# logical line starts and its text.
proc ::rocsyn::netlist::logical_lines {file text} {
    set result {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim [string map {\r ""} $raw]]
        if {[string match -nocase {\*.pininfo*} $line]} {
            lappend result [list $number $line]
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s*;.*$} $line "" line
        regsub {\s\$.*$} $line "" line
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "$file:$number: continuation line with nothing to continue"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# READER

proc ::rocsyn::netlist::read {file {cell ""}} {
    if {![file isfile $file]} {
        error "netlist not found: $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set found 0
    set inside 0
    set names {}
    set devices {}
    foreach entry [logical_lines $file $text] {
        lassign $entry number line
        set where "$file:$number"
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]

        if {!$inside} {
            if {$keyword ne ".subckt"} {
                continue
            }
            if {[llength $words] < 2} {
                error "$where: .subckt without a name"
            }
            set name [lindex $words 1]
            if {$cell ne "" && $name ne $cell} {
                set inside -1
                continue
            }
            set found 1
            set inside 1
            set ports {}
            set directions {}
            foreach word [lrange $words 2 end] {
                if {[string tolower $word] eq "params:" || [string first = $word] >= 0} {
                    break
                }
                if {$word in $ports} {
                    error "$where: port $word appears twice in .subckt $name"
                }
                lappend ports $word
            }
            continue
        }

        if {$keyword eq ".ends"} {
            set inside [expr {$inside == 1 ? 2 : 0}]
            if {$inside == 2} {
                break
            }
            continue
        }
        if {$keyword eq ".subckt"} {
            error "$where: nested .subckt inside [expr {$inside == 1 ? $name : {another subckt}}]"
        }
        if {$inside < 0} {
            continue
        }
        if {$keyword eq "*.pininfo"} {
            foreach word [lrange $words 1 end] {
                if {![regexp {^(.+):([IiOoBb])$} $word -> port direction]} {
                    error "$where: garbled *.PININFO entry $word"
                }
                if {$port ni $ports} {
                    error "$where: *.PININFO names $port, which is not a port of $name"
                }
                if {[dict exists $directions $port]} {
                    error "$where: *.PININFO states $port twice"
                }
                dict set directions $port [string toupper $direction]
            }
            continue
        }
        lappend devices [device $where $words]
        set key [string tolower [dict get [lindex $devices end] name]]
        if {[dict exists $names $key]} {
            error "$where: duplicate device name [dict get [lindex $devices end] name] (first at line [dict get $names $key])"
        }
        dict set names $key $number
    }

    if {!$found} {
        if {$cell eq ""} {
            error "no .subckt in $file"
        }
        error "no .subckt $cell in $file"
    }
    if {$inside != 2} {
        error "$file: .subckt $name has no .ends"
    }
    set netlist [dict create name $name ports $ports devices $devices]
    if {[dict size $directions]} {
        set ordered {}
        foreach port $ports {
            if {![dict exists $directions $port]} {
                error "$file: port $port of $name has no direction in *.PININFO"
            }
            dict set ordered $port [dict get $directions $port]
        }
        dict set netlist directions $ordered

        # an input that reaches no device would be left without a shape to hold its pin
        set used {}
        foreach device $devices {
            foreach terminal {d g s} {dict set used [dict get $device $terminal] 1}
        }
        dict for {port direction} $ordered {
            if {$direction eq "I" && ![dict exists $used $port]} {
                error "$file: input port $port of $name reaches no gate, drain or source"
            }
        }
    }
    return $netlist
}

proc ::rocsyn::netlist::device {where words} {
    variable models
    variable required

    set inst [lindex $words 0]
    set kind [string toupper [string index $inst 0]]
    if {$kind ni {X M}} {
        error "$where: unsupported line: [join $words]"
    }
    set name $inst
    if {$kind eq "X" && [string length $inst] > 1} {
        set name [string range $inst 1 end]
    }

    set params {}
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "$where: device $name has a word after its parameters: $word"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 5} {
        error "$where: device $name needs four nets and a model, found: [join $positional]"
    }
    lassign $positional d g s b model
    set model [string tolower $model]
    if {![dict exists $models $model]} {
        error "$where: model $model of device $name is not accepted (only [join [dict keys $models] { and }])"
    }

    foreach key $required {
        if {![dict exists $params $key] || [dict get $params $key] eq ""} {
            error "$where: device $name has no $key="
        }
    }
    foreach key {w l} {
        if {[catch {length_um [dict get $params $key]} value]} {
            error "$where: device $name: $value in $key=[dict get $params $key]"
        }
        set size($key) $value
    }
    foreach key {ng m} {
        if {[catch {count [dict get $params $key]} value]} {
            error "$where: device $name: $value in $key=[dict get $params $key]"
        }
        set size($key) $value
    }

    return [dict create name $name inst $inst model $model type [dict get $models $model] \
        d $d g $g s $s b $b w $size(w) l $size(l) ng $size(ng) m $size(m)]
}

# WRITER

proc ::rocsyn::netlist::write {netlist file {header ""}} {
    foreach key {name ports devices} {
        if {![dict exists $netlist $key]} {
            error "netlist has no $key"
        }
    }
    set lines [list "* Generated by rocsyn::netlist::write"]
    foreach item $header {
        foreach line [split [string trimright $item \n] \n] {
            lappend lines [string trimright "* $line"]
        }
    }
    lappend lines [join [list .subckt [dict get $netlist name] {*}[dict get $netlist ports]]]
    if {[dict exists $netlist directions]} {
        set pins [lmap port [dict get $netlist ports] {
            if {![dict exists $netlist directions $port]} {
                error "port $port of [dict get $netlist name] has no direction"
            }
            string cat $port : [dict get $netlist directions $port]
        }]
        lappend lines [join [list *.PININFO {*}$pins]]
    }

    foreach device [dict get $netlist devices] {
        foreach key {name model d g s b w l ng m} {
            if {![dict exists $device $key]} {
                error "device [expr {[dict exists $device name] ? [dict get $device name] : {without a name}}] has no $key"
            }
        }
        set inst [expr {[dict exists $device inst] ? [dict get $device inst] : "X[dict get $device name]"}]
        lappend lines [join [list $inst \
            [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
            [dict get $device model] \
            w=[format_um [dict get $device w]] l=[format_um [dict get $device l]] \
            ng=[dict get $device ng] m=[dict get $device m]]]
    }
    lappend lines .ends

    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}
