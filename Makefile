# ============================================================================
# Makefile  poshcells set-up, views, tests and sign-off
# ============================================================================
PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CELLS   := pos_lsup_xc_1 pos_lsup_pu_1 pos_lsup_pu_2 pos_tap_dh pos_fill_dh
VIEWERS := poshcells/characterize/% poshcells/liberty.py poshcells/logic.py poshcells/verilog.py
CHECKS  := poshcells/domain.py poshcells/pinaccess.py poshcells/route_report.py poshcells/stacking.py
SOURCES := $(filter-out $(VIEWERS) $(CHECKS),$(wildcard poshcells/*.py poshcells/*/*.py))
IMPORTS := klayout.db, numpy, pytest
CONFIG  := signoff/poshcells.toml
FLOW_HOME ?= /opt/orfs/flow
BLOCK   := build/block/results/ihp-sg13g2/readout_slice/base
BLOCK_LOGS    := build/block/logs/ihp-sg13g2/readout_slice/base
BLOCK_REPORTS := build/block/reports/ihp-sg13g2/readout_slice/base
KIT_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
KIT_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
TYPICAL := typ_1p20V_3p30V_25C
CORNERS := $(shell $(PYTHON) -m poshcells.characterize.corners $(CONFIG))
LIBS    := $(CORNERS:%=build/lib/poshcells_%.lib)
MODELS  := $(CELLS:%=build/verilog/%.v)

ifeq ($(strip $(CORNERS)),)
$(error no corners read from $(CONFIG))
endif

all: setup $(CELLS:%=build/lef/%.lef) $(LIBS) $(MODELS)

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

# test block, placed and routed by OpenROAD-flow-scripts beside kit cells
block: $(BLOCK)/6_final.gds

$(BLOCK)/6_final.gds: $(wildcard block/*) lef/poshcells_site.lef poshcells/domain.py \
                      $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(LIBS)
	$(MAKE) block-flow

# the flow alone, on the views as built, as the domain fault's build
block-flow:
	rm -rf build/block
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
	  POSHCELLS="$(CELLS)"

# the block's own checks: routing left clean, every rail and supply pin on
# the grid, no kit cell on a 3.3 V net, shifters stacked
block-check: block
	$(PYTHON) -m poshcells.route_report --grt $(BLOCK_LOGS)/5_1_grt.log --drt $(BLOCK_LOGS)/5_2_route.log \
	  --drc $(BLOCK_REPORTS)/5_route_drc.rpt
	BLOCK_ODB=$(BLOCK)/6_final.odb openroad -exit -no_init block/grid_check.tcl
	$(MAKE) block-domain
	$(PYTHON) -m poshcells.stacking $(BLOCK)/6_final.def $(CELLS:%=build/lef/%.lef) $(KIT_LEF)

# supply domains of the final netlist, also the command of the domain fault
block-domain:
	$(PYTHON) -m poshcells.domain $(BLOCK)/6_final.v --liberty $(KIT_LIB) build/lib/poshcells_$(TYPICAL).lib \
	  --ports block/port_domains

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

test: all xc-ranges block-check pin-access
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

.PHONY: all setup views cell block block-flow block-check block-domain pin-access xc-ranges ranges test studies clean
.SECONDARY:
