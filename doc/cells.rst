Domino cells
============

Every cell is one row of the sky130hs ``unit`` site (0.48 x 3.33 um) with 0.49 um met1 rails on its top and bottom edges, li1 rails under them, and the n-well and select split at y = 1.66 um as the hs cells draw them. The cells hold no well ties and rely on the platform's ``sky130_fd_sc_hs__tapvpwrvgnd_1``. Devices are drawn by Magic's sky130 generators and placed by the procedures in ``layout/``, and every size is read from the cell's CDL.

Each domino cell is footed. It precharges while CLK is low, and its outputs are low then. While CLK is high it evaluates, and each output rises at most once. The output inverter is skewed for a fast rise.

The port, area and delay tables also list the static delay cell ``scarp__delay3_1`` of the delay-line library, whose design is given in Delay line. It has no clock and no keeper.

Keeper
------

Every dynamic node has a keeper of two ``pfet_01v8_hvt`` devices of one width in series between VPWR and the node. The long device (XKEEPL) sits at VPWR with its gate tied to VGND, so it is always on and sets the keeper's strength. The short device (XKEEPS, L = 0.15 um) sits at the node and is gated by the output. Only the short gate loads the output, and the node between the two devices stays at VPWR in every state.

.. include:: tables/keepers.rst

The width is the narrowest on the grid of 0.42 um plus steps of 0.05 um that meets the keeper row at every corner on the netlist that ``signoff extract`` writes, and the long device's length is chosen so that this width is 0.47 um. One step narrower means both devices of every keeper of the cell 0.05 um narrower at their own lengths (0.42 / 0.15 and 0.42 / 2.00 um in the carry cell, in both rails), in the schematic and in the layout alike. A keeper one step narrower must fail the keeper row. The study behind these sizes is given in Sizing of the domino cells, section Keeper.

The sum cell's keeper is the shortest, 1.30 um, because its worst hold state leaks through three paths at once: with A = B = 0 and CI0 = 1, CI1 and both operands are held 0.3 VDD towards on, each under a fully on device. The completion node's keeper is more than twice as long as the others. Its worst hold state (A = B = C = 1, D held 0.3 VDD towards on) leaks through one partly open device at the top of a stack whose other devices are fully on, and in the keeper study a 0.42 um keeper of 2.00 um still held 0.895 VDD there, so the rule's narrower keeper does not fail until the length reaches 4.30 um (Sizing of the domino cells, section Keeper).

Ports
-----

.. include:: tables/ports.rst

A and B of the carry, sum and propagate cells are static and must be stable 0.2 ns before CLK rises. CI1 and CI0 are never high together, nor are CR1 and CR0, and each input of the bypass switch and the completion node rises at most once while CLK is high, as the output of an earlier domino stage does. Every cell also has VPWR, VGND, VPB and VNB. Signal pins are met1 segments on the cell's internal lanes, reached by via1 from met2.

In each rail of the bypass switch the group propagate P is nearest the foot and the group's carry-in CI nearest the dynamic node, since P settles first. The ripple carry CR pulls the node down on its own. In the completion node the inputs are stacked in the order they are expected, A nearest the foot and D nearest the dynamic node. As the group propagate of a bypass group, the cell takes its own row's P on A and the farthest row's on D. The two stack nodes under C and D have 0.42 um precharge pfets of their own, so that the dynamic node shares charge with at most the node under B.

In the sum cell the carry-in rails are last to arrive and sit nearest the dynamic node, over an xor branch (CI0) and an xnor branch (CI1) that share the B and NB devices over the foot. The sources of both carry-in devices are precharged. With its carry-in pins swapped, the same cell gives the false rail of a sum. In the 2-input completion node the A pair sits nearest the foot and the B pair over it, and the node between them is precharged, so the pair that is expected first goes on A.

Area
----

.. include:: tables/area.rst

The carry cell holds both rails, their keepers and its own operand inverters, so it stands for roughly two majority gates and two inverters of a static design. Each rail's keeper takes about 3.0 um of the p row, and the cell's site count is kept even so that its middle pins stay on the router's met2 tracks (design review, finding R16). The bypass switch holds two rails of an a21o each, with their keepers, in 17 sites. Most of the completion node's p row is its 4.40 um keeper (design review, finding R19). The sum cell holds its operand inverters, a nine-device network and two output pfets in 24 sites, and the 2-input completion node takes 11.

Delay
-----

.. include:: tables/delay.rst

Signoff's arcs check re-simulates every table of the library and holds it within 5% or 2 ps.

The carry-in to carry-out arc, the one that ripples, is still slower than the static majority gate at this load, though the split keeper took 43 ps off it: with a single 0.47 x 2.10 um keeper gated by the output, the Liberty committed at 5c8880a gives 245.5 ps, read the same way. The output inverter is limited to 0.70 um n and 0.82 um p by the row. The falling edges are faster because precharge only resets the output inverter. The bypass switch's carry-in arc is what the bypass saves against three ripple stages of the carry cell. The completion node's evaluation from CLK is slow because five devices in series discharge its node, but in the macro its last input arrives well after CLK, and its D to X arc is the one that counts. The sum cell is faster than ``xor3_1`` on both arcs, since its operands are settled before CLK and only the carry-in passes through the stack. Its two output pfets are sized for the port's 10 fF and the last completion node (Sizing of the domino cells, section Output stage of the sum cell).

LEF
---

Each cell's LEF is written by Magic from the layout, on the ``unit`` site, with CLASS CORE. VPWR and VGND are the met1 rails, and a signal pin holds its net's li1, met1 and met2 shapes. VPB and VNB are pins on the n-well and the p-well with no metal. They stay there because signoff's lef check holds a well pin to its well, and a met1 VPB on the rail would sit off its own net and join VPB to VPWR, which the schematic keeps apart.

The sky130hs technology LEF has no well layers, so OpenROAD warns once for each well of each cell LEF and loads VPB and VNB as pins with no shape::

   [WARNING ODB-0176] error: undefined layer (pwell) referenced
   [WARNING ODB-0176] error: undefined layer (nwell) referenced

This is expected. A block connects them with ``add_global_connection`` (VPB to VPWR, VNB to VGND), as ``macro/route.tcl`` does, and the wells are tied by the platform's tap cells. OpenROAD also notes ODB-0220 for the NOWIREEXTENSIONATPIN statement that Magic writes, which it ignores.

Verilog
-------

Each model (``cells/NAME.v``) is written by ``char/verilog.tcl`` from the cell's description and the committed ``lib/domino_tt_027C_1v80.lib``. Each specify delay is the middle entry of its table, the greatest over the side states. VPWR, VGND, VPB and VNB are ports under ``USE_POWER_PINS``, after the signal ports and in the kit's order, and supply nets otherwise. An output follows the cell's function while VPWR and VPB are 1 and VGND and VNB are 0, and is X otherwise. Verilator keeps no path delays, so a ``verilator lint_off SPECIFYIGN`` pair surrounds the specify block and no warning is turned off for the whole file.

``iverilog -g2012 -gspecify`` and ``verilator --lint-only -Wall`` are clean on every model, with and without ``USE_POWER_PINS``. A testbench written from the description drives each model in Icarus, with the supplies connected, through one precharge and evaluate cycle in every legal input state and compares each output with the description's function. These run in ``make check`` (``tests/cells/verilog.test``).

Characterisation
----------------

``char/`` writes one library for each corner of the domino configuration, from the netlist that ``signoff extract`` writes. The tables are 5 by 5, over input transitions of 0.01 to 0.6 ns and loads of 0.5 to 30 fF, with delays at 50% and transitions between 20% and 80% of VDD. Data arcs carry one table for each side state, selected by ``when``. Leakage is given for every legal state, the hot ff corner included. It is the supply current of an operating point in that state, with each node of the cell set where a 20 ns transient left it, because the completion node's precharged stack nodes take microseconds to settle after CLK rises (design review, finding R18). CLK has a ``min_pulse_width`` for its low phase (the precharge that the cell needs) and for its high phase, found by the characteriser's own pulse search over candidates 1.05 times apart. Signoff does not simulate pulse widths for this kind of library. The carry's high pulse at tt_027C_1v80 is checked by a separate deck, 10% shorter and 10% longer (Sizing of the domino cells, Second simulations), and the other figures rest on the search alone.
