Benches
=======

The benches are the project's own simulations of what signoff does not judge by itself. Each runs on the netlist that ``signoff extract`` writes, inside ``signoff run signoff/knot.toml``, and prints its figures as ``name = number`` for the spec rows of signoff/knot.toml. This page describes each bench, its spec rows and its simulation count, and ends with the CI budget that the counts add up to.

Sleep bench
-----------

Design
~~~~~~

The sleep bench (benches/sleep.py, with knot/sleep.py) takes knot_rdff_1 through the sleep sequence of Low-Leakage and Compact Registers with Easy-Sleep Mode (Section 2.2) and checks that the state comes back. signoff calls it once for each corner, supply, temperature and mismatch sample that a row asks for. Each call runs every case of the table below as a separate ngspice run with one thread in a folder of its own, reads the waveforms that ngspice writes, and prints the worst figure over the cases.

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
                (review E2)
==============  ===================================================================  ==============

Each start runs at both SLEEP edges, so a call holds ten restore runs. The gated nets are read from the extracted netlist of each call, so they include the unlabelled nets between series devices. The first two starts are the specification's. The third is the upset of review E2 and has rows of its own.

The removal time is found by bisection. SLEEP's 50 % point falls at an offset from CLK's falling 50 % point, after a 5 ns CLK-high pulse that captures the value against a retention cell at its complement. The gated nets are held at VDD from 30 to 60 ns, SLEEP rises at 70 ns, and the run passes when Q, Node3, SlaveOut and MemoryNode2 end within 10 % of their rails at 110 ns. The search first tries the offsets -4.5 ns and +1.0 ns, then takes six bisection steps, which resolve 86 ps, and reports the least offset that passed. It runs for both stored values at both SLEEP edges. A removal time of -4.5 ns means that the earliest offset tried already passed. If +1.0 ns fails, no removal time is printed and the row fails.

The runs use ngspice's trapezoidal integration with a largest step of 100 ps. The sleep lasts 180 ns with its nets forced, so the long-sleep drift of review E7 does not arise here.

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

The plan names the wake time as a figure but gives it no number. The limit of 20 ns is set here, about twice the 10.3 ns that the plan's schematic probe found at ss, 1.08 V and -40 C, and a block must wait that long after SLEEP rises before its first CLK edge. The removal limit of 0 ns follows from legal = "SLEEP | !CLK", under which SLEEP falls only once CLK is low. The removal time is negative where SLEEP could fall even before CLK, so the bench lists it in as_printed.

Each figure has five rows, which together cover the 35 corners of the sleep set (review C3) and the mismatch samples.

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

benches/sleep_second_method.sp measures the wake time and the removal time again at tt with ngspice's own measures, on the same extracted netlist. Its wake time is a trig and targ measure from SLEEP's rising 50 % point to Q falling through 10 % of VDD, for a stored 0 with Q held high. Its removal time is a scan in steps of 0.25 ns with a pass decided in the control language.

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

A call runs 10 restore runs and four removal searches of two to eight runs each, so 18 to 42 runs. One call at tt ran 36 runs in 32.4 s on one core, 0.9 s a run. The signoff run below made 65 calls with 2,364 runs, 36.4 a call. The two fault entries of the inverted pass-gate control add 3 calls each in signoff's copies of the project, about 220 runs that the count printed by CI does not include.

Results
~~~~~~~

``signoff run signoff/knot.toml`` on this revision passed the capture, restore, wake and removal rows at every point, and the faults check found the inverted pass-gate control caught by restore_stored0 and restore_stored1. doc/cells/knot_rdff_1.rst gives the worst figures and where they occur. The upset rows fail at 63 of 65 points and are listed in signoff/pending.

CI budget
---------

signoff runs the calls of its checks and benches in parallel over the machine's cores. The budget multiplies each stage's simulation count by the time of one simulation measured on one core and divides by the cores.

The sleep bench's 65 calls with 2,364 runs and the fault entries' 6 calls with about 220 runs take 2,584 runs of 0.9 s, 38.8 minutes of one core. That is 19.4 minutes on 2 cores and 4.9 minutes on 8.

A CI run on a fresh clone of commit 97321fa, held to two cores with ``taskset -c 0,1``, measured the estimate. The later commits of this revision fix the drawing of long gates and tidy code, and leave the cells and the bench's runs as they were.

======================  ============  ===============================
Stage or check          2 cores       Count
======================  ============  ===============================
install                 2 s
make                    14 s          six cells
make check              1,245 s       132 unit tests, then signoff
drc                     22 s          six cells
abutment                28 s          78 junctions
logic                   89 s          72 or 96 steps at three corners
spec (sleep bench)      1,166 s       2,364 runs in 65 calls
faults                  63 s          four entries
whole run               21 min 1 s
======================  ============  ===============================

signoff's checks overlap, so the check times add up to more than make check. On all 8 cores, a CI run on a fresh clone of commit e7c5971 took 2 s to install, 11 s to make and 357 s for make check, of which the sleep bench's rows took 306 s.

This leaves 39 minutes on 2 cores for the characterisation of the next issue, about 5,000 simulations of the sleep bench's length. Where a later bench overflows the budget, the counts are cut as the plan allows (fewer bisection steps, mismatch samples only where the specification asks for them), never a corner or a state that the specification names.

The CI run prints each stage's time, signoff prints each check's time, and .ci/run prints the count of ngspice runs and calls of each bench after signoff.
