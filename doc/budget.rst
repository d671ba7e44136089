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
run of ``bash .ci/run`` with an empty HOME in a fresh clone of commit dae4639,
held to two cores with ``taskset -c 0,1`` on the development machine. The
budgets are those of the poshcells architecture, Section 7, for two cores.
Items that are not built yet have no figure.

=========================================  ==========  ==============
Item                                       Budget      Measured
=========================================  ==========  ==============
Installs (Debian tools checked, pip)       3 min       10 s
Cell GDS and LEF build                     2 min       13 s
Characterisation, all cells                12 min      not built yet
Test block flow                            8 min       not built yet
``signoff run``, whole                     18 min      about 48 s
pytest without flows                       2 min       16 s
Total                                      45 min      87 s
=========================================  ==========  ==============

The signoff checks ran in parallel within the 48 s. The longest were
abutment (46 s), logic at six corners (37 s) and drc (28 s).
