package require sha256

namespace eval ::rocsyn::char {
    variable slews {10e-12 30e-12 80e-12 200e-12 500e-12}    ;# 20 to 80 %, rising
    variable loads {1e-15 3e-15 8e-15 20e-15 50e-15}         ;# F, rising
    variable point {1 1}              ;# slew and load index of pin capacitance and the searches
    variable points 40                ;# sweep points of a constraint search, from its passing bound
    variable steps 6                  ;# bisection steps after the sweep, and of other searches
    variable step 5e-12               ;# tran print step, which is also its largest step
    variable slowest 5e-9             ;# longest clock transition tried
    variable hold_windows 22          ;# doubling windows of a held run, the last ending 2^22 ns after the inputs stop
    variable hold_breaks 8            ;# breakpoints a window
    variable hold_points 50           ;# print steps of a held run, which bound its largest step
    variable tolerance 0.02           ;# fall below the reading allowed in the windows after it
    variable following 3              ;# windows after the reading that must not fall below it
    variable ngspice ngspice
    variable sources {char.tcl char_worker.tcl liberty.tcl}    ;# the characteriser and the logic evaluator it calls
}

# SESSION
# One ngspice process in pipe mode runs every trial of a corner. Each batch of
# commands ends with an echo of a marker, and the output up to the marker is
# the batch's.
proc ::rocsyn::char::open_session {folder} {
    variable ngspice
    variable session
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set init [file join $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {error "the kit has no ngspice start-up file $init"}
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    # the kit's start-up file reads PDK from the environment
    set saved [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    try {
        set channel [open |[list $ngspice -p 2>@1] r+]
    } trap {POSIX ENOENT} {} {
        error "ngspice is not on PATH"
    } finally {
        cd $here
        unset ::env(PDK)
        if {[llength $saved]} {set ::env(PDK) [lindex $saved 1]}
    }
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel count 0 log [open [file join $folder ngspice.log] w]]
    run {"set num_threads=1"}
}

# A measure that finds nothing prints an error line of its own, which
# "measures" tolerates; any other error line fails the run.
proc ::rocsyn::char::run {commands {measures 0}} {
    variable session
    dict incr session count
    set marker "@@end [dict get $session count]"
    set channel [dict get $session channel]
    foreach command $commands {puts $channel $command}
    puts $channel "echo $marker"
    set lines {}
    while 1 {
        if {[gets $channel line] < 0} {
            catch {close $channel}
            error "ngspice ended during a run; its last lines:\n  [join [lrange $lines end-5 end] "\n  "]"
        }
        puts [dict get $session log] $line
        if {$line eq $marker} break
        # the pipe echoes each command after a prompt
        if {[string match "ngspice * -> *" $line]} continue
        lappend lines $line
    }
    foreach line $lines {
        if {$measures && [regexp {^\s*Error: measure } $line]} continue
        # a command that ngspice refuses, such as an alter with too long a
        # list, prints its own name and goes on without it
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match "*Timestep too small*" $line]
                || [regexp {^\s*(alter|let|tran|meas|source):} $line]} {
            error "ngspice: $line"
        }
    }
    return $lines
}

proc ::rocsyn::char::close_session {} {
    variable session
    catch {puts [dict get $session channel] quit}
    catch {close [dict get $session channel]}
    catch {close [dict get $session log]}
}

# The values that "print NAME" reported, one a name; a name with no value is
# left out, so the caller decides whether that is a failure.
proc ::rocsyn::char::printed {lines} {
    set values {}
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice printed '$value' for $name"
            }
            dict set values $name $value
        }
    }
    return $values
}

# BENCH
# One deck holds every cell to be characterised at the corner, each with its
# own supply, a source on every input and a capacitor on every output. A cell
# whose sources are flat is quiet and costs little in a trial of another.
proc ::rocsyn::char::deck {path corner info cells netlists} {
    set handle [open $path w]
    puts $handle "* characterisation bench at $corner, written by rocsyn::char"
    puts $handle ".lib cornerMOSlv.lib mos_[dict get $info process]"
    puts $handle ".temp [dict get $info temp]"
    foreach netlist $netlists {
        puts $handle ".include [file normalize $netlist]"
    }
    set vdd [dict get $info vdd]
    foreach cell $cells {
        set name [dict get $cell name]
        set nodes {}
        foreach port [dict get $cell ports] {
            switch -- $port {
                VSS {lappend nodes 0}
                default {lappend nodes ${name}_$port}
            }
        }
        puts $handle "x_$name [join $nodes] $name"
        puts $handle "vdd_$name ${name}_VDD 0 DC $vdd"
        dict for {port direction} [dict get $cell directions] {
            if {$port in {VDD VSS}} continue
            switch -- $direction {
                I {puts $handle "v_${name}_$port ${name}_$port 0 PWL(0 0 1n 0)"}
                O {puts $handle "c_${name}_$port ${name}_$port 0 1f"}
            }
        }
    }
    puts $handle ".end"
    close $handle
}

# WAVEFORMS
# A waveform starts at a level (0 or 1) and has ramps that start at given
# times, each to the other level. A full ramp lasts slew / 0.6, so its 20 to
# 80 % transition equals the slew. A ramp that starts before the one before it
# has ended turns back from the level reached, at the same rate, which makes
# the short pulses of the pulse-width searches.
proc ::rocsyn::char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc ::rocsyn::char::wave {start ramps vdd} {
    set level [expr {double($start)}]
    set target $level
    set points [list 0 [expr {$level * $vdd}]]
    set last 0.0
    set previous {}
    foreach item $ramps {
        lassign $item time full
        if {$time <= $last} {error "waveform ramps out of order at [format %.4g $time] s"}
        # level reached when this ramp starts
        if {[llength $previous]} {
            lassign $previous begin length from
            set reached [expr {$from + ($target - $from) * min(1.0, ($time - $begin) / $length)}]
            if {$time < $begin + $length} {
                lappend points [format %.6g $time] [expr {$reached * $vdd}]
            } else {
                lappend points [format %.6g [expr {$begin + $length}]] [expr {$target * $vdd}]
            }
            set level $reached
        }
        set target [expr {$target > 0.5 ? 0.0 : 1.0}]
        set length [expr {$full * abs($target - $level)}]
        set previous [list $time $length $level]
        if {$time > [lindex $points end-1]} {
            lappend points [format %.6g $time] [expr {$level * $vdd}]
        }
        set last $time
    }
    if {[llength $previous]} {
        lassign $previous begin length
        lappend points [format %.6g [expr {$begin + $length}]] [expr {$target * $vdd}]
    }
    return $points
}

# TRIAL
# Sets the sources of the cell (the sources of the cell before it go flat),
# runs one transient and keeps its data until discard.
proc ::rocsyn::char::simulate {cell waves load stop {step ""}} {
    variable session
    if {$step eq ""} {set step $::rocsyn::char::step}
    set name [dict get $cell name]
    set commands {}
    if {[dict exists $session active] && [dict get $session active] ne $name} {
        foreach source [dict get $session sources] {
            lappend commands "alter @$source\[pwl\] = \[ 0 0 1e-09 0 \]"
        }
    }
    set sources {}
    dict for {port points} $waves {
        lappend commands "alter @v_${name}_$port\[pwl\] = \[ [join $points] \]"
        lappend sources v_${name}_$port
    }
    dict for {port direction} [dict get $cell directions] {
        if {$direction eq "O"} {lappend commands "alter c_${name}_$port = $load"}
    }
    # a little past the stop, so a measure at the stop time is inside the data
    lappend commands "tran $step [format %.6g [expr {$stop + 4 * $step}]]"
    dict set session active $name
    dict set session sources $sources
    run $commands
}

# Measures on the data of the last transient; returns the values by name.
proc ::rocsyn::char::measure {measures} {
    set commands {}
    set names {}
    foreach {name definition} $measures {
        lappend commands "meas tran $name $definition"
        lappend names $name
    }
    foreach name $names {lappend commands "print $name"}
    return [printed [run $commands 1]]
}

proc ::rocsyn::char::discard {} {
    run {"destroy all"}
}

proc ::rocsyn::char::need {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {error "$what: ngspice produced no value for $name"}
    }
}

# SEARCH
# Bisection between a bound where the trial passes and one where it fails,
# in either order, with a fixed count of steps. Returns the last passing value,
# which lies within (pass - fail) / 2^steps of the boundary.
proc ::rocsyn::char::bisect {trial pass fail steps what} {
    check_count $steps 1 40 "a search takes" steps $what
    set at_pass [{*}$trial $pass]
    set at_fail [{*}$trial $fail]
    if {$at_pass && $at_fail} {error "$what: the trial passes at both bounds ($pass and $fail)"}
    if {!$at_pass && !$at_fail} {error "$what: the trial fails at both bounds ($pass and $fail)"}
    if {!$at_pass} {error "$what: the trial passes at $fail and fails at $pass, the other way round"}
    return [narrow $trial $pass $fail $steps]
}

proc ::rocsyn::char::narrow {trial pass fail steps} {
    for {set index 0} {$index < $steps} {incr index} {
        set middle [expr {($pass + $fail) / 2.0}]
        if {[{*}$trial $middle]} {set pass $middle} else {set fail $middle}
    }
    return $pass
}

# The passing points of a constraint need not form one interval (a late data
# edge can pass again once it misses the clock), so the failing bound is the
# first failure of a sweep that starts on the passing side, in a fixed count
# of even steps, and the bisection narrows between it and the pass before.
proc ::rocsyn::char::sweep {trial pass fail points steps what} {
    check_count $points 2 200 "a sweep takes" points $what
    check_count $steps 1 40 "a search takes" steps $what
    if {![{*}$trial $pass]} {error "$what: the trial fails at its passing bound $pass"}
    set last $pass
    for {set index 1} {$index <= $points} {incr index} {
        set value [expr {$pass + ($fail - $pass) * double($index) / $points}]
        if {![{*}$trial $value]} {return [narrow $trial $last $value $steps]}
        set last $value
    }
    error "$what: the trial passes at every point from $pass to $fail"
}

proc ::rocsyn::char::check_count {count least most words unit what} {
    if {![string is integer -strict $count] || $count < $least || $count > $most} {
        error "$what: $words $least to $most $unit, not '$count'"
    }
}

# LOGIC
proc ::rocsyn::char::states {pins} {
    set result [list {}]
    foreach pin $pins {
        set next {}
        foreach state $result {
            lappend next [dict merge $state [list $pin 0]] [dict merge $state [list $pin 1]]
        }
        set result $next
    }
    return $result
}

proc ::rocsyn::char::when {state} {
    return [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] &]
}

# data, clock and output pins of a flip-flop
proc ::rocsyn::char::flop_pins {cell} {
    set logic [lindex [dict get $cell logic] 1]
    return [list [dict get $logic data] [dict get $logic clock] [dict get $logic output]]
}

proc ::rocsyn::char::inputs {cell} {
    set result {}
    foreach port [dict get $cell ports] {
        if {[dict get $cell directions $port] eq "I"} {lappend result $port}
    }
    return $result
}

# Time for an output to settle after an input ramp, generous for the slowest
# cell of the first release at the ss corner.
proc ::rocsyn::char::settle {slew load} {
    return [expr {0.6e-9 + 2 * [ramp $slew] + 60e3 * $load}]
}

# COMBINATIONAL CELLS
# Each input is ramped up and down under every side state in which it
# controls the output; a key measured under several side states keeps its
# worst value when the results are read.
proc ::rocsyn::char::comb {cell vdd} {
    variable slews
    variable loads
    variable point
    set name [dict get $cell name]
    set inputs [inputs $cell]
    set lines {}
    set half [expr {$vdd / 2}]
    foreach {output function} [lindex [dict get $cell logic] 1] {
        foreach input $inputs {
            set sides [lsearch -all -inline -not -exact $inputs $input]
            foreach side [states $sides] {
                set tree [::rocsyn::liberty::expression $function $inputs]
                set low [::rocsyn::liberty::evaluate $tree [dict merge $side [list $input 0]]]
                set high [::rocsyn::liberty::evaluate $tree [dict merge $side [list $input 1]]]
                if {$low == $high} continue
                foreach slew $slews i [range [llength $slews]] {
                    foreach load $loads j [range [llength $loads]] {
                        set what "$name $input to $output at slew $i, load $j"
                        set full [ramp $slew]
                        set wait [settle $slew $load]
                        set first 0.3e-9
                        set second [expr {$first + $wait}]
                        set stop [expr {$second + $wait}]
                        set waves [dict create $input [wave 0 [list [list $first $full] [list $second $full]] $vdd]]
                        dict for {pin value} $side {dict set waves $pin [list 0 [expr {$value * $vdd}]]}
                        simulate $cell $waves $load $stop
                        set up [expr {$high ? "rise" : "fall"}]
                        set down [expr {$high ? "fall" : "rise"}]
                        set values [measure [list \
                            d1 "trig v(${name}_$input) val=$half rise=1 td=$first targ v(${name}_$output) val=$half $up=1 td=$first" \
                            s1 [transition ${name}_$output $up $first $vdd] \
                            d2 "trig v(${name}_$input) val=$half fall=1 td=$second targ v(${name}_$output) val=$half $down=1 td=$second" \
                            s2 [transition ${name}_$output $down $second $vdd] \
                            e1 "integ i(vdd_$name) from=$first to=$second" \
                            e2 "integ i(vdd_$name) from=$second to=$stop" \
                            q1 "integ i(v_${name}_$input) from=$first to=$second" \
                            q2 "integ i(v_${name}_$input) from=$second to=$stop" \
                            leak "avg i(vdd_$name) from=[expr {$first / 3}] to=$first" \
                            v1 "find v(${name}_$output) at=$second" \
                            v2 "find v(${name}_$output) at=$stop"]]
                        discard
                        need $values {d1 s1 d2 s2 e1 e2 q1 q2 leak v1 v2} $what
                        settled [dict get $values v1] $high $vdd $what
                        settled [dict get $values v2] $low $vdd $what
                        set power [expr {-[dict get $values leak] * $vdd}]
                        set e1 [expr {-[dict get $values e1] * $vdd - $power * $wait - ($high ? $load * $vdd * $vdd : 0)}]
                        set e2 [expr {-[dict get $values e2] * $vdd - $power * $wait - ($high ? 0 : $load * $vdd * $vdd)}]
                        set arc $name/$input/$output
                        lappend lines [list $arc/cell_$up/$i/$j [dict get $values d1]] \
                            [list $arc/${up}_transition/$i/$j [dict get $values s1]] \
                            [list $arc/cell_$down/$i/$j [dict get $values d2]] \
                            [list $arc/${down}_transition/$i/$j [dict get $values s2]] \
                            [list $arc/${up}_energy/$i/$j $e1] [list $arc/${down}_energy/$i/$j $e2]
                        if {[list $i $j] eq $point} {
                            lappend lines [list $name/$input/capacitance/rise [expr {-[dict get $values q1] / $vdd}]] \
                                [list $name/$input/capacitance/fall [expr {[dict get $values q2] / $vdd}]]
                        }
                    }
                }
            }
        }
    }
    return [concat $lines [leakage $cell $vdd [lmap state [states $inputs] {
        list $state [when $state]
    }]]]
}

proc ::rocsyn::char::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {lappend result $index}
    return $result
}

# 20 to 80 % of an output edge after a given time
proc ::rocsyn::char::transition {node direction after vdd} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    if {$direction eq "rise"} {
        return "trig v($node) val=$low rise=1 td=$after targ v($node) val=$high rise=1 td=$after"
    }
    return "trig v($node) val=$high fall=1 td=$after targ v($node) val=$low fall=1 td=$after"
}

proc ::rocsyn::char::settled {value level vdd what} {
    if {abs($value - $level * $vdd) > 0.1 * $vdd} {
        error "$what: the output is at [format %.3f $value] V, not within 10 % of [expr {$level * $vdd}] V, when it should have settled"
    }
}

# LEAKAGE
# The DC operating point with the inputs held at a state, as the power of
# every source (supply and inputs). This serves static logic only. A dynamic
# node has no state of its own at DC, so a flip-flop is read in its held
# states instead (held below).
proc ::rocsyn::char::leakage {cell vdd states} {
    variable session
    set name [dict get $cell name]
    set lines {}
    foreach item $states {
        lassign $item state label
        set commands {}
        if {[dict exists $session active] && [dict get $session active] ne $name} {
            foreach source [dict get $session sources] {
                lappend commands "alter @$source\[pwl\] = \[ 0 0 1e-09 0 \]"
            }
        }
        set power "-($vdd) * i(vdd_$name)"
        set sources {}
        dict for {pin level} $state {
            set volts [expr {$level * $vdd}]
            lappend commands "alter @v_${name}_$pin\[pwl\] = \[ 0 $volts 1e-09 $volts \]"
            append power " - ($volts) * i(v_${name}_$pin)"
            lappend sources v_${name}_$pin
        }
        dict set session active $name
        dict set session sources $sources
        lappend commands op "let leakage = $power" "print leakage" "destroy all"
        set values [printed [run $commands]]
        need $values leakage "$name leakage in state $label"
        lappend lines [list $name/leakage/$label [dict get $values leakage]]
    }
    return $lines
}

# HELD STATES
# A flip-flop's leakage in each state of clock, data and stored output. One
# transient stores the output with a rising clock edge, brings clock and data
# to the state at the constraint slew and then holds every input. The power of
# every source is averaged over doubling windows, from 2^k to 2^(k+1) ns after
# the inputs stop, and read where it stops falling (held_reading).
# A dynamic node holds its level for hundreds of microseconds at tt and for
# well under one when hot and fast, so the reading window is found in the run
# and no fixed settling time is used.
proc ::rocsyn::char::held {cell vdd corner} {
    variable slews
    variable point
    set name [dict get $cell name]
    lassign [flop_pins $cell] data clock output
    set full [ramp [lindex $slews [lindex $point 0]]]
    set lines {}
    foreach stored {0 1} {
        foreach state [states [list $clock $data]] {
            set label [when [dict merge $state [list $output $stored]]]
            lassign [held_run $cell $vdd $state $stored $full "$name leakage in state $label at $corner"] start power
            lappend lines [list $name/leakage/$label $power] [list $name/leakage_read/$label $start]
        }
    }
    return $lines
}

# One held run. Returns the start of the reading window in seconds after the
# inputs stop, and the power read.
proc ::rocsyn::char::held_run {cell vdd state stored full what} {
    variable hold_windows
    variable hold_breaks
    variable hold_points
    variable loads
    variable point
    set name [dict get $cell name]
    lassign [flop_pins $cell] data clock output

    # store, then clock and data to the state
    set start 0.3e-9
    set phase 1e-9
    set clock_ramps [list [list $start $full]]
    if {![dict get $state $clock]} {lappend clock_ramps [list [expr {$start + $phase}] $full]}
    set data_ramps {}
    if {[dict get $state $data] != $stored} {lappend data_ramps [list [expr {$start + 1.5 * $phase}] $full]}
    set still [expr {$start + 1.5 * $phase + $full}]
    set stop [expr {$still + 2 ** $hold_windows * 1e-9}]

    # Extra corners in the data source are breakpoints, and ngspice cuts its
    # step at each one. Spaced evenly on a log scale from the storing edge,
    # they keep the step near a hundredth of the time since that edge, so
    # every window gets about as many points. A step bound alone would leave
    # the early windows with none or spend millions on the late ones, and
    # large steps just after an edge make the trapezoidal rule ring.
    set edge [expr {$start + $full}]
    set times {}
    for {set k 0} {$edge + 2 ** (double($k) / $hold_breaks) * 1e-12 < $stop} {incr k} {
        lappend times [expr {$edge + 2 ** (double($k) / $hold_breaks) * 1e-12}]
    }
    set waves [dict create $clock [wave 0 $clock_ramps $vdd] \
        $data [with_breaks [wave $stored $data_ramps $vdd] [concat $times $stop]]]
    simulate $cell $waves [lindex $loads [lindex $point 1]] $stop [format %.6g [expr {$stop / $hold_points}]]

    set power "-($vdd) * i(vdd_$name)"
    dict for {pin level} $state {
        append power " - ([expr {$level * $vdd}]) * i(v_${name}_$pin)"
    }
    run [list "let held_power = $power"]
    set q v(${name}_$output)
    set measures {}
    for {set k 0} {$k < $hold_windows} {incr k} {
        set from [format %.9g [expr {$still + 2 ** $k * 1e-9}]]
        set to [format %.9g [expr {$still + 2 ** ($k + 1) * 1e-9}]]
        set begin [expr {$k ? $from : [format %.9g $still]}]
        lappend measures p$k "avg held_power from=$from to=$to" \
            l$k "min $q from=$begin to=$to" h$k "max $q from=$begin to=$to"
    }
    dict for {pin level} $state {
        lappend measures in_$pin "find v(${name}_$pin) at=[format %.9g $stop]"
    }
    set values [measure $measures]
    discard
    need $values [dict keys $measures] $what
    dict for {pin level} $state {
        set volts [dict get $values in_$pin]
        if {abs($volts - $level * $vdd) > 0.1 * $vdd} {
            error "$what: input $pin is at [format %.3f $volts] V at the end of the run, not within 10 % of [expr {$level * $vdd}] V"
        }
    }
    set indices [range $hold_windows]
    lassign [held_reading \
        [lmap k $indices {dict get $values p$k}] \
        [lmap k $indices {dict get $values l$k}] \
        [lmap k $indices {dict get $values h$k}] $stored $vdd $output $what] index power
    return [list [expr {2 ** $index * 1e-9}] $power]
}

# A PWL list with a corner at each of the given times, on the same waveform
proc ::rocsyn::char::with_breaks {points times} {
    set corners {}
    foreach {time level} $points {dict set corners [format %.6g $time] $level}
    foreach time $times {
        set key [format %.6g $time]
        if {![dict exists $corners $key]} {dict set corners $key [format %.6g [level_at $points $time]]}
    }
    set result {}
    foreach key [lsort -real [dict keys $corners]] {lappend result $key [dict get $corners $key]}
    return $result
}

proc ::rocsyn::char::level_at {points time} {
    set before [lrange $points 0 1]
    foreach {at level} $points {
        if {$at >= $time} {
            lassign $before from start
            if {$at == $from} {return $level}
            return [expr {$start + ($level - $start) * ($time - $from) / ($at - $from)}]
        }
        set before [list $at $level]
    }
    return [lindex $points end]
}

# The reading from the mean power of each window and the least and greatest
# output in each. The power of a dynamic cell seldom stays flat: it falls
# while the currents of the last edges die away and rises again as a held node
# droops. So the reading is the first window above zero from which none of
# the next `following` windows falls by more than `tolerance`, and the output
# must stay within 10 % of its rail up to the end of the last of them.
# Returns the index of the reading window and its power.
proc ::rocsyn::char::held_reading {powers lows highs stored vdd pin what} {
    variable tolerance
    variable following
    set count [llength $powers]
    if {[llength $lows] != $count || [llength $highs] != $count} {
        error "$what: $count power windows, [llength $lows] least and [llength $highs] greatest levels of $pin"
    }
    foreach value [concat $powers $lows $highs] {
        if {![string is double -strict $value]} {error "$what: '$value' is not a number"}
    }
    set rail [expr {$stored * $vdd}]
    set distances [lmap low $lows high $highs {expr {max(abs($low - $rail), abs($high - $rail))}}]

    for {set k 0} {$k + $following < $count} {incr k} {
        set reading [lindex $powers $k]
        if {$reading <= 0} continue
        set falling 0
        foreach later [lrange $powers $k+1 $k+$following] {
            if {$later < (1 - $tolerance) * $reading} {
                set falling 1
                break
            }
        }
        if {$falling} continue
        left_rail [lrange $distances 0 $k+$following] $rail $vdd "$what: $pin" \
            "before the end of the windows that confirm the reading"
        return [list $k $reading]
    }
    left_rail $distances $rail $vdd "$what: $pin" "while the power still fell"
    error "$what: the power has not stopped falling in a window with $following more after it up to [expr {2 ** $count}] ns after the inputs stop"
}

# fails at the first window where the level is more than 10 % of the supply
# from its rail
proc ::rocsyn::char::left_rail {distances rail vdd what when} {
    foreach distance $distances k [range [llength $distances]] {
        if {$distance > 0.1 * $vdd} {
            error "$what left its rail of [format %g $rail] V by [format %.3f $distance] V ([window_text $k]) $when"
        }
    }
}

proc ::rocsyn::char::window_text {index} {
    return "[expr {2 ** $index}] to [expr {2 ** ($index + 1)}] ns after the inputs stop"
}

# D FLIP-FLOPS
# The clock-to-output tables come from one transient per slew and load, which
# sets Q to 0, captures a 1, captures a 0 and then clocks once more with Q
# unchanged. The load column of `point` reads the clock's own energy as
# well, with more edges: the rising edge where D equals Q, and the falling
# edge in each state of D and Q.
# The energy of a falling edge depends on whether the rising edge before it
# switched Q, which a `when` can't express. A falling edge with D equal to Q
# is read after a rising edge that left Q unchanged, as in a flip-flop that
# holds. One with D unlike Q is read after a capture, as in a divider, so
# two more captures end the run. D changes one phase after each of them,
# where the capture's window would end, and half a phase before the falling
# edge.
# The leakage taken out of each energy is the mean of the held states. The
# supply current just before an edge of these short runs still carries the
# tail of the edge before it (up to 0.35 uA at ss), and a reading there would
# take about 0.3 fJ too much out of each energy.
proc ::rocsyn::char::dff {cell vdd corner} {
    variable slews
    variable loads
    variable point
    set name [dict get $cell name]
    lassign [flop_pins $cell] data clock output
    set half [expr {$vdd / 2}]
    set lines {}
    set data_ramp [ramp [lindex $slews [lindex $point 0]]]
    set states [held $cell $vdd $corner]
    set leaks [lmap line $states {
        if {![string match $name/leakage/* [lindex $line 0]]} continue
        lindex $line 1
    }]
    set power [expr {[::tcl::mathop::+ {*}$leaks] / double([llength $leaks])}]

    foreach slew $slews i [range [llength $slews]] {
        foreach load $loads j [range [llength $loads]] {
            set what "$name $clock to $output at slew $i, load $j"
            set full [ramp $slew]
            set phase [settle $slew $load]
            set start 0.3e-9
            set own [expr {$j == [lindex $point 1]}]
            set times [expr {$own ? {0 1 2 3 4 5 6.5 7.5 8.5 9.5 11 12.5 13.5 15} : {0 1 2 3 4 5 6 7}}]
            set edges [lmap time $times {expr {$start + $time * $phase}}]
            if {$own} {
                lassign $edges - - rise1 fall1 rise_high fall_high rise2 fall2 rise3 fall3 rise4 fall4 rise5 fall5
                set stop [expr {$fall5 + $phase}]
            } else {
                lassign $edges - - rise1 fall1 rise2 fall2 rise3 fall3
                set stop [expr {$fall3 + $phase}]
            }
            set quiet [expr {$fall3 + $phase}]
            set data_up [expr {$start + 1.5 * $phase}]
            set data_down [expr {$rise2 - 0.5 * $phase}]
            set data_ramps [list $data_up $data_down]
            if {$own} {
                set turn_down [expr {$rise4 + $phase}]
                set turn_up [expr {$rise5 + $phase}]
                lappend data_ramps $quiet $turn_down $turn_up
            }
            set waves [dict create \
                $clock [wave 0 [lmap edge $edges {list $edge $full}] $vdd] \
                $data [wave 0 [lmap time $data_ramps {list $time $data_ramp}] $vdd]]
            simulate $cell $waves $load $stop
            set q v(${name}_$output)
            set c v(${name}_$clock)
            set measures [list \
                d1 "trig $c val=$half rise=1 td=$rise1 targ $q val=$half rise=1 td=$rise1" \
                s1 [transition ${name}_$output rise $rise1 $vdd] \
                d2 "trig $c val=$half rise=1 td=$rise2 targ $q val=$half fall=1 td=$rise2" \
                s2 [transition ${name}_$output fall $rise2 $vdd] \
                e1 "integ i(vdd_$name) from=$rise1 to=$fall1" \
                e2 "integ i(vdd_$name) from=$rise2 to=$fall2" \
                qd1 "integ i(v_${name}_$data) from=$data_up to=$rise1" \
                qd2 "integ i(v_${name}_$data) from=$data_down to=$rise2" \
                v0 "find $q at=$rise1" v1 "find $q at=$fall1" \
                v2 "find $q at=$fall2" v3 "find $q at=$quiet" v4 "find $q at=$data_down"]

            # clock energy windows: D and Q, edge, from, to
            set windows {}
            if {$own} {
                set windows [list \
                    11 rise $rise_high $fall_high \
                    11 fall $fall_high $data_down \
                    00 rise $rise3 $fall3 \
                    00 fall $fall3 $quiet \
                    01 fall $fall4 $rise5 \
                    10 fall $fall5 $stop]
                foreach {state edge from to} $windows {
                    lappend measures ${edge}_$state "integ i(vdd_$name) from=$from to=$to"
                }
                lappend measures v5 "find $q at=$turn_down" v6 "find $q at=$rise5" \
                    v7 "find $q at=$turn_up" v8 "find $q at=$stop"
            }
            if {[list $i $j] eq $point} {
                lappend measures qc1 "integ i(v_${name}_$clock) from=$rise3 to=$fall3" \
                    qc2 "integ i(v_${name}_$clock) from=$fall3 to=$quiet"
            }
            set values [measure $measures]
            discard
            need $values [dict keys $measures] $what
            settled [dict get $values v0] 0 $vdd "$what, before the first capture"
            settled [dict get $values v1] 1 $vdd "$what, after capturing 1"
            settled [dict get $values v4] 1 $vdd "$what, before $data falls"
            settled [dict get $values v2] 0 $vdd "$what, after capturing 0"
            settled [dict get $values v3] 0 $vdd "$what, after a clock with $output unchanged"
            if {$own} {
                settled [dict get $values v5] 1 $vdd "$what, after capturing 1 again"
                settled [dict get $values v6] 1 $vdd "$what, after $data fell with $clock high"
                settled [dict get $values v7] 0 $vdd "$what, after capturing 0 again"
                settled [dict get $values v8] 0 $vdd "$what, after $data rose with $clock high"
            }
            set arc $name/$clock/$output
            lappend lines [list $arc/cell_rise/$i/$j [dict get $values d1]] \
                [list $arc/rise_transition/$i/$j [dict get $values s1]] \
                [list $arc/cell_fall/$i/$j [dict get $values d2]] \
                [list $arc/fall_transition/$i/$j [dict get $values s2]] \
                [list $arc/rise_energy/$i/$j [expr {-[dict get $values e1] * $vdd - $power * ($fall1 - $rise1) - $load * $vdd * $vdd}]] \
                [list $arc/fall_energy/$i/$j [expr {-[dict get $values e2] * $vdd - $power * ($fall2 - $rise2)}]]
            foreach {state edge from to} $windows {
                lappend lines [list $name/$clock/energy/$edge/$i/$state \
                    [expr {-[dict get $values ${edge}_$state] * $vdd - $power * ($to - $from)}]]
            }
            if {[list $i $j] eq $point} {
                lappend lines [list $name/$clock/capacitance/rise [expr {-[dict get $values qc1] / $vdd}]] \
                    [list $name/$clock/capacitance/fall [expr {[dict get $values qc2] / $vdd}]] \
                    [list $name/$data/capacitance/rise [expr {-[dict get $values qd1] / $vdd}]] \
                    [list $name/$data/capacitance/fall [expr {[dict get $values qd2] / $vdd}]]
            }
        }
    }

    return [concat $lines [constraints $cell $vdd] $states]
}

# CONSTRAINTS
# A trial is a clock and data sequence with captures {EDGE VALUE END}: the
# clock edge whose ramp starts at EDGE must store VALUE, so Q crosses the
# middle towards VALUE after EDGE and before END, and stays within 10 % of
# its rail from its 90 % point to END. With a reference, each clock-to-Q
# delay must also stay within 10 % of the reference's.
proc ::rocsyn::char::captures {cell vdd waves stop captures {reference {}}} {
    variable loads
    variable point
    set name [dict get $cell name]
    set q v(${name}_[lindex [flop_pins $cell] 2])
    set load [lindex $loads [lindex $point 1]]
    simulate $cell $waves $load $stop
    set measures {}
    set index 0
    foreach capture $captures {
        lassign $capture edge value end
        set direction [expr {$value ? "rise" : "fall"}]
        lappend measures m$index "when $q=[expr {$vdd / 2}] $direction=1 td=$edge" \
            n$index "when $q=[expr {$value ? 0.9 * $vdd : 0.1 * $vdd}] $direction=1 td=$edge"
        incr index
    }
    set crossings [measure $measures]
    set delays {}
    set pass 1
    set measures {}
    set index 0
    foreach capture $captures {
        lassign $capture edge value end clock_ramp
        if {![dict exists $crossings m$index] || ![dict exists $crossings n$index]
                || [dict get $crossings n$index] >= $end} {
            set pass 0
            lappend delays {}
            incr index
            continue
        }
        set delay [expr {[dict get $crossings m$index] - $edge - $clock_ramp / 2}]
        lappend delays $delay
        if {[llength $reference] && $delay > 1.1 * [lindex $reference $index]} {set pass 0}
        lappend measures k$index "[expr {$value ? "min" : "max"}] $q from=[dict get $crossings n$index] to=$end"
        incr index
    }
    if {$pass && [llength $measures]} {
        set extremes [measure $measures]
        set index 0
        foreach capture $captures {
            lassign $capture edge value
            if {![dict exists $extremes k$index]} {set pass 0; break}
            set extreme [dict get $extremes k$index]
            if {$value ? $extreme < 0.9 * $vdd : $extreme > 0.1 * $vdd} {set pass 0}
            incr index
        }
    }
    discard
    return [list $pass $delays]
}

# One search: with a reference, the trial at the passing bound gives the
# delays that every later trial must keep within 10 %, and a sweep from that
# bound finds the first failure. Without one, a plain bisection.
proc ::rocsyn::char::search {cell vdd sequence pass fail steps what {reference 1}} {
    variable points
    if {!$reference} {
        return [bisect [list ::rocsyn::char::search_trial $cell $vdd $sequence {}] $pass $fail $steps $what]
    }
    lassign [{*}$sequence $pass] waves stop captures
    lassign [captures $cell $vdd $waves $stop $captures] ok delays
    if {!$ok} {error "$what: the trial fails at its passing bound [format %.4g $pass]"}
    return [sweep [list ::rocsyn::char::search_trial $cell $vdd $sequence $delays] $pass $fail $points $steps $what]
}

proc ::rocsyn::char::search_trial {cell vdd sequence reference value} {
    lassign [{*}$sequence $value] waves stop captures
    return [lindex [captures $cell $vdd $waves $stop $captures $reference] 0]
}

proc ::rocsyn::char::constraints {cell vdd} {
    variable slews
    variable point
    variable steps
    variable slowest
    set name [dict get $cell name]
    lassign [flop_pins $cell] data clock
    set full [ramp [lindex $slews [lindex $point 0]]]
    set lines {}
    foreach value {1 0} {
        set edge [expr {$value ? "rise" : "fall"}]
        set sequence [list ::rocsyn::char::edge_sequence setup $clock $data $value $full $vdd]
        lappend lines [list $name/$data/setup_rising/$edge \
            [search $cell $vdd $sequence 0.6e-9 -0.4e-9 $steps "$name setup of $data $edge"]]
        # hold of a data edge after the clock, which must leave the old value stored
        set sequence [list ::rocsyn::char::edge_sequence hold $clock $data [expr {1 - $value}] $full $vdd]
        lappend lines [list $name/$data/hold_rising/$edge \
            [search $cell $vdd $sequence 0.6e-9 -0.4e-9 $steps "$name hold of $data $edge"]]
    }
    foreach level {high low} {
        set sequence [list ::rocsyn::char::pulse_sequence $clock $data $level $full $vdd]
        lappend lines [list $name/$clock/min_pulse_width/$level \
            [search $cell $vdd $sequence 1e-9 5e-12 $steps "$name $level pulse width of $clock"]]
    }

    # largest clock transition, searched for slow rising and slow falling edges
    set largest {}
    foreach edge {rise fall} {
        set sequence [list ::rocsyn::char::slow_sequence $clock $data $edge $full $vdd]
        set what "$name largest $clock $edge time"
        lassign [{*}$sequence $slowest] waves stop captures
        lassign [captures $cell $vdd $waves $stop $captures] ok
        if {$ok} {
            lappend largest $slowest
            continue
        }
        lappend largest [search $cell $vdd $sequence [lindex $slews end] $slowest $steps $what 0]
    }
    lappend lines [list $name/$clock/max_transition [tcl::mathfunc::min {*}$largest]]
    return $lines
}

# SEQUENCES
# Each returns the waves, the stop time and the captures of one trial. The
# clock starts low, and its first edge stores the opposite of the value under
# test, which is not checked: the op point leaves Q anywhere.
# Setup moves the data edge to VALUE to SETUP before the clock edge; hold
# sets VALUE early and moves the edge away from it to HOLD after the clock.
proc ::rocsyn::char::edge_sequence {kind clock data value full vdd offset} {
    set start 0.3e-9
    set phase 1e-9
    set edge [expr {$start + 2 * $phase}]
    if {$kind eq "setup"} {
        set data_ramps [list [list [expr {$edge - $offset}] $full]]
    } else {
        set data_ramps [list [list [expr {$start + 1.5 * $phase}] $full] [list [expr {$edge + $offset}] $full]]
    }
    set waves [dict create \
        $clock [wave 0 [list [list $start $full] [list [expr {$start + $phase}] $full] \
            [list $edge $full] [list [expr {$edge + $phase}] $full]] $vdd] \
        $data [wave [expr {1 - $value}] $data_ramps $vdd]]
    set captures [list [list $edge $value [expr {$edge + $phase}] $full]]
    return [list $waves [expr {$edge + 1.5 * $phase}] $captures]
}

# A high pulse stores 1 and then 0; a low pulse between two long high phases
# precedes the edges that store 0 and then 1.
proc ::rocsyn::char::pulse_sequence {clock data level full vdd width} {
    set start 0.3e-9
    set phase 1e-9
    if {$level eq "high"} {
        set first [expr {$start + 2 * $phase}]
        set second [expr {$first + 2 * $phase}]
        set clock_ramps [list [list $start $full] [list [expr {$start + $phase}] $full] \
            [list $first $full] [list [expr {$first + $width}] $full] \
            [list $second $full] [list [expr {$second + $width}] $full]]
        set data_ramps [list [list [expr {$start + 1.5 * $phase}] $full] \
            [list [expr {$first + 1.5 * $phase}] $full]]
        set captures [list [list $first 1 $second $full] \
            [list $second 0 [expr {$second + 2 * $phase}] $full]]
        set stop [expr {$second + 2 * $phase}]
    } else {
        set first [expr {$start + 2 * $phase}]
        set second [expr {$first + $phase + $width}]
        set third [expr {$second + $phase + $width}]
        set clock_ramps [list [list $start $full] [list [expr {$start + $phase}] $full] \
            [list $first $full] [list [expr {$first + $phase}] $full] \
            [list $second $full] [list [expr {$second + $phase}] $full] \
            [list $third $full] [list [expr {$third + $phase}] $full]]
        set data_ramps [list [list [expr {$start + 1.5 * $phase}] $full] \
            [list [expr {$first + 0.5 * $phase}] $full] [list [expr {$second + 0.5 * $phase}] $full]]
        set captures [list [list $first 1 [expr {$first + $phase}] $full] \
            [list $second 0 [expr {$second + $phase}] $full] \
            [list $third 1 [expr {$third + $phase}] $full]]
        set stop [expr {$third + 1.5 * $phase}]
    }
    set waves [dict create $clock [wave 0 $clock_ramps $vdd] $data [wave 0 $data_ramps $vdd]]
    return [list $waves $stop $captures]
}

# Slow clock edges of a given 20 to 80 % time, rising or falling, around the
# captures of 1 and then 0.
proc ::rocsyn::char::slow_sequence {clock data edge full vdd slew} {
    set slow [ramp $slew]
    set rise [expr {$edge eq "rise" ? $slow : $full}]
    set fall [expr {$edge eq "fall" ? $slow : $full}]
    set start 0.3e-9
    set phase [expr {1e-9 + $slow}]
    set times {}
    set ramps {}
    for {set index 0} {$index < 6} {incr index} {
        set time [expr {$start + $index * $phase}]
        lappend times $time
        lappend ramps [list $time [expr {$index % 2 ? $fall : $rise}]]
    }
    lassign $times first - second - third
    set data_ramps [list [list [expr {$first + 1.5 * $phase}] $full] [list [expr {$second + 1.5 * $phase}] $full]]
    set waves [dict create $clock [wave 0 $ramps $vdd] $data [wave 0 $data_ramps $vdd]]
    set captures [list [list $second 1 [expr {$second + 2 * $phase}] $rise] \
        [list $third 0 [expr {$third + 2 * $phase}] $rise]]
    return [list $waves [expr {$start + 6 * $phase}] $captures]
}

# CORNER
# Characterises cells at one corner in one ngspice session and writes
# FOLDER/CELL.txt for each. A cell's file appears only once all of its
# figures are in, and the old one goes first.
proc ::rocsyn::char::corner {corner info cells folder} {
    variable slews
    variable loads
    variable point
    file mkdir $folder
    foreach cell $cells {file delete -force [file join $folder [dict get $cell name].txt]}
    set simulated [lmap cell $cells {
        if {[lindex [dict get $cell logic] 0] eq "none"} continue
        set cell
    }]
    set vdd [dict get $info vdd]
    foreach cell $cells {
        if {![file readable [dict get $cell layout]]} {
            error "[dict get $cell name]: no layout [dict get $cell layout]"
        }
    }
    if {[llength $simulated]} {
        set netlists {}
        foreach cell $simulated {
            set path [dict get $cell extracted]
            if {![file readable $path]} {
                error "[dict get $cell name]: no extracted netlist $path (signoff extract writes it)"
            }
            lappend netlists $path
        }
    }
    set signatures [dict get [signatures [list [dict merge [list name $corner] $info]] $cells] $corner]
    if {[llength $simulated]} {
        deck [file join $folder bench.sp] $corner $info $simulated $netlists
        open_session $folder
    }
    try {
        if {[llength $simulated]} {run [list "source [file normalize [file join $folder bench.sp]]"]}
        foreach cell $cells {
            set name [dict get $cell name]
            set lines [list [list vdd $vdd] [list temp [dict get $info temp]] \
                [concat index/slew $slews] [concat index/load $loads] \
                [list index/constraint_slew [lindex $slews [lindex $point 0]]] \
                [list $name/area [dict get $cell area]]]
            switch -- [lindex [dict get $cell logic] 0] {
                comb {set lines [concat $lines [comb $cell $vdd]]}
                dff {set lines [concat $lines [dff $cell $vdd $corner]]}
                none {}
                default {error "$name: unknown logic '[dict get $cell logic]'"}
            }
            set path [file join $folder $name.txt]
            set handle [open $path.partial w]
            puts $handle "# written by rocsyn::char at $corner ([dict get $info process], $vdd V, [dict get $info temp] C)"
            puts $handle "# inputs [dict get $signatures $name]"
            foreach line $lines {
                puts $handle [join [concat [lindex $line 0] [lmap value [lrange $line 1 end] {format %.6g $value}]] " "]
            }
            close $handle
            file rename -force $path.partial $path
        }
    } finally {
        if {[llength $simulated]} {close_session}
    }
}

# RECORD OF INPUTS
# Each results file carries a SHA-256 of what it was made from: the cell's
# layout, extracted netlist, ports, logic and area, the corner, the kit folder
# and the characteriser's files. File times are not used, because a checkout
# or a copy moves them either way, and at a resolution of one second a layout
# drawn in the second of its results does not look newer.

# Signatures as a dict of corner and cell name; a cell with a file that can't
# be read gets none.
proc ::rocsyn::char::signatures {corners cells} {
    variable sources
    set digests {}
    set characteriser [lmap source $sources {digest [file join $::rocsyn::root rocsyn $source] digests}]
    set kit [file normalize [file join $::env(PDK_ROOT) ihp-sg13g2]]
    set result {}
    foreach cell $cells {
        set paths [list [dict get $cell layout]]
        if {[lindex [dict get $cell logic] 0] ne "none"} {lappend paths [dict get $cell extracted]}
        set files [lmap path $paths {digest $path digests}]
        set complete [expr {"" ni [concat $characteriser $files]}]
        set own [dict filter $cell key name kind logic ports directions area]
        foreach corner $corners {
            set settings [lmap key {name process vdd temp} {list $key [dict get $corner $key]}]
            set signature [expr {$complete ? [sha2::sha256 -hex [list $kit $characteriser $own $files $settings]] : ""}]
            dict set result [dict get $corner name] [dict get $cell name] $signature
        }
    }
    return $result
}

# each file is read once a call
proc ::rocsyn::char::digest {path cache} {
    upvar 1 $cache digests
    if {![dict exists $digests $path]} {
        dict set digests $path [expr {[file isfile $path] && [file readable $path] ? [sha2::sha256 -hex -filename $path] : ""}]
    }
    return [dict get $digests $path]
}

# The signature that a results file records, or "" when it has none.
proc ::rocsyn::char::recorded {path} {
    if {[catch {open $path} handle]} {return ""}
    set text [read $handle]
    close $handle
    if {![regexp -line {^# inputs ([0-9a-f]{64})$} $text -> signature]} {return ""}
    return $signature
}

# The corners of the locked limits: name, process, vdd and temp of each
# [[corner]] table.
proc ::rocsyn::char::corners {path} {
    if {![file readable $path]} {error "corner list $path not found"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$inside} {lappend result [finish_corner $current $path]}
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: unparsed line in a corner: $line"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {lappend result [finish_corner $current $path]}
    if {![llength $result]} {error "$path has no \[\[corner\]\]"}
    return $result
}

proc ::rocsyn::char::finish_corner {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {error "$path: a corner has no $key"}
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path: corner [dict get $corner name] has $key '[dict get $corner $key]'"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$path: corner [dict get $corner name] has process '[dict get $corner process]'"
    }
    return [dict filter $corner key name process vdd temp]
}
