import re
from dataclasses import dataclass
from pathlib import Path

from knot import placer, router, template
from knot.bands import route_cell
from knot.primitives import (CONTACT, POLY_PAD, Shapes, device, substrate_tie,
                             well_tie)
from knot.tech import RULES, snap

RAILS = {"VSS": "bottom", "VDD": "top"}
GATED_GROUND = "VGND"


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
    if not path.exists():
        return {}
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


def port_directions(schematic, model=None):
    """Each port's LEF direction: the model's declaration where the cell has a
    Verilog model, else an output where the port reaches a device's diffusion."""
    declared = model_directions(model) if model is not None else {}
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
        elif port in declared:
            directions[port] = declared[port]
        elif port in diffusion:
            directions[port] = "OUTPUT"
        else:
            directions[port] = "INPUT"
    return directions


def draw_frame(shapes, width, tie_hole=None):
    """Rails, prBoundary and the full-width NWell, pSD and ThickGateOx strips."""
    shapes.add("prBoundary", 0, 0, width, template.HEIGHT)
    half = template.RAIL_WIDTH / 2
    shapes.add("Metal1", 0, -half, width, half, "VSS")
    shapes.add("Metal1", 0, template.HEIGHT - half, width, template.HEIGHT + half, "VDD")
    shapes.add("NWell", 0, template.NWELL_BOTTOM, width, template.HEIGHT)
    shapes.add("ThickGateOx", 0, template.THICK_OXIDE_STRIP[0], width, template.THICK_OXIDE_STRIP[1])
    if tie_hole is None:
        shapes.add("pSD", 0, template.PSD_BOTTOM, width, template.HEIGHT)
        return
    x0, y0, x1, y1 = tie_hole
    shapes.add("pSD", 0, template.PSD_BOTTOM, width, y0)
    shapes.add("pSD", 0, y1, width, template.HEIGHT)
    shapes.add("pSD", 0, y0, x0, y1)
    shapes.add("pSD", x1, y0, width, y1)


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
    bands, count = placer.place(schematic, recipe)
    width = snap(count * template.SITE_WIDTH)
    shapes = Shapes()
    draw_frame(shapes, width)
    routed, _ = route_cell(schematic, bands, count, shapes, recipe.band_tracks)
    clip_implants(routed, width)
    return width, routed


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
    hole = None
    if "well" in recipe.ties:
        band = template.BANDS["thin_p"]
        grow = RULES["pSD.d1"]
        hole = (x - 0.15 - grow, band["bottom"] - grow, x + 0.15 + grow, band["top"] + grow)
    draw_frame(shapes, width, hole)
    if "substrate" in recipe.ties:
        band = template.BANDS["thin_n"]
        substrate_tie(shapes, x, band["bottom"], band["top"])
        rail_strip(shapes, x, "VSS", "bottom")
    if "well" in recipe.ties:
        band = template.BANDS["thin_p"]
        well_tie(shapes, x, band["bottom"], band["top"])
        rail_strip(shapes, x, "VDD", "top")
    clip_implants(shapes, width)
    return width, shapes


def build(name, cells_dir="cells"):
    cells_dir = Path(cells_dir)
    schematic = placer.read_schematic(cells_dir / f"{name}.spice", name)
    recipe = placer.read_recipe(cells_dir / f"{name}.py")
    if "footer" in recipe.bands:
        width, shapes = build_footer(schematic, recipe)
    elif recipe.bands:
        width, shapes = build_logic(schematic, recipe)
    else:
        if schematic.instances:
            raise ValueError(f"{name}: the recipe places none of the schematic's devices")
        width, shapes = build_ties(schematic, recipe)
    label(shapes, schematic)
    model = cells_dir.parent / "verilog" / f"{name}.v"
    return Cell(name, width, schematic.ports, port_directions(schematic, model), shapes)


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
