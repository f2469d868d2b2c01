# KNOT

KNOT generates a small cell library for power-gated, state-keeping logic in IHP SG13G2. Each cell is drawn by the project's own Python generator on gdstk, from a SPICE schematic in cells/ and a short placement recipe beside it, in a row template of its own. The reference manual in doc/ describes the template, the cells, their characterisation and the benches.

## Set-up

    make          # builds every view into build/: layouts, LEF, extracted netlists, Liberty, Verilog
    make check    # runs the unit tests, the latch-up check, then signoff run signoff/knot.toml

`make lef`, `make lib` and `make verilog` copy the rebuilt LEF, Liberty and Verilog models into the committed lef/, lib/ and verilog/, which signoff holds equal to the rebuilt ones. `build/venv/bin/python -m knot.characterise.tables doc/cells` writes the Liberty tables of the cell pages from lib/ and the kit's libraries under $PDK_ROOT, and with `--check` compares the pages with them and writes nothing.

The project needs `signoff`, the sign-off command of this machine, on PATH, and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. What is not met yet is listed in signoff/pending.

## Layout

| Path | Contents |
|---|---|
| knot/layout/ | the generator, with its rule table (tech.py), primitives, row template, placer, channel router (bands.py plans and draws, router.py assigns tracks), cell builder, GDS and LEF writers, and the latch-up check |
| knot/characterise/ | the characteriser, the Liberty writer, the specify writer and the writer of the cell pages' Liberty tables |
| knot/bench/ | the benches' ngspice runner, waveform reader and plotter, and each bench's logic (sleep.py, footer.py, leakage.py, isolation.py, seu.py, min_pulse.py, setup.py, constraints.py, hold.py) |
| cells/ | schematics (CELL.spice) and recipes (CELL.py) |
| verilog/ | behavioural models, with specify blocks that `make verilog` writes from lib/knot_tt.lib |
| lef/, lib/ | committed LEF and Liberty, equal to the rebuilt views |
| benches/ | the entries of the sleep, footer, leakage, isolation, seu, min_pulse, setup, constraints and hold benches, second-method decks, their runner (run_deck.sh), studies and reviews, described in the Benches page |
| signoff/ | knot.toml and the pending list |
| tests/ | unit tests, cases written here, planted faults |
| doc/ | reference manual |
