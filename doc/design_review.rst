=================================
EmitCells Design Review Findings
=================================

1. Scope
========

EmitCells Design Review, Section 2, lists twelve findings, R1 to R12, made
before any design work. The architecture was changed to fix each of them.
This document keeps the project's own record of them, with the test or run
in this repository that covers each fix. A finding whose part is not built
yet says so, and gains its test when the part is written.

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
     - The patch ``tests/faults/rule_spacing_minus_grid.patch``, which
       lowers Cnt.f by 5 nm in the rules reader and must turn drc from pass
       to fail. It becomes a ``[[fault]]`` entry once ltcff_neg_1 has a
       layout, and stands in the pending list until then.
   * - R6
     - The planned CI steps summed to 93 minutes on 2 cores before
       ``cargo test``, against 60 asked.
     - high
     - Keep the budget in counted ngspice runs and CPU-minutes, trim the
       characterisation grids to 5 x 5 delay and 2 x 2 constraint, and print
       the runs and time of each CI step.
     - The step table that CI prints at the end of every run, with solver
       queries counted from the cell plans and the time of each sign-off
       check.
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
     - Each fault's narrow build (``make gds`` for both generator faults),
       and the time of the faults check in CI's step table. Not run yet,
       since the faults wait for a layout of ltcff_neg_1.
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

3. Cases from the second review
===============================

A second reading of the plan raised three cases. None of the parts they
touch is built yet, so none was simulated here. Each case stands as a row
of ``signoff/pending`` and its rule is written below for the part that will
carry it.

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
     - Not built yet. Listed as ``review:case:pulse_width_load``.
   * - S3
     - The capture rows of the specification give only failure counts over
       20 samples, without the setup time, the injected charge or a margin
       row. A weak cell can pass 20 samples most of the time.
     - The specification states the setup time and the charge for each
       supply, and a row for each flip-flop judges the margin as mean less
       three sigma. The specification is locked, so this is a request to
       its owner.
     - Not built yet. Listed as ``review:case:capture_limits``.

4. Generator choices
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
   * - Placement solved first, then routing on that placement
     - Each routing query is small enough to decide. A width is refuted only
       for the placements tried there, unless the placement query itself is
       unsat, which refutes the width outright.
   * - Connectivity as one path from each terminal to its net's root
     - The path is held by edge counts at each vertex, with no ordering
       variables. Level variables over the whole graph left queries
       undecided.
