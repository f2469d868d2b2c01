bands = {
    "thin_n": ["XN1", "XN4", "XN5",
