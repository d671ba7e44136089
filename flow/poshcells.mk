# ============================================================================
# poshcells.mk  poshcells views and flow hooks for an ORFS design
# ============================================================================
# Include this file last in a design's config.mk, after the design's own
# ADDITIONAL_* lines and the POSHCELLS_* settings below.
POSHCELLS_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
POSHCELLS_FLOW := $(POSHCELLS_HOME)/flow
include $(POSHCELLS_FLOW)/cells.mk

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
POSHCELLS         ?= $(POSHCELLS_LIBRARY)
POSHCELLS_LEF_DIR ?= $(POSHCELLS_HOME)/lef
POSHCELLS_LIB_DIR ?= $(POSHCELLS_HOME)/lib
POSHCELLS_GDS_DIR ?= $(POSHCELLS_HOME)/build/gds
POSHCELLS_TYP_LIB  ?= $(POSHCELLS_LIB_DIR)/poshcells_typ_1p20V_3p30V_25C.lib
POSHCELLS_SLOW_LIB ?= $(POSHCELLS_LIB_DIR)/poshcells_slow_1p08V_3p00V_125C.lib
POSHCELLS_FAST_LIB ?= $(POSHCELLS_LIB_DIR)/poshcells_fast_1p32V_3p60V_m40C.lib
POSHCELLS_PENDING ?=

# TopMetal1 and TopMetal2 VDD/VSS straps, um
export POSHCELLS_STRAP_PITCH  ?= 60.0
export POSHCELLS_STRAP_OFFSET ?= 15.0
export POSHCELLS_STRAP_WIDTH  ?= 2.2

# ----------------------------------------------------------------------------
# Settings checked
# ----------------------------------------------------------------------------
POSHCELLS_USED := $(sort $(POSHCELLS) $(POSHCELLS_FRAME))
POSHCELLS_FILES = $(POSHCELLS_PORTS) $(POSHCELLS_PENDING) \
                  $(POSHCELLS_LEF_DIR)/poshcells_site.lef $(POSHCELLS_USED:%=$(POSHCELLS_LEF_DIR)/%.lef) \
                  $(POSHCELLS_TYP_LIB) $(POSHCELLS_SLOW_LIB) $(POSHCELLS_FAST_LIB)

ifneq ($(filter-out $(POSHCELLS_LIBRARY),$(POSHCELLS)),)
  $(error poshcells.mk: $(filter-out $(POSHCELLS_LIBRARY),$(POSHCELLS)) not in the library ($(POSHCELLS_LIBRARY)))
endif
ifeq ($(strip $(POSHCELLS_PORTS)),)
  $(error poshcells.mk: POSHCELLS_PORTS must name the file that gives the supply, VDD or VDDH, of every port)
endif
$(foreach file,$(POSHCELLS_FILES),$(if $(wildcard $(file)),,$(error poshcells.mk: $(file) is missing)))
$(foreach file,$(POSHCELLS_USED:%=$(POSHCELLS_GDS_DIR)/%.gds),\
  $(if $(wildcard $(file)),,$(error poshcells.mk: $(file) is missing; 'make layout' in $(POSHCELLS_HOME) builds it)))

# the library's hooks replace none of the design's own
POSHCELLS_HOOKS := MAKE_TRACKS=tracks.tcl PDN_TCL=pdn.tcl POST_PDN_TCL=dh_rows.tcl \
                   PRE_FLOORPLAN_TCL=dont_touch.tcl PRE_FILLCELL_TCL=dh_fill.tcl \
                   POST_FILLCELL_TCL=power_check.tcl
$(foreach hook,$(POSHCELLS_HOOKS),\
  $(eval POSHCELLS_HOOK_NAME := $(word 1,$(subst =, ,$(hook))))\
  $(eval POSHCELLS_HOOK_FILE := $(POSHCELLS_FLOW)/$(word 2,$(subst =, ,$(hook))))\
  $(if $(filter-out undefined,$(origin $(POSHCELLS_HOOK_NAME))),\
    $(if $(filter-out $(POSHCELLS_HOOK_FILE),$($(POSHCELLS_HOOK_NAME))),\
      $(error poshcells.mk: $(POSHCELLS_HOOK_NAME) is set by the design; source $(POSHCELLS_HOOK_FILE) from it instead))))

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
# the site LEF must come before any cell that names it
export ADDITIONAL_LEFS      += $(POSHCELLS_LEF_DIR)/poshcells_site.lef $(POSHCELLS_USED:%=$(POSHCELLS_LEF_DIR)/%.lef)
export ADDITIONAL_GDS       += $(POSHCELLS_USED:%=$(POSHCELLS_GDS_DIR)/%.gds)
export ADDITIONAL_TYP_LIBS  += $(POSHCELLS_TYP_LIB)
export ADDITIONAL_SLOW_LIBS += $(POSHCELLS_SLOW_LIB)
export ADDITIONAL_FAST_LIBS += $(POSHCELLS_FAST_LIB)

# shifters are instantiated, never picked by synthesis or repair
export DONT_USE_CELLS += $(POSHCELLS_USED)

# ----------------------------------------------------------------------------
# Hooks
# ----------------------------------------------------------------------------
export ADDITIONAL_SITES += PosSiteDH
export MAKE_TRACKS       = $(POSHCELLS_FLOW)/tracks.tcl
export PDN_TCL           = $(POSHCELLS_FLOW)/pdn.tcl
export POST_PDN_TCL      = $(POSHCELLS_FLOW)/dh_rows.tcl
export PRE_FILLCELL_TCL  = $(POSHCELLS_FLOW)/dh_fill.tcl
export POST_FILLCELL_TCL = $(POSHCELLS_FLOW)/power_check.tcl

# no kit cell on a 3.3 V net
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(POSHCELLS_FLOW)/dont_touch.tcl
export POSHCELLS_DIR     = $(POSHCELLS_HOME)
export POSHCELLS_PORTS

# ----------------------------------------------------------------------------
# Checks of a finished run
# ----------------------------------------------------------------------------
POSHCELLS_PYTHON = PYTHONPATH=$(POSHCELLS_HOME) python3
POSHCELLS_FILLED = $(RESULTS_DIR)/6_final_filled.gds

poshcells-check: poshcells-route poshcells-grid poshcells-antenna poshcells-timing poshcells-domain poshcells-decks

poshcells-route:
	$(POSHCELLS_PYTHON) -m poshcells.route_report --grt $(LOG_DIR)/5_1_grt.log --drt $(LOG_DIR)/5_2_route.log \
	  --drc $(REPORTS_DIR)/5_route_drc.rpt

poshcells-grid:
	POSHCELLS_ODB=$(RESULTS_DIR)/6_final.odb $(OPENROAD_CMD) -no_splash $(POSHCELLS_FLOW)/grid_check.tcl

poshcells-antenna:
	POSHCELLS_ODB=$(RESULTS_DIR)/6_final.odb $(OPENROAD_CMD) -no_splash $(POSHCELLS_FLOW)/antenna_check.tcl

poshcells-timing:
	$(OPENROAD_CMD) -no_splash $(POSHCELLS_FLOW)/timing.tcl > $(LOG_DIR)/poshcells_timing.log 2>&1 \
	  || { cat $(LOG_DIR)/poshcells_timing.log; exit 1; }
	$(POSHCELLS_PYTHON) -m poshcells.timing_report $(LOG_DIR)/poshcells_timing.log \
	  $(if $(strip $(CORNERS)),--corners $(CORNERS))

# one check per corner of CORNERS on that corner's Liberty, named as
# OpenROAD reads it (typ from TYP_LIB_FILES), or on LIB_FILES without
# corners. Every corner is checked before a failing one fails the target.
POSHCELLS_DOMAIN_LIBS = $(if $(strip $(CORNERS)),\
                          $(foreach corner,$(CORNERS),$(shell echo $(corner) | tr '[:lower:]' '[:upper:]')_LIB_FILES),\
                          LIB_FILES)

poshcells-domain:
	$(foreach libs,$(POSHCELLS_DOMAIN_LIBS),$(if $(strip $($(libs))),,\
	  $(error poshcells.mk: $(libs) is empty, so poshcells-domain has no Liberty to read)))
	@failed=; \
	$(foreach libs,$(POSHCELLS_DOMAIN_LIBS),\
	  echo "poshcells-domain: $(libs)"; \
	  $(POSHCELLS_PYTHON) -m poshcells.domain $(RESULTS_DIR)/6_final.v --liberty $(strip $($(libs))) \
	    --ports $(POSHCELLS_PORTS) || failed="$$failed $(libs)";) \
	test -z "$$failed" || { echo "poshcells-domain: supply-domain check failed with$$failed" >&2; exit 1; }

# the platform's metal fill comes from USE_FILL; the kit's fill is added to
# a copy, which the density and antenna decks judge
# a copy newer than the flow's GDS and the fill script is kept; no make
# prerequisite is used, as the flow's own rule for 6_final.gds always merges
poshcells-fill:
	@test -f $(RESULTS_DIR)/6_final.gds || { echo "poshcells-fill: $(RESULTS_DIR)/6_final.gds is missing" >&2; exit 1; }
	@if [ $(POSHCELLS_FILLED) -nt $(RESULTS_DIR)/6_final.gds ] && [ $(POSHCELLS_FILLED) -nt $(POSHCELLS_FLOW)/fill.py ]; \
	then echo "poshcells-fill: $(POSHCELLS_FILLED) is up to date"; \
	else $(KLAYOUT_CMD) -zz -n sg13g2 -r $(POSHCELLS_FLOW)/fill.py -rd output=$(POSHCELLS_FILLED) \
	  $(RESULTS_DIR)/6_final.gds; fi

poshcells-decks: poshcells-fill
	$(POSHCELLS_PYTHON) -m poshcells.block_decks $(POSHCELLS_FILLED) --top $(DESIGN_NAME) \
	  --work $(OBJECTS_DIR)/poshcells_decks $(if $(POSHCELLS_PENDING),--pending $(POSHCELLS_PENDING)) \
	  --threads $(NUM_CORES)

.PHONY: poshcells-check poshcells-route poshcells-grid poshcells-antenna poshcells-timing poshcells-domain \
        poshcells-fill poshcells-decks
