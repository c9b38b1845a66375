Setup and hold of tspc_mdff and sg13g2_dfrbp_1 by two criteria

* FLIP-FLOPS
* One instance of each cell for each constraint and D edge, all on one
* clock. RESET_B of the kit cell is tied high and Q_N is left open. The clock
* and every D source are set by alter in the control section.
.csparam level = {vdd}
.param load = 3f

vsupply supply 0 {vdd}
vclk clk 0 PWL(0 0 1n 0)

xours_setup_rise d_ours_setup_rise clk q_ours_setup_rise supply 0 tspc_mdff
xours_setup_fall d_ours_setup_fall clk q_ours_setup_fall supply 0 tspc_mdff
xours_hold_rise d_ours_hold_rise clk q_ours_hold_rise supply 0 tspc_mdff
xours_hold_fall d_ours_hold_fall clk q_ours_hold_fall supply 0 tspc_mdff
xkit_setup_rise q_kit_setup_rise qn_kit_setup_rise clk d_kit_setup_rise supply supply 0 sg13g2_dfrbp_1
xkit_setup_fall q_kit_setup_fall qn_kit_setup_fall clk d_kit_setup_fall supply supply 0 sg13g2_dfrbp_1
xkit_hold_rise q_kit_hold_rise qn_kit_hold_rise clk d_kit_hold_rise supply supply 0 sg13g2_dfrbp_1
xkit_hold_fall q_kit_hold_fall qn_kit_hold_fall clk d_kit_hold_fall supply supply 0 sg13g2_dfrbp_1

vd_ours_setup_rise d_ours_setup_rise 0 PWL(0 0 1n 0)
vd_ours_setup_fall d_ours_setup_fall 0 PWL(0 0 1n 0)
vd_ours_hold_rise d_ours_hold_rise 0 PWL(0 0 1n 0)
vd_ours_hold_fall d_ours_hold_fall 0 PWL(0 0 1n 0)
vd_kit_setup_rise d_kit_setup_rise 0 PWL(0 0 1n 0)
vd_kit_setup_fall d_kit_setup_fall 0 PWL(0 0 1n 0)
vd_kit_hold_rise d_kit_hold_rise 0 PWL(0 0 1n 0)
vd_kit_hold_fall d_kit_hold_fall 0 PWL(0 0 1n 0)

cq_ours_setup_rise q_ours_setup_rise 0 {load}
cq_ours_setup_fall q_ours_setup_fall 0 {load}
cq_ours_hold_rise q_ours_hold_rise 0 {load}
cq_ours_hold_fall q_ours_hold_fall 0 {load}
cq_kit_setup_rise q_kit_setup_rise 0 {load}
cq_kit_setup_fall q_kit_setup_fall 0 {load}
cq_kit_hold_rise q_kit_hold_rise 0 {load}
cq_kit_hold_fall q_kit_hold_fall 0 {load}

.control
set num_threads=1

* SETTINGS
* Waveforms, load and bounds are those of rocsyn::char: a 20 to 80 % slew of
* 30 ps on D and CLK (a full ramp of 50 ps), 3 fF on Q, and a search from
* 0.6 ns towards -0.4 ns. The sweep takes 20 points 50 ps apart where
* rocsyn::char takes 40 points 25 ps apart, and bisects 7 times instead of 6.
* The first step of the bisection lands on the point that the sweep left
* out, so the figures fall on the same 0.39 ps grid as the Liberty's, and
* only a failing span narrower than 50 ps can tell the two apart.
set names = ( ours_setup_rise ours_setup_fall ours_hold_rise ours_hold_fall kit_setup_rise kit_setup_fall kit_hold_rise kit_hold_fall )
set count = 8
set ramp = 50e-12
set start = 0.3e-9
set phase = 1e-9
set pass = 0.6e-9
set fail = -0.4e-9
set points = 20
set steps = 7
set step = 5e-12

* SEQUENCE
* CLK rises at start, falls a phase later and rises again at the edge under
* test, two phases after start, and the phase that follows must hold the new
* value. The first edge stores the opposite of that value. A setup trial moves
* the one D edge to the offset before the edge under test. A hold trial brings
* D to the value to be stored half way through the first low phase, and moves
* its edge back to the offset after the edge under test. Nothing after the
* end of that phase is judged, so the transient stops there, four time steps
* on, where rocsyn::char runs on for half a phase.
let edge = $start + 2 * $phase
let finish = edge + $phase
let early = $start + 1.5 * $phase
let half = level / 2
let top = 0.9 * level
let clock_up = $start + $ramp
let clock_high = $start + $phase
let clock_down = clock_high + $ramp
let edge_up = edge + $ramp
let finish_down = finish + $ramp
let early_end = early + $ramp
alter @vclk[pwl] = [ 0 0 $start 0 $&clock_up $&level $&clock_high $&level $&clock_down 0 $&edge 0 $&edge_up $&level $&finish $&level $&finish_down 0 ]

* SEARCH STATE
* Vectors made before the first transient belong to the constant plot, which
* every later plot sees, so they carry each search from trial to trial, one
* element a name of the list above. A hold trial stores the value that D
* leaves, a setup trial the value that it takes. The stages are 0 sweep,
* 1 bisection by clock-to-Q, 2 bisection by the captured value, 3 done and
* 4 no figure.
compose hold values 0 0 1 1 0 0 1 1
compose target values 1 0 0 1 1 0 0 1
let stage = vector($count) * 0
let bisected = vector($count) * 0
let relaxed = vector($count) * 0
let offset = vector($count) * 0
let quick_pass = vector($count) * 0
let quick_fail = vector($count) * 0
let quick_found = vector($count) * 0
let kept_pass = vector($count) * 0
let kept_fail = vector($count) * 0
let trials = 1 + $points + 2 * $steps
let trial = 0
let run_end = finish + 4 * $step
set broken = 0
foreach name $names
  save q_$name
end

* TRIALS
* Each trial takes every search one step further. A search that is over
* keeps its D edge at the passing bound.
while trial lt trials
  let slot = 0
  foreach name $names
    let value = $pass
    if stage[slot] eq 0
      let value = $pass + ($fail - $pass) * trial / $points
    end
    if stage[slot] eq 1
      let value = (quick_pass[slot] + quick_fail[slot]) / 2
    end
    if stage[slot] eq 2
      let value = (kept_pass[slot] + kept_fail[slot]) / 2
    end
    let offset[slot] = value
    let from = (1 - target[slot]) * level
    let to = target[slot] * level
    if hold[slot] eq 0
      let moved = edge - value
      let moved_end = moved + $ramp
      alter @vd_{$name}[pwl] = [ 0 $&from $&moved $&from $&moved_end $&to ]
    else
      let moved = edge + value
      let moved_end = moved + $ramp
      alter @vd_{$name}[pwl] = [ 0 $&from $&early $&from $&early_end $&to $&moved $&to $&moved_end $&from ]
    end
    let slot = slot + 1
  end

  destroy all
  tran $step $&run_end 0 $step
  let total = length(time)
  let final = time[total - 1]
  if final lt 0.999 * run_end
    echo "constraints: trial $&trial stopped at $&final s of $&run_end s"
    set broken = 1
    break
  end

* JUDGEMENT
* Each output is judged towards the value that it must store. It must cross
* the middle and then 90 % after the edge under test, and stay above 90 %
* from there to the end of the phase (captured value). The delay criterion
* also holds clock-to-Q, from CLK at 50 % to Q at 50 %, within 10 % of its
* value at the passing bound. Crossing times are interpolated between the
* time points on either side, and a level that Q never crosses reads as
* crossed at 1 s, long after the phase has ended.
  let last = total - 1
  let prior = total - 2
  set last = $&last
  set prior = $&prior
  let before = time[0,$prior]
  let after = time[1,$last]
  let late = after gt edge
  let slot = 0
  foreach name $names
    let wave = v(q_$name)
    let toward = target[slot] * wave + (1 - target[slot]) * (level - wave)
    let low_side = toward[0,$prior]
    let high_side = toward[1,$last]
    let cross = late and (high_side ge half) and (low_side lt half)
    let moment = before + (half - low_side) / (cross * (high_side - low_side) + 1 - cross) * (after - before)
    let middle = vecmin(cross * moment + (1 - cross))
    let cross = late and (high_side ge top) and (low_side lt top)
    let moment = before + (top - low_side) / (cross * (high_side - low_side) + 1 - cross) * (after - before)
    let reached = vecmin(cross * moment + (1 - cross))
    let inside = (after ge reached) and (after le finish)
    let lowest = vecmin(inside * high_side + (1 - inside) * level)
    let kept = (middle lt finish) and (reached lt finish) and (lowest ge top)
    let delay = middle - edge - $ramp / 2
    let quick = kept and (delay le 1.1 * relaxed[slot])
    let value = offset[slot]

    if stage[slot] eq 0
      if trial eq 0
        if kept
          let relaxed[slot] = delay
          let quick_pass[slot] = value
          let kept_pass[slot] = value
        else
          echo "constraints: $name fails at its passing bound of $pass s"
          let stage[slot] = 4
        end
      else
        if quick_found[slot] eq 0
          if quick
            let quick_pass[slot] = value
          else
            let quick_fail[slot] = value
            let quick_found[slot] = 1
          end
        end
        if kept
          let kept_pass[slot] = value
          if trial ge $points
            echo "constraints: $name passes at every point from $pass s to $fail s"
            let stage[slot] = 4
          end
        else
          let kept_fail[slot] = value
          let stage[slot] = 1
        end
      end
    else
      if stage[slot] eq 1
        if quick
          let quick_pass[slot] = value
        else
          let quick_fail[slot] = value
        end
      end
      if stage[slot] eq 2
        if kept
          let kept_pass[slot] = value
        else
          let kept_fail[slot] = value
        end
      end
      if stage[slot] lt 3
        let bisected[slot] = bisected[slot] + 1
        if bisected[slot] ge $steps
          let stage[slot] = stage[slot] + 1
          let bisected[slot] = 0
        end
      end
    end
    let slot = slot + 1
  end

  let trial = trial + 1
  let open = vecmax(stage lt 3)
  if open eq 0
    break
  end
end

* FIGURES
* A search that ended without a figure says why above and prints nothing.
if $broken eq 0
  let used = trial
  echo "constraints: $&used trials"
  let slot = 0
  foreach name $names
    if stage[slot] eq 3
      let {$name}_captured_ps = kept_pass[slot] * 1e12
      let {$name}_delay_ps = quick_pass[slot] * 1e12
      let relaxed_ps = relaxed[slot] * 1e12
      print {$name}_captured_ps {$name}_delay_ps
      echo "constraints: $name relaxed clock-to-Q $&relaxed_ps ps"
    end
    if stage[slot] lt 3
      echo "constraints: $name has no figure after $&trial trials"
    end
    let slot = slot + 1
  end
end
.endc
.end
