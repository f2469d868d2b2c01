import re
import shutil
import subprocess
from pathlib import Path

import pytest

from knot.characterise import specify
from knot.layout.cell import model_directions

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "specify" / "small.lib"


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for path in (CASES / "specify").glob("*.v"):
        shutil.copy(path, folder)
    return folder


def block(text):
    return re.search(r"\bspecify\n(.*?)\n\s*endspecify", text, re.S)[1]


def statements(out, name):
    return [line.strip() for line in block((out / f"{name}.v").read_text()).splitlines()]


def garbled(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_small_library(models, tmp_path):
    out = tmp_path / "out"
    counts = specify.generate(SMALL, models, out)
    assert counts == {"knot_case_and2.v": 2, "knot_case_dff.v": 8}
    assert statements(out, "knot_case_dff") == [
        "(posedge CLK => (Q +: D)) = (0.42, 0.45);",
        "(SLEEP => Q) = (3.2, 3.5, 0.22, 3.2, 0.25, 3.5);",
        "$setuphold(posedge CLK, posedge D, 0.052, -0.032);",
        "$setuphold(posedge CLK, negedge D, 0.082, 0.022);",
        "$recovery(posedge SLEEP, posedge CLK, 5.2);",
        "// knot_case gives -0.22 ns, clamped to 0 since $removal takes no negative limit",
        "$removal(negedge SLEEP, negedge CLK, 0);",
        "$width(posedge CLK, 0.16);",
        "$width(negedge CLK, 0.26);",
    ]
    text = (out / "knot_case_dff.v").read_text()
    assert "(CLK => Q) = (9, 9);" not in text
    assert "0.174 ns" in text and "0.0234 pF" in text


# The chosen point (0.17 ns, 0.025 pF) is the middle of a 3 by 3 table whose
# entries all differ, so a neighbouring row or column would show.
def test_point_between_other_values(models, tmp_path):
    specify.generate(SMALL, models, tmp_path / "out")
    assert "if (B) (A => X) = (0.22, 0.52);" in statements(tmp_path / "out", "knot_case_and2")


# B's tables end at 0.022 pF, just short of 0.0234 pF. The edge entry is taken,
# which keeps the delay inside the tables' range.
def test_load_just_past_the_table(models, tmp_path):
    specify.generate(SMALL, models, tmp_path / "out")
    assert "(B => X) = (0.203, 0.503);" in statements(tmp_path / "out", "knot_case_and2")


def test_lone_negative_hold_is_clamped(models, tmp_path):
    path = garbled(tmp_path, "timing_type : setup_rising;", "timing_type : setup_falling;")
    specify.generate(path, models, tmp_path / "out")
    found = statements(tmp_path / "out", "knot_case_dff")
    assert "$setup(posedge D, negedge CLK, 0.052);" in found
    assert "$hold(posedge CLK, posedge D, 0);" in found
    assert "$hold(posedge CLK, negedge D, 0.022);" in found
    clamp = found.index("$hold(posedge CLK, posedge D, 0);")
    assert found[clamp - 1] == "// knot_case gives -0.032 ns, clamped to 0 since $hold takes no negative limit"


def test_rerun_is_stable(models, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    specify.generate(SMALL, models, first)
    specify.generate(SMALL, first, second)
    for path in first.glob("*.v"):
        assert (second / path.name).read_text() == path.read_text()


@pytest.mark.parametrize("old, new, message", [
    ("  pin (VGND) {", "  bundle (VGND) {", "unknown group bundle"),
    ("direction : output;", "direction output;", "cannot parse"),
    ('"0.21, 0.22, 0.23", \\', '"0.21, 0.22", \\', "rows of 3, 2, 3 values for an index of 3 by 3"),
    ("delay_model : table_lookup;\n", "delay_model : table_lookup;\n}\n", "closes no group"),
    ("capacitive_load_unit (1, pf);", "", "capacitive_load_unit"),
    ("cell_rise (delay_3x3)", "cell_rise (delay_9x9)", "unknown template"),
    ('"0.11, 0.12, 0.13", \\', '"0.11, 0.12, x", \\', "not a list of numbers"),
], ids=["group", "line", "size", "brace", "unit", "template", "number"])
def test_garbled_library_fails(models, tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(specify.LibertyError, match=message):
        specify.generate(path, models, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_index_fails(models, tmp_path):
    text = SMALL.read_text().replace('index_1 ("0.02, 0.17, 0.65");\n', "")
    path = tmp_path / "noindex.lib"
    path.write_text(text)
    with pytest.raises(specify.LibertyError, match="has no index_1"):
        specify.generate(path, models, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_library_fails(models, tmp_path, capsys):
    assert specify.main([str(tmp_path / "none.lib"), str(models), str(tmp_path / "out")]) == 1
    assert "none.lib" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_model_without_markers_fails(models, tmp_path):
    path = models / "knot_case_and2.v"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if specify.END not in line))
    with pytest.raises(specify.ModelError, match="markers"):
        specify.generate(SMALL, models, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_cell_without_model_fails(models, tmp_path):
    (models / "knot_case_dff.v").unlink()
    with pytest.raises(specify.ModelError, match="no model for knot_case_dff"):
        specify.generate(SMALL, models, tmp_path / "out")


def test_condition_on_undeclared_net_fails(models, tmp_path):
    path = garbled(tmp_path, 'when : "B";', 'when : "B&IQ";')
    with pytest.raises(specify.ModelError, match="declares no IQ"):
        specify.generate(path, models, tmp_path / "out")


@pytest.mark.parametrize("condition, verilog", [
    ("B", "B"),
    ("!A&B", "!A & B"),
    ("A'+B", "!A | B"),
    ("A B", "A & B"),
    ("!(A|B)", "!(A | B)"),
    ("(A^B)'", "!(A ^ B)"),
])
def test_condition_in_verilog(condition, verilog):
    assert specify.expression(condition, {"A": "input", "B": "input"}, "test") == verilog


def test_committed_models_match_the_library(tmp_path):
    specify.generate(ROOT / "lib" / "knot_tt.lib", ROOT / "verilog", tmp_path)
    for path in tmp_path.glob("*.v"):
        assert path.read_text() == (ROOT / "verilog" / path.name).read_text(), f"make verilog has not been run for {path.name}"


def test_model_directions():
    found = model_directions(ROOT / "verilog" / "knot_rdff_1.v")
    assert found == {"D": "INPUT", "CLK": "INPUT", "SLEEP": "INPUT", "Q": "OUTPUT TRISTATE",
                     "VGND": "INOUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert model_directions(ROOT / "verilog" / "knot_maj3_1.v")["X"] == "OUTPUT"
    assert model_directions(ROOT / "verilog" / "knot_tap_1.v") == {"VDD": "INOUT", "VSS": "INOUT"}


def yosys(script):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH, and only yosys can say whether it reads the block")
    return subprocess.run(["yosys", "-p", "; ".join(script)], capture_output=True, text=True)


def test_yosys_missing_from_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="yosys is not on PATH"):
        yosys(["help"])


@pytest.mark.parametrize("defines", [[], ["-D", "USE_POWER_PINS"]], ids=["signal", "power"])
def test_block_netlist_reads_in_yosys(defines):
    read = " ".join(["read_verilog", *defines])
    script = [f"{read} {path}" for path in sorted((ROOT / "verilog").glob("*.v"))]
    script += [f"{read} {CASES / 'domain_block.v'}", "hierarchy -check -top knot_case_domain"]
    result = yosys(script)
    log = result.stdout + result.stderr
    complaints = [line for line in log.splitlines() if re.search(r"warning|error", line, re.I)]
    assert result.returncode == 0 and not complaints, "\n".join(complaints) or log[-2000:]
