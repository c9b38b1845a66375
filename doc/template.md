# Row template dense

The `dense` template sets the row that every Rocsyn cell is built on: seven Metal1 tracks of 0.42 um (a row height of 2.94 um), Metal1 supply rails centred on the lower (VSS) and upper (VDD) edges, the NMOS row below the middle track and the PMOS row above it, and an NWell that starts halfway between the two rows. Rows are flipped alternately, so two neighbouring rows share a rail and, at VDD, an NWell. Sites are 0.48 um wide, the Metal2 pitch, so that every cell edge falls between two Metal2 tracks of the block router.

The values live in templates/dense.tcl. `rocsyn::template load dense` checks every one of them against the rule table read from the kit, and a value that breaks a rule stops the load with the rule's name. All lengths are held as integer nanometres, so the 5 nm grid is exact and a value one grid step past a limit is always caught. We placed several values exactly on their limit (NW.c, NW.d, and the Gat.c and Gat.b end cap at both rails), because any margin there comes out of the row height or the finger widths.

## Values

| value | setting | rule it meets |
|---|---|---|
| `track_pitch` | 0.42 um | M1.a plus M1.b (0.34 um); Via1 landings (0.21 um across, V1.c) on adjacent tracks keep 0.21 um, M1.b asks 0.18 um |
| `tracks` | 7 | row height 2.94 um, two tracks below the kit's own cells |
| `site_name`, `site_width`, `symmetry` | DenseSite, 0.48 um, Y | on the grid and a whole number of Metal2 pitches |
| `macro_symmetry` | X Y | every cell may be flipped, as alternate rows are |
| `rail_layer`, `rail_width` | Metal1, 0.26 um | M1.a (0.16 um) and below the 0.30 um width where M1.e starts; a Via1 landing on the first inner track keeps 0.185 um to the rail (M1.b) |
| `nwell_y` | 1.26 um | 0.31 um to the NMOS active (NW.d) and 0.31 um to the PMOS active (NW.c), both at the limit; pSD.c, pSD.d, pSD.i and pSD.j (0.30 um) at the same edge |
| `nwell_over` | 0.28 um | NWell runs 0.55 um past the PMOS active (NW.c) and is 1.96 um tall (NW.a) |
| `psd_over` | 0.28 um | pSD runs 0.55 um past the PMOS active (pSD.i) |
| `nmos_active` | 0.27 to 0.95 um | Gat.c (0.18 um) plus half of Gat.b (0.09 um) from the VSS edge, at the limit; the widest finger (0.68 um) holds a contact with Cnt.c |
| `pmos_active` | 1.57 to 2.67 um | the same 0.27 um from the VDD edge, at the limit; widest finger 1.10 um |
| `gate_track` | 3 (y = 1.26 um) | gate contacts keep 0.23 um to both actives (Cnt.e 0.14 um); the 0.30 um poly pad keeps 0.16 um (Gat.d 0.07 um); the pad's Metal1 (0.26 um tall, M1.c1) keeps 0.185 um to a Via1 landing on track 2 (M1.b) |
| `m2_pitch`, `m2_offset` | 0.48 um, 0.24 um | Mn.a plus Mn.b (0.41 um); tracks centred in each site, so even a 0.96 um cell has two for a pin; the block flow makes its Metal2 tracks at the same offset |
| `pin_layer`, `pin_tracks` | Metal1, 2 | each pin bar holds a Via1 landing on two Metal2 tracks |
| `tap_pitch` | 30 um | half of it (15 um) is within the latch-up distance of LU.a (20 um) |
| `m2_across` | 1 | horizontal Metal2 inside a cell, as a last resort |

## Reasons

The active limits come from the rails outward. A poly end cap must reach Gat.c past its active, and the mirrored cell across a shared rail has its end cap at the same distance, so each active edge stays Gat.c plus half of Gat.b from the row edge. That places the NMOS active at 0.27 um and the PMOS active at 2.67 um. The inner edges (0.95 and 1.57 um) are set by the NWell edge at 1.26 um, which must keep NW.d to the NMOS active and NW.c to the PMOS active. Both are 0.31 um, so the NWell edge sits in the middle of the gap.

The diffusion contact rows sit at the outer edge of each active, Cnt.c inside it (y = 0.42 and 2.52 um, the first and last inner tracks). A signal contact's Metal1 then keeps 0.21 um to its rail (M1.b), and a Via1 landing can still sit on the track beside it.

All gate pads sit on the middle track (y = 1.26 um). The N to P gap is 0.62 um, and after Cnt.e on both sides only 0.34 um is left, which holds one row of 0.16 um contacts but not two (two rows need 0.50 um with Cnt.b). Because neighbouring gates cannot put their pads on different rows, the gate pitch at an uncontacted junction depends on the pads beside it: 0.48 um with both pads there (a whole pad plus Gat.b), 0.395 um with one and 0.31 um with none, against 0.51 um at a contacted junction.

Two more lengths come from the rules rather than the template. Where a wider finger meets a narrower one at a shared junction, the wider active runs Act.c past its gate before it steps down, and an uncontacted junction with such a step is at least Act.c plus Gat.d plus half of each gate wide (0.43 um for 0.13 um gates). A PMOS diffusion ends at least pSD.c from the cell's side, because Magic grows pSD that far around P+ diffusion, and beside a tap (which has no pSD there) it would otherwise cross into the neighbour.

The rails are 0.26 um wide, below the width where the wide-metal rule M1.e starts. The widest rail that still leaves M1.b to a Via1 landing on the first inner track is 0.27 um.

The tap pitch of 30 um keeps every point of a row within 15 um of a tap, well inside LU.a. It also bounds the width of a cell, which must fit between two taps of a row: 30 um less the 0.96 um of the tap, so 29.04 um, or 28.80 um on the site grid. `rocsyn::synth` refuses a drive whose densest placement is wider, before it routes.

## Well and implant past the VDD edge

NWell and pSD run 0.28 um past the VDD edge. A cell alone between taps has no neighbour across that edge to merge with, so its own well and implant must keep NW.c and pSD.i to the PMOS active, and 0.28 um gives 0.55 um for both. The height rows of the sign-off limits measure the drawn outline, from the lower edge of the VSS rail to the upper edge of the NWell, and hold it to 3.36 um. With 0.28 um the outline is 0.13 + 2.94 + 0.28 = 3.35 um, and anything past 0.29 um would break that.

## Metal2 inside a cell

Vertical Metal2 alone, on the block's tracks, did not route tspc_mdff in seven tracks, so horizontal Metal2 is allowed inside a cell (`m2_across`). The router prices it at the same rate per unit length as vertical Metal2 and three times Metal1, with a via at the cost of 0.7 um of Metal1, so a net takes it only where Metal1 cannot complete it. Every pin keeps at least one of its two Via1 access points clear of other nets' Metal2.
