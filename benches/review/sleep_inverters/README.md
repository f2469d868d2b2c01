# Review of the shared sleep inverters of knot_tmrdff_1

These runs test the proposed sizes of the two always-on sleep inverters of knot_tmrdff_1 against the drawn sizes, which are those of knot_rdff_1, and against knot_rdff_1 itself. doc/design_review.rst, section Review of wider sleep inverters in knot_tmrdff_1, gives the results.

## Design

review.py writes a copy of each netlist with the sleep inverters set to one set of sizes, writes one deck per case, runs ngspice on one thread per process and three processes at a time, and keeps every result in a JSON file. Each run folder gets the .spiceinit of knot/bench/spice.py, which reaches the kit through PDK_ROOT, and ngspice runs with PDK removed from its environment, as in benches/run_deck.sh. The sleep inverter devices are found by their nets (a thick device with SLEEP on its gate and SLEEP_B on its channel, or SLEEP_B on its gate and SLEEP_D on its channel), never by their names.

| Netlist | Source | Sleep inverters |
|---|---|---|
| rdff_schematic, rdff_extracted | cells/knot_rdff_1.spice, build/extracted/knot_rdff_1.spice | as drawn |
| tmr_schematic_drawn, tmr_extracted_drawn | cells/knot_tmrdff_1.spice, build/extracted/knot_tmrdff_1.spice | those of knot_rdff_1 |
| tmr_schematic_proposed, tmr_extracted_proposed | the same | the proposed sizes |
| tmr_schematic_ratio, tmr_extracted_ratio | the same | the review's alternative, twice knot_rdff_1's in each device |

| Sizes (total width in um, fingers) | XSBN | XSBP | XSDN | XSDP |
|---|---|---|---|---|
| drawn | 0.3, 1 | 0.6, 1 | 0.3, 1 | 0.6, 1 |
| proposed | 1.2, 2 | 1.2, 2 | 0.6, 1 | 1.5, 2 |
| ratio | 0.6, 1 | 1.2, 2 | 0.6, 1 | 1.2, 2 |

The extracted knot_tmrdff_1 was drawn with knot_rdff_1's sizes, so its resized copies keep the drawn wiring. Where the extracted line gives diffusion areas and perimeters, they are scaled with the width. The output of a two-finger device is taken as one middle region of a finger's width. That is the smaller of the usual estimates of its diffusion, so the edit errs toward an early SLEEP_D.

VGND reaches VSS through the fixture's ideal switch (threshold 0.6 V, hysteresis 0.1 V). A crossed corner loads cornerMOSlv.lib and cornerMOShv.lib at different sections. The 35 points of the sleep set are 33 distinct runs, because the own points of ss and ff are also two of their supply and temperature bounds.

## Studies

| Study | What one run does | Points | Figures |
|---|---|---|---|
| wake | D written by a 10 ns CLK pulse into retention cells started at the complement, SLEEP falls at 20 ns and rises at 90 ns with a 31 ps or 4.18 ns edge, 0.3 pF on Q | sleep set | pass, MemoryNode2 before the sleep, MemoryNode2, Node3, SlaveOut and Q 59 ns after the wake edge ends, the worst MemoryNode2 and SlaveOut in the wake, SLEEP to SLEEP_B, SLEEP_D, Node3 and Q at half the supply |
| upset_copies | the wake's upset start on copy B and on copy C | sleep set | as wake |
| entry | the least CLK-high pulse that writes every copy with SLEEP high (8 halvings from 8 ns), then, at 1.25 times that pulse, the least delay from CLK falling to SLEEP falling at which every retention cell keeps the new value 40 ns into the sleep (8 halvings between -3 and 3 ns, both at half the supply) | seven points | least pulse, least delay at each edge |
| costs | SLEEP falling and rising with the cell awake, CLK low and a stored 1, Q open, and an operating point with SLEEP held low (VGND on 1 Tohm) or high at 25 and 110 C, read at ammeters in the sleep inverters' supply leads | tt, ss, ff | SLEEP pin charge and supply charge per edge, sleep inverter current |
| trip | a DC sweep of SLEEP on the two sleep inverters alone | sleep set | SLEEP voltage at which SLEEP_B and SLEEP_D cross half the supply |

The entry points are tt, ss and ff at their own points, ss at 1.08 V and -40 C, thin ff with thick ss at 1.08 V and -40 C and 125 C, and thin ss with thick ff at 1.32 V and 125 C.

The wake starts are these. A pass needs every copy's MemoryNode2 at the written value before SLEEP falls, and every copy's MemoryNode2, SlaveOut and Node3 and Q within 10 % of their rails at the end.

| Start | Forced from 30 to 70 ns, then released | Values |
|---|---|---|
| held | VGND, Q, VoteB and every copy's Node3, SlaveOut, MasterIn and MasterOut at VDD | stored 0 and 1 |
| upset | SlaveOut of one copy at VSS and its Node3 at VDD, the state its keeper leads to, 20 ns before the wake | stored 1 |

The leakage runs read only the sleep inverters' ammeters. With CLK low the retention loops are closed, and a nodeset does not pin them, so the cell's own total from these operating points is not a standby figure.

## Running

PDK_ROOT must name the folder that holds ihp-sg13g2. The extracted netlists come from `make extract`.

```
python3 benches/review/sleep_inverters/review.py wake
python3 benches/review/sleep_inverters/review.py upset_copies
python3 benches/review/sleep_inverters/review.py entry
python3 benches/review/sleep_inverters/review.py costs
python3 benches/review/sleep_inverters/review.py trip
python3 benches/review/sleep_inverters/review.py wake --report
```

Each study writes its runs under build/review_sleep_inverters/STUDY/ and its results to build/review_sleep_inverters/STUDY.json. `--netlist NAME` (repeatable) limits a study to some netlists and `--point NAME` (for example lvff_hvss_1.08V_m40C) to some points, and the results then go to a file named after them. `--report` prints the tables from every result file of the study, the later run of a case taking precedence.

`review.py wake --trace FOLDER --copy a --at 94 95 96` reruns one wake case (FOLDER is its run folder, relative to the repository) with the SLEEP nets and the copy's Node3, SlaveOut and retention nodes written out, and prints them at the given times in ns.

| Study | Runs | Time on three processes |
|---|---|---|
| wake, eight netlists | 1,584 | about 35 min |
| upset_copies, three netlists | 396 | about 11 min |
| entry, three netlists | 1,086 | about 12 min |
| costs, eight netlists | 144 | under 2 min |
| trip, four netlists | 132 | under 1 min |
