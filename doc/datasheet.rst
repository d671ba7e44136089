..
   ============================================================================
   datasheet.rst  shifter bench figures beside the kit's LevelUp
   ============================================================================

=====================================
Level-up shifter bench and comparison
=====================================

1. Bench
========

Every level-up shifter of the library is measured in one transient bench,
after the comparison metrics of *Event-Aware Transient Level Shifter with a
Detailed Study of the Cross-Coupled and Current-Mirror Level Shifters*
(Section 2.4, Equations 2 to 5) and its measurement procedure (Section 3.2).
Input A is a pulse from 0 V to VDD with a 10 ns period and 50 ps edges, the
first rising edge starting at 1 ns. X drives 10 fF. Five cycles are run, and
every figure is taken over cycles 2 to 5 (10 ns to 50 ns), with one rising and
one falling edge in each cycle. The figures printed by the bench are listed
below.

=============  ====  ============================================================
Figure         Unit  Definition
=============  ====  ============================================================
tplh, tphl     ps    A at VDD/2 to X at VDDH/2, mean of four edges
tp             ps    Mean of tplh and tphl (Equation 2)
voh, vol       V     Mean of X over the last 1 ns before each input edge,
                     worst of four
trise, tfall   ps    X from 10 % to 90 % of its swing (voh - vol) and back,
                     mean of four edges
tedge          ps    Slower of trise and tfall
swing          %     (voh - vol) / VDDH
pavg           uW    VDD and VDDH currents times their voltages, over four
                     whole periods (Equation 3)
pdp            fJ    pavg times tp (Equation 4)
ecycle         fJ    pavg over the input frequency (Equation 5)
istat_a0, a1   nA    VDD plus VDDH current in a DC operating point with A held
                     at 0 V and at VDD; istat is the larger
=============  ====  ============================================================

The input source's own current is not counted in pavg or istat. The bench
writes its waveforms, and a test recomputes tplh, tphl, tp, trise, tfall,
voh, vol and ecycle from them with numpy at the typical corner. The times and
ecycle must agree with the simulator's measurements within 1 %, and voh and
vol within 1 mV.

A measure that finds no crossing, as on an output that does not switch,
leaves every transient figure unprinted. signoff then reports each row of
the bench as not measured.

The power-up bench holds VDD and A at 0 V and ramps VDDH from 0 V, once in
1 us and once in 10 ns, then holds it for 1 us. It prints X as a share of
VDDH and the VDDH current at the end of each hold. Two more copies take VDD
up first, in 10 ns, with A held low and high, and then ramp VDDH in 1 us.
The time step is held to 0.1 ns by the deck parameter tstep, because the
race between the two internal nodes during the 10 ns ramp can end otherwise
with longer steps (Section 2.3). The benches of the pu cells hold the step
to tstep for the first 200 ns only, by a source that drives nothing and has
a corner every tstep there, and let it grow to hold_step (1 ns) afterwards
(Section 3.6). They also print split_mv, N2 minus N1 as VDDH first passes
1.0 V, the worse of the two ramps.

Three more benches run on the pu cells only. The ramps bench holds VDD and
A at 0 V and ramps VDDH in 100 us, 1 ms and 10 ms, each held for half its
length, and prints X after each and the worst (x_ramps_pct). The cycle bench
takes VDD and VDDH up with A low, so that X is low, drops both in 10 ns,
keeps them off for a time set by the deck parameter off_time (1 us unless a
run sets it), then ramps VDDH alone in 10 ns and prints X 1 us later
(x_cycle_pct). The VDD-off bench takes both supplies up with A low in one
copy and high in the other, drops VDD and A in 10 ns while VDDH stays up,
and prints X after a time set by hold_time (1 ms unless a run sets it) as
x_off_a0_pct and x_off_a1_pct. The ramps, cycle and VDD-off benches lower
ngspice's gmin to 1e-15 S and abstol to 1e-16 A, because over their long
holds leakage currents of femtoamps decide the latch.

2. pos_lsup_xc_1
================

2.1 Transient figures
---------------------

The figures of pos_lsup_xc_1 on its extracted netlist at every corner of the
sign-off configuration are listed below. swing is 100 % at every corner.

==========================  =====  =====  ====  =====  =====  ====  ====  ======  ========  ========
Corner                      tplh   tphl   tp    trise  tfall  pavg  pdp   ecycle  istat_a0  istat_a1
                            (ps)   (ps)   (ps)  (ps)   (ps)   (uW)  (fJ)  (fJ)    (nA)      (nA)
==========================  =====  =====  ====  =====  =====  ====  ====  ======  ========  ========
typ_1p20V_3p30V_25C         233    498    366   193    190    34.3  12.5  343     0.015     0.026
slow_1p08V_3p00V_125C       489    889    689   350    296    30.1  20.7  301     0.109     0.251
fast_1p32V_3p60V_m40C       137    320    228   123    138    39.8  9.1   398     0.023     0.015
skew_1p08V_3p60V_125C       535    779    657   293    233    50.8  33.3  508     0.416     3.47
skewcold_1p08V_3p60V_m40C   394    588    491   189    159    51.6  25.4  516     0.006     0.003
slowcold_1p08V_3p00V_m40C   367    674    520   249    199    30.1  15.6  301     0.001     < 0.001
==========================  =====  =====  ====  =====  =====  ====  ====  ======  ========  ========

Every binding row of the specification for this cell is met at all six
corners: tp at most 1500 ps (worst 689 ps, slow), tedge at most 600 ps (worst
350 ps, slow), swing at least 95 %, istat at most 200 nA (worst 3.47 nA,
skew) and ecycle at most 2000 fJ (worst 516 fJ, skewcold). The stretch goal of
tp at most 300 ps at the typical corner is not met (366 ps). tphl is the
longer delay at every corner, because N1 rises through the minimum-width
pull-up MP1.

2.2 Power-up with VDD off
-------------------------

The power-up figures are listed below. They are read 1 us after the ramp,
before X has settled. With VDD off pos_lsup_xc_1 has no power-up level. X can
end at 0 V, part-way or at VDDH, depending on corner and ramp, and where it
stops part-way the output inverter conducts. The cell has no path that
decides N1 while VDD is off, so the VDDH current is reported, not bounded.
The stretch goal of 100 nA is missed at two corners, with 14.2 uA at slow
(10 ns ramp) and 57.8 uA at skew (1 us ramp). At the typical corner X is at
0 V after both ramps with 13 pA, so N1, the output inverter's input, is then
high enough to hold its pull-up off. The poshcells architecture (Section 2)
expects about 86 uA there, and this bench does not reproduce that figure.
Nor is X held high when VDD falls with VDDH up after X was high
(*Characterisation and Liberty views*, Section 1), so a block whose VDD can
go off while VDDH stays up must use pos_lsup_pu_1 or pos_lsup_pu_2
(Section 3.4).

==========================  ========  ========  ============  ============  =========  =========
Corner                      X, 1 us   X, 10 ns  IVDDH, 1 us   IVDDH, 10 ns  X, VDD     X, VDD
                            (%)       (%)       (nA)          (nA)          first, A   first, A
                                                                            low (%)    high (%)
==========================  ========  ========  ============  ============  =========  =========
typ_1p20V_3p30V_25C         0.0       0.0       0.011         0.013         0.0        100
slow_1p08V_3p00V_125C       0.0       4.1       0.070         14 200        0.0        100
fast_1p32V_3p60V_m40C       0.0       0.0       0.011         0.011         0.0        100
skew_1p08V_3p60V_125C       72.4      16.8      57 800        52 400        0.0        100
skewcold_1p08V_3p60V_m40C   0.0       0.0       0.009         0.010         0.0        100
slowcold_1p08V_3p00V_m40C   0.0       0.0       0.001         0.002         0.0        100
==========================  ========  ========  ============  ============  =========  =========

With VDD up first the output follows A at every corner.

2.3 Time step of the power-up bench
-----------------------------------

The power-up bench was run at four time steps, and X after the 10 ns ramp is
listed below as a share of VDDH.

==========================  ======  ======  =======  =======
Corner                      2 ns    0.1 ns  0.05 ns  0.02 ns
                            (%)     (%)     (%)      (%)
==========================  ======  ======  =======  =======
typ_1p20V_3p30V_25C         13.5    0.0     0.0      0.0
slow_1p08V_3p00V_125C       0.0     4.12    4.12     4.16
fast_1p32V_3p60V_m40C       0.0     0.0     0.0      0.0
skew_1p08V_3p60V_125C       71.3    16.84   16.81    16.85
skewcold_1p08V_3p60V_m40C   10.7    0.0     0.0      0.0
slowcold_1p08V_3p00V_m40C   0.0     0.0     0.0      0.0
==========================  ======  ======  =======  =======

With 2 ns steps the race ends otherwise at four corners. At 0.05 ns and
0.02 ns every X of the bench lies within 0.04 % of VDDH of its value at
0.1 ns, and every VDDH current within 0.7 %. After the 1 us ramp and with VDD
up first, X is the same at all four steps within 0.06 % of VDDH.

3. pos_lsup_pu_1 and pos_lsup_pu_2
==================================

3.1 Transient figures
---------------------

The pu cells add to the latch of pos_lsup_xc_1 a current-limiting PMOS in
series with each cross-coupled pull-up, a cross-coupled NMOS pair and two
power-up PMOS. MP6 has its gate on N2 and its source, drain and body on
VDDH, so it conducts nothing and couples N2 to VDDH while VDDH ramps. MP7
runs from VDDH to N2 with its gate on VDDH, so it is off, and its leakage
holds N2 above N1 while a slow ramp leaves the latch to leakage. The figures
of the shifter bench on the extracted netlists are listed below (delays and
edges in ps, power in uW, energy in fJ, static current in nA).

==========================  =============  ====  ====  ====  =====  =====  ====  ======  =======
Corner                      Cell           tplh  tphl  tp    trise  tfall  pavg  ecycle  istat
==========================  =============  ====  ====  ====  =====  =====  ====  ======  =======
typ_1p20V_3p30V_25C         pos_lsup_pu_1  240   843   542   191    290    42.2  422     0.0192
typ_1p20V_3p30V_25C         pos_lsup_pu_2  267   769   518   160    220    53.4  534     0.0193
slow_1p08V_3p00V_125C       pos_lsup_pu_1  456   1458  957   330    457    34.7  347     0.194
slow_1p08V_3p00V_125C       pos_lsup_pu_2  525   1342  934   292    342    44.2  442     0.202
fast_1p32V_3p60V_m40C       pos_lsup_pu_1  147   544   345   125    207    51.9  519     0.0166
fast_1p32V_3p60V_m40C       pos_lsup_pu_2  158   490   324   100    159    65.8  658     0.0169
skew_1p08V_3p60V_125C       pos_lsup_pu_1  435   1139  787   278    347    57.7  577     2.63
skew_1p08V_3p60V_125C       pos_lsup_pu_2  556   1106  831   283    261    80.3  803     2.65
skewcold_1p08V_3p60V_m40C   pos_lsup_pu_1  321   839   580   193    230    56.8  568     0.00384
skewcold_1p08V_3p60V_m40C   pos_lsup_pu_2  409   828   618   189    174    78.0  780     0.00390
slowcold_1p08V_3p00V_m40C   pos_lsup_pu_1  342   1074  708   238    302    33.3  333     0.000705
slowcold_1p08V_3p00V_m40C   pos_lsup_pu_2  393   1011  702   207    226    41.7  417     0.000705
==========================  =============  ====  ====  ====  =====  =====  ====  ======  =======

Every row of the specification holds at every corner, the least margins
being tp at slow (957 ps and 934 ps against 1500 ps) and the slower edge of
pos_lsup_pu_2 at slow (342 ps against 400 ps). Swing is 100 % throughout.
tphl is the slower delay, because N1 rises through two 0.30 um PMOS in
series (0.40 um in pos_lsup_pu_2). Beside pos_lsup_xc_1 (its figures at the
same corners in the ``signoff run`` of Section 5) tp is 18 % to 51 % longer
and the energy per cycle 10 % to 31 % higher for pos_lsup_pu_1, and 26 % to
42 % and 39 % to 66 % for pos_lsup_pu_2. Their contention current is
compared in *Width-ratio study of pos_lsup_xc_1*, Section 6.

3.2 Power-up with VDD off
-------------------------

The power-up figures are listed below. X comes up at VDDH after both ramps
at every corner, and the VDDH current at the end of the hold is under
0.2 nA. With VDD up first X follows A at every corner (0 % with A low,
100 % with A high, not listed).

==========================  =============  ========  ========  ===========  ============  =========  ==========
Corner                      Cell           X, 1 us   X, 10 ns  IVDDH, 1 us  IVDDH, 10 ns  Split,     Split,
                                           (%)       (%)       (nA)         (nA)          1 us (mV)  10 ns (mV)
==========================  =============  ========  ========  ===========  ============  =========  ==========
typ_1p20V_3p30V_25C         pos_lsup_pu_1  100       100       0.049        0.052         997        104
typ_1p20V_3p30V_25C         pos_lsup_pu_2  100       100       0.054        0.057         998        144
slow_1p08V_3p00V_125C       pos_lsup_pu_1  100       100       0.154        0.161         997        111
slow_1p08V_3p00V_125C       pos_lsup_pu_2  100       100       0.169        0.176         997        150
fast_1p32V_3p60V_m40C       pos_lsup_pu_1  100       100       0.040        0.041         998        102
fast_1p32V_3p60V_m40C       pos_lsup_pu_2  100       100       0.044        0.046         998        142
skew_1p08V_3p60V_125C       pos_lsup_pu_1  100       100       0.179        0.180         998        117
skew_1p08V_3p60V_125C       pos_lsup_pu_2  100       100       0.194        0.195         998        159
skewcold_1p08V_3p60V_m40C   pos_lsup_pu_1  100       100       0.038        0.039         532        101
skewcold_1p08V_3p60V_m40C   pos_lsup_pu_2  100       100       0.042        0.043         809        142
slowcold_1p08V_3p00V_m40C   pos_lsup_pu_1  100       100       0.035        0.036         118        108
slowcold_1p08V_3p00V_m40C   pos_lsup_pu_2  100       100       0.038        0.040         158        149
==========================  =============  ========  ========  ===========  ============  =========  ==========

After the 1 us ramp the latch has resolved before VDDH reaches 1.0 V at the
hot and typical corners, so split_mv comes from the 10 ns ramp at every
corner. Over 30 mismatch samples at the typical corner it lies between
101.3 mV and 106.5 mV (sigma 1.3 mV) for pos_lsup_pu_1 and between 141.7 mV
and 147.2 mV (sigma 1.2 mV) for pos_lsup_pu_2, against the 50 mV bound.

3.3 Slow ramps
--------------

X after VDDH ramps of 100 us, 1 ms and 10 ms with VDD and A at 0 V is
listed below, as a share of VDDH in the run without mismatch and as the
number of 30 mismatch samples that came up with X under 90 %.

==========================  =============  ======  ======  ======  ==============
Corner                      Cell           100 us  1 ms    10 ms   Samples low
                                           (%)     (%)     (%)     100 us, 1 ms,
                                                                   10 ms
==========================  =============  ======  ======  ======  ==============
typ_1p20V_3p30V_25C         pos_lsup_pu_1  100     100     100     0, 0, 0
typ_1p20V_3p30V_25C         pos_lsup_pu_2  100     100     100     0, 0, 0
slow_1p08V_3p00V_125C       pos_lsup_pu_1  100     100     100     0, 0, 0
slow_1p08V_3p00V_125C       pos_lsup_pu_2  100     100     100     0, 0, 0
fast_1p32V_3p60V_m40C       pos_lsup_pu_1  100     0       100     0, 2, 0
fast_1p32V_3p60V_m40C       pos_lsup_pu_2  100     100     100     1, 1, 0
skew_1p08V_3p60V_125C       pos_lsup_pu_1  100     100     100     0, 0, 0
skew_1p08V_3p60V_125C       pos_lsup_pu_2  100     100     100     0, 0, 0
skewcold_1p08V_3p60V_m40C   pos_lsup_pu_1  100     0       100     2, 2, 1
skewcold_1p08V_3p60V_m40C   pos_lsup_pu_2  100     0       100     2, 5, 0
slowcold_1p08V_3p00V_m40C   pos_lsup_pu_1  0       0       100     4, 5, 3
slowcold_1p08V_3p00V_m40C   pos_lsup_pu_2  100     100     100     6, 11, 5
==========================  =============  ======  ======  ======  ==============

At 125 C and at 25 C leakage decides the latch, and MP7's leakage holds N2
above N1, so X comes up high after every ramp in every sample. Before MP7
was added, 19 of 30 samples of pos_lsup_pu_1 came up low at the skew corner
with a 1 ms or 10 ms ramp (a run of the working tree after commit 90ecbb9,
not kept). At -40 C the latch is left to currents of
femtoamps. There the outcome of the same cell changed from run to run as
the time step and gmin and abstol were changed, and the cases that came up
low moved between ramps, so the lows at -40 C above are not a resolved
result, and neither are the highs. The project's rows pu1_powerup_slow and
pu2_powerup_slow therefore hold at the typical and 125 C corners only, in
every sample, and the cold case stays open in signoff/pending.

3.4 VDD off with VDDH up
------------------------

With VDD at 0 V both pull-downs are off, and the cross-coupled PMOS and
NMOS pairs hold N1 and N2 from VDDH. The pu cells are then a VDDH latch,
and X keeps the level it had when VDD fell, for as long as VDDH stays up.
X powers up high only when VDDH starts from 0 V with N1 and N2 discharged,
which after a power cycle takes the off time of Section 3.5. X after VDD
and A fell, as a share of VDDH, is listed below. Every corner gave the same
levels, within 0.001 % of VDDH.

=============  ================  ======  ======  ======
Cell           A before VDD      1 us    1 ms    100 ms
               fell              (%)     (%)     (%)
=============  ================  ======  ======  ======
pos_lsup_pu_1  low               0       0       0
pos_lsup_pu_1  high              100     100     100
pos_lsup_pu_2  low               0       0       0
pos_lsup_pu_2  high              100     100     100
=============  ================  ======  ======  ======

3.5 Power cycle
---------------

X after a power cycle with A low (X low before it) is listed below as a
share of VDDH for five off times, with the least of them after which X came
up high.

==========================  =============  ======  ======  ======  ======  ======  ==========
Corner                      Cell           1 us    100 us  1 ms    10 ms   100 ms  Least off
                                           (%)     (%)     (%)     (%)     (%)     time
==========================  =============  ======  ======  ======  ======  ======  ==========
typ_1p20V_3p30V_25C         pos_lsup_pu_1  0       0       100     100     100     1 ms
typ_1p20V_3p30V_25C         pos_lsup_pu_2  0       100     100     100     100     100 us
slow_1p08V_3p00V_125C       pos_lsup_pu_1  0       100     100     100     100     100 us
slow_1p08V_3p00V_125C       pos_lsup_pu_2  0       100     100     100     100     100 us
fast_1p32V_3p60V_m40C       pos_lsup_pu_1  0       0       0       100     100     10 ms
fast_1p32V_3p60V_m40C       pos_lsup_pu_2  0       0       100     100     100     1 ms
skew_1p08V_3p60V_125C       pos_lsup_pu_1  0       100     100     100     100     100 us
skew_1p08V_3p60V_125C       pos_lsup_pu_2  100     100     100     100     100     1 us
skewcold_1p08V_3p60V_m40C   pos_lsup_pu_1  0       0       0       0       100     100 ms
skewcold_1p08V_3p60V_m40C   pos_lsup_pu_2  0       0       0       100     100     10 ms
slowcold_1p08V_3p00V_m40C   pos_lsup_pu_1  0       0       0       0       0       over 100 ms
slowcold_1p08V_3p00V_m40C   pos_lsup_pu_2  0       0       0       0       100     100 ms
==========================  =============  ======  ======  ======  ======  ======  ==========

Charge left on N1 decides the latch when VDDH returns, and with both
supplies off it drains only by leakage. A shorter power cycle than the one
listed leaves X low. An off time of 100 us is enough for both cells at
125 C, 1 ms at 25 C, 10 ms at ff -40 C and 100 ms at sf -40 C, and at
ss -40 C pos_lsup_pu_1 is still low after 100 ms. pos_lsup_pu_2 needs the
shorter time at every corner but slow, where both need 100 us. This is
listed in signoff/pending as unmet.

The same bench with ngspice's default gmin (1e-12 S) and abstol gave the
same level at 59 of the 60 points. The exception is pos_lsup_pu_1 at
fast_1p32V_3p60V_m40C, which came up high after 1 ms there. At -40 C the
nodes drain through currents of femtoamps, as on the slow ramps of Section
3.3, so the cold rows above carry the same doubt.

3.6 Time step of the power-up bench
-----------------------------------

The pu power-up bench was run with hold_step at 1 ns and at 0.1 ns, the
latter holding the step to 0.1 ns over the whole run. At every corner and
for both cells X, split_mv of the 10 ns ramp and the VDDH currents agree to
the digits of Section 3.2, and the split of the 1 us ramp within 6 % (at
sf -40 C; within 0.1 % elsewhere). On the
first form of the cells (MP6 beside MP1 as a pull-up), a run with steps of
up to 1 ns from the start ended the fast ramp with X low at three corners
where steps of 0.1 ns gave X high, which is why the window is there.

4. Beside the kit's sg13g2_LevelUp
==================================

The kit's sg13g2_LevelUp, taken from the kit's IO netlist
(libs.ref/sg13g2_io/spice), was run in the same bench, with the same model
sections, temperature and supplies, at the four corners of the specification.
Its netlist has no layout parasitics, while pos_lsup_xc_1 runs on its
extracted netlist. The kit's cell sits inside the IO pad ring. Its Activ,
GatPoly and Metal1 shapes in the kit's IO layout span 3.51 um by 18.80 um
(66.0 um2). pos_lsup_xc_1 occupies 68.95 um2 (19 sites), and 75.44 um2 by
the bounding box that signoff's area row measures. The figures are listed
below.

=====================  ==============  =========  =========  =======  =========  =========  =========  ========  ===========  ==========
Corner                 Cell            tplh (ps)  tphl (ps)  tp (ps)  Rise (ps)  Fall (ps)  Pavg (uW)  PDP (fJ)  Ecycle (fJ)  Istat (nA)
=====================  ==============  =========  =========  =======  =========  =========  =========  ========  ===========  ==========
typ_1p20V_3p30V_25C    pos_lsup_xc_1   233        498        366      193        190        34         13        343          0.0258
typ_1p20V_3p30V_25C    sg13g2_LevelUp  538        628        583      186        205        80         47        797          0.171
slow_1p08V_3p00V_125C  pos_lsup_xc_1   489        889        689      350        296        30         21        301          0.251
slow_1p08V_3p00V_125C  sg13g2_LevelUp  1323       1249       1286     352        315        73         94        735          1.8
fast_1p32V_3p60V_m40C  pos_lsup_xc_1   137        320        228      123        138        40         9         398          0.0228
fast_1p32V_3p60V_m40C  sg13g2_LevelUp  278        412        345      110        154        94         32        939          0.268
skew_1p08V_3p60V_125C  pos_lsup_xc_1   535        779        657      293        233        51         33        508          3.47
skew_1p08V_3p60V_125C  sg13g2_LevelUp  1605       1833       1719     306        256        154        264       1537         22.7
=====================  ==============  =========  =========  =======  =========  =========  =========  ========  ===========  ==========

At the typical corner pos_lsup_xc_1 has 63 % of the kit cell's tp and 43 % of
its energy per cycle, and at the skew corner 38 % and 33 %. At the skew corner the kit cell's tp (1719 ps) lies above the 1500 ps that
this library's specification sets for its own shifters.

The xc figures of this table agree with those of Section 2.1 to the last digit
shown, although the two were made by different drivers of the same bench.

5. Reproduction
===============

Every figure above but those of Section 2.3 comes from a run of commit
47cf2b3 from the repository root, after ``make``, by the commands below.

.. code-block:: sh

   signoff sim signoff/poshcells.toml xc_tran xc_powerup --out build/datasheet
   python3 benches/levelup_kit.py

The first prints the figures of Section 2 for each corner. The second runs
the bench of Section 1 on both cells under the corner model sections that
signoff loads, with one ngspice thread per run and each run in its own folder
under build/levelup/. It prints the table of Section 3 and the kit cell's
extent, read from the kit's IO layout with KLayout. ``make studies`` runs the
second command too.

The figures of Section 2.3 come from a run of commit 8c87dd6 from the
repository root, after ``make``, by the command below.
Each step is set through tstep, and the run at 0.1 ns repeats the figures of
Section 2.2 to the digits shown there.

.. code-block:: sh

   signoff sim -j 3 signoff/poshcells.toml xc_powerup --at tstep=2n,0.1n,0.05n,0.02n --out build/powerup-steps

The figures of Section 3 but Sections 3.4 and 3.5 come from runs of commit
b007db1 from the repository root, after ``make``, by the commands below. The figures of
pos_lsup_xc_1 that Section 3.1 compares with come from the ``signoff run``
of ``make test`` on the same sources.

.. code-block:: sh

   signoff sim -j 5 signoff/poshcells.toml pu1_tran pu2_tran pu1_powerup pu2_powerup --out build/datasheet-pu3
   signoff sim -j 5 signoff/poshcells.toml pu1_ramps pu2_ramps --corner CORNERS --out build/datasheet-ramps2
   signoff sim -j 2 signoff/poshcells.toml pu1_ramps pu2_ramps --samples 0 --corner CORNER --out build/datasheet-ramps3/CORNER
   signoff sim -j 5 signoff/poshcells.toml pu1_powerup pu2_powerup --samples 0 --at hold_step=1n,0.1n --out build/powerup-holdsteps2

CORNERS stands for the six corners of the configuration, and the third
command was run once for each of them, because signoff refuses to run the
ramps bench, which never uses VDD, over corners of several VDD without a
row. The first command also runs the 30 mismatch samples of Section 3.2,
and the second the 30 samples of Section 3.3 at every corner. The other
settings of Section 3.3 (steps of up to 2 us in one run, and ngspice's
default gmin and abstol) were run on an earlier form of the cells in the
working tree before commit 81d8ade, and so was the first form of Section
3.6. None of those runs is kept.

The figures of Sections 3.4 and 3.5 come from runs of commit 3039718 from
the repository root, after ``make``, by the commands below. The run with
ngspice's default gmin and abstol in Section 3.5 is the second command on
commit 224671d, whose cycle bench did not yet lower them.

.. code-block:: sh

   signoff sim -j 6 signoff/poshcells.toml pu1_vddoff pu2_vddoff --at hold_time=1u,1m,100m --out build/datasheet-vddoff2
   signoff sim -j 6 signoff/poshcells.toml pu1_cycle pu2_cycle --at off_time=1u,100u,1m,10m,100m --out build/datasheet-cycle4
