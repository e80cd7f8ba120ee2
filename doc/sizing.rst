Sizing of the carry and propagate cells
=======================================

The device sizes of ``scarp__carry_1`` and ``scarp__propagate_1`` were chosen by simulating each schematic in ngspice with the kit's combined models at the five corners of the specification. Every figure below was made at commit 6303ee8 by

run: ``tclsh study/sizing/study.tcl check``

and the keeper lengths by

run: ``tclsh study/sizing/study.tcl keeper carry -lengths "1.6 1.9 2.1 2.2 2.3 2.4 2.6" -widths "0.42 0.47 0.52" -corners "ff_125C_1v95 tt_027C_1v80"``

run: ``tclsh study/sizing/study.tcl keeper propagate -lengths "2.2 2.25 2.3 2.35" -widths "0.42 0.47 0.52" -corners ff_125C_1v95``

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

The schematic is simulated with an estimate of the layout: 1.0 fF on each dynamic node, 0.3 fF on each internal stack node and 6 fF on each output. Every source and drain is also given a diffusion of 0.26 um by its width (``ad``, ``as``, ``pd``, ``ps``), because the schematic alone has no junction capacitance and would understate charge sharing. CLK and the operands have 50 ps edges.

The keeper bench precharges for 1.0 ns and evaluates for 1 us. It is run for every legal state that leaves a node's network off. Inputs that are on sit at their rail, and each off input is moved 0.3 VDD towards turning its device on. For the xor both operands move.

The sharing bench tries every pair of legal full-rail states whose second leaves the node off, with the operands changing either just after CLK falls or 0.15 ns before it rises. Carry-in rails rise 0.1 ns after CLK in each evaluation that has them high.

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

The keeper row binds at ff_125C_1v95 in the carry state A=0, B=1, CI1=0 (node D1, with A and CI1 at 0.3 VDD) and in the propagate state A=B=0. The worst sharing sequence of the carry cell leaves the internal node X1 (or X0) discharged and then raises the carry-in with both operands off.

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
