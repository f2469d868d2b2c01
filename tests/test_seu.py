import pytest

from conftest import ramp, signoff_environment
from knot.bench import seu, spice

VDD = 1.2


def test_strike_carries_its_charge():
    points = seu.pulse_points(50e-15, 4e-9)
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    assert charge == pytest.approx(50e-15)
    assert points[0] == (4e-9, 0.0)
    peak = max(points, key=lambda point: point[1])
    assert 4e-9 < peak[0] < 4e-9 + seu.FALL


@pytest.mark.parametrize("case, ends", [
    (seu.Case("retention", 1), "ISTRIKE xdut.memorynode2a 0"),
    (seu.Case("retention", 0), "ISTRIKE 0 xdut.memorynode2a"),
    (seu.Case("master", 1), "ISTRIKE xdut.masterina 0"),
    (seu.Case("master", 0), "ISTRIKE 0 xdut.masterina"),
])
def test_strike_pulls_the_node_away_from_what_it_holds(case, ends):
    assert seu.strike_line(case, 10e-15).startswith(ends + " pwl(")


def run(case, q_dip, slave_end):
    """A made-up run: Q at the stored rail with one dip after the strike, the hit copy's SlaveOut ending at slave_end."""
    level = case.stored * VDD
    strike = seu.TIMES["strike"][case.node]
    times, q = ramp([(0, level), (strike + 0.1e-9, level), (strike + 0.2e-9, level + q_dip),
                     (strike + 0.3e-9, level), (seu.TIMES["end"], level)], step=1e-11)
    _, slave = ramp([(0, level), (strike, level), (strike + 0.5e-9, slave_end), (seu.TIMES["end"], slave_end)],
                    step=1e-11)
    return {"time": times, "v(q)": q, "v(xdut.slaveouta)": slave}


@pytest.mark.parametrize("stored", [0, 1])
def test_judge_reads_the_dip_and_the_flip(stored):
    case = seu.Case("retention", stored)
    sign = 1 if stored == 0 else -1
    upset, flipped = seu.judge(run(case, sign * 0.12 * VDD, VDD * (1 - stored)), case, VDD)
    assert upset == pytest.approx(12.0, abs=0.2)
    assert flipped


def test_judge_just_past_the_band_of_the_flip():
    case = seu.Case("master", 1)
    assert seu.judge(run(case, 0.0, 0.1 * VDD - 1e-3), case, VDD)[1]
    assert not seu.judge(run(case, 0.0, 0.1 * VDD + 1e-3), case, VDD)[1]


def test_critical_charge_lies_within_one_step_above_the_edge():
    edge = 37.0
    found = seu.critical_charge(lambda charge: charge >= edge)
    assert edge <= found <= edge * (seu.HIGHEST / seu.LOWEST) ** (1 / 2 ** seu.STEPS)


def test_critical_charge_at_each_end():
    assert seu.critical_charge(lambda charge: True) < seu.LOWEST * 1.06
    assert seu.critical_charge(lambda charge: charge >= seu.HIGHEST * 0.999) == pytest.approx(seu.HIGHEST, rel=0.06)
    with pytest.raises(spice.SpiceError):
        seu.critical_charge(lambda charge: charge > seu.HIGHEST)


@pytest.mark.parametrize("order", [0, 1])
def test_figures_pick_the_worst_in_both_orders(order):
    results = {}
    for case in seu.CASES:
        worse = (case.stored == order)
        results[case] = (10.0 if worse else 20.0, 3.0 if worse else 1.0, not worse)
    out = seu.figures(results)
    assert out["critical_charge_fc_master"] == 10.0
    assert out["q_upset_pct_retention"] == 3.0
    assert out["hit_copy_flipped_retention"] == 0


def test_figures_without_every_case_fail():
    with pytest.raises(spice.SpiceError):
        seu.figures({seu.CASES[0]: (1.0, 1.0, True)})


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert seu.main() == 2


def test_garbled_run_fails(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("printf ' time v(clk)\\n 0 0\\n 1e-9 x\\n' > waves.txt\n")
    signoff_environment(monkeypatch, tmp_path, "* header\n", "* cells\n", vdd=VDD, dir=tmp_path / "runs",
                        corner="tt", temp=25)
    with pytest.raises(spice.SpiceError):
        seu.simulate(seu.CASES[0], 10e-15, VDD, "* fixture", tmp_path / "runs", "* header\n", "* cells\n")


@pytest.mark.parametrize("stored", [0, 1])
def test_start_state_holds_every_copy_at_the_stored_value(stored):
    line = seu.start_state(stored, VDD)
    high, low = (f"{VDD:g}", "0") if stored else ("0", f"{VDD:g}")
    assert line.startswith(".ic ")
    assert f"v(q)={high}" in line
    for copy in "abc":
        assert f"v(xdut.memorynode2{copy})={high}" in line and f"v(xdut.slaveout{copy})={high}" in line
        assert f"v(xdut.memorynode1{copy})={low}" in line and f"v(xdut.node3{copy})={low}" in line
        assert f"v(xdut.masterin{copy})={high}" in line and f"v(xdut.masterout{copy})={low}" in line
