Figures that a user chooses inv_1 and tspc_mdff by, at 30 ps slew and 3 fF

* The input ramps last 50 ps from rail to rail, a 20 to 80 % slew of 30 ps.
.param ramp=50p
.param load=3f

* TIMING AND INPUT CAPACITANCE OF INV_1
* A rises at 1 ns and falls at 2 ns.
vinv inv_vdd 0 {vdd}
vinv_a inv_a 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
xinv inv_a inv_y inv_vdd 0 inv_1
cinv inv_y 0 {load}

* TIMING AND INPUT CAPACITANCE OF TSPC_MDFF
* The clock has a period of 2 ns and rises at 1, 3, 5 and 7 ns. D rises at
* 2.5 ns and falls at 4.5 ns, in the low phases, so the edge at 3 ns stores 1
* and the edge at 5 ns stores 0. The edge at 7 ns finds D low and Q low.
vflop flop_vdd 0 {vdd}
vflop_clk flop_clk 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0
+ 3n 0 {3n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 5n 0 {5n+ramp} {vdd} 6n {vdd} {6n+ramp} 0
+ 7n 0 {7n+ramp} {vdd} 8n {vdd} {8n+ramp} 0)
vflop_d flop_d 0 PWL(0 0 2.5n 0 {2.5n+ramp} {vdd} 4.5n {vdd} {4.5n+ramp} 0)
xflop flop_d flop_clk flop_q flop_vdd 0 tspc_mdff
cflop flop_q 0 {load}

* CLOCK ENERGY OF TSPC_MDFF
* Three instances of their own, each clocked at 1 and 3 ns, which store the
* opposite of D and then its new value. In clock_00 and clock_11, D takes its
* level at 2.5 ns and the clock rises again at 5 ns and falls at 6 ns, so both
* edges find D equal to Q, D at its level for more than a clock cycle, and the
* fall follows a rise that left Q alone. In clock_turn, D changes in each high
* phase, one ns after the capture and half a ns before the fall, so the fall
* at 4.5 ns finds D 0 and Q 1, and the one at 7 ns D 1 and Q 0.
vclock_00 clock_vdd_00 0 {vdd}
vclock_clk_00 clock_clk_00 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0
+ 3n 0 {3n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 5n 0 {5n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vclock_d_00 clock_d_00 0 PWL(0 {vdd} 2.5n {vdd} {2.5n+ramp} 0)
xclock_00 clock_d_00 clock_clk_00 clock_q_00 clock_vdd_00 0 tspc_mdff
cclock_00 clock_q_00 0 {load}
vclock_11 clock_vdd_11 0 {vdd}
vclock_clk_11 clock_clk_11 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0
+ 3n 0 {3n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 5n 0 {5n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vclock_d_11 clock_d_11 0 PWL(0 0 2.5n 0 {2.5n+ramp} {vdd})
xclock_11 clock_d_11 clock_clk_11 clock_q_11 clock_vdd_11 0 tspc_mdff
cclock_11 clock_q_11 0 {load}
vclock_turn clock_vdd_turn 0 {vdd}
vclock_clk_turn clock_clk_turn 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0
+ 3n 0 {3n+ramp} {vdd} 4.5n {vdd} {4.5n+ramp} 0 5.5n 0 {5.5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)
vclock_d_turn clock_d_turn 0 PWL(0 0 2.5n 0 {2.5n+ramp} {vdd} 4n {vdd} {4n+ramp} 0
+ 6.5n 0 {6.5n+ramp} {vdd})
xclock_turn clock_d_turn clock_clk_turn clock_q_turn clock_vdd_turn 0 tspc_mdff
cclock_turn clock_q_turn 0 {load}

* HELD STATES
* Each instance has its own sources, named after its state. D starts at the
* value that Q must hold and the clock rises at 1 ns. Where the state has the
* clock low, it falls at 2 ns. Where D differs from the stored value, it
* changes at 2.5 ns, so with the clock high it changes after the edge, as the
* D of a divider does.
vsupply_a0 supply_a0 0 {vdd}
va_a0 a_a0 0 0
xinv_a0 a_a0 y_a0 supply_a0 0 inv_1
vsupply_a1 supply_a1 0 {vdd}
va_a1 a_a1 0 {vdd}
xinv_a1 a_a1 y_a1 supply_a1 0 inv_1
vsupply_clk0_d0_q0 supply_clk0_d0_q0 0 {vdd}
vclk_clk0_d0_q0 clk_clk0_d0_q0 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
vd_clk0_d0_q0 d_clk0_d0_q0 0 0
xflop_clk0_d0_q0 d_clk0_d0_q0 clk_clk0_d0_q0 q_clk0_d0_q0 supply_clk0_d0_q0 0 tspc_mdff
vsupply_clk0_d0_q1 supply_clk0_d0_q1 0 {vdd}
vclk_clk0_d0_q1 clk_clk0_d0_q1 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
vd_clk0_d0_q1 d_clk0_d0_q1 0 PWL(0 {vdd} 2.5n {vdd} {2.5n+ramp} 0)
xflop_clk0_d0_q1 d_clk0_d0_q1 clk_clk0_d0_q1 q_clk0_d0_q1 supply_clk0_d0_q1 0 tspc_mdff
vsupply_clk0_d1_q0 supply_clk0_d1_q0 0 {vdd}
vclk_clk0_d1_q0 clk_clk0_d1_q0 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
vd_clk0_d1_q0 d_clk0_d1_q0 0 PWL(0 0 2.5n 0 {2.5n+ramp} {vdd})
xflop_clk0_d1_q0 d_clk0_d1_q0 clk_clk0_d1_q0 q_clk0_d1_q0 supply_clk0_d1_q0 0 tspc_mdff
vsupply_clk0_d1_q1 supply_clk0_d1_q1 0 {vdd}
vclk_clk0_d1_q1 clk_clk0_d1_q1 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
vd_clk0_d1_q1 d_clk0_d1_q1 0 {vdd}
xflop_clk0_d1_q1 d_clk0_d1_q1 clk_clk0_d1_q1 q_clk0_d1_q1 supply_clk0_d1_q1 0 tspc_mdff
vsupply_clk1_d0_q0 supply_clk1_d0_q0 0 {vdd}
vclk_clk1_d0_q0 clk_clk1_d0_q0 0 PWL(0 0 1n 0 {1n+ramp} {vdd})
vd_clk1_d0_q0 d_clk1_d0_q0 0 0
xflop_clk1_d0_q0 d_clk1_d0_q0 clk_clk1_d0_q0 q_clk1_d0_q0 supply_clk1_d0_q0 0 tspc_mdff
vsupply_clk1_d0_q1 supply_clk1_d0_q1 0 {vdd}
vclk_clk1_d0_q1 clk_clk1_d0_q1 0 PWL(0 0 1n 0 {1n+ramp} {vdd})
vd_clk1_d0_q1 d_clk1_d0_q1 0 PWL(0 {vdd} 2.5n {vdd} {2.5n+ramp} 0)
xflop_clk1_d0_q1 d_clk1_d0_q1 clk_clk1_d0_q1 q_clk1_d0_q1 supply_clk1_d0_q1 0 tspc_mdff
vsupply_clk1_d1_q0 supply_clk1_d1_q0 0 {vdd}
vclk_clk1_d1_q0 clk_clk1_d1_q0 0 PWL(0 0 1n 0 {1n+ramp} {vdd})
vd_clk1_d1_q0 d_clk1_d1_q0 0 PWL(0 0 2.5n 0 {2.5n+ramp} {vdd})
xflop_clk1_d1_q0 d_clk1_d1_q0 clk_clk1_d1_q0 q_clk1_d1_q0 supply_clk1_d1_q0 0 tspc_mdff
vsupply_clk1_d1_q1 supply_clk1_d1_q1 0 {vdd}
vclk_clk1_d1_q1 clk_clk1_d1_q1 0 PWL(0 0 1n 0 {1n+ramp} {vdd})
vd_clk1_d1_q1 d_clk1_d1_q1 0 {vdd}
xflop_clk1_d1_q1 d_clk1_d1_q1 clk_clk1_d1_q1 q_clk1_d1_q1 supply_clk1_d1_q1 0 tspc_mdff

.control
set num_threads=1

* SETTINGS
set timing_stop = 9e-9
set timing_step = 2e-12
set still = 3e-9
set held_stop = 200e-6
set windows = 17

* A largest step of 50 ns reads every held state within 0.5 % of a run at
* 5 ns, which takes five times as long.
set held_step = 50e-9
set following = 3
set tolerance = 0.02
set flops = ( clk0_d0_q0 clk0_d0_q1 clk0_d1_q0 clk0_d1_q1 clk1_d0_q0 clk1_d0_q1 clk1_d1_q0 clk1_d1_q1 )
set inverters = ( a0 a1 )
set clock_done = 0

* TIMING RUN
tran 1p $timing_stop 0 $timing_step
let total = length(time)
let final = time[total - 1]
set timing_done = 1
if final lt 0.999 * $timing_stop
  echo "cells: the timing run stopped at $&final s of $timing_stop s"
  set timing_done = 0
end

if $timing_done eq 1
  let supply = vecmax(v(flop_vdd))
  let half = supply / 2
  let low = 0.2 * supply
  let high = 0.8 * supply
  set half = $&half
  set low = $&low
  set high = $&high
  let last_index = total - 1
  let prior_index = total - 2
  set last_index = $&last_index
  set prior_index = $&prior_index
  let stamp = time[1,$last_index]
  let step = time[1,$last_index] - time[0,$prior_index]

  * delay from input to output at VDD/2, transition from 20 to 80 %
  meas tran inv_fall trig v(inv_a) val=$half rise=1 targ v(inv_y) val=$half fall=1
  meas tran inv_rise trig v(inv_a) val=$half fall=1 targ v(inv_y) val=$half rise=1
  meas tran inv_fall_slew trig v(inv_y) val=$high fall=1 targ v(inv_y) val=$low fall=1
  meas tran inv_rise_slew trig v(inv_y) val=$low rise=1 targ v(inv_y) val=$high rise=1
  meas tran flop_rise trig v(flop_clk) val=$half rise=2 targ v(flop_q) val=$half rise=1 td=2.9e-9
  meas tran flop_fall trig v(flop_clk) val=$half rise=3 targ v(flop_q) val=$half fall=1 td=4.9e-9
  meas tran flop_rise_slew trig v(flop_q) val=$low rise=1 td=2.9e-9 targ v(flop_q) val=$high rise=1 td=2.9e-9
  meas tran flop_fall_slew trig v(flop_q) val=$high fall=1 td=4.9e-9 targ v(flop_q) val=$low fall=1 td=4.9e-9
  meas tran flop_q_before find v(flop_q) at=2.9e-9
  meas tran flop_q_stored find v(flop_q) at=4.9e-9
  meas tran flop_q_cleared find v(flop_q) at=6.9e-9
  meas tran flop_q_kept find v(flop_q) at=8.9e-9

  * input charge over the swing, from the start of each edge to the next
  * edge of any input of the cell, and the mean of rise and fall
  let charge_a = (-i(vinv_a)[1,$last_index] - i(vinv_a)[0,$prior_index]) / 2 * step
  let charge_clk = (-i(vflop_clk)[1,$last_index] - i(vflop_clk)[0,$prior_index]) / 2 * step
  let charge_d = (-i(vflop_d)[1,$last_index] - i(vflop_d)[0,$prior_index]) / 2 * step
  let a_up = mean(charge_a * ((stamp gt 1e-9) and (stamp le 2e-9))) * length(stamp)
  let a_down = mean(charge_a * ((stamp gt 2e-9) and (stamp le 3e-9))) * length(stamp)
  let clk_up = mean(charge_clk * ((stamp gt 7e-9) and (stamp le 8e-9))) * length(stamp)
  let clk_down = mean(charge_clk * ((stamp gt 8e-9) and (stamp le 9e-9))) * length(stamp)
  let d_up = mean(charge_d * ((stamp gt 2.5e-9) and (stamp le 3e-9))) * length(stamp)
  let d_down = mean(charge_d * ((stamp gt 4.5e-9) and (stamp le 5e-9))) * length(stamp)

  * Q must hold each value that the edges store, within 10 % of its rail
  let stored = (flop_q_before lt 0.1 * supply) and (flop_q_stored gt 0.9 * supply)
  let stored = stored and (flop_q_cleared lt 0.1 * supply) and (flop_q_kept lt 0.1 * supply)
  if stored
    let tspc_mdff_rise_ps = flop_rise * 1e12
    let tspc_mdff_fall_ps = flop_fall * 1e12
    let tspc_mdff_rise_transition_ps = flop_rise_slew * 1e12
    let tspc_mdff_fall_transition_ps = flop_fall_slew * 1e12
    let tspc_mdff_clk_cap_ff = (clk_up - clk_down) / 2 / supply * 1e15
    let tspc_mdff_d_cap_ff = (d_up - d_down) / 2 / supply * 1e15
    print tspc_mdff_rise_ps tspc_mdff_fall_ps tspc_mdff_rise_transition_ps tspc_mdff_fall_transition_ps
    print tspc_mdff_clk_cap_ff tspc_mdff_d_cap_ff
  else
    echo "cells: tspc_mdff did not store 1 at 3 ns and 0 at 5 ns, so its timing is not printed"
  end
  let inv_1_rise_ps = inv_rise * 1e12
  let inv_1_fall_ps = inv_fall * 1e12
  let inv_1_rise_transition_ps = inv_rise_slew * 1e12
  let inv_1_fall_transition_ps = inv_fall_slew * 1e12
  let inv_1_a_cap_ff = (a_up - a_down) / 2 / supply * 1e15
  print inv_1_rise_ps inv_1_fall_ps inv_1_rise_transition_ps inv_1_fall_transition_ps inv_1_a_cap_ff

  * supply charge of each clock instance, summed from the start of an edge
  * to the next edge of any input of the instance
  let drawn_00 = (-i(vclock_00)[1,$last_index] - i(vclock_00)[0,$prior_index]) / 2 * step
  let drawn_11 = (-i(vclock_11)[1,$last_index] - i(vclock_11)[0,$prior_index]) / 2 * step
  let drawn_turn = (-i(vclock_turn)[1,$last_index] - i(vclock_turn)[0,$prior_index]) / 2 * step
  let clock_rise_00 = mean(drawn_00 * ((stamp gt 5e-9) and (stamp le 6e-9))) * length(stamp) * supply
  let clock_fall_00 = mean(drawn_00 * ((stamp gt 6e-9) and (stamp le 7e-9))) * length(stamp) * supply
  let clock_rise_11 = mean(drawn_11 * ((stamp gt 5e-9) and (stamp le 6e-9))) * length(stamp) * supply
  let clock_fall_11 = mean(drawn_11 * ((stamp gt 6e-9) and (stamp le 7e-9))) * length(stamp) * supply
  let clock_fall_01 = mean(drawn_turn * ((stamp gt 4.5e-9) and (stamp le 5.5e-9))) * length(stamp) * supply
  let clock_fall_10 = mean(drawn_turn * ((stamp gt 7e-9) and (stamp le 8e-9))) * length(stamp) * supply

  * Q must hold the opposite of D before the capture at 3 ns, and then the
  * value of each state over its windows, within 10 % of its rail
  let q_00 = v(clock_q_00)[1,$last_index]
  let q_11 = v(clock_q_11)[1,$last_index]
  let q_turn = v(clock_q_turn)[1,$last_index]
  let apart = 0.1 * supply
  let before = (stamp ge 2.5e-9) and (stamp le 3e-9)
  let kept = vecmax(abs(q_00 - supply) * before) lt apart
  let kept = kept and (vecmax(abs(q_11) * before) lt apart) and (vecmax(abs(q_turn) * before) lt apart)
  let kept = kept and (vecmax(abs(q_00) * ((stamp ge 4e-9) and (stamp le 7e-9))) lt apart)
  let kept = kept and (vecmax(abs(q_11 - supply) * ((stamp ge 4e-9) and (stamp le 7e-9))) lt apart)
  let kept = kept and (vecmax(abs(q_turn - supply) * ((stamp ge 4e-9) and (stamp le 5.5e-9))) lt apart)
  let kept = kept and (vecmax(abs(q_turn) * ((stamp ge 6.5e-9) and (stamp le 8e-9))) lt apart)
  if kept
    set clock_done = 1
    set clock_rise_00 = $&clock_rise_00
    set clock_fall_00 = $&clock_fall_00
    set clock_rise_11 = $&clock_rise_11
    set clock_fall_11 = $&clock_fall_11
    set clock_fall_01 = $&clock_fall_01
    set clock_fall_10 = $&clock_fall_10
  else
    echo "cells: a clock instance of tspc_mdff did not hold the Q of its states, so its clock energies are not printed"
  end
end

* HELD RUN
* The power of a held state falls while the currents of the last edges die
* away, for microseconds at tt where the clock edge has pushed a node past a
* rail (qb below VSS when the clock falls), and rises again as a held node
* droops. The mean power of every source of the instance is taken over
* doubling windows, from 2^k to 2^(k+1) ns after the inputs stop, and read in
* the first window above zero from which none of the next three falls by more
* than 2 %. The output must stay within 10 % of its rail up to the end of the
* last of them. A state with no such window prints no figure for its cell.
* The inputs of the clock instances are held at 0, so their edges up to 8 ns
* do not keep the held run at short steps.
alter @vclock_clk_00[pwl] = [ 0 0 1e-9 0 ]
alter @vclock_clk_11[pwl] = [ 0 0 1e-9 0 ]
alter @vclock_clk_turn[pwl] = [ 0 0 1e-9 0 ]
alter @vclock_d_00[pwl] = [ 0 0 1e-9 0 ]
alter @vclock_d_11[pwl] = [ 0 0 1e-9 0 ]
alter @vclock_d_turn[pwl] = [ 0 0 1e-9 0 ]
tran 1p $held_stop 0 $held_step
let total = length(time)
let final = time[total - 1]
set held_done = 1
if final lt 0.999 * $held_stop
  echo "cells: the held run stopped at $&final s of $held_stop s"
  set held_done = 0
end

if $held_done eq 1
  let place = vector(length(time))
  let after = time ge $still

  * power, output and the output's rail of every held instance
  foreach state $flops
    let power_$state = -v(supply_$state) * i(vsupply_$state) - v(clk_$state) * i(vclk_$state) - v(d_$state) * i(vd_$state)
    let output_$state = v(q_$state)
    let rail_$state = v(d_$state)[0]
    let vdd_$state = vecmax(v(supply_$state))
  end
  foreach state $inverters
    let power_$state = -v(supply_$state) * i(vsupply_$state) - v(a_$state) * i(va_$state)
    let output_$state = v(y_$state)
    let vdd_$state = vecmax(v(supply_$state))
    let rail_$state = vdd_$state - v(a_$state)[0]
  end

  * shortest hold of tspc_mdff, or the length of the run when no state loses Q
  let shortest = $held_stop
  foreach state $flops
    let off = after and (abs(output_$state - rail_$state) gt 0.1 * vdd_$state)
    let lost = vecmin(time + (off eq 0))
    if lost lt shortest
      let shortest = lost
    end
  end

  * reading of each state
  foreach state $flops $inverters
    let energy = integ(power_$state)
    let off = after and (abs(output_$state - rail_$state) gt 0.1 * vdd_$state)
    let means = vector($windows)
    let railed = vector($windows)
    let k = 0
    while k lt $windows
      let from = $still + 2^k * 1e-9
      let to = $still + 2^(k + 1) * 1e-9
      let at = vecmax((time le from) * place)
      let energy_from = energy[at] + (energy[at + 1] - energy[at]) * (from - time[at]) / (time[at + 1] - time[at])
      let at = vecmax((time le to) * place)
      let energy_to = energy[at] + (energy[at + 1] - energy[at]) * (to - time[at]) / (time[at + 1] - time[at])
      set index = $&k
      let means[$index] = (energy_to - energy_from) / (to - from)
      let railed[$index] = vecmax(off * (time le to)) eq 0
      let k = k + 1
    end
    let found_$state = 0
    let held_$state = 0
    let read_$state = 0
    let k = 0
    while k lt $windows - $following
      if found_$state eq 0
        set index = $&k
        let last = k + $following
        set last = $&last
        let next = means[$index + 1, $last]
        let settled = (vecmin(next) ge (1 - $tolerance) * means[$index]) and (means[$index] gt 0)
        if settled and railed[$last]
          let found_$state = 1
          let held_$state = means[$index]
          let read_$state = 2^k * 1e-9
        end
      end
      let k = k + 1
    end
    let reading = read_$state
    if found_$state
      echo "cells: $state is read from $&reading s after the inputs stop"
    else
      echo "cells: the power of $state has not stopped falling while its output holds"
    end
  end

  let found = 1
  let positive = 1
  foreach state $flops
    let found = found and found_$state
    let positive = positive and (held_$state gt 0)
  end
  if found and positive
    let tspc_mdff_leakage_clk0_d0_q0_pw = held_clk0_d0_q0 * 1e12
    let tspc_mdff_leakage_clk0_d0_q1_pw = held_clk0_d0_q1 * 1e12
    let tspc_mdff_leakage_clk0_d1_q0_pw = held_clk0_d1_q0 * 1e12
    let tspc_mdff_leakage_clk0_d1_q1_pw = held_clk0_d1_q1 * 1e12
    let tspc_mdff_leakage_clk1_d0_q0_pw = held_clk1_d0_q0 * 1e12
    let tspc_mdff_leakage_clk1_d0_q1_pw = held_clk1_d0_q1 * 1e12
    let tspc_mdff_leakage_clk1_d1_q0_pw = held_clk1_d1_q0 * 1e12
    let tspc_mdff_leakage_clk1_d1_q1_pw = held_clk1_d1_q1 * 1e12
    let flop_states = vector(8)
    let flop_states[0] = tspc_mdff_leakage_clk0_d0_q0_pw
    let flop_states[1] = tspc_mdff_leakage_clk0_d0_q1_pw
    let flop_states[2] = tspc_mdff_leakage_clk0_d1_q0_pw
    let flop_states[3] = tspc_mdff_leakage_clk0_d1_q1_pw
    let flop_states[4] = tspc_mdff_leakage_clk1_d0_q0_pw
    let flop_states[5] = tspc_mdff_leakage_clk1_d0_q1_pw
    let flop_states[6] = tspc_mdff_leakage_clk1_d1_q0_pw
    let flop_states[7] = tspc_mdff_leakage_clk1_d1_q1_pw
    let tspc_mdff_leakage_mean_pw = mean(flop_states)
    let tspc_mdff_leakage_worst_pw = vecmax(flop_states)
    let tspc_mdff_held_us = (shortest - $still) * 1e6
    print tspc_mdff_leakage_clk0_d0_q0_pw tspc_mdff_leakage_clk0_d0_q1_pw
    print tspc_mdff_leakage_clk0_d1_q0_pw tspc_mdff_leakage_clk0_d1_q1_pw
    print tspc_mdff_leakage_clk1_d0_q0_pw tspc_mdff_leakage_clk1_d0_q1_pw
    print tspc_mdff_leakage_clk1_d1_q0_pw tspc_mdff_leakage_clk1_d1_q1_pw
    print tspc_mdff_leakage_mean_pw tspc_mdff_leakage_worst_pw tspc_mdff_held_us

    * Each clock window lasts 1 ns, and the mean held-state leakage over it
    * is taken out of its energy, as the characteriser does.
    if $clock_done eq 1
      let taken = tspc_mdff_leakage_mean_pw * 1e-12 * 1e-9
      let tspc_mdff_clk_rise_00_fj = ($clock_rise_00 - taken) * 1e15
      let tspc_mdff_clk_rise_11_fj = ($clock_rise_11 - taken) * 1e15
      let tspc_mdff_clk_fall_00_fj = ($clock_fall_00 - taken) * 1e15
      let tspc_mdff_clk_fall_01_fj = ($clock_fall_01 - taken) * 1e15
      let tspc_mdff_clk_fall_10_fj = ($clock_fall_10 - taken) * 1e15
      let tspc_mdff_clk_fall_11_fj = ($clock_fall_11 - taken) * 1e15
      print tspc_mdff_clk_rise_00_fj tspc_mdff_clk_rise_11_fj
      print tspc_mdff_clk_fall_00_fj tspc_mdff_clk_fall_01_fj tspc_mdff_clk_fall_10_fj tspc_mdff_clk_fall_11_fj
    end
  else
    echo "cells: a held state of tspc_mdff has no reading or no positive power, so its leakage is not printed"
    if $clock_done eq 1
      echo "cells: tspc_mdff has no held leakage to take out, so its clock energies are not printed"
    end
  end

  if found_a0 and found_a1 and (held_a0 gt 0) and (held_a1 gt 0)
    let inv_1_leakage_a0_pw = held_a0 * 1e12
    let inv_1_leakage_a1_pw = held_a1 * 1e12
    let inv_1_leakage_mean_pw = (inv_1_leakage_a0_pw + inv_1_leakage_a1_pw) / 2
    let inv_1_leakage_worst_pw = max(inv_1_leakage_a0_pw, inv_1_leakage_a1_pw)
    print inv_1_leakage_a0_pw inv_1_leakage_a1_pw inv_1_leakage_mean_pw inv_1_leakage_worst_pw
  else
    echo "cells: a state of inv_1 has no reading or no positive power, so its leakage is not printed"
  end
end
.endc
.end
