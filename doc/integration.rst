..
   ============================================================================
   integration.rst  poshcells in a design of OpenROAD-flow-scripts
   ============================================================================

==========================
Using poshcells in a block
==========================

1. Design
=========

A block of OpenROAD-flow-scripts on the ihp-sg13g2 platform takes the library
through one line at the end of its ``config.mk``::

    include /path/to/poshcells/flow/poshcells.mk

The included file adds the library's LEF, GDS and Liberty views to the flow,
makes the double-height rows of the ``PosSiteDH`` site, and sets the flow's
hooks for the tracks, the power grid with its VDDH straps, the double-height
rows cut clear of the straps, the dont_touch marks on 3.3 V nets, the
double-height fillers and the power-grid check. It also gives the flow's make
the targets that check a finished run. Nothing is copied into the design's
folder.

The views are taken from the library's folder. The LEF and Liberty files are
committed in ``lef/`` and ``lib/``. The GDS is written by ``make layout`` in
the library's folder, which builds the layout and LEF of every cell without
characterisation (``build/gds/``). A design that only needs these views runs
nothing else.

The shifters are instantiated in the design's Verilog, and every poshcells
cell is marked dont_use, so synthesis and repair never pick one. The block
must be floorplanned with ``DIE_AREA`` and ``CORE_AREA`` or with
``CORE_UTILIZATION``, because the flow passes ``ADDITIONAL_SITES`` to the
floorplan only then.

2. Settings
===========

The design sets the following variables before the include line. Only
``POSHCELLS_PORTS`` is required.

.. list-table::
   :header-rows: 1
   :widths: 30 26 44

   * - Variable
     - Default
     - Meaning
   * - ``POSHCELLS_PORTS``
     - none
     - file giving the supply, VDD or VDDH, of every port, one ``name
       supply`` pair a line (a bus by its name)
   * - ``POSHCELLS``
     - every cell of the library
     - cells whose views are loaded; pos_tap_dh and pos_fill_dh are always
       added
   * - ``POSHCELLS_STRAP_PITCH``
     - 60.0
     - pitch of the TopMetal1 and TopMetal2 VDD/VSS straps, um
   * - ``POSHCELLS_STRAP_OFFSET``
     - 15.0
     - centre of the first VDD strap from the core's lower left corner, um
   * - ``POSHCELLS_STRAP_WIDTH``
     - 2.2
     - strap width, um
   * - ``POSHCELLS_PENDING``
     - none
     - open-items file whose ``plan:density:RULE`` rows mark density rules
       left open
   * - ``POSHCELLS_LEF_DIR``
     - ``lef/``
     - LEF views
   * - ``POSHCELLS_LIB_DIR``
     - ``lib/``
     - Liberty views
   * - ``POSHCELLS_GDS_DIR``
     - ``build/gds/``
     - GDS views
   * - ``POSHCELLS_TYP_LIB``, ``_SLOW_LIB``, ``_FAST_LIB``
     - typ_1p20V_3p30V_25C, slow_1p08V_3p00V_125C, fast_1p32V_3p60V_m40C
     - Liberty of the flow's typ, slow and fast corners

The included file stops the flow with a message when a listed cell is not in
the library, when the port file or a view is missing, and when the design has
set one of the hooks below itself before the include. It cannot see a line
after the include, so the include must come last. A design that needs its own
hook sources the library's script from it.

The flow variables set by the included file are listed in the following
table. The ``ADDITIONAL_*`` and ``DONT_USE_CELLS`` lists are appended to,
the others are set.

======================  ==================================================
Variable                Value
======================  ==================================================
``ADDITIONAL_LEFS``     the site LEF first, then the cells' LEF
``ADDITIONAL_GDS``      the cells' GDS
``ADDITIONAL_*_LIBS``   the Liberty of the typ, slow and fast corners
``DONT_USE_CELLS``      every poshcells cell loaded
``ADDITIONAL_SITES``    ``PosSiteDH``
``MAKE_TRACKS``         ``flow/tracks.tcl``, tracks at the technology LEF
                        pitches (Metal1 y 0.42 um, Metal2 x 0.48 um)
``PDN_TCL``             ``flow/pdn.tcl``
``POST_PDN_TCL``        ``flow/dh_rows.tcl``
``PRE_FLOORPLAN_TCL``   ``flow/dont_touch.tcl``
``PRE_FILLCELL_TCL``    ``flow/dh_fill.tcl``
``POST_FILLCELL_TCL``   ``flow/power_check.tcl``
``DONT_BUFFER_PORTS``   1
======================  ==================================================

The flow's own ``USE_FILL = 1`` adds the platform's metal fill, and
``CORNERS = typ slow fast`` makes the flow time and repair the block at the
three corners for which both the kit and the library have Liberty files. The
test block sets both.

3. Floorplan rules
==================

The power grid script and the row script check the floorplan and stop the
flow with a message when a rule below is broken.

- The core's lower left corner lies on the track grid, x on 0.48 um and y on
  0.42 um, and the core width is a whole number of 0.48 um sites.
- Double-height rows are made on every second pair of kit rows from the
  core's bottom edge, each with VSS at both edges and VDD in the middle. A
  core height of k times 7.56 um gives k double-height rows; an odd kit row
  at the top stays single-height.
- Follow-pin rails come from the kit rows only. The double-height rows are
  set aside while the grid is built and put back afterwards.
- The VDD and VSS straps alternate at half the pitch on TopMetal1 and
  TopMetal2. Their width must meet both layers' width (2.0 um on TopMetal2)
  and leave both layers' space (2.0 um) between them, and the pitch and
  width must be multiples of 0.01 um and the offset of 0.005 um.
- VDDH runs on the cells' Metal3 lines at y = 2.94 and 4.62 um of every row
  pair and on Metal4 straps 1.0 um wide at 1.0 um inside both core edges and
  at every half pitch between, so the half pitch must not exceed 100 um.
  Each VDDH strap must stand clear of every TopMetal1 strap by half the
  strap width plus 3.5 um (4.6 um with the default width). The pitch must
  therefore be at least twice the strap width plus 16 um (20.4 um), and the
  offset must lie between 1.0 um plus that clearance and half the pitch less
  it (5.6 to 25.4 um with the defaults).
- The core must hold a VDD and a VSS strap both ways, so its width and
  height must each be at least the offset plus half the pitch plus the strap
  width (47.2 um with the defaults).
- The VDDH strap at the right core edge must also clear the straps, so the
  core width must keep that edge away from them. With the default straps a
  core width W passes when the remainder of W divided by 30 um is 20.6 um or
  more, or 11.4 um or less.
- A double-height row leaves out every site under a TopMetal1 strap and one
  site on each side, because the strap's via stack lands Metal2 to Metal4
  pads on the VDD rail, where the shifters run Metal2. Kit cells may use
  those sites. A strap must not come within a tap's width of a row end.
- Every double-height row gets a pos_tap_dh at both ends. The free spans of
  the double-height rows get pos_fill_dh before the flow's filler step, and
  the odd sites left take the design's ``FILL_CELLS``.

The 3.3 V ports must be driven by a level-up shifter's X directly. Before the
floorplan step every poshcells instance and every net with a VDDH-domain pin
or port is marked dont_touch, so that no step puts a kit cell on it.

4. Checks of a finished run
===========================

After the flow, the checks of the following table run from the flow's make
with the design's configuration, all at once as ``poshcells-check`` or one
by one. Each fails when it finds a fault, and the domain check runs at
every corner before it fails.

=====================  ====================================================
Target                 Check
=====================  ====================================================
``poshcells-route``    zero global-route overflow and zero detailed-route
                       violations in the flow's logs and reports
``poshcells-grid``     ``check_power_grid`` on VDD, VSS and VDDH of the final
                       database
``poshcells-antenna``  ``check_antennas`` on the final database
``poshcells-timing``   setup and hold slack not negative at every corner of
                       ``CORNERS`` (or the single corner of ``LIB_FILES``),
                       with the final SDC and SPEF
``poshcells-domain``   no net joins pins of two supply domains except at a
                       shifter input of the matching kind or at a port of
                       that domain, with the Liberty files of every corner
                       of ``CORNERS`` (or with ``LIB_FILES``)
``poshcells-fill``     the kit's Activ, GatPoly, Metal and TopMetal fill
                       added to a copy of the final GDS,
                       ``6_final_filled.gds``
``poshcells-decks``    the kit's density and antenna decks on that copy
=====================  ====================================================

From the library's folder the same checks run as::

    make block-check BLOCK_CONFIG=/path/config.mk BLOCK_WORK=/path/work

where ``BLOCK_WORK`` is the flow's ``WORK_HOME`` and ``BLOCK_PORTS`` may
name another port file. Without them ``make block-check`` checks the test
block.

The density rules of the kit are written for a whole chip. A block alone
seldom meets the global ones, because its fill stops at its edge, and the
window rules take 800 x 800 um windows wholly inside the die, so on a smaller
block the deck checks no window and they stay undecided. Without a pending
file every such rule fails the check. A rule that the block cannot meet may
be listed in the file named by ``POSHCELLS_PENDING`` as a row
``plan:density:RULE`` with its reason, and the check then reports it as
open. The row of a global rule must state the measured density as ``LAYER
NN.NN %``, and the check fails when the deck measures another figure; a
listed rule that passes fails too, so the list cannot go stale.

5. Worked example
=================

The test block ``readout_slice`` (*Test block*) is built through the include.
Its ``config.mk`` holds only its own design lines:

.. code-block:: make

    export DESIGN_NAME     = readout_slice
    export DESIGN_NICKNAME = readout_slice
    export PLATFORM        = ihp-sg13g2

    export VERILOG_FILES = $(BLOCK_DIR)readout_slice.v
    export SDC_FILE      = $(BLOCK_DIR)readout_slice.sdc

    export DIE_AREA        = 0 0 79.2 83.16
    export CORE_AREA       = 9.6 11.34 69.6 71.82
    export IO_CONSTRAINTS  = $(BLOCK_DIR)io.tcl
    export PLACE_DENSITY   = 0.60
    export FILL_CELLS      = pos_fill_dh sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8

    export CORNERS  = typ slow fast
    export USE_FILL = 1

    POSHCELLS_PORTS   = $(BLOCK_DIR)port_domains
    POSHCELLS_PENDING = $(PROJECT_DIR)/signoff/pending
    include $(PROJECT_DIR)/flow/poshcells.mk

The core corner (9.60, 11.34) um lies on the track grid and on a row pair
boundary, the core is 125 sites by 16 kit rows, so eight double-height rows
are made, and its width of 60 um keeps both core edges 14 um from the nearest
default strap. Its port file reads:

.. code-block:: text

    clk            VDD
    rst_n          VDD
    enable         VDD
    carry          VDD
    code_hv        VDDH
    sample_hv_n    VDDH
    reset_hv_n     VDDH
    select_hv_n    VDDH
