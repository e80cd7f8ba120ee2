Domino cells
============

Every cell is one row of the sky130hs ``unit`` site (0.48 x 3.33 um) with 0.49 um met1 rails on its top and bottom edges, li1 rails under them, and the n-well and select split at y = 1.66 um as the hs cells draw them. The cells hold no well ties and rely on the platform's ``sky130_fd_sc_hs__tapvpwrvgnd_1``. Devices are drawn by Magic's sky130 generators and placed by the procedures in ``layout/``, and every size is read from the cell's CDL.

Each domino cell is footed. It precharges while CLK is low, and its outputs are low then. While CLK is high it evaluates, and each output rises at most once. The output inverter is skewed for a fast rise.

Keeper
------

Every dynamic node has a keeper of two ``pfet_01v8_hvt`` devices of one width in series between VPWR and the node. The long device (XKEEPL) sits at VPWR with its gate tied to VGND, so it is always on and sets the keeper's strength. The short device (XKEEPS, L = 0.15 um) sits at the node and is gated by the output. Only the short gate loads the output, and the node between the two devices stays at VPWR in every state.

.. include:: tables/keepers.rst

The width is the narrowest on the grid of 0.42 um plus steps of 0.05 um that meets the keeper row at every corner on the netlist that ``signoff extract`` writes, and the long device's length is chosen so that this width is 0.47 um. One step narrower means both devices of every keeper of the cell 0.05 um narrower at their own lengths (0.42 / 0.15 and 0.42 / 2.00 um in the carry cell, in both rails), in the schematic and in the layout alike. A keeper one step narrower must fail the keeper row. The study behind these sizes is given in Sizing of the domino cells, section Keeper.

The completion node's keeper is more than twice as long as the others. Its worst hold state (A = B = C = 1, D held 0.3 VDD towards on) leaks through one partly open device at the top of a stack whose other devices are fully on, and a 0.42 um keeper of 2.00 um still holds 0.895 VDD there, so the rule's narrower keeper does not fail until the length reaches 4.30 um (Sizing of the domino cells, section Keeper).

Ports
-----

.. include:: tables/ports.rst

A and B of the carry and propagate cells are static and must be stable 0.2 ns before CLK rises. CI1 and CI0 are never high together, nor are CR1 and CR0, and each input of the bypass switch and the completion node rises at most once while CLK is high, as the output of an earlier domino stage does. Every cell also has VPWR, VGND, VPB and VNB. Signal pins are met1 segments on the cell's internal lanes, reached by via1 from met2.

In each rail of the bypass switch the group propagate P is nearest the foot and the group's carry-in CI nearest the dynamic node, since P settles first. The ripple carry CR pulls the node down on its own. In the completion node the inputs are stacked in the order they are expected, A nearest the foot and D nearest the dynamic node. As the group propagate of a bypass group, the cell takes its own row's P on A and the farthest row's on D. The two stack nodes under C and D have 0.42 um precharge pfets of their own, so that the dynamic node shares charge with at most the node under B.

Area
----

Areas are signoff's figures from ``signoff run signoff/domino.toml`` at commit 9e3eeac. The hd areas are the kit's Liberty values at tt 25 C.

.. include:: tables/area.rst

The carry cell holds both rails, their keepers and its own operand inverters, so it stands for roughly two majority gates and two inverters of a static design. Each rail's keeper takes about 3.0 um of the p row, and the cell's site count is kept even so that its middle pins stay on the router's met2 tracks (design review, finding R16). The bypass switch holds two rails of an a21o each, with their keepers, in 17 sites. Most of the completion node's p row is its 4.40 um keeper (design review, finding R19).

Delay
-----

Delays at tt_027C_1v80 with a 0.1 ns input transition and a 5 fF load, read from ``lib/domino_tt_027C_1v80.lib`` at commit 9e3eeac and from the kit's ``sky130_fd_sc_hd__tt_025C_1v80`` Liberty by ``tclsh study/compare.tcl -own lib/domino_tt_027C_1v80.lib -kit $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib``. Each figure is the slowest side state of the arc, interpolated in its table. Signoff re-simulates every table of the own library within 5% or 2 ps.

.. include:: tables/delay.rst

The carry-in to carry-out arc, the one that ripples, is still slower than the static majority gate at this load, though the split keeper took 43 ps off it: with a single 0.47 x 2.10 um keeper gated by the output it was 245.5 ps at commit 5c8880a. The output inverter is limited to 0.70 um n and 0.82 um p by the row. The falling edges are faster because precharge only resets the output inverter. The bypass switch's carry-in arc (196.7 ps) is what the bypass saves against three ripple stages of about 200 ps each. The completion node's evaluation from CLK is slow because five devices in series discharge its node, but in the macro its last input arrives well after CLK, and D to X is 224.6 ps.

Characterisation
----------------

``char/`` writes one library for each corner of the domino configuration, from the netlist that ``signoff extract`` writes. The tables are 5 by 5, over input transitions of 0.01 to 0.6 ns and loads of 0.5 to 30 fF, with delays at 50% and transitions between 20% and 80% of VDD. Data arcs carry one table for each side state, selected by ``when``. Leakage is given for every legal state, the hot ff corner included. It is the supply current of an operating point in that state, with each node of the cell set where a 20 ns transient left it, because the completion node's precharged stack nodes take microseconds to settle after CLK rises (design review, finding R18). CLK has a ``min_pulse_width`` for its low phase (the precharge that the cell needs) and for its high phase, found by the characteriser's own pulse search over candidates 1.05 times apart. Signoff does not simulate pulse widths for this kind of library. The carry's high pulse at tt_027C_1v80 is checked by a separate deck, 10% shorter and 10% longer (Sizing of the domino cells, Second simulations), and the other figures rest on the search alone.
