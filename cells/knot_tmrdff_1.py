# one copy, 30 columns in every band, repeated at a pitch of 31
# Is lies beside the retention cell rather than under it, so that the router can
# lay band tracks under the retention cell and over Is and the master. The
# retention cell starts one column right of TGs, so that TGs's gate on CLK rises
# in poly through the empty thick N band.
COPY = {
    "thin_n": ["XCLKN", "XFMN2", "XFMN1", "XTGMN", "|", "XIMN", "XTGSN"] + ["|"] * 9 +
              ["XISN2A", "XISN1A", "XISN1B", "XISN2B", "|"],
    "thick_n": ["|"] * 13 + ["XN1", "XTGCN", "XIFBN", "XIFRN", "XN2"] + ["|"] * 7,
    "thick_p": ["|"] * 15 + ["XTGCP", "XIFBP", "XIFRP"] + ["|"] * 9,
    "thin_p": ["XCLKP", "XFMP2", "XFMP1", "XTGMP", "|", "XIMP", "XTGSP", "XKEEP"] + ["|"] * 3 +
              ["XISP2A", "XISP1A", "XISP1B", "XISP2B", "|"],
}

# voter and output inverter
OUTPUT = {
    "thin_n": ["XVN1", "XVN4", "XVN5", "XVN3", "XVN2", "XION2A", "XION1A", "XION1B", "XION2B"],
    "thick_n": [],
    "thick_p": [],
    "thin_p": ["XVP1", "XVP4", "XVP5", "XVP3", "XVP2", "XIOP2A", "XIOP1A", "XIOP1B", "XIOP2B"],
}


def copy_of(band, letter):
    return [item if item == "|" else f"{item}_{letter}" for item in COPY[band]]


# copy A carries the sleep inverters over its Is, where the thick bands are empty
first = {band: copy_of(band, "A") for band in COPY}
first["thick_n"] = first["thick_n"][:-7] + ["|", "XSBN", "XSDN", "|"]
first["thick_p"] = first["thick_p"][:-9] + ["|"] * 3 + ["XSBP", "XSDP", "|"]

# Ties at both ends and between copies B and C keep every diffusion within
# LU.a and LU.b of a tie of the cell's own (review F2).
bands = {band: ["tie"] + first[band] + copy_of(band, "B") + ["tie"] + copy_of(band, "C") + OUTPUT[band] + ["tie"]
         for band in COPY}

band_tracks = True
