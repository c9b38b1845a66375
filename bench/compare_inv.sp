Comparison of inv_1 with the kit inverter sg13g2_inv_1 at a fanout of four

.param ramp=50p
.param first=100p
.param half=500p

* FANOUT OF FOUR
* The source edge of 30 ps slew (a 50 ps ramp) is shaped by an inverter that
* drives the cell under test and three more copies, so the cell sees the edge
* of a fanout of four. The cell drives four copies whose outputs are open. The
* charge into its input passes through a zero-volt source. The kit's inverter
* has its output first.
vsupply supply 0 {vdd}

vin_ours in_ours 0 PULSE(0 {vdd} {first} {ramp} {ramp} {half-ramp} {2*half})
xshape_ours in_ours shaped_ours supply 0 inv_1
xside1_ours shaped_ours side1_ours supply 0 inv_1
xside2_ours shaped_ours side2_ours supply 0 inv_1
xside3_ours shaped_ours side3_ours supply 0 inv_1
vsense_ours shaped_ours a_ours 0
xdut_ours a_ours y_ours supply 0 inv_1
xload1_ours y_ours load1_ours supply 0 inv_1
xload2_ours y_ours load2_ours supply 0 inv_1
xload3_ours y_ours load3_ours supply 0 inv_1
xload4_ours y_ours load4_ours supply 0 inv_1

vin_kit in_kit 0 PULSE(0 {vdd} {first} {ramp} {ramp} {half-ramp} {2*half})
xshape_kit shaped_kit in_kit supply 0 sg13g2_inv_1
xside1_kit side1_kit shaped_kit supply 0 sg13g2_inv_1
xside2_kit side2_kit shaped_kit supply 0 sg13g2_inv_1
xside3_kit side3_kit shaped_kit supply 0 sg13g2_inv_1
vsense_kit shaped_kit a_kit 0
xdut_kit y_kit a_kit supply 0 sg13g2_inv_1
xload1_kit load1_kit y_kit supply 0 sg13g2_inv_1
xload2_kit load2_kit y_kit supply 0 sg13g2_inv_1
xload3_kit load3_kit y_kit supply 0 sg13g2_inv_1
xload4_kit load4_kit y_kit supply 0 sg13g2_inv_1

.control
set num_threads=1

* RUN
* The source rises at 100 ps and falls at 600 ps, so the input of the cell
* falls in the first window and rises in the second, and each edge has
* 500 ps to settle.
let fall_from = 100e-12
let rise_from = 600e-12
let stop = 1100e-12
set fall_from = $&fall_from
set rise_from = $&rise_from
set stop = $&stop
tran 0.5p $stop 0 2p

let total = length(time)
let final = time[total - 1]
if final lt 0.999 * $stop
  echo "compare_inv: the run stopped at $&final s of $stop s"
else
  let supply = vecmax(v(supply))
  let middle = supply / 2
  set middle = $&middle

  foreach cell ours kit
    meas tran rise_$cell trig v(a_$cell) val=$middle fall=1 targ v(y_$cell) val=$middle rise=1
    meas tran fall_$cell trig v(a_$cell) val=$middle rise=1 targ v(y_$cell) val=$middle fall=1
    meas tran falling_$cell integ i(vsense_$cell) from=$fall_from to=$rise_from
    meas tran rising_$cell integ i(vsense_$cell) from=$rise_from to=$stop
  end

  * FIGURES
  * Each input capacitance is the charge of one edge over the swing, signed
  * so that a charge in the wrong window comes out negative.
  foreach cell ours kit
    let {$cell}_cin_ff = (rising_$cell - falling_$cell) / 2 / supply * 1e15
    let {$cell}_fo4_rise_ps = rise_$cell * 1e12
    let {$cell}_fo4_fall_ps = fall_$cell * 1e12
    let {$cell}_fo4_ps = (rise_$cell + fall_$cell) / 2 * 1e12
  end
  print ours_cin_ff ours_fo4_rise_ps ours_fo4_fall_ps ours_fo4_ps
  print kit_cin_ff kit_fo4_rise_ps kit_fo4_fall_ps kit_fo4_ps
end
.endc
.end
