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
run of ``bash .ci/run`` with an empty HOME in a fresh clone of commit a3c943c,
held to two cores with ``taskset -c 0,1`` on the development machine, where
the Python packages were already installed. The budgets are those of the
poshcells architecture, Section 7, for two cores. The build stage holds two
budget items, and the test stage holds pytest and ``signoff run``, so each
stage is set against the sum of its items. Items that are not built yet have
no figure.

=========================================  ==========  ==============
Stage and its items                        Budget      Measured
=========================================  ==========  ==============
Installs (Debian tools checked)            3 min       0 s
``make``: cell GDS, LEF and extraction,    14 min      68 s
characterisation of all cells
Test block flow                            8 min       not built yet
pytest without flows                       2 min       22 s
xc range variants and ``signoff run``      18 min      86 s
Total                                      45 min      176 s
=========================================  ==========  ==============

Characterisation covers the three cells at all six sign-off corners, the four
locked ones and the two cold ones, with 5 x 5 tables. In ``signoff run``
the spec check, which runs the transient and power-up benches of
pos_lsup_xc_1 at the six corners on the extracted netlists, took 63 s and ran
beside the arcs check (52 s). pytest includes one ``signoff sim`` run of the
transient bench at the typical corner for the numpy cross-check. The earlier
run of commit d6e6b48, before the benches, took 143 s in all, with
characterisation alone at 61 s.
