# scarp-adder

scarp-adder is a standard-cell library for SKY130 made of dual-rail domino cells and a 3-bit delay cell, together with the self-timed 8-bit adder `scarp_adder8` that is built from them. The adder follows the carry-bypass adder of "CMOS Circuit Design of Asynchronous Adders Based on Carry Selection and Carry Bypass" (section 4). Each bit is one 3.33 um row on the sky130hs site, and the macro raises DONE once every carry is valid, so its delay follows the longest carry run in the operands. It is compared for area, delay and energy with a static adder of sky130hs cells whose result register is strobed by the request delayed through the library's own delay line.

## Cells

Every domino cell is footed, precharges while CLK is low and evaluates while CLK is high. Its outputs are low during precharge and rise at most once during evaluation.

<!-- cell table written by tclsh study/tables.tcl (make doc); do not edit -->

| Cell | Function | Nearest sky130_fd_sc_hd cell | Sites | Area (um2) |
|---|---|---|---|---|
| `scarp__bypass4_1` | CO1 = CR1 + P CI1, CO0 = CR0 + P CI0 | `a21o_1` (twice) | 17 | 27.17 |
| `scarp__carry_1` | CO1 = A B + CI1 (A + B), CO0 = !A !B + CI0 (!A + !B) | `maj3_1` | 26 | 41.56 |
| `scarp__delay3_1` | X = A after a delay set by S2 S1 S0 | `dlygate4sd3_1` | 24 | 38.36 |
| `scarp__done2_1` | X = (A1 + A0) (B1 + B0) | `o22a_1` | 11 | 17.58 |
| `scarp__done4_1` | X = A B C D | `and4_1` | 17 | 27.17 |
| `scarp__propagate_1` | P = A ^ B | `xor2_1` | 20 | 31.97 |
| `scarp__sum_1` | S = CI0 (A ^ B) + CI1 !(A ^ B) | `xor3_1` | 24 | 38.36 |

Sites and areas are read from the committed `lef/NAME.lef`.
The following cells are not built yet, as `signoff/pending` lists them.

| Cell | Reason |
|---|---|
| `scarp__delaybuf_4` | The delay-line output buffer is not built yet; until it is, the last delay cell of scarp_delayline drives the line's X pin |
| `scarp__precharge_4` | The x4 precharge driver is not built yet |
| `scarp__precharge_8` | The x8 precharge driver is not built yet |

<!-- end of the cell table -->

Of the macro, the domino logic is built so far, as the block `scarp_rows8`: a propagate, a sum and a carry cell in every row, the group propagate and bypass switch of each 4-bit group in rows 3 and 7, and the completion tree that drives DONE. Its CLK still enters on a pin. It is the routed block of `signoff/domino.toml`. The delay line `scarp_delayline`, three delay cells in series, is the routed block of `signoff/delayline.toml`. The precharge drivers, the delay line's output buffer and the static peer are not built yet. Everything that is still open stands in `signoff/pending`. `doc/cells.rst` gives the cells' ports, area and delay beside the kit's hd cells, `doc/sizing.rst` their device sizes, `doc/adder.rst` the macro's ports, loads and handshake, `doc/rows.rst` the routed rows and the bypass lead measured on them, `doc/delayline.rst` the delay cell, the delay line and the estimate of the peer's path that sized it, and `doc/design_review.rst` the review findings.

## Tools

The following must be installed on the machine.

| Tool | Used for |
|---|---|
| Magic | cell layout from Tcl, DRC, extraction and LEF |
| Netgen | LVS |
| KLayout | merging the macro's GDS, and the kit's DRC deck that signoff runs |
| Python 3 with the `klayout` module | the GDS merge script, run as `$PYTHON_EXE` or else `python3` |
| `python3` with docutils | the test that every document parses |
| ngspice | benches and characterisation |
| Icarus Verilog (`iverilog`, `vvp`) | the cells' Verilog models with their specify delays, in the tests |
| Verilator | lint of the cells' Verilog models, in the tests |
| Yosys | synthesis of the static peer |
| OpenROAD | placing and routing the macro and the delay line |
| OpenSTA (`sta`) | timing of the peer and of the delay line |
| OpenROAD-flow-scripts | the sky130hs platform and the peer's flow, found through `$FLOW_HOME` |
| sky130A PDK | models, rules and Magic technology, found through `$PDK_ROOT` |
| tclsh with tcllib | layout procedures, generators, characteriser and tests |
| `signoff` | the project's sign-off command |

## Sign-off

`signoff run signoff/NAME.toml` judges one configuration. There are two, `signoff/domino.toml` for the domino cells and the routed rows and `signoff/delayline.toml` for the delay cell and the delay line, and `make check` runs them whole in that order. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending`, and CI prints that list at the end of its run.

## Building

On a fresh machine, two commands are needed.

| Command | Result |
|---|---|
| `make` | builds every view and block |
| `make check` | rebuilds everything from source, runs the project's tests and runs `signoff run` on each configuration |

`make doc` writes the cell table above and the tables of `doc/cells.rst` again from the descriptions, the committed LEF and Liberty and the kit's hd Liberty, after a change to a cell's views. A test fails when the committed tables differ from a fresh run.

`.ci/run` installs the Debian packages that the build needs, checks that every tool above, `$PDK_ROOT/sky130A` and `$FLOW_HOME/platforms/sky130hs` are present, and then runs `make check` and exits with its status. It must run as root for `apt-get`. Of the tools it installs only Debian's Icarus Verilog, Verilator and docutils, and a build of Icarus Verilog or Verilator that comes earlier on PATH is the one used. The other EDA tools and the PDK are not installed by it.

## Repository

| Folder | Contents |
|---|---|
| `layout/` | Magic Tcl procedures for the row template, devices, keepers and wiring, and the layout rules they use |
| `cells/` | per cell, the Tcl layout source, CDL, description and generated Verilog |
| `formats/` | one reader each for CDL, LEF, Liberty and the project's TOML files |
| `lef/`, `lib/` | committed LEF and Liberty |
| `char/` | characteriser, and the reader of the cell descriptions |
| `macro/` | netlist generator, floorplan and OpenROAD script of the macro's rows |
| `delayline/` | netlist generator, floorplan and OpenROAD script of the delay line block (`make delayline`) |
| `blocks/` | what the routed blocks share: the row and tap floorplan, the OpenROAD steps and the GDS merge |
| `signoff/` | configurations, locked limits and the pending list |
| `study/` | sizing study and keeper topology study, the carry rail load of the routed rows, the second simulations that `make check` runs, the estimate of the peer's path (`make estimate`), the comparison with the hd cells, and the generator of the cell tables in this README and `doc/tables/` (`make doc`) |
| `benches/` | the bypass-lead bench on the extracted routed rows, run by `make check`, and the `line` bench of the delay line, run by signoff |
| `doc/` | cell reference, sizing, the macro's ports, routed rows, delay line and design review, with the run that made each figure |
| `tests/` | the project's own tests, one folder for each source folder, with `tests/cases/` for inputs the project writes |

A cell's description (`cells/NAME.char.tcl`) is the one place for its library, nearest hd cell and the hd arcs it is set beside, ports, functions, legal inputs and dynamic nodes. The characteriser, the sizing study, the Verilog writer, the macro generator, the table generator and make read it, and a cell joins its library when its description names that library. The corners are read from the locked limits file by the characteriser, the sizing study and make. Each configuration in `signoff/` must repeat its cells' ports, legal inputs and corners, and `tests/signoff/config.test` compares them with the descriptions, the CDL and the limits.

`make tests` (`tclsh tests/run.tcl`) runs every `*.test` file below `tests/`, each in its own tclsh, and ends with the total `N passed, N failed`.
