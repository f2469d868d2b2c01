* four thick pull-downs at one end drive the gates of four thick pull-ups at the other
.subckt band_crossing A B C D Y VDD VSS
XN1 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XN2 n2 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XN3 n3 C VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XN4 n4 D VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP1 Y n1 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XP2 Y n2 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XP3 Y n3 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XP4 Y n4 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
.ends
