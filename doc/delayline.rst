Delay line
==========

The delay line ``scarp_delayline`` times the bundled-data peer. REQ clocks the peer's input registers, and the same edge passes through the delay line to become STROBE, which clocks the output registers. The line is K copies of the static delay cell ``scarp__delay3_1`` in series, all set by one code S2 S1 S0 (code = 4 S2 + 2 S1 + S0). Code 0 is the shortest delay, and each step adds about one unit. K and the unit are chosen so that a code near the middle of the range covers the peer's worst register-to-register path at ss_125C_1v60. The line is placed and routed by OpenROAD as a block of its own, with the wells tied inside.

=====  =========  ====================================
Port   Direction  Function
=====  =========  ====================================
A      input      REQ
S0     input      code, bit 0
S1     input      code, bit 1
S2     input      code, bit 2
X      output     A delayed, STROBE
VPWR   supply     power
VGND   supply     ground
=====  =========  ====================================

Peer path estimate
------------------

The estimate gives the path that the line must cover before the peer exists. Its figures are for the cells as drawn, with no layout parasitics inside the cells and none from routing, so the routed peer will be slower.

A stand-in for the peer (``estimate_adder8``) holds A, B and the carry-in in registers, adds them with ``+`` and registers S and the carry-out on the same clock. Yosys maps it onto the peer's subset of sky130hs cells, less the clock buffers that only CTS adds: ``inv``, ``buf`` (drives 1, 2 and 4), ``nand2``, ``nor2``, ``and2``, ``or2``, ``xor2``, ``xnor2``, ``maj3``, ``fa``, ``dfxtp`` and ``conb`` (drive 1). Every other cell of the library goes to ``dfflibmap`` and ``abc`` as ``-dont_use``, as the flow's DONT_USE list does. ABC builds a ripple adder of 8 ``maj3_1`` and 16 ``xnor2_1`` between 26 ``dfxtp_1``.

OpenSTA times the netlist with the hs Liberty at tt 25 C and 1.80 V from the OpenROAD-flow-scripts sky130hs platform, since the installed PDK holds only the hd library. Every net carries a fixed 2 fF of wire, set by ``set_load``, which replaces the library's wire-load model. The worst register-to-register path is the carry chain, with every edge falling:

#. ``dfxtp_1`` CLK to Q, a register of A or B of bit 0
#. ``maj3_1`` A to X, the carry of bit 0
#. seven ``maj3_1`` C to X, the carries of bits 1 to 7
#. ``dfxtp_1`` D, the carry-out register

For the same reason there are no SPICE netlists of the hs cells, so Magic extracts ``dfxtp_1`` and ``maj3_1`` from the platform's GDS with devices only (``ext2spice lvs``, no parasitic capacitance). ngspice simulates the path's own cells in series with the characteriser's model section of each corner. Each net is loaded with the Liberty capacitance of the pins that it drives off the path, plus the same 2 fF of wire, and the estimate stops if pins and wire differ from the load in the OpenSTA report by more than 0.1 fF. CLK is ideal, with a 50 ps ramp. The other inputs of each ``maj3_1`` are held one high and one low, and both assignments are simulated. The slower assignment, at every corner, holds C high and B low in the first carry and B high and A low in each later carry.

Clock-to-Q is from CLK to Q and the logic from Q to the endpoint, both at half VDD. The setup time is not simulated. It is the tt Liberty's 128.1 ps for a falling D, scaled at each corner by that corner's logic delay over the tt_027C_1v80 logic delay (the ratio column).

===========================  ===============  ==========  ==========  ==========  =====
Corner                       Clock-to-Q (ps)  Logic (ps)  Setup (ps)  Total (ps)  Ratio
===========================  ===============  ==========  ==========  ==========  =====
tt 25 C Liberty (OpenSTA)    217.2            1704.1      128.1       2049.4
tt_027C_1v80                 160.4            1378.6      128.1       1667.1      1.000
ss_125C_1v60                 238.7            1996.7      185.5       2421.0      1.448
ss_n40C_1v60                 235.8            2280.7      211.9       2728.4      1.654
ff_125C_1v95                 131.3            1038.8      96.5        1266.6      0.754
ff_n40C_1v95                 120.5            1048.2      97.4        1266.1      0.760
===========================  ===============  ==========  ==========  ==========  =====

The path takes 2.42 ns at ss_125C_1v60, 1.45 times its 1.67 ns at tt_027C_1v80. At tt the simulated path is 19% faster than the Liberty's, which was characterised on the cells with their parasitics, and the figures at the other corners are likely low by a similar share. Note that ss_n40C_1v60 is slower than ss_125C_1v60, by 13% on the whole path, because at 1.60 V the higher threshold voltages at -40 C cost more than the higher mobility gains. That corner will set the code unless the delay cell slows down from 125 C to -40 C in the same proportion.

The figures were made at commit b3196e8 by ``make estimate`` (``tclsh study/estimate/run.tcl``), which writes them to ``build/estimate/results.txt``.
