Routed rows
===========

``scarp_rows8`` is the carry part of the 8-bit macro: eight rows of the sky130hs ``unit`` site, bit 0 at the bottom, built by ``make macro`` from the netlist that ``macro/netlist.tcl`` writes. Rows alternate between orientations R0 and R180, and every row has the same width, 40.80 um. The block is 40.80 x 27.38 um with its margins. It is the routed block of ``signoff/domino.toml``.

Floorplan
---------

Each column is one cell wide with a tap site before it and one at the end of the row. Rows 3 and 7 end the two bypass groups and hold the group's completion node and bypass switch. The other rows leave those columns to taps and fill.

=========  ======================  ====  ===============
Column     Cell                    Site  Rows
=========  ======================  ====  ===============
propagate  ``scarp__propagate_1``  1     all
group      ``scarp__done4_1``      22    3 and 7
carry      ``scarp__carry_1``      40    all
bypass     ``scarp__bypass4_1``    67    3 and 7
=========  ======================  ====  ===============

VPWR and VGND run on the met1 rails and reach four met4 stripes, one over the middle of each column. OpenROAD routes every signal on met1 to met4 with the placement fixed.

Ports
-----

==============  =========  ==============================  ===============================================
Port            Direction  Layer and edge                  Meaning
==============  =========  ==============================  ===============================================
A[7:0], B[7:0]  input      met3, left, at each bit's row   operands, static while CLK is high
CI1, CI0        input      met2, bottom                    dual-rail carry-in C0, both low in precharge
CLK             input      met3, left, near mid height     high evaluates, low precharges
CO1, CO0        output     met2, top                       dual-rail carry-out C8, on the columns of CI
VPWR, VGND      supply     met4                            supplies
==============  =========  ==============================  ===============================================

Nets
----

C\ *k*\ _1 and C\ *k*\ _0 are the carry into bit *k*. Bit 3's carry cell drives R4, the ripple carry into the bypass switch of row 3, whose output is C4. G0 is the group propagate P0 P1 P2 P3 from the completion node of row 3, which takes P3 on A (its own row, first to arrive) and P0 on D. R8, G1 and the carry-out belong to row 7 in the same way, and the bypass switch of row 7 takes C4 as its group carry-in. The propagate outputs P0 to P7 stay inside the block (design review, finding R17).

The carry rail loads, from a Magic extraction of the merged GDS with the rails labelled from the DEF, are given by ``make rail-load``. At commit 9e3eeac the largest is C4_1 with 8.468 fF: 6.449 fF of routing and the CI1 pins of carry cell 4 and bypass switch 7. The carry-to-carry rails carry 3.461 to 5.314 fF, pins included.

Bypass lead
-----------

``make bypass-lead`` (``benches/bypass/bypass.tcl``) times the bypass on the extracted rows. Magic extracts the merged GDS hierarchically with every routed net labelled from the DEF, and the bench checks that each net of the extraction reaches the cell pins that the DEF gives it. Each vector drives the operands from time 0, raises CLK at 1 ns and one carry-in rail 2 ns later, after both group propagates are high. The carry-out rails carry 10 fF, the most that the adder's port table allows on CO1 and CO0 (The 8-bit adder, section Ports). A carry is valid when its rising rail crosses half VDD, and its other rail must stay below 0.1 VDD. The lead of a group is its bit-3 ripple carry (C3 or C7) less its carry-out (C4 or C8), both timed from the group's carry-in, and it must be positive. Every vector propagates through all eight bits: A and B are FF and 00, 00 and FF, 0F and F0, and A5 and 5A, each with a carry-in of 1 and of 0.

At commit 9e3eeac (``make bypass-lead``, 126 s on 7 ngspice runs):

=============  ===============  ==============  ===============  ==============
Corner         group 0 least    C3, C4 (ps)     group 1 least    C7, C8 (ps)
=============  ===============  ==============  ===============  ==============
tt_027C_1v80   378.9 ps         607.2, 228.2    338.9 ps         600.3, 261.4
ss_125C_1v60   604.3 ps         940.9, 336.5    545.8 ps         943.7, 398.0
=============  ===============  ==============  ===============  ==============

The least lead of group 0 comes from A = 00, B = FF with a carry-in of 1, and that of group 1 from A = FF, B = 00 with a carry-in of 0. The bypass saves two carry stages: C3 follows the carry-in through three carry cells and C4 through one bypass switch. Group 1's lead is about 40 ps shorter, because the bypass switch of row 7 drives the 10 fF carry-out load and the wire to the top edge.

As a hand calculation from ``lib/domino_tt_027C_1v80.lib`` at a 0.1 ns input transition, three carry cells from CI1 to CO1 at the rail loads of C1_1, C2_1 and C3_1 (4.115, 4.201 and 4.983 fF) take 194.5 + 195.3 + 202.0 = 591.8 ps in their slowest side state, and the bypass switch from CI1 to CO1 at C4_1's 8.468 fF takes 221.5 ps. That gives a lead of 370.3 ps against 378.9 to 411.9 ps from the bench for a carry-in of 1 (C3 at 607.2 to 640.2 ps, C4 at 228.2 ps).
