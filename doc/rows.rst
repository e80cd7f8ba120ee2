Routed rows
===========

``scarp_rows8`` is the domino logic of the 8-bit macro: eight rows of the sky130hs ``unit`` site, bit 0 at the bottom, built by ``make macro`` from the netlist that ``macro/netlist.tcl`` writes. Every row holds a propagate, a sum and a carry cell, and the block holds the bypass switches, the group propagates and the completion tree. It lacks only the precharge drivers, so CLK enters on a pin. Rows alternate between orientations R0 and R180, and every row has the same width, 61.92 um. The block is 61.92 x 27.38 um with its margins (1695 um2). It is the routed block of ``signoff/domino.toml``.

Floorplan
---------

Each column is as wide as its widest cell, with a tap site before it and one at the end of the row. Rows 3 and 7 end the two bypass groups and hold the group's completion node and bypass switch. The completion tree takes a pair node in each odd row, its 4-input node in row 4, and bit 0's second sum cell and the last node in row 0. Columns that a row does not use hold taps and fill.

=========  ======================  ====  ===============================================
Column     Cell                    Site  Rows
=========  ======================  ====  ===============================================
propagate  ``scarp__propagate_1``  1     all
sum        ``scarp__sum_1``        22    all
group      ``scarp__done4_1``      47    3 and 7 (group propagate), 4 (the tree's node)
group      ``scarp__done2_1``      47    0 (the last node)
carry      ``scarp__carry_1``      65    all
side       ``scarp__bypass4_1``    92    3 and 7
side       ``scarp__sum_1``        92    0 (S0F)
done       ``scarp__done2_1``      117   1, 3, 5 and 7 (pair nodes)
=========  ======================  ====  ===============================================

The last node stands beside bit 0's sum cell, so that S0 carries only a short route to it (design review, finding M4). S0F crosses the carry cell of row 0 to reach it. Its route does not enter the sum margin, since S0 stays low in every addition whose DONE follows S0F.

VPWR and VGND run on the met1 rails and reach six met4 stripes, one over the middle of each column. OpenROAD routes every signal on met1 to met5 with the placement fixed. met5 takes the long horizontal runs of the operands, the carries and CLK over the carry cells. In ``make macro`` at commit 83bc1a6 the router finished in 34.7 s with no violation.

Ports
-----

==============  =========  ==============================  ===============================================
Port            Direction  Layer and edge                  Meaning
==============  =========  ==============================  ===============================================
A[7:0], B[7:0]  input      met3, left, at each bit's row   operands, static while CLK is high
CI1, CI0        input      met2, bottom                    dual-rail carry-in C0, both low in precharge
CLK             input      met3, left, near mid height     high evaluates, low precharges
S[7:0]          output     met3, left, at each bit's row   sum, low in precharge
DONE            output     met3, left, above bit 0's pins  completion, low in precharge
CO1, CO0        output     met2, top                       dual-rail carry-out C8, on the columns of CI
VPWR, VGND      supply     met4                            supplies
==============  =========  ==============================  ===============================================

The plan had the sum pins on the right edge. Several floorplans were routed in trials whose floorplan scripts are not in the tree. With the sum cells right of the carry cells, the completion nodes beyond them and the sum pins on the right edge, the router stood at 40 violations after ten iterations on met1 to met4 and at 2 on met1 to met5 (329 s). With the sum cells left of the carry cells and their pins on the left edge, it stood at 29 on met1 to met4 and finished clean on met1 to met5. Every violation sat in the middle of a carry cell, where its operand and CLK pins reach only a few met2 tracks (finding R17) and the carry rails now also branch to the sum cells and the pair nodes.

Nets
----

C\ *k*\ _1 and C\ *k*\ _0 are the carry into bit *k*. Bit 3's carry cell drives R4, the ripple carry into the bypass switch of row 3, whose output is C4. G0 is the group propagate P0 P1 P2 P3 from the completion node of row 3, which takes P3 on A (its own row, first to arrive) and P0 on D. R8, G1 and the carry-out belong to row 7 in the same way, and the bypass switch of row 7 takes C4 as its group carry-in. The propagate outputs P0 to P7 stay inside the block (design review, finding R17).

The sum cell of bit *k* takes the bit's operands and C\ *k*. Bit 0's second sum cell takes CI1 on CI0 and CI0 on CI1 and drives S0F. The pair node of odd row *k* takes C\ *k* on A, nearest its foot, and C\ *k+1* on B, and drives DONE\ *k*\ *k+1* (DONE12 to DONE78, with C8 the carry-out). The tree's node takes DONE12 on A to DONE78 on D and drives CARRIES. The last node takes S0 on A1, S0F on A0, CARRIES on B1 and DONE itself on B0, and drives DONE. B0 is held low until the node fires, which the plan's tie to VGND would do (design review, finding R21).

The carry rail loads, from a Magic extraction of the merged GDS with the rails labelled from the DEF, are given by ``make rail-load``. Each rail's load is its routing and the input pins of every cell on it, the sum cells and pair nodes included. At commit 83bc1a6 the largest is C4_0 with 19.785 fF: 15.774 fF of routing and the CI0 pins of carry cell 4, bypass switch 7 and sum cell 4 and the B0 pin of pair node 3. The carry-to-carry rails carry 12.299 to 16.964 fF, about three times the 3.461 to 5.314 fF that they had without the sum cells and the tree (commit 9e3eeac). R4 and R8 carry 3.697 to 5.116 fF.

Bypass lead
-----------

``make bypass-lead`` (``benches/bypass/bypass.tcl``) times the bypass on the extracted rows. Magic extracts the merged GDS hierarchically with every routed net labelled from the DEF, and the bench checks that each net of the extraction reaches the cell pins that the DEF gives it. Each vector drives the operands from time 0, raises CLK at 1 ns and one carry-in rail 2 ns later, after both group propagates are high. The carry-out rails carry 10 fF, the most that the adder's port table allows on CO1 and CO0 (The 8-bit adder, section Ports). A carry is valid when its rising rail crosses half VDD, and its other rail must stay below 0.1 VDD. The lead of a group is its bit-3 ripple carry (C3 or C7) less its carry-out (C4 or C8), both timed from the group's carry-in, and it must be positive. Every vector propagates through all eight bits: A and B are FF and 00, 00 and FF, 0F and F0, and A5 and 5A, each with a carry-in of 1 and of 0.

At commit 83bc1a6 (``make bypass-lead``, 293 s on 7 ngspice runs, while other jobs shared the cores):

=============  ===============  ==============  ===============  ==============
Corner         group 0 least    C3, C4 (ps)     group 1 least    C7, C8 (ps)
=============  ===============  ==============  ===============  ==============
tt_027C_1v80   581.8 ps         892.9, 311.2    626.0 ps         958.2, 332.1
ss_125C_1v60   892.5 ps         1339.0, 446.5   950.1 ps         1451.9, 501.9
=============  ===============  ==============  ===============  ==============

Both least leads come from A = FF, B = 00 with a carry-in of 0. The bypass saves two carry stages: C3 follows the carry-in through three carry cells and C4 through one bypass switch. With the sum cells and the tree on the carry rails, each ripple stage takes about 100 ps more at tt_027C_1v80 than in the carry rows alone (commit 9e3eeac: C3 at 607.2 ps, C4 at 228.2 ps, least lead 378.9 ps), so the lead has grown while the whole ripple has slowed (design review, finding R22).

As a hand calculation from ``lib/domino_tt_027C_1v80.lib``, three carry cells from CI1 to CO1 at the rail loads of C1_1, C2_1 and C3_1 (13.170, 15.934 and 13.597 fF), each in its slowest side state, take 262.3 + 302.3 + 294.9 = 859.5 ps. The first has a 0.1 ns input transition and each later one the transition of the one before (164.9 and 191.3 ps). The bypass switch from CI1 to CO1 at C4_1's 19.075 fF takes 294.6 ps at a 0.1 ns input transition. That gives a lead of 564.9 ps against 603.4 to 643.0 ps from the bench for a carry-in of 1 (C3 at 907.1 to 946.7 ps, C4 at 303.7 ps).
