from pathlib import Path

import pytest

from knot.layout import bands, placer, router, template
from knot.layout.cell import build, draw_frame
from knot.layout.primitives import Shapes
from knot.layout.router import RoutingError
from knot.layout.tech import snap

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
JOINS = {"Via1": ("Metal1", "Metal2"), "Cont": ("Metal1", "GatPoly")}


def components(shapes, net):
    """Groups of one net's wiring that touch, joined through Via1 and Cont."""
    items = [(layer, box) for layer, box, owner in shapes.rects
             if owner == net and layer in ("Metal1", "Metal2", "GatPoly", "Via1", "Cont")]
    parent = list(range(len(items)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def touch(a, b):
        return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9

    for i, (layer_a, a) in enumerate(items):
        for j, (layer_b, b) in enumerate(items[:i]):
            same = layer_a == layer_b
            joined = layer_b in JOINS.get(layer_a, ()) or layer_a in JOINS.get(layer_b, ())
            if (same or joined) and touch(a, b):
                parent[root(i)] = root(j)
    return len({root(i) for i in range(len(items))})


def routed(name, folder, band_tracks=None):
    schematic = placer.read_schematic(folder / f"{name}.spice", name)
    recipe = placer.read_recipe(folder / f"{name}.py")
    placed, count, _ = placer.place(schematic, recipe)
    width = snap(count * template.SITE_WIDTH)
    shapes = Shapes()
    draw_frame(shapes, width)
    if band_tracks is None:
        band_tracks = recipe.band_tracks
    return bands.route_cell(schematic, placed, count, shapes, band_tracks)


@pytest.fixture
def row_of():
    def use(tracks):
        template.set_tracks(tracks)
    yield use
    template.set_tracks(template.TRACKS_CHOSEN)


def test_net_through_three_channels():
    shapes, route = routed("four_band_chain", CASES)
    inner = [p for p in route.ports if p.net == "inner"]
    assert {p.band for p in inner} == {0, 1, 2, 3}
    reached = {p.channel for p in inner} | {link.band + 1 for link in route.links if link.net == "inner"}
    assert {1, 2, 3} <= reached | {p.channel for p in inner}
    for net in ("A", "inner", "thick", "Y"):
        assert components(shapes, net) == 1, net


def test_flip_flop_nets_each_in_one_piece():
    cell = build("knot_rdff_1", CELLS)
    nets = {owner for _, _, owner in cell.shapes.rects if owner not in (None, "VDD", "VSS")}
    assert {"Node3", "SlaveOut", "MemoryNode1", "MemoryNode2", "SLEEP_B", "SLEEP_D"} <= nets
    for net in sorted(nets):
        assert components(cell.shapes, net) == 1, net


def planner_for(name, folder):
    schematic = placer.read_schematic(folder / f"{name}.spice", name)
    recipe = placer.read_recipe(folder / f"{name}.py")
    placed, count, _ = placer.place(schematic, recipe)
    shapes = Shapes()
    draw_frame(shapes, snap(count * template.SITE_WIDTH))
    column_x = [template.contact_x(i, count) for i in range(count)]
    used, ports, blocked, active, edges, poly = bands.draw_bands(schematic, placed, count, shapes)
    route = bands.Route(name, used, column_x, ports, blocked, active, edges, poly,
                        metal=[box for box, _ in shapes.on("Metal1")])
    return route, bands.Planner(route, {}, 1)


def test_riser_moves_off_a_taken_column():
    route, planner = planner_for("knot_rdff_1", CELLS)
    keeper = next(p for p in route.ports if p.net == "SlaveOut" and p.kind == "gate")
    assert keeper.reach
    free = planner.riser_column("SlaveOut", keeper, [1, 2], [2, 3], [])
    planner.taken[(2, free)] = "Node3"
    moved = planner.riser_column("SlaveOut", keeper, [1, 2], [2, 3], [])
    assert moved is not None and moved != free
    for column in (keeper.column,) + keeper.reach:
        planner.taken[(1, column)] = "Node3"
    assert planner.riser_column("SlaveOut", keeper, [1, 2], [2, 3], []) is None


def test_link_moves_off_a_taken_column():
    route, planner = planner_for("four_band_chain", CASES)
    columns = {1: [0], 3: [0]}
    first = planner.link_column("inner", 1, 3, columns, [])
    planner.taken[(1, first)] = "A"
    second = planner.link_column("inner", 1, 3, columns, [])
    assert second not in (None, first)
    for column in range(len(route.column_x)):
        planner.taken[(2, column)] = "A"
    assert planner.link_column("inner", 1, 3, columns, []) is None


def test_every_column_taken_names_the_net():
    route, planner = planner_for("four_band_chain", CASES)
    for band in (1, 2):
        for column in range(len(route.column_x)):
            planner.taken[(band, column)] = "other"
    members = [p for p in route.ports if p.net == "inner"]
    assert all(planner.option("inner", members, list(chosen)) is None
               for chosen in ([1], [2], [3], [1, 3], [1, 2, 3]))


def test_one_track_short_names_channel_and_nets(row_of):
    shapes, route = routed("knot_rdff_1", CELLS)
    assert route.tracks
    row_of(template.TRACKS_CHOSEN - 1)
    with pytest.raises(RoutingError) as error:
        routed("knot_rdff_1", CELLS)
    message = str(error.value)
    assert "knot_rdff_1:" in message
    assert error.value.nets
    assert any(net in message for net in error.value.nets)


@pytest.mark.parametrize("gap, found", [(0.175, True), (0.18, False), (0.10, True)])
def test_notch_just_past_the_limit(gap, found):
    boxes = [(0.0, 0.0, 1.0, 0.5), (0.0, 0.5 + gap, 1.0, 1.0)]
    assert bool(router.notches(boxes, 0.18)) == found


def test_bridged_boxes_leave_no_notch():
    neck = [(0.0, 0.0, 0.4, 1.0), (0.135, 1.0, 0.265, 1.2), (0.05, 1.2, 0.35, 1.5)]
    assert router.notches(neck, 0.18) == []
    close = [(0.0, 0.0, 0.4, 1.0), (0.135, 1.0, 0.265, 1.1), (0.05, 1.1, 0.35, 1.5)]
    assert router.notches(close, 0.18)


def test_notch_fails_the_spacing_check():
    shapes = Shapes()
    shapes.add("GatPoly", 0.0, 0.0, 0.3, 0.3, "a")
    shapes.add("GatPoly", 0.0, 0.4, 0.3, 0.7, "a")
    with pytest.raises(RoutingError, match="notch of a"):
        router.check_spacing("cell", shapes)


def test_close_stations_share_one_via():
    route, _ = planner_for("four_band_chain", CASES)
    shapes = Shapes()
    shapes.add("Metal1", 0.0, 0.9, 2.0, 1.0, "other")
    drawing = bands.Drawing(route, shapes)
    drawing.run(1.0, {0.5: "pad", 1.4: "trunk", 1.79: "trunk"}, [(0.5, 1.79)], "n", "channel")
    vias = [box for box, net in shapes.on("Via1") if net == "n"]
    assert len(vias) == 2
    assert shapes.on("Metal2")
    assert any(box[1] <= 1.4 and box[3] >= 1.79 for box, net in shapes.on("Metal1") if net == "n")


def test_close_stations_blocked_in_metal1_fail():
    route, _ = planner_for("four_band_chain", CASES)
    shapes = Shapes()
    shapes.add("Metal1", 0.0, 0.9, 2.0, 1.0, "other")
    shapes.add("Metal1", 0.0, 1.55, 2.0, 1.65, "other")
    drawing = bands.Drawing(route, shapes)
    with pytest.raises(RoutingError, match="net n has stations too close"):
        drawing.run(1.0, {0.5: "pad", 1.4: "trunk", 1.79: "trunk"}, [(0.5, 1.79)], "n", "channel")


def test_band_tracks_carry_what_the_channel_cannot():
    shapes, route = routed("band_crossing", CASES)
    inside = route.band_tracks[1]
    taken = {route.tracks[1][segment.track] for segment in route.segments[1]}
    assert taken & set(inside)
    for net in ("A", "n1", "n2", "n3", "n4", "Y"):
        assert components(shapes, net) == 1, net


def test_without_band_tracks_the_channel_overflows():
    with pytest.raises(RoutingError) as error:
        routed("band_crossing", CASES, band_tracks=False)
    assert error.value.channel == "band_crossing:thick_n-thick_p"
    assert {"n1", "n2", "n3"} <= set(error.value.nets)


def test_band_heights_keep_the_pitch_from_every_track():
    route, _ = planner_for("knot_rdff_1", CELLS)
    heights = {channel: bands.band_heights(route, channel) for channel in range(1, route.channels - 1)}
    assert all(heights.values())
    own = [y for channel in heights for y in bands.own_tracks(route, channel)]
    every = own + [y for found in heights.values() for y in found]
    for index, y in enumerate(every):
        for other in every[index + 1:]:
            assert abs(y - other) >= template.TRUNK_PITCH - 1e-9, (y, other)


def test_band_tracks_only_where_the_bands_leave_room():
    route, _ = planner_for("knot_rdff_1", CELLS)
    found = bands.open_band_tracks(route)

    def columns(channel, y):
        return next(listed for height, listed in found[channel].items() if abs(height - y) < 1e-6)

    # the thin N band is empty under the retention cell, and the narrow keeper
    # leaves room below it in the thin P band where the clock inverter does not
    assert 16 in columns(1, 0.955)
    assert 0 not in columns(1, 0.955)
    assert 16 in columns(3, 7.41)
    assert 0 not in columns(3, 7.41)


def test_tmr_flip_flop_routes_on_band_tracks():
    cell = build("knot_tmrdff_1", CELLS)
    for net in ("D", "CLK", "SLEEP", "SLEEP_B", "SLEEP_D", "Q", "SlaveOutA", "SlaveOutB", "SlaveOutC"):
        assert components(cell.shapes, net) == 1, net
