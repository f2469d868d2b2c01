PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := knot_maj3_1 knot_rdff_1 knot_footer_w8 knot_tap_1 knot_fill_1 knot_fill_4

.PHONY: all gds lef check test signoff clean

all: gds

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

gds: $(PY)
	$(PY) -m knot $(CELLS)

lef: gds
	cp build/lef/*.lef lef/

test: $(PY)
	$(PY) -m pytest -q tests

signoff: gds
	signoff run signoff/knot.toml

check: test signoff

clean:
	rm -rf build/gds build/lef build/signoff
