# Charge sharing on y2 of tspc_mdff

In tspc_mdff, y2 is precharged to VDD while CLK is low. With CLK high and y1 low, MN2 is off and y2 holds its charge dynamically. If D then falls, MP1 turns on and joins y2 to n1, while MPS2 (gate CLK) keeps y1 out. The charge on y2 spreads over both nodes, so y2 drops once and then stays at a stable value (glitch-free dynamic D-flip-flop paper, Section 3.2). The drop matters because y2 drives MP2. If y2 fell below VDD less the PMOS threshold, MP2 would start to pull qb up against MN3.

We compare the paper's charge-sharing estimate with ngspice on our extracted layout at both corners of the first release:

    drop = VDD · Cn1 / (Cn1 + Cy2)

The worst case of the formula starts n1 at 0 V and y2 at VDD.

## Testbench

The `droop` bench is a command bench (`tclsh bench/droop/droop.tcl`, cell `tspc_mdff`). signoff runs it once per corner on the extracted netlist. The hand model (`rocsyn/droop.tcl`) reads every capacitance from that netlist and from the kit's model files. It takes the section named in the run's header (`mos_tt` or `mos_ss` of cornerMOSlv.lib) and the PSP cards of sg13g2_moslv_parm.lib, with the expressions of the cards evaluated for the device's own `pre_layout`, `ng` and the corner factors. A net that is absent, a device value that cannot be read or a card parameter that cannot be found stops the bench with a message and exit code 1.

The simulations use the corner's header and `set num_threads=1`:

| run | start | stimulus | used for |
|---|---|---|---|
| empty | CLK high, y2 at VDD, n1 at 0 V (`.ic`) | D falls at 100 ps (30 ps edge) | `drop_sim_mv`, `mp2_margin_mv` |
| full | as empty, n1 at VDD | same D edge | `sharing_mv` (full less empty) |
| natural | n1 and y2 at VDD, CLK low for 500 ps with D high | CLK rises at 500 ps, D falls at 600 ps | `drop_natural_mv`, `n1_natural_mv` |
| threshold | lone MP2 (extracted W and L, `pre_layout=0`), source and bulk at VDD, drain at 0 V | gate swept from VDD to 0 | `vth_mp2_mv` |

y2 is read 5 ps before the D edge and 600 and 700 ps after it. The two late readings must agree within 1 mV, or the bench fails as unsettled.

The MP2 threshold is taken by the constant-current method: the |VGS| at which MP2 alone, with |VDS| = VDD, carries 100 nA per square (100 nA · W/L). `mp2_margin_mv` is y2 after the drop of the empty run less (VDD − |VTH|). A positive margin means that MP2 stays off.

## Terms of Cn1 and Cy2

Every term comes from one line of the extracted netlist (devices keep Magic's names X0 to X12, nets are named as in the schematic) and from parameters of the PSP card:

- **Wiring.** Every `Cw` capacitor with n1 or y2 on one end.
- **Junction.** Each drain or source on the net, from its `ad`/`as` and `pd`/`ps`, split as in JUNCAP2 with SWJUNCAP = 3: bottom area AB = AS, STI edge LS = PS − WE, gate edge LG = WE. CJORBOT, CJORSTI and CJORGAT (times the corner's cjor factors) are scaled to the corner temperature with VBIR*, P* and PHIG* as in the JUNCAP2 source.
- **Gates on the net.** MP2 and MN3 on y2: channel EPSO·EPSROXO·WEcv·LEcv/TOXO plus both overlaps (LOV, TOXOVO) and fringes (CFRW) and the gate-bulk overlap (CGBOVL), with WEcv and LEcv from LVARO, LAP, WOT, DLQ and DWQ as PSP computes them.
- **Overlaps of the other diffusions.** Each drain or source on the net adds its side's overlap and fringe to a gate that does not move (CLK, y1).
- **MP1's own charge.** Its channel and both overlaps, counted in Cn1, because MP1 draws this charge from n1 and y2 as it turns on.

We take each junction at its large-signal value over its own swing, that is, the JUNCAP2 charge difference between the start (n1 at 0 V, y2 at VDD) and the final voltage, divided by the swing. Charge conservation needs exactly this value, whereas a capacitance at one bias holds only for small swings. Because the final voltage depends on the junctions, the model finds it by fixed-point passes (at most 40, until it moves by less than 0.1 µV).

Two choices follow from charge conservation of the island n1 plus y2 and differ from a plain reading of the formula:

- A capacitor from y2 to D (Cw16, and MP1's y2-side overlap) holds no charge at the start, because both ends are at VDD. It takes charge like a capacitor on n1 and is counted in Cn1. MP1's n1-side overlap starts at −VDD (n1 at 0 V under a gate at VDD), so it takes C·(Vf + VDD), which is counted in Cn1 as C·(Vf + VDD)/Vf.
- Cw45 joins n1 and y2 directly and holds no net charge of the pair, so it is left out (0.0086 fF).

### Values at tt

From `signoff sim signoff/rocsyn.toml droop -D build=build --out build/study/droop -j 2`, corner tt (mos_tt, 1.2 V, 25 °C). The term listing is written to terms.txt in the run folder.

| net | term | source | value (fF) |
|---|---|---|---|
| n1 | wiring to VDD and y1 | Cw27, Cw44 | 0.0103 |
| n1 | wiring from y2 to D | Cw16 | 0.0555 |
| n1 | MP1 source junction (bot, sti, gat) | X7 as, ps; pmos CJORBOT, CJORSTI, CJORGAT | 0.0808 |
| n1 | MPS2 drain junction | X6 ad, pd; same | 0.0808 |
| n1 | MPS2 overlap and fringe | X6 W; pmos LOV, TOXOVO, CFRW | 0.1909 |
| n1 | MP1 channel | X7 W, L; pmos TOXO, LAP, LVARO, DLQ | 0.2115 |
| n1 | MP1 y2-side overlap and fringe | X7 W; pmos LOV, TOXOVO, CFRW | 0.1909 |
| n1 | MP1 n1-side overlap and fringe, at (Vf + VDD)/Vf | same | 0.4388 |
| | **Cn1** | | **1.2595** |
| y2 | wiring | Cw10, Cw23, Cw33, Cw34, Cw42, Cw43, Cw48, Cw51, Cw53, Cw54 | 1.8254 |
| y2 | MN2, MPS1, MP1 junctions | X1 ad, pd (nmos), X5 as, ps and X7 ad, pd (pmos) | 0.5383 |
| y2 | MN2 and MPS1 overlap and fringe | X1, X5 W | 0.4494 |
| y2 | MN3 gate | X0 W, L; nmos TOXO, LOV, CFRW, CGBOVL | 0.8113 |
| y2 | MP2 gate | X4 W, L; pmos TOXO, LOV, CFRW, CGBOVL | 0.5950 |
| | **Cy2** | | **4.2194** |

At ss the same terms give Cn1 = 1.2513 fF and Cy2 = 4.2467 fF. The junctions grow by the 1.08 factor of CJOR* in mos_ss and by the temperature, while the oxide terms shrink by the 1.04 factor of TOXO. Cn1 is mostly oxide terms, which is why it is slightly smaller at ss than at tt.

Note that MP1's channel is small (0.21 fF), because the card's DLQ with `pre_layout=0` leaves an effective CV length of about 25 nm. Its overlaps and fringes are the larger part of its charge.

## Results

Figures from `signoff sim signoff/rocsyn.toml droop -D build=build --out build/study/droop -j 2`, corners tt (mos_tt, 1.2 V, 25 °C) and ss (mos_ss, 1.08 V, 125 °C), which signoff's spec check repeats in every CI run:

| figure | tt | ss |
|---|---|---|
| drop_sim_mv | 277.23 | 247.47 |
| drop_hand_mv | 275.86 | 245.80 |
| error_pct (limit 10) | 0.49 | 0.67 |
| drop_junction_mv | 106.60 | 101.85 |
| junction_error_pct | 61.55 | 58.85 |
| drop_natural_mv | 238.05 | 238.49 |
| n1_natural_mv | 832.56 | 744.53 |
| sharing_mv | 129.34 | 120.41 |
| cn1_ff | 1.2595 | 1.2513 |
| cy2_ff | 4.2194 | 4.2467 |
| vth_mp2_mv | 390.47 | 385.74 |
| mp2_margin_mv | 113.24 | 138.26 |

The hand model meets the 10 % row at both corners. With junction and wiring terms only, it misses by 59 to 62 %, the failure that the design review describes (first review, item R4). MP1's own charge and the overlaps make up the difference.

MP2 stays off at both corners. y2 settles at 923 mV at tt, 113 mV above VDD − |VTH| = 810 mV, and at 833 mV at ss, 138 mV above 694 mV. The margin is about a tenth of VDD at tt and an eighth at ss.

From the natural start, n1 is at 833 mV (tt) 5 ps before the D edge, after 500 ps of precharge through MPS2 and the CLK edge that ends it, so the drop is smaller (238 mV). The two-run difference of 129 mV (tt) is the part of the drop that comes from n1's stored charge. The rest (about 148 mV) is MP1's channel and its coupling from the D edge, which the full run shows on its own.

## Comparison with the paper

The paper's 0.25 µm example gives Cn1 = 8.4 fF and Cy2 = 30.5 fF at 2.5 V. Its printed ratio of 3.63 is Cy2/Cn1, not Cn1/Cy2. The final voltage of 1.96 V follows from Cn1/Cy2 = 0.275, since 2.5 V / 1.275 = 1.96 V. These values are context only.

Our Cn1/Cy2 is 0.30 at tt, larger than the paper's, because y2 is small in our dense layout and MP1's overlaps are not small against it. The drop is 23 % of VDD against the paper's 22 %.

## Limitations

- The agreement within 0.7 % is partly from errors that cancel. MP2's channel is counted in full although MP2 stays in depletion, which makes Cy2 high. MP1's channel charge is taken as Cox·W·L·Vf with no threshold offset and no correction for quantum effects and poly depletion, which makes Cn1 high. y1 floats during the event (it falls to −189 mV at tt when the empty deck of this run is repeated with y1 probed), so Cw54 is not to a fixed node.
- Overlap capacitances are the constant CGOV of the card, while PSP's overlap charge depends on bias.
- MP1 (X7 as) and MPS2 (X6 ad) each carry 0.0875 µm² of n1's diffusion. The D and CLK gates lie 0.48 µm apart at n1, the two-pad pitch of an uncontacted junction, because the placer keeps a private junction at its own pitch where the other row would widen it. n1 is therefore 0.35 µm long and 0.175 µm² in all, which Magic splits between the two devices. Its junctions are 0.16 fF of Cn1 at tt, and MP1's own charge and the overlaps make up most of the rest.
- The natural-start figure depends on the fixed 500 ps precharge of the bench.
- The unit tests cover the hand model only. The bench script (reading of the ngspice output, the settling check, the threshold run) is exercised only by the signoff runs above.
