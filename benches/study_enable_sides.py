import os
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from knot.characterise.__main__ import bench_for
from knot.characterise.deck import corners
from knot.characterise.flipflop import FlipFlop

CONFIG = "signoff/knot.toml"
CELL = "knot_tmrdff_1"
SLEWS = (0.0186e-9, 2.5074e-9)
LOADS = (0.001e-12, 0.3e-12)


def main():
    netlist = Path("build/extracted") / f"{CELL}.spice"
    if not netlist.is_file():
        print(f"{netlist} is missing; run signoff extract first", file=sys.stderr)
        return 1

    # both levels of D at the four corner points of the enable table
    jobs = {}
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        for corner in corners(CONFIG):
            cell = FlipFlop(bench_for(CONFIG, CELL, netlist, corner), Path("build/runs/enable_sides") / corner.name,
                            ("a", "b", "c"))
            for slew, load, stored, side in product(SLEWS, LOADS, (0, 1), (0, 1)):
                jobs[corner.name, slew, load, stored, side] = pool.submit(cell.enable, slew, load, stored, side)
        delays = {key: job.result()[0] for key, job in jobs.items()}

    slower = 0
    print("corner  slew (ns)  load (pF)  stored  D low (ps)  D high (ps)  D at the stored value")
    for (name, slew, load, stored, side), delay in delays.items():
        if side:
            continue
        low, high = delay, delays[name, slew, load, stored, 1]
        own, other = (high, low) if stored else (low, high)
        slower += own >= other
        print(f"{name:6}  {slew * 1e9:9.4g}  {load * 1e12:9.4g}  {stored:6}  {low * 1e12:10.1f}  {high * 1e12:11.1f}  "
              f"{100 * (own - other) / other:+.3f} %")
    print(f"D at the stored value is the slower side at {slower} of {len(delays) // 2} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
