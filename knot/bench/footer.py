import math
import sys
from pathlib import Path

from knot.bench import spice, waveform

# each footer width built, with the knot_rdff_1 stages that it carries
FOOTERS = {"knot_footer_w8": 1}

STAGE = "knot_rdff_1"
EXTRACTED = Path("build/extracted")

FORCED = 10e-6
CRITERION = 0.05
BAND = 0.10

# the plain thick device of the plan's off-current table, drain at VDD
REFERENCE = "sg13_hv_nmos w=1u l=0.45u"
REFERENCE_WIDTH_UM = 1.0

# largest load of the kit's index, as in the sleep bench
LOAD = 0.3e-12
EDGE = 100e-12

# Q falls at the first CLK edge, rises at the second and falls at the third
CLK_RISES = (2e-9, 12e-9, 22e-9)
CLK_HIGH = 5e-9
D_RISES = 9e-9
D_FALLS = 19e-9
END = 32e-9
PEAK_AFTER = 9e-9
STAGE_SIGNALS = ["v(clk)", "v(q)", "i(vground)"]

FOOTER_MEASURED = ["v(vgnd_on)", "i(vvgnd_off)", "i(vdrain)"]


def width_name(cell):
    prefix = "knot_footer_"
    if not cell.startswith(prefix) or len(cell) == len(prefix):
        raise spice.SpiceError(f"{cell} is not a footer")
    return cell[len(prefix):]


def instance(name, cell, netlist, connections):
    ports, _ = spice.subcircuit(netlist, cell)
    wanted = {port.upper() for port in connections}
    if {port.upper() for port in ports} != wanted:
        raise spice.SpiceError(f"{cell} has ports {' '.join(ports)}, the bench connects {' '.join(sorted(wanted))}")
    by_port = {port.upper(): net for port, net in connections.items()}
    return f"{name} " + " ".join(by_port[port.upper()] for port in ports) + f" {cell}"


def netlist_of(cell, given):
    """The bench's own cell comes from signoff's netlist, and every other cell from build/extracted."""
    try:
        spice.subcircuit(given, cell)
        return given
    except spice.SpiceError:
        pass
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise spice.SpiceError(f"{path} is missing; write it with 'signoff extract signoff/knot.toml {cell}'")
    return path.read_text()


def footer_deck(cell, netlist, vdd):
    on = instance("XON", cell, netlist, {"SLEEP": "sleep_on", "VGND": "vgnd_on", "VDD": "vdd", "VSS": "vss"})
    off = instance("XOFF", cell, netlist, {"SLEEP": "sleep_off", "VGND": "vgnd_off", "VDD": "vdd", "VSS": "vss"})
    return "\n".join([
        f"{cell} on-resistance and off leakage",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* supplies",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "",
        f"* on, SLEEP at VDD and {FORCED * 1e6:g} uA forced into VGND",
        f"VSLEEP_ON sleep_on 0 {vdd}",
        f"IFORCED 0 vgnd_on {FORCED}",
        on,
        "",
        "* off, SLEEP at 0 and VGND at VDD",
        "VSLEEP_OFF sleep_off 0 0",
        f"VVGND_OFF vgnd_off 0 {vdd}",
        off,
        "",
        "* plain thick device, gate and source at 0 V",
        f"VDRAIN drain 0 {vdd}",
        f"XREFERENCE drain 0 0 0 {REFERENCE}",
        "",
        *spice.operating_point(FOOTER_MEASURED),
    ])


def footer_figures(values):
    """On-resistance in ohms, off leakage and the reference device's current in amperes."""
    missing = [name for name in FOOTER_MEASURED if name not in values]
    if missing:
        raise spice.SpiceError(f"the footer run gives no {' '.join(missing)}")
    rise = values["v(vgnd_on)"]
    leakage = -values["i(vvgnd_off)"]
    reference = -values["i(vdrain)"]
    if not (math.isfinite(rise) and rise > 0):
        raise spice.SpiceError(f"VGND sits at {rise:.4g} V with current forced into it")
    if not (math.isfinite(leakage) and leakage > 0):
        raise spice.SpiceError(f"VGND's source gives {leakage:.4g} A into the footer when off")
    if not (math.isfinite(reference) and reference > 0):
        raise spice.SpiceError(f"the reference device draws {reference:.4g} A")
    return rise / FORCED, leakage, reference


def stage_deck(netlist, vdd):
    dut = instance("XDUT", STAGE, netlist, {"D": "d", "CLK": "clk", "SLEEP": "sleep", "Q": "q", "VDD": "vdd",
                                            "VSS": "vss", "VGND": "vgnd"})
    clk = ["0 0"]
    for rises in CLK_RISES:
        clk.append(f"{rises} 0 {rises + EDGE} {vdd} {rises + CLK_HIGH} {vdd} {rises + CLK_HIGH + EDGE} 0")
    d = f"0 0 {D_RISES} 0 {D_RISES + EDGE} {vdd} {D_FALLS} {vdd} {D_FALLS + EDGE} 0"
    return "\n".join([
        f"{STAGE} ground current, one stage awake on VGND held at VSS",
        ".include header.spice",
        ".include stage.spice",
        "",
        "* supplies and inputs: Q falls, rises and falls again",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VSLEEP sleep 0 {vdd}",
        f"VCLK clk 0 pwl({' '.join(clk)})",
        f"VD d 0 pwl({d})",
        "",
        "* cell, load, and an ammeter from VGND to VSS",
        dut,
        f"CQ q 0 {LOAD}",
        "VGROUND vgnd vss 0",
        "",
        *spice.transient("5p", END, "10p", "ground.txt", STAGE_SIGNALS),
    ])


def peak_current(table, vdd):
    """Largest current from VGND into VSS after the first edge, once Q is seen to switch both ways."""
    times, q = table["time"], table["v(q)"]
    expected = [(D_RISES, 0.0), (D_FALLS, vdd), (times[-1], 0.0)]
    for when, level in expected:
        seen = waveform.value_at(times, q, when)
        if not abs(seen - level) <= BAND * vdd:
            raise spice.SpiceError(f"Q is at {seen:.4g} V at {when * 1e9:.4g} ns, expected {level:.4g} V")
    window = [current for time, current in zip(times, table["i(vground)"]) if time >= PEAK_AFTER]
    if not window:
        raise spice.SpiceError(f"the run holds no point after {PEAK_AFTER * 1e9:g} ns")
    if not all(math.isfinite(current) for current in window):
        raise spice.SpiceError("the current from VGND into VSS is not a finite number throughout")
    peak = max(window)
    if peak <= 0:
        raise spice.SpiceError("no current flowed from VGND into VSS")
    return peak


def figures(footers, peak, reference, vdd):
    """footers maps each cell to its on-resistance and off leakage. The rise is the plan's 5 % criterion."""
    out = {"stage_peak_ground_ua": peak * 1e6, "thick_off_pa_per_um": reference * 1e12 / REFERENCE_WIDTH_UM}
    for cell, (resistance, leakage) in footers.items():
        width = width_name(cell)
        carried = FOOTERS[cell] * peak
        out[f"on_resistance_ohm_{width}"] = resistance
        out[f"on_resistance_limit_ohm_{width}"] = CRITERION * vdd / carried
        out[f"vgnd_rise_pct_{width}"] = resistance * carried / vdd * 100
        out[f"off_leakage_pa_{width}"] = leakage * 1e12
    return out


def simulate_footer(cell, netlist, vdd, folder, header):
    run = Path(folder) / cell
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    spice.run(run, "footer.sp", footer_deck(cell, netlist, vdd))
    return footer_figures(spice.read_values(run / "values.txt", FOOTER_MEASURED))


def simulate_stage(netlist, vdd, folder, header):
    run = Path(folder) / "stage"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "stage.spice").write_text(netlist)
    spice.run(run, "stage.sp", stage_deck(netlist, vdd))
    return peak_current(spice.read_table(run / "ground.txt", STAGE_SIGNALS), vdd)


def main():
    try:
        signoff = spice.signoff_environment("footer", optional=("SIGNOFF_DIR", "SIGNOFF_TEMP"))
        vdd = signoff.vdd
        print(f"# corner {signoff.corner}, {vdd:g} V, {signoff.temp} C")

        footers, reference = {}, None
        for cell in FOOTERS:
            resistance, leakage, reference = simulate_footer(cell, netlist_of(cell, signoff.netlist), vdd,
                                                             signoff.folder, signoff.header)
            footers[cell] = (resistance, leakage)
        peak = simulate_stage(netlist_of(STAGE, signoff.netlist), vdd, signoff.folder, signoff.header)
    except spice.UnsetError as error:
        print(f"footer bench: {error}", file=sys.stderr)
        return 2
    except (OSError, spice.SpiceError, waveform.WaveformError) as error:
        print(f"footer bench: {error}", file=sys.stderr)
        return 1

    spice.print_figures(figures(footers, peak, reference, vdd))
    return 0


if __name__ == "__main__":
    sys.exit(main())
