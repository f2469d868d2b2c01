* extracted
.subckt knot_rdff_1 D CLK SLEEP Q VDD VSS VGND
X0 node3 clkb masterout VDD sg13_lv_pmos w=1u l=0.13u
X1 slaveout SLEEP memorynode2 VSS sg13_hv_nmos w=0.3u l=0.45u
X2 memorynode1 SLEEP node3 VSS sg13_hv_nmos w=0.3u l=0.45u
X3 memorynode2 memorynode1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X4 memoryfeedback memorynode2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X5 sleep_b SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
X6 slaveout node3 net_9 VSS sg13_lv_nmos w=0.5u l=0.13u
X7 net_9 sleep_d VGND VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
