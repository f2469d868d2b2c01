import sys
from pathlib import Path

import pytest

from conftest import signoff_environment
from knot.bench import setup, spice, waveform
from knot.characterise import specify

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "retention_one_copy.spice").read_text()
TMR = (CASES / "retention_three_copies.spice").read_text()

# rise 0.12, 0.56, 0.84 and 1.77 ns and fall 0.048, -0.056, 0.68 and 0.71 ns, D's slew by row and CLK's by column
LIBERTY = (CASES / "setup_tt.lib").read_text()

NETS = {"memorynode2": ["memorynode2"]}
FAST = setup.Point(0.0186e-9, 0.0186e-9, {"rise": 0.12e-9, "fall": 0.048e-9})
SLOW = setup.Point(2.5074e-9, 2.5074e-9, {"rise": 1.77e-9, "fall": 0.71e-9})


def points_of(text, cell="knot_rdff_1", tmp_path=None):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return setup.setup_points(specify.read_library(path), cell)


# Liberty

def test_points_follow_the_tables_rows_and_columns(tmp_path):
    points = points_of(LIBERTY, tmp_path=tmp_path)
    assert [point.data_slew for point in points] == pytest.approx([0.0186e-9, 0.0186e-9, 2.5074e-9, 2.5074e-9])
    assert [point.clock_slew for point in points] == pytest.approx([0.0186e-9, 2.5074e-9, 0.0186e-9, 2.5074e-9])
    assert [point.setups["rise"] for point in points] == pytest.approx([0.12e-9, 0.56e-9, 0.84e-9, 1.77e-9])
    assert [point.setups["fall"] for point in points] == pytest.approx([0.048e-9, -0.056e-9, 0.68e-9, 0.71e-9])


def test_points_in_a_library_of_picoseconds(tmp_path):
    text = LIBERTY.replace('time_unit : "1ns";', 'time_unit : "1ps";')
    assert points_of(text, tmp_path=tmp_path)[0].setups["rise"] == pytest.approx(0.12e-12)


@pytest.mark.parametrize("text", [
    LIBERTY.replace("cell (knot_rdff_1)", "cell (knot_maj3_1)"),
    LIBERTY.replace("pin (D)", "pin (A)"),
    LIBERTY.replace("timing_type : setup_rising;", "timing_type : setup_falling;"),
    LIBERTY.replace("timing_type : hold_rising;", "timing_type : setup_rising;"),
    LIBERTY.replace('related_pin : "CLK";\n        timing_type : setup', 'related_pin : "SLEEP";\n        timing_type : setup'),
    LIBERTY.replace('"0.048, -0.056", \\\n          "0.68, 0.71"', '"0.048, -0.056"', 1),
    LIBERTY.replace("0.56", "0.5x6"),
    LIBERTY.replace('          index_2 ("0.0186, 2.5074");\n          values ( \\\n          "0.048',
                    '          index_2 ("0.0186, 2.0");\n          values ( \\\n          "0.048'),
    LIBERTY.replace("fall_constraint (constraint_2x2) {\n          index_1", "rise_constraint (constraint_2x2) {\n"
                    "          index_1", 1),
])
def test_points_of_a_wrong_or_garbled_file_fail(text, tmp_path):
    with pytest.raises((spice.SpiceError, specify.LibertyError)):
        points_of(text, tmp_path=tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell", ["knot_rdff_1", "knot_tmrdff_1"])
def test_committed_liberty_files_give_nine_points(corner, cell):
    points = setup.setup_points(specify.read_library(ROOT / "lib" / f"knot_{corner}.lib"), cell)
    assert len(points) == 9
    for point in points:
        setup.check_timing(point)


# the waves

@pytest.mark.parametrize("point", [FAST, SLOW])
def test_edges_lie_where_the_case_puts_them(point):
    at = setup.edges(point)
    times, levels = zip(*setup.clock_points(point, VDD))
    earlier = waveform.crossing(times, levels, VDD / 2, "rise")
    tested = waveform.crossing(times, levels, VDD / 2, "rise", after=earlier + 1e-9)
    assert earlier == pytest.approx(at["earlier"], abs=1e-15)
    assert tested - earlier == pytest.approx(12e-9, abs=1e-15)
    assert waveform.crossing(times, levels, VDD / 2, "fall") - earlier == pytest.approx(5e-9, abs=1e-15)
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert max(levels) == VDD
    for direction, sense in (("rise", "rise"), ("fall", "fall")):
        data_times, data_levels = zip(*setup.data_points(point, direction, VDD))
        moved = waveform.crossing(data_times, data_levels, VDD / 2, sense)
        assert tested - moved == pytest.approx(point.setups[direction], abs=1e-15)
    assert setup.stop_time(point) > at["tested_fall"] + setup.ramp_of(point.clock_slew) / 2


def test_data_starts_at_the_old_value_and_ends_at_the_new():
    assert setup.data_points(FAST, "rise", VDD)[0][1] == 0 and setup.data_points(FAST, "rise", VDD)[-1][1] == VDD
    assert setup.data_points(FAST, "fall", VDD)[0][1] == VDD and setup.data_points(FAST, "fall", VDD)[-1][1] == 0


def test_timing_just_past_the_earlier_fall_fails():
    # at the slowest slews the earlier fall ends at 0.5 + 2.0895 + 5 + 2.0895 = 9.679 ns and the tested edge
    # lies at 14.5895 ns, so D's 50 % point may lie at most 14.5895 - 9.679 - 2.0895 = 2.821 ns before it
    ramp = setup.ramp_of(2.5074e-9)
    limit = setup.TIMES["period"] - setup.TIMES["earlier_high"] - ramp
    inside = setup.Point(2.5074e-9, 2.5074e-9, {"rise": limit - 1e-12, "fall": 0.0})
    past = setup.Point(2.5074e-9, 2.5074e-9, {"rise": 0.0, "fall": limit + 1e-12})
    setup.check_timing(inside)
    with pytest.raises(spice.SpiceError):
        setup.check_timing(past)


def test_a_clock_pulse_just_short_of_its_ramp_fails():
    # the slowest ramp is 2.5074 / 0.6 = 4.179 ns, so a high time of 4.178 ns would not reach VDD
    ramp = setup.ramp_of(2.5074e-9)
    for name in ("earlier_high", "tested_high"):
        setup.check_timing(SLOW, {**setup.TIMES, name: ramp})
        with pytest.raises(spice.SpiceError):
            setup.check_timing(SLOW, {**setup.TIMES, name: ramp - 1e-12})


def test_deck_writes_both_instances_from_the_new_value():
    nets = {name: [f"{name}a", f"{name}b", f"{name}c"] for name in ("memorynode2", "memorynode1", "slaveout", "node3")}
    text = setup.deck("knot_tmrdff_1", FAST, VDD, "S1 VGND VSS SLEEP 0 switch", nets)
    assert "Xrise d_rise clk sleep q_rise vdd vss vgnd knot_tmrdff_1" in text
    assert "Xfall d_fall clk sleep q_fall vdd vss vgnd knot_tmrdff_1" in text
    assert "VSLEEP sleep 0 1.2" in text and "S1 VGND VSS SLEEP 0 switch" in text
    rise = next(line for line in text.splitlines() if line.startswith(".ic") and "v(q_rise)" in line)
    assert "v(q_rise)=1.2" in rise and "v(xrise.memorynode2b)=1.2" in rise and "v(xrise.node3c)=0" in rise
    fall = next(line for line in text.splitlines() if line.startswith(".ic") and "v(q_fall)" in line)
    assert "v(q_fall)=0" in fall and "v(xfall.memorynode1a)=1.2" in fall
    assert f"tran 100p {setup.stop_time(FAST):.6e} 0 1n" in text
    assert not any(line.lower().startswith("c") for line in text.splitlines())


# judging one run

def run(point, ends, before=None, stop=None, nets=("memorynode2",)):
    """A made-up run: each direction at its old value until D moves, then Q and MemoryNode2 at the given ends."""
    stop = setup.stop_time(point) if stop is None else stop
    moves = min(setup.edges(point)["data"].values()) - setup.ramp_of(point.data_slew) / 2
    out = {"time": [0.0, moves + 1e-12, stop], "v(clk)": [0.0, 0.0, VDD]}
    for direction, old in setup.DIRECTIONS.items():
        start = old * VDD if before is None else before
        out[f"v(d_{direction})"] = [old * VDD, old * VDD, (1 - old) * VDD]
        q_end, node_end = ends[direction]
        out[f"v(q_{direction})"] = [start, start, q_end]
        for net in nets:
            out[f"v(x{direction}.{net})"] = [start, start, node_end]
    return out


def test_judge_captured_and_lost():
    captured = setup.judge(run(FAST, {"rise": (VDD, VDD), "fall": (0, 0)}), FAST, NETS, VDD)
    assert captured == pytest.approx({"rise": 0, "fall": 0})
    lost = setup.judge(run(FAST, {"rise": (0, 0), "fall": (VDD, VDD)}), FAST, NETS, VDD)
    assert lost == pytest.approx({"rise": 100, "fall": 100})


def test_judge_takes_the_farther_of_q_and_memorynode2():
    # MemoryNode2 is the farther when D rises and Q when it falls
    errors = setup.judge(run(FAST, {"rise": (0.9 * VDD, 0.6 * VDD), "fall": (0.3 * VDD, 0.06 * VDD)}), FAST, NETS, VDD)
    assert errors == pytest.approx({"rise": 40, "fall": 30})


def test_judge_every_copy():
    nets = {"memorynode2": ["memorynode2a", "memorynode2b", "memorynode2c"]}
    table = run(FAST, {"rise": (VDD, VDD), "fall": (0, 0)}, nets=nets["memorynode2"])
    table["v(xfall.memorynode2b)"][-1] = 0.6
    assert setup.judge(table, FAST, nets, VDD) == pytest.approx({"rise": 0, "fall": 50})


def test_judge_just_past_the_band_of_the_start():
    ends = {"rise": (VDD, VDD), "fall": (0, 0)}
    setup.judge(run(FAST, ends, before=None), FAST, NETS, VDD)
    table = run(FAST, ends)
    table["v(q_rise)"][:2] = [0.1 * VDD - 1e-4] * 2
    setup.judge(table, FAST, NETS, VDD)
    table["v(q_rise)"][:2] = [0.1 * VDD + 1e-4] * 2
    with pytest.raises(spice.SpiceError):
        setup.judge(table, FAST, NETS, VDD)


def test_judge_of_a_short_run_fails():
    with pytest.raises(spice.SpiceError):
        setup.judge(run(FAST, {"rise": (VDD, VDD), "fall": (0, 0)}, stop=setup.stop_time(FAST) - 1e-9),
                    FAST, NETS, VDD)


def test_worst_in_both_orders():
    first = (FAST, {"rise": 0.5, "fall": 80.0})
    second = (SLOW, {"rise": 60.0, "fall": 0.1})
    for results in ([first, second], [second, first]):
        picked = setup.worst(results)
        assert picked["rise"] == (60.0, SLOW)
        assert picked["fall"] == (80.0, FAST)
    with pytest.raises(spice.SpiceError):
        setup.worst([])


CORNERS = """
[[corner]]
name = "tt"
vdd = 1.20
temp = 25
"""


def test_only_the_corners_own_point():
    assert setup.own_corner(CORNERS, "tt", 1.2, 25, "") == "tt"
    for vdd, temp, models in ((1.08, 25, ""), (1.2, -40, ""), (1.2, 25, "sf")):
        with pytest.raises(spice.SpiceError):
            setup.own_corner(CORNERS, "tt", vdd, temp, models)
    with pytest.raises(spice.SpiceError):
        setup.own_corner(CORNERS, "ss", 1.08, 125, "")


# runs through a stand-in ngspice

FAKE = """
import re, sys
deck = open(sys.argv[-1]).read()
data_slew = float(re.search(r"D slew (\\S+) ns", deck).group(1))
stop = float(re.search(r"^tran \\S+ (\\S+)", deck, re.M).group(1))
vdd = float(re.search(r"^VDD vdd 0 (\\S+)", deck, re.M).group(1))
names = re.search(r"^wrdata waves.txt (.*)$", deck, re.M).group(1).split()
rows = []
for time in (0.0, 0.9 * stop, stop):
    row = [time]
    for name in names:
        direction = "rise" if "rise" in name else "fall"
        old = vdd if direction == "fall" else 0.0
        if name == "v(clk)":
            row.append(0.0)
        elif time == stop and (direction, data_slew) not in LOST:
            row.append(vdd - old)
        else:
            row.append(old)
    rows.append(row)
with open("waves.txt", "w") as out:
    out.write("time " + " ".join(names) + "\\n")
    for row in rows:
        out.write(" ".join(f"{value:.6e}" for value in row) + "\\n")
"""


def bench_environment(monkeypatch, tmp_path, vdd=VDD, temp=25):
    signoff_environment(monkeypatch, tmp_path, "* tt\n.temp 25\n", NETLIST, dir=tmp_path / "runs", vdd=vdd,
                        corner="tt", temp=temp, models=None)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(setup, "LIBERTY", str(CASES / "setup_{corner}.lib"))
    monkeypatch.setattr("sys.argv", ["setup.py", "knot_rdff_1"])


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_main_prints_the_worst_of_each_direction(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice("LOST = {('fall', 2.507)}\n" + FAKE, sys.executable)
    assert setup.main() == 0
    assert printed(capsys) == {"rise_error_pct": 0, "fall_error_pct": 100}
    assert len(list((tmp_path / "runs").iterdir())) == 4


def test_main_with_every_point_captured(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice("LOST = set()\n" + FAKE, sys.executable)
    assert setup.main() == 0
    assert printed(capsys) == {"rise_error_pct": 0, "fall_error_pct": 0}


def test_main_away_from_the_corner_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path, vdd=1.08)
    fake_ngspice("LOST = set()\n" + FAKE, sys.executable)
    assert setup.main() == 1
    assert "error_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "exit 0\n",
    "echo 'Error: unknown subckt: xrise'\n",
    "printf 'time v(clk)\\n0 0\\n' > waves.txt\n",
])
def test_main_fails_on_a_failed_or_garbled_run(tmp_path, monkeypatch, capsys, fake_ngspice, script):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice(script)
    assert setup.main() == 1
    assert "error_pct" not in capsys.readouterr().out


def test_main_without_a_cell_or_signoff_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["setup.py"])
    assert setup.main() == 2
    monkeypatch.setattr("sys.argv", ["setup.py", "knot_rdff_1"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert setup.main() == 2


def test_main_with_a_missing_liberty_file_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(setup, "LIBERTY", str(tmp_path / "none_{corner}.lib"))
    fake_ngspice("LOST = set()\n" + FAKE, sys.executable)
    assert setup.main() == 1
