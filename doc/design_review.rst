=================================
EmitCells Design Review Findings
=================================

1. Scope
========

EmitCells Design Review, Section 2, lists twelve findings, R1 to R12, made
before any design work, and its Section 4 lists fourteen more, R13 to R26,
made when placement and routing were revised after the first build of the
generator. The architecture was changed to fix each of them. This document
keeps the project's own record of them, with the test or run in this
repository that covers each fix. A finding whose part is not built yet says
so, and gains its test when the part is written.

2. Findings
===========

The following table gives each finding's failing case in short, its
severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The rules reader took only rules that the main deck reads by key, so
       rules stated as literals in the extra deck, and the area rules, were
       missing and no cell could be drawn.
     - high
     - Read both decks, add area and distance kinds, keep both sources and
       use the stricter value.
     - ``tests/rules.rs``. The installed kit gives every required rule with
       its sources, and a missing, garbled or off-grid value fails with the
       rule's name.
   * - R2
     - The template compared whole layer extents of three kit cells, and
       their interior NWell, pSD and Activ notches stopped every build.
     - high
     - Measure the profile only along the left and right cell edges, where
       cells abut.
     - ``tests/template.rs``. The installed kit gives one template, a cell
       whose edge profile differs makes the template step fail, and an
       interior notch alone passes.
   * - R3
     - Trunks and stubs both on Metal1 let the solver accept a crossing that
       shorts X1 to X2 and bypasses P4.
     - high
     - Route on a grid graph of GatPoly, Metal1 and Metal2 with one net on
       each vertex and edge and a flow for each net.
     - LVS of every generated cell in ``signoff run``, and a test in
       ``tests/place.rs`` that the solver rejects a hand-written plan with a
       same-layer crossing.
   * - R4
     - Little routing room between the rails, and a width search without an
       upper bound that gave no clear message for an unroutable cell.
     - high
     - Route inside the cell on a grid derived from the rules table, clear of
       the rails, keeping the 0.42 um grid for height and pins. Stop at
       twice the lower width bound with the error ``unroutable``.
     - DRC of every generated cell in ``signoff run``, and a test in
       ``tests/place.rs`` that an over-connected netlist ends with
       ``unroutable`` and writes no GDS.
   * - R5
     - The rules-table fault lowered Gat.b, which binds no gate spacing in
       these cells, so the fault would be caught only by chance.
     - medium
     - Lower Cnt.f, which sets every contacted gate pitch, and add a
       compaction objective that holds each spacing at its rule value.
     - The ``[[fault]]`` entry for
       ``tests/faults/rule_spacing_minus_grid.patch``, which lowers Cnt.f by
       5 nm in the rules reader, rebuilds ltcff_neg_1 and must turn drc from
       pass to fail.
   * - R6
     - The planned CI steps summed to 93 minutes on 2 cores before
       ``cargo test``, against 60 asked.
     - high
     - Keep the budget in counted ngspice runs and CPU-minutes, trim the
       characterisation grids to 5 x 5 delay and 2 x 2 constraint, and print
       the runs and time of each CI step.
     - The step table that CI prints at the end of every run, with solver
       queries counted from the cell plans, the cells left unroutable, and
       the time of each sign-off check.
   * - R7
     - Release 2 takes characterisation and benches past the 120-minute
       hard limit on 2 cores.
     - high
     - Characterise one bit of a tiled multi-bit cell with the others held,
       take leakage per bit, and admit a cell to CI only when the counted
       table still closes under 60 minutes on 2 cores.
     - Not built yet. The counted table is extended for each release 2 cell
       before it enters CI.
   * - R8
     - Faults had no narrow build, so each patched copy re-ran placement,
       characterisation and the block flow.
     - medium
     - Give each fault the narrowest build that shows it, ``make gds`` for a
       generator patch and the GDS and extraction for a CDL patch, and never
       rebuild Liberty or the block for a fault.
     - The ``[[fault]]`` entries of both generator faults, whose narrow
       build is ``make gds CELLS=ltcff_neg_1``, and the time of the faults
       check in CI's step table. The two CDL faults are not written yet.
   * - R9
     - Twenty mismatch samples without a failure pass keepers that fail 5%
       of the time in 36% of seed sets.
     - medium
     - Judge a per-sample capture margin on its mean less three sigma, make
       the keeper-guarded failure a fixed-charge disturbance in the hold
       phase, and report the counts beside the margin.
     - Not built yet. The capture bench's margin rows and the keeper fault
       come with the Monte Carlo study.
   * - R10
     - The row "ulpff below ltcff" in clock energy fails with D = Q = 0,
       since the ULPFF puts more gate width on CLK.
     - medium
     - Order the cells at D = Q = 1 and at 10% activity, and bound the ULPFF
       at D = 0 to 1.25 times the LTCFF.
     - Not built yet. The clock energy bench is not written.
   * - R11
     - Counting only CLK and nets one inverter from it gave 8 clock devices
       for the TGFF instead of 12.
     - medium
     - Count every device whose gate lies in CLK's fan-out through
       inverters and buffers.
     - ``tests/check.rs``. Every CDL's counts are checked against the cell
       table, and a transmission-gate case whose clock fan-out is two
       inverters deep counts 12 clock devices.
   * - R12
     - The platform's stock track script misses the cells' pin grid.
     - low
     - The block's own ``MAKE_TRACKS`` sets 0.48 um in x and 0.42 um in y on
       Metal1 to Metal5.
     - Not built yet. The demonstrator block and its routed check are not
       written.

3. Placement and routing revision
=================================

The first build of the generator found no routing for ltcff_neg_1 from 12
to 20 sites. EmitCells Architecture, Section 6, was rewritten to fix the
causes, and the findings R13 to R26 cover that revision. The following
table gives them in the same form as Section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The placement query chose orders in which six or seven nets crossed
       one gate-column boundary against four free Metal1 rows, so no
       placement from 12 to 20 sites routed.
     - high
     - Bound the nets crossing each boundary, with one more for each gate
       contact and pin, by a threshold T raised from its least ``sat``
       value.
     - The tests ``boundary_count_refuses_one_below_least`` and
       ``shared_diffusion_is_not_counted`` in ``tests/placement.rs``, and
       ltcff_neg_1 routed in CI.
   * - R14
     - Metal1 rows on the block's track heights wasted a row at each rail,
       and an NMOS strip placed from the first row alone left the narrowest
       NMOS device without a contact row.
     - high
     - Derive the rows from the rules and the rails, and raise the NMOS
       strip until its narrowest device holds a contact row, for any row
       set.
     - ``tests/grid.rs``, tests ``rows_clear_rails_by_m1e_and_pads_by_m1b``
       and ``narrowest_nmos_holds_a_contact_row_for_any_row_set``.
   * - R15
     - Two Metal2 landings asked of every pin left no routing up to 16
       sites. With one landing, all three pins routed at 14 sites.
     - high
     - One access point for each pin, as the kit's ``sg13g2_dfrbpq_1`` CLK
       pin has, and a second where the width allows it.
     - ``tests/landing.rs``, which measures the access points on the drawn
       shapes, and the test ``routed_pins_have_a_clear_access_point`` in
       ``tests/place.rs``. The routed block is not built yet.
   * - R16
     - Nothing limited Metal2. The routings used 10 to 13 jumpers, each an
       obstruction to the block router, where the kit's flip-flops use
       none.
     - medium
     - Minimise the Metal2 vertices once the width is fixed, and report the
       count in the plan.
     - The test ``metal2_count_matches_the_gds`` in ``tests/place.rs``. The
       routed block is not built yet.
   * - R17
     - With placement solved before routing, an ``unsat`` routing query
       does not refute a width, so the reported width was not proven
       minimal.
     - medium
     - Report the least width found, proven minimal only where the
       placement query one site narrower is ``unsat``, and record the
       placements refuted at each narrower width.
     - The plan's width record, its fields ``minimal`` and ``narrower``,
       tested by ``minimal_width_is_shown_by_the_answer_one_site_less`` in
       ``tests/place.rs``.
   * - R18
     - A lowest row 0.18 um above the 0.44 um rail breaks M1.e, which asks
       0.22 um beside a line wider than 0.30 um over a run longer than
       1.0 um.
     - high
     - Add M1.e to the rules table, and clear both rails by M1.e with every
       wire and by M1.b with every pad. This gives seven rows from 0.55 to
       2.98 um at 0.405 um.
     - The test ``rows_clear_rails_by_m1e_and_pads_by_m1b`` in
       ``tests/grid.rs``, the M1.e tests in ``tests/rules.rs``, and drc of
       every generated cell in ``signoff run``.
   * - R19
     - With Cnt.f lowered by 5 nm the one-column diffusion break falls
       below Act.b and the grid step stopped, so drc never saw a layout.
       Halved keepers are narrower than a contact, and the ULPFF's P1 and
       P2 do not fit the PMOS strip.
     - high
     - Widen a break by its shortfall instead of stopping, draw narrow
       devices with widened contact landings, and split wide devices into
       fingers.
     - The test ``lowered_contact_to_gate_widens_breaks`` in
       ``tests/grid.rs`` and the ``rule_spacing_minus_grid`` fault, caught
       by drc in CI. Multi-finger devices are placed one gate column a
       finger, tested in ``tests/fingers.rs``. Narrow devices are drawn
       over landings on a widened column, tested in ``tests/narrow.rs``,
       and a bus holder with a two-finger PMOS and 0.21 um devices passed
       ``signoff run --only drc,lvs`` while working (Section 5).
   * - R20
     - The access-point test looked at Metal1 and Via1 only, so a Metal2
       jumper on the next slot could block the router's Metal2 landing.
     - high
     - The landing clears every other net's Metal2 by M2.b, as a routing
       constraint kept while Metal2 is minimised.
     - ``tests/landing.rs``.
   * - R21
     - T had no cap, so at a width that cannot route the search tried ever
       more placements and never reached the next width.
     - high
     - Cap T at each width by the rows that a boundary can carry, then move
       to the next width, and count the worst case in the budget.
     - The test ``threshold_is_capped_by_band_rows`` in
       ``tests/placement.rs``.
   * - R22
     - Each generator fault re-solved all three cells and each CDL fault its
       own, seven to nine searches that the budget did not count.
     - medium
     - Build each fault on the fewest cells that show it, count those
       searches, and keep the admission rule on the 8-core machine with a
       2-core column to watch.
     - The narrow build ``make gds CELLS=ltcff_neg_1`` of the fault entries,
       and CI's step table.
   * - R23
     - The T cap counted Metal1 band rows only, so the ULPFF, whose least T
       is 6 against five band rows, could never place, and a width called
       minimal under that cap would not be minimal once Metal2 rows carry a
       crossing.
     - high
     - Cap T by the Metal1 band rows and the allowed horizontal Metal2 rows,
       and use the same capacity in every claim of a minimal width.
     - The test ``threshold_is_capped_by_band_rows`` in
       ``tests/placement.rs``, for the Metal1 rows. Horizontal Metal2 rows
       are not modelled yet, and their share of the cap is tested when they
       are.
   * - R24
     - The router's Metal2 landing was sized in x only. Horizontal jumpers
       above and below a landing left 0.595 um of free track, short of the
       tech LEF's 0.72 um stub, and a via pad could end 0.16 um from a
       horizontal wire.
     - high
     - Model the landing as the 0.20 by 0.72 um stub in either orientation,
       and write Metal2 spacing as a two-dimensional exclusion over wires,
       wire ends and via pads.
     - ``tests/landing.rs``.
   * - R25
     - The solver searches of the fault builds did not fit the sign-off line
       of the budget, and the ULPFF's cost is unmeasured.
     - medium
     - Count the fault builds on their own line, route the keeper fault on
       the clean placements, and count an unrouted cell at its worst case
       until it routes.
     - The narrow build ``make gds CELLS=ltcff_neg_1`` of the fault entries,
       and CI's step table. The ULPFF's cost is not measured yet.
   * - R26
     - A solver crash depends on the machine, so a search that went on past
       one could choose another placement and commit another LEF elsewhere.
       An ``unknown`` during Metal2 minimisation discarded a routed
       placement.
     - medium
     - A crash stops the cell with an error, and an ``unknown`` during
       minimisation keeps the last ``sat`` routing.
     - ``tests/solver_answers.rs``, and the rebuilt check of
       ``signoff run``.

4. Cases from the second review
===============================

A second reading of the plan raised four cases, and none was simulated
here. Each case's rule is written below for the part that carries it, and
the case stands in ``signoff/pending`` until that part shows the rule holds.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Rule for the part
     - State
   * - S1
     - The capture pattern moves D only a setup time before a falling edge,
       so D equals Q at every rising edge. A slow rising CLK with D changed
       while CLK was low can let A1 rise before N1 wins and move Q on the
       wrong edge. Stronger P1 and P2 and a weaker P5 widen this window.
     - ``capture.sp`` changes D both ways while CLK is low, raises CLK at
       the slowest allowed slew, and counts any change of Q at a rising
       edge as a failure. The sizing study judges its candidates on these
       cycles too.
     - Not built yet. Listed as ``review:case:capture_rising_edge``.
   * - S2
     - The secondary latch feeds back from the loaded Q pin, so a short
       CLK low phase at a large load can lose a captured value that a
       light-load width measurement would pass.
     - The minimum CLK-low width is measured with Q at its largest
       permitted load, for both captured values, and the worst result is
       written to Liberty.
     - Built in ``emitcells characterise``: the CLK-low width is searched
       with Q at 300 fF, capturing 1 and 0 in every run, and compared
       with a direct sweep in ``tests/characterise_ngspice.rs``.
       Signoff's arcs check times pulses at the lightest load, where this
       width still works 30% short, so that item stays on the pending list
       with a 'tool:' reason.
   * - S3
     - The capture rows of the specification give only failure counts over
       20 samples, without the setup time, the injected charge or a margin
       row. A weak cell can pass 20 samples most of the time.
     - The specification gives each supply its clock period, setup time
       and injected charge, and a margin row for each flip-flop and supply
       judges the least flipping charge on its mean less three sigma.
     - Rows in the specification, with the bench not written yet. The
       capture and margin rows stand in ``signoff/pending`` under their own
       names.
   * - S4
     - A Metal2 jumper may run beside a pin's Metal2 track, so the block
       router's Via1 finds no room to land on a pin that offers a single
       access point.
     - The generator models the router's Metal2 landing as a Via1 stub of
       0.20 by 0.72 um in either orientation, which must clear other nets'
       Metal2 by M2.b, as a routing constraint (EmitCells Architecture,
       Section 6.1, findings R20 and R24). ``tests/landing.rs`` measures it
       on the drawn shapes.
     - Built in the generator. Only the routed block can show that the
       router lands, so it stays listed as
       ``review:case:pin_metal2_access``.

5. Generator choices
====================

Building the placer and router showed where the model of EmitCells
Architecture, Section 6, had to be narrowed to stay decidable within a
resource count. The choices are listed here with their effect.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Effect
   * - Columns on one pitch, half the contacted gate pitch, set by Cnt.a,
       Cnt.f and Gat.a
     - Every contacted spacing sits at its rule value and a changed Cnt.f
       moves every column. Uncontacted diffusion between gates keeps the
       contacted pitch, so no x compaction below it is done.
   * - Metal1 row pitch set by a Via1 pad and M1.b
     - A via needs no rule about its diagonal neighbours. Seven rows fit
       between the rails.
   * - First row chosen for each cell, within the contact range of its
       narrowest n device with the strip at its lowest position
     - The kit's pSD.j puts the lowest n strip at 0.48 um, so rows from the
       rails alone (0.545 um) miss its contacts. Of the starts that keep
       seven rows, the one that leaves the most rows clear of both strips
       for gate contacts is taken. For ltcff_neg_1 the rows run from 0.715
       to 3.145 um, with three rows for gate contacts where rows from
       0.63 um left two.
   * - A gate contact pad may sit one row from poly of another net
     - Gat.b holds between a 0.30 um pad and a 0.13 um line 0.405 um apart
       (0.19 um clear), and only two pads one row apart break it. The
       first router forbade both, which left a column whose two gates
       differ no way to contact both. Relaxing the poly group alone made
       the 16-site routings of ltcff_neg_1 sat, and the narrower rule is
       written from the grid's values.
   * - Crossing count by cut
     - A net counts at a cut through a slot where it has terminals
       strictly on both sides, unless a shared diffusion at that node holds
       it. At a gate slot each gate net there that needs a contact counts
       too. With these counts ltcff_neg_1 places from 12 sites at T = 4,
       and four rows lie between its strips, so T is capped at 4.
   * - Placements ordered by shared gate columns, then by net span
     - At each threshold the placer asks for the most shared columns, and
       at that count the narrowest span of every net. Both are found by
       bisection, which asks for the same optimum as the first ladder did
       and so gives the same placements. Eight placements are routed at
       once.
   * - Each placement query in a process of its own
     - z3 counts its resource limit from the start of a scope, not of a
       query, so the first placer's single process ran out of count part
       way through a ladder. For ulpff_neg_1 at 18 sites the ladder at
       T = 5 was cancelled after 647 million units, while the same query
       alone was ``unsat`` in 20 s, and every query after it failed. Each
       query now starts a fresh process with the problem, the threshold
       and the placements forbidden so far. For ltcff_neg_1 this changed
       the models that z3 returned, and the 13-site routing is now the
       third placement with 17 Metal2 vertices. The ladder's queries fell
       from 210 to 94 and the summed solver time from 1,324 s to 966 s.
   * - Pin access points on the Metal2 tracks at the cell's rows as well as
       at the router's Metal1 tracks
     - With seven rows at 0.405 um no row lies on a 0.42 um Metal1 track,
       so a Via1 pad on a track sits between two rows and blocks both. With
       track points only, none of the eight placements tried at each width
       from 12 to 15 sites routed. With points at the cell's rows as well,
       the seventh placement at 13 sites routed in 79 s. Both kinds are offered, and the plan marks each point
       on or off the router's tracks. Whether the router takes an off-track
       point is listed as ``review:case:pin_off_track``.
   * - A pin's rectangle counted toward M1.d
     - The router's area rule counted wire vertices only, so a pin on its
       own gate contact needed two more vertices of wire. The pin
       rectangle is widened where needed to meet M1.d alone.
   * - A device narrower than a contact drawn over landings on a widened
       gate column
     - Below Cnt.a plus twice Cnt.c (0.30 um) a device takes a landing of
       0.30 by 0.30 um at each of its diffusion columns, against the
       strip's outer edge, with its gate over its own width. At the
       contacted pitch a landing's edge is 0.04 um from the poly end cap,
       short of Gat.d, so the device's gate column widens by 0.03 um on
       each side, which also leaves 0.27 um of notch between its landings
       against Act.b. Rows, guarded rows and contact rows count the landing
       as the device's diffusion. The widened columns come out of the
       cell's spare width, a weighted bound in the placement query. The p
       strip now falls from its top, as the n strip rises, until its
       narrowest device holds a contact on a row. A bus holder with a
       two-finger PMOS of 1.26 um and a 0.21 um inverter
       (``tests/cases/place/narrow_keeper.cdl``) placed at 5 sites and
       passed ``signoff run --only drc,lvs`` in a scratch configuration
       while working, outside the library list.
   * - Metal2 along rows as well as columns, with the threshold capped by
       the band rows plus the Metal2 rows
     - An output net that joins both strips on Metal1 is a wall that
       vertical Metal2 cannot cross, so the routes across it had only the
       poly jumpers of the band. On the first placement of the 20-device
       part of ulpff_neg_1 at 20 sites and T = 5, the routing was ``unsat``
       and of ten groups of rule constraints only Metal1's side-by-side
       rules, once dropped, gave a routing, which drc then failed with 57
       M1.b errors. So no group forbade more than the rules, and the lever
       is capacity. Metal2 pieces may now run along rows. The spacing steps
       are computed from M2.b and the end boxes, two slots or two rows with
       the kit's values, and ``tests/metal2.rs`` holds the spacing, M2.d
       and cap cases. With Metal2 rows ltcff_neg_1 routed at 12 sites, the
       goal, on the first placement at T = 4, and 10 and 11 sites were
       placement ``unsat`` up to the new cap of 8, so the width is minimal
       in the model. Its layout passed drc, lvs, pex, lef, abutment and
       original in a sign-off run while working. It holds 40 Metal2
       vertices, since every bound from 15 to 36 was undecided within the
       resource count, and that Metal2 is obstruction to the block router.
       On ulpff_neg_1 at 20 sites and tgff_neg_1 at 18 sites the larger
       routing queries mostly ran out of count (Section 6).
   * - A resource count of 400,000,000 for every routing query
     - At about a million units a second, a count of 2,000,000,000 let
       one undecided query hold eight cores for half an hour, while the
       routing of ltcff_neg_1 that was taken decided in 79 s.
   * - Metal2 bounds asked at once in fresh processes
     - A falling bound asked in the same process after the routing ended
       undecided at its first step, one below the routed count, in 93 s.
       Fresh queries of the routing of ltcff_neg_1 decided Metal2 at most 0 as unsat in 10 s and at most 16
       as sat in 139 s, so eight bounds at even steps below the routed
       count are asked at once and the least that routes is taken.
   * - Routing and Metal2 queries solved by z3's SAT core after equation
       solving, placement queries by the default strategy
     - The queries are Boolean with cardinality terms, and z3's default
       strategy gives them to its SMT core. The routing of ltcff_neg_1 at
       12 sites that the build took was ``sat`` in 134 s under the default
       and in 9.5 s under ``(check-sat-using (then simplify solve-eqs
       sat))``, which used 42 million units of count against 223 million.
       Placement queries of ulpff_neg_1 at 20 sites took about as long
       under either, but under the SAT core some placement queries at 22
       and 24 sites ran for more than ten minutes without an answer, so
       placement keeps the default. With both changes below, ``make all``
       on ltcff_neg_1 gave the same 12-site width in 67 queries and 539 s
       of summed solver time instead of 1,298 s, and the Metal2 bound of
       21 routed where 15 to 36 had been undecided, so the cell holds 21
       Metal2 vertices instead of 40. Its layout passed drc, lvs, pex, lef,
       abutment and original in a sign-off run while working.
   * - One access point for each pin in the routing query
     - A pin had to take at least one access point, and only the point on
       its terminal path was joined to the net. Under the SAT core the
       three-finger inverter of ``tests/fingers.rs`` came back with a
       second point on a loose piece of Metal1, which the check of
       connected pieces caught. Each pin now takes exactly one point in
       the query, and the second is still added on the answer where it
       fits. ``tests/place.rs`` asks nand2 for a second point of a pin
       that routes with it alone, and the query is ``unsat``.
   * - A rail terminal's path kept within four slots of its terminal
     - The rails run the cell's whole width, so every path from a VDD or
       VSS terminal had every edge of the cell to choose from. Each now
       uses the slots within the net margin of its terminal. The first
       routing query of ulpff_neg_1 at 20 sites fell from 90,779 to
       70,481 declared terms.

6. Routing the larger cells
===========================

The schematics of ulpff_neg_1 and tgff_neg_1 follow EmitCells
Architecture, Sections 3.2 and 3.3, with P1 and P2 of the ULPFF as two
fingers of 0.63 um. ``emitcells check`` gives 22 devices with 4 on the
clock and 24 with 12, and both agree with an ngspice operating point in
every state. Neither layout routes yet. The runs below were made while
working, with ``emitcells place --sites``, on the 8-core development
machine, often beside other runs, so the times are those of a loaded
machine.

The first run of ulpff_neg_1 at 18 sites stopped with an undecided
placement query. The ladder of one threshold ran in one z3 process, and z3
cancelled it at about 650 million units of its resource count, although
the plain threshold queries at that width decided alone in under 80 s
each. Each placement query now has a process
of its own (Section 5). Alone, its placement queries at 18 sites are
``unsat`` for every T up to 6, and from 20 sites T = 5 is ``sat``.

The following table gives the routing runs on Metal2 columns only, each
with eight placements a threshold and pins unless stated.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Cell or part
     - Sites
     - Result
   * - ulpff_neg_1
     - 20
     - Placement ``unsat`` for T = 1 to 4. At T = 5, eight placements, all
       routing ``unsat`` (129 to 186 s each).
   * - tgff_neg_1
     - 18
     - At T = 4, the cap, eight placements, all ``unsat`` (29 to 92 s).
   * - tgff_neg_1
     - 20
     - At T = 4, eight placements, all ``unsat`` (23 to 235 s).
   * - A1 stage, primary latch and clock devices of ulpff_neg_1 (14
       devices), no pins
     - 16
     - At T = 4 the third placement routed.
   * - the same with the data inverter (16 devices, ``ulpff_part_16``), no
       pins
     - 16
     - At T = 4 the fifth placement routed. The earlier trial runs had
       found no routing for this part at 12 and 16 sites.
   * - the same with the secondary latch (20 devices, ``ulpff_part_20``),
       no pins
     - 20
     - At T = 5, four placements ``unsat`` and four undecided.
   * - ulpff_neg_1 without pins
     - 22
     - At T = 5, six placements ``unsat`` and two undecided.
   * - ulpff_neg_1 with sixteen placements a threshold
     - 22
     - Stopped in its placement ladder after 30 minutes, to free the cores
       for the Metal2 runs. No answer.

The smallest part that fails is therefore the 20-device one, beside the
16-device part that routes. On the first placement of the 20-device part
at 20 sites and T = 5, ten groups of rule constraints were dropped one at
a time. Only the Metal1 side-by-side rules, once dropped, gave a routing,
and drc failed it with 57 M1.b errors. Dropping the gate contact pair,
Metal2 length, poly guard, diffusion contact stack or gate contact guard
rules left it ``unsat``, and dropping the Metal1 area, poly jumper guard,
Via1 pad or Metal2 spacing rules left it undecided within the count. No
group was found to forbid more than the rules, so Metal2 along rows was
built as the capacity lever (Section 5).

The following table gives the runs with Metal2 rows.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Cell
     - Sites
     - Result
   * - ltcff_neg_1
     - 10 to 12
     - Placement ``unsat`` up to the cap of 8 at 10 and 11 sites. At 12
       sites and T = 4 the first placement routed, and the layout passed
       the drawn checks.
   * - ulpff_neg_1
     - 20
     - At T = 5, eight placements, all undecided (642 to 650 s each).
   * - tgff_neg_1
     - 18
     - At T = 4, five placements ``unsat`` and three undecided.
   * - tgff_neg_1, four times the resource count (1,600,000,000)
     - 18
     - At T = 4, all eight placements ``unsat`` (72 to 294 s). At T = 5,
       seven ``unsat`` and one undecided (892 s).

The larger routing queries ran out of the usual count before they
decided, and with four times the count the TGFF's queries at 18 sites
decided ``unsat`` where they had been undecided.

With routing on z3's SAT core (Section 5), the runs below were made while
working, on this commit's generator or on a copy of it that wrote each
routing query to a file, which z3 then answered alone, some with a raised
count. All have Metal2 rows and eight placements a threshold, and all but
the two parts have pins. The queries of ulpff_neg_1 at 20 sites
asked at 400,000,000 and 6,000,000,000 units and of tgff_neg_1 at 18
sites were written before the pin and rail changes of Section 5, and
those of ulpff_neg_1 at 22 sites, tgff_neg_1 at 20 sites and
``ulpff_part_20`` before the rail change alone.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Cell or part
     - Sites
     - Result
   * - ulpff_neg_1
     - 20
     - At T = 5 all eight undecided at 1,200,000,000 units (457 to 512
       s). The first six were undecided at 400,000,000 (77 to 85 s), and
       all eight at 6,000,000,000 (558 to 605 s).
   * - ulpff_neg_1, nets kept within two slots of their terminals instead
       of four
     - 20
     - At T = 5 all eight undecided (113 to 126 s).
   * - ulpff_neg_1, each signal terminal joined to the next one along the
       cell instead of to the root
     - 20
     - At T = 5 all eight undecided (119 to 127 s).
   * - ulpff_neg_1
     - 22
     - At T = 5 the first four undecided at 1,200,000,000 units (474 to
       522 s).
   * - ulpff_neg_1
     - 24
     - A placement query undecided at 400,000,000 units. With
       1,600,000,000 for every query, at T = 5 all eight routings
       undecided at 1,200,000,000 (316 to 361 s).
   * - ``ulpff_part_16``
     - 16
     - At T = 4 the first placement routed in 5.8 s.
   * - ``ulpff_part_20``
     - 20
     - At T = 5 all eight undecided (90 to 101 s), then the placement
       query at T = 6 undecided, which stops the search.
   * - tgff_neg_1
     - 18
     - At T = 4 with 2,000,000,000 units, six placements ``unsat`` (36 to
       790 s) and one undecided (880 s). The eighth was not run.
   * - tgff_neg_1
     - 20
     - At T = 4 the first four undecided at 1,200,000,000 units (498 to
       554 s).
   * - tgff_neg_1
     - 22
     - A placement query undecided at 400,000,000 units.

The first placement of ulpff_neg_1 at 20 sites and T = 5, undecided at
1,200,000,000 units, was asked again with the asserts of one group
dropped at a time. Without the poly group it was ``sat`` in 13 s, without
the Metal1 area group in 30 s, without the Metal2 group in 57 s and
without the pin group in 257 s. Dropping only the poly jumper rules, only
the guarded rows or only the capped rows left it undecided. As a trial in
the query alone, a two-vertex Metal1 piece on a row was allowed to meet
M1.d by a 0.075 um extension at each end where both neighbouring vertices
of the row are free, which with the kit's values clears M1.b to a wire, a
contact pad or a Via1 pad two slots away. That left it undecided too. The
seventh placement of tgff_neg_1 at 18 sites and T = 4 (``unsat`` in 36 s)
became ``sat`` without the Metal1, Metal1 area, Metal2, pin or poly group
and stayed ``unsat`` without the diffusion contact group. Four settings
of the SAT core (cardinality terms as clauses, the circuit encoding,
phase always false, geometric restarts) left the first ULPFF query
undecided at 1,200,000,000 units as well.

Every group binds, and no group was found to forbid more than its rules,
so the placements tried sit at the edge of what the model can route and
the solver does not decide them within a count that CI can hold. Neither
cell is in ``make``'s default list yet.

7. Eight Metal1 rows
====================

EmitCells Design Review, Section 5, revised the rows after CP-SAT proved
two seven-row ULPFF placements at 20 sites unroutable. Pads on a row now
lie with their end caps along it, as the tech LEF's ``Via1_XY`` does, so a
Via1 pad is 0.29 um along the row and 0.21 um across it and a contact pad
0.26 um along and 0.16 um across. The row pitch falls from 0.405 to
0.365 um (half a Via1 pad, M1.b and half a wire), and eight rows fit for
any first row from 0.52 to 0.705 um. The first row no longer has to lie at
the n strip's lowest contact. Every first row of one pitch is tried, each
strip moves until its narrowest device holds a contact, and the row set
with the most rows, then the most rows clear of both strips, is taken.

The following table gives findings R27 to R30 with the test or run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - An access point was judged against other nets only. The port
       net's own Metal2 goes to OBS, so the router keeps M2.b from it, and
       a separate Metal1 pad of the port net beside the router's pad
       leaves a notch that M1.b marks.
     - high
     - In the routing query a landing is clear of every Metal2 vertex,
       row piece and column piece within M2.b, whatever its net, and of
       every Metal1 shape within M1.b that does not touch the pin's Metal1.
       On the drawn shapes, Metal1 of the port net counts as part of the
       pin only where it joins the pad through touching shapes, and a
       notch between the pad and such a shape is measured as a space.
     - ``tests/access.rs`` (an own-net jumper on the pin's vertex and an
       own-net contact pad beside the pin are refused in the query),
       ``tests/landing.rs`` (own-net jumpers, separate pads and notches on
       drawn shapes, each just past its limit and in both orders), and
       ``routed_pins_have_a_clear_access_point`` on ltcff_neg_1. The
       routed block is not built yet.
   * - R28
     - A narrow device's landing on the contacted pitch faced the gate's
       end cap at 0.04 um against Gat.d.
     - medium
     - The gate column of a narrow device widens by 0.03 um a side, as
       Section 5 already records.
     - ``tests/narrow.rs`` and the ``narrow_keeper`` case through drc
       (Section 5). The keeper fault is not entered yet.
   * - R29
     - On eight rows a 0.42 um PMOS device at the top of its strip holds a
       contact only on a highest row at or below 3.15 um.
     - medium
     - Each strip moves from its outer edge until its narrowest device
       holds a contact on a row, and a row set on which it cannot is
       refused with the device's name.
     - ``a_narrow_pmos_device_holds_a_contact_where_the_rows_allow`` (first
       row 0.52 um holds P3, first row 0.705 um with a 1.12 um device is
       refused naming P3) and ``both_strips_hold_contacts_on_the_chosen_rows``
       in ``tests/grid.rs``.
   * - R30
     - Three cells under ``make -j`` could each start eight z3 processes,
       and the fault line counted searches that Section 8.4 no longer
       makes.
     - medium
     - Every z3 process holds a token of make's job server, or of the core
       count outside make, for its lifetime. The router fault routes the
       clean plan's placement again with no search (``make reroute``).
       CI's step table gives each cell's queries and summed time.
     - ``tests/pool.rs`` (``make -j2`` on three cells and ``make -j3`` on
       one never exceed 2 and 3 z3 processes and reach them, and a broken
       job server stops the cell), ``tests/ci_steps.rs``, ``tests/route.rs``
       and CI's step table.

The rows, pads and exclusions are covered as follows. ``tests/grid.rs``
checks the kit's row set (eight rows at 0.365 um from 0.52 to 3.075 um,
the lowest clearing VSS by M1.e for a wire and by M1.b for a pad, the
highest VDD the same, and a first row 5 nm above 0.705 um giving seven).
``tests/via1.rs`` checks that Via1 pads of two nets on neighbouring rows
are refused one slot apart and in one column and accepted two slots
apart, with the nets in both orders, and that pads of one net one slot
apart pass the exclusion. With the kit's values the Metal2 diagonal rule
already keeps any two Via1 one slot and one row apart, so the exclusion
binds only where M2.d gives shorter Metal2 ends. The test
``drawn_pads_lie_along_their_rows`` in ``tests/place.rs`` measures every
Via1 and contact pad of ltcff_neg_1's GDS at 0.21 and 0.16 um across its
row. At 0.365 um a gate contact's 0.30 um poly pad clears another net's
poly on the next row by 0.15 um, short of Gat.b, and the rule that the
grid's values already wrote keeps such poly off the neighbouring rows.

The following table gives the runs on the eight rows, made while working
with this commit's model on the 8-core development machine, several of
them beside one another, so the times are high. Each routing query has
its usual count of 400,000,000 units, and each width has eight
placements a threshold.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Cell or case
     - Sites
     - Result
   * - ltcff_neg_1, ``make -j8 all``
     - 12
     - Proven minimal: 10 and 11 sites placement ``unsat`` at every
       threshold up to the cap of 9. At T = 4 the first placement routed
       (18 s). Metal2 bounds 0 and 7 ``unsat``, 15 to 30 undecided, 37
       routed, so 37 vertices against 21 on seven rows. 69 queries,
       999.5 s summed. Drawn checks pass.
   * - ulpff_neg_1, ``--sites 20 20``
     - 20
     - Rows from 0.52 um, n strip raised to 0.615 um. At T = 5, 6, 7 and
       8 every routing undecided (121 to 403 s each). Stopped before
       T = 9, the cap, to free the machine.
   * - ulpff_neg_1, ``--sites 22 22``
     - 22
     - At T = 5 every routing undecided (213 to 280 s), then a placement
       query undecided, which stops the cell.
   * - tgff_neg_1, ``--sites 18 18``
     - 18
     - At T = 4 five ``unsat`` (17 to 89 s) and three undecided, at T = 5
       all eight undecided, at T = 6 seven undecided and one ``unsat``.
       Stopped before T = 7, with the cap at 9.
   * - tgff_neg_1, ``--sites 20 20``
     - 20
     - At T = 4 and at T = 5 all eight undecided (157 to 495 s). Stopped
       before T = 6.
   * - ``ulpff_20_placement_1`` and ``ulpff_20_placement_2``, routed
       alone on the eight rows
     - 20
     - Undecided (110 and 112 s). CP-SAT, reading the second query's
       SMT-LIB2 text with the study aid (default portfolio, four workers,
       fixed seed), found a routing after 1,406 s of wall time and a
       deterministic time of 1,676, which z3 confirmed as a model in 2 s.

The router fault routes ltcff_neg_1's clean placement again with no
search (``make reroute``), and with the patch applied z3 left that
routing query undecided at its count (259 s), so the fault's build stops
before lvs and the fault is a listed miss. The design is not changed to
catch it.

8. Levers for the larger cells
==============================

EmitCells Design Review, Section 5, orders the levers that follow the
eighth row: routing in two levels, then CP-SAT as a second routing solver,
then placements ranked by their crossings, then more placements for each
threshold. Each is measured on both larger cells before the next is built.

Routing in two levels is built as ``emitcells route --proposals COUNT``.
The crossings of a placement are read from its columns as the placement
query's cx terms count them. The small query gives each crossing one
Metal1, Metal2 or poly vertex of its cut, on any row, with one net to a
vertex, and every routing of the placement agrees with one of its
answers. The full query, loaded once in a z3 process under the
finite-domain logic, is asked with the proposal's literals as assumptions,
so a net may still take any free row besides the proposed one. An
``unsat`` answer forbids only the core that z3 names. The following table
gives the runs, made while working on the eight rows.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Placement
     - Proposals
     - Result
   * - ``ulpff_20_placement_1``
     - 3,000
     - Undecided in 104 s. About 1,860 cores of one or two literals, then
       about 1,140 of 68 to 73 literals out of 128 assumed.
   * - ``ulpff_20_placement_2``
     - 3,000
     - Undecided in 102 s, with the same spread of cores.
   * - tgff_neg_1, first placement at 18 sites and T = 4
     - 3,000
     - Undecided in 72 s. Cores of 1 to 30 literals, most of 8 to 14.
   * - ltcff_neg_1, first placement at 12 sites and T = 4
     - 1
     - ``unsat`` in 7 s with an empty core, so the placement is refuted.

The full query answers each proposal within a fraction of a second, but
z3's cores grow to a third (TGFF) or a half (ULPFF) of the proposal and forbid almost nothing, so the
loop does not converge. The search keeps the plain query, and the lever
stays available to ``emitcells route`` for studies.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - Forbidding whole track assignments never refutes an unroutable
       placement, a fixed seed repeats a lost assignment, and one row per
       net per cut misses a net that must cross a cut twice.
     - high
     - The small query proposes the rows a net uses at least, any net may
       take a free row, only z3's unsat core is forbidden, and an
       ``unknown`` or the end of the count leaves the placement undecided.
     - ``tests/proposal.rs`` (crossings equal the placement query's cx
       terms on four cases, two levels route nand2, a net forced across
       its cut on two rows still routes, an impossible routing is
       refuted) and ``routing_again_in_two_levels_connects_every_net`` in
       ``tests/route.rs``; the runs above.

CP-SAT is the second lever. The shim ``shim/cpsat_routing.py`` reads the
routing query's SMT-LIB2 text through z3's parser, builds a CP-SAT model,
and runs the interleaved search on 8 workers with seed 7 under a
deterministic limit alone. The search gives it the routing queries that
z3 leaves undecided, in placement order, for two calls a cell at 3,000
units each, with the Metal2 count and then the Metal1 edge count
minimised in the same call, and uses a routing only where z3 confirms it
as a model of the same query. The following table gives the runs made
while working.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Query
     - Limit
     - Result
   * - ``ulpff_20_placement_2`` on the eight rows, the study aid's default
       portfolio on four workers with a wall-time limit
     - 1,500 s
     - A routing at 1,676 units (1,406 s), which z3 confirmed in 2 s.
   * - the same query through the shim, interleaved search on eight
       workers
     - 2,000 units
     - ``unknown`` at 2,005 units (2,412 s of solving beside other runs,
       25 s to translate 307,961 asserts into 165,081 variables and
       744,005 constraints).
   * - ``ulpff_20_placement_1`` on the eight rows through the shim
     - 2,000 units
     - ``unknown`` at 2,005 units (2,044 s beside other runs, 29 s to
       translate 308,354 asserts).

The interleaved search that makes the answer repeat on any machine did
not find within 2,000 units the routing that the portfolio found at
1,676, as R32 expected. The search's limit of 3,000 units was set from
this run. ``make gds CELLS=ulpff_neg_1`` on this commit searched 20
sites: at T = 5 all eight routings were undecided by z3 (144 to 172 s),
and the first CP-SAT call, on the first placement, was stopped after 65
minutes without an answer to end the working session, beside other runs.
Neither larger cell has a routed layout from the build.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - The CP-SAT cost was measured with the default portfolio and a
       wall-time limit, which the shim does not use.
     - high
     - Run the kept ULPFF query through the shim with its own settings and
       set the limit from that run.
     - The runs above, on both kept queries.
   * - R33
     - A CP-SAT process counted as eight workers waits for eight tokens
       under ``make -j2``, and fewer workers change the answer.
     - medium
     - The worker count is a constant of the shim. The process takes as
       many shared tokens as are free, at least one and at most eight, and
       runs all eight workers.
     - ``the_answer_is_the_same_under_two_cpu_masks`` and
       ``shares_follow_the_job_server`` in ``tests/cpsat.rs``.
   * - R34
     - z3's bounded Metal2 queries after a CP-SAT routing would be as
       undecided as the first query.
     - medium
     - The shim minimises the Metal2 count and then the wire length,
       hinted with its first routing, under the same limit, and each
       routing it returns is confirmed in z3.
     - ``minimising_never_adds_metal2`` and
       ``confirm_refuses_values_the_query_forbids`` in ``tests/cpsat.rs``.
   * - R35
     - An undecided placement before the routable one costs a whole
       CP-SAT limit, and the larger cells' searches did not fit the
       admission rule.
     - high
     - Charge CP-SAT as two calls a cell in placement order, each at its
       limit. A cell enters ``make``'s default list only when its search,
       counted so, closes under the admission rule of Architecture
       Section 11.
     - CI's step table. With the interleaved shim, at 2,005 units in
       2,412 s a call, two calls alone exceeded the 45 minutes that the
       rule leaves for the whole run. The calls of R36 below admitted both
       cells.

Ranking the placements at one threshold by the sum of their crossings is
the third lever. Each placement keeps the most shared gate columns that it
can still have, and the crossings over all cuts are then bounded and the
least sum found by bisection, trying the last placement's sum first. The
bound only orders placements that the query without it has found, so an
undecided query under it counts as refused and the sum taken is the least
that z3 decided. The following table gives the runs made while working,
with z3 alone and several runs beside one another.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Cell
     - Sites
     - Result
   * - ltcff_neg_1
     - 12
     - At T = 4 the first two placements routed (13 and 9 s) and the
       sixth as well. Before the ranking the first placement routed too.
   * - tgff_neg_1
     - 18
     - At T = 4 the second and fifth placements routed (84 and 32 s),
       the first, third, fourth and sixth undecided (107 to 127 s). 68
       Metal2 vertices after z3's bounds. Drawn checks passed.
   * - ulpff_neg_1
     - 20
     - At T = 5 all eight routings undecided (158 to 197 s). At T = 6 a
       placement query under a crossing bound was undecided, which then
       stopped the cell.

The lever made the TGFF routable by z3 alone at the width where no
placement of the span order had routed, and left the ULPFF undecided.

The shim was then changed, as R36 below records. CP-SAT, one worker
without the LP relaxation and a limit of 1,500 units, was given the eight
ranked ULPFF placements at 20 sites and T = 5 at once. The first, second,
seventh and eighth routed (1,564 to 1,881 units with the minimisation,
2,269 to 2,635 s beside one another), and the other four were stopped. The
first was drawn, and the deck's Gat.b check marked it eight times, which
R37 records. With the rule of R37 in the model, the same placement again
left z3 undecided (67 s) and CP-SAT routed it, its first answer at 292
units (312 s, measured alone without the minimisation), and the TGFF's
second placement at 18 sites routed in CP-SAT at 16 units (23 s). Both
layouts and ltcff_neg_1's passed ``signoff run --only
drc,lvs,pex,lef,abutment,original`` on a configuration that listed the
three cells. The kept ``ulpff_20_placement_2`` under the rule of R37 gave
no answer within about 1,100 s of one worker, and the run was stopped.

A search of tgff_neg_1 from its lower bound of 14 sites, with CP-SAT, found
no placement at 14 sites. At 15 sites every placement at T = 4 and T = 5
was refuted, four and six by z3 and the rest by CP-SAT in 10 to 31 units
(30 to 48 s), and at T = 6 four by z3 and two by CP-SAT, which spent the
cell's eight calls and left two undecided. A placement query at T = 7 under a crossing bound was
then undecided and stopped the cell, before R38. The build therefore
searches the TGFF at 18 sites only (``SITES_tgff_neg_1``), and the widths
from 15 to 17 sites are neither refuted nor routed.

The fourth lever, more placements for each threshold, is not built, since
both larger cells routed on the first eight placements of their width.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - CP-SAT's interleaved search on eight workers left both kept ULPFF
       queries undecided at 2,005 units. The default portfolio on four
       workers found the second kept query's model at 937 units (508 s)
       through its worker without the LP relaxation, and that search alone
       on one worker found it at 134 units (222 s). One call of eight
       workers also holds the cores that the other placements' calls
       could use.
     - high
     - The shim runs one worker with seed 7 and without the LP relaxation,
       which repeats its answer on any machine. The undecided placements
       of one threshold each get a call of their own at once, on one
       token each, and the first routing in placement order that z3
       confirms is taken once every call before it has answered, as for
       z3's routing queries. A cell has eight calls, each at 600 units
       for its first answer, twice the 292 units of the ULPFF's, and 150
       more for the minimisation, which at 600 units took two thirds of
       the ULPFF's search.
     - The runs above, ``the_answer_is_the_same_under_two_cpu_masks``
       and ``a_stopped_call_gives_no_answer`` in ``tests/cpsat.rs``, and
       CI's step table.
   * - R37
     - The routing model kept another net's poly two rows from a gate
       contact pad, but let the pad's own net run a jumper on the next
       row, or end a separate poly piece there. On the kit's pitch the
       pad's edge then lies 0.15 um from that poly, under Gat.b (0.18 um),
       as a space or as a notch beside the column. The first ULPFF layout
       drawn from CP-SAT's routing had eight such markers.
     - high
     - A gate contact's poly on the next row of its column joins it along
       the column, and no jumper on that row meets the column.
     - ``a_gate_pad_keeps_its_own_jumpers_off_the_next_row`` in
       ``tests/place.rs``, and drc on the three drawn cells.
   * - R38
     - A bound on the crossing sum made some placement queries harder, and
       an undecided one stopped the whole cell (ulpff_neg_1 at 20 sites
       and T = 6, tgff_neg_1 at 15 sites and T = 7).
     - medium
     - An undecided query under a crossing bound counts as refused, and
       the sum taken is the least that z3 decided. An undecided query
       without the bound still stops the cell.
     - ``each_placement_has_the_fewest_crossings_left`` in
       ``tests/ranking.rs`` reads undecided bounds as refused. No test
       plants an undecided bound, and none of the build's searches met
       one.

With the three levers and the rule of R37, ``make -j8 all`` on the 8-core
machine, with nothing beside it, built all three cells. ltcff_neg_1 routed
on its first placement at 12 sites (90 queries, 576 s summed, 26 Metal2
vertices), tgff_neg_1 on its first at 18 sites by z3 (56 queries, 1,001 s,
77 Metal2 vertices), and ulpff_neg_1 at 20 sites on its first through
CP-SAT after z3 had left all eight undecided (54 queries, 3,207 s, 75
Metal2 vertices). CP-SAT's calls answered the first, fourth, fifth, sixth
and seventh placements at 102 to 292 units, and the first was taken after
549 s. The same build with 600 units for the minimisation gave the same
Metal2 count and the same LEF after 1,275 s, which is why the
minimisation was cut to 150 units. The three cells then entered ``make``'s default list and the
library's list of the sign-off. The router fault's build, which routes
ltcff_neg_1's clean placement again, now hands its undecided query to
CP-SAT as well. In a run made while working z3 left it undecided (71 s)
and CP-SAT at its 600 units, so that fault stays uncaught. CI on a clean
clone with the three cells ran for 2,184 s (36 minutes, 8 cores), of which
the fault builds took 659 s, so the table closes under the 45 minutes of
the admission rule.

The two kept ULPFF placements were asked under each lever as the
following table gives. The ranking lever orders placements and does not
apply to a fixed one.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Lever
     - ``ulpff_20_placement_1``
     - ``ulpff_20_placement_2``
   * - z3 alone, eight rows
     - Undecided (110 s).
     - Undecided (112 s).
   * - Two levels, 3,000 proposals
     - Undecided (104 s).
     - Undecided (102 s).
   * - CP-SAT, eight interleaved workers, 2,000 units
     - ``unknown`` at 2,005 units.
     - ``unknown`` at 2,005 units.
   * - CP-SAT, one worker without the LP relaxation, before R37
     - No answer within about 30 minutes beside other runs, stopped.
     - A routing at 134 units (222 s).
   * - The same after R37
     - Not run.
     - No answer within about 18 minutes beside other runs, stopped.

9. Benches, faults and the supply sweep
=======================================

This section records the findings of the work that wrote the project's
own benches of EmitCells Architecture, Section 8.2, the A1 and keeper
faults of Section 8.4, and the capture, spread and clock energy studies.
Each figure names the run that made it. Runs "while working" were made on
the shared 8-core machine beside other jobs.

R39. A bench that probes an inner net of a patched layout finds it only
where the top cell labels it, since Magic names unlabelled nets itself.
``emitcells draw`` now labels every net that drives a gate and is no port
on its first diffusion contact. The labels leave drc, lvs, pex, lef,
abutment and original passing (``signoff run --only`` on the three cells
while working), and the LEF views are unchanged.

R40. The A1 bench counts crossings of VDD/2 as changes of side between
neighbouring time points, with the step held at 10 ps. On the layouts the
ULPFF's A1 crossed 0 times and the LTCFF's 32 times at every corner, the
count expected from the clock for 16 cycles. The A1 fault's build searched the
16-device netlist at 20 sites in 278 s of wall time (49 queries, 736 s
summed, ``make gds CELLS=ulpff_neg_1`` with no job server), and the
patched cell's A1 crossed 32 times at every corner, so the fault is
caught by the row ``ulpff_a1_quiet``.

R41. Halving the keepers of ltcff_neg_1 to 0.21 um makes four NMOS
narrower than a contact, whose columns then widen for their landings. The
clean placement is refused by the routing query at 12 to 16 sites and
routes at 17 (``emitcells route --resized``), and a full search of the
halved netlist also found 17 sites, proven minimal (78 queries, 407 s
while working). The ULPFF's clean placement with its keepers halved was
refused at every width from 20 to 28 sites, so the keeper patch covers
ltcff_neg_1 alone and its ULPFF half is a listed item. In a run while
working the halved LTCFF kept 0 capture failures at 1.2 V over 20 samples,
and the margin's mean less three sigma fell from 6.49 to 5.30 fC, far
above the row's 1 fC. The fault is entered and is not caught, and the
bench is not changed to catch it.

R42. The CLK-low width of the LTCFF and the ULPFF is needed at the
largest load. In a run while working at the typical corner, with a 100 ps
clock ramp, the least low pulse that captured both values was 100 ps at
1 fF and 800 ps at 300 fF for ltcff_neg_1, 150 and 700 ps for
ulpff_neg_1, and 50 ps at both loads for tgff_neg_1. The characteriser
now takes the loaded width only for a cell in which a device reads Q, and
writes every width as a table over the first and last clock slew, as the
kit's cells give it over slew. The TGFF's five pulse items of the arcs
check then passed, and the LTCFF's and ULPFF's CLK-low items stand as
'tool:' rows with the test that shows the need.

R43. With D and Q at 1 the ULPFF's X1 and X2 float, since P3, P5, P6 and
P8 are off. At the fast corner their charge settles over several cycles,
so the CLK energy of a held cycle depends on how long the state has been
held. The characteriser's deck at -40 C gave 1.83 fJ in the first held
cycle after the capture and 0.044 fJ in the second, which the Liberty
takes, while signoff's run finds 1.654 fJ. The item stays open.

R44. The clock energy rows compare what the cells cost a system, so the
bench counts the energy that a CMOS driver on the cell's supply spends
charging CLK and D, VDD times the charge drawn into the pin, beside the
energy from VDD. With ideal sources alone the clock pin's C V2 comes back
to its source, and the D = Q = 0 row read 1.297 at the typical corner,
against 1.208 with the drivers counted, which is the cost that finding R10
bounds. The following table gives the ratios of
``signoff sim -j 3 signoff/emitcells.toml clock_energy`` while working.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Ratio
     - typ
     - slow
     - fast
     - Limit
   * - ``ulpff_over_ltcff_d1``
     - 0.411
     - 0.404
     - 0.423
     - at most 1
   * - ``ltcff_over_tgff_d1``
     - 0.596
     - 0.601
     - 0.591
     - at most 1
   * - ``ulpff_over_ltcff_a10``
     - 0.771
     - 0.762
     - 0.780
     - at most 1
   * - ``ulpff_over_ltcff_d0``
     - 1.208
     - 1.211
     - 1.205
     - at most 1.25

R45. At 0.45 V the ULPFF misses captures of 0 after 1. A3 must rise
through P3 and P5 in series, which are one times the NMOS width in the
ULPFF, and within the row's 25 ns setup it did so only in some mismatch
samples (67 wrong captures in 14 of 20 samples, doc/capture_study.md).
The rows at 0.45 V are stretch rows, so the miss gates nothing and stands
on the pending list. The same miss leaves the ULPFF without a CLK-to-Q
figure in 12 of 20 samples of ``clk_to_q`` at 0.45 V. At the other four
supplies the spread of CLK to Q stays within 0.1 of the mean in all three
cells, as the following table of
``signoff sim -j 3 signoff/emitcells.toml clk_to_q --samples 20`` gives
(mean and sigma in ps, while working).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Supply
     - ltcff_neg_1
     - ulpff_neg_1
     - tgff_neg_1
   * - 1.20 V
     - 176.1, 3.3
     - 218.8, 2.7
     - 240.6, 3.0
   * - 0.90 V
     - 388.1, 11.0
     - 474.1, 8.4
     - 517.9, 9.5
   * - 0.70 V
     - 1,023.8, 44.7
     - 1,241.5, 35.3
     - 1,358.1, 40.7
   * - 0.55 V
     - 3,872, 279
     - 4,705, 235
     - 5,174, 298
   * - 0.45 V
     - 16,314, 1,808
     - 8 of 20 samples
     - 23,374, 2,450

The capture study itself is doc/capture_study.md. At 1.20, 0.90 and
0.70 V, where the rows gate, no cell failed in any sample and every
margin row held.

R46. The sizing study (doc/sizing_study.md) ran the capture, CLK-to-Q
and clock energy benches on the schematic netlists of the committed
LTCFF and ULPFF and of five candidates. Halved keepers (L1, U1) met every
gating capture row with smaller device widths, but the LTCFF with halved
keepers needs 17 sites against 12 (R41), so the narrower devices cost
area in this generator. Narrower PMOS clock devices in the LTCFF (L2)
failed one sample of 20 at 0.70 V and raised the ULPFF's D = Q = 0 clock
energy ratio to 1.64. The ULPFF candidates were not laid out, so only
their device widths are known. The committed sizes are kept and no CDL
was changed.

R47. CI on a clean clone of the commit that entered the benches and the
two new faults ran for 2,707 s (45.1 minutes, 8 cores) and ended with
``SIGNOFF OPEN``, every failing item on the pending list. Its steps took
258 s to place (200 z3 queries, 5,281 s summed), 873 s in the extract
step, whose wall holds the ULPFF's CP-SAT phase, 199 s to characterise
(2,043 ngspice runs, 1,290 s of CPU), 223 s for the block's flow, 211 s
for ``cargo test`` (345 passed, 1 ignored as a listed miss) and 1,112 s
for the sign-off, of which 257 s were the spec rows and 854 s the four
faults. The A1 and rules faults were caught, and the keeper and router
faults were not. The run lies within the 60 minutes that CI allows and
0.1 minutes past the 45 minutes that the admission rule keeps for a new
cell, so no cell enters CI before the searches or the faults get
cheaper.

10. Setup and hold
==================

R48. Setup and hold tables of two slews lay as low as half the boundary
between them. Both pins now take the kit's seven delay slews, and
``emitcells constraints`` brackets points between them at 5% or 2 ps.

R49. With Q at 300 fF the LTCFF and ULPFF needed up to twice their 1 fF
hold. Hold of a cell whose latch reads Q is now the larger of the searches
at 1 and 300 fF.

R50. Searches judged Q at the first time point after the 10% limit, which
came up to 31 ps late, so tables were up to 21% optimistic. Q is now judged
at the limit itself.
