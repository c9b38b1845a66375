# TAP PITCH ON WIDE ROWS
# div16's rows hold only their end taps, so the pitch of `tapcell` is shown
# on a floorplan of eight rows 93 um wide, with the same command as route.tcl.
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $build/lef/rocsyn_dense.lef
read_liberty $build/lib/rocsyn_dense_tt.lib
read_verilog block/div16/div16.v
link_design div16
initialize_floorplan -site DenseSite -die_area {0 0 100 30} -core_area {3.36 2.94 96.48 26.46}
tapcell -distance 15 -tapcell_master tap -endcap_master tap

set taps {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] ne "tap"} continue
    set box [$inst getBBox]
    dict lappend taps [expr {[$box yMin] / 1000.0}] [expr {[$box xMin] / 1000.0}]
}
dict for {y xs} $taps {
    set xs [lsort -real $xs]
    set pitches [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {format %.2f [expr {$b - $a}]}]
    puts "row at y = $y um: taps at $xs, pitches $pitches"
}
