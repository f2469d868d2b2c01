* filler of 1 site
.subckt knot_fill_1 VDD VSS
.ends
