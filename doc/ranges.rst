..
   ============================================================================
   ranges.rst  parameter ranges of the PCells and their run
   ============================================================================

======================
PCell parameter ranges
======================

1. Ranges
=========

Every PCell of the poshcells library takes its parameters as strings, and
every length lies on the kit's 5 nm grid. A value outside the range below is
refused with a message that names the parameter and the range, and nothing is
drawn. Ranges that follow from kit rules are computed from the kit's rule
values when the cell is drawn, so the table gives the values of the installed
kit. The primitive PCells are listed below.

==============  ===========  ==================================  ==========================================
PCell           Parameter    Range                               Set by
==============  ===========  ==================================  ==========================================
pos_mos         device       sg13_lv_nmos, sg13_lv_pmos,         Devices the library draws
                             sg13_hv_nmos, sg13_hv_pmos
\               w            0.30 to 10 um                       Cnt.a plus two Cnt.c; library bound
\               l            0.13 (lv), 0.45 (hv NMOS), 0.40     Gat.a1 to Gat.a4; library bound
                             (hv PMOS) to 10 um
\               fingers      1 to 64                             Library bound
\               gate         top, bottom, none                   Side of the gate contact bar
pos_diffusion   polarity     n, p
\               oxide        lv, hv
\               w            0.30 to 10 um                       Cnt.a plus two Cnt.c; library bound
\               l            0.30 um, or Act.d / w where that    Act.d (0.122 um2); library bound
                             is longer, to 20 um
pos_tie         kind         substrate, well
\               oxide        lv, hv
\               l            0.41 to 20 um                       Act.d over the 0.30 um tie width
pos_cross_pair  device       as pos_mos
\               w            0.30 to 10 um                       As pos_mos
\               l            the kit's least, and 0.30 um or     Each gate carries its contact inside its
                             more, to 10 um                      own width (Cnt.a plus two Cnt.d)
\               rise         w + 0.44 to 20 um                   Two Cnt.e and one Cnt.a between the rows
pos_pin         port         1 to 32 letters, digits or _,       A LEF pin name
                             not starting with a digit
\               x            0 to 100 um, on x = 0.48 k          Metal2 track grid
\               y            0 to 100 um, on y = 0.42 j          Metal1 track grid
\               points       2 to 16                             Two access points per signal pin
==============  ===========  ==================================  ==========================================

The cell PCells are listed below. pos_tap_dh has no parameter.

==============  ==================  ==================================  ==========================================
PCell           Parameter           Range                               Set by
==============  ==================  ==================================  ==========================================
pos_lsup_xc_1   pull_down_w         0.30 to 1.035 um per finger         Least contacted width; the PMOS row
                                                                        contacts' Via1 landings keep M1.e from the
                                                                        VDD rail
\               pull_down_fingers   1 to 3                              Width of the core
\               pull_up_w           0.30 to 0.39 um for pull_down_w     The same landings; the rows sit above the
                                    up to 0.99 um, 10 nm less for each  pull-down band and below the output
                                    5 nm above it (0.37 um at 1.00 um,  pull-up's gate contact
                                    0.30 um at 1.035 um)
\               pull_up_l           0.40 to 2.00 um                     Gat.a4; library bound
pos_fill_dh     sites               2 to 16                             M3.d over the VDDH line width; library
                                                                        bound
==============  ==================  ==================================  ==========================================

The pull-up width shares the height of the core with the pull-down width, so
its upper end depends on pull_down_w and the message names both. The cell
stays 19 sites wide up to pull_up_l = 0.475 um and grows by one site for each
further 0.225 to 0.25 um. The ranges say which sizes are drawn correctly.
Whether the latch switches depends on the ratio (W/L)N / (W/L)P, which must
stay above the least switching ratio of *Width-ratio study of
pos_lsup_xc_1*, Section 2.2. The PCell does not check the ratio.

2. Run of the ranges
====================

Each size parameter of pos_lsup_xc_1 is drawn at every 5 nm step of its
range with the other parameters at their defaults (pull_down_w 1.00 um,
3 fingers, pull_up_w 0.30 um, pull_up_l 0.45 um). The sweeps are listed in
the following table.

====================  ==============================  ================  ========
Swept parameter       Held                            Range             Variants
====================  ==============================  ================  ========
pull_down_w           defaults                        0.30 to 1.035 um  148
pull_down_w           1 finger                        0.30 to 1.035 um  148
pull_down_w           2 fingers                       0.30 to 1.035 um  148
pull_up_w             pull_down_w 0.30 um             0.30 to 0.39 um   19
pull_up_w             pull_down_w 0.70 um             0.30 to 0.39 um   19
pull_up_w             pull_down_w 1.00 um             0.30 to 0.37 um   15
pull_up_l             defaults                        0.40 to 2.00 um   321
====================  ==============================  ================  ========

Beside the sweeps, 23 named variants put pull_down_w, pull_up_w and the
fingers at corners of their ranges together, and keep the values that failed
before a repair: pull_up_l = 0.56 and 0.805 um (the X pin stub was cut off
its drain strap), pull_down_w = 0.5 um (refused), pull_down_w = 1.005 um
with pull_up_w = 0.335 um (the X strap missed its lowest drain contact by
5 nm, M1.c1) and pull_down_w = 0.87 um with one finger (a poly notch under
Gat.b between the A pad and the A gate bar). In a run of the sweeps with
the contact-array fix of the second repair but not yet the Gat.b fix,
pull_down_w from 0.785 to 0.955 um failed Gat.b in the same way at three
fingers. The review behind that repair found Cnt.b faults where a contact
array's slack was an odd number of grid steps (pull_down_w = 1.005 um).

Each variant is drawn by the PCell, its schematic is written from its sizes
by the generator's schematic writer, and its LEF by the LEF writer. The
variants, and the primitives at the ends of their ranges, are built and
checked by

.. code-block:: sh

   make ranges

which runs ``poshcells/ranges.py`` in KLayout and then ``signoff run`` on the
two configurations it writes to ``build/ranges/``: drc and lvs for the xc
variants, drc alone for the primitives, which carry no port labels. The xc
part also runs in ``make test``.

In the run of ``make ranges`` in a clone of commit b7b7e72 (signoff 1.6c,
eight cores), all 841 xc variants were clean in drc and matched in lvs. The
drawing took 23 s and the drc and lvs checks about 190 s each, side by side.
The time on two cores is given in *CI budget*.

The primitives were drawn at 26 points: each device at its least sizes and
at w = l = 10 um, 64 fingers, odd grid steps, both diffusion polarities and
oxides at their least and greatest sizes, both tie kinds, the cross-coupled
pair at its least and greatest sizes in thick and thin oxide, the pin stub
at both corners of its range, and four values whose contact arrays have odd
slack (pos_mos sg13_hv_pmos w 6.135 um l 1.915 um, pos_diffusion n lv
w 7.765 um l 0.695 um, pos_cross_pair sg13_hv_nmos w 4.815 um l 8.335 um
rise 10.155 um and w 9.735 um l 3.47 um rise 17.335 um), which failed Cnt.b
before the second repair. In the same run the kit's deck reported only LU.a
and LU.b, on the 18 of them that hold an NMOS, a PMOS or an N+ strip in the
substrate. A primitive drawn alone has no substrate or well tie within
20 um, which those rules ask for. Inside a cell the frame's rail ties
provide them. The ties, the P+ strips and the pin stubs were clean.

3. Tests
========

pytest draws through the PCells, in one KLayout run, a value one grid step
past each end of each range above (which must be refused with the range in
its message), each end itself, and pull_up_l of pos_lsup_xc_1 at every value
from 0.40 to 2.00 um in 5 nm steps. At each of these 321 lengths the Metal1
piece that carries the X label must cover contacts on both the P+ and the N+
output drains. A test of the drawing canvas fills spans of odd and even
numbers of grid steps with contact arrays and checks that every pair of
neighbouring cuts keeps one pitch.
