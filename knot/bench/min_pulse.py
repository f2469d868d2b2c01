import re
import sys
import tomllib
from pathlib import Path

from knot.bench import sleep, spice, waveform
from knot.characterise.deck import OPTIONS
from knot.characterise.flipflop import PULSE_REACH, SEARCH_STEPS

CONFIG = "signoff/knot.toml"
LIBERTY = "lib/knot_{corner}.lib"

# largest load and slowest slew of the Liberty index, the slew taken 20 to 80 %
LOAD = 0.3e-12
SLEW = 2.5074e-9
RAMP = SLEW / 0.6

# the corner whose Liberty width judges points away from a corner's own supply, temperature and models
SLOWEST = "ss"

BAND = 0.10
DATA = (0, 1)
STATE = ("memorynode2", "memorynode1", "node3", "slaveout")

TIMES = {"pulse_start": 0.5e-9, "settle": 10e-9}

# The search takes the lower half of the characteriser's range with the same count of steps, so its
# points include every width that the characteriser can find there, and a width equal to the Liberty
# one is not found a step above it.
SEARCH = {"lowest": 0.0, "highest": (PULSE_REACH + RAMP) / 2, "steps": SEARCH_STEPS}


def pulse_points(start, width, ramp, vdd):
    """CLK from 0 V through a high pulse whose 50 % points lie width apart, the rising ramp beginning at start.

    A pulse narrower than its ramp is a triangle with the ramp's slope, so its peak stays below VDD."""
    rises = start + ramp / 2
    if width >= ramp:
        return [(start, 0.0), (start + ramp, vdd), (rises + width - ramp / 2, vdd), (rises + width + ramp / 2, 0.0)]
    top = vdd * (0.5 + 0.5 * width / ramp)
    return [(start, 0.0), (rises + width / 2, top), (rises + width + ramp / 2, 0.0)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def state_nets(netlist, cell):
    """The nets that hold the slave's state in each copy of the cell, by name and copy."""
    _, nets = spice.subcircuit(netlist, cell)
    found = {name: spice.copies(nets, name) for name in STATE}
    if not found["memorynode2"] or any(len(copies) != len(found["memorynode2"]) for copies in found.values()):
        raise spice.SpiceError(f"the netlist of {cell} lacks a copy of " + ", ".join(
            name for name, copies in found.items() if len(copies) != max(map(len, found.values()))))
    return found


def signals(nets):
    out = ["v(clk)"]
    for data in DATA:
        out.append(f"v(q{data})")
        out += [f"v(xwrite{data}.{net})" for net in nets["memorynode2"]]
    return out


def stop_time(width, times=TIMES):
    return times["pulse_start"] + RAMP + width + times["settle"]


def start_state(nets, data, vdd):
    """The slave and retention cell of the instance that writes data, at the complement of data."""
    old = (1 - data) * vdd
    levels = {"memorynode2": old, "slaveout": old, "memorynode1": vdd - old, "node3": vdd - old}
    out = [f"v(q{data})={old:g}"]
    for name, level in levels.items():
        out += [f"v(xwrite{data}.{net})={level:g}" for net in nets[name]]
    return ".ic " + " ".join(out)


def deck(cell, width, vdd, fixture, nets, times=TIMES):
    lines = [
        f"{cell} minimum CLK-high pulse of {width * 1e12:.1f} ps",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* supplies and the pulse under test",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VSLEEP sleep 0 {vdd}",
        f"VCLK clk 0 {pwl(pulse_points(times['pulse_start'], width, RAMP, vdd))}",
        "",
        "* one instance for each data value, D at the new value and the largest load on Q",
    ]
    for data in DATA:
        lines += [
            f"VD{data} d{data} 0 {data * vdd}",
            f"XWRITE{data} d{data} clk sleep q{data} vdd vss vgnd {cell}",
            f"CQ{data} q{data} 0 {LOAD}",
        ]
    lines += [
        "",
        "* the fixture of signoff/knot.toml",
        fixture.strip(),
        "",
        "* The slave is bistable with CLK low, so the operating point holds it at the complement and the run",
        "* releases it. A nodeset was lost to gmin stepping at some points at -40 C.",
        *[start_state(nets, data, vdd) for data in DATA],
        "",
        OPTIONS,
        *spice.transient("100p", f"{stop_time(width, times):.6e}", "1n", "waves.txt", signals(nets)),
    ]
    return "\n".join(lines)


def judge(table, nets, vdd, stop, times=TIMES):
    """For each data value, whether the new value is held at the end. The complement must be held before the pulse."""
    band = BAND * vdd
    if abs(table["time"][-1] - stop) > 1e-12:
        raise spice.SpiceError(f"the run ends at {table['time'][-1]:.4g} s, not at {stop:.4g} s")
    written = {}
    for data in DATA:
        columns = [f"v(q{data})"] + [f"v(xwrite{data}.{net})" for net in nets["memorynode2"]]
        for column in columns:
            before = waveform.value_at(table["time"], table[column], times["pulse_start"])
            if abs(before - (1 - data) * vdd) > band:
                raise spice.SpiceError(f"{column} is at {before:.4g} V before the pulse, "
                                       f"not at the complement of {data}; the start state was not written")
        written[data] = all(abs(table[column][-1] - data * vdd) <= band for column in columns)
    return written


def least_passing(trial, lowest=SEARCH["lowest"], highest=SEARCH["highest"], steps=SEARCH["steps"]):
    """Least width at which trial(width) passes, by bisection with a fixed count of steps.

    trial returns for each data value whether it was written. The answer is the passing end of the last
    bracket, with the data values that failed at its other end, or None where even the highest width fails."""
    outcome = trial(highest)
    if not all(outcome.values()):
        return None, [data for data, passed in outcome.items() if not passed]
    failing, passing, limiting = lowest, highest, []
    for _ in range(steps):
        middle = (failing + passing) / 2
        outcome = trial(middle)
        if all(outcome.values()):
            passing = middle
        else:
            failing = middle
            limiting = [data for data, passed in outcome.items() if not passed]
    return passing, limiting


def simulate(cell, width, vdd, fixture, nets, folder, header, netlist):
    run = Path(folder) / f"width_{width * 1e12:.1f}ps"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    spice.run(run, "min_pulse.sp", deck(cell, width, vdd, fixture, nets))
    return judge(spice.read_table(run / "waves.txt", signals(nets)), nets, vdd, stop_time(width))


# Liberty

def group_body(text, pattern, start=0, end=None):
    """The text between the braces of the first group whose header matches pattern."""
    end = len(text) if end is None else end
    found = re.compile(pattern).search(text, start, end)
    if not found:
        return None
    opening = text.index("{", found.end() - 1)
    depth = 0
    for index in range(opening, end):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise spice.SpiceError(f"the group {pattern!r} is not closed")


def numbers_of(body, attribute):
    found = re.search(rf"\b{attribute}\s*\(([^;]*)\)\s*;", body)
    if not found:
        raise spice.SpiceError(f"the table has no {attribute}")
    words = re.sub(r'[\s"\\]+', " ", found.group(1)).replace(",", " ").split()
    return [spice.number(word) for word in words]


def liberty_width(text, cell, slew=SLEW):
    """The min_pulse_width rise_constraint of pin CLK of the cell at the given slew, in seconds."""
    body = group_body(text, rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{")
    if body is None:
        raise spice.SpiceError(f"the Liberty file has no cell {cell}")
    pin = group_body(body, r"\bpin\s*\(\s*\"?CLK\"?\s*\)\s*{")
    if pin is None:
        raise spice.SpiceError(f"{cell} has no pin CLK in the Liberty file")
    table = None
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*{", pin):
        group = group_body(pin, r"\btiming\s*\(\s*\)\s*{", timing.start())
        if re.search(r"\btiming_type\s*:\s*\"?min_pulse_width\"?\s*;", group):
            table = group_body(group, r"\brise_constraint\s*\([^)]*\)\s*{")
            break
    if table is None:
        raise spice.SpiceError(f"pin CLK of {cell} has no min_pulse_width rise_constraint")
    index, values = numbers_of(table, "index_1"), numbers_of(table, "values")
    if len(index) != len(values) or not index:
        raise spice.SpiceError(f"the min_pulse_width table of {cell} has {len(index)} slews and {len(values)} values")
    return interpolate(index, values, slew * 1e9) * 1e-9


def interpolate(index, values, at):
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise spice.SpiceError("the slews of the min_pulse_width table do not rise")
    if not index[0] <= at <= index[-1]:
        raise spice.SpiceError(f"{at:g} ns lies outside the index, {index[0]:g} to {index[-1]:g} ns")
    for (low, low_value), (high, high_value) in zip(zip(index, values), zip(index[1:], values[1:])):
        if low <= at <= high:
            return low_value + (at - low) / (high - low) * (high_value - low_value)
    return values[0]


def reference_corner(config_text, corner, vdd, temp, models):
    """The corner whose Liberty width judges a call: its own at its own supply, temperature and models, else ss."""
    for entry in tomllib.loads(config_text).get("corner", []):
        if entry.get("name") == corner:
            own = abs(entry["vdd"] - vdd) < 1e-6 and abs(entry["temp"] - temp) < 1e-6
            return corner if own and not models else SLOWEST
    raise spice.SpiceError(f"signoff/knot.toml has no corner {corner}")


def figures(width, liberty):
    # The Liberty file keeps six digits, so a width equal to the Liberty one could come out a few
    # femtoseconds short of it. The margin is rounded to 0.1 ps, far below the search's step.
    return {"width_ns": width * 1e9, "liberty_width_ns": liberty * 1e9,
            "margin_ns": round((liberty - width) * 1e9, 4)}


def main():
    if len(sys.argv) != 2:
        print("min_pulse bench: name the cell, as in 'python3 benches/min_pulse.py knot_rdff_1'", file=sys.stderr)
        return 2
    cell = sys.argv[1]

    try:
        signoff = spice.signoff_environment("min_pulse")
        temp = spice.number(signoff.temp)
        header = sleep.corner_header(signoff.header, signoff.models)
        reference = reference_corner(Path(CONFIG).read_text(), signoff.corner, signoff.vdd, temp, signoff.models)
        liberty = liberty_width(Path(LIBERTY.format(corner=reference)).read_text(), cell)
        fixture = sleep.fixture_of(CONFIG, cell)
        nets = state_nets(signoff.netlist, cell)
        vdd = signoff.vdd
        where = f"{signoff.corner} {signoff.models}".strip()
        print(f"# {cell} at {where}, {vdd:g} V, {temp:g} C, judged against the Liberty width of {reference}")

        def trial(width):
            outcome = simulate(cell, width, vdd, fixture, nets, signoff.folder, header, signoff.netlist)
            print(f"# width {width * 1e12:.1f} ps: " + " ".join(
                f"data{data}={'written' if written else 'lost'}" for data, written in outcome.items()))
            return outcome

        width, limiting = least_passing(trial)
    except spice.UnsetError as error:
        print(f"min_pulse bench: {error}", file=sys.stderr)
        return 2
    except (OSError, spice.SpiceError, waveform.WaveformError) as error:
        print(f"min_pulse bench: {error}", file=sys.stderr)
        return 1

    if width is None:
        print(f"# even {SEARCH['highest'] * 1e9:.4g} ns does not write data " + " and ".join(map(str, limiting)))
        spice.print_figures({"liberty_width_ns": liberty * 1e9})
        return 0
    if limiting:
        print("# the narrower end fails for data " + " and ".join(map(str, limiting)))
    spice.print_figures(figures(width, liberty))
    return 0


if __name__ == "__main__":
    sys.exit(main())
