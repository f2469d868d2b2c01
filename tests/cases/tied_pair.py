bands = {
    "thin_n": ["tie", "XN1", "|", "|", "|", "tie", "XN2", "tie"],
    "thin_p": ["tie", "XP1", "tie", "|", "|", "|", "XP2", "tie"],
}

band_tracks = True
