import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from knot.bench import hold, spice  # noqa: E402

BENCHES = {"hold": "knot_rdff_1", "hold_tmr": "knot_tmrdff_1"}
STEP = 1e-13


def printed(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SystemExit(f"no {name} in the bench's log")
    return float(found.group(1))


def stepped_peak(times, drawn, start, end, width):
    """The largest mean over windows stepped by STEP, on the samples drawn straight between."""
    grid = numpy.arange(start, end + STEP / 2, STEP)
    levels = numpy.interp(grid, times, drawn)
    charge = numpy.concatenate([[0.0], numpy.cumsum((levels[1:] + levels[:-1]) / 2 * numpy.diff(grid))])
    count = round(width / STEP)
    return float(((charge[count:] - charge[:-count]) / width).max())


def study(call, cell, stepped):
    log = (call / "command.log").read_text()
    vdd = float(re.search(r"^# \S+ at .*, ([0-9.]+) V, ", log, re.M).group(1))
    retention, _ = hold.cell_nets((call / "cells.spice").read_text(), cell)
    table = spice.read_table(call / "wake" / "waves.txt", hold.wake_signals(retention))
    wake = hold.judge_wake(table, retention, vdd)
    rows = []
    for stored in hold.STORED:
        row = [call.name, stored, printed(log, f"wake_peak_ua_stored{stored}"), wake[stored][1] * 1e6]
        if stepped:
            start, end = hold.wake_window(table, vdd)
            drawn = [-current for current in table[f"i(vdd{stored})"]]
            row.append(stepped_peak(table["time"], drawn, start, end, hold.TIMES["peak_width"]) * 1e6)
        rows.append(row)
    return rows


def main():
    if len(sys.argv) < 2:
        print("usage: python3 benches/study_hold_peak.py SPEC_FOLDER [CALL ...]", file=sys.stderr)
        return 2
    root = Path(sys.argv[1])
    chosen = set(sys.argv[2:])

    # the printed peak, the peak read again, and windows stepped by 0.1 ps for the chosen calls
    print("bench call stored printed_ua measured_ua stepped_ua")
    for bench, cell in BENCHES.items():
        calls = sorted(path for path in (root / bench).iterdir() if path.is_dir())
        if not calls:
            print(f"no calls of {bench} under {root}", file=sys.stderr)
            return 1
        for call in calls:
            for row in study(call, cell, f"{bench}/{call.name}" in chosen):
                print(bench, *(f"{value:.5g}" if isinstance(value, float) else value for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
