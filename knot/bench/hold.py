import math
import sys
from pathlib import Path

from knot.bench import sleep, spice, waveform

CONFIG = "signoff/knot.toml"

BAND = 0.10
STORED = (0, 1)
RETENTION = ("memorynode2", "memorynode1")

# the wake's SLEEP edge, the slowest slew of the index as a full swing
WAKE_EDGE = sleep.SLOW_EDGE

TIMES = {"sleep_at": 20e-9, "force_from": 40e-9, "force_until": 180e-9, "wake_at": 200e-9, "window": 1e-6,
         "peak_width": 1e-9, "after": 10e-9}


def cell_nets(netlist, cell):
    """The retention nodes of each copy of the cell, and the gated nets that drift toward VDD in sleep."""
    ports, nets = spice.subcircuit(netlist, cell)
    retention = {name: spice.copies(nets, name) for name in RETENTION}
    if not retention["memorynode2"] or len(retention["memorynode1"]) != len(retention["memorynode2"]):
        raise spice.SpiceError(f"the netlist of {cell} has no pair of retention nodes for each copy")
    kept = {net for name in sleep.KEPT for net in spice.copies(nets, name)}
    gated = sorted(nets - {port.lower() for port in ports} - kept - {"0"})
    return retention, gated


def retention_levels(stored, vdd):
    return {"memorynode2": stored * vdd, "memorynode1": (1 - stored) * vdd}


def instances(cell, vdd, fixture):
    lines = ["VSS vss 0 0", "VCLK clk 0 0"]
    for stored in STORED:
        lines += [
            f"VDD{stored} vdd{stored} 0 {vdd}",
            f"VD{stored} d{stored} 0 {stored * vdd}",
            f"XHOLD{stored} d{stored} clk sleep q{stored} vdd{stored} vss vgnd {cell}",
        ]
    return lines + ["", "* the fixture of signoff/knot.toml", fixture.strip()]


def resting_measured(retention):
    out = []
    for stored in STORED:
        out += [f"i(vdd{stored})", f"v(q{stored})"]
        out += [f"i(vretain{stored}_{net})" for name in RETENTION for net in retention[name]]
    return out


def resting_deck(cell, vdd, fixture, retention):
    lines = [
        f"{cell} hold bench, awake with CLK resting low",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* supplies and inputs, one instance for each stored value with D at that value",
        f"VSLEEP sleep 0 {vdd}",
        *instances(cell, vdd, fixture),
        "",
        "* ngspice's gmin stepping can drop a nodeset, so sources hold the bistable retention cell's two nodes",
        "* at the rails that it drives itself. Their currents show that the cell agrees.",
        "",
        "* With the default 100 Newton steps, two knot_tmrdff_1 at ss, 1.08 V and -40 C went through every",
        "* fallback to a failed source stepping.",
        ".option itl1=1000",
    ]
    for stored in STORED:
        for name, level in retention_levels(stored, vdd).items():
            lines += [f"VRETAIN{stored}_{net} xhold{stored}.{net} 0 {level}" for net in retention[name]]
    lines += ["", *spice.operating_point(resting_measured(retention))]
    return "\n".join(lines)


def wake_signals(retention):
    out = ["v(sleep)"]
    for stored in STORED:
        out += [f"i(vdd{stored})", f"v(q{stored})"] + [f"v(xhold{stored}.{net})" for net in retention["memorynode2"]]
    return out


def wake_end(times=TIMES):
    return times["wake_at"] + WAKE_EDGE / 2 + times["window"] + times["after"]


def wake_deck(cell, vdd, fixture, retention, gated, times=TIMES):
    sleep_at, wake_at = times["sleep_at"], times["wake_at"]
    force_from, force_until = times["force_from"], times["force_until"]
    lines = [
        f"{cell} hold bench, the first microsecond after a restore",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* supplies and inputs: awake, sleep with CLK low, wake",
        f"VSLEEP sleep 0 pwl(0 {vdd} {sleep_at} {vdd} {sleep_at + WAKE_EDGE} 0 "
        f"{wake_at} 0 {wake_at + WAKE_EDGE} {vdd})",
        *instances(cell, vdd, fixture),
        "",
        "* the drift of a long sleep: every gated net held at VDD for part of the sleep",
        ".model force sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        f"VHIGH high 0 {vdd}",
        f"VFORCE force_on 0 pwl(0 0 {force_from} 0 {force_from + 1e-9} 1 {force_until} 1 {force_until + 1e-9} 0)",
        "SFORCE_VGND vgnd high force_on 0 force",
    ]
    for stored in STORED:
        targets = [f"q{stored}"] + [f"xhold{stored}.{net}" for net in gated]
        lines += [f"SFORCE{stored}_{index} {net} high force_on 0 force" for index, net in enumerate(targets)]
    lines += ["", "* each instance starts with its value stored"]
    levels = []
    for stored in STORED:
        for name, level in retention_levels(stored, vdd).items():
            levels += [f"v(xhold{stored}.{net})={level}" for net in retention[name]]
    lines += [
        ".ic " + " ".join(levels),
        "",
        "* gear integration for the long quiet stretches at a largest step of 1 ns (review E7)",
        ".option method=gear",
        *spice.transient("100p", f"{wake_end(times):.6e}", "1n", "waves.txt", wake_signals(retention)),
    ]
    return "\n".join(lines)


def resting_value(values, name):
    if name not in values:
        raise spice.SpiceError(f"the resting run gives no {name}")
    return values[name]


def check_resting(values, retention, vdd):
    for stored in STORED:
        q = resting_value(values, f"v(q{stored})")
        if not abs(q - stored * vdd) <= BAND * vdd:
            raise spice.SpiceError(f"Q rests at {q:.4g} V with {stored} stored, "
                                   f"not within {BAND:.0%} of VDD of its rail")
        supply = abs(resting_value(values, f"i(vdd{stored})"))
        for name in RETENTION:
            for net in retention[name]:
                held = abs(resting_value(values, f"i(vretain{stored}_{net})"))
                if not held <= supply:
                    raise spice.SpiceError(f"holding {net} with {stored} stored takes {held:.4g} A, more than the "
                                           f"supply's {supply:.4g} A, so the cell does not hold that state itself")


def resting(values, retention, vdd):
    drawn = {}
    for stored in STORED:
        drawn[stored] = -resting_value(values, f"i(vdd{stored})")
        if not (math.isfinite(drawn[stored]) and drawn[stored] > 0):
            raise spice.SpiceError(f"the cell draws {drawn[stored]:.4g} A from VDD at rest with {stored} stored")
    check_resting(values, retention, vdd)
    return drawn


def wake_window(table, vdd, times=TIMES):
    """The window of the wake's mean and peak, from SLEEP's rising 50 % point after the sleep."""
    clock = table["time"]
    falls = waveform.crossing(clock, table["v(sleep)"], 0.5 * vdd, "fall")
    rises = waveform.crossing(clock, table["v(sleep)"], 0.5 * vdd, "rise", after=falls)
    return rises, rises + times["window"]


def judge_wake(table, retention, vdd, times=TIMES):
    """Mean and peak current that each instance draws from VDD over the window after SLEEP rises."""
    clock = table["time"]
    rises, end = wake_window(table, vdd, times)
    out = {}
    for stored in STORED:
        for column in [f"v(q{stored})"] + [f"v(xhold{stored}.{net})" for net in retention["memorynode2"]]:
            if not abs(table[column][-1] - stored * vdd) <= BAND * vdd:
                raise spice.SpiceError(f"{column} ends at {table[column][-1]:.4g} V after the wake, "
                                       f"not the stored {stored}")
        drawn = [-current for current in table[f"i(vdd{stored})"]]
        out[stored] = (waveform.mean(clock, drawn, rises, end),
                       waveform.largest_mean(clock, drawn, rises, end, times["peak_width"]))
    return out


def figures(rest, wake):
    """rest maps the stored value to the resting current, wake to the mean and peak after the restore."""
    for stored in STORED:
        if not (math.isfinite(wake[stored][0]) and wake[stored][0] > 0):
            raise spice.SpiceError(f"the restore of a {stored} drew {wake[stored][0]:.4g} A on average from VDD")
    out = {}
    for stored in STORED:
        out[f"resting_na_q{stored}"] = rest[stored] * 1e9
    for stored in STORED:
        out[f"wake_mean_na_stored{stored}"] = wake[stored][0] * 1e9
        out[f"wake_peak_ua_stored{stored}"] = wake[stored][1] * 1e6
    out["resting_na"] = max(rest[stored] for stored in STORED) * 1e9
    out["wake_mean_na"] = max(wake[stored][0] for stored in STORED) * 1e9
    out["wake_peak_ua"] = max(wake[stored][1] for stored in STORED) * 1e6
    out["wake_mean_ratio"] = wake[0][0] / wake[1][0]
    return out


def prepare(folder, name, header, netlist):
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    return run


def main():
    if len(sys.argv) != 2:
        print("hold bench: name the cell, as in 'python3 benches/hold.py knot_rdff_1'", file=sys.stderr)
        return 2
    cell = sys.argv[1]

    try:
        signoff = spice.signoff_environment("hold")
        header = sleep.corner_header(signoff.header, signoff.models)
        fixture = sleep.fixture_of(CONFIG, cell)
        retention, gated = cell_nets(signoff.netlist, cell)
        vdd, folder = signoff.vdd, signoff.folder
        where = f"{signoff.corner} {signoff.models}".strip()
        print(f"# {cell} at {where}, {vdd:g} V, {spice.number(signoff.temp):g} C")

        run = prepare(folder, "resting", header, signoff.netlist)
        spice.run(run, "resting.sp", resting_deck(cell, vdd, fixture, retention))
        rest = resting(spice.read_values(run / "values.txt", resting_measured(retention)), retention, vdd)

        run = prepare(folder, "wake", header, signoff.netlist)
        spice.run(run, "wake.sp", wake_deck(cell, vdd, fixture, retention, gated))
        wake = judge_wake(spice.read_table(run / "waves.txt", wake_signals(retention)), retention, vdd)
        out = figures(rest, wake)
    except spice.UnsetError as error:
        print(f"hold bench: {error}", file=sys.stderr)
        return 2
    except (OSError, spice.SpiceError, waveform.WaveformError) as error:
        print(f"hold bench: {error}", file=sys.stderr)
        return 1

    spice.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
