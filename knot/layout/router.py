from dataclasses import dataclass, field

import gdstk

from knot.layout.tech import RULES, snap
from knot.layout.template import COLUMN_OFFSET, EDGE_SHIFT

TRUNK_END = RULES["V1.a"] / 2 + RULES["V1.c1"]
TRUNK_MIN_LENGTH = 0.45

# from a first or last column's contact to the cell's side edge
COLUMN_HALF = COLUMN_OFFSET + EDGE_SHIFT


class RoutingError(ValueError):
    """A net that cannot be routed; channel and nets name where, for a retry."""

    def __init__(self, message, channel=None, nets=()):
        super().__init__(message)
        self.channel = channel
        self.nets = tuple(nets)


@dataclass(frozen=True)
class Terminal:
    column: int
    side: str          # "top" or "bottom"
    net: str
    kind: str = "diffusion"   # or "gate", or "link" to the next channel


@dataclass
class Segment:
    net: str
    left: int
    right: int
    track: int = None
    above: dict = field(default_factory=dict)   # id of a segment that must lie above -> least track distance
    gates: tuple = ()                            # columns at which a gate is contacted on this segment

    def key(self):
        return (self.net, self.left, self.right)


def trunk_extent(segment, column_x):
    """A trunk's x span; a short one grows to Metal1's least area, but never
    nearer than half of M1.b to the cell's side edges."""
    x0 = column_x[segment.left] - TRUNK_END
    x1 = column_x[segment.right] + TRUNK_END
    if x1 - x0 < TRUNK_MIN_LENGTH:
        middle = (x0 + x1) / 2
        x0, x1 = middle - TRUNK_MIN_LENGTH / 2, middle + TRUNK_MIN_LENGTH / 2
    lowest = column_x[0] - COLUMN_HALF + RULES["M1.b"] / 2
    highest = column_x[-1] + COLUMN_HALF - RULES["M1.b"] / 2
    if x0 < lowest:
        x0, x1 = lowest, x1 + lowest - x0
    if x1 > highest:
        x0, x1 = x0 - (x1 - highest), highest
    return snap(x0), snap(x1)


def segments_of(terminals, keep=()):
    """Split each net at its terminal columns (doglegs at every terminal). A
    net whose terminals all lie in one column with no gate among them passes
    straight through and takes no track, unless it is one of keep."""
    columns, gates = {}, {}
    for terminal in terminals:
        if terminal.side not in ("top", "bottom"):
            raise RoutingError(f"terminal of net {terminal.net} has side '{terminal.side}'")
        columns.setdefault(terminal.net, set()).add(terminal.column)
        if terminal.kind == "gate":
            gates.setdefault(terminal.net, set()).add(terminal.column)
    segments = []
    for net in sorted(columns):
        ordered = sorted(columns[net])
        own_gates = gates.get(net, set())
        if len(ordered) == 1:
            if own_gates or net in keep:
                segments.append(Segment(net, ordered[0], ordered[0], gates=tuple(own_gates)))
            continue
        for left, right in zip(ordered, ordered[1:]):
            segments.append(Segment(net, left, right, gates=tuple(sorted(own_gates & {left, right}))))
    return segments


def order_at(column_terminals):
    """Pairs (upper, lower, distance) that one column demands of its nets.

    A terminal on the top side puts its net above a net that enters from the
    bottom, where both come in poly or both in metal; two gates need two
    tracks between them, for their poly pads. A gate and a metal vertical need
    no order, since the metal crosses the poly and, in Metal2, the contact.
    A link that enters on the same side as another net's diffusion comes from
    further away, so it passes that net's pad and must lie beyond it.
    """
    pairs = []
    for a in column_terminals:
        for b in column_terminals:
            if a.net == b.net:
                continue
            gates = (a.kind == "gate") + (b.kind == "gate")
            if a.side == "top" and b.side == "bottom" and gates != 1:
                pairs.append((a.net, b.net, 2 if gates == 2 else 1))
            elif a.side == b.side and a.kind == "link" and b.kind == "diffusion":
                if a.side == "bottom":
                    pairs.append((a.net, b.net, 1))
                else:
                    pairs.append((b.net, a.net, 1))
    return pairs


def constrain(segments, terminals):
    """Vertical constraints between the segments that meet at each column."""
    by_column = {}
    for terminal in terminals:
        by_column.setdefault(terminal.column, []).append(terminal)
    for column, found in by_column.items():
        for upper, lower, distance in order_at(found):
            for below in segments:
                if below.net != lower or not below.left <= column <= below.right:
                    continue
                for over in segments:
                    if over.net == upper and over.left <= column <= over.right:
                        below.above[id(over)] = max(distance, below.above.get(id(over), 0))


def find_cycle(segments):
    remaining = {id(s): s for s in segments if s.track is None}
    state = {}

    def visit(key, path):
        state[key] = "open"
        for other in remaining[key].above:
            if other not in remaining:
                continue
            if state.get(other) == "open":
                return path + [remaining[other].net]
            if other not in state:
                found = visit(other, path + [remaining[other].net])
                if found:
                    return found
        state[key] = "done"
        return None

    for key in remaining:
        if key not in state:
            found = visit(key, [remaining[key].net])
            if found:
                return found
    return None


def assign(channel, terminals, column_x, track_count, separation=1, fits=None, keep=()):
    """Left-edge track assignment with doglegs; track 0 is the highest.

    fits(segment, track), where given, refuses a track to a segment, such as
    one where a gate contact would come too near another net's poly.
    """
    if not terminals:
        return []
    for terminal in terminals:
        if not 0 <= terminal.column < len(column_x):
            raise RoutingError(f"channel {channel}: net {terminal.net} has a terminal off the cell")
    segments = segments_of(terminals, keep)
    constrain(segments, terminals)
    by_id = {id(s): s for s in segments}
    space = RULES["M1.b"]

    for track in range(track_count):
        ready = []
        for segment in segments:
            if segment.track is not None:
                continue
            uppers = [(by_id[key], distance) for key, distance in segment.above.items()]
            if all(u.track is not None and u.track <= track - max(distance, separation) for u, distance in uppers):
                ready.append(segment)
        ready.sort(key=lambda s: (trunk_extent(s, column_x)[0], s.net))
        placed = []
        for segment in ready:
            if fits is not None and not fits(segment, track):
                continue
            x0, x1 = trunk_extent(segment, column_x)
            clash = False
            for other in placed:
                o0, o1 = trunk_extent(other, column_x)
                if other.net == segment.net:
                    continue
                if x0 < o1 + space - 1e-9 and o0 < x1 + space - 1e-9:
                    clash = True
                    break
            if not clash:
                segment.track = track
                placed.append(segment)

    left = [s for s in segments if s.track is None]
    if left:
        cycle = find_cycle(segments)
        if cycle:
            raise RoutingError(f"channel {channel}: vertical constraint cycle among nets {', '.join(cycle)}",
                               channel, cycle)
        names = ", ".join(sorted({s.net for s in left}))
        raise RoutingError(f"channel {channel}: nets {names} need more than the {tracks(track_count)} of the channel",
                           channel, sorted({s.net for s in left}))
    return segments


def tracks(count):
    return f"{count} track" if count == 1 else f"{count} tracks"


def rect_gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    if dx > 0 and dy > 0:
        return (dx * dx + dy * dy) ** 0.5
    return max(dx, dy)


SPACING = {"Metal1": RULES["M1.b"], "Metal2": RULES["Mn.b"], "GatPoly": RULES["Gat.b"], "Via1": RULES["V1.b"]}

# a gap this much under the spacing still counts as one, against rounding
NOTCH_TOLERANCE = 0.001


def notches(boxes, space):
    """Gaps and notches under space inside the union of one net's boxes: the
    parts that a closing by just under half the space fills in."""
    merged = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or", precision=1e-4)
    reach = (space - 2 * NOTCH_TOLERANCE) / 2
    closed = gdstk.offset(gdstk.offset(merged, reach, join="miter", precision=1e-4), -reach, join="miter",
                          precision=1e-4)
    found = gdstk.boolean(closed, merged, "not", precision=1e-4)
    return [polygon.bounding_box() for polygon in found if polygon.area() > 1e-6]


def check_spacing(cell, shapes, layers=("Metal1", "Metal2", "GatPoly", "Via1")):
    """Shapes of two different nets on one layer keep the layer's spacing, and
    no net leaves a gap or notch under it."""
    problems = []
    for layer in layers:
        by_net = {}
        for box, net in shapes.on(layer):
            if net is not None:
                by_net.setdefault(net, []).append(box)
        for net, boxes in sorted(by_net.items()):
            for low, high in notches(boxes, SPACING[layer]):
                problems.append(f"{layer} notch of {net} at ({low[0]:.3f}, {low[1]:.3f})")
    for layer in layers:
        items = [(box, net) for box, net in shapes.on(layer) if net is not None]
        items.sort(key=lambda item: item[0][0])
        for i, (a, net_a) in enumerate(items):
            for b, net_b in items[i + 1:]:
                if b[0] > a[2] + SPACING[layer]:
                    break
                if net_a == net_b:
                    continue
                if rect_gap(a, b) < SPACING[layer] - 1e-9:
                    problems.append(f"{layer} of {net_a} {a} and {net_b} {b}")
    if problems:
        raise RoutingError(f"cell {cell}: spacing broken between " + "; ".join(problems[:5]))
