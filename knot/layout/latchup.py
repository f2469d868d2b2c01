import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy

from knot.layout import template
from knot.layout.tech import LAYERS, RULES

# The search splits a diffusion until no part of it can lie farther from its
# nearest tie than the farthest point found by more than this, in um.
TOLERANCE = 0.001
PRECISION = 1e-3

KINDS = {
    "LU.a": ("P+ diffusion in NWell", "NWell tie in its NWell"),
    "LU.b": ("N+ diffusion in the substrate", "substrate tie"),
}

TAP = "knot_tap_1"
FILLS = ("knot_fill_4", "knot_fill_1")


class LatchupError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    cell: str
    distance: float
    position: tuple
    count: int = 1

    @property
    def passed(self):
        return self.distance <= RULES[self.rule]

    def message(self):
        diffusion, tie = KINDS[self.rule]
        x, y = self.position
        if math.isinf(self.distance):
            return (f"{self.cell}: {self.rule}: {diffusion} ({self.count} shapes, the first at "
                    f"({x:.3f}, {y:.3f})) has no {tie}")
        return (f"{self.cell}: {self.rule}: {diffusion} at ({x:.3f}, {y:.3f}) lies {self.distance:.3f} um "
                f"from the nearest {tie}, beyond {RULES[self.rule]} um")


def read(path):
    """Top cells of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"{path}: LU.a and LU.b not checked, the file does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise LatchupError(f"{path}: LU.a and LU.b not checked, the file cannot be read ({error})") from None
    cells = library.top_level()
    if not cells:
        raise LatchupError(f"{path}: LU.a and LU.b not checked, the file holds no cell")
    return cells


def layer(cell, name):
    number, datatype = LAYERS[name]
    return gdstk.boolean(cell.get_polygons(layer=number, datatype=datatype), [], "or", precision=PRECISION)


def boolean(first, second, operation):
    return gdstk.boolean(first, second, operation, precision=PRECISION)


def contacted(polygons, centres):
    return [polygon for polygon in polygons if centres and any(gdstk.inside(centres, [polygon]))]


def rectangles(polygon, cell):
    """A rectilinear polygon cut into rectangles (x0, y0, x1, y1)."""
    points = polygon.points
    steps = numpy.roll(points, -1, axis=0) - points
    slanted = (numpy.abs(steps[:, 0]) > PRECISION) & (numpy.abs(steps[:, 1]) > PRECISION)
    if slanted.any():
        x, y = points[numpy.argmax(slanted)]
        raise LatchupError(f"{cell}: LU.a and LU.b not checked, a diffusion edge at ({x:.3f}, {y:.3f}) "
                           f"is neither horizontal nor vertical")
    cuts = sorted({round(float(x), 4) for x in points[:, 0]})[1:-1]
    pieces = [piece for strip in gdstk.slice(polygon, cuts, "x") for piece in strip] if cuts else [polygon]
    boxes = []
    for piece in pieces:
        (x0, y0), (x1, y1) = piece.bounding_box()
        boxes.append((x0, y0, x1, y1))
    return boxes


def distances(points, ties):
    """Distance from each point (n by 2) to each tie rectangle (m by 4), n by m."""
    x = points[:, 0:1]
    y = points[:, 1:2]
    dx = numpy.maximum(numpy.maximum(ties[:, 0] - x, x - ties[:, 2]), 0.0)
    dy = numpy.maximum(numpy.maximum(ties[:, 1] - y, y - ties[:, 3]), 0.0)
    return numpy.hypot(dx, dy)


def farthest(boxes, ties):
    """The point of the boxes farthest from its nearest tie, and that distance.

    The farthest point can lie between two ties rather than at a corner, so
    each box is halved until its bound on the distance, the nearest tie's
    farthest corner, comes within TOLERANCE of the best point found."""
    boxes = numpy.asarray(boxes, dtype=float)
    best, where = -1.0, None
    while len(boxes):
        x0, y0, x1, y1 = boxes.T
        points = numpy.stack([
            numpy.stack([x0, y0], axis=1), numpy.stack([x1, y0], axis=1),
            numpy.stack([x1, y1], axis=1), numpy.stack([x0, y1], axis=1),
            numpy.stack([(x0 + x1) / 2, (y0 + y1) / 2], axis=1),
        ], axis=1)
        reach = distances(points.reshape(-1, 2), ties).reshape(len(boxes), 5, len(ties))
        nearest = reach.min(axis=2)
        index = numpy.unravel_index(numpy.argmax(nearest), nearest.shape)
        if nearest[index] > best:
            best, where = float(nearest[index]), tuple(float(value) for value in points[index])
        bound = reach[:, :4, :].max(axis=1).min(axis=1)
        boxes = boxes[bound > best + TOLERANCE]
        if len(boxes):
            boxes = halve(boxes)
    return best, where


def halve(boxes):
    """Each box cut in two across its longer side."""
    x0, y0, x1, y1 = boxes.T
    wide = (x1 - x0) >= (y1 - y0)
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    first = numpy.stack([x0, y0, numpy.where(wide, xm, x1), numpy.where(wide, y1, ym)], axis=1)
    second = numpy.stack([numpy.where(wide, xm, x0), numpy.where(wide, y0, ym), x1, y1], axis=1)
    return numpy.concatenate([first, second])


def lower_left(polygon):
    (x, y), _ = polygon.bounding_box()
    return (float(x), float(y))


def measure(rule, cell, diffusions, ties):
    """One finding for each diffusion, or a single one where no tie serves them."""
    if not diffusions:
        return []
    pieces = [rectangles(polygon, cell.name) for polygon in diffusions]
    if not ties:
        first = min(lower_left(polygon) for polygon in diffusions)
        return [Finding(rule, cell.name, math.inf, first, len(diffusions))]
    tie_boxes = numpy.array([box for tie in ties for box in rectangles(tie, cell.name)])
    findings = []
    for boxes in pieces:
        distance, where = farthest(boxes, tie_boxes)
        findings.append(Finding(rule, cell.name, distance, where))
    return findings


def check(cell):
    """Findings of LU.a and LU.b for every diffusion of a cell, flattened."""
    activ = layer(cell, "Activ")

    # with no diffusion at all both rules would pass, as they would on a layout drawn on other layer numbers
    if not activ:
        number, datatype = LAYERS["Activ"]
        raise LatchupError(f"{cell.name}: LU.a and LU.b not checked, no Activ on layer {number}/{datatype}")

    implant = layer(cell, "pSD")
    wells = layer(cell, "NWell")
    number, datatype = LAYERS["Cont"]
    centres = [tuple(numpy.mean(polygon.bounding_box(), axis=0))
               for polygon in cell.get_polygons(layer=number, datatype=datatype)]
    n_plus = boolean(activ, implant, "not")
    p_plus = boolean(activ, implant, "and")

    # LU.b, N+ diffusion and P+ ties outside every NWell
    findings = measure("LU.b", cell, boolean(n_plus, wells, "not"),
                       contacted(boolean(p_plus, wells, "not"), centres))

    # LU.a, one NWell piece at a time
    for well in wells:
        findings += measure("LU.a", cell, boolean(p_plus, [well], "and"),
                            contacted(boolean(n_plus, [well], "and"), centres))
    return findings


def width_of(cell):
    number, datatype = LAYERS["prBoundary"]
    boundary = cell.get_polygons(layer=number, datatype=datatype, depth=0)
    (x0, _), (x1, _) = (boundary[0] if boundary else cell).bounding_box()
    return x1 - x0


def row(path, distance=template.TAP_DISTANCE):
    """Two rows, N and FS on a shared VDD rail, each with the cell between two
    taps at the tap distance and fill on either side of it. The taps and fill
    come from the folder of the cell's GDS file."""
    folder = Path(path).parent
    logic = read(path)[0]
    tap = read(folder / f"{TAP}.gds")[0]
    fills = [read(folder / f"{name}.gds")[0] for name in FILLS]
    sites = {cell.name: round(width_of(cell) / template.SITE_WIDTH) for cell in [logic, tap] + fills}

    # whole sites from one tap to the next, within the distance
    space = int(distance / template.SITE_WIDTH + 1e-9) - sites[tap.name]
    copies = space // sites[logic.name]
    if copies == 0:
        raise LatchupError(f"{logic.name}: wider than the {distance} um between taps")
    spare = space - copies * sites[logic.name]
    order = [tap] + fill(spare // 2, fills, sites) + [logic] * copies + fill(spare - spare // 2, fills, sites) + [tap]

    out = gdstk.Cell(f"{logic.name}_row")
    for flipped in (False, True):
        x = 0.0
        y = 2 * template.HEIGHT if flipped else 0.0
        for cell in order:
            out.add(gdstk.Reference(cell, (x, y), x_reflection=flipped))
            x += sites[cell.name] * template.SITE_WIDTH
    return out


def fill(count, fills, sites):
    cells = []
    for cell in sorted(fills, key=lambda cell: -sites[cell.name]):
        while count >= sites[cell.name]:
            cells.append(cell)
            count -= sites[cell.name]
    if count:
        raise LatchupError(f"{count} sites left that no fill cell covers")
    return cells


def report(cell, findings):
    """Lines for each rule, and whether every diffusion passes."""
    lines, passed = [], True
    for rule, (diffusion, tie) in KINDS.items():
        own = [finding for finding in findings if finding.rule == rule]
        broken = [finding.message() for finding in own if not finding.passed]
        if broken:
            lines += broken
            passed = False
        elif own:
            worst = max(own, key=lambda finding: finding.distance)
            x, y = worst.position
            lines.append(f"{cell}: {rule}: passes, largest distance {worst.distance:.3f} um "
                         f"from ({x:.3f}, {y:.3f}) to the nearest {tie}")
        else:
            lines.append(f"{cell}: {rule}: passes, no {diffusion}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="knot.layout.latchup")
    parser.add_argument("layouts", nargs="*", metavar="GDS")
    parser.add_argument("--row", action="append", default=[], metavar="GDS",
                        help="check the cell in rows between taps, taken with the fill from its folder")
    args = parser.parse_args(argv)
    if not args.layouts and not args.row:
        parser.error("no layout to check")

    failed = False
    cells = []
    for path in args.layouts:
        try:
            cells += read(path)
        except LatchupError as error:
            print(error, file=sys.stderr)
            failed = True
    for path in args.row:
        try:
            cells.append(row(path))
        except LatchupError as error:
            print(error, file=sys.stderr)
            failed = True

    for cell in cells:
        try:
            lines, passed = report(cell.name, check(cell))
        except LatchupError as error:
            lines, passed = [str(error)], False
        print("\n".join(lines), file=sys.stdout if passed else sys.stderr)
        failed = failed or not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
