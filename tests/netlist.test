package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[file exists [file join $root rocsyn pkgIndex.tcl]]} {
    lappend auto_path [file join $root rocsyn]
    package require rocsyn
} else {
    source [file join $root rocsyn netlist.tcl]
}

set cases [file join $root tests cases netlist]
set work [file join $root build tests netlist]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc device_named {netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

proc nets_of {device} {
    return [list [dict get $device type] [dict get $device g] [dict get $device d] [dict get $device s] [dict get $device b]]
}

# Runs body with PATH holding only the given folder, then restores PATH.
proc with_path {folder body} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    unset -nocomplain ::auto_execs
    set failed [catch {uplevel 1 $body} result options]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    return -options $options $result
}

proc stub {name body} {
    set folder [file join $::work $name]
    file mkdir $folder
    set path [file join $folder xschem]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# TSPC_MDFF FROM ITS SCHEMATIC

set tspc_spice [file join $work tspc_mdff.spice]

test netlist-xschem-1 {xschem netlists tspc_mdff and returns the file} -body {
    set start [clock milliseconds]
    set result [rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] $tspc_spice]
    puts "xschem netlist of tspc_mdff: [expr {[clock milliseconds] - $start}] ms"
    list [expr {$result eq [file normalize $tspc_spice]}] [file isfile $tspc_spice]
} -result {1 1}

test netlist-xschem-2 {tspc_mdff ports in schematic order} -body {
    set tspc [rocsyn::netlist::read $tspc_spice]
    list [dict get $tspc name] [dict get $tspc ports] [dict get $tspc directions]
} -result {tspc_mdff {D CLK Q VDD VSS} {D I CLK I Q O VDD B VSS B}}

test netlist-xschem-3 {tspc_mdff has the eleven devices of the merged design} -body {
    set tspc [rocsyn::netlist::read $tspc_spice]
    lmap device [dict get $tspc devices] {dict get $device name}
} -result {MPS1 MP1 MPS2 MN1 MN2 MNS1 MP2 MNS2 MN3 MPO MNO}

test netlist-xschem-4 {every tspc_mdff device has its type, gate, drain, source and bulk} -body {
    set tspc [rocsyn::netlist::read $tspc_spice]
    set wrong {}
    foreach {name expected} {
        MPS1 {p CLK y2 VDD VDD}  MP1 {p D n1 y2 VDD}   MPS2 {p CLK y1 n1 VDD}
        MN1  {n D y1 VSS VSS}    MN2 {n y1 y2 n3 VSS}  MNS1 {n CLK n3 VSS VSS}
        MP2  {p y2 qb VDD VDD}   MNS2 {n CLK qb n2 VSS} MN3 {n y2 n2 n3 VSS}
        MPO  {p qb Q VDD VDD}    MNO {n qb Q VSS VSS}
    } {
        set found [nets_of [device_named $tspc $name]]
        if {$found ne $expected} {
            lappend wrong $name $found
        }
    }
    set wrong
} -result {}

test netlist-xschem-5 {tspc_mdff sizes in um} -body {
    set tspc [rocsyn::netlist::read $tspc_spice]
    lmap device [dict get $tspc devices] {
        list [dict get $device name] [dict get $device w] [dict get $device l] [dict get $device ng] [dict get $device m]
    }
} -result {{MPS1 0.5 0.13 1 1} {MP1 0.5 0.13 1 1} {MPS2 0.5 0.13 1 1} {MN1 0.3 0.13 1 1} {MN2 0.5 0.13 1 1} {MNS1 0.5 0.13 1 1} {MP2 0.5 0.13 1 1} {MNS2 0.5 0.13 1 1} {MN3 0.5 0.13 1 1} {MPO 0.74 0.13 1 1} {MNO 0.5 0.13 1 1}}

test netlist-xschem-6 {inner nets keep their names} -body {
    set tspc [rocsyn::netlist::read $tspc_spice]
    set nets {}
    foreach device [dict get $tspc devices] {
        lappend nets {*}[lrange [nets_of $device] 1 end]
    }
    lmap net {y1 y2 n1 n2 n3 qb} {expr {$net in $nets}}
} -result {1 1 1 1 1 1}

test netlist-xschem-7 {instance keeps the X prefix, model and type} -body {
    set device [device_named [rocsyn::netlist::read $tspc_spice] MPS2]
    list [dict get $device inst] [dict get $device model] [dict get $device type]
} -result {XMPS2 sg13_lv_pmos p}

test netlist-xschem-8 {tap is an empty subcircuit with VDD and VSS} -body {
    set file [rocsyn::netlist::xschem [file join $root xschem tap.sch] [file join $work tap.spice]]
    set tap [rocsyn::netlist::read $file]
    list [dict get $tap name] [dict get $tap ports] [dict get $tap directions] [dict get $tap devices]
} -result {tap {VDD VSS} {VDD B VSS B} {}}

test netlist-xschem-9 {an inherited PDK of another kit does not reach xschem and is restored} -body {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) nokit
    set failed [catch {rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] [file join $work inherited.spice]} result]
    set after $::env(PDK)
    if {$saved eq ""} {unset ::env(PDK)} else {set ::env(PDK) $saved}
    list $failed $after [llength [dict get [rocsyn::netlist::read [file join $work inherited.spice]] devices]]
} -result {0 nokit 11}

test netlist-xschem-9.1 {a process without PWD still netlists, and PWD stays unset} -body {
    set saved [expr {[info exists ::env(PWD)] ? $::env(PWD) : ""}]
    unset -nocomplain ::env(PWD)
    set failed [catch {rocsyn::netlist::xschem [file join $root xschem tap.sch] [file join $work no_pwd.spice]} result]
    set after [info exists ::env(PWD)]
    if {$saved ne ""} {set ::env(PWD) $saved}
    list $failed $after
} -result {0 0}

# XSCHEM ERRORS

test netlist-xschem-10 {missing schematic is named} -body {
    rocsyn::netlist::xschem [file join $work absent.sch] [file join $work absent.spice]
} -returnCodes error -match glob -result {schematic not found: *absent.sch}

test netlist-xschem-11 {empty file is not a schematic} -body {
    rocsyn::netlist::xschem [case empty.sch] [file join $work empty.spice]
} -returnCodes error -match glob -result {not an xschem schematic: *empty.sch}

test netlist-xschem-12 {a garbled record fails although xschem exits 0} -body {
    rocsyn::netlist::xschem [case garbled.sch] [file join $work garbled.spice]
} -returnCodes error -match glob -result {xschem could not netlist *garbled.sch cleanly: SKIP RECORD}

test netlist-xschem-13 {a missing symbol fails although xschem exits 0} -body {
    rocsyn::netlist::xschem [case missing_symbol.sch] [file join $work missing_symbol.spice]
} -returnCodes error -match glob -result {xschem could not netlist *missing_symbol.sch cleanly: *Symbol not found*nosuch_nmos.sym}

test netlist-xschem-14 {xschem absent from PATH} -body {
    file mkdir [file join $work empty_path]
    with_path [file join $work empty_path] {
        rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] [file join $work nopath.spice]
    }
} -returnCodes error -match glob -result {xschem not found on PATH, cannot netlist *tspc_mdff.sch}

test netlist-xschem-15 {xschem that exits 0 without a netlist} -body {
    with_path [stub silent {exit 0}] {
        rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] [file join $work silent.spice]
    }
} -returnCodes error -match glob -result {xschem wrote no netlist for *tspc_mdff.sch (expected *silent.spice)}

test netlist-xschem-16 {a stale netlist is removed before the run} -setup {
    set stale [file join $work stale.spice]
    rocsyn::netlist::write [rocsyn::netlist::read [case continued.spice]] $stale
} -body {
    with_path [stub silent {exit 0}] {
        rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] $stale
    }
} -returnCodes error -match glob -result {xschem wrote no netlist for *tspc_mdff.sch*}

test netlist-xschem-17 {xschem that exits 1} -body {
    with_path [stub failing {echo "load_schematic(): unable to open file" >&2; exit 1}] {
        rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] [file join $work failing.spice]
    }
} -returnCodes error -match glob -result {xschem failed on *tspc_mdff.sch (status 1): load_schematic(): unable to open file}

test netlist-xschem-18 {kit without an xschemrc} -setup {
    set saved $rocsyn::netlist::kit
    set rocsyn::netlist::kit nokit
} -body {
    rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] [file join $work nokit.spice]
} -cleanup {
    set rocsyn::netlist::kit $saved
} -returnCodes error -match glob -result {xschemrc of kit nokit not found: *nokit/libs.tech/xschem/xschemrc}

test netlist-xschem-19 {PDK_ROOT unset} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    rocsyn::netlist::xschem [file join $root xschem tspc_mdff.sch] [file join $work noroot.spice]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# HAND-WRITTEN NETLIST

test netlist-read-1 {continuation lines, SI suffixes and keyword case} -body {
    set pair [rocsyn::netlist::read [case continued.spice]]
    list [dict get $pair name] [dict get $pair ports] [dict exists $pair directions] [lmap device [dict get $pair devices] {
        list [dict get $device name] [dict get $device inst] [dict get $device model] [dict get $device type] \
            [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
            [dict get $device w] [dict get $device l] [dict get $device ng] [dict get $device m]
    }]
} -result {inv_pair {A Y VDD VSS} 0 {{MPA XMPA sg13_lv_pmos p mid A VDD VDD 1.1 0.13 1 1} {MNA XMNA sg13_lv_nmos n mid A VSS VSS 0.68 0.13 1 1} {MPB MPB sg13_lv_pmos p Y mid VDD VDD 0.74 0.13 2 1} {MNB MNB sg13_lv_nmos n Y mid VSS VSS 0.5 0.13 1 3}}}

test netlist-read-2 {a named subckt after the first, directions over two PININFO lines} -body {
    set second [rocsyn::netlist::read [case continued.spice] second]
    list [dict get $second name] [dict get $second ports] [dict get $second directions] [llength [dict get $second devices]]
} -result {second {IN OUT VDD VSS} {IN I OUT O VDD B VSS B} 2}

test netlist-read-3 {the smallest width at 1e-6 um resolution} -body {
    rocsyn::netlist::read [case tiny_width.spice]
} -returnCodes error -match glob -result {*tiny_width.spice:3: device MN2: value below the 1e-6 um resolution in w=0.4p}

# READER ERRORS

test netlist-read-4 {missing file} -body {
    rocsyn::netlist::read [file join $work absent.spice]
} -returnCodes error -match glob -result {netlist not found: *absent.spice}

test netlist-read-5 {no subckt} -body {
    rocsyn::netlist::read [case no_subckt.spice]
} -returnCodes error -match glob -result {no .subckt in *no_subckt.spice}

test netlist-read-6 {named subckt absent} -body {
    rocsyn::netlist::read [case continued.spice] absent_cell
} -returnCodes error -match glob -result {no .subckt absent_cell in *continued.spice}

test netlist-read-7 {missing parameter} -body {
    rocsyn::netlist::read [case missing_param.spice]
} -returnCodes error -match glob -result {*missing_param.spice:3: device MP1 has no w=}

test netlist-read-8 {garbled number} -body {
    rocsyn::netlist::read [case garbled_number.spice]
} -returnCodes error -match glob -result {*garbled_number.spice:2: device MN1: garbled number in w=0,3u}

test netlist-read-9 {garbled count} -body {
    rocsyn::netlist::read [case garbled_count.spice]
} -returnCodes error -match glob -result {*garbled_count.spice:2: device MN1: garbled count in ng=1.5}

test netlist-read-10 {zero width} -body {
    rocsyn::netlist::read [case zero_width.spice]
} -returnCodes error -match glob -result {*zero_width.spice:2: device MN1: non-positive value in w=0u}

test netlist-read-11 {zero multiplier} -body {
    rocsyn::netlist::read [case zero_count.spice]
} -returnCodes error -match glob -result {*zero_count.spice:2: device MN1: count below 1 in m=0}

test netlist-read-12 {duplicate device name across X and M forms} -body {
    rocsyn::netlist::read [case duplicate.spice]
} -returnCodes error -match glob -result {*duplicate.spice:4: duplicate device name MN1 (first at line 2)}

test netlist-read-13 {model other than the two lv devices, named with the netlist and its line} -body {
    rocsyn::netlist::read [case bad_model.spice]
} -returnCodes error -result "[case bad_model.spice]:2: model sg13_hv_nmos of device MN1 is not accepted (only sg13_lv_nmos and sg13_lv_pmos)"

test netlist-read-13.1 {a foreign model in synthesis names the schematic and quotes the line of its netlist, not a file that the failed run removed} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [file join $work foreign_model]
    file delete -force $out
} -body {
    catch {rocsyn::synth foreign_model -library [case library.tcl] -out $out} message
    list [string map [list $cases/ ""] $message] [file exists $out]
} -result {{rocsyn::synth foreign_model: line 5 of the netlist of ../synth/foreign_model.sch (XMN Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1): model sg13_hv_nmos of device MN is not accepted (only sg13_lv_nmos and sg13_lv_pmos)} 0}

test netlist-read-13.6 {bin/rocsyn prints the error of a batch run once on stderr, and its traceback only to stdout} -setup {
    set out [file join $work foreign_model_batch]
    file delete -force $out
    set script [join [list "rocsyn::rules load" "rocsyn::template load dense" \
        [list rocsyn::synth foreign_model -library [case library.tcl] -out $out]] \n]
} -body {
    set failed [catch {exec [file join $root bin rocsyn] -c $script 2>[file join $work batch.err] >[file join $work batch.out]}]
    set handle [open [file join $work batch.err]]
    set errors [read $handle]
    close $handle
    set handle [open [file join $work batch.out]]
    set output [read $handle]
    close $handle
    list $failed [string map [list $cases/ ""] $errors] [regexp -line {^rocsyn: traceback of the error$} $output] \
        [regexp {while executing} $errors]
} -result {1 {rocsyn: rocsyn::synth foreign_model: line 5 of the netlist of ../synth/foreign_model.sch (XMN Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1): model sg13_hv_nmos of device MN is not accepted (only sg13_lv_nmos and sg13_lv_pmos)
} 1 0}

test netlist-read-13.2 {an input port that reaches no device is refused, naming the port} -body {
    rocsyn::netlist::read [case unused_input.spice]
} -returnCodes error -result "[case unused_input.spice]: input port C of cell reaches no gate, drain or source"

test netlist-read-13.3 {an input port that reaches only the bulk of a device is refused} -body {
    rocsyn::netlist::read [case bulk_input.spice]
} -returnCodes error -result "[case bulk_input.spice]: input port C of cell reaches no gate, drain or source"

test netlist-read-13.4 {an input port that reaches a source only is accepted} -body {
    dict get [rocsyn::netlist::read [case pass_input.spice]] directions
} -result {D I G I Y O VDD B VSS B}

test netlist-read-13.5 {synthesis refuses an unused input before placement, naming the port and the schematic} -setup {
    rocsyn::rules load
    rocsyn::template load dense
    set out [file join $work unused_input]
    file delete -force $out
} -body {
    catch {rocsyn::synth unused_input -library [case library.tcl] -out $out} message
    list [string map [list $cases/ ""] $message] [file exists $out]
} -result {{rocsyn::synth unused_input: netlist of unused_input.sch: input port C of unused_input reaches no gate, drain or source} 0}

test netlist-read-14 {three nets} -body {
    rocsyn::netlist::read [case three_nets.spice]
} -returnCodes error -match glob -result {*three_nets.spice:2: device MN1 needs four nets and a model*}

test netlist-read-15 {five nets} -body {
    rocsyn::netlist::read [case five_nets.spice]
} -returnCodes error -match glob -result {*five_nets.spice:2: device MN1 needs four nets and a model*}

test netlist-read-16 {element other than a transistor} -body {
    rocsyn::netlist::read [case unsupported.spice]
} -returnCodes error -match glob -result {*unsupported.spice:3: unsupported line: R1 Y VSS 1k}

test netlist-read-17 {subckt without ends} -body {
    rocsyn::netlist::read [case no_ends.spice]
} -returnCodes error -match glob -result {*no_ends.spice: .subckt cell has no .ends}

test netlist-read-18 {nested subckt} -body {
    rocsyn::netlist::read [case nested.spice]
} -returnCodes error -match glob -result {*nested.spice:2: nested .subckt inside cell}

test netlist-read-19 {continuation line at the top} -body {
    rocsyn::netlist::read [case leading_continuation.spice]
} -returnCodes error -match glob -result {*leading_continuation.spice:1: continuation line with nothing to continue}

test netlist-read-20 {port named twice} -body {
    rocsyn::netlist::read [case duplicate_port.spice]
} -returnCodes error -match glob -result {*duplicate_port.spice:1: port A appears twice in .subckt cell}

test netlist-read-21 {PININFO names a port the subckt lacks} -body {
    rocsyn::netlist::read [case pininfo_unknown_port.spice]
} -returnCodes error -match glob -result {*pininfo_unknown_port.spice:2: \*.PININFO names Z, which is not a port of cell}

test netlist-read-22 {garbled PININFO direction} -body {
    rocsyn::netlist::read [case pininfo_garbled.spice]
} -returnCodes error -match glob -result {*pininfo_garbled.spice:2: garbled \*.PININFO entry Y:X}

test netlist-read-23 {PININFO without every port} -body {
    rocsyn::netlist::read [case pininfo_incomplete.spice]
} -returnCodes error -match glob -result {*pininfo_incomplete.spice: port VSS of cell has no direction in \*.PININFO}

test netlist-read-24 {PININFO states a port twice} -body {
    rocsyn::netlist::read [case pininfo_twice.spice]
} -returnCodes error -match glob -result {*pininfo_twice.spice:3: \*.PININFO states Y twice}

# WRITER

test netlist-write-1 {round trip of the xschem netlist} -body {
    set tspc [rocsyn::netlist::read $tspc_spice]
    set copy [file join $work tspc_mdff_copy.spice]
    rocsyn::netlist::write $tspc $copy
    expr {[rocsyn::netlist::read $copy] eq $tspc}
} -result 1

test netlist-write-2 {round trip of the hand-written netlist} -body {
    set pair [rocsyn::netlist::read [case continued.spice]]
    set copy [file join $work inv_pair_copy.spice]
    rocsyn::netlist::write $pair $copy
    expr {[rocsyn::netlist::read $copy] eq $pair}
} -result 1

test netlist-write-3 {header lines become comments after the generator line, directions are kept} -body {
    set file [rocsyn::netlist::write [rocsyn::netlist::read [case continued.spice] second] \
        [file join $work header.spice] [list "LVS reference of second" "drive 2: XMN1 XMP1"]]
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set text
} -result {* Generated by rocsyn::netlist::write
* LVS reference of second
* drive 2: XMN1 XMP1
.subckt second IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
XMN1 OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 OUT IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
}

test netlist-write-4 {scaled widths survive the round trip} -body {
    set tspc [rocsyn::netlist::read $tspc_spice]
    set devices {}
    foreach device [dict get $tspc devices] {
        if {[dict get $device name] in {MPO MNO}} {
            dict set device w [expr {[dict get $device w] * 3}]
        }
        lappend devices $device
    }
    dict set tspc devices $devices
    set copy [file join $work tspc_mdff_drive3.spice]
    rocsyn::netlist::write $tspc $copy
    set again [rocsyn::netlist::read $copy]
    list [dict get [device_named $again MPO] w] [dict get [device_named $again MNO] w] [dict get [device_named $again MP2] w]
} -result {2.22 1.5 0.5}

test netlist-write-5 {device without a width} -body {
    set pair [rocsyn::netlist::read [case continued.spice] second]
    set devices [dict get $pair devices]
    lset devices 1 [dict remove [lindex $devices 1] w]
    dict set pair devices $devices
    rocsyn::netlist::write $pair [file join $work no_width.spice]
} -returnCodes error -result {device MP1 has no w}

test netlist-write-6 {direction missing for a port} -body {
    set second [rocsyn::netlist::read [case continued.spice] second]
    dict unset second directions OUT
    rocsyn::netlist::write $second [file join $work no_direction.spice]
} -returnCodes error -result {port OUT of second has no direction}

cleanupTests
