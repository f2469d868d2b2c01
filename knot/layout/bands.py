from dataclasses import dataclass, field, replace
from itertools import combinations
from random import Random

from knot.layout import placer, router, template
from knot.layout.primitives import CONTACT, POLY_PAD, STRIP, Shapes, contact_rows, device, poly_contact
from knot.layout.router import RoutingError, Terminal, rect_gap
from knot.layout.tech import RULES, device as device_entry, snap

RAILS = {"VSS": "bottom", "VDD": "top"}
GATED_GROUND = "VGND"
TIE_NETS = {"thin_n": "VSS", "thin_p": "VDD"}

HALF_TRUNK = template.TRUNK_WIDTH / 2
VIA_REACH = RULES["V1.a"] / 2 + RULES["V1.c1"]
M2_HALF = max(RULES["Mn.a"], RULES["V1.a"] + 2 * RULES["Mn.c"]) / 2
M2_END = RULES["V1.a"] / 2 + RULES["Mn.c1"]
M2_LEAST_LENGTH = RULES["Mn.d"] / (2 * M2_HALF)
ROUTE_POLY = RULES["Gat.a"]

# A rail link that needs Metal2 lands its Via1 on a stub just clear of the
# rail, so that the landing joins the rail with no notch and the Metal2 stays
# clear of the row that shares the rail.
RAIL_PAD = snap(template.RAIL_WIDTH / 2 + RULES["V1.a"] / 2 + RULES["V1.c1"])

# link columns: a free column costs its distance from the net's terminals,
# a column that needs Metal2 costs this much more
METAL2_COST = 6
CROWDED_COST = 2
CYCLE_COST = 40

# Planner runs before a cell is given up. Each run raises the cost of the
# columns that overflowed or failed in the run before, as negotiated
# congestion routers do, so that the nets that can move elsewhere do.
ATTEMPTS = 150
RESTART = 25
OVERFLOW_COST = 4


@dataclass
class Port:
    """A device terminal on one band: a contacted diffusion column or a gate."""
    band: int
    column: int
    net: str
    kind: str            # "diffusion" or "gate"
    below: float         # lowest contact row, or the gate's lower Activ edge
    above: float         # highest contact row, or the gate's upper Activ edge
    length: float = 0.0
    thick: bool = False
    channel: int = None
    reach: tuple = ()    # other columns where a long gate may be contacted


@dataclass
class Link:
    net: str
    band: int
    column: int
    kind: str = "metal"     # or "poly", for a gate that rises through bands with no diffusion in its column


@dataclass
class Route:
    """What a cell's bands need of the router."""
    cell: str
    used: list                  # band names, bottom to top
    column_x: list
    ports: list
    blocked: dict               # (band, column) -> net of a contact there
    active: dict                # (band, column) -> True where the band has diffusion or a gate
    edges: dict                 # band -> (lowest, highest) Activ edge
    poly: list                  # (box, net, thick) of each gate with its end caps
    gates: dict = field(default_factory=dict)      # (band, column) -> net of the gate there
    pins: tuple = ()            # nets that always take a track, so that a pin has room for a Via1
    links: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)     # channel -> nets that take a trunk there
    overflow: list = field(default_factory=list)   # (channel, column) with more trunks than tracks
    capacity: dict = field(default_factory=dict)   # channel -> its number of tracks over each column
    band_tracks: dict = field(default_factory=dict)  # channel -> {y: columns} of its tracks inside the bands
    metal: list = field(default_factory=list)      # Metal1 of the bands and rails before routing
    diffusion: list = field(default_factory=list)  # Activ of the bands
    contacts: list = field(default_factory=list)   # (channel, column, net) of gates contacted off their trunks
    tracks: dict = field(default_factory=dict)     # channel -> y of each track, highest first
    segments: dict = field(default_factory=dict)   # channel -> segments

    @property
    def channels(self):
        return len(self.used) + 1

    def channel_name(self, channel):
        if channel == 0:
            return f"{self.cell}:VSS rail"
        if channel == len(self.used):
            return f"{self.cell}:VDD rail"
        return f"{self.cell}:{self.used[channel - 1]}-{self.used[channel]}"


def rail_channel(net, channels):
    if net == "VSS":
        return 0
    if net == "VDD":
        return channels - 1
    return None


def draw_bands(schematic, bands, count, shapes, ties=()):
    """Draw every device and collect the ports, contacts and gate poly per band."""
    used = [band for band in template.BAND_ORDER if band in bands and bands[band][1]]
    ports, blocked, active, edges, poly = [], {}, {}, {}, []
    for index, band in enumerate(used):
        slots, devices = bands[band]
        lowest, highest = [], []

        # a tie's contact column in a thin band stands in the way as a contact of its rail does
        if band in TIE_NETS:
            for first in ties:
                blocked[(index, first + template.TIE_SITES // 2)] = TIE_NETS[band]
                for column in range(first, first + template.TIE_SITES):
                    active[(index, column)] = True
        for column in placer.columns_for(band, devices, count, ties):
            device(column, shapes)
            entry = device_entry(column.kind)
            bottom, top = column.bottom, snap(column.bottom + column.w)
            lowest.append(bottom)
            highest.append(top)
            rows = contact_rows(bottom, top, column.anchor)
            xs = [x for x, _, _ in column.diffusion] + column.gates
            for spot in range(count):
                x = template.column_x(spot, count)
                if min(xs) - 1e-9 <= x <= max(xs) + 1e-9:
                    active[(index, spot)] = True
            for x, net, contacted in column.diffusion:
                spot = column_index(x)
                if not contacted or (index, spot) in blocked:
                    continue
                blocked[(index, spot)] = net
                ports.append(Port(index, spot, net, "diffusion", rows[0], rows[-1]))
            for x in column.gates:
                spot = column_index(x)
                side = placer.gate_reach(column.l)
                reach = tuple(c for c in range(spot - side, spot + side + 1) if c != spot)
                ports.append(Port(index, spot, column.gate_net, "gate", bottom, top, column.l, entry["thick"],
                                  reach=reach))
                half = column.l / 2
                poly.append(((x - half, bottom - RULES["Gat.c"], x + half, top + RULES["Gat.c"]),
                             column.gate_net, entry["thick"]))
        edges[index] = (min(lowest), max(highest))
    return used, ports, blocked, active, edges, poly


def column_index(x):
    return int(round((x - template.COLUMN_OFFSET) / template.COLUMN_PITCH))


def candidates(port, channels):
    """Channels that a port can meet: the one below its band and the one above."""
    found = []
    for channel in (port.band, port.band + 1):
        rail = channel == 0 or channel == channels - 1
        if rail and (port.kind != "diffusion" or rail_channel(port.net, channels) != channel):
            continue
        found.append(channel)
    return found


def choose_range(net, members, channels):
    """The fewest neighbouring channels that meet every port of a net."""
    options = [candidates(port, channels) for port in members]
    for port, found in zip(members, options):
        if not found:
            raise RoutingError(f"net {net}: the {port.kind} in column {port.column} meets no channel")
    rail = rail_channel(net, channels)
    best = None
    for low in range(channels):
        for high in range(low, channels):
            if rail is not None and not low <= rail <= high:
                continue
            if all(any(low <= c <= high for c in found) for found in options):
                inner = sum(1 for c in (low, high) if c in (0, channels - 1))
                key = (high - low, inner, -(low + high))
                if best is None or key < best[0]:
                    best = (key, low, high)
    if best is None:
        raise RoutingError(f"net {net}: no run of channels meets all its terminals")
    return best[1], best[2]


def subnets(route):
    """Ports grouped into the nets that the router joins. Each port of a rail
    net is joined to its rail on its own, so VSS and VDD never need a trunk
    along the row."""
    groups = {}
    for port in route.ports:
        if port.net in RAILS:
            groups[f"{port.net}#{port.band}.{port.column}"] = [port]
        else:
            groups.setdefault(port.net, []).append(port)
    return groups


def crowding(route, channel, named):
    """The named nets, and every net whose trunk shares a column with one of them."""
    nets = subnets(route)
    spans = {}
    for net in route.trunks.get(channel, ()):
        columns = [p.column for p in nets.get(net, []) if p.channel == channel]
        columns += [l.column for l in route.links if l.net == net and channel in (l.band, l.band + 1)]
        if columns:
            spans[net] = (min(columns), max(columns))
    found = set(named)
    for net in named:
        if net not in spans:
            continue
        low, high = spans[net]
        found.update(other for other, (a, b) in spans.items() if a <= high and low <= b and real(other) not in RAILS)
    return found


def real(net):
    return net.split("#")[0].split("@")[0]


def owner(net):
    """The routed net of a segment, without the column of a contact segment."""
    return net.split("@")[0]


def plan(route, history=None, pressure=1, shuffle=None):
    """Channel of every port, and the links that carry a net across bands.

    A rail net's ports are joined to the rail one by one. Every other net takes
    trunks in one or more channels, chosen by cost: a port that faces none of
    them rises to the nearest in its own column (in poly for a gate where the
    bands on the way have no diffusion there, else in metal), and neighbouring
    trunk channels are joined by one straight link.
    """
    nets = subnets(route)
    planner = Planner(route, history or {}, pressure)

    for net in sorted(net for net in nets if real(net) in RAILS):
        members = nets[net]
        low, high = choose_range(real(net), members, route.channels)
        for port in members:
            port.channel = [c for c in candidates(port, route.channels) if low <= c <= high][0]
            planner.register(port.channel, port.column, net, side_of(port), port.kind)
        for band in range(low, high):
            column = rail_link_column(route, net, band, members, planner)
            planner.add_link(Link(net, band, column))
            for channel in (band, band + 1):
                if channel in planner.density:
                    reach = [p.column for p in members if p.channel == channel] + [column]
                    if min(reach) != max(reach):
                        route.trunks.setdefault(channel, set()).add(net)
                        for spot in range(min(reach), max(reach) + 1):
                            planner.density[channel][spot] += 1

    for port in route.ports:
        if port.net == GATED_GROUND:
            port.channel = 1
            planner.register(1, port.column, GATED_GROUND, "bottom", "diffusion")

    others = [net for net in nets if real(net) not in RAILS and net != GATED_GROUND]
    others.sort(key=lambda net: (-len(nets[net]), -spread(nets[net]), net))
    if shuffle is not None:
        Random(shuffle).shuffle(others)
    inner = list(range(1, route.channels - 1))
    for net in others:
        best = None
        for size in range(1, len(inner) + 1):
            for chosen in combinations(inner, size):
                option = planner.option(net, nets[net], list(chosen))
                if option is not None and (best is None or option.cost < best.cost):
                    best = option
        if best is None:
            raise RoutingError(f"net {net}: no choice of channels reaches all its terminals")
        planner.accept(best, nets[net])
    route.links = planner.links
    route.overflow = planner.overflow()
    route.capacity = planner.capacity
    return nets


def side_of(port):
    return "top" if port.band >= port.channel else "bottom"


@dataclass
class Option:
    net: str
    cost: float
    channels: list          # channel of each port
    links: list
    spans: dict             # channel -> (first, last) column of its trunk
    contacts: list          # (channel, column) of each gate contacted on a segment of its own
    columns: list           # column of each port, where a long gate rises away from its middle


class Planner:
    """Columns taken in each band, and terminals and trunk density in each channel."""

    def __init__(self, route, history, pressure):
        self.route = route
        self.history = history
        self.pressure = pressure
        self.taken, self.links = {}, []
        self.present = {}       # (channel, column) -> [(net, side, kind)]
        count = len(route.column_x)
        self.capacity, self.density = {}, {}
        for channel in range(1, route.channels - 1):
            own = len(own_tracks(route, channel))
            inside = route.band_tracks.get(channel, {}).values()
            self.capacity[channel] = [own + sum(column in columns for columns in inside) for column in range(count)]
            self.density[channel] = [0] * count

    def register(self, channel, column, net, side, kind):
        self.present.setdefault((channel, column), []).append((net, side, kind))

    def add_link(self, link):
        self.taken[(link.band, link.column)] = link.net
        self.links.append(link)
        kind = "poly" if link.kind == "poly" else "link"
        self.register(link.band, link.column, link.net, "top", kind)
        self.register(link.band + 1, link.column, link.net, "bottom", kind)

    def accept(self, option, members):
        for port, channel, column in zip(members, option.channels, option.columns):
            port.channel = channel
            port.column = column
        for link in option.links:
            self.add_link(link)
        for port in members:
            self.register(port.channel, port.column, option.net, side_of(port), port.kind)
        for channel, (first, last) in option.spans.items():
            self.route.trunks.setdefault(channel, set()).add(option.net)
            for column in range(first, last + 1):
                self.density[channel][column] += 1
        for channel, column in option.contacts:
            self.density[channel][column] += 1
            self.route.contacts.append((channel, column, option.net))

    def cell_cost(self, channel, column):
        """Cost of one more trunk over a column: its share of the channel's
        tracks, raised where earlier attempts overflowed, and a charge that
        grows with each attempt for going over the channel's tracks now."""
        used = self.density[channel][column] + 1
        capacity = self.capacity[channel][column]
        cost = (1 + self.history.get((channel, column), 0)) * used / capacity
        if used > capacity:
            cost += self.pressure * (used - capacity) * OVERFLOW_COST
        return cost

    def overflow(self):
        return [(channel, column) for channel, row in self.density.items()
                for column, used in enumerate(row) if used > self.capacity[channel][column]]

    def free_band(self, band, column, net):
        owner = self.taken.get((band, column))
        return owner is None or owner == net

    def option(self, net, members, chosen):
        route = self.route
        cost, channels, links, terminals, contacts = 0.0, [], [], [], []
        columns = {channel: [] for channel in chosen}
        moved = {}

        def rise(column, crossed, kind):
            nonlocal cost
            for band in crossed:
                if not self.free_band(band, column, net):
                    return False
                if any(l.band == band and l.column == column for l in links):
                    continue
                blocked = route.blocked.get((band, column))
                if kind != "poly":
                    cost += 1 if blocked in (None, net) else METAL2_COST
                links.append(Link(net, band, column, kind))
            return True

        for port in members:
            near = [c for c in (port.band, port.band + 1) if c in chosen]
            if near:
                channel = min(near, key=lambda c: self.density[c][port.column])
                channels.append(channel)
                columns[channel].append(port.column)
                continue
            target = min(chosen, key=lambda c: abs(c - (port.band + 0.5)))
            if target > port.band:
                crossed, adjacent = list(range(port.band + 1, target)), port.band + 1
            else:
                crossed, adjacent = list(range(target, port.band)), port.band
            passed = [c for c in range(min(adjacent, target), max(adjacent, target) + 1) if c != target]
            column = self.riser_column(net, port, crossed, passed, links)
            if column is None:
                return None
            moved[id(port)] = column
            poly = port.kind == "gate" and all(not route.active.get((band, column))
                                               or route.gates.get((band, column)) == net for band in crossed)
            rise(column, crossed, "poly" if poly else "metal")
            if poly:
                channels.append(target)
            else:
                channels.append(adjacent)
                if port.kind == "gate":
                    contacts.append((adjacent, column))
                    cost += 1 + self.cell_cost(adjacent, column)
            columns[target].append(column)

        # one straight link between each pair of neighbouring trunk channels,
        # each of which must hold some terminal of its own
        if any(not columns[channel] for channel in chosen):
            return None
        for lower, upper in zip(chosen, chosen[1:]):
            column = self.link_column(net, lower, upper, columns, links)
            if column is None:
                return None
            rise(column, list(range(lower, upper)), "metal")
            columns[lower].append(column)
            columns[upper].append(column)

        spans = {}
        for channel in chosen:
            if not columns[channel]:
                return None
            first, last = min(columns[channel]), max(columns[channel])
            spans[channel] = (first, last)
            for column in range(first, last + 1):
                cost += self.cell_cost(channel, column)
            cost += 0.25 * (last - first)
        cost += 3 * (len(chosen) - 1)

        # terminals that the net would add, and what they meet
        trial = [(p, c) for p, c in zip(members, channels)]
        for port, channel in trial:
            terminals.append((channel, moved.get(id(port), port.column), "top" if port.band >= channel else "bottom",
                              port.kind))
        for link in links:
            kind = "poly" if link.kind == "poly" else "link"
            terminals.append((link.band, link.column, "top", kind))
            terminals.append((link.band + 1, link.column, "bottom", kind))
        conflict = self.conflicts(net, terminals, spans)
        if conflict is None:
            return None
        cost += conflict
        return Option(net, cost, channels, links, spans, contacts, [moved.get(id(p), p.column) for p in members])

    def riser_column(self, net, port, crossed, passed, links):
        """The column where a port rises through bands to a trunk elsewhere: its
        own, or for a long gate any column under it, where no other net's riser
        or terminal stands in the way."""
        route = self.route
        best = None
        for column in (port.column,) + port.reach:
            if not all(self.free_band(band, column, net) for band in crossed):
                continue
            if any(entry[0] != net for channel in passed for entry in self.present.get((channel, column), [])):
                continue
            cost = sum(0 if route.blocked.get((band, column)) in (None, net) else METAL2_COST for band in crossed)
            cost += abs(column - port.column) * 0.1
            if best is None or cost < best[0]:
                best = (cost, column)
        return None if best is None else best[1]

    def link_column(self, net, lower, upper, columns, links):
        route = self.route
        near = columns[lower] + columns[upper]
        first, last = min(near), max(near)
        best = None
        for column in range(len(route.column_x)):
            crossed = range(lower, upper)
            if not all(self.free_band(band, column, net) for band in crossed):
                continue
            if any(l.band in crossed and l.column == column for l in links):
                continue
            cost = max(0, first - column) + max(0, column - last)
            for band in crossed:
                if route.blocked.get((band, column)) not in (None, net):
                    cost += METAL2_COST
            for channel in (lower, upper):
                own = columns[channel]
                if own:
                    outside = range(min(column, min(own)), max(column, max(own)) + 1)
                    cost += sum(self.cell_cost(channel, c) for c in outside if not min(own) <= c <= max(own))
            for channel in range(lower, upper + 1):
                cost += CROWDED_COST * len([e for e in self.present.get((channel, column), []) if e[0] != net])
            key = (cost, column)
            if best is None or key < best[0]:
                best = (key, column)
        return None if best is None else best[1]

    def conflicts(self, net, terminals, spans):
        """Extra cost of the terminals among those already placed, or None when
        they cannot share the channels with them."""
        cost = 0.0
        mine = {}
        for channel, column, side, kind in terminals:
            mine.setdefault(channel, {}).setdefault(column, []).append((side, kind))
        for channel, by_column in mine.items():
            passing = channel not in spans
            for column, entries in by_column.items():
                others = [e for e in self.present.get((channel, column), []) if e[0] != net]
                if not others:
                    continue
                if passing:
                    return None
                sides = {side for side, _ in entries}
                for _, side, kind in others:
                    if side in sides and kind != "link" and all(k != "link" for s, k in entries if s == side):
                        return None
                    cost += CROWDED_COST
            # a net that crosses another twice in opposite orders forms a cycle
            if passing:
                continue
            for other in self.nets_in(channel, net):
                above, below = False, False
                for column, entries in by_column.items():
                    theirs = [e for e in self.present.get((channel, column), []) if e[0] == other]
                    for side, _ in entries:
                        for _, their_side, _ in theirs:
                            if side == "top" and their_side == "bottom":
                                above = True
                            if side == "bottom" and their_side == "top":
                                below = True
                if above and below:
                    cost += CYCLE_COST
        return cost

    def nets_in(self, channel, net):
        found = set()
        for (place, _), entries in self.present.items():
            if place == channel:
                found.update(e[0] for e in entries if e[0] != net)
        return found


def spread(members):
    columns = [p.column for p in members]
    return max(columns) - min(columns)


def rail_link_column(route, net, band, members, planner):
    """The column where a port of a rail net crosses the band between it and
    its rail: one with no other net's contact, near the port, over few trunks."""
    low, high = min(p.column for p in members), max(p.column for p in members)
    best = None
    for column in range(len(route.column_x)):
        if (band, column) in planner.taken or route.blocked.get((band, column)) not in (None, real(net)):
            continue
        cost = max(0, low - column) + max(0, column - high)
        if route.blocked.get((band, column)) is None and route.active.get((band, column)):
            cost += CROWDED_COST
        for channel in (band, band + 1):
            if channel in planner.density:
                for spot in range(min(low, column), max(high, column) + 1):
                    if not low <= spot <= high:
                        cost += planner.cell_cost(channel, spot)
        for other in route.ports:
            if other.column == column and other.channel in (band, band + 1) and real(other.net) != real(net):
                cost += CROWDED_COST
        key = (cost, abs(column - (low + high) / 2), column)
        if best is None or key < best[0]:
            best = (key, column)
    if best is None:
        raise RoutingError(f"channel {route.channel_name(band)}: net {real(net)} finds no column to cross "
                           f"band {route.used[band]}", route.channel_name(band), (real(net),))
    return best[1]


def terminals_of(route, nets):
    """Terminals of each channel: ports that face it, and links that enter it."""
    found = {channel: [] for channel in range(route.channels)}
    for net, members in nets.items():
        for port in members:
            side = "top" if port.band >= port.channel else "bottom"
            found[port.channel].append(Terminal(port.column, side, net, port.kind))
    for link in route.links:
        kind = "poly" if link.kind == "poly" else "link"
        found[link.band].append(Terminal(link.column, "top", link.net, kind))
        found[link.band + 1].append(Terminal(link.column, "bottom", link.net, kind))
    return found


def channel_bounds(route, channel):
    """Lowest and highest trunk centre in a channel between two bands."""
    below, above = channel - 1, channel
    clearance = RULES["M1.b"] + HALF_TRUNK
    gate_reach = RULES["Cnt.e"] + CONTACT / 2
    low = [route.edges[below][1] + gate_reach]
    high = [route.edges[above][0] - gate_reach]
    for port in route.ports:
        if port.kind != "diffusion":
            continue
        if port.band == below:
            low.append(port.above + VIA_REACH + clearance)
        elif port.band == above:
            high.append(port.below - VIA_REACH - clearance)
    return max(low), min(high)


def channel_tracks(route, channel, fixed):
    low, high = channel_bounds(route, channel)
    tracks = template.trunk_tracks(low, high)
    if fixed:
        y0, y1 = template.VGND_TRACK
        reach = RULES["M1.b"] + HALF_TRUNK
        tracks = [y for y in tracks if y >= y1 + reach - 1e-9 or y <= y0 - reach + 1e-9]
        under = template.trunk_tracks(low, y0 - reach)
        tracks = sorted(set(tracks) | set(under), reverse=True)
    return tracks


def band_heights(route, channel):
    """Heights on the channel's own pitch inside the bands beside it. Each band
    lends its heights to the channel on its inner side, the side away from the
    nearer rail. They stop a pitch short of the next channel's own tracks and
    keep M1.b from the rails."""
    own = own_tracks(route, channel)
    if not own:
        return []
    middle = template.HEIGHT / 2
    rail = template.RAIL_WIDTH / 2 + RULES["M1.b"] + HALF_TRUNK
    heights = []

    # up into the band above
    if channel < len(route.used) and sum(route.edges[channel]) / 2 >= middle:
        beyond = own_tracks(route, channel + 1) if channel + 1 < route.channels - 1 else []
        limit = beyond[-1] - template.TRUNK_PITCH if beyond else template.HEIGHT - rail
        y = snap(own[0] + template.TRUNK_PITCH)
        while y <= limit + 1e-9:
            heights.append(y)
            y = snap(y + template.TRUNK_PITCH)

    # down into the band below
    if sum(route.edges[channel - 1]) / 2 < middle:
        beyond = own_tracks(route, channel - 1) if channel > 1 else []
        limit = beyond[0] + template.TRUNK_PITCH if beyond else rail
        y = snap(own[-1] - template.TRUNK_PITCH)
        while y >= limit - 1e-9:
            heights.append(y)
            y = snap(y - template.TRUNK_PITCH)
    return heights


def own_tracks(route, channel):
    return channel_tracks(route, channel, channel == 1 and fixed_ground(route))


def fixed_ground(route):
    return any(p.net == GATED_GROUND for p in route.ports)


def open_band_tracks(route):
    """The band heights of every channel, each with the columns over which a
    trunk at that height keeps M1.b from the Metal1 of the bands and rails."""
    found = {}
    reach = HALF_TRUNK + RULES["M1.b"]
    half = template.COLUMN_PITCH / 2
    for channel in range(1, route.channels - 1):
        for y in band_heights(route, channel):
            near = [box for box in route.metal if box[1] - reach < y < box[3] + reach]
            columns = set()
            for column, x in enumerate(route.column_x):
                box = (x - half, y - HALF_TRUNK, x + half, y + HALF_TRUNK)
                if all(rect_gap(box, other) >= RULES["M1.b"] - 1e-9 for other in near):
                    columns.add(column)
            if columns:
                found.setdefault(channel, {})[y] = frozenset(columns)
    return found


def rail_metal(route):
    """Metal1 that joins ports and links to the rails, known once the nets are planned."""
    last = route.channels - 1
    boxes = []
    for port in route.ports:
        if port.kind == "diffusion" and port.channel in (0, last):
            x = route.column_x[port.column]
            if port.channel == 0:
                boxes.append((x - STRIP / 2, 0.0, x + STRIP / 2, port.below))
            else:
                boxes.append((x - STRIP / 2, port.above, x + STRIP / 2, template.HEIGHT))
    for link in route.links:
        x = route.column_x[link.column]
        if link.band == 0:
            boxes.append((x - STRIP / 2, 0.0, x + STRIP / 2, RAIL_PAD + VIA_REACH))
        if link.band + 1 == last:
            boxes.append((x - STRIP / 2, template.HEIGHT - RAIL_PAD - VIA_REACH, x + STRIP / 2, template.HEIGHT))
    return boxes


def band_fits(route, tracks, heights, metal, fits):
    """fits, and where the track lies inside a band, a test that the trunk
    keeps M1.b from the Metal1 there, each gate contact Cnt.e from every
    diffusion and each poly pad Gat.d."""
    reach = HALF_TRUNK + RULES["M1.b"]
    near = {y: [box for box in metal if box[1] - reach < y < box[3] + reach] for y in heights}

    def within(segment, track):
        if not fits(segment, track):
            return False
        y = tracks[track]
        if y not in heights:
            return True
        x0, x1 = router.trunk_extent(segment, route.column_x)
        box = (x0, y - HALF_TRUNK, x1, y + HALF_TRUNK)
        if any(rect_gap(box, other) < RULES["M1.b"] - 1e-9 for other in near[y]):
            return False
        for column in segment.gates:
            x = route.column_x[column]
            pad = (x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
            cut = (x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            for active in route.diffusion:
                if rect_gap(pad, active) < RULES["Gat.d"] - 1e-9 or rect_gap(cut, active) < RULES["Cnt.e"] - 1e-9:
                    return False
        return True
    return within


def gate_fits(route, channel, tracks):
    """A test of whether a gate contact of a segment may sit on a track: its
    poly pad keeps Gat.b from every other net's gate and end caps."""
    def fits(segment, track):
        y = tracks[track]
        for column in segment.gates:
            x = route.column_x[column]
            pad = (x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
            for box, net, _ in route.poly:
                if net != real(segment.net) and rect_gap(pad, box) < RULES["Gat.b"] - 1e-9:
                    return False
        return True
    return fits


def assign_tracks(route, found, separation):
    metal = route.metal + rail_metal(route) if route.band_tracks else []
    for channel in range(1, route.channels - 1):
        terminals = found[channel]
        fixed = channel == 1 and any(real(t.net) == GATED_GROUND for t in terminals)
        tracks = channel_tracks(route, channel, fixed)
        heights = route.band_tracks.get(channel, {})
        if heights:
            tracks = sorted(set(tracks) | set(heights), reverse=True)
        fits = gate_fits(route, channel, tracks)
        if heights:
            fits = band_fits(route, tracks, heights, metal, fits)
        # a net without a trunk here passes straight through, but a gate of
        # it is contacted on a short segment of its own
        trunks = route.trunks.get(channel, set())
        routed = []
        for t in terminals:
            if real(t.net) == GATED_GROUND:
                continue
            if t.net in trunks:
                routed.append(t)
            elif t.kind == "gate":
                routed.append(Terminal(t.column, t.side, f"{t.net}@{t.column}", t.kind))
        route.tracks[channel] = tracks
        try:
            route.segments[channel] = router.assign(route.channel_name(channel), routed, route.column_x,
                                                    len(tracks), separation, fits, route.pins)
        except RoutingError as error:
            # a gate contacted off its net's trunk is named by its column
            raise RoutingError(str(error).replace("@", " at column "), error.channel, error.nets) from error


class Drawing:
    """Metal1, Metal2 and poly of the routing, with the checks that choose a layer."""

    def __init__(self, route, shapes):
        self.route = route
        self.shapes = shapes
        self.metal1 = [(box, net) for box, net in shapes.on("Metal1") if net is not None]
        self.metal2 = [(box, net) for box, net in shapes.on("Metal2") if net is not None]

    def add_metal1(self, box, net):
        box = self.shapes.add("Metal1", *box, net)
        self.metal1.append((box, net))

    def add_metal2(self, box, net, where):
        for other, owner in self.metal2:
            if owner != net and rect_gap(box, other) < RULES["Mn.b"] - 1e-9:
                raise RoutingError(f"channel {where}: net {net} has no free Metal2 in column "
                                   f"{column_index((box[0] + box[2]) / 2)} (taken by {owner})", where, (net, owner))
        box = self.shapes.add("Metal2", *box, net)
        self.metal2.append((box, net))

    def clear(self, box, net):
        return all(owner == net or rect_gap(box, other) >= RULES["M1.b"] - 1e-9 for other, owner in self.metal1)

    def via(self, x, y, net, horizontal):
        half = RULES["V1.a"] / 2
        self.shapes.add("Via1", x - half, y - half, x + half, y + half, net)
        side, end = half + RULES["V1.c"], half + RULES["V1.c1"]
        if horizontal:
            self.add_metal1((x - end, y - side, x + end, y + side), net)
        else:
            self.add_metal1((x - side, y - end, x + side, y + end), net)

    def run(self, x, stations, spans, net, where):
        """A vertical through the stations of one net in one column. Between two
        stations it is Metal1 where it meets no other net's Metal1, else Metal2
        with a Via1 on each station."""
        levels = sorted(stations)
        pieces = []
        for lower, upper in zip(levels, levels[1:]):
            if not any(a - 1e-9 <= lower and upper <= b + 1e-9 for a, b in spans):
                continue
            box = (x - STRIP / 2, lower, x + STRIP / 2, upper)
            pieces.append((lower, upper, self.clear(box, net)))
        # a short Metal1 piece between two Metal2 pieces would leave a Metal2
        # gap under Mn.b, so it goes to Metal2 too
        for index in range(1, len(pieces) - 1):
            lower, upper, clear = pieces[index]
            if clear and not pieces[index - 1][2] and not pieces[index + 1][2] and \
                    upper - lower - 2 * M2_END < RULES["Mn.b"] - 1e-9:
                pieces[index] = (lower, upper, False)
        for lower, upper, clear in pieces:
            if clear:
                self.add_metal1((x - STRIP / 2, lower, x + STRIP / 2, upper), net)
        boxes = []
        for lower, upper in merge([(lower, upper) for lower, upper, clear in pieces if not clear]):
            # Two stations closer than Via1's pitch share one via, and the
            # second is joined to the first in Metal1 where that is clear.
            placed = []
            for y in levels:
                if not lower - 1e-9 <= y <= upper + 1e-9:
                    continue
                if placed and y - placed[-1] < RULES["V1.a"] + RULES["V1.b"] - 1e-9:
                    joint = (x - STRIP / 2, placed[-1], x + STRIP / 2, y)
                    if not self.clear(joint, net):
                        raise RoutingError(f"channel {where}: net {net} has stations too close for two vias "
                                           f"in column {column_index(x)}", where, (net,))
                    self.add_metal1(joint, net)
                    continue
                self.via(x, y, net, stations[y] == "trunk")
                placed.append(y)
            bottom, top = lower - M2_END, upper + M2_END
            if top - bottom < M2_LEAST_LENGTH:
                grow = (M2_LEAST_LENGTH - (top - bottom)) / 2
                bottom, top = bottom - grow, top + grow
            if boxes and bottom - boxes[-1][1] < RULES["Mn.b"] - 1e-9:
                boxes[-1] = (boxes[-1][0], max(top, boxes[-1][1]))
            else:
                boxes.append((bottom, top))
        for bottom, top in boxes:
            self.add_metal2((x - M2_HALF, snap(bottom), x + M2_HALF, snap(top)), net, where)


def merge(pieces):
    merged = []
    for lower, upper in sorted(pieces):
        if merged and abs(merged[-1][1] - lower) < 1e-9:
            merged[-1] = (merged[-1][0], upper)
        else:
            merged.append((lower, upper))
    return merged


def draw_routing(route, nets, found, shapes):
    drawing = Drawing(route, shapes)
    column_x = route.column_x
    last = route.channels - 1

    # trunks
    anchors = {}
    for channel, segments in route.segments.items():
        tracks = route.tracks[channel]
        for segment in segments:
            x0, x1 = router.trunk_extent(segment, column_x)
            y = tracks[segment.track]
            drawing.add_metal1((x0, y - HALF_TRUNK, x1, y + HALF_TRUNK), real(segment.net))
            for column in range(segment.left, segment.right + 1):
                anchors.setdefault((channel, owner(segment.net), column), set()).add(y)

    # the gated ground's track spans the columns of its own sources
    vgnd = [p for p in route.ports if p.net == GATED_GROUND]
    if vgnd:
        if any(p.band != 0 or p.kind != "diffusion" or route.used[0] != "thin_n" for p in vgnd):
            raise ValueError(f"{route.cell}: {GATED_GROUND} reaches only thin N sources in the lowest band")
        y0, y1 = template.VGND_TRACK
        x0 = column_x[min(p.column for p in vgnd)] - POLY_PAD / 2
        x1 = column_x[max(p.column for p in vgnd)] + POLY_PAD / 2
        drawing.add_metal1((x0, y0, x1, y1), GATED_GROUND)
        for port in vgnd:
            anchors.setdefault((1, GATED_GROUND, port.column), set()).add(snap((y0 + y1) / 2))

    # straps from the rails to the diffusion that faces them, and stubs for links
    rail_y = {0: RAIL_PAD, last: snap(template.HEIGHT - RAIL_PAD)}
    for port in route.ports:
        if port.kind == "diffusion" and port.channel in (0, last):
            x = column_x[port.column]
            if port.channel == 0:
                drawing.add_metal1((x - STRIP / 2, 0.0, x + STRIP / 2, port.below), port.net)
            else:
                drawing.add_metal1((x - STRIP / 2, port.above, x + STRIP / 2, template.HEIGHT), port.net)
    for link in route.links:
        x = column_x[link.column]
        if link.band == 0:
            drawing.add_metal1((x - STRIP / 2, 0.0, x + STRIP / 2, RAIL_PAD + VIA_REACH), real(link.net))
        if link.band + 1 == last:
            drawing.add_metal1((x - STRIP / 2, rail_y[last] - VIA_REACH, x + STRIP / 2, template.HEIGHT),
                               real(link.net))

    # gates reach their trunks in poly, contacted on each track
    gates = {}
    for net, members in nets.items():
        for port in members:
            if port.kind == "gate":
                gates.setdefault((port.channel, net, port.column), []).append(port)
    for (channel, net, column), members in sorted(gates.items()):
        x = column_x[column]
        own = sorted(anchors.get((channel, net, column), ()))
        if not own:
            raise RoutingError(f"channel {route.channel_name(channel)}: gate of net {real(net)} in column "
                               f"{column} has no trunk")
        ends = [port.above + RULES["Gat.c"] if port.band < channel else port.below - RULES["Gat.c"]
                for port in members]
        low = min(ends + [own[0] - POLY_PAD / 2])
        high = max(ends + [own[-1] + POLY_PAD / 2])
        shapes.add("GatPoly", x - ROUTE_POLY / 2, low, x + ROUTE_POLY / 2, high, real(net))

        # pads on neighbouring tracks merge, so no notch under Gat.b is left between them
        for lower, upper in zip(own, own[1:]):
            if upper - lower - POLY_PAD < RULES["Gat.b"] - 1e-9:
                shapes.add("GatPoly", x - POLY_PAD / 2, lower, x + POLY_PAD / 2, upper, real(net))
        for y in own:
            poly_contact(shapes, x, y, real(net))

            # a pad close below or above a gate wider than the neck would leave
            # a poly notch under Gat.b, so the pad grows to meet the end cap
            for box, owner_net, _ in route.poly:
                if owner_net != real(net) or box[2] - box[0] <= ROUTE_POLY + 1e-9 or not box[0] < x < box[2]:
                    continue
                end = box[1] if box[1] > y else box[3]
                gap = end - (y + POLY_PAD / 2) if end > y else (y - POLY_PAD / 2) - end
                if 1e-9 < gap < RULES["Gat.b"] - 1e-9:
                    shapes.add("GatPoly", x - POLY_PAD / 2, min(end, y), x + POLY_PAD / 2, max(end, y), real(net))

    # verticals, column by column: each channel joins what a net has there to
    # its trunk, or straight across where the net takes no trunk
    def far_end(net, column, channel, side):
        other = channel - 1 if side == "bottom" else channel + 1
        if other in rail_y:
            return rail_y[other]
        own = anchors.get((other, net, column))
        if not own:
            # the net passes the next channel too, which reaches across the band from its side
            band = channel - 1 if side == "bottom" else channel
            return route.edges[band][0] if side == "bottom" else route.edges[band][1]
        return min(own) if side == "top" else max(own)

    columns = {}
    for channel in range(route.channels):
        groups = {}
        for terminal in found[channel]:
            if terminal.kind not in ("gate", "poly"):
                groups.setdefault((terminal.net, terminal.column), []).append(terminal)
        for (net, column), members in sorted(groups.items()):
            if channel in rail_y and all(t.kind != "link" for t in members):
                continue
            entry = columns.setdefault((net, column), {"stations": {}, "spans": [], "channel": channel})
            ys = []
            for terminal in members:
                if terminal.kind == "diffusion":
                    band = channel if terminal.side == "top" else channel - 1
                    port = next(p for p in nets[net] if p.band == band and p.column == column
                                and p.kind == "diffusion")
                    pad = port.below if terminal.side == "top" else port.above
                    entry["stations"][pad] = "pad"
                    ys.append(pad)
                else:
                    ys.append(far_end(net, column, channel, terminal.side))
            if channel in rail_y:
                entry["stations"][rail_y[channel]] = "pad"
                ys.append(rail_y[channel])
            for y in anchors.get((channel, net, column), ()):
                entry["stations"][y] = "trunk"
                ys.append(y)
            entry["spans"].append((min(ys), max(ys)))

    for (net, column), entry in sorted(columns.items()):
        drawing.run(column_x[column], entry["stations"], merge_spans(entry["spans"]), real(net),
                    route.channel_name(entry["channel"]))
    return drawing


def merge_spans(spans):
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1] + 1e-9:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def route_cell(schematic, bands, count, shapes, band_tracks=False, ties=()):
    """Draw the bands of a cell and route every net between them.

    When a channel cannot take its nets, the planner runs again with a higher
    cost on the columns where it failed, a fixed number of times. With
    band_tracks, trunks may also lie inside the bands where their Metal1
    leaves room. ties are the first columns of the ties already drawn in
    shapes.
    """
    column_x = [template.contact_x(i, count, ties) for i in range(count)]
    used, ports, blocked, active, edges, poly = draw_bands(schematic, bands, count, shapes, ties)
    for port in ports:
        if port.kind == "gate" and port.net in RAILS:
            raise ValueError(f"{schematic.name}: a gate on {port.net} needs a tie cell, not a rail")
    gates = {(p.band, c): p.net for p in ports if p.kind == "gate" for c in (p.column,) + p.reach}
    pins = tuple(p for p in schematic.ports if p not in RAILS and p != GATED_GROUND)
    opened = {}
    if band_tracks:
        metal = [box for box, _ in shapes.on("Metal1")]
        diffusion = [box for box, _ in shapes.on("Activ")]
        probe = Route(schematic.name, used, column_x, ports, blocked, active, edges, poly, metal=metal,
                      diffusion=diffusion)
        opened = {"band_tracks": open_band_tracks(probe), "metal": metal, "diffusion": diffusion}
    history = {}
    last_error = None
    for attempt in range(ATTEMPTS):
        route = Route(schematic.name, used, column_x, [replace(p) for p in ports], blocked, active, edges, poly,
                      gates, pins, **opened)
        # a run that keeps meeting the same overflow plans its nets in another
        # order, drawn from a fixed seed
        try:
            nets = plan(route, history, 1 + attempt % RESTART, attempt // RESTART or None)
        except RoutingError as error:
            last_error = error
            error.route = route
            continue
        if route.overflow:
            for cell in route.overflow:
                history[cell] = history.get(cell, 0) + 1
            channel, column = route.overflow[0]
            crossing = {real(net) for net in route.trunks.get(channel, ())
                        if column in trunk_columns(route, nets, channel, net)}
            crossing = sorted(crossing | {real(net) for c, spot, net in route.contacts if (c, spot) == (channel, column)})
            last_error = RoutingError(f"channel {route.channel_name(channel)}: nets {', '.join(crossing)} need "
                                      f"more than the {router.tracks(route.capacity[channel][column])} of the "
                                      f"channel in column {column}", route.channel_name(channel), crossing)
            last_error.route = route
            continue
        found = terminals_of(route, nets)
        for separation in (1, 2):
            trial = Shapes(list(shapes.rects), list(shapes.texts))
            route.segments, route.tracks = {}, {}
            try:
                assign_tracks(route, found, separation)
                draw_routing(route, nets, found, trial)
                router.check_spacing(schematic.name, trial)
            except RoutingError as error:
                last_error = error
                error.route = route
                continue
            return trial, route
        names = {route.channel_name(c): c for c in range(route.channels)}
        channel = names.get(last_error.channel)
        if channel is None:
            continue
        for net in crowding(route, channel, {owner(net) for net in last_error.nets}):
            for column in trunk_columns(route, nets, channel, net):
                history[(channel, column)] = history.get((channel, column), 0) + 1
    raise last_error


def trunk_columns(route, nets, channel, net):
    columns = [p.column for p in nets.get(net, []) if p.channel == channel]
    columns += [l.column for l in route.links if l.net == net and channel in (l.band, l.band + 1)]
    return range(min(columns), max(columns) + 1) if columns else range(0)
