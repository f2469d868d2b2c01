from pathlib import Path

import pytest

from conftest import ramp, signoff_environment
from knot.bench import sleep, spice, waveform

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]


def run_table(stored, q_end=None, q_dip=None, node3_end=None, memorynode2_before=None):
    """A made-up run: capture, SLEEP falling at 20 ns and rising at 200 ns, Q restored to the stored rail."""
    level = stored * VDD
    q_end = level if q_end is None else q_end
    node3_end = VDD - level if node3_end is None else node3_end
    memorynode2_before = level if memorynode2_before is None else memorynode2_before
    times, sleep_wave = ramp([(0, VDD), (20e-9, VDD), (20.1e-9, 0), (200e-9, 0), (200.1e-9, VDD), (260e-9, VDD)])
    _, clk = ramp([(0, 0), (5e-9, 0), (5.1e-9, VDD), (10e-9, VDD), (10.1e-9, 0), (260e-9, 0)])
    q_start = VDD - level if q_dip is None else q_dip
    _, q = ramp([(0, level), (150e-9, level), (150.1e-9, q_start), (203e-9, q_start), (204e-9, q_end), (260e-9, q_end)])
    _, node3 = ramp([(0, VDD - level), (203e-9, VDD - level), (204e-9, node3_end), (260e-9, node3_end)])
    _, memorynode2 = ramp([(0, memorynode2_before), (25e-9, memorynode2_before), (30e-9, level), (260e-9, level)])
    assert len(times) == len(sleep_wave) == len(clk) == len(q) == len(node3) == len(memorynode2)
    return {
        "time": times,
        "v(sleep)": sleep_wave,
        "v(clk)": clk,
        "v(q)": q,
        "v(xdut.node3)": node3,
        "v(xdut.slaveout)": [level] * len(times),
        "v(xdut.memorynode1)": [VDD - level] * len(times),
        "v(xdut.memorynode2)": memorynode2,
    }


# waveform

def test_crossing_direction_and_start():
    times, values = ramp([(0, 0), (1e-9, 1), (2e-9, 0), (3e-9, 1)])
    assert waveform.crossing(times, values, 0.5, "rise") == pytest.approx(0.5e-9)
    assert waveform.crossing(times, values, 0.5, "fall") == pytest.approx(1.5e-9)
    assert waveform.crossing(times, values, 0.5, "rise", after=1e-9) == pytest.approx(2.5e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.crossing(times, values, 1.5, "rise")
    with pytest.raises(waveform.WaveformError):
        waveform.crossing(times, values, 0.5, "up")


def test_settled_is_last_entry_into_band():
    times, values = ramp([(0, 0), (1e-9, 0), (2e-9, 1), (3e-9, 0.5), (4e-9, 1), (5e-9, 1)])
    when = waveform.settled(times, values, 1.0, 0.1, after=0.5e-9)
    assert when == pytest.approx(3.8e-9, abs=1e-12)


def test_settled_inside_band_throughout_gives_start():
    times, values = ramp([(0, 1.0), (5e-9, 1.0)])
    assert waveform.settled(times, values, 1.0, 0.1, after=1e-9) == 1e-9


def test_settled_just_outside_band_at_the_end_fails():
    times, values = ramp([(0, 0), (1e-9, 0), (2e-9, 0.8999)])
    with pytest.raises(waveform.WaveformError):
        waveform.settled(times, values, 1.0, 0.1, after=0)
    times, values = ramp([(0, 0), (1e-9, 0), (2e-9, 0.9001)])
    assert waveform.settled(times, values, 1.0, 0.1, after=0) == pytest.approx(2e-9, abs=1e-12)


def test_value_at_outside_run_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.value_at([0, 1], [0, 1], 2)


# judging one run

def test_judge_restored_run_of_each_value():
    for stored in (0, 1):
        case = sleep.Case(stored, "q_complement", "fast")
        result = sleep.judge(run_table(stored), case, VDD)
        assert sleep.restored(result)
        assert result["q_error_pct"] < 0.01
        assert result["memorynode2_before_sleep_error_pct"] < 0.01
        assert result["removal_ns"] == pytest.approx(10.0, abs=0.01)
        # Q leaves the complement at 203 ns and is within 10 % 0.9 ns later, after SLEEP rose at 200.05 ns
        assert result["wake_time_ns"] == pytest.approx(3.85, abs=0.01)


def test_judge_sees_the_stored_sense():
    table = run_table(1)
    wrong = sleep.judge(table, sleep.Case(0, "q_complement", "fast"), VDD)
    assert not sleep.restored(wrong)
    assert wrong["q_error_pct"] == pytest.approx(100, abs=0.01)
    assert wrong["wake_time_ns"] is None


def test_judge_limit_of_restore():
    just_inside = sleep.judge(run_table(1, q_end=0.9 * VDD + 0.001), sleep.Case(1, "q_complement", "fast"), VDD)
    just_outside = sleep.judge(run_table(1, q_end=0.9 * VDD - 0.001), sleep.Case(1, "q_complement", "fast"), VDD)
    assert sleep.restored(just_inside)
    assert not sleep.restored(just_outside)
    node3_outside = sleep.judge(run_table(0, node3_end=0.9 * VDD - 0.001), sleep.Case(0, "gated_high", "slow"), VDD)
    assert not sleep.restored(node3_outside)


def test_judge_capture_error():
    result = sleep.judge(run_table(0, memorynode2_before=0.5), sleep.Case(0, "gated_high", "fast"), VDD)
    assert result["memorynode2_before_sleep_error_pct"] == pytest.approx(0.5 / VDD * 100, rel=0.01)


def test_wake_time_counts_from_sleep_rising():
    result = sleep.judge(run_table(1), sleep.Case(1, "q_complement", "fast"), VDD)
    late = run_table(1)
    late["v(q)"] = [value if time < 203e-9 else (0 if time < 230e-9 else VDD)
                    for time, value in zip(late["time"], late["v(q)"])]
    later = sleep.judge(late, sleep.Case(1, "q_complement", "fast"), VDD)
    assert later["wake_time_ns"] == pytest.approx(30, abs=0.2)
    assert result["wake_time_ns"] < later["wake_time_ns"]


# picking the worst

GOOD = {"memorynode2_before_sleep_error_pct": 1.0, "q_error_pct": 0.5, "node3_error_pct": 0.1,
        "slaveout_error_pct": 0.2, "memorynode2_error_pct": 0.1, "removal_ns": 10, "wake_time_ns": 3.0}

def test_figures_pick_worst_in_both_orders():
    bad = dict(GOOD, q_error_pct=40.0, wake_time_ns=7.0)
    one, other = sleep.Case(1, "gated_high", "fast"), sleep.Case(1, "q_complement", "slow")
    zero = sleep.Case(0, "gated_high", "fast")
    for order in ([(one, GOOD), (other, bad)], [(other, bad), (one, GOOD)]):
        out = sleep.figures(order + [(zero, GOOD)])
        assert out["restore_error_pct_stored1"] == 40.0
        assert out["restore_error_pct_stored0"] == 0.5
        assert out["wake_time_ns"] == 7.0


def test_upset_start_has_its_own_figure():
    lost = dict(GOOD, slaveout_error_pct=100.0, wake_time_ns=None)
    out = sleep.figures([(sleep.Case(0, "gated_high", "fast"), GOOD), (sleep.Case(1, "gated_high", "fast"), GOOD),
                         (sleep.Case(1, "slaveout_low", "fast"), lost)])
    assert out["upset_restore_error_pct_stored1"] == 100.0
    assert out["restore_error_pct_stored1"] == 0.5
    assert out["wake_time_ns"] == 3.0


def test_figures_leave_out_wake_time_when_a_run_never_settles():
    lost = dict(GOOD, q_error_pct=100.0, wake_time_ns=None)
    out = sleep.figures([(sleep.Case(0, "gated_high", "fast"), GOOD), (sleep.Case(1, "gated_high", "fast"), lost)])
    assert "wake_time_ns" not in out
    assert out["restore_error_pct_stored1"] == 100.0


def test_figures_without_runs_fail():
    with pytest.raises(ValueError):
        sleep.figures([])


# removal search

def search(threshold, **limits):
    tried = []

    def trial(case):
        tried.append(case.sleep_offset)
        return case.sleep_offset >= threshold

    return sleep.removal_search(1, "fast", trial, **limits), tried


def test_removal_search_brackets_from_above():
    found, tried = search(-2.0e-9, lowest=-4.5e-9, highest=1e-9, steps=6)
    assert len(tried) == 8
    assert -2.0e-9 <= found <= -2.0e-9 + 5.5e-9 / 2 ** 6


def test_removal_search_just_past_each_end():
    found, tried = search(1e-9 + 1e-15, lowest=-4.5e-9, highest=1e-9, steps=6)
    assert found is None and len(tried) == 1
    found, tried = search(1e-9, lowest=-4.5e-9, highest=1e-9, steps=6)
    assert found is not None and found <= 1e-9
    found, tried = search(-4.5e-9, lowest=-4.5e-9, highest=1e-9, steps=6)
    assert found == -4.5e-9 and len(tried) == 2
    found, tried = search(-4.5e-9 + 1e-15, lowest=-4.5e-9, highest=1e-9, steps=6)
    assert found > -4.5e-9 and len(tried) == 8


def test_worst_removal_in_both_orders():
    assert sleep.removal_time([-2e-9, 0.5e-9]) == 0.5e-9
    assert sleep.removal_time([0.5e-9, -2e-9]) == 0.5e-9
    assert sleep.removal_time([0.5e-9, None]) is None


# reading ngspice's output

def test_read_table(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(q)\n0 0.1\n1e-9 1.2\n")
    assert spice.read_table(path, ["v(q)"])["v(q)"] == [0.1, 1.2]


@pytest.mark.parametrize("text", [
    "",
    "time v(x)\n0 0.1\n1e-9 1.2\n",
    "time v(q)\n0 0.1\n1e-9\n",
    "time v(q)\n0 0.1\n1e-9 abc\n",
    "time v(q)\n0 0.1\n1e-9 nan\n",
    "time v(q)\n1e-9 0.1\n0 1.2\n",
    "time v(q)\n0 0.1\n",
])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_table(path, ["v(q)"])


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "waves.txt", ["v(q)"])


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "echo 'Error: unknown subckt: xdut'\n",
    "echo 'Warning: IC on non-existent node xdut.memorynode9'\n",
    "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-9'\n",
])
def test_run_fails_on_a_failed_simulation(tmp_path, fake_ngspice, script):
    fake_ngspice(script)
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "run", "deck.sp", "title\n.end\n")


def test_run_leaves_out_pdk(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("echo \"pdk=${PDK:-unset} threads=$OMP_NUM_THREADS\"\n")
    monkeypatch.setenv("PDK", "nokit")
    text = spice.run(tmp_path / "run", "deck.sp", "title\n.end\n")
    assert "pdk=unset threads=1" in text
    assert "PDK_ROOT/ihp-sg13g2" in (tmp_path / "run" / ".spiceinit").read_text()


# corners and the netlist

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ
.temp 25
"""


def test_lib_sections_cross_the_corner():
    out = spice.lib_sections(HEADER, "ff", "ss")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ff_mismatch" in out
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in out
    assert "res_typ" in out


def test_corner_header_of_a_crossed_corner():
    out = sleep.corner_header(HEADER + ".param models=lvff_hvss\n", "lvff_hvss")
    assert "mos_ff_mismatch" in out and "mos_ss_mismatch" in out
    assert ".param models" not in out
    assert sleep.corner_header(HEADER, "") == HEADER
    with pytest.raises(spice.SpiceError):
        sleep.corner_header(HEADER, "nokit")


def test_lib_sections_missing_or_twice_fails():
    with pytest.raises(spice.SpiceError):
        spice.lib_sections(HEADER.replace("cornerMOShv", "cornerHBT"), "ff", "ss")
    with pytest.raises(spice.SpiceError):
        spice.lib_sections(HEADER + ".lib /kit/models/cornerMOSlv.lib mos_ss\n", "ff", "ss")


NETLIST = """* extracted
.subckt knot_rdff_1 D CLK SLEEP Q VDD VSS VGND
X0 node3 clkb masterout VDD sg13_lv_pmos w=1u l=0.13u
X1 slaveout SLEEP memorynode2 VSS sg13_hv_nmos w=0.3u l=0.45u
X2 VDD sleep_b net_1 VDD sg13_lv_pmos w=1u l=0.13u
C0 node3 VSS 1f
.ends
"""


def test_gated_nets_leave_out_ports_and_kept_nets():
    assert sleep.gated_nets(NETLIST) == ["clkb", "masterout", "net_1", "node3", "slaveout"]


def test_gated_nets_of_a_wrong_netlist_fail():
    with pytest.raises(spice.SpiceError):
        sleep.gated_nets(NETLIST.replace("knot_rdff_1", "knot_maj3_1"))
    with pytest.raises(spice.SpiceError):
        sleep.gated_nets(NETLIST.replace("slaveout", "q"))


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert sleep.main() != 0


def test_unknown_models_fail(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, HEADER, NETLIST, dir=tmp_path, vdd=1.2, models="nokit")
    assert sleep.main() != 0


def test_fixture_of_a_cell_without_an_entry_or_a_fixture_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert "knot_footer_switch" in sleep.fixture_of(ROOT / "signoff" / "knot.toml")
    entries = ROOT / "tests" / "cases" / "cell_entries.toml"
    with pytest.raises(spice.SpiceError, match="entry for knot_rdff_1"):
        sleep.fixture_of(entries)
    with pytest.raises(spice.SpiceError, match="gives knot_footer_w8 no fixture"):
        sleep.fixture_of(entries, "knot_footer_w8")


# wake plot

def test_wake_plot_writes_a_png(tmp_path):
    table = run_table(1)
    table["v(vgnd)"] = [0.0] * len(table["time"])
    names = ["time"] + [f"v({signal})" for signal in sleep.SIGNALS]
    lines = [" ".join(names)] + [" ".join(f"{table[name][index]:.6e}" for name in names)
                                 for index in range(len(table["time"]))]
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    sleep.plot_wake(tmp_path, tmp_path / "wake.png")
    assert (tmp_path / "wake.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_wake_plot_of_a_missing_run_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        sleep.plot_wake(tmp_path, tmp_path / "wake.png")


@pytest.mark.parametrize("models, seed, searched", [
    ("", "", True), ("sf", "", False), ("lvff_hvss", "", False), ("", "1", False), ("", "30", False)])
def test_removal_searches_only_on_the_corners_and_their_bounds(models, seed, searched):
    assert sleep.removal_searched(models, seed) is searched


def test_an_operating_point_whose_last_fallback_failed_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'Warning: Dynamic gmin stepping failed'\necho 'Warning: source stepping failed'\n"
                 "echo 'i(vdd0) = 1.4e-06' > values.txt\n")
    with pytest.raises(spice.SpiceError, match="source stepping failed"):
        spice.run(tmp_path, "op.sp", "* op\n.end\n")


def test_an_operating_point_that_recovers_by_gmin_stepping_passes(tmp_path, fake_ngspice):
    fake_ngspice("echo 'Note: Starting dynamic gmin stepping'\necho 'Note: Dynamic gmin stepping completed'\n")
    spice.run(tmp_path, "op.sp", "* op\n.end\n")
