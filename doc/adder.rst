The 8-bit adder
===============

``scarp_adder8`` is the self-timed 8-bit adder of the library: eight rows of the sky130hs ``unit`` site, one bit each, bit 0 at the bottom, with a propagate, a carry and a sum cell in every row, a bypass switch at the top of each 4-bit group, and a completion tree that raises DONE once every carry and the sum of bit 0 are valid. REQ drives the rows' CLK through ``scarp__precharge_8`` drivers and the tree's CLK through a ``scarp__precharge_4``. Its domino logic, with the sum cells and the completion tree, is built and routed as ``scarp_rows8`` (Routed rows), whose CLK still enters on a pin. The drivers are not built yet and stand in ``signoff/pending``, so REQ below is the port that the macro is built to.

Ports
-----

The loads are the specification's. DONE can be trusted only within them: a heavier load on a sum delays S but not DONE, so every bench of the macro loads S, CO1 and CO0 with exactly the most and DONE with exactly the least.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and edge
     - Load
     - Meaning
   * - REQ
     - input
     - met3
     -
     - high evaluates, low precharges
   * - A[7:0], B[7:0]
     - input
     - met3, left, at each bit's row
     -
     - operands, static
   * - CI1, CI0
     - input
     - met2, bottom
     -
     - dual-rail carry-in, both low during precharge
   * - S[7:0]
     - output
     - met3, left, at each bit's row
     - at most 10 fF each
     - sum, low during precharge
   * - CO1, CO0
     - output
     - met2, top, on the columns of CI1 and CI0
     - at most 10 fF each
     - dual-rail carry-out C8
   * - DONE
     - output
     - met3, left, above bit 0's pins
     - at least 2 fF
     - high once the addition is complete
   * - VPWR, VGND
     - supply
     - met4
     -
     - supplies

The sum and DONE pins are on the left edge, beside the operands, where the sum cells stand. The plan had the sums on the right edge. With the sum cells right of the carry cells and their pins there, the router had not finished the rows after ten iterations (Routed rows, section Ports).

Handshake
---------

.. list-table::
   :header-rows: 1

   * - Phase
     - Condition
     - Value
   * - Operand set-up
     - A and B stable before REQ rises
     - 0.2 ns
   * - Operand hold
     - A and B stable until DONE falls
     -
   * - Carry-in
     - one rail rises at or after REQ rises, and both are low again before REQ rises next
     -
   * - Evaluate
     - REQ stays high until DONE has risen
     -
   * - Precharge
     - REQ stays low at least
     - 1.0 ns

The operand hold runs to DONE's fall and not REQ's, because CLK follows REQ by the drivers' delay, and a footed operand path that is still evaluating would raise the second rail of a carry.
