import math
from itertools import product
from pathlib import Path

import pytest

from conftest import ramp
from knot.characterise import liberty
from knot.bench import spice
from knot.characterise import cells, flipflop, measure
from knot.characterise.__main__ import KINDS, bench_for
from knot.characterise.deck import Bench, Corner, Wave, ramp_of
from knot.characterise.flipflop import FlipFlop
from knot.characterise.logic import sensitive_sides
from knot.characterise.measure import MeasureError

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]
ENTRIES = ROOT / "tests" / "cases" / "cell_entries.toml"
ONE_COPY = ROOT / "tests" / "cases" / "retention_one_copy.spice"
THREE_COPIES = ROOT / "tests" / "cases" / "retention_three_copies.spice"


def written_zero(stop, saves):
    """The writing run of a cell that stores 0, with Q and every saved net at 0 V."""
    times = [0.0, stop]
    return {"time": times, "v(q)": [0.0, 0.0], **{f"v({save})": [0.0, 0.0] for save in saves}}


def edge_table(delay=50e-12, rise=100e-12, top=VDD):
    times, source = ramp([(0, 0), (1e-9, 0), (1e-9 + rise, VDD), (3e-9, VDD)], step=1e-12)
    _, target = ramp([(0, 0), (1e-9 + delay, 0), (1e-9 + delay + rise, top), (3e-9, top)], step=1e-12)
    return {"time": times, "v(a)": source, "v(x)": target}


# crossings, delays and slews

def test_delay_between_mid_points():
    table = edge_table(delay=50e-12)
    start, delay = measure.delay(table, "v(a)", "v(x)", VDD, "rise", "rise", 0)
    assert start == pytest.approx(1.05e-9, abs=2e-12)
    assert delay == pytest.approx(50e-12, abs=2e-12)


def test_slew_of_a_straight_ramp_is_six_tenths_of_it():
    table = edge_table(rise=200e-12)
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
    times, values = ramp([(0, 0), (1e-9, 0.1 * VDD - 1e-4)], step=1e-12)
    table = {"time": times, "v(q)": values}
    assert measure.level("Q", table, "v(q)", 1e-9, 0, VDD)
    times, values = ramp([(0, 0), (1e-9, 0.1 * VDD + 1e-4)], step=1e-12)
    table = {"time": times, "v(q)": values}
    assert not measure.level("Q", table, "v(q)", 1e-9, 0, VDD)


# energy and charge

def test_integral_of_a_constant_current():
    times, values = ramp([(0, -1e-6), (1e-9, -1e-6)], step=1e-10)
    table = {"time": times, "i(vvdd)": values}
    assert measure.supply_energy(table, VDD, 0.2e-9, 0.7e-9) == pytest.approx(VDD * 1e-6 * 0.5e-9)


def test_integral_outside_the_run_fails():
    times, values = ramp([(0, 1.0), (1e-9, 1.0)], step=1e-10)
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


def searched(thresholds, steps=6, floor=False):
    """The search over trials that pass from their thresholds on, and the points each trial ran at."""
    tried = [[] for _ in thresholds]

    def trial(number, threshold):
        return lambda value: tried[number].append(value) or value >= threshold

    trials = [trial(number, threshold) for number, threshold in enumerate(thresholds)]
    return measure.least_passing_all(trials, 0.0, 1.0, steps, floor), tried


def test_search_of_all_trials_finds_the_greatest_least_point_in_any_order():
    # on the grid of 1/64 the least points of 0.30, 0.55 and 0.10 are 20/64, 36/64 and 7/64
    for order in ([0.30, 0.55, 0.10], [0.55, 0.10, 0.30], [0.10, 0.30, 0.55]):
        found, _ = searched(order)
        assert found == pytest.approx(36 / 64)


def test_search_of_all_trials_equals_the_worst_whole_search():
    for thresholds in ([0.2, 0.21], [0.21, 0.2], [0.9, 0.05, 0.6], [0.0, 0.0], [1 / 64, 63 / 64]):
        whole = max(measure.least_passing(lambda value, edge=edge: value >= edge, 0.0, 1.0, 6) for edge in thresholds)
        assert searched(thresholds)[0] == pytest.approx(whole)


def test_a_later_trial_that_passes_at_the_point_found_runs_once():
    found, tried = searched([0.5, 0.2, 0.5])
    assert found == pytest.approx(0.5)
    assert len(tried[0]) == 7 and tried[1] == [pytest.approx(0.5)] and tried[2] == [pytest.approx(0.5)]


def test_a_later_trial_just_past_the_point_found_moves_it_one_step():
    found, tried = searched([0.5, 0.5 + 1e-9])
    assert found == pytest.approx(0.5 + 1 / 64)
    assert tried[1] == [pytest.approx(0.5), pytest.approx(0.5 + 1 / 64)]


def test_search_of_all_trials_just_past_the_end_fails():
    assert searched([0.1, 1.0])[0] == 1.0
    with pytest.raises(MeasureError):
        searched([0.1, 1.0 + 1e-9])
    with pytest.raises(MeasureError):
        searched([1.0 + 1e-9, 0.1])
    with pytest.raises(MeasureError):
        measure.least_passing_all([], 0.0, 1.0, 6)


def test_search_of_all_trials_with_a_floor():
    found, tried = searched([0.0, 0.0], floor=True)
    assert found == 0.0 and tried[1] == [0.0]
    assert searched([0.0, 0.3], floor=True)[0] == pytest.approx(20 / 64)


def test_search_of_all_trials_with_a_margin_moves_up_by_whole_intervals():
    found, _ = searched([0.30, 0.55])
    trials = [lambda value, edge=edge: value >= edge for edge in (0.30, 0.55)]
    assert measure.least_passing_all(trials, 0.0, 1.0, 6, margin=1) == pytest.approx(found + 1 / 64)
    assert measure.least_passing_all(trials, 0.0, 1.0, 6, margin=0) == pytest.approx(found)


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
def test_garbled_or_missing_waveforms_fail(tmp_path, monkeypatch, fake_ngspice, waves):
    kit_folder(tmp_path, monkeypatch)
    script = "true\n" if waves is None else f"printf '%s' '{waves}' > waves.txt\n"
    fake_ngspice(script)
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


def test_operating_point_reads_its_values(tmp_path, monkeypatch, fake_ngspice):
    kit_folder(tmp_path, monkeypatch)
    fake_ngspice("printf 'i(vvdd) = -2.13e-11\\nv(q) = 1.19e+00\\n' > values.txt\n")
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
def test_missing_garbled_or_repeated_values_fail(tmp_path, monkeypatch, fake_ngspice, written):
    kit_folder(tmp_path, monkeypatch)
    fake_ngspice("true\n" if written is None else f"printf '{written}' > values.txt\n")
    with pytest.raises(MeasureError):
        tiny_bench(tmp_path).operating_point(tmp_path / "op", {}, {}, ["i(vvdd)", "v(q)"])


def test_header_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError):
        tiny_bench(tmp_path).transient({}, 1e-9)


def test_singular_matrix_passes_only_once_gmin_stepping_completes(tmp_path, fake_ngspice):
    fake_ngspice("echo 'Warning: singular matrix:  check node xdut.clkb'\n"
                 "echo 'Note: Dynamic gmin stepping completed'\n")
    spice.run(tmp_path / "one", "op.sp", "t\n.end\n", recovered=("Warning: singular matrix",))
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "two", "op.sp", "t\n.end\n")
    fake_ngspice("echo 'Warning: singular matrix:  check node xdut.clkb'\n")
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


RECOVERY = 40e-12
REMOVAL = 30e-12


def flip_flop_results(plan, slow_side=0, slow_data=0, recovery=RECOVERY, removal=REMOVAL):
    """Made-up flip-flop results: one side state of the enable and one data value of each
    pulse 10 ps slower, recovery and removal as given, and edges of every input told apart
    by their energy."""
    wake = {"recovery": recovery, "removal": removal}
    results = {}
    keys = list(plan.jobs()) + [("recovery",), ("removal",)]
    for key in keys:
        kind = key[0]
        if kind == "clock_to_q":
            results[key] = {"rise": (300e-12, 100e-12, 20e-15), "fall": (310e-12, 90e-12, 25e-15)}
        elif kind == "enable":
            extra = 10e-12 if key[4] == slow_side else 0.0
            results[key] = (700e-12 + extra, 150e-12 + extra, 1.3e-9 + extra, 0.5e-9)
        elif kind == "pulse":
            results[key] = 200e-12 + (10e-12 if key[2] == slow_data else 0.0)
        elif kind in ("recovery", "removal"):
            results[key] = wake[kind]
        elif kind == "input":
            results[key] = ({"rise": 5e-15, "fall": 5e-15}, {"rise": 1e-15, "fall": 3e-15})
        elif kind in ("setup", "hold", "q_capacitance"):
            results[key] = 50e-12 if kind != "q_capacitance" else 7e-15
        else:
            results[key] = 100e-12
    return results


@pytest.mark.parametrize("order", [0, 1])
def test_flip_flop_tables_take_the_slowest_side_and_data_in_both_orders(order, tmp_path):
    plan = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path)
    cell = plan.liberty(flip_flop_results(plan, slow_side=order, slow_data=order), 135.48)
    pins = {pin.name: pin for pin in cell.pins}
    enable = next(timing for timing in pins["Q"].timings if timing.timing_type == "three_state_enable")
    assert enable.tables["cell_rise"].values[2][3] == pytest.approx(0.710)
    assert enable.tables["fall_transition"].values[0][0] == pytest.approx(0.160)
    pulse = pins["CLK"].timings[0].tables["rise_constraint"]
    assert pulse.values == pytest.approx([0.210] * len(cells.PULSE_SLEWS))


def sleep_constraint(cell, timing_type, table):
    sleep = next(pin for pin in cell.pins if pin.name == "SLEEP")
    return next(timing for timing in sleep.timings if timing.timing_type == timing_type).tables[table].values


def test_flip_flop_recovery_and_removal_carry_their_searches(tmp_path):
    plan = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path)
    cell = plan.liberty(flip_flop_results(plan), 135.48)
    assert sleep_constraint(cell, "recovery_rising", "rise_constraint") == pytest.approx(0.040)
    assert sleep_constraint(cell, "removal_falling", "fall_constraint") == pytest.approx(0.030)


def pulse_results(plan, widths):
    """Made-up CLK-high widths of each data value at each slew of the pulse table."""
    return {key: widths[(key[2], key[3])] for key in plan.jobs() if key[:2] == ("pulse", "high")}


@pytest.mark.parametrize("slower", [0, 1])
def test_recovery_and_removal_take_the_liberty_width_at_each_clock_slew(slower, tmp_path):
    plan = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path)
    widths = {(data, slew): (300e-12 if data == slower else 200e-12) + index * 100e-12
              for data in (0, 1) for index, slew in enumerate(cells.PULSE_SLEWS)}
    later = plan.later_jobs(pulse_results(plan, widths))
    assert set(later) == {("recovery",), ("removal",)}
    for (kind,), (call, cases) in later.items():
        assert call == (plan.cell.recovery if kind == "recovery" else plan.cell.removal)
        assert len(cases) == 2 * len(cells.PULSE_SLEWS) * len(cells.WAKE_SLEWS) * len(cells.LOADS)
        assert {case[:3] + case[4:] for case in cases} == \
            set(product((0, 1), cells.WAKE_SLEWS, cells.PULSE_SLEWS, cells.LOADS))
        for _, _, clock_slew, width, _ in cases:
            assert width == pytest.approx(300e-12 + cells.PULSE_SLEWS.index(clock_slew) * 100e-12)
        assert cases[0][:3] + cases[0][4:] == (1, cells.WAKE_SLEWS[-1], cells.PULSE_SLEWS[0], cells.PULSE_LOADS[0])


def test_triple_recovery_and_removal_take_the_largest_load(tmp_path):
    plan = cells.TripleFlipFlopJobs("knot_tmrdff_1", tiny_bench(tmp_path), tmp_path)
    single = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path).jobs()
    reference = {key: 0.0 for key in single if key[0] in ("setup", "hold")}
    widths = {(data, slew): 400e-12 for data in (0, 1) for slew in cells.PULSE_SLEWS}
    later = plan.later_jobs(pulse_results(plan, widths), reference)
    for key in (("recovery",), ("removal",)):
        cases = later[key][1]
        assert len(cases) == 2 * len(cells.PULSE_SLEWS) * len(cells.WAKE_SLEWS)
        assert {case[4] for case in cases} == {0.3e-12}


def test_recovery_and_removal_without_the_widths_fail(tmp_path):
    plan = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path)
    with pytest.raises(KeyError):
        plan.later_jobs({})


@pytest.mark.parametrize("level, loaded", [("high", True), ("low", False)])
def test_only_the_clock_high_width_takes_every_load(level, loaded, tmp_path):
    plan = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path)
    for key, call in plan.jobs().items():
        if key[:2] == ("pulse", level):
            assert (sorted(call[-1]) == cells.LOADS if loaded else len(call) == 4)


def test_triple_clock_high_width_takes_one_load(tmp_path):
    plan = cells.TripleFlipFlopJobs("knot_tmrdff_1", tiny_bench(tmp_path), tmp_path)
    highs = [call for key, call in plan.jobs().items() if key[:2] == ("pulse", "high")]
    assert len(highs) == 2 * len(cells.PULSE_SLEWS)
    assert all(call[-1] == [0.0648e-12] for call in highs)


@pytest.mark.parametrize("pin", ["CLK", "D", "SLEEP"])
def test_input_energy_keeps_each_edge_in_its_own_table(pin, tmp_path):
    plan = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path)
    cell = plan.liberty(flip_flop_results(plan), 135.48)
    power = next(pin_ for pin_ in cell.pins if pin_.name == pin).powers[0]
    assert power.tables["rise_power"].values[0] == pytest.approx(0.001)
    assert power.tables["fall_power"].values[0] == pytest.approx(0.003)


class SpikeBench:
    """Stands in for ngspice: VDD delivers 1 uA only while the named pin's first edge ramps."""

    corner = Corner("tt", "tt", VDD, 25)
    cell, netlist = "knot_rdff_1", ONE_COPY

    def __init__(self, pin):
        self.pin = pin

    def run(self, folder, sources, stop, saves=(), **options):
        if Path(folder).name.startswith("written"):
            return written_zero(stop, saves)
        wave = sources[self.pin]
        begin, end = wave.points[-4][0], wave.points[-3][0]
        times = [index * 1e-11 for index in range(int(stop / 1e-11) + 1)]
        supply = [-1e-6 if begin <= time <= end else 0.0 for time in times]
        # the cell sits at the stored 0 that every trial here starts from
        held = {"v(q)": [0.0] * len(times), "v(xdut.memorynode2)": [0.0] * len(times)}
        return {"time": times, "i(vvdd)": supply, f"i(v{self.pin.lower()})": [0.0] * len(times), **held}


@pytest.mark.parametrize("pin, first", [("CLK", "rise"), ("D", "rise"), ("SLEEP", "fall")])
def test_input_edges_name_each_edge_by_its_direction(pin, first, tmp_path):
    cell = FlipFlop(SpikeBench(pin), tmp_path)
    _, energies = cell.input_edges(pin, 0.174e-9, 0)
    other = "fall" if first == "rise" else "rise"
    assert energies[first] == pytest.approx(VDD * 1e-6 * ramp_of(0.174e-9), rel=0.05)
    assert abs(energies[other]) < 1e-18


# the level of every saved net that a StartBench is not told
OTHER_NETS = 0.6


class StartBench:
    """Stands in for ngspice: the cell's Q and MemoryNode2 nets sit at fixed levels, and every other net
    that a run saves at OTHER_NETS. It keeps each run's name, sources, end and initial conditions."""

    corner = Corner("tt", "tt", VDD, 25)

    def __init__(self, levels, three=False):
        self.levels = levels
        self.cell, self.netlist = ("knot_tmrdff_1", THREE_COPIES) if three else ("knot_rdff_1", ONE_COPY)
        self.initial = None
        self.runs = []

    def run(self, folder, sources, stop, initial=None, saves=(), **options):
        self.initial = initial
        self.runs.append((Path(folder).name, sources, stop, initial))
        times = [0.0, 0.5e-9, 1.0e-9, 1.5e-9, stop]
        columns = {net: [level] * len(times) for net, level in self.levels.items()}
        for save in saves:
            columns.setdefault(f"v({save})", [OTHER_NETS] * len(times))
        return {"time": times, **columns}


class RecordingBench(StartBench):
    """As StartBench, keeping the sources and loads of the last run."""

    def run(self, folder, sources, stop, initial=None, saves=(), **options):
        self.sources, self.loads = sources, options.get("loads")
        return super().run(folder, sources, stop, initial, saves, **options)


def mid_points(wave, direction, count=1):
    times, levels = zip(*wave.points)
    found, after = [], None
    for _ in range(count):
        found.append(measure.crossing("wave", times, levels, VDD / 2, direction, after))
        after = found[-1] + 1e-15
    return found


@pytest.mark.parametrize("clock_slew, width", [(0.0186e-9, 0.3e-9), (2.5074e-9, 0.9e-9)])
@pytest.mark.parametrize("offset", [0.0, 1.5e-9])
def test_removal_trial_places_sleep_after_the_pulse_of_the_width(clock_slew, width, offset, tmp_path):
    bench = RecordingBench(triple_levels(0.0, {"": 0.0}))
    FlipFlop(bench, tmp_path).removal_trial(1, 2.5074e-9, clock_slew, width, 0.0234e-12, offset)
    clock, sleep = bench.sources["CLK"], bench.sources["SLEEP"]
    rises, falls = mid_points(clock, "rise"), mid_points(clock, "fall")
    assert falls[0] - rises[0] == pytest.approx(width, abs=1e-15)
    assert mid_points(sleep, "fall")[0] - falls[0] == pytest.approx(offset, abs=1e-15)
    assert bench.loads == {"Q": 0.0234e-12}


@pytest.mark.parametrize("sleep_slew", [0.0186e-9, 2.5074e-9])
@pytest.mark.parametrize("offset", [0.0, 6e-9])
def test_recovery_trial_places_the_pulse_after_the_wake(sleep_slew, offset, tmp_path):
    bench = RecordingBench(triple_levels(0.0, {"": 0.0}))
    FlipFlop(bench, tmp_path).recovery_trial(0, sleep_slew, 0.6408e-9, 0.5e-9, 0.001e-12, offset)
    clock, sleep = bench.sources["CLK"], bench.sources["SLEEP"]
    rises, falls = mid_points(clock, "rise"), mid_points(clock, "fall")
    assert rises[0] - mid_points(sleep, "rise")[0] == pytest.approx(offset, abs=1e-15)
    assert falls[0] - rises[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert bench.loads == {"Q": 0.001e-12}


@pytest.mark.parametrize("kind, reach", [("recovery", flipflop.RECOVERY_REACH), ("removal", flipflop.REMOVAL_REACH)])
def test_recovery_and_removal_take_the_worst_load_in_either_order(kind, reach, tmp_path):
    # the light load needs 3 ns and the heavy one 1 ns
    needed = {0.0234e-12: 3e-9, 0.3e-12: 1e-9}
    cell = FlipFlop(StartBench({}), tmp_path)
    trial = lambda stored, sleep_slew, clock_slew, width, load, offset: offset >= needed[load]
    setattr(cell, f"{kind}_trial", trial)
    step = reach / 2 ** flipflop.SEARCH_STEPS
    for loads in ((0.0234e-12, 0.3e-12), (0.3e-12, 0.0234e-12)):
        cases = [(1, 2.5074e-9, 0.0186e-9, 0.3e-9, load) for load in loads]
        found = getattr(cell, kind)(cases)
        assert 3e-9 + flipflop.GUARD_STEPS * step <= found < 3e-9 + (flipflop.GUARD_STEPS + 1) * step


def test_only_the_clock_high_width_takes_the_guard(tmp_path):
    cell = FlipFlop(StartBench({}), tmp_path)
    cell.pulse_trial = lambda level, data, slew, width, load=None: width >= 1e-9
    step = (flipflop.PULSE_REACH + ramp_of(0.6408e-9)) / 2 ** flipflop.SEARCH_STEPS
    low = cell.pulse_width("low", 1, 0.6408e-9)
    assert 1e-9 <= low < 1e-9 + step
    assert cell.pulse_width("high", 1, 0.6408e-9) == pytest.approx(low + flipflop.GUARD_STEPS * step)


def test_pulse_trial_takes_its_load(tmp_path):
    bench = RecordingBench(triple_levels(0.0, {"": 0.0}))
    FlipFlop(bench, tmp_path).pulse_trial("high", 1, 0.0186e-9, 0.3e-9, 0.0648e-12)
    assert bench.loads == {"Q": 0.0648e-12}
    FlipFlop(bench, tmp_path).pulse_trial("high", 1, 0.0186e-9, 0.3e-9)
    assert bench.loads == {}


def triple_levels(q, copies):
    return {"v(q)": q, **{f"v(xdut.memorynode2{copy})": level for copy, level in copies.items()}}


def test_start_is_written_once_by_a_clock_pulse_and_taken_from_every_net(tmp_path):
    bench = StartBench(triple_levels(VDD, {"a": VDD, "b": VDD, "c": VDD}), three=True)
    cell = FlipFlop(bench, tmp_path, ("a", "b", "c"))
    cell.simulate("first", {}, 10e-9, 1)
    cell.simulate("second", {}, 10e-9, 1)
    assert [run[0] for run in bench.runs] == ["written1", "first", "second"]

    # the writing run starts from the stored levels, its CLK pulse ends before the state is taken
    name, sources, stop, initial = bench.runs[0]
    assert stop == flipflop.STARTED
    assert initial["q"] == VDD
    for copy in "abc":
        assert initial[f"xdut.memorynode2{copy}"] == VDD and initial[f"xdut.memorynode1{copy}"] == 0.0
        assert initial[f"xdut.node3{copy}"] == 0.0 and initial[f"xdut.slaveout{copy}"] == VDD
    times, levels = zip(*sources["CLK"].points)
    rises = measure.crossing("CLK", times, levels, VDD / 2, "rise")
    falls = measure.crossing("CLK", times, levels, VDD / 2, "fall", rises)
    assert (rises, falls) == pytest.approx((flipflop.WRITE_RISES, flipflop.WRITE_FALLS), abs=1e-15)
    assert times[-1] < flipflop.STARTED < 6e-9 and levels[-1] == 0.0
    assert sources["D"] == VDD and sources["SLEEP"] == VDD

    # each trial starts from the last levels of every net of that run
    started = bench.runs[1][3]
    assert started == bench.runs[2][3]
    # the case netlist has five nets in each copy and one of the voter
    assert started["q"] == VDD and started["xdut.memorynode2b"] == VDD
    assert started["xdut.node3a"] == OTHER_NETS and started["xdut.voten1"] == OTHER_NETS
    assert len(started) == 1 + 3 * 5 + 1


@pytest.mark.parametrize("value", [0, 1])
def test_trial_sources_keep_clock_low_and_data_at_the_value(value, tmp_path):
    clock, data = FlipFlop(StartBench({}), tmp_path).written(value)
    assert clock.points == [(0.0, 0.0)]
    assert data.points == [(0.0, VDD * value)]


@pytest.mark.parametrize("wrong", ["a", "c"])
def test_a_copy_that_does_not_start_at_the_stored_value_fails(wrong, tmp_path):
    copies = {copy: (0.5 * VDD if copy == wrong else VDD) for copy in "abc"}
    cell = FlipFlop(StartBench(triple_levels(VDD, copies), three=True), tmp_path, ("a", "b", "c"))
    with pytest.raises(MeasureError, match="does not leave the cell storing 1"):
        cell.simulate("start", {}, 10e-9, 1)


def test_a_start_level_just_inside_and_just_past_the_band(tmp_path):
    inside = FlipFlop(StartBench(triple_levels(0.91 * VDD, {"": VDD})), tmp_path)
    inside.simulate("inside", {}, 10e-9, 1)
    past = FlipFlop(StartBench(triple_levels(0.89 * VDD, {"": VDD})), tmp_path)
    with pytest.raises(MeasureError):
        past.simulate("past", {}, 10e-9, 1)


def test_a_start_net_missing_from_the_netlist_fails(tmp_path):
    bench = StartBench({"v(q)": VDD})
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt knot_rdff_1 D CLK SLEEP Q VDD VSS VGND\n.ends\n")
    bench.netlist = netlist
    with pytest.raises(MeasureError, match="no inner nets"):
        FlipFlop(bench, tmp_path).simulate("start", {}, 10e-9, 1)


class LateBench(StartBench):
    """Writes the state, and then in each trial lets Q and MemoryNode2 fall from VDD to 0 by 5 ns."""

    def run(self, folder, sources, stop, initial=None, saves=(), **options):
        if Path(folder).name.startswith("written"):
            return super().run(folder, sources, stop, initial, saves, **options)
        times = [0.0, 1.0e-9, 4e-9, 5e-9, stop]
        levels = [VDD, VDD, VDD, 0.0, 0.0]
        return {"time": times, "v(q)": levels, "v(xdut.memorynode2)": levels}


def test_a_start_lost_before_the_check_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not start at the stored 1"):
        FlipFlop(LateBench(triple_levels(VDD, {"": VDD})), tmp_path).simulate("late", {}, 10e-9, 1)


def test_triple_jobs_take_one_enable_side_and_three_input_slews(tmp_path):
    single = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path).jobs()
    triple = cells.TripleFlipFlopJobs("knot_tmrdff_1", tiny_bench(tmp_path), tmp_path).jobs()
    enables = [key for key in triple if key[0] == "enable"]
    assert len(enables) == len(cells.SLEWS) * len(cells.LOADS) * 2
    assert all(key[3] == key[4] for key in enables)
    assert len([key for key in single if key[0] == "enable"]) == 2 * len(enables)
    assert {key[2] for key in triple if key[0] == "input"} == set(cells.CONSTRAINT_SLEWS)
    assert not [key for key in triple if key[0] in ("setup", "hold")]
    assert [key for key in triple if key[0] not in ("enable", "input")] == \
        [key for key in single if key[0] not in ("enable", "input", "setup", "hold")]


def test_triple_setup_and_hold_start_at_the_reference_figures(tmp_path):
    plan = cells.TripleFlipFlopJobs("knot_tmrdff_1", tiny_bench(tmp_path), tmp_path)
    single = cells.FlipFlopJobs("knot_rdff_1", tiny_bench(tmp_path), tmp_path).jobs()
    reference = {key: 1e-12 * index for index, key in enumerate(key for key in single if key[0] in ("setup", "hold"))}
    widths = {(data, slew): 400e-12 for data in (0, 1) for slew in cells.PULSE_SLEWS}
    later = plan.later_jobs(pulse_results(plan, widths), reference)
    assert set(later) == set(reference) | {("recovery",), ("removal",)}
    assert all(call[-1] == reference[key] for key, call in later.items() if key in reference)


def test_triple_setup_and_hold_without_a_reference_point_fail(tmp_path):
    plan = cells.TripleFlipFlopJobs("knot_tmrdff_1", tiny_bench(tmp_path), tmp_path)
    widths = {(data, slew): 400e-12 for data in (0, 1) for slew in cells.PULSE_SLEWS}
    with pytest.raises(MeasureError, match="knot_rdff_1 has no setup rise"):
        plan.later_jobs(pulse_results(plan, widths), {})
    with pytest.raises(MeasureError, match="needs knot_rdff_1"):
        plan.later_jobs(pulse_results(plan, widths))


def searching_cell(tmp_path, boundary):
    """A cell whose setup trial passes from boundary on, counting its trials."""
    cell = FlipFlop(StartBench({}), tmp_path)
    cell.trials = []

    def trial(direction, data_slew, clock_slew, offset, reach):
        cell.trials.append(offset)
        return offset >= boundary

    cell.setup_trial = trial
    return cell


SLEW = 0.0186e-9


def grid_step():
    reach = 0.5e-9 + 2 * ramp_of(SLEW) / 2 + 1e-9
    return reach, 2 * reach / 2 ** 7


@pytest.mark.parametrize("offset, within", [(-1.5, True), (-0.5, True), (0.5, True), (1.5, True), (2.0, True),
                                            (2.01, False), (-2.01, False), (10, False), (-10, False)])
def test_a_search_near_a_point_finds_what_the_whole_search_finds(offset, within, tmp_path):
    # a boundary just past the near span falls back to the whole search
    reach, step = grid_step()
    near = -reach + 70 * step
    boundary = near + offset * step
    whole = searching_cell(tmp_path, boundary).constraint("setup", "rise", SLEW, SLEW)
    cell = searching_cell(tmp_path, boundary)
    assert cell.constraint("setup", "rise", SLEW, SLEW, near) == pytest.approx(whole)
    assert (len(cell.trials) == 4) is within


class HeldBench:
    """Stands in for ngspice's operating point: VDD and each holding source carry fixed currents."""

    corner = Corner("tt", "tt", VDD, 25)

    def __init__(self, supply, holding):
        self.supply = supply
        self.holding = holding
        self.held = None

    def operating_point(self, folder, sources, nodesets, prints, held=None):
        self.held = held
        values = {column: 0.0 for column in prints}
        values["i(vvdd)"] = self.supply
        for index in range(len(held or {})):
            values[f"i(vheld{index})"] = self.holding
        return values


def test_sleep_leakage_holds_every_retention_node_and_counts_its_power(tmp_path):
    bench = HeldBench(-100e-12, -1e-12)
    cell = FlipFlop(bench, tmp_path, ("a", "b", "c"))
    watts = cell.leakage(0, 0, 1, 1)
    assert bench.held == {f"xdut.memorynode{node}{copy}": (VDD if node == 2 else 0.0)
                          for copy in "abc" for node in (2, 1)}
    # VDD's 100 pA, and the three sources that hold a MemoryNode2 at VDD deliver 1 pA each
    assert watts == pytest.approx(VDD * 103e-12)


@pytest.mark.parametrize("holding, fails", [(-99e-12, False), (-101e-12, True), (101e-12, True)])
def test_a_holding_source_just_past_the_supply_current_fails(holding, fails, tmp_path):
    cell = FlipFlop(HeldBench(-100e-12, holding), tmp_path)
    if fails:
        with pytest.raises(MeasureError, match="does not hold the state itself"):
            cell.leakage(0, 0, 0, 1)
    else:
        cell.leakage(0, 0, 0, 1)


class DriveBench:
    """Stands in for ngspice: Q's source delivers a steady 1 uA, and the output stage's cut nodes sit still."""

    corner = Corner("tt", "tt", VDD, 25)
    cell, netlist = "knot_rdff_1", ONE_COPY

    def __init__(self, sleep_b, sleep_d):
        self.levels = {"v(xdut.sleep_b)": sleep_b, "v(xdut.sleep_d)": sleep_d, "v(q)": 0.0,
                       "v(xdut.memorynode2)": 0.0}

    def run(self, folder, sources, stop, initial=None, saves=(), **options):
        if Path(folder).name.startswith("written"):
            return written_zero(stop, saves)
        times = [index * 0.5e-9 for index in range(int(stop / 0.5e-9) + 1)]
        return {"time": times, "i(vq)": [1e-6] * len(times),
                **{net: [level] * len(times) for net, level in self.levels.items()}}


def test_q_capacitance_is_the_charge_over_the_swing_once_the_stage_is_cut(tmp_path):
    cell = FlipFlop(DriveBench(VDD, 0.0), tmp_path)
    assert cell.output_capacitance() == pytest.approx(1e-6 * 5.5e-9 / VDD)


@pytest.mark.parametrize("sleep_b, sleep_d", [(0.85 * VDD, 0.0), (VDD, 0.15 * VDD)])
def test_q_capacitance_with_the_stage_still_on_fails(sleep_b, sleep_d, tmp_path):
    with pytest.raises(MeasureError, match="not cut"):
        FlipFlop(DriveBench(sleep_b, sleep_d), tmp_path).output_capacitance()


# entries of the signoff configuration

@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


TT = Corner("tt", "tt", VDD, 25)


def test_each_characterised_cell_gets_its_bias_and_fixture(at_root):
    benches = {cell: bench_for(ROOT / "signoff" / "knot.toml", cell, "unread.spice", TT) for cell in KINDS}
    for cell in ("knot_rdff_1", "knot_tmrdff_1"):
        assert benches[cell].grounded == ("VSS",)
        assert "knot_footer_switch" in benches[cell].fixture
    assert benches["knot_footer_w8"].tied == {"VGND": VDD}
    assert benches["knot_maj3_1"].grounded == ("VSS", "VGND")
    assert benches["knot_maj3_1"].fixture == ""


def test_flip_flop_without_an_entry_fails(at_root):
    with pytest.raises(spice.SpiceError, match=r"no \[\[cell\]\] entry for knot_rdff_1"):
        bench_for(ENTRIES, "knot_rdff_1", "unread.spice", TT)


def test_voter_without_an_entry_keeps_vgnd_at_ground(at_root):
    assert spice.cell_entry(ENTRIES, "knot_maj3_1") == {}
    assert spice.cell_entry(ENTRIES, "knot_footer_w8")["bias"] == {"VGND": "vdd"}


def test_cell_without_an_entry_or_a_schematic_fails(at_root):
    with pytest.raises(spice.SpiceError, match="knot_nocell"):
        spice.cell_entry(ENTRIES, "knot_nocell")


def test_configuration_without_a_schematic_fails(tmp_path):
    config = tmp_path / "knot.toml"
    config.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(spice.SpiceError, match="no schematic that shows whether knot_maj3_1 needs one"):
        spice.cell_entry(config, "knot_maj3_1")
