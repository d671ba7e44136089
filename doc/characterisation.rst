..
   ============================================================================
   characterisation.rst  Liberty and Verilog views and how they are made
   ============================================================================

==================================
Characterisation and Liberty views
==================================

1. Method
=========

Every cell is characterised with ngspice on the netlist that ``signoff
extract`` writes from its layout (build/extracted/CELL.spice), which is the
netlist that signoff itself simulates. The model sections, temperature and
supplies are those of each corner of the sign-off configuration: the four
locked corners and the two cold corners added by the design review (finding
C1). ``python3 -m poshcells.characterize`` writes one Liberty file per corner
to build/lib/, and ``python3 -m poshcells.verilog`` writes each cell's Verilog
model to build/verilog/ from the committed Liberty file of the typical corner.
``make`` runs both. ``make views`` replaces the committed lib/ with build/lib/
and then writes the models again into cells/. signoff's rebuilt check compares
the committed views with build/, Liberty figures within 1%, so a model taken
from the committed Liberty file cannot change its text through such a
difference.

The characteriser needs only the schematic's ports and directions and the
cell table in poshcells/cells/table.py, which gives each signal pin its supply
and each output its function. For every output and every input that the
function depends on, each side state under which the output follows that
input is simulated, and each table point keeps the slowest state for each
output edge. Every run has its own folder under build/characterize/ and uses
one ngspice thread. Runs are spread over all available cores.

The definitions are listed below.

==================  =====================================================================
Figure              Definition
==================  =====================================================================
Table index 1       Input slew, 20 to 80% of the input's supply, from a straight ramp
Table index 2       Load on the output, in pF, to ground
Delay               50% of the input's supply to 50% of the output's supply
Output slew         20 to 80% (rise) or 80 to 20% (fall) of the output's supply
Pin capacitance     Charge drawn from the input source over an edge's window, over its
                    swing, at the middle table point; rise and fall are given apart
Leakage             Power from every supply with the inputs held, plus the input sources'
                    power, which is booked to the input's own supply; one group for each
                    input state and supply
Cell leakage        Mean over the input states of the leakage summed over the supplies
Internal energy     Energy from each supply over the edge's window, less that supply's
                    leakage over the window, less the load's C V\ :sup:`2` drawn from the
                    output's supply on a rising output
==================  =====================================================================

The tables have five input slews (0.02, 0.1, 0.35, 1.0 and 2.5 ns) and five
loads (0.001, 0.008, 0.025, 0.07 and 0.2 pF). The characteriser refuses a
point outside 0.01 to 2.5 ns or 0.5 fF to 0.2 pF. Each edge's window lasts
the input ramp plus 3 ns plus 60 ns per pF of load, and the output must be
within 2% of its rail at the end of the window or the run fails. A delay may
be negative, as long as the output crosses after the input ramp starts.
Outputs that are not under test carry 1 fF, and its C V\ :sup:`2` is taken
off when such an output rises. The leakage runs use an absolute current
tolerance of 1 fA, because the transient runs' 0.4 nA lies above every
leakage current.

An output's ``max_capacitance`` is the largest load at which no output slew
of that corner passes 2.5 ns, the largest input slew of the tables, found by
linear interpolation between table loads. It is 0.2 pF at every corner but
slow_1p08V_3p00V_125C, where the rising slew reaches 2.5 ns at 0.149 pF.

pos_lsup_xc_1 is marked ``is_level_shifter`` of type LH, with an input
voltage range of 1.08 to 1.32 V and an output range of 3.0 to 3.6 V, the
spread of VDD and VDDH over the corners. Pin A is related to VDD and pin X to
VDDH. The Verilog models take the delay at the middle table point (0.35 ns,
0.025 pF) of the typical corner for their ``specify`` blocks.

An output's ``power_down_function`` names its own supply and the supply of
every input that its function reads, so X of pos_lsup_xc_1 has
``"!VDD + !VDDH + VSS"``. X must count as powered down with VDD off, because
X then no longer follows A. The pu cells keep X at its last level
(*Level-up shifter bench and comparison*, Section 3.4). pos_lsup_xc_1 keeps
X low, but not X high. Nothing then holds N1 low, so leakage lifts it, and X
falls or stops part-way while the output inverter conducts. X high is lost
this way at the skew corner.

In every cell with two power pins, the VDD pg_pin carries
``std_cell_main_rail : true``, because VDD is the rail that the cells share
with the kit's rows above and below.

2. Results
==========

The table below gives pos_lsup_xc_1 at the middle table point of every
corner. It was read from the Liberty files that ``make views`` wrote from the
sources of commit 32a3035. Leakage is the sum over the supplies.

==========================  ======  ======  ======  ======  =======  ========  ========  =======  =======
Corner                      Rise    Fall    Rise    Fall    Pin A    Leakage   Leakage   Energy   Energy
                            delay   delay   slew    slew    (fF)     A low     A high    rise     fall
                            (ps)    (ps)    (ps)    (ps)             (pW)      (pW)      (fJ)     (fJ)
==========================  ======  ======  ======  ======  =======  ========  ========  =======  =======
typ_1p20V_3p30V_25C         531     718     276     242     9.42     18.6      42.3      113.2    126.0
slow_1p08V_3p00V_125C       848     1165    443     364     8.99     224.9     350.7     95.4     107.3
fast_1p32V_3p60V_m40C       375     489     187     179     10.00    31.9      69.8      146.0    152.7
skew_1p08V_3p60V_125C       831     986     299     292     9.55     1056.5    4156.0    179.0    181.2
skewcold_1p08V_3p60V_m40C   679     806     210     214     9.26     6.5       4.9       189.2    188.0
slowcold_1p08V_3p00V_m40C   698     943     325     259     8.70     1.1       0.8       97.3     108.5
==========================  ======  ======  ======  ======  =======  ========  ========  =======  =======

The pin capacitance of A is about three times that of the kit's
sg13g2_inv_1 (2.87 fF at the typical corner), because A drives the three
1.0 um thick-oxide pull-down fingers, which hold about 6.3 fF of the 8.3 fF
of gate on A by the hand calculation of the tests. With A high, about a
quarter of the typical leakage (10.3 of 42.3 pW) is gate current drawn
through pin A.

pos_lsup_pu_1 and pos_lsup_pu_2 are characterised the same way. In the
Liberty files of commit b007db1 pin A reads 10.5 fF and 10.8 fF at the
typical corner against 9.4 fF for pos_lsup_xc_1, because A also drives the
gate of the series PMOS MP4. Their mean leakage is 25.5 pW and 25.7 pW at
the typical corner and 2.43 nW and 2.51 nW at the skew corner, against
30.4 pW and 2.61 nW for pos_lsup_xc_1.

pos_tap_dh and pos_fill_dh show 0 pW of leakage in every state at every
corner of the same Liberty files. Their extracted netlists hold no device,
only the wiring capacitors between VDD, VDDH and VSS, so the figure holds no
junction leakage, such as that of the VDD NWell band to the substrate.

Six corners of the three cells took 22 s on eight cores, before the pu
cells were added. The run on two cores is given in the *CI budget* document.

3. Checks
=========

``signoff run`` reads each Liberty file with OpenSTA and Yosys and
re-simulates one grid point of every delay and slew table, the pin
capacitance, the leakage states and the rise plus fall energy of each arc.
The project's own tests cover what that leaves out.

tests/test_liberty_figures.py repeats with its own decks at the typical
corner the leakage of each state and of each supply, ``cell_leakage_power``,
the rise and fall energy of each supply and the pin capacitance. It checks
both the committed Liberty file and one written by a characteriser run on a
3 by 3 grid whose middle point is the point compared. It also takes VDD and A
to 0 V after A was high, and checks that X is still high 29 ns later at the
typical corner and that its ``power_down_function`` is then true. That hold
is too short to show the loss of X high described in Section 1. The pin
capacitance is also set beside a hand calculation from gate area and oxide
thickness.

tests/test_liberty.py writes a Liberty file from hand figures that differ by
edge, supply, state and table point. It checks every table, the rise and fall
capacitance, the leakage of each state and supply, ``cell_leakage_power``,
``max_capacitance`` limited by either edge, the ``power_down_function`` and
the main rail. It takes the ``max_capacitance`` of each committed file again
from that file's own slew tables. OpenSTA reads the written file, and the test
fails when ``sta`` is not on PATH, as the project's other tests do for their
tools. Note that OpenSTA 3.1.0 reads an unreadable ``std_cell_main_rail`` or
``power_down_function`` without a message, so only the tests check those
attributes.

tests/test_characterize.py tests the characteriser's figures on hand values
and its refusal of cut and garbled inputs, and tests/test_liberty.py does the
same for the Liberty reader and the Verilog writer.
