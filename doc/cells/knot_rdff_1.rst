knot_rdff_1
===========

Design
------

knot_rdff_1 is a positive-edge D flip-flop that keeps its state through a power-gated sleep. It follows MEMORY-FF of Low-Leakage and Compact Registers with Easy-Sleep Mode (Section 2.2, Fig. 5). A thin-oxide master latch and slave run from the gated ground VGND. A small thick-oxide retention cell on VDD and VSS holds the state while VGND floats, and two thick pass devices, N1 and N2, join it to the slave while SLEEP is high. SLEEP is the only control. The cell makes the two delayed copies that it needs, SLEEP_B and SLEEP_D, in two always-on thick inverters.

The cell takes the plan's four changes to the circuit source. Is and Io have series thin devices on SLEEP_B in their pull-ups and on SLEEP_D in their pull-downs, so both are cut in sleep and Q is undriven. A weak thin P keeper holds Node3 at VDD when SlaveOut is low. TGcell's P gate takes the CLK pin and its N gate the clock inverter's output. N2 and the keeper take the inner node SlaveOut, driven by Is, and a separate three-state stage Io drives Q, so nothing outside the cell reaches the retention cell.

Ports
-----

=========  =========  ===================================================================
Port       Direction  Function
=========  =========  ===================================================================
D          input      data, sampled at the rising edge of CLK while SLEEP is high
CLK        input      clock, held low by an always-on driver through the whole sleep
SLEEP      input      high when active, low in sleep
Q          output     three-state, driven while SLEEP is high, undriven while it is low
VDD        inout      supply of every P device and of the thick devices
VSS        inout      ground of the retention cell and the sleep inverters
VGND       inout      gated ground of the master, the slave, Is and Io, USE SIGNAL in LEF
=========  =========  ===================================================================

Operation
---------

While SLEEP is high the footer holds VGND at VSS and the cell is an ordinary master-slave flip-flop. The master is transparent while CLK is low. At the rising edge TGs passes the master's output to Node3, Is drives SlaveOut and Io drives Q, and N1 and N2 write the retention cell from Node3 and SlaveOut. While CLK is low TGcell closes the retention cell's loop, which then holds Node3 and SlaveOut through N1 and N2, as the slave latch's feedback.

=============  =====  =======================  ===========  ==============================================
Phase          SLEEP  CLK                      N1 and N2    Q
=============  =====  =======================  ===========  ==============================================
active         1      toggling                 on           D at each rising edge
enter sleep    falls  held at 0 before         turn off     goes undriven
sleep          0      0                        off          undriven, the state kept in the retention cell
wake           rises  0                        turn on      driven by Io once SLEEP_D rises
active         1      enabled after the wake   on           as before the sleep
=============  =====  =======================  ===========  ==============================================

In sleep VGND floats toward VDD and every gated node with it. The retention cell stays on VDD and VSS with TGcell closed. At the wake N1 and N2 restore Node3 and SlaveOut from MemoryNode1 and MemoryNode2 before SLEEP_D turns the pull-downs of Is and Io on.

The Verilog model (verilog/knot_rdff_1.v) keeps its state while SLEEP is low and drives Q to z. signoff judges the cell with VGND left open and joined to VSS through an ideal switch on the SLEEP voltage (1 ohm on, 1 Tohm off), and with inputs restricted to ``SLEEP | !CLK``.

Devices
-------

Widths are in um. Thin devices have L = 0.13 um unless the table says otherwise, thick N devices L = 0.45 um and thick P devices L = 0.40 um. Is and Io are each two parallel stacks, so the table gives the width of each device in one stack.

=====================  ======================================  ====================  =====  =====
Part                   Devices                                 Kind                  N      P
=====================  ======================================  ====================  =====  =====
clock inverter         XCLKN, XCLKP                            thin, VGND            0.74   1.12
master input gate      XTGMN, XTGMP                            thin                  0.42   0.42
master inverter        XIMN, XIMP                              thin, VGND            0.74   1.12
master feedback        XFMN1, XFMN2, XFMP1, XFMP2              thin, VGND            0.42   0.42
TGs                    XTGSN, XTGSP                            thin                  0.74   1.00
Is, per stack          XISN1A/B, XISN2A/B, XISP1A/B, XISP2A/B  thin, VGND            0.50   0.75
Io, per stack          XION1A/B, XION2A/B, XIOP1A/B, XIOP2A/B  thin, VGND            0.74   1.12
Node3 keeper           XKEEP, L = 2.0 um                       thin                         0.30
N1, N2                 XN1, XN2                                thick                 0.30
Ifr, Ifb               XIFRN, XIFRP, XIFBN, XIFBP              thick, VSS            0.60   0.75
TGcell                 XTGCN, XTGCP                            thick                 0.60   0.60
sleep inverters        XSBN, XSBP, XSDN, XSDP                  thick, VSS            0.30   0.60
=====================  ======================================  ====================  =====  =====

The keeper's 0.30 by 2.0 um has the W/L of the plan's 0.15 by 1.0 um, because a contacted diffusion is at least 0.30 um wide. Ifr and Ifb take 0.75 um pull-ups, inside the window of 0.6 to 3.0 um that the plan's probe found, as one finger each, which lets the thick P band line up with the thick N band's drains and gates. Is's two stacks of 0.50 and 0.75 um give the plan's 1.0 and 1.5 um per series device. The review of these sizes (Design review, section Review of the 21-track row and the drawn sizes, E1 to E3) found the restore and the write sound on the schematic, and one start state, SlaveOut upset low in sleep with a stored 1, that the drawn sizes lose more often than the plan's. The sleep bench decides the sizes on the extracted netlist.

Layout
------

The cell is 15.36 um (32 sites) by 8.82 um. The master and the clock inverter take the left 14 columns, where the thick bands are empty, so the master's shared gates run in poly straight from the thin N band to the thin P band. The retention cell, N1 and N2 lie in the thick bands above TGs, the keeper and Is. N2's SlaveOut contact lies over Is's, and N1's Node3 contact one column from TGs's. The sleep inverters lie above Io. The recipe is cells/knot_rdff_1.py.

MemoryNode1, MemoryNode2, Node3, SlaveOut, SLEEP_B and SLEEP_D carry Metal1 text labels, as every inner net with Metal1 does, so benches reach them in the netlist that ``signoff extract`` writes.

Results
-------

The figures of this section come from ``HOME=$(mktemp -d) CI=true bash .ci/run`` on commit 5596713, called the CI run below, except where a paragraph names another run. It runs ``make``, which extracts the cells and characterises them, and then ``make check``, which runs the unit tests, the latch-up check and ``signoff run signoff/knot.toml``.

In the CI run signoff passes drc, abutment, lvs, pex, lef, original and rebuilt for the cell. Its area is 135.5 um2, 2.57 times that of sg13g2_dfrbp_1 (52.6 um2) on the taller row. Its logic check agrees with both the Liberty function and the Verilog model over 37 steps at each of tt, ss and ff, leaving out the steps that the Verilog model gives as x. The thick-pass fault draws N1 thin and is caught by lvs, and with the schematic naming the thin device too, by the isolation row (Benches, section Isolation bench).

Sleep and wake
~~~~~~~~~~~~~~

The sleep bench (Benches, section Sleep bench) takes the cell through the sleep sequence from the retention cell's complement, for both stored values, from the two start states of the specification, at SLEEP edges of 31 ps and 4.18 ns and with 0.3 pF on Q. The sleep lasts 180 ns. The CI run ran it at the 35 corners of the sleep set and at 30 mismatch samples at tt, and the table gives the worst figures. Levels are distances from the rail as a share of VDD.

================================================  ===============  ==========================================
Figure                                            Worst            Where
================================================  ===============  ==========================================
MemoryNode2 before SLEEP falls, stored 0          1.28 %           tt, mismatch sample 28
MemoryNode2 before SLEEP falls, stored 1          0.90 %           thin ss, thick ff, 1.08 V, 125 C
Q, Node3, SlaveOut, MemoryNode2 after the wake,   0.149 %          thin ff, thick ss, 1.08 V, 125 C
stored 0
Same, stored 1                                    0.0031 %         thin ff, thick ss, 1.08 V, 125 C
Wake time, SLEEP rising to Q valid                7.36 ns          ss, 1.08 V, 125 C
Removal time, CLK falling to SLEEP falling        -1.66 ns         tt, 1.08 V, 125 C
================================================  ===============  ==========================================

Every row of the table passes at every point, so both stored values are restored at every corner of the sleep set and at every mismatch sample. The wake time is at most 4.86 ns over the mismatch samples. The removal time is searched at tt, ss and ff and at their supply and temperature bounds only, and is negative at all 15 of those points. A negative removal time means that SLEEP may fall that long before CLK and still keep the state, after a 5 ns CLK-high pulse. The faults check finds the inverted pass-gate control (tests/faults/pass_gate_control_inverted.patch) caught by both restore rows.

The plot shows one wake at tt, 1.2 V and 25 C, a stored 0 from the start with every gated node at VDD and a 4.18 ns SLEEP edge. The footer switch pulls VGND down once SLEEP passes 0.6 V. N2 pulls SlaveOut down from MemoryNode2, which rises by 75 mV, and SLEEP_D then turns on the pull-downs of Is and Io, so Q falls. ``python3 benches/sleep.py plot build/signoff/knot/spec/sleep/tt/stored0_gated_high_slow doc/cells/knot_rdff_1_wake.png`` draws it from the CI run's waveforms.

.. image:: knot_rdff_1_wake.png
   :alt: SLEEP, Q, Node3, SlaveOut, MemoryNode2 and VGND during one wake

Known weakness
~~~~~~~~~~~~~~

With SlaveOut upset low in sleep and a stored 1 (review E2, the bench's start slaveout_low), the CI run loses the stored 1 at 63 of the 65 points of the sleep set and the mismatch samples. At the wake SlaveOut's capacitance shares charge with MemoryNode2 through N2, the keeper has raised Node3, and Is then pulls SlaveOut low before N1 has brought Node3 down. The rows upset_stored1 stay in signoff/pending. benches/study_sleep_sizes.py changes the sizes of named devices in the extracted netlist, scales their drain and source areas with the width, and reruns the bench's restore runs at the 35 corners with both SLEEP edges, so each row of the table counts 70 runs of the upset start.

====================================  ======================  ==============
Sizes                                 slaveout_low restored   Longest wake
====================================  ======================  ==============
as drawn                              20 of 70                7.36 ns
Ifr and Ifb pull-ups 1.5 um           62 of 70                7.36 ns
XSDP 0.3 by 1.2 um                    58 of 70                15.13 ns
pull-ups 1.5 um, XSDP 0.3 by 0.8 um   70 of 70                11.61 ns
pull-ups 1.5 um, XSDP 0.3 by 1.2 um   70 of 70                15.13 ns
====================================  ======================  ==============

The table comes from ``build/venv/bin/python benches/study_sleep_sizes.py build/extracted/knot_rdff_1.spice``, run on commit 122217c with the netlist that ``signoff extract`` wrote in the CI run. The longest wake is that of the specification's starts, which restore in every row. With the larger pull-ups the thick P band needs two 0.75 um devices for each pull-up. No recipe tried with them and XSDP 0.3 by 0.8 um at 32 to 34 columns routed. Most failed for want of tracks in channel A, where Node3 and SLEEP_D take two of the three tracks beside the slave, so the fix waits for another floorplan (Design review, section Review of the 21-track row and the drawn sizes, E2).

Liberty
~~~~~~~

The characteriser (Characterisation) wrote lib/knot_tt.lib, lib/knot_ss.lib and lib/knot_ff.lib in the CI run, and the committed files equal them. The run's liberty and arcs checks passed at every item. The arcs check simulates every entry again except the disable arc, SLEEP's energy, recovery and removal, which have second methods of their own (Characterisation, section Second methods).

``python -m knot.characterise.tables doc/cells`` writes the tables below from those files. Delays are the entries at an input slew of 0.174 ns and a load of 23.4 fF, and constraints and pulse widths the entries at 18.6 ps on every slew axis. The figures in parentheses are those of sg13g2_dfrbp_1 in the kit's library of the same supply and temperature.

.. begin timing table, written by python -m knot.characterise.tables from the Liberty files

====================================  ===================  ===================  =================
Entry (ps)                            tt, 1.2 V, 25 C      ss, 1.08 V, 125 C    ff, 1.32 V, -40 C
====================================  ===================  ===================  =================
CLK to Q rising                       284 (312)            416 (464)            206 (215)
CLK to Q falling                      307 (287)            451 (432)            214 (202)
Q rising and falling transition       137, 125 (103, 79)   212, 198 (160, 130)  92, 85 (67, 54)
setup of D rising, falling            96, 48 (112, 115)    144, 72 (188, 183)   72, 24 (73, 68)
hold of D rising, falling             -48, 0 (-56, -32)    -72, 0 (-93, -46)    -24, 0 (-39, -22)
CLK pulse high, low                   270, 111 (112, 131)  508, 159 (176, 214)  190, 79 (77, 86)
SLEEP to Q enable, Q rising, falling  689, 1401            1309, 2567           400, 797
SLEEP to Q disable, from Q low, high  1323, 646            2431, 1003           762, 409
recovery and removal of SLEEP         2250, 2531           3000, 3375           1750, 2438
====================================  ===================  ===================  =================

.. end of the timing table

The kit's flip-flop has a reset and is 2.57 times smaller. knot_rdff_1 is within 11 % of it in clock-to-Q at every corner, faster on the rising edge and slower on the falling one, and needs a shorter setup. Its CLK-high pulse is more than twice as long, because the high phase must also write the retention cell through N1 and N2.

.. begin pins table, written by python -m knot.characterise.tables from the Liberty files

==============================================  ===============  =================  =================
Pin capacitance and leakage                     tt, 1.2 V, 25 C  ss, 1.08 V, 125 C  ff, 1.32 V, -40 C
==============================================  ===============  =================  =================
CLK (fF)                                        9.78 (2.80)      9.59 (2.61)        10.0 (3.02)
D (fF)                                          5.52 (1.55)      5.55 (1.46)        5.53 (1.65)
SLEEP (fF)                                      4.87             4.80               5.01
Q with the driver off (fF)                      6.91             7.04               6.88
leakage awake, mean of 8 states (pW)            532 (567)        2104 (2634)        1342 (1161)
leakage in sleep, mean of 4 states (pW)         46.9             150                141
sg13g2_dfrbp_1 awake over knot_rdff_1 in sleep  12.1             17.5               8.25
==============================================  ===============  =================  =================

.. end of the pins table

The kit's awake leakage is the mean of its twelve states, the reset among them. CLK carries 3.3 to 3.7 times the kit's capacitance. Besides the clock inverter it drives TGcell's thick P gate, 0.6 um wide and 0.4 um long, and the slave's transmission gates. The last row compares the cell in sleep with the kit's flip-flop awake, each at the temperature of its library. The leakage bench below compares the two on their extracted netlists at 25 C and 110 C.

The CLK-high width, recovery and removal are each the largest over the loads of the index, and recovery and removal are measured with CLK-high pulses of that width at each CLK slew (Characterisation, section Measurements). At that width N1 and N2 finish writing the retention cell after CLK falls, so SLEEP may fall only some time after the last CLK edge, and after a wake the first such pulse writes only some time after SLEEP rises. Both are therefore above 0 at every corner, and a light load on Q, 1 to 64.8 fF, sets both. With VGND on the characteriser's switch, the constraints bench finds every write that meets the three constraints together keeping its value with 1, 23.4 and 64.8 fF and 0.3 pF on Q at tt, ss and ff (Benches, section Constraints bench). On knot_footer_w8 a CLK-high pulse of the Liberty width loses the write (knot_footer_w8, section Use with the flip-flops). The sleep bench's negative removal time (above) holds after a 5 ns CLK-high pulse only.

Sleep leakage and isolation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leakage bench (Benches, section Leakage bench) compares the cell in sleep, with VGND open, CLK low and D high, against sg13g2_dfrbp_1 awake with CLK low and D high, both extracted by ``signoff extract``. The figures are from the CI run, in pW, with the kit cell in parentheses.

==========  ========================  ========================  ========================
Temp        tt, stored 0 and 1        ss, stored 0 and 1        ff, stored 0 and 1
==========  ========================  ========================  ========================
25 C        30.5, 30.5 (573, 568)     5.49, 5.49 (45.6, 44.6)   158, 158 (5597, 5763)
110 C       114, 115 (13761, 13252)   25.9, 27.0 (1483, 1436)   568, 570 (91323, 91166)
==========  ========================  ========================  ========================

Every ratio lies below 1, so the bench's list of misses is empty. The largest is 0.123, at ss and 25 C with a stored 1, where the kit's flip-flop leaks 8.1 times as much as the cell. In sleep the thick retention cell leaks almost nothing, and the power is that of the thin devices on the floating VGND and the input D.

The isolation bench (Benches, section Isolation bench) holds Node3 and SlaveOut at the rail opposite their retention nodes in sleep. In the CI run the current through N1 and N2 is never above the off current of a plain thick device of N1's size, and at most 6.4 % below it, at every corner and temperature. The 6.4 % is N1 with a stored 1 and N2 with a stored 0 at ss and 25 C, 2.368 fA against 2.530 fA. The other points lie within 1.3 % of the reference.

Not run
~~~~~~~

The sleep bench wakes the cell after a sleep of 180 ns. The leakage bench's second method keeps the extracted cell in sleep for 20 ms at tt, but judges only its leakage and does not wake it (Benches, section Leakage bench, Second methods). No run wakes the extracted cell after a sleep longer than 180 ns, and signoff/pending lists it as case:long_sleep_wake. Benches, sections Minimum pulse bench and Hold bench, gives the figures of those two benches.
