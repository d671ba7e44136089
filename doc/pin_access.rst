..
   ============================================================================
   pin_access.rst  Via1 access points of the library's signal pins
   ============================================================================

==========
Pin access
==========

1. Access point
===============

A router reaches a poshcells signal pin with a Via1 dropped from a Metal2
track. An access point of a signal pin is a Via1 position on the routing grid
(Section 2) at which all of the following hold:

* The Via1 cut and its Metal1 enclosure lie inside the pin's Metal1, which is
  the union of the Metal1 shapes in the pin's PORT. The enclosure is V1_c on
  every side and V1_c1 on two opposite sides, in either orientation.
* The Metal2 landing, which is the Via1's Metal2 enclosure, keeps the Metal2
  space from every OBS Metal2 shape and from the Metal2 of every other pin.
  The cut keeps the Via1 space from every OBS Via1 shape and from the Via1 of
  every other pin.
* The Metal2 landing keeps the Metal2 space from the landing of every access
  point of every other pin (Section 3).

The landing carries its endcaps along the Metal2 tracks, which run vertically,
so it is exactly as wide as a minimum Metal2 wire on its track. Distances are
Euclidean, as in the kit's own space checks.

Only pins with USE SIGNAL, or with no USE, are counted. Power and ground pins
are left out. The target is two or more access points on at least 90% of the
signal pins of every cell, and every pin below two is listed by name. A cell
without signal pins is reported as such and neither meets nor misses the
target. Shares are rounded down to 0.1%, so a share under the target never
prints as 90.0%.

The rule values are read from the installed kit each time the tables are made,
and none is retyped in poshcells/pinaccess.py. The kit's rule file gives no
Metal2 endcap enclosure of Via1, so that value is taken from the Via1
ENCLOSURE ABOVE statement of the kit's technology LEF. The script stops when
the technology LEF's other Via1 enclosures disagree with V1_c, V1_c1 and Mn_c.
The values are listed below.

.. table:: Rule values of an access point

   ===============================  ==========  =============================
   Item                             Value (um)  Source
   ===============================  ==========  =============================
   Via1 cut                         0.19        V1_a
   Metal1 enclosure of Via1         0.01        V1_c
   Metal1 endcap enclosure of Via1  0.05        V1_c1
   Metal2 enclosure of Via1         0.005       Mn_c
   Metal2 endcap enclosure of Via1  0.05        tech LEF Via1 ENCLOSURE ABOVE
   Metal2 space                     0.21        Mn_b
   Via1 space                       0.22        V1_b
   Metal2 track pitch (x)           0.48        tech LEF Metal2 PITCH
   Metal1 track pitch (y)           0.42        tech LEF Metal1 PITCH
   ===============================  ==========  =============================

2. Grid
=======

The grid is the technology LEF's, which flow/tracks.tcl also sets for the
test block. Metal2 tracks run vertically at x = 0.48 k and Metal1 tracks run
horizontally at y = 0.42 j, both with offset 0, in cell coordinates. The
script reads both pitches and offsets from the kit's sg13g2_tech.lef and stops
when they differ from the grid on which poshcells/template.py draws pins. The
ihp-sg13g2 platform's default make_tracks.tcl sets other pitches (Metal1 y
0.48, Metal2 x 0.42). A count holds for its own grid only, so every table
names its grid.

Every cell width is a whole number of 0.48 um sites, and both row heights
(3.78 and 7.56 um) are whole multiples of 0.42 um, so a cell flipped about
either axis keeps every access point on the grid.

3. Clashes and obstructions
===========================

Two pins on one Metal2 track whose access points lie one Metal1 pitch apart
have landings closer than the Metal2 space, so a router can use at most one of
the two. Such a clash drops the point of both pins. Keeping one of them would
need a choice of the pin that the router serves there, and the count would
then depend on the order of the pins. Keeping both would claim two points
where only one can be used. The clash is judged between points that already
fit their Metal1 and clear the obstructions, and a dropped point frees no
other. Landings on neighbouring tracks never clash on this grid.

OBS Metal2 and OBS Via1 shapes, and the Metal2 and Via1 shapes of other pins,
are obstructions. A pin's own Metal2 and Via1 are not. pos_lsup_xc_1,
pos_lsup_pu_1 and pos_lsup_pu_2 carry OBS Metal2, and their counts are the
same with the OBS section left out, so no obstruction removes a point of a
library cell.

The count is made per cell. A landing at a cell's side edge can reach past the
edge, and its spacing to a neighbour's landing is left to the router.

4. Library cells
================

The tables of this document are generated, and they are copied here unchanged
from the output of the following command, run in the repository root:

.. code-block:: text

   python3 -m poshcells.pinaccess lef/pos_*.lef --kit sg13g2_inv_1 --kit sg13g2_buf_1 \
       --kit sg13g2_nand2_1 --kit sg13g2_dfrbp_1 -o build/pin_access.rst

The command prints the tables and writes them as RST to the file given with
-o. It exits with status 1 when a cell of the LEF files given misses the
target, with status 2 when a file cannot be read, and with 0 otherwise.
tests/test_pinaccess.py makes the tables again and fails when this document
no longer holds them.

The library cells are listed below.

.. table:: Access points of the library cells (Metal2 x pitch 0.48 offset 0, Metal1 y pitch 0.42 offset 0)

   =============  ===========  ==============  ==============  ======  ==============
   Cell           Signal pins  Points per pin  Two or more     Misses  Target
   =============  ===========  ==============  ==============  ======  ==============
   pos_fill_dh    0            none            none            none    no signal pins
   pos_lsup_pu_1  2            A 2, X 3        2 of 2, 100.0%  none    met
   pos_lsup_pu_2  2            A 2, X 3        2 of 2, 100.0%  none    met
   pos_lsup_xc_1  2            A 2, X 5        2 of 2, 100.0%  none    met
   pos_tap_dh     0            none            none            none    no signal pins
   =============  ===========  ==============  ==============  ======  ==============

Every shifter meets the target. Input A has exactly two access points in all
three shifters (y = 1.26 and 1.68 um on the track x = 0.96 um), which is the
least the template's pin stub allows. The tap and the filler have no signal
pins.

5. Kit cells
============

The kit's cells are listed below for comparison, counted by the same rule on
the same grid. They are not judged, and the exit status does not depend on
them.

.. table:: Access points of kit cells (Metal2 x pitch 0.48 offset 0, Metal1 y pitch 0.42 offset 0)

   ==============  ===========  =================================  =============  ====================  ======
   Cell            Signal pins  Points per pin                     Two or more    Misses                Target
   ==============  ===========  =================================  =============  ====================  ======
   sg13g2_inv_1    2            Y 6, A 1                           1 of 2, 50.0%  A (1)                 missed
   sg13g2_buf_1    2            A 1, X 3                           1 of 2, 50.0%  A (1)                 missed
   sg13g2_nand2_1  3            Y 5, A 1, B 1                      1 of 3, 33.3%  A (1), B (1)          missed
   sg13g2_dfrbp_1  5            RESET_B 1, D 2, Q 3, Q_N 6, CLK 1  3 of 5, 60.0%  RESET_B (1), CLK (1)  missed
   ==============  ===========  =================================  =============  ====================  ======

The kit's input pins are small Metal1 pads that hold one Via1 on this grid, so
only the flip-flop's D has two points among the inputs, and none of the four
kit cells reaches the target. The count takes on-grid Via1 positions only,
and a router that also uses off-grid positions can find more.

6. LEF reader
=============

The reader takes the LEF that poshcells/lef.py writes and the kit's
sg13g2_stdcell.lef, which it reads whole (84 macros, among them
sg13g2_sdfbbp_1 with Metal2 and Via1 in a PIN and in OBS). It reads the header statements,
UNITS, PROPERTYDEFINITIONS and SITE blocks, and MACRO blocks with their CLASS,
FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE, PROPERTY, PIN and OBS. Inside a PIN it
reads DIRECTION, USE, SHAPE, NETEXPR, the sensitivity and antenna statements
and PORT. PORT and OBS hold LAYER, RECT and POLYGON. Every statement must end
with its semicolon on its own line, as both sources write them.

An input that the reader cannot take stops the run with status 2 and a message
that names the file and, where there is one, the line. These cases are listed
below.

==================================================  ==========================================
Input                                               Message
==================================================  ==========================================
Missing or unreadable file                          The file is missing or cannot be read
Statement the reader does not know, such as PATH,   The word and the MACRO or PIN it is in
VIA or LAYER with SPACING
RECT without four numbers, POLYGON without an       The count of numbers
even count of six or more
Coordinate that is not a number or is off the       The value
0.001 um grid
MACRO or PIN without its END, or ending with        The MACRO or PIN
another name
Statement without a semicolon on its line           The statement
ORIGIN other than 0 0                               The MACRO
USE other than SIGNAL, POWER or GROUND              The PIN and its USE
Signal pin without Metal1                           The PIN
One MACRO in two files                              Both files
File without a MACRO                                The file
Metal2 or Via1 obstruction that is not Manhattan    The MACRO and the shape
==================================================  ==========================================
