# ============================================================================
# Makefile  poshcells views, tests and sign-off
# ============================================================================
PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CELLS   := pos_lsup_xc_1 pos_tap_dh pos_fill_dh
SOURCES := $(wildcard poshcells/*.py poshcells/*/*.py)

all: $(CELLS:%=lef/%.lef)

# layout, one flat GDS per cell
build/gds/%.gds: $(SOURCES)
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

test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/poshcells.toml

studies:
	$(PYTHON) benches/xc_ratio_eq1.py
	$(PYTHON) benches/xc_ratio_sweep.py

clean:
	rm -rf build

.PHONY: all cell test studies clean
.SECONDARY:
