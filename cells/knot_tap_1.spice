* substrate tie to VSS and NWell tie to VDD
.subckt knot_tap_1 VDD VSS
.ends
