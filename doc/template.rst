Row template
============

Design
------

KNOT cells sit on rows of their own site, KnotSite, 0.48 um wide and 7.56 um high (18 Metal1 tracks of 0.42 um). They do not abut sg13g2_stdcell rows. Rows alternate N and FS and share their rails. Every cell is a whole number of sites wide. The generator (knot/template.py) holds every value below, and ``template.check_band_rules`` checks the spacings between the bands against the SG13G2 Layout Rules each time the unit tests run. No DigiBnd relaxation of Section 8.1 is used.

Bands
-----

The table gives each band's diffusion as drawn, from the bottom edge upward. Narrower devices sit against the edge named in the last column.

============================  ================  ===========================================
Item                          y (um)            Note
============================  ================  ===========================================
VSS rail, Metal1              -0.22 to 0.22     centred on the bottom edge
thin N band, sg13_lv_nmos     0.36 to 1.10      aligned at the bottom
VGND track, Metal1            1.63 to 1.93      channel A, local pin segments only
ThickGateOx strip             1.60 to 5.44      full width, TGO.d to thin gates
thick N band, sg13_hv_nmos    2.16 to 3.06      aligned at the bottom, TGO.c
NWell and pSD strips          3.68 to 7.56      full width, NW.d1, NW.c1, pSD.j1, pSD.i1
thick P band, sg13_hv_pmos    4.30 to 5.10      aligned at the top
thin P band, sg13_lv_pmos     5.98 to 7.10      aligned at the top
VDD rail, Metal1              7.34 to 7.78      centred on the top edge
============================  ================  ===========================================

The NWell, pSD and ThickGateOx strips run the full cell width at fixed heights, so abutment never leaves a notch or a gap in them. The tap and fill cells carry the strips and the rails too.

Columns and channels
--------------------

Gates and contacted diffusion lie on columns at x = 0.24 + 0.48 k, the Metal2 tracks of the block. A contacted finger therefore takes two columns, and two gates in series without a contact between them take one column each. A contact in the first or last column moves 0.015 um inward, so that its diffusion keeps half of Act.b from the side edge.

The channel router joins the bands. Trunks are Metal1, 0.21 um wide, on y = 0.21 + 0.42 k. A gate reaches its net's trunk in GatPoly and is contacted there. A diffusion terminal reaches its trunk in Metal1 where it crosses no other net's trunk, and in Metal2 with a Via1 at each end where it does. Every Metal2 shape is an obstruction in the cell's LEF. Routing across three or more bands is not built yet, so the central cells of this issue use at most two bands, or the footer's own band.

Signal pins are Metal1. Each covers a Metal2 track with room for a Via1, which the LEF writer checks for every pin.

Ground policy
-------------

A gated cell's N sources sit on VGND. Its VGND pin is a local Metal1 segment on the VGND track, spanning the cell's own VGND sources and kept at least 0.09 um from each side edge, so abutment never joins two cells' VGND. Other nets cross the track's height in Metal1 outside the segment and in Metal2 over it. VGND is USE SIGNAL in LEF so that the block's router connects each footer's domain as an ordinary net. VGND never touches the substrate or a well.

Tap policy
----------

Row cells carry no substrate or well ties. knot_tap_1, three sites wide, ties the substrate to VSS with P+ diffusion in the thin N band and NWell to VDD with N+ diffusion in the thin P band, where the pSD strip has a hole around the tie. Three sites are needed because the pSD on each side of that hole must keep the width pSD.a. The block places a tap at most every 30 um in each row, which keeps every diffusion within the 20 um of LU.a and LU.b.

Footer
------

knot_footer_wN draws its fingers from y = 0.78 um upward, 1.15 to 1.80 um each, under a ThickGateOx that it widens inside itself. The widened oxide starts 0.44 um above the bottom edge and 0.76 um inside each side edge, so that two footers in any pair of rows keep TGO.e between their oxides. Sources are contacted below the VGND track and strapped to the VSS rail. Drains are contacted up through the track, which is their VGND pin. A GatPoly bus across the finger tops carries the SLEEP pin in Metal1. A substrate tie at each end keeps the diffusion within LU.b, which the generator checks against the cell's width.
