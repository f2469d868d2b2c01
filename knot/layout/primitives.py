import math
from dataclasses import dataclass, field

from knot.layout.tech import GRID, RULES, device as device_entry, snap

CONTACT = RULES["Cnt.a"]
CONTACT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]
CONTACT_ENCLOSURE = RULES["Cnt.c"]
CONTACT_END = RULES["M1.c1"]
VIA = RULES["V1.a"]
GATE_END = RULES["Gat.c"]
POLY_PAD = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]
STRIP = RULES["M1.a"]

# A strip widened for Metal1's least area stays half of M1.b inside the cell
# at the first and last columns, whose contacts sit 0.255 um from the edge.
WIDE_STRIP = 0.33


@dataclass
class Shapes:
    rects: list = field(default_factory=list)
    texts: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise ValueError(f"empty {layer} shape at {box}")
        self.rects.append((layer, box, net))
        return box

    def text(self, layer, x, y, label):
        self.texts.append((layer, snap(x), snap(y), label))

    def extend(self, other):
        self.rects.extend(other.rects)
        self.texts.extend(other.texts)

    def on(self, layer):
        return [(box, net) for name, box, net in self.rects if name == layer]


def contact_rows(low, high, anchor=None):
    """Centres of the most contacts that fit between low and high: centred, or
    on a pitch from anchor, so that devices of different widths that share a
    diffusion column put their contacts on the same rows."""
    span = high - low - 2 * CONTACT_ENCLOSURE
    if span < CONTACT - 1e-9:
        raise ValueError(f"diffusion of {high - low:.3f} um has no room for a contact (Cnt.c)")
    if anchor is None:
        count = int((span - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        middle = (low + high) / 2
        first = middle - (count - 1) * CONTACT_PITCH / 2
        return [snap(first + i * CONTACT_PITCH) for i in range(count)]
    least = low + CONTACT_ENCLOSURE + CONTACT / 2 - 1e-9
    most = high - CONTACT_ENCLOSURE - CONTACT / 2 + 1e-9
    step = CONTACT_PITCH if anchor <= (low + high) / 2 else -CONTACT_PITCH
    rows, y = [], anchor
    while least <= y <= most:
        rows.append(snap(y))
        y += step
    if not rows:
        raise ValueError(f"diffusion from {low:.3f} to {high:.3f} um has no contact row at {anchor:.3f} um")
    return sorted(rows)


def contact_column(shapes, x, low, high, net, rows=None):
    """Contacts on diffusion from low to high and the Metal1 strip over them.
    A strip too short for Metal1's least area (M1.d) is drawn wider instead
    of longer, so that it reaches no nearer to the channels."""
    centres = rows if rows is not None else contact_rows(low, high)
    for y in centres:
        shapes.add("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2, net)
    bottom = centres[0] - CONTACT / 2 - CONTACT_END
    top = centres[-1] + CONTACT / 2 + CONTACT_END
    width = max(STRIP, min(WIDE_STRIP, math.ceil(RULES["M1.d"] / (top - bottom) / GRID / 2) * GRID * 2))
    grow = max(0.0, RULES["M1.d"] / width - (top - bottom)) / 2
    grow = math.ceil(grow / GRID - 1e-6) * GRID
    bottom, top = bottom - grow, top + grow
    shapes.add("Metal1", x - width / 2, bottom, x + width / 2, top, net)
    return centres, (bottom, top)


def poly_contact(shapes, x, y, net):
    """A gate contact with its GatPoly pad; Metal1 over it is the caller's."""
    half = POLY_PAD / 2
    shapes.add("GatPoly", x - half, y - half, x + half, y + half, net)
    shapes.add("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2, net)


def via1(shapes, x, y, net, metal1_vertical=True):
    """Via1 with Metal1 and Metal2 landings; each has its end caps along its run."""
    half = VIA / 2
    shapes.add("Via1", x - half, y - half, x + half, y + half, net)
    side1 = half + RULES["V1.c"]
    end1 = half + RULES["V1.c1"]
    if metal1_vertical:
        shapes.add("Metal1", x - side1, y - end1, x + side1, y + end1, net)
    else:
        shapes.add("Metal1", x - end1, y - side1, x + end1, y + side1, net)
    side2 = max(half + RULES["Mn.c"], RULES["Mn.a"] / 2)
    end2 = half + RULES["Mn.c1"]
    shapes.add("Metal2", x - side2, y - end2, x + side2, y + end2, net)


@dataclass
class Column:
    """One device: its gates and the diffusion columns between them."""
    name: str
    kind: str
    gate_net: str
    w: float
    l: float
    gates: list          # x of each finger's gate
    diffusion: list      # (x, net, contacted) left of, between and right of the gates
    bottom: float        # y of the diffusion's lower edge
    windows: dict = field(default_factory=dict)   # net -> (low, high) that its contacts keep within
    anchor: float = None                          # y of a contact row that every device of the band shares


def device(column, shapes=None):
    """Draw a device column: diffusion, gates, contacts and its own implants."""
    entry = device_entry(column.kind)
    if column.l < entry["min_l"] - 1e-9:
        raise ValueError(f"{column.name}: L = {column.l} is below the least length of {column.kind}")
    if len(column.diffusion) != len(column.gates) + 1:
        raise ValueError(f"{column.name}: {len(column.gates)} gates need {len(column.gates) + 1} diffusion columns")
    shapes = shapes if shapes is not None else Shapes()
    bottom, top = column.bottom, snap(column.bottom + column.w)

    # diffusion, whole or ending at an uncontacted shared column
    ends = []
    for index in (0, -1):
        x, _, contacted = column.diffusion[index]
        sign = -1 if index == 0 else 1
        ends.append(x + sign * (CONTACT / 2 + CONTACT_ENCLOSURE) if contacted else x)
    shapes.add("Activ", ends[0], bottom, ends[1], top)

    # gates with their end caps
    for index, x in enumerate(column.gates):
        shapes.add("GatPoly", x - column.l / 2, bottom - GATE_END, x + column.l / 2, top + GATE_END,
                   column.gate_net)

    # contacts on the contacted columns
    for x, net, contacted in column.diffusion:
        if contacted:
            low, high = column.windows.get(net, (bottom, top))
            low, high = max(bottom, low), min(top, high)
            contact_column(shapes, x, low, high, net, contact_rows(low, high, column.anchor))

    # implants, well and thick oxide that this kind needs
    left = min(ends[0], column.gates[0] - column.l / 2)
    right = max(ends[1], column.gates[-1] + column.l / 2)
    gate_left, gate_right = column.gates[0] - column.l / 2, column.gates[-1] + column.l / 2
    if entry["thick"]:
        over_active = RULES["TGO.a"]
        over_gate = RULES["TGO.c"]
        shapes.add("ThickGateOx", min(left - over_active, gate_left - over_gate), bottom - max(over_active, over_gate),
                   max(right + over_active, gate_right + over_gate), top + max(over_active, over_gate))
    if entry["polarity"] == "p":
        over_gate = RULES["pSD.i1"] if entry["thick"] else RULES["pSD.i"]
        over_active = RULES["pSD.c"]
        margin = max(over_gate, over_active)
        shapes.add("pSD", min(left - over_active, gate_left - over_gate), bottom - margin,
                   max(right + over_active, gate_right + over_gate), top + margin)
        well = RULES["NW.c1"] if entry["thick"] else RULES["NW.c"]
        shapes.add("NWell", left - well, bottom - well, right + well, top + well)
    return shapes


def substrate_tie(shapes, x, low, high, width=0.30):
    """P+ diffusion in PWell with contacts, under its own pSD."""
    half = width / 2
    shapes.add("Activ", x - half, low, x + half, high, "VSS")
    grow = RULES["pSD.c1"]
    shapes.add("pSD", x - half - grow, low - grow, x + half + grow, high + grow)
    return contact_column(shapes, x, low, high, "VSS")


def well_tie(shapes, x, low, high, width=0.30):
    """N+ diffusion in NWell with contacts; the caller keeps pSD away by pSD.d1."""
    half = width / 2
    shapes.add("Activ", x - half, low, x + half, high, "VDD")
    grow = RULES["NW.e"]
    shapes.add("NWell", x - half - grow, low - grow, x + half + grow, high + grow)
    return contact_column(shapes, x, low, high, "VDD")
