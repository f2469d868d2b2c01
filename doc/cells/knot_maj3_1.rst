knot_maj3_1
===========

Design
------

knot_maj3_1 is the gated voter, X = AB + BC + CA. It is a mirror carry stage, whose output XB is the complement of the majority, and an inverter. The N pull-down paths of both stages end on VGND, not VSS, so the cell belongs to a power domain and its output floats toward VDD in sleep. It is 12 sites wide, 5.76 by 8.82 um (50.8 um2), with twelve devices of 0.74 um N and 1.12 um P.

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
VSS    inout      substrate, no device source
VGND   inout      gated ground of both stages
=====  =========  ===========================================

Liberty
-------

The characteriser (Characterisation) wrote the three Liberty files from the netlist of ``signoff extract``, with VGND at 0 V as signoff's checks hold it, in ``HOME=$(mktemp -d) CI=true bash .ci/run`` on commit 5596713. The committed files equal that run's, and its ``signoff run signoff/knot.toml`` found every table of the cell in agreement with its own simulations. Each arc's table is the slower of the two side states that let its input decide X. ``python -m knot.characterise.tables doc/cells`` writes the table below from the Liberty files, with delays at an input slew of 0.174 ns and a load of 23.4 fF.

.. begin liberty table, written by python -m knot.characterise.tables from the Liberty files

===============================  ================  =================  =================
Entry                            tt, 1.2 V, 25 C   ss, 1.08 V, 125 C  ff, 1.32 V, -40 C
===============================  ================  =================  =================
A to X, rising and falling (ps)  228, 239          335, 359           162, 164
B to X, rising and falling (ps)  229, 251          338, 368           166, 177
C to X, rising and falling (ps)  210, 223          303, 327           152, 157
capacitance of A, B, C (fF)      6.32, 7.72, 3.53  6.10, 7.50, 3.42   6.58, 7.97, 3.64
leakage, mean of 8 states (pW)   212               906                541
===============================  ================  =================  =================

.. end of the liberty table

A and B each drive two N and two P devices of the carry stage and C one of each, which puts C's capacitance at about half of theirs. The kit has no majority cell to compare with.
