import math

import gdstk
import numpy
import pytest

from knot.layout import gds, latchup, template
from knot.layout.cell import build
from knot.layout.tech import LAYERS

TIE = (0.0, 0.0, 0.3, 1.0)


def write(path, shapes, name="knot_case", layers=LAYERS):
    cell = gdstk.Cell(name)
    for layer, box in shapes:
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def contact(box):
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    return ("Cont", (x - 0.08, y - 0.08, x + 0.08, y + 0.08))


def substrate_tie(box):
    grown = (box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
    return [("Activ", box), ("pSD", grown), contact(box)]


def well_tie(box):
    return [("Activ", box), contact(box)]


def n_diffusion(box):
    return [("Activ", box)]


def p_diffusion(box):
    return [("Activ", box), ("pSD", box)]


def findings(path, rule):
    return [finding for cell in latchup.read(path) for finding in latchup.check(cell) if finding.rule == rule]


def only(path, rule):
    found = findings(path, rule)
    assert len(found) == 1
    return found[0]


# reach of a substrate tie

@pytest.mark.parametrize("reach, passed", [(19.9, True), (20.1, False)])
def test_diffusion_just_within_and_beyond_its_tie(tmp_path, reach, passed):
    far = TIE[2] + reach
    path = write(tmp_path / "case.gds", substrate_tie(TIE) + n_diffusion((far - 0.5, 0.0, far, 1.0)))
    finding = only(path, "LU.b")
    assert finding.distance == pytest.approx(reach)
    assert finding.passed is passed


def test_far_corner_of_a_rectangle_counts(tmp_path):
    path = write(tmp_path / "case.gds", substrate_tie(TIE) + n_diffusion((15.0, 3.0, 20.5, 4.0)))
    finding = only(path, "LU.b")
    assert not finding.passed
    assert finding.position == pytest.approx((20.5, 4.0))

    # by hand, from the tie's corner (0.3, 1.0): dx = 20.2, dy = 3.0,
    # sqrt(408.04 + 9.00) = sqrt(417.04) = 20.4216, and the near corner
    # (15.0, 3.0) lies sqrt(14.7 ** 2 + 2.0 ** 2) = 14.835 from it
    assert finding.distance == pytest.approx(20.4216, abs=1e-4)


def test_farthest_point_between_two_ties_is_not_a_corner(tmp_path):
    shapes = substrate_tie(TIE) + substrate_tie((41.0, 0.0, 41.3, 1.0)) + n_diffusion((1.0, 0.0, 40.0, 1.0))
    finding = only(write(tmp_path / "case.gds", shapes), "LU.b")
    assert finding.distance == pytest.approx(20.35, abs=latchup.TOLERANCE)
    assert finding.position[0] == pytest.approx(20.65, abs=0.01)
    assert not finding.passed


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_two_ties_is_taken(tmp_path, order):
    ties = [substrate_tie(TIE), substrate_tie((30.0, 0.0, 30.3, 1.0))][::order]
    path = write(tmp_path / "case.gds", ties[0] + ties[1] + n_diffusion((22.0, 0.0, 23.0, 1.0)))
    finding = only(path, "LU.b")
    assert finding.distance == pytest.approx(8.0)
    assert finding.position[0] == pytest.approx(22.0)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_of_two_diffusions_in_both_orders(order):
    boxes = [(5.0, 0.0, 6.0, 1.0), (10.0, 0.0, 11.0, 1.0)][::order]
    distance, where = latchup.farthest(boxes, numpy.array([TIE]))

    # the far edge of the box from 10 to 11 um lies 11.0 - 0.3 = 10.7 um from the tie
    assert distance == pytest.approx(10.7)
    assert where[0] == pytest.approx(11.0)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_search_does_not_depend_on_the_tie_order(order):
    ties = numpy.array([TIE, (30.0, 0.0, 30.3, 1.0)])[::order]
    distance, where = latchup.farthest([(22.0, 0.0, 23.0, 1.0)], ties)
    assert distance == pytest.approx(8.0)
    assert where[0] == pytest.approx(22.0)


def test_tie_needs_a_contact(tmp_path):
    shapes = [shape for shape in substrate_tie(TIE) if shape[0] != "Cont"] + n_diffusion((2.0, 0.0, 3.0, 1.0))
    finding = only(write(tmp_path / "case.gds", shapes), "LU.b")
    assert math.isinf(finding.distance)


def test_p_diffusion_is_no_substrate_tie_inside_nwell(tmp_path):
    shapes = substrate_tie(TIE) + [("NWell", (-1.0, -1.0, 1.0, 2.0))] + n_diffusion((2.0, 0.0, 3.0, 1.0))
    assert math.isinf(only(write(tmp_path / "case.gds", shapes), "LU.b").distance)


# NWell ties through their own well

WELL = (0.0, 0.0, 10.0, 4.0)
OTHER_WELL = (11.0, 0.0, 20.0, 4.0)


def test_tie_in_another_nwell_does_not_count(tmp_path):
    shapes = [("NWell", WELL), ("NWell", OTHER_WELL)]
    shapes += p_diffusion((8.0, 1.0, 9.0, 2.0)) + well_tie((12.0, 1.0, 12.3, 2.0))
    finding = only(write(tmp_path / "case.gds", shapes), "LU.a")
    assert math.isinf(finding.distance)
    assert not finding.passed


def test_tie_counts_once_the_wells_join(tmp_path):
    shapes = [("NWell", WELL), ("NWell", OTHER_WELL), ("NWell", (9.0, 0.0, 12.0, 4.0))]
    shapes += p_diffusion((8.0, 1.0, 9.0, 2.0)) + well_tie((12.0, 1.0, 12.3, 2.0))
    finding = only(write(tmp_path / "case.gds", shapes), "LU.a")
    assert finding.distance == pytest.approx(math.hypot(4.0, 0.0))
    assert finding.passed


def test_each_well_takes_its_own_ties(tmp_path):
    shapes = [("NWell", WELL), ("NWell", OTHER_WELL)]
    shapes += p_diffusion((1.0, 1.0, 2.0, 2.0)) + well_tie((9.0, 1.0, 9.3, 2.0))
    shapes += p_diffusion((18.0, 1.0, 19.0, 2.0)) + well_tie((11.5, 1.0, 11.8, 2.0))
    found = sorted(findings(write(tmp_path / "case.gds", shapes), "LU.a"), key=lambda finding: finding.position)
    assert [finding.distance for finding in found] == pytest.approx([8.0, 7.2])


# failures of the command

def test_cell_without_ties_fails(tmp_path, capsys):
    shapes = [("NWell", WELL)] + p_diffusion((1.0, 1.0, 2.0, 2.0)) + n_diffusion((1.0, 5.0, 2.0, 6.0))
    path = write(tmp_path / "bare.gds", shapes, "knot_bare")
    assert latchup.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert "knot_bare: LU.a:" in error and "knot_bare: LU.b:" in error
    assert "(1.000, 5.000)" in error and "no substrate tie" in error


def test_violation_names_rule_cell_and_position(tmp_path, capsys):
    path = write(tmp_path / "far.gds", substrate_tie(TIE) + n_diffusion((15.0, 3.0, 20.5, 4.0)), "knot_far")
    assert latchup.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert "knot_far: LU.b: N+ diffusion in the substrate at (20.500, 4.000) lies 20.422 um" in error


def test_passing_cell_prints_the_largest_distance(tmp_path, capsys):
    shapes = substrate_tie(TIE) + n_diffusion((5.0, 0.0, 6.0, 1.0)) + n_diffusion((10.0, 0.0, 11.0, 1.0))
    path = write(tmp_path / "near.gds", shapes, "knot_near")
    assert latchup.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "knot_near: LU.b: passes, largest distance 10.700 um" in out
    assert "knot_near: LU.a: passes, no P+ diffusion in NWell" in out


@pytest.mark.parametrize("order", [1, -1])
def test_report_gives_the_largest_distance_in_both_orders(order):
    found = [latchup.Finding("LU.b", "knot_case", 4.25, (1.0, 2.0)),
             latchup.Finding("LU.b", "knot_case", 6.0, (4.0, 1.0)),
             latchup.Finding("LU.b", "knot_case", 9.5, (7.0, 3.0))][::order]
    lines, passed = latchup.report("knot_case", found)
    assert passed
    assert "knot_case: LU.b: passes, largest distance 9.500 um from (7.000, 3.000) to the nearest substrate tie" in lines


def test_layout_without_activ_fails(tmp_path, capsys):
    shapes = substrate_tie(TIE) + n_diffusion((5.0, 0.0, 6.0, 1.0))
    path = write(tmp_path / "moved.gds", shapes, "knot_moved", {**LAYERS, "Activ": (2, 0)})
    with pytest.raises(latchup.LatchupError, match="knot_moved: LU.a and LU.b not checked, no Activ on layer 1/0"):
        latchup.check(latchup.read(path)[0])
    assert latchup.main([str(path)]) == 1
    assert "knot_moved: LU.a and LU.b not checked" in capsys.readouterr().err


@pytest.mark.parametrize("content", [None, b"", b"not a layout\x00\x01\x02", b"\x00\x06\x00\x02\x02\x58\x00"])
def test_missing_or_garbled_file_fails(tmp_path, capsys, content):
    path = tmp_path / "knot_broken.gds"
    if content is not None:
        path.write_bytes(content)
    assert latchup.main([str(path)]) == 1
    assert "knot_broken.gds: LU.a and LU.b not checked" in capsys.readouterr().err


def test_slanted_diffusion_is_refused(tmp_path):
    cell = gdstk.Cell("knot_slant")
    number, datatype = LAYERS["Activ"]
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=number, datatype=datatype))
    with pytest.raises(latchup.LatchupError, match="knot_slant"):
        latchup.check(cell)


# generated cells

def test_footer_middle_against_a_hand_figure(tmp_path):
    cell = build("knot_footer_w8")
    gds.write(cell, tmp_path / "knot_footer_w8.gds")
    finding = max(findings(tmp_path / "knot_footer_w8.gds", "LU.b"), key=lambda finding: finding.distance)

    # The farthest point is the top of the fingers at the cell's middle,
    # x = 3.600 and y = 0.78 + 1.60 = 2.380. The left tie's diffusion ends at
    # x = 0.335 + 0.150 = 0.485 and y = 1.200, so the distance is
    # sqrt(3.115 ** 2 + 1.180 ** 2) = sqrt(11.0956) = 3.3310.
    assert finding.position == pytest.approx((3.600, 2.380), abs=0.005)
    assert finding.distance == pytest.approx(3.3310, abs=1e-3)


@pytest.fixture
def row_folder(tmp_path, monkeypatch):
    """Taps and fill as generated, beside a logic cell of 32 sites whose N+ and
    P+ diffusion run its whole width."""
    for name in ("knot_tap_1", "knot_fill_1", "knot_fill_4"):
        gds.write(build(name), tmp_path / f"{name}.gds")
    width = 32 * template.SITE_WIDTH
    thin_n, thin_p = template.BANDS["thin_n"], template.BANDS["thin_p"]
    shapes = [("prBoundary", (0.0, 0.0, width, template.HEIGHT)),
              ("NWell", (0.0, template.NWELL_BOTTOM, width, template.HEIGHT)),
              ("pSD", (0.0, template.PSD_BOTTOM, width, template.HEIGHT))]
    shapes += n_diffusion((0.1, thin_n["bottom"], width - 0.1, thin_n["top"]))
    shapes += [("Activ", (0.1, thin_p["bottom"], width - 0.1, thin_p["top"]))]
    write(tmp_path / "knot_wide.gds", shapes, "knot_wide")
    return tmp_path


def test_row_places_taps_at_the_tap_distance(row_folder):
    row = latchup.row(row_folder / "knot_wide.gds")
    taps = sorted((round(reference.origin[1], 3), round(reference.origin[0], 3), reference.x_reflection)
                  for reference in row.references if reference.cell.name == "knot_tap_1")
    assert taps == [(0.0, 0.0, False), (0.0, 29.76, False), (17.64, 0.0, True), (17.64, 29.76, True)]
    logic = [reference for reference in row.references if reference.cell.name == "knot_wide"]
    assert [reference.origin[0] for reference in logic] == pytest.approx([7.68, 7.68])


def test_row_passes_at_the_tap_distance_and_fails_beyond(row_folder):
    near = latchup.check(latchup.row(row_folder / "knot_wide.gds"))
    assert {finding.rule for finding in near} == {"LU.a", "LU.b"}
    assert all(finding.passed for finding in near)
    far = latchup.check(latchup.row(row_folder / "knot_wide.gds", distance=45.0))
    assert {finding.rule for finding in far if not finding.passed} == {"LU.a", "LU.b"}


def test_row_of_a_cell_wider_than_the_tap_distance_fails(row_folder):
    with pytest.raises(latchup.LatchupError, match="wider"):
        latchup.row(row_folder / "knot_wide.gds", distance=10.0)
