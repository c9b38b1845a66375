# Sizing of the cells

## tspc_mdff

tspc_mdff is the merged dynamic D flip-flop of the glitch-free dynamic D-flip-flop paper (Section 3, the design with the MPS2 blocker), followed by an output inverter from qb to Q. Every device uses L = 0.13 um, ng = 1 and m = 1. The widths below are the drive 1 values held in xschem/tspc_mdff.sch.

| device | type | gate | drain | source | W (um) |
|---|---|---|---|---|---|
| MPS1 | p | CLK | y2 | VDD | 0.50 |
| MP1 | p | D | n1 | y2 | 0.50 |
| MPS2 | p | CLK | y1 | n1 | 0.50 |
| MN1 | n | D | y1 | VSS | 0.30 |
| MN2 | n | y1 | y2 | n3 | 0.50 |
| MNS1 | n | CLK | n3 | VSS | 0.50 |
| MP2 | p | y2 | qb | VDD | 0.50 |
| MNS2 | n | CLK | qb | n2 | 0.50 |
| MN3 | n | y2 | n2 | n3 | 0.50 |
| MPO | p | qb | Q | VDD | 0.74 |
| MNO | n | qb | Q | VSS | 0.50 |

Bulk is VDD for every PMOS and VSS for every NMOS.

### Reasons

- The dynamic and series nodes (y1, y2, n1, n2, n3, qb) hold charge only on their junction and gate capacitance, so we keep the devices on them small. The y2 drop after charge sharing with n1 is VDD·Cn1/(Cy2 + Cn1) (paper, Section 3.2), which favours a small n1 between MP1 and MPS2.
- Every device in a stack has the same width. The PMOS stack MPS1, MP1, MPS2 that precharges y1 and the NMOS paths MN2, MNS1 (discharging y2) and MNS2, MN3, MNS1 (discharging qb) are all 0.50 um, so no single device limits its path and the diffusions shared at n1, n2 and n3 have the same width on both sides.
- MN1 never fights the PMOS stack, because MP1 shares its gate and MPS2 is off while CLK is high. It only has to pull y1 low before the next rising edge, which sets the setup time, so it takes the narrowest width (0.30 um) and lightens the load on D.
- The output inverter has a PMOS to NMOS ratio of 1.48 (0.74 to 0.50 um), close to the 1.12 to 0.74 um of the kit's sg13g2_inv_1.
- At drive 1 every NMOS is within the 0.68 um finger and every PMOS within the 1.10 um finger of the `dense` template, so no device is folded.

`-drive N` multiplies the widths of MPO and MNO only, because they are the devices that drive Q. The placer folds the scaled devices into fingers (at drive 2, MPO is 1.48 um and MNO 1.00 um). The dynamic stages keep their drive 1 widths.

### Transient check at tt

The xschem netlist of the schematic was simulated in ngspice 45 with the kit's `mos_tt` section of cornerMOSlv.lib, the PSP OSDI models loaded with `pre_osdi`, `set num_threads=1`, VDD = 1.2 V, 25 C and `tran 2p 10n`. The clock was `PULSE(0 1.2 0.5n 30p 30p 470p 1n)`, so rising edges fall at 0.5 ns + k ns. Two instances shared the clock:

- X1 with Q loaded by 2 fF and D driven by a PWL that rises at 2.7 ns, falls at 4.7 ns, rises at 5.2 ns, falls at 6.2 ns and rises at 7.7 ns (30 ps edges). Changes at 2.7, 4.7 and 7.7 ns fall in the high phase, the others in the low phase.
- X2 connected as a divider, with D driven from Q through an sg13_lv_pmos (0.74 um) and sg13_lv_nmos (0.50 um) inverter.

Q of both was measured 50 ps before each rising edge.

| time (ns) | D at previous edge | X1 Q (V) | X2 Q (V) |
|---|---|---|---|
| 1.45 | 0 | 0.000 | 1.200 |
| 2.45 | 0 | 0.000 | 0.000 |
| 3.45 | 0 | 0.000 | 1.200 |
| 4.45 | 1 | 1.200 | 0.000 |
| 5.45 | 1 | 1.200 | 1.200 |
| 6.45 | 1 | 1.200 | 0.000 |
| 7.45 | 0 | 0.000 | 1.200 |
| 8.45 | 0 | 0.000 | 0.000 |
| 9.45 | 1 | 1.200 | 1.200 |

X1 follows D only at rising edges. In the windows around the changes of D in the high phase, Q stayed between -10 mV and 5.4 mV (2.3 to 3.45 ns) and between 1.186 V and 1.244 V (4.3 to 6.45 ns). Each of these extremes lies within 60 ps of a clock edge, not at a change of D. X2 toggles on every rising edge, which divides the clock by two. This run covers tt at 1 GHz on the schematic netlist without layout parasitics and is no substitute for the characterisation over corners.

### Figures and limits

These widths, with the output stage at drive 2, give the figures below on the extracted netlist. They are what a user chooses the cell by, and the specification rows hold them with the margins of the last section. The delays are those of the drive-2 output stage into 3 fF. CLK sees the gates of MPS1, MPS2, MNS1 and MNS2, and D those of MP1 and MN1.

| figure | tt | ss | limit | row |
|---|---|---|---|---|
| area of the bounding box (um2) | 19.30 | 19.30 | 19.30 | tspc_mdff_area |
| clock to Q, Q rising (ps) | 138.5 | 218.9 | 241 | tspc_mdff_rise |
| clock to Q, Q falling (ps) | 148.5 | 236.7 | 261 | tspc_mdff_fall |
| Q rise transition (ps) | 38.2 | 60.9 | 67 | tspc_mdff_rise_transition |
| Q fall transition (ps) | 29.6 | 47.5 | 53 | tspc_mdff_fall_transition |
| CLK capacitance (fF) | 4.56 | 4.43 | 5.02 | tspc_mdff_clk_cap |
| D capacitance (fF) | 1.81 | 1.76 | 2.00 | tspc_mdff_d_cap |
| leakage, mean of the held states (pW) | 799 | 1086 | 1249 | tspc_mdff_leakage_mean |
| leakage, leakiest held state (pW) | 5671 | 4647 | 6522 | tspc_mdff_leakage_worst |
| shortest hold (us) | 134 | 16.8 | none | tspc_mdff_held |

The leakage of each held state is a stretch row, recorded for the comparison with the Liberty.

| state | tt (pW) | read at tt | ss (pW) | read at ss |
|---|---|---|---|---|
| !CLK&!D&!Q | 96.7 | 2.05 us | 509 | 512 ns |
| !CLK&!D&Q | 93.3 | 4.10 us | 407 | 512 ns |
| !CLK&D&!Q | 76.9 | 512 ns | 610 | 128 ns |
| !CLK&D&Q | 87.7 | 4.10 us | 496 | 1.02 us |
| CLK&!D&!Q | 170 | 4.10 us | 1072 | 512 ns |
| CLK&!D&Q | 5671 | 1 ns | 4647 | 1 ns |
| CLK&D&!Q | 89.4 | 128 ns | 704 | 64 ns |
| CLK&D&Q | 108 | 1 ns | 240 | 1 ns |

CLK&!D&Q leaks 30 to 70 times as much as the other states at tt. The edge stores 1, and D then falls while CLK is high, so MP1 shares the charge of y2 with n1 (doc/charge_sharing.md). In a probe run of the extracted netlist at tt, y2 sat at 0.99 V after the edge, which gives MP2 0.21 V of gate drive against qb, held low by MN3 and MNS2. The power fell from 5.0 nW (5 to 10 ns after the edge) to 3.2 nW (10 to 20 us) as MPS1 leaked y2 back up towards VDD, more slowly than the reading rule below counts as falling, so the state is read in its first window. A divider meets this state after every rising Q, so we report it as it is and do not average it away.

## inv_1

inv_1 is the output stage of tspc_mdff at drive 1, drawn as a cell of its own, so the divider's feedback inverter and the flip-flop's output have the same strength.

| device | type | gate | drain | source | W (um) |
|---|---|---|---|---|---|
| MP | p | A | Y | VDD | 0.74 |
| MN | n | A | Y | VSS | 0.50 |

Both use L = 0.13 um, ng = 1 and m = 1, with bulk on VDD and VSS. The kit's sg13g2_inv_1 has 1.12 um over 0.74 um, which does not fit one finger of our rows (0.68 um NMOS). Our ratio of 1.48 is close to its 1.51. Its layout is 1.44 um wide, as wide as the kit's, on a row of 2.94 um instead of 3.78 um.

### Figures and limits

The two widths set every figure below, and they are the same as the output stage of tspc_mdff at drive 1. Y rises more slowly than it falls, because the ratio of 1.48 does not make up for the lower hole mobility. The leakage is static and does not depend on the reading window.

| figure | tt | ss | limit | row |
|---|---|---|---|---|
| area of the bounding box (um2) | 4.82 | 4.82 | 4.83 | inv_1_area |
| delay from A to Y, Y rising (ps) | 35.8 | 49.8 | 55 | inv_1_rise |
| delay from A to Y, Y falling (ps) | 32.4 | 45.9 | 51 | inv_1_fall |
| Y rise transition (ps) | 27.1 | 42.2 | 47 | inv_1_rise_transition |
| Y fall transition (ps) | 20.8 | 34.6 | 39 | inv_1_fall_transition |
| A capacitance (fF) | 2.30 | 2.22 | 2.54 | inv_1_a_cap |
| leakage, mean of A low and A high (pW) | 38.1 | 195.3 | 225 | inv_1_leakage_mean |
| leakage with A high, the leakier state (pW) | 53.2 | 313.3 | 361 | inv_1_leakage_worst |

## tap and fill

Neither has a device. tap holds an N+ tie in the well and a P+ tie in the substrate, each strapped to its rail, and is 0.96 um wide. fill holds the rails, the well and the pSD hint over one site (0.48 um), so any gap of whole sites in a row can be filled.

## Specification rows

Every figure in the tables above comes from bench/cells.sp, which signoff runs on the extracted netlists at tt and ss, and which `make study` runs into build/study/cells. The figures in this note are from a run of the bench with `signoff sim` on the build of this release. Repeated runs gave the same figures to the printed digits.

| figure | method |
|---|---|
| area | signoff's area of the cell: the bounding box of its GDS, rails and NWell included (3.35 um high on the 2.94 um row) |
| delay | 50 % of the input to 50 % of the output, input ramp of 50 ps from rail to rail (30 ps from 20 to 80 %), 3 fF on the output |
| transition | 20 to 80 % of the output at the same point |
| input capacitance | charge drawn through the input over its edge and until the next edge of the cell, over VDD, as the mean of rise and fall; CLK with D and Q low, D with CLK low |
| leakage | mean power of every source of the instance (supply and inputs) in each held state, read as below, and the mean and greatest over the states |
| shortest hold | the earliest time after the inputs stop at which Q of a held state of tspc_mdff leaves 10 % of its rail, at most the 200 us of the run |

A held state of tspc_mdff is clocked in. D starts at the value to store and the clock rises. The clock then falls where the state has it low, and D changes where the state has it at the other level, in that order, so D changes after the edge with the clock high as it does in a divider. Every input then stays still, and inv_1 holds its input from the start.

The power of a held state falls while the currents of the last edges die away and rises again as a held node droops, and in some states it never stays flat. Where the clock pushes qb below VSS, qb returns charge to the supply for microseconds at tt, so an early window reads low or even negative. The mean power is therefore taken over doubling windows, from 2^k to 2^(k+1) ns after the inputs stop, and read in the first window above zero from which none of the next three falls by more than 2 %. The output must stay within 10 % of its rail up to the end of the last of them. This is the rule of the characteriser, so that the two simulations can be compared state by state, and the code that applies it in the bench is its own. A state with no reading prints no figure, and the rows of its cell fail.

A row holds at every corner with one limit, so a maximum binds at the worse corner: ss for delay, transition and mean leakage, tt for input capacitance and for the leakiest state of tspc_mdff. The margins over the binding corner are:

- 10 % for delay, transition and input capacitance, rounded up to a whole picosecond or 0.01 fF. The bench and the Liberty agree within 1 % on these, so the margin leaves room for a layout change that moves wiring, and not for a change of device width.
- 15 % for leakage, rounded up to a whole picowatt. Leakage follows the device widths far more than the wiring, so a layout change moves it little. The reading itself moved by less than 0.5 % when the largest step of the held run went from 50 ns to 5 ns.
- None for area. The limit lies just above the bounding box as drawn, and a cell one site (0.48 um) wider fails.

Two sizing faults, planted by signoff's faults check, fail these rows. In the independent measurement that first planted them, drc, lvs, logic, arcs and the toggle row passed both, because the schematic is the LVS reference and arcs compares a new Liberty with the new layout.

| fault | rows that fail, with the figure at the binding corner |
|---|---|
| inv_1_pmos_halved (MP 0.37 um) | inv_1_rise 81.3 ps, inv_1_rise_transition 78.9 ps |
| inv_1_nmos_doubled (MN 1.00 um, 1.92 um wide) | inv_1_area 6.43 um2, inv_1_a_cap 3.35 fF, inv_1_leakage_mean 233 pW |

With the PMOS halved, Y rises in 54.8 ps at tt, which would pass a limit set at tt, so the limits are set at the corner that binds.

`make views` compares the bench with the Liberty it has just written, at tt and ss: the leakage state by state, its mean and greatest, and delay, transition and pin capacitance at the table point of 30 ps and 3 fF. The two are separate simulations, and each figure of the bench must lie within 0.74 to 1.35 times the Liberty's, the factor that signoff's arcs check allows for capacitance and leakage. The step fails and names every figure outside. A Liberty with leakage read at the DC operating point fails it, as the one written before held-state characterisation did (mean of tspc_mdff 112 nW against 799 pW at tt).
