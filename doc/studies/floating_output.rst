Floating gated output in sleep
==============================

Purpose
-------

When the footer switch of a power domain opens, the gated ground VGND is no
longer held at VSS and drifts toward VDD. A gated cell whose output held 0
when sleep started loses its pull-down, and its output follows VGND upward.
If that output feeds an always-on receiver, the receiver input passes through
the region where both of its devices conduct. This study measures how much
current such a receiver draws and for how long, using knot_maj3_1 as the
gated driver.

Setup
-----

The bench is ``benches/study_floating_output.sp``. It includes the
schematic of knot_maj3_1 as a subcircuit with A, B and C at 0, so X is 0
before sleep. VGND connects to VSS through an ideal switch (ngspice ``sw``
model, ron of 1 ohm, roff of 1e12 ohm) controlled by a SLEEP source that falls
from 1.2 V to 0 at 1 us. X drives an always-on inverter with its NMOS source
on VSS (sg13_lv_nmos, w=0.74u, l=0.13u) and its PMOS on VDD (sg13_lv_pmos,
w=1.12u, l=0.13u), which matches sg13g2_inv_1, plus 10 fF to ground. The
receiver has its own supply source so that its current can be read
separately.

A second copy of the receiver, driven by a DC source, is swept from 0 to
1.2 V in 1 mV steps to give its supply current against input voltage. The
transient runs to 600 us with a 100 ns step. Times in the results are simulated
times, with sleep starting at 1 us, unless they are given as time after sleep. All runs use the mos_tt corner
of the kit's low-voltage MOS library at 1.2 V and 25 C in ngspice 45 with one
thread.

Results
-------

The figures come from ``benches/run_deck.sh benches/study_floating_output.sp cells/knot_maj3_1.spice`` on commit 122217c.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Receiver peak supply current (DC sweep)
     - 13.50 uA
   * - Input voltage at the peak
     - 0.607 V
   * - Receiver supply current with input at 0
     - 33.9 pA
   * - Receiver supply current with input at 0.4 V and 0.8 V
     - 0.84 uA and 1.25 uA
   * - Initial rise rate of X after sleep
     - 4.7 mV/us (X is 42 mV at 10 us)
   * - Time after sleep for X to reach 0.4 V
     - 136 us
   * - Time after sleep for X to reach 0.8 V
     - 456 us
   * - Time the receiver draws more than 1 uA
     - 326 us (from 140 us to 467 us)
   * - VGND and X at 200 us
     - 0.516 V and 0.516 V
   * - Receiver supply current at 200 us
     - 6.42 uA
   * - Ratio to the current with input at 0, at 200 us
     - 1.9e5
   * - Peak receiver current in the transient
     - 13.50 uA at 281 us
   * - Ratio to the current with input at 0, at the transient peak
     - 4.0e5
   * - VGND, X and receiver current at 600 us
     - 0.930 V, 0.930 V and 50 nA

Discussion
----------

The case holds at tt. X stays tied to VGND through the on pull-down of the
output stage, so it rises with VGND, at 4.7 mV/us at first. It enters the
receiver's high-current region about 140 us after sleep starts and stays
there for about 326 us. During that time the receiver draws up to 13.5 uA,
about 4e5 times its current with a valid low input. At that peak a single
floating net draws as much supply current as about 4e5 always-on inverters
with valid inputs. At 600 us X is still rising and the
receiver current has fallen to 50 nA, which is still about 1500 times the
valid-input figure.

Limitations
-----------

Only the tt corner was run. At the ff corner and at high temperature the
leakage that charges VGND is larger, so the window is expected to come
earlier and be shorter. At the ss corner and at low temperature it is
expected to come later and last longer. The bench uses the schematic only. No extracted netlist, wiring
capacitance on VGND or other cells sharing the rail were included, and these
change the drift time. The study does not cover Q of the retention
flip-flops, which is three-state in sleep. The standby_domain bench, which is
not built yet, is to judge a domain's outputs, Q among them (signoff/pending,
bench:standby_domain).

Remedies
--------

The fix is not built yet. It consists of a gated inverter and buffer in the
library, a SLEEP-controlled clamp on every net that leaves a gated domain,
and a block standby-current row (Design review, case C4). signoff/pending
lists each part.

Running the bench
-----------------

Run the bench from the top of the repository through the deck runner, with
the schematic of knot_maj3_1 as the netlist under test.

.. code-block:: sh

   benches/run_deck.sh benches/study_floating_output.sp cells/knot_maj3_1.spice

The runner loads the kit from ``$PDK_ROOT/ihp-sg13g2`` and runs ngspice with
one thread in ``build/runs/study_floating_output``, where the netlist is
copied as ``dut.spice``. It prints each figure as a name followed by its value
and keeps the full log in ``run.log`` in that folder.
