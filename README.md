# Rocsyn

Rocsyn is a layout synthesiser for IHP SG13G2 standard cells. It is written in Tcl and runs inside Magic with the kit's technology file. From an xschem schematic and our row template it places and routes one cell, and it refuses to write a layout when a rule value it used did not come from the kit's DRC deck.

With it we build a dense-row library of dynamic flip-flops for divider chains in PLL test chips: the five flip-flops of the glitch-free dynamic D-flip-flop paper (Yang, You and Cho, IEICE Trans. Electron. E86-C, 2003), seven support cells, and a dual-modulus prescaler placed and routed on our rows. The rows are lower than the kit's nine tracks and have their own site, `DenseSite`, so they never mix with the kit's cells.

## Using it

A session in Magic, started with `make shell` (or `bin/rocsyn`), looks like this:

```tcl
rocsyn::rules load
rocsyn::template load dense
rocsyn::synth tspc_mdff -sch xschem/tspc_mdff.sch -drive 2
rocsyn::check tspc_mdff
rocsyn::views tspc_mdff
```

`rules load` reads the rule values from the kit's KLayout DRC deck, `template load` reads the row template, and `synth` writes the layout and the LVS reference. `check` runs the sign-off checks on that one cell, and `views` characterises it and writes the library's LEF, Liberty, Verilog and datasheet.

The shell reads commands from its standard input, so a session can also be piped in (`bin/rocsyn < session.tcl`). Magic then goes on after an error and exits 0, so a piped session must never stand in a script or a make recipe. A scripted session is run with `-c`, which stops at the first error, prints its message once on stderr and exits 1:

```sh
bin/rocsyn -c 'source session.tcl'
bin/rocsyn -c 'rocsyn::rules load; rocsyn::template load dense; rocsyn::synth inv_1'
```

The traceback of the error goes to stdout when that is a file or a pipe (make's build/log/CELL.log), and is left out at a terminal. The Makefile runs its plain Tcl steps through `bin/rocsyn-tcl 'COMMANDS'`, which loads the package in tclsh and exits 1 on an error in the same way.

`synth` prints a line for each step as it goes (netlist read, placements found, each routing candidate with its outcome, drawing, files written) and returns a one-line summary. In the CI run at commit 97751fc, held to two cores with `taskset -c 0,1` and building two cells at a time, inv_1 took 4.6 s and tspc_mdff at drive 2 49.2 s.

### Options of synth

| option | meaning | default |
|---|---|---|
| `-sch FILE` | the xschem schematic; its subcircuit name must be the cell name | the cell's schematic in the manifest |
| `-drive N` | multiplies the width of every device whose drain or source is an output port by N, folded into fingers as the rows need | the cell's drive in the manifest |
| `-out FOLDER` | the folder that receives gds/, mag/, lef/, netlist/ and synth/ | build |
| `-library FILE` | the manifest that lists the cell | library.tcl |

Every cell must have a row in the manifest, because its kind (row, tap or fill) sets what synthesis expects and the LEF class. A cell name is a plain identifier: letters, digits and underscores, starting with a letter. The files of a run are written to a scratch folder inside the output folder and moved into place only when every step has succeeded, so a failed run leaves the files of the last good one untouched.

The results are, for a cell CELL under the output folder:

| file | contents |
|---|---|
| gds/CELL.gds, mag/CELL.mag | the layout |
| lef/CELL.lef | the abstract, with the DenseSite definition |
| netlist/CELL.spice | the LVS reference: xschem's netlist with the drive applied, and a header naming the widened devices |
| synth/CELL.report | the synthesis report: kind, schematic, drive and the widened devices, size, device and finger counts, diffusion trails, uncontacted junctions with their drawn pitch and how far they are drawn over their own pitch, the placement that routed, routing passes and vias |
| synth/CELL.rules | every rule key used, with its value and the deck file and line it came from |
| synth/CELL.options | the schematic (from the repository root when it lies inside it), drive and kind of the run, which make compares with the cell's row of library.tcl |

### Largest drive

A cell must fit between two taps of a row. OpenROAD puts the taps of an inner row 30 um apart, rounded down to whole sites (29.76 um), so a cell may be at most that less the tap's width (0.96 um), 28.80 um wide. `synth` places the cell before it routes and refuses a drive whose densest placement is wider, naming the drive and the limit. The bottom and top rows of a block get a tap every 14.4 um, which leaves 13.44 um, so a wider cell must be kept to the inner rows. Placed alone with the placer of this release (tclsh runs of `rocsyn::place::place`), tspc_mdff fits at drive 57 (28.80 um), and drive 58 gives 30.24 um. The router gives out long before that. In `rocsyn::synth` runs in tclsh, tspc_mdff routed at drive 1 and 2 and not at 3, 4 or 8, where every placement tried still had spacing faults or an unrouted Q after its passes. The library builds it at drive 2.

### Checking one cell

`rocsyn::check CELL ?-out FOLDER? ?-library FILE?` runs `signoff run signoff/cell.toml` on the cell and the tap from the repository root, with the checks drc, abutment, lvs, pex, lef, original, logic and arcs. It prints what signoff prints and returns the verdict line, or raises an error that quotes it when signoff fails. signoff/cell.toml holds the kit and the corners but none of the library's specification rows, so a row about another cell cannot fail the run. Its report goes to signoff/check-CELL under the output folder (build/signoff/check-CELL by default), and the library's report in build/signoff/rocsyn is never touched. A block is not routed for one cell, so the routed check is left to the library's run, and so is the liberty check, which reads every cell of the Liberty files.

`check` first runs `views` on its output folder, which characterises only the cells whose results are missing or were made from other inputs, so that logic and arcs judge the views of the cell as drawn. Every cell of the manifest must therefore have been synthesised into that folder (`make`, or `rocsyn::synth` for each). `-out FOLDER` checks the cells of another output folder inside the repository. `-library FILE` takes the cells from another manifest, which must list the tap beside a row cell; `check` and `views` then need only that manifest's cells in the output folder. The README session test runs this way on inv_1 and the tap alone (tests/cases/session/library.tcl).

### Characterisation and views

`rocsyn::views ?-out FOLDER? ?-library FILE? ?-force? ?CELL ...?` characterises every cell of the manifest whose results are missing, unreadable or made from other inputs, at each corner of the locked limits (tt: mos_tt, 1.2 V, 25 C; ss: mos_ss, 1.08 V, 125 C). Each results file records a SHA-256 of its inputs: the cell's GDS and extracted netlist, its ports, logic and area, the corner's process, supply and temperature, the kit folder, and rocsyn/char.tcl, char_worker.tcl and liberty.tcl. File times are not used, because a checkout or a copy moves them. Naming a cell only checks that it is in the manifest. `-force` characterises the named cells anyway, or every cell when none is named, and deleting a cell's results file does the same for that cell. A change of the kit's model files or of ngspice is not in the record, so it needs `-force`. As it goes, `views` prints a line for each cell and corner whose results are complete (`views: tt inv_1 done, 1 of 8`) and names the cells whose results it kept. It first has signoff extract the cells (`signoff extract`), because the arcs check compares against that netlist. Each corner runs as one ngspice process in pipe mode with one thread, in its own folder build/char/CORNER, and the corners run in parallel. Then it writes the views of the whole manifest.

| figure | method |
|---|---|
| delay, transition | 5 x 5 tables over input slew (10 to 500 ps, 20 to 80 %) and load (1 to 50 fF), straight input ramps, 50 % delay, 20 to 80 % transition |
| pin capacitance | charge over swing, at 30 ps and 3 fF |
| internal energy | supply charge of each output edge, less leakage and the load's C V2; a flip-flop's own clock energy in each state of D and Q, one CLK internal_power group a state, the rising edge that changes Q counted in Q's arc; the leakage taken out of a flip-flop's energies is its mean held-state leakage |
| leakage | combinational cells: the DC operating point in each input state, power of every source. Flip-flops: each clock, data and stored state is clocked in and every input is then held; the power of every source is averaged over doubling windows (1 to 2 ns, 2 to 4 ns and so on after the inputs stop) and read in the first window from which none of the next three falls by more than 2 %, with Q within 10 % of its rail to their end; the start of that window is recorded |
| setup, hold, pulse width | a sweep of 40 points from the passing bound and 6 bisection steps, at 30 ps on data and clock; a trial passes when Q takes its new value with a clock-to-Q delay within 10 % of the relaxed one and stays within 10 % of its rail to the end of the phase |
| largest clock transition | the same trial with slow rising, then slow falling clock edges, up to 5 ns; CLK max_transition is the smaller of that and the last slew of the tables (500 ps), because the tables are not extrapolated |

| file | contents |
|---|---|
| build/char/CORNER/CELL.txt | the results of one cell at one corner, one figure a line in SI units, after a comment line with the signature of its inputs |
| build/lib/rocsyn_dense_CORNER.lib | Liberty of every cell at the corner |
| build/verilog/rocsyn_dense.v | a module a cell, with a specify block from the tt Liberty |
| build/lef/rocsyn_dense.lef | the DenseSite site and every macro, from Magic's LEF of each cell |
| build/doc/datasheet.md | the datasheet, from the same results |

A flip-flop's held-state power is not flat. It falls while the currents of the last edges die away, and rises again as a held node droops, so a clock stopped for much longer than the reading window (given per state in the datasheet) draws more than the Liberty says. The DC operating point is no leakage figure for such a cell, because it leaves a dynamic node half way between the rails and a path through the cell (tspc_mdff: 112 nW mean at tt). signoff's arcs check compares leakage with that DC figure, so signoff/rocsyn.toml takes leakage out of its comparison with `[models] differs`, and signoff prints that it was not compared. Our own check stands in: bench/cells.sp simulates every held state again in a deck of its own, its rows bound each cell's leakage, and `make views` holds the Liberty to it state by state.

`make views` runs it for the library. The views are written into a scratch folder and moved into place only when all of them are written, so a failure leaves the last good set. `make update-views` copies the views to lib/, verilog/, lef/ and doc/datasheet.md, where they are committed; it checks that every view is present before it copies any. signoff's rebuilt check holds the committed copies equal to a fresh build, so a change that moves a figure must come with its views. In the CI run at commit 97751fc the views stage (extraction, characterisation of the four cells at both corners, the views and the cross-checks with the study) took 165 s.

### Routing processes

Each `synth` routes its candidate placements in order until one routes: the two densest, then up to 24 relaxed ones (every contacted junction wide enough for a wire through it), then up to 12 relaxed ones that pair the gates of both rows wherever they can. The first two kinds keep each uncontacted junction at its own pitch where they can, with a lone finger in its column if the other row would widen it. The report names the placement that routed. The candidates are routed in worker processes, four at a time or fewer on a machine with fewer cores. Set ROCSYN_WORKERS to another count, for example 1 when `make -j2` already runs two cells on a 2-core machine.

## Blocks

`make block` places and routes each block of block/ on our rows and streams its GDS. The first block, div16, is the divide-by-16 ripple counter of the glitch-free dynamic D-flip-flop paper (Section 4.1): four tspc_mdff, each with an inv_1 from Q to D, the first clocked by CLK and each next one by the Q before it.

block/route.tcl is a short OpenROAD script, run as `BLOCK=div16 BUILD=build openroad -exit block/route.tcl`. It reads the kit's technology LEF with our library LEF and tt Liberty, makes DenseSite rows at 40 % utilisation with Metal2 tracks on the cells' 0.48 um grid at 0.24 um, puts a tap at both ends of every row with `tapcell -distance 15`, and connects the 0.26 um Metal1 rails to Metal4 straps. Then it places, routes on Metal2 to Metal4 and fills the gaps with fill. It uses no resizer and no clock tree, because the library has no buffer yet. The distance of `tapcell` is the spacing of its checkerboard, so the taps of one row are at most 30 um apart (29.76 um on the site grid) and those of the next row lie half way between, and the bottom and top rows get a tap every 14.4 um. Every device is then within 15 um of a tap, inside the 20 um of the kit's latch-up rules LU.a and LU.b. The rows of div16 are shorter than that and hold only their end taps, so block/taps.tcl runs the same `tapcell` on eight rows 93 um wide and prints the pitches (`openroad -exit block/taps.tcl` after `make views`). block/stream.py (KLayout) streams the GDS from the DEF and the cells' own GDS, and labels the supplies on their straps. signoff's routed check judges the block's GDS by DRC and LVS.

| file | contents |
|---|---|
| build/block/BLOCK/BLOCK.odb, .def | the routed block |
| build/block/BLOCK/BLOCK.gds | its GDS |
| build/block/BLOCK/BLOCK.report | die, core, rows, cell area and utilisation, signal wire length |

Wrong inputs stop the flow with a message that names them: a missing LEF, Liberty, Verilog or SDC, and a netlist that uses a cell the library LEF lacks.

## Study

`make study` runs the benches of the study with `signoff sim` on the netlists that signoff extracts, at tt and ss, and leaves their tables under build/study/. Each bench runs into build/study/BENCH.part and is moved into place only when its table passes the check of its figures, so a failed run leaves no values.csv for a later target to trust (its logs stay in BENCH.part). bench/ripple16.sp is the paper's divide-by-16 ripple counter of four tspc_mdff with inv_1 feedback. It searches the highest input frequency at which the counter divides exactly by 16 (a log bisection of eight steps between 0.25 and 8 GHz), measures the energy per input cycle there, and repeats the counter at that frequency and one step above it over twice the output periods as a cross-check. The same bench is a [[bench]] of signoff/rocsyn.toml whose rows are stretch rows, so signoff records the figures without gating on them. The datasheet takes its counter table from build/study, which is why `make views` runs the study first.

bench/compare.sp compares tspc_mdff with the kit's sg13g2_dfrbp_1 on the extracted netlists of both (signoff extracts the kit cell too): area, clock energy per cycle with D low, D high, their mean and D toggling, clock-to-Q at 30 ps and 3 fF, and the highest toggle rate, each with the ratio ours to kit in the datasheet. Each clock energy is given as the cell's supply energy, the clock pin energy (the charge that the clock source gives while the clock is high, times VDD) and their sum. The sum is the figure to compare, because tspc_mdff has no clock inverter of its own and draws its whole clock load through CLK, while the kit cell buffers its clock and pays from its own supply. bench/compare_inv.sp compares inv_1 with sg13g2_inv_1 on one bench: input capacitance and the delay at a fanout of four of its own kind. `make study` runs both decks into one table. It stops when any clock pin energy of either flip-flop, at either corner, lies outside 0.7 to 1.4 times C V2 of its extracted clock load, or when the input capacitance of either inverter at tt lies outside 0.8 to 1.25 times its gate and wiring capacitance on A. After the views, make also holds each tt FO4 delay of both inverters within 0.8 to 1.25 times an estimate from the cell's own Liberty (ours, and the kit's typ 1.20 V 25 C file), at a load of four A pins and the steady slew of an FO4 chain. That catches a factor of 2, but not an exchange of the rising and falling delay, which differ by only about 11 %, and ss is not checked, because the kit has no Liberty at our ss conditions.

bench/constraints.sp measures setup and hold of tspc_mdff and sg13g2_dfrbp_1 on the extracted netlists of both, with the waveforms and load of the characterisation (30 ps slew on D and CLK, 3 fF on Q), for a rising and a falling D, by two criteria: the captured value (Q takes the value and keeps it to the end of the phase) and the criterion of our Liberty (the same, with clock-to-Q within 10 % of its relaxed value). Each search sweeps 20 points 50 ps apart from 0.6 ns towards -0.4 ns and bisects 7 times, which ends on the characteriser's grid. After the views, make compares our figures by the delay criterion with build/lib/rocsyn_dense_CORNER.lib within 2 ps, and the kit cell's captured-value figures with the kit's typ 1.20 V 25 C and slow 1.08 V 125 C Liberty within 10 ps. The kit's setup agrees with the captured value. Its hold lies between the two criteria (at tt, D rising, -58.1 ps in its Liberty against -84.8 ps captured and -16.8 ps by the delay criterion), so those two lines are printed as listed misses and do not stop make.

bench/cells.sp gives the figures a user chooses each row cell by: delay and transition at 30 ps and 3 fF, the capacitance of each input (charge over swing), and leakage in every held state, on the extracted netlists at tt and ss. Its binding rows in signoff/rocsyn.toml carry the limits of doc/sizing.md, so a cell that gets slower, bigger or leakier fails even after its views are updated; the planted faults inv_1_pmos_halved and inv_1_nmos_doubled must fail them. A held state is clocked in and every input then stays still, and leakage is read by the characteriser's rule (below) in code of its own. After the views, make compares every leakage state, and delay, transition and pin capacitance at the same point, with the Liberty it has just written, and stops naming each figure outside 0.74 to 1.35. The bench also reads the clock energy of tspc_mdff in each state of D and Q at 30 ps and 3 fF, with the characteriser's edge history, in three instances of its own. `make views` holds each CLK internal_power group of the Liberty to it within 7 % of the larger of the Liberty's magnitude and 1 fJ, and the rise_power of a state with D unlike Q must be exactly 0. This catches a factor of 2 and every exchange of two states or edges except the falling edges with D low and Q low or high, which differ by less than 1 %. signoff's arcs check judges only the groups with D equal to Q in the seeds we ran, so this is the only simulation of the other two.

doc/charge_sharing.md redoes the paper's charge-sharing analysis of y2 for our layout. Its bench, `droop`, is a command bench (bench/droop/droop.tcl) that reads Cn1 and Cy2 from the extracted netlist and the kit's PSP card and holds the hand drop within the locked 10 % of ngspice at each corner. The row `toggle_tspc_mdff` runs tspc_mdff with inv_1 feedback at 1 MHz and counts wrong output periods (none allowed), and the planted fault tests/faults/mps2_deleted.patch, which removes MPS2, must turn it from pass to fail. The searches for the lowest and highest toggle frequency and the largest clock rise and fall time are in signoff/study.toml (`make study-toggle`), outside CI, because ngspice stops some of their runs (signoff/pending says more).

## Adding a cell

A new cell needs its schematic, two entries in library.tcl, a place in signoff/rocsyn.toml, a block that uses it, and committed views. The steps, in order:

1. Draw the schematic as xschem/CELL.sch, with the kit's sg13_lv_nmos and sg13_lv_pmos devices (no other model is accepted), ipin, opin and iopin symbols for the ports, and VDD and VSS as iopins. Every input must reach a gate, drain or source, or the netlist is refused. Devices wider than a row are folded by the placer.
2. Add a row to `set library` in library.tcl (the cell name, the schematic, the drive and the kind) and the cell's logic to `set logic` in the same file. The logic is `comb {X {A|B}}` for outputs with their Liberty functions (`!` not, `&` and, `|` or, `^` exclusive or), `dff {data D clock CLK output Q}` for a rising-edge D flip-flop, or `none` for a tap or fill.
3. Add the cell to `cells` in the [library] table of signoff/rocsyn.toml. `make test` fails and names the cell while library.tcl and signoff/rocsyn.toml disagree, or while a row has no logic.
4. Run `make`, which builds the new cell only.
5. Use the cell in a block of block/. Until one does, the routed check fails for it, so add a row to signoff/pending that says why, for example `rocsyn:routed:uses/or2_1   or2_1 is not used in a block yet`.
6. Run `make update-views` and commit lib/, verilog/, lef/ and doc/datasheet.md with the schematic, because the rebuilt check holds them equal to a fresh build.
7. Run `make signoff`. It ends SIGNOFF PASS, or SIGNOFF OPEN with only the rows of step 5 open.

The kind column sets the LEF class and what synthesis expects:

| kind | LEF class | contents |
|---|---|---|
| row | CORE | a logic cell |
| tap | CORE WELLTAP | no devices; well and substrate ties |
| fill | CORE SPACER | no devices; rails, wells and implants only |

## Building and testing

Two commands do all the set-up on a fresh machine:

```sh
make          # builds every cell of library.tcl
make test     # runs the unit tests
```

`make` writes build/gds, build/mag, build/lef, build/netlist and build/synth for each cell and prints one summary line a cell. Magic's own messages go to build/log/CELL.log. `make -j2` builds two cells at a time. Every file that synth writes is a target, so a missing one rebuilds its cell. A cell is rebuilt when the schematic that its row names or the package changes, and when its last synthesis used another schematic, drive or kind than its row of library.tcl (for example a `synth` from the Magic shell with another `-drive`). An edit of one row of library.tcl therefore rebuilds that cell only. make reads library.tcl through `rocsyn::manifest` and stops with the reader's message when it does not load, and every Tcl step of make exits non-zero on an error. `make cases` builds the synthesis cases of tests/cases/synth at drive 1 and 2, which CI judges with signoff/cases.toml. `make signoff` runs the sign-off of the whole library, and `make clean` removes build/.

The kit is read from `$PDK_ROOT/ihp-sg13g2`. bin/rocsyn, the Makefile and .ci/run take PDK_ROOT from the environment and fall back to /opt/pdk, so `PDK_ROOT=/path/to/kits make` points all of them at another installation.

The tools needed are:

| tool | use |
|---|---|
| Magic 8.3 | painting, LEF and extraction, with the kit's magicrc |
| xschem | schematics and their netlists, with the kit's xschemrc |
| ngspice | characterisation and the study benches |
| KLayout | the kit's DRC deck and GDS handling |
| Yosys | reading the Liberty files in the unit tests |
| tclsh 8.6 with tcllib | the package and its unit tests |
| OpenROAD | placing and routing the blocks |
| `signoff` | the project's sign-off command |

.ci/run installs the Debian packages it uses where they are missing and runs the tests, the build, the views, the block, the synthesis cases and the sign-off in that order.

### CI stage times

CI must end within 60 minutes on a machine with 2 cores. .ci/run prints the time of each stage at the end. The measured column is from the run at commit 97751fc on a clean clone held to two cores (`taskset -c 0,1`, empty environment), which ended SIGNOFF PASS. The plan's estimate is for the whole library of twelve cells and the prescaler.

| stage | what it runs | measured (s) | plan estimate (wall minutes) |
|---|---|---|---|
| test | `make test`, 888 tests; the README session on inv_1 and the tap only | 318 | 4 |
| build | `make -j2`, four cells | 53 | 2 |
| study | ripple counter, the comparisons with sg13g2_dfrbp_1 and sg13g2_inv_1, setup and hold by two criteria, and the cells bench, tt and ss | 387 | 5 (at stated figures) |
| views | extraction, characterisation of four cells at tt and ss, views, and the cross-checks with the study | 165 | 5 |
| block | div16 in OpenROAD and its GDS | 10 | 2 |
| cases | six synthesis cases at drive 1 and 2, and their drawn checks | 246 | 5 |
| signoff | the library's run with five faults, three rebuilding tspc_mdff and two inv_1 | 636 | 18 |
| total | | 1815 | 48 (with the prescaler at its two limits) |

The study stage now runs four benches where the plan counted two, and signoff runs them again as its own benches. With four of the twelve cells the run already takes 30 minutes, so the later cells must come with cheaper benches (fewer search points, or the comparisons outside CI once their figures are committed) to stay within the plan's 48 minutes.

The cases stage is led by case_clocked_latch at drive 1 (157 s in that run), where the router fails 23 placements before one routes.

## Sign-off

`signoff run signoff/rocsyn.toml` judges what we build: DRC, abutment, LVS, extraction, LEF, the routed block, logic, Liberty arcs, our own benches over corners, and planted faults. It must be started from the repository root and writes its report to build/signoff/rocsyn/report.json. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason.

signoff/pending also lists every cell, specification row, block, study item and fault that is not built yet, under keys that start with `rocsyn-plan:`. No release is cut while it holds a row.

## Status

The first release holds four cells, each drawn from its schematic by `synth` with no hand edit:

| cell | kind | function | drive | size (um) |
|---|---|---|---|---|
| inv_1 | row | Y = !A | 1 | 1.44 x 2.94 |
| tspc_mdff | row | D flip-flop, rising edge | 2 | 5.76 x 2.94 |
| tap | tap | well and substrate ties | 1 | 0.96 x 2.94 |
| fill | fill | rails, well and implant | 1 | 0.48 x 2.94 |

In CI all four pass drc, abutment (every pair in every flip), lvs, pex, lef and original, inv_1 and tspc_mdff meet their height rows and pass logic, liberty and arcs at tt and ss (tspc_mdff with no `precharge` restriction), and tap and fill pass their supply bench. inv_1 and tspc_mdff meet the rows of bench/cells.sp on area, delay, transition, input capacitance and held-state leakage. div16 passes the routed check, the droop of y2 agrees with its hand value within the locked 10 %, and the toggle row at 1 MHz runs clean at tt and ss. At ff and 125 C, a corner of the next release, tspc_mdff fails it, because its stored levels decay within the 0.5 us clock phase. The MPS2, D/CLK, spacing and both inv_1 sizing faults are caught. signoff's arcs check leaves leakage out (`[models] differs`), and `make views` holds the Liberty's leakage to bench/cells.sp instead. The committed views pass the rebuilt check. The synthesis cases (a gate in one row only, two fingers over one, three over two, a series pair over a parallel pair, series pairs in both rows, and a clocked-inverter latch whose stacks end in lone fingers, each at drive 1 and 2) pass the drawn checks in signoff/cases.toml.

signoff passes every check of the first release (inv_1, tspc_mdff, tap, fill and div16) and ends SIGNOFF PASS. No release is cut, because signoff/pending still lists what the specification holds beyond it: the other eight cells, the prescaler and demo, the shuttle run, the next release's corners, the toggle searches that ngspice does not finish, and the kit's hold that follows neither criterion of bench/constraints.sp.

doc/datasheet.md is the datasheet of the cells.

doc/template.md gives the template's values and reasons, doc/sizing.md the sizes of the cells, and doc/design_review.rst the review findings with the tests that cover them.
