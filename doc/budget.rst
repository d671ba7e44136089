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
run of ``bash .ci/run`` with an empty HOME in a fresh clone of commit 05c0ce2,
the first with the flow include, held to two cores with ``taskset -c 0,1`` on
the development machine, where the Python packages were already installed and
other work ran on the other six cores. The budgets are those of the poshcells
architecture, Section 7, for two cores. The build stage holds two budget
items, and the test stage holds the xc range variants, the test block with its
checks, pytest and ``signoff run``, so each stage is set against the sum of its
items. The stage times are those that the CI script printed. The split of the
test stage comes from the times at which each step wrote its last file, and
from the check times that signoff printed.

=========================================  ==========  ==============
Stage and its items                        Budget      Measured
=========================================  ==========  ==============
Installs (Debian tools checked)            3 min       0 s
``make``: cell GDS, LEF and extraction,    14 min      350 s
characterisation of all cells
Test block flow and its checks             8 min       about 130 s
pytest without flows                       2 min       81 s
xc range variants and ``signoff run``      18 min      about 2490 s
Test stage as the CI script printed it                 2706 s
Total                                      45 min      3056 s
=========================================  ==========  ==============

The run passed, with ``signoff run`` ending in SIGNOFF OPEN on the spec rows
of signoff/pending. The total stays inside the 60 minutes of CI but not inside
the architecture's 45, and ``signoff run`` alone took about 2100 s against its
18 minutes, so that line stays open in signoff/pending.

Characterisation covers the five cells at all six sign-off corners, the four
locked ones and the two cold ones, with 5 x 5 tables; each corner's Liberty
took 45 s to 56 s. The variants' drc and lvs ran side by side, 122 s and
368 s, in about 395 s. The test block flow, built through the include at
three corners with the platform's metal fill, took about 106 s including the
kit's fill of its copy, and ``make block-check`` about 23 s. pytest ran 1434
tests. In ``signoff run`` the spec check took 1820 s, and the checks that ran
beside it took 376 s (arcs), 274 s (faults), 181 s (logic), 85 s (abutment)
and 60 s (routed, now on the filled GDS).

The run of commit 2927b61, before the include, took 2154 s in all on two
cores: 248 s to build, 66 s for the test block flow and its checks, 40 s of
pytest and about 1800 s for the variants and ``signoff run``, of which the
spec check took 1390 s. A run of commit 61f987e by the review of CI time, on
an otherwise idle machine, took 3667 s, with the spec check at 2485 s, so the spec check's time
varies by more than the include adds; the include itself added about 60 s
(flow at three corners, fill and the new checks) and 24 s to the routed
check.

On eight cores the commit 28360ae took 769 s in all, with the spec check at
398 s.

The run of commit 6a9e784, before the test block, took 1415 s in all on two
cores: 312 s to build, 24 s of pytest, and 1079 s for the variants and
``signoff run``, of which the spec check took 861 s, the arcs check 124 s,
the logic check 49 s and the faults check 58 s.

The run of commit 8c87dd6, before the pu cells, took 642 s in all: 124 s to
build, 37 s of pytest, 333 s for the variants run alone and 107 s for
``signoff run`` run alone.

The earlier run of commit a3c943c, before the 5 nm sweeps, took 176 s in all:
68 s to build, 22 s of pytest and 86 s for the variants and ``signoff run``.
