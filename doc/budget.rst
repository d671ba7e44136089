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
run of ``bash .ci/run`` with an empty HOME in a fresh clone of commit 6a9e784,
held to two cores with ``taskset -c 0,1`` on the development machine, where
the Python packages were already installed. The budgets are those of the
poshcells architecture, Section 7, for two cores. The build stage holds two
budget items, and the test stage holds pytest, the xc range variants and
``signoff run``, so each stage is set against the sum of its items. Items that
are not built yet have no figure. The stage times are those that the CI
script printed, and the split of the test stage comes from the times that
signoff and pytest printed in the same run.

=========================================  ==========  ==============
Stage and its items                        Budget      Measured
=========================================  ==========  ==============
Installs (Debian tools checked)            3 min       0 s
``make``: cell GDS, LEF and extraction,    14 min      312 s
characterisation of all cells
Test block flow                            8 min       not built yet
pytest without flows                       2 min       24 s
xc range variants and ``signoff run``      18 min      1079 s
Test stage as the CI script printed it                 1103 s
Total                                      45 min      1415 s
=========================================  ==========  ==============

Characterisation covers the five cells at all six sign-off corners, the four
locked ones and the two cold ones, with 5 x 5 tables; each corner's Liberty
took 34 s to 50 s. pytest ran 1101 tests.

The xc range variants are the 841 layouts of pos_lsup_xc_1 that *PCell
ranges* lists; signoff's drc took 40 s and its lvs 149 s. In ``signoff run``
the spec check took 861 s, beside the arcs check (124 s) and the logic check
(49 s), and the faults check, which rebuilds one pu cell per planted fault
and simulates its power-up row, took 58 s. The spec check runs the
transient, power-up and slow-ramp benches of the three shifters at the six
corners on the extracted netlists, 30 mismatch samples of each pu power-up
bench at the typical corner, and 30 samples of each pu slow-ramp bench at the
typical, slow and skew corners. The 1079 s of the test stage less pytest
hold the variants (about 210 s with their drawing) and ``signoff run``
(about 870 s), so ``signoff run`` alone stays inside the architecture's
18 minutes with about 3.5 minutes to spare, while the two together use the
whole of the line. The spec check is most of ``signoff run``. The split
into about 210 s and 870 s is derived from the check times, not measured
apart.

The run of commit 8c87dd6, before the pu cells, took 642 s in all: 124 s to
build, 37 s of pytest, 333 s for the variants run alone and 107 s for
``signoff run`` run alone.

The earlier run of commit a3c943c, before the 5 nm sweeps, took 176 s in all:
68 s to build, 22 s of pytest and 86 s for the variants and ``signoff run``.
