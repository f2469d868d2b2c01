import math
import sys
from pathlib import Path

import pytest

from conftest import ramp, signoff_environment
from knot.bench import hold, spice, waveform

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "retention_one_copy.spice").read_text()
TMR = (CASES / "retention_three_copies.spice").read_text()

FIXTURE = "S1 VGND VSS SLEEP 0 knot_footer_switch\n.model knot_footer_switch sw vt=0.6 ron=1 roff=1e12\n"


# mean and peak of a waveform

def test_mean_of_a_constant_and_of_a_ramp():
    times, values = ramp([(0, 2.0), (10e-9, 2.0)])
    assert waveform.mean(times, values, 1e-9, 9e-9) == pytest.approx(2.0)
    times, values = ramp([(0, 0.0), (10e-9, 10.0)])
    assert waveform.mean(times, values, 2.05e-9, 4.05e-9) == pytest.approx(3.05)


def test_largest_mean_counts_the_charge_of_a_short_spike():
    times, values = ramp([(0, 0), (5e-9, 0), (5e-9, 50e-6), (5.1e-9, 50e-6), (5.1e-9, 0), (20e-9, 0)], step=1e-11)
    assert waveform.largest_mean(times, values, 0, 20e-9, 1e-9) == pytest.approx(5e-6, rel=0.02)
    times, values = ramp([(0, 0), (5e-9, 0), (5e-9, 10e-6), (8e-9, 10e-6), (8e-9, 0), (20e-9, 0)], step=1e-11)
    assert waveform.largest_mean(times, values, 0, 20e-9, 1e-9) == pytest.approx(10e-6)


def test_largest_mean_between_samples():
    # A triangle 0, 10, 0 uA sampled at 0, 1 and 2 ns. The best 1 ns stretch runs from 0.5 to
    # 1.5 ns and holds two trapezoids of 0.5 ns from 5 to 10 uA, 7.5 fC, so its mean is 7.5 uA,
    # where the stretches that start or end on a sample give 5 uA.
    times, values = [0, 1e-9, 2e-9], [0, 10e-6, 0]
    assert waveform.largest_mean(times, values, 0, 2e-9, 1e-9) == pytest.approx(7.5e-6)


def test_largest_mean_of_two_spikes_in_both_orders():
    # triangles of 0.4 ns base, 20 and 30 uA high: 4 and 6 fC, so 4 and 6 uA over 1 ns
    small = [(0, 0), (2e-9, 0), (2.2e-9, 20e-6), (2.4e-9, 0)]
    large = [(6e-9, 0), (6.2e-9, 30e-6), (6.4e-9, 0), (10e-9, 0)]
    times, values = zip(*(small + large))
    assert waveform.largest_mean(list(times), list(values), 0, 10e-9, 1e-9) == pytest.approx(6e-6)
    small = [(6e-9, 0), (6.2e-9, 20e-6), (6.4e-9, 0), (10e-9, 0)]
    large = [(0, 0), (2e-9, 0), (2.2e-9, 30e-6), (2.4e-9, 0)]
    times, values = zip(*(large + small))
    assert waveform.largest_mean(list(times), list(values), 0, 10e-9, 1e-9) == pytest.approx(6e-6)


def test_windows_outside_the_run_fail():
    times, values = ramp([(0, 1.0), (10e-9, 1.0)])
    with pytest.raises(waveform.WaveformError):
        waveform.mean(times, values, 5e-9, 11e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.mean(times, values, 5e-9, 5e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.largest_mean(times, values, 1e-9, 2e-9, 2e-9)


# the cell's nets and the decks

def test_cell_nets_of_one_copy():
    retention, gated = hold.cell_nets(NETLIST, "knot_rdff_1")
    assert retention == {"memorynode2": ["memorynode2"], "memorynode1": ["memorynode1"]}
    assert gated == ["clkb", "masterout", "net_9", "node3", "slaveout"]


def test_cell_nets_of_three_copies():
    retention, gated = hold.cell_nets(TMR, "knot_tmrdff_1")
    assert retention["memorynode1"] == ["memorynode1a", "memorynode1b", "memorynode1c"]
    assert "node3b" in gated and "voten1" in gated
    assert not any(net.startswith("memory") for net in gated)


def test_cell_nets_of_a_wrong_netlist_fail():
    with pytest.raises(spice.SpiceError):
        hold.cell_nets(NETLIST, "knot_tmrdff_1")
    with pytest.raises(spice.SpiceError):
        hold.cell_nets(NETLIST.replace("memorynode1", "net_1"), "knot_rdff_1")
    with pytest.raises(spice.SpiceError):
        hold.cell_nets(TMR.replace("memorynode1c", "net_1"), "knot_tmrdff_1")


def test_resting_deck_holds_each_retention_node_at_its_rail():
    retention, _ = hold.cell_nets(TMR, "knot_tmrdff_1")
    text = hold.resting_deck("knot_tmrdff_1", VDD, FIXTURE, retention)
    assert "VRETAIN0_memorynode1b xhold0.memorynode1b 0 1.2" in text
    assert "VRETAIN1_memorynode2c xhold1.memorynode2c 0 1.2" in text
    assert "VRETAIN1_memorynode1a xhold1.memorynode1a 0 0.0" in text
    assert "VCLK clk 0 0" in text and "VSLEEP sleep 0 1.2" in text
    assert "\nop\n" in text


def test_wake_deck_forces_the_gated_nets_and_not_the_retention_cell():
    retention, gated = hold.cell_nets(NETLIST, "knot_rdff_1")
    text = hold.wake_deck("knot_rdff_1", VDD, FIXTURE, retention, gated)
    forced = [line.split()[1] for line in text.splitlines() if line.startswith("SFORCE")]
    assert "xhold0.node3" in forced and "q1" in forced and "vgnd" in forced
    assert not any("memorynode" in net or "sleep_" in net for net in forced)
    assert ".ic v(xhold0.memorynode2)=0.0 v(xhold0.memorynode1)=1.2" in text
    assert ".option method=gear" in text


# judging the resting state

def resting_values(q0=0.0, q1=VDD, supply0=-4e-10, supply1=-3e-10, held=1e-11):
    return {"i(vdd0)": supply0, "v(q0)": q0, "i(vretain0_memorynode2)": held, "i(vretain0_memorynode1)": -held,
            "i(vdd1)": supply1, "v(q1)": q1, "i(vretain1_memorynode2)": -held, "i(vretain1_memorynode1)": held}


RETENTION = {"memorynode2": ["memorynode2"], "memorynode1": ["memorynode1"]}


def test_resting_current_is_what_vdd_delivers():
    assert hold.resting(resting_values(), RETENTION, VDD) == {0: pytest.approx(4e-10), 1: pytest.approx(3e-10)}


def test_resting_q_just_past_the_band_fails():
    hold.check_resting(resting_values(q0=0.1 * VDD - 0.001), RETENTION, VDD)
    with pytest.raises(spice.SpiceError):
        hold.check_resting(resting_values(q0=0.1 * VDD + 0.001), RETENTION, VDD)
    with pytest.raises(spice.SpiceError):
        hold.check_resting(resting_values(q1=0.9 * VDD - 0.001), RETENTION, VDD)


def test_resting_state_that_the_cell_does_not_hold_fails():
    hold.check_resting(resting_values(held=2.9e-10), RETENTION, VDD)
    with pytest.raises(spice.SpiceError):
        hold.check_resting(resting_values(held=3.1e-10), RETENTION, VDD)


@pytest.mark.parametrize("stored", hold.STORED)
def test_least_resting_current_above_zero_passes(stored):
    values = resting_values(**{f"supply{stored}": -1e-24}, held=0.0)
    assert hold.resting(values, RETENTION, VDD)[stored] == 1e-24


@pytest.mark.parametrize("kind", ["zero", "reversed", "nan", "inf", "-inf", "missing"])
@pytest.mark.parametrize("stored", hold.STORED)
def test_resting_current_that_is_not_drawn_fails(stored, kind):
    # the held currents stay within either supply, so only the supply's value is wrong
    values = resting_values(held=1e-13)
    name = f"i(vdd{stored})"
    if kind == "missing":
        del values[name]
    else:
        values[name] = {"zero": 0.0, "reversed": -values[name], "nan": math.nan, "inf": math.inf,
                        "-inf": -math.inf}[kind]
    with pytest.raises(spice.SpiceError, match=rf"draws .* at rest with {stored} stored|gives no i\(vdd{stored}\)"):
        hold.resting(values, RETENTION, VDD)


@pytest.mark.parametrize("kind", ["nan", "inf", "missing"])
def test_held_current_that_is_not_a_number_fails(kind):
    values = resting_values()
    if kind == "missing":
        del values["i(vretain1_memorynode1)"]
    else:
        values["i(vretain1_memorynode1)"] = float(kind)
    with pytest.raises(spice.SpiceError, match="memorynode1"):
        hold.resting(values, RETENTION, VDD)


# judging the wake

def wake_table(rest=(4e-10, 3e-10), extra=(2e-6, 1e-6), q_end=(0.0, VDD), node_end=(0.0, VDD)):
    """SLEEP falls at 20 ns and rises at 200 ns; each instance draws its resting current and, for
    10 ns after the wake, an extra current."""
    edge = hold.WAKE_EDGE
    times, sleep = ramp([(0, VDD), (20e-9, VDD), (20e-9 + edge, 0), (200e-9, 0), (200e-9 + edge, VDD),
                         (hold.wake_end(), VDD)], step=1e-10)
    rises = 200e-9 + edge / 2
    table = {"time": times, "v(sleep)": sleep}
    for stored in hold.STORED:
        table[f"i(vdd{stored})"] = [-(rest[stored] + (extra[stored] if rises <= time < rises + 10e-9 else 0))
                                    for time in times]
        table[f"v(q{stored})"] = [stored * VDD] * (len(times) - 1) + [q_end[stored]]
        table[f"v(xhold{stored}.memorynode2)"] = [stored * VDD] * (len(times) - 1) + [node_end[stored]]
    return table


def test_wake_mean_and_peak():
    wake = hold.judge_wake(wake_table(), RETENTION, VDD)
    assert wake[0][0] == pytest.approx(4e-10 + 2e-6 * 10e-9 / 1e-6, rel=0.02)
    assert wake[1][0] == pytest.approx(3e-10 + 1e-6 * 10e-9 / 1e-6, rel=0.02)
    assert wake[0][1] == pytest.approx(2e-6, rel=0.01)
    assert wake[1][1] == pytest.approx(1e-6, rel=0.01)


def test_wake_that_does_not_restore_fails():
    hold.judge_wake(wake_table(q_end=(0.1 * VDD - 0.001, VDD)), RETENTION, VDD)
    with pytest.raises(spice.SpiceError):
        hold.judge_wake(wake_table(q_end=(0.1 * VDD + 0.001, VDD)), RETENTION, VDD)
    with pytest.raises(spice.SpiceError):
        hold.judge_wake(wake_table(node_end=(0.0, 0.9 * VDD - 0.001)), RETENTION, VDD)


def test_wake_without_sleep_fails():
    table = wake_table()
    table["v(sleep)"] = [VDD] * len(table["time"])
    with pytest.raises(waveform.WaveformError):
        hold.judge_wake(table, RETENTION, VDD)


# figures

def test_figures_pick_the_worse_stored_value_in_both_orders():
    low, high = (1e-9, 20e-9, 5e-6), (2e-9, 40e-9, 9e-6)
    for wake, rest in (({0: low, 1: high}, {0: 3e-10, 1: 5e-10}), ({0: high, 1: low}, {0: 5e-10, 1: 3e-10})):
        out = hold.figures(rest, {stored: values[1:] for stored, values in wake.items()})
        assert out["resting_na"] == pytest.approx(0.5)
        assert out["wake_mean_na"] == pytest.approx(40)
        assert out["wake_peak_ua"] == pytest.approx(9)
    assert hold.figures({0: 1e-9, 1: 1e-9}, {0: (40e-9, 1e-6), 1: (20e-9, 1e-6)})["wake_mean_ratio"] == 2
    assert hold.figures({0: 1e-9, 1: 1e-9}, {0: (20e-9, 1e-6), 1: (40e-9, 1e-6)})["wake_mean_ratio"] == 0.5


@pytest.mark.parametrize("stored", hold.STORED)
def test_least_wake_mean_above_zero_passes(stored):
    wake = {0: (20e-9, 1e-6), 1: (20e-9, 1e-6)}
    wake[stored] = (1e-24, 1e-6)
    out = hold.figures({0: 1e-9, 1: 1e-9}, wake)
    assert out[f"wake_mean_na_stored{stored}"] == pytest.approx(1e-15)


@pytest.mark.parametrize("mean", [0.0, -1e-24, -20e-9, math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("stored", hold.STORED)
def test_wake_mean_that_is_not_drawn_fails(stored, mean):
    wake = {0: (20e-9, 1e-6), 1: (20e-9, 1e-6)}
    wake[stored] = (mean, 1e-6)
    with pytest.raises(spice.SpiceError, match=f"restore of a {stored}"):
        hold.figures({0: 1e-9, 1: 1e-9}, wake)


# runs through a stand-in ngspice

FAKE = """
import re, sys
deck = open(sys.argv[-1]).read()
vdd = float(re.search(r"^VDD0 vdd0 0 (\\S+)", deck, re.M).group(1))
if "op" in deck.split():
    names = re.search(r"^print (.*) > values.txt", deck, re.M).group(1).split()
    with open("values.txt", "w") as out:
        for name in names:
            value = {"i(vdd0)": -4e-10, "i(vdd1)": -3e-10, "v(q0)": 0.0, "v(q1)": vdd}.get(name, 1e-12)
            out.write(f"{name} = {value:.6e}\\n")
    sys.exit(0)
stop = float(re.search(r"^tran \\S+ (\\S+)", deck, re.M).group(1))
points = [float(word) for word in re.search(r"^VSLEEP sleep 0 pwl\\((.*)\\)", deck, re.M).group(1).split()]
corners = list(zip(points[0::2], points[1::2]))
names = re.search(r"^wrdata waves.txt (.*)$", deck, re.M).group(1).split()
times = sorted({step * 1e-9 for step in range(int(stop / 1e-9))} | {time for time, _ in corners} | {stop})
def sleep(time):
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if start <= time <= end and end > start:
            return low + (high - low) * (time - start) / (end - start)
    return corners[-1][1]
def value(name, time):
    if name == "v(sleep)":
        return sleep(time)
    stored = int(re.search(r"(?:q|vdd|xhold)(\\d)", name).group(1))
    if name.startswith("i("):
        return -(CURRENTS[stored] + (2e-6 if 205e-9 <= time < 215e-9 else 0))
    return stored * vdd
with open("waves.txt", "w") as out:
    out.write("time " + " ".join(names) + "\\n")
    for time in times:
        out.write(" ".join(f"{number:.9e}" for number in [time] + [value(name, time) for name in names]) + "\\n")
"""


def bench_environment(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "* tt\n.temp 25\n", NETLIST, dir=tmp_path / "runs", vdd=VDD,
                        corner="tt", temp=25, models=None)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr("sys.argv", ["hold.py", "knot_rdff_1"])


def test_main_prints_each_figure(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice("CURRENTS = {0: 4e-10, 1: 3e-10}\n" + FAKE, sys.executable)
    assert hold.main() == 0
    out = {name: float(value) for name, value in
           (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert out["resting_na_q0"] == pytest.approx(0.4)
    assert out["resting_na"] == pytest.approx(0.4)
    assert out["wake_mean_na_stored1"] == pytest.approx(0.3 + 20, rel=0.01)
    assert out["wake_peak_ua"] == pytest.approx(2, rel=0.01)
    assert out["wake_mean_ratio"] == pytest.approx(20.4 / 20.3, rel=0.01)
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["resting", "wake"]


ANSWERS = {"resting": (CASES / "hold_resting_values.txt").read_text(),
           "wake": (CASES / "hold_wake_waves.txt").read_text()}


def answer(fake_ngspice, folder, answers):
    """Installs an ngspice that answers the resting deck and the wake deck with the given texts."""
    folder.mkdir()
    for run, text in answers.items():
        (folder / run).write_text(text)
    fake_ngspice(f'''case "$2" in
resting.sp) cp "{folder}/resting" values.txt ;;
wake.sp) cp "{folder}/wake" waves.txt ;;
esac
''')


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_main_prints_the_figures_of_a_case(tmp_path, monkeypatch, capsys, fake_ngspice):
    # The case draws 0.25 nA at rest with 0 stored and 0.35 nA with 1. SLEEP crosses half of VDD at 202 ns,
    # and within the next microsecond stored 0 draws 2 uA more for 19 ns (a plateau of 18 ns between ramps of
    # 1 ns) and stored 1 draws 1 uA more for 15 ns. The means are 0.25 + 38 = 38.25 nA and 0.35 + 15 = 15.35 nA,
    # the peaks are the plateaus, and the ratio is 38.25 / 15.35 = 2.49186.
    bench_environment(monkeypatch, tmp_path)
    answer(fake_ngspice, tmp_path / "answers", ANSWERS)
    assert hold.main() == 0
    assert printed(capsys) == {
        "resting_na_q0": 0.25, "resting_na_q1": 0.35,
        "wake_mean_na_stored0": 38.25, "wake_peak_ua_stored0": 2.00025,
        "wake_mean_na_stored1": 15.35, "wake_peak_ua_stored1": 1.00035,
        "resting_na": 0.35, "wake_mean_na": 38.25, "wake_peak_ua": 2.00025, "wake_mean_ratio": 2.49186}


def with_bad_value(text, name, kind):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[0] != name:
            lines.append(line)
        elif kind != "missing":
            value = {"zero": "0.0", "reversed": f"{-float(words[2]):.7e}", "nan": "nan", "inf": "inf"}[kind]
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def with_bad_column(text, name, kind):
    rows = [line.split() for line in text.splitlines()]
    column = rows[0].index(name)
    for row in rows[1:]:
        if kind == "zero":
            row[column] = "0.0"
        elif kind == "reversed":
            row[column] = f"{-float(row[column]):.6e}"
    # the row at 229 ns, inside the window after the wake
    if kind in ("nan", "inf"):
        rows[8][column] = kind
    if kind == "missing":
        for row in rows:
            del row[column]
    return "\n".join(" ".join(row) for row in rows) + "\n"


@pytest.mark.parametrize("kind", ["zero", "reversed", "nan", "inf", "missing"])
@pytest.mark.parametrize("run, name", [("resting", "i(vdd0)"), ("resting", "i(vdd1)"), ("wake", "i(vdd0)"),
                                       ("wake", "i(vdd1)")])
def test_main_fails_on_a_bad_current(tmp_path, monkeypatch, capsys, fake_ngspice, run, name, kind):
    bench_environment(monkeypatch, tmp_path)
    spoil = with_bad_value if run == "resting" else with_bad_column
    answer(fake_ngspice, tmp_path / "answers", dict(ANSWERS, **{run: spoil(ANSWERS[run], name, kind)}))
    assert hold.main() == 1
    out = capsys.readouterr()
    assert "_na" not in out.out and "_ratio" not in out.out
    assert out.err.startswith("hold bench: ")


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "exit 0\n",
    "echo 'Error: unknown subckt: xhold0'\n",
    "printf 'i(vdd0) = -4e-10\\nv(q0) = 0\\n' > values.txt\n",
    "printf 'i(vdd0) = -4e-10 -4e-10\\n' > values.txt\n",
    "printf 'time v(sleep)\\n0 1.2\\n1e-9 x\\n' > values.txt; cp values.txt waves.txt\n",
])
def test_main_fails_on_a_failed_or_garbled_run(tmp_path, monkeypatch, capsys, fake_ngspice, script):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice(script)
    assert hold.main() == 1
    assert "resting_na" not in capsys.readouterr().out


def test_main_without_a_cell_or_signoff_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["hold.py"])
    assert hold.main() == 2
    monkeypatch.setattr("sys.argv", ["hold.py", "knot_rdff_1"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert hold.main() == 2
