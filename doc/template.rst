..
   ============================================================================
   template.rst  double-height template and the shifters' floorplans
   ============================================================================

======================
Double-height template
======================

1. Site and outline
===================

A poshcells double-height cell fills one pair of the kit's 3.78 um rows that
starts on an even row, and it reads VSS, VDD and VSS from bottom to top. The
cells are placed on the site PosSiteDH, which lef/poshcells_site.lef declares.

Every kit rule value in this document is read from the kit's DRC rule values
by poshcells/tech.py when a cell is built. No generator retypes one.

The site and the cell outline are listed below.

===========  ===================================  ==========================================
Item         Value                                Reason
===========  ===================================  ==========================================
Site         PosSiteDH, CLASS CORE, SYMMETRY X Y  Cells are placed in R0 and MX like the
                                                  kit's cells
Site size    0.48 x 7.56 um                       Kit site width by two kit rows
Cell height  7.56 um                              2 x 3.78 um
Cell width   n x 0.48 um                          Kit site grid
===========  ===================================  ==========================================

2. Rails and ties
=================

The rails and their ties copy the kit's rows, so a kit cell abuts on either
side and a kit row shares the rail above or below. The rails and ties are
listed below.

==============  ==========================================  ==========================================
Item            Value                                       Reason
==============  ==========================================  ==========================================
VSS rails       Metal1, 0.44 um wide, centred on y = 0      Width and layer of the kit's rails
                and y = 7.56, full width
VDD rail        Metal1, 0.44 um wide, centred on            Shared with the kit rows above and below
                y = 3.78, full width
Substrate ties  P+ Activ under both VSS rails, full width   LU.b, 20 um from N+ Activ to a substrate
                                                            tie
Well ties       N+ Activ under the VDD rail, only inside    LU.a, 20 um from P+ Activ to an NWell tie.
                a VDD NWell                                 A VDD tie over the VDDH NWell would short
                                                            VDD to VDDH.
Tie contacts    Cont on the 0.48 um site pitch              Cnt.a (0.16 um), kept inside the tie Activ
                                                            by Cnt.c (0.07 um)
==============  ==========================================  ==========================================

3. Wells and thick oxide
========================

The kit's cells draw NWell from y = 1.75 to 5.81 um in a row pair and let it
overhang their side edges by 0.24 um. The template keeps such a neighbour
clean with the spacings below.

=========================  =================================  ==========================================
Item                       Value                              Reason
=========================  =================================  ==========================================
VDD NWell band             y = 1.75 to 5.81 um, 0.24 um past  NW.b (0.62 um, same net). The band merges
                           an edge that carries one           with a kit neighbour's. An edge may also
                                                              carry no NWell.
VDDH NWell to side edges   2.04 um or more                    NW.b1 (1.80 um, different nets) plus the
                                                              0.24 um overhang of a kit neighbour
VDDH NWell to VDD NWell    1.80 um or more                    NW.b1 (1.80 um)
ThickGateOx to every edge  0.43 um or more, top and bottom    TGO.e (0.86 um). Two poshcells cells side
                           too (y = 0.43 to 7.13)             by side or stacked keep 0.86 um.
ThickGateOx to thin-oxide  0.27 um or more, rail ties         TGO.b (0.27 um)
Activ                      included
ThickGateOx edge           Crossed by no Activ                TGO.a (0.27 um) and TGO.c (0.34 um). The
                                                              rail ties stay thin-oxide.
=========================  =================================  ==========================================

4. VDDH lines
=============

VDDH runs on two Metal3 lines across the whole cell. A flip about the x axis
swaps the two, so R0 and MX placements of any mix of cells keep two continuous
VDDH lines along a row pair. The centre track is left free for the block's VDD
via stacks, whose Metal3 pad sits on the VDD rail (y = 3.56 to 4.00 um). Cells
that do not use VDDH carry the lines as a feed-through VDDH pin. The lines are
listed below.

============  ======================================  ==========================================
Item          Value                                   Reason
============  ======================================  ==========================================
Layer, width  Metal3, 0.20 um, full cell width        M3.a (0.20 um)
Tracks        y = 2.94 and 4.62 um (3.78 -/+ 0.84)    A mirror pair about the VDD rail, on the
                                                      0.42 um track grid
Centre track  y = 3.78 um, left free                  Room for the VDD via stacks. The 0.52 um
                                                      gap to a VDDH line exceeds M3.b (0.21 um).
Labels        VDDH on each line                       Each line is a separate piece of the net
============  ======================================  ==========================================

5. Thick-oxide device bands
===========================

The core places sg13_hv_nmos in the two outer bands and the VDDH-sourced
sg13_hv_pmos in two rows of the VDDH NWell next to the VDD rail. The bands are
listed below.

=================  ==================================  ==========================================
Item               Value                               Reason
=================  ==================================  ==========================================
HV NMOS Activ      y = 0.77 to 1.77 um and             TGO.c (0.34 um) from the ThickGateOx edge
                   5.79 to 6.79 um                     at 0.43 um, 1.00 um fingers by default
HV PMOS rows       y = 3.01 to 3.31 um and             A mirror pair about y = 3.78 in the VDDH
                   4.25 to 4.55 um                     NWell
Metal1 near rail   0.22 um or more from the VDD rail   M1.e (0.22 um beside a wide line over a
                                                       1.0 um run)
=================  ==================================  ==========================================

6. Pin access
=============

An access point of a signal pin is a Via1 position on a crossing of the
Metal2 and Metal1 track grids whose cut and Metal1 enclosure lie inside the
pin's Metal1. The grid and the access point are listed below.

=========================  ======================================  ==========================================
Item                       Value                                   Reason
=========================  ======================================  ==========================================
Metal2 tracks              x = 0.48 k um, vertical                 Technology LEF pitch and offset, on which
                                                                   the kit's pins sit
Metal1 and Metal3 tracks   y = 0.42 j um, horizontal               Technology LEF pitch, 7.56 = 18 x 0.42
Via1 cut                   0.19 um                                 V1.a (0.19 um)
Metal1 enclosure of Via1   0.01 um on two opposite sides, 0.05 um  V1.c (0.01 um) and V1.c1 (0.05 um
                           on the other two                        endcap)
Signal pin                 Metal1 covering two access points or    Routability
                           more
=========================  ======================================  ==========================================

7. Taps and fillers
===================

Every cell ties its own wells, as the kit's cells do, and no row relies on a
separate tap cell. pos_tap_dh and pos_fill_dh hold the frame only, which is
the rails with their ties, a VDD NWell band across the whole width and the two
VDDH lines. The two cells are listed below.

===========  ================  ==============================================
Cell         Width             Use
===========  ================  ==============================================
pos_tap_dh   2 sites, 0.96 um  Row end, and the cell that signoff places
                               between the cells it checks
pos_fill_dh  2 sites, 0.96 um  Filler
===========  ================  ==============================================

The generator of pos_fill_dh refuses a one-site filler. Placed alone between
kit cells, each of its VDDH Metal3 pieces would cover 0.48 x 0.20 = 0.096 um2,
under the Metal3 least area M3.d (0.144 um2).

8. Split nets
=============

VSS (the two rails) and VDDH (the two Metal3 lines) are each drawn in two
pieces. Every piece carries its own label, and the signoff configuration lists
VSS and VDDH as joined nets.

9. pos_lsup_xc_1 floorplan
==========================

pos_lsup_xc_1 is drawn by poshcells/cells/xc.py as a thin-oxide left strip
beside a thick-oxide core. It is 19 sites wide (9.12 um), a footprint of
68.95 um2. The VDD NWell band overhangs the left edge only, and the right edge
carries no NWell. The width is set by the chain of spacings from the left
edge: the input inverter's PMOS ends 0.82 um from the edge, its VDD NWell
0.31 um further (NW.c), the VDDH NWell 1.80 um beyond that (NW.b1), and the
VDDH NWell ends 2.04 um before the right edge. The input inverter's gates
therefore run along x, so the VDD NWell ends 1.13 um from the edge, against
1.225 um for the least inverter with its gate along y. That 0.095 um brings
the cell from 20 sites to 19. Device names follow *pos_lsup_xc_1 device sizing*,
Section 1. The placement of each part is listed below.

================  ==============================================================
Part              Placement
================  ==============================================================
Input inverter    Left strip, gates along x, MN0 next to the lower VSS rail and
                  MP0 in the VDD NWell below the VDD rail. Activ starts 0.27 um
                  from the edge, so the gate endcaps keep half of Gat.b from it.
A                 Metal1 pin at x = 0.96 um with access points at y = 1.26 and
                  1.68 um, on the poly connector of the two gates. A runs on poly
                  from the connector to the gates of MN1, the pull-down on A.
A_N               From the inverter drains to a poly column that passes under
                  the VDD rail to the gates of MN2, the upper pull-down
MP1, MP2          Cross-coupled pair, MP1 in the lower and MP2 in the upper PMOS
                  row. Each gate crosses the rail in poly to a contact beside
                  the other device's drain.
MP3               Output pull-up from y = 3.47 to 4.55 um, under the VDD rail,
                  sharing MP2's source. Its source and drain are contacted in the
                  upper PMOS row and its gate contact just below its Activ, with
                  Metal1 kept 0.22 um or more from the rail.
MN1               Lower HV NMOS band, three fingers, its first drain below MP1's
                  drain
MN2, MN3          Upper HV NMOS band. MN3 takes its gate from the same poly
                  column as MP3.
X                 Metal1 pin at x = 6.24 um, the Metal2 track nearest the output
                  drains, with five access points. The drain strap is widened
                  to the track for any pull-up length.
VDDH              Via stacks from MP1's source, the shared MP2 and MP3 source
                  and the VDDH NWell tie up to the two Metal3 lines
================  ==============================================================

signoff's area row measures the bounding box of every drawn layer, which
for pos_lsup_xc_1 adds the 0.24 um NWell and 0.07 um pSD overhangs and the
rails' 0.22 um past the top and bottom edges. It reads 75.44 um2 (9.43 x
8.00 um) against the 75.6 um2 bound, while the footprint that its figures
line prints is 68.95 um2. One more site would add 3.84 um2 and miss the
bound. The drawn width needs 9.06 um of the 9.12 um, which leaves room to
lengthen MP1 and MP2 by 0.03 um each and no more.

10. pos_lsup_pu_1 and pos_lsup_pu_2 floorplan
=============================================

The pu cells are drawn by poshcells/cells/pu.py with the input stage of
pos_lsup_xc_1 (poshcells/cells/stage.py) in the same left strip, with its
PMOS 0.40 um wide instead of 0.55 um, which moves the VDDH NWell 0.15 um
to the left. pos_lsup_pu_1 is 21 sites wide (10.08 um, 76.20 um2) and
pos_lsup_pu_2 is 22 sites (10.56 um, 79.83 um2). signoff's area row takes
the bounding box of every drawn layer, 10.39 um by 8.00 um (83.12 um2)
against 83.2 um2 for pos_lsup_pu_1 and 86.96 um2 against 90.8 um2 for
pos_lsup_pu_2, so pos_lsup_pu_1 has no site to spare. Both
pull-downs are five 0.6 um fingers, so each NMOS band is 0.6 um tall and the
VDDH NWell spans y = 1.99 to 5.57 um, with PMOS Activ from 2.61 to 4.95 um.
Device names follow the cells' schematics. The placement of each part is
listed below.

================  ==============================================================
Part              Placement
================  ==============================================================
MN1, MN4          Lower band, one stack of six fingers from x = 1.75 um. The
                  first five gates are MN1 on A, the sixth is MN4 on N2, and
                  the last drain column is shared.
MN2, MN5          Upper band, the same stack with A_N and N1
MN3               Upper band, right of the stack
Lower PMOS row    N1, MP4 (A), S1, MP1 (N2), VDDH, 0.30 um tall (0.40 um in
                  pos_lsup_pu_2), starting where MP1 comes under MP2
Upper PMOS row    VDDH, MP7 (gate on VDDH), N2, MP5 (A_N), S2, MP2 (N1),
                  VDDH, MP3 (N1), X, from the NWell's inner edge. MP7 and
                  MP3 hang down from the row to their widths, and MP7's gate
                  is tied by a poly pad above the row to its VDDH column.
MP6               A column of Activ from the lower row's VDDH up to the upper
                  row's VDDH, under a horizontal gate on N2 that runs beneath
                  the VDD rail and joins MP1's gate run. Its source and drain
                  are both VDDH.
A, A_N            Poly bars above the lower band and below the upper band, as
                  in pos_lsup_xc_1, running on to MP4's and MP5's gates
N1, N2            Each joins its pull-down drains in Metal1 and reaches the
                  gates on the other side of the VDD rail by a Metal2 run from
                  a contact on a poly bar (N2 below the lower row, N1 above
                  the upper row)
X                 Metal1 pin on the Metal2 track nearest MP3's drain (x =
                  7.20 um in pos_lsup_pu_1, 7.68 um in pos_lsup_pu_2), with
                  three access points, joined to MN3's drains
                  below the upper band
VDDH              Via stacks from each row's VDDH contact, MP7's VDDH column,
                  MP3's outer source and the NWell tie, which sits at the
                  NWell's inner edge before the lower row
================  ==============================================================

11. Source of the figures
=========================

The geometry in this document is that of the GDS and LEF written by ``make``.
In ``signoff run signoff/poshcells.toml`` of the landing of the pu cells,
pos_lsup_xc_1, pos_lsup_pu_1, pos_lsup_pu_2, pos_tap_dh and pos_fill_dh pass
the drc, abutment, lvs, lef, pex and original checks.
