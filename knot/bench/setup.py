import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from knot.bench import min_pulse, sleep, spice, waveform
from knot.characterise import specify
from knot.characterise.deck import OPTIONS, ramp_of

CONFIG = "signoff/knot.toml"
LIBERTY = "lib/knot_{corner}.lib"

# D rises from a written 0 in one instance and falls from a written 1 in the other
DIRECTIONS = {"rise": 0, "fall": 1}

BAND = 0.10

# The earlier CLK edge lies 12 ns before the one under test and CLK stays high 5 ns after it, so at the
# slowest slew both pulses reach VDD and the earlier fall ends before D may start to move.
TIMES = {"start": 0.5e-9, "period": 12e-9, "earlier_high": 5e-9, "tested_high": 6e-9, "settle": 3e-9}


@dataclass(frozen=True)
class Point:
    data_slew: float
    clock_slew: float
    setups: dict


def setup_points(library, cell):
    """The setup_rising tables of pin D against CLK, as one point for each pair of D and CLK slews, in seconds."""
    if cell not in library.cells:
        raise spice.SpiceError(f"the Liberty file has no cell {cell}")
    pins = [pin for pin in library.cells[cell].all("pin") if pin.name == "D"]
    if not pins:
        raise spice.SpiceError(f"{cell} has no pin D in the Liberty file")
    timings = [timing for timing in pins[0].all("timing")
               if timing.attributes.get("timing_type") == "setup_rising"
               and timing.attributes.get("related_pin") == "CLK"]
    if len(timings) != 1:
        raise spice.SpiceError(f"pin D of {cell} has {len(timings)} setup_rising timings against CLK, not one")
    tables = {}
    for direction in DIRECTIONS:
        groups = timings[0].all(f"{direction}_constraint")
        if len(groups) != 1:
            raise spice.SpiceError(f"the setup_rising timing of {cell} has no single {direction}_constraint")
        table = groups[0].table
        if len(table.axes) != 2:
            raise spice.SpiceError(f"the setup {direction}_constraint of {cell} has {len(table.axes)} axes, not two")
        tables[direction] = table
    axes = tables["rise"].axes
    if tables["fall"].axes != axes:
        raise spice.SpiceError(f"the setup tables of {cell} have different indexes for rise and fall")

    # variable_1 is D's slew and variable_2 CLK's, as in the templates that the characteriser writes
    scale = library.time_scale * 1e-9
    points = []
    for row, data_slew in enumerate(axes[0][1]):
        for column, clock_slew in enumerate(axes[1][1]):
            position = row * len(axes[1][1]) + column
            setups = {direction: table.values[position] * scale for direction, table in tables.items()}
            points.append(Point(data_slew * scale, clock_slew * scale, setups))
    return points


def edges(point, times=TIMES):
    """50 % points of the earlier CLK rise and fall, the CLK rise under test and its fall, and D's edge
    for each direction."""
    clock_ramp = ramp_of(point.clock_slew)
    earlier = times["start"] + clock_ramp / 2
    tested = earlier + times["period"]
    return {
        "earlier": earlier,
        "earlier_fall": earlier + times["earlier_high"],
        "tested": tested,
        "tested_fall": tested + times["tested_high"],
        "data": {direction: tested - setup for direction, setup in point.setups.items()},
    }


def stop_time(point, times=TIMES):
    return edges(point, times)["tested_fall"] + ramp_of(point.clock_slew) / 2 + times["settle"]


def check_timing(point, times=TIMES):
    """Each CLK pulse must reach VDD, and D must start to move after the earlier CLK fall has ended, or the
    run is not the case."""
    at = edges(point, times)
    clock_ramp, data_ramp = ramp_of(point.clock_slew), ramp_of(point.data_slew)
    for name in ("earlier_high", "tested_high"):
        if times[name] < clock_ramp:
            raise spice.SpiceError(f"a CLK pulse of {times[name] * 1e9:.4g} ns between 50 % points does not reach "
                                   f"VDD with a ramp of {clock_ramp * 1e9:.4g} ns")
    fall_ends = at["earlier_fall"] + clock_ramp / 2
    for direction, data_at in at["data"].items():
        if data_at - data_ramp / 2 < fall_ends:
            raise spice.SpiceError(f"D {direction}s from {(data_at - data_ramp / 2) * 1e9:.4g} ns, before the "
                                   f"earlier CLK fall ends at {fall_ends * 1e9:.4g} ns")


def clock_points(point, vdd, times=TIMES):
    ramp = ramp_of(point.clock_slew)
    at = edges(point, times)
    out = [(0.0, 0.0)]
    for rise, fall in ((at["earlier"], at["earlier_fall"]), (at["tested"], at["tested_fall"])):
        out += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    return out


def data_points(point, direction, vdd, times=TIMES):
    ramp = ramp_of(point.data_slew)
    at = edges(point, times)["data"][direction]
    old = DIRECTIONS[direction] * vdd
    return [(0.0, old), (at - ramp / 2, old), (at + ramp / 2, vdd - old)]


def signals(nets):
    out = ["v(clk)"]
    for direction in DIRECTIONS:
        out += [f"v(d_{direction})", f"v(q_{direction})"]
        out += [f"v(x{direction}.{net})" for net in nets["memorynode2"]]
    return out


def start_state(nets, label, new, vdd):
    """Q, the slave and the retention cell of instance x<label> at the new value, so that an earlier edge
    has to write the old one."""
    level = new * vdd
    levels = {"memorynode2": level, "slaveout": level, "memorynode1": vdd - level, "node3": vdd - level}
    out = [f"v(q_{label})={level:g}"]
    for name, value in levels.items():
        out += [f"v(x{label}.{net})={value:g}" for net in nets[name]]
    return ".ic " + " ".join(out)


def deck(cell, point, vdd, fixture, nets, times=TIMES):
    lines = [
        f"{cell} setup after an earlier clock edge, D slew {point.data_slew * 1e9:.4g} ns, "
        f"CLK slew {point.clock_slew * 1e9:.4g} ns",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* supplies and the clock with its earlier edge",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VSLEEP sleep 0 {vdd}",
        f"VCLK clk 0 {min_pulse.pwl(clock_points(point, vdd, times))}",
        "",
        "* one instance for each direction of D, Q open as in the characteriser's setup trial",
    ]
    for direction in DIRECTIONS:
        lines += [
            f"VD_{direction} d_{direction} 0 {min_pulse.pwl(data_points(point, direction, vdd, times))}",
            f"X{direction} d_{direction} clk sleep q_{direction} vdd vss vgnd {cell}",
        ]
    lines += [
        "",
        "* the fixture of signoff/knot.toml",
        fixture.strip(),
        "",
        "* the operating point is released at the new value, and the earlier edge writes the old one",
        *[start_state(nets, direction, 1 - old, vdd) for direction, old in DIRECTIONS.items()],
        "",
        OPTIONS,
        *spice.transient("100p", f"{stop_time(point, times):.6e}", "1n", "waves.txt", signals(nets)),
    ]
    return "\n".join(lines)


def judge(table, point, nets, vdd, times=TIMES):
    """For each direction of D, the largest distance of Q and MemoryNode2 from the new value at the end, as a
    share of VDD. Each must hold the old value when D starts to move."""
    stop = stop_time(point, times)
    if abs(table["time"][-1] - stop) > 1e-12:
        raise spice.SpiceError(f"the run ends at {table['time'][-1]:.4g} s, not at {stop:.4g} s")
    at = edges(point, times)
    errors = {}
    for direction, old in DIRECTIONS.items():
        columns = [f"v(q_{direction})"] + [f"v(x{direction}.{net})" for net in nets["memorynode2"]]
        moves = at["data"][direction] - ramp_of(point.data_slew) / 2
        for column in columns:
            before = waveform.value_at(table["time"], table[column], moves)
            if abs(before - old * vdd) > BAND * vdd:
                raise spice.SpiceError(f"{column} is at {before:.4g} V when D starts to {direction}, not at the "
                                       f"old {old}; the earlier edge did not write it")
        new = (1 - old) * vdd
        errors[direction] = max(abs(table[column][-1] - new) for column in columns) / vdd * 100
    return errors


def worst(results):
    """The largest error of each direction over the points, with the point where it occurs."""
    if not results:
        raise spice.SpiceError("no points were run")
    out = {}
    for direction in DIRECTIONS:
        point, errors = max(results, key=lambda result: result[1][direction])
        out[direction] = (errors[direction], point)
    return out


def simulate(cell, point, vdd, fixture, nets, folder, header, netlist):
    run = Path(folder) / f"d{point.data_slew * 1e12:.1f}ps_clk{point.clock_slew * 1e12:.1f}ps"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    spice.run(run, "setup.sp", deck(cell, point, vdd, fixture, nets))
    return judge(spice.read_table(run / "waves.txt", signals(nets)), point, nets, vdd)


def own_corner(config_text, corner, vdd, temp, models):
    """The Liberty file of a corner judges a call only at that corner's own supply, temperature and models."""
    for entry in tomllib.loads(config_text).get("corner", []):
        if entry.get("name") == corner:
            if models or abs(entry["vdd"] - vdd) > 1e-6 or abs(entry["temp"] - temp) > 1e-6:
                raise spice.SpiceError(f"the call at {corner} {models} {vdd:g} V {temp:g} C is not the Liberty "
                                       f"corner's own point, {entry['vdd']:g} V and {entry['temp']:g} C")
            return corner
    raise spice.SpiceError(f"{CONFIG} has no corner {corner}")


def figures(worst_errors):
    return {f"{direction}_error_pct": worst_errors[direction][0] for direction in DIRECTIONS}


def main():
    if len(sys.argv) != 2:
        print("setup bench: name the cell, as in 'python3 benches/setup.py knot_rdff_1'", file=sys.stderr)
        return 2
    cell = sys.argv[1]

    try:
        signoff = spice.signoff_environment("setup")
        temp = spice.number(signoff.temp)
        corner = own_corner(Path(CONFIG).read_text(), signoff.corner, signoff.vdd, temp, signoff.models)
        points = setup_points(specify.read_library(LIBERTY.format(corner=corner)), cell)
        fixture = sleep.fixture_of(CONFIG, cell)
        nets = min_pulse.state_nets(signoff.netlist, cell)
        vdd = signoff.vdd
        print(f"# {cell} at {corner}, {vdd:g} V, {temp:g} C, against the setup_rising tables of {corner}")

        results = []
        for point in points:
            check_timing(point)
            errors = simulate(cell, point, vdd, fixture, nets, signoff.folder, signoff.header, signoff.netlist)
            results.append((point, errors))
            for direction, error in errors.items():
                verdict = "captured" if error <= BAND * 100 else "lost"
                print(f"# D {direction}, D slew {point.data_slew * 1e9:.4g} ns, CLK slew "
                      f"{point.clock_slew * 1e9:.4g} ns, setup {point.setups[direction] * 1e9:.6g} ns: "
                      f"{verdict}, {error:.3g} % of VDD from the new value")
        worst_errors = worst(results)
    except spice.UnsetError as error:
        print(f"setup bench: {error}", file=sys.stderr)
        return 2
    except (OSError, spice.SpiceError, specify.LibertyError, waveform.WaveformError) as error:
        print(f"setup bench: {error}", file=sys.stderr)
        return 1

    spice.print_figures(figures(worst_errors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
