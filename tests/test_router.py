from pathlib import Path

import pytest

from knot.layout import placer, router
from knot.layout.primitives import Shapes
from knot.layout.router import RoutingError, Terminal

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
COLUMN_X = [0.24 + 0.48 * i for i in range(10)]


def overlapping(count):
    """Nets that all overlap along the channel and share no column."""
    terminals = []
    for index in range(count):
        net = "abcdefgh"[index]
        terminals.append(Terminal(index, "top", net))
        terminals.append(Terminal(index + count, "bottom", net))
    return terminals


def tracks_of(segments):
    return {segment.net: segment.track for segment in segments}


def test_exact_fit():
    segments = router.assign("ch", overlapping(3), COLUMN_X, 3)
    assert sorted(tracks_of(segments).values()) == [0, 1, 2]


def test_one_track_short():
    with pytest.raises(RoutingError) as error:
        router.assign("cell:thin_n-thin_p", overlapping(3), COLUMN_X, 2)
    message = str(error.value)
    assert "cell:thin_n-thin_p" in message
    assert "nets c " in message


def test_cycle():
    terminals = [
        Terminal(0, "top", "a"), Terminal(1, "bottom", "a"),
        Terminal(0, "bottom", "b"), Terminal(1, "top", "b"),
    ]
    with pytest.raises(RoutingError) as error:
        router.assign("loop", terminals, COLUMN_X, 6)
    message = str(error.value)
    assert "channel loop" in message
    assert "cycle" in message
    assert "a" in message.split("nets")[1] and "b" in message.split("nets")[1]


# The lower net starts further left, so left-edge order alone would put it on
# the highest track; only the constraint at column 1 keeps it below.
@pytest.mark.parametrize("upper, lower", [("a", "z"), ("z", "a")])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("separation", [1, 2])
def test_vertical_constraint(upper, lower, reverse, separation):
    terminals = [
        Terminal(1, "top", upper), Terminal(3, "top", upper),
        Terminal(0, "bottom", lower), Terminal(1, "bottom", lower),
    ]
    if reverse:
        terminals.reverse()
    tracks = tracks_of(router.assign("ch", terminals, COLUMN_X, 4, separation))
    assert tracks[upper] < tracks[lower]
    assert tracks[lower] - tracks[upper] >= separation


def test_constraint_wins_over_names_and_lengths():
    terminals = [
        Terminal(0, "bottom", "long"), Terminal(6, "bottom", "long"),
        Terminal(6, "top", "short"), Terminal(7, "top", "short"),
    ]
    tracks = tracks_of(router.assign("ch", terminals, COLUMN_X, 2))
    assert tracks == {"short": 0, "long": 1}


def test_one_column_net_passes_without_a_track():
    terminals = [
        Terminal(3, "bottom", "through"), Terminal(3, "top", "through"),
        Terminal(1, "bottom", "gate", "gate"), Terminal(1, "top", "gate", "gate"),
    ]
    assert tracks_of(router.assign("ch", terminals, COLUMN_X, 1)) == {"gate": 0}
    kept = router.assign("ch", terminals, COLUMN_X, 2, keep=("through",))
    assert sorted(tracks_of(kept)) == ["gate", "through"]


@pytest.mark.parametrize("side", ["left", "Top", ""])
def test_bad_side(side):
    terminals = [Terminal(0, side, "a"), Terminal(2, "bottom", "a")]
    with pytest.raises(RoutingError, match="side"):
        router.assign("ch", terminals, COLUMN_X, 3)


def test_terminal_off_cell():
    with pytest.raises(RoutingError, match="off the cell"):
        router.assign("ch", [Terminal(len(COLUMN_X), "top", "a")], COLUMN_X, 3)


def test_spacing_limit():
    shapes = Shapes()
    shapes.add("Metal1", 0.0, 0.0, 0.2, 1.0, "a")
    shapes.add("Metal1", 0.38, 0.0, 0.6, 1.0, "b")
    router.check_spacing("ok", shapes)

    shapes.add("Metal1", 0.775, 0.0, 1.0, 1.0, "c")
    with pytest.raises(RoutingError, match="Metal1 of b"):
        router.check_spacing("close", shapes)


def test_missing_recipe():
    with pytest.raises(FileNotFoundError):
        placer.read_recipe(CASES / "recipe_absent.py")


def test_malformed_recipe():
    with pytest.raises(ValueError, match="does not load"):
        placer.read_recipe(CASES / "recipe_malformed.py")


def test_recipe_names_unknown_device():
    schematic = placer.read_schematic(CELLS / "knot_maj3_1.spice", "knot_maj3_1")
    recipe = placer.read_recipe(CASES / "recipe_unknown_device.py")
    with pytest.raises(ValueError, match="XN9"):
        placer.place(schematic, recipe)
