import sys

import pytest

from conftest import signoff_environment
from knot.bench import leakage, spice

VDD = 1.2

KNOT_NETLIST = """* extracted
.subckt knot_rdff_1 D CLK SLEEP Q VDD VSS VGND
X0 memorynode2 memorynode1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X1 memoryfeedback memorynode2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X2 Q node3 VGND VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""

KIT_NETLIST = """* extracted
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X0 net2 net5 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X1 Q_N net5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_dfrbp_1
"""


def knot_values(stored, vdd_current=-25e-12, d_current=-5e-12, held=0.0):
    return {"i(vvdd)": vdd_current, "i(vvss)": 3e-12, "i(vd)": d_current, "i(vclk)": 22e-12, "i(vsleep)": 0.0,
            "i(vhold_memorynode2)": held, "i(vhold_memorynode1)": held,
            "v(xdut.memorynode2)": stored * VDD, "v(xdut.memorynode1)": (1 - stored) * VDD,
            "v(q)": 1.19, "v(vgnd)": 1.09}


# decks

def test_knot_deck_sets_inputs_and_nodesets_by_net_name():
    text = leakage.deck(leakage.KNOT, 1, VDD, KNOT_NETLIST)
    assert "XDUT d clk sleep q vdd vss vgnd knot_rdff_1" in text
    assert "VD d 0 1.2" in text and "VCLK clk 0 0" in text and "VSLEEP sleep 0 0" in text
    assert "VHOLD_MEMORYNODE2 xdut.memorynode2 0 1.2" in text and "VHOLD_MEMORYNODE1 xdut.memorynode1 0 0" in text
    assert "vgnd 0" not in text.replace("XDUT", "")
    assert ("print i(vvdd) i(vvss) i(vd) i(vclk) i(vsleep) i(vhold_memorynode2) i(vhold_memorynode1) "
            "v(xdut.memorynode2) v(xdut.memorynode1) v(q) v(vgnd)") in text


def test_kit_deck_follows_its_port_order():
    text = leakage.deck(leakage.KIT, 0, VDD, KIT_NETLIST)
    assert "XDUT q q_n clk d reset_b vdd vss sg13g2_dfrbp_1" in text
    assert "VRESET_B reset_b 0 1.2" in text
    assert "VHOLD_NET5 xdut.net5 0 0" in text and "VHOLD_NET2 xdut.net2 0 1.2" in text


def test_deck_without_a_storage_net_or_port_fails():
    with pytest.raises(spice.SpiceError, match="no net memorynode1"):
        leakage.deck(leakage.KNOT, 0, VDD, KNOT_NETLIST.replace("memorynode1", "net_7"))
    with pytest.raises(spice.SpiceError, match="no port"):
        leakage.deck(leakage.KIT, 0, VDD, KIT_NETLIST.replace("RESET_B", "R"))
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        leakage.deck(leakage.KIT, 0, VDD, KNOT_NETLIST)


# power and the held state

def test_power_sums_every_source():
    watts = leakage.power(leakage.KNOT, 1, VDD, knot_values(1))
    assert watts == pytest.approx(VDD * 25e-12 + VDD * 5e-12)


def test_power_of_a_lost_state_fails_just_outside_the_band():
    inside = dict(knot_values(1), **{"v(xdut.memorynode2)": 0.9 * VDD + 0.001})
    outside = dict(knot_values(1), **{"v(xdut.memorynode2)": 0.9 * VDD - 0.001})
    assert leakage.power(leakage.KNOT, 1, VDD, inside) > 0
    with pytest.raises(spice.SpiceError, match="memorynode2 settled"):
        leakage.power(leakage.KNOT, 1, VDD, outside)
    complement = dict(knot_values(0), **{"v(xdut.memorynode1)": 0.9 * VDD - 0.001})
    with pytest.raises(spice.SpiceError, match="memorynode1 settled"):
        leakage.power(leakage.KNOT, 0, VDD, complement)
    with pytest.raises(spice.SpiceError):
        leakage.power(leakage.KNOT, 0, VDD, knot_values(1))


@pytest.mark.parametrize("held, fails", [(24e-12, False), (26e-12, True), (-26e-12, True)])
def test_a_holding_current_just_past_the_supply_fails(held, fails):
    values = knot_values(1, held=held)
    if fails:
        with pytest.raises(spice.SpiceError, match="does not hold that state itself"):
            leakage.power(leakage.KNOT, 1, VDD, values)
    else:
        leakage.power(leakage.KNOT, 1, VDD, values)


def test_power_counts_the_holding_sources():
    # the source that holds MemoryNode2 at VDD delivers 1 pA, the one at 0 V delivers no power
    watts = leakage.power(leakage.KNOT, 1, VDD, knot_values(1, held=-1e-12))
    assert watts == pytest.approx(VDD * 25e-12 + VDD * 5e-12 + VDD * 1e-12)


def test_power_that_is_not_drawn_fails():
    with pytest.raises(spice.SpiceError):
        leakage.power(leakage.KNOT, 1, VDD, knot_values(1, vdd_current=0.0, d_current=0.0))
    with pytest.raises(spice.SpiceError):
        leakage.power(leakage.KNOT, 1, VDD, knot_values(1, vdd_current=5e-12, d_current=0.0))


# figures and misses

def watts(knot0, knot1, kit0=600e-12, kit1=600e-12):
    return {("knot_rdff_1", 0): knot0, ("knot_rdff_1", 1): knot1, ("sg13g2_dfrbp_1", 0): kit0,
            ("sg13g2_dfrbp_1", 1): kit1}


def test_figures_in_picowatts_and_ratios_per_stored_value():
    out = leakage.figures(watts(30e-12, 60e-12, 600e-12, 300e-12))
    assert out["knot_rdff_1_stored0_pw"] == pytest.approx(30)
    assert out["sg13g2_dfrbp_1_stored1_pw"] == pytest.approx(300)
    assert out["ratio_stored0"] == pytest.approx(0.05)
    assert out["ratio_stored1"] == pytest.approx(0.2)


def test_a_ratio_just_past_one_is_a_miss():
    out = leakage.figures(watts(600.06e-12, 599.94e-12))
    assert out["ratio_stored0"] > 1 > out["ratio_stored1"]
    assert leakage.misses(out, "ss, 110 C") == [
        "miss: knot_rdff_1 stored0 at ss, 110 C: 1 times sg13g2_dfrbp_1"]


def test_misses_in_both_orders():
    first = leakage.misses(leakage.figures(watts(780e-12, 30e-12)), "tt, 110 C")
    second = leakage.misses(leakage.figures(watts(30e-12, 780e-12)), "tt, 110 C")
    assert first == ["miss: knot_rdff_1 stored0 at tt, 110 C: 1.3 times sg13g2_dfrbp_1"]
    assert second == ["miss: knot_rdff_1 stored1 at tt, 110 C: 1.3 times sg13g2_dfrbp_1"]
    both = leakage.misses(leakage.figures(watts(780e-12, 900e-12)), "tt, 110 C")
    assert len(both) == 2


def test_no_misses_says_so():
    assert leakage.misses(leakage.figures(watts(30e-12, 30e-12)), "tt, 25 C") == [
        "misses: none for knot_rdff_1 at tt, 25 C"]


# ngspice runs

# Answers each deck as a settled operating point that holds the stored value, the knot cell
# drawing 30 pW and the kit cell 600 pW, or 780 pW from the knot cell with a 1 stored at 110 C.
SETTLED = """
import re
import sys
from pathlib import Path
deck = Path(sys.argv[2]).read_text()
stored = int(re.search(r"stored (\\d)", deck).group(1))
hot = "110" in Path("header.spice").read_text()
if "knot_rdff_1 standby" in deck:
    watts = 780e-12 if hot and stored else 30e-12
    lines = [f"i(vvdd) = {-watts / 1.2}", "i(vvss) = 1e-12", "i(vd) = 0", "i(vclk) = 2e-11", "i(vsleep) = 0",
             "i(vhold_memorynode2) = 0", "i(vhold_memorynode1) = 0",
             f"v(xdut.memorynode2) = {1.2 * stored}", f"v(xdut.memorynode1) = {1.2 * (1 - stored)}",
             "v(q) = 1.19", "v(vgnd) = 1.09"]
else:
    lines = [f"i(vvdd) = {-600e-12 / 1.2}", "i(vvss) = 1e-12", "i(vd) = 0", "i(vclk) = 0", "i(vreset_b) = 0",
             "i(vhold_net5) = 0", "i(vhold_net2) = 0",
             f"v(xdut.net5) = {1.2 * stored}", f"v(xdut.net2) = {1.2 * (1 - stored)}",
             f"v(q) = {1.2 * stored}", f"v(q_n) = {1.2 * (1 - stored)}"]
Path("values.txt").write_text("\\n".join(lines) + "\\n")
"""


def test_simulate_reads_the_operating_point(tmp_path, fake_ngspice):
    fake_ngspice(SETTLED, sys.executable)
    watts, floating = leakage.simulate(leakage.KNOT, 1, VDD, tmp_path / "runs", "* tt\n", KNOT_NETLIST)
    assert watts == pytest.approx(30e-12)
    assert floating == {"Q": 1.19, "VGND": 1.09}
    watts, floating = leakage.simulate(leakage.KIT, 0, VDD, tmp_path / "runs", "* tt\n", KIT_NETLIST)
    assert watts == pytest.approx(600e-12)
    assert floating == {"Q": 0.0, "Q_N": 1.2}
    assert (tmp_path / "runs" / "sg13g2_dfrbp_1_stored0" / "leakage.sp").is_file()


@pytest.mark.parametrize("script", [
    "import sys\nsys.exit(1)\n",
    "print('Error: no convergence in op')\n",
    "print('Warning: singular matrix: check node xdut.vgnd')\n",
    "pass\n",
    "open('values.txt', 'w').write('i(vvdd) = -2e-11\\n')\n",
    "open('values.txt', 'w').write('garbled output\\n')\n",
])
def test_simulate_of_a_failed_or_garbled_run_fails(tmp_path, fake_ngspice, script):
    fake_ngspice(script, sys.executable)
    with pytest.raises(spice.SpiceError):
        leakage.simulate(leakage.KNOT, 1, VDD, tmp_path / "runs", "* tt\n", KNOT_NETLIST)


def test_simulate_of_a_non_finite_value_fails(tmp_path, fake_ngspice):
    script = SETTLED.replace('"i(vvss) = 1e-12", "i(vd) = 0", "i(vclk) = 2e-11"',
                             '"i(vvss) = 1e-12", "i(vd) = inf", "i(vclk) = 2e-11"')
    assert script != SETTLED
    fake_ngspice(script, sys.executable)
    with pytest.raises(spice.SpiceError, match="finite"):
        leakage.simulate(leakage.KNOT, 1, VDD, tmp_path / "runs", "* tt\n", KNOT_NETLIST)


def bench_environment(tmp_path, monkeypatch, temp, cell="knot_rdff_1"):
    signoff_environment(monkeypatch, tmp_path, f"* tt\n.temp {temp}\n", KNOT_NETLIST, vdd=1.2, temp=temp,
                        corner="tt", dir=tmp_path / "runs")
    monkeypatch.setattr(sys, "argv", ["benches/leakage.py", cell])
    monkeypatch.chdir(tmp_path)


def test_main_prints_figures_and_misses(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice(SETTLED, sys.executable)
    bench_environment(tmp_path, monkeypatch, 110)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "sg13g2_dfrbp_1.spice").write_text(KIT_NETLIST)
    assert leakage.main() == 0
    out = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in out if " = " in line)
    assert float(printed["ratio_stored0"]) == pytest.approx(0.05)
    assert float(printed["ratio_stored1"]) == pytest.approx(1.3)
    assert "miss: knot_rdff_1 stored1 at tt, 110 C: 1.3 times sg13g2_dfrbp_1" in out
    assert not any(line.startswith("misses: none") for line in out)


def test_main_without_the_kit_netlist_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice(SETTLED, sys.executable)
    bench_environment(tmp_path, monkeypatch, 25)
    assert leakage.main() != 0
    assert "sg13g2_dfrbp_1.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["knot_maj3_1"], ["knot_rdff_1", "knot_tmrdff_1"]])
def test_main_without_one_retention_cell_fails(tmp_path, monkeypatch, capsys, fake_ngspice, argv):
    fake_ngspice(SETTLED, sys.executable)
    bench_environment(tmp_path, monkeypatch, 25)
    monkeypatch.setattr(sys, "argv", ["benches/leakage.py", *argv])
    assert leakage.main() == 2
    assert "name the retention cell" in capsys.readouterr().err


def test_triple_deck_holds_every_copy():
    netlist = KNOT_NETLIST.replace("knot_rdff_1", "knot_tmrdff_1")
    for copy in "abc":
        netlist = netlist.replace(".ends", f"X{copy} memorynode2{copy} memorynode1{copy} VSS VSS sg13_hv_nmos\n.ends")
    text = leakage.deck(leakage.TRIPLE, 0, VDD, netlist)
    for copy in "abc":
        assert f"VHOLD_MEMORYNODE2{copy.upper()} xdut.memorynode2{copy} 0 0" in text
        assert f"VHOLD_MEMORYNODE1{copy.upper()} xdut.memorynode1{copy} 0 1.2" in text
    with pytest.raises(spice.SpiceError, match="no net memorynode2c"):
        leakage.deck(leakage.TRIPLE, 0, VDD, netlist.replace("memorynode2c", "net_9"))


@pytest.mark.parametrize("lost", ["a", "c"])
def test_triple_power_fails_when_any_copy_loses_its_state(lost):
    values = knot_values(1)
    for copy in "abc":
        values[f"v(xdut.memorynode2{copy})"] = VDD
        values[f"v(xdut.memorynode1{copy})"] = 0.0
        values[f"i(vhold_memorynode2{copy})"] = -1e-9 if copy == lost else 0.0
        values[f"i(vhold_memorynode1{copy})"] = 0.0
    with pytest.raises(spice.SpiceError, match=f"holding memorynode2{lost} .* does not hold that state itself"):
        leakage.power(leakage.TRIPLE, 1, VDD, values)


def test_main_without_signoff_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["benches/leakage.py", "knot_rdff_1"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert leakage.main() != 0


# reading ngspice's printed values

def test_read_values(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("i(vvdd) = -2.034913e-11\n\nv(vgnd) = 1.088390e+00\n")
    assert spice.read_values(path, ["i(vvdd)", "v(vgnd)"]) == {"i(vvdd)": -2.034913e-11, "v(vgnd)": 1.08839}


@pytest.mark.parametrize("text", [
    "",
    "i(vvdd) = -2e-11\n",
    "i(vvdd) = -2e-11\nv(vgnd) = nan\n",
    "i(vvdd) = -2e-11\nv(vgnd) = 1.0 1.1\n",
    "i(vvdd) -2e-11\nv(vgnd) = 1.0\n",
    "i(vvdd) = -2e-11\ni(vvdd) = -3e-11\nv(vgnd) = 1.0\n",
])
def test_read_values_garbled_fails(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_values(path, ["i(vvdd)", "v(vgnd)"])


def test_read_values_missing_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_values(tmp_path / "values.txt", ["i(vvdd)"])


def test_subcircuit_ports_and_nets():
    ports, nets = spice.subcircuit(KIT_NETLIST, "sg13g2_dfrbp_1")
    assert ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert {"net2", "net5", "q_n", "reset_b"} <= nets
