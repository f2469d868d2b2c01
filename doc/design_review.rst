Design review
=============

The plan's review found twelve faults (R1 to R12) and a second reading of the plan added five cases (C1 to C5). The tables give, for each, the failing case, its severity, the fix, and the test or run that covers it. Where the part is not built yet the last column says so, and the part has a row in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a stored 1, Is's pull-up keeps Q driven in sleep, so Q is neither floating nor at a rail.
     - blocker
     - A series thin P device on SLEEP_B in Is's pull-up and in the TMR output stage.
     - Not built yet: knot_rdff_1 and knot_tmrdff_1.
   * - R2
     - signoff held VGND at 0 V beside the fixture footer, so re-simulated arcs saw no footer drop and sleep was no sleep.
     - blocker
     - bias VGND open on cells with SLEEP, and one fixture, an ideal switch on the SLEEP voltage.
     - The footer has bias VGND = "vdd" in signoff/knot.toml. The flip-flops are not built yet.
   * - R3
     - A real fixture footer booked its gate charge to the flip-flop's SLEEP pin.
     - major
     - The ideal switch of R2 draws no charge.
     - Not built yet: no cell with SLEEP and logic exists.
   * - R4
     - A full-width VGND track forced Metal2 jumpers that pdngen straps could short, and the kit's Metal2 tracks missed the pins.
     - blocker
     - Local VGND pin segments kept off the side edges, VGND routed as a signal net, the overlay's own make_tracks.tcl.
     - knot_maj3_1 and knot_footer_w8 draw local segments, and the abutment check passes. The block and its make_tracks.tcl are not built yet.
   * - R5
     - Node3 held a 1 only through thick N1, so Is drew 0.4 to 6.7 uA with CLK resting low.
     - major
     - A weak thin P keeper on Node3, and ff as a signoff corner.
     - ff is a corner in signoff/knot.toml. The keeper is not built yet.
   * - R6
     - A thin N1 moved the leakage rows too little to be caught.
     - major
     - An isolation bench with ammeters in series with N1 and N2.
     - Not built yet.
   * - R7
     - With the pass gates on SLEEP_B the retention cell was never written, which the start state could hide.
     - major
     - The sleep bench starts the cell at the complement and checks MemoryNode2 before SLEEP falls.
     - Not built yet.
   * - R8
     - A recipe edit could neither draw N1 thin nor cut a voter node, and a rejected edit is a crash.
     - major
     - Fault patches change the generator in the copy.
     - The voter cut is tests/faults/voter_inner_node_cut.patch, which edits knot/router.py and is caught by lvs. The thin N1 fault is not built yet.
   * - R9
     - The paper's 5% push-out needs about 40 um of footer per flip-flop, too long for LU.b in narrow fingers.
     - major
     - The footer widens ThickGateOx inside itself and carries its own ties, and a footer study states the rule.
     - knot_footer_w8 widens its oxide and has ties at both ends, and the generator refuses a width whose middle lies beyond LU.b. The footer study is not built yet.
   * - R10
     - Three TMR slaves switching together on one footer gave 14.8% push-out.
     - major
     - The sizing rule counts same-direction stages, with a push-out row per gated cell.
     - Not built yet: the footer study and push-out rows.
   * - R11
     - One footer under a 32-stage chain could not separate a planted extra stage.
     - major, release 2
     - Footers shared by adjacent pairs, with 0101 data.
     - Not built yet (release 2).
   * - R12
     - signoff leaves wake and removal times unsimulated for sequences that start in sleep.
     - minor
     - The sleep bench measures both and compares each with a second method.
     - Not built yet.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Rule for the part
     - State
   * - C1
     - In the TMR flip-flop with one shared master, an upset of the master while CLK is high rewrites all three slaves, and the voter cannot outvote it.
     - major
     - Each slave of knot_tmrdff_1 gets its own master latch. The seu bench also strikes one master's storage node with CLK high and requires the voted output to hold until the next rising edge.
     - Not built yet, listed in signoff/pending.
   * - C2
     - MemoryNode2 is written through N2 from Q, so under a heavy Q load a CLK-high pulse that passes at a light load ends before the new value is held.
     - major
     - The minimum CLK-high pulse of knot_rdff_1 is measured at the largest Q load and the slowest CLK slew, for both data values, and a width is accepted only if MemoryNode2 and Q keep the new value after CLK falls.
     - Not built yet, listed in signoff/pending.
   * - C3
     - The retention cell's ratios are only checked with N and P, and thick and thin, moving together, and at 1.08 V only at 125 C.
     - major
     - The sleep, hold and minimum-pulse benches also run on skewed N and P corners, with thick and thin crossed, and at both supply bounds at -40 C and 125 C, and the cell is sized for all of them.
     - Not built yet, listed in signoff/pending.
   * - C4
     - A gated output that holds 0 when sleep starts rises with VGND and biases an always-on receiver in its high-current region.
     - major
     - A gated inverter and buffer in the library, a SLEEP-controlled clamp for nets that leave a domain, no always-on input on Q or X directly, and a block standby-current row.
     - Shown at tt on the schematic of knot_maj3_1 (doc/studies/floating_output.rst). The fix is not built yet and the case is listed in signoff/pending.
   * - C5
     - In sleep, a Q net held low by another driver turns on the Node3 keeper and Is's pull-down, which joins Q to VGND and holds the domain's VGND near VSS.
     - major
     - An N device gated by SLEEP in series with the pull-down of Is and of the TMR output stage, and a domain standby-current row with Q held at 0 in sleep.
     - Not built yet, listed in signoff/pending.
