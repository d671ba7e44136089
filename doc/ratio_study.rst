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
