* MEMORY-FF retention D flip-flop: gated master and slave, thick retention cell on VDD and VSS
.subckt knot_rdff_1 D CLK SLEEP Q VDD VSS VGND

* clock inverter, gated
XCLKN CLKB CLK VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCLKP CLKB CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* master latch, transparent while CLK is low
XTGMN MasterIn CLKB D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTGMP MasterIn CLK D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIMN MasterOut MasterIn VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIMP MasterOut MasterIn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XFMN1 MasterIn CLK MasterHoldN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XFMN2 MasterHoldN MasterOut VGND VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XFMP1 MasterIn CLKB MasterHoldP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XFMP2 MasterHoldP MasterOut VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* slave transmission gate TGs
XTGSN Node3 CLK MasterOut VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XTGSP Node3 CLKB MasterOut VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* slave inverter Is onto SlaveOut, two parallel stacks, cut by SLEEP_B and SLEEP_D
XISN1A SlaveOut Node3 SlaveStackN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN2A SlaveStackN1 SLEEP_D VGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN1B SlaveOut Node3 SlaveStackN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN2B SlaveStackN2 SLEEP_D VGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISP1A SlaveOut Node3 SlaveStackP1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP2A SlaveStackP1 SLEEP_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP1B SlaveOut Node3 SlaveStackP2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP2B SlaveStackP2 SLEEP_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1

* three-state output stage Io onto Q, two parallel stacks
XION1A Q Node3 OutputStackN1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XION2A OutputStackN1 SLEEP_D VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XION1B Q Node3 OutputStackN2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XION2B OutputStackN2 SLEEP_D VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIOP1A Q Node3 OutputStackP1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XIOP2A OutputStackP1 SLEEP_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XIOP1B Q Node3 OutputStackP2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XIOP2B OutputStackP2 SLEEP_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* weak keeper on Node3; 0.30 by 2.0 um has the W/L of the plan's 0.15 by 1.0 um with a contactable width
XKEEP Node3 SlaveOut VDD VDD sg13_lv_pmos w=0.3u l=2.0u ng=1

* pass devices N1 and N2
XN1 Node3 SLEEP MemoryNode1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XN2 SlaveOut SLEEP MemoryNode2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* retention cell: Ifr, Ifb and TGcell, always on
XIFRN MemoryNode2 MemoryNode1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XIFRP MemoryNode2 MemoryNode1 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
XIFBN MemoryFeedback MemoryNode2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XIFBP MemoryFeedback MemoryNode2 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
XTGCN MemoryNode1 CLKB MemoryFeedback VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XTGCP MemoryNode1 CLK MemoryFeedback VDD sg13_hv_pmos w=0.6u l=0.4u ng=1

* always-on sleep inverters: SLEEP_B for the pull-ups, the later SLEEP_D for the pull-downs
XSBN SLEEP_B SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XSBP SLEEP_B SLEEP VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XSDN SLEEP_D SLEEP_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XSDP SLEEP_D SLEEP_B VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1
.ends
