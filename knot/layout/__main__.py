import argparse
import sys
from pathlib import Path

from knot.layout import gds, lef, template
from knot.layout.cell import build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="knot")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / "knot_site.lef").write_text(lef.site_lef())
    for name in args.cells:
        cell = build(name, args.cells_dir)
        gds.write(cell, out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(lef.cell_lef(cell))
        print(f"{name}: {cell.width:.2f} x {template.HEIGHT:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
