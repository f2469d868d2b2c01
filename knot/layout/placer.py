import importlib.util
import re
from dataclasses import dataclass
from pathlib import Path

from knot.layout import template
from knot.layout.primitives import Column
from knot.layout.tech import RULES, device as device_entry, snap

# the recipe item that places a tie across every band
TIE = "tie"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    w: float
    l: float
    fingers: int


@dataclass
class Schematic:
    name: str
    ports: list
    instances: dict


def value_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"cannot read the size '{text}'")
    number = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    return snap(number * 1e6)


def read_schematic(path, cell=None):
    """The subcircuit's ports and its transistor instances, as written."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no schematic {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    name, ports, instances, inside = None, [], {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ValueError(f"{path}: nested .subckt")
            if cell is None or words[1] == cell:
                name, ports, inside = words[1], words[2:], True
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if head[0] not in "xm":
            raise ValueError(f"{path}: the generator draws transistors only, not '{line.strip()}'")
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) != 5:
            raise ValueError(f"{path}: {words[0]} needs drain, gate, source, bulk and a model")
        drain, gate, source, bulk, kind = positional
        device_entry(kind)
        if "m" in params and params["m"] != "1":
            raise ValueError(f"{path}: {words[0]} has m={params['m']}; draw each device as its own instance")
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"{path}: {words[0]} has no {key}=")
        instances[words[0]] = Instance(words[0], drain, gate, source, bulk, kind,
                                       value_um(params["w"]), value_um(params["l"]),
                                       int(params.get("ng", "1")))
    if name is None:
        raise ValueError(f"{path}: no .subckt {cell or ''}".rstrip())
    return Schematic(name, ports, instances)


@dataclass
class Recipe:
    bands: dict
    sites: int = 0
    ties: tuple = ()
    band_tracks: bool = False


def read_recipe(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no recipe {path}")
    spec = importlib.util.spec_from_file_location(f"recipe_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise ValueError(f"{path}: recipe does not load: {error}") from error
    bands = getattr(module, "bands", None)
    if not isinstance(bands, dict):
        raise ValueError(f"{path}: recipe has no 'bands' table")
    for band, order in bands.items():
        if band not in template.BANDS:
            raise ValueError(f"{path}: unknown band '{band}'")
        if not isinstance(order, list) or not all(isinstance(item, str) for item in order):
            raise ValueError(f"{path}: band '{band}' needs a list of instance names")
    sites = getattr(module, "sites", 0)
    ties = tuple(getattr(module, "ties", ()))
    for tie in ties:
        if tie not in ("substrate", "well"):
            raise ValueError(f"{path}: unknown tie '{tie}'")
    band_tracks = getattr(module, "band_tracks", False)
    if not isinstance(band_tracks, bool):
        raise ValueError(f"{path}: band_tracks is True or False")
    return Recipe(bands, int(sites), ties, band_tracks)


@dataclass
class Slot:
    """What one column of a band holds."""
    kind: str      # "diffusion" or "gate"
    net: str


def net_uses(schematic):
    uses = {}
    for instance in schematic.instances.values():
        for net in (instance.drain, instance.gate, instance.source):
            uses[net] = uses.get(net, 0) + 1
    for port in schematic.ports:
        uses[port] = uses.get(port, 0) + 1
    return uses


def finger_nets(instance, flipped):
    nets = [instance.source if i % 2 == 0 else instance.drain for i in range(instance.fingers + 1)]
    return nets[::-1] if flipped else nets


def gate_margin(length):
    """Columns that a long gate takes on each side of its own, so that the
    contacts beside it keep Cnt.f."""
    reach = length / 2 + RULES["Cnt.f"] + RULES["Cnt.a"] / 2
    margin = 0
    while (1 + margin) * template.COLUMN_PITCH < reach - 1e-9:
        margin += 1
    return margin


def gate_reach(length):
    """Columns on each side of a long gate's own where a poly neck of the
    routing lies wholly on the gate. The margin columns of a gate that is only
    a little too long for one column lie beside it, not under it."""
    reach = 0
    while (1 + reach) * template.COLUMN_PITCH + RULES["Gat.a"] / 2 <= length / 2 + 1e-9:
        reach += 1
    return reach


def series_column(before, before_x, instance, column):
    """The first column at which a gate keeps its poly spacing from the gate
    before it, across diffusion that the two share without a contact."""
    thick = device_entry(before.kind)["thick"] and device_entry(instance.kind)["thick"]
    space = RULES["Gat.b1"] if thick else RULES["Gat.b"]
    while template.column_x(column, 0) - before_x < (before.l + instance.l) / 2 + space - 1e-9:
        column += 1
    return column


def place_band(band, order, schematic, start=0):
    """Columns of one band from the column start, with gates and contacted
    diffusion on the column grid."""
    spec = template.BANDS[band]
    uses = net_uses(schematic)
    # each "|" leaves one empty column, and ends a run of shared diffusion
    groups, current, gap = [], [], 0
    for item in order:
        if item == "|":
            if current:
                groups.append((gap, current))
                current, gap = [], 0
            gap += 1
            continue
        if item not in schematic.instances:
            raise ValueError(f"recipe names {item}, which the schematic of {schematic.name} does not have")
        instance = schematic.instances[item]
        if instance.kind not in spec["kind"]:
            raise ValueError(f"{item} is {instance.kind}, which band {band} does not hold")
        current.append(instance)
    if current:
        groups.append((gap, current))

    slots, devices, cursor = {}, [], start
    for gap, group in groups:
        cursor += gap

        # orient each device so that neighbours face each other with a common net
        flips = []
        for index, instance in enumerate(group):
            options = [False, True]
            chosen = None
            for flipped in options:
                nets = finger_nets(instance, flipped)
                if index and nets[0] != finger_nets(group[index - 1], flips[-1])[-1]:
                    continue
                if index + 1 < len(group):
                    after = group[index + 1]
                    if nets[-1] not in (after.source, after.drain):
                        continue
                chosen = flipped
                break
            if chosen is None:
                raise ValueError(f"band {band}: {instance.name} shares no diffusion net with its neighbour")
            flips.append(chosen)

        previous_x = None
        for index, instance in enumerate(group):
            nets = finger_nets(instance, flips[index])
            gates, diffusion = [], []
            for finger in range(instance.fingers + 1):
                net = nets[finger]
                shared_left = finger == 0 and index > 0
                shared_right = finger == instance.fingers and index + 1 < len(group)
                if shared_left:
                    diffusion.append(previous_x)
                elif shared_right and uses.get(net, 0) <= 2:
                    diffusion.append(None)
                else:
                    slots[cursor] = Slot("diffusion", net)
                    diffusion.append((template.column_x(cursor, 0), net, True, cursor))
                    cursor += 1
                if finger < instance.fingers:
                    margin = gate_margin(instance.l)
                    if finger == 0 and index > 0 and previous_x == "pending":
                        cursor = series_column(devices[-1][0], devices[-1][1][-1], instance, cursor + margin)
                    else:
                        cursor += margin
                    for spanned in range(cursor - margin, cursor + margin + 1):
                        slots[spanned] = Slot("gate", instance.gate)
                    gates.append(template.column_x(cursor, 0))
                    cursor += 1 + margin
            devices.append([instance, gates, diffusion])
            if diffusion[-1] is None:
                previous_x = "pending"
            else:
                previous_x = diffusion[-1]

        # uncontacted shared diffusion sits midway between its two gates
        for index, (instance, gates, diffusion) in enumerate(devices[-len(group):]):
            if diffusion[-1] is None:
                following = devices[-len(group) + index + 1]
                x = snap((gates[-1] + following[1][0]) / 2)
                net = finger_nets(instance, flips[index])[-1]
                diffusion[-1] = (x, net, False, None)
                following[2][0] = diffusion[-1]
    return slots, devices, cursor


def place(schematic, recipe):
    """Place every band; returns the columns per band, the cell's column count
    and the first column of each tie."""
    listed = [name for order in recipe.bands.values() for name in order if name not in ("|", TIE)]
    missing = sorted(set(schematic.instances) - set(listed))
    if missing:
        raise ValueError(f"recipe of {schematic.name} leaves out {', '.join(missing)}")
    repeated = sorted({name for name in listed if listed.count(name) > 1})
    if repeated:
        raise ValueError(f"recipe of {schematic.name} places {', '.join(repeated)} twice")

    # a tie ends every band's section at the column where the longest ends
    sections = {band: split_at_ties(order) for band, order in recipe.bands.items()}
    numbers = {band: len(parts) - 1 for band, parts in sections.items()}
    if len(set(numbers.values())) > 1:
        listing = ", ".join(f"{band} {number}" for band, number in numbers.items())
        raise ValueError(f"recipe of {schematic.name} needs as many ties in every band ({listing})")

    number = max(numbers.values(), default=0)
    bands = {band: ({}, []) for band in recipe.bands}
    cursor, ties = 0, []
    for index in range(number + 1):
        end = cursor
        for band, parts in sections.items():
            slots, devices, used = place_band(band, parts[index], schematic, cursor)
            bands[band][0].update(slots)
            bands[band][1].extend(devices)
            end = max(end, used)
        if index < number:
            ties.append(end)
            end += template.TIE_SITES
        cursor = end
    count = max(cursor, recipe.sites)
    return bands, count, ties


def split_at_ties(order):
    parts = [[]]
    for item in order:
        if item == TIE:
            parts.append([])
        else:
            parts[-1].append(item)
    return parts


def columns_for(band, devices, count, ties=()):
    """Device columns ready to draw, with contacts at the side edges and the
    ties' edges moved inward."""
    spec = template.BANDS[band]
    result = []
    for instance, gates, diffusion in devices:
        if spec["align"] == "bottom":
            bottom = spec["bottom"]
        else:
            bottom = snap(spec["top"] - instance.w / instance.fingers)
        placed = []
        for x, net, contacted, index in diffusion:
            if index is not None:
                x = template.contact_x(index, count, ties)
            placed.append((x, net, contacted))
        if spec["align"] == "bottom":
            anchor = snap(spec["bottom"] + spec["row"])
        else:
            anchor = snap(spec["top"] - spec["row"])
        result.append(Column(instance.name, instance.kind, instance.gate,
                             snap(instance.w / instance.fingers), instance.l, gates, placed, bottom, anchor=anchor))
    return result
