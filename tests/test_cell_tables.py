import os
import re
import shutil
from pathlib import Path

import pytest

from knot.characterise import specify, tables

ROOT = Path(__file__).parent.parent
PAGES = ROOT / "doc" / "cells"
LIBERTY = ROOT / "lib"
KIT_CASE = ROOT / "tests" / "cases" / "cell_tables" / "kit.lib"


def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, and the kit's libraries are needed"
    return tables.kit_default()


@pytest.fixture
def liberty(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in tables.CORNERS:
        shutil.copy(LIBERTY / f"knot_{corner}.lib", folder)
    return folder


@pytest.fixture
def pages(tmp_path):
    folder = tmp_path / "pages"
    shutil.copytree(PAGES, folder)
    return folder


@pytest.fixture
def kit_case(tmp_path):
    """The case library under the kit's three file names, each at the supply and temperature of its corner."""
    folder = tmp_path / "kit"
    folder.mkdir()
    text = KIT_CASE.read_text()
    for corner, name in tables.KIT_FILES.items():
        ours = tables.read_ours(LIBERTY / f"knot_{corner}.lib")
        changed = text.replace("nom_voltage : 1.2;", f"nom_voltage : {specify.number(ours.voltage)};")
        changed = changed.replace("nom_temperature : 25;", f"nom_temperature : {specify.number(ours.temperature)};")
        (folder / name).write_text(changed)
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, count))


def edit_cell(path, cell, pattern, new):
    """Replaces the first match of pattern inside the named cell's group."""
    text = path.read_text()
    start = text.index(f"cell ({cell})")
    changed, found = re.subn(pattern, new, text[start:], count=1, flags=re.S)
    assert found == 1, pattern
    path.write_text(text[:start] + changed)


def test_committed_pages_equal_their_tables():
    results = tables.generate(PAGES, LIBERTY, kit())
    assert {path.name for path in results} == {f"{name}.rst" for name in tables.PAGES}
    for path, (text, count) in results.items():
        assert count == len(tables.PAGES[path.stem])
        assert path.read_text() == text, f"{path.name} differs, run python -m knot.characterise.tables doc/cells"


def test_rerun_is_stable(pages):
    for path, (text, _) in tables.generate(pages, LIBERTY, kit()).items():
        path.write_text(text)
    for path, (text, _) in tables.generate(pages, LIBERTY, kit()).items():
        assert path.read_text() == text


def test_kit_figures_in_parentheses(liberty, kit_case):
    sources = tables.Sources(liberty, kit_case)
    timing = "\n".join(tables.flip_flop_timing(sources, "knot_rdff_1", tables.KIT_CELL, False))
    pins = "\n".join(tables.flip_flop_pins(sources, "knot_rdff_1", tables.KIT_CELL, False))

    # the case's entries at 0.174 ns and 23.4 fF, and at 18.6 ps, differ from every other entry
    assert "284 (311)" in timing and "307 (322)" in timing
    assert "137, 125 (51, 43)" in timing
    assert "96, 48 (114, 116)" in timing and "-48, 0 (-57, -33)" in timing
    assert "270, 111 (113, 132)" in timing
    assert "9.78 (2.81)" in pins and "5.52 (1.55)" in pins
    assert "532 (650)" in pins
    assert re.search(r"sg13g2_dfrbp_1 awake over knot_rdff_1 in sleep +13\.9 ", pins)


def test_kit_cut_keeps_one_cell():
    cut = tables.kit_text(KIT_CASE.read_text(), tables.KIT_CELL, KIT_CASE.name)
    assert "wire_load" not in cut and "sg13g2_inv_1" not in cut
    assert list(tables.read_kit(KIT_CASE).cells) == [tables.KIT_CELL]


def test_kit_at_another_temperature_fails(liberty, kit_case):
    edit(kit_case / tables.KIT_FILES["ss"], "nom_temperature : 125;", "nom_temperature : 25;")
    sources = tables.Sources(liberty, kit_case)
    with pytest.raises(tables.TableError, match="at 1.08 V and 25 C"):
        tables.flip_flop_timing(sources, "knot_rdff_1", tables.KIT_CELL, False)


def test_kit_without_the_cell_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT_CASE.read_text().replace("cell (sg13g2_dfrbp_1)", "cell (sg13g2_dfrbp_2)"))
    with pytest.raises(tables.TableError, match="0 cells named sg13g2_dfrbp_1"):
        tables.read_kit(path)


def test_kit_not_closed_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT_CASE.read_text().rstrip().removesuffix("}"))
    with pytest.raises(tables.TableError, match="not closed"):
        tables.read_kit(path)


def test_missing_kit_fails(pages, liberty, tmp_path):
    with pytest.raises(OSError):
        tables.generate(pages, liberty, tmp_path / "nokit")
    with pytest.raises(tables.TableError, match="PDK_ROOT"):
        tables.generate(pages, liberty, None)


def test_missing_cell_fails(pages, liberty):
    edit(liberty / "knot_ff.lib", "cell (knot_maj3_1)", "cell (knot_maj3_2)")
    with pytest.raises(tables.TableError, match="knot_ff has no cell knot_maj3_1"):
        tables.generate(pages, liberty, kit())


def test_missing_pin_fails(pages, liberty):
    edit_cell(liberty / "knot_tt.lib", "knot_footer_w8", r"pin \(SLEEP\)", "pin (SLEEP_B)")
    with pytest.raises(tables.TableError, match="knot_footer_w8 has 0 pins SLEEP"):
        tables.generate(pages, liberty, kit())


def test_missing_arc_fails(pages, liberty):
    edit_cell(liberty / "knot_ss.lib", "knot_tmrdff_1", r'related_pin : "SLEEP";(\s*)timing_type : three_state_disable;',
              r'related_pin : "CLK";\1timing_type : three_state_disable;')
    with pytest.raises(tables.TableError, match="three_state_disable from SLEEP to Q: 0 timing groups"):
        tables.generate(pages, liberty, kit())


def test_missing_table_fails(pages, liberty):
    edit_cell(liberty / "knot_tt.lib", "knot_rdff_1", r"\s*rise_transition \(delay_5x5\) \{[^{}]*\}", "")
    with pytest.raises(tables.TableError, match="0 rise_transition tables"):
        tables.generate(pages, liberty, kit())


def test_missing_index_point_fails(pages, liberty):
    edit(liberty / "knot_tt.lib", "0.0186, 0.174, 0.6408", "0.0186, 0.175, 0.6408", count=-1)
    with pytest.raises(tables.TableError, match="no index point at 0.174 on its slew axis"):
        tables.generate(pages, liberty, kit())


def test_missing_leakage_state_fails(pages, liberty):
    edit_cell(liberty / "knot_ff.lib", "knot_rdff_1",
              r'\s*leakage_power \(\) \{\s*when : "!SLEEP&!CLK&D&IQ";[^{}]*\}', "")
    with pytest.raises(tables.TableError, match="has 3 leakage states of the kind asked for, expected 4"):
        tables.generate(pages, liberty, kit())


@pytest.mark.parametrize("old, new, error", [
    ("direction : output;", "direction output;", specify.LibertyError),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1fW";', tables.TableError),
    ("nom_temperature : 25;", "nom_temperature : warm;", tables.TableError),
    ("    area : 50.8032;\n", "    area : 50.8032;\n  }\n", specify.LibertyError),
], ids=["line", "unit", "temperature", "brace"])
def test_garbled_liberty_fails(pages, liberty, old, new, error):
    edit(liberty / "knot_tt.lib", old, new)
    with pytest.raises(error):
        tables.generate(pages, liberty, kit())


def test_missing_liberty_fails(pages, liberty):
    (liberty / "knot_ss.lib").unlink()
    with pytest.raises(FileNotFoundError):
        tables.generate(pages, liberty, kit())


def test_missing_page_fails(pages, liberty):
    (pages / "knot_maj3_1.rst").unlink()
    with pytest.raises(tables.TableError, match="no page"):
        tables.generate(pages, liberty, kit())


@pytest.mark.parametrize("old, new, message", [
    (".. end of the pins table\n", "", "no end marker of its own"),
    (".. begin pins table", ".. begin pin table", "writes no pin table"),
    (".. end of the timing table\n", ".. end of the pins table\n", "no end marker of its own"),
])
def test_broken_markers_fail(pages, liberty, old, new, message):
    edit(pages / "knot_rdff_1.rst", old, new)
    with pytest.raises(tables.TableError, match=message):
        tables.generate(pages, liberty, kit())


def test_page_without_a_table_fails(pages, liberty):
    text = (pages / "knot_footer_w8.rst").read_text()
    start = text.index(".. begin liberty table")
    end = text.index(".. end of the liberty table\n") + len(".. end of the liberty table\n")
    (pages / "knot_footer_w8.rst").write_text(text[:start] + text[end:])
    with pytest.raises(tables.TableError, match="no markers for the liberty table"):
        tables.generate(pages, liberty, kit())


def test_stray_end_marker_fails(pages, liberty):
    edit(pages / "knot_maj3_1.rst", "Ports\n-----\n", "Ports\n-----\n\n.. end of the liberty table\n")
    with pytest.raises(tables.TableError, match="has no beginning"):
        tables.generate(pages, liberty, kit())


def test_check_finds_a_stale_page(pages, capsys):
    assert tables.main(["--check", "--kit", str(kit()), str(pages)]) == 0
    edit(pages / "knot_footer_w8.rst", "11.8", "11.9")
    assert tables.main(["--check", "--kit", str(kit()), str(pages)]) == 1
    assert "knot_footer_w8.rst: the tables differ" in capsys.readouterr().err
    assert "11.9" in (pages / "knot_footer_w8.rst").read_text()


def test_write_then_check(pages, capsys):
    edit(pages / "knot_footer_w8.rst", "11.8", "11.9")
    assert tables.main(["--kit", str(kit()), str(pages)]) == 0
    assert tables.main(["--check", "--kit", str(kit()), str(pages)]) == 0
    assert (pages / "knot_footer_w8.rst").read_text() == (PAGES / "knot_footer_w8.rst").read_text()


def test_no_kit_and_no_pdk_root_fails(pages, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert tables.main(["--check", str(pages)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


@pytest.mark.parametrize("value, text", [
    (9.996, "10.0"), (99.96, "100"), (0.0220627, "0.0221"), (46.915, "46.9"), (2104.18, "2104"), (0.0, "0"),
])
def test_figures(value, text):
    assert tables.figure(value) == text


def test_whole_has_no_negative_zero():
    assert tables.whole(-0.3) == "0"
    assert tables.whole(-47.84) == "-48"


def test_sleep_and_awake_states():
    assert tables.awake("SLEEP&!CLK&D&IQ") and not tables.asleep("SLEEP&!CLK&D&IQ")
    assert tables.asleep("!SLEEP&!CLK&D") and not tables.awake("!SLEEP&!CLK&D")
    assert not tables.awake("SLEEP_B&CLK") and not tables.asleep("!SLEEP_B")
