import sys
from dataclasses import dataclass
from pathlib import Path

from knot.bench import plot, spice, waveform

CELL = "knot_rdff_1"

# fastest and slowest slew of the kit's index (20 to 80 %), as full swings
FAST_EDGE = 0.0186e-9 / 0.6
SLOW_EDGE = 2.5074e-9 / 0.6
EDGES = {"fast": FAST_EDGE, "slow": SLOW_EDGE}

# largest load of the kit's index
LOAD = 0.3e-12

BAND = 0.10
RESTORED = ("q_error_pct", "node3_error_pct", "slaveout_error_pct", "memorynode2_error_pct")
# the two start states of the specification, and SlaveOut upset low in sleep (review E2)
NORMAL_STARTS = ("gated_high", "q_complement")

# models that the kit's [[corner]] cannot express, as thin and thick sections
MODELS = {"sf": ("sf", "sf"), "fs": ("fs", "fs"), "lvff_hvss": ("ff", "ss"), "lvss_hvff": ("ss", "ff")}

# nets of the cell that stay on VDD and VSS through the sleep
KEPT = {"memorynode1", "memorynode2", "memoryfeedback", "sleep_b", "sleep_d"}

SIGNALS = ["sleep", "clk", "q", "xdut.node3", "xdut.slaveout", "xdut.memorynode1", "xdut.memorynode2", "vgnd"]

TIMES = {
    "capture": 5e-9,
    "clk_high": 5e-9,
    "sleep_at": 20e-9,
    "force_from": 40e-9,
    "force_until": 180e-9,
    "wake_at": 200e-9,
    "end": 260e-9,
}

REMOVAL = {"lowest": -4.5e-9, "highest": 1.0e-9, "steps": 6}
REMOVAL_TIMES = dict(TIMES, force_from=30e-9, force_until=60e-9, wake_at=70e-9, end=110e-9)


@dataclass(frozen=True)
class Case:
    stored: int
    start: str
    edge: str
    sleep_offset: float = None

    @property
    def name(self):
        base = f"stored{self.stored}_{self.start}_{self.edge}"
        if self.sleep_offset is None:
            return base
        return f"{base}_offset{round(self.sleep_offset * 1e12)}ps"


def restore_cases():
    cases = []
    for edge in EDGES:
        for stored in (0, 1):
            cases.append(Case(stored, "gated_high", edge))
            cases.append(Case(stored, "q_complement", edge))
        cases.append(Case(1, "slaveout_low", edge))
    return cases


def gated_nets(netlist):
    ports, nets = spice.subcircuit(netlist, CELL)
    nets -= {port.lower() for port in ports} | KEPT | {"0"}
    for needed in ("node3", "slaveout"):
        if needed not in nets:
            raise spice.SpiceError(f"the netlist has no net {needed}")
    return sorted(nets)


def deck(case, vdd, fixture, nets, times=TIMES):
    edge = EDGES[case.edge]
    capture = times["capture"]
    clk_falls = capture + times["clk_high"]
    if case.sleep_offset is None:
        sleep_at = times["sleep_at"]
    else:
        sleep_at = clk_falls + 50e-12 + case.sleep_offset - edge / 2
    force_from, force_until, wake_at, end = (times[key] for key in ("force_from", "force_until", "wake_at", "end"))
    stored_level = case.stored * vdd

    lines = [
        f"{CELL} sleep bench, {case.name}",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* supplies and inputs: capture, gate CLK low, sleep with D high, wake",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VHIGH high 0 {vdd}",
        "VLOW low 0 0",
        f"VCLK clk 0 pwl(0 0 {capture} 0 {capture + 100e-12} {vdd} {clk_falls} {vdd} {clk_falls + 100e-12} 0)",
        f"VD d 0 pwl(0 {stored_level} {clk_falls + 5e-9} {stored_level} {clk_falls + 5.1e-9} {vdd})",
        f"VSLEEP sleep 0 pwl(0 {vdd} {sleep_at} {vdd} {sleep_at + edge} 0 {wake_at} 0 {wake_at + edge} {vdd})",
        "",
        "* cell, load and the fixture of signoff/knot.toml",
        f"XDUT d clk sleep q vdd vss vgnd {CELL}",
        f"CQ q 0 {LOAD}",
        fixture.strip(),
        "",
        "* start state, forced through switches",
        ".model force sw vt=0.5 vh=0.1 ron=10 roff=1e12",
    ]
    if case.start == "gated_high":
        lines.append(f"VFORCE force_on 0 pwl(0 0 {force_from} 0 {force_from + 1e-9} 1 "
                     f"{force_until} 1 {force_until + 1e-9} 0)")
        targets = ["vgnd", "q"] + [f"xdut.{net}" for net in nets if net not in ("vgnd", "q")]
        for index, net in enumerate(targets):
            lines.append(f"SFORCE{index} {net} high force_on 0 force")
    else:
        net = "q" if case.start == "q_complement" else "xdut.slaveout"
        level = "low" if case.start == "slaveout_low" or case.stored == 1 else "high"
        lines.append(f"VFORCE force_on 0 pwl(0 0 {force_from} 0 {force_from + 1e-9} 1 "
                     f"{wake_at} 1 {wake_at + 100e-12} 0)")
        lines.append(f"SFORCE0 {net} {level} force_on 0 force")
    lines += [
        "",
        "* retention cell at the complement of the value to be stored",
        f".ic v(xdut.memorynode1)={stored_level} v(xdut.memorynode2)={vdd - stored_level}",
        "",
        *spice.transient("10p", end, "100p", "waves.txt", [f"v({signal})" for signal in SIGNALS]),
    ]
    return "\n".join(lines)


def judge(table, case, vdd):
    times = table["time"]
    sleep = table["v(sleep)"]
    stored = case.stored * vdd
    band = BAND * vdd

    before = waveform.crossing(times, sleep, 0.9 * vdd, "fall")
    falls = waveform.crossing(times, sleep, 0.5 * vdd, "fall")
    rises = waveform.crossing(times, sleep, 0.5 * vdd, "rise", after=falls)
    clk_falls = waveform.crossing(times, table["v(clk)"], 0.5 * vdd, "fall")

    def error(signal, target, when):
        return abs(waveform.value_at(times, table[f"v({signal})"], when) - target) / vdd * 100

    end = times[-1]
    result = {
        "memorynode2_before_sleep_error_pct": error("xdut.memorynode2", stored, before),
        "q_error_pct": error("q", stored, end),
        "node3_error_pct": error("xdut.node3", vdd - stored, end),
        "slaveout_error_pct": error("xdut.slaveout", stored, end),
        "memorynode2_error_pct": error("xdut.memorynode2", stored, end),
        "removal_ns": (falls - clk_falls) * 1e9,
    }
    try:
        result["wake_time_ns"] = (waveform.settled(times, table["v(q)"], stored, band, rises) - rises) * 1e9
    except waveform.WaveformError:
        result["wake_time_ns"] = None
    return result


def restored(result):
    return all(result[key] < BAND * 100 for key in RESTORED)


def simulate(case, vdd, fixture, nets, folder, header, netlist, times=TIMES):
    run = Path(folder) / case.name
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    spice.run(run, "sleep.sp", deck(case, vdd, fixture, nets, times))
    table = spice.read_table(run / "waves.txt", [f"v({signal})" for signal in SIGNALS])
    return judge(table, case, vdd)


def figures(results):
    out = {}
    normal = [(case, result) for case, result in results if case.start in NORMAL_STARTS]
    for stored in (0, 1):
        mine = [result for case, result in normal if case.stored == stored]
        out[f"capture_error_pct_stored{stored}"] = max(
            result["memorynode2_before_sleep_error_pct"] for result in mine)
        out[f"restore_error_pct_stored{stored}"] = max(
            result[key] for result in mine for key in RESTORED)
        for key in RESTORED:
            out[f"{key}_stored{stored}"] = max(result[key] for result in mine)
    upset = [result for case, result in results if case.start == "slaveout_low"]
    if upset:
        out["upset_restore_error_pct_stored1"] = max(result[key] for result in upset for key in RESTORED)
    waits = [result["wake_time_ns"] for _, result in normal]
    if all(wait is not None for wait in waits):
        out["wake_time_ns"] = max(waits)
    return out


def removal_search(stored, edge, run_trial, lowest=REMOVAL["lowest"], highest=REMOVAL["highest"],
                   steps=REMOVAL["steps"]):
    """Least SLEEP-fall offset after CLK falls that keeps the state, by bisection with a fixed count of steps.

    run_trial(case) tells whether one run kept the state. The answer is the upper end of the last bracket,
    so it never claims less than was seen to pass. None means even the highest offset lost the state."""
    if not run_trial(Case(stored, "gated_high", edge, highest)):
        return None
    if run_trial(Case(stored, "gated_high", edge, lowest)):
        return lowest
    failing, passing = lowest, highest
    for _ in range(steps):
        middle = (failing + passing) / 2
        if run_trial(Case(stored, "gated_high", edge, middle)):
            passing = middle
        else:
            failing = middle
    return passing


def removal_time(searches):
    if None in searches:
        return None
    return max(searches)


def corner_header(header, models):
    if not models:
        return header
    if models not in MODELS:
        raise spice.SpiceError(f"unknown models {models!r}")
    header = spice.lib_sections(header, *MODELS[models])

    # signoff passes models on as a parameter too, and ngspice cannot read a word there
    return "".join(line for line in header.splitlines(keepends=True)
                   if line.split()[:2] != [".param", f"models={models}"])


def fixture_of(config, cell=CELL):
    fixture = spice.cell_entry(config, cell).get("fixture")
    if fixture is None:
        raise spice.SpiceError(f"{config} gives {cell} no fixture")
    return fixture


def plot_wake(run, out):
    table = spice.read_table(Path(run) / "waves.txt", [f"v({signal})" for signal in SIGNALS])
    times = table["time"]
    vdd = max(table["v(sleep)"])
    falls = waveform.crossing(times, table["v(sleep)"], 0.5 * vdd, "fall")
    rises = waveform.crossing(times, table["v(sleep)"], 0.5 * vdd, "rise", after=falls)
    start = round(rises * 1e9 - 2) * 1e-9
    series = [("SLEEP", table["v(sleep)"]), ("Q", table["v(q)"]), ("Node3", table["v(xdut.node3)"]),
              ("SlaveOut", table["v(xdut.slaveout)"]), ("MemoryNode2", table["v(xdut.memorynode2)"]),
              ("VGND", table["v(vgnd)"])]
    plot.traces(out, times, series, start, start + 12e-9, -0.05, 1.35, "time (ns)", "V",
                [start + step * 2e-9 for step in range(7)], [0, 0.3, 0.6, 0.9, 1.2])


def removal_searched(models, seed):
    """The removal searches run at tt, ss and ff and at their supply and temperature bounds, and not
    on the skewed and crossed models or a mismatch sample, which the CI budget cannot hold."""
    return not models and not seed


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "plot":
        plot_wake(sys.argv[2], sys.argv[3])
        return 0

    try:
        signoff = spice.signoff_environment("sleep", optional=("SIGNOFF_TEMP",))
    except spice.UnsetError as error:
        print(f"sleep bench: {error}", file=sys.stderr)
        return 2

    try:
        header = corner_header(signoff.header, signoff.models)
    except spice.SpiceError as error:
        print(f"sleep bench: {error}", file=sys.stderr)
        return 2
    netlist, vdd, folder = signoff.netlist, signoff.vdd, signoff.folder
    fixture = fixture_of("signoff/knot.toml")
    nets = gated_nets(netlist)

    results = []
    for case in restore_cases():
        results.append((case, simulate(case, vdd, fixture, nets, folder, header, netlist)))
        print(f"# {case.name}: " + " ".join(
            f"{key}={value:.4g}" if value is not None else f"{key}=none" for key, value in results[-1][1].items()))
    spice.print_figures(figures(results))

    if not removal_searched(signoff.models, signoff.seed):
        print("# removal: not searched on these models or this mismatch sample")
        return 0

    def trial(case):
        return restored(simulate(case, vdd, fixture, nets, folder, header, netlist, REMOVAL_TIMES))

    removal = removal_time([removal_search(stored, edge, trial) for stored in (0, 1) for edge in EDGES])
    if removal is not None:
        spice.print_figures({"removal_time_ns": removal * 1e9})
    else:
        print("# removal: the state was lost even with SLEEP falling "
              f"{REMOVAL['highest'] * 1e9:g} ns after CLK")
    return 0


if __name__ == "__main__":
    sys.exit(main())
