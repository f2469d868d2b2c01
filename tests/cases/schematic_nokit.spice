* inverter whose N device names a model the kit does not have
.subckt knot_nokit_inv A Y VDD VSS
XN1 Y A VSS VSS nokit w=0.74u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
