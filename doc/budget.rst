..
   ============================================================================
   budget.rst  CI time per stage on two cores
   ============================================================================

==========
CI budget
==========

1. Measured run
===============

The CI script prints the time of each stage. The figures below come from one
run of ``bash .ci/run`` with an empty HOME in a fresh clone of commit 8c87dd6,
held to two cores with ``taskset -c 0,1`` on the development machine, where
the Python packages were already installed. The budgets are those of the
poshcells architecture, Section 7, for two cores. The build stage holds two
budget items, and the test stage holds pytest, the xc range variants and
``signoff run``, so each stage is set against the sum of its items. Items that
are not built yet have no figure. The stage times are those that the CI
script printed; the split of the test stage into its items comes from
running ``make xc-ranges`` and ``signoff run signoff/poshcells.toml`` again,
each alone, in the same clone and on the same two cores, and from pytest's
own time in the CI run.

=========================================  ==========  ==============
Stage and its items                        Budget      Measured
=========================================  ==========  ==============
Installs (Debian tools checked)            3 min       0 s
``make``: cell GDS, LEF and extraction,    14 min      124 s
characterisation of all cells
Test block flow                            8 min       not built yet
pytest without flows                       2 min       37 s
xc range variants and ``signoff run``      18 min      440 s (333 s
                                                       and 107 s,
                                                       run alone)
Test stage as the CI script printed it                 518 s
Total                                      45 min      642 s
=========================================  ==========  ==============

Characterisation covers the three cells at all six sign-off corners, the four
locked ones and the two cold ones, with 5 x 5 tables; each corner's Liberty
took 15 s to 16 s. pytest ran 1003 tests, including one ``signoff sim`` run
of the transient bench at the typical corner for the numpy cross-check.

The xc range variants are 841 layouts of pos_lsup_xc_1: 23 named values and
818 from the fixed 5 nm sweeps that *PCell ranges* lists. Drawing them took
21 s (run alone), signoff's drc 122 s and its lvs 350 s in the CI run; lvs
judges 1682 items, the match and the port order of each variant. The two
checks ran side by side, and ``make xc-ranges`` run alone took 333 s in
all. In ``signoff run`` the spec check, which runs the transient and power-up
benches of pos_lsup_xc_1 at the six corners on the extracted netlists, took 103 s and
ran beside the arcs check (101 s).

The earlier run of commit a3c943c, before the 5 nm sweeps, took 176 s in all:
68 s to build, 22 s of pytest and 86 s for the variants and ``signoff run``.
