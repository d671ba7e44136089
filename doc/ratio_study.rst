..
   ============================================================================
   ratio_study.rst  pull-down to pull-up ratio of pos_lsup_xc_1
   ============================================================================

==================================
Width-ratio study of pos_lsup_xc_1
==================================

1. Switching condition
======================

1.1 Equation 1
--------------

pos_lsup_xc_1 flips its latch only if the pull-down on the falling internal
node (MN1 or MN2) overcomes the cross-coupled pull-up that still holds that
node high (MP1 or MP2). Device names follow *pos_lsup_xc_1 device sizing*,
Section 1, and the ratio used throughout is (W/L)n/(W/L)p of MN1 against MP1.
The first-order condition is Equation 1 of *Event-Aware Transient Level
Shifter with a Detailed Study of the Cross-Coupled and Current-Mirror Level
Shifters*, Section 2.1. It assumes square-law devices, the pull-up fully on
and the pull-down gate at the input supply VDDL, which is VDD here.

.. math::

   \frac{(W/L)_N}{(W/L)_P} > \frac{\mu_p}{\mu_n}
   \left[ \frac{V_{DDH} - |V_{tp}|}{V_{DDL} - V_{tn}} \right]^2

1.2 Device extraction
---------------------

The HV NMOS and PMOS (W = 1.0 um, L = 0.45 um each) were swept in DC with
\|VDS| held at the VDDH of the corner and \|VGS| stepped from 0 V to 3.6 V in
5 mV steps. The threshold is the VGS intercept of a straight-line fit to the
square root of the drain current over 21 points centred on its steepest point.
K' is 2 L/W times the square of that slope. The mobility ratio is taken as
K'p/K'n, which assumes equal gate capacitance per area for the two HV devices.
Because the fit point lies where mobility degradation and velocity saturation
already act, K' is an effective value for that bias. Both devices are taken
at L = 0.45 um, while the sweep of Section 2 sets the ratio through pull-up
lengths of 0.40 um to 2.00 um, so the prediction compares with the swept
cells only as far as Vtp and K'p do not change with length.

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

2. Ratio sweep
==============

2.1 Conditions
--------------

Every point of the sweep is a size variant of pos_lsup_xc_1 drawn by the
PCell generator, with its schematic written by the generator's schematic
writer. Each variant passes LVS before it is simulated, and each is run twice,
on its schematic and on the netlist that signoff extracts from its layout.
The pull-up width is 0.30 um and the pull-down is made of 1.0 um fingers
throughout. The ratio is set by the pull-up length on a fixed list of points,
all inside the ranges of *PCell parameter ranges*, Section 1. With one finger,
LP takes every value from 0.40 um to 1.00 um in 0.05 um steps and then
1.20 um, 1.50 um and 2.00 um. With two fingers, LP takes 0.45, 0.55, 0.65,
0.80, 1.00, 1.50 and 2.00 um. The chosen sizes (three fingers, LP = 0.45 um)
are the last point. The input and output inverters keep their drawn sizes.

The bench is the project's transient bench of *Level-up shifter bench and
comparison*, Section 1 (10 ns period, 50 ps input edges, 10 fF on X, five
cycles). Each variant gets a copy in which only the cell name of the instance
is changed, and signoff supplies the models, temperature and supplies of each
corner, as in sign-off. A point switches when X crosses both 10 % and 90 % of
VDDH in the direction of the input edge within half a period (5 ns) after
every one of the ten input edges. tp is the mean of tplh and tphl over
cycles 2 to 5 (Equation 2 of the reference document, Section 2.4).

The four corners of the sweep are listed below. They are the slow and skew
corners of the specification and the two cold corners that the project's
signoff configuration adds.

=========================  ========  =======  =======  ========  ======
Signoff corner             Short     Process  VDD (V)  VDDH (V)  T (C)
=========================  ========  =======  =======  ========  ======
slow_1p08V_3p00V_125C      ss        ss       1.08     3.00      125
skew_1p08V_3p60V_125C      sf        sf       1.08     3.60      125
slowcold_1p08V_3p00V_m40C  ss -40 C  ss       1.08     3.00      -40
skewcold_1p08V_3p60V_m40C  sf -40 C  sf       1.08     3.60      -40
=========================  ========  =======  =======  ========  ======

2.2 Least switching ratio
-------------------------

The least switching ratio is the smallest listed ratio at and above which
every point switched. The true boundary lies between it and the largest
failing ratio, so the resolution is the list spacing (0.37 for one finger).
The least point of the list (2.96) failed and the chosen point switched at
every corner on both netlists, so the boundary is bracketed everywhere. Every
two-finger point (6.67 and above) switched, so the boundary was found with the
one-finger points. The results are listed below beside the Equation 1
prediction of Section 1.2.

==========  ==========  ==========  ==========  ==========  ==========
Corner      Equation 1  Schematic   Schematic   Extracted   Extracted
                        failing     least       failing     least
==========  ==========  ==========  ==========  ==========  ==========
ss          6.21        3.33        3.70        3.33        3.70
sf          9.09        4.44        4.81        4.44        4.81
ss -40 C    5.85        4.81        5.19        4.44        4.81
sf -40 C    8.50        5.56        5.93        5.56        5.93
==========  ==========  ==========  ==========  ==========  ==========

The extracted netlist needs the same ratio as the schematic at three corners
and one list step less at ss -40 C, where the 4.81 point switches on the
extracted netlist (tp = 4118 ps) and never flips on the schematic. At 125 C
Equation 1 asks for 1.7 to 1.9 times the ratio that the sweep needs, so it is
conservative for this kit. At -40 C it asks for 1.1 to 1.4 times as much, and
it orders the temperatures the wrong way, as Section 4 describes.

2.3 Delay against ratio
-----------------------

Near the boundary the cell switches but is slow, with tp of 3.6 ns to 4.6 ns
at the least switching one-finger points on either netlist. At equal ratio
the two-finger points are about twice as fast as the one-finger points,
because the pull-ups are then twice as strong. At a ratio of 6.67, tp at ss
is 843 ps with two fingers and 1744 ps with one finger on the schematic, and
852 ps and 1809 ps on the extracted netlist. The tp of the two-finger points
and of the chosen point is listed below in ps, on the schematic (sch.) and on
the extracted netlist (ext.).

================  =====  =====  =====  =====  =====  =====  =====  =====
Fingers           2      2      2      2      2      2      2      3
LP (um)           0.45   0.55   0.65   0.80   1.00   1.50   2.00   0.45
Ratio             6.67   8.15   9.63   11.85  14.81  22.22  29.63  10.00
================  =====  =====  =====  =====  =====  =====  =====  =====
ss, sch.          843    823    828    859    930    1183   1488   661
ss, ext.          852    838    846    889    971    1266   1630   689
sf, sch.          1037   901    847    819    832    985    1207   634
sf, ext.          1031   907    858    839    863    1053   1323   657
ss -40 C, sch.    673    654    644    643    666    793    974    500
ss -40 C, ext.    668    655    649    658    692    848    1061   520
sf -40 C, sch.    920    786    705    644    618    673    799    477
sf -40 C, ext.    882    768    698    650    635    715    869    491
================  =====  =====  =====  =====  =====  =====  =====  =====

On the extracted netlist tp lies between 4 % below and 10 % above its
schematic value at these points. The difference grows with the pull-up
length, to about 9 % at LP = 2.00 um, and the chosen point is 3 % to 4 %
slower.

3. Chosen ratio and margin
==========================

pos_lsup_xc_1 is drawn with three 1.0 um pull-down fingers and pull-ups of
WP = 0.30 um and LP = 0.45 um, for a ratio of (3.00/0.45)/(0.30/0.45) =
10.0. The margin is the chosen ratio divided by the least switching ratio of
Section 2.2, and it is listed below.

==========  ===============  =========  ===============  =========
Corner      Least switching  Margin     Least switching  Margin
            schematic        schematic  extracted        extracted
==========  ===============  =========  ===============  =========
ss          3.70             2.70       3.70             2.70
sf          4.81             2.08       4.81             2.08
ss -40 C    5.19             1.93       4.81             2.08
sf -40 C    5.93             1.69       5.93             1.69
==========  ===============  =========  ===============  =========

The least margin is 1.69, at sf -40 C on both netlists. The chosen ratio also
lies above every Equation 1 prediction of Section 1.2, the largest of which is
9.09 at sf.

4. Behaviour at -40 C
=====================

At VDD = 1.08 V the cold corners are harder to switch than the hot ones. The
sweep needs a ratio of 5.19 (4.81 extracted) at ss -40 C against 3.70 at
ss 125 C, and 5.93 at sf -40 C against 4.81 at sf 125 C. Equation 1 and the
Idp/Idn check predict the opposite, a slightly smaller ratio when cold, even
though both use the extracted -40 C thresholds, which are higher by about
0.11 V (Vtn) and 0.19 V (\|Vtp|). Neither saturation-based estimate can
therefore be used to rank the temperatures. Of the four swept corners,
sf -40 C needs the largest ratio and sets the least margin of the chosen
ratio.

5. Reproduction
===============

The figures above were produced by ``make studies`` at commit 47cf2b3, from
the repository root with ``PDK_ROOT`` pointing at the kit installation. It
runs the two commands below, and then the bench on the kit's
sg13g2_LevelUp.

.. code-block:: sh

   python3 benches/xc_ratio_eq1.py
   python3 benches/xc_ratio_sweep.py

The first command runs the DC deck ``benches/xc_ratio_dc.sp`` once per corner
of Section 1.2 and prints the table there. The second draws the 24 variants
with ``klayout -zz -r benches/xc_ratio_cells.py`` into
``build/ratio/variants/``, writes a signoff configuration beside them with the
corners copied from ``signoff/poshcells.toml`` and one bench per variant, and
checks the variants with ``signoff run build/ratio/variants/xc_ratio.toml
--only lvs -j 4``. It then runs the sweep twice, by the commands below, where
BENCHES stands for the 24 bench names (``xc_tran_w1x1_p0p3_l0p4`` and so on,
after pull_down_w, fingers, pull_up_w and pull_up_l).

.. code-block:: sh

   signoff sim build/ratio/variants/xc_ratio.toml BENCHES \
       --corner slow_1p08V_3p00V_125C,skew_1p08V_3p60V_125C,slowcold_1p08V_3p00V_m40C,skewcold_1p08V_3p60V_m40C \
       -j 4 --out build/ratio/sweep_schematic --schematic
   signoff sim build/ratio/variants/xc_ratio.toml BENCHES \
       --corner slow_1p08V_3p00V_125C,skew_1p08V_3p60V_125C,slowcold_1p08V_3p00V_m40C,skewcold_1p08V_3p60V_m40C \
       -j 4 --out build/ratio/sweep_extracted

Each run keeps its deck, log and raw file under
``build/ratio/sweep_*/spec/BENCH/CORNER/``, with one ngspice thread per run and
at most four runs at once. A run whose cell does not switch is void in
signoff's report, but its raw file is complete and is judged like any other.
A run that left no raw file, or a cut one, stops the study with an error. The
script prints the tp of every point, the table of Section 2.2 with the margins
of Section 3, and then the schematic figures of the chosen sizes that
*pos_lsup_xc_1 device sizing*, Section 4 lists. ``python3
benches/xc_ratio_sweep.py sweep`` and ``python3 benches/xc_ratio_sweep.py
chosen`` run one part each. The whole study took under two minutes with four
workers.

6. Contention in the pu cells
=============================

6.1 Cells and figures
---------------------

pos_lsup_pu_1 and pos_lsup_pu_2 keep the latch of pos_lsup_xc_1 and place a
thick-oxide PMOS in series with each cross-coupled pull-up (MP4 on the N1
branch, gated by A, and MP5 on the N2 branch, gated by A_N). The gate of that
PMOS swings only to VDD while its source sits near VDDH, so it never turns
off. It only limits the pull-up current while the input changes, and that
reduction is the one property the pu cells claim. Both cells also carry a
cross-coupled HV NMOS pair (MN4, MN5), a power-up PMOS (MP6) and an off PMOS
(MP7). MP6 is a gate capacitor, with its gate on N2 and its source, drain and
body on VDDH, so that N2 follows VDDH up while VDDH ramps with VDD off. It
conducts no DC current, but it loads N2 and couples it to VDDH whenever N2
switches. MP7 has its gate, source and body on VDDH and its drain on N2, and
is 1.20 um by 0.40 um in both cells. Its leakage holds N2 above N1 while a
slow VDDH ramp leaves the latch to leakage. It carries no other current, but
like MP6 it loads N2. The input inverter of both cells has a PMOS (MP0)
0.40 um wide, against 0.55 um in pos_lsup_xc_1, so A_N is driven up by a
weaker device than in pos_lsup_xc_1.

The two cells differ in the sizes listed below, as W/L in um with the number
of fingers in parentheses where there is more than one.

========  =============  =============
Device    pos_lsup_pu_1  pos_lsup_pu_2
========  =============  =============
MP1, MP2  0.30/0.45      0.40/0.45
MP4, MP5  0.30/0.40      0.40/0.40
MP6       0.46/1.02      0.92/0.82
MN3       0.50/0.45      1.20/0.45 (2)
MP3       1.08/0.45      1.60/0.45
========  =============  =============

The pull-downs MN1 and MN2 of both cells are five 0.6 um fingers at
L = 0.45 um. With MP1 0.30 um by 0.45 um, pos_lsup_pu_1 has the ratio of
Section 1 of pos_lsup_xc_1, 10.0. The wider MP1 of pos_lsup_pu_2 lowers its
ratio to (3.00/0.45)/(0.40/0.45) = 7.5. MP4 to MP7 are not part of that
ratio.

The three cells run on the project's transient benches (``xc_tran``,
``pu1_tran``, ``pu2_tran``), which differ only in the cell instantiated. The
contention figures are taken from the VDDH current of each bench's raw file,
for every input edge of cycles 2 to 5, by the rules below.

=================  ===========================================================
Figure             Rule
=================  ===========================================================
Reference time     v(a) crossing VDD/2 in the direction of the edge, within
                   half a period after the edge starts
Drawn current      -i(vvddh), linearly interpolated between time points
Peak               Largest drawn current from the reference time to 1 ns
                   after it, and its time after the reference
Charge             Drawn current integrated from the reference time to 4 ns
                   after it (trapezoids, ends interpolated)
Reported value     Largest peak and largest charge of the four edges of each
                   direction, rising and falling input apart
tplh, tphl, tp     As the bench prints them, means over cycles 2 to 5
=================  ===========================================================

The charge window is longer than the peak window because the pu cells are
still drawing current 1 ns after the input (118 uA for pos_lsup_pu_2 on a
falling input at skew, on its schematic), and 4 ns ends well before the next
input edge. The drawn current is the whole of VDDH, so it holds the latch,
the limiters, MP6, MP7, the output inverter and, on a rising input, the
36 fC that charges the 10 fF load to 3.6 V. It does not separate the pull-up
current of the latch. A cell must switch every edge by the rule of
Section 2.1, and a raw file that is missing, cut or without one of the
vectors stops the study with an error.

6.2 Results
-----------

The figures at the two skew corners are listed below, on the schematic (sch.)
and on the extracted netlist (ext.). Delays are in ps, peaks in uA with their
time after the reference in ps, and charges in fC. The four edges of each
direction agree to the printed digits at every point, except that the time of
the rising-input peak differs by 1 ps between edges.

========  =======  =============  ====  ====  ===  ======  ======  ======  =======  =======  =======
Corner    Netlist  Cell           tplh  tphl  tp   Rising  Rising  Rising  Falling  Falling  Falling
                                                   peak    at      charge  peak     at       charge
========  =======  =============  ====  ====  ===  ======  ======  ======  =======  =======  =======
sf        sch.     pos_lsup_xc_1  523   746   634  216.1   517     85.3    78.7     307      48.1
sf        sch.     pos_lsup_pu_1  404   1041  723  206.9   408     83.8    73.2     852      61.7
sf        sch.     pos_lsup_pu_2  527   1048  787  242.0   527     114.3   129.3    937      96.8
sf        ext.     pos_lsup_xc_1  535   779   657  217.4   537     87.2    80.8     597      50.6
sf        ext.     pos_lsup_pu_1  435   1139  787  204.8   442     89.5    74.1     947      67.1
sf        ext.     pos_lsup_pu_2  556   1106  831  244.1   558     119.6   129.4    997      99.6
sf -40 C  sch.     pos_lsup_xc_1  390   565   477  313.8   387     87.3    114.0    257      49.6
sf -40 C  sch.     pos_lsup_pu_1  298   764   531  292.9   302     83.1    103.7    627      59.8
sf -40 C  sch.     pos_lsup_pu_2  387   781   584  336.1   383     111.9   179.8    697      93.0
sf -40 C  ext.     pos_lsup_xc_1  394   588   491  317.4   392     88.3    120.6    457      52.0
sf -40 C  ext.     pos_lsup_pu_1  321   839   580  291.0   332     89.0    105.2    692      65.3
sf -40 C  ext.     pos_lsup_pu_2  409   828   618  340.0   412     117.4   179.9    742      95.8
========  =======  =============  ====  ====  ===  ======  ======  ======  =======  =======  =======

The VDDH figures do not show the limiters halving the current. Against
pos_lsup_xc_1, pos_lsup_pu_1 draws a peak 4 % to 8 % lower on a rising input
and 7 % to 13 % lower on a falling one. Its charge per edge is within 5 % of
that of pos_lsup_xc_1 on a rising input and 21 % to 33 % larger on a falling
one, because its current after a falling input lasts longer. At skew on the
schematic it still draws 46 uA 1 ns after the reference, against 2 uA for
pos_lsup_xc_1. pos_lsup_pu_2 draws 7 % to 12 % more peak current than
pos_lsup_xc_1 on a rising input and 49 % to 64 % more on a falling one, with
28 % to 37 % and 84 % to 101 % more charge. It differs from pos_lsup_pu_1 in
its latch (MP1, MP2, MP4 and MP5 0.40 um wide against 0.30 um, and a larger
MP6) as well as in its output inverter, so these runs do not attribute the
difference to either. On a rising input every cell reaches its peak within
11 ps of its tplh, so that peak is set by the output inverter charging X and
not by the latch. At skew the falling-input current of pos_lsup_xc_1 is a
plateau of 75 uA to 80 uA from about 250 ps to 650 ps with two humps of
almost equal height. Its peak therefore lies at 307 ps on the schematic and
at 597 ps on the extracted netlist, while the two values differ by 3 %.

pos_lsup_pu_1 is faster to a rising output and slower to a falling one than
pos_lsup_xc_1. Its tp is 11 % to 14 % longer than that of pos_lsup_xc_1 on
the schematic and 18 % to 20 % longer on the extracted netlist.
pos_lsup_pu_2 has the tplh of pos_lsup_xc_1 within 4 % and a tphl 38 % to
42 % longer, so its tp is 22 % to 26 % longer. Part of the longer tphl of
both pu cells may come from their narrower input PMOS, and these runs do not
separate it from the latch. At both corners the extracted netlist is slower
than the schematic, by 3 % to 4 % for pos_lsup_xc_1, by 6 % for
pos_lsup_pu_2 and by 9 % for pos_lsup_pu_1.

6.3 Pull-down width
-------------------

The pull-down of both pu cells was swept at skew_1p08V_3p60V_125C with MN1
and MN2 made of one to five 0.6 um fingers at L = 0.45 um. Each point is a
copy of the cell's schematic in which only these two devices and the cell
name are changed, written under ``build/contention/widths/``. These variants
exist as schematics only. They were not drawn, so they have no layout, no LVS
and no extracted figures. A point switches by the rule of Section 2.1, and
its contention figures follow Section 6.1. The results are listed below,
with tp in ps, peaks in uA (time in ps) and charges in fC.

=============  ==  =====  =====  ====  ======  ======  ======  =======  =======  =======
Cell           ng  Ratio  Edges  tp    Rising  Rising  Rising  Falling  Falling  Falling
                                       peak    at      charge  peak     at       charge
=============  ==  =====  =====  ====  ======  ======  ======  =======  =======  =======
pos_lsup_pu_1  1   2.00   0/10   --    38.1    26      4.1     18.8     997      72.9
pos_lsup_pu_1  2   4.00   10/10  1587  120.8   1000    161.7   47.0     1000     92.9
pos_lsup_pu_1  3   6.00   10/10  959   164.1   662     99.8    70.7     1000     67.8
pos_lsup_pu_1  4   8.00   10/10  787   186.7   488     87.1    72.7     902      62.2
pos_lsup_pu_1  5   10.00  10/10  723   206.9   408     83.8    73.2     852      61.7
pos_lsup_pu_2  1   1.50   0/10   --    41.2    26      3.5     18.6     997      71.2
pos_lsup_pu_2  2   3.00   0/10   --    76.5    1000    452.5   168.4    0        43.1
pos_lsup_pu_2  3   4.50   10/10  1274  200.7   1000    182.7   66.0     917      116.7
pos_lsup_pu_2  4   6.00   10/10  917   223.6   678     131.1   125.8    1000     100.6
pos_lsup_pu_2  5   7.50   10/10  787   242.0   527     114.3   129.3    937      96.8
=============  ==  =====  =====  ====  ======  ======  ======  =======  =======  =======

With one finger neither cell ever flips, and X never falls below 3.597 V
(99.9 % of VDDH), so the figures of those rows are no contention. With two
fingers pos_lsup_pu_2 follows the input, but X has reached only about 2.7 V
(74 % of VDDH) when the input falls again, and the half-flipped latch still
draws 156 uA to 172 uA from VDDH from 3 ns after the rising input until the
input falls. That point fails the 90 % threshold, and its falling-input peak
lies at the reference time because that current is still flowing there. A
peak at 1000 ps lies on the end of its window, where the current was still
rising, and it appears only at points of two to four fingers. The
five-finger rows are the drawn sizes and repeat the schematic figures of
Section 6.2.

The least switching ratio of each pu cell is listed below beside that of
pos_lsup_xc_1 at the same corner on its schematic (Section 2.2). The margin
is the drawn ratio (10.0, and 7.5 for pos_lsup_pu_2) divided by the least
switching ratio. The pu sweep steps the ratio by 2.0 for pos_lsup_pu_1 and
by 1.5 for pos_lsup_pu_2, against 0.37 for the one-finger points of
pos_lsup_xc_1, so its boundary is known more coarsely.

==============  =======  ===============  ===============  ======
Cell            Step     Largest failing  Least switching  Margin
==============  =======  ===============  ===============  ======
pos_lsup_xc_1   0.37     4.44             4.81             2.08
pos_lsup_pu_1   2.00     2.00             4.00             2.50
pos_lsup_pu_2   1.50     3.00             4.50             1.67
==============  =======  ===============  ===============  ======

pos_lsup_pu_1 switches with a pull-down of two fingers (1.2 um) and
pos_lsup_pu_2 needs three (1.8 um). pos_lsup_pu_1 switches at a ratio of
4.00, where pos_lsup_xc_1 fails (4.44), so it needs a ratio at least 0.44
lower than pos_lsup_xc_1. The sweep does not tell how much of that comes from
the limiters and how much from the NMOS pair, MP6 and MP7. The boundary of
pos_lsup_pu_2 lies between 3.00 and 4.50 and may coincide with that of
pos_lsup_xc_1, so no change in the ratio its latch needs is resolved. Because
its drawn ratio is only 7.5, pos_lsup_pu_2 has the smallest margin of the
three cells. The cold skew corner, where pos_lsup_xc_1 needs its largest
ratio, was not swept.

6.4 Measurement check
---------------------

One run was measured a second time by ngspice itself. A copy of the
schematic deck of ``pu1_tran`` at skew_1p08V_3p60V_125C was given
``meas tran ... when v(a)=0.54`` for the rising edge of cycle 3 and the
falling edge of cycle 4, then ``meas ... integ i(vvddh)`` over 4 ns and
``meas ... min i(vvddh)`` over 1 ns from each crossing. The comparison is
listed below.

======================  =============  =============
Figure                  Script         ngspice
======================  =============  =============
Rising, crossing (ns)   21.0250        21.0250
Rising, charge (fC)     83.7543        83.7555
Rising, peak (uA)       206.8910       206.8910
Falling, charge (fC)    61.6698        61.6651
Falling, peak (uA)      73.1625        73.1625
======================  =============  =============

The peaks and their times agree exactly, and the charges agree within 0.01 %.
``tests/test_pu_contention.py`` checks the figures on synthetic waveforms
against hand calculations.

6.5 Reproduction
----------------

The figures of this section were produced by ``taskset -c 2-7 python3
benches/pu_contention.py`` at commit b007db1, run from the root of an export
of that commit with ``PDK_ROOT`` pointing at the kit installation and with
``build/gds/`` and ``build/extracted/`` of the working tree copied in. A
second run printed the same figures. ``make studies`` runs the same script
without ``taskset``. The script runs the three commands below, with at most
three runs at once and one ngspice thread per run. BENCHES stands for the
ten variant benches (``pu1_tran_mn1`` to ``pu1_tran_mn5`` and
``pu2_tran_mn1`` to ``pu2_tran_mn5``).

.. code-block:: sh

   signoff sim signoff/poshcells.toml xc_tran pu1_tran pu2_tran \
       --corner skew_1p08V_3p60V_125C,skewcold_1p08V_3p60V_m40C \
       --out build/contention/compare_schematic -j 3 --schematic
   signoff sim signoff/poshcells.toml xc_tran pu1_tran pu2_tran \
       --corner skew_1p08V_3p60V_125C,skewcold_1p08V_3p60V_m40C \
       --out build/contention/compare_extracted -j 3
   signoff sim build/contention/widths/pu_width.toml BENCHES \
       --corner skew_1p08V_3p60V_125C \
       --out build/contention/widths_schematic -j 3 --schematic

For the extracted runs signoff extracts each cell from ``build/gds/`` and
compares it with its schematic. All three matched, and the netlists
simulated are those of ``build/extracted/``. ``python3
benches/pu_contention.py compare`` and ``python3 benches/pu_contention.py
widths`` run one part each. For the runs at b007db1, ``SIGNOFF`` named a
wrapper that passes ``-j 2`` to signoff in place of ``-j 3``, so at most two
runs went at once. The whole study then took 26 s and 27 s in two runs on
cores 2 to 7, which other simulations shared.
