../../../../cells/knot_rdff_1.spice