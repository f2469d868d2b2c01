from pathlib import Path

import pytest

from knot.layout import placer, template
from knot.layout.primitives import Shapes, contact_column, contact_rows
from knot.layout.tech import RULES

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


@pytest.mark.parametrize("length, margin", [(0.13, 0), (0.45, 0), (0.58, 0), (0.60, 1), (2.0, 2)])
def test_gate_margin_keeps_contact_spacing(length, margin):
    assert placer.gate_margin(length) == margin
    pitch = template.COLUMN_PITCH * (1 + margin)
    assert pitch - length / 2 - RULES["Cnt.a"] / 2 >= RULES["Cnt.f"] - 1e-9


@pytest.mark.parametrize("length, reach", [(0.45, 0), (0.80, 0), (2.0, 1)])
def test_long_gate_rises_only_over_itself(length, reach):
    neck = RULES["Gat.a"] / 2
    assert placer.gate_reach(length) == reach
    assert reach * template.COLUMN_PITCH + neck <= length / 2 + 1e-9
    assert (reach + 1) * template.COLUMN_PITCH + neck > length / 2


def instance(kind, length):
    return placer.Instance("X", "d", "g", "s", "b", kind, 1.0, length, 1)


@pytest.mark.parametrize("kind, length, step", [
    ("sg13_lv_nmos", 0.13, 1),
    ("sg13_hv_nmos", 0.45, 2),
    ("sg13_hv_pmos", 0.40, 2),
])
def test_series_gates_keep_poly_spacing(kind, length, step):
    before = instance(kind, length)
    column = placer.series_column(before, template.column_x(3, 0), instance(kind, length), 4)
    assert column == 3 + step


def test_rows_on_an_anchor_line_up():
    wide = contact_rows(0.36, 1.10, 0.56)
    narrow = contact_rows(0.36, 0.78, 0.56)
    assert narrow[0] in wide
    assert wide == [0.56, 0.9]
    assert contact_rows(7.90, 8.36, 8.21) == [8.21]


def test_no_row_at_the_anchor_fails():
    with pytest.raises(ValueError, match="no contact row"):
        contact_rows(8.06, 8.36, 8.16)


@pytest.mark.parametrize("rows", [[0.56], [0.56, 0.90]])
def test_contact_strip_meets_metal1_area(rows):
    shapes = Shapes()
    contact_column(shapes, 1.0, 0.36, 1.10, "n", rows)
    box = shapes.on("Metal1")[0][0]
    assert (box[2] - box[0]) * (box[3] - box[1]) >= RULES["M1.d"] - 1e-9
    assert box[2] - box[0] <= 0.33 + 1e-9


def test_each_bar_leaves_one_empty_column(tmp_path):
    schematic = placer.read_schematic(CELLS / "knot_maj3_1.spice", "knot_maj3_1")
    slots, devices, used = placer.place_band("thin_n", ["|", "|", "XN6"], schematic)
    assert sorted(slots) == [2, 3, 4]
    assert used == 5
