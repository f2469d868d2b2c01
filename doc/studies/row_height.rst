Row height study
================

Purpose
-------

The plan's row has 18 Metal1 tracks and may grow to 19 or 20 with a recorded reason from the densest cell (review D4). This study routes the two densest cells at each height and finds the least height at which both route. doc/template.rst records the choice.

Cells
-----

knot_rdff_1 is the library's retention flip-flop (cells/knot_rdff_1.spice and its recipe). knot_tmr_trial (benches/row_height/) stands for the densest part of knot_tmrdff_1: one copy's master, slave and retention cell, the two sleep inverters, and the voting output stage, a mirror majority stage on SlaveOut and two further slave outputs (pins SlaveOutB and SlaveOutC) followed by a three-state inverter onto Q. It has 51 devices to knot_rdff_1's 41. Both use the same band orders in their recipes.

Method
------

benches/study_row_height.py lays the row out for 18 to 22 tracks in turn, with the tracks above 18 going to the channels in the template's order (A, A, B, then the middle channel), and builds both cells with the project's generator. A cell routes when the channel router connects every net within its fixed count of planner runs and the generator's spacing and notch checks pass. The script prints each result with the router's message.

Results
-------

The run below is ``build/venv/bin/python benches/study_row_height.py`` on the generator as committed with this study.

======  ===========  ==================================================  ==================================================
Tracks  Height (um)  knot_rdff_1                                         knot_tmr_trial
======  ===========  ==================================================  ==================================================
18      7.56         fails, channel A in column 12 (CLK, Node3)          fails, channel A in column 21 (Node3, SLEEP_D)
19      7.98         fails, channel A in column 20                       fails, channel A in column 20
20      8.40         fails, channel A in column 20                       fails, channel B in column 17
21      8.82         routes, 15.36 um wide                               routes, 21.60 um wide
22      9.24         routes, 15.36 um wide                               fails, channel A
======  ===========  ==================================================  ==================================================

Below 21 tracks channel A is short in the slave. Its columns there carry the contacts of Is's and Io's thin N gates on Node3 and SLEEP_D, the nets that join the slave to N1 and N2, and the VGND track, and the track nearest the thick N band takes no gate contact beside a thick gate.

At 21 tracks both cells route. knot_rdff_1 then passes signoff's drc, abutment, lvs, pex, lef, original and rebuilt checks. knot_tmr_trial is not a library cell and signoff/knot.toml does not list it. A separate run of signoff's drc and lvs checks on it at 21 tracks, outside CI, passed both.

The trial fails at 22 tracks although it routes at 21. The channel router's planner is a heuristic with a fixed count of runs, and a different row moves every channel's bounds, so its result is not monotonic in the height. The failure is a limit of the router, not of the row, and the template does not depend on it.

Choice
------

The template takes 21 tracks, with two of the three added tracks in channel A and one in channel B. A shorter row would need another floorplan of the slave or a router that uses the empty parts of the bands. The router's band tracks (doc/template.rst), added later for knot_tmrdff_1, do this where a recipe turns them on, and this study has not been run again with them. A review worked cases against the change, and doc/design_review.rst records its findings (E1 to E7). Its own search (benches/review/row_growth.py) tried 13 combinations of height and channel order from 18 to 21 tracks with the same recipe, and four other recipes, and found no shorter row that routes.

Running the study
-----------------

From the project's root, after ``make`` has made the virtual environment:

.. code-block:: sh

   build/venv/bin/python benches/study_row_height.py

It takes about a minute and exits with status 1 if either cell fails at the chosen height.
