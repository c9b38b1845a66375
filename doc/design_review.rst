=============
Design review
=============

The architecture had one review round before any design work. Three reviewers
each looked for one kind of failure (ordinary operation, limits and errors, and
budgets) and worked their cases through the kit's decks, signoff and short
ngspice runs. We keep every finding here with the test or run that covers it.
Where that test does not exist yet, the issue that will add it is named.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The rule table misses the rules that only the extra deck checks.
     - Gat.c, Cnt.f, NW.c, NW.d, pSD.c, pSD.d, pSD.i, Act.c, M1.c1, V1.c1 and
       LU.a are literals in sg13g2_maximal.drc, which never reads the JSON.
       The first ``synth`` that asks for Gat.c or Cnt.f stops on a missing key.
     - high
     - The extra deck is parsed as a second source. A key that the JSON also
       holds must have the same value, or the load stops and names both places.
     - Rules tests 1.2 to 1.4 (Gat.c and Cnt.f read with file and line) and
       2.11 and 2.12 (a disagreeing value is disputed and refused, see R14),
       and drc of tspc_mdff and tap in CI.
   * - R2
     - Poly end caps cross the shared rails.
     - With NMOS active from 0.105 um the Gat.c end cap reaches below the rail
       centre. A cell over its own mirror then has one merged poly line across
       the rail, which DRC does not flag and which shorts gates in the routed
       block.
     - high
     - Active starts at least Gat.c plus half of Gat.b (0.27 um) from each row
       edge: NMOS 0.27 to 0.95 um, PMOS 1.57 to 2.67 um.
     - First-cells issue: drc and abutment of lone cells, and the template
       check of these limits.
   * - R3
     - NWell and pSD end at the VDD edge.
     - A lone cell between taps has its PMOS active 0.27 um from the edge, less
       than NW.c (0.31 um) and pSD.i (0.30 um), so every cell with a PMOS fails
       drc.
     - high
     - NWell and pSD run past the VDD edge (0.28 um since R15).
     - drc and abutment of tspc_mdff and tap in CI, and the template check
       (NW.c and pSD.i clauses).
   * - R4
     - The droop formula leaves out the charge that MP1 draws as it turns on.
     - The junction-only hand value came out 35 to 54% below the simulated drop
       at tt and ss, so the locked 10% row would fail at every corner and the
       MPS2 fault could not turn it from pass to fail.
     - high
     - Cn1 holds MP1's on-state gate charge (channel and overlaps). The
       junction-only value, the drop from the natural start and a two-run
       charge-sharing difference are reported beside it. A row that still
       misses is listed, never loosened.
     - The droop row at tt and ss in CI (error 0.49 % and 0.67 % on the
       layout of F3, with the junction-only value 61.6 % and 58.9 % off), and
       the droop tests droop-hand-1 to 4 of the hand model against a
       round-number hand calculation.
   * - R5
     - The uncontacted pitch cannot hold two gate pads.
     - At n1 of tspc_mdff both MP1 and MPS2 need a pad in the one row that has
       room for pads. A 0.30 um pad at 0.31 um pitch lies 0.095 um from the
       next poly, below Gat.b (0.18 um). n2 is the same.
     - high
     - The pitch at an uncontacted junction is 0.31 um with no pad beside it,
       0.395 um with one and 0.48 um with two.
     - First-cells issue: placer unit test, and drc of tspc_mdff.
   * - R6
     - The first block cannot be built with OpenROAD-flow-scripts.
     - With only an inverter and a flip-flop, buffer_ports and repair_design
       stop with RSZ-0022 and clock tree synthesis with RSZ-0110, and the flow
       cannot skip them.
     - high
     - A short OpenROAD script without the resizer and without a clock tree
       places and routes every block. The prescaler's clock drives a few
       flip-flops through inv_4 or buf_2.
     - div16 block issue: the routed check in CI.
   * - R7
     - The per-cell check fails on another cell's locked row.
     - ``rocsyn::check tspc_mdff`` still includes the locked height row of
       inv_1, which fails with no layout, and the run overwrites the library's
       report.
     - medium
     - The per-cell configuration, signoff/cell.toml, has no library spec
       rows and its own out folder (build/signoff/check-CELL). It runs the
       checks of the drawn and models groups except routed, because no block
       is routed for one cell.
     - Session tests 1.1, 1.4 and 1.5: the README's session on inv_1, piped
       into bin/rocsyn, ends with no error, prints signoff's verdict with
       every drawn check passed, writes build/signoff/check-inv_1 and leaves
       build/signoff/rocsyn unchanged.
   * - R8
     - A datasheet built from report.json cannot be held by the rebuilt check.
     - CI starts with an empty build folder and signoff empties its out folder
       first, so the datasheet is either missing or lacks signoff's figures,
       and it differs from the committed copy on every run.
     - medium
     - The datasheet is built from the Liberty files and our own
       characterisation and study results, all made before signoff. It names
       make targets and corners, never a commit.
     - The rebuilt check in CI: the two Liberty files, the Verilog, the
       library LEF and the datasheet, each built afresh by ``make views``.
   * - R9
     - A Via1 landing on the first inner track breaks M1.b.
     - A 0.21 um landing on track 1 (0.42 um) ends 0.175 um from a 0.28 um
       wide rail, below M1.b (0.18 um). Track 6 is the same.
     - medium
     - Rails are 0.26 um wide, which leaves 0.185 um.
     - First-cells issue: the template check, and drc of cells with pins on
       tracks 1 and 6.
   * - R10
     - tspc_mtff toggles only in a narrow high-frequency window.
     - One sizing toggled cleanly only between 0.4 and 0.8 ns periods at tt
       (0.7 to 1 ns at ss). A divide-by-16 counter of it can never work, and
       no signoff check would show that.
     - medium
     - tspc_mtff is used only as a single divide-by-2 stage inside its window,
       and the datasheet gives the window.
     - Study issue: lowest and highest clean toggle frequency per topology,
       and the demo bench.
   * - R11
     - Frequency searches on the prescaler overrun the CI budget.
     - One divide-by-128 trial takes 1.5 to 3 minutes of a core, so a 6-step
       search for two limits at two corners costs 36 to 72 core-minutes.
     - high
     - The searches run in ``make study`` on the prescaler's own extracted
       netlist, outside CI, with a committed report. CI checks pass or fail
       at the two stated limits over two output periods. The stage times
       below are kept.
     - Later (prescaler, second release): the prescaler rows at the stated
       limits, and the CI stage times.
   * - R12
     - ``step_ns`` cannot shorten logic vectors.
     - signoff holds each vector for the larger of ``step_ns`` and its own
       estimate (about 2 ns by default).
     - low
     - None needed. The plan no longer relies on ``step_ns``, and the default
       is well inside the hold time of the dynamic cells.
     - Later: the logic check of each flip-flop, once Verilog and Liberty
       exist.
   * - R13
     - The worst leakage corner for dynamic nodes is ff at 125 C.
     - A 0.5 um PMOS leaked 5.5 nA at ff, 1.32 V and 125 C, against 0.12 nA
       at ss and 125 C. The kit's corner list has ff only at -40 C.
     - low
     - The next release sweeps -40 to 125 C at every process corner.
     - Later: the corner rows of the next release.

Findings during the first-cells work
====================================

Building tspc_mdff and tap through signoff showed faults in the plan that the
first review did not. Each is fixed in the code and listed in the table with
its covering test or run. R17 changes the architecture and has had the review
of a fresh reviewer, whose findings follow the table.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - The kit's JSON and its extra deck disagree on two rules.
     - AFil.b is 1.0 in the JSON and 0.42 in sg13g2_maximal.drc, and GFil.j
       is 20.0 against 0.18. No table rule reads either JSON key. With the
       plan's rule the load stopped on every run, so nothing could be built.
     - high
     - A disagreement marks the key disputed. The load goes on and lists it,
       and asking for a disputed value is an error that names both places, so
       no disputed value can reach a layout.
     - Rules tests 1.1 and 1.8 (the real kit), 2.11, 2.12, 2.26 and 2.27.
   * - R15
     - The locked height rows measure the drawn outline, not the row.
     - signoff takes a cell's height from the bounding box of every drawn
       layer. With the VSS rail at -0.13 um and NWell and pSD 0.31 um past the
       VDD edge the outline is 3.38 um against the row's 3.36 um limit.
     - high
     - NWell and pSD run 0.28 um past the VDD edge (outline 3.35 um). NW.c and
       pSD.i still hold with 0.55 um and 0.52 um.
     - spec row height_tspc_mdff in CI (3.35 um), and the template check.
   * - R16
     - A signal contact with end caps along its height comes too close to the
       rail.
     - An NMOS signal contact on track 1 with 0.05 um end caps reaches 0.29 um,
       0.16 um from the VSS rail's edge (M1.b 0.18 um).
     - high
     - Signal contacts are capped left and right, which M1.c1 allows because
       only two opposite sides are short.
     - drc of tspc_mdff, route test of contact metal against the rails, and
       the template's rail clauses.
   * - R17
     - Seven tracks did not route tspc_mdff with vertical Metal2 only.
     - With every gate pad on the middle track, a wire crosses the middle only
       0.34 um or more from a pad, and only tracks 2, 4 and 5 run free. No
       placement of tspc_mdff routed, at drive 1 or 2, with Metal2 held to the
       vertical tracks.
     - high
     - Horizontal Metal2 is allowed inside a cell on the track rows, priced
       well above a Metal1 detour, and is an obstruction in the LEF. When the
       two densest placements do not route, the cell is placed again with
       every contacted junction at the 0.68 um crossing pitch. tspc_mdff at
       drive 2 routed at 7.20 um in the last CI run of this issue (placement
       6, relaxed), where its densest placement is 6.24 um. Since L1 it
       routed at 6.72 um (relaxed) against a densest 5.76 um, and since F3
       to F5 it routes at 5.76 um (relaxed) against a densest 5.28 um.
     - drc, lvs and lef of tspc_mdff in CI. The block-level cost is shown by
       the routed check of div16 in the block issue.
   * - R18
     - Magic's ntap and ptap types draw the kit's tie devices.
     - A tap drawn with ntap and ptap gets nBuLay and SubCut markers and fails
       NBL.a and NBL.f.
     - medium
     - The tap draws nSD and pSD diffusion ties.
     - drc of tap in CI.
   * - R19
     - The tap's well tie sits under the pSD of the row above.
     - The flipped row above runs its pSD 0.28 um across the shared VDD edge,
       over the top 0.01 um of a well tie that reaches 2.67 um. Abutment failed
       with pSD.e at 13 places.
     - medium
     - The well tie stops pSD.d1 below that pSD (2.63 um).
     - abutment in CI.
   * - R20
     - A width step between two fingers breaks Act.c.
     - Where a 0.50 um finger meets a 0.30 um one at a contacted junction, the
       step is 0.19 um from the wider gate, under Act.c (0.23 um) by
       projection.
     - medium
     - The wider finger's active runs Act.c past its gate before the step.
     - drc of tspc_mdff in CI.
   * - R21
     - Magic names a saved cell after the path given to save.
     - The GDS top cell was the absolute path of the .mag file, and the kit's
       DRC found no cell called tspc_mdff.
     - medium
     - The painter saves from the cell's own folder.
     - drc of every cell in CI.
   * - R22
     - The pSD mask hint does not survive the .mag file.
     - Magic 8.3.629 writes the hint to GDS but saves it empty in the .mag,
       so a .mag read back has only the pSD derived from the diffusion.
     - medium
     - signoff judges the GDS. Labels on diffusion (n1 and n2 of tspc_mdff)
       are not written to GDS by the kit's output rules, so only labels on
       metal reach signoff's extraction.
     - drc and lvs in CI read build/gds. The probe of n1 by the droop bench
       is open in the study issue.

Review of the changed plan
--------------------------

One fresh reviewer read the requirements of the first-cells issue, the locked
limits, signoff's help and the plan with the changes of R14 to R22, without
the code, and built failing cases on the kit's decks, Magic and OpenROAD.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - n1 and n2 of tspc_mdff had no label in the GDS.
     - The kit's output rules write labels on diffusion only for ports, and
       n1 and n2 are uncontacted junctions with no metal to carry a label.
     - high
     - After Magic writes the GDS, the painter adds the names of nets with no
       metal as text on Activ, which Magic's GDS reader takes back as labels.
       The junctions stay uncontacted.
     - A Magic extraction of build/gds/tspc_mdff.gds names n1 and n2 (one
       run in this issue, not part of CI), and the labels test.
   * - F2
     - The cell's Metal2 tracks (offset 0.24 um) lie between OpenROAD's
       default tracks (offset 0, the kit's).
     - A block router on the default tracks reaches pins between the cell's
       tracks, and each in-cell vertical Metal2 wire blocks two block tracks.
     - medium
     - The template keeps 0.24 um, which gives even a 0.96 um cell two
       tracks for a pin. The block flow must make its Metal2 tracks with the
       same offset.
     - Pending row for the block script; the routed check of div16.
   * - F3
     - In-cell Metal2 could cover a pin's access points.
     - A cell whose Metal2 lies over its D bar stops OpenROAD's pin access
       with DRT-0073.
     - medium
     - After routing, every pin must keep at least one of its two access
       points clear of other nets' Metal2, or the router prices the covering
       wires up and goes on. Both points clear was also tried and made
       tspc_mdff unroutable in every placement.
     - The router's shape check in every synthesis. The block router's own
       access is shown by the routed check of div16.
   * - F4
     - A tap distance of 30 um passed to OpenROAD's tapcell leaves div16
       without taps.
     - A two-row core 30 um wide got no tap at distance 30, and a 40 um core
       left cells 29.8 um from the only tap.
     - medium
     - The block script must call tapcell with at most 15 um and the tap as
       end cap.
     - Pending row for the block script.
   * - F5
     - An uncontacted junction with a width step needs more than the pad
       pitches.
     - At 0.31 um and 0.395 um the step breaks Act.c or Gat.d, and 0.43 um is
       clean.
     - medium
     - Where the two fingers differ in width, the uncontacted pitch is at
       least Act.c plus Gat.d plus half of each gate.
     - Template gate pitch, placer.
   * - F6
     - A finger narrower than 0.30 um cannot hold its contact.
     - A 0.22 um device fails Cnt.g.
     - low
     - Already refused: the placer stops on a finger narrower than a
       contacted diffusion and names the device.
     - place test of a 0.295 um device.
   * - F7
     - The plan still gives 0.31 um past the VDD edge.
     - Drawn as written, the outline is 3.38 um.
     - low
     - The plan's text is not ours to change. The template and R15 give the
       value in force, and the painter takes the pSD hint from the template.
     - spec row height_tspc_mdff in CI.
   * - F8
     - The resumption after a failed shape check had no stated bound.
     - Plan text.
     - low
     - Negotiation and resumption share one count of rounds (150), and the
       negotiation resumes at most 12 times; then the placement counts as
       unroutable and the next is tried.
     - Synthesis time in the CI log.

The reviewer also suspected four things without showing them. Macros need
SYMMETRY X for flipped rows, which they now have. Via stacks of the block's
power grid onto the rails could come close to in-cell Metal2 on tracks 1 and
6, which the routed check will show. In-cell Metal2 keeps half its space from
the cell's sides through the router's side keep-outs. A column whose NMOS and
PMOS gates are different nets cannot hold a pad, which our placer never makes
(a column carries one gate net).

Abutment with macro symmetry X Y then showed one more fault. Magic grows pSD
0.18 um around P+ diffusion, so a PMOS diffusion 0.105 um from the cell's side
put pSD across it beside a tap, which has none there (pSD.b). PMOS diffusion
now ends at least pSD.c from the side.

Synthesiser repairs
===================

The first review of the synthesiser ran it on cells outside the library and as
a new user would. The findings below have their own cases, which CI builds at
drive 1 and 2 and signoff/cases.toml judges.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Gate poly necks where a column has a finger in one row only.
     - A gate line stopped at the centre of the gate track, and the bridge
       from the column before ended at the line's centre. The corner between
       them left a diagonal neck of about 0.09 um. The kit's deck reported
       Gat.a in case_one_row, case_two_over_one and case_three_over_two at
       drive 1 (two to four markers each, at y = 1.23 to 1.29 um). LVS was clean.
     - high
     - Every gate line runs across the whole height of the bridge band, so a
       bridge always meets a full-width line.
     - Route tests route-poly-1.1 to 3.2, which fail on the old painting, and
       drc and lvs of the six cases in CI.
   * - S2
     - tspc_mdff does not route at drive 3 or more.
     - In ``rocsyn::synth`` runs in tclsh with four routing workers, drive 3
       (40 s), 4 (43 s), 8, 16, 24 and 32 each ended in "no placement
       routes", every candidate with CLK, Q, n3, qb, y1 and y2 still too
       close after its passes. Drive 1 and 2 route.
     - medium
     - None in this issue. The library builds tspc_mdff at drive 2, and the
       README states the limit. inv_4 and buf_2 will show whether wide output
       stages of simpler cells route. After L1, drive 3, 4 and 8 still did
       not route in tclsh runs with two routing workers each.
     - Not covered in CI.
   * - S3
     - A failed synthesis overwrote the files of the last good one.
     - A garbled schematic replaced build/netlist/CELL.xschem.spice, and a
       name with a slash made build/netlist/x/. With no kit, make deleted
       the cell's LEF, .mag and netlist (.DELETE_ON_ERROR on the grouped
       targets) and kept its GDS.
     - medium
     - A run writes into a scratch folder and moves its files into place only
       when every step has succeeded, and make no longer deletes targets of
       a failed recipe. A cell name must be a plain identifier.
     - Synth tests 4.1 to 4.3, 5.1 to 5.4 and 7.2.
   * - S4
     - make did not rebuild a cell synthesised with other options.
     - An interactive ``synth`` with another drive rewrote
       build/gds/CELL.gds, and make still counted the cell as up to date.
     - medium
     - Each run records its schematic and drive, and make rebuilds a cell
       whose record differs from its row of library.tcl.
     - Synth tests 7.1 and 7.3.
   * - S5
     - A drive too large for a row ran minutes before it failed.
     - ``-drive 64`` on tspc_mdff ran 96 s and ended in "no placement routes".
     - low
     - The densest placement must fit between two taps (29.04 um). A wider
       one is refused before routing, naming the drive and the limit.
     - Synth tests 6.1 to 6.4.

First-release layout
====================

Building inv_1 and fill, and the user's session around them, showed three
more faults.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Every cell carried a second left margin.
     - The placer took a cell's width as its right edge plus the offset of
       the first gate. inv_1 has its right edge at 1.255 um and came out
       1.92 um wide, with 0.7 um of empty row beside its diffusion. Every
       cell was one left margin (about 0.5 um) wider than its diffusion and
       its neighbours need.
     - medium
     - The width is the right edge rounded up to whole sites, and the spare
       is shared out on both sides. inv_1 went from 1.92 to 1.44 um,
       tspc_mdff at drive 2 from 7.20 to 6.72 um, and each case from one to
       two sites.
     - Place tests place-width-1 and 2, which fail on the old width, and
       drc, abutment and lvs of the four cells and the six cases in CI.
   * - L2
     - A cell that the manifest lacks was drawn as a row cell.
     - ``synth`` took the kind of an unlisted cell as row, so a tap or fill
       cell under a misspelt name got LEF class CORE, and a tap schematic
       with devices was routed as a logic cell.
     - medium
     - Every cell needs its row in a manifest (library.tcl, or another named
       by ``-library``, as the synthesis cases have). The row gives the
       schematic and drive when the options do not, and a tap or fill cell
       with devices is refused.
     - Synth tests 3.5, 3.9 to 3.13 and 3.15, and session test 2.1.
   * - L3
     - A device too wide for any fold was blamed on the drive.
     - A 45 um NMOS at drive 1 gave a 35 um placement, refused with the
       advice to use a lower drive.
     - low
     - The message names the device with the most fingers and its width,
       and advises a lower drive only above drive 1.
     - Synth tests 3.14 and 6.3.

Characterisation and views
==========================

The first runs of signoff's model checks on our Liberty and the first uses
of the views in the user's session showed five faults.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Leakage from a transient is the tail of the last edge, not leakage.
     - Supply current averaged 1 to 2 ns after each state was set gave
       tspc_mdff 0.4 to 48 nW at tt, still falling as the floating nodes n1
       and n2 settled. signoff takes the DC operating point and failed three
       states, for example CLK&D&Q with 0.42 nW against 24.1 nW.
     - high
     - Leakage is the DC operating point with the inputs held, as the power
       of every source. For a dynamic cell it is the power with the clock
       stopped, whatever the stored value, and the datasheet says so.
     - arcs of tspc_mdff at tt and ss in CI, and char test char-inv-1.4.
   * - V2
     - A plain bisection of a constraint lands in the far passing interval.
     - The hold of D falling of tspc_mdff came out -94 ps at tt by
       bisection between 0.6 and -0.4 ns, and +61 ps at ss. A data edge
       well before the clock passes again, as case 3 of the second review
       found for setup.
     - high
     - Each setup, hold and pulse-width search sweeps from its passing bound
       in 40 even steps to the first failure and then bisects 6 steps
       between it and the pass before. The hold of D falling is now 36 ps at
       tt and 61 ps at ss.
     - Char tests char-sweep-1.1 to 1.6, and the constraint items of arcs in
       CI.
   * - V3
     - A check of one cell cannot run the liberty check.
     - signoff's liberty check fails a configuration that does not list
       every cell of the Liberty files ("2 cells of the lib are not in
       library.cells").
     - medium
     - ``rocsyn::check`` runs logic and arcs on the cell and leaves liberty
       to the library's run.
     - Session test 1.4.
   * - V4
     - ``signoff extract`` empties the library's report folder.
     - With no ``--out``, the extraction writes its logs to
       build/signoff/rocsyn and empties it first, the fault of R7 by another
       route.
     - medium
     - ``rocsyn::views`` extracts with ``--out`` in its output folder's
       signoff/extract and ``--to`` in its extracted/ folder.
     - Session test 1.5, where ``check`` runs ``views`` first.
   * - V5
     - The session as written checks a cell before its views exist.
     - ``rocsyn::check`` on a fresh tree found no Verilog or Liberty, so
       logic and arcs failed, or they judged the views of an older layout.
     - medium
     - ``check`` first runs ``views`` on its output folder, which
       characterises only the cells whose results are missing or older than
       their layout or the characteriser.
     - Session tests 1.4 and 1.6.

The first routed block
======================

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - A power via stack comes too close to a cell's own Metal2.
     - Metal4 straps every 10.08 um connect to the Metal1 rails through via
       stacks whose Metal2 pad is 0.29 um tall. Over tspc_mdff a pad came
       0.175 um from the cell's horizontal Metal2 beside the rail, and the
       kit's deck reported M2.b at 9 places in div16. pdngen does not check
       the cells' obstructions, and the detailed router reported nothing.
     - high
     - The outer straps lie over the end-cap taps, which hold no Metal2. Any
       strap between them has a placement blockage of one site on each side
       of its centre, and the straps are at most 14.4 um apart, so the
       widest cell still fits between two.
     - routed in CI (div16 has the two outer straps only, so the blockages
       are not yet exercised by a block).
   * - B2
     - The block's first GDS did not match its DEF.
     - KLayout was given the library LEF by a path relative to the working
       folder, warned that no macro was found in it and made dummy macros.
       LVS of div16 then found 0 NMOS and 3 PMOS, and DRC reported Gat.c,
       Gat.f, Act.c and NW.c. How the dummy macros moved the cells was not
       examined.
     - high
     - block/stream.py gives KLayout absolute LEF paths and refuses a placed
       cell that has no GDS.
     - routed in CI, and block test 2.1.

Charge-sharing study
====================

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The coupling of y2 to the falling D edge belongs to Cn1.
     - With Cw15 (y2 to D) and MP1's y2-side overlap counted in Cy2, the
       hand drop at tt was 267 mV against 306 mV simulated, an error of
       12.7 % against the locked 10 %.
     - high
     - By charge conservation of the island n1 plus y2, a capacitor from y2
       to D starts with no charge and is counted in Cn1, and MP1's n1-side
       overlap, which starts at -VDD, is counted as C (Vf + VDD) / Vf. The
       hand drop was then 313 mV at tt (2.29 %) and 284 mV against 278 mV at
       ss (2.05 %). On the layout of F3 it is 276 mV against 277 mV at tt
       (0.49 %) and 246 mV against 247 mV at ss (0.67 %).
     - The droop row in CI, and droop tests droop-hand-1 to 4.
   * - C2
     - The toggle searches of tspc_mdff do not finish.
     - In the long quiet runs of the lowest-frequency search (below about
       10 kHz) ngspice stops with "Timestep too small" on the floating n3.
       signoff voids every run with an ngspice error, so the search leaves no
       figure. Gear integration made the stops rarer but did not end them,
       and rshunt, gmin, abstol, itl4, reltol, chgtol and KLU did not help.
     - medium
     - None yet. The searches stay in signoff/study.toml (``make
       study-toggle``), out of the library's configuration and CI, and
       pending rows study:2 and study:3 state it. The toggle row at 1 MHz
       runs clean at both corners.
     - Not covered in CI.

Layout faults and the comparison
================================

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The planted spacing fault changed nothing in tspc_mdff.
     - With the rule table returning Gat_b 0.005 um short, the rebuilt
       tspc_mdff was the same as the real one (the XOR of the two GDS files
       was empty) and signoff's faults check reported that no item of drc
       went from pass to fail. The two-pad pitch at n1 (gate pad plus Gat.b,
       0.48 um) was never the binding one: the NMOS row under the D and CLK
       columns held a contacted junction there (VSS in the densest
       placement, 0.51 um, and y1 in the relaxed placement that routed,
       1.02 um), so n1's pitch was set by that row and n1 was drawn wider
       than the plan meant.
     - medium
     - The placer now keeps a private junction at its own pitch where the
       other row would widen it (F3). n1 and n2 of the routed tspc_mdff are
       drawn at 0.48 um, and with the fault at 0.475 um, which fails Gat.b
       at six places. The fault itself is unchanged.
     - The faults check in CI (``spacing_lowered`` must fail drc).
   * - F2
     - The clock energy of a flip-flop with D held depends on D.
     - tspc_mdff draws 8.9 fJ a cycle with D held low and 0.021 fJ with D
       held high at tt (``make study`` on the layout of F3). Only with D low
       does y1 stay high, so that y2 is discharged in every high phase and
       precharged in every low one. A mean of the two hides a factor of
       about 400.
     - low
     - The datasheet's comparison lists D held low and D held high apart,
       with their mean.
     - The compare bench in ``make study``.
   * - F3
     - Paired columns widen a private junction over a contact in the other
       row.
     - A column held one gate net with at most one finger a row, and a lone
       finger was allowed only where its gate net had no partner left in the
       other row. A series node such as n1 of tspc_mdff, or m of a NOR2, then
       took the pitch of the contact under it (0.51 um) or the 0.68 um
       crossing pitch of the relaxed style.
     - high
     - A lone finger is also offered where it closes a private junction of
       its own row and every partner from the other row would widen that
       junction. The cost gains the stretch (drawn pitch less own pitch,
       summed over uncontacted junctions) after the width. After the 24
       relaxed placements the synthesiser routes 12 more of the old kind
       (style ``paired``), so a cell that routed before still routes.
       tspc_mdff at drive 2 routes at 5.76 um (placement 4, relaxed) instead
       of 6.72 um, with n1 and n2 at 0.48 um.
     - Placer tests place-lone-1 to 4 and place-tspc-4, the synthesis cases
       case_stack_over_pair and case_stack_over_stack at drive 1 and 2 in
       CI, and drc, lvs and abutment of tspc_mdff in CI.
   * - F4
     - The search dropped a repeated state whatever its width.
     - The record of states already searched was written into the search
       context as a flat list, so that each new entry became two entries of
       that dictionary and a later state with the same fingers placed read
       its own x as the earlier density. Every state seen before was
       dropped. The stacked case at drive 2 came out 3.36 um wide where
       2.88 um fits. The key also left out whether the last column holds its
       own pad, which sets the least pitch of the next column.
     - high
     - The record is an array keyed by state, holding x, density and
       stretch, and the key holds the pad of the last column and the room of
       the last contacts on the right. The wiring length is not part of the
       test, so the fourth cost key is still a heuristic.
     - place-seen-1 and 2.
   * - F5
     - The lower bound of the search passed the width of finished
       placements.
     - The bound added the two-pad pitch (0.48 um) for every column still to
       come, but a private junction with one pad or none is 0.395 or
       0.31 um, and lone fingers of one gate stand 0.03 um apart in two rows.
       Placements as narrow as the best were cut, and which ones depended on
       the number of placements kept.
     - high
     - The bound takes each row alone, with its remaining fingers at the
       least pitch of that row (gate length plus Gat.b). With it the 24 best
       placements of each style of tspc_mdff at drive 2 are the same whether
       24 or 40 are kept.
     - place-bound-1 and 2.

Review of the placer change
---------------------------

F3 to F5 change the placer of the plan, so one fresh reviewer read the
requirements, the plan and a description of the change with its measured
figures, without the code. Every finding below was reached by reasoning. Our
answer to each, with the run or test behind it, is in the last two columns.
The figures of the new layout are from the rebuild of the library in this
issue (``make``, ``make update-views``, ``make study``) unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 25 20

   * - Item
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - Few of the kept placements route.
     - Each lone finger adds a column, a pad in the one pad row and a wire
       for the split gate, which the density key does not count. Cells with
       many private nets could fill every try with placements that do not
       route, where the old rule routed.
     - high
     - The 12 best placements of the old rule (``paired``) are routed after
       the 24 relaxed ones, so a cell that routed before still routes. The
       risk is real: routing all 40 kept placements of each style of
       tspc_mdff at drive 2 (after F4, before F5) routed 0 dense, 3 relaxed
       and 6 paired ones. Since F5, tspc_mdff routes at placement 4.
     - tspc_mdff in CI. No cell in CI reaches the paired placements, so the
       fallback itself is not covered.
   * - P2
     - Synthesis and search take longer.
     - The exhaustive search grows with lone fingers, and the fault rebuilds
       synthesise tspc_mdff three more times in CI.
     - high
     - A lone finger is offered only where every partner would widen the
       junction it closes. Search of tspc_mdff at drive 2 takes 7 s dense and
       12 s relaxed in tclsh (was 0.7 and 1.0 s), at drive 4 48 s and 79 s
       (was 6.5 s and 7.2 s). Its synthesis took 31 s in the CI run at
       0a142e4, against 24 to 30 s before, because it routes at the fourth
       placement.
     - The CI stage table below.
   * - P3
     - The stretch could favour a private net split into two contacted
       islands.
     - Stretch counts only uncontacted junctions, so a split n1 would score
       zero.
     - high
     - None needed. The placer only continues a row on its private net in the
       next column, so a private net is always one shared junction.
     - place-tspc-5.
   * - P4
     - The other row's needs could be missed across a lone column.
     - A break or contact in the other row spans the lone column, and pads
       could face different ways in the two rows.
     - high
     - None needed. Each row's pitch is taken from its own last finger,
       wherever it stands, and a pad belongs to a column, not to a row.
     - drc, lvs and abutment of tspc_mdff, case_stack_over_pair and
       case_stack_over_stack (private nets in both rows) at drive 1 and 2 in
       CI.
   * - P5
     - The greedy search above 16 fingers could come out wider.
     - The stretch could pick a lone finger whose partner then needs a
       column of its own.
     - medium
     - None needed so far. tspc_mdff placed dense and relaxed at drive 1, 2,
       3, 4, 6, 8 and 12 is never wider than with the old rule, and up to
       0.96 um narrower (dense at drive 6 and 12), in tclsh runs that are
       not part of CI.
     - Not covered in CI.
   * - P6
     - The test for repeated states could cut the narrowest placement.
     - States were compared without all that decides the next pitch.
     - medium
     - Found true and worse than suspected: F4 and F5.
     - place-seen-1 and 2, place-bound-1 and 2.
   * - P7
     - Stretch before density adds columns and clock load.
     - A split CLK gate adds a pad and wiring.
     - medium
     - Kept as it is, because n1 and n2 fall from 0.51 to 1.02 um to
       0.48 um and the cell from 6.72 to 5.76 um. The cost was measured: CLK
       capacitance 4.53 against 4.24 fF at tt, clock pin charge times VDD
       6.59 against 6.16 fJ, CLK to Q rising 138 against 128 ps, while the
       clock energy with D held falls from 4.68 to 4.48 fJ and the highest
       toggle frequency rises from 3.36 to 3.55 GHz.
     - The datasheet and the comparison in ``make study``.
   * - P8
     - Catching the spacing fault depends on the ranking.
     - A later change of the cost or the router could bring the miss back.
     - medium
     - The synthesis report gives the drawn pitch of each uncontacted
       junction and how far it is drawn over its own. The faults check
       fails CI if the fault is no longer caught.
     - The faults check in CI, place-tspc-4.
   * - P9
     - The stretch does not see n3.
     - n3 joins three terminals, so it is contacted and outside the key, and
       lone columns in the NMOS row can stretch it. Cn3 adds to the drop of
       qb when CLK rises.
     - low
     - None. Cn3 and the qb drop are not reported.
     - Not covered.
   * - P10
     - Folded series stacks gain nothing.
     - A folded stack device gives its series node three or more terminals,
       so it is contacted.
     - low
     - None. It is a limit of the folding rule.
     - Not covered.

CI stage times
==============

CI must end within 60 minutes on a machine with 2 cores. The plan's estimate
for 2 cores is below. The measured column is filled from the stage table that
.ci/run prints at the end of each run. The figures now are from the CI run of
the placer change F3 to F5 (commit 0a142e4), on a clean clone held to two
cores with ``taskset -c 0,1``: tests 246 s (586 passed), synthesis 33 s,
study 139 s (ripple counter and comparison), views 76 s, block 3 s, cases
70 s, signoff 282 s (with three faults, each rebuilding tspc_mdff in a copy),
849 s in all. The tests include the README's session, which synthesises the
four cells, characterises them and checks inv_1 on its own. The tests took
116 s longer than in the run at 6661dee (130 s), mostly from the placer's
longer search and the new placer tests. Stages that do not exist yet are left
empty.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Stage
     - Core-minutes, estimate
     - Wall minutes, estimate
     - Wall minutes, measured
   * - Unit tests, netlists, synthesis of 12 cells, extraction
     - 4
     - 3
     - 4.7 (4 cells)
   * - Synthesis cases at drive 1 and 2, and their drawn checks
     -
     -
     - 1.2 (10 cases)
   * - Characterisation, 12 cells at 2 corners
     - 10
     - 5
     - 1.3 (4 cells)
   * - Study searches for the cells and the kit comparison
     - 20
     - 10
     - 2.3 (ripple counter and comparison, no toggle searches)
   * - OpenROAD block and its GDS
     - 3
     - 2
     - 0.05 (div16)
   * - Prescaler pass or fail at its two stated limits, 2 corners
     - 8
     - 4
     -
   * - signoff run
     - 35
     - 18
     - 4.7 (4 cells, div16, three faults)
   * - Total
     - 80
     - 42
     - 14.2

Second review
=============

A second review of the plan raised five cases. We simulated cases 2 to 4
with the short testbenches in bench/review on the xschem netlist of
tspc_mdff and a hand netlist of tspc_dff, without layout parasitics, at tt
(1.2 V, 25 C) and, with the corner lines changed, at ss (1.08 V, 125 C).
Cases 1 and 5 concern the prescaler, which is not built yet, and were not
simulated. No fix has been applied to a cell or a check. Each case ends in a
rule for a part's description and a proposed row in signoff/pending. Fall
times below are full-swing linear ramps, and 60% of each is its 20 to 80%
slew.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 30 22

   * - Case
     - Finding
     - What was run
     - Result
     - Action
   * - 1
     - The dynamic flip-flops in the slow stages of the divide-by-32 counter
       may leave the prescaler no input range when hot. The last stage runs
       at the input frequency divided by 64 and must stay above its cell's
       lowest clean toggle frequency, while the 4/5 loop limits the highest
       input frequency.
     - Not built yet. No prescaler simulation was run. The toggle bench of
       case 4 gives one point for the cell alone.
     - Not decided for our design. The plan's figure of a lowest clean
       toggle frequency above 30 MHz at 125 C is not reproduced by the
       present schematic, because tspc_mdff divided by 2 with no wrong period
       at 1 MHz at both tt and ss. ff at 1.32 V and 125 C, the worst leakage
       corner, was not simulated.
     - Rule for the prescaler's description (to be added): at every corner,
       each stage of the divide-by-32 counter, clocked at the lowest stated
       input frequency divided by its ratio (64 for the last stage), runs
       above the lowest clean toggle frequency of its cell (study item 2). A
       stage that cannot meet this is a static master-slave toggle of
       nand2_1 and inv_1. The lowest stated input frequency must lie below
       the highest at every corner, including ff at 1.32 V and 125 C once
       that corner exists. Pending row ``rocsyn-plan:review2:1`` proposed.
   * - 2
     - A slow falling CLK edge corrupts Q. With CLK high, Q low and D high
       (y1 and y2 low), MPS1 charges y2 while MNS1 and MNS2 still conduct,
       so qb discharges through MNS2, MN3 and MNS1 and Q rises.
     - slow_fall.sp at tt and ss. CLK fall times of 0.1, 0.5, 1, 2, 5, 10 and
       20 ns from that state, then ten bisection steps for Q above 10% and
       above 50% of VDD. It prints the peak of Q, the lowest qb and Q 5 ns
       after the fall.
     - Holds. At tt Q peaks at 3.3 mV or less for fall times up to 5 ns
       (qb dips to 1.00 V at 5 ns). At 10 ns Q reaches VDD and stays there
       into the low phase, because qb is left floating low. Q passes 10% of
       VDD from a fall time of 6.94 ns and 50% from 7.67 ns at tt, and from
       14.19 and 15.65 ns at ss. At 10 ns y2 passes VDD/2 with CLK at
       0.66 V and Q passes 10% of VDD with CLK at 0.59 V.
     - Rule for study item 3 and the characterisation (to be added): search
       the largest clock fall time from this state as well as the largest
       clock rise time, publish both per corner in the datasheet, and set
       max_transition of CLK to the smaller. The rise time was not searched
       here. Pending row ``rocsyn-plan:review2:2`` proposed. The
       characterisation now searches both up to 5 ns and sets max_transition
       of CLK to the smaller. Both pass at 5 ns for tspc_mdff at tt and ss,
       below the 6.94 ns found here, so CLK max_transition is 5 ns. The row
       stays for study item 3.
   * - 3
     - Setup, hold and pulse-width trials judged only by the captured value
       accept points where Q arrives late or below its full level, so the
       Liberty constraints are optimistic.
     - setup.sp at tt and ss, setup only. D rising with Q low and D falling
       with Q high, D-to-CLK time of 1 ns (relaxed) and then 200 ps down to
       -52 ps in 4 ps steps, CLK high for 1 ns, 2 fF on Q. It prints
       CLK-to-Q and Q just before CLK falls. Hold and pulse width were not
       simulated.
     - Holds. At tt the relaxed CLK-to-Q is 98.8 ps with D rising and
       113.6 ps with D falling. By captured value the setup is -24 ps (D
       rising) and 56 ps (D falling). With CLK-to-Q within 10% of relaxed and
       Q at full level it is 32 ps and 80 ps. At the captured limits
       CLK-to-Q is 717 ps and 781 ps, and with D rising Q ends the phase at
       0.98 V. At ss the cell's setup (D falling) is 88 ps by captured value,
       with CLK-to-Q 846 ps, and 124 ps by the stricter test. With D rising
       at tt, CLK-to-Q comes back within 10% between 8 ps and -8 ps.
     - Rule for the characterisation's description (to be added): a setup,
       hold or pulse-width trial passes only if Q takes the new value,
       CLK-to-Q stays within 10% of its value with the constraint relaxed to
       1 ns, and Q stays within 10% of its rail to the end of the clock
       phase. The bisection takes its failing bound from a sweep that starts
       on the relaxed side, because the passing points do not form one
       interval. Pending row ``rocsyn-plan:review2:3`` proposed. Since the
       characterisation issue the rule is in char.tcl (see V2), and the row
       is gone.
   * - 4
     - In a ripple divider D is the inverse of Q, so D falls while CLK is
       high after every rising Q. tspc_dff has no MPS2 blocker, so y1 can
       charge-share with n1, turn on MN2, discharge y2 and lose the 1.
     - toggle.sp at tt and ss. tspc_dff (hand netlist sized like tspc_mdff)
       and tspc_mdff, each with D from an inverter on Q, at 1 GHz, 500, 100,
       10, 5, 2 and 1 MHz. It prints Q sampled before each of 16 rising edges
       and the count of wrong periods.
     - Does not hold at 500 and 100 MHz. Both cells divide by 2 with no wrong
       period from 1 GHz down to 5 MHz at tt and ss. Holds at low frequency:
       tspc_dff has 1 wrong period of 16 at 2 MHz and 5 at 1 MHz at tt (1 and
       15 at ss). At 1 MHz and tt Q falls 108 ns into a high phase with y1
       at 0.27 V and y2 at 0.59 V. tspc_mdff has no wrong period at any of
       these frequencies.
     - Rule for the demo's description (to be added): the divide-by-16
       counter of tspc_dff, ys_dff and huang_dff is clocked so that every
       stage runs above the lowest clean toggle frequency of its cell
       (study item 2) at every corner, and its bench states that clock.
       Pending row ``rocsyn-plan:review2:4`` proposed.
   * - 5
     - The check of the extracted prescaler does not require all four
       division ratios.
     - Not built yet. Nothing was run.
     - Not decided. The prescaler does not exist.
     - Rule for the prescaler's description (to be added): at each stated
       limit and each corner, the extracted prescaler netlist runs with
       select at 0 and 1 and mode at 0 and 1, and the four runs must count
       exactly 64, 65, 128 and 129 input cycles per output period over two
       output periods. At about 0.4 s of a core per input cycle (R11) this
       is about 3,100 input cycles or 21 core-minutes, against 8 in the CI
       estimate. Pending row ``rocsyn-plan:review2:5`` proposed.
