from dataclasses import dataclass, field

from knot.tech import RULES, snap
from knot.template import COLUMN_OFFSET, EDGE_SHIFT

TRUNK_END = RULES["V1.a"] / 2 + RULES["V1.c1"]
TRUNK_MIN_LENGTH = 0.45

# from a first or last column's contact to the cell's side edge
COLUMN_HALF = COLUMN_OFFSET + EDGE_SHIFT


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    column: int
    side: str          # "top" or "bottom"
    net: str
    kind: str = "diffusion"   # or "gate"


@dataclass
class Segment:
    net: str
    left: int
    right: int
    track: int = None
    above: set = field(default_factory=set)   # segments that must lie above this one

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


def segments_of(terminals):
    """Split each net at its terminal columns (doglegs at every terminal)."""
    columns = {}
    for terminal in terminals:
        if terminal.side not in ("top", "bottom"):
            raise RoutingError(f"terminal of net {terminal.net} has side '{terminal.side}'")
        columns.setdefault(terminal.net, set()).add(terminal.column)
    segments = []
    for net in sorted(columns):
        ordered = sorted(columns[net])
        if len(ordered) == 1:
            segments.append(Segment(net, ordered[0], ordered[0]))
        for left, right in zip(ordered, ordered[1:]):
            segments.append(Segment(net, left, right))
    return segments


def constrain(segments, terminals):
    """Vertical constraints: at a column, the top terminal's net runs above the bottom one's."""
    by_column = {}
    for terminal in terminals:
        by_column.setdefault(terminal.column, {"top": set(), "bottom": set()})[terminal.side].add(terminal.net)
    for column, sides in by_column.items():
        for upper in sides["top"]:
            for lower in sides["bottom"]:
                if upper == lower:
                    continue
                for below in segments:
                    if below.net != lower or not below.left <= column <= below.right:
                        continue
                    for over in segments:
                        if over.net == upper and over.left <= column <= over.right:
                            below.above.add(id(over))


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


def assign(channel, terminals, column_x, track_count, separation=1):
    """Left-edge track assignment with doglegs; track 0 is the highest."""
    if not terminals:
        return []
    for terminal in terminals:
        if not 0 <= terminal.column < len(column_x):
            raise RoutingError(f"channel {channel}: net {terminal.net} has a terminal off the cell")
    segments = segments_of(terminals)
    constrain(segments, terminals)
    by_id = {id(s): s for s in segments}
    space = RULES["M1.b"]

    for track in range(track_count):
        ready = []
        for segment in segments:
            if segment.track is not None:
                continue
            uppers = [by_id[key] for key in segment.above]
            if all(u.track is not None and u.track <= track - separation for u in uppers):
                ready.append(segment)
        ready.sort(key=lambda s: (trunk_extent(s, column_x)[0], s.net))
        placed = []
        for segment in ready:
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
            raise RoutingError(f"channel {channel}: vertical constraint cycle among nets {', '.join(cycle)}")
        names = ", ".join(sorted({s.net for s in left}))
        raise RoutingError(f"channel {channel}: nets {names} need more than the {track_count} tracks of the channel")
    return segments


@dataclass
class Channel:
    """Where a channel lies and how its terminals meet it."""
    name: str
    column_x: list
    track_y: list                  # y of each track, index 0 the highest
    pad_y: dict                    # (side, column) -> y of a diffusion terminal's via landing
    gate_edge: dict                # (side, column) -> (y of the diffusion edge, gate length)
    fixed: dict = field(default_factory=dict)   # net -> (y0, y1) of a reserved track


def rect_gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    if dx > 0 and dy > 0:
        return (dx * dx + dy * dy) ** 0.5
    return max(dx, dy)


def draw(channel, segments, terminals, shapes):
    """Trunks in Metal1, and the verticals: GatPoly for gates, Metal1 where
    they cross no other net's trunk, Metal2 where they do."""
    from knot.primitives import CONTACT, POLY_PAD, STRIP, poly_contact, via1

    half_trunk = RULES["V1.a"] / 2 + RULES["V1.c"]
    trunks = []
    for segment in segments:
        x0, x1 = trunk_extent(segment, channel.column_x)
        y = channel.track_y[segment.track]
        box = shapes.add("Metal1", x0, y - half_trunk, x1, y + half_trunk, segment.net)
        trunks.append((box, segment.net))

    # reserved tracks span the columns of their own terminals
    for net, (y0, y1) in channel.fixed.items():
        columns = [t.column for t in terminals if t.net == net]
        if not columns:
            continue
        x0 = channel.column_x[min(columns)] - POLY_PAD / 2
        x1 = channel.column_x[max(columns)] + POLY_PAD / 2
        box = shapes.add("Metal1", x0, y0, x1, y1, net)
        trunks.append((box, net))

    space = RULES["M1.b"]
    groups = {}
    for terminal in terminals:
        groups.setdefault((terminal.column, terminal.net), []).append(terminal)

    for (column, net), members in sorted(groups.items()):
        x = channel.column_x[column]
        if net in channel.fixed:
            own = [sum(channel.fixed[net]) / 2]
        else:
            own = [channel.track_y[s.track] for s in segments
                   if s.net == net and s.left <= column <= s.right]
        gate_sides = sorted({t.side for t in members if t.kind == "gate"})
        diffusion_sides = sorted({t.side for t in members if t.kind == "diffusion"})

        # gates reach their tracks in GatPoly, with a contact on each track
        if gate_sides:
            edges = [channel.gate_edge[(side, column)] for side in gate_sides]
            length = max(l for _, l in edges)
            ys = [y for y, _ in edges] + own
            low = min(ys) - (POLY_PAD / 2 if min(ys) in own else 0)
            high = max(ys) + (POLY_PAD / 2 if max(ys) in own else 0)
            shapes.add("GatPoly", x - length / 2, low, x + length / 2, high, net)
            for y in own:
                poly_contact(shapes, x, y, net)

        if not diffusion_sides:
            continue
        ends = [channel.pad_y[(side, column)] for side in diffusion_sides]
        ys = ends + own
        low, high = min(ys), max(ys)
        strip = (x - STRIP / 2, low, x + STRIP / 2, high)
        crossed = [other for box, other in trunks
                   if other != net and rect_gap(strip, box) < space - 1e-9]
        if not crossed:
            shapes.add("Metal1", *strip, net)
            continue
        for y in ends:
            via1(shapes, x, y, net, metal1_vertical=True)
        for y in own:
            via1(shapes, x, y, net, metal1_vertical=False)
        half = max(RULES["Mn.a"], RULES["V1.a"] + 2 * RULES["Mn.c"]) / 2
        end = RULES["V1.a"] / 2 + RULES["Mn.c1"]
        shapes.add("Metal2", x - half, low - end, x + half, high + end, net)


SPACING = {"Metal1": RULES["M1.b"], "Metal2": RULES["Mn.b"], "GatPoly": RULES["Gat.b"]}


def check_spacing(cell, shapes, layers=("Metal1", "Metal2", "GatPoly")):
    """Shapes of two different nets on one layer keep the layer's spacing."""
    problems = []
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
