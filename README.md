# EmitCells

## 1. Overview

EmitCells is a small library of single-phase, low-clock-power flip-flops for IHP SG13G2 together with the Rust generator that draws them. The generator, `emitcells`, reads a transistor netlist written in CDL and the rule values from the kit's own DRC decks, and writes each cell as GDS and LEF. Liberty and Verilog models follow from the extracted layout, and datasheets are not written yet. The cells are drawn to the row height, rails and edge profile measured from `sg13g2_stdcell`, so they sit in its rows and abut its cells.

## 2. Cells

Release 1 holds three falling-edge D flip-flops, and all three are built by `make`. `ltcff_neg_1` is 12 sites wide (5.76 by 3.78 um, 21.77 um2), the specification's goal. `ulpff_neg_1` is 20 sites (9.60 by 3.78 um, 36.29 um2) against a goal of 15, and `tgff_neg_1` 18 sites (8.64 by 3.78 um, 32.66 um2) against a goal of 17. The kit's `sg13g2_dfrbpq_1` is 27 sites (49.0 um2). The sign-off's results for each check are in `signoff/pending` where they are not met yet, and Section 8 gives the reason for the CLK-low pulse width items. All three route in the demonstrator block of Section 9.

| cell          | function                                          | devices | clock devices | width    | state     |
|---------------|---------------------------------------------------|---------|---------------|----------|-----------|
| `ltcff_neg_1` | low transistor count flip-flop                    | 16      | 4             | 12 sites | layout    |
| `ulpff_neg_1` | flip-flop whose node A1 holds while D and Q are 1 | 22      | 4             | 20 sites | layout    |
| `tgff_neg_1`  | transmission-gate master-slave reference          | 24      | 12            | 18 sites | layout    |

Every cell has the ports `CLK`, `D`, `Q`, `VDD` and `VSS`, and captures data on the falling edge of `CLK`. The schematics are in `cells/`, and `emitcells check` recounts their devices and clock devices against the table above.

## 3. Stages

Data flows one way, from the kit and the schematic to the views, as EmitCells Architecture, Section 1, sets out. The first five stages, the characterisation and Verilog stages and the block exist now. Extraction belongs to the sign-off command, and the last stage is not written yet.

| stage        | input                            | output                                         | tool                      | state     |
|--------------|----------------------------------|------------------------------------------------|---------------------------|-----------|
| rules        | kit KLayout DRC decks and values | `build/rules.toml`                             | `emitcells rules`         | built     |
| template     | kit cell GDS and LEF             | `build/template.toml`                          | `emitcells template`      | built     |
| check        | `cells/<cell>.cdl`               | device counts, static check report             | `emitcells check`         | built     |
| place        | netlist, rules, template         | `build/plan/<cell>.toml`                       | `emitcells place` with z3 | built     |
| draw         | plan, rules, template            | `build/gds/<cell>.gds`, `build/lef/<cell>.lef` | `emitcells draw`          | built     |
| extract      | GDS and CDL                      | `build/extracted/<cell>.spice`                 | `signoff extract`         | signoff's |
| characterise | extracted netlist, kit models    | `build/lib/emitcells_<corner>.lib`             | `emitcells characterise`  | built     |
| verilog      | Liberty                          | `build/verilog/<cell>.v`                       | `emitcells verilog`       | built     |
| block        | Liberty, LEF, GDS and RTL        | `build/block/6_final.odb`, `6_final.gds`       | OpenROAD-flow-scripts     | built     |
| datasheet    | Liberty and sign-off report      | `doc/datasheets/<cell>.md`                     | `emitcells datasheet`     | not yet   |

## 4. Set-up

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2`, then run the two commands below from the repository's root.

```
make
make test
```

`make` builds every cell and view and the demonstrator block of Section 9. A cell for which `emitcells place` finds no routing up to twice its least width leaves the solver's record in `build/plan/<cell>.unroutable` instead of a layout, `emitcells draw` then removes any GDS and LEF left from an earlier build of it, and the build goes on to the sign-off, where every check of that cell fails. `make gds CELLS=ltcff_neg_1` builds the layout of the named cells alone, as the generator fault build of the sign-off does. `make reroute CELLS=ltcff_neg_1` routes again the placement that an earlier build left in each named cell's plan and draws its GDS and LEF with no placement search, as the router fault build does. Its step `emitcells route CELL` refuses a plan whose devices differ from the CDL's in name, polarity, width or gate net, asks the search's routing and Metal2 queries of that one placement, and writes the plan back. With `--resized` (`make reroute ROUTE_OPTIONS=--resized`) it takes the CDL's widths in place of the plan's and keeps the plan's columns and orientations. The routing query holds the placement's diffusion and contact rules for the new widths, and a device narrowed below a contact widens its columns into spare width, so a refused placement is asked again with one more empty site at the right, up to eight more. The keeper fault's build uses it. With `--proposals COUNT` it asks the routing query in two levels instead, as EmitCells Architecture, Section 6.1, describes: a small query proposes a row and layer for every net at every cut it must cross, z3 answers the full query under that proposal as assumptions, and only the unsat core it names is forbidden before the next proposal, up to the count. The search itself does not use two levels, since on the larger cells they decided nothing within 3,000 proposals (EmitCells Design Review Findings, Section 8). `make test` runs every test and then the sign-off.

`make -jN` places the cells side by side. Every z3 process that `emitcells place` starts holds a token of make's job server while it runs, the first on the token that make holds for the recipe itself, so all cells of one build together run at most N solver processes. Plain `make -j` without a count makes no job server, and outside make `emitcells place` runs as many z3 processes at once as the machine has cores. A job server that make names but that `emitcells place` cannot open or read stops it with an error, and a recipe from which make withholds the job server runs one z3 process at a time. The place recipe is marked `+` for that reason, so `make -n` and `make -t` run it too and start a search.

CI runs `.ci/run` on a fresh clone. The script installs the apt packages that the build needs (make, patch, python3-venv, and ngspice where it is missing), so it must run as root or as a user with password-free sudo. It then runs `make -j$(nproc) all` and `make test`, prints the pending list and prints the time and counted runs of each step, with the solver queries and their summed time of each cell on a line of its own. The block's step gives the flow's own wall time and the slack at each timed corner on lines of their own, since under `-j` the flow runs beside the characterisation.

## 5. Tools

The project needs the following tools on the machine.

| tool                                         | used for                                                                                |
|----------------------------------------------|-----------------------------------------------------------------------------------------|
| Rust with cargo                              | building `emitcells`, with crates from crates.io at the versions locked in `Cargo.lock` |
| Python 3 with venv                           | `build/venv`, into which the build installs the pinned `z3-solver` and `ortools`        |
| IHP SG13G2 kit                               | rule decks, kit cells and device models, found under `PDK_ROOT`                         |
| ngspice                                      | the tests that simulate a netlist                                                       |
| OpenROAD                                     | the test that reads every built and committed LEF with the kit's tech and cell LEF      |
| OpenROAD-flow-scripts with Yosys and KLayout | the demonstrator block, from `FLOW_HOME` (by default `/opt/orfs/flow`)                  |
| OpenSTA (`sta`)                              | the block's slack at two corners                                                        |
| Icarus Verilog                               | the gate-level bench of the routed block                                                |
| make and patch                               | the build, and the fault patches that the sign-off plants                               |
| `signoff`                                    | the project's sign-off                                                                  |

`emitcells place` writes each solver query as SMT-LIB2 text and calls the z3 binary of `build/venv`, so the solver's version is the one pinned in `requirements.txt` and not whatever z3 the machine has.

`signoff` is the machine's sign-off command, and the project uses it as its sign-off through `signoff run signoff/emitcells.toml`. Only `SIGNOFF PASS` on its last line counts as signed off. Every item that is not met yet stands in `signoff/pending`, one row each with its reason.

## 6. Views

GDS and LEF are written directly with the `gds21` and `lef21` crates, and the generator uses no KLayout database fallback (`klayout.db`).

The LEF views in `lef/` are committed, and `make views` refreshes them from a fresh build. `make test` builds every view before the sign-off, which compares each committed LEF with the one just built, so a committed view that was not refreshed fails.

The `lef21` crate (3.0.0-pre.2) writes the macro line as `MACRO name ;`, which OpenROAD's LEF parser refuses, so `emitcells draw` drops that semicolon and stops if the crate writes the line any other way. The test `tests/lef_reader.rs` runs the `openroad` on the PATH (or `EMITCELLS_OPENROAD`) with `read_lef` on the kit's `sg13g2_tech.lef`, then `sg13g2_stdcell.lef` for the site CoreSite, then each built and each committed LEF. Any line other than the reader's own report of a file read whole fails it, and so does a missing `openroad`.

## 7. Placement and routing

`emitcells place` searches widths from a lower bound set by the larger strip's gate column count up to twice that bound, as EmitCells Architecture, Section 6, describes. A device of `ng` fingers (times `m`) takes one gate column per finger, each of its width divided by the finger count and named by the device and finger number (`MP1.1`, `MP1.2`), on the device's own gate, drain and source nets, so LVS merges the fingers back into one device. A device whose width, or finger width, is below Act.a or more than its strip holds stops the cell with the device's name and width, and no plan is written. A device narrower than a contact (Cnt.a plus twice Cnt.c, 0.30 um) is drawn with a landing of a contact's width at each diffusion column and its gate over its own width. Its gate column widens until the landings clear the poly by Gat.d, and the widened columns must fit the cell's spare width. Every pad on a row (diffusion contact, gate contact, Via1 and pin) lies with its end caps along the row, as the tech LEF's `Via1_XY` does, so a Via1 pad is 0.21 um across the row and a contact pad 0.16 um. The Metal1 rows then lie 0.365 um apart, and eight of them fit between the rails for any first row from 0.52 to 0.705 um. Every first row of that pitch is tried, each strip moves from its outer edge only as far as its narrowest device, or that device's landing, needs to hold a contact on a row, and the row set with the most rows, then the most rows clear of both strips for gate contacts, is taken. Via1 pads of two nets on neighbouring rows keep two slots apart. An access point is judged against every Metal2 shape, the port net's own included, since the LEF puts all Metal2 in OBS. Metal2 runs along the cell's rows as well as its columns. Pieces of two nets keep two slots or two rows apart, so their end boxes (0.29 um along a row, 0.32 um along a column) clear M2.b, a piece of one net never steps diagonally, and a piece holds two rows of a column or three slots of a row to meet M2.d. At each width it raises a threshold on the nets that cross any column of the cell from its least `sat` value up to the rows that lie between the two strips plus the four Metal2 rows that pieces of different nets may take at one column, asks for eight placements at each threshold, each query in a z3 process of its own, and routes them at once, one z3 process each. Each placement has the most shared gate columns that it can still have, and then the fewest crossings summed over all cuts, found by bisection on a bound of that sum. An undecided query under that bound counts as refused, since it only ranks placements that the query without it has found. Routing and Metal2 queries go to z3's SAT core after equation solving, and placement queries to its default strategy. The first placement in order that routes is taken. Its Metal2 count is then bounded at eight even steps below the routed count, each asked at once in a fresh process, and the least bound that routes is taken. Each signal pin has an access point on a Metal2 track of the block router, and a second where one fits. The plan `build/plan/<cell>.toml` records the width, whether it is proven minimal, the placements refuted or undecided at each narrower width, the threshold, the Metal1 rows, the access points, the Metal2 count and every query with its answer and time. Only the placement transcript of each width and the routing that was taken are kept as `.smt2` files. `emitcells place CELL.cdl --sites FIRST LAST` searches the named widths only, which serves studies of one width. The plan it writes is proven minimal only where FIRST is the lower bound and routes.

The routing and Metal2 queries of one step start as the shared pool of Section 4 hands out tokens, and each z3 process ends, giving its token back, as soon as it has answered. The query taken is the first in order that routes whatever the number of tokens, so the plan does not depend on the number of cores or on `make -j`.

CP-SAT from `ortools` is the second routing solver of EmitCells Architecture, Section 6.1. When z3 leaves routing queries of one threshold undecided, the search hands them to CP-SAT while the cell has calls left (eight a cell), one shim process a query on one token of the shared pool. As with z3, the first routing in placement order that z3 confirms is taken once every call before it has answered, and later calls are stopped. `emitcells route` hands an undecided query to CP-SAT the same way. The shim `shim/cpsat_routing.py`, run with the Python of `build/venv`, reads the same SMT-LIB2 text as z3, parses it with z3's Python interface and builds a CP-SAT model, and a command or operator outside the Boolean set of the routing queries stops it with its name. It runs one CP-SAT worker with seed 7 and without the LP relaxation, and stops at a deterministic limit of 600 units, never at a wall time, so the answer is the same on any machine. It then lowers the Metal2 vertex count and after it the Metal1 edge count, starting from the routing it found, for at most 150 units more. Every routing the shim returns is asserted back into z3 on the same query and is used only where z3 answers `sat`.

The following table gives the results of one `make -j8 all` of the three cells on the 8-core development machine, with no other run beside it. The solver times are summed over parallel processes.

| figure             | `ltcff_neg_1`                 | `ulpff_neg_1`                          | `tgff_neg_1`                  |
|--------------------|-------------------------------|----------------------------------------|-------------------------------|
| width              | 12 sites, proven minimal      | 20 sites, least found                  | 18 sites, least found         |
| lower bound, goal  | 10, 12 sites                  | 15, 15 sites                           | 14, 17 sites                  |
| widths searched    | 10 to 12                      | 20 (`SITES_ulpff_neg_1`)               | 18 (`SITES_tgff_neg_1`)       |
| threshold          | 4, cap 9                      | 5, cap 9                               | 4, cap 9                      |
| first Metal1 row   | 0.63 um                       | 0.52 um                                | 0.63 um                       |
| placement routed   | first, by z3 (26 s)           | first, by CP-SAT at 292 units          | first, by z3 (23 s)           |
| Metal2 vertices    | 26, by z3's bounds            | 75, by CP-SAT's minimisation           | 77, by z3's bounds            |
| access points (um) | CLK (2.88, 1.36), D (2.40, 2.09), Q (5.28, 0.995) | CLK (1.44, 2.10), D (6.24, 1.615), Q (9.12, 2.52) | CLK (1.44, 1.725), D (8.16, 1.725), Q (0.96, 2.09) |
| queries, time      | 90, 576.3 s                   | 54, 3,206.8 s                          | 56, 1,001.3 s                 |

In the same build the ULPFF's eight routings at T = 5 were undecided by z3 (61 to 77 s each). CP-SAT then routed the first, fourth, fifth, sixth and seventh, with first answers at 102 to 292 units, and the other three calls were stopped, so the first was taken after 549 s (442 units with the minimisation). Its 38 placement queries took 342 s in one process, which makes the ULPFF's search about 16 minutes of wall time, the longest step of `make`.

## 8. Characterisation

`emitcells characterise CELL...` measures each cell on the netlist that `signoff extract` writes, `build/extracted/<cell>.spice`, at the corners of the sign-off configuration, and writes `build/lib/emitcells_<corner>.lib`. The corners come from `signoff/emitcells.toml` and the locked limits file it includes. Each corner's process selects the same section of the kit's `cornerMOSlv.lib` that signoff's own decks take (`mos_tt`, `mos_ss` or `mos_ff`). The delay tables take five of the seven slews and loads of `sg13g2_dfrbpq_1` in the kit's Liberty of that corner, 18.6 ps to 2.507 ns and 1 to 300 fF. The setup and hold tables take all seven slews on both D and CLK, 18.6, 96.6, 174, 329.4, 640.8, 1,263 and 2,507.4 ps, because between fewer points the boundary bends too far from a straight line (Section 10 gives the check). Inputs are straight ramps from rail to rail lasting the slew divided by 0.6, delays run between the 50% points and slews between 20% and 80%, as the Liberty header states.

Every measurement runs in a folder of its own under `build/characterise/<corner>/<cell>/`, with ngspice on one thread. A setup or hold search is one ngspice process in pipe mode that holds the arc's circuit and runs it again for each margin, since loading the models takes about as long as a short run, and every other measurement is one deck run as `ngspice -b`. The option `-j N` sets how many processes run at once, the core count by default, and `CHARACTERISE_JOBS=N` passes it from make. A run whose output lacks a measure, reports a failed one or ends before its last line fails its cell with the run's name, and so do a missing ngspice and a missing netlist.

`make` characterises each cell as soon as its netlist is extracted, with `emitcells characterise CELL --figures build/lib/figures`, which writes the cell's figures at every corner and no Liberty. These runs have the lowest priority, so they take the cores that a slower cell's search leaves idle. `emitcells characterise CELL... --from build/lib/figures` then writes the Liberty of each corner from those figures without a run.

The following table lists the runs of one cell at one corner.

| measurement    | runs                 | method                                                                                                                                                            |
|----------------|----------------------|-------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| CLK to Q       | 25                   | 5 slews by 5 loads, 17 clock edges a run; D changes in an active and in an inactive phase before each capture, and the slower is written                          |
| D pin          | 1                    | D toggles in each state of CLK and Q; capacitance and internal energy                                                                                             |
| leakage        | 1                    | one operating point of eight copies of the cell, each held in one state of CLK, D and Q from the static check; power from VDD                                     |
| setup and hold | about 2,250 to 2,650 | 196 searches on 7 by 7 slews, each a reference run, 8 to 12 bisection steps and one run 30% short of the answer; where a device reads Q, each hold also at 300 fF |
| pulse width    | about 40             | CLK low and CLK high at the first and last slew, each capturing 1 and 0 in every run, searched as setup is                                                        |

A search's boundary is where the clock-to-Q delay grows 10% past its value with a long margin. Q must be past its middle at that limit itself, its value found at that instant, and at every later time point, and must end within a tenth of its rail. Q's value at the next time point does not stand in for it, since that point can come tens of picoseconds after the limit. The bisection halves its range eight times, then goes on, up to twelve times, while its failing end lies more than 5% or 2 ps below its passing end, and the value written is the passing end. A run 30% short of it must fail, which held for all but 11 of the 1,764 setup and hold searches in the build that this section's last paragraph names, each of those 11 within 3 ps of zero, and a value that still passes 30% short is printed as a note and not padded. The step of a setup or hold run may grow to ten times its printing step and at most 100 ps, and in every other deck to 50 ps.

Hold of a cell in which a device takes Q on its gate, the LTCFF and the ULPFF, is taken with Q at 1 fF and again at 300 fF, its largest load, and the larger margin is written, since a hold table has no load axis and STA applies it at every load up to `max_capacitance`. A loaded Q turns the secondary latch's feedback late, so D rising just after the edge needs about twice the light margin at the first slews, while at slow data slews the light load needs more, because the loaded delay also widens the 10% that the boundary allows. The 300 fF search starts as one run at the 1 fF answer and searches upwards only where that run fails. Setup is taken at 1 fF alone: at `typ_1p20V_25C`, searches with Q at 300 fF at the four corners of the index and at the middle slew, for both cells and both edges of D, each found less setup than the table. Against a back-to-back pair of the same cell this hold is pessimistic: at `typ_1p20V_25C` and the first slews it reads 0.203 ns for `ltcff_neg_1` and 0.404 ns for `ulpff_neg_1`, against a CLK to Q of 0.161 and 0.184 ns into 1 fF, so STA of such a pair with no clock skew reports negative hold slack, although the 1 fF search alone needs about half that hold. Signoff's arcs check times hold with Q at the lightest load, so where the 300 fF search sets the table it finds the table padded, as at the point it takes for `ulpff_neg_1` at `fast_1p32V_m40C` with D rising. That item stands on `signoff/pending` with a reason that starts with 'tool:', and the rows of Section 10 that bracket the hold at both loads stand in.

The CLK energy with D and Q held, and CLK's capacitance, come from the second of two held cycles, since the first after a capture still moves charge that the capture left. Pulse widths are written as tables over the first and last clock slew, as the kit's cells give them over clock slew. The CLK-low width of a cell in which a device takes Q on its gate is taken at Q's largest load, because its secondary latch feeds back from the loaded Q pin, and every other width at the lightest load. `tests/characterise_ngspice.rs` shows the need at the first slew: a low pulse of half the loaded width captures both values in the LTCFF and ULPFF with Q at 1 fF and loses them at 300 fF, because the pulse ends before Q's own edge has turned the feedback through P6 and N6, while the TGFF keeps both values at 300 fF with its width taken at 1 fF. Signoff's arcs check times pulses at the lightest load, where the loaded width still works 30% short, so those pulse items stay open on `signoff/pending` with a reason that starts with 'tool:', and the test of the same file that sweeps the CLK-low width at 300 fF stands in.

`emitcells verilog CELL...` writes `build/verilog/<cell>.v` from the typical Liberty, with each specify delay, setup and hold read at the middle slew of 0.3294 ns and four `sg13g2_inv_1` inputs (11.47 fF). `make` runs `signoff extract`, the characterisation and the models after the GDS, and `make views` copies the Liberty and Verilog into `lib/` and `verilog/`, which the sign-off compares with the build as it does the LEF.

The following table compares `ltcff_neg_1` with the kit's `sg13g2_dfrbpq_1` at `typ_1p20V_25C`, read from `lib/emitcells_typ_1p20V_25C.lib` and the kit's Liberty at the same points. Setup and hold are at 18.6 ps on both pins, the larger of D's rise and fall, and the hold of `ltcff_neg_1` there is the one taken with Q at 300 fF.

| figure                                      | `ltcff_neg_1`      | `sg13g2_dfrbpq_1`  |
|---------------------------------------------|--------------------|--------------------|
| CLK to Q rise and fall, 0.3294 ns, 11.47 fF | 306.6 and 281.5 ps | 288.7 and 279.4 ps |
| setup                                       | 125.8 ps           | 112.5 ps           |
| hold                                        | 203.2 ps           | -34.2 ps           |
| CLK internal energy a cycle, D = Q = 1      | 10.70 fJ           | 32.13 fJ           |
| CLK capacitance                             | 4.88 fF            | 2.77 fF            |
| leakage, mean of the states                 | 199.4 pW           | 510.5 pW           |

In `make -j8 lib` on the 8-core development machine with nothing beside it, the three cells took 22,889 ngspice runs, 6,056 s of CPU time and 762 s of wall time, each cell in a process of its own at the lowest priority. `ltcff_neg_1` took 2,570 to 2,647 runs a corner (488 to 503 s of CPU), `ulpff_neg_1` 2,620 to 2,708 (736 to 796 s) and `tgff_neg_1` 2,323 to 2,395 (706 to 801 s).

## 9. Demonstrator block

The block `emitcells_block` is an 8-bit counter beside an 8-bit shift register on one falling-edge clock, placed and routed with the project's cells as EmitCells Architecture, Section 9, describes. Its ports are `clk`, `clear`, `enable`, `serial_in`, `count[7:0]` and `taps[7:0]`. The RTL in `block/rtl/` names a project cell for each of the 16 registers, and the counter's next state, zero on `clear` and otherwise one more while `enable` is high, is plain RTL that Yosys maps to kit cells. `block/cells.mk` lists the cells that the block uses. The counter's eight bits are `ltcff_neg_1`, and the shift register's first four stages `ulpff_neg_1` and its last four `tgff_neg_1`. A new cell joins by being listed there and taking over stages or counter bits in the RTL.

The clock period of 4 ns is read from the typical Liberty. Its widest limit, on `ltcff_neg_1`, is the CLK-low width of 0.866 ns at the middle slew, against 0.31 ns of CLK to Q and 0.33 ns of setup there, and the period is four times that width rounded up to a whole nanosecond. One factor of two gives the low half of a 50% duty cycle room for the width, and the other lets the slow corner's width of 1.344 ns fit too. Inputs and outputs have 20% of the period from the falling edge, and outputs drive 10 fF.

`make block` runs `block/flow.sh`, which calls OpenROAD-flow-scripts at `FLOW_HOME` with `block/config.mk` and with `WORK_HOME` set to `build/block`, where all of the flow's work, logs and reports stay. Every run starts from synthesis. The script copies `6_final.odb`, `6_final.gds`, the routed netlist `6_final.v`, its parasitics `6_final.spef` and the flow's picture of the routed block, `6_final.png`, to `build/block`, and prints the flow's wall time. OpenSTA then times the routed netlist with its parasitics at `typ_1p20V_25C` and `slow_1p08V_125C`, with the kit's Liberty and the project's, and writes `build/block/timing_<corner>.txt`. A corner where a net lacks parasitics, no path is constrained or either slack is negative fails the build. The sign-off's fault builds run `make gds` and `make reroute`, which leave the block alone.

The following table lists the flow's settings that differ from the platform's.

| setting                                                | value                                                                  |
|--------------------------------------------------------|------------------------------------------------------------------------|
| `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS`, `ADDITIONAL_GDS` | `lef/<cell>.lef`, `lib/emitcells_<corner>.lib`, `build/gds/<cell>.gds` |
| `DONT_USE_CELLS`                                       | the kit's nine flip-flops and five latches                             |
| `CORNERS`, `HOLD_SLACK_MARGIN`                         | slow and fast, 0.05 ns                                                 |
| `DIE_AREA`, `CORE_AREA`                                | 83.52 by 86.94 um, core of 100 sites by 13 rows from (17.76, 18.90) um |
| `MAKE_TRACKS`                                          | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, from the origin     |
| `PDN_TCL`                                              | the platform's ring and rails, without TopMetal stripes                |
| `CTS_ARGS`                                             | clusters of 8, buffers 100 um apart, no dummy loads                    |
| `FASTROUTE_TCL`                                        | layer adjustment 0.3 on Metal2 to Metal5                               |
| `FILL_CELLS`                                           | `sg13g2_fill_1`, `_2`, `_4` and `_8`, no decap                         |
| `OR_SEED`, `NUM_CORES`                                 | 1, the core count unless given                                         |

The core starts a whole number of sites and rows from the die's origin, where the tracks start, so every placed cell meets the tracks as its own grid has them and each pin's access point lies on a Metal2 track. The platform's TopMetal stripes do not fit a core 48 um wide, so the rails are fed by the ring alone.

The following table gives the results of `make -j8 block` on the 8-core development machine with the Liberty and Verilog of Section 8, run after the cells' searches with one short simulation beside it.

| figure                                  | value                                                                                                                     |
|-----------------------------------------|---------------------------------------------------------------------------------------------------------------------------|
| cells                                   | 72, of which 8 are `ltcff_neg_1`, 4 `ulpff_neg_1`, 4 `tgff_neg_1`, 31 kit logic and delay cells and 25 buffers at ports, in repair and in the clock tree |
| fill                                    | 144 cells                                                                                                                 |
| core area                               | 2,358.7 um2 (48.00 by 49.14 um)                                                                                           |
| utilisation                             | 41% (976 um2 of cells)                                                                                                    |
| setup and hold slack, `typ_1p20V_25C`   | 2.570 ns and 0.110 ns                                                                                                     |
| setup and hold slack, `slow_1p08V_125C` | 2.186 ns and 0.183 ns                                                                                                     |
| flow time                               | 171.9 s wall, synthesis to the final GDS and pictures                                                                     |
| pin access                              | access points for all 204 pins (`#stdCellPinNoAp = 0`)                                                                    |
| detailed routing                        | 0 violations after six passes (28, 7, 8, 3, 3 and 0)                                                                      |

With dummy loads the clock tree had left two load cells whose outputs drive no net, which the parasitics cannot cover, so the block's timing failed until `CTS_ARGS` left them out.

`tests/block_bench.rs` compiles the bench `block/bench/emitcells_block_bench.v` with the routed netlist, the models in `verilog/` and the kit's cell models, using Icarus Verilog with `-gspecify` so that the cells' CLK-to-Q delays apply. The bench drives `clear`, `enable` and `serial_in` from seed 5 for 1,000 cycles of 4 ns and compares `count` and `taps` with its own model 0.5 ns before each edge. It fails on any mismatch or unknown value, and on a run that never wraps the counter or never clears it from a count other than zero. It passes with 2 wraps and 3 clears, and the RTL gives the same result. A missing `iverilog` or routed netlist fails the test. Deliberate test bugs in `tests/faults/`, applied by the test to scratch copies of the model and the RTL, must fail it: a register on the rising edge, one stuck at x, a shift stage skipped and a counter whose carry never reaches bit 7. So must runs one cycle short of the first wrap or clear. `tests/block_timing.rs` runs the timing script on the routed block at both corners and on planted constraints, a 1 ns period that misses setup, a hold uncertainty that misses hold and no clock, and on cut parasitics.

## 10. Own benches and faults

The sign-off runs the project's benches in `benches/` on the netlists that it extracts from the layouts, at every corner, as EmitCells Architecture, Section 8.2, lists them. They are plain ngspice decks, and signoff supplies the models, the supply parameter `vdd`, the temperature and the cells. `emitcells draw` labels each inner net that drives a gate on its first diffusion contact in the cell's top cell, so a bench probes it by name on the netlist of a patched layout as well as on the clean one. Those labels are A1, A3 and A6 in `ltcff_neg_1`, the same and Db in `ulpff_neg_1`, and CLKB, CLKBB, M, MB, S and SB in `tgff_neg_1`.

`a1_toggle.sp` holds D at 1 under a 2 ns clock, so both flip-flops capture 1 at the first falling edge. It then counts the crossings of VDD/2 on each cell's A1 over the 16 periods from 4 to 36 ns, a window that opens and closes in the middle of a high clock phase, and the time points in that window where Q is below VDD/2. Every accepted time point is kept and a crossing is a change of side between two neighbours, with the step held at 10 ps. The following table gives the counts of `signoff sim signoff/emitcells.toml a1_toggle` on the layouts of this build.

| corner            | `ulpff_neg_1` A1 | `ltcff_neg_1` A1 | points with Q low |
|-------------------|------------------|------------------|-------------------|
| `typ_1p20V_25C`   | 0                | 32               | 0 and 0           |
| `slow_1p08V_125C` | 0                | 32               | 0 and 0           |
| `fast_1p32V_m40C` | 0                | 32               | 0 and 0           |

The LTCFF's A1 is the inverse of the clock while D and Q are 1, so counted from the clock it crosses VDD/2 once at each of the 32 edges of 16 cycles. `tests/a1_toggle.rs` runs the bench on the extracted netlists and requires exactly that count, so half or twice the edges fail it. The same test runs the bench on stand-in cells whose A1 crosses 50 ps inside and 50 ps outside the window, with four crossings in one cell and three in the other, and on stand-ins without an A1 net, which must print no count.

`clk_to_q.sp` clocks all three cells at the period that EmitCells Architecture, Section 8.2, gives for the supply (2, 4, 10, 40 and 100 ns from 1.20 to 0.45 V), with D changing a quarter period before each falling edge and 1 fF on each Q. It prints each cell's delay in ps from the falling clock's middle to Q's, the mean of a rising and a falling Q. The stretch rows judge its spread over 20 mismatch samples at each supply.

`clock_energy.sp` runs each cell in three copies, with D held at 1, held at 0, and changing twice in 20 cycles (10% activity), each copy with its own supply, clock and data sources. A copy's energy a cycle is what its VDD delivers over 20 whole cycles of 2 ns, plus what a CMOS driver on the same supply spends charging CLK and D, VDD times the charge drawn into each pin, divided by 20. The bench prints the four ratios that the specification's rows name and the nine energies in fJ. A copy whose Q lost its state, or whose sources delivered nothing, prints no figure and leaves its ratios out.

`capture.sp` holds all three cells under a fixed 16-cycle pattern at the row's period and setup, and injects the row's charge into each storage node in its hold phase, A3, A6 and Q in the LTCFF and ULPFF and M, MB, S and SB in the TGFF, pushing each away from the value it stores. A cycle fails where a checked node lies on the wrong side of VDD/2 at the end of either clock phase. The margin is the least charge that fails cycles 0 and 1, found by one run at 16 times the row's charge and eight bisection steps in the deck's control block, so one run is one mismatch sample. `doc/capture_study.md` gives the bench in full and the results at the five supplies, with 20 samples each. `doc/sizing_study.md` runs the same benches on the schematic netlists of five candidate sizings of the LTCFF and ULPFF beside the committed ones, and keeps the committed sizes, which are the smallest in area that meet the capture rows at 1.20, 0.90 and 0.70 V.

`emitcells constraints CELL --liberty FILE` is the bench of setup and hold. Signoff runs it as the command of the benches `constraints_ltcff`, `constraints_ulpff` and `constraints_tgff`, at every corner, on its own netlist of the cell and with its own header of models, and the command compares the committed Liberty of that corner with fresh runs of the characteriser's own decks under the judgement of Section 8. It prints for each check the count of points that miss, and `constraints.txt` in signoff's run folder gives every point with its runs. Between index points it takes D and CLK both at the middle slew of the delay index, 0.3294 ns, where the Verilog models read, and at the middle of each pair of neighbouring constraint slews, for setup and hold and both edges of D. There two runs at each of the table's loads bracket the table's value, read as STA reads it: the cell must capture at the upper end of the allowance, the largest boundary that lies within 5% of itself or 2 ps of the value, at every load, and fail at the lower end at one load at least. A point where some load fails at the upper end is counted again as one where the table is optimistic. At the four corners of the constraint index one run at the table's value must have Q cross its middle no later than 10% past the delay with a long margin, at each load. For the LTCFF and ULPFF the hold is bracketed with Q at 1 and at 300 fF at those four corners and at the middle slew. A point that misses is searched in full at each load, and the report gives its boundaries.

The following table gives the rows and what `signoff run` of this build printed at each corner, as typical, slow and fast.

| row                               | figure                                  | limit | typ | slow | fast |
|-----------------------------------|-----------------------------------------|-------|-----|------|------|
| `ltcff_constraints_between`       | `constraints_ltcff.between_outside`     | 0     | 1   | 1    | 0    |
| `ltcff_constraints_between_above` | `constraints_ltcff.between_above`       | 0     | 0   | 0    | 0    |
| `ltcff_constraints_in_time`       | `constraints_ltcff.late_at_table`       | 0     | 0   | 0    | 0    |
| `ltcff_hold_loaded`               | `constraints_ltcff.loaded_hold_outside` | 0     | 0   | 0    | 0    |
| `ulpff_constraints_between`       | `constraints_ulpff.between_outside`     | 0     | 1   | 0    | 2    |
| `ulpff_constraints_between_above` | `constraints_ulpff.between_above`       | 0     | 0   | 0    | 0    |
| `ulpff_constraints_in_time`       | `constraints_ulpff.late_at_table`       | 0     | 0   | 0    | 0    |
| `ulpff_hold_loaded`               | `constraints_ulpff.loaded_hold_outside` | 0     | 0   | 0    | 0    |
| `tgff_constraints_between`        | `constraints_tgff.between_outside`      | 0     | 3   | 4    | 0    |
| `tgff_constraints_between_above`  | `constraints_tgff.between_above`        | 0     | 0   | 0    | 0    |
| `tgff_constraints_in_time`        | `constraints_tgff.late_at_table`        | 0     | 0   | 0    | 0    |

Every point that misses lies below the allowance, where the table is pessimistic, and no run at a table's value at the corners of the index was late. The misses are hold with D falling at 57.6 ps on both pins in `ltcff_neg_1`, setup with D falling at 0.952 and 1.885 ns in `ulpff_neg_1`, and in `tgff_neg_1` setup with D rising at 0.485 to 1.885 ns and hold with D rising at 57.6 ps, where tables of 22 to 108 ps lie 1.3 to 4.2 ps above the boundary. The three rows stand on `signoff/pending`. The bench took 116 to 260 ngspice runs and 44 to 89 s of CPU a cell and corner.

`tests/constraints.rs` holds the allowance against a boundary just inside and just past each of its ends, for large, small, zero and negative values, the bracket over two loads in both orders, the points of each check, tables read between points with the slews of D and CLK kept apart, and a missing variable, netlist, library or cell, each of which fails the command before it prints a figure. `tests/characterise.rs` holds the larger margin over two loads in both orders, the halving past the fixed count, and a session in pipe mode against a stand-in that answers every measure, fails one or ends after the first run. `tests/characterise_ngspice.rs` compares the limit check's crossing and delay at the first slews with a direct deck of another clock history, within a tenth, and, with a direct sweep of the margin in steps of 5%, the typical setup of D rising at the first slew and halfway between 329.4 and 640.8 ps, and the typical hold of D rising at the first slew with Q at 300 fF.

The tests of each bench run it with ngspice directly on stand-in cells with known waveforms, just inside and outside each window and limit, with unequal figures in the three cells, and on stand-ins that lack a net, which must print nothing. Each kind of figure is also compared once with a second method: the A1 count with the clock's edges, the delays with the Liberty's first table entry (within 7%), the VDD part of the held clock energy with the Liberty's CLK energy (within 5%), the capture margin of the LTCFF's A6 with its capacitance times VDD/2, and one mismatch sample of signoff's capture run with the same deck run again under its seed, which gives the same failures and margins.

The specification's faults are `[[fault]]` entries of `signoff/emitcells.toml`, each a deliberate test bug in `tests/faults/` that signoff plants in a copy of the project before it runs the entry's build. The following table lists them.

| patch                           | change                                                      | build                                                        | must fail                          |
|---------------------------------|-------------------------------------------------------------|--------------------------------------------------------------|------------------------------------|
| `rule_spacing_minus_grid.patch` | Cnt.f one 5 nm step lower in the rules reader               | `make -j8 gds CELLS=ltcff_neg_1`                             | drc                                |
| `drop_vertex_exclusion.patch`   | the one-net rule of Metal1 vertices dropped from the router | `make -j8 reroute CELLS=ltcff_neg_1`                         | lvs                                |
| `ulpff_a1_nor.patch`            | the ULPFF's A1 stage back to the LTCFF's NOR of CLK and A3  | `make -j8 gds CELLS=ulpff_neg_1`                             | spec row `ulpff_a1_quiet`          |
| `keeper_half.patch`             | the LTCFF's keepers P2, N2, P5, N5, P6 and N6 halved        | `make -j8 reroute CELLS=ltcff_neg_1 ROUTE_OPTIONS=--resized` | spec row `ltcff_neg_1_capture_1p2` |

Each build runs eight make jobs, so that its z3 processes share eight tokens of the job server as in `make -j8`. The A1 fault removes P9, P10, N9 and N10 and the data inverter, so its build searches the 16-device netlist again at 20 sites and draws it. In a run while working that search took 278 s of wall time with one job (49 queries), and the patched cell's A1 crossed VDD/2 32 times at every corner.

The keeper fault routes the LTCFF's clean placement again at 17 sites, where its four NMOS of 0.21 um find room for their landings, and is not caught: the halved keepers still held every stored value at the row's charge (EmitCells Design Review Findings, Section 9). The ULPFF's placement with its keepers halved does not route up to 28 sites, so the patch leaves that cell alone. Both stand on `signoff/pending`.
