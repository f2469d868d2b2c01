import math
import re
import tomllib
from pathlib import Path

import pytest

from conftest import signoff_environment
from knot.bench import isolation, spice

VDD = 1.2
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "knot.toml"

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "isolation_pass_devices.spice").read_text()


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


# currents from the high side of each device to its low side

def ammeter_values(n1_stored0=3.1e-14, n1_stored1=-2.5e-14, n2_stored0=-2.2e-14, n2_stored1=2.9e-14):
    """What the ammeters print, positive where the current leaves the retention node into the device."""
    return {0: {"i(v.xdut.vammeter_n1)": n1_stored0, "i(v.xdut.vammeter_n2)": n2_stored0},
            1: {"i(v.xdut.vammeter_n1)": n1_stored1, "i(v.xdut.vammeter_n2)": n2_stored1}}


def test_least_current_above_zero_passes():
    values = ammeter_values(n1_stored0=1e-24, n2_stored1=1e-24)
    assert isolation.pass_currents(values[0], 0, VDD)["n1"] == 1e-24
    assert isolation.pass_currents(values[1], 1, VDD)["n2"] == 1e-24
    assert isolation.reference_current({"i(vdrain)": -1e-24}) == 1e-24


BAD = ["zero", "reversed", "tiny reversed", "nan", "inf", "-inf", "missing"]


def spoiled(values, name, kind):
    """The values with the one under name made bad in the given way."""
    out = dict(values)
    if kind == "missing":
        del out[name]
    else:
        value = out[name]
        out[name] = {"zero": 0.0, "reversed": -value, "tiny reversed": -math.copysign(1e-24, value),
                     "nan": math.nan, "inf": math.inf, "-inf": -math.inf}[kind]
    return out


@pytest.mark.parametrize("kind", BAD)
@pytest.mark.parametrize("device", ["n1", "n2"])
@pytest.mark.parametrize("stored", [0, 1])
def test_bad_pass_current_fails(stored, device, kind):
    name = f"i(v.xdut.vammeter_{device})"
    values = spoiled(ammeter_values()[stored], name, kind)
    with pytest.raises(spice.SpiceError, match=rf"{device} with stored {stored} passes|gives no {re.escape(name)}"):
        isolation.pass_currents(values, stored, VDD)


@pytest.mark.parametrize("kind", BAD)
def test_bad_reference_current_fails(kind):
    with pytest.raises(spice.SpiceError, match=r"reference device passes|gives no i\(vdrain\)"):
        isolation.reference_current(spoiled({"i(vdrain)": -1.6e-14}, "i(vdrain)", kind))


# figures

REFERENCE = 14e-15


def currents(n1_stored0=REFERENCE, n1_stored1=REFERENCE, n2_stored0=REFERENCE, n2_stored1=REFERENCE):
    return {("n1", 0): n1_stored0, ("n1", 1): n1_stored1, ("n2", 0): n2_stored0, ("n2", 1): n2_stored1}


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

ANSWERS = {deck: (CASES / f"isolation_{deck}_values.txt").read_text() for deck in ("stored0", "stored1", "reference")}


def answer(fake_ngspice, folder, answers):
    """Installs an ngspice that writes the given text as values.txt, by deck: stored0, stored1 or reference."""
    folder.mkdir()
    for deck, text in answers.items():
        (folder / deck).write_text(text)
    fake_ngspice(f'''case "$2" in
reference.sp) deck=reference ;;
*) if grep -q "stored 0" "$2"; then deck=stored0; else deck=stored1; fi ;;
esac
cp "{folder}/$deck" values.txt
''')


def bench_environment(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "* tt\n.temp 25\n", NETLIST, dir=tmp_path / "runs", vdd=VDD,
                        corner="tt", temp=25, models=None)
    monkeypatch.chdir(CONFIG.parents[1])


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_main_prints_each_figure(tmp_path, monkeypatch, capsys, fake_ngspice):
    # The case's ammeters read 31 and -25 fA for N1 and -22 and 29 fA for N2 at stored 0 and 1, each
    # positive where its retention node is the high side, and the reference reads -16 fA. N1 is worse at
    # stored 0 and N2 at stored 1, so n1_ratio is 31 / 16 = 1.9375 and n2_ratio is 29 / 16 = 1.8125.
    bench_environment(monkeypatch, tmp_path)
    answer(fake_ngspice, tmp_path / "answers", ANSWERS)
    assert isolation.main() == 0
    assert printed(capsys) == {"n1_stored0_pa": 0.031, "n1_stored1_pa": 0.025, "n2_stored0_pa": 0.022,
                               "n2_stored1_pa": 0.029, "off_reference_pa": 0.016, "n1_ratio": 1.9375,
                               "n2_ratio": 1.8125}
    for folder in ("stored0", "stored1", "reference"):
        assert (tmp_path / "runs" / folder / "values.txt").is_file()
    assert "ammeter_n1" in (tmp_path / "runs" / "stored0" / "cells.spice").read_text()


def with_bad(text, name, bad):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[0] != name:
            lines.append(line)
        elif bad == "zero":
            lines.append(f"{name} = 0.0000000e+00")
        elif bad == "reversed":
            lines.append(f"{name} = {-float(words[2]):.7e}")
        elif bad in ("nan", "inf"):
            lines.append(f"{name} = {bad}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("bad", ["zero", "reversed", "nan", "inf", "missing"])
@pytest.mark.parametrize("deck, name", [("stored0", "i(v.xdut.vammeter_n1)"), ("stored0", "i(v.xdut.vammeter_n2)"),
                                        ("stored1", "i(v.xdut.vammeter_n1)"), ("stored1", "i(v.xdut.vammeter_n2)"),
                                        ("reference", "i(vdrain)")])
def test_main_fails_on_a_bad_current(tmp_path, monkeypatch, capsys, fake_ngspice, deck, name, bad):
    bench_environment(monkeypatch, tmp_path)
    answer(fake_ngspice, tmp_path / "answers", dict(ANSWERS, **{deck: with_bad(ANSWERS[deck], name, bad)}))
    assert isolation.main() == 1
    out = capsys.readouterr()
    assert "_ratio" not in out.out
    assert out.err.startswith("isolation bench: ")


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "exit 0\n",
    "echo 'Error: unknown subckt: xdut'\n",
    "echo 'v(xdut.memorynode1) = 1.2' > values.txt\n",
    "printf 'i(vdrain) = -1.6e-14 -1.6e-14\\n' > values.txt\n",
])
def test_main_fails_on_a_failed_or_garbled_run(tmp_path, monkeypatch, capsys, fake_ngspice, script):
    bench_environment(monkeypatch, tmp_path)
    fake_ngspice(script)
    assert isolation.main() != 0
    assert "_ratio" not in capsys.readouterr().out


def test_main_fails_on_a_flipped_state(tmp_path, monkeypatch, capsys, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    answer(fake_ngspice, tmp_path / "answers", dict(ANSWERS, stored0=ANSWERS["stored1"]))
    assert isolation.main() == 1
    assert "memorynode1 settled at 6.7e-10 V with stored 0" in capsys.readouterr().err


def test_main_fails_on_a_netlist_without_the_pass_devices(tmp_path, monkeypatch, fake_ngspice):
    bench_environment(monkeypatch, tmp_path)
    answer(fake_ngspice, tmp_path / "answers", ANSWERS)
    (tmp_path / "cells.spice").write_text(NETLIST.replace("X7 slaveout SLEEP memorynode2", "X7 slaveout SLEEP net_1"))
    assert isolation.main() != 0


def test_ammeters_between_each_pass_device_and_its_retention_node(tmp_path, monkeypatch):
    # the expected netlist moves the retention-node terminal of X19 (N1) and X7 (N2) to an ammeter net and
    # adds the two 0 V sources before the cell's .ends, leaving X20 on N1's nets and the other cell alone
    monkeypatch.setattr("sys.argv", ["isolation.py", "ammeters", str(CASES / "isolation_pass_devices.spice"),
                                     str(tmp_path / "out" / "ammeters.spice")])
    assert isolation.main() == 0
    expected = (CASES / "isolation_pass_devices_ammeters.spice").read_text()
    assert (tmp_path / "out" / "ammeters.spice").read_text() == expected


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
