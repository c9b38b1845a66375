PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD ?= build
ROCSYN = bin/rocsyn
SOURCES = $(wildcard rocsyn/*.tcl templates/*.tcl)

# TCL IN MAKE
# Tcl runs through bin/rocsyn-tcl, which exits 1 on an error, because tclsh
# reading a pipe exits 0. A $(shell) whose Tcl fails stops make.
# clean, test and shell read no manifest, so that they still run while
# library.tcl is broken.
TCL = tclsh bin/rocsyn-tcl
READS_MANIFEST := $(filter-out clean test shell,$(or $(MAKECMDGOALS),all))
tcl_output = $(if $(READS_MANIFEST),$(shell $(TCL) '$(1)')$(if $(filter 0,$(.SHELLSTATUS)),,$(error the Tcl of this line failed)))

# Every file that synth writes for CELL under FOLDER: $(call synth_files,CELL,FOLDER)
synth_files = $(foreach cell,$(1),$(addprefix $(2)/,gds/$(cell).gds mag/$(cell).mag lef/$(cell).lef \
    netlist/$(cell).spice netlist/$(cell).xschem.spice synth/$(cell).report synth/$(cell).rules synth/$(cell).options))

# CELLS OF THE MANIFEST
# rocsyn::manifest reads library.tcl with its checks, as CELL=SCHEMATIC a row.
ROWS := $(call tcl_output,foreach row [rocsyn::manifest] {puts [lindex $$row 0]=[lindex $$row 1]})
row_cell = $(firstword $(subst =, ,$(1)))
row_schematic = $(lastword $(subst =, ,$(1)))
CELLS := $(foreach row,$(ROWS),$(call row_cell,$(row)))

# An edit of library.tcl rebuilds only the cells whose row changed, because
# library.tcl is no prerequisite and rocsyn::stale compares each row with
# the record of the cell's last synthesis. A synth from the Magic shell with
# another schematic or drive makes the cell stale too.
STALE := $(call tcl_output,puts [rocsyn::stale {$(BUILD)}])

.PHONY: all cases study study-toggle views update-views block test signoff shell clean FORCE

ifeq ($(strip $(CELLS)),)
all:
	@echo "library.tcl lists no cell" >&2; exit 1
else
all: $(call synth_files,$(CELLS),$(BUILD))
endif

$(STALE:%=$(BUILD)/gds/%.gds): FORCE

# ONE CELL
# synth takes the schematic, drive and kind from the cell's row of library.tcl.
# Magic's own messages and the traceback of an error go to build/log, and the
# summary and the error's message to stderr.
# A failed synthesis leaves the files of the last good one, so make must not
# delete them either (no .DELETE_ON_ERROR). Each cell's schematic is the one
# its row names.
$(foreach row,$(ROWS),$(eval $(call synth_files,$(call row_cell,$(row)),$(BUILD)): $(call row_schematic,$(row))))

$(call synth_files,%,$(BUILD)) &: $(SOURCES)
	@mkdir -p $(BUILD)/log
	@$(ROCSYN) -c 'eval {set rocsyn::progress 0; \
	    rocsyn::rules load; \
	    rocsyn::template load dense; \
	    puts stderr [rocsyn::synth $* -out {$(BUILD)}]}' >$(BUILD)/log/$*.log

# SYNTHESIS CASES
# Cells outside the library that make each kind of column, built at every
# drive of CASE_DRIVES and judged by signoff/cases.toml.
CASES := $(basename $(notdir $(wildcard tests/cases/synth/case_*.sch)))
CASE_DRIVES = 1 2
CASE_LIBRARY = tests/cases/synth/library.tcl

define case_drive
CASE_STALE_$(1) := $$(call tcl_output,puts [rocsyn::stale {$(BUILD)/cases/x$(1)} -library $(CASE_LIBRARY) -drive $(1)])
$$(CASE_STALE_$(1):%=$(BUILD)/cases/x$(1)/gds/%.gds): FORCE

$(call synth_files,%,$(BUILD)/cases/x$(1)) &: tests/cases/synth/%.sch $(SOURCES)
	@mkdir -p $(BUILD)/cases/x$(1)/log
	@$(ROCSYN) -c 'eval {set rocsyn::progress 0; \
	    rocsyn::rules load; \
	    rocsyn::template load dense; \
	    puts stderr [rocsyn::synth $$* -library $(CASE_LIBRARY) -drive $(1) -out {$(BUILD)/cases/x$(1)}]}' \
	    >$(BUILD)/cases/x$(1)/log/$$*.log
endef
$(foreach drive,$(CASE_DRIVES),$(eval $(call case_drive,$(drive))))

cases: $(foreach drive,$(CASE_DRIVES),$(call synth_files,$(CASES),$(BUILD)/cases/x$(drive))) $(call synth_files,tap,$(BUILD))

# VIEWS
# Characterisation at every corner of the locked limits, on the netlists that
# signoff extracts, and the library's Liberty, Verilog, LEF and datasheet under
# build/. update-views copies them to the committed places, which the rebuilt
# check of signoff holds equal to a fresh build.
VIEWS = lib/rocsyn_dense_tt.lib lib/rocsyn_dense_ss.lib verilog/rocsyn_dense.v lef/rocsyn_dense.lef doc/datasheet.md

# After the views, the figures of the study that the Liberty also holds are
# compared with it: each cell's figures, held-state leakage and clock
# energies, setup and hold of tspc_mdff by the delay criterion, and the FO4
# delay of inv_1 at tt. The kit cells' setup, hold and FO4 delay are compared
# with the kit's own Liberty.
views: all study
	@$(TCL) 'puts [join [rocsyn::views -out {$(BUILD)}] "\n"]'
	@$(TCL) 'puts [join [rocsyn::constraints::cross_check {$(BUILD)/study/constraints/spec/values.csv} \
	    {$(BUILD)/lib/rocsyn_dense_{corner}.lib} {$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib} \
	    signoff/rocsyn.limits.toml [rocsyn::manifest]] "\n"]'
	@$(TCL) 'puts [join [rocsyn::cells::cross_check {$(BUILD)/study/cells/spec/values.csv} \
	    {$(BUILD)/lib/rocsyn_dense_{corner}.lib} [rocsyn::manifest]] "\n"]'
	@$(TCL) 'puts [join [rocsyn::compare::fo4_check {$(BUILD)/study/compare/spec/values.csv} \
	    {$(BUILD)/lib/rocsyn_dense_tt.lib} {$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib} \
	    $(COMPARE_LEFS) [rocsyn::manifest]] "\n"]'

# STUDY
# signoff sim exits 0 even when the deck prints no figure, so each table is
# read back and checked. A bench runs into BENCH.part and is moved into place
# only when its check passes, so a failed run leaves no values.csv for the
# next make or the datasheet to trust, and its files stay in BENCH.part.
# $(call study_run,BENCH,CONFIG,CHECK,MORE), where CHECK names a variable
# whose value, called with the table's folder, is the Tcl of the check, and
# MORE names further benches that run into the same table.
define study_run
@rm -rf $(BUILD)/study/$(1) $(BUILD)/study/$(1).part
signoff sim $(2) $(1) $(4) -D build=$(BUILD) --out $(BUILD)/study/$(1).part -j 2
@$(TCL) '$(call $(3),$(BUILD)/study/$(1).part/spec)'
@mv $(BUILD)/study/$(1).part $(BUILD)/study/$(1)
endef

study: $(BUILD)/study/ripple16/spec/values.csv $(BUILD)/study/compare/spec/values.csv \
    $(BUILD)/study/constraints/spec/values.csv $(BUILD)/study/cells/spec/values.csv

# The ripple counter's table must hold every figure at every corner.
counter_check = if {![dict size [rocsyn::datasheet::counter {$(1)/values.csv}]]} {error "no figures in $(1)/values.csv"}

$(BUILD)/study/ripple16/spec/values.csv: bench/ripple16.sp signoff/rocsyn.toml $(CELLS:%=$(BUILD)/gds/%.gds)
	$(call study_run,ripple16,signoff/rocsyn.toml,counter_check)

# The comparison with sg13g2_dfrbp_1 and sg13g2_inv_1. The clock pin energies
# are cross-checked against C V^2 of the clock load of both extracted
# flip-flops, and the input capacitance of both inverters against their gate
# and wiring load. Both benches run into the one table of compare.
COMPARE_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
COMPARE_LEFS = [rocsyn::compare::lef_files {$(BUILD)/lef/{cell}.lef}]
compare_check = puts [join [concat \
    [rocsyn::compare::cross_check {$(1)} {$(COMPARE_MODELS)} -lefs $(COMPARE_LEFS)] \
    [rocsyn::compare::input_check {$(1)} {$(COMPARE_MODELS)} -lefs $(COMPARE_LEFS)]] "\n"]

$(BUILD)/study/compare/spec/values.csv: bench/compare.sp bench/compare_inv.sp signoff/rocsyn.toml $(CELLS:%=$(BUILD)/gds/%.gds)
	$(call study_run,compare,signoff/rocsyn.toml,compare_check,compare_inv)

# Setup and hold of tspc_mdff and sg13g2_dfrbp_1 by the captured value and by
# the delay criterion. The reader fails unless every figure is there.
constraints_table = rocsyn::constraints::figures {$(1)/values.csv}

$(BUILD)/study/constraints/spec/values.csv: bench/constraints.sp signoff/rocsyn.toml $(CELLS:%=$(BUILD)/gds/%.gds)
	$(call study_run,constraints,signoff/rocsyn.toml,constraints_table)

# The figures that each cell is chosen by, with the held-state leakage and
# the clock energies as a second simulation. The reader fails unless every
# row is there at both corners, and views compares the table with the
# Liberty it has just written.
cells_table = rocsyn::cells::figures {$(1)/values.csv}

$(BUILD)/study/cells/spec/values.csv: bench/cells.sp signoff/rocsyn.toml $(CELLS:%=$(BUILD)/gds/%.gds)
	$(call study_run,cells,signoff/rocsyn.toml,cells_table)

# The toggle searches of tspc_mdff, outside study and CI while ngspice stops
# some of their long quiet runs (see signoff/pending).
toggle_check = if {![dict size [rocsyn::datasheet::toggle {$(1)/values.csv}]]} {error "no figures in $(1)/values.csv"}

study-toggle: $(CELLS:%=$(BUILD)/gds/%.gds)
	$(call study_run,toggle_search,signoff/study.toml,toggle_check)

# Every view is checked and copied to a scratch name beside its committed
# place before any is renamed, so a missing view leaves all of them as they were.
update-views: views
	@set -e; trap 'rm -f $(VIEWS:%=%.part)' EXIT; \
	for view in $(VIEWS); do \
	    test -s $(BUILD)/$$view || { echo "update-views: $(BUILD)/$$view is missing or empty, so no view was copied" >&2; exit 1; }; \
	done; \
	for view in $(VIEWS); do mkdir -p $$(dirname $$view); cp $(BUILD)/$$view $$view.part; done; \
	for view in $(VIEWS); do mv $$view.part $$view; done

# BLOCKS
# OpenROAD places and routes the block on our rows, and KLayout streams its
# GDS from the DEF and the cells' own GDS.
BLOCKS = div16
TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
PYTHON_EXE ?= python3

block: $(foreach name,$(BLOCKS),$(BUILD)/block/$(name)/$(name).gds)

$(BUILD)/block/%.gds: views
	@mkdir -p $(dir $@)
	@BLOCK=$(notdir $*) BUILD=$(BUILD) openroad -no_init -no_splash -exit -threads 2 block/route.tcl \
	    >$(dir $@)openroad.log 2>&1 || { tail -n 20 $(dir $@)openroad.log >&2; exit 1; }
	@$(PYTHON_EXE) block/stream.py $(BUILD)/block/$*.def $@ $(TECH_LEF) $(BUILD)/lef/rocsyn_dense.lef \
	    $(CELLS:%=$(BUILD)/gds/%.gds)
	@cat $(BUILD)/block/$*.report

test:
	tclsh tests/all.tcl

signoff: views block
	signoff run signoff/rocsyn.toml

shell:
	$(ROCSYN)

clean:
	rm -rf $(BUILD)
