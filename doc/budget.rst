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
run of ``bash .ci/run`` with an empty HOME in a fresh clone of commit 2927b61,
held to two cores with ``taskset -c 0,1`` on the development machine, where
the Python packages were already installed. The budgets are those of the
poshcells architecture, Section 7, for two cores. The build stage holds two
budget items, and the test stage holds the xc range variants, the test block
with its checks, pytest and ``signoff run``, so each stage is set against the
sum of its items. The stage times are those that the CI script printed. The
block flow was timed apart, in a copy of the same commit held to two other
cores, and the split of the rest of the test stage comes from the times that
signoff and pytest printed.

=========================================  ==========  ==============
Stage and its items                        Budget      Measured
=========================================  ==========  ==============
Installs (Debian tools checked)            3 min       0 s
``make``: cell GDS, LEF and extraction,    14 min      248 s
characterisation of all cells
Test block flow and its checks             8 min       66 s
pytest without flows                       2 min       40 s
xc range variants and ``signoff run``      18 min      about 1800 s
Test stage as the CI script printed it                 1906 s
Total                                      45 min      2154 s
=========================================  ==========  ==============

Characterisation covers the five cells at all six sign-off corners, the four
locked ones and the two cold ones, with 5 x 5 tables; each corner's Liberty
took 32 s to 41 s. pytest ran 1319 tests. The spec check runs the transient,
power-up and slow-ramp benches of the three shifters at the six corners on
the extracted netlists, 30 mismatch samples of each pu power-up bench at the
typical corner, and 30 samples of each pu slow-ramp bench at the typical,
slow and skew corners.

The total stays inside the 45 minutes, but ``signoff run`` alone took about
25 minutes against its 18, so that line is open in signoff/pending. The
variants' drc and lvs took 59 s and 218 s. In ``signoff run`` the spec check
took 1390 s, and the checks that ran beside it took 208 s (arcs), 84 s
(logic), 40 s (abutment), 36 s (routed) and 175 s (faults). The faults check
now runs the whole block flow for block_buffer_on_vddh besides rebuilding one
pu cell for each pu fault. The spec check runs the same benches as at commit
6a9e784, where it took 861 s on two cores. A run of ``signoff run --only
spec`` alone on two cores of the same machine, on the day of this run, took
1440 s, so the spec check itself, which this change did not touch, ran about
60% slower than in the earlier run. The split of the test stage
into the variants and ``signoff run`` is derived from the check times, not
measured apart.

On eight cores the same commit's parent, 28360ae, took 769 s in all, with the
spec check at 398 s.

The run of commit 6a9e784, before the test block, took 1415 s in all on two
cores: 312 s to build, 24 s of pytest, and 1079 s for the variants and
``signoff run``, of which the spec check took 861 s, the arcs check 124 s,
the logic check 49 s and the faults check 58 s.

The run of commit 8c87dd6, before the pu cells, took 642 s in all: 124 s to
build, 37 s of pytest, 333 s for the variants run alone and 107 s for
``signoff run`` run alone.

The earlier run of commit a3c943c, before the 5 nm sweeps, took 176 s in all:
68 s to build, 22 s of pytest and 86 s for the variants and ``signoff run``.
