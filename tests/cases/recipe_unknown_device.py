bands = {
    "thin_n": ["XN1", "XN4", "XN5", "XN3", "XN2", "XN6", "XN9"],
    "thin_p": ["XP1", "XP4", "XP5", "XP3", "XP2", "XP6"],
}
