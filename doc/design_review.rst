..
   ============================================================================
   design_review.rst  findings on the plan and their covering tests
   ============================================================================

=============
Design review
=============

1. Findings
===========

The poshcells architecture had three independent reviews before any design
work, as the design review of the architecture states, and a second reading
later (issue 8). Rows R1 to R9 come from the first and rows C1 and C2 from the
second. Every finding, its fix and the test or run that covers it are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1, VDDH on the centre track
     - A VDDH line on the centre track overlaps the Metal3 pad of the VDD via
       stack on every VDD rail. The stack is then dropped or shorts VDD to
       VDDH.
     - high
     - VDDH on two Metal3 lines at y = 2.94 and 4.62 um with the centre track
       free (the poshcells architecture, Section 1.3). The block flow runs
       ``check_power_grid`` on VDD, VSS and VDDH.
     - ``make block``, whose flow runs ``check_power_grid`` on all three nets
       after the fillers are placed, and signoff's routed check (DRC and LVS
       of the routed block) in every CI run (*Test block*, Sections 3 and
       9).
   * - R2, kit buffers on 3.3 V nets
     - The flow buffers ports and repairs nets with 1.2 V kit buffers, which
       then see VDDH on a thin-oxide gate. DRC and LVS of the routed block
       still pass.
     - high
     - ``DONT_BUFFER_PORTS = 1``, ``set_dont_touch`` on every VDDH-domain net
       and poshcells instance, and the project's domain check on the final
       netlist (the poshcells architecture, Section 6).
     - ``make block-check`` runs the domain check on the final netlist in
       every CI run; tests/test_domain.py holds its unit tests, and the
       fault block_buffer_on_vddh is run by signoff's faults check.
   * - R3, stacked cells and ThickGateOx space
     - ThickGateOx drawn to 0.42 um from the top and bottom edges leaves
       0.84 um between two stacked cells, under TGO.e (0.86 um).
     - medium
     - ThickGateOx 0.43 um or more from every cell edge.
     - signoff's abutment check, which places cells above and below each
       other as well as side by side, and its routed check of the test
       block, where the eight shifters stand one above the other in R0 and
       MX. ``make block-check`` fails when no two shifters are stacked.
   * - R4, pos_lsdn_1 PMOS in a VDDH well
     - A thick-oxide PMOS sourced from VDD with its body on VDDH conducts
       about a thousand times less and cannot pull its node high in time. A
       VDD-first power-up also forward-biases its source into an unpowered
       well.
     - medium
     - That PMOS sits in a VDD NWell inside ThickGateOx, body on VDD, 1.80 um
       or more from any VDDH NWell.
     - Not built yet. The pos_lsdn_1 logic check and bench at every corner,
       with a VDD-first power-up case, come with pos_lsdn_1 (issue 7).
   * - R5, series PMOS of the pu cells never off
     - Its gate swings only to VDD while its source is at VDDH, so it limits
       the pull-up current during an input edge but never stops it.
     - medium
     - The plan calls the device a current limiter and claims only the
       reduction in contention.
     - ``make studies`` (*Width-ratio study of pos_lsup_xc_1*, Section 6).
       The VDDH figures there do not show the current halved. Against
       pos_lsup_xc_1 at the skew corners, pos_lsup_pu_1 draws peaks 4 % to
       13 % lower, and pos_lsup_pu_2 draws more.
   * - R6, pu cells cannot power up high
     - With VDD off both pull-downs are off, and the node that must fall
       floats near 0.6 VDDH. The output inverter then conducts, X settles
       low, and the planted fault catches nothing.
     - high
     - A cross-coupled HV NMOS pair on the two internal nodes makes the pu
       cells a VDDH latch while VDD is off, and the VDDH current at the end
       of power-up is bounded. pos_lsup_xc_1 keeps the plain form and reports
       its VDD-off current. The pair alone does not decide the state, and
       the power-up PMOS had to change (Section 7, G1 and G2).
     - Spec rows pu1_powerup, pu1_powerup_current, pu2_powerup and
       pu2_powerup_current at every corner, and the faults
       pu1_extra_pmos_opposite and pu2_extra_pmos_opposite, in
       ``signoff run``.
   * - R7, CI budget
     - The budgets fitted only an eight-core machine with one minute to
       spare. On two cores characterisation alone would exceed the hard
       limit.
     - high
     - Budgets for two cores, 45 minutes in all, with 5 x 5 tables and the
       studies out of CI.
     - The per-stage times that ``.ci/run`` prints.
   * - R8, faults cannot be rebuilt
     - A fault that patches a generator left the old GDS beside a patched
       schematic, and extraction stopped with an error before the named row
       could fail. A whole ``make`` per fault does not fit the budget.
     - high
     - ``make cell CELL=NAME`` rebuilds one cell and is each fault's build.
       Every fault names one spec row.
     - signoff's faults check in ``make test``. The two pu faults rebuild
       their cell with ``make cell CELL=NAME``, and each names one spec
       row.
   * - R9, power-up mismatch row
     - A node settled at VDDH prints the same value in all 30 samples, which
       signoff rejects, and the row could show no mismatch.
     - medium
     - The mismatch row bounds the split between the two internal nodes as
       VDDH passes 1.0 V. The final level stays a per-corner row.
     - Spec rows pu1_powerup_mismatch and pu2_powerup_mismatch (30 samples
       at the typical corner) in ``signoff run``.
   * - C1, no corner combines low VDD with -40 C
     - The finding held. In the first transient sweep of the schematic the
       least switching pull-down to pull-up ratio is larger at sf 1.08/3.60 V
       -40 C (between 5.56 and 5.93) than at sf 125 C (between 4.44 and
       4.81), and larger at ss -40 C (4.81 to 5.19) than at ss 125 C (3.33
       to 3.70).
     - high
     - pos_lsup_xc_1 is sized at a ratio of 10.0, a margin of 1.69 over the
       coldest case. The project's signoff configuration adds the corners
       skewcold_1p08V_3p60V_m40C (sf) and slowcold_1p08V_3p00V_m40C (ss) to
       the four locked ones, so every model and spec check also runs cold.
       The locked limits file is unchanged.
     - ``make studies`` (*Width-ratio study of pos_lsup_xc_1*, Section 2)
       and the two cold corners in ``signoff run``.
   * - C2, pu cells can power up low after a short power cycle
     - With A low, X is low when the supplies drop. If both are off only
       briefly, charge left on the internal nodes can steer the latch back to
       that state as VDDH ramps again, and X comes up low.
     - high
     - The case was run and the finding holds. After 1 us with both
       supplies off, N1 still holds 0.06 V to 0.44 V and X comes up low at
       every corner. No design change was made, because a defined state
       after a short cycle needs a reset that the plan does not hold. The
       run is the bench pu1_sequence (and pu2_sequence), printed as its own
       figure x_cycle_pct and kept out of the power-up rows, so that those
       rows and their faults judge power-up from discharged nodes. Listed in
       signoff/pending as unmet.
     - ``signoff run`` (benches pu1_sequence and pu2_sequence, figure
       x_cycle_pct, no row).

2. Review of the cold-corner change
===================================

The fix of C1 adds corners to the plan's four, so the change had its own
review by a fresh reader who saw only the plan, the case of issue 8 and the
change. Its findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - D1, budget margin
     - Six corners make characterisation 18 minutes on two cores instead of
       12, and the whole CI about 51 minutes against the plan's 45.
     - high
     - Fixed by measurement. The characteriser runs all six corners with
       5 x 5 tables in 61 s on two cores, against the 12 minutes of the
       budget, so every corner has its Liberty file.
     - The per-stage times of ``.ci/run`` (*CI budget*, Section 1).
   * - D2, corner lists merge
     - If signoff replaced the locked corners with the project's, the run
       would lose four corners and still pass.
     - medium
     - None needed. The logic check of this landing lists all six corners
       for pos_lsup_xc_1, so the two lists are added, not replaced.
     - ``signoff run`` (logic items per corner).
   * - D3, odd gaps in a double-height row
     - The narrowest filler is two sites and pos_lsup_xc_1 is 19, so a gap
       of one site cannot be filled and a gap of three needs a three-site
       filler.
     - medium
     - Fixed in the test block. Its fill script puts pos_fill_dh into the
       free spans of every double-height row, and the kit's sg13g2_fill_1
       fills an odd site in both kit rows, beside which every library cell
       passes signoff's abutment check (*Test block*, Section 4).
     - signoff's routed check of the test block.
   * - D4, one-site tap
     - The tap generator took one site, leaving 0.096 um2 VDDH pieces.
     - low
     - Fixed. The shared frame refuses any cell narrower than the Metal3
       least area over the VDDH line width (0.72 um), and the filler's
       ``sites`` range starts at the two sites that this asks for.
     - tests/test_pcells.py, case "fill one site".
   * - D5, sweep sizes differ from the drawn ones
     - The sweep used other output and input inverter sizes than the
       layout, and only the chosen point was run with the drawn sizes, on
       the schematic.
     - medium
     - Fixed. The width-ratio study now sweeps variants drawn by the PCell
       generator, with the drawn inverters, on their schematics and on their
       extracted netlists at the slow, skew and both cold corners. The
       boundary is unchanged but at ss -40 C, where the extracted netlist
       switches one list step lower (4.81). The least margin of the chosen
       ratio stays 1.69 (sf -40 C).
     - ``make studies`` (*Width-ratio study of pos_lsup_xc_1*, Section 2.2).
   * - D6, no area headroom
     - signoff reads 75.44 um2 against 75.6 um2, so one more site fails the
       area row.
     - medium
     - Recorded in the template (Section 9). Further ratio must come from
       the pull-up length within 19 sites.
     - ``signoff run`` (spec row xc_area).
   * - D7, kit Liberty at the cold corners
     - The kit's standard cells have no Liberty at 1.08 V and -40 C, so a
       check that pairs kit views with a corner finds none there.
     - low
     - None needed. The test block's flow reads the typ, slow and fast
       Liberty files, and no cold corner enters it (*Test block*, Section
       1).
     - ``make block``.
   * - D8, documents and signoff disagree
     - The sizing document called the cold corners information only, while
       signoff judges them.
     - low
     - Fixed in the sizing document. The plan's corner table is the
       owner's and still lists four.
     - None.
   * - D9, typical delay goal
     - tp at the typical corner is 354 ps on the schematic, and 366 ps on
       the extracted netlist in the bench xc_tran, against the 300 ps
       stretch row.
     - low
     - None. The row is a stretch row and gates nothing. It is listed in
       signoff/pending as unmet.
     - ``signoff run`` (stretch note of xc_tp_stretch).

3. Review of the first landing
==============================

A review of the first landing read the code and drew the PCells at values
other than the defaults. Its cases, the repair and the covering tests are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - E1, X pin cut off
     - At pull_up_l from 0.555 to 0.575 um and from 0.795 to 0.815 um the
       X stub on its Metal2 track and the output drain strap were 0.02 um
       apart. X floated and the LEF still wrote the stub as pin X.
     - high
     - The drain strap is widened to the pin track. The LEF writer refuses
       an output that reaches no diffusion.
     - tests/test_pcells.py, pull_up_l in 5 nm steps over its range;
       ``make ranges`` (*PCell parameter ranges*, Section 2).
   * - E2, sizes without ranges
     - pull_down_w = 1.2 um drew with M1.b errors, 0.5 um was refused with
       a message about the output pull-up, and the sizing document gave
       another pull-up width range than the generator drew.
     - high
     - Every parameter of every PCell has a range, computed from kit rules
       where one sets it, and a value outside it is refused with a message
       that names the parameter and the range.
     - tests/test_pcells.py, a value past each end and each end itself;
       ``make ranges`` for pos_lsup_xc_1 through drc and lvs.
   * - E3, one-point pin
     - pos_pin with points = 1 drew a stub with one access point.
     - low
     - The pin stub refuses fewer than two points, in the PCell and in the
       code every generator calls.
     - tests/test_pcells.py, case "pin one point".
   * - E4, LEF without antenna or domain data
     - Pin A drives about 1.47 um2 of gate and nothing in the LEF said so,
       nor that A belongs to VDD and X to VDDH.
     - medium
     - ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs from the
       layout, SUPPLYSENSITIVITY and GROUNDSENSITIVITY from the cell table.
     - tests/test_lef.py; tests/test_lef_library.py (hand sum of pin A,
       OpenROAD reads every LEF with no warning).
   * - E5, three set-up commands
     - A fresh machine needed pip, ``make`` and ``make test``.
     - low
     - ``make`` installs the imported packages where they are missing.
       ``.ci/run`` calls ``make`` and ``make test`` only.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - E6, open findings without rows
     - D7 and the pin-access comparison of the counter bits had no row in
       signoff/pending.
     - low
     - Both rows added.
     - None.
   * - E7, bench netlist apart from the schematic
     - The width-ratio deck kept its own netlist and the sweep typed the
       chosen sizes again.
     - medium
     - The sweep reads the chosen sizes from the schematic.
     - tests/test_bench_sizes.py, deck against schematic and the
       generator's defaults.

4. Review of the characterisation change
========================================

The characteriser changes the plan in three places. ``make`` builds the views
into build/ only and ``make views`` writes the committed ones (the poshcells
architecture, Section 3.5, has ``make`` write both), Liberty is written at six
corners, and leakage includes the input's gate current. The change had its
own review by a fresh reader who saw only the plan, the issue and the change.
Its findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - F1, extraction folder
     - The extraction rule passed ``--out build/extract/CELL``, so the
       reader took build/extracted/CELL.spice as never written.
     - high
     - None needed. ``--out`` names the log folder and ``--to`` the netlist
       folder, whose default is build/extracted. The rule now names
       ``--to build/extracted`` as well.
     - ``.ci/run`` on a clean clone, whose build stage characterises from
       those netlists.
   * - F2, leakage summed twice
     - An OpenSTA that adds ``cell_leakage_power`` for the states that the
       ``when`` groups leave out would count two groups per state and
       report no leakage.
     - medium
     - None needed. OpenSTA 3.1.0 on this machine reports 18.57, 30.42 and
       42.26 pW for A held low, toggling at duty 0.5 and held high, the
       Liberty's own figures.
     - A ``report_power`` run on one instance, not kept as a test.
   * - F3, negative delays
     - A cell whose input trips far from 50% of its swing, such as
       pos_lsdn_1, can cross its output before the input's midpoint, and
       the characteriser refused any delay under zero.
     - medium
     - Fixed. A delay is refused only where the output crosses before the
       input ramp starts.
     - tests/test_characterize.py, cases just inside and past that bound.
   * - F4, legal inputs and stored state
     - pos_lsup_ea_1 takes IN and IN_B together and pos_cfglat_hv stores
       its state. The characteriser drives each input on its own and has no
       sequential arcs.
     - medium
     - Open until those cells are built. Listed in signoff/pending.
     - Not built yet (plan order steps 6, 8 and 9).
   * - F5, output slew past the input range
     - At slow_1p08V_3p00V_125C the rising slew of X at 0.2 pF is 3.34 ns,
       beyond the 2.5 ns that any input of the library accepts.
     - medium
     - Fixed. ``max_capacitance`` is set per corner to the load at which the
       slowest output slew reaches 2.5 ns, 0.149 pF at that corner.
     - tests/test_liberty.py, load limit cases and the slow corner's file.
   * - F6, leakage tolerance
     - The leakage runs used the transient abstol of 0.4 nA against
       currents of picoamperes.
     - low
     - Fixed. The leakage runs set abstol to 1 fA. The figures moved in the
       fifth digit.
     - tests/test_liberty_figures.py, leakage against a second simulation.
   * - F7, committed views
     - A corner dropped from the configuration left its Liberty file in
       lib/, and a Verilog model rounded from a figure that rebuilt lets
       differ by 1% could change its text on another machine.
     - low
     - Fixed. ``make views`` clears lib/ first, and signoff's rebuilt check
       fails on a committed file with no built partner. The models are
       written from the committed Liberty file. The departure from the
       plan's Section 3.5 is this finding's record.
     - signoff's rebuilt check in ``make test``.
   * - F8, budget not measured on two cores
     - The pending row of the characterisation budget was removed with only
       an eight-core time on record.
     - low
     - Fixed. The two-core run is in the *CI budget* document.
     - ``.ci/run`` under ``taskset -c 0,1``.
   * - F9, loads on other outputs
     - Outputs that are not under test carry 1 fF whose C V\ :sup:`2` stayed
       in the internal energy of a two-output cell.
     - low
     - Fixed. It is taken off when such an output rises.
     - tests/test_characterize.py, two-output case.

5. Review of the shifter bench change
=====================================

The bench change keeps to the plan but for one addition. The power-up bench
of pos_lsup_xc_1 also runs VDD up first with A held low and high, because
signoff requires every bench to use the corner's VDD. It had its own review
by a fresh reader who saw only the plan, the issue and the change. Its
findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - G1, failed measure reused
     - A ``meas`` that fails inside the bench's cycle loop leaves its vector
       as the previous cycle set it, so a cell that stops switching after
       40 ns printed the healthy delays.
     - medium
     - Fixed in part. Each vector was unlet after use, but a later failure
       left the sums at 0 and the run went on (H5). The deck now presets and
       tests every measure.
     - tests/test_bench_deck.py, a stand-in cell that stops at 40 ns and
       stand-ins stuck low and high.
   * - G2, stale study runs
     - The study read raw files from folders that an earlier study had
       filled, so a run that never happened could count.
     - medium
     - Fixed. Each sweep's folder is removed before its ``signoff sim``.
     - None kept. The next ``make studies`` writes every folder afresh.
   * - G3, energy window
     - With constant supply currents a window of the wrong cycles gives the
       same energy per cycle.
     - low
     - Fixed. A charge pulse in cycle 1 must be left out and one in cycle 5
       must count a quarter.
     - tests/test_waveform.py, energy window case.
   * - G4, rise and fall keys
     - Equal rise and fall ramps in the synthetic waves hid a swap of
       ``trise_ps`` and ``tfall_ps``.
     - low
     - Fixed. The case gives the two edges different ramps.
     - tests/test_waveform.py, ramps case.
   * - G5, kit port order
     - The test checked the instance line against its own copy, not the
       kit's netlist.
     - low
     - Fixed. The test reads the ``.subckt`` line of the kit's IO netlist.
     - tests/test_levelup_kit.py.
   * - G6, edges of the swing
     - The bench took 10 and 90 % of VDDH, where the plan and the reference
       take them of the output swing.
     - low
     - Fixed in the deck and in the numpy figures. The swing is from the
       worst voh and vol of cycles 2 to 5.
     - tests/test_waveform.py, a 0.3 V to 3.0 V output.
   * - G7, power-up race and time step
     - The 10 ns ramp ended otherwise at three corners with 2 ns steps, and
       the plan's 86 uA at the typical corner was not reproduced.
     - low
     - Fixed. The bench steps at 0.1 ns, and a run at 0.05 ns and 0.02 ns
       gave the same results (*Level-up shifter bench and comparison*,
       Section 2.3). The datasheet states the departure from the plan's
       probe.
     - ``signoff run``, row xc_vddoff_stretch (stretch).
   * - G8, Equation 1 device length
     - Vtp and K'p are taken at L = 0.45 um, while the sweep sets the ratio
       through pull-up lengths of 0.40 um to 2.00 um.
     - low
     - None in the method. The study states the limitation.
     - *Width-ratio study of pos_lsup_xc_1*, Section 1.2.
   * - G9, kit cell area and commits
     - No command gave the kit cell's area, and the two documents named
       different commits.
     - low
     - Fixed. The kit bench prints the extent it reads from the kit's IO
       layout, and both documents name the run of one commit.
     - tests/test_levelup_kit.py, area case.
   * - G10, CI time
     - The bench runs in ``signoff run`` and the cross-check's ``signoff
       sim`` had no measured time.
     - low
     - Fixed. The CI budget records the run.
     - *CI budget*, Section 1.
   * - G11, op plot names
     - The static currents were read from plots named op1 and op2, which
       an earlier analysis in the same session would shift.
     - low
     - Fixed. Each current is kept as text straight after its ``op``, and
       the transient plot is named as it was made.
     - tests/test_bench_deck.py, test_held_current_per_state_by_hand, whose
       two held states draw unequal currents (H6).

6. Review of the random-value and plant runs
============================================

A later review drew a random set of accepted PCell values with a fixed seed
and ran them through ``signoff run --only drc,lvs``, planted changes in a
copy of the measurement code, and ran the Liberty views and the bench beside
decks of its own. Its cases, the repair and the covering tests are listed
below. Each plant of H6 was applied to a copy of the repaired tree, and the
named tests failed on it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - H1, contact arrays off pitch
     - A contact array whose slack is an odd number of 5 nm steps was
       centred on a half step, and each cut was then snapped alone, so
       neighbours rounded opposite ways and failed Cnt.b (pos_lsup_xc_1 at
       pull_down_w = 1.005 um, and four primitive values).
     - high
     - Fixed in the canvas. The array moves onto the grid as a whole, so
       every pair of neighbours keeps one pitch.
     - tests/test_draw.py, odd and even spans. ``make test``, the xc sweeps
       (841 variants, drc and lvs). ``make ranges``, the four primitive
       values (*PCell parameter ranges*, Section 2).
   * - H2, X strap misses its contact
     - At pull_down_w = 1.005 um and pull_up_w = 0.335 um the X strap
       started 5 nm above the lowest output drain contact (M1.c1).
     - high
     - Fixed. The strap starts from the drain contacts as drawn.
     - ``make test``, variant pdw_1p005_puw_0p335 and the pull_up_w sweeps.
   * - H3, poly notch at the A pad
     - For pull_down_w from about 0.79 to 0.95 um the A pad and the A gate
       bar left a gap under Gat.b.
     - high
     - Fixed. A gap under Gat.b between the pad and the bar is filled.
     - ``make test``, the pull_down_w sweeps at 1, 2 and 3 fingers.
   * - H4, pull_up_w range in the document
     - The ranges document gave pull_up_w up to 0.39 um for pull_down_w up
       to 0.95 um, where the code allows it up to 0.99 um.
     - low
     - Fixed in the document.
     - tests/test_xc.py, room at 0.99 and 0.995 um.
   * - H5, stuck output prints zeros
     - On a stand-in stuck low or high the transient bench printed every
       delay and edge as 0, and tp = 0 meets the tp row. The deck said that a
       failed measure stopped the sums. It did not (G1).
     - high
     - Fixed. Every measure is preset and tested, and after a miss no
       transient figure is printed, so signoff reports the rows as not
       measured.
     - tests/test_bench_deck.py, test_stuck_output_prints_no_transient_figure
       (low and high).
   * - H6, figure tests that miss plants
     - A doubled held current, the smaller held state, A never held high,
       VDDH current alone, tedge as the faster edge, voh and vol as the best
       of the cycles, a 1000 times looser supply limit and a 3 ns settling
       window all passed. In the Liberty: max_capacitance as the greatest or
       from rising slews only, VDD and VDDH leakage swapped,
       cell_leakage_power as the worst state, rise and fall capacitance
       swapped.
     - medium
     - Fixed by tests with unequal values in both orders: held currents on
       both rails with each state larger in turn within 1 %, edges slower each
       way, levels that differ by cycle, the supply limit just inside and
       just past, limits set by either edge, leakage per rail and per state,
       unequal rise and fall charges.
     - tests/test_bench_deck.py, tests/test_waveform.py,
       tests/test_characterize.py, tests/test_liberty.py and
       tests/test_liberty_figures.py.
   * - H7, X valid with VDD off
     - X had ``power_down_function : "!VDDH + VSS"``. With VDD and A at 0 V
       X can stay high instead of at the A = 0 that the file gives. No
       pg_pin carried ``std_cell_main_rail``.
     - medium
     - Fixed. An output powers down with its own supply or the supply of any
       input it reads off (``"!VDD + !VDDH + VSS"``), and VDD is the main
       rail.
     - tests/test_liberty.py, test_written_power_down_and_main_rail and
       test_sta_reads_written. tests/test_liberty_figures.py,
       test_power_down_with_input_supply.
   * - H8, figures without their run
     - The datasheet's time-step and internal-node figures and the ranges
       document's count of floating lengths named no reproducible run. The
       LEF files did not say that they are generated. The taps' and fillers'
       0 pW leakage was not explained.
     - low
     - Fixed. The time steps are rerun by a named command, the other figures
       are taken out, each LEF names its generator, and the characterisation
       document states that those netlists hold no junction.
     - *Level-up shifter bench and comparison*, Section 2.3.
       tests/test_lef.py, header case.
   * - H9, import running back up
     - poshcells/liberty.py imported the function parser from the
       characteriser.
     - low
     - Fixed. The parser is poshcells/logic.py.
     - pytest, every importer.

Two weaknesses remain. The numpy settling test of tests/test_waveform.py
catches a window longer than 1 ns but not a shorter one. The bench counts a
measure as missed when it returns exactly its preset of -1, which a level
average of -1 V would also do. The pin-capacitance figure test cannot tell a
rise and fall swap apart, because the simulated charges differ by 0.2 %, so
the hand cases of tests/test_characterize.py carry that check.

7. Review of the pu cells
=========================

The pu cells depart from the plan in one place. The plan's Section 2 puts
one extra PMOS beside the pull-up of the node that must rise (MP2, gate N1).
The drawn cells hold two extra PMOS instead. MP6 has its gate on N2, the
node that must rise, and its source, drain and body on VDDH, so it is a gate
capacitor that couples N2 up while VDDH ramps fast. MP7 runs from VDDH to N2
beside MP2 with its gate on VDDH, so it is off, and its leakage holds N2
above N1 while a slow ramp leaves the latch to leakage. The planted faults
move MP6's gate to N1. The change was reviewed by fresh readers who saw only
the plan, the issue and the change, first with MP6 beside MP1 as a pull-up
and then with MP6 alone as a capacitor. Their findings and what was done are
listed below. The runs named are those of *Level-up shifter bench and
comparison*, Section 3, unless another is given.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - G1, extra PMOS beside MP2
     - While VDDH is under the PMOS threshold each internal node follows it
       through the gate capacitance of the PMOS it drives. N1 drives MP2 and
       the output PMOS, N2 only MP1. A pull-up beside MP2 adds gate area to
       N1 as well, and in schematic runs X came up low at every corner for
       the 10 ns and 1 us ramps, so the plan's fault would catch nothing.
     - high
     - Fixed by the change above.
     - Spec rows pu1_powerup and pu2_powerup at every corner, and the faults
       pu1_extra_pmos_opposite and pu2_extra_pmos_opposite.
   * - G2, slow ramps
     - With MP6 beside MP1 as a pull-up, X came up low after VDDH ramps of
       100 us and 1 ms at the 125 C corners (ss, sf, ff, fs), on the
       schematic and on the extracted netlist, because MP6 added leakage to
       N1's pull-up.
     - high
     - Fixed. MP6 is a gate capacitor. The reader's fix, a capacitor plus a
       0.3/0.45 um pull-up beside MP2, gave X low at ss and sf -40 C with a
       1 ms ramp in schematic runs and was not taken. G12 adds MP7.
     - Project rows pu1_powerup_slow and pu2_powerup_slow at the typical
       and 125 C corners (benches pu1_ramps and pu2_ramps).
   * - G3, wiring capacitance
     - In the reader's runs on a copy of the cell, 0.5 fF to 1 fF of wire
       between N1 and VDDH flips it.
     - high
     - None needed. Every pu row is judged on the extracted netlist.
     - ``signoff run``, every pu row.
   * - G4, cold slow ramps
     - At -40 C a slow ramp leaves the latch to currents of femtoamps, and
       the simulated outcome changes with the time step and with gmin and
       abstol.
     - medium
     - Open. The rows hold at the typical and 125 C corners only, and the
       case is listed in signoff/pending as undecided.
     - *Level-up shifter bench and comparison*, Section 3.3.
   * - G5, margin figure
     - After the 1 us ramp the latch resolves before VDDH reaches 1.0 V, so
       the split there shows the outcome, not the margin.
     - medium
     - None needed. split_mv takes the worse ramp, which is the 10 ns ramp
       at every corner (101 mV to 159 mV). The sweep of an initial N1 offset
       that the reader proposed was not run. The power cycle of G7 shows
       that a few hundred millivolts on N1 decide the latch.
     - Spec rows pu1_powerup_mismatch and pu2_powerup_mismatch.
   * - G6, mismatch
     - None found by the reader in 100 samples.
     - low
     - None needed.
     - The 30-sample rows (split 101.3 mV to 106.5 mV and 141.7 mV to
       147.2 mV).
   * - G7, power cycle
     - The case C2 of Section 1, run again on the drawn cells.
     - medium
     - Open, as C2. The datasheet gives the off time after which X comes
       up high at each corner.
     - *Level-up shifter bench and comparison*, Section 3.5.
   * - G8, rising-edge contention
     - In the reader's runs with MP6 as a pull-up beside MP1, tplh grew as
       VDD fell and the edge failed at VDD = 0.9 V.
     - medium
     - The drawn MP6 adds no pull-up. The contention study reports each
       edge. A run below the corners' VDD was not made.
     - *Width-ratio study of pos_lsup_xc_1*, Section 6.
   * - G9, plan text
     - The plan's Section 2 still names the fault's position for the extra
       PMOS.
     - low
     - This table records the departure. The plan is not edited here.
     - None.
   * - G10, fault patches
     - A fault that moves only part of the change may not fail.
     - low
     - The patches move MP6's gate to N1 in the schematic and in the
       generator, and the faulty layouts pass DRC and LVS.
     - signoff's faults check.
   * - G11, supply orders
     - VDD removed while VDDH stays.
     - low
     - None needed. In the second reader's schematic runs X kept both
       states with VDD removed and VDDH held 1 ms, and followed A when the
       supplies came up together or VDD lagged. VDD first with A low and
       high is in the power-up bench.
     - Power-up bench, VDD-first copies.
   * - G12, slow ramps with mismatch
     - The capacitor form is symmetric in DC, so mismatch decides a slow
       ramp when the cell is warm. On the extracted netlist at sf 125 C,
       19 of 30 samples of pos_lsup_pu_1 came up with X low after a 1 ms or
       10 ms ramp.
     - high
     - Fixed by MP7 (1.20/0.40 um), for which pos_lsup_pu_1 gave up 0.15 um
       of its input PMOS and 0.14 um of MP6's width to stay at 21 sites. On
       the extracted netlists no sample of 30 comes up low at ss or sf
       125 C, for either cell. The reader's
       fix, off devices of 6.0/0.45 um (NMOS on N1) and 2.0/0.45 um (PMOS on
       N2), does not fit the bands. In schematic runs at 125 C outside the
       specification's corners, MP7 of 1.2 um left 1 sample of 30 low at ff
       and tt and 4 at fs, and 2.4 um left 1 at fs, so those corners stay
       exposed.
     - Project rows pu1_powerup_slow and pu2_powerup_slow, 30 samples at
       the typical corner, slow_1p08V_3p00V_125C and skew_1p08V_3p60V_125C.
   * - G13, blind mismatch row
     - split_mv of the 10 ns ramp varies by about 1 mV over 30 samples and
       cannot see G12.
     - high
     - The slow rows of G12 count every sample. The specification's
       mismatch row stays as it is.
     - As G12.
   * - G14, slow ramps outside the bench
     - The power-up bench ramps only in 10 ns and 1 us.
     - medium
     - The ramps bench of G2, kept apart because the specification's rows
       name the power-up bench and its ramps.
     - Benches pu1_ramps and pu2_ramps.
   * - G15, residual charge
     - The second reader found the minimum off time of G7 at 25 C and at
       125 C too, and no discharge path for N1 while VDDH is at 0 V.
     - high
     - Open, as C2 and G7. The datasheet gives the off times.
     - *Level-up shifter bench and comparison*, Section 3.5.
   * - G16, faults and MP7
     - With a DC skew added, a fault that moves only MP6 might no longer
       fail.
     - medium
     - The fault still fails at the 10 ns ramp, which coupling decides, so
       the patches move MP6 only.
     - signoff's faults check.
   * - G17, extracted matrix
     - The capacitor form was shown on the schematic only.
     - medium
     - Every pu row, the ramps and the cycle runs are on the extracted
       netlists.
     - ``signoff run`` and the runs of the datasheet.


8. Review of the test block
===========================

The test block departs from the plan in four places. The double-height rows
leave out the sites under the TopMetal1 straps, because the via stack to a
VDD rail lands Metal2 to Metal4 pads where the shifters run Metal2 across the
rail. The pos_tap_dh stand at the row ends only. pos_fill_dh is placed by
the block's own script, because the flow's filler step fills one row at a
time. The tap and filler LEF views now carry the classes CORE WELLTAP and
CORE SPACER. The change was reviewed by a fresh reader who saw only the plan,
the issue and the change, and who ran the flow on two cores in a copy. The
findings and what was done are listed below. The covering runs are those of
*Test block*, Section 9, unless another is given.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - B1, Metal2 across the VDD rail
     - The via stack from a VDD rail to a TopMetal1 strap lands Metal2 to
       Metal4 pads on the rail. The pu cells run Metal2 across it and
       pos_lsup_xc_1 has Metal2 0.15 um from it, so a shifter under a strap
       is shorted or too close. No cell check keeps later cells from doing
       the same, and single-height counter bits are not kept out of the strap
       columns.
     - medium
     - The double-height rows leave out every site under a TopMetal1 strap
       and one beside it (16 of 125 sites per row here). A double-height
       cell must cross the VDD rail in Metal2 to join its halves, so the
       keep-out stays in the block rather than in the template. The counter
       bits' Metal2 near the rails is listed with plan order step 9 in
       signoff/pending.
     - signoff's routed check; the keep-out is in the block's row script.
   * - B2, VDDH straps drifting onto TopMetal1
     - With VDDH straps every 29 um and TopMetal1 straps every 60 um, a
       480 um core put VDDH straps on two TopMetal1 straps, and pdngen left
       those TopMetal1 straps out without an error.
     - medium
     - Fixed. VDDH straps stand at both core edges and midway between the
       TopMetal1 straps, the PDN script fails when a core edge would put one
       next to a TopMetal1 strap, and the row script fails unless VDD and VSS
       each have a TopMetal1 strap within every 60 um.
     - Floorplan and PDN runs at core widths 60, 76.8, 90, 120 and 480 um;
       the 76.8 um core stops with the PDN script's message.
   * - B3, inner bus nets not found for dont_touch
     - The domain check names an inner bus bit count[3], which the database
       holds as count\[3\], so an inner VDDH bus net would stop the
       floorplan step.
     - medium
     - Fixed. The script looks the name up a second time with the brackets
       escaped.
     - A probe on the synthesised database: count[3], code[1] and
       select_n[1] are found; the block's VDDH nets are all port nets today.
   * - B4, row ends on odd core widths
     - A core 77.28 um wide put a strap within a tap's width of a row end,
       left a one-site piece of row and failed detailed placement without a
       clear cause.
     - medium
     - Fixed. The row script checks the whole tap width at both ends and
       drops pieces narrower than a tap; the PDN script refuses such a core
       edge first.
     - The floorplan and PDN runs of B2.
   * - B5, grid check only inside the flow
     - ``check_power_grid`` ran after the fill step had written its database,
       so a rerun of the flow's make would not repeat it.
     - low
     - ``make block-check`` runs it again on the final database.
     - ``make block-check`` in CI.
   * - B6, document wording
     - The PDN table swapped the upper and lower VDDH lines, and the domain
       section named the wrong set of dont_touch nets.
     - low
     - Fixed in *Test block*.
     - None needed.
   * - B7, loose ends of the build
     - The block's make rule did not depend on the site LEF or on the domain
       script it runs, the cell list was kept twice, and nothing checked the
       core corner against the track grid.
     - low
     - Fixed. The project's make passes its cell list to the flow, and the
       PDN script fails when the core corner is off the grid.
     - ``make block``.

9. Review of the library in a user's design
===========================================

The review placed and routed a design that the project did not write, a
16-bit register bank of kit flip-flops whose outputs cross to 3.3 V through
16 shifters of all three kinds, in a core of 150 x 150 um. It routed with
zero overflow, zero detailed-route and antenna violations, every supply
connected and no kit cell on a 3.3 V net, but only after copying and
hand-wiring, and its GDS failed the kit's density rules. The findings and
what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - I1, library copied into a design
     - The block's ``config.mk`` stopped unless the project's make gave the
       cell list, and set the test block's own design, so a user copied its
       20 library lines and the hooks that lived beside the test block's
       files.
     - high
     - Fixed. ``flow/poshcells.mk``, included last in a design's
       ``config.mk``, loads the views and sets every hook from the
       library's location and the design's cell list; the hooks live in
       ``flow/``. The test block's ``config.mk`` keeps only its own design
       lines and includes the file.
     - ``make block`` in every CI run builds the test block through the
       include; tests/test_flow_include.py checks the views, hooks and the
       refusals of a bad cell, a missing view or port file and a hook set
       by the design. A probe design (four shifters and kit flip-flops in
       its own folder, 48 um strap pitch) was routed through the include
       at commit 05c0ce2 (*Using poshcells in a block*).
   * - I2, strap pitch, offset and width fixed in the script
     - The PDN script held the TopMetal1 strap pitch, offset and width (60,
       15 and 2.2 um), so a design with other straps edited a copy.
     - medium
     - Fixed. ``POSHCELLS_STRAP_PITCH``, ``_OFFSET`` and ``_WIDTH`` with
       today's values as defaults. The PDN script refuses a value that is
       not a length, off the manufacturing steps, under either top metal's
       width or space, with VDDH straps more than 100 um apart, or with the
       first strap outside the core.
     - tests/test_block_pdn.py: a floorplan with 48 um straps, and each
       refusal just past its limit and kept at the limit.
   * - I3, checks fixed to the test block
     - ``make block-check`` named the readout_slice paths and the block's
       port file.
     - medium
     - Fixed. The checks are targets of the include (``poshcells-check``)
       and run in the flow's own make; ``make block-check`` takes
       ``BLOCK_CONFIG``, ``BLOCK_WORK`` and ``BLOCK_PORTS`` and checks the
       test block without them. It takes the design's configuration rather
       than its name, because the corners and Liberty files to time with
       come from there.
     - The probe design of I1 checked with ``make block-check`` and its
       configuration.
   * - I4, GDS and LEF wait for characterisation
     - A user who wanted only layout and abstract waited for six corners
       of characterisation.
     - low
     - Fixed. ``make layout`` writes the GDS and LEF of every cell; the
       committed LEF and Liberty serve the flow.
     - ``make layout`` in a fresh clone of commit 05c0ce2 on two cores:
       30 s, and the five LEF files equal the committed ones. The test
       block reads the committed LEF and Liberty in every CI run.
   * - I5, no floorplan rules for a user
     - Nothing told a user where to put the core corner, how row pairs are
       made or which core widths clear the straps.
     - medium
     - Fixed in *Using poshcells in a block*, Section 3, with the test
       block as the worked example.
     - None needed; the PDN and row scripts stop on each rule.
   * - I6, no fill and no density rules
     - The routed GDS held no fill, and the kit's density deck gave AFil.g,
       GFil.g, M1.j to M5.j, TM1.c and TM2.c. The block document called the
       block DRC clean.
     - high
     - Fixed where the block can meet a rule. The flow adds the platform's
       metal fill, ``make block-check`` adds the kit's fill to a copy, and
       the kit's density deck runs on it. Eight global minimums stay unmet
       and twelve window rules cannot be decided on a block under 800 um;
       each is a pending row with its figure. *Test block*, Section 8,
       lists the rules run.
     - ``make block-check`` in every CI run; tests/test_block_decks.py;
       the deck's Activ and Metal1 figures were recomputed from the filled
       GDS with klayout.db and agreed to every printed digit.
   * - I7, antennas not checked
     - ``make block-check`` did not run ``check_antennas``.
     - medium
     - Fixed. ``check_antennas`` on the final database and the kit's
       antenna deck on the filled GDS, each failing on a violation.
     - ``make block-check`` in every CI run; tests/test_antenna_check.py
       and tests/test_block_decks.py.
   * - I8, timing never reported
     - The block's SDC was never reported against.
     - medium
     - Fixed. The test block is timed and repaired at the typ, slow and
       fast corners, and ``make block-check`` fails on a negative setup or
       hold slack at any of them.
     - ``make block-check`` in every CI run; tests/test_timing_report.py.
       The check's slack agreed with the flow's own final report at all
       three corners, to the flow's printed digits.

The change was then reviewed by a fresh reader who saw only the plan, the
issue and the change, and who routed a design of its own through the include
in a copy. Its findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - J1, optional pending file required
     - A design without ``POSHCELLS_PENDING`` stopped at the decks check,
       which looked for signoff/pending in the flow's folder.
     - medium
     - Fixed. Without a pending file every rule not met fails.
     - tests/test_block_decks.py, both cases without a pending file; the
       probe design of I1.
   * - J2, a pending row hides a regression
     - Rows matched the rule name only. With the kit's Activ and GatPoly
       fill left out, Activ fell from 23.91 to 14.96 % and the check still
       passed with 20 rules open.
     - medium
     - Fixed. The row of a global rule must state its density, and the
       check fails when the deck measures another figure beyond the 0.01 %
       rounding.
     - tests/test_block_decks.py: the stated figure 0.01 % either side, the
       unfilled figure and a row without a figure.
   * - J3, small core fails inside pdngen
     - A 40.32 um wide core, and a 30.24 um high one, stopped with pdngen's
       own error, which the floorplan rules did not explain.
     - medium
     - Fixed. The PDN script refuses a core narrower or lower than the
       offset plus half the pitch plus the strap width (47.2 um with the
       defaults), and *Using poshcells in a block* states it.
     - tests/test_block_pdn.py: one site and one row under the size, and a
       core of 13 rows that passes.
   * - J4, strap guards pass settings that never build
     - A pitch of 8.4 um or an offset of 1.1 or 29 um passed the named
       guards and then stopped with advice to change the core width, which
       cannot help.
     - low
     - Fixed. The script refuses a pitch under twice the width plus 16 um
       and an offset outside the range that keeps the VDDH straps clear,
       giving the range; only the right-edge strap still depends on the core
       width, and its message says so.
     - tests/test_block_pdn.py: each limit refused just past it and routed
       to a connected VDDH grid at it.
   * - J5, hooks set after the include
     - A hook set after the include replaces the library's without a word,
       and ``ADDITIONAL_SITES`` was overwritten.
     - low
     - ``ADDITIONAL_SITES`` is appended to. A line after the include cannot
       be seen from the included file, so the document says to include it
       last; a design's own PDN or row hook without the library's scripts
       stops at the row script or leaves no double-height rows to place the
       shifters on.
     - tests/test_flow_include.py keeps a design's own site.
   * - J6, one message for every missing file
     - A missing Liberty or port file also advised ``make layout``.
     - low
     - Fixed. The advice is given for a missing GDS only.
     - tests/test_flow_include.py.
   * - J7, block-check arguments
     - ``make block-check`` takes a configuration, not a design name, and
       rebuilt the test block when only ``BLOCK_WORK`` was given.
     - low
     - The test block is rebuilt only when both ``BLOCK_CONFIG`` and
       ``BLOCK_WORK`` are its own, compared as absolute paths. The
       configuration is kept for the reason given in I3.
     - ``make -n block-check`` with each argument.
   * - J8, filled GDS made only by block-check
     - signoff's routed check reads the filled copy, which only ``make
       block-check`` wrote, so a new ``6_final.gds`` could sit beside an
       old copy.
     - low
     - Fixed. ``make block`` makes the filled copy as a file that depends
       on the flow's GDS.
     - ``make block`` in every CI run.

The reviewer found sound: the include under the flow's sub-makes, a design
without ``CORNERS`` or ``USE_FILL`` (one ``default`` corner, timed and
passed), ``check_antennas`` and its count, the fill script's refusals and its
repeatability, the pending rows' stale and unknown cases, the domain fault
through the include, and signoff's routed check on the filled GDS. On two
cores the test block flow took 117 s against 100 s before the change, and the
checks 22 s.

10. Review of the measurement tests and of the pu cells outside power-up
========================================================================

The review planted 25 slips in a copy of the measurement code that landed
with the pu cells and the test block, and 18 were caught. A recount of the
access points of pin A of pos_lsup_pu_1 and a numpy recomputation of
pu1_powerup at the typical corner agreed with the project's figures, and
benches on the extracted pu cells found the behaviour of K7 and K8, which
the datasheet did not state. The cases and what was done are listed below.
Each slip was applied to a copy of the repository, and the named tests
failed on it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - K1, shifter input range at its ends
     - A range check of ``low <= v < high`` passed, although five of the six
       corner Liberty files put VDD on an end of (1.08, 1.32) V and the
       fast one then gives a false fault. ``make block-domain`` read the
       typical Liberty only.
     - medium
     - Tests at both ends and just past each (1.0799 and 1.3201 V) with the
       corner values, and the slice checked with each of the six corner
       Liberty files. The include's domain check now runs once for every
       corner of ``CORNERS`` with that corner's Liberty files, and fails
       for a corner without them.
     - tests/test_domain.py (test_shifter_input_range_ends,
       test_port_into_shifter_range_ends, test_slice_passes_at_every_corner)
       and tests/test_flow_include.py (test_domain_check_calls_every_corner,
       test_domain_fault_at_one_corner_fails); ``make block-domain`` passes
       at typ, slow and fast, 60 nets each.
   * - K2, constant on a driven net
     - With a constant counted only beside two other drivers,
       ``assign out_h = 1'b0`` on a shifter's X passed.
     - medium
     - Tests of a constant on a shifter output, on its pin, on a kit
       cell's output and beside two drivers.
     - tests/test_domain.py, test_constant_on_shifter_output and four
       more.
   * - K3, DEF units
     - Dropping the DEF units factor passed, and a DEF at 2000 units then
       gave no stack.
     - medium
     - The stacking case at 2000 units must give the stacks of the
       1000-unit case, and each DEF read at the other scale must give none.
       A DEF of 0 units per micron is now refused.
     - tests/test_stacking.py, test_2000_units_stack_as_1000,
       test_other_scale_is_no_stack, test_zero_units.
   * - K4, power-cycle and ramp stand-ins
     - ``off_time`` changed from 1 us to 1 ns passed, and so did a 1 ms
       ramp read at 1 ms, because the stand-ins gave the same X at any off
       time and read time.
     - high
     - The stand-ins count the time VDDH was off, the time it has been up
       with VDD off and the time it rose. The tests put each threshold 5 %
       either side of the deck's times, and the ramp stand-in shows its
       level only within 3 % of half again the rise time.
     - tests/test_bench_powerup.py, test_cycle_holds_the_off_time,
       test_cycle_reads_after_the_restart, test_cycle_follows_a_set_off_time,
       test_ramps_take_the_worst.
   * - K5, switched edges one short
     - Delays taken once ``switched >= EDGES - 1`` passed, as only 1 and
       10 switched edges were tested.
     - medium
     - Runs with the first or the last edge missed (9 of 10) must give no
       delays and be refused by the comparison.
     - tests/test_pu_contention.py,
       test_delays_only_once_every_edge_switched,
       test_compare_refuses_a_run_one_edge_short.
   * - K6, Via1 of other pins
     - Other pins' Via1 left out of the obstructions passed, as no case had
       a pin beside another pin's Via1.
     - medium
     - A LEF case with a pin that loses an access point to a neighbour's
       Via1 at 0.215 um and keeps it at 0.22 um, counted by hand.
     - tests/test_pinaccess.py, test_via1_of_other_pins.
   * - K7, power cycle
     - After a power cycle from X low, X comes up high only after a long
       enough off time, and the pending row named one off time.
     - medium
     - Open, as C2 and G7. The datasheet lists the least off time per
       corner and cell from 1 us to 100 ms, and the pending row names what
       is unmet against it. The cycle bench lowers gmin and abstol as the
       ramps bench does; with the defaults one point of 60 differed.
     - *Level-up shifter bench and comparison*, Section 3.5, runs of commit
       3039718 and 224671d.
   * - K8, VDD off with VDDH up
     - X holds its last level when VDD falls and VDDH stays up, which a
       reader of "powers up high" would not expect.
     - medium
     - Stated in the datasheet, with the VDD-off bench, which holds VDDH
       for 1 us, 1 ms and 100 ms after VDD fell.
     - *Level-up shifter bench and comparison*, Section 3.4;
       tests/test_bench_powerup.py, test_vddoff_reads_after_the_hold.
   * - K9, xc VDD off (issue 30)
     - Documents said xc holds X high with VDD off and settles at power-up,
       and pu_2 is drive 2.
     - medium
     - Corrected; two pending rows.
     - None; no bench holds xc with VDD off past 1 us.
