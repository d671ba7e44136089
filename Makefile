# ============================================================================
# Makefile  poshcells set-up, views, tests and sign-off
# ============================================================================
PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CELLS   := pos_lsup_xc_1 pos_tap_dh pos_fill_dh
SOURCES := $(wildcard poshcells/*.py poshcells/*/*.py)
IMPORTS := klayout.db, numpy, pytest

all: setup $(CELLS:%=lef/%.lef)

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

lef/%.lef: build/lef/%.lef
	cp $< $@

# one cell, as a fault's build
cell:
	@test -n "$(CELL)" || { echo "make cell CELL=NAME" >&2; exit 2; }
	$(MAKE) -B lef/$(CELL).lef

# size variants of pos_lsup_xc_1 and the primitives at their range ends
build/ranges/xc_ranges.toml: $(SOURCES) | setup
	rm -rf build/ranges
	$(KLAYOUT) -zz -r poshcells/ranges.py -rd out=build/ranges

xc-ranges: build/ranges/xc_ranges.toml
	$(SIGNOFF) run build/ranges/xc_ranges.toml --only drc,lvs

ranges: xc-ranges
	$(SIGNOFF) run build/ranges/primitives.toml --only drc

test: all xc-ranges
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/poshcells.toml

studies: setup
	$(PYTHON) benches/xc_ratio_eq1.py
	$(PYTHON) benches/xc_ratio_sweep.py

clean:
	rm -rf build

.PHONY: all setup cell xc-ranges ranges test studies clean
.SECONDARY:
