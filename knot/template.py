from knot.tech import RULES, snap

SITE_NAME = "KnotSite"
SITE_WIDTH = 0.48
HEIGHT = 7.56
TRACKS = 18
TRACK_PITCH = 0.42
RAIL_WIDTH = 0.44

# column grid, shared with the Metal2 tracks of the block
COLUMN_PITCH = SITE_WIDTH
COLUMN_OFFSET = 0.24

# A contact in the first or last column moves this far inward, so that its
# diffusion keeps half of Act.b from the side edge.
EDGE_SHIFT = 0.015

VGND_TRACK = (1.63, 1.93)
VGND_EDGE_CLEARANCE = 0.09

# band y values as drawn; "align" is the edge at which narrower devices sit
BANDS = {
    "thin_n": {"bottom": 0.36, "top": 1.10, "align": "bottom", "kind": ("sg13_lv_nmos",)},
    "thick_n": {"bottom": 2.16, "top": 3.06, "align": "bottom", "kind": ("sg13_hv_nmos",)},
    "thick_p": {"bottom": 4.30, "top": 5.10, "align": "top", "kind": ("sg13_hv_pmos",)},
    "thin_p": {"bottom": 5.98, "top": 7.10, "align": "top", "kind": ("sg13_lv_pmos",)},
    # footer fingers take the thin N band, channel A and the thick N band, under
    # a ThickGateOx widened inside the footer
    "footer": {"bottom": 0.78, "top": 2.58, "align": "bottom", "kind": ("sg13_hv_nmos",)},
}

BAND_ORDER = ["thin_n", "thick_n", "thick_p", "thin_p"]

# full-width strips at fixed heights
THICK_OXIDE_STRIP = (1.60, 5.44)
NWELL_BOTTOM = 3.68

# The footer's widened ThickGateOx keeps half of TGO.e from the rails' edge and
# from its side edges, so footers in any two placed rows never come closer.
FOOTER_OXIDE_BOTTOM = 0.44
FOOTER_OXIDE_SIDE = 0.76
FOOTER_TIE_X = 0.335
PSD_BOTTOM = 3.68

# Metal1 trunks sit on y = 0.21 + 0.42 k, half a track off the block's Metal1 grid
TRUNK_OFFSET = 0.21
TRUNK_WIDTH = 0.21


def column_x(index, columns):
    x = COLUMN_OFFSET + COLUMN_PITCH * index
    return snap(x)


def contact_x(index, columns):
    """Centre of a contact column, moved inward at the cell's side edges."""
    x = column_x(index, columns)
    if index == 0:
        x += EDGE_SHIFT
    elif index == columns - 1:
        x -= EDGE_SHIFT
    return snap(x)


def trunk_tracks(low, high):
    """Trunk centres from low to high, both inclusive."""
    tracks = []
    k = 0
    while True:
        y = snap(TRUNK_OFFSET + TRACK_PITCH * k)
        if y > high + 1e-9:
            break
        if y >= low - 1e-9:
            tracks.append(y)
        k += 1
    return tracks


def check_band_rules():
    """The spacings between the bands that the layout rules require."""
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
