Benches
=======

The benches are the project's own simulations of what signoff does not judge by itself. Each runs on the netlist that ``signoff extract`` writes, inside ``signoff run signoff/knot.toml``, and prints its figures as ``name = number`` for the spec rows of signoff/knot.toml. This page describes each bench, its spec rows and its simulation count, and ends with the CI budget that the counts add up to.

Sleep bench
-----------

Design
~~~~~~

The sleep bench (benches/sleep.py, with knot/bench/sleep.py) takes knot_rdff_1 through the sleep sequence of Low-Leakage and Compact Registers with Easy-Sleep Mode (Section 2.2) and checks that the state comes back. signoff calls it once for each corner, supply, temperature and mismatch sample that a row asks for. Each call runs every case of the table below as a separate ngspice run with one thread in a folder of its own, reads the waveforms that ngspice writes, and prints the worst figure over the cases.

The cell drives 0.3 pF on Q, the largest load of the kit's Liberty index, and VGND is joined to VSS through the ideal switch of signoff/knot.toml's fixture. The retention cell starts at the complement of the value to be stored, set by an initial condition on MemoryNode1 and MemoryNode2.

==========  ======================================================================
Time (ns)   Event
==========  ======================================================================
5           CLK rises and captures D, which holds the value to be stored
10          CLK falls and stays low until the end
15          D rises and stays high through the sleep and the wake
20          SLEEP falls
40 to 180   the start state is forced through 10 ohm switches
200         SLEEP rises
260         the run ends and the restore is judged
==========  ======================================================================

For a stored 0, D is therefore at the opposite level through the whole sleep and wake. SLEEP's edges are the fastest and the slowest slews of the kit's index as full swings, 31 ps and 4.18 ns. CLK and D have 100 ps edges.

==============  ===================================================================  ==============
Start state     What is forced                                                        Stored values
==============  ===================================================================  ==============
gated_high      VGND, Q and every other net of the cell that is not a port, a         0 and 1
                retention node or a sleep inverter output, held at VDD until 180 ns
q_complement    Q held at the complement of the stored value until SLEEP rises        0 and 1
slaveout_low    SlaveOut held at VSS until SLEEP rises, a SlaveOut upset in sleep     1
                (Design review, finding E2)
==============  ===================================================================  ==============

Each start runs at both SLEEP edges, so a call holds ten restore runs. The gated nets are read from the extracted netlist of each call, so they include the unlabelled nets between series devices. The first two starts are the specification's. The third is the upset of finding E2 of the Design review and has rows of its own.

The removal time is found by bisection. SLEEP's 50 % point falls at an offset from CLK's falling 50 % point, after a 5 ns CLK-high pulse that captures the value against a retention cell at its complement. The gated nets are held at VDD from 30 to 60 ns, SLEEP rises at 70 ns, and the run passes when Q, Node3, SlaveOut and MemoryNode2 end within 10 % of their rails at 110 ns. A search first tries +1.0 ns. If the state is lost there, the search ends after that one run. Otherwise it tries -4.5 ns, and ends there if that passes too. Otherwise it takes six bisection steps, which resolve 86 ps, and reports the least offset that passed, so a search makes one, two or eight runs. It runs for both stored values at both SLEEP edges, at tt, ss and ff and at their supply and temperature bounds only. The plan keeps the removal searches off the skewed and crossed models and the mismatch samples to fit CI's budget (KNOT architecture, section Sign-off configuration), so at those points the bench prints no removal time and says so in a comment line. A removal time of -4.5 ns means that the earliest offset tried already passed. If +1.0 ns fails in any of the four searches, no removal time is printed and the row fails.

The runs use ngspice's trapezoidal integration with a largest step of 100 ps. The sleep lasts 180 ns with its nets forced, so the long-sleep drift of finding E7 of the Design review does not arise here.

Figures and spec rows
~~~~~~~~~~~~~~~~~~~~~

Levels are the distance from the rail as a share of VDD. Q, Node3, SlaveOut and MemoryNode2 are read at the end of the run, MemoryNode2 before the sleep at the time SLEEP crosses 90 % of VDD falling. The wake time runs from SLEEP's rising 50 % point to Q's last entry into the band of 10 % of VDD about its final rail. A start in which Q never leaves the band has a wake time of zero. If Q ends outside the band in any run of the specification's starts, no wake time is printed and the row fails.

===================================  ======================================================  =========
Figure                               Meaning                                                  Limit
===================================  ======================================================  =========
capture_error_pct_stored0 and 1      MemoryNode2 before SLEEP falls, worst of the starts      10 %
restore_error_pct_stored0 and 1      worst of Q, Node3, SlaveOut and MemoryNode2 after the    10 %
                                     wake, over the specification's starts and both edges
wake_time_ns                         worst wake time of those runs                            20 ns
removal_time_ns                      worst removal time of the four searches                  0 ns
upset_restore_error_pct_stored1      as restore_error_pct_stored1, start slaveout_low         10 %
===================================  ======================================================  =========

The plan names the wake time as a figure but gives it no number. The limit of 20 ns is set here, about twice the 10.3 ns that the plan's schematic probe found at ss, 1.08 V and -40 C (KNOT architecture, section Retention flip-flop), and a block must wait that long after SLEEP rises before its first CLK edge. The removal limit of 0 ns follows from legal = "SLEEP | !CLK", under which SLEEP falls only once CLK is low. The removal time is negative where SLEEP could fall even before CLK, so the bench lists it in as_printed.

Each figure has five rows, which together cover the 35 corners of the sleep set (Design review, case C3) and the mismatch samples. The removal time has only the first two, 15 points in all.

=================  =====================================================  =====
Row suffix         Points                                                  Calls
=================  =====================================================  =====
(none)             tt, ss and ff at their own supply and temperature       3
_bounds            tt, ss and ff at 1.08 and 1.32 V, at -40 and 125 C      12
_skewed            mos_sf, mos_fs, thin ff with thick ss, and thin ss      4
                   with thick ff, at 1.2 V and 25 C
_skewed_bounds     the same four at 1.08 and 1.32 V, at -40 and 125 C     16
_mismatch          30 mismatch samples at tt, seeds 1 to 30                30
=================  =====================================================  =====

signoff's corners cannot cross the thin and thick models, so the skewed rows run on the typical corner with a parameter ``models``, and the bench loads cornerMOSlv.lib and cornerMOShv.lib at the sections that the parameter names.

Second methods
~~~~~~~~~~~~~~

benches/sleep_second_method.sp measures the wake time and the removal time again at tt with ngspice's own measures, on the same extracted netlist. The table compares the sleep bench in the CI run of commit 5596713 with the deck run by the commands below on commit 122217c, whose extracted knot_rdff_1 equals that of the CI run. Its wake time is a trig and targ measure from SLEEP's rising 50 % point to Q falling through 10 % of VDD, for a stored 0 with Q held high. Its removal time is a scan in steps of 0.25 ns with a pass decided in the control language.

.. code-block:: sh

   make gds
   signoff extract signoff/knot.toml knot_rdff_1
   benches/run_deck.sh benches/sleep_second_method.sp build/extracted/knot_rdff_1.spice

=====================================  ==============  =============================
Figure at tt, stored 0, 31 ps edge     Sleep bench     Second method
=====================================  ==============  =============================
wake time, Q held high                 2.8086 ns       2.8086 ns
removal time                           -2.781 ns       -2.75 ns (fails at -3.00 ns)
=====================================  ==============  =============================

The bisection's -2.781 ns lies inside the scan's last step from -3.00 to -2.75 ns.

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call runs 10 restore runs. At the 15 points with removal rows it adds four removal searches of one, two or eight runs each, so a call makes 10 runs, or 14 to 42 runs at those points. In the CI run of commit 5596713 the call at tt made 36 runs in 31.6 s, 0.88 s a run. Before the removal searches were cut, the CI run of commit e0eac76 made 2,364 sleep runs (KNOT architecture, section Sign-off configuration) in 65 calls, 36.4 a call. With the cut, the run of commit 5596713 made 1,058, of which 500 in the 50 calls without removal rows and 558 in the 15 with them. The two fault entries of the inverted pass-gate control add 3 calls each in signoff's copies of the project. The inverted control loses the state at +1.0 ns in every search, so each of those calls makes 14 runs, 84 in all, which the count printed by CI does not include.

Results
~~~~~~~

``signoff run signoff/knot.toml`` in the CI run of commit 5596713 passed the capture, restore, wake and removal rows at every point, and the faults check found the inverted pass-gate control caught by restore_stored0 and restore_stored1. The page knot_rdff_1, section Sleep and wake, gives the worst figures and where they occur. The upset rows fail at 63 of 65 points and are listed in signoff/pending.

Isolation bench
---------------

Design
~~~~~~

The isolation bench (benches/isolation.py, with knot/bench/isolation.py) measures the current that the thick pass devices N1 and N2 of knot_rdff_1 let through in sleep when the gated side of each has fallen to the wrong rail. signoff calls it once for each corner and temperature that its rows name. Each call edits its own copy of the extracted netlist and runs three DC operating points, each a separate ngspice run with one thread in a folder of its own.

The bench finds each pass device by its nets, never by its name or model. N1 is the one device of the cell with its gate on SLEEP and its other two terminals on Node3 and MemoryNode1, and N2 the one between SlaveOut and MemoryNode2. If no device or more than one matches, the bench stops and prints no figure. It moves the device's terminal on the retention node to a new net and joins that net to the retention node through a 0 V source, so the source reads the current that the retention cell delivers to the pass device.

SLEEP, CLK and D are at 0 V, and VGND is joined to VSS through the switch of the fixture in signoff/knot.toml, which is open in sleep. Sources hold Node3 and SlaveOut at the rail opposite the retention node that each faces.

============  ============  ==============  ============  =================
Stored value  MemoryNode1   Node3 held at   MemoryNode2   SlaveOut held at
============  ============  ==============  ============  =================
0             VDD           0 V             0 V           VDD
1             0 V           VDD             VDD           0 V
============  ============  ==============  ============  =================

Each pass device therefore has the full supply across it, with its gate and one terminal at 0 V. The retention cell is bistable, so the operating point starts from a nodeset of the stored value on MemoryNode1 and MemoryNode2. The bench fails unless both end within 10 % of VDD of the rails they should hold. VGND and Q float in sleep, so they start at half of VDD, and ngspice may take up to 1000 Newton steps. With ngspice's defaults some points fell back to gmin stepping, which drops the nodeset, and at ss and 25 C the cell settled in the other state.

The third run is the reference. It holds one plain sg13_hv_nmos of N1's drawn size, 0.3 um wide and 0.45 um long, with gate, source and bulk at 0 V and the drain at VDD, under the same models, supply and temperature as the cell.

Each current must be finite and above zero in its expected sense, from the retention node at VDD into the pass device or from VDD into the reference device's drain. A current that is missing, zero, reversed or not finite stops the bench with an error, so it never turns into a ratio of 0 under the limit.

Figures and spec rows
~~~~~~~~~~~~~~~~~~~~~

==================================  ====================================================================
Figure                              Meaning
==================================  ====================================================================
n1_stored0_pa and n1_stored1_pa     current through N1 for each stored value
n2_stored0_pa and n2_stored1_pa     current through N2 for each stored value
off_reference_pa                    drain current of the reference device
n1_ratio and n2_ratio               the larger of the device's two currents over the reference current
==================================  ====================================================================

The rows isolation_n1 and isolation_n2 bound n1_ratio and n2_ratio by 2 at tt, ss and ff, each at 25 C and 110 C, so each row holds six points. The reference is measured at the same point as the cell, so one limit serves both temperatures and each device needs only one row.

N1 and N2 are the reference device placed in the cell and biased the same way, so an ideal layout gives a ratio of 1. The extracted drain area is larger than the one that the kit's model gives a plain device, and the extraction adds its own small differences. The measured ratios lie between 0.995 and 1.000. The limit of 2 leaves room for such changes, and still fails a pass device drawn twice as wide. A thin device drawn in N1's place leaks 410 to 3,800 times as much (see the planted fault below).

At 25 C the currents are femtoamperes, and about 1.1 to 1.3 fA of each is the fixed conductance of 1e-15 S that the kit's PSP103 model places between drain and source. It appears in both the pass device and the reference, so the ratio does not change, but at ss and 25 C it is about 40 % of the reference current.

Results
~~~~~~~

``signoff run signoff/knot.toml`` in the CI run of commit 5596713 gave the figures below and met both rows at all six points. Currents are in pA.

=======  ======  =============  =============  =============  =============  ==========  =====
Corner   Temp    N1, stored 0   N1, stored 1   N2, stored 0   N2, stored 1   Reference   Ratio
=======  ======  =============  =============  =============  =============  ==========  =====
tt       25 C    0.013985       0.013829       0.013829       0.013985       0.013998    0.999
tt       110 C   4.8069         4.8001         4.8001         4.8069         4.8070      1.000
ss       25 C    0.0025170      0.0023679      0.0023679      0.0025170      0.0025305   0.995
ss       110 C   0.80895        0.80249        0.80249        0.80895        0.80903     1.000
ff       25 C    0.12678        0.12662        0.12662        0.12678        0.12680     1.000
ff       110 C   28.981         28.973         28.973         28.981         28.981      1.000
=======  ======  =============  =============  =============  =============  ==========  =====

The ratio column holds n1_ratio and n2_ratio, which agree to the digits shown.

Planted fault
~~~~~~~~~~~~~

The fault thick pass device drawn thin has two entries in signoff/knot.toml. In both, the generator draws N1 as sg13_lv_nmos and clears ThickGateOx across its gate. The first (tests/faults/thick_pass_device_thin.patch) leaves the schematic as it is, and lvs fails. The second, thick_pass_device_thin_isolation (tests/faults/thick_pass_device_thin_in_schematic.patch), names the thin device in the schematic too, so that lvs passes and the extracted cell reaches the bench, and the row isolation_n1 fails. A layout that lvs refuses yields no extracted netlist, so the first patch alone could not reach the bench.

Both patches clear ThickGateOx across N1 once every device is drawn, so that no neighbour's strip crosses N1's gate and N1 extracts as one sg13_lv_nmos of 0.3 by 0.45 um between MemoryNode1 and Node3. The second patch also lets the thin N1 into the thick N band, where the placer would refuse it.

In ``signoff run signoff/knot.toml`` of the CI run of commit 5596713 the faults check found both entries caught, the first by lvs, which counts one sg13_hv_nmos fewer and one sg13_lv_nmos more in the layout, and the second by isolation_n1. The table gives the second entry's run of the isolation rows in signoff's patched copy of the project.

=======  ======  =========  =========
Corner   Temp    n1_ratio   n2_ratio
=======  ======  =========  =========
tt       25 C    3,829      0.999
tt       110 C   456        1.000
ss       25 C    1,847      0.995
ss       110 C   412        1.000
ff       25 C    3,757      1.000
ff       110 C   415        1.000
=======  ======  =========  =========

A thin N1 leaks 410 to 3,800 times as much as the thick device at every corner and temperature, and N2, which the patch leaves thick, keeps its ratio.

Second method
~~~~~~~~~~~~~

benches/isolation_second_method.sp reaches the same state by a transient at tt, on the netlist with the bench's ammeters. The table compares the bench in the CI run of commit 5596713 with the deck run by the commands below on commit 122217c. CLK captures the value at 5 ns, SLEEP falls at 20 ns, and from 30 ns switches force Node3 and SlaveOut to the rails of the table above. The current is the mean of each ammeter from 200 to 300 ns. The deck needs neither the nodeset nor the DC solution. ngspice's default absolute tolerance of 1 pA left the transient four times high at 25 C, so the deck tightens it to 1e-16 A with a relative tolerance of 1e-5.

.. code-block:: sh

   make gds
   signoff extract signoff/knot.toml knot_rdff_1
   python3 benches/isolation.py ammeters build/extracted/knot_rdff_1.spice build/runs/knot_rdff_1_ammeters.spice
   benches/run_deck.sh benches/isolation_second_method.sp build/runs/knot_rdff_1_ammeters.spice

===============  ==============  ==============  ==============  ==============
Point at tt      N1, bench       N1, transient   N2, bench       N2, transient
===============  ==============  ==============  ==============  ==============
25 C, stored 0   0.0139851 pA    0.0139726 pA    0.0138285 pA    0.0138431 pA
25 C, stored 1   0.0138285 pA    0.0137837 pA    0.0139851 pA    0.0139916 pA
110 C, stored 0  4.80691 pA      4.80689 pA      4.80013 pA      4.80015 pA
110 C, stored 1  4.80012 pA      4.80015 pA      4.80691 pA      4.80690 pA
===============  ==============  ==============  ==============  ==============

The two methods agree within 0.4 %. As a hand check on what the ammeter reads, the drain current that ngspice reports from N1's own model at tt, 25 C and stored 0 is 12.785 fA, and the model's fixed conductance adds 1e-15 S times 1.2 V, which gives 13.985 fA, the bench's figure.

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call runs three DC operating points. In the CI run of commit 5596713 each cell run took 0.22 to 0.31 s and the reference 0.15 to 0.16 s, 0.60 to 0.70 s a call, and the two rows' 6 calls with 18 runs took 3.8 s. The fault entry adds as many in signoff's copy of the project, after its ``make gds`` and extraction. The second method's four transients took 1.9 s on commit 122217c and run outside CI only.

Footer bench
------------

Design
~~~~~~

The footer bench (benches/footer.py, with knot/bench/footer.py) measures the on-resistance and the off leakage of each footer width that the library builds. Today that is knot_footer_w8 alone. The widths are a list in knot/bench/footer.py, each with the number of knot_rdff_1 stages that it carries, one for knot_footer_w8. signoff calls the bench with cell = "knot_footer_w8" once for each corner and temperature that its rows name, and passes that cell's extracted netlist. A width that is not the bench's cell is read from build/extracted. A call makes one ngspice run for each width and one for the stage, each with one thread in a folder of its own under $SIGNOFF_DIR, or under build/runs/footer when SIGNOFF_DIR is unset, as it is outside signoff.

The width's run is one operating point with two copies of the footer and one plain thick device.

==================  ======================================================  ========================================
Instance            Bias                                                    Figure
==================  ======================================================  ========================================
footer, on          SLEEP at VDD, 10 uA forced into VGND                    on-resistance, V(VGND) over 10 uA
footer, off         SLEEP at 0 V, VGND held at VDD by a source              off leakage, the current of that source
plain thick device  sg13_hv_nmos 1 um by 0.45 um, gate, source and bulk     drain current per um of width
                    at 0 V, drain at VDD
==================  ======================================================  ========================================

At 10 uA VGND sits near 5 mV, deep in the linear region. The plain device is the one of the plan's off-current table (KNOT architecture, section Process choices), simulated at the call's corner, supply and temperature.

The stage run is a transient of one awake knot_rdff_1 on build/extracted/knot_rdff_1.spice, which ``signoff extract signoff/knot.toml knot_rdff_1`` writes. The bench fails if that file is missing. VGND is held at VSS through a 0 V source that serves as the ammeter, and Q drives 0.3 pF, the largest load of the kit's index, as in the sleep bench. CLK rises at 2, 12 and 22 ns and stays high for 5 ns each time, D rises at 9 ns and falls at 19 ns, and all edges take 100 ps, so Q falls, rises and falls. The bench fails unless Q lies within 10 % of VDD of 0 V at 9 ns, of VDD at 19 ns and of 0 V at the end. The peak ground current is the largest current from VGND into VSS after 9 ns, which covers one rising and one falling Q. The run uses ngspice's trapezoidal integration with a largest step of 10 ps.

A figure that is missing or not finite, an on-resistance, off leakage or peak current that is not above zero, or a ground current that is not finite inside the window stops the bench with an error.

Figures and spec rows
~~~~~~~~~~~~~~~~~~~~~

==========================  ====================================================================================
Figure                      Meaning
==========================  ====================================================================================
on_resistance_ohm_w8        V(VGND) over the forced 10 uA, SLEEP at VDD
off_leakage_pa_w8           current of VGND's source with VGND at VDD and SLEEP at 0 V
stage_peak_ground_ua        peak current from VGND into VSS of one knot_rdff_1 stage
vgnd_rise_pct_w8            on-resistance times the peak current of the stages that the footer carries, over VDD
on_resistance_limit_ohm_w8  the on-resistance at which vgnd_rise_pct_w8 reaches the limit of its row
thick_off_pa_per_um         drain current of the plain thick device per um of width
==========================  ====================================================================================

The plan takes the circuit source's criterion that a footer may cost at most 5 % of delay (KNOT architecture, section Footer). The bench turns it into a limit on the on-resistance. At the peak ground current of the stages that a footer carries, the VGND rise must stay under 5 % of VDD, so with n stages the on-resistance must stay under 0.05 VDD / (n I_peak). The row footer_vgnd_rise_w8 holds vgnd_rise_pct_w8 to at most 5 % at tt, ss and ff, each at its own supply and temperature. The limit is static and errs on the safe side, because the peak lasts tens of picoseconds and a real footer drop lowers the current that causes it. Push-out itself is the footer study's measure, and its rows are not built yet.

The off-leakage limit of each row is twice the footer's width times the thick device's off current per um at the row's corner and temperature. At tt the per-um figures are those of the plan's table. The plan gives none at ss and ff, so there they are thick_off_pa_per_um from the run under Results. The factor of 2 leaves room for the drain junctions of the extracted layout, and it still fails a footer drawn twice as wide or in thin devices. The limits differ by corner and temperature, so each point is a row of its own.

=====================  ======  ======  ==========================  ==========
Row                    Corner  Temp    Thick off current (pA/um)   Limit (pA)
=====================  ======  ======  ==========================  ==========
footer_off_w8_tt_25c   tt      25 C    0.036                       0.576
footer_off_w8_tt_110c  tt      110 C   8.7                         139
footer_off_w8_ss_25c   ss      25 C    0.00642                     0.103
footer_off_w8_ss_110c  ss      110 C   1.86                        29.8
footer_off_w8_ff_25c   ff      25 C    0.281                       4.50
footer_off_w8_ff_110c  ff      110 C   42.1                        674
=====================  ======  ======  ==========================  ==========

Results
~~~~~~~

``signoff run signoff/knot.toml`` in the CI run of commit 5596713 gave the figures below. The points at 125 C and -40 C are the own temperatures of ss and ff, where only the VGND rise is judged.

=======  ======  ==============  ===============  ===========  ============  ==================
Corner   Temp    On-resistance   Peak current     VGND rise    Off leakage   Thick off current
=======  ======  ==============  ===============  ===========  ============  ==================
tt       25 C    551.5 ohm       335.4 uA         15.4 %       0.3123 pA     0.03815 pA/um
tt       110 C   759.2 ohm       310.8 uA         19.7 %       66.68 pA      8.727 pA/um
ss       25 C    853.2 ohm       221.3 uA         17.5 %       0.05040 pA    0.006416 pA/um
ss       110 C   1140.9 ohm      212.0 uA         22.4 %       14.59 pA      1.860 pA/um
ss       125 C   1187.9 ohm      210.1 uA         23.1 %       33.55 pA      4.316 pA/um
ff       -40 C   297.7 ohm       491.7 uA         11.1 %       0.01671 pA    0.002473 pA/um
ff       25 C    407.6 ohm       467.5 uA         14.4 %       2.256 pA      0.2815 pA/um
ff       110 C   564.0 ohm       421.5 uA         18.0 %       313.3 pA      42.12 pA/um
=======  ======  ==============  ===============  ===========  ============  ==================

The six off-leakage rows pass. The footer leaks 0.93 to 1.02 times as much as 8 um of the plain device, so the limits hold with a margin of about 2.

footer_vgnd_rise_w8 misses at all three corners, with 15.4 % at tt, 23.1 % at ss and 11.1 % at ff. One knot_rdff_1 stage would need an on-resistance of at most 179, 257 and 134 ohm. If the resistance falls in proportion to width, that is about 37 um at ss, which agrees with finding R9 of Design review of the KNOT plan (about 40 um of footer per flip-flop for 5 % push-out). The row, and the logic item knot_footer_w8/bench that follows from it, stay in signoff/pending until the footer study sets the width per stage.

Second methods
~~~~~~~~~~~~~~

benches/footer_second_method.sp measures the footer at tt and 25 C on its schematic, one sg13_hv_nmos of 8 um in five fingers, with no extracted diffusion. It sweeps VGND from 0 to 20 mV with SLEEP at VDD and takes the on-resistance from the slope between 2 and 10 mV, where the bench forces one current. It then reads the off leakage as the bench does. The table compares the bench in the CI run of commit 5596713 with the deck run by the command below on commit 122217c.

.. code-block:: sh

   benches/run_deck.sh benches/footer_second_method.sp cells/knot_footer_w8.spice

================================  ===============================  ==============================
Figure at tt and 25 C             Footer bench, extracted netlist  Second method, schematic
================================  ===============================  ==============================
on-resistance                     551.5 ohm                        555.4 ohm
off leakage                       0.3123 pA                        0.3075 pA
================================  ===============================  ==============================

The two on-resistances agree within 1 %. A hand calculation from the plan's figures (KNOT architecture, section Process choices) agrees within a factor of 1.4. With the threshold of 0.54 V and the saturation current of 53 uA/um at 1.2 V in the square law, the linear-region resistance is (VDD - Vt) / (2 Idsat) = 0.66 V / 106 uA = 6.2 kohm um, or 780 ohm for 8 um. The square law reads high here because velocity saturation lowers the saturation current more than the linear-region current. The estimate alone could not tell a factor of 2, and the schematic deck can.

The peak ground current has only a hand estimate beside it. In the tt run above, the two largest peaks are 335.4 uA at 12.1 ns, on the CLK edge that raises Q, and 303.6 uA at 22.5 ns, as Q falls. At a rising CLK edge the clock inverter's 0.74 um thin N device discharges CLKB at about its saturation current, 0.74 um times the plan's 400 uA/um, or 296 uA. The extracted wiring adds to it.

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call makes two runs, the operating point of knot_footer_w8 and the stage transient. The rows make 9 calls (tt, ss and ff at their own temperature for the VGND rise, and each at 25 C and 110 C for the off leakage), so 18 runs. In the CI run of commit 5596713 the operating points took 0.17 to 0.20 s, the transients 1.47 to 1.81 s and the 18 runs 15.8 s. Each further width adds one operating point to every call. The second method runs outside CI only, and took 0.21 s on commit 122217c.

Leakage bench
-------------

Design
~~~~~~

The leakage bench (benches/leakage.py, with knot/bench/leakage.py) compares the standby power of a retention flip-flop in sleep with that of the kit's sg13g2_dfrbp_1 holding the same value. The command names the cell, knot_rdff_1 or knot_tmrdff_1, and each has a [[bench]] entry of its own, leakage and leakage_tmr. signoff calls each once for each corner and temperature and passes that cell's extracted netlist. The kit cell's netlist is build/extracted/sg13g2_dfrbp_1.spice, which ``signoff extract signoff/knot.toml sg13g2_dfrbp_1`` writes, so both sides are extracted. The bench fails if that file is missing. A call makes four runs, a DC operating point for each cell and stored value, each with one thread in a folder of its own under $SIGNOFF_DIR, or under build/runs/leakage when the bench runs outside signoff.

==============  =====================================  =======  ====================================
Cell            Inputs                                 Open     Storage nets, value and complement
==============  =====================================  =======  ====================================
knot_rdff_1     SLEEP at 0 V, CLK at 0 V, D at VDD     Q, VGND  MemoryNode2, MemoryNode1
knot_tmrdff_1   SLEEP at 0 V, CLK at 0 V, D at VDD     Q, VGND  MemoryNode2 and MemoryNode1 of copies
                                                                A, B and C
sg13g2_dfrbp_1  CLK at 0 V, D at VDD, RESET_B at VDD   Q, Q_N   net5, net2
==============  =====================================  =======  ====================================

VGND has neither the fixture switch nor anything else on it. The operating point therefore settles VGND where the current that the gated devices let in equals the current that leaves through junctions and off devices, as at the end of a long sleep. In the kit cell, net5 is the node of the slave latch, which holds Q while CLK is low, and net2 is its complement. These are the names of the kit's schematic, which the extraction keeps.

Both storage loops are bistable, so a voltage source holds each storage net at the rail that the cell drives it to. The bench finds the nets by name in each netlist and fails if one is missing. After the run the bench fails if a holding source carries more current than VDD or if a storage net lies more than 10 % of VDD from its intended level. The deck allows ngspice 1000 Newton steps for the floating nets.

The standby power is the sum over every source of the deck of its voltage times the current that it delivers, so it counts VDD and the input sources as well. D's source matters because it feeds the master latch. In the tt run at 25 C below, it delivers 6.1 pW of the 30.5 pW of knot_rdff_1 with a stored 0.

Figures and spec rows
~~~~~~~~~~~~~~~~~~~~~

=====================================================  ======================================================
Figure                                                 Meaning
=====================================================  ======================================================
CELL_stored0_pw, CELL_stored1_pw                       standby power of the named cell for each stored value
sg13g2_dfrbp_1_stored0_pw, sg13g2_dfrbp_1_stored1_pw   standby power of sg13g2_dfrbp_1 for each stored value
ratio_stored0, ratio_stored1                           the named cell over sg13g2_dfrbp_1, for each stored value
=====================================================  ======================================================

The rows leakage_ratio_stored0 and leakage_ratio_stored1 of knot_rdff_1, and leakage_tmr_ratio_stored0 and leakage_tmr_ratio_stored1 of knot_tmrdff_1, hold each ratio below 1 at tt, ss and ff, each at 25 C and 110 C, so each row has six points. After its figures a call prints one line for each stored value whose ratio is 1 or more, such as ``miss: knot_rdff_1 stored1 at ss, 110 C: 1.3 times sg13g2_dfrbp_1``, or a single line saying that there is none for the cell at that point. CI prints these lines for both cells.

Results
~~~~~~~

``signoff run signoff/knot.toml`` in the CI run of commit 5596713 gave the figures below. Powers are in pW.

=======  ======  ==================  ==================  ======================  ======================  =================  =================  =======
Corner   Temp    knot_rdff_1, 0      knot_rdff_1, 1      sg13g2_dfrbp_1, 0       sg13g2_dfrbp_1, 1       Ratio, stored 0    Ratio, stored 1    VGND
=======  ======  ==================  ==================  ======================  ======================  =================  =================  =======
tt       25 C    30.48               30.48               573.3                   567.9                   0.0532             0.0537             1.088 V
tt       110 C   113.7               115.1               13,761                  13,252                  0.00826            0.00869            1.162 V
ss       25 C    5.490               5.489               45.60                   44.57                   0.120              0.123              0.947 V
ss       110 C   25.86               26.97               1,483                   1,436                   0.0174             0.0188             1.018 V
ff       25 C    157.5               157.5               5,597                   5,762                   0.0281             0.0273             1.208 V
ff       110 C   568.1               569.9               91,315                  91,156                  0.00622            0.00625            1.279 V
=======  ======  ==================  ==================  ======================  ======================  =================  =================  =======

Both rows pass at all six points, and every call printed that there are no misses. The largest ratio is 0.123, at ss and 25 C with a stored 1. VGND settles 0.04 to 0.13 V below VDD.

The same run gave knot_tmrdff_1's figures below, in pW. The kit cell's are those above.

=======  ======  ==================  ==================  =================  =================
Corner   Temp    knot_tmrdff_1, 0    knot_tmrdff_1, 1    Ratio, stored 0    Ratio, stored 1
=======  ======  ==================  ==================  =================  =================
tt       25 C    87.77               87.77               0.153              0.155
tt       110 C   282.2               286.5               0.0205             0.0216
ss       25 C    16.01               16.01               0.351              0.359
ss       110 C   64.85               68.19               0.0437             0.0475
ff       25 C    448.5               448.5               0.0801             0.0778
ff       110 C   1,397               1,403               0.0153             0.0154
=======  ======  ==================  ==================  =================  =================

Both rows of knot_tmrdff_1 pass at all six points with no misses. The cell leaks 2.5 to 2.9 times what knot_rdff_1 does, about one knot_rdff_1 for each copy.

The storage nets are held by sources, not by nodesets. The first run of leakage_tmr, before commit 9f5dbe2 added the entry, started from nodesets, and at ss and 25 C ngspice reached the operating point by gmin stepping, dropped the nodesets and settled copy A in the other state, so the bench failed at that point. The same happened to the characteriser's sleep states of both flip-flops. A source on each storage net now holds it at its rail, the deck prints the source's current, and the bench fails if that current exceeds VDD's, which would mean that the cell does not hold the state by itself. The power of those sources is counted. In the tt run at 25 C with a stored 0, the holding sources deliver 0.013 pW of knot_rdff_1's 30.48 pW.

Second methods
~~~~~~~~~~~~~~

benches/leakage_second_method.sp takes knot_rdff_1 into sleep by a transient at tt, on the same extracted netlist. Two copies on separate supplies capture a 0 and a 1 at 1 ns, CLK falls at 3 ns, D is high from 5 ns, and SLEEP falls at 10 ns. The run lasts 20 ms with gear integration, as finding E7 of the Design review asks for long sleeps, and the power is averaged over the last 0.1 ms. It runs at 25 C and then at 110 C. The deck opens the footer switch to 1e18 ohm. The fixture's usual 1e12 ohm would carry about 1.1 pA from VGND at 1.09 V, which is 1.2 pW, 4 % of the figure at 25 C. The table compares the bench in the CI run of commit 5596713 with the deck run by the command below on commit 122217c.

.. code-block:: sh

   benches/run_deck.sh benches/leakage_second_method.sp build/extracted/knot_rdff_1.spice

=====================  ===============  ====================  =====================
Point at tt            Leakage bench    Transient, at 1 ms    Transient, at 20 ms
=====================  ===============  ====================  =====================
25 C, stored 0         30.482 pW        30.422 pW             30.482 pW
25 C, stored 1         30.481 pW        33.450 pW             30.481 pW
110 C, stored 0        113.663 pW       113.663 pW            113.663 pW
110 C, stored 1        115.092 pW       115.092 pW            115.092 pW
=====================  ===============  ====================  =====================

After 20 ms the transient agrees with the operating point within 0.002 %, and VGND has reached 1.0884 V at 25 C and 1.1622 V at 110 C, the operating point's values. At 25 C the sleep with a stored 1 still settles at 1 ms. Up to commit 122217c the deck's loop variable was named temp, and ngspice reported ``option temp=$temp`` as an error of type although both temperatures ran, so benches/run_deck.sh exited with status 1. Commit 436b16c renames the variable, and the deck then exits with status 0 and prints the figures of the table unchanged.

For the kit side, the kit's typical Liberty file at 1.2 V and 25 C gives sg13g2_dfrbp_1 630.5 pW with CLK low, D and RESET_B high and Q high, and 637.2 pW with Q low. The bench's 567.9 and 573.3 pW on the extracted netlist are 10 % lower.

The project's own Liberty file at tt gives knot_rdff_1 31.65 pW in the same states (``!SLEEP&!CLK&D&IQ`` and ``!SLEEP&!CLK&D&!IQ``), 3.8 % above the bench's 30.48 pW. The characteriser keeps the fixture's switch, whose 1e12 ohm carries the 1.2 pW between them, as the leakage items of signoff's arcs check do.

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call makes four operating points. The two rows share 6 calls, so 24 runs. In the CI run of commit 5596713 a run took 0.21 to 0.35 s and the 24 runs of knot_rdff_1 5.9 s, and leakage_tmr's 24 runs took 8.4 s. The second method's two 20 ms transients took 2.2 s on commit 122217c and run outside CI only.

SEU bench
---------

Design
~~~~~~

The seu bench (benches/seu.py, with knot/bench/seu.py) strikes one storage node of copy A of knot_tmrdff_1 with a double-exponential current of 5 ps rise and 50 ps fall, drawn as a piecewise-linear source whose lines carry the charge exactly. The source pulls the node away from the level it holds. A master strike hits MasterInA while CLK is high and the master holds the captured value. A retention strike hits MemoryNode2A while CLK is low and the retention cell is the slave's feedback. Each runs for both stored values, with SLEEP high, D held at the stored value, 0.3 pF on Q and the fixture of signoff/knot.toml. Initial conditions start Q and every storage net of every copy at the stored value, so the capture at 2 ns changes nothing and Q has settled before the strike.

=========  ============  =========================================
Time (ns)  Strike        Event
=========  ============  =========================================
2          both          CLK rises and captures D
4.5        master        strike on MasterInA, CLK high
7          both          CLK falls
9          retention     strike on MemoryNode2A, CLK low
20         both          the next rising CLK edge
=========  ============  =========================================

First the bench finds the critical charge of the hit copy, the least charge that leaves SlaveOutA at the other value 0.2 ns before the next rising edge, by bisection of its logarithm between 1 and 1000 fC in seven steps (5.5 %). It then strikes with five times that charge and judges the run.

The next rising edge lies 11 ns after the retention strike. At ss a retention strike on a stored 0 flips the retention cell at once, but SlaveOutA follows only about 5 ns later, while N1 pulls Node3A low against the keeper. With the edge at 12 ns, as the bench first had it, the copy had not turned by the judging point, the bench stopped at ss, and without initial conditions Q was still 16.7 % of VDD from its rail at the master strike after the capture through 0.3 pF.

Figures and rows
~~~~~~~~~~~~~~~~

===================================  ======================================================================
Figure                               Meaning
===================================  ======================================================================
critical_charge_fc_NODE              the lesser critical charge of the two stored values
q_upset_pct_NODE                     Q's largest distance from its rail between the strike and the next
                                     rising CLK edge at five times the critical charge, as a share of VDD,
                                     the worse stored value
hit_copy_flipped_NODE                1 when the hit copy's SlaveOut holds the other value before that edge
                                     for both stored values, else 0
===================================  ======================================================================

NODE is master or retention. The rows run at tt, ss and ff.

====================  ==========================  ==============
Row                   Figure                      Limit
====================  ==========================  ==============
seu_output_master     q_upset_pct_master          at most 10 %
seu_output_retention  q_upset_pct_retention       at most 10 %
seu_flip_master       hit_copy_flipped_master     at least 1
seu_flip_retention    hit_copy_flipped_retention  at least 1
====================  ==========================  ==============

critical_charge_fc_NODE has no row. The second method below checks it.

Results
~~~~~~~

``signoff run signoff/knot.toml`` in the CI run of commit 5596713 met all four rows at tt, ss and ff. The hit copy flips in every case.

========================  ===================  =================  =====================
Corner                    Strike               Critical charge    Q at five times it
========================  ===================  =================  =====================
tt, 1.2 V, 25 C           master, stored 0     15.68 fC           0.0251 % of VDD
tt, 1.2 V, 25 C           master, stored 1     11.34 fC           0.0064 % of VDD
tt, 1.2 V, 25 C           retention, stored 0  897.7 fC           0.0208 % of VDD
tt, 1.2 V, 25 C           retention, stored 1  305.1 fC           0.0869 % of VDD
ss, 1.08 V, 125 C         master, stored 0     11.34 fC           0.0249 % of VDD
ss, 1.08 V, 125 C         master, stored 1     9.14 fC            0.0069 % of VDD
ss, 1.08 V, 125 C         retention, stored 0  1000 fC            0.0216 % of VDD
ss, 1.08 V, 125 C         retention, stored 1  322.0 fC           0.104 % of VDD
ff, 1.32 V, -40 C         master, stored 0     19.46 fC           0.0259 % of VDD
ff, 1.32 V, -40 C         master, stored 1     14.86 fC           0.0060 % of VDD
ff, 1.32 V, -40 C         retention, stored 0  445.1 fC           0.0140 % of VDD
ff, 1.32 V, -40 C         retention, stored 1  39.24 fC           0.0111 % of VDD
========================  ===================  =================  =====================

At ss the retention strike on a stored 0 flips the copy at 1000 fC, the top of the search, and at none of the bisection's lower charges, so its critical charge is given as 1000 fC.

The retention figures rest on node voltages far outside the range of the models. In the runs of that CI run at tt, MemoryNode2A peaks at 13.8 V for a stored 0 and at -7.7 V for a stored 1 at the critical charge, and at 22.0 V and -15.3 V at five times the charge. Over the three corners the strikes at five times the charge drive it to between -16.7 V and 29.8 V. Nothing in the extracted netlist and its models holds the node near the rails. In silicon the collecting junction would stop collecting and clamp the node about a diode drop beyond the rail. At -7.7 V, N2 sees about 8.9 V between gate and source and pulls SlaveOutA from 1.20 V to -0.05 V within 110 ps of the strike's start. At 13.8 V, the 0.40 fF between MemoryNode2A and Node3A alone carries about 5.5 fC into Node3A. seu_flip_retention therefore passes through the over-voltage, and critical_charge_fc_retention is not the charge that a strike on a clamped node would need. signoff/pending lists the retention strike.

Second method
~~~~~~~~~~~~~

The hand estimate of the critical charge takes the struck node's capacitance C, its restoring current I_r and the switching point V_s of the inverter that the node drives, IM for MasterInA and Ifb for MemoryNode2A. With a strike current of Q/tau times exp(-t/tau) against a constant I_r, the node's excursion peaks when the two are equal, at t = x tau. The node just reaches V_s when

::

   I_r tau (exp(x) - 1 - x) = C V_s
   Q = I_r tau exp(x)

with tau = 50 ps, the strike's fall time. x follows from the first equation in a few trials. V_s is counted from the held rail, so a stored 1 uses VDD less the switching point. I_r is the restoring current with the node at V_s, where the strike current has fallen to I_r at the peak.

benches/seu_second_method_node.sp measures the inputs at tt. The table gives the deck run by the commands below on commit 122217c beside the bench in the CI run of commit 5596713. The switching point is where the inverter's input equals its output in a DC sweep of the node with the loop closed. For I_r and C the node is forced by a source while the node that it drives is held at its rail, MasterOutA for the master, MemoryNode1A and MemoryFeedbackA for the retention node, so that the feedback stays fully on as it does in the first tens of picoseconds of a strike. I_r is the source's current in a DC sweep. C is the imaginary part of the source's current at 1 GHz, at 0.1 V steps, and the table takes the mean of the seven points from the held rail to 0.6 V. The deck replaces the fixture's switch by its 1 ohm on-resistance, because with the switch some operating points before an AC analysis came out with the switch open and added VGND's capacitance to the node.

benches/seu_second_method_hold.sp checks the loop's own delay. It forces the struck node to the opposite rail through 10 ohm at the bench's strike time, for a hold time between 2 ps and 2.5 ns, and judges SlaveOutA as the bench does.

.. code-block:: sh

   benches/run_deck.sh benches/seu_second_method_node.sp build/extracted/knot_tmrdff_1.spice
   benches/run_deck.sh benches/seu_second_method_hold.sp build/extracted/knot_tmrdff_1.spice

===================  =======  =======  ========  =======  =========  ====  =========  ==========  ==========
Node, stored         V_s      C        I_r       C V_s    I_r tau    x     Estimate   Bench, tt   Bench over
                                                                                                  estimate
===================  =======  =======  ========  =======  =========  ====  =========  ==========  ==========
master, 0            0.620 V  6.63 fF  76.1 uA   4.11 fC  3.80 fC    1.18  12.4 fC    15.68 fC    1.26
master, 1            0.580 V  6.65 fF  36.9 uA   3.86 fC  1.85 fC    1.53  8.5 fC     11.34 fC    1.33
retention, 0         0.599 V  4.32 fF  41.4 uA   2.59 fC  2.07 fC    1.25  7.3 fC     897.7 fC    123
retention, 1         0.601 V  4.29 fF  12.1 uA   2.58 fC  0.60 fC    1.98  4.4 fC     305.1 fC    69
===================  =======  =======  ========  =======  =========  ====  =========  ==========  ==========

At the master node the estimate lies within a factor of 2 of the bench for both stored values. The bench's figure, critical_charge_fc_master = 11.34 fC, is 1.33 times the estimate of 8.5 fC, and the bench's own step is 5.5 %. A bench that read twice as high would stand 2.7 times above the estimate, and one that struck the retention node about 40 times. A bench that read half as high would stand 1.5 times below the estimate, on the side where the loop's delay, described next, says it cannot be. The first hand estimate, on the schematic and for a stored 0, gave 5.3 fC against 12.6 fC. The extracted node carries 6.6 fF against the schematic's 4.71 fF, and the peak condition replaces the sum of the charge to V_s and the restoring current over the whole fall.

The strike's 5 ps rise moves the estimate up a little. For t well beyond the rise, the double exponential is Q/(tau_f - tau_r) times exp(-t/tau_f), so its tail is 11 % larger than that of a single exponential with the same charge, and it arrives later. The conditions become I_r ((tau_f - tau_r) e^x - tau_f (1 + x)) = C V_s and Q = I_r (tau_f - tau_r) e^x, which give 13.0 fC and 8.8 fC, 5 % and 3 % above the single exponential. The loop's own delay moves the critical charge up further. The master latch turns only after MasterOutA has moved, and until then the feedback stack keeps its full current, so the node has to pass V_s. The bench's decks one bisection step below the critical charge at tt, 14.86 fC and 10.75 fC, taken from the CI run of commit 5596713 and run again with MasterInA saved, carry the node 0.22 V past the switching point, to 0.84 V for a stored 0 and 0.40 V for a stored 1, and the latch still recovers. The remaining 21 to 29 % between estimate and bench is of that size, and the bench lies above the estimate as it should.

===================  ============================================================================
Struck node, stored  Held at the opposite rail, judged 0.25 ns before the next rising edge at 20 ns
===================  ============================================================================
master, 0            flips copy A after 8 ps, not after 6 ps
master, 1            flips copy A after 4 ps, not after 3 ps
retention, 0         flips copy A after 2 ns, not after 1.75 ns; MemoryNode1A is at 0.18 V after
                     0.5 ns and at 0.14 V at 2 ns
retention, 1         does not flip copy A after 2.5 ns; MemoryNode1A reaches 1.18 V, and SlaveOutA
                     stays at 1.08 V
===================  ============================================================================

The master latch turns within 4 to 8 ps of its node reaching the other rail, which is why its critical charge lies only a little above the hand estimate. A retention node held at the other rail flips its retention cell within 0.5 to 1.5 ns, but the copy turns only for a stored 0 and only after 2 ns, and for a stored 1 not within 2.5 ns.

At the retention node the estimate is 69 and 123 times below the bench and does not bound it, and a second method of the retention critical charge is open (signoff/pending, bench:seu_retention). Copy A does not flip when MemoryNode2A merely passes V_s. With CLK low, Ifb and TGcell flip MemoryNode1A, but SlaveOutA follows only when N1 has moved Node3A, against the keeper for a stored 0, and for a stored 1 N1 raises Node3A only to about VDD less the thick threshold. The bench's retention figure is set by how long the over-voltage of Results lasts and by what the models do far beyond the rails, which no hand estimate reaches. The retention strike needs another judgement, such as a clamp on the struck node or a flip of the retention cell itself, before its critical charge can be checked.

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call makes four searches, each with one run at 1000 fC, seven bisection steps and one run at five times the critical charge, so 36 runs. A case that does not flip at 1000 fC ends the call with an error after that run. The three calls make 108 runs. In the CI run of commit 5596713 they took 184 s, about 1.7 s a run. The second method's decks run outside CI only, and took 74 s for the node deck and 55 s for the hold deck on commit 122217c.

Minimum pulse bench
-------------------

Design
~~~~~~

The minimum pulse bench (benches/min_pulse.py, with knot/bench/min_pulse.py) finds the narrowest CLK-high pulse that writes a new value into the retention cell with 0.3 pF on Q and a CLK slew of 2.5074 ns, the largest load and the slowest slew of the Liberty index (Design review, case C2, and finding D2 of Design review of the KNOT plan). It then compares that width with the Liberty min_pulse_width. The command names the cell, as in ``python3 benches/min_pulse.py knot_rdff_1``. The bench finds each copy's nets by name, memorynode2 in knot_rdff_1 and memorynode2a to memorynode2c in knot_tmrdff_1, so knot_tmrdff_1 joins with a second [[bench]] entry that names it and rows of its own, without new code.

Each trial is one ngspice run with two instances of the cell on one CLK source, one writing a 0 and one writing a 1. Each has D at its new value, 0.3 pF on Q and SLEEP at VDD, and VGND is joined to VSS by the switch of the fixture in signoff/knot.toml. Initial conditions hold MemoryNode1, MemoryNode2, Node3, SlaveOut and Q of every copy at the complement of the new value during the operating point, and the run releases them. Nodesets were lost to gmin stepping at some points at -40 C, which is why the bench uses initial conditions.

=======================  ==================================================================
Item                     Value
=======================  ==================================================================
CLK ramp                 2.5074 ns from 20 to 80 %, a straight ramp of 4.179 ns rail to rail
pulse width              between the 50 % points of the rising and the falling ramp
rising ramp begins       0.5 ns
load on Q                0.3 pF on each instance
judged                   10 ns after the falling ramp ends
=======================  ==================================================================

A pulse narrower than its ramp is a triangle with the ramp's slope, as in the characteriser. Its peak is VDD times one half plus half the ratio of width to ramp, so the narrowest pulses never reach VDD (Design review, finding E3).

Before the pulse, Q and MemoryNode2 of every copy must lie within 10 % of VDD of the complement of the new value, or the bench stops with an error. A value counts as written when Q and MemoryNode2 of every copy end within 10 % of VDD of the new rail, and a trial passes when both values are written. Q alone would not do. In the CI run of commit 5596713, a pulse of 893 ps at tt left Q at 1.155 V and MemoryNode2 at 0.097 V when it was judged, and the same deck continued to 100 ns shows the retention cell pulling Q back within 10 % of 0 about 58 ns later. At ss, 1.08 V and -40 C a pulse of 2.10 ns left Q at 1.08 V and MemoryNode2 at 0.37 V when it was judged, and continued to 300 ns, Q stays at 1.08 V while MemoryNode2 holds 0.057 V from 30 ns on. In that state N1 lifts Node3 only to between 0.35 and 0.38 V, and the keeper is off because SlaveOut is high.

The search first tries the widest pulse, 3.09 ns, and then takes seven bisection steps, which resolve 24.1 ps. The width is the passing end of the last interval. If the widest pulse fails, the bench prints no width and the rows fail. The search spans the lower half of the characteriser's range of 0 to 6.18 ns with the characteriser's count of steps, so every width that the characteriser can find below 3.09 ns is also a point of this search, and a width equal to the Liberty one is found equal and not a step above it. The bench never tries a width of 0, so the least width it reports is 24.1 ps.

The runs use signoff's transient options, as the characteriser does, with a largest step of 1 ns. The eight runs of the tt search in the CI run of commit 5596713, run again with a largest step of 20 ps, gave the same verdict at every width, so the search finds the same width.

Liberty reference
~~~~~~~~~~~~~~~~~

The bench reads the committed lib/knot_CORNER.lib and takes the rise_constraint of the min_pulse_width timing of pin CLK at 2.5074 ns, a point of its index. Liberty files exist only at the three corners' own supply and temperature, so the reference depends on the point.

============================================================  ==========================
Point                                                         Liberty width from
============================================================  ==========================
tt, ss or ff at its own supply and temperature                that corner's file
tt, ss or ff at a supply bound, and every skewed or crossed   lib/knot_ss.lib
point
============================================================  ==========================

The ss width is the widest of the three files, so it is the most that a block timed with these files asks of its clock. A point away from the three corners therefore passes only if the cell works with the pulse that such a block guarantees.

Figures and spec rows
~~~~~~~~~~~~~~~~~~~~~

==================  ==============================================================================
Figure              Meaning
==================  ==============================================================================
width_ns            least CLK-high pulse that writes both values
liberty_width_ns    the Liberty width that judges the point
margin_ns           liberty_width_ns less width_ns, rounded to 0.1 ps
==================  ==============================================================================

The Liberty file keeps six digits, so a width equal to the Liberty one could otherwise come out a few femtoseconds short of it. The rows hold margin_ns at 0 or more. They are min_pulse_margin, min_pulse_margin_bounds, min_pulse_margin_skewed and min_pulse_margin_skewed_bounds, and cover the 35 points of the sleep set with the row suffixes of the sleep bench. There are no mismatch rows, because the plan asks for none.

Results
~~~~~~~

``signoff run signoff/knot.toml`` in the CI run of commit 5596713 gave the widths below in ns. The points of ss and ff at their own supply and temperature lie in the bound columns.

=====================  ============  ==============  ==============  ==============  ==============
Models                 1.2 V, 25 C   1.08 V, -40 C   1.08 V, 125 C   1.32 V, -40 C   1.32 V, 125 C
=====================  ============  ==============  ==============  ==============  ==============
tt                     0.917         1.641           0.990           0.772           0.386
ss                     not run       2.124           1.472           1.134           0.700
ff                     not run       1.134           0.531           0.410           0.314
sf                     1.183         1.883           1.279           0.990           0.603
fs                     0.676         1.376           0.676           0.555           0.169
thin ff, thick ss      0.555         1.255           0.579           0.434           0.290
thin ss, thick ff      1.279         2.003           1.424           1.062           0.676
=====================  ============  ==============  ==============  ==============  ==============

The CI run of commit 5555b90, whose Liberty widths take every load and a guard step (section Constraints bench), found the same widths. At the three corners' own points its Liberty widths are 1.014 ns at tt, 1.593 ns at ss and 0.483 ns at ff, and the margins 0.097, 0.121 and 0.072 ns, so min_pulse_margin passes. The write of a 1 sets the width at every point except five at 1.32 V and 125 C, where the write of a 0 does.

Every model set writes most slowly at 1.08 V and -40 C. No Liberty file is characterised there, and at four of those points the width exceeds the ss width of 1.593 ns. In the CI run of commit 5555b90 min_pulse_margin_bounds misses at ss (-0.531 ns) and tt (-0.048 ns), and min_pulse_margin_skewed_bounds at thin ss with thick ff (-0.410 ns) and sf (-0.290 ns). min_pulse_margin_skewed passes. A block timed with the ss file can therefore give the cell too short a CLK-high pulse at 1.08 V and -40 C. The two rows are listed in signoff/pending. A Liberty corner at 1.08 V and -40 C, or a faster write, would close them, and neither is made here.

knot_tmrdff_1 has the entry min_pulse_tmr and the rows min_pulse_tmr_margin, min_pulse_tmr_margin_bounds, min_pulse_tmr_margin_skewed and min_pulse_tmr_margin_skewed_bounds. The same run gave its widths below in ns.

=====================  ============  ==============  ==============  ==============  ==============
Models                 1.2 V, 25 C   1.08 V, -40 C   1.08 V, 125 C   1.32 V, -40 C   1.32 V, 125 C
=====================  ============  ==============  ==============  ==============  ==============
tt                     0.869         1.617           0.941           0.724           0.386
ss                     not run       2.196           1.545           1.086           0.652
ff                     not run       1.086           0.507           0.410           0.314
sf                     1.134         1.883           1.279           0.917           0.603
fs                     0.628         1.352           0.652           0.507           0.193
thin ff, thick ss      0.507         1.328           0.579           0.386           0.290
thin ss, thick ff      1.255         1.979           1.376           1.038           0.628
=====================  ============  ==============  ==============  ==============  ==============

In the CI run of commit 5555b90 the Liberty widths of knot_tmrdff_1 at the three corners' own points are 0.917 ns at tt, 1.593 ns at ss and 0.483 ns at ff, and the margins 0.048, 0.048 and 0.072 ns. Its widths lie within 0.073 ns of knot_rdff_1's at every point, three steps of the search, wider at four points and narrower at most others, and it misses at the same four points at 1.08 V and -40 C, in the CI run of commit 5555b90 by -0.603 ns at ss, -0.024 ns at tt, -0.386 ns with thin ss and thick ff and -0.290 ns at sf. Its two rows are listed in signoff/pending with those of knot_rdff_1.

Second method
~~~~~~~~~~~~~

benches/min_pulse_second_method.sp checks the width at tt, 1.2 V and 25 C by a scan of fixed widths in place of the bisection. One run holds two instances of knot_rdff_1 and two of knot_tmrdff_1, one of each writing a 0 and one writing a 1, with 0.3 pF on each Q. A 5 ns CLK pulse with 100 ps edges first writes the complement, D moves to the new value at 10 ns, and the pulse under test begins at 20 ns with the bench's ramp of 4.179 ns. The deck judges Q and MemoryNode2 of every copy at 199 ns, about 174 ns after the pulse, where the bench judges 10 ns after it, and it integrates by the trapezoidal rule with a largest step of 50 ps, where the bench uses gear with 1 ns. The widths step by 10 ps from 0.80 to 1.00 ns, and two more are the Liberty widths of the two cells at tt in the files of commit 5596713. The deck echoes an error, which fails the run, if the complement is not in place before the pulse.

.. code-block:: sh

   make extract
   mkdir -p build/runs
   cat build/extracted/knot_rdff_1.spice build/extracted/knot_tmrdff_1.spice > build/runs/flip_flops.spice
   benches/run_deck.sh benches/min_pulse_second_method.sp build/runs/flip_flops.spice

==============  ============  ============  =======================  ===================================
Cell at tt      Bench width   Bench margin  Scan, widest width lost  Scan, least width written
==============  ============  ============  =======================  ===================================
knot_rdff_1     0.917 ns      0.048 ns      0.91 ns                  0.92 ns
knot_tmrdff_1   0.869 ns      0 ns          0.86 ns                  0.868922 ns, the old Liberty width
==============  ============  ============  =======================  ===================================

Each bench width lies in the scan's step where the outcome changes, so the two methods agree within 10 ps. In both cells the write of a 0 passes at every width of the scan and the write of a 1 sets the width, as in the bench. The pulse of the Liberty width writes both values in each cell. The scan therefore placed knot_rdff_1's margin against the files of commit 5596713 between 0.045 and 0.055 ns and confirmed knot_tmrdff_1's margin of 0. The deck of commit 436b16c ran on the netlists extracted from commit 122217c, which equal those of the CI run of commit 5596713, and the bench at the same point gave that run's figures. The Liberty widths have since grown (section Constraints bench), and the bench's widths have not changed.

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call makes 8 runs, the widest pulse and seven bisection steps, and 1 run when the widest pulse fails. The four rows make 35 calls with 280 runs. In the CI run of commit 5596713 the calls' runs took 6.4 s at tt, 5.9 s at ss and 6.1 s at ff, and the 280 runs 217 s, 0.78 s a run.

A call of min_pulse_tmr makes the same 8 runs, each with two instances of knot_tmrdff_1. In the same run they took 17.5 s at tt, 15.8 s at ss and 18.2 s at ff, and the 280 runs of its 35 calls 568 s, 2.0 s a run.

The second method's scan of 23 widths runs outside CI only, in 4 min 54 s on one core.

Setup bench
-----------

Design
~~~~~~

The setup bench (benches/setup.py, with knot/bench/setup.py) checks that a D edge which meets the Liberty setup is captured by a cell that a clock edge has just written, as it is in a running block. The command names the cell, as in ``python3 benches/setup.py knot_rdff_1``, and knot_tmrdff_1 has an entry of its own. Each call reads the setup_rising tables of pin D from the Liberty file of its own corner and runs every point of them, three D slews by three CLK slews. A call away from the corner's own supply, temperature and models stops with an error, because no Liberty file describes such a point.

Each point is one ngspice run with two instances of the cell on one CLK source, Q open as in the characteriser's setup trial, SLEEP at VDD and VGND on the fixture's switch. In one instance D rises from 0 and in the other it falls from 1. Initial conditions start each instance's Q, MemoryNode2 and SlaveOut at the new value and MemoryNode1 and Node3 at its complement, so the earlier CLK edge has to write the old value.

=========================  ==================================================================
Item                       Value
=========================  ==================================================================
CLK and D edges            straight ramps of the point's slews, slew divided by 0.6 rail to rail
earlier CLK rise           its ramp begins at 0.5 ns, and CLK stays high for 5 ns
CLK rise under test        12 ns after the earlier rise, between 50 % points
D edge                     its 50 % point lies the Liberty setup before that of CLK
CLK after the edge         high for 6 ns, then low for 3 ns after its ramp ends
transient options          the characteriser's, with a largest step of 1 ns
=========================  ==================================================================

Both CLK pulses reach VDD at every slew of the table, and a high time shorter than the CLK ramp stops the bench. At the slowest slews the earlier fall ends 4.91 ns before the edge under test, and a setup larger than that less half of D's ramp stops the bench, since D would then move before the earlier cycle ends. When D starts to move, Q and every copy's MemoryNode2 must lie within 10 % of VDD of the old value, or the bench stops with an error. At the end of the run the bench takes the distance of Q and of each MemoryNode2 from the new value.

Figures and spec rows
~~~~~~~~~~~~~~~~~~~~~

==================  ==============================================================================
Figure              Meaning
==================  ==============================================================================
rise_error_pct      largest distance of Q or a MemoryNode2 from the new 1 at the end, over the
                    nine points, as a share of VDD
fall_error_pct      the same for the new 0
==================  ==============================================================================

The rows setup_after_edge_rise and setup_after_edge_fall of knot_rdff_1, and setup_tmr_after_edge_rise and setup_tmr_after_edge_fall of knot_tmrdff_1, hold each figure at 10 % or less at tt, ss and ff. A comment line gives the verdict and the distance at each point.

Results
~~~~~~~

``signoff sim signoff/knot.toml setup --corner CORNER`` and its setup_tmr counterpart were run at each corner on the Liberty files of commit 6823d84, whose trials started from initial conditions alone. The new value was lost at these points, and captured within 0.01 % of VDD at all others.

===============  ======  ==================  ===============  ==============
Cell             Corner  D edge              D and CLK slews  Liberty setup
===============  ======  ==================  ===============  ==============
knot_rdff_1      ss      rising              0.0186, 0.0186   0.1196 ns
knot_rdff_1      ss      falling             0.0186, 0.0186   0.0478 ns
knot_rdff_1      tt      falling             0.6408, 0.0186   0.2242 ns
knot_tmrdff_1    ss      falling             0.6408, 0.0186   0.2882 ns
knot_tmrdff_1    ff      falling             2.5074, 0.6408   0.2577 ns
===============  ======  ==================  ===============  ==============

The characteriser now starts each trial after a clock pulse (Characterisation, section Design). Each of those five entries moved up by one step of the search's grid, and no other constraint entry of either cell changed. On the Liberty files of commit 3ce906e the same commands capture every point at every corner, the largest distance being 0.0043 % of VDD.

Second method
~~~~~~~~~~~~~

benches/setup_second_method.sp checks knot_rdff_1 at ss with the fastest slews by a scan of setups in place of the Liberty value. It writes the old value by an edge 5 ns before the edge under test instead of 10 ns, judges 20 ns after that edge, and integrates by the trapezoidal rule with a largest step of 10 ps instead of gear with 1 ns. The setups step by 10 ps from 0.02 to 0.16 ns, and four more are the Liberty values of the two commits.

.. code-block:: sh

   make extract
   benches/run_deck.sh benches/setup_second_method.sp build/extracted/knot_rdff_1.spice

==========  ==================  ======================  =====================  ====================
D edge      Scan, largest lost  Scan, least captured    Setup of 6823d84       Present setup
==========  ==================  ======================  =====================  ====================
rising      0.12 ns             0.13 ns                 0.1196 ns, lost        0.1435 ns, captured
falling     0.05 ns             0.06 ns                 0.0478 ns, lost        0.0718 ns, captured
==========  ==================  ======================  =====================  ====================

The scan agrees with the bench at both setups of each direction. The deck of commit 3ce906e took 79 s on one core outside CI.

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call makes nine runs, and the four rows make six calls with 54 runs. On commit 3ce906e, ``signoff sim`` of one call took 14 to 22 s for knot_rdff_1 and 47 to 55 s for knot_tmrdff_1 on one core, extraction included, while a CI run used six other cores.

Constraints bench
-----------------

Design
~~~~~~

STA checks the min_pulse_width of CLK and the recovery_rising and removal_falling of SLEEP each on its own, and it lets any load up to max_capacitance on Q meet the two scalars. The constraints bench (benches/constraints.py, with knot/bench/constraints.py) checks that they hold together, so that a write which meets all of them keeps its value with a light load on Q as well as a heavy one. The command names the cell, as in ``python3 benches/constraints.py knot_rdff_1``, and knot_tmrdff_1 has an entry of its own. Each call reads the Liberty file of its own corner and stops with an error away from that corner's supply, temperature and models.

Each run holds one instance of the cell for each new value and each load of its case, with the characteriser's transient options. Every instance has VGND on its own copy of the fixture's switch, as in the characteriser. Ten knot_tmrdff_1 on one switch lost at ss a removal that each kept on its own, because their gated nets float together in sleep. Initial conditions start each instance at the new value. An earlier CLK pulse, 5 ns high with the ramp of the run's CLK slew, writes the old value with D at it, and D then moves to the new value. When the part under test begins, Q and every copy's MemoryNode2 must lie within 10 % of VDD of the old value, or the bench stops with an error.

=================  ====================================================================================
Case               Part under test
=================  ====================================================================================
pulse              a CLK-high pulse of the Liberty width at each CLK slew of the pulse table, with 23.4
                   and 64.8 fF on Q and SLEEP high, judged 10 ns after the pulse
pulse_short        as pulse at 0.0186 ns CLK slew with 0.7 times the Liberty width, where the write must
                   be lost
removal            the same pulse with 1, 23.4 and 64.8 fF and 0.3 pF on Q, SLEEP falling at the Liberty
                   removal after CLK's falling 50 % point, 100 ns of sleep, judged 40 ns after SLEEP
                   rises, at SLEEP slews of 0.0186 and 2.5074 ns
recovery           D at the complement of the stored value, a 20 ns sleep, then a CLK-high pulse of the
                   Liberty width at each CLK slew, rising at the Liberty recovery after SLEEP's rising
                   50 % point, with the loads of removal, judged 30 ns after the pulse, at both SLEEP
                   slews
recovery_long      as recovery with a 5 ns CLK-high pulse at 0.0186 ns CLK slew and 0.3 pF on Q
=================  ====================================================================================

A pulse narrower than its ramp is a triangle with the ramp's slope, as in the characteriser. The loads of the pulse case are the two at which the narrowest widths lost the write in knot_rdff_1. Those of removal and recovery are the three lightest of the index, with which knot_rdff_1 lost writes that 0.3 pF kept, and the largest. The characteriser takes all five loads of the index. Edges are checked for their order before a run, so a removal or recovery so negative that the pulse would fall inside the sleep stops the bench.

knot_tmrdff_1's entry adds ``--load-sweep fastest``, which gives its removal and recovery runs the four loads at 0.0186 ns CLK slew and 0.3 pF alone at the two slower slews. It is a cut of the cell's count of runs for the CI budget (section CI budget). Q of knot_tmrdff_1 is driven by the voter's output stage and not from the copies' Node3, and the bench without the cut wrote or kept every case of the cell at tt, ss and ff (section Results).

Figures and spec rows
~~~~~~~~~~~~~~~~~~~~~

Each figure is the largest distance of Q or any MemoryNode2 from the new value at the end of a run, over every case, value and load of its kind, as a share of VDD. The rows constraints_pulse, constraints_removal, constraints_recovery and constraints_recovery_long of knot_rdff_1, and the same rows with constraints_tmr for knot_tmrdff_1, hold each at 10 % or less at tt, ss and ff. The rows constraints_pulse_short and constraints_tmr_pulse_short ask at least 10 %, so that a pulse 30 % short of the Liberty width loses the write somewhere. They stand in for signoff's own check of the width 30 % short, which judges Q alone (Characterisation, section Second methods). A comment line gives the verdict of every instance.

==========================  =====================================================================
Figure                      Kind
==========================  =====================================================================
pulse_error_pct             pulse
pulse_short_error_pct       pulse_short
removal_error_pct           removal
recovery_error_pct          recovery
recovery_long_error_pct     recovery_long
==========================  =====================================================================

Results
~~~~~~~

``signoff sim signoff/knot.toml constraints --corner CORNER`` and its constraints_tmr counterpart were run at tt, ss and ff on the Liberty files of commit abe8080, whose recovery and removal of knot_rdff_1 take every load of the index. knot_tmrdff_1's entry was run without ``--load-sweep fastest``, with the four loads at every CLK slew. Every case of both cells wrote or kept its value, with a largest distance of 0.0040 % of VDD in a pulse case and 0.00012 % in a removal or recovery case, both at ss. The pulse_short case lost the write at every corner in both cells, by 91.8 to 100 % of VDD.

Second methods
~~~~~~~~~~~~~~

The removal and recovery cases are the characteriser's twelve, and benches/removal_second_method.sp and benches/recovery_second_method.sp scan them for knot_rdff_1 at tt at each load of the index, with another start, another integration and later judgements (Characterisation, section Second methods). The removal deck keeps the value in every case and load from 2.40 ns, and the recovery deck writes it from 2.05 ns, below the Liberty removal of 2.531 ns and recovery of 2.25 ns. Both agree with the bench at tt.

For the pulse case, the characteriser's own trial and the bench disagreed at knot_tmrdff_1's width before the guard step, 0.869 ns at tt and 2.5074 ns. The trial wrote copy C and the bench's run of commit 152bc01 lost it. The same deck with the pulse one, two and three steps wider, 0.917, 0.966 and 1.014 ns, run outside CI, wrote every copy of every instance, and the width now takes one such step.

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call makes 18 runs: three pulse runs and one pulse_short run of four instances, six removal and six recovery runs, and two recovery_long runs of two instances. knot_rdff_1's removal and recovery runs hold eight instances each. knot_tmrdff_1's hold eight at 0.0186 ns CLK slew and two at the slower slews. The six calls make 108 runs. In the two-core CI run of commit 39aadd6 the runs of knot_rdff_1's three calls took 341 s and those of knot_tmrdff_1's 581 s, summed from the files that each run leaves. In that run a removal or recovery run of eight instances took 7 to 10 s for knot_rdff_1 and 24 to 28 s for knot_tmrdff_1, and a run of two instances 1 to 2 s and 4 to 7 s.

Hold bench
----------

Design
~~~~~~

The hold bench (benches/hold.py, with knot/bench/hold.py) measures the supply current of knot_rdff_1 while it is awake with CLK resting low, and over the first microsecond after a restore from sleep, for both stored values (finding R5 of Design review of the KNOT plan). The command names the cell, and the retention nodes and gated nets are found by name in each copy, so knot_tmrdff_1 joins as it does in the minimum pulse bench. Each call makes two runs, and each run holds two instances of the cell, one storing 0 and one storing 1, each on a VDD source of its own. D is at the stored value, CLK at 0 V, Q is open, and VGND is joined to VSS by the switch of the fixture in signoff/knot.toml.

The resting current is a DC operating point with SLEEP at VDD. Sources hold MemoryNode1 and MemoryNode2 of every copy at the rails that the retention cell drives them to. Node3, SlaveOut, Is and the keeper settle freely, so a missing keeper shows as Is's current. The bench stops with an error if Q lies more than 10 % of VDD from its rail, or if a holding source carries more than the supply current, which would mean that the cell does not hold that state itself.

The restore is a transient.

=============  =====================================================================
Time (ns)      Event
=============  =====================================================================
0              awake, the value stored by initial conditions on the retention nodes
20             SLEEP falls
40 to 180      every gated net held at VDD through 10 ohm switches, as in the sleep
               bench's start gated_high, for the drift of a long sleep
200            SLEEP rises
1,212          the run ends, 10 ns after the microsecond from SLEEP's rising 50 % point
=============  =====================================================================

SLEEP's edges take 4.18 ns, the slowest slew of the index as a full swing. The run uses Gear integration with a largest step of 1 ns, as finding E7 of the Design review asks for long quiet stretches. The bench stops with an error unless Q and MemoryNode2 of every copy end within 10 % of VDD of the stored rail.

The fixture's ideal switch closes VGND within one time step, and the current that this couples into VDD grows as the step shrinks. In trials for commit 573b1c6 with a largest step of 50 ps at tt, the largest single samples were 52.6 and 94.3 uA for stored 0 and 1, against 34.0 and 16.7 uA at 1 ns. The peak is therefore taken as the largest mean over any 1 ns of the window, which agreed within 4 % between the two steps (19.7 against 18.9 uA, and 13.3 against 13.7 uA). The means over the microsecond agreed within 3 % and 6.5 %.

Figures and spec rows
~~~~~~~~~~~~~~~~~~~~~

========================================  ======================================================================
Figure                                    Meaning
========================================  ======================================================================
resting_na_q0 and resting_na_q1           VDD current awake with CLK resting low, for each value of Q
wake_mean_na_stored0 and 1                mean VDD current over the microsecond after SLEEP's rising 50 % point
wake_peak_ua_stored0 and 1                largest mean VDD current over 1 ns in that microsecond
resting_na, wake_mean_na, wake_peak_ua    the worse of the two stored values
wake_mean_ratio                           wake_mean_na_stored0 over wake_mean_na_stored1
========================================  ======================================================================

=======================  ================  ========
Row                      Figure            Limit
=======================  ================  ========
hold_resting             resting_na        400 nA
hold_wake_mean           wake_mean_na      400 nA
hold_keeper              wake_mean_ratio   3
=======================  ================  ========

Each row has the four sets of the minimum pulse bench, (none), _bounds, _skewed and _skewed_bounds, which together cover the 35 points of the sleep set.

The keeper exists so that Is does not draw 0.4 to 6.7 uA with CLK low and Q = 0 or after the restore of a 0 (finding R5 of Design review of the KNOT plan). The two current rows take the least of those currents, 0.4 uA, as their limit, so a cell that draws what the keeper should prevent fails them. They do not catch a missing keeper everywhere. Over a long rest at 125 C the leakage of N1 lifts Node3 close to the rail even without the keeper (1.076 V of 1.08 V at ss), and after a wake at ss, 1.08 V and -40 C the current without the keeper is only 79 nA, while the drawn cell at ff, 1.32 V and 125 C draws 166 nA on average.

The ratio row catches it at every point. Only the restore of a 0 leaves Node3 at the level that N1 passes, so only it needs the keeper, and the restore of a 1 at the same point serves as the reference for the wake's own charge and leakage. Trials for commit 573b1c6 ran the bench at all 35 points on the extracted netlist with the keeper removed, and with its length raised from 2 to 20 um, outside signoff and not as planted faults.

==================================  ==================  =====================  ===================
Point set                           Drawn cell          Keeper removed         Keeper 20 um long
==================================  ==================  =====================  ===================
wake_mean_ratio, least to largest   1.20 to 2.11        4.23 to 1,189          10.6 to 168
resting_na, largest                 72.4 nA             39.4 uA                76.2 nA
wake_mean_na, largest               166 nA              32.8 uA                9.82 uA
==================================  ==================  =====================  ===================

The limit of 3 lies between 2.11 and 4.23, close to their geometric mean. Without the keeper the restore of a 0 at ss, 1.08 V and -40 C leaves Node3 at 0.677 V, and the cell then draws 79 nA against a resting 0.03 nA. With a fast SLEEP edge of 31 ps at ff, 1.32 V and 125 C the ratio was 2.29 and the peaks 62.7 and 27.0 uA, against 2.11, 56.1 and 23.9 uA with the slow edge.

The peak has no row. The plan gives it no bound, and it is printed for the design of a block's supply.

Results
~~~~~~~

``signoff run signoff/knot.toml`` in the CI run of commit 5596713 met all twelve rows. At the three corners' own points the figures were these. The peaks are that run's waveforms read again by the peak measurement of commit de0fa12, as the second method below describes.

=======  =============  =============  ==============  ==============  ============  ============  =====
Corner   Resting, Q 0   Resting, Q 1   Wake mean, 0    Wake mean, 1    Peak, 0       Peak, 1       Ratio
=======  =============  =============  ==============  ==============  ============  ============  =====
tt       0.4636 nA      0.2968 nA      35.12 nA        25.65 nA        20.03 uA      13.48 uA      1.370
ss       1.944 nA       1.240 nA       33.33 nA        25.19 nA        12.56 uA      7.26 uA       1.323
ff       1.090 nA       0.6837 nA      48.27 nA        30.69 nA        33.24 uA      19.95 uA      1.573
=======  =============  =============  ==============  ==============  ============  ============  =====

Over the whole sleep set the resting current lies between 0.0316 and 72.4 nA, the wake mean between 27.4 and 166 nA and the peak between 6.80 and 58.3 uA, each largest at ff, 1.32 V and 125 C. The ratio is largest there too, 2.11.

knot_tmrdff_1 has the entry hold_tmr and the same twelve rows under names that begin with hold_tmr. The same run met all of them.

=======  =============  =============  ==============  ==============  ============  ============  =====
Corner   Resting, Q 0   Resting, Q 1   Wake mean, 0    Wake mean, 1    Peak, 0       Peak, 1       Ratio
=======  =============  =============  ==============  ==============  ============  ============  =====
tt       1.075 nA       0.7554 nA      109.5 nA        69.44 nA        31.86 uA      22.12 uA      1.577
ss       4.115 nA       3.690 nA       100.8 nA        68.18 nA        17.77 uA      17.24 uA      1.478
ff       2.497 nA       1.780 nA       136.0 nA        79.24 nA        56.77 uA      28.81 uA      1.717
=======  =============  =============  ==============  ==============  ============  ============  =====

The ratio column is wake_mean_ratio, the mean of the restore of a 0 over that of a 1. Over the sleep set the resting current of knot_tmrdff_1 lies between 0.084 and 152 nA, largest at ff, 1.32 V and 125 C, the wake mean between 88.4 and 356 nA, largest with thin ff and thick ss at 1.32 V and 125 C, and the ratio between 1.43 and 1.89. The wake mean comes within 11 % of the 400 nA limit there. The ratio takes the three copies together, so a keeper missing from one copy moves it less than in knot_rdff_1 (knot_tmrdff_1, section Benches).

The first run of hold_tmr, before commit 9f5dbe2 added the entry, stopped at ss, 1.08 V and -40 C, where ngspice's operating point of two knot_tmrdff_1 went through every fallback to a failed source stepping and still printed its last iterate, a resting current of -1.41 uA. The deck now allows 1000 Newton steps, with which gmin stepping completes, and the project's runner fails any run whose log reports a failed source stepping. The bench also fails on a resting current or a wake mean that is zero, negative or not finite.

Second method
~~~~~~~~~~~~~

The resting current with Q = 0 is compared with the Liberty leakage of the same state, ``SLEEP&!CLK&!D&!IQ``, divided by VDD. The characteriser finds it with its own circuit, a nodeset on the storage nodes in place of the holding sources, and the power of every source. D and CLK are at 0 V in this state, so their sources deliver no power and the two figures should agree. Both columns come from the CI run of commit 5596713 and its Liberty files.

=======  ====================  ==========================  ===========
Corner   Hold bench            Liberty leakage over VDD    Difference
=======  ====================  ==========================  ===========
tt       463.56 pA             463.57 pA                   0.002 %
ss       1,944.1 pA            1,945.4 pA                  0.07 %
ff       1,090.18 pA           1,090.18 pA                 0.000 %
=======  ====================  ==========================  ===========

With Q = 1 and D at VDD the Liberty figure is higher by the power of D's source, which the bench leaves out. At tt D's source delivers 32.6 pW, and the bench's 356.1 pW from VDD with it make the Liberty file's 388.7 pW.

benches/hold_second_method.sp checks the wake mean and peak of both cells at tt, 1.2 V and 25 C. One run holds a pair of knot_rdff_1 and a pair of knot_tmrdff_1, each flip-flop on a VDD source of its own and each pair on a VGND with the fixture's switch. The deck builds the bench's sequence itself. A CLK pulse at 5 ns captures the value from D in place of initial conditions, and the deck lists the gated nets of the present extraction by name. The charge comes from ngspice's integ function applied to the supply current. The mean is the charge over the microsecond from SLEEP's rising 50 % point, and the peak is the largest charge over 1 ns on a 10 ps grid. The deck's main run integrates by the trapezoidal rule with a largest step of 10 ps, and a first run with the bench's gear integration and 1 ns step gives the mean alone. The commands that make build/runs/flip_flops.spice are those of the minimum pulse bench's second method.

.. code-block:: sh

   benches/run_deck.sh benches/hold_second_method.sp build/runs/flip_flops.spice

===============================  ==========  ===================  ==========================
Figure at tt                     Hold bench  Deck, gear at 1 ns   Deck, trapezoidal at 10 ps
===============================  ==========  ===================  ==========================
knot_rdff_1, mean, stored 0      35.12 nA    35.08 nA (-0.1 %)    35.98 nA (+2.4 %)
knot_rdff_1, mean, stored 1      25.65 nA    25.34 nA (-1.2 %)    27.09 nA (+5.6 %)
knot_rdff_1, peak, stored 0      20.03 uA                         18.56 uA (-7.3 %)
knot_rdff_1, peak, stored 1      13.48 uA                         13.32 uA (-1.2 %)
knot_tmrdff_1, mean, stored 0    109.5 nA    109.4 nA (-0.1 %)    112.0 nA (+2.3 %)
knot_tmrdff_1, mean, stored 1    69.44 nA    70.48 nA (+1.5 %)    75.03 nA (+8.1 %)
knot_tmrdff_1, peak, stored 0    31.86 uA                         32.24 uA (+1.2 %)
knot_tmrdff_1, peak, stored 1    22.12 uA                         22.98 uA (+3.9 %)
===============================  ==========  ===================  ==========================

With the bench's integration the means agree within 1.5 %. With the 10 ps step the means lie 2.3 to 8.1 % above the bench and the peaks within 7.3 % of it, which is the effect of the step described under Design. The two stored values differ by more than that, by 37 % in the mean of knot_rdff_1 and 58 % in that of knot_tmrdff_1, so the comparison tells them apart as well as catching a factor of 2. The deck of commit 436b16c ran on the netlists extracted from commit 122217c. The bench's means are those of the CI run of commit 5596713, and its peaks those of the same run's waveforms read again by the peak measurement described below.

The deck integrates with ngspice's integ function on the current vector and not with ``meas tran integ``, because that measure replaces the first sample after its start by the value at the start and applies Simpson's rule over equal steps, which misreads a charge whose current changes sharply within a step.

Up to commit 436b16c the bench's peak interpolated the running charge linearly between samples at the window's ends and tried only windows that start or end on a sample, which put it up to 15 % below the largest 1 ns mean of its own samples and in a few calls up to 4.5 % above it, over the 70 calls of hold and hold_tmr. The bench now takes the exact charge of the straight segments between samples and, between two window positions where an end meets a sample, the top of the parabola that the mean follows there. The command below reads the waveforms of every call of hold and hold_tmr again from a signoff run's folder and prints, for each stored value, the peak that the bench printed and the peak measured now, and for the calls it names the largest mean over windows stepped by 0.1 ps. Run on commit de0fa12 on the folders of the CI run of commit 5596713, it gave the ranges above, the new peaks of the tables, and a stepped mean equal to the new peak to five digits at all six values of the three named calls. No row judges the peak.

.. code-block:: sh

   python3 benches/study_hold_peak.py build/signoff/knot/spec hold/tt hold/ss hold_tmr/ff_temp_125_vdd_1.08

Simulation count and time
~~~~~~~~~~~~~~~~~~~~~~~~~

A call makes two runs, the operating point and the transient. The twelve rows share 35 calls with 70 runs. In the CI run of commit 5596713 the calls' runs took 2.0 s at tt, 1.9 s at ss and 2.1 s at ff, and the 70 runs 73 s. hold_tmr's 35 calls make the same 70 runs, each with two instances of knot_tmrdff_1, and took 218 s.

The second method's deck runs outside CI only, in 5 min 47 s on one core, most of it in the run at 10 ps.

CI budget
---------

signoff runs the calls of its checks and benches in parallel over the machine's cores, and the characteriser runs its simulations on a pool as wide as the cores. The CI runs of fresh clones of commits e4fa646 and 39aadd6 were held to two cores with ``taskset -c 0,1`` and an empty HOME. Commit e4fa646 passed in 52 min 26 s, while a second CI run used the other six cores during its first 22 minutes. Commit 39aadd6, which adds the lighter loads to the constraints bench and to knot_rdff_1's recovery and removal, passed in 62 min 23 s with the other cores idle, over the 60 minutes that the plan allows (KNOT architecture, section Sign-off configuration), and signoff/pending lists it. A run of commit f3fe0ae, with the CLK-high width of knot_tmrdff_1 still over every load and two second-method decks on other cores, passed in 71 min 4 s.

The CI run of commit 5596713, which the sections above cite where they name no other, ran ``CI=true bash .ci/run`` with an empty HOME on six cores. Its stages took 3 s (install), 418 s (make, with the characterisation's 3,381 runs in 404 s) and 615 s (make check). The run times that the sections give are read from the files that each ngspice run leaves in its folder, from the first file written to the last, on cores that signoff's other checks shared.

======================  ============  ============  ========================================================
Stage or check          e4fa646       39aadd6       Count on 39aadd6
======================  ============  ============  ========================================================
install                 2 s           3 s
make                    1,391 s       1,494 s       seven cells, and the characterisation's 3,908 runs in 1,473 s
make check              1,753 s       2,246 s       804 unit tests, the latch-up check, then signoff
drc                     24 s          15 s          seven cells
abutment                74 s          147 s
logic                   240 s         368 s         at three corners
arcs                    447 s         531 s         253 items
spec                    1,654 s       2,116 s       2,112 bench runs in 247 calls
faults                  71 s          92 s          six entries
whole run               3,146 s       3,743 s
======================  ============  ============  ========================================================

signoff's checks overlap and share the two cores, so the check times add up to more than make check. Checks and benches that did not change between the two commits took from 38 % less (drc) to twice as long (abutment) on commit 39aadd6, logic 53 % and the sleep bench 21 % longer, so part of the difference is the machine's.

Summed over the runs of each two-core clone, the characterisation took these times on one core.

===============  ======================  ======================
Cell             e4fa646                 39aadd6
===============  ======================  ======================
knot_tmrdff_1    1,250 runs, 1,607 s     1,178 runs, 1,496 s
knot_rdff_1      1,863 runs, 998 s       2,160 runs, 1,272 s
knot_maj3_1      564 runs, 111 s         564 runs, 133 s
knot_footer_w8   6 runs, 1 s             6 runs, 1 s
===============  ======================  ======================

knot_rdff_1's added runs are the lighter loads of its recovery and removal. knot_tmrdff_1 takes its CLK-high width at 64.8 fF alone (Characterisation, section Measurements), which saves 72 runs.

The benches' calls took these times summed over the two-core runs, on cores that other checks shared.

================  ===========  ============  ===============  ===============
Bench             Calls        Runs          e4fa646          39aadd6
================  ===========  ============  ===============  ===============
sleep             65           1,058         1,041 s          1,255 s
min_pulse_tmr     35           280           577 s            624 s
constraints_tmr   3            54            333 s            581 s
constraints       3            54            110 s            341 s
hold_tmr          35           70            211 s            258 s
min_pulse         35           280           196 s            219 s
seu               3            108           157 s            180 s
setup_tmr         3            27            129 s            120 s
hold              35           70            62 s             79 s
setup             3            27            44 s             47 s
footer            9            18            14 s             19 s
leakage_tmr       6            24            7 s              8 s
leakage           6            24            4 s              6 s
isolation         6            18            3 s              4 s
================  ===========  ============  ===============  ===============

The plan gives each part of release 1 an allowance on two cores (KNOT architecture, section Sign-off configuration). Two of them are measured here.

============================================  ==================  ==========================================
Part                                          Allowance           Measured on two cores
============================================  ==================  ==========================================
removal searches of the sleep bench kept to   about 9 min saved   1,306 fewer runs, from 2,364 to 1,058, about 9.8 min at 0.9 s a run
tt, ss, ff and the supply bounds
knot_tmrdff_1: characterisation, logic,       8 min               about 27 min on commit 39aadd6
arcs, its entries in the benches
============================================  ==================  ==========================================

knot_tmrdff_1's figure is the sum of its characterisation, 1,496 s of one core or 12.5 min on two, and its six benches (min_pulse_tmr, constraints_tmr, hold_tmr, seu, setup_tmr and leakage_tmr), 1,771 s summed or 14.8 min. Its share of logic and arcs was not measured apart and is not in it. It is more than three times its allowance, and signoff/pending lists it. The cell has three copies of knot_rdff_1's core and its runs take about twice as long, so at knot_rdff_1's counts of measurements it costs about as much as two knot_rdff_1. The cuts made so far are the ones that leave the tables unchanged or nearly so: one enable side state, three input slews, setup and hold searches that start near knot_rdff_1's figures, searches of several cases that run a later case once where it passes, one load for the CLK-high width, recovery and removal, and the constraints bench's load sweep at the fastest CLK slew only. The allowance would need fewer or coarser tables, which the plan does not name among the cuts.

The whole run of commit 39aadd6 is 2 min 23 s over the 60 minutes on two cores, and the parts still to come have allowances of 24 minutes in all. Further cuts of counts, or fewer runs in the searches, must come before those parts land.

The CI run prints each stage's time, the characteriser prints its count and time within make, signoff prints each check's time, and .ci/run prints the count of ngspice runs and calls of each bench after signoff, the leakage benches' lists of misses and signoff/pending.
