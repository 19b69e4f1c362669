# ======================================================================
# config.mk    OpenROAD-flow-scripts settings of the demonstrator block
# ======================================================================

BLOCK_HOME   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_HOME := $(abspath $(BLOCK_HOME)/..)

export DESIGN_NAME     = emitcells_block
export DESIGN_NICKNAME = emitcells_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_HOME)/rtl/emitcells_block.v \
                       $(BLOCK_HOME)/rtl/falling_counter.v \
                       $(BLOCK_HOME)/rtl/falling_shifter.v
export SDC_FILE      = $(BLOCK_HOME)/emitcells_block.sdc

# ----------------------------------------------------------------------
# Project cells
# ----------------------------------------------------------------------

# Committed LEF and Liberty, and the GDS of the current build
include $(BLOCK_HOME)/cells.mk

export ADDITIONAL_LEFS      = $(BLOCK_CELLS:%=$(PROJECT_HOME)/lef/%.lef)
export ADDITIONAL_GDS       = $(BLOCK_CELLS:%=$(PROJECT_HOME)/build/gds/%.gds)
export ADDITIONAL_LIBS      = $(PROJECT_HOME)/lib/emitcells_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS  = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(PROJECT_HOME)/lib/emitcells_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_HOME)/lib/emitcells_fast_1p32V_m40C.lib

# Every register is a project cell, so the kit's flip-flops and latches
# are kept out of synthesis and repair.
export DONT_USE_CELLS = sg13g2_dfrbp_1   sg13g2_dfrbp_2   sg13g2_dfrbpq_1  sg13g2_dfrbpq_2 \
                        sg13g2_sdfbbp_1  sg13g2_sdfrbp_1  sg13g2_sdfrbp_2  \
                        sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2 \
                        sg13g2_dlhq_1    sg13g2_dlhr_1    sg13g2_dlhrq_1   \
                        sg13g2_dllr_1    sg13g2_dllrq_1

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# Repair looks at the slow and the fast corner, each with the project's
# Liberty beside the kit's.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# The core starts a whole number of sites and rows from the die's origin,
# where the tracks start, so every placed cell meets the tracks as its
# own grid has them and keeps its access points on Metal2 tracks. The
# core holds 100 sites by 13 rows, and the margin the platform's ring.
export DIE_AREA      = 0 0 83.52 86.94
export CORE_AREA     = 17.76 18.90 65.76 68.04
export PLACE_DENSITY = 0.60

export MAKE_TRACKS = $(BLOCK_HOME)/make_tracks.tcl
export PDN_TCL     = $(BLOCK_HOME)/pdn.tcl

# ----------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------

# The kit's Liberty allows a fanout of 8, which binds the tree's leaves.
# The platform's arguments are given whole, since CTS_ARGS replaces them,
# with dummy loads left out. A dummy load's output drives no net, so the
# routed parasitics never cover it and the block's timing would fail.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size 8 -distance_between_buffers 100 \
                  -dont_use_dummy_load

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

export FASTROUTE_TCL = $(BLOCK_HOME)/fastroute.tcl

# Filler without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED   = 1
export NUM_CORES ?= $(shell nproc)
