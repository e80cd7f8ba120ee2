Sizing of the domino cells
==========================

The keepers of every domino cell are sized on the netlist that ``signoff extract`` writes from the drawn cell, because the keeper row and the keeper_narrow fault are judged there. The other devices were sized by simulating each schematic with an estimate of its layout. Every deck loads the models as the characteriser does, from the corner's section of the kit's combined library with the passive corner swapped in (res and cap high at ss, low at ff).

Sizes
-----

Every length is 0.15 um except the long keeper devices. Both rails of the carry cell use the same sizes. The schematic study first chose a 0.74 um foot, a 1.00 um precharge pfet and a 0.74/1.00 um output inverter, the sizes recorded with its first run at commit 6303ee8. The cell rows hold at most 0.70 um n and 0.82 um p in one finger, and a foot wider than the stack cannot share its diffusion, so the foot was set to the stack width and the other three to the row limits.

=============================  ============  ============  ============  ============  ============  ============
Device                         carry (um)    propagate     bypass4       done4         sum           done2
=============================  ============  ============  ============  ============  ============  ============
operand inverter n, p          0.42, 0.55    0.42, 0.55                                0.42, 0.55
foot                           0.64          0.64          0.64          0.70          0.64          0.64
evaluate stack                 0.64          0.64          0.64          0.70          0.64          0.64
precharge                      0.82          0.82          0.82          0.82          0.82          0.82
stack node precharge                                                     0.42          0.42          0.42
keeper, long (hvt) W / L       0.47 / 2.00   0.47 / 2.15   0.47 / 1.95   0.47 / 4.40   0.47 / 1.30   0.47 / 2.10
keeper, short (hvt) W / L      0.47 / 0.15   0.47 / 0.15   0.47 / 0.15   0.47 / 0.15   0.47 / 0.15   0.47 / 0.15
output inverter n, p           0.70, 0.82    0.70, 0.82    0.70, 0.82    0.70, 0.82    0.70, 2x0.82  0.70, 0.82
=============================  ============  ============  ============  ============  ============  ============

The bypass switch and the completion node take the carry cell's sizes for the parts they share with it, and only their keepers were sized by simulation. The completion node discharges through five devices in series, so its stack and foot take the row's 0.70 um. Its stack nodes under C and D (N2 and N3) are precharged by 0.42 um pfets on CLK.

Keeper
------

Each dynamic node is held by a long ``pfet_01v8_hvt`` from VPWR whose gate is on VGND, in series with a short ``pfet_01v8_hvt`` to the node that is gated by the output. Both have one width. The long device is always on and sets the keeper's strength, and only the short device's gate loads the output.

Three topologies were drawn, extracted and compared.

================  =============================================================  ===============
Topology          Devices from VPWR to the node                                  Gate on output
================  =============================================================  ===============
single            one device gated by the output                                 W x L
short at supply   short device gated by the output, then long always-on device   W x 0.15
short at node     long always-on device, then short device gated by the output   W x 0.15
================  =============================================================  ===============

A keeper gated through its own small inverter was not drawn. It would add two devices and an inverter delay before the keeper lets go of the node, and its inverter's gate would load the dynamic node instead.

Method
~~~~~~

For each topology, long-device length and width of 0.42, 0.47 and 0.52 um, the study writes the cell's schematic with that keeper, draws it with the cell's own layout script, extracts it with ``signoff extract`` and simulates the extracted netlist as it is. The keeper bench is the keeper row's: at ff_125C_1v95, a 1.0 ns precharge and 1 us of evaluation, in every legal hold state of every dynamic node, with inputs that are on at their rail and each off input 0.3 VDD towards on. Its figure is the lowest level of the node over the whole hold. The study runs it at ff_125C_1v95 alone, where the row binds. At the other four corners the schematic study below holds every node at 0.979 VDD or more, with the keeper one step narrower too. The width chosen at a length is the narrowest that holds 0.8 VDD, and the length meets the keeper rule when that width is 0.47 um, so that 0.42 um fails and still simulates. Of the lengths that meet the rule, the one whose nearer margin (the 0.47 um level above the limit or the 0.42 um level below it) is largest is taken.

The delays are taken on the cell at its chosen keeper, at tt_027C_1v80 and ss_125C_1v60, with input transitions of 0.1 ns (20 to 80%) and delays at half VDD, in the slowest legal side state. The loads are 5 fF, the load of the typical table entry, and 5.490 fF, meant as the largest carry rail of the routed rows ``scarp_rows4``: 4.646 fF of routing on C2_0 and the 0.843 fF CI1 pin of the next carry cell. C2_0 is a rail-0 net and drives that cell's CI0 (0.880 fF), so its load is 5.526 fF. The study's figures at 5.490 fF stand as run, 0.036 fF light. The other rails carry 2.760 to 4.350 fF of routing. The width in sites is read from each variant's LEF.

Every figure of this section was made at commit 3651980 by

run: ``tclsh study/sizing/study.tcl topology carry -topologies "single short_at_supply short_at_node" -lengths "1.80 1.85 1.90 1.95 2.00 2.05 2.10 2.15 2.20 2.25 2.30 2.35 2.40" -input CI1 -output CO1 -load 5.490``

run: ``tclsh study/sizing/study.tcl topology propagate -topologies "single short_at_supply short_at_node" -lengths "1.95 2.00 2.05 2.10 2.15 2.20 2.25 2.28 2.30 2.35 2.40 2.45" -input "A B" -output P -load 5.490``

and the rail load by ``make rail-load`` on the rows built at the same commit.

Results
~~~~~~~

Lowest level of the held node as a share of VDD at ff_125C_1v95, at the chosen width and one step narrower, and the study's own delays in ps. The study measures its delays in its own deck. The committed Liberty's figures for the chosen cells are in Domino cells, section Delay. On the arcs that both give at tt they differ from the study's by up to 0.3 ps. The carry's data arc is CI1 to CO1 (A = 1, B = 0). The propagate's is B falling to P with A = 1, its slowest operand edge.

.. list-table::
   :header-rows: 1

   * - Cell
     - Topology
     - W / L (um)
     - Level at W
     - Level at W - 0.05
     - Sites
     - tt CLK, data at 5 fF
     - tt CLK, data at 5.490 fF
     - ss CLK, data at 5 fF
     - ss CLK, data at 5.490 fF
   * - ``scarp__carry_1``
     - single
     - 0.47 / 2.15
     - 0.812
     - 0.789
     - 24
     - 269.7, 247.2
     - 273.4, 250.9
     - 412.6, 365.9
     - 417.5, 370.8
   * - ``scarp__carry_1``
     - short at supply
     - 0.47 / 1.95
     - 0.811
     - 0.789
     - 26
     - 222.2, 200.2
     - 226.1, 204.1
     - 346.8, 300.1
     - 352.3, 305.5
   * - ``scarp__carry_1``
     - short at node (chosen)
     - 0.47 / 2.00
     - 0.810
     - 0.787
     - 26
     - 224.1, 202.4
     - 228.0, 206.3
     - 349.5, 303.1
     - 355.0, 308.6
   * - ``scarp__propagate_1``
     - single
     - 0.47 / 2.35
     - 0.811
     - 0.787
     - 20
     - 259.3, 318.2
     - 262.8, 321.8
     - 392.6, 461.1
     - 397.3, 465.7
   * - ``scarp__propagate_1``
     - short at supply
     - 0.47 / 2.10
     - 0.812
     - 0.788
     - 20
     - 214.9, 274.0
     - 218.6, 277.7
     - 334.1, 402.7
     - 339.2, 407.8
   * - ``scarp__propagate_1``
     - short at node (chosen)
     - 0.47 / 2.15
     - 0.811
     - 0.788
     - 20
     - 209.6, 268.8
     - 213.4, 272.5
     - 324.9, 393.8
     - 330.0, 398.9

The carry's levels are reached on D1 with A = 0 and B = 1, both carry-in rails low or CI0 high, with A and CI1 at 0.3 VDD. The propagate's are reached on D with A = B = 0. The single keeper's lengths from the schematic study, 2.10 um in the carry and 2.28 um in the propagate, leave the narrower keeper 0.794 and 0.794 VDD, within 0.006 of the limit.

Levels over the lengths that meet the rule, and the next length on either side, for W = 0.42 / 0.47 / 0.52 um:

=========  ===============  ======  ============================  =====  ===========================
Cell       Topology         L (um)  Levels, W 0.42 / 0.47 / 0.52  Sites  Rule
=========  ===============  ======  ============================  =====  ===========================
carry      single           2.00    0.804 / 0.826 / 0.843         24     0.42 passes
carry      single           2.05    0.799 / 0.822 / 0.840         24     meets, margin 0.001
carry      single           2.10    0.794 / 0.817 / 0.835         24     meets, margin 0.006
carry      single           2.15    0.789 / 0.812 / 0.831         24     meets, margin 0.011, chosen
carry      single           2.20    0.784 / 0.807 / 0.826         26     meets, margin 0.007
carry      single           2.25    0.779 / 0.803 / 0.822         26     meets, margin 0.003
carry      single           2.30    0.774 / 0.798 / 0.818         26     0.52 needed
carry      short at supply  1.80    0.804 / 0.824 / 0.841         26     0.42 passes
carry      short at supply  1.85    0.799 / 0.820 / 0.837         26     meets, margin 0.001
carry      short at supply  1.90    0.794 / 0.816 / 0.834         26     meets, margin 0.006
carry      short at supply  1.95    0.789 / 0.811 / 0.830         26     meets, margin 0.011, chosen
carry      short at supply  2.00    0.784 / 0.807 / 0.826         26     meets, margin 0.007
carry      short at supply  2.05    0.779 / 0.803 / 0.822         26     meets, margin 0.003
carry      short at supply  2.10    0.774 / 0.798 / 0.818         26     0.52 needed
carry      short at node    1.85    0.802 / 0.823 / 0.839         26     0.42 passes
carry      short at node    1.90    0.797 / 0.818 / 0.836         26     meets, margin 0.003
carry      short at node    1.95    0.792 / 0.814 / 0.832         26     meets, margin 0.008
carry      short at node    2.00    0.787 / 0.810 / 0.828         26     meets, margin 0.010, chosen
carry      short at node    2.05    0.783 / 0.805 / 0.824         26     meets, margin 0.005
carry      short at node    2.10    0.778 / 0.801 / 0.820         26     meets, margin 0.001
carry      short at node    2.15    0.774 / 0.797 / 0.816         26     0.52 needed
propagate  single           2.20    0.801 / 0.823 / 0.842         19     0.42 passes
propagate  single           2.25    0.796 / 0.819 / 0.838         20     meets, margin 0.004
propagate  single           2.28    0.794 / 0.817 / 0.835         20     meets, margin 0.006
propagate  single           2.30    0.792 / 0.815 / 0.834         20     meets, margin 0.008
propagate  single           2.35    0.787 / 0.811 / 0.830         20     meets, margin 0.011, chosen
propagate  single           2.40    0.782 / 0.807 / 0.826         20     meets, margin 0.007
propagate  single           2.45    0.777 / 0.802 / 0.822         20     meets, margin 0.002
propagate  short at supply  1.95    0.802 / 0.824 / 0.842         20     0.42 passes
propagate  short at supply  2.00    0.797 / 0.820 / 0.839         20     meets, margin 0.003
propagate  short at supply  2.05    0.793 / 0.816 / 0.835         20     meets, margin 0.007
propagate  short at supply  2.10    0.788 / 0.812 / 0.831         20     meets, margin 0.012, chosen
propagate  short at supply  2.15    0.784 / 0.808 / 0.827         20     meets, margin 0.008
propagate  short at supply  2.20    0.779 / 0.804 / 0.823         21     meets, margin 0.004
propagate  short at supply  2.25    0.774 / 0.800 / 0.820         21     0.52 needed
propagate  short at node    2.00    0.801 / 0.823 / 0.841         20     0.42 passes
propagate  short at node    2.05    0.797 / 0.819 / 0.837         20     meets, margin 0.003
propagate  short at node    2.10    0.792 / 0.815 / 0.834         20     meets, margin 0.008
propagate  short at node    2.15    0.788 / 0.811 / 0.830         20     meets, margin 0.011, chosen
propagate  short at node    2.20    0.783 / 0.807 / 0.826         21     meets, margin 0.007
propagate  short at node    2.25    0.779 / 0.803 / 0.822         21     meets, margin 0.003
propagate  short at node    2.28    0.776 / 0.800 / 0.820         21     meets, margin 0.000
propagate  short at node    2.30    0.774 / 0.799 / 0.818         21     0.52 needed
=========  ===============  ======  ============================  =====  ===========================

Choice
~~~~~~

Both split keepers are 17 to 19% faster than the single keeper on the carry's CI1 to CO1 arc, at either load and corner, because the output no longer drives a 0.47 x 2.15 um gate. The cost is two sites in the carry cell, which grows from 24 to 26. Its split keeper takes 0.34 um more of each rail than the single keeper at 2.10 um, which gives 25 sites, and the site count is rounded up to an even number. With an odd count the operand pins and jumps between the two feet fall half a met2 pitch off the tracks that the router uses. In a trial whose script is not in the tree (the layout script of commit 8f4002d without its even-site rule, long device 1.80 um), a carry cell of 25 sites took ``make macro`` 645 s and left 5 DRC violations on CLK, where the rows route clean in about 10 s. The propagate cell keeps its 20 sites.

Short at node is chosen for both cells. Short at supply is 2.2 ps faster on the carry's CI1 to CO1 at tt (1%), and 5.3 ps slower on the propagate's CLK to P. While the output is high its short device is off, and the node between its two devices is left to discharge slowly through the long device into the discharged dynamic node. The characteriser then read leakage 20 ns after CLK, while that discharge still draws current. A build of commit 8f4002d, with the short-at-supply cells characterised, failed 7 leakage items of the arcs check of ``signoff run signoff/domino.toml``, with Liberty 1.4 to 200 times above ngspice's steady state. That Liberty was not committed, and the run's report is not in the tree. With the short device at the node, the long device holds the inner node at VPWR in every state.

Bypass switch and completion node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both cells were given the chosen topology, short at node, and their long devices were swept by the same study and rule. The bypass switch's data arc is CI1 to CO1 in the slowest legal state (P = 1, the other inputs low), and the completion node's is D to X with A, B and C high. These figures were made on the sources of commit 9e3eeac by

run: ``tclsh study/sizing/study.tcl topology bypass4 -topologies short_at_node -lengths "1.80 1.85 1.90 1.95 2.00 2.05 2.10 2.15" -input CI1 -output CO1 -load 5``

run: ``tclsh study/sizing/study.tcl topology done4 -topologies short_at_node -lengths "2.00 3.00 4.20 4.30 4.40 4.50 4.60" -input D -output X -load 5``

=========  ======  ============================  =====  ===========================
Cell       L (um)  Levels, W 0.42 / 0.47 / 0.52  Sites  Rule
=========  ======  ============================  =====  ===========================
bypass4    1.80    0.802 / 0.822 / 0.838         16     0.42 passes
bypass4    1.85    0.797 / 0.817 / 0.835         17     meets, margin 0.003
bypass4    1.90    0.792 / 0.813 / 0.831         17     meets, margin 0.008
bypass4    1.95    0.787 / 0.809 / 0.827         17     meets, margin 0.009, chosen
bypass4    2.00    0.782 / 0.805 / 0.823         17     meets, margin 0.005
bypass4    2.05    0.778 / 0.801 / 0.820         18     meets, margin 0.001
bypass4    2.10    0.773 / 0.796 / 0.816         18     0.52 needed
done4      2.00    0.895 / 0.905 / 0.915         12     0.42 passes
done4      3.00    0.855 / 0.868 / 0.879         14     0.42 passes
done4      4.20    0.803 / 0.820 / 0.834         17     0.42 passes
done4      4.30    0.798 / 0.815 / 0.829         17     meets, margin 0.002
done4      4.40    0.792 / 0.810 / 0.824         17     meets, margin 0.008, chosen
done4      4.50    0.787 / 0.805 / 0.820         18     meets, margin 0.005
done4      4.60    0.781 / 0.800 / 0.815         18     0.52 needed
=========  ======  ============================  =====  ===========================

The bypass switch's level is lowest on D1 with P high and CI1 and CR1 held 0.3 VDD towards on, the state in which the group propagates and waits for its carry-in. The completion node's is lowest on DN with A, B and C high and D at 0.3 VDD.

The study's own delays at the chosen keepers, in ps (the committed Liberty's are in Domino cells, section Delay):

=========  ===========  =====================  =====================
Cell       W / L (um)   tt CLK, data at 5 fF   ss CLK, data at 5 fF
=========  ===========  =====================  =====================
bypass4    0.47 / 1.95  208.4, 197.0           321.6, 294.0
done4      0.47 / 4.40  342.6, 224.9           571.2, 340.9
=========  ===========  =====================  =====================

Sum cell and 2-input completion node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both take the other cells' stack, foot and precharge sizes. In the sum cell, B and NB over the foot are shared by the xor and xnor branches, and the carry-in devices sit nearest the dynamic node, so its stack is four devices deep. The sources of the two carry-in devices (X0 and X1) have 0.42 um precharge pfets. In the 2-input node the A pair is nearest the foot and the node between the pairs (N) has one. With them the schematic study's charge-sharing bench holds every node at 1.000 VDD at all five corners (``tclsh study/sizing/study.tcl check -cells "sum done2"`` on the sources of commit 85e20a4).

The sum cell's worst hold state leaks through three paths at once. With A = B = 0, CI0 = 1 and CI1 off, CI1 and both operands are held 0.3 VDD towards on, and each of them opens a path under a fully on device. Its keeper is therefore shorter than the others. These figures were made on the sources of commits 85e20a4 (sum) and 23f907d (done2) by

run: ``tclsh study/sizing/study.tcl topology sum -topologies short_at_node -lengths "0.80 0.85 ... 1.60" -input CI1 -output S -load 15`` (the lengths in steps of 0.05 um)

run: ``tclsh study/sizing/study.tcl topology done2 -topologies short_at_node -lengths "1.80 1.85 1.90 1.95 2.00 2.05 2.10 2.15 2.20" -input B1 -output X -load 5``

=========  ======  ============================  =====  ===========================
Cell       L (um)  Levels, W 0.42 / 0.47 / 0.52  Sites  Rule
=========  ======  ============================  =====  ===========================
sum        1.20    0.803 / 0.821 / 0.836         24     0.42 passes
sum        1.25    0.794 / 0.814 / 0.831         24     meets, margin 0.006
sum        1.30    0.786 / 0.807 / 0.825         24     meets, margin 0.007, chosen
sum        1.35    0.777 / 0.799 / 0.818         24     0.52 needed
done2      1.95    0.801 / 0.821 / 0.837         10     0.42 passes
done2      2.00    0.796 / 0.817 / 0.834         10     meets, margin 0.004
done2      2.05    0.791 / 0.814 / 0.831         10/11  meets, margin 0.009
done2      2.10    0.786 / 0.809 / 0.827         10/11  meets, margin 0.009, chosen
done2      2.15    0.782 / 0.805 / 0.824         11     meets, margin 0.005
done2      2.20    0.777 / 0.800 / 0.820         11     meets, margin 0.000
=========  ======  ============================  =====  ===========================

The sum cell's level is lowest on D in the state above. The 2-input node's is lowest on DN with A1 = 1 and B1 held 0.3 VDD towards on. Of the two lengths with equal margin the study takes the longer one. The sum cell is 23 sites up to a long device of 1.05 um and 24 sites from 1.10 to 1.55 um.

The study's own delays at the chosen keepers, in ps, with S at 15 fF (the port's 10 fF, the last node's pin and a route):

=========  ===========  ==============================  ==============================
Cell       W / L (um)   tt CLK, data                    ss CLK, data
=========  ===========  ==============================  ==============================
sum        0.47 / 1.30  319.8, 224.6 (15 fF)            521.2, 336.5 (15 fF)
done2      0.47 / 2.10  232.2, 189.9 (5 fF)             363.5, 281.4 (5 fF)
=========  ===========  ==============================  ==============================

Output stage of the sum cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

S drives the 10 fF port and the last completion node, whose DONE must trail S0 (design review, finding M4). Its output pfet was swept over one and two fingers of the row on the schematic with the study's layout estimate, CI1 rising 1 ns into evaluation with A = B = 0 and 15 fF on S. The climb is S from half VDD to 90%, and the reset CLK falling to S at 10% of VDD. Two 0.82 um fingers were chosen: they halve the climb of a single finger's width at every corner, at a cost of 4 to 22 ps on the reset. These figures were made at commit 85e20a4 by

run: ``tclsh study/sizing/study.tcl output sum -devices "XOUT_PA XOUT_PB" -widths "0.42 0.62 0.82" -state "A=0 B=0 CI0=0" -input CI1 -output S -load 15``

=============  ==========================  ==========================  ==========================
Corner         2 x 0.42: delay, climb      2 x 0.62: delay, climb      2 x 0.82: delay, climb
=============  ==========================  ==========================  ==========================
tt_027C_1v80   233.3, 153.7                198.7, 108.2                183.7, 85.8
ss_125C_1v60   363.5, 211.7                309.4, 146.8                287.6, 117.6
ss_n40C_1v60   368.3, 237.8                308.4, 170.2                274.3, 126.3
ff_125C_1v95   175.5, 117.9                153.9, 85.7                 146.2, 71.1
ff_n40C_1v95   161.7, 118.7                137.1, 84.0                 129.5, 69.0
=============  ==========================  ==========================  ==========================

Second simulations
~~~~~~~~~~~~~~~~~~

The keeper level is checked by a separate deck, ``study/crosscheck/keeper.sp``, which holds the carry cell's extracted netlist in its worst hold state at ff_125C_1v95 and finds the level of D1 by an operating point with D1 set high, not by the study's transient. ``make crosscheck`` runs it against the study's keeper bench for the same state and passes within 0.01 VDD. The same deck with both keeper devices doubled (``m=2``) moves the level by about 0.09 VDD, so a factor of 2 in keeper current is caught.

Signoff does not simulate ``min_pulse_width``, so the carry's CLK high pulse at tt_027C_1v80 is checked by ``study/crosscheck/pulse.sp``. It applies a pulse 10% shorter and 10% longer than the Liberty value, in the side state, input transition and load at which the characteriser finds the width, and judges each by the characteriser's criterion (the output reaches 0.9 VDD). The shorter pulse must fail the cell, which is the case when any output misses its level, and the longer one must work on every output. ``make crosscheck`` runs it. With candidates 1.2 times apart the Liberty value could lie up to 20% above the true least width, and the shorter pulse worked on both outputs, so the characteriser's candidates are now 1.05 times apart.

Figures of ``make crosscheck`` at commit 3651980:

==================================================  ============
Check                                               Figure
==================================================  ============
keeper, D1 by operating point                       0.8138 VDD
keeper, D1 lowest over the hold (study's bench)     0.8099 VDD
keeper, operating point with both devices m=2       0.9090 VDD
CLK min_pulse_width_high, tt_027C_1v80 Liberty      0.2242 ns
CO1 at 0.9 / 1.1 times (A = 1, B = 0, CI1 = 1)      0.826 / 0.980 VDD
CO0 at 0.9 / 1.1 times (A = B = 0, CI1 = CI0 = 0)   0.783 / 0.967 VDD
==================================================  ============

In a trial with the 1.2 ladder on the cells of commit 8f4002d, whose Liberty and deck state are not in the tree, the width came out at 0.2662 ns and the shorter pulse reached 0.959 VDD on CO1 and 0.943 VDD on CO0. The Liberty committed at 8f4002d, from older cells, gives 0.3195 ns.

Schematic study
---------------

Every device but the keepers was sized by ``study/sizing/study.tcl check``. Each cell's facts are read from its description (``cells/NAME.char.tcl``) and its schematic (``cells/NAME.cdl``). A dynamic node is discharged in every legal state whose output function is true with CLK high. The sense of an input on a node follows from that function: positive if raising the input can discharge the node, negative if it can stop the discharge, and both for the operands of the xor. The keepers are the schematic's ``pfet_01v8_hvt`` devices, and the internal stack nodes are the nets other than ports and dynamic nodes that touch only nfet sources and drains.

The schematic is simulated with an estimate of the layout: 1.0 fF on each dynamic node, 0.3 fF on each internal stack node and 6 fF on each output. Every source and drain is also given a diffusion of 0.26 um by its width, because the schematic alone has no junction capacitance and would understate charge sharing. CLK and the operands have 50 ps edges. The keeper bench is the one above, and "narrow" makes both devices of every keeper 0.05 um narrower.

The sharing bench tries every pair of legal full-rail states whose second leaves the node off, with the operands changing either just after CLK falls or 0.15 ns before it rises. An input that can only discharge a node (the carry-in rails) is taken to be driven by an earlier domino stage. It is low in precharge and rises 0.1 ns after CLK in each evaluation that has it high. The delay bench runs at the typical corner and at the hottest slow corner.

These figures were made at commit 3651980 by

run: ``tclsh study/sizing/study.tcl check -work build/sizing/check``

Lowest level of each dynamic node as a share of VDD. The first five columns are the carry cell, and narrow D1 has both devices of both keepers 0.05 um narrower.

=============  =========  =========  ==========  ==========  ==========  ===========
Corner         keeper D1  keeper D0  narrow D1   sharing D1  sharing D0  propagate keeper / sharing
=============  =========  =========  ==========  ==========  ==========  ===========
tt_027C_1v80   0.989      0.994      0.988       0.861       0.861       0.990 / 0.990
ss_125C_1v60   0.982      0.991      0.979       0.865       0.865       0.983 / 0.979
ss_n40C_1v60   0.999      0.999      0.999       0.852       0.868       0.998 / 0.975
ff_125C_1v95   0.810      0.902      0.787       0.889       0.887       0.810 / 0.994
ff_n40C_1v95   0.986      0.993      0.985       0.877       0.876       0.986 / 0.995
=============  =========  =========  ==========  ==========  ==========  ===========

The schematic's keeper levels at ff_125C_1v95 equal the extracted ones of the keeper study to 0.001. The worst sharing sequence of the carry cell leaves the internal node X1 (or X0) discharged and then raises the carry-in with both operands off. At ss_n40C_1v60 it is A = B = 1 then A = B = 0 with CI1 high, the operands changing just after CLK falls.

Clock to output, slowest state, in ps. The rise is CLK at half VDD to the output at half VDD. The fall is CLK at half VDD to the output at 10% of VDD, which must be within 0.3 ns at ss_125C_1v60.

=============  ==================  ==================
Corner         carry rise / fall   propagate rise / fall
=============  ==================  ==================
tt_027C_1v80   194.6 / 176.8       174.9 / 148.4
ss_125C_1v60   307.9 / 245.9       276.6 / 209.8
=============  ==================  ==================

These schematic delays are for 6 fF and 50 ps edges. The keeper study and the Liberty give the delays of the extracted cells.
