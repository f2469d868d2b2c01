import sys
import time

from knot.layout import template
from knot.layout.cell import build

ORDERS = {
    18: [()],
    19: [("A",), ("B",), ("middle",)],
    20: [("A", "A"), ("A", "B"), ("B", "B"), ("A", "middle"), ("B", "middle")],
    21: [("A", "A", "B"), ("A", "B", "B"), ("A", "A", "middle"), ("A", "A", "A")],
}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "cells"
    names = sys.argv[2:] or ["knot_rdff_1"]
    for tracks, orders in ORDERS.items():
        for order in orders:
            template.set_tracks(tracks, order or ("A",))
            for name in names:
                start = time.perf_counter()
                try:
                    cell = build(name, folder)
                except ValueError as error:
                    result = f"fails: {error}"
                else:
                    result = f"routes, {cell.width:.2f} um wide, {cell.width * template.HEIGHT:.2f} um2"
                growth = ", ".join(order) or "none"
                print(f"{tracks} tracks, growth {growth}, {name}: {result} [{time.perf_counter() - start:.0f} s]",
                      flush=True)


if __name__ == "__main__":
    main()
