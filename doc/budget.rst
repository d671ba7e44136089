..
   ============================================================================
   budget.rst  CI time per stage on two cores
   ============================================================================

==========
CI budget
==========

1. Measured runs
================

The CI script prints the time of each stage. The figures below come from two
runs of ``bash .ci/run`` with an empty HOME, each in a fresh clone, held to
two cores with ``taskset -c 0,1`` on the development machine, where the
Python packages were already installed: commit 05c0ce2, the first with the
flow include, and commit c7145ef, the same flow after the review of *Design
review*, Section 9. Other work ran on the other six cores during both. The
budgets are those of the poshcells architecture, Section 7, for two cores.
The build stage holds two budget items, and the test stage holds the xc range
variants, the test block with its checks, pytest and ``signoff run``, so each
stage is set against the sum of its items. The stage times are those that the
CI script printed. The split of the test stage comes from the times at which
each step wrote its last file, and from the check times that signoff printed.

=========================================  ==========  ==============  ==============
Stage and its items                        Budget      05c0ce2         c7145ef
=========================================  ==========  ==============  ==============
Installs (Debian tools checked)            3 min       0 s             0 s
``make``: cell GDS, LEF and extraction,    14 min      350 s           369 s
characterisation of all cells
Test block flow and its checks             8 min       about 130 s     about 155 s
pytest without flows                       2 min       81 s            81 s
xc range variants and ``signoff run``      18 min      about 2490 s    about 2970 s
Test stage as the CI script printed it                 2706 s          3209 s
Total                                      45 min      3056 s          3578 s
=========================================  ==========  ==============  ==============

Both runs passed, with ``signoff run`` ending in SIGNOFF OPEN on the spec rows
of signoff/pending. Both totals stay inside the 60 minutes of CI, the second
by 22 s only, and neither inside the architecture's 45. ``signoff run`` alone
took about 2100 s and 2550 s against its 18 minutes, so that line stays open
in signoff/pending. The two runs differ mostly in the spec check, 1820 s and
2320 s on the same benches.

Characterisation covers the five cells at all six sign-off corners, the four
locked ones and the two cold ones, with 5 x 5 tables; each corner's Liberty
took 45 s to 61 s. The variants' drc and lvs ran side by side, 116 s to
122 s and 368 s to 390 s, in about 400 s. The test block flow, built through
the include at three corners with the platform's metal fill, took 106 s and
121 s including the kit's fill of its copy, and ``make block-check`` 23 s and
34 s. pytest ran 1434 and 1456 tests. In ``signoff run`` the checks that ran
beside the spec check took 376 s and 412 s (arcs), 274 s and 229 s (faults),
181 s and 192 s (logic), 85 s and 89 s (abutment) and 60 s and 68 s
(routed, now on the filled GDS).

The run of commit 2927b61, before the include, took 2154 s in all on two
cores: 248 s to build, 66 s for the test block flow and its checks, 40 s of
pytest and about 1800 s for the variants and ``signoff run``, of which the
spec check took 1390 s. A run of commit 61f987e by the review of CI time, on
an otherwise idle machine, took 3667 s, with the spec check at 2485 s. The
spec check's time therefore varies by more than the include adds, which is
about 60 s to 90 s in the test block's flow and checks (three corners, fill
and the new checks) and 24 s to 32 s in the routed check.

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
