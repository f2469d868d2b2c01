Row template
============

Design
------

KNOT cells sit on rows of their own site, KnotSite, 0.48 um wide and 8.82 um high (21 Metal1 tracks of 0.42 um). They do not abut sg13g2_stdcell rows. Rows alternate N and FS and share their rails. Every cell is a whole number of sites wide. The generator (knot/layout/template.py) holds every value below, and ``template.check_band_rules`` checks the spacings between the bands against the SG13G2 Layout Rules each time the unit tests run. No DigiBnd relaxation of Section 8.1 is used.

Row height
----------

The first plan drew the row with 18 tracks, and finding D4 of Design review of the KNOT plan let it grow to 19 or 20 with a recorded reason from the densest cells. The template takes 21, because neither knot_rdff_1 nor the trial of one copy of knot_tmrdff_1 beside its voting output stage routes at 18, 19 or 20 tracks, and both route at 21. KNOT architecture, section Row template, now gives 21 tracks. The page Row height study gives the study, its results and the way to run it.

The shortage lies in the channels, not in the bands. Channel A carries the VGND track, every thin N gate contact of the slave stage and the nets that join the slave to the retention cell. A gate contact next to a thick gate needs its poly pad Gat.b from that gate's end cap, so the track nearest each thick band takes no gate contact beside a thick gate. The three tracks above 18 go two to channel A and one to channel B, in that order (``template.GROWTH``). With only the two in channel A, both cells of the study fail in channel B, where SlaveOut and Node3 or MemoryNode2 need a second track in one column, and the third track, in channel B, gives it. Every cell is generated on this height, at 16.7 % more area than on 18 tracks (Design review, finding E4).

Bands
-----

The table gives each band's diffusion as drawn at 21 tracks, from the bottom edge upward. Narrower devices sit against the edge named in the last column.

============================  ================  ===========================================
Item                          y (um)            Note
============================  ================  ===========================================
VSS rail, Metal1              -0.22 to 0.22     centred on the bottom edge
thin N band, sg13_lv_nmos     0.36 to 1.10      aligned at the bottom
VGND track, Metal1            1.63 to 1.93      channel A, local pin segments only
ThickGateOx strip             1.60 to 6.28      full width, TGO.d to thin gates
thick N band, sg13_hv_nmos    3.00 to 3.90      aligned at the bottom, TGO.c
NWell and pSD strips          4.52 to 8.82      full width, NW.d1, NW.c1, pSD.j1, pSD.i1
thick P band, sg13_hv_pmos    5.14 to 5.94      aligned at the top
thin P band, sg13_lv_pmos     7.24 to 8.36      aligned at the top
VDD rail, Metal1              8.60 to 9.04      centred on the top edge
============================  ================  ===========================================

The NWell, pSD and ThickGateOx strips run the full cell width at fixed heights, so abutment never leaves a notch or a gap in them. The tap and fill cells carry the strips and the rails too.

Contacts in a band lie on rows at a pitch of 0.34 um from a line 0.20 um inside the thin N band's lower edge, and 0.15 um inside the aligned edge of the other bands, so that two devices of different widths that share a diffusion column put their contacts on the same rows. In the thin N band the line keeps the contact's Metal1 M1.b from the VSS rail, so thin N devices are at least 0.35 um wide. A contact strip too short for Metal1's least area (M1.d) is drawn up to 0.33 um wide instead of longer, which keeps it out of the channels and half of M1.b inside the cell's side edges.

Columns and channels
--------------------

Gates and contacted diffusion lie on columns at x = 0.24 + 0.48 k, the Metal2 tracks of the block. A contacted finger therefore takes two columns, and two thin gates in series without a contact between them take one column each. Two thick gates in series are a column further apart, for Gat.b1. A gate longer than a column allows (the Node3 keeper's 2.0 um) takes extra columns on each side, so that the contacts beside it keep Cnt.f. A contact in the first or last column moves 0.015 um inward, so that its diffusion keeps half of Act.b from the side edge. In a recipe each ``|`` leaves one empty column before the next device of its band, so bars at the end of a band's list or just before a tie leave none. Each ``tie`` places a tie across all bands (section Tap policy).

A cell with all four bands has three channels: A between the thin and thick N bands, the middle channel between the thick bands, and B between the thick and thin P bands. A cell that uses two bands has one channel between them. The rails count as two more channels that only VSS and VDD use.

Routing
-------

The channel router (knot/layout/bands.py with the left-edge assignment of knot/layout/router.py) first plans every net, then gives each channel's trunks their tracks, then draws.

* Each port of VSS or VDD that does not face its rail reaches the rail on its own, through a column of the band between that holds no other net's contact.
* Every other net chooses the channels that carry its trunks. A port that faces none of them rises to the nearest in its own column. A gate rises in poly where the bands on the way have no diffusion in that column or a gate of the same net. Any other port rises in metal, and a gate that rises in metal is first contacted on a short segment of its own in the channel it faces. A long gate may rise from any column under it, that is any column where the routing's poly neck lies wholly on the gate. The margin columns of a gate only a little too long for one column, such as 0.8 um, lie beside it and do not count. Two trunk channels of one net are joined by one straight link at a column chosen for its cost.
* The plan runs up to 150 times. Each run raises the cost of the columns where a channel had more trunks than tracks, or where track assignment failed, so that the nets that can move elsewhere do (negotiated congestion). Every 25 runs the nets are planned in another order, drawn from a fixed seed.
* In each channel the left-edge algorithm with doglegs at every terminal column assigns the tracks. A net whose terminals in a channel all lie in one column and include no gate passes straight through with no trunk, unless it is a pin. Where two gates of different nets meet in one column, their trunks are two tracks apart, for their poly pads. A gate contact takes no track where its poly pad would come nearer than Gat.b to another net's gate or end cap.
* Trunks are Metal1, 0.21 um wide, packed at 0.39 um from the top of each channel, with one more below the VGND track in channel A. A gate reaches its trunk in poly and is contacted there. Between two stations of a net in one column (a contact row, a trunk, a rail stub) the wire is Metal1 where it meets no other net's Metal1 and Metal2 with a Via1 on each station where it does. Two stations closer than the Via1 pitch share one via.
* Every Metal2 shape of an inner net is an obstruction in the cell's LEF. A pin net's Metal2 is part of its pin.

Before a cell is written the generator checks that shapes of different nets on Metal1, Metal2, GatPoly and Via1 keep the layer's spacing, and that no net leaves a gap or notch under it. A plan that fails is retried, and after the last run the router fails with the channel's and the nets' names. It never leaves a net open.

Signal pins are Metal1, with the pin net's own Metal2 where it has some. Each pin net takes a trunk. The LEF writer refuses a signal pin that has no Metal2 of its own and no Metal2 track where a Via1 fits on its Metal1 with the via's Metal2 landing Mn.b clear of every obstruction, since the block's router could not reach it. A pin's direction is the one that the cell's Verilog model declares, and an output that the model drives to z is OUTPUT TRISTATE.

Band tracks
~~~~~~~~~~~

A recipe that sets ``band_tracks = True`` lets the router lay trunks inside the bands as well as in the channels. Each band lends heights on the pitch of the channel on its inner side, the side away from the nearer rail. The thin N band lends them to channel A, both thick bands to the middle channel and the thin P band to channel B. The heights stop one trunk pitch short of the next channel's own tracks and keep M1.b from the rails. The table gives them for knot_rdff_1 and knot_tmrdff_1.

=======  ===================  ================================================================
Channel  Own tracks (um)      Band heights (um)
=======  ===================  ================================================================
A        2.72, 2.33, 1.345    0.955 and 0.565 in the thin N band
middle   4.97, 4.58, 4.19     3.80 and 3.41 in the thick N band, 5.36 and 5.75 in the thick P band
B        7.02, 6.63, 6.24     7.41, 7.80 and 8.19 in the thin P band
=======  ===================  ================================================================

A trunk may lie at a band height over the columns where it keeps M1.b from the Metal1 of the contacts and the rails. That holds where the band has no device, and also beside a narrow device whose contacts lie far enough away, such as the height of 7.41 um below the keeper and below the 0.75 um P devices of Is. The planner counts a channel's tracks column by column with its band heights, and the left-edge assignment takes all of them in order of height. A gate contacted at a band height keeps Cnt.e from every diffusion and its poly pad keeps Gat.d. Rail straps and rail links are known before the tracks are assigned, and a band trunk keeps M1.b from them too.

Band heights add tracks only where a band leaves room, so a recipe that uses them places its thin and thick devices in different columns where it can. knot_tmrdff_1 is the only cell that sets the flag. Every other cell routes on the channels alone, as before.

Ground policy
-------------

A gated cell's N sources sit on VGND. Its VGND pin is a local Metal1 segment on the VGND track, spanning the cell's own VGND sources and kept at least 0.09 um from each side edge, so abutment never joins two cells' VGND. Other nets cross the track's height in Metal1 outside the segment and in Metal2 over it. VGND is USE SIGNAL in LEF so that the block's router connects each footer's domain as an ordinary net. VGND never touches the substrate or a well.

Tap policy
----------

Row cells carry no substrate or well ties, except the footer and the cells below that are wider than the tap distance. knot_tap_1, three sites wide, ties the substrate to VSS with P+ diffusion in the thin N band and NWell to VDD with N+ diffusion in the thin P band, where the pSD strip has a hole around the tie. Three sites are needed because the pSD on each side of that hole must keep the width pSD.a. The block places a tap at most every 30 um in each row, which keeps every diffusion within the 20 um of LU.a and LU.b.

A cell wider than that carries ties of its own (Design review, findings F2 and F3). Each is knot_tap_1 drawn in place by the tap's own code (``cell.draw_tie``), with its substrate tie strapped only to the VSS rail, its NWell tie only to VDD, and its pSD patch and pSD hole at least 0.155 um, half of pSD.b, inside the bottom and top edges. A recipe places a tie with the item ``tie``, the same number of times in every band. The tie starts where the longest band's devices before it end and spans the full height. Its edges are cell edges for the devices beside it, which share no diffusion across them and move a contact next to them inward as at a side edge.

A cell with ties has one at each end, so that a cell placed beside it lies between that tie and the next tap. The generator refuses more than 38.86 um between two ties, which is 40 um less twice the 0.57 um by which a tie's diffusion lies inside its edges. It also refuses any diffusion farther than LU.a or LU.b from the nearest tie of its own kind. The ties are drawn before routing, so band tracks keep M1.b from their Metal1 and gate contacts keep Cnt.e from their diffusion, and the planner treats a tie's contact column in a thin band as a contact of the rail.

knot_tmrdff_1 is 117 columns (56.16 um) wide with three ties. The latch-up check below gives its largest distances.

=====  ===========  =============  ==================================================
Tie    Columns      Centre (um)    Diffusion to the next tie
=====  ===========  =============  ==================================================
left   0 to 2       0.72           copies A and B, 61 columns (29.28 um)
inner  64 to 66     31.44          copy C and the voter, 47 columns (22.56 um)
right  114 to 116   55.44          none, the cell's right edge
=====  ===========  =============  ==================================================

Latch-up check
~~~~~~~~~~~~~~

The kit's regular deck checks LU.b only by growing each tie and looking for N+ diffusion that the grown tie does not touch, and its maximal deck checks LU.a only. Neither shows that each diffusion has a tie of its own within reach, and the taps that signoff places around a cell could hide a missing tie inside it (Design review, finding F4). knot.layout.latchup measures both rules on the drawn layout instead.

The check flattens each top cell of a GDS file and sorts its Activ by the NWell and pSD layers of knot/layout/tech.py.

==============================  ====================================  =====
Shape                           Drawn as                              Rule
==============================  ====================================  =====
N+ diffusion in the substrate   Activ outside NWell and outside pSD   LU.b
substrate tie                   Activ outside NWell under pSD         LU.b
P+ diffusion in NWell           Activ inside NWell under pSD          LU.a
NWell tie                       Activ inside NWell outside pSD        LU.a
==============================  ====================================  =====

A tie counts only where it holds a contact. Each piece of merged NWell is a well of its own, and its P+ diffusion counts only the ties inside that piece, so a tie in a neighbouring well never serves it. Wells that touch, such as those of two rows on a shared VDD rail, merge into one piece.

For each diffusion the check finds the point farthest from its nearest tie and compares that distance with the limit of LU.a or LU.b. The distance is a straight line from the point to the nearest edge or corner of the tie's diffusion. The ties that the generator draws are at most 1.12 um long, so LU.d and LU.d1, which allow 6 um of tie diffusion beyond a contact, always hold and the whole tie counts. Where one tie serves a diffusion the farthest point is a corner, but between two ties it can lie inside an edge, as it does at the middle of the footer. The check therefore halves each diffusion's rectangles until no part of them can lie more than 0.001 um farther than the farthest point found. It refuses a diffusion edge that is neither horizontal nor vertical, which the generator never draws.

The check fails with a non-zero exit status, and a message that names the rule, the cell and a position, when a file is missing or cannot be read, when a cell has diffusion and no tie for it, or when any diffusion lies beyond the limit. Otherwise it prints each rule's largest distance and the point where it occurs.

``make latchup`` generates the cells it needs into build/latchup and runs ``python -m knot.layout.latchup`` on the cells that carry ties of their own, knot_footer_w8 and knot_tmrdff_1, and on two rows of knot_rdff_1 between taps. The rows are built from the GDS files. The first row is N and the second FS above it on a shared VDD rail. In each row two knot_tap_1 stand 29.76 um apart, the largest whole number of sites within the tap distance, with knot_rdff_1 centred between them and knot_fill_4 and knot_fill_1 on either side. A new cell with ties of its own joins the list LATCHUP in the Makefile. The table gives the largest distances that ``make check`` printed in the CI run of commit 5596713.

====================  ==========================  ==========================
Layout                LU.a largest distance (um)  LU.b largest distance (um)
====================  ==========================  ==========================
knot_footer_w8        no P+ diffusion             3.331
knot_tmrdff_1         15.001                      15.042
knot_rdff_1 rows      14.872                      14.940
====================  ==========================  ==========================

The planted fault tests/faults/inner_tie_left_out.patch leaves out the middle tie of knot_tmrdff_1 and the generator's own reach check, and ``make latchup`` must then fail. In the CI run of commit 5596713 the faults check found it failing on both rules, with four diffusions beyond 20 um for each.

Footer
------

knot_footer_wN draws its fingers from y = 0.78 um upward, 1.15 to 1.80 um each, under a ThickGateOx that it widens inside itself. The widened oxide starts 0.44 um above the bottom edge and 0.76 um inside each side edge, so that two footers in any pair of rows keep TGO.e between their oxides. Sources are contacted below the VGND track and strapped to the VSS rail. Drains are contacted up through the track, which is their VGND pin. A GatPoly bus across the finger tops carries the SLEEP pin in Metal1. A substrate tie at each end keeps the diffusion within LU.b, which the generator checks against the cell's width.

Liberty
-------

VGND is an ordinary pin in the Liberty files, ``pin (VGND) { direction : inout; }``, with no capacitance, function or arc, on knot_maj3_1, knot_rdff_1, knot_tmrdff_1 and knot_footer_w8. VDD and VSS do not appear, as in the kit's own libraries. The choice keeps the three views of a domain's ground alike. LEF gives VGND as a USE SIGNAL pin that the block's router connects as a net of its own with its non-default rule, because the planning probe's router stopped with DRT-0307 when the pins were USE GROUND (KNOT architecture, section Ground policy). The Verilog models carry VGND as a port in both of their builds, so a block netlist names each domain's VGND net as an ordinary connection. With VGND as an inout pin, signoff's liberty check finds the pins of Liberty, LEF and Verilog in agreement, and OpenSTA and Yosys read the files without a complaint. A pg_pin would have declared VGND a supply, which neither the LEF nor the models do.

Verilog models
--------------

Each cell has a behavioural model named after it. A model has the schematic's signal ports and, wherever the schematic has one, VGND as an inout port in every build, so a block netlist that joins a domain's VGND pins reads with or without power pins. Defining USE_POWER_PINS adds VDD and VSS as inout ports. In both builds the ports follow the schematic's order. The LEF writer takes each pin's direction from the model, and VDD, VSS and VGND are always INOUT.

======================================  ======================  ===================================
Cell                                    Ports                   Ports with USE_POWER_PINS
======================================  ======================  ===================================
knot_maj3_1                             A, B, C, X, VGND        A, B, C, X, VDD, VSS, VGND
knot_rdff_1                             D, CLK, SLEEP, Q, VGND  D, CLK, SLEEP, Q, VDD, VSS, VGND
knot_tmrdff_1                           D, CLK, SLEEP, Q, VGND  D, CLK, SLEEP, Q, VDD, VSS, VGND
knot_footer_w8                          SLEEP, VGND             SLEEP, VGND, VDD, VSS
knot_tap_1, knot_fill_1, knot_fill_4    none                    VDD, VSS
======================================  ======================  ===================================

knot_rdff_1 keeps its state while SLEEP is low, and its output stage, a bufif1 primitive, leaves Q at z. The primitive stands in for a conditional assignment of z because Yosys reads that only with a warning about its limited three-state support. The model of knot_tmrdff_1 is the same, since its three copies and the voter hold one value.

Specify blocks
~~~~~~~~~~~~~~

The specify block of each model is generated from the typical corner's Liberty file by knot.characterise.specify and lies between two marker comments that say so. The generator copies the rest of the model, its ports and its behaviour, unchanged from verilog/. ``make verilog`` runs ``python -m knot.characterise.specify lib/knot_tt.lib verilog build/verilog`` and copies the result into verilog/. It has to be run whenever the Liberty file changes, and a unit test fails while the committed models differ from what the committed Liberty file gives. Values are in nanoseconds, and the generator refuses a model that does not start with ```timescale 1ns / 1ps``.

Every delay and limit is the table entry at the index point nearest 0.174 ns input slew and 0.0234 pF load. Constraint tables, whose two axes are both slews, are read at the point nearest 0.174 ns on each. The point stands for a cell inside a block, driven by a like cell and driving a few inputs over a short wire. The first slew point is close to an ideal step and the first load nearly an open output, while the middle slew (0.6408 ns) belongs to a heavily loaded net. The generator takes an entry and never interpolates, so each Verilog figure can be found in the Liberty file and lies within its tables' range, as the sign-off liberty check requires.

=========================================  ==========================================================
Liberty timing_type                        Verilog
=========================================  ==========================================================
combinational                              ``(A => X) = (rise, fall)``
rising_edge, falling_edge                  ``(posedge CLK => (Q +: D)) = (rise, fall)``, with the data source from the ff group's next_state
three_state_enable, three_state_disable    ``(SLEEP => Q)`` with the six delays 01, 10, 0z, z1, 1z and z0
setup_rising with hold_rising              ``$setuphold(posedge CLK, posedge D, setup, hold)``, one for each edge of D
recovery_rising                            ``$recovery(posedge SLEEP, posedge CLK, limit)``
removal_falling                            ``$removal(negedge SLEEP, negedge CLK, limit)``
min_pulse_width                            ``$width(posedge CLK, high)`` and ``$width(negedge CLK, low)``
=========================================  ==========================================================

A three-state output takes its z1 and z0 delays from the enable arc and its 0z and 1z delays from the disable arc. The 01 and 10 delays repeat the enable's. An arc with a ``when`` condition becomes an ``if (COND)`` path, or a ``&&&`` condition on the clock event of a timing check. A setup or a hold without its partner on the same edges is written as ``$setup`` or ``$hold``, and a recovery and a removal on the same edges as one ``$recrem``.

``$setuphold`` and ``$recrem`` accept negative limits, and they are written as the Liberty file gives them. ``$setup``, ``$hold``, ``$recovery``, ``$removal`` and ``$width`` do not, so a negative value there is written as 0 under a comment that gives the Liberty value.

The generator stops, and writes no file, when

* the Liberty file has a group that it does not know or a line that it cannot parse,
* a table's values do not fit its index, or a table has no index of its own or from its template,
* a timing type has no Verilog form in the table above, or a condition names a net that the model does not declare,
* a cell of the Liberty file has no model, or a model has no single pair of markers.

A model whose cell is not in the Liberty file, such as the tap and fill cells, which the Liberty file leaves out, gets a block holding only a comment that says so.
