.. written by tclsh study/tables.tcl (make doc); do not edit

Sizes are read from the committed ``lef/NAME.lef`` and hd areas from the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib``. A cell that stands for more than one hd cell is given their total area.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
     - Nearest hd cell
     - hd area (um2)
   * - ``scarp__bypass4_1``
     - 17
     - 8.16 x 3.33
     - 27.17
     - ``sky130_fd_sc_hd__a21o_1`` (twice)
     - 15.01
   * - ``scarp__carry_1``
     - 26
     - 12.48 x 3.33
     - 41.56
     - ``sky130_fd_sc_hd__maj3_1``
     - 10.01
   * - ``scarp__delay3_1``
     - 24
     - 11.52 x 3.33
     - 38.36
     - ``sky130_fd_sc_hd__dlygate4sd3_1``
     - 10.01
   * - ``scarp__done2_1``
     - 11
     - 5.28 x 3.33
     - 17.58
     - ``sky130_fd_sc_hd__o22a_1``
     - 8.76
   * - ``scarp__done4_1``
     - 17
     - 8.16 x 3.33
     - 27.17
     - ``sky130_fd_sc_hd__and4_1``
     - 8.76
   * - ``scarp__propagate_1``
     - 20
     - 9.60 x 3.33
     - 31.97
     - ``sky130_fd_sc_hd__xor2_1``
     - 8.76
   * - ``scarp__sum_1``
     - 24
     - 11.52 x 3.33
     - 38.36
     - ``sky130_fd_sc_hd__xor3_1``
     - 23.77
