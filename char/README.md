# Characteriser

`char/` writes the NLDM Liberty of the domino and delay-line libraries from the extracted netlists. Each cell has one description, `cells/NAME.char.tcl`, which is run in a safe Tcl interpreter and holds the cell's library, nearest hd cell, pins, the function of each output, the legal inputs, its dynamic nodes and the arcs. The sizing study, the Verilog writer, the macro generator, the comparison with the hd cells, the table generator and the make rules read the same file. The side states of an arc are not listed. They are derived from the functions, and every legal side state under which the input edge raises the output is simulated. A clock arc has one table, whose entry at each grid point is that of the slowest side state. A data arc has a table for each side state, selected by `when`, because the slowest state changes across the grid.

A cell without a `clock` is static. It has no dynamic nodes, precharge or pulse widths, and each of its arcs has one combinational timing group for each side state, selected by `when`, with both output edges. The side inputs are read as a binary code with the last one listed the most significant, so the delay cell's groups (S0 S1 S2) come in code order and their conditions are written from S2 down.

| Command | Purpose |
|---|---|
| `cell NAME` | subckt name in the netlist |
| `library NAME` | the library, and so the configuration, that the cell belongs to |
| `summary TEXT` | the function as the cell tables give it, in place of the outputs' functions (optional, one line) |
| `nearest NAME ?COUNT?` | nearest sky130_fd_sc_hd cell, for comparison, and how many of them the cell stands for (default 1) |
| `nearest_arc FROM TO EDGE HD_FROM HD_TO HD_EDGE` | the arc FROM to TO with the output's EDGE (`rise` or `fall`) is compared with the hd cell's HD_FROM to HD_TO with HD_EDGE, and it must be an `arc` of the cell or the clock arc |
| `ports P...` | ports in the netlist's order |
| `power P...`, `ground P...` | supplies, primary first, then the well |
| `clock P` | the precharge clock, high for evaluation; left out for a static cell |
| `inputs P...` | data inputs |
| `legal EXPR` | legal input states (default all) |
| `precharge EXPR` | kept for the sign-off configuration |
| `output P EXPR` | output and its function, with `! & \| ^` and parentheses |
| `dynamic NODE P` | a dynamic node of the schematic and the output it drives |
| `arc FROM TO` | an arc; from the clock it has a rise on evaluation and a fall on precharge |

## Runs

Every group of arcs of a cell at a corner is one ngspice process, which loads the models once and runs all its transients in one control block. The groups are `static` (leakage in every legal state, pin capacitance and input energy), the clock, one for each data input, and `pulse` (CLK pulse widths, in the side states that the clock group found slowest). A static cell has only `static` and one group for each input of its arcs. Corners are read from the library's limits file (`signoff/domino.limits.toml` or `signoff/delayline.limits.toml`), through the TOML reader in `formats/`, and the models are the kit's `libs.tech/combined` section of the corner's process, with the passive corner swapped in for the high and low R and C corners.

| Make target | Result |
|---|---|
| `make lib` | `build/lib/LIBRARY_CORNER.lib` for each library and corner, from `build/extracted/CELL.spice` |
| `make lib-commit` | copies them to `lib/` |
| `make verilog` | `cells/CELL.v` from its library's `lib/LIBRARY_tt_027C_1v80.lib` |

`CHAR_NETLIST` (default `build/extracted/{cell}.spice`) and `CHAR_LEF` (default `lef/{cell}.lef`) can be set on the make command line, for example to characterise the schematic before a layout exists.

`tclsh char/char.tcl cells cells domino` and `tclsh char/char.tcl corners signoff/domino.limits.toml` print the cells and corners that make builds. A described cell that has neither its netlist nor a layout source yet is left out of its library, and make prints a line that says so. A library with no such cell is not built.

## Measurement

| Quantity | Definition |
|---|---|
| Delay | 50% of the input to 50% of the output |
| Transition | 20% to 80% of the output, and of the input ramp, which is a straight line from rail to rail |
| Clock arcs | CLK rises after precharge with the data at the side state, then falls; both output edges are taken from one transient |
| Data arcs | CLK rises with a 100 ps edge, and the input moves 1 ns later |
| Pin capacitance | charge drawn from the input source over VDD, with every output low; an input that moves a static cell's output is taken in the first legal state (the delay cell's code 0) |
| Internal energy | energy from VPWR and VPB in the edge's window, less the leakage at the window's end and, for a rising output, the load's C VDD^2; an input that moves a static cell's output has none of its own, because its arcs' groups hold it |
| Static arcs | the input raises the output and, 6 ns after its ramp, lowers it again, with 6 ns more to settle; both edges are taken from one transient |
| Leakage | supply power of an operating point at each legal state, with every node of the cell set where a transient 20 ns after CLK (in a static cell, after the start) left it |
| Pulse width | least CLK pulse, from candidates 1.05 times apart, in which the output reaches 90% of VDD (high) or falls under 10% of VDD (low), at a 10 ps edge and 5 fF |

A falling operand raises an output while CLK is high through the cell's own inverter (for example A to CO0 of the carry cell), so such arcs are characterised as negative unate, and the propagate cell's operands as non-unate.

The grid is 0.01 to 0.6 ns by 0.5 to 30 fF, 5 by 5. Each run must show every output low before its edge, above 90% of VDD after it and, for the clock, back under 10% after precharge. A static arc's output must be within 10% of VDD of its new rail when the leakage at the end of each window is taken, so a window too short for the slowest code fails the run. A failed measure, an ngspice error, or a log that stops short of its closing line fails the run.
