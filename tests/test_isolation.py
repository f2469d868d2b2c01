import tomllib
from pathlib import Path

import pytest

from conftest import signoff_environment
from knot.bench import isolation, spice

VDD = 1.2
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "knot.toml"

NETLIST = """* extracted
.subckt knot_rdff_1 D CLK SLEEP Q VDD VSS VGND
X0 node3 clkb masterout VDD sg13_lv_pmos w=1u l=0.13u
X7 slaveout SLEEP memorynode2 VSS sg13_hv_nmos w=0.3u l=0.45u
X12 memoryfeedback clkb memorynode1 VSS sg13_hv_nmos w=0.6u l=0.45u
X19 memorynode1 SLEEP node3 VSS sg13_hv_nmos w=0.3u l=0.45u
X20 node3 CLK memorynode1 VSS sg13_hv_nmos w=0.3u l=0.45u
C0 node3 VSS 1f
.ends knot_rdff_1
.subckt other A Y VDD VSS
X0 node3 SLEEP memorynode1 VSS sg13_hv_nmos w=0.3u l=0.45u
.ends other
"""


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# finding the pass devices

def test_pass_devices_found_by_their_nets():
    lines = NETLIST.splitlines()
    assert lines[isolation.find_pass_device(lines, "node3", "memorynode1")].startswith("X19 ")
    assert lines[isolation.find_pass_device(lines, "slaveout", "memorynode2")].startswith("X7 ")


def test_pass_device_found_under_another_name_and_model():
    text = NETLIST.replace("X19 memorynode1 SLEEP node3 VSS sg13_hv_nmos",
                           "XN1 node3 sleep memorynode1 VSS sg13_lv_nmos")
    lines = text.splitlines()
    assert lines[isolation.find_pass_device(lines, "node3", "memorynode1")].startswith("XN1 ")


def test_ammeters_go_between_device_and_retention_node():
    out = isolation.with_ammeters(NETLIST)
    assert "X19 ammeter_n1 SLEEP node3 VSS sg13_hv_nmos w=0.3u l=0.45u" in out
    assert "X7 slaveout SLEEP ammeter_n2 VSS sg13_hv_nmos w=0.3u l=0.45u" in out
    cell = out[:out.index(".ends knot_rdff_1")]
    assert "Vammeter_n1 memorynode1 ammeter_n1 0" in cell
    assert "Vammeter_n2 memorynode2 ammeter_n2 0" in cell

    # nothing else changes, in this cell or the next
    assert set(device_lines(NETLIST)) - set(device_lines(out)) == {
        "X19 memorynode1 SLEEP node3 VSS sg13_hv_nmos w=0.3u l=0.45u",
        "X7 slaveout SLEEP memorynode2 VSS sg13_hv_nmos w=0.3u l=0.45u"}
    assert out.endswith("X0 node3 SLEEP memorynode1 VSS sg13_hv_nmos w=0.3u l=0.45u\n.ends other\n")


def test_missing_pass_device_fails():
    text = NETLIST.replace("X19 memorynode1 SLEEP node3", "X19 memorynode1 SLEEP net_1")
    with pytest.raises(spice.SpiceError, match="0 devices"):
        isolation.with_ammeters(text)


def test_pass_device_with_another_gate_is_not_taken():
    text = NETLIST.replace("X19 memorynode1 SLEEP node3", "X19 memorynode1 sleep_b node3")
    with pytest.raises(spice.SpiceError, match="0 devices"):
        isolation.with_ammeters(text)


def test_pass_device_found_twice_fails():
    text = NETLIST.replace("C0 node3", "X21 node3 SLEEP memorynode1 VSS sg13_hv_nmos w=0.3u l=0.45u\nC0 node3")
    with pytest.raises(spice.SpiceError, match="2 devices"):
        isolation.with_ammeters(text)


def test_netlist_of_another_cell_fails():
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        isolation.with_ammeters(NETLIST.replace("knot_rdff_1", "knot_maj3_1"))


# the retention cell's state

def held_values(stored, memorynode1=None, memorynode2=None):
    levels = isolation.retention_levels(stored, VDD)
    return {
        "v(xdut.memorynode1)": levels["memorynode1"] if memorynode1 is None else memorynode1,
        "v(xdut.memorynode2)": levels["memorynode2"] if memorynode2 is None else memorynode2,
    }


def test_retention_levels_follow_q():
    assert isolation.retention_levels(0, VDD) == {"memorynode1": VDD, "memorynode2": 0}
    assert isolation.retention_levels(1, VDD) == {"memorynode1": 0, "memorynode2": VDD}


def test_held_just_inside_and_just_past_the_band():
    isolation.check_held(held_values(0, memorynode1=0.9 * VDD + 0.001), 0, VDD)
    isolation.check_held(held_values(1, memorynode2=0.9 * VDD + 0.001), 1, VDD)
    with pytest.raises(spice.SpiceError, match="memorynode1"):
        isolation.check_held(held_values(0, memorynode1=0.9 * VDD - 0.001), 0, VDD)
    with pytest.raises(spice.SpiceError, match="memorynode2"):
        isolation.check_held(held_values(0, memorynode2=0.1 * VDD + 0.001), 0, VDD)


def test_flipped_state_fails():
    with pytest.raises(spice.SpiceError):
        isolation.check_held(held_values(1), 0, VDD)


# figures and the limit

REFERENCE = 14e-15


def currents(n1_stored0=REFERENCE, n1_stored1=REFERENCE, n2_stored0=REFERENCE, n2_stored1=REFERENCE):
    return {("n1", 0): n1_stored0, ("n1", 1): n1_stored1, ("n2", 0): n2_stored0, ("n2", 1): n2_stored1}


def test_figures_in_picoamperes():
    out = isolation.figures(currents(n1_stored1=28e-15), REFERENCE)
    assert out["n1_stored1_pa"] == pytest.approx(0.028)
    assert out["off_reference_pa"] == pytest.approx(0.014)
    assert out["n1_ratio"] == pytest.approx(2.0)
    assert out["n2_ratio"] == pytest.approx(1.0)


def test_figures_pick_the_worse_stored_value_in_both_orders():
    for low, high in ((REFERENCE, 3 * REFERENCE), (3 * REFERENCE, REFERENCE)):
        out = isolation.figures(currents(n1_stored0=low, n1_stored1=high, n2_stored0=high, n2_stored1=low), REFERENCE)
        assert out["n1_ratio"] == pytest.approx(3.0)
        assert out["n2_ratio"] == pytest.approx(3.0)


def spec_rows():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return {row["name"]: row for row in rows if row["figure"].startswith("isolation.")}


def test_rows_judge_the_ratios_at_both_temperatures():
    rows = spec_rows()
    assert {row["figure"] for row in rows.values()} == {"isolation.n1_ratio", "isolation.n2_ratio"}
    for row in rows.values():
        assert row["at"]["temp"] == [25, 110]


def test_value_just_past_the_limit():
    for name, row in spec_rows().items():
        device = row["figure"].split(".")[1].split("_")[0]
        limit = row["max"]
        inside = isolation.figures(currents(**{f"{device}_stored1": limit * REFERENCE * 0.999}), REFERENCE)
        outside = isolation.figures(currents(**{f"{device}_stored1": limit * REFERENCE * 1.001}), REFERENCE)
        assert inside[f"{device}_ratio"] <= limit, name
        assert outside[f"{device}_ratio"] > limit, name


def test_thin_pass_device_is_far_past_the_limit():
    # a thin device drawn as N1 leaked 3,800 times the thick one's off current at tt and 25 C
    out = isolation.figures(currents(n1_stored0=3800 * REFERENCE), REFERENCE)
    assert out["n1_ratio"] > spec_rows()["isolation_n1"]["max"]


# reading ngspice's output

def test_read_values(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("v(xdut.memorynode1) = 1.2000000e+00\n\ni(v.xdut.vammeter_n1) = -1.382850e-14\n")
    values = spice.read_values(path, ["v(xdut.memorynode1)", "i(v.xdut.vammeter_n1)"])
    assert values["i(v.xdut.vammeter_n1)"] == -1.38285e-14


@pytest.mark.parametrize("text", [
    "",
    "v(xdut.memorynode1) = 1.2\n",
    "v(xdut.memorynode1) = 1.2\ni(v.xdut.vammeter_n1) =\n",
    "v(xdut.memorynode1) = 1.2\ni(v.xdut.vammeter_n1) = abc\n",
    "v(xdut.memorynode1) = 1.2\ni(v.xdut.vammeter_n1) = nan\n",
    "v(xdut.memorynode1) = 1.2\ni(v.xdut.vammeter_n1) = inf\n",
    "v(xdut.memorynode1) = 1.2\ni(v.xdut.vammeter_n1) 1e-14\n",
    "v(xdut.memorynode1) = 1.2\ni(v.xdut.vammeter_n1) = 1e-14\ni(v.xdut.vammeter_n1) = 2e-14\n",
    "v(xdut.memorynode1) = 1.2\nError: no such vector i(v.xdut.vammeter_n1)\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_values(path, ["v(xdut.memorynode1)", "i(v.xdut.vammeter_n1)"])


def test_missing_values_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_values(tmp_path / "values.txt", ["i(vdrain)"])


# runs with a fake ngspice

# The fake answers each deck as the cell would, the retention nodes at their levels and each pass device
# drawing the given current, and the reference drawing 14 fA.
GOOD = """case "$2" in
isolation.sp)
    if grep -q "stored 0" isolation.sp; then one=1.2; two=0; else one=0; two=1.2; fi
    printf 'v(xdut.memorynode1) = %s\\nv(xdut.memorynode2) = %s\\n' $one $two > values.txt
    printf 'i(v.xdut.vammeter_n1) = {n1}\\ni(v.xdut.vammeter_n2) = -1.4e-14\\n' >> values.txt ;;
reference.sp)
    printf 'i(vdrain) = -1.4e-14\\n' > values.txt ;;
esac
"""


def bench_environment(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "* tt\n.temp 25\n", NETLIST, dir=tmp_path / "runs", vdd=VDD,
                        corner="tt", temp=25, models=None)
    monkeypatch.chdir(CONFIG.parents[1])


def test_main_prints_each_figure(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice(GOOD.replace("{n1}", "2.8e-14"))
    assert isolation.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["n1_stored0_pa"]) == pytest.approx(0.028)
    assert float(printed["n2_stored1_pa"]) == pytest.approx(0.014)
    assert float(printed["off_reference_pa"]) == pytest.approx(0.014)
    assert float(printed["n1_ratio"]) == pytest.approx(2.0)
    for folder in ("stored0", "stored1", "reference"):
        assert (tmp_path / "runs" / folder / "values.txt").is_file()
    assert "ammeter_n1" in (tmp_path / "runs" / "stored0" / "cells.spice").read_text()


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "exit 0\n",
    "echo 'Error: unknown subckt: xdut'\n",
    "echo 'v(xdut.memorynode1) = 1.2' > values.txt\n",
    GOOD.replace("{n1}", "nan"),
    GOOD.replace("{n1}", "1e-14 2e-14"),
    GOOD.replace("{n1}", "1e-14").replace("i(vdrain) = -1.4e-14", "i(vdrain) = 0"),
    GOOD.replace("{n1}", "1e-14").replace("one=1.2; two=0", "one=0; two=1.2"),
])
def test_main_fails_on_a_failed_or_garbled_run(tmp_path, monkeypatch, capsys, fake_ngspice, script):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice(script)
    assert isolation.main() != 0
    assert "_ratio" not in capsys.readouterr().out


def test_main_fails_on_a_netlist_without_the_pass_devices(tmp_path, monkeypatch, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice(GOOD.replace("{n1}", "1e-14"))
    (tmp_path / "cells.spice").write_text(NETLIST.replace("X7 slaveout SLEEP memorynode2", "X7 slaveout SLEEP net_1"))
    assert isolation.main() != 0


def test_ammeters_written_for_the_second_method(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setattr("sys.argv", ["isolation.py", "ammeters", str(tmp_path / "cells.spice"),
                                     str(tmp_path / "out" / "ammeters.spice")])
    assert isolation.main() == 0
    assert (tmp_path / "out" / "ammeters.spice").read_text() == isolation.with_ammeters(NETLIST)


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert isolation.main() != 0


def test_decks_hold_the_gated_nets_opposite_the_retention_nodes():
    fixture = "S1 VGND VSS SLEEP 0 knot_footer_switch\n"
    stored0 = isolation.deck(0, VDD, fixture)
    assert "VHOLD_n1 xdut.node3 0 0.0" in stored0
    assert "VHOLD_n2 xdut.slaveout 0 1.2" in stored0
    assert f"v(xdut.memorynode1)={VDD} v(xdut.memorynode2)=0.0" in stored0
    stored1 = isolation.deck(1, VDD, fixture)
    assert "VHOLD_n1 xdut.node3 0 1.2" in stored1
    assert "VHOLD_n2 xdut.slaveout 0 0.0" in stored1
    assert "XREFERENCE drain 0 0 0 sg13_hv_nmos w=0.3u l=0.45u" in isolation.reference_deck(VDD)
