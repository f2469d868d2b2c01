from knot.layout.tech import RULES, snap

SITE_NAME = "KnotSite"
SITE_WIDTH = 0.48
TRACK_PITCH = 0.42
RAIL_WIDTH = 0.44

# column grid, shared with the Metal2 tracks of the block
COLUMN_PITCH = SITE_WIDTH
COLUMN_OFFSET = 0.24

# A contact in the first or last column of the cell, or beside a tie, moves
# this far inward, so that its diffusion keeps half of Act.b from that edge.
EDGE_SHIFT = 0.015

# A tie inside a logic cell is knot_tap_1 drawn in place, three sites wide.
TIE_SITES = 3

# VGND pin in channel A, kept clear of the side edges
VGND_TRACK = (1.63, 1.93)
VGND_EDGE_CLEARANCE = 0.09

# the block places a knot_tap_1 at most this far from the last in each row
TAP_DISTANCE = 30.0

# Rows of the least height, 18 tracks, as the plan drew them. Each track above
# 18 goes to a channel in the order of GROWTH.
BASE_TRACKS = 18
GROWTH = ("A", "A", "B", "middle")

# The footer's widened ThickGateOx keeps half of TGO.e from the cell's bottom
# and side edges, so two footers that abut keep TGO.e between their oxides.
FOOTER_OXIDE_BOTTOM = 0.44
FOOTER_OXIDE_SIDE = 0.76
FOOTER_TIE_X = 0.335

BAND_ORDER = ["thin_n", "thick_n", "thick_p", "thin_p"]


def set_tracks(tracks, growth=GROWTH):
    """Lay the row out for a height of the given number of Metal1 tracks, each
    track above the least height going to the channel that growth names next."""
    global TRACKS, HEIGHT, BANDS, THICK_OXIDE_STRIP, NWELL_BOTTOM, PSD_BOTTOM, CHANNEL_GROWTH
    if tracks < BASE_TRACKS:
        raise ValueError(f"a row needs at least {BASE_TRACKS} tracks")
    grow = {name: 0.0 for name in ("A", "middle", "B")}
    for index in range(tracks - BASE_TRACKS):
        grow[growth[index % len(growth)]] += TRACK_PITCH
    a, middle = grow["A"], grow["middle"]
    TRACKS = tracks
    CHANNEL_GROWTH = grow
    HEIGHT = snap(tracks * TRACK_PITCH)

    # band y values as drawn; "align" is the edge at which narrower devices sit
    # "row" is the first contact row from that edge; in the thin N band it
    # keeps the contact's Metal1 M1.b from the VSS rail
    BANDS = {
        "thin_n": {"bottom": 0.36, "top": 1.10, "align": "bottom", "row": 0.20, "kind": ("sg13_lv_nmos",)},
        "thick_n": {"bottom": snap(2.16 + a), "top": snap(3.06 + a), "align": "bottom", "row": 0.15,
                    "kind": ("sg13_hv_nmos",)},
        "thick_p": {"bottom": snap(4.30 + a + middle), "top": snap(5.10 + a + middle), "align": "top",
                    "row": 0.15, "kind": ("sg13_hv_pmos",)},
        "thin_p": {"bottom": snap(HEIGHT - 1.58), "top": snap(HEIGHT - 0.46), "align": "top", "row": 0.15,
                   "kind": ("sg13_lv_pmos",)},
        # Footer fingers sit at a fixed height under a ThickGateOx widened inside
        # the footer. Rows of 18 tracks put them across the thin N band, channel A
        # and the thick N band, taller rows over the thin N band and channel A only.
        "footer": {"bottom": 0.78, "top": 2.58, "align": "bottom", "kind": ("sg13_hv_nmos",)},
    }

    # full-width strips, at the same heights in every cell of the row
    THICK_OXIDE_STRIP = (1.60, snap(5.44 + a + middle))
    NWELL_BOTTOM = snap(3.68 + a + middle)
    PSD_BOTTOM = NWELL_BOTTOM


# Metal1 trunks are packed at the least pitch from the top of each channel. The
# block routes no Metal1 inside a cell, so the trunks need no grid of their own.
TRUNK_WIDTH = 0.21
TRUNK_PITCH = snap(TRUNK_WIDTH + RULES["M1.b"])

# least height at which knot_rdff_1 and a copy of knot_tmrdff_1 route (Row template, section Row height)
TRACKS_CHOSEN = 21

set_tracks(TRACKS_CHOSEN)


def column_x(index, columns):
    x = COLUMN_OFFSET + COLUMN_PITCH * index
    return snap(x)


def contact_x(index, columns, ties=()):
    """Centre of a contact column, moved inward at the cell's side edges and
    at the edges of the ties that start at the columns in ties."""
    x = column_x(index, columns)
    if index == 0 or index - TIE_SITES in ties:
        x += EDGE_SHIFT
    elif index == columns - 1 or index + 1 in ties:
        x -= EDGE_SHIFT
    return snap(x)


def tie_x(column):
    """Centre of a tie that starts at the given column."""
    return snap((column + TIE_SITES / 2) * SITE_WIDTH)


def trunk_tracks(low, high):
    """Trunk centres from high down to low, both inclusive."""
    tracks = []
    y = snap(high)
    while y >= low - 1e-9:
        tracks.append(y)
        y = snap(y - TRUNK_PITCH)
    return tracks


def check_band_rules():
    """Each spacing of the bands and strips that a layout rule bounds, raising on any below its rule."""
    thin_n, thick_n = BANDS["thin_n"], BANDS["thick_n"]
    thick_p, thin_p = BANDS["thick_p"], BANDS["thin_p"]
    low, high = THICK_OXIDE_STRIP
    checks = [
        ("TGO.d", low - thin_n["top"], RULES["TGO.d"]),
        ("TGO.c", thick_n["bottom"] - low, RULES["TGO.c"]),
        ("NW.d1", NWELL_BOTTOM - thick_n["top"], RULES["NW.d1"]),
        ("NW.c1", thick_p["bottom"] - NWELL_BOTTOM, RULES["NW.c1"]),
        ("pSD.j1", PSD_BOTTOM - thick_n["top"], RULES["pSD.j1"]),
        ("pSD.i1", thick_p["bottom"] - PSD_BOTTOM, RULES["pSD.i1"]),
        ("TGO.c", high - thick_p["top"], RULES["TGO.c"]),
        ("TGO.d", thin_p["bottom"] - high, RULES["TGO.d"]),
        ("NW.c", HEIGHT - thin_p["top"], RULES["NW.c"]),
        ("TGO.d", thin_n["bottom"], RULES["TGO.d"]),
    ]
    failures = [f"{rule}: {value:.3f} < {limit}" for rule, value, limit in checks if value < limit - 1e-9]
    if failures:
        raise ValueError("template breaks " + "; ".join(failures))
    return checks
