* thin inverter, thick inverter and thin inverter in a chain, one per band pair
.subckt four_band_chain A Y VDD VSS
XN1 inner A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 inner A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 thick inner VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP2 thick inner VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XN3 Y thick VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 Y thick VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
