* schematic
.subckt knot_tmrdff_1 D CLK SLEEP Q VDD VSS VGND
Xa1 slaveouta SLEEP memorynode2a VSS sg13_hv_nmos w=0.3u l=0.45u
Xa2 memorynode1a SLEEP node3a VSS sg13_hv_nmos w=0.3u l=0.45u
Xa3 memoryfeedbacka memorynode2a VSS VSS sg13_hv_nmos w=0.6u l=0.45u
Xb1 slaveoutb SLEEP memorynode2b VSS sg13_hv_nmos w=0.3u l=0.45u
Xb2 memorynode1b SLEEP node3b VSS sg13_hv_nmos w=0.3u l=0.45u
Xb3 memoryfeedbackb memorynode2b VSS VSS sg13_hv_nmos w=0.6u l=0.45u
Xc1 slaveoutc SLEEP memorynode2c VSS sg13_hv_nmos w=0.3u l=0.45u
Xc2 memorynode1c SLEEP node3c VSS sg13_hv_nmos w=0.3u l=0.45u
Xc3 memoryfeedbackc memorynode2c VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XV Q slaveouta voten1 VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
