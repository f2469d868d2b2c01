knot_footer_w8
==============

Design
------

knot_footer_w8 is the VGND to VSS switch of one power domain, a single sg13_hv_nmos of 8 um total width and 0.45 um length in five fingers. Its drain is the VGND pin, its source the VSS rail and its gate the SLEEP pin, so the domain's ground is held at VSS while SLEEP is high and floats while it is low. Its substrate ties at each end keep the diffusion within LU.b. It is 15 sites wide, 7.20 by 8.82 um (63.5 um2). The template's footer section (doc/template.rst) gives its drawing.

Ports
-----

=====  =========  ====================================================
Port   Direction  Function
=====  =========  ====================================================
SLEEP  input      high to join VGND to VSS
VGND   inout      the domain's gated ground; USE SIGNAL in LEF
VDD    inout      NWell of the strips that the template runs through it
VSS    inout      source and substrate
=====  =========  ====================================================

Liberty
-------

The cell has no logic. Its Liberty group gives the area, the SLEEP capacitance with VGND at VDD, and the leakage with SLEEP low and VGND at VDD, written by the characteriser (doc/characterisation.rst) on this revision.

===================================  ==========  ==========  ==========
Entry                                tt          ss          ff
===================================  ==========  ==========  ==========
SLEEP capacitance (fF)               11.8        11.1        12.9
leakage with SLEEP low (pW)          0.375       36.2        0.0221
===================================  ==========  ==========  ==========

The footer bench (doc/benches.rst) gives its on-resistance and off current.
