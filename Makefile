PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD ?= build
ROCSYN = bin/rocsyn
SOURCES = library.tcl $(wildcard rocsyn/*.tcl templates/*.tcl)
PACKAGE = lappend auto_path rocsyn; package require rocsyn

# CELLS OF THE MANIFEST
CELLS := $(shell echo 'source library.tcl; puts [lmap entry $$library {lindex $$entry 0}]' | tclsh 2>/dev/null)

# A cell last synthesised with other options than its row, for example from
# the Magic shell with another drive, is rebuilt.
STALE := $(shell echo '$(PACKAGE); puts [rocsyn::stale {$(BUILD)}]' | tclsh)

.PHONY: all cases study study-toggle views update-views block test signoff shell clean FORCE

ifeq ($(strip $(CELLS)),)
all:
	@echo "library.tcl is missing or lists no cell" >&2; exit 1
else
all: $(CELLS:%=$(BUILD)/gds/%.gds)
endif

$(STALE:%=$(BUILD)/gds/%.gds): FORCE

# ONE CELL
# synth takes the schematic and drive from the cell's row of library.tcl.
# The script is a single braced eval, because bin/rocsyn splices its argument into a list command.
# Magic's own messages go to build/log, and the summary and any error to stderr.
# A failed synthesis leaves the files of the last good one, so make must not
# delete them either (no .DELETE_ON_ERROR).
$(BUILD)/gds/%.gds $(BUILD)/mag/%.mag $(BUILD)/lef/%.lef $(BUILD)/netlist/%.spice: xschem/%.sch $(SOURCES)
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

define case_drive
$(BUILD)/cases/x$(1)/gds/%.gds: tests/cases/synth/%.sch tests/cases/synth/library.tcl $(SOURCES)
	@mkdir -p $(BUILD)/cases/x$(1)/log
	@$(ROCSYN) -c 'eval {set rocsyn::progress 0; \
	    rocsyn::rules load; \
	    rocsyn::template load dense; \
	    puts stderr [rocsyn::synth $$* -library tests/cases/synth/library.tcl -drive $(1) -out {$(BUILD)/cases/x$(1)}]}' \
	    >$(BUILD)/cases/x$(1)/log/$$*.log
endef
$(foreach drive,$(CASE_DRIVES),$(eval $(call case_drive,$(drive))))

cases: $(foreach drive,$(CASE_DRIVES),$(CASES:%=$(BUILD)/cases/x$(drive)/gds/%.gds)) $(BUILD)/gds/tap.gds

# VIEWS
# Characterisation at every corner of the locked limits, on the netlists that
# signoff extracts, and the library's Liberty, Verilog, LEF and datasheet under
# build/. update-views copies them to the committed places, which the rebuilt
# check of signoff holds equal to a fresh build.
views: all study
	@echo '$(PACKAGE); puts [join [rocsyn::views -out {$(BUILD)}] "\n"]' | tclsh

# STUDY
# The ripple counter's bench on the cells that signoff extracts. signoff sim
# exits 0 even when the deck prints no figure, so the table is read back and
# must hold every figure at every corner.
study: $(BUILD)/study/ripple16/spec/values.csv $(BUILD)/study/compare/spec/values.csv

$(BUILD)/study/ripple16/spec/values.csv: bench/ripple16.sp signoff/rocsyn.toml $(CELLS:%=$(BUILD)/gds/%.gds)
	signoff sim signoff/rocsyn.toml ripple16 -D build=$(BUILD) --out $(BUILD)/study/ripple16 -j 2
	@echo '$(PACKAGE); if {![dict size [rocsyn::datasheet::counter {$@}]]} {error "no figures in $@"}' | tclsh

# The comparison with sg13g2_dfrbp_1, whose clock energy is cross-checked
# against C V^2 of the clock load of both extracted cells.
$(BUILD)/study/compare/spec/values.csv: bench/compare.sp signoff/rocsyn.toml $(CELLS:%=$(BUILD)/gds/%.gds)
	signoff sim signoff/rocsyn.toml compare -D build=$(BUILD) --out $(BUILD)/study/compare -j 2
	@echo '$(PACKAGE); puts [join [rocsyn::compare::cross_check {$(dir $@)} \
	    {$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib} \
	    [rocsyn::compare::lef_files {$(BUILD)/lef/tspc_mdff.lef}]] "\n"]' | tclsh

# The toggle searches of tspc_mdff, outside study and CI while ngspice stops
# some of their long quiet runs (see signoff/pending).
study-toggle: $(CELLS:%=$(BUILD)/gds/%.gds)
	signoff sim signoff/study.toml toggle_search -D build=$(BUILD) --out $(BUILD)/study/toggle_search -j 2

update-views: views
	mkdir -p lib verilog lef
	cp $(BUILD)/lib/rocsyn_dense_tt.lib $(BUILD)/lib/rocsyn_dense_ss.lib lib/
	cp $(BUILD)/verilog/rocsyn_dense.v verilog/
	cp $(BUILD)/lef/rocsyn_dense.lef lef/
	cp $(BUILD)/doc/datasheet.md doc/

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
