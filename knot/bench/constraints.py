import sys
from dataclasses import dataclass
from pathlib import Path

from knot.bench import min_pulse, setup, sleep, spice, waveform
from knot.characterise import specify
from knot.characterise.deck import OPTIONS, SETUP_RAMP, ramp_of

CONFIG = "signoff/knot.toml"
LIBERTY = "lib/knot_{corner}.lib"

BAND = 0.10
VALUES = (0, 1)
KINDS = ("pulse", "pulse_short", "removal", "recovery", "recovery_long")
RECOVERIES = ("recovery", "recovery_long")

# the CLK slews at which removal and recovery take WAKE_LOADS, the others taking LARGEST
SWEEPS = ("every", "fastest")

# The CLK-high pulse runs with the two loads of the index at which the narrowest widths lost the write in
# knot_rdff_1. The removal and recovery runs, whose pulses have the Liberty width too, take the three
# lightest loads, at which knot_rdff_1 lost writes that 0.3 pF kept, and the largest, since STA lets any
# load meet the scalar recovery and removal. The characteriser takes all five loads of the index.
PULSE_LOADS = (0.0234e-12, 0.0648e-12)
WAKE_LOADS = (0.001e-12, 0.0234e-12, 0.0648e-12, 0.3e-12)
LARGEST = (0.3e-12,)
SLEEP_SLEWS = (0.0186e-9, 2.5074e-9)
LONG_SLEW = 0.0186e-9
LONG_WIDTH = 5e-9

# A pulse this share of the Liberty width at the fastest CLK slew must lose a write, as signoff's arcs
# check asks of every constraint, but judged here by the retention cell as well as Q.
SHORT = 0.7

# the earlier pulse reaches VDD at the slowest CLK slew, whose ramp is 4.179 ns
TIMES = {
    "start": 0.5e-9,
    "earlier_high": 5e-9,
    "data_delay": 1e-9,
    "test_delay": 2e-9,
    "removal_sleep": 100e-9,
    "recovery_sleep": 20e-9,
    "pulse_settle": 10e-9,
    "removal_settle": 40e-9,
    "recovery_settle": 30e-9,
}

EARLIER = ("earlier_rise", "earlier_fall", "data")

# each edge with the edges whose 50 % points must lie before its own
ORDER = {
    "pulse": [("earlier_fall", "earlier_rise"), ("data", "earlier_fall"), ("clock_rise", "data"),
              ("clock_fall", "clock_rise")],
    "removal": [("earlier_fall", "earlier_rise"), ("data", "earlier_fall"), ("clock_rise", "data"),
                ("clock_fall", "clock_rise"), ("sleep_fall", "clock_rise"), ("sleep_rise", "sleep_fall"),
                ("sleep_rise", "clock_fall")],
    "recovery": [("earlier_fall", "earlier_rise"), ("data", "earlier_fall"), ("sleep_fall", "data"),
                 ("sleep_rise", "sleep_fall"), ("clock_rise", "sleep_fall"), ("clock_fall", "clock_rise"),
                 ("clock_fall", "sleep_rise")],
}


@dataclass(frozen=True)
class Limits:
    widths: tuple
    recovery: float
    removal: float


@dataclass(frozen=True)
class Run:
    kind: str
    clock_slew: float
    width: float
    sleep_slew: float = None
    offset: float = 0.0
    loads: tuple = WAKE_LOADS

    @property
    def name(self):
        name = f"{self.kind}_clk{self.clock_slew * 1e12:.1f}ps"
        if self.sleep_slew is not None:
            name += f"_sleep{self.sleep_slew * 1e12:.1f}ps"
        return name

    @property
    def sequence(self):
        if self.kind == "pulse_short":
            return "pulse"
        return "recovery" if self.kind in RECOVERIES else self.kind


# Liberty

def constraint_table(cell_group, cell, pin_name, timing_type, constraint):
    pins = [pin for pin in cell_group.all("pin") if pin.name == pin_name]
    if len(pins) != 1:
        raise spice.SpiceError(f"{cell} has {len(pins)} pins {pin_name} in the Liberty file, not one")
    timings = [timing for timing in pins[0].all("timing")
               if timing.attributes.get("timing_type") == timing_type
               and timing.attributes.get("related_pin") == "CLK"]
    if len(timings) != 1:
        raise spice.SpiceError(f"pin {pin_name} of {cell} has {len(timings)} {timing_type} timings against CLK, "
                               f"not one")
    groups = timings[0].all(constraint)
    if len(groups) != 1:
        raise spice.SpiceError(f"the {timing_type} timing of {cell} has no single {constraint}")
    return groups[0].table


def scalar(table, cell, timing_type):
    if table.axes or len(table.values) != 1:
        raise spice.SpiceError(f"the {timing_type} constraint of {cell} is not a scalar")
    return table.values[0]


def read_limits(library, cell):
    """The min_pulse_width of pin CLK at each slew of its index, and the recovery_rising and removal_falling
    of pin SLEEP, all against CLK and in seconds."""
    if cell not in library.cells:
        raise spice.SpiceError(f"the Liberty file has no cell {cell}")
    group = library.cells[cell]
    scale = library.time_scale * 1e-9

    table = constraint_table(group, cell, "CLK", "min_pulse_width", "rise_constraint")
    if len(table.axes) != 1 or table.axes[0][0] != "slew":
        raise spice.SpiceError(f"the min_pulse_width table of {cell} is not a table over CLK slew")
    slews = table.axes[0][1]
    if slews[0] <= 0 or any(later <= earlier for earlier, later in zip(slews, slews[1:])):
        raise spice.SpiceError(f"the CLK slews of the min_pulse_width table of {cell} do not rise from above 0")
    widths = tuple((slew * scale, width * scale) for slew, width in zip(slews, table.values))

    recovery = constraint_table(group, cell, "SLEEP", "recovery_rising", "rise_constraint")
    removal = constraint_table(group, cell, "SLEEP", "removal_falling", "fall_constraint")
    return Limits(widths, scalar(recovery, cell, "recovery_rising") * scale,
                  scalar(removal, cell, "removal_falling") * scale)


def plan(limits, sweep="every"):
    if sweep not in SWEEPS:
        raise spice.SpiceError(f"no load sweep {sweep!r}; the sweeps are {', '.join(SWEEPS)}")
    runs = [Run("pulse", slew, width, loads=PULSE_LOADS) for slew, width in limits.widths]
    slew, width = limits.widths[0]
    runs.append(Run("pulse_short", slew, SHORT * width, loads=PULSE_LOADS))
    for kind, offset in (("removal", limits.removal), ("recovery", limits.recovery)):
        for index, (slew, width) in enumerate(limits.widths):
            loads = WAKE_LOADS if sweep == "every" or index == 0 else LARGEST
            runs += [Run(kind, slew, width, sleep_slew, offset, loads) for sleep_slew in SLEEP_SLEWS]
    runs += [Run("recovery_long", LONG_SLEW, LONG_WIDTH, sleep_slew, limits.recovery, LARGEST)
             for sleep_slew in SLEEP_SLEWS]
    return runs


# the waves

def ramps(run):
    out = {"clock": ramp_of(run.clock_slew), "data": SETUP_RAMP}
    if run.sleep_slew is not None:
        out["sleep"] = ramp_of(run.sleep_slew)
    return out


def ramp_of_edge(run, edge):
    if edge == "data":
        return SETUP_RAMP
    return ramps(run)["sleep" if edge.startswith("sleep") else "clock"]


def edges(run, times=TIMES):
    """50 % points of every edge of a run, in seconds."""
    clock_ramp = ramps(run)["clock"]
    at = {"earlier_rise": times["start"] + clock_ramp / 2}
    at["earlier_fall"] = at["earlier_rise"] + times["earlier_high"]
    at["data"] = at["earlier_fall"] + clock_ramp / 2 + times["data_delay"] + SETUP_RAMP / 2
    tested = at["data"] + SETUP_RAMP / 2 + times["test_delay"]

    if run.sequence == "recovery":
        at["sleep_fall"] = tested
        at["sleep_rise"] = tested + times["recovery_sleep"]
        at["clock_rise"] = at["sleep_rise"] + run.offset
    else:
        at["clock_rise"] = tested + clock_ramp / 2
    at["clock_fall"] = at["clock_rise"] + run.width

    if run.sequence == "removal":
        at["sleep_fall"] = at["clock_fall"] + run.offset
        at["sleep_rise"] = at["sleep_fall"] + times["removal_sleep"]
    return at


def part_begins(run, times=TIMES):
    """Where the first ramp of the part under test begins."""
    return min(when - ramp_of_edge(run, edge) / 2 for edge, when in edges(run, times).items() if edge not in EARLIER)


def stop_time(run, times=TIMES):
    at = edges(run, times)
    if run.sequence == "removal":
        return at["sleep_rise"] + ramps(run)["sleep"] / 2 + times["removal_settle"]
    return at["clock_fall"] + ramps(run)["clock"] / 2 + times[f"{run.sequence}_settle"]


def check_timing(run, times=TIMES):
    """Each edge must cross 50 % after every edge it follows, as STA orders them. A removal or recovery so
    negative that the pulse would lie inside the sleep fails here."""
    at = edges(run, times)
    if times["earlier_high"] < ramps(run)["clock"]:
        raise spice.SpiceError(f"the earlier CLK pulse of {times['earlier_high'] * 1e9:.4g} ns does not reach VDD "
                               f"with a ramp of {ramps(run)['clock'] * 1e9:.4g} ns")
    for edge, before in ORDER[run.sequence]:
        if at[edge] <= at[before]:
            raise spice.SpiceError(f"in the {run.kind} run {run.name} the {edge.replace('_', ' ')} at "
                                   f"{at[edge] * 1e9:.4g} ns does not follow the {before.replace('_', ' ')} at "
                                   f"{at[before] * 1e9:.4g} ns")


def clock_points(run, vdd, times=TIMES):
    ramp = ramps(run)["clock"]
    at = edges(run, times)
    return ([(0.0, 0.0)] + min_pulse.pulse_points(times["start"], times["earlier_high"], ramp, vdd)
            + min_pulse.pulse_points(at["clock_rise"] - ramp / 2, run.width, ramp, vdd))


def sleep_points(run, vdd, times=TIMES):
    ramp = ramps(run)["sleep"]
    at = edges(run, times)
    return [(0.0, vdd), (at["sleep_fall"] - ramp / 2, vdd), (at["sleep_fall"] + ramp / 2, 0.0),
            (at["sleep_rise"] - ramp / 2, 0.0), (at["sleep_rise"] + ramp / 2, vdd)]


def data_points(run, new, vdd, times=TIMES):
    at = edges(run, times)["data"]
    old = (1 - new) * vdd
    return [(0.0, old), (at - SETUP_RAMP / 2, old), (at + SETUP_RAMP / 2, new * vdd)]


def instances(run):
    """Label, load and new value of each instance in a run."""
    return [(f"new{new}_load{index}", load, new) for index, load in enumerate(run.loads) for new in VALUES]


def columns_of(label, nets):
    return [f"v(q_{label})"] + [f"v(x{label}.{net})" for net in nets["memorynode2"]]


def signals(run, nets):
    out = ["v(clk)", "v(sleep)"]
    for label, _, _ in instances(run):
        out += columns_of(label, nets)
    return out


def own_fixture(fixture, label):
    """The fixture's elements for one instance, each named with _LABEL and with VGND renamed vgnd_LABEL,
    and its dot lines, which every instance shares."""
    elements, dots = [], []
    for line in fixture.strip().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("."):
            dots.append(" ".join(words))
            continue
        if words[0].startswith("+"):
            raise spice.SpiceError(f"the fixture continues a line, which the bench does not read: {line.strip()}")
        nets = [f"vgnd_{label}" if word.lower() == "vgnd" else word for word in words[1:]]
        elements.append(" ".join([f"{words[0]}_{label}", *nets]))
    if not any(f"vgnd_{label}" in element.split() for element in elements):
        raise spice.SpiceError("the fixture does not reach VGND")
    return elements, dots


def title(cell, run):
    text = f"{cell} {run.kind} constraints, CLK slew {run.clock_slew * 1e9:.4g} ns, width {run.width * 1e9:.6g} ns"
    if run.sleep_slew is not None:
        offset = "removal" if run.sequence == "removal" else "recovery"
        text += f", SLEEP slew {run.sleep_slew * 1e9:.4g} ns, {offset} {run.offset * 1e9:.6g} ns"
    return text


def deck(cell, run, vdd, fixture, nets, times=TIMES):
    sleeping = min_pulse.pwl(sleep_points(run, vdd, times)) if run.sleep_slew is not None else f"{vdd}"
    lines = [
        title(cell, run),
        ".include header.spice",
        ".include cells.spice",
        "",
        "* supplies, the clock with its earlier write, and SLEEP",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VSLEEP sleep 0 {sleeping}",
        f"VCLK clk 0 {min_pulse.pwl(clock_points(run, vdd, times))}",
        "",
        "* D for each new value, and one instance for each new value and load",
    ]
    lines += [f"VD{new} d{new} 0 {min_pulse.pwl(data_points(run, new, vdd, times))}" for new in VALUES]
    for label, load, new in instances(run):
        lines += [
            f"X{label} d{new} clk sleep q_{label} vdd vss vgnd_{label} {cell}",
            f"C{label} q_{label} 0 {load:g}",
        ]

    # Ten knot_tmrdff_1 on one VGND lost at ss a removal that each kept on a switch of its own, since their
    # gated nets float together in sleep. Each instance therefore has its own copy of the fixture.
    lines += ["", "* the fixture of signoff/knot.toml, one copy for each instance"]
    for label, _, _ in instances(run):
        elements, dots = own_fixture(fixture, label)
        lines += elements
    lines += dots
    lines += [
        "",
        "* the operating point is released at the new value, and the earlier write brings the old one",
        *[setup.start_state(nets, label, new, vdd) for label, _, new in instances(run)],
        "",
        OPTIONS,
        *spice.transient("100p", f"{stop_time(run, times):.6e}", "1n", "waves.txt", signals(run, nets)),
    ]
    return "\n".join(lines)


def judge(table, run, nets, vdd, times=TIMES):
    """For each load and new value, the largest distance of Q and every MemoryNode2 from the new value at the
    end, as a share of VDD. Each must hold the old value when the part under test begins."""
    stop = stop_time(run, times)
    if abs(table["time"][-1] - stop) > 1e-12:
        raise spice.SpiceError(f"the run ends at {table['time'][-1]:.4g} s, not at {stop:.4g} s")
    begins = part_begins(run, times)
    errors = {}
    for label, load, new in instances(run):
        columns = columns_of(label, nets)
        for column in columns:
            before = waveform.value_at(table["time"], table[column], begins)
            if abs(before - (1 - new) * vdd) > BAND * vdd:
                raise spice.SpiceError(f"{column} is at {before:.4g} V when the {run.kind} edges begin, not at the "
                                       f"old {1 - new}; the earlier write did not take")
        errors[(load, new)] = max(abs(table[column][-1] - new * vdd) for column in columns) / vdd * 100
    return errors


def worst(results):
    """The largest error of each kind over its runs, with the run, load and new value where it occurs."""
    out = {}
    for kind in KINDS:
        cases = [(error, run, load, new) for run, errors in results if run.kind == kind
                 for (load, new), error in errors.items()]
        if not cases:
            raise spice.SpiceError(f"no {kind} case was run")
        out[kind] = max(cases, key=lambda case: case[0])
    return out


def figures(worst_errors):
    return {f"{kind}_error_pct": worst_errors[kind][0] for kind in KINDS}


def simulate(cell, run, vdd, fixture, nets, folder, header, netlist):
    place = Path(folder) / run.name
    place.mkdir(parents=True, exist_ok=True)
    (place / "header.spice").write_text(header)
    (place / "cells.spice").write_text(netlist)

    # The operating point of ten held copies of knot_tmrdff_1 at ss needs gmin stepping after a first
    # singular-matrix warning. The run is kept, since judge still refuses a start that was not written.
    spice.run(place, "constraints.sp", deck(cell, run, vdd, fixture, nets), recovered=("Warning: singular matrix",))
    return judge(spice.read_table(place / "waves.txt", signals(run, nets)), run, nets, vdd)


def verdict_line(run, load, new, error):
    verdict = "written" if error <= BAND * 100 else "lost"
    text = f"# {run.kind}, CLK slew {run.clock_slew * 1e9:.4g} ns, width {run.width * 1e9:.6g} ns"
    if run.sleep_slew is not None:
        text += f", SLEEP slew {run.sleep_slew * 1e9:.4g} ns"
    return text + f", load {load * 1e12:.4g} pF, new value {new}: {verdict}, {error:.3g} % of VDD from the new value"


def arguments(words):
    """The cell, and the CLK slews at which removal and recovery sweep the loads."""
    if len(words) == 1:
        return words[0], "every"
    if len(words) == 3 and words[1] == "--load-sweep" and words[2] in SWEEPS:
        return words[0], words[2]
    return None


def main():
    chosen = arguments(sys.argv[1:])
    if chosen is None:
        print("constraints bench: name the cell, as in 'python3 benches/constraints.py knot_rdff_1', and "
              f"optionally the load sweep, as in '--load-sweep fastest' ({' or '.join(SWEEPS)})", file=sys.stderr)
        return 2
    cell, sweep = chosen

    try:
        signoff = spice.signoff_environment("constraints")
        temp = spice.number(signoff.temp)
        corner = setup.own_corner(Path(CONFIG).read_text(), signoff.corner, signoff.vdd, temp, signoff.models)
        limits = read_limits(specify.read_library(LIBERTY.format(corner=corner)), cell)
        fixture = sleep.fixture_of(CONFIG, cell)
        nets = min_pulse.state_nets(signoff.netlist, cell)
        vdd = signoff.vdd
        runs = plan(limits, sweep)
        for run in runs:
            check_timing(run)
        print(f"# {cell} at {corner}, {vdd:g} V, {temp:g} C, against the Liberty of {corner}: removal "
              f"{limits.removal * 1e9:.6g} ns, recovery {limits.recovery * 1e9:.6g} ns")

        results = []
        for run in runs:
            errors = simulate(cell, run, vdd, fixture, nets, signoff.folder, signoff.header, signoff.netlist)
            results.append((run, errors))
            for (load, new), error in errors.items():
                print(verdict_line(run, load, new, error))
        worst_errors = worst(results)
    except spice.UnsetError as error:
        print(f"constraints bench: {error}", file=sys.stderr)
        return 2
    except (OSError, spice.SpiceError, specify.LibertyError, waveform.WaveformError) as error:
        print(f"constraints bench: {error}", file=sys.stderr)
        return 1

    spice.print_figures(figures(worst_errors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
