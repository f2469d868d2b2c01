import math
import os
import stat
from itertools import product

import pytest

from knot import liberty, spice
from knot.characterise import cells, measure
from knot.characterise.deck import Bench, Corner, Wave, ramp_of
from knot.characterise.logic import sensitive_sides
from knot.characterise.measure import MeasureError

VDD = 1.2


def line(points, step=1e-12):
    times, values = [], []
    for (start, level), (end, next_level) in zip(points, points[1:]):
        count = max(1, round((end - start) / step))
        for index in range(count):
            times.append(start + (end - start) * index / count)
            values.append(level + (next_level - level) * index / count)
    times.append(points[-1][0])
    values.append(points[-1][1])
    return times, values


def edge_table(delay=50e-12, ramp=100e-12, top=VDD):
    times, source = line([(0, 0), (1e-9, 0), (1e-9 + ramp, VDD), (3e-9, VDD)])
    _, target = line([(0, 0), (1e-9 + delay, 0), (1e-9 + delay + ramp, top), (3e-9, top)])
    return {"time": times, "v(a)": source, "v(x)": target}


# crossings, delays and slews

def test_delay_between_mid_points():
    table = edge_table(delay=50e-12)
    start, delay = measure.delay(table, "v(a)", "v(x)", VDD, "rise", "rise", 0)
    assert start == pytest.approx(1.05e-9, abs=2e-12)
    assert delay == pytest.approx(50e-12, abs=2e-12)


def test_slew_of_a_straight_ramp_is_six_tenths_of_it():
    table = edge_table(ramp=200e-12)
    assert measure.slew(table, "v(x)", VDD, "rise", 0) == pytest.approx(120e-12, abs=2e-12)


def test_ramp_of_a_slew():
    assert ramp_of(0.6e-9) == pytest.approx(1e-9)


def test_output_just_short_of_its_mid_point_fails():
    table = edge_table(top=0.5 * VDD - 1e-3)
    with pytest.raises(MeasureError):
        measure.delay(table, "v(a)", "v(x)", VDD, "rise", "rise", 0)


def test_output_just_past_its_mid_point_is_measured():
    table = edge_table(top=0.5 * VDD + 1e-3)
    _, delay = measure.delay(table, "v(a)", "v(x)", VDD, "rise", "rise", 0)
    assert delay > 50e-12


def test_slew_needs_the_upper_threshold():
    table = edge_table(top=0.8 * VDD - 1e-3)
    with pytest.raises(MeasureError):
        measure.slew(table, "v(x)", VDD, "rise", 0)


def test_level_at_the_band_edge():
    times, values = line([(0, 0), (1e-9, 0.1 * VDD - 1e-4)])
    table = {"time": times, "v(q)": values}
    assert measure.level("Q", table, "v(q)", 1e-9, 0, VDD)
    times, values = line([(0, 0), (1e-9, 0.1 * VDD + 1e-4)])
    table = {"time": times, "v(q)": values}
    assert not measure.level("Q", table, "v(q)", 1e-9, 0, VDD)


# energy and charge

def test_integral_of_a_constant_current():
    times, values = line([(0, -1e-6), (1e-9, -1e-6)], step=1e-10)
    table = {"time": times, "i(vvdd)": values}
    assert measure.supply_energy(table, VDD, 0.2e-9, 0.7e-9) == pytest.approx(VDD * 1e-6 * 0.5e-9)


def test_integral_outside_the_run_fails():
    times, values = line([(0, 1.0), (1e-9, 1.0)], step=1e-10)
    with pytest.raises(MeasureError):
        measure.integral({"time": times, "i(vvdd)": values}, "i(vvdd)", 0.5e-9, 1.5e-9)


def test_non_finite_figure_fails():
    with pytest.raises(MeasureError):
        measure.finite("delay", math.nan)
    with pytest.raises(MeasureError):
        measure.finite("delay", math.inf)


# worst cases and searches

def test_worst_in_both_orders():
    assert measure.worst([1e-10, 2e-10]) == 2e-10
    assert measure.worst([2e-10, 1e-10]) == 2e-10


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan])


def test_search_ends_within_its_resolution_above_the_edge():
    edge = 0.3
    found = measure.least_passing(lambda value: value >= edge, 0.0, 1.0, 10)
    assert edge <= found <= edge + 1 / 1024


def test_search_just_past_each_end():
    assert measure.least_passing(lambda value: value >= 1e-6, 0.0, 1.0, 8) <= 1 / 256
    assert measure.least_passing(lambda value: value >= 1.0 - 1e-6, 0.0, 1.0, 8) == 1.0
    with pytest.raises(MeasureError):
        measure.least_passing(lambda value: value >= 1.0 + 1e-6, 0.0, 1.0, 8)


def test_search_with_a_floor_stops_at_a_passing_low_end():
    assert measure.least_passing(lambda value: value >= 0.0, 0.0, 1.0, 8, floor=True) == 0.0
    assert 1e-6 <= measure.least_passing(lambda value: value >= 1e-6, 0.0, 1.0, 8, floor=True) <= 1 / 256


def test_search_counts_its_trials():
    trials = []
    measure.least_passing(lambda value: trials.append(value) or value > 0.5, 0.0, 1.0, 6)
    assert len(trials) == 7


# stimulus

def test_edge_is_placed_by_its_mid_point():
    wave = Wave(0.0).edge(2e-9, VDD, 1e-9)
    assert wave.points[-2:] == [pytest.approx((1.5e-9, 0.0)), pytest.approx((2.5e-9, VDD))]


def test_overlapping_edges_fail():
    with pytest.raises(MeasureError):
        Wave(0.0).edge(2e-9, VDD, 1e-9).edge(2.2e-9, 0.0, 1e-9)


def test_pulse_narrower_than_its_ramp_keeps_the_slope():
    wave = Wave(0.0).pulse(2e-9, 0.5e-9, 1e-9, VDD)
    begin, peak, end = wave.points[-3:]
    assert peak[1] == pytest.approx(0.75 * VDD)
    assert (peak[1] - begin[1]) / (peak[0] - begin[0]) == pytest.approx(VDD / 1e-9)
    assert end[0] - begin[0] == pytest.approx(1.5e-9)


def test_pulse_width_between_mid_points():
    wave = Wave(VDD).pulse(2e-9, 3e-9, 1e-9, 0.0)
    times = [time for time, _ in wave.points[1:]]
    assert times == pytest.approx([1.5e-9, 2.5e-9, 4.5e-9, 5.5e-9])


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def tiny_bench(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A X VDD VSS VGND\n.ends\n")
    return Bench("cell", netlist, Corner("tt", "tt", VDD, 25))


@pytest.mark.parametrize("waves", [
    " time v(a) v(x) v(vgnd) i(va) i(vvdd)\n 0 0 0 0 0 0\n 1e-9 1.2 1.2 0 0 zero\n",
    " time v(a) v(x) v(vgnd) i(va) i(vvdd)\n 0 0 0 0 0 0\n 1e-9 1.2 1.2 0\n",
    " time v(a) v(x) i(va) i(vvdd)\n 0 0 0 0 0\n 1e-9 1.2 1.2 0 0\n",
    " time v(a) v(x) v(vgnd) i(va) i(vvdd)\n 0 0 0 0 0 0\n 1e-9 1.2 1.2 0 0 0\n 0.5e-9 1.2 1.2 0 0 0\n",
    "",
    None,
])
def test_garbled_or_missing_waveforms_fail(tmp_path, monkeypatch, waves):
    kit_folder(tmp_path, monkeypatch)
    script = "true\n" if waves is None else f"printf '%s' '{waves}' > waves.txt\n"
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    bench = tiny_bench(tmp_path)
    with pytest.raises(MeasureError):
        bench.run(tmp_path / "run", {"A": Wave(0.0).edge(1e-9, VDD)}, 2e-9)


def test_a_time_written_twice_is_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 0.6\n 1e-9 0.6\n 2e-9 1.2\n")
    table = measure.read(path, ["v(a)"])
    assert measure.value_at("A", table["time"], table["v(a)"], 1.5e-9) == pytest.approx(0.9)
    assert measure.crossing("A", table["time"], table["v(a)"], 0.9, "rise") == pytest.approx(1.5e-9)


def kit_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/models").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib").write_text("")


def test_operating_point_reads_its_values(tmp_path, monkeypatch):
    kit_folder(tmp_path, monkeypatch)
    fake_ngspice(tmp_path, "printf 'i(vvdd) = -2.13e-11\\nv(q) = 1.19e+00\\n' > values.txt\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    values = tiny_bench(tmp_path).operating_point(tmp_path / "op", {}, {}, ["i(vvdd)", "v(q)"])
    assert values == {"i(vvdd)": -2.13e-11, "v(q)": 1.19}


@pytest.mark.parametrize("written", [
    "i(vvdd) = -2.13e-11\\n",
    "i(vvdd) = -2.13e-11\\nv(q) = nan\\n",
    "i(vvdd) = -2.13e-11\\nv(q) = 1.2x\\n",
    "i(vvdd) = -2.13e-11\\nv(q) = 1.2\\nv(q) = 1.2\\n",
    "i(vvdd) -2.13e-11\\nv(q) = 1.2\\n",
    None,
])
def test_missing_garbled_or_repeated_values_fail(tmp_path, monkeypatch, written):
    kit_folder(tmp_path, monkeypatch)
    fake_ngspice(tmp_path, "true\n" if written is None else f"printf '{written}' > values.txt\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError):
        tiny_bench(tmp_path).operating_point(tmp_path / "op", {}, {}, ["i(vvdd)", "v(q)"])


def test_header_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError):
        tiny_bench(tmp_path).transient({}, 1e-9)


def test_singular_matrix_passes_only_once_gmin_stepping_completes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'Warning: singular matrix:  check node xdut.clkb'\n"
                           "echo 'Note: Dynamic gmin stepping completed'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    spice.run(tmp_path / "one", "op.sp", "t\n.end\n", recovered=("Warning: singular matrix",))
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "two", "op.sp", "t\n.end\n")
    fake_ngspice(tmp_path, "echo 'Warning: singular matrix:  check node xdut.clkb'\n")
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "three", "op.sp", "t\n.end\n", recovered=("Warning: singular matrix",))


# arcs of the voter

def test_voter_sides():
    sensitive, quiet = sensitive_sides(cells.majority, ("A", "B", "C"), "A")
    assert sensitive == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert quiet == [{"B": 0, "C": 0}, {"B": 1, "C": 1}]


def voter_results(slow_side, bench):
    """Made-up voter results in which one side state of each pin is 10 ps slower."""
    plan = cells.VoterJobs("knot_maj3_1", bench, bench.netlist.parent)
    results = {}
    for key in plan.jobs():
        if key[0] == "leakage":
            results[key] = 100e-12
            continue
        _, pin, side, slew, load = key
        extra = 10e-12 if side == slow_side[pin] else 0.0
        arc = {"delay": 100e-12 + extra, "slew": 50e-12 + extra, "energy": 1e-15, "capacitance": 2e-15}
        results[key] = {"rise": dict(arc, output="rise"), "fall": dict(arc, output="fall")}
    return results


@pytest.mark.parametrize("order", [0, 1])
def test_voter_tables_take_the_slowest_side_in_both_orders(order, tmp_path):
    slow_side = {}
    for pin in ("A", "B", "C"):
        sensitive, _ = sensitive_sides(cells.majority, ("A", "B", "C"), pin)
        slow_side[pin] = tuple(sorted(sensitive[order].items()))
    bench = tiny_bench(tmp_path)
    cell = cells.VoterJobs("knot_maj3_1", bench, tmp_path).liberty(voter_results(slow_side, bench), 50.8)
    output = next(pin for pin in cell.pins if pin.name == "X")
    for timing in output.timings:
        assert timing.tables["cell_rise"].values[0][0] == pytest.approx(0.110)
        assert timing.tables["fall_transition"].values[-1][-1] == pytest.approx(0.060)


# the Liberty writer

def test_leakage_of_the_cell_is_the_mean_of_its_states():
    cell = liberty.Cell("x", 1.0, [], [("A", 100.0), ("!A", 300.0)])
    text = "\n".join(liberty.write_cell(cell))
    assert "cell_leakage_power : 200;" in text


def test_table_rows_follow_the_index():
    table = liberty.Table([[1, 2], [3, 4]], (0.1, 0.2), (0.01, 0.02))
    text = "\n".join(liberty.write_table("cell_rise", table, "delay", 0))
    assert 'index_1 ("0.1, 0.2");' in text
    assert '"1, 2", \\\n  "3, 4"' in text


def test_flip_flop_leakage_states_split_by_sleep_and_stored_value(tmp_path):
    plan = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path)
    keys = [key for key in plan.jobs() if key[0] == "leakage"]
    assert len(keys) == 12
    assert {(key[1], key[4]) for key in keys} == {(0, 0), (0, 1), (1, 0), (1, 1)}
