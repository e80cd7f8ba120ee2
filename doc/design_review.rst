Design review
=============

The plan (scarp-adder architecture) was examined before any design work by working concrete cases through it at the worst corner. Each finding below comes with its failing case, and the plan was changed to the fix given for it. A finding counts as covered once its test or run exists. The Status column says whether the test or run behind a finding is built, and where it has run, which run and what it gave. Findings R12 to R16 came up while the first two cells were drawn and sized, R15 and R16 in the keeper study. R17 to R19 came up with the bypass switch, the completion node and the eight routed rows, R20 with the delay line, and R21 to R25 with the sum cell, the 2-input completion node and the rows that hold them. M1 and M4 come from a review of the macro's plan.

The figures of R1 to R11, M1 and M4 are hand estimates and decks of the plans' reviews. No deck or script for them is in the tree, and the benches that will measure them are named in the Covered by column. The figures of R12 to R25 name the run that made them, or say that they come from a trial whose script is not in the tree.

Where a status gives signoff's verdict, the run is ``.ci/run`` on a clean clone of commit 5cc8ab4, whose ``make check`` ends with ``signoff run signoff/domino.toml``: SIGNOFF OPEN, with 12 checks passed and spec open, whose 19 rows all stand in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - With C1 to C8 as the only inputs of the completion tree, A = B = 0 and a carry-in of 1 arriving 1 ns after REQ, every bit kills its carry and DONE rises near 0.5 ns at tt. S0 follows CI1 and rises only near 1.1 ns, so S is read as 0x00.
     - A last ``scarp__done2_1`` takes the carry-in pair nearest ground and the ``scarp__done4_1`` output on top, so DONE also waits for the carry-in.
     - late carry-in pairs of the add bench (add_wrong, add_sum_margin), completion_cut fault
     - replaced by M1, whose last node checks S0's two rails instead of the carry-in pair
   * - R2
     - high
     - Operands were free to change at REQ's fall, but CLK follows REQ by 0.1 to 0.3 ns. A5 rising while bit 5 still evaluates pulls CO1 down through the footed A B path within about 50 ps, and both rails of C6 end up high (add.overlap near 1.0).
     - Operands and carry-in are held until DONE falls. The tree's CLK is taken from the far end of the main CLK net, so DONE falls only after CLK is low in every row.
     - add bench, whose operands change when DONE falls (add_overlap, add_wrong)
     - waits for the full macro and the add bench
   * - R3
     - high
     - A limit of 1.25 on add_growth could not be met, because C5 to C7 ripple from C4 in every run-8 pair (about 1.33 to 1.35 on a healthy macro). The bypass_swap fault could not move it either, since P CI1 is symmetric and only the rail-0 bypass is lost.
     - add_growth is only recorded. The specification's add_bypass_lead row times each group's carry-out against its bit-3 ripple carry for both carry values, about two stages ahead when healthy and one ripple and one bypass stage behind with the pins swapped. bypass_swap is aimed at that row.
     - add_bypass_lead, bypass_swap fault
     - the bypass switch and the eight routed rows are built, and ``make bypass-lead`` times C4 and C8 against C3 and C7 on the extracted rows; the add_bypass_lead row and the bypass_swap fault wait for the add bench
   * - R4
     - high
     - The peer's SDC placed hold on the setup edge (multicycle -1). The shortest path to S0 arrives about 0.3 ns after REQ and STROBE at least 1.2 ns after it, which gives about -1 ns of hold slack at every code and corner.
     - Multicycle 0 applies to setup only. Hold stays on its default edge, which times the next REQ's launch against the present STROBE, and REQ's period is the shortest handshake cycle.
     - peer timing in signoff at every corner, code_down fault
     - waits for the peer
   * - R5
     - high
     - Without a foot, the carry, bypass and sum stages reset one after another once CLK falls (about 2 ns at ss 125 C over eight carry and two bypass stages) against a 1.0 ns precharge. A single ``scarp__precharge_8`` into 120 to 160 fF of CLK wiring takes about 0.5 ns at ss. Signoff's logic check also holds CLK low with inputs high and expects 0.
     - Every domino cell has a foot. CLK is split among ``scarp__precharge_8`` drivers, one for each half of the rows.
     - add_reset and add_done_fall at every corner, signoff logic
     - waits for the drivers, the full macro and the add bench
   * - R6
     - medium
     - The keeper row drove every input to 0.3 VDD. The carry cell's own inverters then raise !A and !B and turn CO0's network fully on, so a sound cell reads near 0. The ``pfet_01v8_hvt`` models start at W = 0.42 um, so a 0.42 or 0.45 um keeper made one step narrower has no model, and the resulting crash does not count as a catch.
     - Each input is held 0.3 VDD away from the rail that keeps that node's network off. Keeper widths lie on a grid of 0.42 um plus steps of 0.05 um, and the keeper length is chosen so that the chosen width is at least 0.47 um.
     - keeper rows, keeper_narrow fault
     - waits for the keeper bench
   * - R7
     - medium
     - The kit's combined models bin ``nfet_01v8`` only from W = 0.42 um, and ngspice stops at 0.36 um with "could not find a valid modelname". The generator's plain nfet at 0.36 um fails Magic's diff/tap.2. The kit's own 0.36 um devices are ``sky130_fd_pr__special_nfet_01v8``.
     - Narrow nfets are drawn with Magic's ``scnfet`` gate type and named ``sky130_fd_pr__special_nfet_01v8`` in the schematic.
     - signoff's lvs, drc and logic checks on ``scarp__carry_1`` and ``scarp__propagate_1`` in the domino configuration
     - lvs, drc and logic pass on the four cells at 5cc8ab4. Every nfet drawn so far is ``scnfet`` of at least 0.42 um, which Magic names ``nfet_01v8``, so the narrow case itself is not built until a cell needs it
   * - R8
     - medium
     - A single Liberty per corner holding every cell breaks signoff's rule that every cell in a configuration's libraries belongs to that configuration.
     - One library is written for each configuration and corner.
     - signoff's liberty check on the domino configuration, and later on the delay-line configuration
     - liberty passes on the domino configuration at 5cc8ab4; the delay-line configuration is not built
   * - R9
     - medium
     - The CI budget did not fit. The hs subset on the kit's grids at three corners needs about 85,000 transients, the project's cells about 15,000 and the charge-sharing search about 4,800. At 0.1 s each this is about 22 minutes on 8 cores before any flow or signoff run, and 88 minutes on 2.
     - Each arc and corner is one ngspice process with every grid point in one control loop. Grid points follow the curvature and are held by signoff's check between points. The hs Liberty is rebuilt by its own target and held in CI by the hs configuration. The sharing search is pruned, and CI is timed step by step at every landing.
     - CI time of each step, printed by ``.ci/run``
     - waits for the full CI flow
   * - R10
     - low
     - The energy cross-check added up Liberty internal energies alone and missed the C V^2 of the nets (about 0.1 pF on the CLK net alone, near 0.3 pJ per addition).
     - The cross-check adds C V^2 of every switching net, taken from the extracted capacitances.
     - energy cross-check of the comparison report
     - waits for the comparison report
   * - R11
     - low
     - The delay cell's switched loads may lose part of their step at ss -40 C. Another corner could then set the code, and the code below it would pass at ss 125 C.
     - The delay line is designed so that ss 125 C sets the code, and the sweep reports the lowest covering code at each corner.
     - sweep, code_down fault
     - waits for the delay line, the peer and the sweep

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R12
     - medium
     - The keeper row is easy to hold at ff_125C_1v95: a 0.42 um keeper 1.6 um long already holds the carry cell's D1 at 0.843 VDD. The keeper rule (the narrowest width on the 0.42 + 0.05k grid that holds, with the length chosen so that this width is at least 0.47 um and the next narrower one fails) therefore forces L = 2.10 um in the carry cell and 2.28 um in the propagate cell, where 0.47 um holds 0.817 and 0.42 um falls to 0.794. These levels are the schematic study's at commit 6303ee8 (``study.tcl check`` and ``study.tcl keeper``, the commands of Sizing of the domino cells at commit 40995a0). Such a keeper has about 2.7 um of diffusion and, by hand estimate, about 9 fF of gate on each output, more than a 5 fF load. At 5 fF and tt, CI1 to CO1 takes 245.5 ps against 187.3 ps for ``sky130_fd_sc_hd__maj3_1``, from the Liberty committed at 5c8880a and the kit's tt 25 C Liberty (slowest side state at a 0.1 ns input, as ``study/compare.tcl`` reads them).
     - None to the rule, because a shorter keeper would let the keeper_narrow fault pass. The keepers are drawn at that length, each carry keeper over its own stack so that the cell stays at 24 sites. The propagate cell grows from 16 to 20 sites. The load that this keeper puts on the output is taken up in R16.
     - sizing study (Sizing of the domino cells, Results), cell delays (Domino cells, Delay), later the keeper bench and the keeper_narrow fault
     - measured by the sizing study; the keeper bench and fault are not built
   * - R13
     - low
     - With the lanes that the cells route on, a 3.33 um row holds at most 0.70 um of n and 0.82 um of p diffusion in one finger, and devices of different widths cannot share a contact. The sizing study asked for a 0.74 um foot, a 1.00 um precharge pfet and a 0.74/1.00 um output inverter.
     - The foot takes the stack's 0.64 um so that it shares the stack's diffusion, and the precharge pfet and output inverter take the row limits. With those sizes the precharge fall of the carry cell was 298 ps at ss_125C_1v60 in the schematic study at commit 6303ee8.
     - layout tests (device-too-wide), sizing rerun at the final sizes
     - measured by the sizing study; the layout tests pass in ``make check`` at 5cc8ab4
   * - R14
     - low
     - The plan draws each carry output at the mirror column of its input, so that the carry rails of alternating rows meet on one met2 track. In the carry cell each rail's input and output sit at the same end of the cell, beside that rail's network, and a mirror column would carry CO across the whole cell.
     - The pins stay beside their networks. OpenROAD routes each carry rail between rows with a short jog, and the block's C0 and C4 pins are placed on the columns of row 0's carry-in pins.
     - signoff's routed check on the routed rows (DRC and LVS)
     - routed passes on ``scarp_rows8`` at 5cc8ab4, where C4 leaves the bypass switch of row 3 for the carry cell of row 4 and the bypass switch of row 7
   * - R15
     - medium
     - Keepers sized on the schematic with estimated parasitics are not sized on what the keeper row and the keeper_narrow fault judge. A trial deck on the extracted propagate cell, whose script is not in the tree, read 0.801 VDD at ff_125C_1v95 for the 0.42 um keeper at L = 2.28 um, where the schematic study had 0.793, so the narrowed keeper would have passed. Rerun on the extracted cells with the keeper row's own measure, the lowest level over the hold (the keeper topology study at commit 3651980), that keeper reads 0.794 and the carry cell's 0.42 um keeper at L = 2.10 um reads 0.794. Those levels are within 0.001 of the schematic study. The higher figures agree with the level late in the hold, which lies above the lowest level of the hold (``make crosscheck`` at 3651980: 0.8138 by operating point against 0.8099 lowest, for the chosen carry keeper). By the row's measure the narrower keeper of the old sizing fails by only 0.006 VDD in both cells.
     - Keepers are sized on the netlist that ``signoff extract`` writes from each drawn variant, by the lowest level over the hold in every legal hold state. Of the lengths that meet the rule, the one whose nearer margin (the 0.47 um level above the limit, or the 0.42 um level below it) is largest is taken.
     - keeper topology study (Sizing of the domino cells, Keeper), keeper crosscheck in ``make check``, later the keeper bench and the keeper_narrow fault
     - measured in the keeper study; the keeper bench and fault are not built
   * - R16
     - medium
     - A single long keeper gated by the output loads that output with its whole gate, 0.47 x 2.15 um in the carry cell as the rule sizes it on the extracted cell. The largest carry rail of the routed rows ``scarp_rows4``, C2_0, carries 4.646 fF of routing and the next row's CI0 pin, 5.526 fF in all (the keeper study ran at 5.490 fF, with the CI1 pin's capacitance). At tt_027C_1v80 and 5 fF, CI1 to CO1 takes 247.2 ps with that keeper and 202.4 ps with the split keeper at equal hold strength, in the keeper topology study's own deck at commit 3651980.
     - The keeper is a long always-on device from VPWR, whose gate is on VGND, in series with a short device to the node that is gated by the output, both 0.47 um wide. Only the 0.47 x 0.15 um gate loads the output. With the short device at VPWR instead, the node between the two floats while the output is high, and its slow discharge read as leakage failed 7 items of signoff's arcs check on a build of commit 8f4002d, whose Liberty was not committed. The carry cell grows from 24 to 26 sites, because its split keeper takes 0.34 um more of each rail than the 2.10 um single keeper and the site count must stay even (Sizing of the domino cells, Keeper).
     - keeper topology study, the committed Liberty (CI1 to CO1), signoff's arcs check on the redrawn cells
     - measured in the keeper study and characterised; arcs passes at 5cc8ab4
   * - R17
     - medium
     - With the propagate outputs P[7:0] as met3 pins on each row's right edge, as ``scarp_rows4`` had them, the eight rows did not route. In that trial, whose floorplan is not in the tree, the detailed router stood at 32 violations after five iterations and had not finished after 10 minutes, all of them around the operand and CLK pins in the middle of the carry cells. The carry cell's A pin can take a via on two met2 tracks only, because the cell's own met2 jumps fill the tracks beside it. In a second trial, also not in the tree, with A extended back along its lane to six tracks, the router still ended at 5 violations after 20 iterations.
     - The propagate outputs stay inside the block and feed only the group propagate. Without them the rows route clean in about 20 s (``make macro`` at 9e3eeac). The sum outputs S[7:0] of the full macro are planned on the same edge and layer, so their placement is to be tried on this block before the sum cell is drawn.
     - signoff's routed check on ``scarp_rows8``
     - routed passes on ``scarp_rows8`` at 5cc8ab4. With the sum cells, the S pins went to the left edge (Routed rows, section Ports)
   * - R18
     - medium
     - The completion node precharges the two stack nodes under its last inputs through pfets that no keeper follows. The CLK edge lifts them about 0.3 V above VDD, and they return over microseconds. In trials of the characteriser on the drawn completion node before commit 9e3eeac, whose scripts are not in the tree, the leakage read 20 ns after CLK came out at -5.6 nW at tt_027C_1v80 with all inputs low, and still at -0.027 nW at ss_n40C_1v60 after 2 us, so the build stopped on a leakage that was not positive.
     - Leakage is taken from an operating point in each legal state, with every node of the cell set to where a 20 ns transient in that state left it. The transient decides the branch of each dynamic node, and the operating point gives the settled current.
     - signoff's arcs check (leakage within a factor of 1.35 in three states), the characteriser's tests
     - arcs passes at 5cc8ab4, and the characteriser's tests pass in ``make check``
   * - R19
     - low
     - By the keeper rule the completion node's keeper is 4.40 um long. Its worst hold state has three inputs on and the last at 0.3 VDD, and that stack leaks so little that at 2.00 um a 0.42 um keeper still holds 0.895 VDD, so the narrowed keeper would pass (keeper topology study at 9e3eeac). The cell is 17 sites wide where 12 would hold the rest, and CLK to X takes 342.5 ps at tt_027C_1v80 and 5 fF through its five series devices (committed Liberty).
     - None to the rule. The cost is written into the cell's area and delay, and the completion tree's timing will be judged by the add bench.
     - keeper topology study (Sizing of the domino cells, Keeper), the committed Liberty
     - measured in the keeper study and characterised
   * - R20
     - medium
     - The plan has ss_125C_1v60 set the peer's code. The first estimate of the peer's worst path, a ripple of ``maj3_1`` between ``dfxtp_1`` registers (``make estimate`` at b3196e8), is 13% slower at ss_n40C_1v60 than at ss_125C_1v60 and as slow at ff_n40C_1v95 as at ff_125C_1v95. The delay line at code 4 is 7.9% slower at ss_n40C_1v60 and 10% faster at ff_n40C_1v95 than at the hot corners (line bench in ``signoff run signoff/delayline.toml`` at cd26d24). With the estimate scaled by 1.23 for the cells' parasitics, code 4 covers the path at ss_125C_1v60, but ss_n40C_1v60 needs code 5 and ff_n40C_1v95 code 6. The code below one chosen at ff_n40C_1v95 still passes at ss_125C_1v60, so the code_down fault, judged by the peer's slack at ss_125C_1v60, would not be caught. On the schematic, in trials whose decks are not in the tree, other switched loads (lvt varactors, nfet and pfet varactor pairs) and a selectable chain of inverters with tri-state multiplexers slowed by 1.01 to 1.05 from 125 C to -40 C at ss and code 4, none near the estimate's 1.13.
     - The varactor cell is kept, since no form tried tracks the estimated path better. The code is the lowest that holds at every corner, and code_down is to be judged at the corner that sets it, which the routed peer's own timing names. Until the peer is timed, the plan's statement that ss_125C_1v60 sets the code stands withdrawn (Delay line, Corner that sets the code).
     - line bench at every corner, the peer's timing at its corners, the code_down fault
     - the line is measured and signed off at cd26d24; waits for the routed peer
   * - R21
     - medium
     - The last ``scarp__done2_1`` of the tree was to hold its B0 at VGND through the platform's tie cell ``sky130_fd_sc_hs__conb_1``. Signoff's routed check on that block (``signoff run signoff/domino.toml`` on a working tree between commits 8f4e5cf and 83bc1a6, which was not committed) stopped its LVS with "the kit has no netlist of sky130_fd_sc_hs__conb_1", and a supply net cannot be routed to a signal pin.
     - B0 takes DONE, the node's own output. DONE is low until the node fires on (S0 + S0F) CARRIES and only holds it after, so the function is unchanged while the inputs rise once. DONE carries the B0 gate as well as its port load.
     - signoff's routed check on ``scarp_rows8``, the macro's first run and the add bench
     - routed passes at 83bc1a6 with 636 devices matched
   * - R22
     - medium
     - The carry rails were sized at about 5 fF. With a sum cell and a pair node on each and the longer routes to them, they carry 12.3 to 17.0 fF and C4 about 19.8 fF (``make rail-load`` at 83bc1a6). At tt_027C_1v80 a carry stage from CI1 to CO1 then takes 262 to 302 ps in the committed Liberty instead of about 195 ps, and C3 follows the carry-in after 893 to 947 ps instead of 607 to 640 ps (``make bypass-lead`` at 83bc1a6 and 9e3eeac).
     - None yet. The carry's output stage has the row's single 0.82 um pfet. Two fingers, as the sum cell has, would be the first change to try, sized on the rail loads of the finished macro.
     - the macro's first run (REQ to DONE for runs 0, 4 and 8), add_delay_run0 to run8
     - measured on the routed rows; the macro is not built
   * - R23
     - medium
     - Magic's ``lef write`` leaves the via1 cuts out of the cell LEFs. Routing the rows with the sum cells, the router dropped its own via1 onto the met2 of a pin between two of the cell's via1, 0.07 um from each, in the propagate cell of row 2 and the bypass switch of row 7. signoff's routed check failed Magic's via.1a and KLayout's via.2 there (``signoff run signoff/domino.toml --only routed`` on a working tree before commit 83bc1a6, which was not committed).
     - ``scarp::finish_cell`` adds every via1 cut that ``scarp::via1`` drew to the LEF's obstructions on the ``via`` layer. The cuts in the LEF equal the 68/44 shapes of each cell's GDS.
     - signoff's lef and routed checks, the layout tests
     - routed passes at 83bc1a6
   * - R24
     - low
     - The characteriser's leakage deck solves one operating point over every state of a cell. For ``scarp__sum_1`` at ff_n40C_1v95 ngspice fell back to gmin stepping and put the dynamic node of four states (an on carry-in over an off operand path) at 0.76 V with S high, a branch where the keeper is off and the output inverter conducts, and the Liberty read 23.7 uW. Signoff's arcs check measured 234 pW and failed the item. Solved alone, the same state settles on the transient's branch at 197 pW.
     - After the shared operating point, each state whose dynamic nodes or outputs lie on the other side of half VDD from the transient is solved again alone, and the build stops if it still leaves its branch.
     - signoff's arcs check (leakage), the characteriser's tests
     - arcs passes on every leakage item at 83bc1a6
   * - R25
     - medium
     - The plan holds CI under 120 CPU-minutes. ``.ci/run`` on a clean clone of commit 83bc1a6 took 125 min 29 s of user and 2 min 39 s of system time (20 min 39 s on 8 cores), against 72 min at 057c1e7. Characterisation took 5823 CPU-s of it, summed from the characteriser's own lines: carry 1660, bypass4 1576, delay3 855, sum 802, done2 350, done4 290 and propagate 289 s.
     - None here. The characteriser's pulse search is to move to bisection, as the plan has it, and the precharge drivers will add more.
     - CI's CPU time, measured on every landing
     - 8 CPU-min over at 83bc1a6

Further cases on the plan
-------------------------

A second pass over the changed plan raised three more cases. None of their fixes is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - Failing case
     - Suggested fix
     - Status
   * - S1
     - A carry-in can arrive long after the ``scarp__done4_1`` output of the tree is high (for example 5 ns after REQ at ss_125C_1v60 with A = B = 0). DONE then follows CI1 through one ``scarp__done2_1`` while S0 follows it through a sum cell, so DONE can rise before S0.
     - Add such late carry-in pairs to the add bench at every corner, judged by add_sum_margin and add_wrong.
     - worked through with the measured cells as M1, which changed the tree; the pairs wait for the add bench
   * - S2
     - The keeper rows test an easy hold state. With ``scarp__done4_1`` waiting on its last input and the other three at VDD, or with CO0 in the propagate state (A = 1, B = 0, CI1 = 1) and CI0 at 0.3 VDD, the narrowest keeper that passes the present row is too weak.
     - Measure the lowest level over every legal hold state, with on inputs at full rail and off inputs 0.3 VDD towards on.
     - not built yet, waits for the keeper bench. The keepers of the six domino cells built so far are sized for this stricter set of states.
   * - S3
     - DONE is held behind the sums, but no output load is stated, so the order of S and DONE at the macro's pins depends on loads that nothing fixes.
     - State a maximum load for S and CO and a minimum load for DONE in the macro's port table (scarp-adder architecture, section Ports and handshake), and run the add bench with exactly those loads.
     - not built yet, waits for the full macro's port table and the add bench

Completion of S0
----------------

A review of the macro's plan with the measured cells recomputed the late carry-in case (S1) and changed the completion tree. Its figures are hand estimates and schematic decks of that review, which are not in the tree.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - M1
     - high
     - A0 = B0 with a carry-in of 1 that arrives 5 ns after REQ, at ss_125C_1v60. The tree's ``scarp__done4_1`` output is high by about 1.7 ns. With R1's fix, a last ``scarp__done2_1`` on the carry-in pair, DONE follows CI1 through one done2 stage (three devices in series, 2 fF) in about 310 to 340 ps. S0 follows CI1 through the sum cell's four-device stack into 10 fF and reaches 90% only at about 530 ps, so add_sum_margin is about -190 ps at ss_125C_1v60 and -160 ps at tt_027C_1v80. With the carry-in at 1 ns it fails at tt_027C_1v80 as well.
     - Bit 0 gets a second ``scarp__sum_1`` with its carry-in pins swapped, whose output S0F = CI1 (A ^ B) + CI0 !(A ^ B) is the false rail of S0. The last done2 takes (S0, S0F) on its A pair, nearest ground, and the done4 output on B1, with B0 held low by the platform's tie cell ``sky130_fd_sc_hs__conb_1``. DONE then trails S0 by one done2 stage.
     - the first run of the extracted macro with late carry-in pairs, then the add bench (add_sum_margin, add_wrong)
     - built: the second sum cell and the last node are routed in ``scarp_rows8`` at 83bc1a6; waits for the macro's first run and the add bench
   * - M4
     - high
     - M1's fix at the fast corner: A = B = 0 with CI1 at 5 ns, ff_n40C_1v95. S0 carries the 10 fF port, the done2 pin (about 0.9 fF) and a route to the tree, about 13 to 17 fF in all (a route of similar span, C4_1, has 6.45 fF). The done2 device on S0 turns on near its threshold, and one done2 stage at 2 fF (105 to 135 ps) lasts about as long as S0's climb from half VDD to 90%. From Liberty stand-ins add_sum_margin is +10 ps at 13 fF and -14 ps at 17 fF, and a schematic deck gives -11 ps at ff_n40C_1v95 and -27 ps at sf_n40C_1v95 with 13 fF.
     - The last done2 stands in row 0 beside the two sum cells, so that S0's route stays short, and the sum's output stage takes two 0.82 um pfets for a fast climb. Where the extracted macro leaves less than 30 ps of add_sum_margin at any corner, DONE leaves through one of the platform's buffers.
     - the first run of the extracted macro at tt_027C_1v80, ss_125C_1v60 and ff_n40C_1v95, then the add bench at every corner
     - built: the last node stands beside bit 0's sum cell in ``scarp_rows8`` at 83bc1a6. The sum's two output pfets take S from half VDD to 90% in 69.0 ps at 15 fF and ff_n40C_1v95, against 118.7 ps with 0.84 um of pfet (Sizing of the domino cells, section Output stage of the sum cell). Waits for the macro's first run
