# Review decks for knot_rdff_1 on the 21-track row

These decks test the sizes drawn in knot_rdff_1 and the 21-track row against the plan. They run on the schematic cells/knot_rdff_1.spice, or on a copy of it with a few devices resized, never on an extracted netlist. The figures are therefore schematic figures, like those of the planning probe.

## Design

Each deck is written from a template (`*.sp.in`) for one process corner, supply and temperature, and loops over its own cases inside `.control`. A crossed corner loads cornerMOSlv.lib and cornerMOShv.lib at different sections. VGND reaches VSS through the fixture's ideal switch, with its threshold at half the supply. Every run uses one thread, and every limit is a count of steps.

| Template | Cases in one deck | Result fields |
|---|---|---|
| wake.sp.in | SLEEP edge, start state, stored value | pass, MemoryNode2 before the sleep and at its worst in the wake, final Node3, Q and SlaveOut, wake time |
| keeper_fight.sp.in | none, operating point and a DC sweep | Is switching threshold, Node3 with the keeper fully on against N1, keeper current at half the supply |
| keeper_trace.sp.in | SLEEP edge | SLEEP_D delay and the nodes at the moment SLEEP_D rises |
| min_pulse.sp.in | CLK edge, data value | least CLK-high pulse, by 12 bisection steps from 20 ns |
| min_pulse_scan.sp.in | 41 widths from 5 ps | pass at each width, CLK peak |
| long_sleep.sp.in | SLEEP edge, stored value | pass after a 1 ms sleep, lowest SlaveOut in the sleep, nodes at the wake |

The wake start states are numbered in the decks.

| Start | State forced in the sleep |
|---|---|
| 1 | every gated node held at VDD from 40 ns to 180 ns, the wake at 200 ns |
| 2 | Q held at the complement of the stored value until the wake |
| 3 | as 1, with SlaveOut held at VSS until the wake (stored 1 only) |

Starts 1 and 2 are the plan's. Start 3 puts the Node3 keeper against N1 at the restore of a stored 1.

## Running

`make_decks.py` writes the resized netlists and the decks of each group under build/review/, and prints each deck folder with the netlist that it runs on. `run.sh` runs every deck of a folder through benches/run_deck.sh, seven at a time, and `summarize.py` prints the result lines that the runs left in build/runs.

```
python3 benches/review/make_decks.py | while read folder netlist; do benches/review/run.sh $folder $netlist; done
python3 benches/review/summarize.py wake
```

A group name (wake, keeper, slow_sleep_d, min_pulse, long_sleep, numerics) limits `make_decks.py` to that group.

## Row height

`row_growth.py` builds knot_rdff_1 at 18 to 21 tracks with several orders of channel growth and prints where the router fails. It imports knot from the working directory, so it runs from a clean export of the generator. floorplans/ holds four other recipes for the same cell.

```
mkdir -p build/export && git archive HEAD | tar -x -C build/export
cd build/export && ../venv/bin/python ../../benches/review/row_growth.py cells knot_rdff_1
```

## Integration method

Long sleeps run with `method=gear`. With the default trapezoidal method and a largest step of 100 ns, the idle retention cell loses a stored 1 within a few microseconds of sleep. The numerics group shows this against runs at 20 ns steps.
