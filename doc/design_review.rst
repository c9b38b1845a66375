=============
Design review
=============

Every fault found in the plan or in the built library is kept here with its
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Test names are those of ``tests/*.test``, and "in CI" means a
check of ``signoff run signoff/rocsyn.toml`` or of signoff/cases.toml in
.ci/run.

First review of the plan
========================

Three reviewers each looked for one kind of failure (ordinary operation,
limits and errors, budgets) before any design work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 28 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Gat.c, Cnt.f, NW.c and eight more rules are literals in
       sg13g2_maximal.drc only, so the first ``synth`` stopped on a missing key.
     - high
     - The extra deck is parsed as a second source; a key the JSON also holds
       must agree (see R14).
     - rules tests 1.2 to 1.4, 2.11, 2.12; drc in CI
   * - R2
     - NMOS active from 0.105 um put the Gat.c end cap across the rail, and a
       mirrored neighbour merged the two gates without a DRC marker.
     - high
     - Active starts Gat.c plus half of Gat.b (0.27 um) from each row edge.
     - template check; drc and abutment in CI
   * - R3
     - NWell and pSD ended at the VDD edge, below NW.c and pSD.i for a lone
       cell.
     - high
     - NWell and pSD run past the VDD edge (0.28 um since R15).
     - template check; drc and abutment in CI
   * - R4
     - The junction-only droop of y2 was 35 to 54 % below ngspice, because MP1
       draws its own gate charge from n1.
     - high
     - Cn1 holds MP1's on-state gate charge; the junction-only value is
       reported beside it (see C1).
     - droop row in CI; droop-hand-1 to 4
   * - R5
     - Two gate pads at an uncontacted 0.31 um pitch broke Gat.b (n1, n2 of
       tspc_mdff).
     - high
     - Uncontacted pitch is 0.31, 0.395 or 0.48 um for no, one or two pads.
     - placer tests; drc of tspc_mdff in CI
   * - R6
     - OpenROAD-flow-scripts stops in the resizer and clock tree with no
       buffer in the library.
     - high
     - A short OpenROAD script, block/route.tcl, with neither.
     - routed in CI
   * - R7
     - ``rocsyn::check`` of one cell failed on another cell's locked row and
       overwrote the library's report.
     - medium
     - signoff/cell.toml holds no library rows and writes check-CELL.
     - session tests 1.1, 1.4, 1.5
   * - R8
     - A datasheet built from report.json can never equal a rebuild.
     - medium
     - The datasheet is built from Liberty, characterisation and study results
       made before signoff.
     - rebuilt in CI
   * - R9
     - A Via1 landing on track 1 or 6 came 0.175 um from a 0.28 um rail
       (M1.b 0.18 um).
     - medium
     - Rails are 0.26 um wide.
     - template check; drc in CI
   * - R10
     - tspc_mtff toggles only between about 0.4 and 0.8 ns periods, so a
       counter of it cannot work.
     - medium
     - Used only as one divide-by-2 stage; the datasheet gives its window.
     - pending: rocsyn-plan:cell:tspc_mtff
   * - R11
     - Prescaler frequency searches cost 36 to 72 core-minutes.
     - high
     - Searches run in ``make study``; CI passes or fails the two stated
       limits.
     - pending: rocsyn-plan:spec:prescaler_fmax, prescaler_fmin
   * - R12
     - ``step_ns`` cannot shorten signoff's logic vectors.
     - low
     - None needed; the plan does not rely on it.
     - logic of tspc_mdff in CI
   * - R13
     - Held nodes leak most at ff, 1.32 V and 125 C, not at ss.
     - low
     - Next release sweeps -40 to 125 C per corner. The 1 MHz toggle row
       fails at ff, 125 C; unfixed this release.
     - pending: rocsyn-plan:next:sweep

First cells
===========

Building tspc_mdff and the tap through signoff, and one fresh reviewer's
reading of the changed plan (F1 to F8).

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 28 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - AFil.b and GFil.j differ between the JSON and the extra deck, and the
       load stopped on every run.
     - high
     - A disagreement marks the key disputed; asking for it is an error that
       names both places.
     - rules tests 1.1, 1.8, 2.11, 2.12, 2.26, 2.27
   * - R15
     - signoff measures height over every drawn layer: 3.38 um against the
       locked 3.36 um.
     - high
     - NWell and pSD run 0.28 um past the VDD edge (3.35 um).
     - height rows in CI
   * - R16
     - A signal contact capped along its height came 0.16 um from the VSS
       rail.
     - high
     - Signal contacts are capped left and right (M1.c1).
     - drc in CI; route tests
   * - R17
     - Seven tracks with vertical Metal2 only did not route tspc_mdff.
     - high
     - Horizontal Metal2 on track rows, priced above Metal1 detours, and a
       relaxed placement when the densest do not route.
     - drc, lvs, lef of tspc_mdff in CI
   * - R18
     - Magic's ntap and ptap drew the kit's tie devices (NBL.a, NBL.f).
     - medium
     - The tap draws nSD and pSD diffusion ties.
     - drc of tap in CI
   * - R19
     - The tap's well tie lay under the flipped row's pSD (pSD.e).
     - medium
     - The well tie stops pSD.d1 below it.
     - abutment in CI
   * - R20
     - A width step at a contacted junction broke Act.c.
     - medium
     - The wider finger runs Act.c past its gate before the step.
     - drc in CI
   * - R21
     - The GDS top cell was named after the .mag path.
     - medium
     - The painter saves from the cell's folder.
     - drc in CI
   * - R22
     - The pSD mask hint is lost from the .mag file.
     - medium
     - None needed; signoff judges the GDS, where the hint survives.
     - drc and lvs in CI
   * - F1
     - n1 and n2 had no label in the GDS, because diffusion labels are written
       only for ports.
     - high
     - Their names are added as text on Activ after Magic writes the GDS.
     - labels tests
   * - F2
     - The cells' Metal2 tracks (offset 0.24 um) lie between OpenROAD's
       default tracks.
     - medium
     - block/route.tcl makes its Metal2 tracks with the cells' offset.
     - routed in CI
   * - F3
     - In-cell Metal2 over a pin's access points stops OpenROAD (DRT-0073).
     - medium
     - Every pin keeps one of its two access points clear.
     - the router's shape check in every synthesis; routed in CI
   * - F4
     - tapcell at 30 um left div16 without taps.
     - medium
     - Taps at most 15 um apart, with the tap as end cap.
     - routed in CI
   * - F5
     - An uncontacted junction with a width step broke Act.c or Gat.d at 0.31
       and 0.395 um.
     - medium
     - Its pitch is at least Act.c plus Gat.d plus half of each gate.
     - placer tests; drc in CI
   * - F6
     - A 0.22 um finger cannot hold its contact (Cnt.g).
     - low
     - Refused by the placer, naming the device.
     - place test of a 0.295 um device
   * - F7
     - The plan's 0.31 um past the VDD edge gives a 3.38 um outline.
     - low
     - The template holds 0.28 um (R15).
     - height rows in CI
   * - F8
     - The resumption after a failed shape check had no bound.
     - low
     - One count of 150 rounds and at most 12 resumptions a placement.
     - synthesis times in the CI log
   * - A1
     - A PMOS diffusion 0.105 um from the side put Magic's grown pSD across a
       tap (pSD.b).
     - medium
     - PMOS diffusion ends at least pSD.c from the side.
     - abutment in CI

Synthesiser and first release
=============================

The synthesiser run on cells outside the library, and the first-release
layout, views, block and study.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 28 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A gate line stopped at the track centre left a 0.09 um diagonal neck
       (Gat.a) beside a column with one finger.
     - high
     - Every gate line crosses the whole bridge band.
     - route-poly-1.1 to 3.2; cases in CI
   * - S2
     - tspc_mdff did not route at drive 3 or more.
     - medium
     - None here; the library builds it at drive 2 and the README states the
       limit. The router issue takes it up.
     - not covered in CI
   * - S3
     - A failed synthesis overwrote or deleted the last good files.
     - medium
     - A run writes to a scratch folder and moves its files in at the end.
     - synth tests 4.1 to 4.3, 5.1 to 5.4, 7.2
   * - S4
     - make did not rebuild a cell synthesised with other options.
     - medium
     - Each run records its options; make rebuilds a cell whose record
       differs from its row (see G3).
     - synth tests 7.1, 7.3
   * - S5
     - ``-drive 64`` ran 96 s before failing.
     - low
     - A placement wider than 29.04 um is refused before routing.
     - synth tests 6.1 to 6.4
   * - L1
     - Every cell carried a second left margin (inv_1 1.92 um).
     - medium
     - Width is the right edge rounded up to sites (inv_1 1.44 um).
     - place-width-1, 2; drc, abutment in CI
   * - L2
     - A cell missing from the manifest was drawn as a row cell.
     - medium
     - Every cell needs a manifest row.
     - synth tests 3.5, 3.9 to 3.15; session test 2.1
   * - L3
     - A device too wide for any fold was blamed on the drive.
     - low
     - The message names the device and advises a lower drive only above 1.
     - synth tests 3.14, 6.3
   * - V1
     - Leakage from a transient was the tail of the last edge (0.4 to 48 nW).
     - high
     - DC operating point with inputs held. Its mid-rail dynamic nodes are
       taken up in the issue on honest figures in the views.
     - arcs in CI; char-inv-1.4
   * - V2
     - Bisecting a constraint landed in a far passing interval (hold -94 ps).
     - high
     - Sweep 40 steps from the passing bound, then bisect 6.
     - char-sweep-1.1 to 1.6; arcs in CI
   * - V3
     - signoff's liberty check needs every cell of the Liberty.
     - medium
     - ``check`` leaves liberty to the library's run.
     - session test 1.4
   * - V4
     - ``signoff extract`` emptied the library's report folder.
     - medium
     - It gets its own ``--out``.
     - session test 1.5
   * - V5
     - ``check`` judged missing or old views.
     - medium
     - ``check`` runs ``views`` first, which characterises stale cells only.
     - session tests 1.4, 1.6
   * - B1
     - A power via stack came 0.175 um from a cell's Metal2 (M2.b, 9 places in
       div16).
     - high
     - Outer straps over the end-cap taps, placement blockages beside inner
       straps.
     - routed in CI (inner straps not yet exercised)
   * - B2
     - KLayout made dummy macros from a relative LEF path; LVS of div16 failed.
     - high
     - Absolute LEF paths; a placed cell without GDS is refused.
     - routed in CI; block test 2.1
   * - C1
     - Counting the y2-to-D coupling in Cy2 gave a 12.7 % droop error.
     - high
     - By charge conservation it belongs to Cn1 (0.49 % at tt, 0.67 % at ss).
     - droop row in CI; droop-hand-1 to 4
   * - C2
     - The toggle searches stop with "Timestep too small" and leave no figure.
     - medium
     - None yet; the searches are outside CI.
     - pending: rocsyn-plan:study:2, study:3
   * - F1
     - The planted spacing fault did not change tspc_mdff, because the other
       row set n1's pitch.
     - medium
     - A private junction keeps its own pitch (F3); the fault fails Gat.b.
     - faults in CI
   * - F2
     - Clock energy with D held differs about 400 times between D low and high.
     - low
     - The comparison lists supply, clock pin and total energy for D low, D
       high, their mean and D toggling. By the total, D low and D high differ
       3.2 times (15.5 and 4.88 fJ at tt).
     - compare-figures-7, compare-cross-1 to 5; compare bench in
       ``make study``
   * - F3
     - Paired columns widened n1 over a contact in the other row.
     - high
     - A lone finger may close a private junction; cost includes the stretch;
       12 paired placements are routed last.
     - place-lone-1 to 4, place-tspc-4; cases in CI
   * - F4
     - The search dropped every repeated state.
     - high
     - States are kept in an array keyed by the whole state.
     - place-seen-1, 2
   * - F5
     - The lower bound cut placements as narrow as the best.
     - high
     - The bound takes each row at its least pitch.
     - place-bound-1, 2

Review of the placer change (P1 to P10) found by reasoning that few kept
placements may route (P1, the paired fallback is reached by no cell in CI),
that the search takes longer (P2, 7 s dense for tspc_mdff at drive 2), and
that n3 and folded stacks are outside the stretch (P9, P10, not covered). P3,
P4 and P6 proved unfounded or were fixed by F4 and F5. P5, P7 and P8 are kept
with their measured cost in the datasheet and the faults check.

Second review of the plan
=========================

Each case ends in a rule that a part must follow when it is built, held as a
pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 28 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The slow stages of the divide-by-32 counter may leave no input range
       when hot. Not simulated; the prescaler does not exist.
     - high
     - Each stage must run above its cell's lowest clean toggle frequency at
       the lowest stated input, else a static nand2_1/inv_1 toggle.
     - pending: rocsyn-plan:review2:1
   * - 2
     - A slow falling CLK edge corrupts Q of tspc_mdff from 6.94 ns at tt and
       14.19 ns at ss (bench/review/slow_fall.sp).
     - high
     - CLK max_transition is the smaller of the rise and fall searches (5 ns
       now); study item 3 publishes both.
     - arcs in CI; pending: rocsyn-plan:review2:2
   * - 3
     - Setup judged by captured value alone gave -24 ps where Q arrives
       717 ps late.
     - high
     - A trial passes only with clock-to-Q within 10 % and Q at its rail.
     - char.tcl (V2); arcs in CI
   * - 4
     - tspc_dff loses a 1 below about 2 MHz in a ripple divider, while
       tspc_mdff does not.
     - high
     - The demo clocks every stage above its cell's lowest clean toggle
       frequency.
     - pending: rocsyn-plan:review2:4
   * - 5
     - The prescaler check need not require all four ratios.
     - medium
     - The extracted check counts 64, 65, 128 and 129 at each limit and
       corner.
     - pending: rocsyn-plan:review2:5

Second review of the synthesiser
================================

The synthesiser run on eight schematics it had never seen, the README
followed as a new user, and the flow fed bad inputs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 28 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - A gate with its pad in one row and a lone finger in the other had the
       next pad measured from the lone column only. In case_clocked_latch at
       drive 1 two pads stood 0.425 um apart (Gat.b at (1.337, 1.26) um);
       LVS was clean.
     - high
     - A pad clears the whole run of the gate before it back to that gate's
       pad, and a padless column the run before its own pad. The search key
       holds both reaches. Other cells are unchanged.
     - place-pads-1 to 10; case_clocked_latch at drive 1 and 2 in CI
   * - G2
     - Tcl piped into tclsh exits 0 after an error. A header-only values.csv
       was trusted by the next ``make study``, ``make views`` wrote no
       datasheet and exited 0, and ``update-views`` copied three views before
       failing.
     - high
     - Every Tcl step of make runs through bin/rocsyn-tcl, which exits 1.
       Study tables and views are moved into place only when complete, and
       ``update-views`` copies all views or none. ``bin/rocsyn -c`` prints an
       error once.
     - make-1.1 to 4.1; netlist-read-13.6
   * - G3
     - make tracked only the GDS (a deleted LEF was not rebuilt), and an edit
       of any row of library.tcl rebuilt every cell.
     - medium
     - Every file that synth writes is a target, and the record of a run
       holds schematic, drive and kind, so only a changed row rebuilds.
     - make-5.1 to 7.2; synth-7.3 to 7.7
   * - G4
     - The README's steps for a new cell ended SIGNOFF FAIL. An unused input
       failed only after 14 s of routing, a bad cell name only in make, and
       an error was printed twice with a traceback.
     - medium
     - The README gives every step. A test holds library.tcl, its logic and
       signoff/rocsyn.toml in agreement. The manifest reader and the netlist
       reader refuse bad names and unused inputs, naming them.
     - manifest tests; netlist-read-13.1 to 13.5
   * - G5
     - ``check`` characterised four cells for 136 s with no output, and
       ``views`` then characterised tspc_mdff again.
     - low
     - A line a cell and corner. Results record a SHA-256 of their inputs,
       and a cell is characterised again only when they change, or with
       ``-force``.
     - char-record-1.1 to 1.5, char-views-1.1 to 1.12; session-1.6
   * - G6
     - The README session test synthesised and characterised the whole
       library, which the build does again (session.test alone took 173.6 s
       on the old code).
     - low
     - It runs on inv_1 and the tap in its own folder with ``-library``
       (26 s for session.test alone, one run on an idle machine).
     - session-1.1 to 1.7
   * - G7
     - A fill with VDD and VSS labels exchanged passed every check but
       rebuilt; OpenROAD would tie its VDD pin to ground.
     - high
     - The painter puts VDD on the rail inside the template's NWell, and
       synth checks each LEF it writes before anything is published.
     - supplies tests, including a patched painter on fill
   * - G8
     - The painter's new ``port_spot`` left tests/faults/d_clk_swapped.patch
       unable to apply, and signoff's faults check ended in an error in CI;
       no unit test had seen it.
     - medium
     - The patch follows the new painter, and a test applies every planted
       fault's patch to the tree.
     - faults-2 and faults-3 of each patch; faults in CI

Honest figures in the views
===========================

An independent measurement of tspc_mdff and inv_1 against sg13g2_dfrbp_1
and sg13g2_inv_1, on the same benches for both, found figures that were true
as computed but misleading, and gaps in the datasheet. The figures in this
table are from runs of ``make views`` and ``make study`` on the build of this
release.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 28 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The Liberty leakage of tspc_mdff was the DC operating point, which
       leaves a dynamic node at mid-rail and a path through the cell (112 nW
       mean at tt, more than at ss). signoff's arcs check agreed, because it
       takes the same DC point.
     - high
     - A flip-flop's leakage is read in each held state, in the first
       doubling window from which the power no longer falls (794 pW mean at
       tt, 1088 pW at ss). signoff's leakage comparison is taken out with
       ``[models] differs`` and its reason. bench/cells.sp simulates every
       state again, its rows bound the mean and the worst, and ``make views``
       holds the Liberty within 0.74 to 1.35 of it.
     - char-held-1.1 to 2.4, cells-1.1 to 4.4; cells rows and views in CI
   * - H2
     - The held state CLK&!D&Q of tspc_mdff, which a divider enters after
       every rising Q, draws 5.6 nW at tt, 30 to 70 times the other states:
       y2 shares its charge with n1 and sits near 0.99 V, which leaves MP2
       partly on against qb held low.
     - low
     - None. It is the topology's own current, read as it is and not
       averaged away; the datasheet lists every state.
     - tspc_mdff_leakage_worst row in CI
   * - H3
     - The comparison's clock energy left out the charge drawn through CLK,
       the whole clock load of tspc_mdff (ratios 0.41, 0.001 and 0.30 for D
       low, high and toggling at tt, 0.58, 0.18 and 0.38 with the pin).
     - high
     - Supply, pin and their sum for each state of D and both cells, the sum
       as the headline. Every pin figure is held within 0.7 to 1.4 of C V2
       of the extracted clock load.
     - compare-figures-1 to 7, compare-cross-1 to 5; compare bench in
       ``make study``
   * - H3.1
     - The FO4 delays of inv_1 and sg13g2_inv_1 in the comparison had no
       second simulation.
     - low
     - ``make views`` holds each tt FO4 delay within 0.8 to 1.25 of an
       estimate from the cell's own Liberty (0.97 to 1.12 in our runs). An
       exchange of rise and fall (11 % apart) is not caught, nor is ss.
     - compare-fo4-1 to 10; views in CI
   * - H4
     - The CLK internal power had no ``when``: it matched D low and
       overstated D high by about 8 fJ. A ``when`` on D alone understates a
       falling edge with D = 1 and Q = 0, every falling edge of a divider, by
       5 fJ.
     - medium
     - One internal_power group for each state of D and Q, with the rising
       edge that changes Q counted in Q's arc, as the kit's Liberty does.
     - char-dff-1.1 to 1.8, liberty-dff-6 to 9, results-energy-1 and 2;
       cells-3.13 to 3.17; views in CI
   * - H5
     - The energies of a flip-flop took the leakage from the supply just
       before an edge, still carrying the tail of the last D edge (up to
       347 nA at ss), which took about 0.3 fJ too much out of each.
     - medium
     - The mean held-state leakage is taken out instead.
     - char-dff-1.1 to 1.4; arcs in CI
   * - H6
     - Our setup and hold keep clock-to-Q within 10 % of its relaxed value,
       while the kit's Liberty setup follows the captured value, so the
       datasheet set unlike figures side by side.
     - medium
     - bench/constraints.sp gives both cells by both criteria, and the
       datasheet states each. Ours agree with our Liberty within 2 ps and the
       kit's setup with its own within 10 ps. The kit's hold lies between
       the two criteria (tt, D rising: -58.1 ps against -84.8 and -16.8 ps)
       and is printed as a listed miss.
     - constraints-figures, -liberty and -check tests; views in CI; pending
       row rocsyn-study:constraints:kit_hold
   * - H7
     - The datasheet gave 5000 ps for the largest CLK transition, the ceiling
       of the characteriser's search, and the Liberty 500 ps.
     - low
     - The datasheet gives the Liberty's 500 ps, the last slew of the tables,
       and its note gives both figures.
     - datasheet-transition-1 to 5
   * - H8
     - The datasheet lacked physical data, the largest load, an
       instantiation, the start state and use in OpenROAD, and the README
       gave the tap pitch as 30 um in one place and 15 um in another.
     - medium
     - Sections for each, read from the LEF and the results. The taps of an
       inner row are 29.76 um apart and those of the bottom and top rows
       14.4 um (block/taps.tcl), so the widest cell is 28.80 um, not
       29.04 um.
     - datasheet-lef, -load, -instance and -openroad tests; synth-6.1 to 6.4
   * - H9
     - No cell had stated limits on the figures a user chooses it by. inv_1
       with its PMOS halved or its NMOS doubled passed drc, lvs, logic, arcs
       and the toggle row once its views were updated.
     - high
     - Binding rows of bench/cells.sp for area, delay, transition, input
       capacitance and leakage, with the limits and margins of
       doc/sizing.md.
     - faults inv_1_pmos_halved and inv_1_nmos_doubled in CI
   * - H10
     - A command that ngspice refused (``alter: too many args``) passed the
       characteriser silently, and the source kept its old waveform.
     - medium
     - The session fails on a refused command.
     - char-session-1.6
   * - H11
     - signoff's arcs check judged only the clock groups with D equal to Q
       in the seeds run (0 to 8), so nobody simulated the two groups with D
       unlike Q again. Its D and Q high item passed at 0.198 fJ in the
       Liberty against 0.804 fJ in its own run, a factor of 4, where its help
       gives 1.35.
     - medium
     - bench/cells.sp reads all six clock energies with the characteriser's
       edge history, and ``make views`` holds each group within 7 % of the
       larger of its magnitude and 1 fJ (within 1.1 % in our runs). The two
       falling edges with D low differ by less than 1 %, so their exchange
       is not caught.
     - cells-1.12 to 4.6; views in CI
