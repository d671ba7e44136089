..
   ============================================================================
   block.rst  routed test block with the shifters beside kit cells
   ============================================================================

==========
Test block
==========

1. Design
=========

The test block ``readout_slice`` is a small read-out slice of a pixel
column. An 8-bit counter of kit cells, with enable and asynchronous reset,
drives registered codes, strobes and selects, and every 3.3 V output leaves
the block through a poshcells level-up shifter. The shifters are instantiated
in the Verilog and kept through synthesis. Strobes that must stay idle while
VDD is off use the pu cells, which power up with X high.

The ports are listed in the following table.

====================  =========  ======  =============================================
Port                  Direction  Supply  Driven by or driving
====================  =========  ======  =============================================
``clk``               input      VDD     17 sg13g2_dfrbpq_1 through the clock tree
``rst_n``             input      VDD     asynchronous reset of every flip-flop
``enable``            input      VDD     counter enable and strobe gating
``code_hv[3:0]``      output     VDDH    four pos_lsup_xc_1 (counter bits 7 to 4)
``sample_hv_n``       output     VDDH    pos_lsup_pu_1, low while the low nibble is 15
``reset_hv_n``        output     VDDH    pos_lsup_pu_1, low while the count is 0
``select_hv_n[1:0]``  output     VDDH    two pos_lsup_pu_2, one-hot low on bit 7
``carry``             output     VDD     kit flip-flop, count 255 with enable
====================  =========  ======  =============================================

The clock period is 20 ns, and inputs and outputs are given 20% of it. The
block is built through the library's flow include, as a user's design would
be (*Using poshcells in a block*), and its ``config.mk`` holds only its own
design lines. The flow times and repairs the block at three corners, each
with the kit's standard-cell Liberty and the library's own at the same
process, voltage and temperature, listed in the following table. The kit has
no standard-cell Liberty at the two cold corners of the library.

======  ================================  ================================
Corner  Kit Liberty                       poshcells Liberty
======  ================================  ================================
typ     sg13g2_stdcell_typ_1p20V_25C      typ_1p20V_3p30V_25C
slow    sg13g2_stdcell_slow_1p08V_125C    slow_1p08V_3p00V_125C
fast    sg13g2_stdcell_fast_1p32V_m40C    fast_1p32V_3p60V_m40C
======  ================================  ================================

2. Floorplan
============

The die is 79.20 x 83.16 um and the core runs from (9.60, 11.34) to (69.60,
71.82) um, 125 sites by 16 kit rows. Both corners lie on the routing grid,
and the core starts on a row pair boundary, so ``initialize_floorplan
-additional_sites PosSiteDH`` makes eight double-height rows on the even row
pairs, each with VSS at both edges, in R0 and MX alternately.

The library's track file sets Metal1 to Metal5 at the technology LEF
pitches, so that every shifter pin has the access points counted in
*Pin access*, Section 2. The two top metals keep the platform's tracks, as no
signal is routed on them.

=========  =========  =========  ======
Layer      Direction  Pitch um   Offset
=========  =========  =========  ======
Metal1     H          0.42       0
Metal2     V          0.48       0
Metal3     H          0.42       0
Metal4     V          0.48       0
Metal5     H          0.42       0
=========  =========  =========  ======

The 3.3 V outputs are pinned to the right edge and the 1.2 V ports to the
left, so global placement gathers the shifters beside their pins.

3. Power grid
=============

The library's PDN script builds the grid of the following table. Offsets
are from the core's lower left corner to the centre line of the first
stripe. The TopMetal1 and TopMetal2 pitch, offset and width are the
include's defaults (``POSHCELLS_STRAP_PITCH``, ``_OFFSET`` and ``_WIDTH``),
which the script checks against both layers' width and space rules.

=========  =====  ========  ========  =========  =====================================
Layer      Net    Width um  Pitch um  Offset um  Use
=========  =====  ========  ========  =========  =====================================
Metal1     VDD,   0.44      row       row        follow-pin rails of the CoreSite rows
           VSS
Metal3     VDDH   0.20      7.56      2.94       lower VDDH line of every row pair
Metal3     VDDH   0.20      7.56      4.62       upper VDDH line of every row pair
Metal4     VDDH   1.00      30.0      1.0        straps joining the VDDH lines at
                                                 both core edges and midway between
                                                 the TopMetal1 straps, pins at the
                                                 top and bottom die edges
TopMetal1  VDD,   2.20      60.0      15.0,      straps, with a via stack to every
           VSS                        45.0       Metal1 rail they cross
TopMetal2  VDD,   2.20      60.0      15.0,      stripes, pins at the left and
           VSS                        45.0       right die edges
=========  =====  ========  ========  =========  =====================================

Follow-pin rails are drawn per row, and a PosSiteDH row has VSS at both
edges, so rails drawn from it would put VDD on a VSS line. The PDN script
therefore sets the double-height rows aside while pdngen runs, so that the
rails come from the CoreSite rows only, and puts them back afterwards.

The via stack from a Metal1 rail to a TopMetal1 strap lands Metal2, Metal3 and
Metal4 pads on the rail. The pu cells run Metal2 across their VDD rail and
pos_lsup_xc_1 has Metal2 within 0.15 um of it, so a shifter under a strap
would be shorted or too close. The double-height rows are therefore put back
in pieces that leave out every site under a TopMetal1 strap and one site on
each side. Kit cells may still be placed there. This costs 16 sites of every
125 in each double-height row of this block. Any later cell that crosses the
VDD rail in Metal2 needs the same keep-out, and so would a single-height cell
with Metal2 near a rail.

The Metal4 VDDH straps lie at both core edges and midway between the
TopMetal1 straps, so they keep clear of every stack at any core width, and the
centre track of each row pair stays free for the Metal3 pads of the VDD
stacks. pdngen leaves out a strap where another net's shape is in the way
without an error, so the row script fails unless each of VDD and VSS has a
TopMetal1 strap within every strap pitch of the core's width. The PDN script
also fails when the core's lower left corner is off the track grid, when a
strap setting or the core's size leaves no room for the VDDH straps or for a
strap pair (*Using poshcells in a block*, Section 3), or when a core edge
would put a VDDH strap next to a TopMetal1 strap, and the row script when a
strap comes within a tap's width of a row end.

The flow runs ``check_power_grid`` on VDD, VSS and VDDH after the fillers are
placed, so every rail and every supply pin of every cell is checked, and a
failure stops the flow. ``make block-check`` runs it again on the final
database.

4. Taps and fillers
===================

Every double-height row has a pos_tap_dh at each end, placed fixed before
global placement. A tap at each cut beside a strap was tried too, and left
detailed placement unable to place one flip-flop, so taps stand at the row
ends only. Every cell ties its own wells, so no tap is needed for latch-up.

The flow's filler step fills one row at a time and cannot place a two-row
filler. Before it runs, the library's fill script puts pos_fill_dh into every
span of a double-height row where both kit rows are free, two sites at a
time. The odd site left over, and every other gap, takes the kit's fillers and
decaps in each kit row. A gap of one site in a double-height row is therefore
filled by sg13g2_fill_1 in both kit rows, beside whichever poshcells cell
bounds it; signoff's abutment check covers sg13g2_fill_1 beside every
library cell.

5. Supply domains
=================

The flow must not put a 1.2 V kit cell on a 3.3 V net, and neither DRC nor
LVS of the routed block would see one. The block sets ``DONT_BUFFER_PORTS =
1``, and before the floorplan step it marks every poshcells instance
dont_touch, and every net with a pin or port in the VDDH domain, which the
domain check lists from the synthesised netlist and the Liberty files. The
supplies are joined before that, because global connection skips a dont_touch
instance.

The domain check reads the final netlist once with the Liberty files of
each corner that the flow times (typical, slow and fast) and fails when a net joins pins of two supply domains, except at a
level-shifter input of the matching kind or at a port of that domain. The
ports' domains are listed in the block's port file, which its
``config.mk`` names as ``POSHCELLS_PORTS``. The planted fault
block_buffer_on_vddh puts an sg13g2_buf_1 between the shifter u_code0 and the
port ``code_hv[0]``, and the domain check must fail on the netlist that the
flow then writes.

6. Fill, density and antennas
=============================

The flow's ``USE_FILL = 1`` adds the platform's metal fill to the routed
database (Metal1 to TopMetal2, from the platform's fill rules). ``make
block-check`` then writes a copy of the final GDS, ``6_final_filled.gds``,
with the kit's own fill added by its three fill macros (Activ and GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2). The kit's macros fill only
inside a seal ring, so a temporary EdgeSeal ring is drawn around the die
shape for them and removed afterwards. signoff's routed check judges this
filled copy, so its DRC and LVS see every fill shape.

On the filled copy the project runs two decks of the kit with KLayout, the
density deck and the antenna deck, reads their report databases and logs,
and fails on any violation. A density rule that the block cannot meet stands
in signoff/pending as a ``plan:density:RULE`` row with its figure, and is
then reported as open; a listed rule that passes fails the check. The
antenna deck has no such list. OpenROAD's ``check_antennas`` also runs on
the final database, with the antenna ratios of the technology LEF, and fails
on any violating net.

The global density rules are a chip's. The block's fill stops at its own
79.20 x 83.16 um die, and the standard-cell rows leave little room for
Activ and GatPoly fill, so eight global minimums are not met (Section 9).
The window rules (AFil.g2 and g3, MnFil.h and k) take 800 x 800 um windows
that lie wholly inside the die, so the deck checks no window on this block
and those rules are listed as not decided.

7. Timing
=========

``make block-check`` reads the final database, SDC and SPEF into OpenROAD
with the Liberty of each of the three corners, prints the worst setup and
hold slack of each, and fails when a slack is negative, a corner is missing
or a corner has no constrained path.

8. Rules of the kit's deck
==========================

The kit's DRC is run on the filled GDS of the block by the checks of the
following table. Together they run every rule that the kit's own
``run_drc.py`` runs with all its tables and ``--antenna``. In a one-off run
of that script on the same filled GDS at commit 05c0ce2 (80 s on four
parts), its report databases declared 908 rule categories. signoff's routed
check declared 862 of them, all but the 46 of the density and antenna decks,
which the project's decks check runs. That run found no violation but those
of the eight global density rules of Section 9.

========================================  =====================  ============================================
Deck                                      Run by                 Rules
========================================  =====================  ============================================
``ihp-sg13g2.drc``, FEOL, deep            signoff routed         front-end rules, without off-grid, angle,
                                                                 pin and forbidden-layer rules
``ihp-sg13g2.drc``, BEOL, flat            signoff routed         back-end rules with off-grid, angle, pin
                                                                 and forbidden-layer rules
``sg13g2_maximal.drc``                    signoff routed         the kit's extra rules
``density.drc``                           ``make block-check``   global and window densities, metal slits
``antenna.drc``                           ``make block-check``   Ant.a to Ant.i on every metal and via
OpenROAD ``check_antennas``               ``make block-check``   technology LEF antenna ratios, on the
                                                                 final database
========================================  =====================  ============================================

No rule of the kit's deck is left out. The recommended rules run too (signoff
sets ``no_recommended=false``). The kit's precheck mode, a subset for tape-out
submission, is not run apart.

9. Results
==========

The figures below come from ``make block``, ``make block-check`` and
``signoff run`` in the two-core CI run of commit 05c0ce2 (*CI budget*,
Section 1), the first built through the include. A run of ``make block-check``
at commit 934206b, after the review of *Design review*, Section 9, gave the
same figures.

The placed block holds the instances listed in the following table, the same
as before the include.

==================================  =====
Cells                               Count
==================================  =====
pos_lsup_xc_1                       4
pos_lsup_pu_1                       2
pos_lsup_pu_2                       2
pos_tap_dh                          16
pos_fill_dh                         131
Kit logic (17 sg13g2_dfrbpq_1)      52
Kit fillers and decaps              105
Total                               312
==================================  =====

Global placement put the eight shifters in one column beside the output pins
(x = 56.64 um), one in each double-height row, in R0 and MX, so seven
shifter junctions are stacked one above the other. The taps stand in two
columns at the row ends.

The checks of ``make block-check`` gave the figures of the following table.
The stacking count agrees with the placement read from the final DEF: one
shifter in each of the eight double-height rows, all at x = 56.64 um, makes
seven junctions. The domain check's 60 nets agree with the 60 nets that the
global router reports as routed.

==========================================  =======================================
Check                                       Result
==========================================  =======================================
Global-route overflow, every layer          0
Detailed-route violations, last iteration   0 (16, 1 and 4 in earlier iterations)
``check_power_grid`` VDD, VSS, VDDH          every shape connected
``check_antennas``                          no violation on 63 nets
Kit antenna deck, filled GDS                no violation
Domain check                                60 nets, 8 at level-shifter inputs,
                                            12 port bits, no fault
Shifter junctions, one above the other      7
==========================================  =======================================

The worst slack at each corner, over 46 timing end points, is given in the
following table. The flow's own final report gives the same worst setup
slack (13.7626 ns, slow) and worst hold slack (0.0650 ns, fast) to its
printed digits.

======  =============  ============
Corner  Setup, ns      Hold, ns
======  =============  ============
typ     14.638         0.153
slow    13.763         0.309
fast    15.082         0.065
======  =============  ============

The kit's fill macros added 51 Activ and 51 GatPoly squares and 837 metal
squares (Metal1 199, Metal2 229, Metal3 113, Metal4 148, Metal5 132,
TopMetal1 10, TopMetal2 6) beside the platform's metal fill. The density
deck measured the filled GDS over the 6586.27 um2 die as listed in the
following table. Eight global minimums are not met and stand open in
signoff/pending with these figures, and the twelve window rules stand open
as not decided. The Activ and Metal1 figures were recomputed from the
filled GDS with klayout.db (merged drawn and fill area over the die area)
and agreed to every digit the deck prints.

=========  =========  =====  =====  ==========
Layer      Density %  Min %  Max %  Rule
=========  =========  =====  =====  ==========
Activ      23.91      35     55     AFil.g open
GatPoly    14.20      15            GFil.g open
Metal1     29.21      35     60     M1.j open
Metal2     27.98      35     60     M2.j open
Metal3     22.18      35     60     M3.j open
Metal4     31.68      35     60     M4.j open
Metal5     37.77      35     60     met
TopMetal1  23.61      25     70     TM1.c open
TopMetal2  21.99      25     70     TM2.c open
LBE        0.00              20     met
=========  =========  =====  =====  ==========

The flow's steps took 56 s in all on two cores in that run, against the 8
minutes that the architecture's budget gives the test block flow, and the
decks 12 s of the checks. All the checks of ``poshcells-check`` took 18 s
held to two cores (``taskset -c 2,3``) at commit 934206b, of which the fill
took 5 s and the decks 9.5 s.

With the fault block_buffer_on_vddh applied, the flow keeps the buffer, and
the domain check fails on both of its nets: ``code_hv0_raw`` joins the
buffer's 1.2 V input to the shifter's VDDH output, and ``code_hv[0]`` joins
the 3.3 V port to the buffer's 1.2 V output.
