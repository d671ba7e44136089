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
run of ``bash .ci/run`` with an empty HOME in a fresh clone of commit bd32c4b,
held to two cores with ``taskset -c 0,1`` on the development machine, where
the Python packages were already installed. The budgets are those of the
poshcells architecture, Section 7, for two cores. Items that are not built
yet have no figure.

=========================================  ==========  ==============
Item                                       Budget      Measured
=========================================  ==========  ==============
Installs (Debian tools checked)            3 min       0 s
Cell GDS and LEF build (``make``)          2 min       8 s
Characterisation, all cells                12 min      not built yet
Test block flow                            8 min       not built yet
pytest without flows                       2 min       13 s
xc range variants and ``signoff run``      18 min      37 s
Total                                      45 min      58 s
=========================================  ==========  ==============

The test stage (``make test``, 50 s) holds pytest, the drc and lvs run of the
21 size variants of pos_lsup_xc_1 and the whole ``signoff run``. In a second
fresh clone, ``make`` with a new, empty Python environment installed klayout,
numpy and pytest and built every view in 17 s on the same two cores.
