from pathlib import Path

import pytest

from knot.layout import placer, template, tech
from knot.layout.primitives import Column, Shapes, device
from knot.layout.tech import DEVICES, RULES

CASES = Path(__file__).parent / "cases"


def column(kind, w=1.0, l=0.45, fingers=1):
    gates = [0.72 + 0.96 * i for i in range(fingers)]
    diffusion = [(0.24 + 0.96 * i, "S" if i % 2 == 0 else "D", True) for i in range(fingers + 1)]
    return Column("M1", kind, "G", w, l, gates, diffusion, 2.16)


def encloses(outer, inner, margin):
    return (inner[0] - outer[0] >= margin - 1e-9 and inner[1] - outer[1] >= margin - 1e-9
            and outer[2] - inner[2] >= margin - 1e-9 and outer[3] - inner[3] >= margin - 1e-9)


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


@pytest.mark.parametrize("fingers", [1, 3])
def test_thick_oxide_encloses(fingers):
    shapes = device(column("sg13_hv_nmos", fingers=fingers))
    oxide = [box for box, _ in shapes.on("ThickGateOx")]
    assert len(oxide) == 1
    for active, _ in shapes.on("Activ"):
        assert encloses(oxide[0], active, RULES["TGO.a"])
        for gate, _ in shapes.on("GatPoly"):
            assert encloses(oxide[0], overlap(gate, active), RULES["TGO.c"])


def test_enclosure_check_catches_shortfall():
    active = (0.0, 0.0, 1.0, 1.0)
    assert encloses((-0.27, -0.27, 1.27, 1.27), active, RULES["TGO.a"])
    assert not encloses((-0.265, -0.27, 1.27, 1.27), active, RULES["TGO.a"])


@pytest.mark.parametrize("kind", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_thin_has_no_thick_oxide(kind):
    shapes = device(column(kind, l=0.13))
    assert shapes.on("ThickGateOx") == []


def test_unknown_kind():
    with pytest.raises(ValueError, match="nokit"):
        tech.device("nokit")
    with pytest.raises(ValueError, match="nokit"):
        device(column("nokit"))
    with pytest.raises(ValueError, match="nokit"):
        placer.read_schematic(CASES / "schematic_nokit.spice")


@pytest.mark.parametrize("kind", sorted(DEVICES))
def test_least_length(kind):
    least = DEVICES[kind]["min_l"]
    device(column(kind, l=least))
    with pytest.raises(ValueError, match="least length"):
        device(column(kind, l=round(least - tech.GRID, 3)))


def test_diffusion_count():
    broken = column("sg13_lv_nmos", l=0.13)
    broken.diffusion = broken.diffusion[:1]
    with pytest.raises(ValueError, match="diffusion columns"):
        device(broken)


def test_empty_shape():
    with pytest.raises(ValueError, match="empty Metal1"):
        Shapes().add("Metal1", 0.0, 0.0, 0.002, 1.0)


def test_band_rules():
    template.check_band_rules()


@pytest.fixture
def restore_row():
    yield
    template.set_tracks(template.TRACKS_CHOSEN)


@pytest.mark.parametrize("tracks", [18, 19, 20, 21, 22])
def test_band_rules_at_every_height(restore_row, tracks):
    template.set_tracks(tracks)
    template.check_band_rules()
    assert template.HEIGHT == pytest.approx(0.42 * tracks)
    assert sum(template.CHANNEL_GROWTH.values()) == pytest.approx(0.42 * (tracks - 18))


def test_growth_order(restore_row):
    template.set_tracks(21)
    assert template.CHANNEL_GROWTH == {"A": pytest.approx(0.84), "middle": 0.0, "B": pytest.approx(0.42)}
    assert template.BANDS["thick_n"]["bottom"] == pytest.approx(3.00)
    assert template.BANDS["thin_p"]["top"] == pytest.approx(8.36)


def test_row_below_the_least_height_fails(restore_row):
    with pytest.raises(ValueError, match="at least 18 tracks"):
        template.set_tracks(17)


def test_band_rule_just_broken(restore_row, monkeypatch):
    monkeypatch.setattr(template, "NWELL_BOTTOM", template.NWELL_BOTTOM - 0.005)
    with pytest.raises(ValueError, match="NW.d1"):
        template.check_band_rules()
