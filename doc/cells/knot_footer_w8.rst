knot_footer_w8
==============

Design
------

knot_footer_w8 is the VGND to VSS switch of one power domain, a single sg13_hv_nmos of 8 um total width and 0.45 um length in five fingers. Its drain is the VGND pin, its source the VSS rail and its gate the SLEEP pin, so the domain's ground is held at VSS while SLEEP is high and floats while it is low. Its substrate ties at each end keep the diffusion within LU.b. It is 15 sites wide, 7.20 by 8.82 um (63.5 um2). Row template, section Footer, gives its drawing.

Ports
-----

=====  =========  ====================================================
Port   Direction  Function
=====  =========  ====================================================
SLEEP  input      high to join VGND to VSS
VGND   inout      the domain's gated ground, USE SIGNAL in LEF
VDD    inout      NWell of the strips that the template runs through it
VSS    inout      source and substrate
=====  =========  ====================================================

Liberty
-------

The cell has no logic. Its Liberty group gives the area, the SLEEP capacitance with VGND at VDD, and the leakage with SLEEP low and VGND at VDD. The characteriser (Characterisation) wrote it in ``HOME=$(mktemp -d) CI=true bash .ci/run`` on commit 5596713, and the committed files equal that run's. ``python -m knot.characterise.tables doc/cells`` writes the table below from them.

.. begin liberty table, written by python -m knot.characterise.tables from the Liberty files

===========================  ===============  =================  =================
Entry                        tt, 1.2 V, 25 C  ss, 1.08 V, 125 C  ff, 1.32 V, -40 C
===========================  ===============  =================  =================
SLEEP capacitance (fF)       11.8             11.1               12.9
leakage with SLEEP low (pW)  0.375            36.2               0.0221
===========================  ===============  =================  =================

.. end of the liberty table

The footer bench (Benches, section Footer bench) gives its on-resistance and off current.

Use with the flip-flops
-----------------------

The Liberty timing of knot_rdff_1 and knot_tmrdff_1 holds with VGND on the characteriser's 1 ohm switch (Characterisation, section Known limits). On knot_footer_w8, a CLK-high pulse of the Liberty width loses the write of knot_rdff_1 and knot_tmrdff_1, so the footer is too narrow for the Liberty timing of either cell. Its VGND rise with one knot_rdff_1 stage also misses the 5 % criterion (Benches, section Footer bench). The width per stage waits for the footer study.
