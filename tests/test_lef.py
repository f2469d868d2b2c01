from pathlib import Path

import pytest

from knot import lef
from knot.cell import Cell, build
from knot.lef import USES
from knot.primitives import Shapes

ROOT = Path(__file__).parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.spice"))


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_on_track(at_root, name):
    cell = build(name, "cells")
    for port in cell.ports:
        if port in USES:
            continue
        boxes = [box for box, net in cell.shapes.on("Metal1") if net == port]
        assert boxes, port
        assert lef.on_track(boxes), port
    text = lef.cell_lef(cell)
    assert f"SIZE {cell.width:.3f} BY" in text


def one_pin(width, box):
    shapes = Shapes()
    shapes.add("Metal1", *box, "A")
    return Cell("knot_test", width, ["A"], {"A": "INPUT"}, shapes)


@pytest.mark.parametrize("width", [0.50, 0.47, 0.0])
def test_width_off_sites(width):
    with pytest.raises(ValueError, match="sites"):
        lef.cell_lef(one_pin(width, (0.0, 0.0, 0.48, 1.0)))


def test_width_on_sites():
    assert lef.sites_of(1.44) == 3
    assert "PIN A" in lef.cell_lef(one_pin(0.96, (0.0, 0.0, 0.48, 1.0)))


def test_pin_off_track():
    box = (0.30, 0.0, 0.55, 1.0)
    assert not lef.on_track([box])
    with pytest.raises(ValueError, match="no Metal2 track"):
        lef.cell_lef(one_pin(0.96, box))


# A Via1 at x = 0.72 needs 0.105 um of Metal1 each side across a vertical
# strip and 0.145 um each side along a horizontal one.
@pytest.mark.parametrize("box, fits", [
    ((0.30, 0.0, 0.825, 1.0), True),
    ((0.30, 0.0, 0.820, 1.0), False),
    ((0.615, 0.0, 0.825, 1.0), True),
    ((0.620, 0.0, 0.825, 1.0), False),
    ((0.575, 0.0, 0.865, 0.21), True),
    ((0.575, 0.0, 0.865, 0.205), False),
])
def test_pin_track_limits(box, fits):
    assert lef.on_track([box]) is fits
