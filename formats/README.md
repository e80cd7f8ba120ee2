# Readers

Every file format that the project reads has one reader here, in plain Tcl 8.6, so that tclsh, Magic and OpenROAD load the same code. A reader fails on a missing, empty, garbled or truncated file, and its message starts with the file's name and, where a line is to blame, its number (`cells/scarp__carry_1.cdl:12: ...`).

| File | Reads | Returns |
|---|---|---|
| `cdl.tcl` | CDL schematics and the SPICE netlists that `signoff extract` writes | `cdl::read PATH`: subcircuit name to `{ports devices line}`, each device `{nodes model params line}` with lower-case parameter keys; `cdl::ports`, `cdl::subckt`, `cdl::size` |
| `lef.tcl` | technology and cell LEF | `lef::read PATH`: `{sites macros}`, each macro with class, size, site, symmetry and its pins in file order; `lef::site`, `lef::macro`, `lef::area`, and `lef::sites LEF TECH CELL`, a cell's width in sites of the tech LEF |
| `liberty.tcl` | Liberty | `liberty::read PATH`: the library group as `{name arguments attributes groups}`; `liberty::read_cell` takes one cell out of a large library without parsing the rest; `liberty::attribute`, `liberty::groups`; `liberty::pin_number PATH CELL PIN NAME` gives one numeric pin attribute and fails when it is missing or no number |
| `toml.tcl` | the signoff configurations and locked limits | `toml::read PATH`: a table is a dict, an array of tables a list of dicts, an array a list |

The TOML reader covers what the project's files use: comments, strings, numbers, booleans, arrays over one or more lines, `[table]` and `[[array]]`. Dotted keys and inline tables fail as unreadable lines. The CDL reader knows X, M, C and R elements and the usual dot cards, and fails on any other line.

The cell descriptions in `cells/NAME.char.tcl` are read by `char/description.tcl`.
