import sys
from pathlib import Path

import pytest

from conftest import signoff_environment
from knot.bench import constraints, spice, waveform
from knot.characterise import specify
from knot.characterise.deck import SETUP_RAMP

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "retention_one_copy.spice").read_text()

# widths 0.25, 0.62 and 0.97 ns at CLK slews 0.0186, 0.6408 and 2.5074 ns, recovery 0.08 ns, removal -0.05 ns
LIBERTY = (CASES / "constraints_tt.lib").read_text()

NETS = {"memorynode2": ["memorynode2"]}
ramp_of = constraints.ramp_of

PULSE = constraints.Run("pulse", 0.0186e-9, 0.25e-9, loads=constraints.PULSE_LOADS)
SLOW_PULSE = constraints.Run("pulse", 2.5074e-9, 0.97e-9, loads=constraints.PULSE_LOADS)
REMOVAL = constraints.Run("removal", 0.0186e-9, 0.25e-9, 2.5074e-9, -0.05e-9)
SLOW_REMOVAL = constraints.Run("removal", 2.5074e-9, 0.97e-9, 0.0186e-9, 0.3e-9)
RECOVERY = constraints.Run("recovery", 0.6408e-9, 0.62e-9, 2.5074e-9, 0.08e-9)
LONG = constraints.Run("recovery_long", 0.0186e-9, 5e-9, 0.0186e-9, -0.2e-9)
RUNS = [PULSE, SLOW_PULSE, REMOVAL, SLOW_REMOVAL, RECOVERY, LONG]


def limits_of(text, cell="knot_rdff_1", tmp_path=None):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return constraints.read_limits(specify.read_library(path), cell)


# Liberty

def test_limits_of_the_case_file(tmp_path):
    limits = limits_of(LIBERTY, tmp_path=tmp_path)
    assert [slew for slew, _ in limits.widths] == pytest.approx([0.0186e-9, 0.6408e-9, 2.5074e-9])
    assert [width for _, width in limits.widths] == pytest.approx([0.25e-9, 0.62e-9, 0.97e-9])
    assert limits.recovery == pytest.approx(0.08e-9)
    assert limits.removal == pytest.approx(-0.05e-9)


def test_limits_in_a_library_of_picoseconds(tmp_path):
    limits = limits_of(LIBERTY.replace('time_unit : "1ns";', 'time_unit : "1ps";'), tmp_path=tmp_path)
    assert limits.widths[0] == pytest.approx((0.0186e-12, 0.25e-12))
    assert limits.recovery == pytest.approx(0.08e-12)


@pytest.mark.parametrize("text", [
    LIBERTY.replace("cell (knot_rdff_1)", "cell (knot_maj3_1)"),
    LIBERTY.replace("pin (CLK)", "pin (D)"),
    LIBERTY.replace("pin (SLEEP)", "pin (D)"),
    LIBERTY.replace("timing_type : min_pulse_width;", "timing_type : setup_rising;"),
    LIBERTY.replace("rise_constraint (pulse_3)", "fall_constraint (pulse_3)"),
    LIBERTY.replace("0.62", "0.6x2"),
    LIBERTY.replace('"0.25, 0.62, 0.97"', '"0.25, 0.62"'),
    LIBERTY.replace('index_1 ("0.0186, 0.6408, 2.5074");\n          values ( \\',
                    'index_1 ("0.6408, 0.0186, 2.5074");\n          values ( \\'),
    LIBERTY.replace("timing_type : recovery_rising;", "timing_type : recovery_falling;"),
    LIBERTY.replace('related_pin : "CLK";\n        timing_type : removal',
                    'related_pin : "D";\n        timing_type : removal'),
    LIBERTY.replace('values ("-0.05");', 'values ("-0.05, 0.1");'),
    LIBERTY.replace('values ("0.08");', ""),
    LIBERTY.replace("fall_constraint (scalar)", "rise_constraint (scalar)"),
    LIBERTY.replace("rise_constraint (scalar) {\n          values (\"0.08\");",
                    "rise_constraint (pulse_3) {\n          values (\"0.08, 0.1, 0.2\");"),
])
def test_limits_of_a_wrong_or_garbled_file_fail(text, tmp_path):
    with pytest.raises((spice.SpiceError, specify.LibertyError)):
        limits_of(text, tmp_path=tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell", ["knot_rdff_1", "knot_tmrdff_1"])
def test_committed_liberty_files_give_eighteen_runs(corner, cell):
    limits = constraints.read_limits(specify.read_library(ROOT / "lib" / f"knot_{corner}.lib"), cell)
    assert [slew for slew, _ in limits.widths] == pytest.approx([0.0186e-9, 0.6408e-9, 2.5074e-9])
    runs = constraints.plan(limits)
    assert len(runs) == 18
    assert sorted({run.name for run in runs}) == sorted(run.name for run in runs)
    for run in runs:
        constraints.check_timing(run)


def test_plan_covers_every_case(tmp_path):
    runs = constraints.plan(limits_of(LIBERTY, tmp_path=tmp_path))
    kinds = [run.kind for run in runs]
    assert [kinds.count(kind) for kind in constraints.KINDS] == [3, 1, 6, 6, 2]
    assert all(len(constraints.instances(run)) == 4 for run in runs if run.sequence == "pulse")
    assert all(run.loads == constraints.WAKE_LOADS for run in runs if run.kind in ("removal", "recovery"))
    assert all(len(constraints.instances(run)) == 8 for run in runs if run.kind in ("removal", "recovery"))
    assert all(run.loads == (0.3e-12,) for run in runs if run.kind == "recovery_long")
    assert constraints.WAKE_LOADS == pytest.approx((0.001e-12, 0.0234e-12, 0.0648e-12, 0.3e-12))
    [short] = [run for run in runs if run.kind == "pulse_short"]
    [fastest] = [run for run in runs if run.kind == "pulse" and run.clock_slew == short.clock_slew]
    assert short.clock_slew == pytest.approx(0.0186e-9)
    assert short.width == pytest.approx(constraints.SHORT * fastest.width)
    assert [run.offset for run in runs if run.kind == "removal"] == pytest.approx([-0.05e-9] * 6)
    assert [run.offset for run in runs if run.kind.startswith("recovery")] == pytest.approx([0.08e-9] * 8)


def test_plan_sweeping_the_loads_at_the_fastest_clock_slew(tmp_path):
    runs = constraints.plan(limits_of(LIBERTY, tmp_path=tmp_path), "fastest")
    assert len(runs) == 18
    for run in runs:
        if run.kind in ("removal", "recovery"):
            swept = run.clock_slew == pytest.approx(0.0186e-9)
            assert run.loads == (constraints.WAKE_LOADS if swept else (0.3e-12,))
    assert [run.loads for run in runs if run.sequence == "pulse"] == [constraints.PULSE_LOADS] * 4
    with pytest.raises(spice.SpiceError):
        constraints.plan(limits_of(LIBERTY, tmp_path=tmp_path), "slowest")


@pytest.mark.parametrize("words, chosen", [
    (["knot_rdff_1"], ("knot_rdff_1", "every")),
    (["knot_tmrdff_1", "--load-sweep", "fastest"], ("knot_tmrdff_1", "fastest")),
    (["knot_tmrdff_1", "--load-sweep", "every"], ("knot_tmrdff_1", "every")),
    (["knot_tmrdff_1", "--load-sweep", "slowest"], None),
    (["knot_tmrdff_1", "--load-sweep"], None),
    (["knot_tmrdff_1", "fastest", "--load-sweep"], None),
    ([], None),
])
def test_arguments(words, chosen):
    assert constraints.arguments(words) == chosen


# the waves

def crossings(points, direction, count):
    times, levels = zip(*points)
    found, after = [], None
    for _ in range(count):
        found.append(waveform.crossing(times, levels, VDD / 2, direction, after=after))
        after = found[-1] + 1e-15
    return found


@pytest.mark.parametrize("run", RUNS, ids=lambda run: run.name)
def test_edges_lie_where_the_case_puts_them(run):
    at = constraints.edges(run)
    clock_ramp = ramp_of(run.clock_slew)
    earlier_rise, tested_rise = crossings(constraints.clock_points(run, VDD), "rise", 2)
    earlier_fall, tested_fall = crossings(constraints.clock_points(run, VDD), "fall", 2)
    assert earlier_rise == pytest.approx(0.5e-9 + clock_ramp / 2, abs=1e-15)
    assert earlier_fall - earlier_rise == pytest.approx(5e-9, abs=1e-15)
    assert tested_rise == pytest.approx(at["clock_rise"], abs=1e-15)
    assert tested_fall - tested_rise == pytest.approx(run.width, abs=1e-15)

    for new in constraints.VALUES:
        points = constraints.data_points(run, new, VDD)
        [moved] = crossings(points, "rise" if new else "fall", 1)
        assert moved == pytest.approx(at["data"], abs=1e-15)
        assert moved - SETUP_RAMP / 2 - (earlier_fall + clock_ramp / 2) == pytest.approx(1e-9, abs=1e-15)
    data_ends = at["data"] + SETUP_RAMP / 2

    if run.kind == "pulse":
        assert tested_rise - clock_ramp / 2 - data_ends == pytest.approx(2e-9, abs=1e-15)
        settle = constraints.stop_time(run) - tested_fall - clock_ramp / 2
        assert settle == pytest.approx(10e-9, abs=1e-15)
        return

    sleep_ramp = ramp_of(run.sleep_slew)
    [sleep_fall] = crossings(constraints.sleep_points(run, VDD), "fall", 1)
    [sleep_rise] = crossings(constraints.sleep_points(run, VDD), "rise", 1)
    if run.kind == "removal":
        assert tested_rise - clock_ramp / 2 - data_ends == pytest.approx(2e-9, abs=1e-15)
        assert sleep_fall - tested_fall == pytest.approx(run.offset, abs=1e-15)
        assert sleep_rise - sleep_fall == pytest.approx(100e-9, abs=1e-15)
        settle = constraints.stop_time(run) - sleep_rise - sleep_ramp / 2
        assert settle == pytest.approx(40e-9, abs=1e-15)
    else:
        assert sleep_fall - data_ends == pytest.approx(2e-9, abs=1e-15)
        assert sleep_rise - sleep_fall == pytest.approx(20e-9, abs=1e-15)
        assert tested_rise - sleep_rise == pytest.approx(run.offset, abs=1e-15)
        settle = constraints.stop_time(run) - tested_fall - clock_ramp / 2
        assert settle == pytest.approx(30e-9, abs=1e-15)


def test_part_under_test_begins_at_its_first_ramp():
    assert constraints.part_begins(PULSE) == pytest.approx(constraints.edges(PULSE)["clock_rise"]
                                                           - ramp_of(PULSE.clock_slew) / 2)
    # the slow SLEEP of REMOVAL starts to fall before the fast pulse rises
    assert constraints.part_begins(REMOVAL) == pytest.approx(constraints.edges(REMOVAL)["sleep_fall"]
                                                             - ramp_of(2.5074e-9) / 2)


def test_timing_of_every_case_passes():
    for run in RUNS:
        constraints.check_timing(run)


@pytest.mark.parametrize("kind, limit", [
    # SLEEP falls before the pulse rises
    ("removal", -0.25e-9),
    # CLK falls before SLEEP rises
    ("recovery", -0.25e-9),
])
def test_timing_just_past_an_overlap_fails(kind, limit):
    inside = constraints.Run(kind, 0.0186e-9, 0.25e-9, 0.0186e-9, limit + 1e-12)
    past = constraints.Run(kind, 0.0186e-9, 0.25e-9, 0.0186e-9, limit - 1e-12)
    constraints.check_timing(inside)
    with pytest.raises(spice.SpiceError):
        constraints.check_timing(past)


def test_timing_of_a_pulse_without_width_fails():
    constraints.check_timing(constraints.Run("pulse", 0.0186e-9, 1e-12))
    with pytest.raises(spice.SpiceError):
        constraints.check_timing(constraints.Run("pulse", 0.0186e-9, 0.0))


def test_an_earlier_pulse_just_short_of_its_ramp_fails():
    # the slowest ramp is 2.5074 / 0.6 = 4.179 ns
    ramp = ramp_of(2.5074e-9)
    constraints.check_timing(SLOW_PULSE, {**constraints.TIMES, "earlier_high": ramp})
    with pytest.raises(spice.SpiceError):
        constraints.check_timing(SLOW_PULSE, {**constraints.TIMES, "earlier_high": ramp - 1e-12})


def test_deck_holds_every_instance_from_the_new_value():
    nets = {name: [f"{name}a", f"{name}b", f"{name}c"] for name in ("memorynode2", "memorynode1", "slaveout", "node3")}
    text = constraints.deck("knot_tmrdff_1", PULSE, VDD, "S1 VGND VSS SLEEP 0 switch", nets)
    lines = text.splitlines()
    assert "VSLEEP sleep 0 1.2" in lines and "S1_new0_load0 vgnd_new0_load0 VSS SLEEP 0 switch" in lines
    assert "Xnew1_load1 d1 clk sleep q_new1_load1 vdd vss vgnd_new1_load1 knot_tmrdff_1" in lines
    assert len([line for line in lines if line.startswith("S1_")]) == 4
    assert "Cnew0_load0 q_new0_load0 0 2.34e-14" in lines and "Cnew1_load1 q_new1_load1 0 6.48e-14" in lines
    starts = [line for line in lines if line.startswith(".ic")]
    assert len(starts) == 4
    first = next(line for line in starts if "v(q_new1_load1)" in line)
    assert "v(q_new1_load1)=1.2" in first and "v(xnew1_load1.slaveoutc)=1.2" in first
    assert "v(xnew1_load1.memorynode1b)=0" in first and "v(xnew1_load1.node3a)=0" in first
    second = next(line for line in starts if "v(q_new0_load1)" in line)
    assert "v(q_new0_load1)=0" in second and "v(xnew0_load1.memorynode2c)=0" in second
    assert f"tran 100p {constraints.stop_time(PULSE):.6e} 0 1n" in lines

    text = constraints.deck("knot_tmrdff_1", RECOVERY, VDD, "S1 VGND VSS SLEEP 0 switch", nets)
    assert "VSLEEP sleep 0 pwl(" in text
    assert len([line for line in text.splitlines() if line.startswith(".ic")]) == 8
    assert "Cnew1_load0 q_new1_load0 0 1e-15" in text and "Cnew0_load3 q_new0_load3 0 3e-13" in text


FIXTURE = """
* the footer's stand-in
S1 VGND VSS SLEEP 0 knot_footer_switch
R1 vgnd 0 1e12
.model knot_footer_switch sw vt=0.6 vh=0.1 ron=1 roff=1e12
"""


def test_each_instance_has_its_own_fixture():
    elements, dots = constraints.own_fixture(FIXTURE, "new1_load2")
    assert elements == ["S1_new1_load2 vgnd_new1_load2 VSS SLEEP 0 knot_footer_switch",
                        "R1_new1_load2 vgnd_new1_load2 0 1e12"]
    assert dots == [".model knot_footer_switch sw vt=0.6 vh=0.1 ron=1 roff=1e12"]
    nets = {name: [name] for name in ("memorynode2", "memorynode1", "slaveout", "node3")}
    text = constraints.deck("knot_rdff_1", REMOVAL, VDD, FIXTURE, nets)
    assert text.count(".model knot_footer_switch") == 1
    assert text.count(" knot_footer_switch\n") == len(constraints.instances(REMOVAL))
    assert " vgnd " not in text and "S1 VGND" not in text


@pytest.mark.parametrize("fixture", [
    "S1 VSS 0 SLEEP 0 knot_footer_switch\n.model knot_footer_switch sw",
    "S1 VGND VSS SLEEP 0\n+ knot_footer_switch",
    "",
])
def test_a_fixture_off_vgnd_or_continued_fails(fixture):
    with pytest.raises(spice.SpiceError):
        constraints.own_fixture(fixture, "new0_load0")


# judging one run

def made_up(run, ends, before=None, stop=None, nets=("memorynode2",)):
    """A run in which each instance holds its old value until the part under test, then Q and MemoryNode2
    reach the given ends, given for new value 1 and mirrored about VDD / 2 for new value 0."""
    stop = constraints.stop_time(run) if stop is None else stop
    begins = constraints.part_begins(run)
    out = {"time": [0.0, begins + 1e-12, stop], "v(clk)": [0.0] * 3, "v(sleep)": [VDD] * 3}
    for label, _, new in constraints.instances(run):
        old = (1 - new) * VDD
        start = old if before is None else before
        q_end, node_end = ends[label] if label in ends else ends["*"]
        if not new:
            q_end, node_end = VDD - q_end, VDD - node_end
        out[f"v(q_{label})"] = [start, start, q_end]
        for net in nets:
            out[f"v(x{label}.{net})"] = [start, start, node_end]
    return out


def test_judge_written_and_lost():
    written = constraints.judge(made_up(PULSE, {"*": (VDD, VDD)}), PULSE, NETS, VDD)
    assert len(written) == 4 and max(written.values()) == pytest.approx(0)
    lost = constraints.judge(made_up(REMOVAL, {"*": (0, 0)}), REMOVAL, NETS, VDD)
    assert lost == pytest.approx({(load, new): 100 for load in constraints.WAKE_LOADS for new in (0, 1)})


def test_judge_takes_the_farther_of_q_and_memorynode2():
    ends = {"new1_load1": (0.9 * VDD, 0.6 * VDD), "new0_load3": (0.7 * VDD, 0.94 * VDD), "*": (VDD, VDD)}
    errors = constraints.judge(made_up(RECOVERY, ends), RECOVERY, NETS, VDD)
    assert errors[(0.0234e-12, 1)] == pytest.approx(40) and errors[(0.3e-12, 0)] == pytest.approx(30)
    assert len(errors) == 8 and sorted(errors.values())[-3] == pytest.approx(0)


def test_judge_every_copy():
    nets = {"memorynode2": ["memorynode2a", "memorynode2b", "memorynode2c"]}
    table = made_up(LONG, {"*": (VDD, VDD)}, nets=nets["memorynode2"])
    table["v(xnew0_load0.memorynode2b)"][-1] = 0.6
    errors = constraints.judge(table, LONG, nets, VDD)
    assert errors[(0.001e-12, 0)] == pytest.approx(50) and errors[(0.001e-12, 1)] == pytest.approx(0)


def test_judge_just_past_the_band_of_the_start():
    table = made_up(SLOW_REMOVAL, {"*": (VDD, VDD)})
    table["v(q_new1_load0)"][:2] = [0.1 * VDD - 1e-4] * 2
    constraints.judge(table, SLOW_REMOVAL, NETS, VDD)
    table["v(q_new1_load0)"][:2] = [0.1 * VDD + 1e-4] * 2
    with pytest.raises(spice.SpiceError):
        constraints.judge(table, SLOW_REMOVAL, NETS, VDD)


def test_judge_of_a_short_run_fails():
    stop = constraints.stop_time(PULSE) - 1e-9
    with pytest.raises(spice.SpiceError):
        constraints.judge(made_up(PULSE, {"*": (VDD, VDD)}, stop=stop), PULSE, NETS, VDD)


@pytest.mark.parametrize("kind", constraints.KINDS)
def test_worst_in_both_orders(kind):
    first = constraints.Run(kind, 0.0186e-9, 0.25e-9, 0.0186e-9)
    second = constraints.Run(kind, 2.5074e-9, 0.97e-9, 2.5074e-9)
    others = [(constraints.Run(other, 0.0186e-9, 0.25e-9), {(0.3e-12, 0): 99.0})
              for other in constraints.KINDS if other != kind]
    low = (first, {(0.3e-12, 0): 0.5, (0.3e-12, 1): 80.0})
    high = (second, {(0.3e-12, 0): 60.0, (0.3e-12, 1): 0.1})
    for results in ([low, high], [high, low]):
        picked = constraints.worst(results + others)
        assert picked[kind] == (80.0, first, 0.3e-12, 1)
        assert constraints.figures(picked)[f"{kind}_error_pct"] == 80.0
    with pytest.raises(spice.SpiceError):
        constraints.worst(others)


# runs through a stand-in ngspice

FAKE = """
import re, sys
deck = open(sys.argv[-1]).read()
kind, clock_slew = re.search(r"^\\S+ (\\S+) constraints, CLK slew (\\S+) ns", deck).groups()
stop = float(re.search(r"^tran \\S+ (\\S+)", deck, re.M).group(1))
vdd = float(re.search(r"^VDD vdd 0 (\\S+)", deck, re.M).group(1))
names = re.search(r"^wrdata waves.txt (.*)$", deck, re.M).group(1).split()
rows = []
for time in (0.0, 0.9 * stop, stop):
    row = [time]
    for name in names:
        if name in ("v(clk)", "v(sleep)"):
            row.append(0.0)
            continue
        new = vdd if "new1" in name else 0.0
        if time == stop and (kind, float(clock_slew)) not in LOST:
            row.append(new)
        else:
            row.append(vdd - new)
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
    monkeypatch.setattr(constraints, "LIBERTY", str(CASES / "constraints_{corner}.lib"))
    monkeypatch.setattr("sys.argv", ["constraints.py", "knot_rdff_1"])


def printed(capsys):
    out = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in out if " = " in line)}


def test_main_prints_the_worst_of_each_kind(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice("LOST = {('removal', 2.507)}\n" + FAKE, sys.executable)
    assert constraints.main() == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    assert figures == {"pulse_error_pct": 0, "pulse_short_error_pct": 0, "removal_error_pct": 100,
                       "recovery_error_pct": 0, "recovery_long_error_pct": 0}
    # two removal runs at the slowest CLK slew lose all eight instances each
    assert out.count(": lost,") == 16 and out.count(": written,") == 12 + 4 + 32 + 48 + 4
    assert len(list((tmp_path / "runs").iterdir())) == 18


def test_main_sweeping_at_the_fastest_clock_slew(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr("sys.argv", ["constraints.py", "knot_rdff_1", "--load-sweep", "fastest"])
    fake_ngspice("LOST = {('removal', 2.507)}\n" + FAKE, sys.executable)
    assert constraints.main() == 0
    out = capsys.readouterr().out
    assert "removal_error_pct = 100" in out
    # the two removal runs at the slowest CLK slew hold 0.3 pF alone
    assert out.count(": lost,") == 4 and out.count(": written,") == 12 + 4 + 20 + 24 + 4


def test_main_with_every_case_written(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice("LOST = set()\n" + FAKE, sys.executable)
    assert constraints.main() == 0
    assert printed(capsys) == {"pulse_error_pct": 0, "pulse_short_error_pct": 0, "removal_error_pct": 0,
                               "recovery_error_pct": 0, "recovery_long_error_pct": 0}


def test_main_away_from_the_corner_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path, vdd=1.08)
    fake_ngspice("LOST = set()\n" + FAKE, sys.executable)
    assert constraints.main() == 1
    assert "error_pct" not in capsys.readouterr().out


def test_main_with_a_removal_past_the_pulse_runs_nothing(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    (tmp_path / "constraints_tt.lib").write_text(LIBERTY.replace('values ("-0.05");', 'values ("-0.3");'))
    monkeypatch.setattr(constraints, "LIBERTY", str(tmp_path / "constraints_{corner}.lib"))
    fake_ngspice("LOST = set()\n" + FAKE, sys.executable)
    assert constraints.main() == 1
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "exit 0\n",
    "echo 'Error: unknown subckt: xnew0_load0'\n",
    "printf 'time v(clk)\\n0 0\\n' > waves.txt\n",
])
def test_main_fails_on_a_failed_or_garbled_run(tmp_path, monkeypatch, capsys, fake_ngspice, script):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice(script)
    assert constraints.main() == 1
    assert "error_pct" not in capsys.readouterr().out


def test_main_after_gmin_stepping(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    warning = "print('Warning: singular matrix:  check node n.xnew0_load0.x43.nsg13_lv_pmos#noi')\n"
    fake_ngspice("LOST = set()\n" + warning + "print('Note: Dynamic gmin stepping completed')\n" + FAKE,
                 sys.executable)
    assert constraints.main() == 0
    assert printed(capsys)["pulse_error_pct"] == 0
    fake_ngspice("LOST = set()\n" + warning + FAKE, sys.executable)
    assert constraints.main() == 1


def test_main_on_a_short_run_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice("LOST = set()\n" + FAKE.replace("for time in (0.0, 0.9 * stop, stop):",
                                                 "stop = 0.95 * stop\nfor time in (0.0, 0.9 * stop, stop):"),
                 sys.executable)
    assert constraints.main() == 1
    assert "error_pct" not in capsys.readouterr().out


def test_main_without_a_cell_or_signoff_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["constraints.py"])
    assert constraints.main() == 2
    monkeypatch.setattr("sys.argv", ["constraints.py", "knot_rdff_1", "--load-sweep", "slowest"])
    assert constraints.main() == 2
    monkeypatch.setattr("sys.argv", ["constraints.py", "knot_rdff_1"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert constraints.main() == 2


def test_main_with_a_missing_liberty_file_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(constraints, "LIBERTY", str(tmp_path / "none_{corner}.lib"))
    fake_ngspice("LOST = set()\n" + FAKE, sys.executable)
    assert constraints.main() == 1
