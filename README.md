# KNOT

KNOT generates a small cell library for power-gated, state-keeping logic in IHP SG13G2. Each cell is drawn by the project's own Python generator on gdstk, from a SPICE schematic in cells/ and a short placement recipe beside it, in a row template of its own (doc/template.rst).

## Set-up

    make          # builds every view into build/
    make check    # runs the unit tests, then signoff run signoff/knot.toml

The project needs `signoff`, the sign-off command of this machine, on PATH, and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. What is not met yet is listed in signoff/pending.

## Layout

| Path | Contents |
|---|---|
| knot/ | rule table, primitives, template, placer, channel router (bands.py plans and draws, router.py assigns tracks), GDS and LEF writers, and the benches' ngspice runner, waveform reader and plotter with the sleep bench (sleep.py) |
| cells/ | schematics (CELL.spice) and recipes (CELL.py) |
| verilog/ | behavioural models |
| lef/ | committed LEF, equal to the rebuilt views |
| benches/ | the sleep bench's entry (sleep.py), ngspice decks, their runner (run_deck.sh) and studies; doc/benches.rst describes them |
| signoff/ | knot.toml and the pending list |
| tests/ | unit tests, cases written here, planted faults |
| doc/ | reference manual |
