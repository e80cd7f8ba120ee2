.. written by tclsh study/tables.tcl (make doc); do not edit

Ports and functions are those of the cell descriptions (``cells/NAME.char.tcl``). A domino cell's function is the one while its clock is high.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Outputs
     - Function
   * - ``scarp__bypass4_1``
     - CI0, CI1, CR0, CR1, P, CLK
     - CO1, CO0
     - CO1 = CR1 + P CI1, CO0 = CR0 + P CI0
   * - ``scarp__carry_1``
     - A, B, CI0, CI1, CLK
     - CO1, CO0
     - CO1 = A B + CI1 (A + B), CO0 = !A !B + CI0 (!A + !B)
   * - ``scarp__delay3_1``
     - A, S0, S1, S2
     - X
     - X = A after a delay set by S2 S1 S0
   * - ``scarp__done2_1``
     - A0, A1, B0, B1, CLK
     - X
     - X = (A1 + A0) (B1 + B0)
   * - ``scarp__done4_1``
     - A, B, C, D, CLK
     - X
     - X = A B C D
   * - ``scarp__propagate_1``
     - A, B, CLK
     - P
     - P = A ^ B
   * - ``scarp__sum_1``
     - A, B, CI0, CI1, CLK
     - S
     - S = CI0 (A ^ B) + CI1 !(A ^ B)
