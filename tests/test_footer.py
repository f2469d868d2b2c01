import math
import sys
from pathlib import Path

import pytest

from conftest import signoff_environment
from knot.bench import footer, spice

VDD = 1.2
CASES = Path(__file__).parent / "cases"

FOOTER = """* extracted
.subckt knot_footer_w8 SLEEP VGND VDD VSS
X0 VGND SLEEP VSS VSS sg13_hv_nmos w=1.6u l=0.45u
Cw0 SLEEP VGND 1f
.ends knot_footer_w8
"""

STAGE = """* extracted
.subckt knot_rdff_1 D CLK SLEEP Q VDD VSS VGND
X0 Q node3 VGND VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""


def stage_table(peaks, q_levels=(0.0, VDD, 0.0), step=0.5e-9):
    """A made-up stage run: Q at the given levels at 9 ns, 19 ns and the end, current pulses at the given times."""
    times = [index * step for index in range(round(footer.END / step) + 1)]
    q = [q_levels[0] if time < 12e-9 else q_levels[1] if time < 22e-9 else q_levels[2] for time in times]
    current = [peaks.get(round(time * 1e10), 1e-6) for time in times]
    return {"time": times, "v(clk)": [0.0] * len(times), "v(q)": q, "i(vground)": current}


# port order and netlists

def test_width_name():
    assert footer.width_name("knot_footer_w8") == "w8"
    assert footer.width_name("knot_footer_w40") == "w40"
    for cell in ("knot_rdff_1", "knot_footer_"):
        with pytest.raises(spice.SpiceError):
            footer.width_name(cell)


def test_instance_follows_the_netlist_port_order():
    line = footer.instance("XON", "knot_footer_w8", FOOTER, {"VSS": "vss", "VDD": "vdd", "SLEEP": "s", "VGND": "g"})
    assert line == "XON s g vdd vss knot_footer_w8"


def test_instance_with_a_port_left_out_or_unknown_fails():
    with pytest.raises(spice.SpiceError):
        footer.instance("XON", "knot_footer_w8", FOOTER, {"VSS": "vss", "VDD": "vdd", "SLEEP": "s"})
    with pytest.raises(spice.SpiceError):
        footer.instance("XON", "knot_footer_w8", FOOTER,
                        {"VSS": "vss", "VDD": "vdd", "SLEEP": "s", "VGND": "g", "A": "a"})
    with pytest.raises(spice.SpiceError):
        footer.instance("XON", "knot_footer_w40", FOOTER, {"VSS": "vss"})


def test_netlist_of_reads_other_cells_from_build(tmp_path, monkeypatch):
    monkeypatch.setattr(footer, "EXTRACTED", tmp_path)
    assert footer.netlist_of("knot_footer_w8", FOOTER) == FOOTER
    with pytest.raises(spice.SpiceError, match="missing"):
        footer.netlist_of("knot_rdff_1", FOOTER)
    (tmp_path / "knot_rdff_1.spice").write_text(STAGE)
    assert footer.netlist_of("knot_rdff_1", FOOTER) == STAGE


# on-resistance and off leakage

VALUES = {"v(vgnd_on)": 5.5e-3, "i(vvgnd_off)": -0.3e-12, "i(vdrain)": -0.038e-12}


def test_footer_figures():
    resistance, leakage, reference = footer.footer_figures(VALUES)
    assert resistance == pytest.approx(550)
    assert leakage == pytest.approx(0.3e-12)
    assert reference == pytest.approx(0.038e-12)


def test_least_values_above_zero_pass():
    resistance, leakage, reference = footer.footer_figures({"v(vgnd_on)": 1e-24, "i(vvgnd_off)": -1e-24,
                                                            "i(vdrain)": -1e-24})
    assert (resistance, leakage, reference) == (pytest.approx(1e-19), 1e-24, 1e-24)


@pytest.mark.parametrize("kind", ["zero", "reversed", "nan", "inf", "-inf", "missing"])
@pytest.mark.parametrize("name", ["v(vgnd_on)", "i(vvgnd_off)", "i(vdrain)"])
def test_footer_figures_of_an_impossible_point_fail(name, kind):
    values = dict(VALUES)
    if kind == "missing":
        del values[name]
    else:
        values[name] = {"zero": 0.0, "reversed": -values[name], "nan": math.nan, "inf": math.inf,
                        "-inf": -math.inf}[kind]
    with pytest.raises(spice.SpiceError):
        footer.footer_figures(values)


def test_footer_deck_connects_both_instances():
    text = footer.footer_deck("knot_footer_w8", FOOTER, VDD)
    assert "XON sleep_on vgnd_on vdd vss knot_footer_w8" in text
    assert "XOFF sleep_off vgnd_off vdd vss knot_footer_w8" in text
    assert "IFORCED 0 vgnd_on 1e-05" in text
    assert "print v(vgnd_on) i(vvgnd_off) i(vdrain) > values.txt" in text


# peak ground current of the stage

def test_peak_current_picks_the_largest_in_both_orders():
    early, late = 12e-9, 22.5e-9
    first = stage_table({round(early * 1e10): 300e-6, round(late * 1e10): 200e-6})
    second = stage_table({round(early * 1e10): 200e-6, round(late * 1e10): 300e-6})
    assert footer.peak_current(first, VDD) == pytest.approx(300e-6)
    assert footer.peak_current(second, VDD) == pytest.approx(300e-6)


def test_peak_current_leaves_out_the_first_edge():
    table = stage_table({20: 900e-6, round(12e-9 * 1e10): 300e-6})
    assert footer.peak_current(table, VDD) == pytest.approx(300e-6)


def test_peak_current_of_a_stage_that_does_not_switch_fails():
    with pytest.raises(spice.SpiceError, match="Q is at"):
        footer.peak_current(stage_table({}, q_levels=(0.0, 0.0, 0.0)), VDD)
    just_outside = stage_table({}, q_levels=(0.0, 0.9 * VDD - 0.001, 0.0))
    with pytest.raises(spice.SpiceError):
        footer.peak_current(just_outside, VDD)
    just_inside = stage_table({}, q_levels=(0.0, 0.9 * VDD + 0.001, 0.0))
    assert footer.peak_current(just_inside, VDD) == pytest.approx(1e-6)


def test_peak_current_without_ground_current_fails():
    table = stage_table({})
    table["i(vground)"] = [-1e-9] * len(table["time"])
    with pytest.raises(spice.SpiceError, match="no current"):
        footer.peak_current(table, VDD)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("time", [9e-9, 22.5e-9, footer.END])
def test_peak_current_that_is_not_a_number_fails(time, value):
    table = stage_table({round(time * 1e10): value})
    with pytest.raises(spice.SpiceError, match="not a finite number"):
        footer.peak_current(table, VDD)


# the 5 % criterion

def test_vgnd_rise_and_the_resistance_that_meets_the_criterion():
    # 200 ohm carrying 300 uA lifts VGND by 60 mV, 5 % of 1.2 V, and 5 % of 1.2 V over 300 uA is 200 ohm
    out = footer.figures({"knot_footer_w8": (200.0, 0.3e-12)}, 300e-6, 0.04e-12, VDD)
    assert out == {"stage_peak_ground_ua": pytest.approx(300), "thick_off_pa_per_um": pytest.approx(0.04),
                   "on_resistance_ohm_w8": 200.0, "on_resistance_limit_ohm_w8": pytest.approx(200),
                   "vgnd_rise_pct_w8": pytest.approx(5.0), "off_leakage_pa_w8": pytest.approx(0.3)}


def test_vgnd_rise_counts_the_stages_carried(monkeypatch):
    # w8 carries one stage of 240 uA through 500 ohm, 0.12 V or 10 % of 1.2 V. w40 carries three, 720 uA
    # through 100 ohm, 0.072 V or 6 %, and 60 mV over 720 uA is 83.33 ohm.
    monkeypatch.setitem(footer.FOOTERS, "knot_footer_w40", 3)
    out = footer.figures({"knot_footer_w8": (500.0, 1e-13), "knot_footer_w40": (100.0, 5e-13)}, 240e-6, 1e-14, VDD)
    assert out["vgnd_rise_pct_w8"] == pytest.approx(10)
    assert out["vgnd_rise_pct_w40"] == pytest.approx(6)
    assert out["on_resistance_limit_ohm_w40"] == pytest.approx(83.333, rel=1e-5)


# ngspice runs

GOOD_FOOTER = """
from pathlib import Path
Path("values.txt").write_text("v(vgnd_on) = 5.5e-03\\ni(vvgnd_off) = -3.1e-13\\ni(vdrain) = -3.8e-14\\n")
"""


def test_simulate_footer(tmp_path, fake_ngspice):
    fake_ngspice(GOOD_FOOTER, sys.executable)
    resistance, leakage, _ = footer.simulate_footer("knot_footer_w8", FOOTER, VDD, tmp_path / "runs", "* header\n")
    assert resistance == pytest.approx(550)
    assert leakage == pytest.approx(3.1e-13)
    assert (tmp_path / "runs" / "knot_footer_w8" / "footer.sp").is_file()


@pytest.mark.parametrize("script", [
    "import sys\nsys.exit(1)\n",
    "print('Error: unknown subckt: xon')\n",
    "pass\n",
    "open('values.txt', 'w').write('v(vgnd_on) = 5.5e-03\\ni(vdrain) = -3.8e-14\\n')\n",
    "open('values.txt', 'w').write('v(vgnd_on) = nan\\ni(vvgnd_off) = -3.1e-13\\ni(vdrain) = -3.8e-14\\n')\n",
    "open('values.txt', 'w').write('v(vgnd_on) = 5.5e-03 V\\ni(vvgnd_off) = -3.1e-13\\ni(vdrain) = -3.8e-14\\n')\n",
    "open('values.txt', 'w').write('v(vgnd_on) = abc\\ni(vvgnd_off) = -3.1e-13\\ni(vdrain) = -3.8e-14\\n')\n",
])
def test_simulate_footer_of_a_failed_or_garbled_run_fails(tmp_path, fake_ngspice, script):
    fake_ngspice(script, sys.executable)
    with pytest.raises(spice.SpiceError):
        footer.simulate_footer("knot_footer_w8", FOOTER, VDD, tmp_path / "runs", "* header\n")


@pytest.mark.parametrize("text", ["", "time v(clk) v(q)\n0 0 0\n1e-9 0 0\n", "time v(clk) v(q) i(vground)\n0 0 0 x\n"])
def test_simulate_stage_of_a_garbled_table_fails(tmp_path, fake_ngspice, text):
    fake_ngspice(f"open('ground.txt', 'w').write({text!r})\n", sys.executable)
    with pytest.raises(spice.SpiceError):
        footer.simulate_stage(STAGE, VDD, tmp_path / "runs", "* header\n")


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert footer.main() != 0


def test_main_without_the_extracted_stage_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice(GOOD_FOOTER, sys.executable)
    signoff_environment(monkeypatch, tmp_path, "* header\n", FOOTER, vdd=1.2, dir=tmp_path / "runs")
    monkeypatch.chdir(tmp_path)
    assert footer.main() != 0
    assert "knot_rdff_1.spice is missing" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys, fake_ngspice):
    # The case's VGND rises 1.2 mV under the forced 10 uA, so the footer has 120 ohm, and the stage's largest
    # current after 9 ns is the 400 uA when Q falls at 22 ns. 5 % of 1.2 V over 400 uA is 150 ohm, and 120 ohm
    # times 400 uA is 48 mV, 4 % of VDD.
    fake_ngspice(f'''case "$2" in
footer.sp) cp "{CASES / 'footer_values.txt'}" values.txt ;;
stage.sp) cp "{CASES / 'footer_stage_ground.txt'}" ground.txt ;;
esac
''')
    signoff_environment(monkeypatch, tmp_path, "* header\n", FOOTER, vdd=1.2, dir=None)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "knot_rdff_1.spice").write_text(STAGE)
    monkeypatch.chdir(tmp_path)
    assert footer.main() == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert printed == {"stage_peak_ground_ua": 400, "thick_off_pa_per_um": 0.038, "on_resistance_ohm_w8": 120,
                       "on_resistance_limit_ohm_w8": 150, "vgnd_rise_pct_w8": 4, "off_leakage_pa_w8": 0.31}
    assert (tmp_path / "build" / "runs" / "footer" / "stage" / "stage.sp").is_file()
