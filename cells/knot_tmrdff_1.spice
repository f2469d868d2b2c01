* TMR retention D flip-flop: three knot_rdff_1 cores on shared D, CLK and SLEEP, voted onto a three-state Q
.subckt knot_tmrdff_1 D CLK SLEEP Q VDD VSS VGND

* copy A
* clock inverter, gated
XCLKN_A CLKBA CLK VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCLKP_A CLKBA CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* master latch, transparent while CLK is low
XTGMN_A MasterInA CLKBA D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTGMP_A MasterInA CLK D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIMN_A MasterOutA MasterInA VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIMP_A MasterOutA MasterInA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XFMN1_A MasterInA CLK MasterHoldNA VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XFMN2_A MasterHoldNA MasterOutA VGND VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XFMP1_A MasterInA CLKBA MasterHoldPA VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XFMP2_A MasterHoldPA MasterOutA VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* slave transmission gate TGs
XTGSN_A Node3A CLK MasterOutA VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XTGSP_A Node3A CLKBA MasterOutA VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* slave inverter Is onto SlaveOut, two parallel stacks, cut by SLEEP_B and SLEEP_D
XISN1A_A SlaveOutA Node3A SlaveStackN1A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN2A_A SlaveStackN1A SLEEP_D VGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN1B_A SlaveOutA Node3A SlaveStackN2A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN2B_A SlaveStackN2A SLEEP_D VGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISP1A_A SlaveOutA Node3A SlaveStackP1A VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP2A_A SlaveStackP1A SLEEP_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP1B_A SlaveOutA Node3A SlaveStackP2A VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP2B_A SlaveStackP2A SLEEP_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* weak keeper on Node3; 0.30 by 2.0 um has the W/L of the plan's 0.15 by 1.0 um with a contactable width
XKEEP_A Node3A SlaveOutA VDD VDD sg13_lv_pmos w=0.3u l=2.0u ng=1
* pass devices N1 and N2
XN1_A Node3A SLEEP MemoryNode1A VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XN2_A SlaveOutA SLEEP MemoryNode2A VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* retention cell: Ifr, Ifb and TGcell, always on
XIFRN_A MemoryNode2A MemoryNode1A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XIFRP_A MemoryNode2A MemoryNode1A VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XIFBN_A MemoryFeedbackA MemoryNode2A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XIFBP_A MemoryFeedbackA MemoryNode2A VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XTGCN_A MemoryNode1A CLKBA MemoryFeedbackA VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XTGCP_A MemoryNode1A CLK MemoryFeedbackA VDD sg13_hv_pmos w=0.6u l=0.4u ng=1

* copy B
* clock inverter, gated
XCLKN_B CLKBB CLK VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCLKP_B CLKBB CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* master latch, transparent while CLK is low
XTGMN_B MasterInB CLKBB D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTGMP_B MasterInB CLK D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIMN_B MasterOutB MasterInB VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIMP_B MasterOutB MasterInB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XFMN1_B MasterInB CLK MasterHoldNB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XFMN2_B MasterHoldNB MasterOutB VGND VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XFMP1_B MasterInB CLKBB MasterHoldPB VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XFMP2_B MasterHoldPB MasterOutB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* slave transmission gate TGs
XTGSN_B Node3B CLK MasterOutB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XTGSP_B Node3B CLKBB MasterOutB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* slave inverter Is onto SlaveOut, two parallel stacks, cut by SLEEP_B and SLEEP_D
XISN1A_B SlaveOutB Node3B SlaveStackN1B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN2A_B SlaveStackN1B SLEEP_D VGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN1B_B SlaveOutB Node3B SlaveStackN2B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN2B_B SlaveStackN2B SLEEP_D VGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISP1A_B SlaveOutB Node3B SlaveStackP1B VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP2A_B SlaveStackP1B SLEEP_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP1B_B SlaveOutB Node3B SlaveStackP2B VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP2B_B SlaveStackP2B SLEEP_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* weak keeper on Node3; 0.30 by 2.0 um has the W/L of the plan's 0.15 by 1.0 um with a contactable width
XKEEP_B Node3B SlaveOutB VDD VDD sg13_lv_pmos w=0.3u l=2.0u ng=1
* pass devices N1 and N2
XN1_B Node3B SLEEP MemoryNode1B VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XN2_B SlaveOutB SLEEP MemoryNode2B VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* retention cell: Ifr, Ifb and TGcell, always on
XIFRN_B MemoryNode2B MemoryNode1B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XIFRP_B MemoryNode2B MemoryNode1B VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XIFBN_B MemoryFeedbackB MemoryNode2B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XIFBP_B MemoryFeedbackB MemoryNode2B VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XTGCN_B MemoryNode1B CLKBB MemoryFeedbackB VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XTGCP_B MemoryNode1B CLK MemoryFeedbackB VDD sg13_hv_pmos w=0.6u l=0.4u ng=1

* copy C
* clock inverter, gated
XCLKN_C CLKBC CLK VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCLKP_C CLKBC CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* master latch, transparent while CLK is low
XTGMN_C MasterInC CLKBC D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTGMP_C MasterInC CLK D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIMN_C MasterOutC MasterInC VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIMP_C MasterOutC MasterInC VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XFMN1_C MasterInC CLK MasterHoldNC VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XFMN2_C MasterHoldNC MasterOutC VGND VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XFMP1_C MasterInC CLKBC MasterHoldPC VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XFMP2_C MasterHoldPC MasterOutC VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* slave transmission gate TGs
XTGSN_C Node3C CLK MasterOutC VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XTGSP_C Node3C CLKBC MasterOutC VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* slave inverter Is onto SlaveOut, two parallel stacks, cut by SLEEP_B and SLEEP_D
XISN1A_C SlaveOutC Node3C SlaveStackN1C VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN2A_C SlaveStackN1C SLEEP_D VGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN1B_C SlaveOutC Node3C SlaveStackN2C VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISN2B_C SlaveStackN2C SLEEP_D VGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XISP1A_C SlaveOutC Node3C SlaveStackP1C VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP2A_C SlaveStackP1C SLEEP_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP1B_C SlaveOutC Node3C SlaveStackP2C VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XISP2B_C SlaveStackP2C SLEEP_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* weak keeper on Node3; 0.30 by 2.0 um has the W/L of the plan's 0.15 by 1.0 um with a contactable width
XKEEP_C Node3C SlaveOutC VDD VDD sg13_lv_pmos w=0.3u l=2.0u ng=1
* pass devices N1 and N2
XN1_C Node3C SLEEP MemoryNode1C VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XN2_C SlaveOutC SLEEP MemoryNode2C VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* retention cell: Ifr, Ifb and TGcell, always on
XIFRN_C MemoryNode2C MemoryNode1C VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XIFRP_C MemoryNode2C MemoryNode1C VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XIFBN_C MemoryFeedbackC MemoryNode2C VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XIFBP_C MemoryFeedbackC MemoryNode2C VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1
XTGCN_C MemoryNode1C CLKBC MemoryFeedbackC VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XTGCP_C MemoryNode1C CLK MemoryFeedbackC VDD sg13_hv_pmos w=0.6u l=0.4u ng=1

* voter: mirror carry stage on the three slave outputs, gated
XVN1 VoteN1 SlaveOutA VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XVN2 VoteN1 SlaveOutB VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XVN3 VoteB SlaveOutC VoteN1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XVN4 VoteN2 SlaveOutA VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XVN5 VoteB SlaveOutB VoteN2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XVP1 VoteP1 SlaveOutA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XVP2 VoteP1 SlaveOutB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XVP3 VoteB SlaveOutC VoteP1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XVP4 VoteP2 SlaveOutA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XVP5 VoteB SlaveOutB VoteP2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* three-state output inverter of the vote onto Q, two parallel stacks, cut by SLEEP_B and SLEEP_D
XION1A Q VoteB OutputStackN1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XION2A OutputStackN1 SLEEP_D VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XION1B Q VoteB OutputStackN2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XION2B OutputStackN2 SLEEP_D VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIOP1A Q VoteB OutputStackP1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XIOP2A OutputStackP1 SLEEP_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XIOP1B Q VoteB OutputStackP2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XIOP2B OutputStackP2 SLEEP_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* always-on sleep inverters, shared: SLEEP_B for the pull-ups, the later SLEEP_D for the pull-downs
XSBN SLEEP_B SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XSBP SLEEP_B SLEEP VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XSDN SLEEP_D SLEEP_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XSDP SLEEP_D SLEEP_B VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1
.ends
