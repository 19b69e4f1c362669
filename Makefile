# ======================================================================
# Makefile    EmitCells build, test and sign-off
# ======================================================================

CELLS       ?= ltcff_neg_1 ulpff_neg_1 tgff_neg_1
BUILD       := build
PYTHON      ?= python3

# Devices and clock devices of each cell, from EmitCells Architecture,
# Section 2. A cell listed in CELLS without a line here fails its check.
EXPECT_ltcff_neg_1 := 16 4
EXPECT_ulpff_neg_1 := 22 4
EXPECT_tgff_neg_1  := 24 12

# Widths searched for a cell, first and last in sites; a cell without a
# line searches from its lower bound to twice that. The larger cells are
# searched at the width where they routed, because each narrower width
# holds many placements that z3 leaves undecided and CP-SAT's calls are
# few.
SITES_ulpff_neg_1 := 20 20
SITES_tgff_neg_1  := 18 18

# Relative paths keep the fault copies that signoff makes self-contained.
export CARGO_TARGET_DIR := $(BUILD)/target
export EMITCELLS_Z3     := $(BUILD)/venv/bin/z3

EMITCELLS   := $(BUILD)/target/release/emitcells

PLANS       := $(CELLS:%=$(BUILD)/plan/%.done)
GDS         := $(CELLS:%=$(BUILD)/gds/%.done)
CHECKS      := $(CELLS:%=$(BUILD)/check/%.txt)
EXTRACTED   := $(CELLS:%=$(BUILD)/extracted/%.done)
FIGURES     := $(CELLS:%=$(BUILD)/lib/figures/%.done)
LIBERTY     := $(BUILD)/lib/characterised.done
MODELS      := $(BUILD)/verilog/written.done

# Processes of ngspice at once; empty takes the core count
CHARACTERISE_JOBS ?=

# Options of emitcells route in make reroute
ROUTE_OPTIONS     ?=

.PHONY: all gds reroute check extract lib verilog views test signoff clean
.DELETE_ON_ERROR:

# Plan markers are kept, or make would delete them after drawing.
.SECONDARY: $(PLANS)

all: check gds lib verilog

# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------

$(EMITCELLS): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked
	touch $@

$(EMITCELLS_Z3): requirements.txt
	$(PYTHON) -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------

$(BUILD)/rules.toml: $(EMITCELLS)
	$(EMITCELLS) rules --out $@

$(BUILD)/template.toml: $(EMITCELLS)
	$(EMITCELLS) template --out $@

$(BUILD)/check/%.txt: cells/%.cdl $(EMITCELLS)
	$(if $(EXPECT_$*),,$(error $*: no expected counts, add EXPECT_$* to the Makefile))
	$(EMITCELLS) check $< --expect $(EXPECT_$*)

# A cell that the solver finds unroutable leaves a record instead of a
# plan. The build goes on, draw then removes any stale GDS and LEF of the
# cell, and sign-off fails every check of that cell.
#
# The + hands make's job server to emitcells place, whose z3 processes
# then share the count of make -jN with every other cell. For the same
# reason make -n runs this line too.
$(BUILD)/plan/%.done: cells/%.cdl $(BUILD)/rules.toml $(BUILD)/template.toml $(EMITCELLS_Z3) $(EMITCELLS)
	rm -f $(BUILD)/plan/$*.toml $(BUILD)/plan/$*.unroutable
	+$(EMITCELLS) place $< --out $(BUILD)/plan $(if $(SITES_$*),--sites $(SITES_$*)) || test -f $(BUILD)/plan/$*.unroutable
	touch $@

$(BUILD)/gds/%.done: $(BUILD)/plan/%.done $(EMITCELLS)
	mkdir -p $(BUILD)/gds
	$(EMITCELLS) draw $* --plan $(BUILD)/plan --gds $(BUILD)/gds --lef $(BUILD)/lef
	touch $@

check: $(CHECKS)

gds: $(GDS)

# The router fault routes again the placement in each cell's plan from
# the clean build, then draws it. The target names no plan marker, since
# a patched binary is newer than every marker and would re-run place.
# ROUTE_OPTIONS=--resized keeps the placement of a CDL whose widths
# changed, as the keeper fault does.
reroute: $(BUILD)/rules.toml $(BUILD)/template.toml $(EMITCELLS_Z3) $(EMITCELLS)
	+for cell in $(CELLS); do \
	    $(EMITCELLS) route $$cell --plan $(BUILD)/plan $(ROUTE_OPTIONS) || exit 1; \
	    $(EMITCELLS) draw $$cell --plan $(BUILD)/plan --gds $(BUILD)/gds --lef $(BUILD)/lef || exit 1; \
	done

# Each cell's layout is extracted by signoff, and only that netlist is
# characterised. A cell without a layout has no netlist.
$(BUILD)/extracted/%.done: $(BUILD)/gds/%.done
	mkdir -p $(BUILD)/extracted
	rm -f $(BUILD)/extracted/$*.spice
	test ! -f $(BUILD)/gds/$*.gds || signoff extract signoff/emitcells.toml $*
	touch $@

extract: $(EXTRACTED)

# Each cell is characterised as soon as its netlist exists, at the lowest
# priority, so that its ngspice runs take the cores that a slower cell's
# search leaves idle. The Liberty of every corner then holds the cells that
# have a netlist, and a cell without one is named and left out, as draw
# leaves out its GDS.
$(BUILD)/lib/figures/%.done: $(BUILD)/extracted/%.done cells/%.cdl signoff/emitcells.toml signoff/emitcells.limits.toml $(EMITCELLS)
	@mkdir -p $(BUILD)/lib/figures
	rm -f $(BUILD)/lib/figures/*/$*.toml
	test ! -f $(BUILD)/extracted/$*.spice || nice -n 19 $(EMITCELLS) characterise $* --figures $(BUILD)/lib/figures $(if $(CHARACTERISE_JOBS),-j $(CHARACTERISE_JOBS))
	touch $@

$(LIBERTY): $(FIGURES) $(EMITCELLS)
	@mkdir -p $(BUILD)/lib
	@for cell in $(CELLS); do \
	    if [ -f $(BUILD)/extracted/$$cell.spice ]; then echo $$cell; \
	    else echo "characterise: $$cell has no extracted netlist and is left out" >&2; fi; \
	done > $(BUILD)/lib/cells
	$(EMITCELLS) characterise $$(cat $(BUILD)/lib/cells) --from $(BUILD)/lib/figures
	touch $@

lib: $(LIBERTY)

$(MODELS): $(LIBERTY) $(EMITCELLS)
	rm -rf $(BUILD)/verilog
	$(EMITCELLS) verilog $$(cat $(BUILD)/lib/cells)
	touch $@

verilog: $(MODELS)

# Committed LEF, Liberty and Verilog views are refreshed only on request,
# so sign-off can compare them with a fresh build.
views: gds lib verilog
	mkdir -p lef lib verilog
	+for cell in $(CELLS); do \
	    if [ -f $(BUILD)/lef/$$cell.lef ]; then cp $(BUILD)/lef/$$cell.lef lef/; fi; \
	    if [ -f $(BUILD)/verilog/$$cell.v ]; then cp $(BUILD)/verilog/$$cell.v verilog/; fi; \
	done
	cp $(BUILD)/lib/*.lib lib/

# ----------------------------------------------------------------------
# Demonstrator block
# ----------------------------------------------------------------------

include block/cells.mk

FLOW_HOME     ?= /opt/orfs/flow
BLOCK_ROUTED  := $(BUILD)/block/routed.done
BLOCK_CORNERS := typ_1p20V_25C slow_1p08V_125C
BLOCK_TIMING  := $(BLOCK_CORNERS:%=$(BUILD)/block/timing_%.txt)
BLOCK_SOURCES := block/cells.mk block/config.mk block/flow.sh block/emitcells_block.sdc \
                 block/make_tracks.tcl block/pdn.tcl block/fastroute.tcl $(wildcard block/rtl/*.v)

.PHONY: block clean-block

all: block

# OpenROAD-flow-scripts places and routes the block with the committed
# LEF and Liberty of its cells and the GDS just drawn, and writes all of
# its work under build/block. The fault builds name neither target.
$(BLOCK_ROUTED): $(BLOCK_CELLS:%=$(BUILD)/gds/%.done) $(BLOCK_CELLS:%=lef/%.lef) $(wildcard lib/*.lib) $(BLOCK_SOURCES)
	FLOW_HOME=$(FLOW_HOME) block/flow.sh
	touch $@

# OpenSTA fails a corner that it cannot time or where either slack is
# negative, and the report keeps its paths.
$(BUILD)/block/timing_%.txt: $(BLOCK_ROUTED) block/timing.tcl lib/emitcells_%.lib
	CORNER=$* NETLIST=$(BUILD)/block/6_final.v SPEF=$(BUILD)/block/6_final.spef SDC=block/emitcells_block.sdc \
	    sta -no_splash -exit block/timing.tcl > $@ || { tail -n 3 $@; exit 1; }
	grep '^timing: ' $@

block: $(BLOCK_TIMING)

clean: clean-block

clean-block:
	rm -rf $(BUILD)/block

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: all
	cargo test --release --locked
	signoff run signoff/emitcells.toml

signoff: all
	signoff run signoff/emitcells.toml

clean:
	rm -rf $(BUILD)/gds $(BUILD)/lef $(BUILD)/plan $(BUILD)/check $(BUILD)/signoff
	rm -rf $(BUILD)/extracted $(BUILD)/lib $(BUILD)/verilog $(BUILD)/characterise
