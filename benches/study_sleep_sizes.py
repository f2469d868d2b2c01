import itertools
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from knot.bench import sleep, spice  # noqa: E402

PROCESSES = [("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("sf", "sf"), ("fs", "fs"), ("ff", "ss"), ("ss", "ff")]
CONDITIONS = [(1.20, 25)] + list(itertools.product((1.08, 1.32), (-40, 125)))

# the review's candidate sizes, as width and length in um by device role
VARIANTS = {
    "drawn": {},
    "pullup_1p5": {"ifr_pullup": (1.5, None), "ifb_pullup": (1.5, None)},
    "sleep_d_0p3x1p2": {"sleep_d_pullup": (0.3, 1.2)},
    "pullup_1p5_sleep_d_0p3x0p8": {"ifr_pullup": (1.5, None), "ifb_pullup": (1.5, None), "sleep_d_pullup": (0.3, 0.8)},
    "pullup_1p5_sleep_d_0p3x1p2": {"ifr_pullup": (1.5, None), "ifb_pullup": (1.5, None), "sleep_d_pullup": (0.3, 1.2)},
}

HEADER = """.lib cornerMOSlv.lib mos_{thin}
.lib cornerMOShv.lib mos_{thick}
.temp {temp}
.param vdd={vdd}
"""


def role(words):
    drain, gate, source, _, model = words[1:6]
    ends = {drain, source}
    if model == "sg13_hv_pmos" and gate == "memorynode1" and "memorynode2" in ends:
        return "ifr_pullup"
    if model == "sg13_hv_pmos" and gate == "memorynode2" and "memoryfeedback" in ends:
        return "ifb_pullup"
    if model == "sg13_hv_pmos" and gate == "sleep_b" and "sleep_d" in ends:
        return "sleep_d_pullup"
    return None


def resize(netlist, changes):
    """The extracted netlist with the named devices resized; drain and source areas scale with the width."""
    lines, seen = [], set()
    for line in netlist.splitlines():
        words = line.split()
        name = role(words) if len(words) > 6 and words[0][0] in "Xx" else None
        if name in changes:
            seen.add(name)
            width, length = changes[name]
            factor = width / float(re.search(r" w=([0-9.]+)u", line).group(1))
            line = re.sub(r"\b(ad|as)=([0-9.e+-]+)([pfu]?)",
                          lambda match: f"{match.group(1)}={float(match.group(2)) * factor:.6g}{match.group(3)}", line)
            line = re.sub(r" w=[0-9.]+u", f" w={width}u", line)
            if length:
                line = re.sub(r" l=[0-9.]+u", f" l={length}u", line)
        lines.append(line)
    missing = set(changes) - seen
    if missing:
        raise spice.SpiceError(f"no device found for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def corner(arguments):
    netlist, folder, thin, thick, vdd, temp = arguments
    header = HEADER.format(thin=thin, thick=thick, temp=temp, vdd=vdd)
    name = f"lv{thin}_hv{thick}_{round(vdd * 100)}v_{temp}c"
    fixture = sleep.fixture_of(root / "signoff" / "knot.toml")
    nets = sleep.gated_nets(netlist)
    out = []
    for case in sleep.restore_cases():
        result = sleep.simulate(case, vdd, fixture, nets, Path(folder) / name, header, netlist)
        wake = result["wake_time_ns"]
        out.append((name, case.name, sleep.restored(result), wake))
    return out


def main():
    netlist_path = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build" / "extracted" / "knot_rdff_1.spice"
    chosen = sys.argv[2:] or list(VARIANTS)
    netlist = netlist_path.read_text()
    for variant in chosen:
        folder = root / "build" / "runs" / "study_sleep_sizes" / variant
        resized = resize(netlist, VARIANTS[variant])
        jobs = [(resized, folder, thin, thick, vdd, temp) for thin, thick in PROCESSES for vdd, temp in CONDITIONS]
        with ProcessPoolExecutor() as pool:
            runs = [run for result in pool.map(corner, jobs) for run in result]
        for corner_name, case, passed, wake in runs:
            if not passed:
                print(f"{variant}: lost {case} at {corner_name}")
        upset = [run for run in runs if "slaveout_low" in run[1]]
        waits = [run[3] for run in runs if "slaveout_low" not in run[1] and run[3] is not None]
        print(f"{variant}: {sum(run[2] for run in runs)} of {len(runs)} runs restore, "
              f"slaveout_low {sum(run[2] for run in upset)} of {len(upset)}, "
              f"longest wake of the specification's starts {max(waits):.2f} ns")


if __name__ == "__main__":
    main()
