# OpenROAD-flow-scripts design of the msr power-gated block (platform ihp-sg13g2).
# Run through `make block` (python -m msr.block.flow): it sets BLOCK_CELLS (the library cells whose
# LEF, GDS and Liberty exist, msr/block/cells.py), MSR_DEFINES and WORK_HOME=build/block; the library's
# views come through its flow fragment, flow/msr.mk.
export DESIGN_NAME     = msr_block
export DESIGN_NICKNAME = msr_block
export PLATFORM        = ihp-sg13g2

export BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MSR_ROOT  := $(abspath $(BLOCK_DIR)/..)
ifeq ($(strip $(BLOCK_CELLS)),)
  $(error block/config.mk: BLOCK_CELLS is empty: run `make block` (python -m msr.block.flow))
endif
ifeq ($(strip $(KIT_TECH_LEF)),)
  $(error block/config.mk: KIT_TECH_LEF is empty: run `make block` (python -m msr.block.flow))
endif

include $(BLOCK_DIR)/kit_views.mk

export VERILOG_FILES   = $(BLOCK_DIR)/msr_block.v
export VERILOG_DEFINES = $(MSR_DEFINES)
export SDC_FILE        = $(BLOCK_DIR)/msr_block.sdc
# The flow times and repairs at the sign-off corners, not at typ alone: CORNERS (typ slow fast) comes from
# the driver (msr/block/cells.py SIGNOFF_CORNERS); ORFS reads <CORNER>_LIB_FILES for each (scripts/read_liberty.tcl).
ifeq ($(strip $(CORNERS)),)
  $(error block/config.mk: CORNERS is empty: run `make block` (python -m msr.block.flow))
endif
export CORNERS

# Our cells through the library's flow fragment (flow/msr.mk): LEF from cells/, GDS from the layout build,
# Liberty from lib/, the always-on hooks, the VDDAO stripes of the rows of GATED (the VDDAO cells sit there).
MSR_CELLS = $(BLOCK_CELLS)
export MSR_VDDAO_ROWS = $(if $(filter all,$(VDDAO_STRIPES)),all,$(GATED_ROWS))
# VDD pins inside GATED go to the switched VDD, elsewhere to VDDAO (block/gated.tcl msr_vdd_net).
export MSR_VDD_RULE_TCL = $(BLOCK_DIR)/gated.tcl
include $(MSR_ROOT)/flow/msr.mk
# Only the instances of msr_block.v use them: no mapping of other logic onto our cells.
export DONT_USE_CELLS += $(BLOCK_CELLS)
# Fill cells only: a decap inserted after routing broke M1.b in gcd (shared/kit-recipes.md).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Die 112.32 x 113.40 um, core 74.88 x 75.60 um (156 sites x 20 rows, on the row grid); the rings sit in the margin.
export DIE_AREA  = 0 0 112.32 113.40
export CORE_AREA = 18.72 18.90 93.60 94.50
# Rows GATED_ROWS (first last, 0 = bottom row; an R0 row up to an MX row, so the domain is bounded by
# VSS rails) form the voltage domain GATED on the switched VDD.
export GATED_ROWS ?= 6 13
# VDDAO Metal2 stripes: "gated" (the rows of GATED, where the VDDAO cells sit) or "all" rows.
export VDDAO_STRIPES ?= gated

# The power grid and the block's own hooks (block/README.md); flow/msr.mk sets the others.
export PDN_TCL              = $(BLOCK_DIR)/pdn.tcl
export POST_TAPCELL_TCL     = $(BLOCK_DIR)/place_gated.tcl
export POST_PDN_TCL         = $(BLOCK_DIR)/vddao.tcl
export PRE_FILLCELL_TCL     = $(BLOCK_DIR)/unblock_gated.tcl
export PRE_FINAL_REPORT_TCL = $(BLOCK_DIR)/final_connect.tcl
# IR drop in the final report: the always-on supply (VDD is switched and has no block pin).
export PWR_NETS_VOLTAGES = VDDAO 1.2

export PLACE_DENSITY ?= 0.55
# Hold is repaired with margin before routing: with every rival in the region, routing alone moved the
# RETN-to-CLK hold check of msr_ldfrbp_1 from met to -0.04 ns at fast (2026-12-16).
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
# One lean pass of each step: the block is small and CI time counts (timing- and routability-driven
# global placement took 50 s of the 2-core budget for ~100 cells and changed nothing: slack 4.9 ns).
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
# The detailed router stops by count: the block closes at 0 violations by its 11th iteration (2026-12-16);
# a stalled one (a few stubborn violations, up to 15 minutes an iteration) stops at this count, not at a time.
export DETAILED_ROUTE_END_ITERATION = 30
# Seeds: none to fix. ORFS has no seed variable for placement (global and detailed placement take none);
# detailed routing's only one, OR_SEED (drt -or_seed, a developer option), stays unset: drt's default.
