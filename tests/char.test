package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rocsyn]
package require rocsyn
source [file join $root tests helpers.tcl]

set work [file join $root build tests char]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases char]

# inv_1 and the tap drawn by the synthesiser, and inv_1 extracted by signoff,
# as the views use them
set cells [file join $work cells]
exec [file join $root bin rocsyn] -c "rocsyn::rules load; rocsyn::template load dense; \
    set rocsyn::progress 0; rocsyn::synth inv_1 -out [list $cells]; rocsyn::synth tap -out [list $cells]" >/dev/null 2>@1
exec sh -c "cd [list $root] && signoff extract signoff/cell.toml -D cell=inv_1 \
    -D build=build/tests/char/cells --to build/tests/char/cells/extracted \
    --out build/tests/char/cells/signoff inv_1" >/dev/null 2>@1
set extracted [file join $cells extracted inv_1.spice]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# BISECTION
# The boundary of the stand-in trial is 0.3: it passes at 0.3 and above.
proc above {limit counter value} {
    incr ::$counter
    return [expr {$value >= $limit}]
}
proc below {limit counter value} {
    incr ::$counter
    return [expr {$value <= $limit}]
}

test char-bisect-1.1 {passing bound above the failing one: the last pass lies within a step of the boundary} -body {
    set ::trials 0
    set found [rocsyn::char::bisect {above 0.3 trials} 1.0 0.0 10 probe]
    list [expr {$found >= 0.3 && $found - 0.3 <= 1.0 / 1024}] $::trials
} -result {1 12}

test char-bisect-1.2 {passing bound below the failing one} -body {
    set ::trials 0
    set found [rocsyn::char::bisect {below 0.3 trials} 0.0 1.0 10 probe]
    list [expr {$found <= 0.3 && 0.3 - $found <= 1.0 / 1024}] $::trials
} -result {1 12}

test char-bisect-1.3 {a boundary just past the resolution of the step count leaves the bound} -body {
    # 1/16 is the step of four steps; the boundary sits just inside the first step
    set ::trials 0
    list [rocsyn::char::bisect {above 0.999 trials} 1.0 0.0 4 probe] $::trials
} -result {1.0 6}

test char-bisect-1.4 {both bounds pass} -body {
    set ::trials 0
    catch {rocsyn::char::bisect {above -1 trials} 1.0 0.0 10 "setup of D"} message
    set message
} -result {setup of D: the trial passes at both bounds (1.0 and 0.0)}

test char-bisect-1.5 {both bounds fail} -body {
    set ::trials 0
    catch {rocsyn::char::bisect {above 2 trials} 1.0 0.0 10 "setup of D"} message
    set message
} -result {setup of D: the trial fails at both bounds (1.0 and 0.0)}

test char-bisect-1.6 {bounds given the wrong way round} -body {
    set ::trials 0
    catch {rocsyn::char::bisect {above 0.3 trials} 0.0 1.0 10 "hold of D"} message
    set message
} -result {hold of D: the trial passes at 1.0 and fails at 0.0, the other way round}

test char-bisect-1.7 {the step count: 1 and 40 are taken, 0 and 41 are refused} -body {
    set ::trials 0
    set result {}
    foreach steps {1 40 0 41 ten} {
        lappend result [catch {rocsyn::char::bisect {above 0.3 trials} 1.0 0.0 $steps probe}]
    }
    set result
} -result {0 0 1 1 1}

# SWEEP
# A trial that passes at 0.6 and above, fails between 0.5 and 0.6 and passes
# again between 0.1 and 0.5, as a late data edge can.
proc island {counter value} {
    incr ::$counter
    return [expr {$value >= 0.6 || ($value <= 0.5 && $value > 0.1)}]
}

test char-sweep-1.1 {the sweep finds the first failure from the passing side, where a bisection lands on the far one} -body {
    set ::trials 0
    set swept [rocsyn::char::sweep {island trials} 1.0 0.0 20 10 probe]
    set bisected [rocsyn::char::bisect {island trials} 1.0 0.0 10 probe]
    list [expr {abs($swept - 0.6) <= 0.05 / 1024}] [expr {abs($bisected - 0.1) <= 1.0 / 1024}]
} -result {1 1}

test char-sweep-1.2 {sweep and bisection take a fixed count of trials} -body {
    set ::trials 0
    rocsyn::char::sweep {island trials} 1.0 0.0 20 10 probe
    set ::trials
} -result 20

test char-sweep-1.3 {bounds in the other order} -body {
    set ::trials 0
    format %.4f [rocsyn::char::sweep {below 0.3 trials} 0.0 1.0 10 10 probe]
} -result 0.3000

test char-sweep-1.4 {a trial that passes at every point} -body {
    set ::trials 0
    catch {rocsyn::char::sweep {above -1 trials} 1.0 0.0 10 10 "setup of D rise"} message
    set message
} -result {setup of D rise: the trial passes at every point from 1.0 to 0.0}

test char-sweep-1.5 {a trial that fails at its passing bound} -body {
    set ::trials 0
    catch {rocsyn::char::sweep {above 2 trials} 1.0 0.0 10 10 "hold of D fall"} message
    set message
} -result {hold of D fall: the trial fails at its passing bound 1.0}

test char-sweep-1.6 {the point count: 2 and 200 are taken, 1 and 201 are refused} -body {
    set ::trials 0
    lmap points {2 200 1 201} {catch {rocsyn::char::sweep {above 0.3 trials} 1.0 0.0 $points 4 probe}}
} -result {0 0 1 1}

# WAVEFORMS
test char-wave-1.1 {full ramps at the given times} -body {
    rocsyn::char::wave 0 {{1e-9 1e-10} {2e-9 1e-10}} 1.2
} -result {0 0.0 1e-09 0.0 1.1e-09 1.2 2e-09 1.2 2.1e-09 0.0}

test char-wave-1.2 {a ramp that starts before the last has ended turns back from the level reached} -body {
    rocsyn::char::wave 0 {{1e-9 1e-10} {1.05e-9 1e-10}} 1.2
} -match regexp -result {^0 0.0 1e-09 0.0 1.05e-09 0.600000+\d* 1.1e-09 0.0$}

test char-wave-1.3 {a waveform that starts high} -body {
    rocsyn::char::wave 1 {{1e-9 1e-10}} 1.08
} -result {0 1.08 1e-09 1.08 1.1e-09 0.0}

test char-wave-1.4 {ramps out of order} -body {
    catch {rocsyn::char::wave 0 {{1e-9 1e-10} {1e-9 1e-10}} 1.2} message
    set message
} -result {waveform ramps out of order at 1e-09 s}

test char-wave-1.5 {the 20 to 80 % time of a full ramp is the slew} -body {
    set full [rocsyn::char::ramp 30e-12]
    format %.4g [expr {0.6 * $full}]
} -result 3e-11

# LOGIC
test char-logic-1.1 {every input state, the last input changing fastest} -body {
    rocsyn::char::states {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test char-logic-1.2 {Liberty when strings of states} -body {
    lmap state [rocsyn::char::states {CLK D}] {rocsyn::char::when $state}
} -result {!CLK&!D !CLK&D CLK&!D CLK&D}

# HELD-STATE READING
# Ten windows of mean power, with the output at 0 V throughout unless a test
# says otherwise; the tolerance is 2 % and three windows confirm a reading.
proc reading {powers args} {
    set count [llength $powers]
    set options [dict merge [list -lows [lrepeat $count 0] -highs [lrepeat $count 0] -stored 0 -vdd 1.2] $args]
    return [rocsyn::char::held_reading $powers [dict get $options -lows] [dict get $options -highs] \
        [dict get $options -stored] [dict get $options -vdd] Q "tspc_mdff leakage in state CLK&!D&!Q at tt"]
}

test char-held-1.1 {the tolerance and the count of confirming windows} -body {
    list $rocsyn::char::tolerance $rocsyn::char::following
} -result {0.02 3}

test char-held-1.2 {a settled power after the edge currents is read at its first window} -body {
    reading {8e-10 4e-10 2e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10}
} -result {3 1e-10}

test char-held-1.3 {a power that still falls at the first windows is read where it stops falling} -body {
    reading {5e-10 3e-10 2e-10 1.5e-10 1.2e-10 1.1e-10 1.09e-10 1.08e-10 1.08e-10 1.08e-10}
} -result {5 1.1e-10}

test char-held-1.4 {a power that rises again as a held node droops is read before the rise} -body {
    reading {4e-10 2e-10 1e-10 1.01e-10 1.5e-10 3e-10 6e-10 1.2e-9 2.4e-9 4.8e-9}
} -result {2 1e-10}

test char-held-1.5 {a power that never stops falling fails} -body {
    reading {8e-10 4e-10 2e-10 1e-10 5e-11 2.5e-11 1.25e-11 6.25e-12 3.1e-12 1.6e-12}
} -returnCodes error -result {tspc_mdff leakage in state CLK&!D&!Q at tt: the power has not stopped falling in a window with 3 more after it up to 1024 ns after the inputs stop}

test char-held-1.6 {a power that stops falling only in the last three windows fails} -body {
    reading {8e-10 4e-10 2e-10 1e-10 5e-11 2.5e-11 1.25e-11 1e-11 1e-11 1e-11}
} -returnCodes error -match glob -result {*: the power has not stopped falling in a window with 3 more after it*}

test char-held-1.7 {a fall just inside the tolerance keeps the reading, one just past it moves the reading on} -body {
    list [reading {1e-10 1e-10 0.9801e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10}] \
        [reading {1e-10 1e-10 0.9799e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10}]
} -result {{0 1e-10} {2 0.9799e-10}}

test char-held-1.8 {of two flat stretches the first is read, whichever is lower} -body {
    list [reading {1e-10 1e-10 1e-10 1e-10 1e-10 2e-10 2e-10 2e-10 2e-10 2e-10}] \
        [reading {2e-10 2e-10 2e-10 2e-10 2e-10 1e-10 1e-10 1e-10 1e-10 1e-10}]
} -result {{0 1e-10} {0 2e-10}}

test char-held-1.9 {a window at or below zero is never read} -body {
    list [reading {-1e-10 0 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10}] \
        [catch {reading {-1e-10 0 -1e-10 0 -1e-10 0 -1e-10 0 -1e-10 0}}]
} -result {{2 1e-10} 1}

test char-held-1.10 {a stored 1 just inside and just past 10 % of the supply at the last confirming window} -body {
    set lows {1.08 1.08 1.08 1.08 0.5 0 0 0 0 0}
    set highs [lrepeat 10 1.08]
    set powers {1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10}
    set inside [reading $powers -stored 1 -vdd 1.08 -lows [lreplace $lows 3 3 0.9721] -highs $highs]
    catch {reading $powers -stored 1 -vdd 1.08 -lows [lreplace $lows 3 3 0.9719] -highs $highs} past
    list $inside $past
} -result {{0 1e-10} {tspc_mdff leakage in state CLK&!D&!Q at tt: Q left its rail of 1.08 V by 0.108 V (8 to 16 ns after the inputs stop) before the end of the windows that confirm the reading}}

test char-held-1.11 {a stored 0 that overshoots either rail by more than 10 % fails} -body {
    set powers {1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10}
    set zeros [lrepeat 10 0]
    list [catch {reading $powers -highs [lreplace $zeros 1 1 0.1201]}] [catch {reading $powers -lows [lreplace $zeros 2 2 -0.1201]}] \
        [reading $powers -highs [lreplace $zeros 1 1 0.1199] -lows [lreplace $zeros 2 2 -0.1199]]
} -result {1 1 {0 1e-10}}

test char-held-1.12 {the output leaving its rail while the power still falls fails} -body {
    reading {8e-10 4e-10 2e-10 1e-10 5e-11 2.5e-11 1.25e-11 6.25e-12 3.1e-12 1.6e-12} -highs {0 0 0 0 0 0.6 1.2 1.2 1.2 1.2}
} -returnCodes error -result {tspc_mdff leakage in state CLK&!D&!Q at tt: Q left its rail of 0 V by 0.600 V (32 to 64 ns after the inputs stop) while the power still fell}

test char-held-1.13 {a garbled level and lists of unequal length fail} -body {
    set powers {1e-10 1e-10 1e-10 1e-10 1e-10}
    catch {reading $powers -lows {0 0 0 0 x}} garbled
    catch {reading $powers -highs {0 0 0 0}} short
    list $garbled $short
} -result {{tspc_mdff leakage in state CLK&!D&!Q at tt: 'x' is not a number} {tspc_mdff leakage in state CLK&!D&!Q at tt: 5 power windows, 5 least and 4 greatest levels of Q}}

test char-held-1.14 {extra corners leave the waveform as it was} -body {
    rocsyn::char::with_breaks {0 0 1e-9 0 1.1e-9 1.2} {0.5e-9 1e-9 1.05e-9 2e-9}
} -result {0 0 5e-10 0 1e-09 0 1.05e-09 0.6 1.1e-09 1.2 2e-09 1.2}

# CORNERS
test char-corners-1.1 {the corners of a limits file, with comments and other tables} -body {
    rocsyn::char::corners [file join $cases corners.toml]
} -result {{name tt process tt vdd 1.2 temp 25} {name ss process ss vdd 1.08 temp 125}}

test char-corners-1.2 {the locked limits give tt and ss} -body {
    lmap corner [rocsyn::char::corners [file join $root signoff rocsyn.limits.toml]] {dict get $corner name}
} -result {tt ss}

test char-corners-1.3 {a missing file} -body {
    catch {rocsyn::char::corners [file join $work none.toml]} message
    set message
} -match glob -result {corner list */none.toml not found}

test char-corners-1.4 {a corner without its supply} -body {
    set path [write_file [file join $work no_vdd.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\n"]
    catch {rocsyn::char::corners $path} message
    set message
} -match glob -result {*: a corner has no vdd}

test char-corners-1.5 {a garbled supply} -body {
    set path [write_file [file join $work garbled_vdd.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1,2\ntemp = 25\n"]
    catch {rocsyn::char::corners $path} message
    set message
} -match glob -result {*: corner tt has vdd '1,2'}

test char-corners-1.6 {a process the kit's corner library does not name} -body {
    set path [write_file [file join $work process.toml] "\[\[corner\]\]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 25\n"]
    catch {rocsyn::char::corners $path} message
    set message
} -match glob -result {*: corner x has process 'nokit'}

test char-corners-1.7 {an unparsed line inside a corner} -body {
    set path [write_file [file join $work unparsed.toml] "\[\[corner\]\]\nname = \"tt\"\nvdd 1.2\n"]
    catch {rocsyn::char::corners $path} message
    set message
} -match glob -result {*unparsed.toml:3: unparsed line in a corner: vdd 1.2}

test char-corners-1.8 {a file without corners} -body {
    set path [write_file [file join $work none_listed.toml] "kind = \"cells\"\n"]
    catch {rocsyn::char::corners $path} message
    set message
} -match glob -result {*has no \[\[corner\]\]}

# SESSION AGAINST A STAND-IN
# The stand-in echoes the markers and prints only the values it is given.
set inverter [dict create name inv_1 kind row logic {comb {Y {!A}}} ports {A Y VDD VSS} \
    directions {A I Y O VDD B VSS B} area 4.2336 extracted $extracted layout [file join $cells gds inv_1.gds]]

proc with_fake {values script} {
    set saved $rocsyn::char::ngspice
    set rocsyn::char::ngspice [file join $::cases fake_ngspice]
    set ::env(FAKE_VALUES) $values
    try {
        uplevel 1 $script
    } finally {
        set rocsyn::char::ngspice $saved
        unset ::env(FAKE_VALUES)
    }
}

test char-session-1.1 {a measurement that ngspice does not produce fails the cell and leaves no results} -setup {
    set folder [file join $work missing_value]
    write_file [file join $folder inv_1.txt] "old results\n"
} -body {
    with_fake {} {
        catch {rocsyn::char::corner tt {process tt vdd 1.2 temp 25} [list $inverter] $folder} message
    }
    list $message [file exists [file join $folder inv_1.txt]]
} -result {{inv_1 A to Y at slew 0, load 0: ngspice produced no value for d1} 0}

test char-session-1.2 {a garbled number from ngspice fails the cell} -body {
    set folder [file join $work garbled_value]
    with_fake {d1 1.2e-11x} {
        catch {rocsyn::char::corner tt {process tt vdd 1.2 temp 25} [list $inverter] $folder} message
    }
    list $message [file exists [file join $folder inv_1.txt]]
} -result {{ngspice printed '1.2e-11x' for d1} 0}

test char-session-1.3 {a missing extracted netlist is named and nothing is simulated} -body {
    set folder [file join $work no_netlist]
    set cell [dict replace $inverter extracted [file join $work none.spice]]
    catch {rocsyn::char::corner tt {process tt vdd 1.2 temp 25} [list $cell] $folder} message
    list $message [file exists [file join $folder inv_1.txt]] [file exists [file join $folder bench.sp]]
} -match glob -result {{inv_1: no extracted netlist */none.spice (signoff extract writes it)} 0 0}

test char-session-1.4 {ngspice missing from PATH} -body {
    set saved $rocsyn::char::ngspice
    set rocsyn::char::ngspice [file join $work none ngspice]
    catch {rocsyn::char::corner tt {process tt vdd 1.2 temp 25} [list $inverter] [file join $work no_ngspice]} message
    set rocsyn::char::ngspice $saved
    set message
} -result {ngspice is not on PATH}

test char-session-1.5 {a cell without logic gets its area only} -body {
    set folder [file join $work tap]
    set tap [dict create name tap kind tap logic none ports {VDD VSS} directions {VDD B VSS B} area 2.8224 \
        layout [file join $cells gds tap.gds]]
    rocsyn::char::corner tt {process tt vdd 1.2 temp 25} [list $tap] $folder
    set handle [open [file join $folder tap.txt]]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    lsearch -all -inline $lines tap/*
} -result {{tap/area 2.8224}}

# FLIP-FLOP AGAINST A STAND-IN
# tspc_mdff's sequences run in the stand-in, which prints the same figures for
# every trial, so the searches and the held runs that need a real cell are
# replaced where a test says so.
set flop [dict create name tspc_mdff kind row logic {dff {data D clock CLK output Q}} ports {D CLK Q VDD VSS} \
    directions {D I CLK I Q O VDD B VSS B} area 14.4]

# figures of a held run of state STATE (pin levels), with the power of
# each window from POWERS and the output at LEVEL
proc held_figures {state powers level} {
    set values {}
    foreach power $powers k [rocsyn::char::range [llength $powers]] {
        lappend values p$k $power l$k $level h$k $level
    }
    dict for {pin on} $state {lappend values in_$pin [expr {$on * 1.2}]}
    return $values
}

# runs SCRIPT with the procs named in STUBS (name, arguments, body) in place
proc with_stubs {stubs script} {
    set saved {}
    foreach {name arguments body} $stubs {
        rename $name ${name}_saved
        proc $name $arguments $body
        lappend saved $name
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name $saved {
            rename $name {}
            rename ${name}_saved $name
        }
    }
}

set flat [lrepeat 22 1e-10]
set falling [concat {8e-10 4e-10 2e-10} [lrepeat 19 1e-10]]

test char-held-2.1 {a held run gives the start of its reading window and the power read} -body {
    set result {}
    foreach {state stored level powers} [list {CLK 0 D 0} 0 0 $falling {CLK 1 D 0} 1 1.2 $flat] {
        with_fake [held_figures $state $powers $level] {
            rocsyn::char::open_session [file join $work held]
            try {
                lappend result [rocsyn::char::held_run $flop 1.2 $state $stored 50e-12 held]
            } finally {
                rocsyn::char::close_session
            }
        }
    }
    set result
} -result {{8e-9 1e-10} {1e-9 1e-10}}

test char-held-2.2 {a held run whose windows ngspice leaves out, or prints garbled, fails} -body {
    set missing [held_figures {CLK 0 D 1} $flat 0]
    set result {}
    foreach values [list [dict remove $missing p21] [dict replace $missing l4 0.0x]] {
        with_fake $values {
            rocsyn::char::open_session [file join $work held]
            try {
                catch {rocsyn::char::held_run $flop 1.2 {CLK 0 D 1} 0 50e-12 "tspc_mdff leakage in state !CLK&D&!Q at tt"} message
                lappend result $message
            } finally {
                rocsyn::char::close_session
            }
        }
    }
    set result
} -result {{tspc_mdff leakage in state !CLK&D&!Q at tt: ngspice produced no value for p21} {ngspice printed '0.0x' for l4}}

test char-held-2.3 {an input away from its level at the end of a held run fails} -body {
    with_fake [dict replace [held_figures {CLK 1 D 1} $flat 1.2] in_D 0.9] {
        rocsyn::char::open_session [file join $work held]
        try {
            catch {rocsyn::char::held_run $flop 1.2 {CLK 1 D 1} 1 50e-12 "tspc_mdff leakage in state CLK&D&Q at tt"} message
        } finally {
            rocsyn::char::close_session
        }
    }
    set message
} -result {tspc_mdff leakage in state CLK&D&Q at tt: input D is at 0.900 V at the end of the run, not within 10 % of 1.2 V}

test char-held-2.4 {every clock, data and stored state gets its leakage and the start of its reading, named by corner} -body {
    with_stubs {
        ::rocsyn::char::held_run {cell vdd state stored full what} {
            lappend ::asked $what
            return [list [expr {[dict get $state CLK] * 1e-6 + 1e-9}] [expr {(4 * $stored + 2 * [dict get $state CLK] + [dict get $state D] + 1) * 1e-12}]]
        }
    } {
        set ::asked {}
        set lines [rocsyn::char::held $flop 1.2 ss]
    }
    list [lindex $::asked 0] [lmap line $lines {format "%s %.4g" {*}$line}]
} -result {{tspc_mdff leakage in state !CLK&!D&!Q at ss} {{tspc_mdff/leakage/!CLK&!D&!Q 1e-12} {tspc_mdff/leakage_read/!CLK&!D&!Q 1e-09} {tspc_mdff/leakage/!CLK&D&!Q 2e-12} {tspc_mdff/leakage_read/!CLK&D&!Q 1e-09} {tspc_mdff/leakage/CLK&!D&!Q 3e-12} {tspc_mdff/leakage_read/CLK&!D&!Q 1.001e-06} {tspc_mdff/leakage/CLK&D&!Q 4e-12} {tspc_mdff/leakage_read/CLK&D&!Q 1.001e-06} {tspc_mdff/leakage/!CLK&!D&Q 5e-12} {tspc_mdff/leakage_read/!CLK&!D&Q 1e-09} {tspc_mdff/leakage/!CLK&D&Q 6e-12} {tspc_mdff/leakage_read/!CLK&D&Q 1e-09} {tspc_mdff/leakage/CLK&!D&Q 7e-12} {tspc_mdff/leakage_read/CLK&!D&Q 1.001e-06} {tspc_mdff/leakage/CLK&D&Q 8e-12} {tspc_mdff/leakage_read/CLK&D&Q 1.001e-06}}}

# Held states of 1 nW and 3 nW, and energies of the stand-in's figures
set flop_held {
    ::rocsyn::char::constraints {cell vdd} {return {}}
    ::rocsyn::char::held {cell vdd corner} {
        return {{tspc_mdff/leakage/!CLK&!D&!Q 1e-9} {tspc_mdff/leakage_read/!CLK&!D&!Q 1e-6}
            {tspc_mdff/leakage/CLK&D&Q 3e-9} {tspc_mdff/leakage_read/CLK&D&Q 1e-9}}
    }
}
set figures {d1 2e-11 s1 3e-11 d2 2e-11 s2 3e-11 e1 -5e-15 e2 -5e-15
    rise_00 -1e-15 rise_11 2e-15 fall_00 -6e-15 fall_01 -5e-15 fall_10 -4e-15 fall_11 -1.5e-15
    qc1 -2e-15 qc2 2e-15 qd1 -1e-15 qd2 1e-15 v0 0 v1 1.2 v2 0 v3 0 v4 1.2 v5 1.2 v6 1.2 v7 0 v8 0}

# runs dff on the stand-in with the given figures; returns its lines or its error
proc flop_run {values} {
    with_stubs $::flop_held {
        with_fake $values {
            rocsyn::char::open_session [file join $::work flop]
            try {
                set code [catch {rocsyn::char::dff $::flop 1.2 tt} result]
            } finally {
                rocsyn::char::close_session
            }
        }
    }
    return [list $code $result]
}

test char-dff-1.1 {the clock's own energy: the rising edge where D equals Q and the falling edge in all four states of D and Q} -body {
    lassign [flop_run $figures] code lines
    lsort [lmap line [lsearch -all -inline -glob $lines tspc_mdff/CLK/energy/*/1/*] {format "%s %.5g" {*}$line}]
} -result {{tspc_mdff/CLK/energy/fall/1/00 7.1982e-15} {tspc_mdff/CLK/energy/fall/1/01 5.9982e-15} {tspc_mdff/CLK/energy/fall/1/10 4.7982e-15} {tspc_mdff/CLK/energy/fall/1/11 1.7982e-15} {tspc_mdff/CLK/energy/rise/1/00 1.1982e-15} {tspc_mdff/CLK/energy/rise/1/11 -2.4018e-15}}

test char-dff-1.4 {the held states close the results, after the tables} -body {
    list [lindex $lines end-3 0] [lindex $lines end 0] [string match tspc_mdff/CLK/Q/* [lindex $lines 0 0]]
} -result {tspc_mdff/leakage/!CLK&!D&!Q tspc_mdff/leakage_read/CLK&D&Q 1}

test char-dff-1.2 {every slew has the six clock energies and no other key holds one} -body {
    lsort [lmap line [lsearch -all -inline -glob $lines tspc_mdff/CLK/energy/*] {
        regsub {/[0-9]+/} [lindex $line 0] /I/
    }]
} -result [lsort [concat {*}[lrepeat 5 {tspc_mdff/CLK/energy/fall/I/00 tspc_mdff/CLK/energy/fall/I/01
    tspc_mdff/CLK/energy/fall/I/10 tspc_mdff/CLK/energy/fall/I/11 tspc_mdff/CLK/energy/rise/I/00 tspc_mdff/CLK/energy/rise/I/11}]]]

test char-dff-1.3 {Q away from 1 before D falls in the column of the clock's own energy fails} -body {
    lindex [flop_run [dict replace $figures v4 1.0]] 1
} -result {tspc_mdff CLK to Q at slew 0, load 0, before D falls: the output is at 1.000 V, not within 10 % of 1.2 V, when it should have settled}

test char-dff-1.5 {a clock energy that ngspice leaves out, or prints garbled, fails} -body {
    list [flop_run [dict remove $figures fall_10]] [flop_run [dict replace $figures fall_01 -5e-15x]] \
        [flop_run [dict remove $figures rise_11]]
} -result {{1 {tspc_mdff CLK to Q at slew 0, load 1: ngspice produced no value for fall_10}} {1 {ngspice printed '-5e-15x' for fall_01}} {1 {tspc_mdff CLK to Q at slew 0, load 1: ngspice produced no value for rise_11}}}

test char-dff-1.6 {Q that D moves while the clock is high, in either direction, fails} -body {
    list [flop_run [dict replace $figures v6 0.3]] [flop_run [dict replace $figures v8 1.08]]
} -result {{1 {tspc_mdff CLK to Q at slew 0, load 1, after D fell with CLK high: the output is at 0.300 V, not within 10 % of 1.2 V, when it should have settled}} {1 {tspc_mdff CLK to Q at slew 0, load 1, after D rose with CLK high: the output is at 1.080 V, not within 10 % of 0.0 V, when it should have settled}}}

test char-dff-1.8 {a capture that fails in the two that end the run fails} -body {
    list [flop_run [dict replace $figures v5 0.0]] [flop_run [dict replace $figures v7 1.2]]
} -result {{1 {tspc_mdff CLK to Q at slew 0, load 1, after capturing 1 again: the output is at 0.000 V, not within 10 % of 1.2 V, when it should have settled}} {1 {tspc_mdff CLK to Q at slew 0, load 1, after capturing 0 again: the output is at 1.200 V, not within 10 % of 0.0 V, when it should have settled}}}

# start, end and level after each ramp of a PWL list
proc pwl_ramps {points} {
    set result {}
    foreach {time level} [lrange $points 0 end-2] {next after} [lrange $points 2 end] {
        if {$after != $level} {lappend result [list $time $next [expr {$after > $level}]]}
    }
    return $result
}

# The windows of the clock's own energy and of the clock's charge, checked
# against the waves of each trial: the window starts at its own clock edge,
# holds no other clock edge and no edge of D, and starts in the state it
# names, Q being D at the last rising edge. Where D differs from Q at a
# falling edge, D changed while the clock was high after a rising edge that
# switched Q, and where D equals Q, that rising edge left Q unchanged.
proc window_faults {waves measures} {
    set clock [pwl_ramps [dict get $waves CLK]]
    set data [pwl_ramps [dict get $waves D]]
    set faults {}
    set names {}
    dict for {name definition} $measures {
        if {![regexp {^(rise|fall)_([01])([01])$|^qc([12])$} $name -> edge d q charge]} continue
        if {$charge ne ""} {lassign [expr {$charge == 1 ? {rise 0 0} : {fall 0 0}}] edge d q}
        lappend names $name
        regexp {from=(\S+) to=(\S+)} $definition -> from to
        # PWL times are printed to six digits, so they match to 0.1 ps
        set inside [lmap ramp $clock {if {abs([lindex $ramp 0] - $from) > 1e-13} continue; set ramp}]
        set others [lmap ramp $clock {
            lassign $ramp begin end
            if {abs($begin - $from) <= 1e-13 || $end <= $from + 1e-13 || $begin >= $to - 1e-13} continue
            set ramp
        }]
        if {[llength $inside] != 1 || [lindex $inside 0 2] != ($edge eq "rise") || [llength $others]} {
            lappend faults "$name: not its own $edge edge alone"
        }
        foreach ramp $data {
            lassign $ramp begin end
            if {$end > $from + 1e-13 && $begin < $to - 1e-13} {lappend faults "$name: an edge of D at $begin"}
        }
        set level [rocsyn::char::level_at [dict get $waves D] $from]
        set stored {}
        set before {}
        foreach ramp $clock {
            lassign $ramp begin end up
            if {$up && $begin < $from - 1e-13} {
                set before $stored
                set stored [rocsyn::char::level_at [dict get $waves D] $begin]
            }
        }
        if {$level != $d * 1.2 || $stored eq "" || $stored != $q * 1.2} {
            lappend faults "$name: D at $level V and Q at '$stored' V"
        }
        if {$edge eq "fall" && ($before eq "" || ($before != $stored) != ($d != $q))} {
            lappend faults "$name: Q went from '$before' V to $stored V at the rising edge before"
        }
        if {$d != $q} {
            set last [lindex [lmap ramp $data {if {[lindex $ramp 0] >= $from} continue; lindex $ramp 0}] end]
            if {[rocsyn::char::level_at [dict get $waves CLK] $last] != 1.2} {
                lappend faults "$name: D changed at $last with the clock low"
            }
        }
    }
    return [list [lsort $names] $faults]
}

test char-dff-1.7 {each window of the clock's own energy and charge holds its own edge alone, in the state it names} -body {
    set ::trials {}
    set ::asked {}
    with_stubs [concat $flop_held {
        ::rocsyn::char::simulate {cell waves load stop {step ""}} {
            lappend ::trials $waves
            ::rocsyn::char::simulate_saved $cell $waves $load $stop $step
        }
        ::rocsyn::char::measure {measures} {
            lappend ::asked $measures
            ::rocsyn::char::measure_saved $measures
        }
    }] {
        with_fake $figures {
            rocsyn::char::open_session [file join $work flop]
            try {
                rocsyn::char::dff $flop 1.2 tt
            } finally {
                rocsyn::char::close_session
            }
        }
    }
    lmap waves $::trials measures $::asked {window_faults $waves $measures}
} -result [concat {*}[lmap i {0 1 2 3 4} {
    set names {fall_00 fall_01 fall_10 fall_11 rise_00 rise_11}
    if {$i == 1} {set names {fall_00 fall_01 fall_10 fall_11 qc1 qc2 rise_00 rise_11}}
    list {{} {}} [list $names {}] {{} {}} {{} {}} {{} {}}
}]]

test char-session-1.6 {a command that ngspice refuses fails the run} -body {
    set ::env(FAKE_REFUSED) alter
    try {
        with_fake {} {
            rocsyn::char::open_session [file join $work refused]
            try {
                catch {rocsyn::char::run {"alter @v_tspc_mdff_D\[pwl\] = \[ 0 0 1e-09 0 \]"}} message
            } finally {
                rocsyn::char::close_session
            }
        }
    } finally {
        unset ::env(FAKE_REFUSED)
    }
    set message
} -result {ngspice: alter: too many args.}

# WORKERS
test char-workers-1.2 {results of an earlier run do not stand in for a worker that dies at once} -setup {
    set out [file join $work workers_old]
    file delete -force $out
    file mkdir [file join $out char tt]
    close [open [file join $out char tt inv_1.txt] w]
    # a tclsh that exits at once stands in for the worker
    set fake [file join $work fake_tclsh]
    file mkdir $fake
    set handle [open [file join $fake tclsh] w]
    puts $handle "#!/bin/sh\nexit 1"
    close $handle
    file attributes [file join $fake tclsh] -permissions 0755
    set saved $env(PATH)
    set env(PATH) $fake:$saved
} -body {
    set failed [catch {rocsyn::characterise [list $inverter] {{name tt process tt vdd 1.2 temp 25}} $out} message]
    list $failed [glob -nocomplain [file join $out char tt *.txt]]
} -cleanup {
    set env(PATH) $saved
} -result {1 {}}

test char-workers-1.1 {a corner whose worker fails names the corner and its message, and writes no results} -setup {
    set out [file join $work workers]
    file delete -force $out
    set cell [dict replace $inverter extracted [file join $work none.spice]]
} -body {
    catch {rocsyn::characterise [list $cell] {{name tt process tt vdd 1.2 temp 25}} $out} message
    list $message [glob -nocomplain [file join $out char tt *.txt]]
} -match glob -result {{rocsyn::views: characterisation failed
  tt: characterisation at tt: inv_1: no extracted netlist */none.spice (signoff extract writes it)} {}}

# RECORD OF INPUTS
set tap [dict create name tap kind tap logic none ports {VDD VSS} directions {VDD B VSS B} area 2.8224 \
    layout [file join $cells gds tap.gds]]
set typical {name tt process tt vdd 1.2 temp 25}

# Changes a file for a test, or adds to its end when FROM is empty, and
# gives it back its time; restore puts back every file changed.
proc edit {path from to} {
    set time [file mtime $path]
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    set changed [expr {$from eq "" ? "$text$to" : [string map [list $from $to] $text]}]
    if {$changed eq $text} {error "edit: '$from' is not in $path"}
    lappend ::edited [list $path $text $time]
    set handle [open $path wb]
    puts -nonewline $handle $changed
    close $handle
    file mtime $path $time
}

proc restore {} {
    foreach item [lreverse $::edited] {
        lassign $item path text time
        set handle [open $path wb]
        puts -nonewline $handle $text
        close $handle
        file mtime $path $time
    }
    set ::edited {}
}
set edited {}

# tcllib's SHA-256 takes a fifth of a second for char.tcl, so the signature's
# own tests use a characteriser of three one-line files
set small [file join $work small]
foreach source $rocsyn::char::sources {
    write_file [file join $small rocsyn $source] "# $source\n"
}

proc small_signature {corner cell} {
    set saved $::rocsyn::root
    set ::rocsyn::root $::small
    try {
        set signatures [rocsyn::char::signatures [list $corner] [list $cell]]
    } finally {
        set ::rocsyn::root $saved
    }
    return [dict get $signatures [dict get $corner name] [dict get $cell name]]
}

test char-record-1.1 {a results file records the signature of its inputs} -body {
    set folder [file join $work record]
    rocsyn::char::corner tt [dict remove $typical name] [list $tap] $folder
    set recorded [rocsyn::char::recorded [file join $folder tap.txt]]
    list [regexp {^[0-9a-f]{64}$} $recorded] \
        [expr {$recorded eq [dict get [rocsyn::char::signatures [list $typical] [list $tap]] tt tap]}]
} -result {1 1}

test char-record-1.2 {a missing file and garbled records give no signature} -body {
    set path [file join $work garbled_record tap.txt]
    set good [string repeat 0123456789abcdef 4]
    set result [list [rocsyn::char::recorded [file join $work garbled_record none.txt]]]
    foreach line [list "# inputs [string range $good 1 end]" "# inputs ${good}0" "# inputs [string toupper $good]" \
            "# inputs  $good" "#inputs $good" "vdd 1.2"] {
        lappend result [rocsyn::char::recorded [write_file $path "$line\nvdd 1.2\n"]]
    }
    lappend result [expr {[rocsyn::char::recorded [write_file $path "# inputs $good\nvdd 1.2\n"]] eq $good}]
} -result {{} {} {} {} {} {} {} 1}

test char-record-1.3 {a cell whose layout or extracted netlist can't be read has no signature} -body {
    list [small_signature $typical [dict replace $inverter extracted [file join $work none.spice]]] \
        [small_signature $typical [dict replace $tap layout [file join $work none.gds]]] \
        [regexp {^[0-9a-f]{64}$} [small_signature $typical $tap]]
} -result {{} {} 1}

test char-record-1.4 {the signature follows every input and no file time} -setup {
    set copy [file join $work signed]
    file delete -force $copy
    file mkdir $copy
    file copy [dict get $inverter layout] $extracted $copy
    set cell [dict replace $inverter layout [file join $copy inv_1.gds] extracted [file join $copy inv_1.spice]]
    set base [small_signature $typical $cell]
} -body {
    set result {}
    foreach {key value} {vdd 1.21 temp 26 process ss} {
        lappend result [expr {[small_signature [dict replace $typical $key $value] $cell] ne $base}]
    }
    foreach {key value} {area 4.2337 ports {A Y VSS VDD} directions {A I Y O VDD B VSS I} logic {comb {Y {A}}}} {
        lappend result [expr {[small_signature $typical [dict replace $cell $key $value]] ne $base}]
    }
    set paths [lmap source $rocsyn::char::sources {file join $small rocsyn $source}]
    foreach path [concat $paths [dict get $cell layout] [dict get $cell extracted]] {
        file mtime $path [expr {[file mtime $path] + 100}]
        lappend result [expr {[small_signature $typical $cell] eq $base}]
        edit $path "" "\n"
        lappend result [expr {[small_signature $typical $cell] ne $base}]
        restore
    }
    set result
} -cleanup {
    restore
} -result [lrepeat 17 1]

test char-record-1.5 {a cell without its layout is named and nothing is written} -body {
    set folder [file join $work no_layout]
    catch {rocsyn::char::corner tt [dict remove $typical name] [list [dict replace $tap layout [file join $work none.gds]]] $folder} message
    list $message [file exists [file join $folder tap.txt]]
} -match glob -result {{tap: no layout */none.gds} 0}

# VIEWS AGAINST STAND-INS
# A copy of the package and the locked corners is a tree of its own, so a
# test can change the characteriser or a corner without touching the
# repository. ngspice and signoff are stand-ins on PATH, and inv_1's extracted
# netlist is already in place. The tests run in order, each on the results
# and the changed files that the one before left.
rocsyn::rules load
rocsyn::template load dense
set tree [file join $work tree]
file mkdir [file join $tree signoff]
file copy [file join $root rocsyn] [file join $tree rocsyn]
file copy [file join $root signoff rocsyn.limits.toml] [file join $tree signoff]
set out [file join $tree cells]
foreach folder {gds lef netlist extracted} {
    file mkdir [file join $out $folder]
    foreach path [glob [file join $cells $folder inv_1.*] [file join $cells $folder tap.*]] {
        file copy $path [file join $out $folder]
    }
}
set tools [file join $work tools]
file mkdir $tools
file copy [file join $cases fake_ngspice] [file join $tools ngspice]
write_file [file join $tools signoff] "#!/bin/sh\nexit 0\n"
file attributes [file join $tools signoff] -permissions 0755
set manifest [file join $cases library.tcl]
set figures {d1 2e-11 s1 3e-11 d2 2e-11 s2 3e-11 e1 -3e-15 e2 -3e-15 q1 -1e-15 q2 1e-15 leak -1e-12
    v1 0 v2 1.14 leakage 1e-12}

# stdout into ::printed
proc collect {command channel args} {
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {
            append ::printed [lindex $args 0]
            return ""
        }
    }
}

# views in the tree; returns the lines it printed
proc tree_views {args} {
    set saved [list $::rocsyn::root $::env(PATH)]
    set ::rocsyn::root $::tree
    set ::env(PATH) $::tools:$::env(PATH)
    set ::env(FAKE_VALUES) $::figures
    set ::printed ""
    chan push stdout collect
    try {
        rocsyn::views -out $::out -library $::manifest {*}$args
    } finally {
        chan pop stdout
        lassign $saved ::rocsyn::root ::env(PATH)
        unset ::env(FAKE_VALUES)
    }
    return [split [string trimright $::printed \n] \n]
}

# what a run characterised and kept
proc selection {lines} {
    return [lsearch -all -inline -regexp $lines {^views: (characterising|kept) }]
}

proc record_line {path} {
    set handle [open $path]
    regexp -line {^# inputs .*\n} [read $handle] line
    close $handle
    return $line
}

set kept_both {views: kept the results of inv_1, tap at tt and ss, made from the same inputs}
set kept_inv_1 {views: kept the results of inv_1 at tt and ss, made from the same inputs}
set kept_tap {views: kept the results of tap at tt and ss, made from the same inputs}
set both {views: characterising inv_1, tap at tt and ss}

test char-views-1.1 {the first run characterises both cells and prints a line a cell and corner as its results appear} -body {
    set lines [tree_views]
    set progress [lsearch -all -inline -regexp $lines {^views: (tt|ss) \S+ done, \d+ of \d+$}]
    list [selection $lines] [lsort [lmap line $progress {lrange $line 1 2}]] \
        [lmap line $progress {lrange $line end-2 end}]
} -result [list [list $both] {{ss inv_1} {ss tap} {tt inv_1} {tt tap}} {{1 of 4} {2 of 4} {3 of 4} {4 of 4}}]

test char-views-1.2 {a named cell whose inputs are unchanged is not characterised again} -setup {
    set before [snapshot [file join $out char]]
} -body {
    set lines [tree_views inv_1]
    list [selection $lines] [changes $before [snapshot [file join $out char]]]
} -result [list [list $kept_both] {}]

test char-views-1.3 {a layout written again with the same contents keeps its results} -setup {
    file mtime [file join $out gds tap.gds] [expr {[clock seconds] + 10}]
} -body {
    selection [tree_views]
} -result [list $kept_both]

test char-views-1.4 {results without a record, or with a garbled or another one, are characterised again} -body {
    set path [file join $out char tt tap.txt]
    edit $path [record_line $path] ""
    set path [file join $out char tt inv_1.txt]
    edit $path [record_line $path] "# inputs [string repeat 0 64]\n"
    set first [selection [tree_views]]
    set path [file join $out char ss tap.txt]
    edit $path [record_line $path] "# inputs 0123\n"
    list $first [selection [tree_views]]
} -result [list [list $both] [list $kept_inv_1 {views: characterising tap at tt and ss}]]

test char-views-1.5 {results with a garbled figure, or missing at one corner, are characterised again} -body {
    edit [file join $out char tt inv_1.txt] "inv_1/area 4" "inv_1/area x4"
    file delete [file join $out char ss tap.txt]
    selection [tree_views]
} -result [list $both]

test char-views-1.6 {-force characterises the named cells again, and every cell when none is named} -body {
    list [selection [tree_views -force inv_1]] [selection [tree_views -force]]
} -result [list [list $kept_tap {views: characterising inv_1 at tt and ss}] [list $both]]

test char-views-1.7 {with progress off, views prints nothing} -setup {
    set rocsyn::progress 0
} -body {
    tree_views -force tap
} -cleanup {
    set rocsyn::progress 1
} -result {}

test char-views-1.8 {a layout changed without a change of file time characterises that cell again} -setup {
    edit [file join $out gds tap.gds] tap TAP
} -body {
    selection [tree_views]
} -result [list $kept_inv_1 {views: characterising tap at tt and ss}]

test char-views-1.9 {a changed extracted netlist characterises its cell again} -setup {
    edit [file join $out extracted inv_1.spice] .ends "* changed\n.ends"
} -body {
    selection [tree_views]
} -result [list $kept_tap {views: characterising inv_1 at tt and ss}]

test char-views-1.10 {a changed characteriser characterises every cell again} -setup {
    edit [file join $tree rocsyn char.tcl] "" "# changed\n"
} -body {
    selection [tree_views]
} -result [list $both]

test char-views-1.11 {a changed corner characterises every cell again} -setup {
    edit [file join $tree signoff rocsyn.limits.toml] "temp = 125" "temp = 126"
} -body {
    selection [tree_views]
} -result [list $both]

test char-views-1.12 {an unknown option, an option without its value, and a cell that the manifest lacks} -body {
    set result {}
    foreach words {{-corner tt} {-library} {tspc_mdff}} {
        catch {tree_views {*}$words} message
        lappend result $message
    }
    set result
} -match glob -result {{rocsyn::views: unknown option '-corner' (use -out FOLDER, -library FILE or -force)} {rocsyn::views: option -library has no value} {rocsyn::views tspc_mdff: tspc_mdff is not in the manifest */tests/cases/char/library.tcl}}

# INV_1 IN NGSPICE
# The extracted inv_1 at tt. The hand value of the input
# capacitance counts the wiring capacitance on A from the netlist and the
# whole oxide capacitance of both gates (epsroxo e0 W L / toxo, from the kit's
# model file). A channel forms over only part of the swing, so the hand value
# is an upper bound, and the simulated value must lie between 60 % and 120 %
# of it: a factor of 2 either way falls outside.
set folder [file join $work inv_1]
set status [catch {rocsyn::char::corner tt {process tt vdd 1.2 temp 25} [list $inverter] $folder} message]

test char-inv-1.1 {inv_1 at tt characterises} -body {
    list $status [file exists [file join $folder inv_1.txt]]
} -result {0 1}

proc result_value {key} {
    set handle [open [file join $::folder inv_1.txt]]
    set text [read $handle]
    close $handle
    regexp -line "^[string map {/ \\/} $key] (\\S+)$" $text -> value
    return $value
}

proc model_text {name} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc model_value {text pattern} {
    if {![regexp $pattern $text -> value]} {error "no match for $pattern"}
    return $value
}

test char-inv-1.2 {the input capacitance of inv_1 against the hand value} -body {
    set wiring 0
    set handle [open $extracted]
    foreach line [split [read $handle] \n] {
        if {[regexp {^Cw\S* (\S+) (\S+) (\S+)$} $line -> a b value] && "A" in [list $a $b]} {
            set wiring [expr {$wiring + $value}]
        }
    }
    close $handle
    set epsilon 8.854e-12
    # oxide thickness of the model card times the factor of the tt section
    set card [model_text sg13g2_moslv_parm.lib]
    set corner [model_text cornerMOSlv.lib]
    regexp {\.LIB mos_tt\n(.*?)\.ENDL mos_tt} $corner -> typical
    set nmos [expr {[model_value $card {toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'}]
        * [model_value $typical {sg13g2_lv_nmos_toxo\s*=\s*([0-9.]+)}]}]
    set pmos [expr {[model_value $card {toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_pmos_toxo'}]
        * [model_value $typical {sg13g2_lv_pmos_toxo\s*=\s*([0-9.]+)}]}]
    set relative [model_value $card {epsroxo\s*=\s*([0-9.]+)}]
    set gates [expr {$relative * $epsilon * (0.50e-6 * 0.13e-6 / $nmos + 0.74e-6 * 0.13e-6 / $pmos)}]
    set hand [expr {$wiring + $gates}]
    set simulated [expr {([result_value inv_1/A/capacitance/rise] + [result_value inv_1/A/capacitance/fall]) / 2}]
    set ratio [expr {$simulated / $hand}]
    list [format %.2f [expr {$hand * 1e15}]] [expr {$ratio > 0.6 && $ratio < 1.2}]
} -result {3.10 1}

test char-inv-1.3 {the fall delay rises with load and with input slew} -body {
    set result {}
    foreach {a b} {1/0 1/4 0/1 4/1} {
        lappend result [expr {[result_value inv_1/A/Y/cell_fall/$a] < [result_value inv_1/A/Y/cell_fall/$b]}]
    }
    set result
} -result {1 1}

test char-inv-1.4 {leakage with A high is the NMOS off, with A low the PMOS off, both below 1 nW} -body {
    list [expr {[result_value inv_1/leakage/A] < 1e-9}] [expr {[result_value inv_1/leakage/!A] < 1e-9}] \
        [expr {[result_value inv_1/leakage/A] > 0 && [result_value inv_1/leakage/!A] > 0}]
} -result {1 1 1}

cleanupTests
