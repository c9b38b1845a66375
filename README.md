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

`rules load` reads the rule values from the kit's KLayout DRC deck, `template load` reads the row template, and `synth` writes the layout and the LVS reference. `check` runs the sign-off checks on that one cell, and `views` writes its LEF, Liberty, Verilog and datasheet entries.

`synth` prints a line for each step as it goes (netlist read, placements found, each routing candidate with its outcome, drawing, files written) and returns a one-line summary. In the first CI run of the synthesiser repairs, held to two cores with `taskset -c 0,1`, tap took 0.8 s and tspc_mdff at drive 2 took 27.6 s.

### Options of synth

| option | meaning | default |
|---|---|---|
| `-sch FILE` | the xschem schematic; its subcircuit name must be the cell name | required |
| `-drive N` | multiplies the width of every device whose drain or source is an output port by N, folded into fingers as the rows need | 1 |
| `-out FOLDER` | the folder that receives gds/, mag/, lef/, netlist/ and synth/ | build |

A cell name is a plain identifier: letters, digits and underscores, starting with a letter. The files of a run are written to a scratch folder inside the output folder and moved into place only when every step has succeeded, so a failed run leaves the files of the last good one untouched.

The results are, for a cell CELL under the output folder:

| file | contents |
|---|---|
| gds/CELL.gds, mag/CELL.mag | the layout |
| lef/CELL.lef | the abstract, with the DenseSite definition |
| netlist/CELL.spice | the LVS reference: xschem's netlist with the drive applied, and a header naming the widened devices |
| synth/CELL.report | the synthesis report: size, fingers, diffusion trails, uncontacted junctions, the placement that routed, routing passes and vias |
| synth/CELL.rules | every rule key used, with its value and the deck file and line it came from |
| synth/CELL.options | the schematic and drive of the run, which make compares with library.tcl |

### Largest drive

A cell must fit between two taps of a row, so it may be at most the tap pitch (30 um) less the tap's width (0.96 um), 29.04 um wide. `synth` places the cell before it routes and refuses a drive whose densest placement is wider, naming the drive and the limit. Placed alone at drives 1 to 60, tspc_mdff fits up to drive 54 (28.32 um), and drive 55 gives 29.76 um. The router gives out long before that. In `rocsyn::synth` runs in tclsh with four routing workers, tspc_mdff routed at drive 1 and 2 and not at 3, 4, 8, 16, 24 or 32, where every placement tried still had spacing faults after its passes. The library builds it at drive 2.

### Routing processes

Each `synth` routes its candidate placements in worker processes, four at a time or fewer on a machine with fewer cores. Set ROCSYN_WORKERS to another count, for example 1 when `make -j2` already runs two cells on a 2-core machine.

## Adding a cell

1. Draw the schematic as xschem/CELL.sch, with the kit's sg13_lv_nmos and sg13_lv_pmos devices (no other model is accepted), ipin, opin and iopin symbols for the ports, and VDD and VSS as iopins. Devices wider than a row are folded by the placer.
2. Add a row to library.tcl: the cell name, the schematic, the drive and the kind.
3. Run `make`, then `make signoff`.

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

`make` writes build/gds, build/mag, build/lef, build/netlist and build/synth for each cell and prints one summary line a cell. `make -j2` builds two cells at a time. A cell is rebuilt when its schematic or the package changes, and also when its last synthesis used another schematic or drive than its row of library.tcl (for example a `synth` from the Magic shell with another `-drive`). `make cases` builds the synthesis cases of tests/cases/synth at drive 1 and 2, which CI judges with signoff/cases.toml. `make signoff` runs the sign-off of the whole library, and `make clean` removes build/.

The kit is read from `$PDK_ROOT/ihp-sg13g2`. bin/rocsyn, the Makefile and .ci/run take PDK_ROOT from the environment and fall back to /opt/pdk, so `PDK_ROOT=/path/to/kits make` points all of them at another installation.

The tools needed are:

| tool | use |
|---|---|
| Magic 8.3 | painting, LEF and extraction, with the kit's magicrc |
| xschem | schematics and their netlists, with the kit's xschemrc |
| ngspice | characterisation and the study benches |
| KLayout | the kit's DRC deck and GDS handling |
| tclsh 8.6 with tcllib | the package and its unit tests |
| OpenROAD | placing and routing the blocks (later) |
| `signoff` | the project's sign-off command |

.ci/run installs the Debian packages it uses where they are missing and runs the tests, the build, the synthesis cases and the sign-off in that order.

## Sign-off

`signoff run signoff/rocsyn.toml` judges what we build: DRC, abutment, LVS, extraction, LEF, the routed block, logic, Liberty arcs, our own benches over corners, and planted faults. It must be started from the repository root and writes its report to build/signoff/rocsyn/report.json. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason.

signoff/pending also lists every cell, specification row, block, study item and fault that is not built yet, under keys that start with `rocsyn-plan:`. No release is cut while it holds a row.

## Status

The rule table, the `dense` template and the synthesiser draw tspc_mdff (at drive 2) and tap from their schematics with no hand edit. In the CI run both pass drc, abutment, lvs, pex, lef and original, and tspc_mdff meets its height row. The synthesis cases (a gate in one row only, two fingers over one, three over two, each at drive 1 and 2) pass drc, lvs, abutment, pex, lef and original in signoff/cases.toml. The library is not signed off: `rocsyn::check` and `rocsyn::views` are not written yet, and the remaining cells, the views, the study, the blocks and the prescaler are listed in signoff/pending.

doc/template.md gives the template's values and reasons, doc/sizing.md the sizes of tspc_mdff, and doc/design_review.rst the review findings with the tests that cover them.
