Sizing of the carry and propagate cells
=======================================

The device sizes of ``scarp__carry_1`` and ``scarp__propagate_1`` were chosen by simulating each schematic in ngspice at the five corners of ``signoff/domino.limits.toml``. Every deck loads the models as the characteriser does, from the corner's section of the kit's combined library with the passive corner swapped in (res and cap high at ss, low at ff). Every figure below was made at commit 6d5f5e7, from a clean clone, by

run: ``tclsh study/sizing/study.tcl check``

and the keeper lengths by

run: ``tclsh study/sizing/study.tcl keeper carry -lengths "1.6 1.9 2.1 2.2 2.3 2.4 2.6" -widths "0.42 0.47 0.52" -corners "ff_125C_1v95 tt_027C_1v80"``

run: ``tclsh study/sizing/study.tcl keeper propagate -lengths "2.2 2.25 2.28 2.3 2.35" -widths "0.42 0.47 0.52" -corners ff_125C_1v95``

The study covers every described cell of library domino and names each by its cell name without the library prefix and the drive suffix (``carry``, ``propagate``). ``-work DIR`` moves the decks and logs out of ``build/sizing``. At most three ngspice runs are started at once, each on one thread.

Sizes
-----

Every length is 0.15 um except the keepers. Both rails of the carry cell use the same sizes. The study first chose a 0.74 um foot, a 1.00 um precharge pfet and a 0.74/1.00 um output inverter. The cell rows hold at most 0.70 um n and 0.82 um p in one finger, and a foot wider than the stack cannot share its diffusion, so the foot was set to the stack width and the other three to the row limits. The results below are the rerun with these sizes.

=====================  ===================  ===================
Device                 carry (um)           propagate (um)
=====================  ===================  ===================
operand inverter n, p  0.42, 0.55           0.42, 0.55
foot                   0.64                 0.64
evaluate stack         0.64                 0.64
precharge              0.82                 0.82
keeper (hvt) W / L     0.47 / 2.10          0.47 / 2.28
output inverter n, p   0.70, 0.82           0.70, 0.82
=====================  ===================  ===================

Bench conditions
----------------

Every fact about a cell is read from its description (``cells/NAME.char.tcl``) and its schematic (``cells/NAME.cdl``). The description gives the inputs, the legal states, the dynamic nodes with the outputs they drive, and the output functions. A dynamic node is discharged in every legal state whose output function is true with CLK high. The sense of an input on a node follows from that function: positive if raising the input can discharge the node, negative if it can stop the discharge, and both for the operands of the xor. The schematic gives the keepers, which are its ``pfet_01v8_hvt`` devices, and the internal stack nodes, which are the nets other than ports and dynamic nodes that touch only nfet sources and drains.

The schematic is simulated with an estimate of the layout: 1.0 fF on each dynamic node, 0.3 fF on each internal stack node and 6 fF on each output. Every source and drain is also given a diffusion of 0.26 um by its width (``ad``, ``as``, ``pd``, ``ps``), because the schematic alone has no junction capacitance and would understate charge sharing. CLK and the operands have 50 ps edges.

The keeper bench precharges for 1.0 ns and evaluates for 1 us. It is run for every legal state that leaves a node's network off. Inputs that are on sit at their rail, and each off input is moved 0.3 VDD towards turning its device on. For the xor both operands move.

The sharing bench tries every pair of legal full-rail states whose second leaves the node off, with the operands changing either just after CLK falls or 0.15 ns before it rises. An input that can only discharge a node (the carry-in rails) is taken to be driven by an earlier domino stage. It is low in precharge and rises 0.1 ns after CLK in each evaluation that has it high.

The delay bench runs at the typical corner and at the hottest slow corner.

Results
-------

Lowest level of each dynamic node as a share of VDD.

=============  =========  =========  ==========  ==========  ==========  ===========
Corner         keeper D1  keeper D0  narrow D1   sharing D1  sharing D0  propagate keeper / sharing
=============  =========  =========  ==========  ==========  ==========  ===========
tt_027C_1v80   0.990      0.995      0.988       0.880       0.879       0.991 / 0.987
ss_125C_1v60   0.983      0.991      0.980       0.886       0.886       0.984 / 0.974
ss_n40C_1v60   1.000      1.000      0.999       0.879       0.893       0.998 / 0.971
ff_125C_1v95   0.817      0.907      0.794       0.899       0.898       0.816 / 0.993
ff_n40C_1v95   0.987      0.993      0.986       0.892       0.891       0.987 / 0.994
=============  =========  =========  ==========  ==========  ==========  ===========

The first five columns are the carry cell, and narrow D1 has both of its keepers 0.42 um wide. The propagate cell with a 0.42 um keeper reaches 0.793 at ff_125C_1v95.

The keeper row binds at ff_125C_1v95 in the carry state A=0, B=1, CI0=0, CI1=0 (node D1, with A and CI1 at 0.3 VDD) and in the propagate state A=B=0. The worst sharing sequence of the carry cell leaves the internal node X1 (or X0) discharged and then raises the carry-in with both operands off.

Clock to output, slowest state, in ps.

=============  ==================  ==================
Corner         carry rise / fall   propagate rise / fall
=============  ==================  ==================
tt_027C_1v80   237.2 / 207.6       221.0 / 181.2
ss_125C_1v60   369.5 / 298.4       339.4 / 265.4
=============  ==================  ==================

The rise is CLK at half VDD to the output at half VDD. The fall is CLK at half VDD to the output at 10% of VDD, which must be within 0.3 ns at ss_125C_1v60.

Keeper margin
-------------

A keeper holding against a leaking stack works in its linear region, so the held level rises gradually with width. Near 0.8 VDD one 0.05 um step moves it by about 0.023 VDD. The narrowest passing keeper and the failing one beside it can therefore share only that much margin between them. The keeper lengths place the limit near the middle of the step, about 0.017 VDD above it for the chosen width and 0.006 VDD below it for the narrower one. The held level is a DC figure and depends little on extracted capacitance.

The sweeps give the lowest level over every hold state at ff_125C_1v95, where the keeper row binds. At tt_027C_1v80 every carry sizing of the sweep holds 0.986 or more.

=========  ===========  ========  ========  ========
Cell       Length (um)  W 0.42    W 0.47    W 0.52
=========  ===========  ========  ========  ========
carry      1.60         0.846     0.861     0.873
carry      1.90         0.816     0.835     0.851
carry      2.10         0.794     0.817     0.836
carry      2.20         0.784     0.808     0.827
carry      2.30         0.774     0.798     0.818
carry      2.40         0.764     0.789     0.810
carry      2.60         0.743     0.770     0.792
propagate  2.20         0.801     0.823     0.842
propagate  2.25         0.796     0.819     0.838
propagate  2.28         0.794     0.817     0.835
propagate  2.30         0.792     0.815     0.834
propagate  2.35         0.788     0.811     0.830
=========  ===========  ========  ========  ========

At 2.28 um the propagate keeper reaches the levels of the carry keeper at 2.10 um, 0.817 at 0.47 um and 0.794 at 0.42 um. A level can differ by 0.001 between the sweep and the check (0.816 and 0.793 for the propagate keeper), because the time steps of a deck depend on every instance in it.

Comparison with the previous run
--------------------------------

The figures of commit 6303ee8 were made with the typical passive corner at every corner and with each cell's pins, states and nodes written into the study. No figure of the check has moved since, and the sweeps are new to this document. The two runs differ as follows.

==============================================  ==============  ==============
Item                                            6303ee8         6d5f5e7
==============================================  ==============  ==============
passive corner at ss / ff                       typical         high / low
pin order in the carry state names              A, B, CI1, CI0  A, B, CI0, CI1
carry keeper row at ss_125C_1v60, lowest (V)    1.57296         1.57282
propagate keeper lengths swept (um)             no 2.28         with 2.28
==============================================  ==============  ==============

The carry keeper row at ss_125C_1v60 is the only result of the check whose raw value moved, by at most 0.00014 V (both 0.983 VDD). The states now follow the description's pin order, which reorders the instances of that deck. The deck in the old order with the high passive corner gives the old levels, so the passive corner moves none of the check's results.
