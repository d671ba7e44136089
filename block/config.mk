# ============================================================================
# config.mk  OpenROAD-flow-scripts set-up of the test block
# ============================================================================
BLOCK_DIR   := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME     = readout_slice
export DESIGN_NICKNAME = readout_slice
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)readout_slice.v
export SDC_FILE      = $(BLOCK_DIR)readout_slice.sdc

# floorplan on the row and track grid: core corner on a row pair boundary
export DIE_AREA        = 0 0 79.2 83.16
export CORE_AREA       = 9.6 11.34 69.6 71.82
export IO_CONSTRAINTS  = $(BLOCK_DIR)io.tcl
export PLACE_DENSITY   = 0.60
export FILL_CELLS      = pos_fill_dh sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8

# timed and repaired at the three corners of the kit's Liberty
export CORNERS = typ slow fast

# the platform's metal fill
export USE_FILL = 1

# library
POSHCELLS_PORTS   = $(BLOCK_DIR)port_domains
POSHCELLS_PENDING = $(PROJECT_DIR)/signoff/pending
include $(PROJECT_DIR)/flow/poshcells.mk
