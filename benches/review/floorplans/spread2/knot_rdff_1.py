bands = {
    "thin_n": ["XCLKN", "XFMN2", "XFMN1", "XTGMN", "|", "XIMN", "XTGSN", "|", "|", "|", "|", "|",
               "XISN2A", "XISN1A", "XISN1B", "XISN2B", "|", "|", "XION2A", "XION1A", "XION1B", "XION2B"],
    "thick_n": ["|"] * 12 + ["XN1", "XTGCN", "XIFBN", "XIFRN", "XN2"] + ["|"] * 6 + ["XSBN", "XSDN"],
    "thick_p": ["|"] * 14 + ["XTGCP", "XIFBP", "XIFRP"] + ["|"] * 8 + ["XSBP", "XSDP"],
    "thin_p": ["XCLKP", "XFMP2", "XFMP1", "XTGMP", "|", "XIMP", "XTGSP", "XKEEP",
               "XISP2A", "XISP1A", "XISP1B", "XISP2B", "|", "|", "XIOP2A", "XIOP1A", "XIOP1B", "XIOP2B"],
}

