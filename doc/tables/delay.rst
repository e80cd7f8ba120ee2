.. written by tclsh study/tables.tcl (make doc); do not edit

Delays are read from the committed ``lib/LIBRARY_tt_027C_1v80.lib`` of each cell's library and from the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib`` at a 0.1 ns input transition and a 5 fF load. Each is the slowest side state of its arc, interpolated in its table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Delay (ps)
     - hd cell and arc
     - hd delay (ps)
   * - ``scarp__bypass4_1``
     - CLK rise to CO1 rise (evaluation)
     - 208.4
     - ``a21o_1`` A1 rise to X rise
     - 129.9
   * - ``scarp__bypass4_1``
     - CLK fall to CO1 fall (precharge)
     - 164.8
     - ``a21o_1`` A1 fall to X fall
     - 183.3
   * - ``scarp__bypass4_1``
     - CI1 rise to CO1 rise
     - 196.7
     - ``a21o_1`` A1 rise to X rise
     - 129.9
   * - ``scarp__bypass4_1``
     - CR1 rise to CO1 rise
     - 176.9
     - ``a21o_1`` B1 rise to X rise
     - 104.4
   * - ``scarp__carry_1``
     - CLK rise to CO1 rise (evaluation)
     - 224.1
     - ``maj3_1`` A rise to X rise
     - 178.6
   * - ``scarp__carry_1``
     - CLK fall to CO1 fall (precharge)
     - 183.2
     - ``maj3_1`` A fall to X fall
     - 377.0
   * - ``scarp__carry_1``
     - CI1 rise to CO1 rise
     - 202.2
     - ``maj3_1`` C rise to X rise
     - 187.3
   * - ``scarp__carry_1``
     - A fall to CO0 rise
     - 292.8
     - ``maj3_1`` A fall to X fall
     - 377.0
   * - ``scarp__delay3_1``
     - A rise to X rise (code 0)
     - 524.2
     - ``dlygate4sd3_1`` A rise to X rise
     - 568.9
   * - ``scarp__delay3_1``
     - A rise to X rise (code 7)
     - 757.9
     - ``dlygate4sd3_1`` A rise to X rise
     - 568.9
   * - ``scarp__delay3_1``
     - A fall to X fall (code 0)
     - 557.0
     - ``dlygate4sd3_1`` A fall to X fall
     - 588.4
   * - ``scarp__delay3_1``
     - A fall to X fall (code 7)
     - 756.0
     - ``dlygate4sd3_1`` A fall to X fall
     - 588.4
   * - ``scarp__done2_1``
     - CLK rise to X rise (evaluation)
     - 232.2
     - ``o22a_1`` A1 rise to X rise
     - 162.9
   * - ``scarp__done2_1``
     - CLK fall to X fall (precharge)
     - 146.3
     - ``o22a_1`` A1 fall to X fall
     - 236.5
   * - ``scarp__done2_1``
     - B1 rise to X rise
     - 189.6
     - ``o22a_1`` B1 rise to X rise
     - 156.1
   * - ``scarp__done4_1``
     - CLK rise to X rise (evaluation)
     - 342.5
     - ``and4_1`` A rise to X rise
     - 193.8
   * - ``scarp__done4_1``
     - CLK fall to X fall (precharge)
     - 146.6
     - ``and4_1`` A fall to X fall
     - 178.5
   * - ``scarp__done4_1``
     - D rise to X rise
     - 224.6
     - ``and4_1`` D rise to X rise
     - 212.4
   * - ``scarp__propagate_1``
     - CLK rise to P rise (evaluation)
     - 209.6
     - ``xor2_1`` A to X rise
     - 194.2
   * - ``scarp__propagate_1``
     - CLK fall to P fall (precharge)
     - 157.5
     - ``xor2_1`` A to X fall
     - 186.1
   * - ``scarp__propagate_1``
     - A to P rise
     - 257.1
     - ``xor2_1`` A to X rise
     - 194.2
   * - ``scarp__sum_1``
     - CLK rise to S rise (evaluation)
     - 272.3
     - ``xor3_1`` A to X rise
     - 405.4
   * - ``scarp__sum_1``
     - CLK fall to S fall (precharge)
     - 163.1
     - ``xor3_1`` A to X fall
     - 424.2
   * - ``scarp__sum_1``
     - CI1 rise to S rise
     - 177.2
     - ``xor3_1`` C to X rise
     - 225.5

``scarp__delay3_1`` is shown at code 0 and code 7 of S2 S1 S0, the ends of its range, rather than at its slowest side state.
