import shutil
from pathlib import Path

import pytest

from knot.layout import lef
from knot.layout.cell import Cell, build, model_directions
from knot.layout.lef import USES
from knot.layout.primitives import Shapes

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


def test_access_point_needs_clear_metal2():
    trunk = [(0.0, 1.0, 2.0, 1.21)]
    points = lef.access_points(trunk)
    assert (0.24, 1.105) in points and (0.72, 1.105) in points
    blocking = [(0.14, 0.0, 0.34, 3.0)]
    assert (0.24, 1.105) not in lef.access_points(trunk, blocking)
    assert (0.72, 1.105) in lef.access_points(trunk, blocking)


@pytest.mark.parametrize("gap, clear", [(0.205, False), (0.21, True)])
def test_access_point_just_past_spacing(gap, clear):
    trunk = [(0.09, 1.0, 0.39, 1.21)]
    edge = 0.24 + 0.1 + gap
    blocking = [(edge, 0.0, edge + 0.2, 3.0)]
    assert bool(lef.access_points(trunk, blocking)) == clear


def test_pin_under_obstruction_is_refused():
    shapes = Shapes()
    shapes.add("Metal1", 0.09, 1.0, 0.39, 1.21, "A")
    shapes.add("Metal2", 0.14, 0.0, 0.34, 3.0, "inner")
    cell = Cell("blocked_pin", 0.48, ["A"], {"A": "INPUT"}, shapes)
    with pytest.raises(ValueError, match="pin A has no Metal2 of its own"):
        lef.cell_lef(cell)
    shapes.rects = [r for r in shapes.rects if r[2] != "inner"]
    shapes.add("Metal2", 0.14, 0.0, 0.34, 3.0, "A")
    text = lef.cell_lef(cell)
    assert "LAYER Metal2 ;\n      RECT 0.140 0.000 0.340 3.000 ;\n    END\n  END A" in text
    assert "OBS" not in text


def test_directions_follow_the_model(tmp_path):
    model = tmp_path / "cell.v"
    model.write_text("module cell (D, E, Q, Y);\n  input D, E; // data\n  output Q, Y;\n"
                     "  assign Q = E ? D : 1'bz;\n  assign Y = D;\nendmodule\n")
    assert model_directions(model) == {"D": "INPUT", "E": "INPUT", "Q": "OUTPUT TRISTATE", "Y": "OUTPUT"}
    with pytest.raises(ValueError, match="no Verilog model"):
        model_directions(tmp_path / "absent.v")


def copied_case(tmp_path, name):
    folder = tmp_path / "cells"
    folder.mkdir()
    for suffix in (".spice", ".py"):
        shutil.copy(ROOT / "tests" / "cases" / f"{name}{suffix}", folder)
    return folder


def test_cell_without_a_model_fails(tmp_path):
    with pytest.raises(ValueError, match="tied_pair: no Verilog model"):
        build("tied_pair", copied_case(tmp_path, "tied_pair"))


def test_port_that_the_model_leaves_out_fails(tmp_path):
    folder = copied_case(tmp_path, "tied_pair")
    (folder / "tied_pair.v").write_text("module tied_pair (A, VDD, VSS);\n  input A;\n  inout VDD, VSS;\nendmodule\n")
    with pytest.raises(ValueError, match="tied_pair: port Y has no direction"):
        build("tied_pair", folder)


def test_transmission_gate_input_is_an_input(at_root):
    cell = build("knot_rdff_1", "cells")
    assert cell.directions["D"] == "INPUT"
    assert cell.directions["Q"] == "OUTPUT TRISTATE"
    assert cell.directions["VGND"] == "INOUT"
