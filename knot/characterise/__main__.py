import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from knot.characterise import liberty
from knot.bench import spice
from knot.characterise.cells import FlipFlopJobs, FooterJobs, TripleFlipFlopJobs, VoterJobs
from knot.characterise.deck import Bench, corners
from knot.characterise.measure import MeasureError

KINDS = {"knot_maj3_1": VoterJobs, "knot_rdff_1": FlipFlopJobs, "knot_tmrdff_1": TripleFlipFlopJobs,
         "knot_footer_w8": FooterJobs}


def area_of(lef):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.M)
    if not match:
        raise MeasureError(f"{lef} gives no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def bench_for(config, cell, netlist, corner):
    entry = spice.cell_entry(config, cell)
    bias = entry.get("bias", {})
    tied = {port: corner.vdd for port, value in bias.items() if value == "vdd"}
    grounded = ("VSS",) if bias.get("VGND") in ("open", "vdd") else ("VSS", "VGND")
    return Bench(cell, netlist, corner, fixture=entry.get("fixture", ""), grounded=grounded, tied=tied)


def run_all(jobs, workers):
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(call[0], *call[1:]) for key, call in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except Exception as error:
                failures.append(f"{key}: {error}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    if failures:
        raise MeasureError(f"{len(failures)} of {len(jobs)} measurements failed, first {failures[0]}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knot.characterise")
    parser.add_argument("--config", default="signoff/knot.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--runs", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--cells", nargs="*", default=list(KINDS))
    args = parser.parse_args(argv)

    workers = len(os.sched_getaffinity(0))
    chosen = [corner for corner in corners(args.config) if not args.corners or corner.name in args.corners]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # every measurement of every corner goes into one pool
    plans, jobs = {}, {}
    for corner in chosen:
        for cell in args.cells:
            netlist = Path(args.netlists) / f"{cell}.spice"
            if not netlist.is_file():
                raise MeasureError(f"{netlist} is missing; run signoff extract first")
            folder = Path(args.runs) / corner.name / cell
            plan = KINDS[cell](cell, bench_for(args.config, cell, netlist, corner), folder)
            plans[(corner.name, cell)] = plan
            for key, call in plan.jobs().items():
                jobs[(corner.name, cell) + key] = call
    results = run_all(jobs, workers)

    # searches that start from the cell's own figures or another cell's at the same corner
    later = {}
    for (corner_name, cell), plan in plans.items():
        if not hasattr(plan, "later_jobs"):
            continue
        own = {key[2:]: value for key, value in results.items() if key[:2] == (corner_name, cell)}
        reference = None
        if getattr(plan, "reference", None):
            if (corner_name, plan.reference) not in plans:
                raise MeasureError(f"{cell} needs {plan.reference} characterised at {corner_name} too")
            reference = {key[2:]: value for key, value in results.items() if key[:2] == (corner_name, plan.reference)}
        for key, call in plan.later_jobs(own, reference).items():
            later[(corner_name, cell) + key] = call
    results.update(run_all(later, workers))

    for corner in chosen:
        cells = []
        for cell in args.cells:
            own = {key[2:]: value for key, value in results.items() if key[:2] == (corner.name, cell)}
            cells.append(plans[(corner.name, cell)].liberty(own, area_of(Path(args.lef) / f"{cell}.lef")))
        library = liberty.Library(f"knot_{corner.name}", corner.process, corner.vdd, corner.temp, cells)
        (out / f"knot_{corner.name}.lib").write_text(liberty.write(library))

    runs = sum(1 for _ in Path(args.runs).rglob("*.sp"))
    print(f"characterise: {runs} ngspice runs in {len(jobs)} measurements on {workers} cores, "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
