Comparison of tspc_mdff with the kit flip-flop sg13g2_dfrbp_1

.param tclk=4n
.param ramp=50p
.param load=3f
.param tours=4n
.param tkit=4n

* ENERGY AND DELAY
* Every instance has its own supply and its own clock source, so that the
* charge of each is integrated apart. D of the toggling pair changes at each
* falling clock edge, and Q carries the load. The clock ramp of 50 ps is a
* 20 to 80 % slew of 30 ps.
vdata data 0 PULSE(0 {vdd} {tclk/2} {ramp} {ramp} {tclk-ramp} {2*tclk})
vhigh high 0 {vdd}
vreset reset 0 {vdd}

vlow_ours low_ours 0 {vdd}
vclk_low_ours clk_low_ours 0 PULSE(0 {vdd} 0 {ramp} {ramp} {tclk/2-ramp} {tclk})
xlow_ours 0 clk_low_ours q_low_ours low_ours 0 tspc_mdff
clow_ours q_low_ours 0 {load}

vhigh_ours high_ours 0 {vdd}
vclk_high_ours clk_high_ours 0 PULSE(0 {vdd} 0 {ramp} {ramp} {tclk/2-ramp} {tclk})
xhigh_ours high clk_high_ours q_high_ours high_ours 0 tspc_mdff
chigh_ours q_high_ours 0 {load}

vtoggle_ours toggle_ours 0 {vdd}
vclk_toggle_ours clk_toggle_ours 0 PULSE(0 {vdd} 0 {ramp} {ramp} {tclk/2-ramp} {tclk})
xtoggle_ours data clk_toggle_ours q_toggle_ours toggle_ours 0 tspc_mdff
ctoggle_ours q_toggle_ours 0 {load}

vlow_kit low_kit 0 {vdd}
vclk_low_kit clk_low_kit 0 PULSE(0 {vdd} 0 {ramp} {ramp} {tclk/2-ramp} {tclk})
xlow_kit q_low_kit qn_low_kit clk_low_kit 0 reset low_kit 0 sg13g2_dfrbp_1
clow_kit q_low_kit 0 {load}

vhigh_kit high_kit 0 {vdd}
vclk_high_kit clk_high_kit 0 PULSE(0 {vdd} 0 {ramp} {ramp} {tclk/2-ramp} {tclk})
xhigh_kit q_high_kit qn_high_kit clk_high_kit high reset high_kit 0 sg13g2_dfrbp_1
chigh_kit q_high_kit 0 {load}

vtoggle_kit toggle_kit 0 {vdd}
vclk_toggle_kit clk_toggle_kit 0 PULSE(0 {vdd} 0 {ramp} {ramp} {tclk/2-ramp} {tclk})
xtoggle_kit q_toggle_kit qn_toggle_kit clk_toggle_kit data reset toggle_kit 0 sg13g2_dfrbp_1
ctoggle_kit q_toggle_kit 0 {load}

* DIVIDERS
* The kit's inverter has its output first.
vdivide divide 0 {vdd}
vclk_div_ours clk_div_ours 0 PULSE(0 {vdd} 0 {ramp} {ramp} {tours/2-ramp} {tours})
xours_div d_div_ours clk_div_ours q_div_ours divide 0 tspc_mdff
xours_inv q_div_ours d_div_ours divide 0 inv_1
vclk_div_kit clk_div_kit 0 PULSE(0 {vdd} 0 {ramp} {ramp} {tkit/2-ramp} {tkit})
xkit_div q_div_kit qn_div_kit clk_div_kit d_div_kit reset divide 0 sg13g2_dfrbp_1
xkit_inv d_div_kit q_div_kit divide 0 sg13g2_inv_1

.control
set num_threads=1

* SETTINGS
set tclk = 4e-9
set settle = 2
set cycles = 4
set low_ghz = 0.25
set high_ghz = 8
set steps = 8
set settle_periods = 1
set judged = 8
set divider = 50

* ENERGY AND DELAY RUN
* Two clock cycles leave the state of the DC point, and the next four are
* integrated. They hold two rising and two falling Q of the toggling pair.
let start = $settle * $tclk
let stop = start + $cycles * $tclk
let largest = $tclk / 400
set start = $&start
set stop = $&stop
set largest = $&largest
tran 1p $stop 0 $largest

let total = length(time)
let final = time[total - 1]
set broken = 0
if final lt 0.999 * $stop
  echo "compare: the energy run stopped at $&final s of $stop s"
  set broken = 1
end

if $broken eq 0
  let last = total - 1
  let prior = total - 2
  set last = $&last
  set prior = $&prior
  let supply = vecmax(v(high))
  let half = supply / 2
  set half = $&half
  let stamp = time[1,$last]
  let step = time[1,$last] - time[0,$prior]
  let slices = (stamp gt $start) and (stamp le $stop)

  * supply energy per cycle, from the charge times VDD
  foreach case low_ours high_ours toggle_ours low_kit high_kit toggle_kit
    let current = -i(v$case)
    let charge = mean((current[1,$last] + current[0,$prior]) / 2 * step * slices) * length(slices)
    let energy_$case = charge * supply / $cycles * 1e15
  end

  * clock pin energy per cycle
  * An ideal source takes back on the falling edge what it gave on the rising
  * one, so its own v times i nets out near zero. The charge that it gives
  * while the clock is high, from each rising edge to the next falling one, is
  * what a clock driver would draw from its supply, and that charge times VDD
  * is counted.
  let high_phase = slices * 0
  let index = 0
  while index lt $cycles
    let from = $start + index * $tclk
    let high_phase = high_phase + ((stamp gt from) and (stamp le from + $tclk / 2))
    let index = index + 1
  end
  foreach case low_ours high_ours toggle_ours low_kit high_kit toggle_kit
    let current = -i(vclk_$case)
    let charge = mean((current[1,$last] + current[0,$prior]) / 2 * step * high_phase) * length(high_phase)
    let pin_$case = charge * supply / $cycles * 1e15
  end

  * clock to Q at the rising edges 3 and 4, where Q rises and then falls
  let edge_rise = 3 * $tclk
  let edge_fall = 4 * $tclk
  set edge_rise = $&edge_rise
  set edge_fall = $&edge_fall
  foreach cell ours kit
    meas tran rise_$cell trig v(clk_toggle_$cell) val=$half rise=1 td=$edge_rise targ v(q_toggle_$cell) val=$half rise=1 td=$edge_rise
    meas tran fall_$cell trig v(clk_toggle_$cell) val=$half rise=1 td=$edge_fall targ v(q_toggle_$cell) val=$half fall=1 td=$edge_fall
  end

  * FIGURES OF THE ENERGY RUN
  * The held figure is the mean of D low and D high, and the total is the
  * supply energy plus the clock pin energy.
  foreach cell ours kit
    let energy_held_$cell = (energy_low_$cell + energy_high_$cell) / 2
    let pin_held_$cell = (pin_low_$cell + pin_high_$cell) / 2
    foreach state low high held toggle
      let {$cell}_supply_{$state}_fj = energy_{$state}_$cell
      let {$cell}_pin_{$state}_fj = pin_{$state}_$cell
      let {$cell}_total_{$state}_fj = energy_{$state}_$cell + pin_{$state}_$cell
    end
    let {$cell}_rise_ps = rise_$cell * 1e12
    let {$cell}_fall_ps = fall_$cell * 1e12
  end
  print ours_supply_low_fj ours_supply_high_fj ours_supply_held_fj ours_supply_toggle_fj
  print ours_pin_low_fj ours_pin_high_fj ours_pin_held_fj ours_pin_toggle_fj
  print ours_total_low_fj ours_total_high_fj ours_total_held_fj ours_total_toggle_fj
  print kit_supply_low_fj kit_supply_high_fj kit_supply_held_fj kit_supply_toggle_fj
  print kit_pin_low_fj kit_pin_high_fj kit_pin_held_fj kit_pin_toggle_fj
  print kit_total_low_fj kit_total_high_fj kit_total_held_fj kit_total_toggle_fj
  print ours_rise_ps ours_fall_ps kit_rise_ps kit_fall_ps
end

* TOGGLE SEARCH
* Both dividers run in every transient, each at its own frequency, and the
* clocks of the energy run are held low by a period of 1 s. Run 0 is the
* lower bound, which each divider must pass, and run 1 the upper bound, which
* each must fail. Each following step takes the geometric mean of the cell's
* last passing and first failing frequency, so the limit lies less than 1.4%
* above the figure. A run passes for a cell when, over the judged output
* periods after the settling one, its Q rises through VDD/2 exactly once per
* output period and crosses 90% upwards and 10% downwards as often.
let count = 2 + $steps
set runs = $&count
set run = 0
set lower_ours = $low_ghz
set upper_ours = $high_ghz
set lower_kit = $low_ghz
set upper_kit = $high_ghz
set found_ours = 1
set found_kit = 1
alterparam tclk = 1

while $run lt $runs
  if $broken eq 1
    break
  end
  if $run eq 0
    set ghz_ours = $low_ghz
  else
    if $run eq 1
      set ghz_ours = $high_ghz
    else
      let middle = sqrt($lower_ours * $upper_ours)
      set ghz_ours = $&middle
    end
  end
  if $run eq 0
    set ghz_kit = $low_ghz
  else
    if $run eq 1
      set ghz_kit = $high_ghz
    else
      let middle = sqrt($lower_kit * $upper_kit)
      set ghz_kit = $&middle
    end
  end
  let period_ours = 1e-9 / $ghz_ours
  let period_kit = 1e-9 / $ghz_kit
  let longest = 2 * ($settle_periods + $judged) * max(period_ours, period_kit)
  let largest = min(period_ours, period_kit) / $divider
  set period_ours = $&period_ours
  set period_kit = $&period_kit
  set stop = $&longest
  set largest = $&largest
  alterparam tours = $period_ours
  alterparam tkit = $period_kit
  reset
  tran 1p $stop 0 $largest

  let total = length(time)
  let final = time[total - 1]
  if final lt 0.999 * $stop
    echo "compare: search run $run stopped at $&final s of $stop s"
    set broken = 1
    break
  end
  let last = total - 1
  let prior = total - 2
  set last = $&last
  set prior = $&prior
  let supply = vecmax(v(divide))
  let stamp = time[1,$last]

  * JUDGEMENT OF OURS
  let begin = 2 * $settle_periods * $period_ours
  let end = begin + 2 * $judged * $period_ours
  let inside = (stamp ge begin) and (stamp lt end)
  let wave = v(q_div_ours)
  let mid_side = wave gt 0.5 * supply
  let top_side = wave gt 0.9 * supply
  let bottom_side = wave lt 0.1 * supply
  let mid_rises = mid_side[1,$last] gt mid_side[0,$prior]
  let top_rises = top_side[1,$last] gt top_side[0,$prior]
  let bottom_falls = bottom_side[1,$last] gt bottom_side[0,$prior]
  let mid_count = mean(mid_rises * inside) * length(inside)
  let top_count = mean(top_rises * inside) * length(inside)
  let bottom_count = mean(bottom_falls * inside) * length(inside)
  let wrong = (abs(mid_count - $judged) gt 0.5) or (abs(top_count - $judged) gt 0.5) or (abs(bottom_count - $judged) gt 0.5)
  set pass = 1
  if wrong
    set pass = 0
  end
  echo "compare: run $run, ours at $ghz_ours GHz, $&mid_count/$&top_count/$&bottom_count of $judged, pass $pass"
  if $run eq 0
    if $pass eq 0
      echo "compare: no ours_fmax_ghz, because it fails at the lower bound of $low_ghz GHz"
      set found_ours = 0
    end
  else
    if $run eq 1
      if $pass eq 1
        echo "compare: no ours_fmax_ghz, because it passes at the upper bound of $high_ghz GHz"
        set found_ours = 0
      end
    else
      if $pass eq 1
        set lower_ours = $ghz_ours
      else
        set upper_ours = $ghz_ours
      end
    end
  end

  * JUDGEMENT OF KIT
  let begin = 2 * $settle_periods * $period_kit
  let end = begin + 2 * $judged * $period_kit
  let inside = (stamp ge begin) and (stamp lt end)
  let wave = v(q_div_kit)
  let mid_side = wave gt 0.5 * supply
  let top_side = wave gt 0.9 * supply
  let bottom_side = wave lt 0.1 * supply
  let mid_rises = mid_side[1,$last] gt mid_side[0,$prior]
  let top_rises = top_side[1,$last] gt top_side[0,$prior]
  let bottom_falls = bottom_side[1,$last] gt bottom_side[0,$prior]
  let mid_count = mean(mid_rises * inside) * length(inside)
  let top_count = mean(top_rises * inside) * length(inside)
  let bottom_count = mean(bottom_falls * inside) * length(inside)
  let wrong = (abs(mid_count - $judged) gt 0.5) or (abs(top_count - $judged) gt 0.5) or (abs(bottom_count - $judged) gt 0.5)
  set pass = 1
  if wrong
    set pass = 0
  end
  echo "compare: run $run, kit at $ghz_kit GHz, $&mid_count/$&top_count/$&bottom_count of $judged, pass $pass"
  if $run eq 0
    if $pass eq 0
      echo "compare: no kit_fmax_ghz, because it fails at the lower bound of $low_ghz GHz"
      set found_kit = 0
    end
  else
    if $run eq 1
      if $pass eq 1
        echo "compare: no kit_fmax_ghz, because it passes at the upper bound of $high_ghz GHz"
        set found_kit = 0
      end
    else
      if $pass eq 1
        set lower_kit = $ghz_kit
      else
        set upper_kit = $ghz_kit
      end
    end
  end

  let next = $run + 1
  set run = $&next
end

* FIGURES
if $broken eq 0
  if $found_ours eq 1
    let ours_fmax_ghz = $lower_ours
    print ours_fmax_ghz
  end
  if $found_kit eq 1
    let kit_fmax_ghz = $lower_kit
    print kit_fmax_ghz
  end
end
.endc
.end
