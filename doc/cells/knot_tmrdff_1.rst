knot_tmrdff_1
=============

Design
------

knot_tmrdff_1 is the triple-modular retention flip-flop. It holds three copies, A, B and C, of the knot_rdff_1 core, each with its own clock inverter, master latch, TGs, Is, keeper, N1, N2 and retention cell, on the shared pins D, CLK and SLEEP and the two shared always-on sleep inverters. A gated mirror majority stage on SlaveOutA, SlaveOutB and SlaveOutC drives VoteB, and a three-state inverter whose pull-up is cut by SLEEP_B and whose pull-down by SLEEP_D drives Q from it, so Q is undriven in sleep as in knot_rdff_1.

Each copy has a master of its own. With one shared master, an upset of its storage node while CLK is high would reach all three slaves and retention cells at once, and the voter would see three equal wrong values (review C1). With a master per copy, an upset of any one storage node, master or retention, in either clock phase, changes one copy and is outvoted.

The three copies share D, CLK and SLEEP. A transient on any of these pins reaches all three copies alike, and the cell does not cover it. A block that needs that protection filters those pins, for example with the transient filter knot_tfilt_dT of release 2. The three copies also switch on the same clock edge, so a footer that carries the cell counts it as three stages that switch the same way.

Ports
-----

=====  =========  ======================================================================
Port   Direction  Function
=====  =========  ======================================================================
D      input      data, sampled by all three copies at the rising edge of CLK
CLK    input      clock, held low by an always-on driver through the whole sleep
SLEEP  input      high when active, low in sleep
Q      output     majority of the three slaves, three-state, undriven while SLEEP is low
VDD    inout      supply
VSS    inout      ground of the retention cells, the sleep inverters and the ties
VGND   inout      gated ground of the masters, slaves, voter and output stage
=====  =========  ======================================================================

The nets of each copy carry the copy's letter, so copy A's retention nodes are MemoryNode1A and MemoryNode2A. The generator writes Metal1 text on every inner net, every storage node of every copy included.

Layout
------

The cell is 117 sites wide, 56.16 by 8.82 um (495.3 um2, 3.66 times knot_rdff_1 and 9.4 times sg13g2_dfrbp_1). The copies repeat at a fixed pitch, with Is to the right of each retention cell so that the thin bands under the retention cell and the thick bands over Is and the master stay empty. The recipe turns on band tracks (Row template, section Band tracks), because ten nets cross each copy's slave and the three channels hold nine tracks.

The cell is wider than the 30 um between taps, so it carries three ties of its own, drawn by knot_tap_1's code, one at each end and one between copies B and C. A block places the cell before its taps and fixes it (Design review, section Review of the ties of knot_tmrdff_1, F1).

The measured figures of this page come from ``HOME=$(mktemp -d) CI=true bash .ci/run`` on commit 5596713, called the CI run below, which runs ``make`` and then ``make check``. In the CI run the project's latch-up check (Row template, section Latch-up check) finds no diffusion of the cell more than 15.04 um from a substrate tie or 15.00 um from an NWell tie. ``signoff run signoff/knot.toml`` passes drc, with LU.a and LU.b, abutment against every library cell in every flip, lvs, pex, lef, original and rebuilt for the cell. Its logic check agrees with both the Liberty function and the Verilog model over 37 steps at each of tt, ss and ff, leaving out the steps that the Verilog model gives as x.

Liberty
-------

The characteriser (Characterisation) writes the cell's groups in lib/knot_tt.lib, lib/knot_ss.lib and lib/knot_ff.lib with the methods of knot_rdff_1 and five cuts in its count of runs. The committed files equal those of the CI run, whose liberty and arcs checks passed for the cell at every item. The arcs check simulates neither flip-flop's disable arc, SLEEP energy, recovery or removal. The characteriser measures them in knot_tmrdff_1 with the code whose second methods are given for knot_rdff_1 (Characterisation, section Second methods).

``python -m knot.characterise.tables doc/cells`` writes the tables below from the Liberty files, at the slews and load of knot_rdff_1's page, with knot_rdff_1's figures in parentheses.

.. begin timing table, written by python -m knot.characterise.tables from the Liberty files

====================================  =======================  =======================  =======================
Entry (ps)                            tt, 1.2 V, 25 C          ss, 1.08 V, 125 C        ff, 1.32 V, -40 C
====================================  =======================  =======================  =======================
CLK to Q rising                       465 (284)                708 (416)                317 (206)
CLK to Q falling                      450 (307)                691 (451)                309 (214)
Q rising and falling transition       119, 86 (137, 125)       189, 142 (212, 198)      75, 59 (92, 85)
setup of D rising, falling            96, 48 (96, 48)          144, 48 (144, 72)        72, 24 (72, 24)
hold of D rising, falling             -48, 0 (-48, 0)          -72, 0 (-72, 0)          -24, 0 (-24, 0)
CLK pulse high, low                   444, 111 (270, 111)      920, 175 (508, 159)      254, 79 (190, 79)
SLEEP to Q enable, Q rising, falling  1686, 3814 (689, 1401)   3429, 7269 (1309, 2567)  902, 2068 (400, 797)
SLEEP to Q disable, from Q low, high  4239, 2241 (1323, 646)   7387, 3677 (2431, 1003)  2371, 1263 (762, 409)
recovery and removal of SLEEP         4750, 2625 (2250, 2531)  7625, 3562 (3000, 3375)  3125, 2250 (1750, 2438)
====================================  =======================  =======================  =======================

.. end of the timing table

The vote and the output inverter add about 140 to 180 ps at tt to the clock-to-Q of one copy. The setup and hold are those of knot_rdff_1 to within a step of the search, because D reaches three masters of the same sizes. The CLK-high pulse is longer, because CLK drives three clock inverters and three TGcell gates and the pulse must write all three retention cells. Its recovery is 1.8 to 2.5 times knot_rdff_1's and exceeds the enable arc of a stored 0, because its slaves are driven low again only once the shared SLEEP_D has risen (section Wake). Its removal lies within 0.19 ns of knot_rdff_1's and below it at ff, because Q hangs off the voter's output stage, so the light loads on Q that set knot_rdff_1's removal do not reach the copies' Node3.

.. begin pins table, written by python -m knot.characterise.tables from the Liberty files

==================================================  ===============  =================  =================
Pin capacitance and leakage                         tt, 1.2 V, 25 C  ss, 1.08 V, 125 C  ff, 1.32 V, -40 C
==================================================  ===============  =================  =================
CLK (fF)                                            36.7 (9.78)      36.1 (9.59)        37.4 (10.0)
D (fF)                                              28.7 (5.52)      28.8 (5.55)        28.7 (5.53)
SLEEP (fF)                                          26.1 (4.87)      25.9 (4.80)        26.3 (5.01)
Q with the driver off (fF)                          5.51 (6.91)      5.65 (7.04)        5.48 (6.88)
leakage awake, mean of 8 states (pW)                1327 (532)       5368 (2104)        3337 (1342)
leakage in sleep, mean of 4 states (pW)             144 (46.9)       470 (150)          420 (141)
knot_tmrdff_1 over knot_rdff_1, awake and in sleep  2.49, 3.07       2.55, 3.13         2.49, 2.99
==================================================  ===============  =================  =================

.. end of the pins table

The cell leaks about two and a half times what knot_rdff_1 leaks awake and about three times in sleep, as the last row gives.

Wake
----

The enable arc is the weak point of the cell. SLEEP_D, from the shared sleep inverter, drives the pull-downs of three slaves and the output stage, 4.48 um of thin gate against 2.48 um in knot_rdff_1, and SLEEP_B drives 6.74 um of thin P gate against 3.74 um. The inverters keep knot_rdff_1's sizes. Q falls only once SLEEP_D has risen, and rises once SLEEP_B has fallen. By the timing table the enable arc of a stored 0 is therefore 2.6 to 2.8 times that of knot_rdff_1 at the three corners, and that of a stored 1, which waits only for SLEEP_B, 2.3 to 2.6 times. Before its first CLK edge after a wake a block waits the Liberty recovery. With VGND on the characteriser's switch, the constraints bench finds the first write after a wake keeping its value at that recovery at tt, ss and ff, with 1, 23.4 and 64.8 fF and 0.3 pF on Q at 0.0186 ns CLK slew and 0.3 pF at the slower slews (Benches, section Constraints bench). On knot_footer_w8 a CLK-high pulse of the Liberty width loses the write (knot_footer_w8, section Use with the flip-flops). Q holds its final value only after the enable arc.

The review of wider sleep inverters (Design review, section Review of wider sleep inverters in knot_tmrdff_1) edited wider sizes into copies of the schematic and of the extracted netlist. They shorten the enable arc, but the retention cell of a copy whose SlaveOut is upset in sleep then flips more often, though the vote still holds Q (H3). No size of the sleep inverters removes the charge sharing that flips such a copy at a fast wake edge (H4). No variant of the recipe with wider thick N devices or with two-finger devices routes at 21 tracks, so the sizes stay as drawn, and signoff/pending carries the case.

SEU
---

The seu bench (Benches, section SEU bench) strikes copy A on the extracted netlist, at MasterInA with CLK high and at MemoryNode2A with CLK low, for both stored values. The rows seu_output_master, seu_output_retention, seu_flip_master and seu_flip_retention pass at tt, ss and ff in the CI run. The table gives the critical charge of the hit copy, the lesser of the two stored values, and the worst distance of Q from its rail at five times that charge.

=======  ==========================  ==========================  =============================
Corner   Master, critical charge     Retention, critical charge  Q at five times, worst case
=======  ==========================  ==========================  =============================
tt       11.3 fC                     305 fC                      0.087 % of VDD
ss       9.14 fC                     322 fC                      0.104 % of VDD
ff       14.9 fC                     39.2 fC                     0.026 % of VDD
=======  ==========================  ==========================  =============================

A hand estimate from the master node's capacitance, its restoring current and the switching point of the inverter that it drives gives 8.5 fC at tt, 1.33 times below the bench (Benches, section SEU bench). The retention figures are weaker evidence. A strike that flips copy A drives MemoryNode2A far beyond the rails, to between -16 and +22 V at tt, because nothing in the netlist clamps the node, and the copy does not flip within the bench's window when the node is merely held at the opposite rail. signoff/pending lists this.

Benches
-------

The cell joins the minimum pulse, hold and leakage benches with [[bench]] entries of its own, min_pulse_tmr, hold_tmr and leakage_tmr, and rows named after them (Benches, sections Minimum pulse bench, Hold bench and Leakage bench). In the CI run they give the following.

* min_pulse_tmr runs at the 35 points of the sleep set. The least CLK-high pulse at 0.3 pF and the slowest slew lies 48 to 72 ps within the Liberty width at the three corners in the CI run of commit 5555b90. At 1.08 V and -40 C it exceeds the ss Liberty width of 1.593 ns at ss (2.196 ns), tt (1.617 ns), thin ss with thick ff (1.979 ns) and sf (1.883 ns), as knot_rdff_1 does, and signoff/pending lists the two rows.
* hold_tmr runs at the 35 points of the sleep set, and every row passes. The largest resting current is 152 nA, at ff, 1.32 V and 125 C, and the largest mean after a restore 356 nA, with thin ff and thick ss at 1.32 V and 125 C, against the 400 nA limit, and the largest ratio of the two restores is 1.89.
* leakage_tmr runs at tt, ss and ff, each at 25 C and 110 C. Every ratio to sg13g2_dfrbp_1 lies below 1, the largest 0.359 at ss and 25 C.

The keeper row of the hold bench (hold_tmr_keeper) takes the ratio of the two restores over all three copies together. A keeper missing from one copy would add its current once to three copies' worth of the wake current, so the ratio catches it less surely than in knot_rdff_1. No fault tests it.
