* footer switch, 8 um of thick N in five fingers
.subckt knot_footer_w8 SLEEP VGND VDD VSS
XN1 VGND SLEEP VSS VSS sg13_hv_nmos w=8u l=0.45u ng=5
.ends
