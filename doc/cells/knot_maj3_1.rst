knot_maj3_1
===========

Design
------

knot_maj3_1 is the gated voter, X = AB + BC + CA. It is a mirror carry stage, whose output XB is the complement of the majority, and an inverter. Every thin N source sits on VGND, so the cell belongs to a power domain and its output floats toward VDD in sleep. It is 12 sites wide, 5.76 by 8.82 um (50.8 um2), with twelve devices of 0.74 um N and 1.12 um P.

Ports
-----

=====  =========  ===========================================
Port   Direction  Function
=====  =========  ===========================================
A      input      vote
B      input      vote
C      input      vote
X      output     majority of A, B and C
VDD    inout      supply
VSS    inout      substrate; no device source
VGND   inout      gated ground of every N source
=====  =========  ===========================================

Liberty
-------

The characteriser (doc/characterisation.rst) wrote the three Liberty files on this revision from the netlist of ``signoff extract``, with VGND at 0 V as signoff's checks hold it. Each arc's table is the slower of the two side states that let its input decide X. ``signoff run signoff/knot.toml`` found every table in agreement with its own simulations. The table gives delays at an input slew of 0.174 ns and a load of 23.4 fF, in ps.

================================  ===============  ===============  ===============
Entry                             tt               ss               ff
================================  ===============  ===============  ===============
A to X, rising and falling        228, 239         335, 359         162, 164
B to X, rising and falling        229, 251         338, 368         166, 177
C to X, rising and falling        210, 223         303, 327         152, 157
capacitance of A, B, C (fF)       6.3, 7.7, 3.5    6.1, 7.5, 3.4    6.6, 8.0, 3.6
leakage, mean of 8 states (pW)    212              906              541
================================  ===============  ===============  ===============

A and B each drive two N and two P devices of the carry stage and C one of each, which puts C's capacitance at about half of theirs. The kit has no majority cell to compare with.
