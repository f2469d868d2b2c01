Design review
=============

Design review of the KNOT plan found twelve faults in the first plan (R1 to R12). A second reading of the plan added five cases (C1 to C5), the review of its first revision six more faults (D1 to D6), and the review of its third revision five (G1 to G5). Reviews of the project's own changes added seven cases on the 21-track row and the sizes drawn in knot_rdff_1 (E1 to E7), five on the ties of knot_tmrdff_1 (F1 to F5), eight on wider sleep inverters in knot_tmrdff_1 (H1 to H8), a reading of commit 9627b98 against its own CI run found twelve faults in the project's checks, tests and documents (J1 to J12), and the Liberty files have four faults of their own (K1 to K4). The tables give, for each, the failing case, its severity, the fix, and the test or run that shows it. Where the part is not built yet the last column says so, and the part has a row in signoff/pending.

A result that names no commit of its own comes from the CI run of commit 5596713, ``HOME=$(mktemp -d) CI=true bash .ci/run`` on six cores. In that run ``signoff run signoff/knot.toml`` ended SIGNOFF OPEN, with every failing item listed in signoff/pending. The package moved into knot/layout, knot/characterise and knot/bench after that run, and the paths below are the new ones.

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
     - knot_rdff_1 draws the series devices in Is and Io, and knot_tmrdff_1 in its three slaves and its output stage. In the Liberty and Verilog models of both cells Q is undriven while SLEEP is low. signoff's logic check, run with the legal condition SLEEP | !CLK, finds each flip-flop in agreement with both of its models over 37 steps at each of tt, ss and ff. Steps that the Verilog model gives as x are not compared.
   * - R2
     - signoff held VGND at 0 V beside the fixture footer, so re-simulated arcs saw no footer drop and sleep was no sleep.
     - blocker
     - bias VGND open on cells with SLEEP, and one fixture, an ideal switch on the SLEEP voltage.
     - In signoff/knot.toml the footer has bias VGND = "vdd", knot_rdff_1 and knot_tmrdff_1 have bias VGND = "open" with the ideal-switch fixture, and knot_maj3_1, which has no SLEEP, keeps signoff's VGND at 0 V. The characteriser reads the same fixture from signoff/knot.toml. signoff's logic and arcs checks note that they ran both flip-flops with the configured bias and fixture, and both pass for them. The footer's off leakage is judged with SLEEP low by the rows footer_off_w8, which pass (Benches, section Footer bench).
   * - R3
     - A real fixture footer booked its gate charge to the flip-flop's SLEEP pin.
     - major
     - The ideal switch of R2 draws no charge.
     - The fixture's switch is controlled by the SLEEP voltage and draws no current from it. Liberty gives SLEEP a capacitance of 4.87 fF in knot_rdff_1 and 26.05 fF in knot_tmrdff_1 at tt, the cells' own gates, and signoff's arcs check finds each within its tolerance of the charge over swing in ngspice at tt, ss and ff. The block, in which the real footers carry that charge, is not built yet (block:knot_r1_block).
   * - R4
     - A full-width VGND track forced Metal2 jumpers that pdngen straps could short, and the kit's Metal2 tracks missed the pins.
     - blocker
     - Local VGND pin segments kept off the side edges, VGND routed as a signal net, the overlay's own make_tracks.tcl.
     - knot_maj3_1, knot_rdff_1, knot_tmrdff_1 and knot_footer_w8 draw their VGND pin as a Metal1 segment on the track, at least 0.105 um from each side edge, with USE SIGNAL in LEF. The lef check and the abutment check pass on all seven cells. The block, its VGND routing and its make_tracks.tcl are not built yet (block:knot_r1_block).
   * - R5
     - Node3 held a 1 only through thick N1, so Is drew 0.4 to 6.7 uA with CLK resting low.
     - major
     - A weak thin P keeper on Node3, and ff as a signoff corner.
     - ff is a corner in signoff/knot.toml. knot_rdff_1 draws the keeper, 0.30 by 2.0 um, and knot_tmrdff_1 one in each copy. The hold bench measures the supply current with CLK resting low and over the microsecond after a restore at all 35 points of the sleep set, and its rows pass for both flip-flops. In trials on the extracted netlist, run outside CI and not as planted faults, the row hold_keeper failed at every point with the keeper removed or drawn 20 um long, while the drawn cell passes it (Benches, section Hold bench).
   * - R6
     - A thin N1 moved the leakage rows too little to be caught.
     - major
     - An isolation bench with ammeters in series with N1 and N2.
     - The isolation bench (benches/isolation.py) holds Node3 and SlaveOut at the rail opposite the retention node and reads the current through N1 and N2 against a plain thick device of N1's size. Its rows isolation_n1 and isolation_n2 pass at tt, ss and ff, each at 25 C and 110 C (Benches, section Isolation bench). With N1 drawn thin, the faults check finds isolation_n1 failing at all six points, by a ratio of 412 or more against a limit of 2 (R8).
   * - R7
     - With the pass gates on SLEEP_B the retention cell was never written, which the start state could hide.
     - major
     - The sleep bench starts the cell at the complement and checks MemoryNode2 before SLEEP falls.
     - The sleep bench sets MemoryNode1 and MemoryNode2 to the complement of the value to be stored and judges MemoryNode2 before SLEEP falls in its capture rows, for both values at every point, and the capture rows pass (Benches, section Sleep bench). tests/faults/pass_gate_control_inverted.patch drives N1 and N2 from SLEEP_B, and the faults check finds it caught by the rows restore_stored0 and restore_stored1.
   * - R8
     - A recipe edit could neither draw N1 thin nor cut a voter node, and a rejected edit is a crash.
     - major
     - Fault patches change the generator in the copy.
     - tests/faults/voter_inner_node_cut.patch and tests/faults/thick_pass_device_thin.patch edit knot/layout/bands.py, and the faults check finds both caught by lvs. The second entry of the thin N1 fault, tests/faults/thick_pass_device_thin_in_schematic.patch, names the thin device in the schematic too and lets it into the thick N band in knot/layout/placer.py, so that lvs passes and the faults check finds it caught by the row isolation_n1 (R6).
   * - R9
     - The paper's 5% push-out needs about 40 um of footer per flip-flop, too long for LU.b in narrow fingers.
     - major
     - The footer widens ThickGateOx inside itself and carries its own ties, and a footer study states the rule.
     - knot_footer_w8 widens its oxide and has ties at both ends, and the generator refuses a width whose middle lies beyond LU.b. The latch-up check in make check passes on it (F4). The footer study is not run yet (study:footer).
   * - R10
     - Three TMR slaves switching together on one footer gave 14.8% push-out.
     - major
     - The sizing rule counts same-direction stages, with a push-out row per gated cell.
     - Liberty is characterised on the ideal switch of R2. The footer study and the push-out rows are not built yet (study:footer and bench:footer).
   * - R11
     - One footer under a 32-stage chain could not separate a planted extra stage.
     - major, release 2
     - Footers shared by adjacent pairs, with 0101 data.
     - Not built yet (release 2). signoff/pending lists the sharing bench, the shift register and its fault (bench:sharing, block:shift_register and fault:footer_same_direction).
   * - R12
     - signoff leaves wake and removal times unsimulated for sequences that start in sleep.
     - minor
     - The sleep bench measures both and compares each with a second method.
     - signoff's arcs check notes that it finds no allowed input sequence for the recovery and removal of SLEEP. The sleep bench measures the wake time at all 35 points of the sleep set and at 30 mismatch samples, and the removal time at tt, ss and ff and their supply and temperature bounds, 15 points (G3). Both rows pass at every point measured. benches/sleep_second_method.sp measures both again at tt with ngspice's own measures and agrees (Benches, section Sleep bench).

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
     - knot_tmrdff_1 draws a master per copy. The seu bench strikes MasterInA with CLK high and MemoryNode2A with CLK low on the extracted netlist, for both stored values, at five times the hit copy's critical charge. Its four rows pass at tt, ss and ff. The hit copy flips in every case, and Q stays within 0.026 % of VDD of its rail after a master strike and within 0.104 % after a retention strike (Benches, section SEU bench). The retention strikes flip the copy only by driving the node far beyond the rails, which signoff/pending lists as bench:seu_retention.
   * - C2
     - MemoryNode2 is written through N2 from Q, so under a heavy Q load a CLK-high pulse that passes at a light load ends before the new value is held.
     - major
     - The minimum CLK-high pulse of knot_rdff_1 is measured at the largest Q load and the slowest CLK slew, for both data values, and a width is accepted only if MemoryNode2 and Q keep the new value after CLK falls.
     - The min_pulse bench does so for knot_rdff_1 and knot_tmrdff_1 at the 35 points of the sleep set (Benches, section Minimum pulse bench). For each cell the width is within the Liberty width at 31 of the 35 points, the three corners' own points among them, and exceeds the ss Liberty width at four points at 1.08 V and -40 C, which signoff/pending lists.
   * - C3
     - The retention cell's ratios are only checked with N and P, and thick and thin, moving together, and at 1.08 V only at 125 C.
     - major
     - The sleep, hold and minimum-pulse benches also run on skewed N and P corners, with thick and thin crossed, and at both supply bounds at -40 C and 125 C, and the cell is sized for all of them.
     - The sleep bench runs at all 35 corners, loading the crossed sections itself, and its capture, restore and wake rows pass at each with the drawn sizes (Benches, section Sleep bench). Its removal rows run at 15 of the points (G3) and pass there. The hold and min_pulse benches run at the same 35 points for both flip-flops. The hold rows pass at all of them, and the min_pulse rows of each cell miss at four points at 1.08 V and -40 C, listed in signoff/pending.
   * - C4
     - A gated output that holds 0 when sleep starts rises with VGND and biases an always-on receiver in its high-current region.
     - major
     - A gated inverter and buffer in the library, a SLEEP-controlled clamp for nets that leave a domain, no always-on input on Q or X directly, and a block standby-current row.
     - Shown at tt on the schematic of knot_maj3_1 (Floating gated output in sleep). The gated inverter and buffer, knot_iso0_1 and the standby_domain bench are not built yet, and signoff/pending lists the case as case:C4 and each part in a row of its own.
   * - C5
     - In sleep, a Q net held low by another driver turns on the Node3 keeper and Is's pull-down, which joins Q to VGND and holds the domain's VGND near VSS.
     - major
     - An N device in series with the pull-down of Is, Io and the TMR output stage, gated by SLEEP_D, and a domain standby-current row with Q held at 0 in sleep.
     - knot_rdff_1 draws the series devices in Is and Io, and knot_tmrdff_1 in each copy's Is and its output stage, and lvs passes on both. Q no longer reaches Is or the keeper (D1). The standby_domain bench is not built yet (bench:standby_domain).

Findings of the review of the first revision
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - With a stored 1 and Q held low at the wake, the keeper raised Node3 and Q's load drained MemoryNode2 through N2, so the cell restored a 0.
     - blocker
     - Is drives an inner SlaveOut that N2 and the keeper take, and a separate three-state stage Io drives Q.
     - knot_rdff_1 is drawn so, and each copy of knot_tmrdff_1 likewise, and lvs passes on both. The sleep bench's start q_complement, with Q held at the complement of the stored value and 0.3 pF on Q, restores both values at every point of the sleep set and at every mismatch sample.
   * - D2
     - A Liberty minimum pulse taken at the largest load fails the arcs check, which tries it at the lightest load.
     - major
     - MemoryNode2 is written from SlaveOut, so the width no longer depends on Q's load.
     - The circuit change is drawn in both flip-flops. The Liberty min_pulse_width of knot_rdff_1 and knot_tmrdff_1 is characterised as signoff's arcs check re-simulates it, and the check passes at tt, ss and ff (Characterisation, section Measurements). The min_pulse bench finds the width at 0.3 pF within the Liberty width at tt, ss and ff, by 0.048 to 0.072 ns for knot_rdff_1 and by 0 to 0.024 ns for knot_tmrdff_1, whose searches end on the Liberty width itself at tt and ss.
   * - D3
     - The standby_domain rows failed a correct domain and passed the C5 fault.
     - major
     - The rows judge the settled DC state with SLEEP low, sum the parts' own sleep leakage with VGND open, and put an ammeter on the outside driver.
     - The standby_domain bench is not built yet (bench:standby_domain).
   * - D4
     - At 18 tracks a four-band cell has no trunk track in channel A, so the flip-flops do not route.
     - blocker
     - The row grows, chosen by routing knot_rdff_1 and a trial of one copy of knot_tmrdff_1.
     - Neither routes at 18, 19 or 20 tracks and both route at 21, which the template takes (Row template, section Row height, and Row height study). knot_rdff_1 and knot_tmrdff_1 pass drc, abutment, lvs, pex, lef, original and rebuilt at 21 tracks.
   * - D5
     - The first CI estimate leaves no room for three corners and the sleep set within 60 minutes on 2 cores.
     - major
     - Every bench states its simulation count, CI prints each stage's time and count, and a measured budget cuts counts where it overflows.
     - Each bench's section of the Benches page states its simulation count. The CI run of commit 5596713 printed each stage's time (make 418 s, make check 615 s), the characteriser's count of 3,381 ngspice runs in 1,620 measurements, each check's time and, after signoff, the count of ngspice runs and calls of each bench. The budget is measured on two cores only, in runs of commits 9f5dbe2 and ca959d1 held to two cores, and set beside the plan's allowances (Benches, section CI budget). No budget on 8 cores has been measured. knot_tmrdff_1 is over its allowance (G3).
   * - D6
     - With Is's series N device on SLEEP, a slow SLEEP edge flipped a stored 1 at thin ff with thick ss, 1.08 V and -40 C.
     - blocker
     - The series N devices take SLEEP_D from a second always-on thick inverter.
     - knot_rdff_1 draws both sleep inverters and the SLEEP_D devices, and knot_tmrdff_1 shares one such pair among its copies. The sleep bench restores both values at SLEEP edges of 31 ps and 4.18 ns at all 35 corners, thin ff with thick ss at 1.08 V and -40 C included.

Findings of the review of the third revision
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - In sleep, an outside driver that holds Q of a correct knot_rdff_1 at 0 sinks the off current of Io's cut stacks, which are thin devices. A limit drawn from a thick device's off current fails the correct domain by a factor of 100 to 1000, so the C5 fault would fail only a row that fails already.
     - blocker
     - The outside driver's current is bounded by a stated multiple of the off current of Io's own cut stacks, and the same run requires VGND above half of VDD, which the C5 fault pulls below 1 mV (D3).
     - The standby_domain bench, which carries the rule, is not built yet (bench:standby_domain).
   * - G2
     - An ss Liberty file that carried the widest CLK-high width over temperature, 2.124 ns found at -40 C, would fail signoff's arcs check on a correct cell. The check simulates the ss file again at 125 C and calls a width too large when the cell still works at 70 % of it, and there the cell works at 1.47 ns, below 70 % of 2.124 ns.
     - major
     - A fourth Liberty corner at ss, 1.08 V and -40 C, with widths of its own. The ss file does not take the widest width over temperature.
     - The ss Liberty file gives the widths found at its own corner, and the arcs check passes them at ss. The fourth corner is not built yet. Until it is, the min_pulse rows at 1.08 V and -40 C are judged against the ss file and fail, and signoff/pending lists them (min_pulse_margin_bounds, min_pulse_tmr_margin_bounds and their skewed rows).
   * - G3
     - A two-core run of commit e0eac76 took 37 min 36 s and left about 22 minutes of the hour. The parts still to come were each drafted as if the whole hour were theirs. They are the characterisation of knot_tmrdff_1, the other row cells, abutment grown to about 400 junctions, a fourth corner, the block's flow and two benches.
     - major
     - Each part has an allowance on two cores, and the sleep bench searches the removal time only at tt, ss and ff and their supply and temperature bounds. The Benches page keeps each part's measured time beside its allowance.
     - The removal searches are cut so (R12). The Benches page, section CI budget, sets the measured figures of the cut and of knot_tmrdff_1 beside their allowances. The cut saves about what the plan expects, and knot_tmrdff_1 takes at least 20 minutes against 8, listed as budget:knot_tmrdff_1. A run of commit ca959d1 held to two cores took 46 min 27 s. The fourth corner, the other row cells, the block and the snm and standby_domain benches are not built yet.
   * - G4
     - The flow's repair steps resize with footprint matching off, and knot_rdff_1 and knot_tmrdff_1 share their pins and ff group. The resizer could put one in place of the other, so that a voted flip-flop becomes a plain one while the routed check still passes, or a 56 um cell lands in a 33 um gap between taps. Timing-driven global placement also removes buffers, the always-on knot_buf_2 on SLEEP among them.
     - major
     - Every instance of the generated netlist is dont_touch, no step removes buffers, and a test compares the masters in the final database with the generated netlist.
     - The block knot_r1_block with its flow and the test, and knot_buf_2, are not built yet (block:knot_r1_block and cell:knot_buf_2).
   * - G5
     - The tap policy asked for every diffusion within 20 um of a tap in its own row, but the project's latch-up check joins NWell across a shared rail and lets a substrate tie in any row serve LU.b. tapcell staggers its rows, so the 12.6 um that the planning probe found was to a tap in the next row. With a distance of 34.56 um a row's own taps stand 69 um apart and the check still passes, so it cannot prove the rule as the plan stated it.
     - minor
     - The kit's rules LU.a and LU.b, as the check measures them on the final GDS, govern. The block's documentation says what tapcell's distance means and gives the largest distances found.
     - The plan states the physical rule (KNOT architecture, section Tap policy). knot/layout/latchup.py measures it, with each merged NWell piece taking only its own ties for LU.a and any substrate tie serving LU.b, and tests/test_latchup.py tries wells apart and joined. The check passes on the cells and rows of F4. The block, its final GDS and its documentation are not built yet (block:knot_r1_block).

Review of the 21-track row and the drawn sizes
----------------------------------------------

Drawing knot_rdff_1 changed two things that the plan fixes. The row grew to 21 tracks, and some devices left the plan's starting sizes (the knot_rdff_1 page, section Devices, gives them). Before the change was kept, a review that had only the plan and the change worked cases against it on the schematic with the kit's models, at the 35 corners of the sleep set and at SLEEP and CLK edges of 0.1 and 4.18 ns. benches/review/ holds its decks, their generator and a README with the commands. Start 3 below is a start state that the plan does not name: every gated node held at VDD, and SlaveOut held at VSS until the wake, with a stored 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Case
     - Severity
     - Fix
     - State
   * - E1
     - The wake restore with 0.75 um pull-ups in Ifr and Ifb, from the plan's two start states, both stored values and both edges.
     - holds
     - None. All 280 runs restore. At review D6's worst corner a stored 1 keeps MemoryNode2 above 1.077 V. The longest wake is 6.84 ns (ss, 1.08 V, 125 C, 4.18 ns edge). Since SLEEP_D, these starts hardly load the pull-ups, so they no longer test the low end of the plan's window.
     - The sleep bench on the extracted netlist restores both values from both starts at all 35 corners and 30 mismatch samples (Benches, section Sleep bench).
   * - E2
     - Start 3. Is holds SlaveOut low while Node3 is still at 0.74 to 0.87 V when SLEEP_D rises, and N2 drains MemoryNode2. The stored 1 is lost at 17 of 70 corner and edge points with the drawn sizes, and at 2 of 70 with the plan's pull-ups or keeper. A 1 ms sleep does not drift into this state (SlaveOut stays above 0.965 V in all 140 long-sleep runs), so it needs an upset of SlaveOut in sleep.
     - major
     - Pull-ups of 1.5 um and a weaker SLEEP_D pull-up (XSDP 0.3 by 1.2 um), which pass start 3 at 70 of 70 and the plan's starts at 280 of 280, and lengthen the longest wake to 12.40 ns. Start 3 joins the sleep bench.
     - Not fixed. Start 3 is the sleep bench's start slaveout_low, with rows of its own (upset_stored1). On the extracted drawn cell it loses the stored 1 at 63 of 65 points, more than the schematic's 17 of 70. On that netlist with the sizes changed by benches/study_sleep_sizes.py, 1.5 um pull-ups with XSDP 0.3 by 0.8 um restore all 350 runs of the 35 corners with a longest wake of 11.6 ns, the review's XSDP of 0.3 by 1.2 um also all 350 with 15.1 ns, and either change alone leaves 8 or 12 failures. With the pull-ups drawn as two 0.75 um devices each and XSDP 0.3 by 0.8 um, no recipe tried at 32 to 34 columns routed, most of them short of tracks in channel A beside the slave, so the sizes are not drawn. The rows are listed in signoff/pending.
   * - E3
     - Writing the retention cell within a CLK-high pulse with 0.75 um pull-ups, at ss and the crossed corners, both data values, 0.3 pF on Q.
     - holds
     - None. The 0.75 um cell is never slower than 1.5 um in 44 cases (0.562 against 0.723 ns at ss with 0.1 ns edges), so the plan's remark that the pulse favours 1.5 um no longer holds. With 4.18 ns edges a triangular pulse only 5 ps wide writes the cell at thin ff with thick ss, 1.32 V, 125 C, so the min_pulse bench states how it treats pulses narrower than their edges.
     - The min_pulse bench takes such a pulse as a triangle with the ramp's slope, as the characteriser does, and the narrowest width that it can try is 24.1 ps (Benches, section Minimum pulse bench).
   * - E4
     - 21 tracks lie beyond the plan's 20. Every cell grows 16.7 % against 18 tracks and 5.0 % against 20, and knot_rdff_1 becomes 2.57 times sg13g2_dfrbp_1 (52.62 um2). At 20 tracks with both added tracks in channel A, channel A has the same three tracks as at 21 and still fails, so the 21st track, in channel B, relieves channel A by taking nets that would otherwise stay there.
     - major
     - Take 21 tracks as a change to the plan, and record the router's result at each height and channel order with the area it costs.
     - Taken. The Row template (section Row height) and the Row height study record it.
   * - E5
     - The footer keeps its band of 0.78 to 2.58 um and fingers of at most 1.80 um, so it pays the taller row without using it. Fingers of about 3.1 um would fit, which by arithmetic alone takes a 40 um footer from 215.9 to 131.2 um2.
     - minor
     - Let the footer study try taller fingers.
     - Not drawn or checked. The footer widths wait for the footer study, listed in signoff/pending.
   * - E6
     - A shorter row. With the drawn recipe, of 13 combinations of height and channel order from 18 to 21 tracks only 21 tracks with two added to channel A and one to channel B routes, and four other recipes for knot_rdff_1 route at no height. The plan's fallback of thin N terminals rising in Metal2 to the middle channel exists in the router only as a riser chosen by cost. The plan's 0.15 um keeper cannot be drawn with a contact.
     - case
     - None now. knot_tmrdff_1 is drawn at 21 tracks with a floorplan of its own, and a row that routes on one recipe is a risk for it.
     - The trial of one copy of knot_tmrdff_1 routes at 21 tracks (Row height study), and the whole knot_tmrdff_1 is drawn at 21 tracks and passes drc, abutment and lvs.
   * - E7
     - With ngspice's trapezoidal integration and a largest step of 100 ns, the idle retention cell loses a stored 1 within a few microseconds of sleep in all four such runs at tt and at thin ff with thick ss. With a 20 ns step, or with gear integration, it keeps it.
     - major
     - Benches with long sleeps use method=gear or a largest step of 20 ns, and the Benches page says so.
     - benches/wake_first_look.sp runs 1 us sleeps with a largest step of 200 ps, and the sleep bench 180 ns sleeps with its nets forced and a largest step of 100 ps. The hold bench runs its restore with gear integration and a largest step of 1 ns. The leakage bench judges a DC operating point, and its second method sleeps for 20 ms with gear integration. The standby_domain bench is not built yet, and its pending row carries the rule.

Review of the ties of knot_tmrdff_1
-----------------------------------

The first recipe of knot_tmrdff_1 places its three copies at a pitch of 27 columns (12.96 um) beside the voter and the shared sleep inverters, 100 columns or 48 um in all. That is wider than the 30 um between taps, so the cell cannot keep its middle diffusion within 20 um of the taps around it. The proposed change was that knot_tmrdff_1 carries ties of its own, drawn like knot_tap_1, at two places between its copies. A review that had only the plan, its earlier review, the kit's layout rules and OpenROAD's tapcell worked cases against it, with small placements of blank cells of the same widths on KnotSite rows in the installed OpenROAD. The ties of F2 and F3 are drawn and the latch-up check of F4 runs. What waits for the block stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Case
     - Severity
     - Change
     - Status
   * - F1
     - OpenROAD's tapcell with a distance of 15 um (taps about 28.8 um apart in a row) leaves no free run longer than 27.36 um, and the detailed placer fails with DPL-0036 for a cell of 44 to 47 um, narrower than the 56.16 um that knot_tmrdff_1 now takes. tapcell does not know that a logic cell carries ties and places taps over placed cells.
     - blocker
     - The block flow places end caps at floorplan, places knot_tmrdff_1 and fixes it, and only then places the taps, which avoid fixed cells.
     - Not built yet. signoff/pending lists the block with this order of placement (block:knot_r1_block).
   * - F2
     - With ties only between copies A and B and between B and C, copy C with the voter makes an end of about 21.6 um beyond its nearest tie. A cell beside it, in a gap of up to 27.36 um from a tap, lies too far from a tie unless the cell's edge is itself a tie.
     - major
     - Three ties of three sites, one at each end of the cell and one inside, so that no stretch of diffusion between two ties exceeds 40 um less twice the tie's inset.
     - Drawn. knot_tmrdff_1 has a tie at each end and one between copies B and C, placed by ``tie`` items in its recipe (Row template, section Tap policy, gives the columns and stretches). The generator refuses a cell with ties that lacks one at either end, has too long a stretch, or leaves a diffusion beyond LU.a or LU.b from its own tie, and tests/test_ties.py tries a stretch just within and just beyond the limit. signoff's drc, which judges row cells between taps, passes on knot_tmrdff_1 with no rule waived, and the latch-up check passes on it (F4).
   * - F3
     - Ties meet ties. Taps land against fixed cells and end caps, and ties inside the cell face taps and other ties across the rails at any offset in flipped rows, against pSD.a, pSD.b, pSD.d, pSD.j and the NWell rules.
     - major
     - The ties are drawn by knot_tap_1's own code, each tie edge is treated as a cell edge with no shared diffusion, the pSD patch and hole stay 0.155 um inside the top and bottom edges, and the drc check covers tap against tie and tie against tie.
     - Drawn. Each tie is knot_tap_1's drawing (``cell.draw_tie``), and tests/test_ties.py compares each tie of tests/cases/tied_pair with knot_tap_1 and checks the pSD insets and the diffusion beside the tie edges. signoff's drc passes on knot_tmrdff_1 between taps, which puts a tap against each end tie. Its abutment check passes on all 105 side-by-side junctions of the seven cells in 12 rows, which put tie against tie and tie against the tap and the other cells in every flip.
   * - F4
     - The kit's regular deck checks LU.b only by reach from the tie, and its maximal deck checks LU.a only, so neither proves that each diffusion has a tie of its own within 20 um. signoff's taps around a cell could hide a missing inner tie.
     - major
     - A project check of LU.a and LU.b point by point through the well, on knot_tmrdff_1 alone, on the footer (review R9) and on the routed block, with a planted fault that leaves out the middle tie.
     - knot/layout/latchup.py runs in make check on knot_footer_w8, knot_tmrdff_1 and two rows of knot_rdff_1 between taps 29.76 um apart, and passes on each (Row template, section Latch-up check). With tests/faults/inner_tie_left_out.patch applied, make latchup exits with status 2 and reports a diffusion beyond 20.0 um, so the faults check finds the fault caught. The routed block is not built yet (block:knot_r1_block).
   * - F5
     - Splitting knot_tmrdff_1 into narrower cells makes SlaveOut a routed net, which undoes the plan's change 4 to the retention flip-flop (D1, D2). A double-height cell does not fit between staggered taps either. A larger tap distance leaves other cells up to 23.8 um from a tap in their own row.
     - case
     - None. The ties of F2 are kept.
     - Recorded here.

Review of wider sleep inverters in knot_tmrdff_1
------------------------------------------------

knot_tmrdff_1 shares two always-on sleep inverters of knot_rdff_1's sizes among three slaves and its output stage, and its enable arc is 2.6 to 2.8 times knot_rdff_1's (the knot_tmrdff_1 page, section Wake). The proposed change was XSBN 1.2 um in two fingers, XSBP 1.2 um in two fingers, XSDN 0.6 um and XSDP 1.5 um in two fingers, with the rule that SLEEP_D rise no earlier after SLEEP than in knot_rdff_1. A review that had only the plan and the change worked cases against it with the widths edited into copies of the schematic and of the extracted netlist, over the 33 distinct points of the sleep set with SLEEP edges of 31 ps and 4.18 ns. It also ran a third set, twice knot_rdff_1's size in every device (XSBN 0.6 um, XSBP 1.2 um in two fingers, XSDN 0.6 um, XSDP 1.2 um in two fingers), called the ratio sizes. benches/review/sleep_inverters/ holds its decks, their generator and a README with the commands. No mismatch samples were run.

Neither set is drawn. No variant of the recipe with wider thick N devices or with two-finger devices routes at 21 tracks, so the cell keeps knot_rdff_1's sizes and signoff/pending carries the slow wake (case:tmr_wake). The review found the proposed sizes worse than the drawn ones for an upset copy (H3) and recommends the ratio sizes, to be judged again on the extraction of a cell that draws them.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 20 47

   * - Id
     - Case
     - Severity
     - Change
     - Status
   * - H1
     - Restore after a wake with every gated node (VGND, Q, VoteB and each copy's Node3, SlaveOut, MasterIn and MasterOut) held at VDD for 40 ns of the sleep, stored 0 and 1, 0.3 pF on Q.
     - case
     - None
     - Holds. In the wake study every copy's MemoryNode2, Node3 and SlaveOut and Q end within 10 % of the stored rail at all 33 points and both edges, on the schematic and the extracted copy, for the drawn, proposed and ratio sizes and for knot_rdff_1. The lowest MemoryNode2 of a stored 1 during the wake is 0.978 V with the proposed sizes and 0.977 V with the drawn ones (thin ff with thick ss, 1.08 V, -40 C, 31 ps).
   * - H2
     - The rule behind the sizes, that SLEEP_D crosses half of VDD no earlier after SLEEP than in knot_rdff_1.
     - minor
     - Use the ratio sizes.
     - Not met at slow edges. With a stored 1 the proposed SLEEP_D is later than knot_rdff_1's by 5 to 143 ps with the 31 ps edge, and only 5 ps later at thin ff with thick ss, 1.08 V, -40 C. With the 4.18 ns edge it is earlier at 12 of 33 points, by up to 53 ps at that same point. With a stored 0 it is earlier at 7 points with the 31 ps edge and at 27 points with the 4.18 ns edge, by up to 101 ps and 153 ps, again at thin ff with thick ss, 1.08 V, -40 C. The trip study on the schematic copies shows the cause. XSBN is as wide as XSBP where knot_rdff_1 has half, so SLEEP_D switches 16 to 33 mV lower on SLEEP (0.539 V against 0.563 V at thin ff with thick ss, 1.08 V, -40 C), which a slow SLEEP edge reaches sooner. The ratio sizes keep the switching point within 14 mV of knot_rdff_1's, and their SLEEP_D is 0.34 to 1.52 ns later than knot_rdff_1's at every point, edge and stored value.
   * - H3
     - A stored 1 with one copy's SlaveOut held at VSS and its Node3 at VDD (the state its keeper leads to) until 20 ns before the wake, for copies A, B and C in turn.
     - major
     - Use the ratio sizes.
     - Fails far more often than with the drawn sizes. Over 66 runs per copy (33 points and two edges) the hit copy's retention cell flips in 57, 41 and 52 runs for copies A, B and C with the proposed sizes, against 22, 17 and 16 with the drawn sizes and 27, 21 and 23 with the ratio sizes. knot_rdff_1 loses its value in 37 of 66. The proposed copies flip where knot_rdff_1 holds in 20, 10 and 17 runs, against 7, 6 and 5 drawn and 9, 6 and 7 ratio, so equal SLEEP_D timing does not give a copy knot_rdff_1's margin. At tt, 1.2 V, 25 C with the 4.18 ns edge the proposed SLEEP_D is at 0.59 V at 94.5 ns while Node3A is still at 0.83 V, and MemoryNode2A falls to 0.01 V by 96 ns. With the drawn sizes SlaveOutA is back at 1.13 V by 96 ns while SLEEP_D is at 0.22 V. Q and the two copies that were not hit end at the stored value in every run, so the vote holds and the hit copy stays wrong until the next CLK edge rewrites it. On the schematic copy A flips in 59 of 66 runs with the proposed sizes, 20 drawn and 35 ratio.
   * - H4
     - The same upset in knot_rdff_1 and in the drawn knot_tmrdff_1.
     - major
     - None in this change. The Node3 keeper against N1 and the charge shared at a fast wake edge need their own review.
     - knot_rdff_1 loses the stored 1 at 22 of 33 points with the 31 ps edge and at 15 with the 4.18 ns edge. The traces show two mechanisms. At tt, 1.2 V, 25 C with the 31 ps edge SLEEP_D reaches 0.49 V at 91.0 ns while N1 has brought Node3 only to 0.91 V against the keeper, which is fully on, and Is then pulls MemoryNode2 to 0.32 V by 92 ns. At ff, 1.32 V, -40 C with the 31 ps edge copy A of the drawn knot_tmrdff_1 flips by charge sharing alone, with MemoryNode2A at 0.15 V at 91.0 ns while SLEEP_D is still at 0.01 V. No size of the sleep inverters removes the second mechanism.
   * - H5
     - Entering sleep with SLEEP falling soon after CLK, at 1.25 times the least CLK-high pulse, stored 0 and 1, both edges, at tt, ss, ff, ss at 1.08 V and -40 C, thin ff with thick ss at 1.08 V and -40 C and 125 C, and thin ss with thick ff at 1.32 V and 125 C.
     - case
     - None
     - Unchanged. The least delay from CLK falling to SLEEP falling at which every retention cell keeps the new value differs from the drawn figure by no more than one bisection step (23.4 ps) in every case, for example 0.586 ns against 0.609 ns for a stored 0 at tt with the 31 ps edge, and 2.742 ns for both at thin ff with thick ss, 1.08 V, -40 C with the 4.18 ns edge. N1 and N2, gated by SLEEP itself, decide the capture. With a stored 0 and the 4.18 ns edge at ss, 1.08 V, 125 C and at thin ff with thick ss, 1.08 V, 125 C, no delay up to 3 ns keeps the value at that pulse width, for all three sets of sizes alike.
   * - H6
     - Costs of the larger devices.
     - minor
     - None. The ratio sizes take about half of each increase.
     - The SLEEP pin charge gives 27.69 fF against 25.67 fF drawn at tt with the 31 ps edge (26.71 fF with the ratio sizes, 4.79 fF for knot_rdff_1), as the thick gate width on SLEEP grows from 2.7 um to 4.2 um. With SLEEP low the sleep inverters draw 44.2 pA from VDD against 19.4 pA drawn at tt and 110 C, 10.5 pA against 4.3 pA at ss and 110 C, and 195.4 pA against 93.0 pA at ff and 110 C (ratio sizes 35.1, 8.2 and 158.3 pA). At 25 C the increase is below 1 pA at every corner. The supply charge per SLEEP edge at tt with the 31 ps edge is 38.0 fC against 35.6 fC falling and 27.3 fC against 26.4 fC rising. The four devices grow from 1.8 um to 4.5 um of thick width (3.6 um for the ratio sizes). Whether they fit the drawn cell was not checked.
   * - H7
     - SLEEP to Q enable delay, stored 0, 0.3 pF on Q, wake from the held start.
     - case
     - None
     - Confirmed. The proposed sizes give 2.10, 3.81 and 1.23 ns at tt, ss and ff with the 31 ps edge and 3.31, 5.09 and 2.10 ns with the 4.18 ns edge, within 1.5 % of the change's figures. The drawn sizes give 4.61, 8.63 and 2.55 ns and 5.81, 9.83 and 3.66 ns, and the ratio sizes 2.78, 5.25 and 1.58 ns and 4.03, 6.50 and 2.62 ns. knot_rdff_1 gives 2.45, 4.35 and 1.49 ns and 3.71, 5.67 and 2.45 ns in the same deck, which is 0.3 to 0.7 ns above the figures the change quotes for it while the knot_tmrdff_1 figures agree, so comparisons with knot_rdff_1 are made within one deck.
   * - H8
     - Where the rule can be judged.
     - case
     - Judge H2 and H3 again on the extraction of the redrawn cell.
     - On the schematic the proposed SLEEP_D is earlier than knot_rdff_1's at all 33 points, by 0.17 to 0.91 ns with a stored 1, because the wiring of the 56 um nets is missing, so only an extraction can judge the rule. The extracted netlists carry capacitance and no resistance along SLEEP_B and SLEEP_D, and the proposed widths were edited into the drawn extraction. The 5 ps margin of H2 is smaller than the redraw can move it.

H5 concerns the removal of knot_tmrdff_1. knot_rdff_1 shares the part that decides it, N1 and N2 on SLEEP, but the review did not run it. Liberty's removal_falling was then 0, measured after a 5 ns CLK-high pulse. It is now measured after CLK-high pulses of the Liberty width (Characterisation, section Measurements, and K2 below), and the constraints bench checks it at tt, ss and ff. The crossed point of H5 at 1.08 V and 125 C is not run against it.

Review of the checks, tests and documents of commit 9627b98
-----------------------------------------------------------

A reading of commit 9627b98 against its own CI run compared the documents with the Liberty files and the report, and the project's readers, benches and tests with the inputs that they should refuse. Its findings concern what the project writes, not the cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - A cell with no [[cell]] entry in signoff/knot.toml gets an empty one, so the characteriser would run knot_rdff_1 with VGND grounded and no fixture.
     - major
     - knot/bench/spice.py refuses a cell with SLEEP and VGND pins and no entry, naming the cell. A cell without SLEEP, such as knot_maj3_1, may go without one and keeps VGND at 0 V, as signoff does.
     - tests/test_characterise.py, test_flip_flop_without_an_entry_fails and test_voter_without_an_entry_keeps_vgnd_at_ground, on tests/cases/cell_entries.toml.
   * - J2
     - A cell with no Verilog model gets guessed pin directions in LEF, and a test asserted the guess.
     - major
     - The builder reads the model before it draws and stops with the cell's name when the model or one of its ports is missing.
     - tests/test_lef.py, test_cell_without_a_model_fails and test_port_that_the_model_leaves_out_fails. Every LEF file rebuilds equal.
   * - J3
     - A layout with no Activ on the kit's layer numbers passes both latch-up rules.
     - major
     - knot/layout/latchup.py stops when a cell has no Activ.
     - tests/test_latchup.py, test_layout_without_activ_fails, on a cell drawn on another layer number.
   * - J4
     - The isolation bench checks only the reference current, and the hold and footer benches let a missing or infinite current through, so a bad run could print a ratio of 0 under a maximum.
     - major
     - Every current that a ratio or mean uses must be present, finite and above zero in its expected sense, or the bench stops.
     - tests/test_isolation.py, tests/test_hold.py and tests/test_footer.py feed each bad value through the benches' main functions.
   * - J5
     - The yosys test of the Verilog models skips when yosys is missing.
     - minor
     - The test fails when yosys is not on PATH.
     - tests/test_specify.py, test_yosys_missing_from_path_fails.
   * - J6
     - Tests of the minimum pulse, isolation, footer and hold benches assert a ratio that is 2 by definition, compare output with the function that wrote it, or repeat the limit comparison inside the test.
     - major
     - Each test asserts the bench's printed figures on a case whose answer is worked out in the test or in tests/cases/.
     - The rewritten tests in the four files, with the worked answers in their comments.
   * - J7
     - The recovery placement, the removal worst and the latch-up check's largest distance were tested with the worst in one place only.
     - minor
     - Unequal values in both orders.
     - tests/test_characterise.py, test_flip_flop_recovery_is_the_worst_stored_value_and_slew and test_flip_flop_removal_is_the_worst_stored_value_and_slew, and tests/test_latchup.py, test_report_gives_the_largest_distance_in_both_orders.
   * - J8
     - The hold bench's wake mean and peak and the minimum pulse bench's width and margin have no second method.
     - major
     - benches/hold_second_method.sp integrates the supply current in ngspice, and benches/min_pulse_second_method.sp scans fixed widths judged 174 ns after the pulse.
     - Benches, sections Minimum pulse bench and Hold bench. The means agree within 1.5 % with the bench's integration and the widths within the scan's 10 ps step at tt, 1.2 V and 25 C.
   * - J9
     - The hold bench's peak interpolates the running charge linearly between samples and tries only windows that start or end on a sample, so on the waveforms of the CI run of commit 5596713 it reads up to 15 % below and up to 4.5 % above the largest 1 ns mean of its own samples.
     - minor
     - The peak takes the exact charge of the straight segments and the top of the parabola between window positions.
     - tests/test_hold.py, test_largest_mean_between_samples and test_largest_mean_of_two_spikes_in_both_orders. benches/study_hold_peak.py compares the new peaks on that run's waveforms with windows stepped by 0.1 ps (Benches, section Hold bench). No row judges the peak.
   * - J10
     - benches/leakage_second_method.sp names its loop variable temp, and ngspice reports ``option temp=$temp`` as an error of type, so benches/run_deck.sh exits with status 1 although both temperatures run.
     - minor
     - The loop variable is renamed.
     - The deck exits with status 0 and prints the same figures (Benches, section Leakage bench).
   * - J11
     - The documents contradict the run in places. They gave the logic check's steps as 72 where the report says 37, called the isolation rows not yet run in the whole signoff run, said that signoff re-simulates every Liberty entry, gave the N1 and N2 currents within 0.5 % of a plain device, gave 18 to 42 runs for the removal searches, and named a row-height failure in the wrong channel. Review rows R2, R3, R6, R8, C1 and D5 still called built parts not built.
     - major
     - Each statement is corrected from the CI run of commit 5596713 or a rerun named beside it.
     - The pages as they stand, each figure with the command and commit of its run.
   * - J12
     - Figures name no run, and documents are cited by file name.
     - minor
     - A figure names its command and commit, and a document is cited by title and section.
     - The pages as they stand.

Faults in the Liberty files
---------------------------

Faults found in the Liberty files after they were written, each in one row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The Liberty setup loses D once an earlier edge wrote the old value.
     - major
     - Trials start from the state that a clock pulse leaves.
     - Rows setup_after_edge_rise, setup_after_edge_fall and their knot_tmrdff_1 rows.
   * - K2
     - Writes meeting the Liberty CLK-high width, recovery and removal together lost the value.
     - major
     - The width takes every load, recovery and removal use pulses of that width, and all three take one guard step.
     - Rows constraints_* of both cells.
   * - K3
     - knot_rdff_1 lost writes at the Liberty recovery and removal with 1 to 64.8 fF on Q.
     - major
     - Recovery and removal take every load of the index, as the CLK-high width does.
     - Rows constraints_removal and constraints_recovery with four loads.
   * - K4
     - The pages did not say that the Liberty timing holds only on the characteriser's switch, and that knot_footer_w8 loses writes.
     - major
     - Stated on the footer and flip-flop pages and in Known limits.
     - None, a change of documents.
