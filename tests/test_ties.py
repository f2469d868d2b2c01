from pathlib import Path

import gdstk
import pytest

from knot.layout import bands, placer, template
from knot.layout.cell import (TIE_WIDTH, build, check_tie_stretches, draw_frame, draw_tie, tie_hole,
                       tie_reach)
from knot.layout.primitives import Shapes
from knot.layout.tech import RULES, snap

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
TIE_SPAN = template.TIE_SITES * template.SITE_WIDTH


def placed(name, folder=CASES):
    schematic = placer.read_schematic(folder / f"{name}.spice", name)
    recipe = placer.read_recipe(folder / f"{name}.py")
    return schematic, recipe, placer.place(schematic, recipe)


def merged(shapes, layer, window):
    polygons = [gdstk.rectangle(box[:2], box[2:]) for box, _ in shapes.on(layer)]
    return gdstk.boolean(polygons, [gdstk.rectangle(window[:2], window[2:])], "and", precision=1e-4)


def same_area(first, second):
    difference = gdstk.boolean(first, second, "xor", precision=1e-4)
    return sum(polygon.area() for polygon in difference) < 1e-6


# placement

def test_a_tie_starts_where_the_longest_band_ends():
    _, _, (found, count, ties) = placed("tied_pair")
    assert ties == [0, 6, 15]
    assert count == 18
    for slots, _ in found.values():
        taken = {column for first in ties for column in range(first, first + template.TIE_SITES)}
        assert not taken & set(slots)


def test_bands_with_unequal_ties_fail(tmp_path):
    recipe = tmp_path / "tied_pair.py"
    recipe.write_text('bands = {"thin_n": ["tie", "XN1", "XN2", "tie"], "thin_p": ["tie", "XP1", "tie", "XP2", "tie"]}\n')
    schematic = placer.read_schematic(CASES / "tied_pair.spice", "tied_pair")
    with pytest.raises(ValueError, match="as many ties in every band"):
        placer.place(schematic, placer.read_recipe(recipe))


def test_contacts_beside_a_tie_move_inward():
    assert template.contact_x(9, 18, (6,)) == snap(template.column_x(9, 18) + template.EDGE_SHIFT)
    assert template.contact_x(5, 18, (6,)) == snap(template.column_x(5, 18) - template.EDGE_SHIFT)
    assert template.contact_x(7, 18, (6, 15)) == template.column_x(7, 18)


# drawing

@pytest.fixture(scope="module")
def tied():
    return build("tied_pair", CASES)


def test_each_tie_is_knot_tap_1(tied):
    _, _, (_, _, ties) = placed("tied_pair")
    tap = build("knot_tap_1", CELLS)
    for first in ties:
        left = first * template.SITE_WIDTH
        window = (left, 0.0, snap(left + TIE_SPAN), template.HEIGHT)
        for layer in ("Activ", "Cont", "pSD", "NWell"):
            own = merged(tied.shapes, layer, window)
            drawn = [polygon.translate(left, 0) for polygon in merged(tap.shapes, layer, (0, 0, TIE_SPAN, template.HEIGHT))]
            assert same_area(own, drawn), (first, layer)
        metal = Shapes([(layer, box, net) for layer, box, net in tap.shapes.rects
                        if layer == "Metal1" and box[2] - box[0] < TIE_SPAN])
        for box, net in metal.on("Metal1"):
            moved = (snap(box[0] + left), box[1], snap(box[2] + left), box[3])
            assert ("Metal1", moved, net) in tied.shapes.rects


def test_tie_implants_stay_inside_the_row(tied):
    half = RULES["pSD.b"] / 2
    centres = [template.tie_x(first) for first in placed("tied_pair")[2][2]]
    hole = tie_hole(centres[0])
    assert hole[1] >= half and template.HEIGHT - hole[3] >= half
    patches = [box for box, _ in tied.shapes.on("pSD") if box[3] < template.NWELL_BOTTOM]
    assert len(patches) == len(centres)
    for box in patches:
        assert box[1] >= half


def test_no_diffusion_is_shared_with_a_tie(tied):
    _, _, (_, _, ties) = placed("tied_pair")
    edges = [snap(first * template.SITE_WIDTH + offset) for first in ties for offset in (0, TIE_SPAN)]
    for box, net in tied.shapes.on("Activ"):
        if net is not None:
            continue
        for edge in edges:
            assert box[2] <= edge - RULES["Act.b"] / 2 + 1e-9 or box[0] >= edge + RULES["Act.b"] / 2 - 1e-9


# router

def band_tracks_of(with_ties):
    schematic, recipe, (found, count, ties) = placed("tied_pair")
    width = snap(count * template.SITE_WIDTH)
    centres = [template.tie_x(first) for first in ties]
    shapes = Shapes()
    draw_frame(shapes, width, [tie_hole(x) for x in centres])
    if with_ties:
        for x in centres:
            draw_tie(shapes, x)
    column_x = [template.contact_x(i, count, ties) for i in range(count)]
    used, ports, blocked, active, edges, poly = bands.draw_bands(schematic, found, count, shapes, ties)
    route = bands.Route("tied_pair", used, column_x, ports, blocked, active, edges, poly,
                        metal=[box for box, _ in shapes.on("Metal1")])
    return bands.open_band_tracks(route), ties


def test_band_tracks_keep_clear_of_the_ties():
    found, ties = band_tracks_of(True)
    bare, _ = band_tracks_of(False)
    taken = {column for first in ties for column in range(first, first + template.TIE_SITES)}
    inside = set().union(*(columns for heights in found.values() for columns in heights.values()))
    without = set().union(*(columns for heights in bare.values() for columns in heights.values()))
    assert inside and not inside & taken
    assert without & taken


def test_risers_treat_a_tie_as_a_rail_contact():
    schematic, _, (found, count, ties) = placed("tied_pair")
    shapes = Shapes()
    used, _, blocked, active, _, _ = bands.draw_bands(schematic, found, count, shapes, ties)
    for first in ties:
        middle = first + template.TIE_SITES // 2
        assert blocked[(used.index("thin_n"), middle)] == "VSS"
        assert blocked[(used.index("thin_p"), middle)] == "VDD"
        assert active[(used.index("thin_n"), first)]


# latch-up

def test_tied_cell_reach(tied):
    far = tie_reach(tied.shapes)
    assert 0 < far["LU.a"] < RULES["LU.a"]
    assert 0 < far["LU.b"] < RULES["LU.b"]


def test_reach_is_measured_from_the_farthest_corner():
    shapes = Shapes()
    shapes.add("Activ", 0.0, 0.36, 0.3, 1.10, "VSS")
    shapes.add("Activ", 3.0, 3.0, 7.0, 3.9)
    far = tie_reach(shapes)
    assert far["LU.b"] == pytest.approx(((7.0 - 0.3) ** 2 + (3.9 - 1.10) ** 2) ** 0.5, abs=1e-6)
    assert far["LU.a"] == 0


def test_diffusion_without_a_tie_of_its_kind_is_out_of_reach():
    shapes = Shapes()
    shapes.add("Activ", 0.0, 0.36, 0.3, 1.10, "VSS")
    shapes.add("Activ", 3.0, 7.24, 4.0, 8.36)
    assert tie_reach(shapes)["LU.a"] == float("inf")


@pytest.mark.parametrize("columns, fails", [(80, False), (81, True)])
def test_stretch_just_within_and_beyond_the_limit(columns, fails):
    inset = (TIE_SPAN - TIE_WIDTH) / 2
    assert 80 * template.SITE_WIDTH <= 2 * RULES["LU.b"] - 2 * inset < 81 * template.SITE_WIDTH
    right = 3 + columns
    ties = [0, right]
    if fails:
        with pytest.raises(ValueError, match="between the ties at columns 0 and 84"):
            check_tie_stretches("case", ties, right + 3)
    else:
        check_tie_stretches("case", ties, right + 3)


@pytest.mark.parametrize("ties, count", [([3, 20], 23), ([0, 17], 23)])
def test_a_cell_with_ties_has_one_at_each_end(ties, count):
    with pytest.raises(ValueError, match="one at each end"):
        check_tie_stretches("case", ties, count)


def test_tmr_flip_flop_ties():
    _, _, (_, count, ties) = placed("knot_tmrdff_1", CELLS)
    assert ties == [0, 64, count - template.TIE_SITES]
    far = tie_reach(build("knot_tmrdff_1", CELLS).shapes)
    assert far["LU.a"] == pytest.approx(15.00, abs=0.01)
    assert far["LU.b"] == pytest.approx(15.04, abs=0.01)
