Row height study
================

Purpose
-------

The first plan drew the row with 18 Metal1 tracks. Finding D4 of Design review of the KNOT plan let it grow to 19 or 20 tracks, chosen by routing knot_rdff_1 and the densest part of knot_tmrdff_1, with the reason recorded. This study routes those two cells at each height and finds the least height at which both route. The Row template page, section Row height, records the choice, and KNOT architecture, section Row template, now gives the row 21 tracks.

Cells
-----

knot_rdff_1 is the library's retention flip-flop (cells/knot_rdff_1.spice and its recipe). knot_tmr_trial stands for the densest part of knot_tmrdff_1: one copy's master, slave and retention cell, the two sleep inverters, and the voting output stage, a mirror majority stage on SlaveOut and two further slave outputs (pins SlaveOutB and SlaveOutC) followed by a three-state inverter onto Q. It has 51 devices to knot_rdff_1's 41. Both use the same band orders in their recipes. benches/row_height/ holds the trial's schematic, its recipe and a Verilog model that gives its pins' directions.

Method
------

benches/study_row_height.py lays the row out for 18 to 22 tracks in turn, with the tracks above 18 going to the channels in the template's order (A, A, B, then the middle channel), and builds both cells with the project's generator. Channel A lies between the thin N and the thick N band, the middle channel between the two thick bands, and channel B between the thick P and the thin P band. A cell routes when the channel router connects every net within its fixed count of planner runs and the generator's spacing and notch checks pass. The script prints each result with the router's message.

Results
-------

The table gives ``build/venv/bin/python benches/study_row_height.py`` on commit 122217c. Each failure names the channel, the column and the nets that need more tracks there than the channel has.

======  ===========  ====================================================  ====================================================
Tracks  Height (um)  knot_rdff_1                                           knot_tmr_trial
======  ===========  ====================================================  ====================================================
18      7.56         fails, channel A in column 12 (CLK, Node3)            fails, channel A in column 21 (Node3, SLEEP_D)
19      7.98         fails, channel A in column 20 (Node3, SLEEP,          fails, channel A in column 20 (Node3, SLEEP,
                     SLEEP_D)                                              SLEEP_D)
20      8.40         fails, channel B in column 15 (Node3, SlaveOut)       fails, channel B in column 17 (MemoryNode2,
                                                                           SlaveOut)
21      8.82         routes, 15.36 um wide                                 routes, 21.60 um wide
22      9.24         routes, 15.36 um wide                                 fails, channel A (Node3 at column 21, VoteN1)
======  ===========  ====================================================  ====================================================

At 18 and 19 tracks channel A is short in the slave. Its columns there carry the contacts of Is's and Io's thin N gates on Node3 and SLEEP_D, the nets that join the slave to N1 and N2, and the VGND track, and the track nearest the thick N band takes no gate contact beside a thick gate. At 20 tracks both added tracks lie in channel A, and both cells fail in channel B instead, where Node3 and SlaveOut, or MemoryNode2 and SlaveOut in the trial, need a second track in one column. The third added track goes to channel B, and with it both cells route.

At 21 tracks knot_rdff_1 passes signoff's drc, abutment, lvs, pex, lef, original and rebuilt checks in ``signoff run signoff/knot.toml`` of the CI run of commit 5596713. knot_tmr_trial is not a library cell, and signoff/knot.toml does not list it.

The trial fails at 22 tracks although it routes at 21. The channel router's planner is a heuristic with a fixed count of runs, and a different row moves every channel's bounds, so its result is not monotonic in the height. The failure is a limit of the router, not of the row, and the template does not depend on it.

Choice
------

The template takes 21 tracks, with two of the three added tracks in channel A and one in channel B. A shorter row would need another floorplan of the slave or a router that uses the empty parts of the bands. The router's band tracks (Row template, section Band tracks), added later for knot_tmrdff_1, do this where a recipe turns them on. Neither recipe of this study turns them on, so the study does not try them.

The review of the 21-track row (Design review, section Review of the 21-track row and the drawn sizes) records its findings as E1 to E7. Its search, benches/review/row_growth.py, builds knot_rdff_1 with 13 combinations of height and channel order from 18 to 21 tracks, with the cell's recipe and with the four other recipes under benches/review/floorplans. Run from a clean export of commit 122217c, once for cells and once for each of those folders, only the cell's own recipe at 21 tracks with the order A, A, B routed. No recipe routed at 18, 19 or 20 tracks in any order.

Running the study
-----------------

From the project's root, after ``make`` has made the virtual environment:

.. code-block:: sh

   build/venv/bin/python benches/study_row_height.py

It took 36 s on one core on commit 122217c and exits with status 1 if either cell fails at the chosen height.
