GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# Values in um and um2, keyed by the rule names of the SG13G2 Layout Rules.
RULES = {
    # section 5.1, NWell
    "NW.a": 0.62,
    "NW.c": 0.31,
    "NW.c1": 0.62,
    "NW.d": 0.31,
    "NW.d1": 0.62,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "NW.f1": 0.62,
    # section 5.5, Activ
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    # section 5.7, ThickGateOx
    "TGO.a": 0.27,
    "TGO.b": 0.27,
    "TGO.c": 0.34,
    "TGO.d": 0.34,
    "TGO.e": 0.86,
    "TGO.f": 0.86,
    # section 5.8, GatPoly
    "Gat.a": 0.13,
    "Gat.a3": 0.45,
    "Gat.a4": 0.40,
    "Gat.b": 0.18,
    "Gat.b1": 0.25,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    # section 5.10, pSD
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.i1": 0.40,
    "pSD.j": 0.30,
    "pSD.j1": 0.40,
    "pSD.k": 0.25,
    "pSD.l": 0.25,
    # section 5.14, Cont
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g1": 0.09,
    "Cnt.g2": 0.09,
    # section 5.16, Metal1
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    # section 5.17, Metal(n)
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    # section 5.19, Via1
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    # section 7.2, latch-up guidelines
    "LU.a": 20.0,
    "LU.b": 20.0,
}

# the four device kinds of the kit, with their least drawn gate length
DEVICES = {
    "sg13_lv_nmos": {"polarity": "n", "thick": False, "min_l": RULES["Gat.a"]},
    "sg13_lv_pmos": {"polarity": "p", "thick": False, "min_l": RULES["Gat.a"]},
    "sg13_hv_nmos": {"polarity": "n", "thick": True, "min_l": RULES["Gat.a3"]},
    "sg13_hv_pmos": {"polarity": "p", "thick": True, "min_l": RULES["Gat.a4"]},
}


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def device(kind):
    """The kit device entry for an instance's model name, or an error."""
    if kind not in DEVICES:
        raise ValueError(f"unknown device kind '{kind}': the kit has {', '.join(sorted(DEVICES))}")
    return DEVICES[kind]
