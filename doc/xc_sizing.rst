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

Every figure in this document is a schematic simulation in ngspice 45 with the
IHP SG13G2 MOS corner libraries (cornerMOSlv.lib and cornerMOShv.lib, same
section for both). No layout parasitics are included. The four corners of the
locked specification and the two -40 C corners that the project's signoff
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

3. Switching condition
======================

3.1 Equation 1
--------------

The first-order condition for the latch to flip is Equation 1 of *Event-Aware
Transient Level Shifter with a Detailed Study of the Cross-Coupled and
Current-Mirror Level Shifters*, Section 2.1. It assumes square-law devices,
the pull-up fully on and the pull-down gate at the input supply VDDL, which is
VDD here.

.. math::

   \frac{(W/L)_N}{(W/L)_P} > \frac{\mu_p}{\mu_n}
   \left[ \frac{V_{DDH} - |V_{tp}|}{V_{DDL} - V_{tn}} \right]^2

3.2 Device extraction
---------------------

The HV NMOS and PMOS (W = 1.0 um, L = 0.45 um each) were swept in DC with
\|VDS| held at the VDDH of the corner and \|VGS| stepped from 0 V to 3.6 V in
5 mV steps. The threshold is the VGS intercept of a straight-line fit to the
square root of the drain current over 21 points centred on its steepest point.
K' is 2 L/W times the square of that slope. The mobility ratio is taken as
K'p/K'n, which assumes equal gate capacitance per area for the two HV devices.
Because the fit point lies where mobility degradation and velocity saturation
already act, K' is an effective value for that bias.

The extracted values and the least ratio from Equation 1 are listed below. The
last column is a check outside the square law. It is the PMOS drain current
at VSG = VDDH divided by the NMOS drain current at VGS = VDD, both read from
the same sweeps at equal W/L.

==========  ========  ===========  ===========  ===========  =====  ==========  =======
Corner      Vtn (V)   \|Vtp| (V)   K'n (uA/V2)  K'p (uA/V2)  up/un  Equation 1  Idp/Idn
==========  ========  ===========  ===========  ===========  =====  ==========  =======
tt          0.528     0.584        134.2        35.1         0.261  4.26        3.46
ss          0.532     0.523        78.0         23.7         0.304  6.21        4.91
sf          0.483     0.427        81.8         26.3         0.322  9.09        7.31
ss -40 C    0.640     0.715        185.3        40.2         0.217  5.85        4.54
sf -40 C    0.591     0.614        197.5        44.9         0.227  8.50        6.68
==========  ========  ===========  ===========  ===========  =====  ==========  =======

4. Ratio sweep
==============

4.1 Conditions
--------------

The whole cell was simulated in transient with WP = 0.30 um, WNO = 0.50 um,
WPO = 1.00 um and 10 fF on X. The ratio was set by LP on a fixed list of
points. With WN = 1.0 um (one finger), LP took every value from 0.45 um to
1.00 um in 0.05 um steps and then 1.20 um, 1.50 um and 2.00 um. With
WN = 2.0 um (two fingers), LP took 0.45, 0.55, 0.65, 0.80, 1.00, 1.50 and
2.00 um.

Input A is a pulse from 0 V to VDD with a 10 ns period and 50 ps edges. The
first rising edge starts at 2 ns and three cycles are run (32 ns, 5 ps
maximum step). A point switches when X crosses both 10 % and 90 % of VDDH in
the right direction within 5 ns after each of the six input edges.

4.2 Least switching ratio
-------------------------

The least switching ratio below is the smallest listed ratio at and above which
every point switched. The true boundary lies between it and the largest
failing ratio, so the resolution is the list spacing (0.37 for WN = 1.0 um).
Every WN = 2.0 um point (6.67 and above) switched at every corner, so the
boundary was found with the WN = 1.0 um points. The full list of points is
printed by the sweep command of Section 8.

==========  ===============  ===============  ==========  ==================
Corner      Largest failing  Least switching  Equation 1  Equation 1 / sweep
==========  ===============  ===============  ==========  ==================
ss          3.33             3.70             6.21        1.68
sf          4.44             4.81             9.09        1.89
ss -40 C    4.81             5.19             5.85        1.13
sf -40 C    5.56             5.93             8.50        1.43
==========  ===============  ===============  ==========  ==================

At 125 C Equation 1 asks for 1.7 to 1.9 times the ratio that the sweep needs,
so it is conservative for this kit. It also orders the temperatures the wrong
way, as noted in Section 7.

4.3 Delay against ratio
-----------------------

Near the boundary the cell switches but is slow (tp of 3.7 ns to 4.6 ns at the
least switching WN = 1.0 um points). At equal ratio the WN = 2.0 um points are
about twice as fast, because the pull-ups are then twice as strong (at
ratio 6.67, tp at ss is 819 ps with WN = 2.0 um and 1722 ps with
WN = 1.0 um). The tp of the WN = 2.0 um points is listed below in ps.

==========  ======  ======  ======  ======  ======  ======  ======
LP (um)     0.45    0.55    0.65    0.80    1.00    1.50    2.00
Ratio       6.67    8.15    9.63    11.85   14.81   22.22   29.63
==========  ======  ======  ======  ======  ======  ======  ======
ss          819     799     805     836     906     1153    1451
sf          1015    881     827     800     813     961     1177
ss -40 C    650     631     622     621     644     770     948
sf -40 C    901     767     687     627     602     655     778
==========  ======  ======  ======  ======  ======  ======  ======

5. Chosen sizes
===============

The sweep points with WN = 2.0 um are about twice as fast as those with
WN = 1.0 um at equal ratio, because the pull-ups are then twice as strong. The
chosen point takes this one step further with three 1.0 um fingers and the
shortest LP, 0.45 um, for a ratio of 10.0. It is faster than the LP = 0.65 um,
WN = 2.0 um point of equal ratio (tp at sf 634 ps against 827 ps), and the
shorter pull-ups narrow the cell, which is 19 sites wide as drawn. WP is kept
at its 0.30 um minimum, since a wider WP at the same ratio adds gate
capacitance without adding drive.

The layout sets the output inverter and the input inverter. The output
pull-up sits in the upper PMOS row with its gate contact below its Activ and
clear of the VDD rail, so WPO can be no less than 1.08 um, and WNO = 0.50 um
loads N1 lightly. The input inverter's gates run along x to keep the VDD
NWell narrow, with MN0 = 0.40 um and MP0 = 0.55 um. The sweep of Section 4
used WNO = 0.50 um, WPO = 1.00 um, MN0 = 0.50 um and MP0 = 0.84 um. Only the
chosen point was run with the drawn sizes.

The margin of the chosen ratio over the least switching ratio is listed below.

==========  ===============  ======
Corner      Least switching  Margin
==========  ===============  ======
ss          3.70             2.70
sf          4.81             2.08
ss -40 C    5.19             1.93
sf -40 C    5.93             1.69
==========  ===============  ======

6. Corner figures
=================

6.1 Definitions
---------------

The measurements follow *Event-Aware Transient Level Shifter with a Detailed
Study of the Cross-Coupled and Current-Mirror Level Shifters*, Section 2.4.
Delays run from the 50 % crossing of A (VDD/2) to the 50 % crossing of X
(VDDH/2), and tp is the mean of tplh and tphl (Equation 2). Rise and fall
times are 10 % to 90 % of VDDH on X. Delays and edges are averaged over
cycles 2 and 3. Energy is the integral of VDD times I(VDD) plus VDDH times
I(VDDH) over 11 ns to 21 ns and 21 ns to 31 ns, averaged. Static current is
the sum of the currents drawn from VDD and VDDH in a DC operating point with A
held at 0 V and at VDD, and X is checked to sit at the matching rail. The
current of the input source is not counted.

The limits are listed below.

===========================  ===============================
Figure                       Limit
===========================  ===============================
tp                           < 1500 ps (goal < 300 ps at tt)
Rise and fall, 10-90 %       < 600 ps
Static current, A low, high  < 200 nA
Energy per 10 ns cycle       < 2000 fJ
===========================  ===============================

6.2 Results
-----------

The figures of the chosen sizes are listed below. Every limit is met at every
corner. The tt goal of 300 ps is not met (354 ps). tphl is the longer delay
because N1 rises through the weak MP1.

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

7. Behaviour at -40 C
=====================

At VDD = 1.08 V the cold corners are harder to switch than the hot ones. The
sweep needs a ratio of 5.19 at ss -40 C against 3.70 at ss 125 C, and 5.93 at
sf -40 C against 4.81 at sf 125 C. Equation 1 and the Idp/Idn check predict
the opposite, a slightly smaller ratio when cold, even though both use the
extracted -40 C thresholds, which are higher by about 0.11 V (Vtn) and 0.19 V
(\|Vtp|). Neither saturation-based estimate can therefore be used to rank the
temperatures. Of the four swept corners, sf -40 C needs the largest ratio and sets
the least margin of the chosen ratio (1.69), ahead of sf 125 C (2.08).

For the chosen sizes the -40 C corners are faster than the 125 C corners and
draw less static current. The energy per cycle at sf -40 C (503 fJ) is the
highest of all corners, well inside its limit.

8. Reproduction
===============

The figures above were produced from the repository root with ``PDK_ROOT``
pointing at the kit installation, by the following commands.

.. code-block:: sh

   python3 benches/xc_ratio_eq1.py
   python3 benches/xc_ratio_sweep.py

The first command runs the DC deck ``benches/xc_ratio_dc.sp`` once per corner
of Section 3.2 and prints the table there. The second runs the transient deck
``benches/xc_ratio_tran.sp`` for the 88 sweep points of Section 4 and then for
the chosen sizes at the six corners of Section 6. It exits with status 1 if a
limit is missed. ``python3 benches/xc_ratio_sweep.py sweep`` and
``python3 benches/xc_ratio_sweep.py corners`` run one part each.

Each run is written to its own folder under ``build/ratio/``, together with a
copy of the kit's ngspice ``.spiceinit`` with ``set num_threads=1`` appended.
ngspice is started in batch mode with one thread per run, and the sweep keeps
at most four runs going at once.
