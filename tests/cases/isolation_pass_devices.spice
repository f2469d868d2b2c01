* N1 (X19) and N2 (X7), a clocked device beside N1, and another cell with N1's nets and gate
.subckt knot_rdff_1 D CLK SLEEP Q VDD VSS VGND
X0 node3 clkb masterout VDD sg13_lv_pmos w=1u l=0.13u
X7 slaveout SLEEP memorynode2 VSS sg13_hv_nmos w=0.3u l=0.45u
X12 memoryfeedback clkb memorynode1 VSS sg13_hv_nmos w=0.6u l=0.45u
X19 memorynode1 SLEEP node3 VSS sg13_hv_nmos w=0.3u l=0.45u
X20 node3 CLK memorynode1 VSS sg13_hv_nmos w=0.3u l=0.45u
C0 node3 VSS 1f
.ends knot_rdff_1
.subckt other A Y VDD VSS
X0 node3 SLEEP memorynode1 VSS sg13_hv_nmos w=0.3u l=0.45u
.ends other
