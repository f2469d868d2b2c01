bands = {
    "thick_n": ["XN1", "XN2", "|", "XN3", "XN4"],
    "thick_p": ["|"] * 16 + ["XP1", "XP2", "XP3", "XP4"],
}

band_tracks = True
