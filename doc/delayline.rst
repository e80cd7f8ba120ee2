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

Delay cell
----------

``scarp__delay3_1`` is four static inverters in series, A to N1 to N2 to N3 to X. The first two are long and weak (L = 0.35 um), and each of their outputs, N1 and N2, carries four pfet varactors whose gate is the node and whose source and drain are one code input. With the code input at VPWR, a varactor's channel forms whenever the node is more than a threshold below VPWR, and it loads the node with its whole gate. With the code input at VGND, no channel can form, and only the depletion and overlap capacitance is left. The loads are binary weighted, so each code step adds one unit. Because N1 and N2 move in opposite directions, every edge of A sees one rising node under load, and the rising and falling steps come out close.

=====================  =============  ==========  ==========
Devices                Gate           W (um)      L (um)
=====================  =============  ==========  ==========
input, middle nfet     A, N1          0.42        0.35
input, middle pfet     A, N1          0.82        0.35
buffer, output nfet    N2, N3         0.42        0.15
buffer, output pfet    N2, N3         0.82        0.15
S0 varactor            N1, N2         0.42        0.50
S1 varactor            N1, N2         0.82        0.51
S2 varactors, two      N1, N2         0.82        0.51
=====================  =============  ==========  ==========

The cell is 24 sites wide, 11.52 x 3.33 um or 38.36 um2 (signoff's lvs figure), against 10.01 um2 for ``sky130_fd_sc_hd__dlygate4sd3_1``. It holds a 3-bit range of delays that the kit cell does not have, and most of its width is the varactor strips in the p row. No input has met2, and each input can take a via on at least three met2 tracks. The committed Liberty gives these delays at an input slew of 0.1 ns and a load of 5 fF.

======  ======================  ======================  ======================  ======================
Code    tt_027C_1v80 rise (ps)  tt_027C_1v80 fall (ps)  ss_125C_1v60 rise (ps)  ss_125C_1v60 fall (ps)
======  ======================  ======================  ======================  ======================
0       524.2                   557.0                   786.4                   797.6
1       558.9                   587.4                   837.2                   839.2
2       591.3                   614.9                   884.3                   876.9
3       625.7                   644.6                   934.7                   917.5
4       657.7                   671.5                   981.5                   954.4
5       691.9                   700.7                   1031.6                  994.3
6       723.8                   727.2                   1078.2                  1030.7
7       757.9                   756.0                   1128.2                  1070.1
======  ======================  ======================  ======================  ======================

In the Liberty, each code is one timing group from A to X under a ``when`` on S2 S1 S0, and the Verilog model has one conditional path for each code. X does not depend on the code in logic, so the code pins have no arcs, and they are meant to be held static.

Length and step
---------------

The line is three cells long. The estimate below gives 2.42 ns for the peer's worst path at ss_125C_1v60, on cells without their parasitics. At tt the kit's Liberty, which includes them, gives 1.23 times the simulated path (2049.4 against 1667.1 ps), so the path is taken as 2.98 ns at ss_125C_1v60 for sizing. Three cells give 3.10 ns at code 4 and 2.96 ns at code 3 at that corner, so code 4 covers the estimate and codes 0 to 3 and 5 to 7 lie on either side of it. Each further cell would add about 0.84 ns at code 0 and move the covering code below 0. The length is the make variable ``DELAYLINE_LENGTH``, and it will be set again from the routed peer's own timing.

Line bench
----------

The ``line`` bench (``benches/line/line.tcl``) runs on the extracted block at every corner of ``signoff/delayline.toml``. A ramp of 0.1 ns (20 to 80%) drives A up and, 25 ns later, down, X carries 5 fF, and each code is one transient. The bench prints the delay of each edge at half VDD, the mean step of each edge ((code 7 less code 0) / 7) and the DNL, the largest difference between a step and the mean step in mean steps, over both edges. The delays below are of the rising edge, which strobes the peer's output registers, from ``signoff run signoff/delayline.toml`` at commit cd26d24 (SIGNOFF PASS, 13 checks passed).

======  ============  ============  ============  ============  ============
Code    tt_027C_1v80  ss_125C_1v60  ss_n40C_1v60  ff_125C_1v95  ff_n40C_1v95
======  ============  ============  ============  ============  ============
0       1663.6        2522.6        2824.5        1277.6        1172.1
1       1766.1        2672.3        2962.1        1365.8        1245.4
2       1861.3        2811.3        3085.1        1449.4        1314.0
3       1963.0        2960.1        3221.3        1536.8        1386.6
4       2057.5        3098.4        3343.2        1619.9        1454.7
5       2158.6        3246.6        3478.5        1706.6        1526.9
6       2252.8        3384.6        3599.6        1789.3        1594.6
7       2353.7        3532.6        3734.6        1875.7        1666.5
step    98.6          144.3         130.0         85.4          70.6
DNL     0.074         0.073         0.085         0.055         0.072
======  ============  ============  ============  ============  ============

Delays and steps are in ps, and DNL is in mean steps, against a limit of 0.5.

Corner that sets the code
~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives, for each corner, the sizing estimate of the peer's path (the simulated path times 1.23) and the lowest code whose line delay covers it.

=============  =================  ================  ===========================
Corner         Peer path (ps)     Lowest code       Line at code 4 over ss_125C
=============  =================  ================  ===========================
tt_027C_1v80   2049               4                 0.664 (peer 0.689)
ss_125C_1v60   2976               4                 1
ss_n40C_1v60   3354               5                 1.079 (peer 1.127)
ff_125C_1v95   1557               4                 0.523 (peer 0.523)
ff_n40C_1v95   1556               6                 0.470 (peer 0.523)
=============  =================  ================  ===========================

By these figures ff_n40C_1v95 sets the code, two codes above ss_125C_1v60, and ss_n40C_1v60 needs one code more. The cell's delay falls from 125 C to -40 C as an inverter chain's does, while the estimated maj3 carry chain of the peer does not, so the line runs relatively fast at both cold corners. The design review gives the finding (R20).

Routed block
------------

``scarp_delayline`` is the delay line as a block: ``DELAYLINE_LENGTH`` copies of ``scarp__delay3_1`` in series on rows of the sky130hs ``unit`` site, all set by one code on S2 S1 S0. ``make delayline`` builds it with a length of 3 unless ``DELAYLINE_LENGTH`` says otherwise. ``delayline/netlist.tcl`` writes the structural netlist and the CDL, ``delayline/route.tcl`` places and routes it in OpenROAD, and ``blocks/merge_gds.py`` merges the GDS from the DEF, the platform's tap and fill cells and the delay cell's own GDS. The build leaves the database, DEF, routed netlist, abstract LEF and GDS in ``build/delayline/``.

Instance ``x0`` takes A, each cell's X drives the next cell's A, and the last cell drives X. The net between two cells is named after the cell that it enters, so ``stage3`` is the A of ``x3``.

Floorplan
~~~~~~~~~

The rows hold equal numbers of cells, and the count per row is the one that makes the block closest to square, fewer rows winning a tie. The chain snakes: even rows run from left to right in orientation R0, and odd rows from right to left in R180, so that each cell's output stands beside the next cell's input and the chain turns upwards at the row ends. Adjacent rows share a rail.

Each row starts and ends with a ``sky130_fd_sc_hs__tapvpwrvgnd_1`` site and has one between each group of cells, where a group is as many cells as fit in the 28 sites between two taps that are at most 14 um apart (the platform's tap distance). The placement is computed by the script and fixed, so it depends on no seed. The rest of each row is filled with the platform's fill cells. The die reaches 0.37 um past the outer rails, as in the routed rows. At a length of 3 the line is three rows of one cell, 12.48 x 10.73 um, and it routes with no violation in 1.5 s (``.ci/run`` at commit 1c497e1).

The met1 rails are joined by two met4 stripes 1.6 um wide, VGND a third of the way in from the left and VPWR a third in from the right, each on the site grid. They carry the block's supply pins. OpenROAD routes the signals on met1 to met4, and the block must end with no violation in the router's DRC.

Ports
~~~~~

==========  =========  =====  ==============================================  =====================
Pin         Direction  Layer  Edge                                            Meaning
==========  =========  =====  ==============================================  =====================
A           input      met3   left, at the height of ``x0``'s A               line input
S0, S1, S2  input      met3   left, on the free tracks nearest ``x0``'s pins  delay code, static
X           output     met3   the side nearer the last cell, at its X         delayed A
VPWR        supply     met4   the right-hand stripe                           power, and the n-well
VGND        supply     met4   the left-hand stripe                            ground, and the p-well
==========  =========  =====  ==============================================  =====================

The block has no VPB and VNB. The wells are tied inside through the taps, and the CDL puts each cell's VPB on VPWR and its VNB on VGND. The taps and fill hold no devices and are not in the CDL.

Second simulation
-----------------

``make crosscheck-line`` (``study/crosscheck/line.tcl``, run by ``make check``) times the line at code 4 at tt_027C_1v80 twice, with an input slew of 0.1 ns and 5 fF on X. OpenSTA reads the routed netlist, the committed tt Liberty and the SPEF that OpenROAD extracts from the routed block, with case analysis on S2 S1 S0, and ngspice runs the bench's deck on the block as signoff extracts it. The check fails unless the two agree within 10%. At commit f4b458e (``make crosscheck-line``), OpenSTA gave 1.9551 ns and ngspice 2.0575 ns, a ratio of 0.950.

The Liberty itself is closer than that. Three of the cell's own extracted netlists in series, with no block wiring, took 1.9375 ns in ngspice in a trial whose deck is not in the tree, against 1.9249 ns from OpenSTA without the SPEF. The rest of the difference is the coupling of the cells' inner nodes to the routing and the supply stripes over them, which the block's extraction holds and neither the Liberty nor the SPEF does. A line in a block is therefore about 5% slower than its Liberty says.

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
