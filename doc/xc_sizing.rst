..
   ============================================================================
   xc_sizing.rst  pos_lsup_xc_1 device sizing and corner figures
   ============================================================================

===========================
pos_lsup_xc_1 device sizing
===========================

1. Circuit
==========

pos_lsup_xc_1 is a cross-coupled level-up shifter. It takes input A in the
1.2 V domain (VDD) and drives output X in the 3.3 V domain (VDDH), with X
following A. An LV inverter makes A_N, the HV pull-downs MN1 and MN2 steer the
internal nodes N1 and N2, the cross-coupled pull-ups MP1 and MP2 latch the
state, and an HV inverter buffers N1 onto X. The ports are listed below in
the order of the schematic and the LEF.

====  =========  ======  ===================================================
Port  Direction  Domain  Function
====  =========  ======  ===================================================
A     input      VDD     Logic input, 0 V to VDD
X     output     VDDH    Logic output, X = A, 0 V to VDDH
VDD   supply     \-      1.2 V supply of the input inverter and the VDD NWell
VDDH  supply     \-      3.3 V supply of the core, on two Metal3 lines
VSS   ground     \-      Ground, on both outer rails
====  =========  ======  ===================================================

The devices and their chosen sizes are listed below. Widths are totals, and
the ratio used throughout is (W/L)n/(W/L)p of MN1 against MP1.

======  ============  ==================  ========  ========  =======
Device  Type          Role                W (um)    L (um)    Fingers
======  ============  ==================  ========  ========  =======
MN0     sg13_lv_nmos  input inverter      0.40      0.13      1
MP0     sg13_lv_pmos  input inverter      0.55      0.13      1
MN1     sg13_hv_nmos  pull-down of N1     3.00      0.45      3
MN2     sg13_hv_nmos  pull-down of N2     3.00      0.45      3
MP1     sg13_hv_pmos  pull-up of N1       0.30      0.45      1
MP2     sg13_hv_pmos  pull-up of N2       0.30      0.45      1
MN3     sg13_hv_nmos  output pull-down    0.50      0.45      1
MP3     sg13_hv_pmos  output pull-up      1.08      0.45      1
======  ============  ==================  ========  ========  =======

The resulting ratio is (3.00/0.45)/(0.30/0.45) = 10.0. The sizes that the
PCell accepts for WN (per finger and fingers), WP and LP are given in *PCell
parameter ranges*, Section 1.

2. Operating corners
====================

Every figure in this document is a schematic simulation in ngspice 45 under
the model headers that signoff writes for each corner, with the IHP SG13G2
MOS corner libraries (cornerMOSlv.lib and cornerMOShv.lib, same section for
both). No layout parasitics are included. The four corners of the locked
specification and the two -40 C corners that the project's signoff
configuration adds are listed below.

==========  ========  =======  ========  ========  ================
Corner      Section   VDD (V)  VDDH (V)  T (C)     Use
==========  ========  =======  ========  ========  ================
tt          mos_tt    1.20     3.30      25        rated
ss          mos_ss    1.08     3.00      125       rated
ff          mos_ff    1.32     3.60      -40       rated
sf          mos_sf    1.08     3.60      125       rated
ss -40 C    mos_ss    1.08     3.00      -40       project
sf -40 C    mos_sf    1.08     3.60      -40       project
==========  ========  =======  ========  ========  ================

3. Chosen sizes
===============

The least ratio at which the latch flips, its prediction by Equation 1 and
the sweep that found it on the schematic and on the extracted netlist are
given in *Width-ratio study of pos_lsup_xc_1*, Sections 1 and 2. At equal
ratio the two-finger points of that sweep are about twice as fast as the
one-finger points, because the pull-ups are then twice as strong. The chosen
point takes this one step further with three 1.0 um fingers and LP = 0.45 um,
for a ratio of 10.0. It is faster than the two-finger point of nearly equal
ratio (9.63, LP = 0.65 um), with tp at sf of 634 ps against 847 ps on the
schematic (*Width-ratio study of pos_lsup_xc_1*, Section 2.3), and the
shorter pull-ups narrow the cell, which is 19 sites wide as drawn. WP is kept
at its 0.30 um minimum, since a wider WP at the same ratio adds gate
capacitance without adding drive. The margin of the chosen ratio over the
least switching ratio is 1.69 or more at every swept corner
(*Width-ratio study of pos_lsup_xc_1*, Section 3).

The layout sets the output inverter and the input inverter. The output
pull-up sits in the upper PMOS row with its gate contact below its Activ and
clear of the VDD rail, so WPO can be no less than 1.08 um, and WNO = 0.50 um
loads N1 lightly. The input inverter's gates run along x to keep the VDD
NWell narrow, with MN0 = 0.40 um and MP0 = 0.55 um. Every point of the ratio
sweep keeps these drawn sizes.

4. Corner figures
=================

4.1 Definitions
---------------

The figures are those of the project's transient bench, defined in
*Level-up shifter bench and comparison*, Section 1, after the comparison
metrics of *Event-Aware Transient Level Shifter with a Detailed Study of the
Cross-Coupled and Current-Mirror Level Shifters*, Section 2.4. Delays, edges
and energy are taken over cycles 2 to 5, and the static currents with A held
at 0 V and at VDD.

The limits are listed below.

===========================  ===============================
Figure                       Limit
===========================  ===============================
tp                           < 1500 ps (goal < 300 ps at tt)
Rise and fall, 10-90 %       < 600 ps
Static current, A low, high  < 200 nA
Energy per 10 ns cycle       < 2000 fJ
===========================  ===============================

4.2 Results
-----------

The figures of the chosen sizes are listed below. Every limit is met at every
corner. The tt goal of 300 ps is not met (354 ps). tphl is the longer delay
because N1 rises through the weak MP1. On the extracted netlist tp is 2 % to
4 % longer, and those figures are given in *Level-up shifter bench and
comparison*, Section 2.1.

==========  ======  ======  ======  ======  ======  =========  ==========  ======
Corner      tplh    tphl    tp      Rise    Fall    I, A low   I, A high   Energy
            (ps)    (ps)    (ps)    (ps)    (ps)    (nA)       (nA)        (fJ)
==========  ======  ======  ======  ======  ======  =========  ==========  ======
tt          231     478     354     193     186     0.016      0.026       332
ss          480     843     661     348     288     0.109      0.251       289
ff          136     311     224     124     136     0.028      0.016       387
sf          523     746     634     283     228     0.428      3.473       491
ss -40 C    362     639     500     248     194     0.001      < 0.001     291
sf -40 C    390     565     477     183     156     0.007      0.003       503
==========  ======  ======  ======  ======  ======  =========  ==========  ======

5. Behaviour at -40 C
=====================

At VDD = 1.08 V the latch needs a larger ratio at -40 C than at 125 C, as
*Width-ratio study of pos_lsup_xc_1*, Section 4 describes, and sf -40 C sets
the least margin of the chosen ratio. For the chosen sizes the -40 C corners
are faster than the 125 C corners and draw less static current. The energy
per cycle at sf -40 C (503 fJ) is the highest of all corners, well inside its
limit.

6. Reproduction
===============

The figures of Section 4 were produced by ``make studies`` at commit
47cf2b3, from the repository root with ``PDK_ROOT`` pointing at the kit
installation. The command below is the part of the width-ratio study that
makes them.

.. code-block:: sh

   python3 benches/xc_ratio_sweep.py chosen

It runs the bench at the six corners of Section 2 on the cell's schematic,
by ``signoff sim signoff/poshcells.toml xc_tran --schematic -j 4 --out
build/ratio/chosen_schematic`` with the corners named, checks from each run's
waveforms that X follows all ten input edges, and prints the figures that the
bench printed.
