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
run of ``bash .ci/run`` with an empty HOME in a fresh clone of commit d6e6b48,
held to two cores with ``taskset -c 0,1`` on the development machine, where
the Python packages were already installed. The budgets are those of the
poshcells architecture, Section 7, for two cores. Items that are not built
yet have no figure.

=========================================  ==========  ==============
Item                                       Budget      Measured
=========================================  ==========  ==============
Installs (Debian tools checked)            3 min       0 s
Cell GDS, LEF and extraction (``make``)    2 min       16 s
Characterisation, all cells                12 min      61 s
Test block flow                            8 min       not built yet
pytest without flows                       2 min       18 s
xc range variants and ``signoff run``      18 min      48 s
Total                                      45 min      143 s
=========================================  ==========  ==============

The build stage (``make``, 77 s) holds the layout, LEF, extraction,
characterisation and Verilog steps. Characterisation covers the three cells
at all six sign-off corners, the four locked ones and the two cold ones, with
5 x 5 tables, 9 to 11 s per corner. The test stage (``make test``, 66 s)
holds pytest, the drc and lvs run of the 21 size variants of pos_lsup_xc_1
and the whole ``signoff run``.
