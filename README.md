# EmitCells

## 1. Overview

EmitCells is a small library of single-phase, low-clock-power flip-flops for IHP SG13G2 together with the Rust generator that draws them. The generator, `emitcells`, reads a transistor netlist written in CDL and the rule values from the kit's own DRC decks, and writes each cell as GDS and LEF. Liberty, Verilog models and datasheets will follow from the extracted layout. The cells are drawn to the row height, rails and edge profile measured from `sg13g2_stdcell`, so they sit in its rows and abut its cells.

## 2. Cells

Release 1 holds three falling-edge D flip-flops. Only the first is built so far. Its layout is 12 sites wide (5.76 by 3.78 um, 21.77 um2), the specification's goal, against 27 sites (49.0 um2) for the kit's `sg13g2_dfrbpq_1`, and passes the sign-off's drawn checks (drc, lvs, pex, lef, abutment and original). It has no Liberty or Verilog view yet. The schematics of the other two are written and checked, and their layouts do not route yet.

| cell          | function                                          | devices | clock devices | width    | state     |
|---------------|---------------------------------------------------|---------|---------------|----------|-----------|
| `ltcff_neg_1` | low transistor count flip-flop                    | 16      | 4             | 12 sites | layout    |
| `ulpff_neg_1` | flip-flop whose node A1 holds while D and Q are 1 | 22      | 4             |          | schematic |
| `tgff_neg_1`  | transmission-gate master-slave reference          | 24      | 12            |          | schematic |

Every cell has the ports `CLK`, `D`, `Q`, `VDD` and `VSS`, and captures data on the falling edge of `CLK`. The schematics are in `cells/`, and `emitcells check` recounts their devices and clock devices against the table above.

## 3. Stages

Data flows one way, from the kit and the schematic to the views, as EmitCells Architecture, Section 1, sets out. The first five stages exist now. Extraction belongs to the sign-off command, and the last four are not written yet.

| stage        | input                            | output                                         | tool                      | state     |
|--------------|----------------------------------|------------------------------------------------|---------------------------|-----------|
| rules        | kit KLayout DRC decks and values | `build/rules.toml`                             | `emitcells rules`         | built     |
| template     | kit cell GDS and LEF             | `build/template.toml`                          | `emitcells template`      | built     |
| check        | `cells/<cell>.cdl`               | device counts, static check report             | `emitcells check`         | built     |
| place        | netlist, rules, template         | `build/plan/<cell>.toml`                       | `emitcells place` with z3 | built     |
| draw         | plan, rules, template            | `build/gds/<cell>.gds`, `build/lef/<cell>.lef` | `emitcells draw`          | built     |
| extract      | GDS and CDL                      | `build/extracted/<cell>.spice`                 | `signoff extract`         | signoff's |
| characterise | extracted netlist, kit models    | `build/lib/emitcells_<corner>.lib`             | `emitcells characterise`  | not yet   |
| verilog      | Liberty                          | `build/verilog/<cell>.v`                       | `emitcells verilog`       | not yet   |
| block        | Liberty, LEF, GDS and RTL        | routed demonstrator block                      | OpenROAD-flow-scripts     | not yet   |
| datasheet    | Liberty and sign-off report      | `doc/datasheets/<cell>.md`                     | `emitcells datasheet`     | not yet   |

## 4. Set-up

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2`, then run the two commands below from the repository's root.

```
make
make test
```

`make` builds every cell and view. A cell for which `emitcells place` finds no routing up to twice its least width leaves the solver's record in `build/plan/<cell>.unroutable` instead of a layout, `emitcells draw` then removes any GDS and LEF left from an earlier build of it, and the build goes on to the sign-off, where every check of that cell fails. `make gds CELLS=ltcff_neg_1` builds the layout of the named cells alone, as the generator fault build of the sign-off does. `make reroute CELLS=ltcff_neg_1` routes again the placement that an earlier build left in each named cell's plan and draws its GDS and LEF with no placement search, as the router fault build does. Its step `emitcells route CELL` refuses a plan whose devices differ from the CDL's in name, polarity, width or gate net, asks the search's routing and Metal2 queries of that one placement, and writes the plan back. `make test` runs every test and then the sign-off.

`make -jN` places the cells side by side. Every z3 process that `emitcells place` starts holds a token of make's job server while it runs, the first on the token that make holds for the recipe itself, so all cells of one build together run at most N solver processes. Plain `make -j` without a count makes no job server, and outside make `emitcells place` runs as many z3 processes at once as the machine has cores. A job server that make names but that `emitcells place` cannot open or read stops it with an error, and a recipe from which make withholds the job server runs one z3 process at a time.

CI runs `.ci/run` on a fresh clone. The script installs the apt packages that the build needs (make, patch, python3-venv, and ngspice where it is missing), so it must run as root or as a user with password-free sudo. It then runs `make -j$(nproc) all` and `make test`, prints the pending list and prints the time and counted runs of each step, with the solver queries and their summed time of each cell on a line of its own.

## 5. Tools

The project needs the following tools on the machine.

| tool               | used for                                                                                |
|--------------------|-----------------------------------------------------------------------------------------|
| Rust with cargo    | building `emitcells`, with crates from crates.io at the versions locked in `Cargo.lock` |
| Python 3 with venv | `build/venv`, into which the build installs the pinned `z3-solver` and `ortools`       |
| IHP SG13G2 kit     | rule decks, kit cells and device models, found under `PDK_ROOT`                         |
| ngspice            | the tests that simulate a netlist                                                       |
| OpenROAD           | the test that reads every built and committed LEF with the kit's tech and cell LEF      |
| make and patch     | the build, and the fault patches that the sign-off plants                               |
| `signoff`          | the project's sign-off                                                                  |

`emitcells place` writes each solver query as SMT-LIB2 text and calls the z3 binary of `build/venv`, so the solver's version is the one pinned in `requirements.txt` and not whatever z3 the machine has.

`signoff` is the machine's sign-off command, and the project uses it as its sign-off through `signoff run signoff/emitcells.toml`. Only `SIGNOFF PASS` on its last line counts as signed off. Every item that is not met yet stands in `signoff/pending`, one row each with its reason.

## 6. Views

GDS and LEF are written directly with the `gds21` and `lef21` crates, and the generator uses no KLayout database fallback (`klayout.db`).

The LEF views in `lef/` are committed, and `make views` refreshes them from a fresh build. `make test` builds every view before the sign-off, which compares each committed LEF with the one just built, so a committed view that was not refreshed fails.

The `lef21` crate (3.0.0-pre.2) writes the macro line as `MACRO name ;`, which OpenROAD's LEF parser refuses, so `emitcells draw` drops that semicolon and stops if the crate writes the line any other way. The test `tests/lef_reader.rs` runs the `openroad` on the PATH (or `EMITCELLS_OPENROAD`) with `read_lef` on the kit's `sg13g2_tech.lef`, then `sg13g2_stdcell.lef` for the site CoreSite, then each built and each committed LEF. Any line other than the reader's own report of a file read whole fails it, and so does a missing `openroad`.

## 7. Placement and routing

`emitcells place` searches widths from a lower bound set by the larger strip's gate column count up to twice that bound, as EmitCells Architecture, Section 6, describes. A device of `ng` fingers (times `m`) takes one gate column per finger, each of its width divided by the finger count and named by the device and finger number (`MP1.1`, `MP1.2`), on the device's own gate, drain and source nets, so LVS merges the fingers back into one device. A device whose width, or finger width, is below Act.a or more than its strip holds stops the cell with the device's name and width, and no plan is written. A device narrower than a contact (Cnt.a plus twice Cnt.c, 0.30 um) is drawn with a landing of a contact's width at each diffusion column and its gate over its own width. Its gate column widens until the landings clear the poly by Gat.d, and the widened columns must fit the cell's spare width. Every pad on a row (diffusion contact, gate contact, Via1 and pin) lies with its end caps along the row, as the tech LEF's `Via1_XY` does, so a Via1 pad is 0.21 um across the row and a contact pad 0.16 um. The Metal1 rows then lie 0.365 um apart, and eight of them fit between the rails for any first row from 0.52 to 0.705 um. Every first row of that pitch is tried, each strip moves from its outer edge only as far as its narrowest device, or that device's landing, needs to hold a contact on a row, and the row set with the most rows, then the most rows clear of both strips for gate contacts, is taken. Via1 pads of two nets on neighbouring rows keep two slots apart. An access point is judged against every Metal2 shape, the port net's own included, since the LEF puts all Metal2 in OBS. Metal2 runs along the cell's rows as well as its columns. Pieces of two nets keep two slots or two rows apart, so their end boxes (0.29 um along a row, 0.32 um along a column) clear M2.b, a piece of one net never steps diagonally, and a piece holds two rows of a column or three slots of a row to meet M2.d. At each width it raises a threshold on the nets that cross any column of the cell from its least `sat` value up to the rows that lie between the two strips plus the four Metal2 rows that pieces of different nets may take at one column, asks for eight placements at each threshold, each query in a z3 process of its own, and routes them at once, one z3 process each. Routing and Metal2 queries go to z3's SAT core after equation solving, and placement queries to its default strategy. The first placement in order that routes is taken. Its Metal2 count is then bounded at eight even steps below the routed count, each asked at once in a fresh process, and the least bound that routes is taken. Each signal pin has an access point on a Metal2 track of the block router, and a second where one fits. The plan `build/plan/<cell>.toml` records the width, whether it is proven minimal, the placements refuted or undecided at each narrower width, the threshold, the Metal1 rows, the access points, the Metal2 count and every query with its answer and time. Only the placement transcript of each width and the routing that was taken are kept as `.smt2` files. `emitcells place CELL.cdl --sites FIRST LAST` searches the named widths only, which serves studies of one width. The plan it writes is proven minimal only where FIRST is the lower bound and routes.

The routing and Metal2 queries of one step start as the shared pool of Section 4 hands out tokens, and each z3 process ends, giving its token back, as soon as it has answered. The query taken is the first in order that routes whatever the number of tokens, so the plan does not depend on the number of cores or on `make -j`.

CP-SAT from `ortools` is the second routing solver of EmitCells Architecture, Section 6.1, and the search does not call it yet. The shim `shim/cpsat_routing.py`, run with the Python of `build/venv`, reads the same SMT-LIB2 text as z3, parses it with z3's Python interface and builds a CP-SAT model, and a command or operator outside the Boolean set of the routing queries stops it with its name. It runs CP-SAT's interleaved search on 8 workers with seed 7 and stops at a deterministic limit that the caller gives, never at a wall time, so the answer is the same on any machine. Asked to minimise, it then lowers the Metal2 vertex count and after it the Metal1 edge count, starting from the routing it found and under the same limit again. `emitcells::cpsat` runs the shim on as many tokens of the shared pool as are free, at least one and at most its 8 workers, which it runs whatever the tokens. Every routing the shim returns is asserted back into z3 on the same query and is used only where z3 answers `sat`.

The following table gives the result for `ltcff_neg_1` from `make all` on this commit on the 8-core development machine.

| figure                        | value                                                        |
|-------------------------------|--------------------------------------------------------------|
| width                         | 12 sites, proven minimal in the model                        |
| lower bound and goal          | 10 sites, 12 sites (10 and 11 sites unsat to the cap)        |
| threshold                     | 4 nets, under a cap of 8 (four band and four Metal2 rows)    |
| Metal1 rows                   | 0.715 to 3.145 um at 0.405 um                                |
| Metal2 vertices               | 21 (bound 14 undecided, 7 unsat)                             |
| access points                 | one a pin, all three at the cell's rows, off router tracks   |
| solver queries and their time | 67 queries, 539 s summed over parallel processes             |
| wall time of `make all`       | 3 min 32 s, the crate's build included                       |
