* two thin inverters in a chain, with a tie at each end and one between them
.subckt tied_pair A Y VDD VSS
XN1 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 mid A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 Y mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 Y mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
