import sys
import time

from knot.layout import template
from knot.layout.cell import build

CELLS = [("knot_rdff_1", "cells"), ("knot_tmr_trial", "benches/row_height")]


def main():
    print(f"growth order of the tracks above {template.BASE_TRACKS}: {', '.join(template.GROWTH)}")
    failed = False
    for tracks in range(template.BASE_TRACKS, template.TRACKS_CHOSEN + 2):
        template.set_tracks(tracks)
        for name, folder in CELLS:
            start = time.perf_counter()
            try:
                cell = build(name, folder)
            except ValueError as error:
                result = f"fails: {error}"
                failed |= tracks == template.TRACKS_CHOSEN
            else:
                result = f"routes, {cell.width:.2f} um wide"
            print(f"{tracks} tracks ({template.HEIGHT:.2f} um), {name}: {result} "
                  f"[{time.perf_counter() - start:.1f} s]")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
