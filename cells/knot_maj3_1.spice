* gated voter, X = AB + BC + CA: mirror carry stage and inverter, N sources on VGND
.subckt knot_maj3_1 A B C X VDD VSS VGND
XN1 n1 A VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 n1 B VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 XB C n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 n2 A VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN5 XB B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN6 X XB VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 XB C p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP5 XB B p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP6 X XB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
