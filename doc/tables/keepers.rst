.. written by tclsh study/tables.tcl (make doc); do not edit

The keeper devices are the ``sky130_fd_pr__pfet_01v8_hvt`` devices of each cell's schematic (``cells/NAME.cdl``). The short device is the one gated by the output.

.. list-table::
   :header-rows: 1

   * - Cell
     - Keepers
     - Short device W / L (um)
     - Long device W / L (um)
   * - ``scarp__bypass4_1``
     - 2
     - 0.47 / 0.15
     - 0.47 / 1.95
   * - ``scarp__carry_1``
     - 2
     - 0.47 / 0.15
     - 0.47 / 2.00
   * - ``scarp__done2_1``
     - 1
     - 0.47 / 0.15
     - 0.47 / 2.10
   * - ``scarp__done4_1``
     - 1
     - 0.47 / 0.15
     - 0.47 / 4.40
   * - ``scarp__propagate_1``
     - 1
     - 0.47 / 0.15
     - 0.47 / 2.15
   * - ``scarp__sum_1``
     - 1
     - 0.47 / 0.15
     - 0.47 / 1.30
