Sizing of the carry and propagate cells
=======================================

The device sizes of ``scarp__carry_1`` and ``scarp__propagate_1`` were chosen by simulating each schematic in ngspice with the kit's combined models at the five corners of the specification. Every figure below was made by

run: ``tclsh study/sizing/study.tcl check``

and the keeper lengths by

run: ``tclsh study/sizing/study.tcl keeper carry -lengths "1.6 1.9 2.1 2.2 2.3 2.4 2.6" -widths "0.42 0.47 0.52" -corners "ff_125C_1v95 tt_027C_1v80"``

run: ``tclsh study/sizing/study.tcl keeper propagate -lengths "2.2 2.25 2.3 2.35" -widths "0.42 0.47 0.52" -corners ff_125C_1v95``

Sizes
-----

Every length is 0.15 um except the keepers. Both rails of the carry cell use the same sizes.

=====================  ===================  ===================
Device                 carry (um)           propagate (um)
=====================  ===================  ===================
operand inverter n, p  0.42, 0.55           0.42, 0.55
foot                   0.74                 0.74
evaluate stack         0.64                 0.64
precharge              1.00                 1.00
keeper (hvt) W / L     0.47 / 2.10          0.47 / 2.28
output inverter n, p   0.74, 1.00           0.74, 1.00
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
tt_027C_1v80   0.989      0.994      0.989       0.891       0.891       0.991 / 0.991
ss_125C_1v60   0.983      0.991      0.980       0.898       0.898       0.984 / 0.980
ss_n40C_1v60   0.999      0.999      0.999       0.893       0.903       0.998 / 0.977
ff_125C_1v95   0.812      0.905      0.789       0.910       0.909       0.813 / 0.995
ff_n40C_1v95   0.986      0.993      0.986       0.901       0.901       0.987 / 0.996
=============  =========  =========  ==========  ==========  ==========  ===========

The first five columns are the carry cell, and narrow D1 has both of its keepers 0.42 um wide. The propagate cell with a 0.42 um keeper reaches 0.789 at ff_125C_1v95.

The keeper row binds at ff_125C_1v95 in the carry state A=0, B=1, CI1=0 (node D1, with A and CI1 at 0.3 VDD) and in the propagate state A=B=0. The worst sharing sequence of the carry cell leaves the internal node X1 (or X0) discharged and then raises the carry-in with both operands off.

Clock to output, slowest state, in ps.

=============  ==================  ==================
Corner         carry rise / fall   propagate rise / fall
=============  ==================  ==================
tt_027C_1v80   218.5 / 188.1       203.6 / 166.4
ss_125C_1v60   340.3 / 268.6       313.4 / 242.1
=============  ==================  ==================

The rise is CLK at half VDD to the output at half VDD. The fall is CLK at half VDD to the output at 10% of VDD, which must be within 0.3 ns at ss_125C_1v60.

Keeper margin
-------------

A keeper holding against a leaking stack works in its linear region, so the held level rises gradually with width. Near 0.8 VDD one 0.05 um step moves it by about 0.023 VDD. The narrowest passing keeper and the failing one beside it can therefore share only that much margin between them. The keeper lengths place the limit near the middle of the step, about 0.012 VDD on either side. The held level is a DC figure and depends little on extracted capacitance.
