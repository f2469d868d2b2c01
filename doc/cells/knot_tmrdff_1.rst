knot_tmrdff_1
=============

Design
------

knot_tmrdff_1 is the triple-modular retention flip-flop. It holds three copies, A, B and C, of the knot_rdff_1 core, each with its own clock inverter, master latch, TGs, Is, keeper, N1, N2 and retention cell, on the shared pins D, CLK and SLEEP and the two shared always-on sleep inverters. A gated mirror majority stage on SlaveOutA, SlaveOutB and SlaveOutC drives VoteB, and a three-state inverter whose pull-up is cut by SLEEP_B and whose pull-down by SLEEP_D drives Q from it, so Q is undriven in sleep as in knot_rdff_1.

Each copy has a master of its own. With one shared master, an upset of its storage node while CLK is high would reach all three slaves and retention cells at once, and the voter would see three equal wrong values (review C1). With a master per copy, an upset of any one storage node, master or retention, in either clock phase, changes one copy and is outvoted.

The three copies share D, CLK and SLEEP. A transient on any of these pins reaches all three copies alike, and the cell does not cover it. A block that needs that protection filters those pins, for example with the transient filter knot_tfilt_dT of release 2.

Ports
-----

=====  =========  ======================================================================
Port   Direction  Function
=====  =========  ======================================================================
D      input      data, sampled by all three copies at the rising edge of CLK
CLK    input      clock; held low by an always-on driver through the whole sleep
SLEEP  input      high when active, low in sleep
Q      output     majority of the three slaves, three-state, undriven while SLEEP is low
VDD    inout      supply
VSS    inout      ground of the retention cells, the sleep inverters and the ties
VGND   inout      gated ground of the masters, slaves, voter and output stage
=====  =========  ======================================================================

The nets of each copy carry the copy's letter, so copy A's retention nodes are MemoryNode1A and MemoryNode2A. The generator writes Metal1 text on every inner net, every storage node of every copy included.

Layout
------

The cell is 117 sites wide, 56.16 by 8.82 um (495.3 um2, 3.66 times knot_rdff_1). The copies repeat at a fixed pitch, with Is to the right of each retention cell so that the thin bands under the retention cell and the thick bands over Is and the master stay empty. The recipe turns on band tracks (doc/template.rst), because ten nets cross each copy's slave and the three channels hold nine tracks.

The cell is wider than the 30 um between taps, so it carries three ties of its own, drawn by knot_tap_1's code: one at each end and one between copies B and C. No diffusion of the cell lies more than 15.04 um from a substrate tie or 15.00 um from an NWell tie (the project's latch-up check, doc/template.rst). A block places the cell before its taps and fixes it, as review F1 in doc/design_review.rst describes.

A trial configuration of signoff with knot_tmrdff_1 and knot_tap_1 passed drc, with LU.a and LU.b, lvs, pex, lef, original and abutment against every library cell in every flip. The cell is not in signoff/knot.toml's library yet, so CI runs only the latch-up check and the generator's unit tests on it.

SEU
---

The seu bench (doc/benches.rst) strikes copy A. On the schematic netlist at tt, the critical charge of the hit copy is 9.1 fC at the master node and 198 fC at the retention node, the lesser of the two stored values, and at five times it the hit copy flips while Q moves at most 0.46 % of VDD. These are schematic figures from a run by hand. The bench's rows wait for the cell's place in the library.

Known weakness
--------------

A trial run of signoff's logic check on the cell, with no Liberty group yet, failed at ss. Five and a half nanoseconds after a wake with a stored 0, Q stood at 1.06 V, where signoff had held it in sleep, and the model says 0. tt and ff agreed at every step. The run's waveforms, saved again with the inner nets, show why. The slaves and VoteB were restored within 1 ns of SLEEP rising, but SLEEP_D reached half of VDD only about 7 ns after SLEEP did, and the output stage's pull-down waited for it. The two shared sleep inverters keep knot_rdff_1's sizes and drive the stacks of three slaves and the output stage, 1.8 times the gate width that they drive in knot_rdff_1 (4.48 against 2.48 um on SLEEP_D), over nets that run the cell's whole width. Their sizes for this cell are not chosen yet, and the cell's wake time, SLEEP rising to Q within 10 % of its rail, has not been measured.

Not built yet
-------------

The characterisation, the Liberty group and the specify block, signoff's logic, liberty and arcs checks, the seu rows on the extracted netlist, and the cell's entries in the min_pulse, hold and leakage benches are not built yet, and signoff/pending lists them.
