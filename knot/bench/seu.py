import math
import sys
from dataclasses import dataclass
from pathlib import Path

from knot.bench import sleep, spice, waveform
from knot.characterise.flipflop import stored_state

CELL = "knot_tmrdff_1"
HIT = "a"

# the double-exponential strike, and where its charge lies
RISE = 5e-12
FALL = 50e-12
SAMPLES = (0, 1, 2, 3, 5, 8, 12, 16, 20, 30, 40, 50, 70, 100, 140, 200, 300, 400, 600)

# the critical charge of the hit copy by bisection on a log scale, in fC; seven steps resolve 5.5 %
LOWEST = 1.0
HIGHEST = 1000.0
STEPS = 7
MULTIPLE = 5

BAND = 0.10
LOAD = 0.3e-12

# At ss a retention strike turns SlaveOutA about 5 ns after the retention cell flips, while N1
# pulls Node3A against the keeper, so the next rising edge comes 11 ns after that strike.
TIMES = {"capture": 2e-9, "clock_falls": 7e-9, "strike": {"retention": 9e-9, "master": 4.5e-9},
         "next_edge": 20e-9, "end": 20.5e-9}

# each struck node with the clock level that makes it hold a state, and the level it holds for a stored 1
NODES = {"retention": ("memorynode2", 1), "master": ("masterin", 1)}


@dataclass(frozen=True)
class Case:
    node: str
    stored: int

    @property
    def name(self):
        return f"{self.node}_stored{self.stored}"


CASES = [Case(node, stored) for node in NODES for stored in (0, 1)]


def pulse_points(charge, at):
    """PWL points of a double-exponential current carrying the charge, scaled so that the
    straight lines between the points carry it exactly."""
    shape = [(at + sample * 1e-12, math.exp(-sample * 1e-12 / FALL) - math.exp(-sample * 1e-12 / RISE))
             for sample in SAMPLES]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(shape, shape[1:]))
    if area <= 0:
        raise spice.SpiceError("the strike's shape carries no charge")
    return [(time, charge * value / area) for time, value in shape]


def strike_line(case, charge):
    """A current source that pulls the struck node of the hit copy away from the level it holds."""
    node = f"xdut.{NODES[case.node][0]}{HIT}"
    held = NODES[case.node][1] if case.stored else 1 - NODES[case.node][1]
    points = pulse_points(charge, TIMES["strike"][case.node])
    text = " ".join(f"{time:.6e} {current:.6e}" for time, current in [(0.0, 0.0)] + points)
    ends = f"{node} 0" if held else f"0 {node}"
    return f"ISTRIKE {ends} pwl({text})"


def start_state(stored, vdd):
    """Initial conditions that hold the stored value in every copy, so that the capture at 2 ns
    changes nothing and Q has settled before the strike, even with 0.3 pF on Q at ss."""
    levels = stored_state(stored, vdd, "abc")
    return ".ic " + " ".join(f"v({net})={level:g}" for net, level in levels.items())


def deck(case, charge, vdd, fixture):
    level = case.stored * vdd
    capture, falls, edge = TIMES["capture"], TIMES["clock_falls"], TIMES["next_edge"]
    clock = f"pwl(0 0 {capture - 50e-12:.4e} 0 {capture + 50e-12:.4e} {vdd} {falls - 50e-12:.4e} {vdd} " \
            f"{falls + 50e-12:.4e} 0 {edge - 50e-12:.4e} 0 {edge + 50e-12:.4e} {vdd})"
    lines = [
        f"{CELL} seu bench, {case.name}, {charge * 1e15:.4g} fC",
        ".include header.spice",
        ".include cells.spice",
        "",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VSLEEP sleep 0 {vdd}",
        f"VD d 0 {level}",
        f"VCLK clk 0 {clock}",
        f"XDUT d clk sleep q vdd vss vgnd {CELL}",
        f"CQ q 0 {LOAD}",
        fixture.strip(),
        start_state(case.stored, vdd),
        "",
        strike_line(case, charge),
        "",
        *spice.transient("5p", f"{TIMES['end']:.4e}", "20p", "waves.txt", SIGNALS),
    ]
    return "\n".join(lines)


SIGNALS = ["v(clk)", "v(q)", f"v(xdut.slaveout{HIT})", f"v(xdut.memorynode2{HIT})"]


def judge(table, case, vdd):
    """Q's worst distance from its rail between the strike and the next rising CLK edge, as a share
    of VDD, and whether the hit copy's SlaveOut holds the other value just before that edge."""
    times = table["time"]
    level = case.stored * vdd
    start = TIMES["strike"][case.node]
    edge = TIMES["next_edge"] - 50e-12
    worst = max(abs(value - level) for time, value in zip(times, table["v(q)"]) if start <= time <= edge)
    slave = waveform.value_at(times, table[f"v(xdut.slaveout{HIT})"], edge - 0.2e-9)
    flipped = abs(slave - (vdd - level)) <= BAND * vdd
    return 100 * worst / vdd, flipped


def simulate(case, charge, vdd, fixture, folder, header, netlist):
    run = Path(folder) / f"{case.name}_{charge * 1e15:.4f}fC"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    spice.run(run, "seu.sp", deck(case, charge, vdd, fixture))
    return judge(spice.read_table(run / "waves.txt", SIGNALS), case, vdd)


def critical_charge(flips):
    """Least charge in fC that flips the hit copy, by bisection of its logarithm between LOWEST and HIGHEST."""
    low, high = LOWEST, HIGHEST
    if not flips(high):
        raise spice.SpiceError(f"the hit copy does not flip even at {high:g} fC")
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def figures(results):
    """results maps each case to (critical charge in fC, Q's worst share of VDD, hit copy flipped)."""
    out = {}
    for node in NODES:
        cases = [case for case in CASES if case.node == node]
        if any(case not in results for case in cases):
            raise spice.SpiceError(f"no result for every stored value of the {node} strike")
        out[f"critical_charge_fc_{node}"] = min(results[case][0] for case in cases)
        out[f"q_upset_pct_{node}"] = max(results[case][1] for case in cases)
        out[f"hit_copy_flipped_{node}"] = min(int(results[case][2]) for case in cases)
    return out


def main():
    try:
        signoff = spice.signoff_environment("seu", optional=("SIGNOFF_TEMP",))
        header = sleep.corner_header(signoff.header, signoff.models)
        vdd, folder = signoff.vdd, signoff.folder
        fixture = sleep.fixture_of("signoff/knot.toml", CELL)
        print(f"# corner {signoff.corner}, {vdd:g} V, {signoff.temp} C")

        results = {}
        for case in CASES:
            def flips(charge, case=case):
                return simulate(case, charge * 1e-15, vdd, fixture, folder / "search", header, signoff.netlist)[1]
            critical = critical_charge(flips)
            upset, flipped = simulate(case, MULTIPLE * critical * 1e-15, vdd, fixture, folder, header,
                                      signoff.netlist)
            print(f"# {case.name}: critical charge {critical:.4g} fC, at {MULTIPLE} times it Q moves "
                  f"{upset:.3g} % of VDD and the hit copy {'flips' if flipped else 'holds'}")
            results[case] = (critical, upset, flipped)
    except spice.UnsetError as error:
        print(f"seu bench: {error}", file=sys.stderr)
        return 2
    except (spice.SpiceError, waveform.WaveformError) as error:
        print(f"seu bench: {error}", file=sys.stderr)
        return 1

    spice.print_figures(figures(results))
    return 0
