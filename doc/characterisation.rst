Characterisation
================

Design
------

The characteriser (knot/characterise) writes lib/knot_tt.lib, lib/knot_ss.lib and lib/knot_ff.lib from the netlists that ``signoff extract`` leaves in build/extracted. It characterises knot_maj3_1, knot_footer_w8 and the two retention flip-flops, knot_rdff_1 and knot_tmrdff_1. It runs ngspice in batch, one process with one thread for each simulation, on a pool of threads as wide as the cores that the process may use. Each simulation has a folder of its own under build/characterise/CORNER/CELL. The corners, the cells' fixtures and their biases are read from signoff/knot.toml, so the characteriser and signoff's arcs check simulate the same circuit. ``make`` runs it after the layouts and the extraction, and ``make lib`` copies the result into lib/. A [[rebuilt]] entry holds the committed files within 1 % of the rebuilt ones.

Every simulation takes the kit's corner sections under PDK_ROOT, the corner's temperature and supply, and signoff's transient options (Gear integration, reltol 1e-3, trtol 0.15). An input edge is a straight ramp whose 20 to 80 % time is the Liberty slew, so it takes the slew divided by 0.6 from rail to rail. Delays run between 50 % points and slews between 20 and 80 %, as in the kit's libraries. The load is a capacitor on the output. Edges that only set up a state take 0.1632 ns.

A flip-flop trial starts from a state that a clock edge has written. For each cell, corner and stored value one run places the value by initial conditions on Q and on each copy's MasterIn, MasterOut, Node3, SlaveOut, MemoryNode1, MemoryNode2 and MemoryFeedback, with CLK low and D at that value, and writes it again by a CLK pulse that rises at 2 ns and falls at 4 ns. The levels of Q and of every inner net of the extracted cell at 5.5 ns become the initial conditions of every trial of that value. Each trial checks at 5.5 ns, before its first edge at 6 ns, that Q and every copy's MemoryNode2 are within 10 % of VDD of the stored rail, and fails otherwise.

The clock edge is there for MasterHoldN and MasterHoldP, the inner nodes of the master's feedback stacks. They float while their half of the feedback is off, and an operating point with CLK low leaves them near the rails, where a clock edge leaves them part way. From the operating point alone, the setup search at ss ended one step of its grid too short, and the setup bench (Benches, section Setup bench) lost the value there. A pulse simulated in every trial gave the same setup, hold and pulse-width tables and made knot_tmrdff_1's trials about a quarter longer, so the levels are taken once.

A figure leaves the simulation only through a small measurement layer (knot/characterise/measure.py). It fails on a waveform file with an unparsed or missing line, a crossing that never happens, a window outside the run, a printed value that is missing, repeated or not finite, and an ngspice error or non-zero exit. A failed measurement fails the whole run once the others have ended, and no Liberty file is written.

Index
-----

=====================================  ====================================================  =========================
Table                                  Index                                                 Points
=====================================  ====================================================  =========================
delay, slew and internal energy        input slew 0.0186, 0.174, 0.6408, 1.263, 2.5074 ns    5 by 5
                                       by load 0.001, 0.0234, 0.0648, 0.18, 0.3 pF
input energy (no output change)        the same five slews, or those of the constraint       5 or 3
                                       tables for knot_tmrdff_1
setup and hold                         D slew by CLK slew, 0.0186, 0.6408, 2.5074 ns         3 by 3
minimum pulse width                    CLK slew 0.0186, 0.6408, 2.5074 ns                    3
recovery and removal                   worst of both stored values, SLEEP slews 0.0186 and   scalar
                                       2.5074 ns, the three CLK slews of the pulse table
                                       and, in knot_rdff_1, the five loads
=====================================  ====================================================  =========================

The slews and loads are points of the kit's own index, from its least slew to its largest transition and load. The constraint tables have three points on each axis to keep the count of simulations within CI's budget (Benches, section CI budget). In the CI run of commit 5596713 signoff's arcs check found every delay and slew that it drew within 5 % or 2 ps of its own simulation, so no points were added between the index points.

Measurements
------------

=======================  =====================================================================================
Figure                   Method
=======================  =====================================================================================
CLK to Q                 D set, CLK rises with the slew under test, then the other value; one run gives both edges
SLEEP to Q (enable)      a value stored, SLEEP falls, Q held at the other rail through 1 kohm for 20 ns of sleep and released 0.5 ns before SLEEP rises with the slew under test; the slower of D low and D high
SLEEP to Q (disable)     from SLEEP falling to the cut of the output stage's half that held Q (SLEEP_D falling for a low Q, SLEEP_B rising for a high one), with that node's transition
setup, hold              bisection of the D edge against the CLK edge, 7 steps after a check of the far end; a trial passes when Q and MemoryNode2 hold the intended value after CLK falls
minimum pulse width      bisection of the CLK pulse between 50 % points, both data values, 7 steps; a pulse narrower than its ramp is a triangle with the ramp's slope; a CLK-high pulse with each load of the index on Q (64.8 fF alone in knot_tmrdff_1), a CLK-low pulse with Q open
recovery_rising          SLEEP rising to the rise of a CLK-high pulse of the cell's Liberty width at its CLK slew, D the complement of the stored value, each load of the index on Q (0.3 pF alone in knot_tmrdff_1), searched from 0 to 16 ns
removal_falling          the fall of a CLK-high pulse of the cell's Liberty width at its CLK slew to SLEEP falling, each load of the index on Q (0.3 pF alone in knot_tmrdff_1), searched from 0 to 12 ns
pin capacitance          charge from the input's source over each edge divided by VDD, mean of both edges, both states and all slews
Q capacitance            in sleep, charge from a source that drives Q up and down from 30 ns after SLEEP falls, once SLEEP_B and SLEEP_D are checked to have cut the output stage
internal energy          energy from VDD over the event, less the leakage before it and, for a rising output, the load's C times VDD squared
leakage                  DC operating point in each state, with nodesets on the storage nodes, power from every source
=======================  =====================================================================================

knot_tmrdff_1 is characterised with the same methods and index as knot_rdff_1, with five cuts that keep its three copies closer to CI's budget. Its enable arc takes D at the stored value only, its input energies and pin capacitances take the three slews of the constraint tables, its CLK-high width takes 64.8 fF on Q alone, and its recovery and removal take 0.3 pF alone. Q of knot_tmrdff_1 is driven by the voter's output stage and not from the copies' Node3. ``python -m knot.characterise`` on commit abe8080, over every load of the index, gave it the same recovery and removal as 0.3 pF alone at tt, ss and ff, and in the two-core CI run of commit f3fe0ae every other load passed at the CLK-high width that the 64.8 fF search found, for both values, each CLK slew and each corner. Its setup and hold searches start at knot_rdff_1's figure at the same corner and point, because D reaches three masters of knot_rdff_1's circuit and sizes. Such a search tries the points of knot_rdff_1's grid two intervals either side of that figure, and if the first passes and the second fails it bisects between them in two steps, which gives the point that the whole search would give in 4 runs instead of 8. Otherwise it searches the whole reach. ``python -m knot.characterise`` on commit 886b03f, whose searches start this way, wrote Liberty files equal line for line to those of the whole searches on commit 0e0a803, where knot_tmrdff_1 took 506 to 513 runs at each corner. In the CI run of commit 5596713 it took 366 to 374. ``python benches/study_enable_sides.py`` times both levels of D at the four corner points of the enable table, at tt, ss and ff and both stored values, on the extracted netlist. Run on commit 9f5dbe2, it found D at the stored value the slower side at 23 of the 24 points, by 0.002 to 0.85 %, and 0.012 % faster at the last (ff, 2.507 ns, 0.3 pF, stored 0). signoff times the slowest side state, and its arcs check allows 5 % or 2 ps, so it sees the same arc.

The CLK-high pulse writes the slave, and N1 and N2 finish writing the retention cell after CLK falls. A light load on Q lets Io swing late into Node3 while they do, so the CLK-high width of knot_rdff_1 is the largest over the five loads of the index. The CLK-low pulse ends with CLK high and the slave open, so Q's load does not bear on it. Recovery and removal are measured with CLK-high pulses of the width that the cell's own Liberty table gives at each CLK slew, so that a write which meets all three constraints at once keeps its value (Benches, section Constraints bench). With a slow SLEEP edge N1 and N2 start to turn off soon after CLK falls, or are not yet fully on during the first pulse after a wake, so the same light loads set both. In ``python -m knot.characterise`` on commit abe8080 every recovery and removal of knot_rdff_1 was set by 1, 23.4 or 64.8 fF at the 2.5074 ns SLEEP slew, and none by 0.3 pF.

Recovery and removal are searched from 0, not from below it. A CLK edge that came before SLEEP's would pass through the state that the cell's legal condition (SLEEP or not CLK) excludes. Where the cell works at 0, the search stops there.

The bisections have a fixed count of steps and never a time limit. The far end must pass, or the measurement fails. The result is the passing end of the last interval, so each constraint lies no more than one step above the edge that was found. Where a figure is the worst of several cases (the loads of a CLK-high width, the 60 cases of recovery or removal), the first case gets the whole search. Each later case runs once at the point found so far and is searched above it, by doubling strides and then bisection, only where it fails there. The result equals the largest of the whole searches wherever each case passes at every point above its own edge.

The CLK-high width, recovery and removal then take the next point of their grid above that edge, 16 to 48 ps for the width and 94 and 125 ps for removal and recovery. At the least CLK-high width of knot_tmrdff_1 at tt and the slowest slew, one copy's MemoryNode2 hovered near half VDD for several nanoseconds before it resolved, and the constraints bench, whose earlier clock edge differs, lost that copy's write at the width and kept it one step above.

Liberty
-------

The cells' Liberty groups follow the kit's libraries in their units (ns, pF, pJ, pW) and thresholds. knot_rdff_1 and knot_tmrdff_1 each have an ff group (IQ, IQN) clocked on CLK with next state D, and Q is three-state with ``three_state : "!SLEEP"``. knot_tmrdff_1's IQ stands for the value that its three copies agree on. Their leakage is given for each of the eight awake states of CLK, D and IQ and for the four sleep states of D and IQ, with VGND left open by the fixture's switch. cell_leakage_power is the mean of a cell's states. knot_footer_w8 has its area, its SLEEP capacitance with VGND at VDD, and its leakage with SLEEP low.

VGND is an inout pin in Liberty, for the reasons given in Row template, section Liberty.

Running
-------

``python -m knot.characterise`` takes ``--corners`` and ``--cells`` to run a part while working. It prints the count of ngspice runs and measurements and the time taken.

Second methods
--------------

signoff's arcs check samples the Liberty files at each corner and does not simulate every entry again. For each cell it simulates the entries below on the netlist from ``signoff extract``.

=================================  ============================================================  ===============================
Entry                              What the check simulates                                      Bound
=================================  ============================================================  ===============================
delay and slew tables              one grid point of each table, and each sharp bend it finds    within 5 % or 2 ps
setup, hold, minimum pulse width   one grid point of each table                                  the cell works at the value and
                                                                                                 is disturbed 30 % short of it
input pin capacitance              charge over swing of each input pin                           within a factor of 1.35
internal energy                    rise plus fall energy of each pin at one point                within a factor of 1.35
leakage                            up to three of a cell's states, and its mean                  within a factor of 1.35
=================================  ============================================================  ===============================

In the CI run of commit 5596713 the check passed all 253 of its items. In the CI run of commit 5555b90, whose CLK-high widths take every load and a guard step, it passed 251. It found knot_rdff_1's width too wide at ss, 507.8 ps against a cell working at 272.5 ps, and at ff, 190.4 ps against 122.2 ps from D at 0. signoff judges the pulse by Q alone, and the characteriser's trial of 272.5 ps at ss leaves Q at the new 1 while MemoryNode2 stays near 0.1 V, so the retention cell would bring the old value back after a sleep. The two items stand in signoff/pending as faults of the tool, and the constraints bench checks the width and a pulse 30 % short of it by Q and MemoryNode2 (Benches, section Constraints bench). Of the twelve leakage states of each flip-flop it drew two or three of the eight awake states at each corner and none of the four sleep states, and it took every energy at the least slew and load, 0.0186 ns and 0.001 pF. It does not simulate the three-state disable arcs, Q's capacitance with the driver off, the energy of SLEEP, or recovery and removal, for which it finds no legal input sequence. Each of those figures has a second method of its own, at tt on the netlist from ``signoff extract``.

==============================================  ===========  =============  ====================================
Figure at tt, slew 0.174 ns                     Liberty      Second method  Method
==============================================  ===========  =============  ====================================
disable, Q low (SLEEP falling to SLEEP_D)       1.323 ns     1.319 ns       benches/characterise_second_method.sp
disable, Q high (SLEEP falling to SLEEP_B)      0.646 ns     0.637 ns       the same deck
SLEEP rise_power, mean of both stored values    13.07 fJ     13.29 fJ       the same deck, by the running integral
SLEEP fall_power, mean of both stored values    10.44 fJ     10.54 fJ       the same deck
recovery_rising                                 2.25 ns      2.05 ns        benches/recovery_second_method.sp,
                                                                            a scan of the twelve cases
                                                                            at each load
removal_falling                                 2.531 ns     2.40 ns        benches/removal_second_method.sp,
                                                                            a scan of the twelve cases
                                                                            at each load
Q capacitance in sleep                          6.907 fF     6.96 to        benches/q_capacitance_second_method.sp,
                                                             7.55 fF        the slope under a forced 2 uA
==============================================  ===========  =============  ====================================

The deck found the first characterisation's SLEEP energies swapped between rise_power and fall_power, because SLEEP's first edge in its run falls where the other inputs' rise. The characteriser now names each edge by its direction, and a unit test holds it so.

The characteriser drives Q of the cut output stage with voltage ramps and takes the charge over the swing. benches/q_capacitance_second_method.sp instead forces 2 uA into Q for 5 ns and back, 30 ns after SLEEP falls, and takes the capacitance from the time between 20 and 80 % of VDD, for both stored values and both directions. Its four values lie 0.8 to 9.4 % above the Liberty figure, the larger with a stored 1, whose Q starts at VDD. The deck checks that SLEEP_B is at VDD and SLEEP_D at 0 V before the current starts.

Run the decks with ``benches/run_deck.sh DECK build/extracted/knot_rdff_1.spice``. The second methods in the table are the disable delays run on commit 122217c, the SLEEP energies run on commit 998b33c and the capacitance deck run on commit 4e0a5c8, all on an extracted knot_rdff_1 equal to that of the CI run of commit 5596713, and the recovery and removal decks run on the netlist extracted from commit 74d9432, which equals it, with the Liberty widths of commit 5555b90. The Liberty column is lib/knot_tt.lib of commit 5555b90, and for recovery and removal that of commit abe8080, whose widths are the same. The capacitance deck, run again on commit 3ce906e, gave the same four values.

The recovery and removal decks run the characteriser's twelve cases as twelve instances in one transient for each offset, in steps of 50 ps, at each of the five loads of the index in turn, on trapezoidal integration with a largest step of 20 ps where the characteriser uses gear with 1 ns. They write the old value by a real CLK pulse and start from the new one, and they judge 30 and 40 ns after the part under test. The scan's least offset lies below the Liberty figure by less than the characteriser's step and guard, 125 and 94 ps, in both. Case 1, with the fastest CLK edge, the slow SLEEP edge and a stored 1, sets both, the recovery with 1 fF on Q and the removal with 23.4 and 64.8 fF. In the characteriser's searches at tt the same case sets both, with 1 fF and 64.8 fF. The recovery deck took 3,776 s and the removal deck 4,241 s on one core.

Known limits
------------

* Recovery and removal are not re-simulated by signoff. A CLK edge before SLEEP's lies outside the cell's legal inputs, so Liberty never gives them below 0 even where the cell would work.
* In knot_rdff_1 the CLK-high width, recovery and removal are the largest over the five loads of the index. A load between two of them is not tried. At tt and 0.0186 ns CLK slew the constraints bench found knot_rdff_1 losing a removal of 2.25 ns with 23.4 and 64.8 fF that it kept with 1 fF and 0.3 pF (Benches, section Constraints bench), so the worst load need not lie on the index.
* The Liberty timing holds with VGND on the characteriser's switch, 1 ohm while SLEEP is high. A footer that lets VGND rise further, knot_footer_w8 among them, loses writes at the Liberty CLK-high width, and with them the recovery and removal cases that use such pulses.
* The enable arc is measured after a sleep of 20 ns, and the sleep bench gives the wake after a sleep of 180 ns. A longer sleep lets VGND and the gated nodes drift further before the wake.
