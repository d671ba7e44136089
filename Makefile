# ============================================================================
# Makefile  poshcells set-up, views, tests and sign-off
# ============================================================================
PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
include flow/cells.mk
CELLS   := $(POSHCELLS_LIBRARY)
VIEWERS := poshcells/characterize/% poshcells/liberty.py poshcells/logic.py poshcells/verilog.py
CHECKS  := poshcells/block_decks.py poshcells/domain.py poshcells/flowlog.py poshcells/pinaccess.py \
           poshcells/route_report.py poshcells/stacking.py poshcells/timing_report.py
SOURCES := $(filter-out $(VIEWERS) $(CHECKS),$(wildcard poshcells/*.py poshcells/*/*.py))
IMPORTS := klayout.db, numpy, pytest
CONFIG  := signoff/poshcells.toml
FLOW_HOME ?= /opt/orfs/flow
BLOCK   := build/block/results/ihp-sg13g2/readout_slice/base
KIT_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
BLOCK_CONFIG ?= block/config.mk
BLOCK_WORK   ?= build/block
BLOCK_PORTS  ?=
TEST_FLOW    = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block
TYPICAL := typ_1p20V_3p30V_25C
CORNERS := $(shell $(PYTHON) -m poshcells.characterize.corners $(CONFIG))
LIBS    := $(CORNERS:%=build/lib/poshcells_%.lib)
MODELS  := $(CELLS:%=build/verilog/%.v)

ifeq ($(strip $(CORNERS)),)
$(error no corners read from $(CONFIG))
endif

all: setup $(CELLS:%=build/lef/%.lef) $(LIBS) $(MODELS)

# layout and abstract of every cell, without characterisation
layout: setup $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

# Python packages the project imports, installed where missing
setup:
	@$(PYTHON) -c "import $(IMPORTS)" 2>/dev/null \
	  || $(PYTHON) -m pip install -q -e ".[test]"

# layout, one flat GDS per cell
build/gds/%.gds: $(SOURCES) | setup
	$(KLAYOUT) -zz -r poshcells/build.py -rd cell=$* -rd out=$@

# abstract, written from the layout
build/lef/%.lef: build/gds/%.gds cells/%.spice
	@mkdir -p build/lef
	$(PYTHON) -m poshcells.lef $< cells/$*.spice -o $@

# netlist that signoff simulates, and so the one characterised
build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract $(CONFIG) $* --out build/extract/$* --to build/extracted

# Liberty, one file per corner of the sign-off configuration
$(LIBS) &: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) \
           $(wildcard poshcells/characterize/*.py) poshcells/liberty.py poshcells/logic.py \
           $(CONFIG) signoff/poshcells.limits.toml
	$(PYTHON) -m poshcells.characterize $(CONFIG) $(CELLS)

# Verilog models, from the committed typical Liberty, so that figures which
# rebuilt lets differ by 1% cannot change a model's text
build/verilog/%.v: lib/poshcells_$(TYPICAL).lib poshcells/verilog.py poshcells/liberty.py poshcells/logic.py
	@mkdir -p build/verilog
	$(PYTHON) -m poshcells.verilog $< $* -o $@

# committed views, which signoff's rebuilt check compares with build/
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/
	@mkdir -p lib
	rm -f lib/poshcells_*.lib
	cp $(LIBS) lib/
	$(MAKE) $(MODELS)
	cp $(MODELS) cells/

# one cell, as a fault's build
cell:
	@test -n "$(CELL)" || { echo "make cell CELL=NAME" >&2; exit 2; }
	$(MAKE) -B build/lef/$(CELL).lef

# test block, placed and routed by OpenROAD-flow-scripts beside kit cells,
# with the library's committed LEF and Liberty through flow/poshcells.mk
block: $(BLOCK)/6_final_filled.gds

$(BLOCK)/6_final.gds: $(wildcard block/*) $(wildcard flow/*) poshcells/domain.py lef/poshcells_site.lef \
                      $(CELLS:%=build/gds/%.gds) $(CELLS:%=lef/%.lef) $(wildcard lib/*.lib)
	$(MAKE) block-flow

# the copy with the kit's fill, which signoff's routed check judges
$(BLOCK)/6_final_filled.gds: $(BLOCK)/6_final.gds flow/fill.py
	$(TEST_FLOW) poshcells-fill

# the flow alone, on the views as built, as the domain fault's build
block-flow:
	rm -rf build/block
	$(TEST_FLOW)

# checks of a finished run, the test block's unless BLOCK_CONFIG, BLOCK_WORK
# and BLOCK_PORTS name another: routing left clean, every rail and supply
# pin on the grid, antennas, setup and hold slack, no kit cell on a 3.3 V
# net, and the kit's density and antenna decks on the filled GDS
FLOW_RUN = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) WORK_HOME=$(abspath $(BLOCK_WORK)) \
           $(if $(BLOCK_PORTS),POSHCELLS_PORTS=$(abspath $(BLOCK_PORTS)))

TEST_BLOCK = $(and $(filter $(abspath block/config.mk),$(abspath $(BLOCK_CONFIG))),\
                   $(filter $(abspath build/block),$(abspath $(BLOCK_WORK))))

block-check: $(if $(TEST_BLOCK),block)
	$(FLOW_RUN) poshcells-check

# supply domains of the final netlist, also the command of the domain fault
block-domain:
	$(FLOW_RUN) poshcells-domain

# the test block stacks shifters one above the other
block-stacking: block
	$(PYTHON) -m poshcells.stacking $(BLOCK)/6_final.def $(CELLS:%=lef/%.lef) $(KIT_LEF)

# Via1 access points of every cell's signal pins
pin-access: $(CELLS:%=build/lef/%.lef)
	$(PYTHON) -m poshcells.pinaccess $^ -o build/pin_access.rst

# size variants of pos_lsup_xc_1 and the primitives at their range ends
build/ranges/xc_ranges.toml: $(SOURCES) | setup
	rm -rf build/ranges
	$(KLAYOUT) -zz -r poshcells/ranges.py -rd out=build/ranges

xc-ranges: build/ranges/xc_ranges.toml
	$(SIGNOFF) run build/ranges/xc_ranges.toml --only drc,lvs

ranges: xc-ranges
	$(SIGNOFF) run build/ranges/primitives.toml --only drc

test: all xc-ranges block-check block-stacking pin-access
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/poshcells.toml

# width-ratio study and the bench on the kit's LevelUp, outside CI
studies: setup build/extracted/pos_lsup_xc_1.spice build/extracted/pos_lsup_pu_1.spice build/extracted/pos_lsup_pu_2.spice
	$(PYTHON) benches/xc_ratio_eq1.py
	SIGNOFF=$(SIGNOFF) KLAYOUT=$(KLAYOUT) $(PYTHON) benches/xc_ratio_sweep.py
	SIGNOFF=$(SIGNOFF) $(PYTHON) benches/pu_contention.py
	$(PYTHON) benches/levelup_kit.py

clean:
	rm -rf build

.PHONY: all setup layout views cell block block-flow block-check block-domain block-stacking pin-access xc-ranges ranges test studies clean
.SECONDARY:
