PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := knot_maj3_1 knot_rdff_1 knot_tmrdff_1 knot_footer_w8 knot_tap_1 knot_fill_1 knot_fill_4
CHARACTERISED := knot_maj3_1 knot_rdff_1 knot_tmrdff_1 knot_footer_w8

.PHONY: all gds lef specify verilog extract characterise lib tables check test signoff latchup clean

all: gds characterise specify

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

gds: $(PY)
	$(PY) -m knot.layout $(CELLS)

lef: gds
	cp build/lef/*.lef lef/

specify: $(PY)
	$(PY) -m knot.characterise.specify lib/knot_tt.lib verilog build/verilog

verilog: specify
	cp build/verilog/*.v verilog/

# the kit's flip-flop is extracted too, for the leakage bench's comparison
extract: gds
	signoff extract signoff/knot.toml $(CHARACTERISED) sg13g2_dfrbp_1

characterise: extract $(PY)
	rm -rf build/characterise
	$(PY) -m knot.characterise

lib: characterise
	cp build/lib/*.lib lib/

# the Liberty tables of the cell pages, from lib/ and the kit's libraries
tables: $(PY)
	$(PY) -m knot.characterise.tables doc/cells

test: $(PY)
	$(PY) -m pytest -q tests

signoff: gds
	signoff run signoff/knot.toml

# cells with ties of their own, and knot_rdff_1 in rows between taps
LATCHUP := knot_footer_w8 knot_tmrdff_1

latchup: $(PY)
	$(PY) -m knot.layout --out build/latchup $(LATCHUP) knot_rdff_1 knot_tap_1 knot_fill_1 knot_fill_4
	$(PY) -m knot.layout.latchup $(LATCHUP:%=build/latchup/gds/%.gds) --row build/latchup/gds/knot_rdff_1.gds

check: test latchup signoff

clean:
	rm -rf build/gds build/lef build/latchup build/verilog build/lib build/extracted build/characterise build/signoff
