* filler of 4 sites
.subckt knot_fill_4 VDD VSS
.ends
