import sys
from pathlib import Path

import pytest

from conftest import signoff_environment
from knot.bench import min_pulse, spice, waveform

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]
RAMP = min_pulse.RAMP

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "retention_one_copy.spice").read_text()
TMR = (CASES / "retention_three_copies.spice").read_text()

# the min_pulse_width of knot_rdff_1 at the slowest slew is 0.965469 ns in the tt case and 1.308512 ns in ss
LIBERTY = (CASES / "min_pulse_tt.lib").read_text()


# the index of the pulse table, and not of the setup table
PULSE_INDEX = '"0.0186, 0.6408, 2.5074");\n          values ( \\'


# the pulse

@pytest.mark.parametrize("width", [0.0, 0.3e-9, RAMP - 1e-12, RAMP, RAMP + 1e-12, 3e-9 + RAMP])
def test_pulse_has_its_width_between_50_percent_points(width):
    times, levels = zip(*min_pulse.pulse_points(1e-9, width, RAMP, VDD))
    rises = waveform.crossing(times, levels, VDD / 2, "rise") if width > 0 else 1e-9 + RAMP / 2
    assert rises == pytest.approx(1e-9 + RAMP / 2, abs=1e-15)
    if width > 0:
        falls = waveform.crossing(times, levels, VDD / 2, "fall")
        assert falls - rises == pytest.approx(width, abs=1e-15)
    assert levels[0] == levels[-1] == 0.0
    assert times[-1] == pytest.approx(1e-9 + RAMP + width)


def test_narrow_pulse_is_a_triangle_with_the_ramp_slope():
    points = min_pulse.pulse_points(0, 1e-9, RAMP, VDD)
    assert len(points) == 3
    (start, _), (top_at, top), (end, _) = points
    assert top / (top_at - start) == pytest.approx(VDD / RAMP)
    assert top / (end - top_at) == pytest.approx(VDD / RAMP)
    assert top < VDD
    assert min_pulse.pulse_points(0, 0.0, RAMP, VDD)[1][1] == pytest.approx(VDD / 2)
    assert max(level for _, level in min_pulse.pulse_points(0, RAMP, RAMP, VDD)) == VDD


# judging one run

def table(end_q, end_node, stop, nets=("memorynode2",), before=None):
    """A made-up run of both instances, each at the complement of its data before the pulse.

    The ends are given for data 1 and mirrored about VDD / 2 for data 0."""
    times = [0.0, min_pulse.TIMES["pulse_start"], stop]
    out = {"time": times, "v(clk)": [0.0, 0.0, 0.0]}
    for data in min_pulse.DATA:
        old = (1 - data) * VDD
        start = old if before is None else before
        mirror = (lambda level: level) if data == 1 else (lambda level: VDD - level)
        out[f"v(q{data})"] = [old, old, mirror(end_q)]
        for net in nets:
            out[f"v(xwrite{data}.{net})"] = [start, start, mirror(end_node)]
    return out


STOP = min_pulse.stop_time(1e-9)
NETS = {"memorynode2": ["memorynode2"]}


def test_judge_written_and_lost():
    written = min_pulse.judge(table(VDD, VDD, STOP), NETS, VDD, STOP)
    assert written == {0: True, 1: True}
    lost = min_pulse.judge(table(0, 0, STOP), NETS, VDD, STOP)
    assert lost == {0: False, 1: False}


def test_judge_just_past_the_band():
    inside = min_pulse.judge(table(0.9 * VDD + 0.001, 0.9 * VDD + 0.001, STOP), NETS, VDD, STOP)
    outside = min_pulse.judge(table(0.9 * VDD - 0.001, VDD, STOP), NETS, VDD, STOP)
    assert inside == {0: True, 1: True}
    assert outside == {0: False, 1: False}


def test_judge_needs_memorynode2_as_well_as_q():
    # a pulse just short of the minimum can leave Q at the new value while the retention cell keeps the old
    split = min_pulse.judge(table(VDD, 0.08, STOP), NETS, VDD, STOP)
    assert split == {0: False, 1: False}


def test_judge_every_copy():
    nets = {"memorynode2": ["memorynode2a", "memorynode2b", "memorynode2c"]}
    run = table(VDD, VDD, STOP, nets=nets["memorynode2"])
    assert min_pulse.judge(run, nets, VDD, STOP) == {0: True, 1: True}
    run["v(xwrite1.memorynode2b)"][-1] = 0.5
    assert min_pulse.judge(run, nets, VDD, STOP) == {0: True, 1: False}


def test_judge_of_a_wrong_start_or_a_short_run_fails():
    with pytest.raises(spice.SpiceError):
        min_pulse.judge(table(VDD, VDD, STOP, before=0.6), NETS, VDD, STOP)
    with pytest.raises(spice.SpiceError):
        min_pulse.judge(table(VDD, VDD, STOP - 1e-9), NETS, VDD, STOP)


# the search

def search(thresholds, **limits):
    tried = []

    def trial(width):
        tried.append(width)
        return {data: width >= threshold for data, threshold in thresholds.items()}

    return min_pulse.least_passing(trial, **limits), tried


def test_search_brackets_from_above_with_a_fixed_count():
    (width, limiting), tried = search({0: 0.4e-9, 1: 0.9e-9})
    steps, highest = min_pulse.SEARCH["steps"], min_pulse.SEARCH["highest"]
    assert len(tried) == steps + 1
    assert tried[0] == highest
    assert 0.9e-9 <= width <= 0.9e-9 + highest / 2 ** steps
    assert limiting == [1]


def test_search_takes_the_worse_data_value_in_both_orders():
    for thresholds, worse in (({0: 0.4e-9, 1: 0.9e-9}, 1), ({0: 0.9e-9, 1: 0.4e-9}, 0)):
        (width, limiting), _ = search(thresholds)
        assert 0.9e-9 <= width < 0.95e-9
        assert limiting == [worse]


def test_search_just_past_each_end():
    highest, steps = min_pulse.SEARCH["highest"], min_pulse.SEARCH["steps"]
    (width, limiting), tried = search({0: 0.0, 1: highest + 1e-15})
    assert width is None and limiting == [1] and len(tried) == 1
    (width, _), tried = search({0: 0.0, 1: highest})
    assert width == highest and len(tried) == steps + 1
    (width, limiting), _ = search({0: 0.0, 1: 0.0})
    assert width == pytest.approx(highest / 2 ** steps) and limiting == []


def test_search_finds_the_characterisers_width_and_not_a_step_above():
    # The characteriser bisects 0 to 2 + 2.5074 / 0.6 = 6.179 ns in 128 steps of 48.273 ps, so a cell that
    # writes from 0.71 ns gets 15 steps, 0.7241016 ns, written as 0.724102 in the Liberty file. The bench's
    # steps are half as long, and 30 of them land on the same width, with a margin of 0 against it.
    (width, _), _ = search({0: 0.3e-9, 1: 0.71e-9})
    assert width == pytest.approx(0.7241016e-9, abs=1e-16)
    assert min_pulse.figures(width, 0.724102e-9)["margin_ns"] == 0


# Liberty

def test_liberty_width_at_an_index_point_and_between():
    assert min_pulse.liberty_width(LIBERTY, "knot_rdff_1") == pytest.approx(0.965469e-9)
    middle = min_pulse.liberty_width(LIBERTY, "knot_rdff_1", slew=(0.6408e-9 + 2.5074e-9) / 2)
    assert middle == pytest.approx((0.599219e-9 + 0.965469e-9) / 2)


@pytest.mark.parametrize("text", [
    LIBERTY.replace("knot_rdff_1", "knot_maj3_1"),
    LIBERTY.replace("pin (CLK)", "pin (CLKB)"),
    LIBERTY.replace("timing_type : min_pulse_width;", "timing_type : minimum_period;"),
    LIBERTY.replace("0.965469", "0.96x5469"),
    LIBERTY.replace('"0.238008, 0.599219, 0.965469"', '"0.238008, 0.599219"'),
    LIBERTY.replace(PULSE_INDEX, '"0.0186, 0.6408, 2.0");\n          values ( \\'),
    LIBERTY.replace(PULSE_INDEX, '"0.0186, 2.6408, 2.5074");\n          values ( \\'),
    LIBERTY[:LIBERTY.index("fall_constraint")],
])
def test_liberty_width_of_a_wrong_or_garbled_file_fails(text):
    with pytest.raises(spice.SpiceError):
        min_pulse.liberty_width(text, "knot_rdff_1")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_liberty_files_give_the_width(corner):
    text = (ROOT / "lib" / f"knot_{corner}.lib").read_text()
    assert 0 < min_pulse.liberty_width(text, "knot_rdff_1") < min_pulse.SEARCH["highest"]


CORNERS = """
[[corner]]
name = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "ss"
vdd = 1.08
temp = 125
"""


def test_reference_is_the_corner_itself_only_at_its_own_point():
    assert min_pulse.reference_corner(CORNERS, "tt", 1.2, 25, "") == "tt"
    assert min_pulse.reference_corner(CORNERS, "ss", 1.08, 125, "") == "ss"
    assert min_pulse.reference_corner(CORNERS, "tt", 1.08, 25, "") == "ss"
    assert min_pulse.reference_corner(CORNERS, "tt", 1.2, -40, "") == "ss"
    assert min_pulse.reference_corner(CORNERS, "tt", 1.2, 25, "lvss_hvff") == "ss"
    with pytest.raises(spice.SpiceError):
        min_pulse.reference_corner(CORNERS, "ff", 1.32, -40, "")


def test_margin_just_past_zero():
    liberty = 0.965469e-9
    assert min_pulse.figures(liberty + 1e-12, liberty)["margin_ns"] < 0
    assert min_pulse.figures(liberty - 1e-12, liberty)["margin_ns"] > 0
    # a width equal to the Liberty one, short of its six digits
    assert min_pulse.figures(0.96546875e-9, liberty)["margin_ns"] == 0
    # the margin is rounded to 0.1 ps, so a width 0.04 ps past the Liberty one gives 0 and 0.06 ps a negative margin
    assert min_pulse.figures(liberty + 0.04e-12, liberty)["margin_ns"] == 0
    assert min_pulse.figures(liberty + 0.06e-12, liberty)["margin_ns"] < 0


# the cell's nets and the deck

def test_state_nets_of_one_copy_and_of_three():
    assert min_pulse.state_nets(NETLIST, "knot_rdff_1")["memorynode2"] == ["memorynode2"]
    nets = min_pulse.state_nets(TMR, "knot_tmrdff_1")
    assert nets["memorynode2"] == ["memorynode2a", "memorynode2b", "memorynode2c"]
    assert nets["node3"] == ["node3a", "node3b", "node3c"]


def test_state_nets_of_a_wrong_netlist_fail():
    with pytest.raises(spice.SpiceError):
        min_pulse.state_nets(NETLIST, "knot_tmrdff_1")
    with pytest.raises(spice.SpiceError):
        min_pulse.state_nets(NETLIST.replace("memorynode2", "net_7"), "knot_rdff_1")
    with pytest.raises(spice.SpiceError):
        min_pulse.state_nets(TMR.replace("node3c", "net_3"), "knot_tmrdff_1")


def test_deck_starts_each_instance_at_the_complement():
    nets = min_pulse.state_nets(TMR, "knot_tmrdff_1")
    text = min_pulse.deck("knot_tmrdff_1", 1e-9, VDD, "S1 VGND VSS SLEEP 0 switch", nets)
    assert "XWRITE0 d0 clk sleep q0 vdd vss vgnd knot_tmrdff_1" in text
    assert "VD1 d1 0 1.2" in text
    assert "CQ1 q1 0 3e-13" in text
    start = next(line for line in text.splitlines() if line.startswith(".ic") and "v(q1)" in line)
    assert "v(q1)=0" in start and "v(xwrite1.memorynode2c)=0" in start and "v(xwrite1.node3b)=1.2" in start
    assert f"tran 100p {min_pulse.stop_time(1e-9):.6e} 0 1n" in text


# runs through a stand-in ngspice

FAKE = """
import re, sys
deck = open(sys.argv[-1]).read()
width = float(re.search(r"pulse of (\\S+) ps", deck).group(1)) * 1e-12
stop = float(re.search(r"^tran \\S+ (\\S+)", deck, re.M).group(1))
vdd = float(re.search(r"^VDD vdd 0 (\\S+)", deck, re.M).group(1))
names = re.search(r"^wrdata waves.txt (.*)$", deck, re.M).group(1).split()
rows = []
for time in (0.0, 0.5e-9, stop):
    row = [time]
    for name in names:
        data = int(re.search(r"(?:q|xwrite)(\\d)", name).group(1)) if name != "v(clk)" else 0
        written = time == stop and width >= THRESHOLDS[data]
        row.append(vdd * (data if written else 1 - data) if name != "v(clk)" else 0.0)
    rows.append(row)
with open("waves.txt", "w") as out:
    out.write("time " + " ".join(names) + "\\n")
    for row in rows:
        out.write(" ".join(f"{value:.6e}" for value in row) + "\\n")
"""


def bench_environment(monkeypatch, tmp_path, vdd=VDD, temp=25, models=None):
    signoff_environment(monkeypatch, tmp_path, "* tt\n.temp 25\n", NETLIST, dir=tmp_path / "runs", vdd=vdd,
                        corner="tt", temp=temp, models=models)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(min_pulse, "LIBERTY", str(CASES / "min_pulse_{corner}.lib"))
    monkeypatch.setattr("sys.argv", ["min_pulse.py", "knot_rdff_1"])


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_main_prints_width_and_margin(tmp_path, monkeypatch, capsys, fake_ngspice):
    # the search ends on 0.7241016 ns as above, 0.965469 - 0.7241016 = 0.2414 ns short of the tt case
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice("THRESHOLDS = {0: 0.3e-9, 1: 0.71e-9}\n" + FAKE, sys.executable)
    assert min_pulse.main() == 0
    assert printed(capsys) == {"width_ns": 0.724102, "liberty_width_ns": 0.965469, "margin_ns": 0.2414}
    assert len(list((tmp_path / "runs").iterdir())) == min_pulse.SEARCH["steps"] + 1


def test_main_away_from_the_corner_takes_the_ss_width(tmp_path, monkeypatch, capsys, fake_ngspice):
    # 1.308512 - 0.7241016 = 0.5844 ns
    bench_environment(monkeypatch, tmp_path, vdd=1.08, temp=-40)
    fake_ngspice("THRESHOLDS = {0: 0.3e-9, 1: 0.71e-9}\n" + FAKE, sys.executable)
    assert min_pulse.main() == 0
    assert printed(capsys) == {"width_ns": 0.724102, "liberty_width_ns": 1.30851, "margin_ns": 0.5844}


def test_main_prints_no_width_when_the_widest_pulse_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice("THRESHOLDS = {0: 0.3e-9, 1: 10e-9}\n" + FAKE, sys.executable)
    assert min_pulse.main() == 0
    out = printed(capsys)
    assert "width_ns" not in out and "margin_ns" not in out


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "exit 0\n",
    "echo 'Error: unknown subckt: xwrite0'\n",
    "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-9'\n",
    "printf 'time v(clk)\\n0 0\\n' > waves.txt\n",
    "printf 'time v(clk) v(q0) v(xwrite0.memorynode2) v(q1) v(xwrite1.memorynode2)\\n0 0 1.2 1.2 0 0\\n"
    "5e-10 0 1.2 1.2 0 0\\n1e-8 0 nan 0 1.2 1.2\\n' > waves.txt\n",
])
def test_main_fails_on_a_failed_or_garbled_run(tmp_path, monkeypatch, capsys, fake_ngspice, script):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice(script)
    assert min_pulse.main() == 1
    assert "width_ns" not in capsys.readouterr().out


def test_main_without_a_cell_or_signoff_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["min_pulse.py"])
    assert min_pulse.main() == 2
    monkeypatch.setattr("sys.argv", ["min_pulse.py", "knot_rdff_1"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert min_pulse.main() == 2
