# ============================================================================
# config.mk  OpenROAD-flow-scripts set-up of the test block
# ============================================================================
BLOCK_DIR   := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)
ifndef POSHCELLS
$(error POSHCELLS, the library's cells, is given by the project's make block)
endif

export DESIGN_NAME     = readout_slice
export DESIGN_NICKNAME = readout_slice
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)readout_slice.v
export SDC_FILE      = $(BLOCK_DIR)readout_slice.sdc

# library views; the site LEF must come before any cell that names it
export ADDITIONAL_LEFS      = $(PROJECT_DIR)/lef/poshcells_site.lef \
                              $(POSHCELLS:%=$(PROJECT_DIR)/build/lef/%.lef)
export ADDITIONAL_GDS       = $(POSHCELLS:%=$(PROJECT_DIR)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(PROJECT_DIR)/build/lib/poshcells_typ_1p20V_3p30V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/build/lib/poshcells_slow_1p08V_3p00V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_DIR)/build/lib/poshcells_fast_1p32V_3p60V_m40C.lib

# shifters are instantiated, never picked as buffers
export DONT_USE_CELLS += $(POSHCELLS)

# floorplan on the row and track grid: core corner on a row pair boundary
export DIE_AREA         = 0 0 79.2 83.16
export CORE_AREA        = 9.6 11.34 69.6 71.82
export ADDITIONAL_SITES = PosSiteDH
export MAKE_TRACKS      = $(BLOCK_DIR)tracks.tcl
export IO_CONSTRAINTS   = $(BLOCK_DIR)io.tcl
export PDN_TCL          = $(BLOCK_DIR)pdn.tcl
export POST_PDN_TCL     = $(BLOCK_DIR)dh_rows.tcl

# no kit cell on a 3.3 V net
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch.tcl
export POSHCELLS_DIR     = $(PROJECT_DIR)
export POSHCELLS_PORTS   = $(BLOCK_DIR)port_domains

export PLACE_DENSITY = 0.60
export FILL_CELLS    = pos_fill_dh sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8
export POST_FILLCELL_TCL = $(BLOCK_DIR)power_check.tcl
export PRE_FILLCELL_TCL  = $(BLOCK_DIR)dh_fill.tcl
