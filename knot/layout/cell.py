import math
import re
from dataclasses import dataclass
from pathlib import Path

from knot.layout import placer, router, template
from knot.layout.bands import route_cell
from knot.layout.primitives import (CONTACT, POLY_PAD, Shapes, device, substrate_tie,
                             well_tie)
from knot.layout.tech import RULES, snap

RAILS = {"VSS": "bottom", "VDD": "top"}
GATED_GROUND = "VGND"

TIE_WIDTH = 0.30

# points along a diffusion at which its distance to the ties is measured, in um
REACH_STEP = 0.01


@dataclass
class Cell:
    name: str
    width: float
    ports: list
    directions: dict
    shapes: Shapes


def model_directions(path):
    """Directions that a Verilog model declares for its ports."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no Verilog model {path}")
    text = re.sub(r"//.*", "", path.read_text())
    found = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for name in re.split(r"[\s,]+", names.strip()):
            if name:
                found[name] = kind.upper()
    driven_to_z = re.findall(r"assign\s+(\w+)\s*=[^;]*'bz", text)
    driven_to_z += re.findall(r"\b(?:bufif|notif)[01]\s*(?:\w+\s*)?\(\s*(\w+)", text)
    for name in driven_to_z:
        if found.get(name) == "OUTPUT":
            found[name] = "OUTPUT TRISTATE"
    return found


def port_directions(schematic, model):
    """Each port's LEF direction as the cell's Verilog model declares it, and INOUT on the rails and VGND."""
    try:
        declared = model_directions(model)
    except ValueError as error:
        raise ValueError(f"{schematic.name}: {error}") from None
    gates, diffusion = set(), set()
    for instance in schematic.instances.values():
        gates.add(instance.gate)
        diffusion.update((instance.drain, instance.source))
    directions = {}
    for port in schematic.ports:
        if port in RAILS or port == GATED_GROUND:
            directions[port] = "INOUT"
        elif port not in gates and port not in diffusion:
            raise ValueError(f"{schematic.name}: port {port} connects to no device")
        elif port not in declared:
            raise ValueError(f"{schematic.name}: port {port} has no direction in {model}")
        else:
            directions[port] = declared[port]
    return directions


def draw_frame(shapes, width, holes=()):
    """Rails, prBoundary and the full-width NWell, pSD and ThickGateOx strips,
    with a hole in the pSD strip around each well tie."""
    shapes.add("prBoundary", 0, 0, width, template.HEIGHT)
    half = template.RAIL_WIDTH / 2
    shapes.add("Metal1", 0, -half, width, half, "VSS")
    shapes.add("Metal1", 0, template.HEIGHT - half, width, template.HEIGHT + half, "VDD")
    shapes.add("NWell", 0, template.NWELL_BOTTOM, width, template.HEIGHT)
    shapes.add("ThickGateOx", 0, template.THICK_OXIDE_STRIP[0], width, template.THICK_OXIDE_STRIP[1])
    if not holes:
        shapes.add("pSD", 0, template.PSD_BOTTOM, width, template.HEIGHT)
        return
    y0, y1 = holes[0][1], holes[0][3]
    shapes.add("pSD", 0, template.PSD_BOTTOM, width, y0)
    shapes.add("pSD", 0, y1, width, template.HEIGHT)
    left = 0
    for x0, _, x1, _ in sorted(holes):
        shapes.add("pSD", left, y0, x0, y1)
        left = x1
    shapes.add("pSD", left, y0, width, y1)


def tie_hole(x):
    """The hole in the pSD strip around a well tie centred at x."""
    band = template.BANDS["thin_p"]
    grow = RULES["pSD.d1"]
    return (x - TIE_WIDTH / 2 - grow, band["bottom"] - grow, x + TIE_WIDTH / 2 + grow, band["top"] + grow)


def draw_tie(shapes, x, kinds=("substrate", "well")):
    """knot_tap_1's ties centred at x: P+ in the thin N band strapped to the
    VSS rail, and N+ in the thin P band strapped to VDD."""
    if "substrate" in kinds:
        band = template.BANDS["thin_n"]
        substrate_tie(shapes, x, band["bottom"], band["top"], TIE_WIDTH)
        rail_strip(shapes, x, "VSS", "bottom")
    if "well" in kinds:
        band = template.BANDS["thin_p"]
        well_tie(shapes, x, band["bottom"], band["top"], TIE_WIDTH)
        rail_strip(shapes, x, "VDD", "top")


def clip_implants(shapes, width):
    kept = []
    for layer, box, net in shapes.rects:
        if layer in ("NWell", "pSD", "ThickGateOx"):
            box = (max(box[0], 0.0), box[1], min(box[2], width), box[3])
        kept.append((layer, box, net))
    shapes.rects = kept


def column_index(x):
    return int(round((x - template.COLUMN_OFFSET) / template.COLUMN_PITCH))


def rail_strip(shapes, x, net, side, reach=0.6):
    half = RULES["M1.a"] / 2
    if side == "bottom":
        shapes.add("Metal1", x - half, 0, x + half, reach, net)
    else:
        shapes.add("Metal1", x - half, template.HEIGHT - 0.6, x + half, template.HEIGHT, net)


def build_logic(schematic, recipe):
    bands, count, ties = placer.place(schematic, recipe)
    width = snap(count * template.SITE_WIDTH)
    centres = [template.tie_x(column) for column in ties]
    shapes = Shapes()
    draw_frame(shapes, width, [tie_hole(x) for x in centres])

    # ties go in before routing, so that the router keeps clear of their metal and diffusion
    for x in centres:
        draw_tie(shapes, x)
    if ties:
        check_tie_stretches(schematic.name, ties, count)
    routed, _ = route_cell(schematic, bands, count, shapes, recipe.band_tracks, ties)
    clip_implants(routed, width)
    if ties:
        for rule, distance in tie_reach(routed).items():
            if distance > RULES[rule] + 1e-9:
                raise ValueError(f"{schematic.name}: a diffusion lies {distance:.2f} um from its nearest tie, "
                                 f"beyond {rule}")
    return width, routed


def check_tie_stretches(name, ties, count):
    """A cell with ties of its own has one at each end, and between two ties no
    more diffusion than a point midway can keep within LU.a and LU.b of both."""
    if ties[0] != 0 or ties[-1] + template.TIE_SITES != count:
        raise ValueError(f"{name}: a cell with ties of its own needs one at each end")
    inset = (template.TIE_SITES * template.SITE_WIDTH - TIE_WIDTH) / 2
    longest = 2 * min(RULES["LU.a"], RULES["LU.b"]) - 2 * inset
    for left, right in zip(ties, ties[1:]):
        stretch = (right - left - template.TIE_SITES) * template.SITE_WIDTH
        if stretch > longest + 1e-9:
            raise ValueError(f"{name}: {stretch:.2f} um between the ties at columns {left} and {right} "
                             f"exceeds {longest:.2f} um")


def tie_reach(shapes):
    """The largest distance from any point of a device's diffusion to the
    diffusion of the nearest tie of its own kind: the substrate ties for N+ in
    the PWell (LU.b), the well ties for P+ in the NWell (LU.a)."""
    ties = {"VSS": [], "VDD": []}
    devices = []
    for box, net in shapes.on("Activ"):
        if net in ties:
            ties[net].append(box)
        else:
            devices.append(box)
    far = {"LU.a": 0.0, "LU.b": 0.0}
    for box in devices:
        rule, own = ("LU.a", ties["VDD"]) if box[1] >= template.NWELL_BOTTOM else ("LU.b", ties["VSS"])
        if not own:
            far[rule] = math.inf
            continue

        # Every tie of a kind spans the same heights, so for each x the farthest
        # point lies on the diffusion's upper or lower edge.
        steps = max(1, math.ceil((box[2] - box[0]) / REACH_STEP))
        for index in range(steps + 1):
            x = box[0] + (box[2] - box[0]) * index / steps
            for y in (box[1], box[3]):
                nearest = min(router.rect_gap((x, y, x, y), tie) for tie in own)
                far[rule] = max(far[rule], nearest)
    return far


FOOTER_FINGER = (1.15, 1.80)


def build_footer(schematic, recipe):
    order = [name for name in recipe.bands["footer"] if name != "|"]
    if len(order) != 1:
        raise ValueError(f"{schematic.name}: a footer is one thick N device")
    instance = schematic.instances[order[0]]
    if (instance.drain, instance.gate, instance.source) != (GATED_GROUND, "SLEEP", "VSS"):
        raise ValueError(f"{schematic.name}: the footer joins VGND to VSS under SLEEP")
    finger = snap(instance.w / instance.fingers)
    if not FOOTER_FINGER[0] - 1e-9 <= finger <= FOOTER_FINGER[1] + 1e-9:
        raise ValueError(f"{schematic.name}: fingers of {finger} um lie outside {FOOTER_FINGER} um")

    # tie, gap, the device, gap, tie
    count = instance.fingers * 2 + 5
    width = snap(count * template.SITE_WIDTH)
    if width / 2 > RULES["LU.b"]:
        raise ValueError(f"{schematic.name}: the middle of the footer lies beyond LU.b from its ties")
    shapes = Shapes()
    draw_frame(shapes, width)
    band = template.BANDS["footer"]
    bottom, top = band["bottom"], snap(band["bottom"] + finger)

    gates, diffusion = [], []
    for index in range(instance.fingers * 2 + 1):
        column = index + 2
        x = template.column_x(column, count)
        if index % 2:
            gates.append(x)
        else:
            net = "VSS" if index % 4 == 0 else GATED_GROUND
            diffusion.append((x, net, True))
    vgnd_low, vgnd_high = template.VGND_TRACK
    source_top = vgnd_low - RULES["M1.b"] - RULES["M1.c1"] + RULES["Cnt.c"]
    drain_low = template.RAIL_WIDTH / 2 + RULES["M1.b"] + RULES["M1.c1"] - RULES["Cnt.c"]
    column = placer.Column(instance.name, instance.kind, "SLEEP", finger, instance.l, gates, diffusion, bottom,
                           {"VSS": (bottom, source_top), GATED_GROUND: (drain_low, top)})
    device(column, shapes)
    for x, net, _ in diffusion:
        if net == "VSS":
            rail_strip(shapes, x, net, "bottom", bottom + 0.3)
    drains = [x for x, net, _ in diffusion if net == GATED_GROUND]
    shapes.add("Metal1", drains[0] - POLY_PAD / 2, vgnd_low, drains[-1] + POLY_PAD / 2, vgnd_high, GATED_GROUND)

    # gate bus in GatPoly across the finger tops, contacted at every finger
    bus_low = top + RULES["Gat.c"]
    bus_high = bus_low + POLY_PAD
    left, right = gates[0] - instance.l / 2, gates[-1] + instance.l / 2
    shapes.add("GatPoly", left, bus_low, right, bus_high, "SLEEP")
    middle = (bus_low + bus_high) / 2
    for x in gates:
        shapes.add("Cont", x - CONTACT / 2, middle - CONTACT / 2, x + CONTACT / 2, middle + CONTACT / 2, "SLEEP")
    end = CONTACT / 2 + RULES["M1.c1"]
    shapes.add("Metal1", gates[0] - end, middle - 0.13, gates[-1] + end, middle + 0.13, "SLEEP")

    # substrate ties at both ends, and ThickGateOx widened between them
    tie = template.BANDS["thin_n"]
    for x in (template.FOOTER_TIE_X, width - template.FOOTER_TIE_X):
        substrate_tie(shapes, x, tie["bottom"], 1.20)
        rail_strip(shapes, x, "VSS", "bottom")
    shapes.add("ThickGateOx", template.FOOTER_OXIDE_SIDE, template.FOOTER_OXIDE_BOTTOM,
               width - template.FOOTER_OXIDE_SIDE, template.THICK_OXIDE_STRIP[0])
    router.check_spacing(schematic.name, shapes)
    clip_implants(shapes, width)
    return width, shapes


def build_ties(schematic, recipe):
    count = max(recipe.sites, 1)
    width = snap(count * template.SITE_WIDTH)
    shapes = Shapes()
    x = snap(width / 2)
    draw_frame(shapes, width, [tie_hole(x)] if "well" in recipe.ties else [])
    draw_tie(shapes, x, recipe.ties)
    clip_implants(shapes, width)
    return width, shapes


def build(name, cells_dir="cells"):
    cells_dir = Path(cells_dir)
    schematic = placer.read_schematic(cells_dir / f"{name}.spice", name)
    recipe = placer.read_recipe(cells_dir / f"{name}.py")

    # a model beside the schematic, where the test cases keep theirs, comes before the library's
    model = cells_dir / f"{name}.v"
    if not model.is_file():
        model = cells_dir.parent / "verilog" / f"{name}.v"
    directions = port_directions(schematic, model)

    if "footer" in recipe.bands:
        width, shapes = build_footer(schematic, recipe)
    elif recipe.bands:
        width, shapes = build_logic(schematic, recipe)
    else:
        if schematic.instances:
            raise ValueError(f"{name}: the recipe places none of the schematic's devices")
        width, shapes = build_ties(schematic, recipe)
    label(shapes, schematic)
    return Cell(name, width, schematic.ports, directions, shapes)


def label(shapes, schematic):
    """Pin shapes and text on every port, and text on every inner net with Metal1."""
    metal = {}
    for box, net in shapes.on("Metal1"):
        if net is not None:
            metal.setdefault(net, []).append(box)
    nets = set(schematic.ports)
    for instance in schematic.instances.values():
        nets.update((instance.drain, instance.gate, instance.source))
    for net in sorted(nets):
        boxes = metal.get(net)
        if not boxes:
            if net in schematic.ports:
                raise ValueError(f"{schematic.name}: port {net} has no Metal1")
            continue
        box = max(boxes, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        if net in schematic.ports:
            for pin in boxes:
                shapes.add("Metal1.pin", *pin, net)
            for pin in [box for box, owner in shapes.on("Metal2") if owner == net]:
                shapes.add("Metal2.pin", *pin, net)
        if net in RAILS:
            x = (box[0] + box[2]) / 2
            shapes.text("Metal1.text", x, 0.0 if net == "VSS" else template.HEIGHT, net)
        else:
            shapes.text("Metal1.text", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, net)
