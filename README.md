# poshcells

poshcells is a library of double-height level-shifter cells and companion cells for the IHP SG13G2 kit. The cells
carry signals between 1.2 V logic (VDD) and 3.3 V front-ends (VDDH), abut the kit's `sg13g2_stdcell` rows, and are
drawn by a Python package of KLayout PCells. A double-height cell fills a pair of kit rows (0.48 x 7.56 um site
`PosSiteDH`), shares the kit's VSS and VDD rails, and carries VDDH on two Metal3 lines at y = 2.94 and 4.62 um.

## Cells

The library holds the following cells so far.

| Cell          | Function                                 | Width              | Supplies       |
|---------------|------------------------------------------|--------------------|----------------|
| pos_lsup_xc_1 | X = A, 1.2 V in, 3.3 V out               | 19 sites, 9.12 um  | VDD, VDDH, VSS |
| pos_lsup_pu_1 | X = A, powers up with X high             | 21 sites, 10.08 um | VDD, VDDH, VSS |
| pos_lsup_pu_2 | as pos_lsup_pu_1, larger output inverter | 22 sites, 10.56 um | VDD, VDDH, VSS |
| pos_tap_dh    | well and substrate ties, row end         | 2 sites, 0.96 um   | VDD, VDDH, VSS |
| pos_fill_dh   | filler                                   | 2 sites, 0.96 um   | VDD, VDDH, VSS |

pos_lsup_pu_2 drives its falling output 2.0 to 2.2 times as hard as pos_lsup_pu_1, but its rising output only 1.46
to 1.48 times. The ratios compare the change of delay from 25 fF to 200 fF at an input slew of 0.35 ns, at the six
corners of the Liberty files of commit b007db1.

The documents under `doc/` describe the template and the shifters' floorplans (*Double-height template*), the sizing
of pos_lsup_xc_1 (*pos_lsup_xc_1 device sizing*) and its width-ratio study with the contention of the pu cells
(*Width-ratio study of pos_lsup_xc_1*), the parameter
ranges of every PCell (*PCell parameter ranges*), the Liberty and Verilog views (*Characterisation and Liberty
views*), the shifter bench figures beside the kit's sg13g2_LevelUp (*Level-up shifter bench and comparison*), the
review of the plan (*Design review*), the use of the library in a block of OpenROAD-flow-scripts (*Using poshcells
in a block*), the routed test block (*Test block*), the pin access of every cell (*Pin access*) and the CI time per
stage (*CI budget*).

## Build and test

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`, with KLayout, ngspice, Magic, Netgen, OpenROAD, OpenSTA
(`sta`), Yosys and `signoff` on the path, and OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`
(default `/opt/orfs/flow`). On a fresh machine two commands do the whole set-up and run:

    make
    make test

`make` installs the Python packages the project imports where they are missing (`pip install -e ".[test]"`), writes
one flat GDS per cell to `build/gds/`, its LEF to `build/lef/`, the netlist that `signoff extract` draws from the
layout to `build/extracted/`, one Liberty file per sign-off corner to `build/lib/` (characterised with ngspice on
those netlists) and Verilog models written from the typical corner's Liberty to `build/verilog/`. `make views`
copies these to the committed `lef/`, `lib/` and `cells/*.v`, and signoff's rebuilt check compares the two. `make
cell CELL=NAME` rebuilds one cell, and `make layout` writes the GDS and LEF of every cell without characterisation.

## Use in a block

A block of OpenROAD-flow-scripts takes the library with one line at the end of its `config.mk`,
`include /path/to/poshcells/flow/poshcells.mk`, after `POSHCELLS_PORTS` names its port supply file. The included
file loads the views and sets the flow's hooks for tracks, power grid, double-height rows, dont_touch marks,
double-height fill and the power-grid check; *Using poshcells in a block* gives the settings and the floorplan
rules. `make block` places and routes the test block of `block/` (a counter slice of kit cells driving eight
shifters, *Test block*), which is built through the same include, into `build/block/`. `make block-check` checks a
finished run: route reports, power grid, antennas, setup and hold slack at the flow's corners, supply domains, and
the kit's density and antenna decks on a copy of the GDS with the kit's fill added. It checks the test block, or
another run given by `BLOCK_CONFIG`, `BLOCK_WORK` and `BLOCK_PORTS`. `make block-stacking` checks that the test
block stacks shifters. `make pin-access` counts the Via1 access points of every cell's signal pins (*Pin access*).

## Tests

`make test` runs the size variants of pos_lsup_xc_1 (each size parameter in 5 nm steps over its range, and named
corners of the ranges) through `signoff` drc and lvs, the test block with its checks and the pin-access count, then
pytest, then `signoff run signoff/poshcells.toml`, which also runs the transient and power-up benches under
`benches/` at every corner on the extracted netlists. `make ranges` adds the primitive PCells at the ends of their
ranges (drc only), and `make studies` runs the width-ratio study and the bench on the kit's sg13g2_LevelUp; neither
is part of the tests.

## Sign-off

`signoff` is a required tool. The library is signed off only when the last line of `signoff run
signoff/poshcells.toml` reads `SIGNOFF PASS`. Items that are not met yet are listed with their reasons in
`signoff/pending`, which `.ci/run` prints. `signoff/poshcells.limits.toml` is a locked copy of the specification and
is never edited here.

## Packages

`make` installs the Python packages the project imports (klayout, numpy, pytest) from PyPI. No package named by
the plan has been refused so far.
