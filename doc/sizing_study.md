# Sizing study

This study compares device sizes of the two anchor cells, ltcff_neg_1 and ulpff_neg_1, as EmitCells Architecture, Section 8.3 asks. Each candidate is the committed CDL of its cell with some widths changed. Every candidate, and each committed cell beside them, runs the capture, CLK to Q and clock energy benches on its schematic netlist, so that all are compared on equal terms. Area comes only from a layout and is given where one was made. The chosen sizes are the smallest that meet the capture limit at the gating supplies of 1.20, 0.90 and 0.70 V. The rows at 0.55 and 0.45 V are stretch rows and are reported beside them.

## 1. Candidates

A candidate keeps the device names, nets and finger counts of its cell and changes only widths. Its subcircuit carries the cell's name, so the file can stand in for `cells/CELL.cdl`. The candidates are kept in `tests/cases/sizing/` so that every run can be repeated. L0 and U0 are `cells/ltcff_neg_1.cdl` and `cells/ulpff_neg_1.cdl` as of commit e2e6915. The following table lists the candidates with the sum of their device widths.

| tag | cell | change from the committed CDL | file in `tests/cases/sizing/` | sum of widths um |
|---|---|---|---|---|
| L0 | ltcff_neg_1 | none | | 10.68 |
| L1 | ltcff_neg_1 | keepers halved, P2, P5 and P6 0.84 to 0.42 um, N2, N5 and N6 0.42 to 0.21 um | `ltcff_l1_keepers_half.cdl` | 8.79 |
| L2 | ltcff_neg_1 | PMOS clock devices P1 and P4 0.84 to 0.42 um | `ltcff_l2_clock_pmos_narrow.cdl` | 9.84 |
| U0 | ulpff_neg_1 | none | | 14.46 |
| U1 | ulpff_neg_1 | keepers halved, P2 1.26 to 0.63 um in two fingers, P5 0.42 to 0.21 um, P6 0.84 to 0.42 um, N2, N5 and N6 0.42 to 0.21 um | `ulpff_u1_keepers_half.cdl` | 12.57 |
| U2 | ulpff_neg_1 | P3 and P5 0.42 to 0.84 um, two times the NMOS width | `ulpff_u2_aoi_pmos_double.cdl` | 15.30 |
| U3 | ulpff_neg_1 | P1 and P2 1.26 to 0.84 um in two fingers of 0.42 um, two times in place of three | `ulpff_u3_a1_pmos_double.cdl` | 13.62 |

U2 answers the capture study, which found the ULPFF's primary pull-up through P3 and P5 too slow at 0.45 V. `emitcells check FILE --expect 16 4` for the LTCFF candidates and `--expect 22 4` for the ULPFF candidates pass the static check in all 8 states.

## 2. Runs

Each run was made in a scratch copy of the repository with the built layouts, whose `cells/ltcff_neg_1.cdl` and `cells/ulpff_neg_1.cdl` held one candidate of each cell. tgff_neg_1 stayed as committed. The four copies are named after what they held, L0U0, L1U1, L2U2 and L0U3. The following commands were run in each copy, at the typical corner (`mos_tt`, 25 C) and on the schematic netlists.

    signoff sim -j 3 signoff/emitcells.toml capture --schematic --corner typ_1p20V_25C --samples 0 \
        --at vdd=V --at period=P --at setup=S --at charge=Q --out build/signoff/capture_TAG_s0
    signoff sim -j 3 signoff/emitcells.toml capture --schematic --corner typ_1p20V_25C --samples 20 \
        --at vdd=V --at period=P --at setup=S --at charge=Q --out build/signoff/capture_TAG_s20
    signoff sim -j 3 signoff/emitcells.toml clk_to_q --schematic --corner typ_1p20V_25C --samples 0 \
        --at vdd=1.2 --out build/signoff/clk_to_q_1p2
    signoff sim -j 3 signoff/emitcells.toml clock_energy --schematic --corner typ_1p20V_25C --samples 0 \
        --out build/signoff/clock_energy

The nominal capture run was made at all five supplies, with the tags and `at` values of the locked rows that the capture study gives in its Section 2. The run with 20 mismatch samples, seeds 1 to 20 of `mos_tt_mismatch`, was made at 0.70 V, the lowest gating supply, and at 0.45 V, the lowest stretch supply. signoff wrote the schematic subcircuits from the copy's `cells/` into each run's `cells.spice`, and the ULPFF widths there were checked against the candidate in copy L0U3. All runs used ngspice 45, one thread each and at most three at once, on the shared 8-core machine while other jobs ran.

The following table gives the CPU time that `/usr/bin/time` gave for each copy's runs, signoff's own work included.

| copy | nominal capture, 5 runs, CPU s | 20 samples at 0.70 and 0.45 V, CPU s | clk_to_q, CPU s | clock_energy, CPU s | all, CPU s | wall s |
|---|---|---|---|---|---|---|
| L0U0 | 50.9 | 366.7 | 2.8 | 79.1 | 499.5 | 262.8 |
| L1U1 | 48.7 | 477.7 | 3.0 | 97.8 | 627.1 | 312.2 |
| L2U2 | 50.3 | 378.2 | 2.4 | 85.5 | 516.4 | 267.9 |
| L0U3 | 49.1 | 382.9 | 2.6 | 92.1 | 526.7 | 275.4 |
| all | 199.0 | 1605.5 | 10.8 | 354.5 | 2169.7 | 1118.3 |

The placement search of L2 in Section 3 took 416.4 CPU-s and 174 s of wall time, with no ngspice of the study running. The probes of Section 5 took about 70 CPU-s, 65 of them measured, and a first trial of `clk_to_q` 2.4 CPU-s. The study took 44 CPU-minutes in all. Building the tools for the placement search took a further 168 CPU-s.

## 3. Area

A cell's area is its width in 0.48 um sites times the 3.78 um row, so one site is 1.8144 um2. The following table gives the area of each candidate where a layout was made.

| tag | sites | area um2 | measured by |
|---|---|---|---|
| L0 | 12 | 21.77 | the committed LEF, `lef/ltcff_neg_1.lef`, 5.76 um wide |
| L1 | 17 | 30.84 | two runs made before this study and not repeated here |
| L2 | 12 | 21.77 | `emitcells place tests/cases/sizing/ltcff_l2_clock_pmos_narrow.cdl --out build/sizing/l2_place --sites 12 14` |
| U0 | 20 | 36.29 | the committed LEF, `lef/ulpff_neg_1.lef`, 9.60 um wide |
| U1 | not measured | | |
| U2 | not measured | | |
| U3 | not measured | | |

For L1, `emitcells place` on the halved netlist found 17 sites and proved it the least, with 14 to 16 sites unsatisfiable, and `emitcells route --resized` on L0's placement also routed at 17 sites. The generator draws its 0.21 um devices with widened contact landings (EmitCells Architecture, Section 6.1), and L1 is five sites wider than L0 although its devices are 1.89 um narrower in sum. The placement of L2 routed at its first width of 12 sites, which the search reports as the least found above a lower bound of 10, the same width as L0. The ULPFF candidates were not laid out, since a search takes about 16 minutes of the machine and may not route, so the sum of their device widths in Section 1 is their only size figure. L1 shows that this sum does not predict the area.

## 4. Capture, nominal

The following table gives the failed cycles and the margin in fC of each candidate at each supply, from the typical corner without mismatch. The run is `capture_TAG_s0` of Section 2, in copy L0U0 for L0 and U0, L1U1 for L1 and U1, L2U2 for L2 and U2, and L0U3 for U3.

| tag | 1.20 V | 0.90 V | 0.70 V | 0.55 V | 0.45 V |
|---|---|---|---|---|---|
| row minimum of the margin | 1.00 | 0.75 | 0.58 | 0.46 | 0.375 |
| L0 | 0, 6.563 | 0, 4.406 | 0, 3.081 | 0, 2.214 | 0, 1.688 |
| L1 | 0, 4.375 | 0, 3.000 | 0, 2.175 | 0, 1.610 | 0, 1.219 |
| L2 | 0, 6.750 | 0, 4.547 | 0, 3.154 | 0, 2.271 | 8, 0 |
| U0 | 0, 5.063 | 0, 3.656 | 0, 2.755 | 0, 2.156 | 0, 1.734 |
| U1 | 0, 2.938 | 0, 2.063 | 0, 1.523 | 0, 1.150 | 0, 0.914 |
| U2 | 0, 7.375 | 0, 5.297 | 0, 3.915 | 0, 2.990 | 0, 2.250 |
| U3 | 0, 5.063 | 0, 3.656 | 0, 2.755 | 0, 2.128 | 0, 1.523 |

Halving the keepers lowers the LTCFF's margin by 27 to 33% and the ULPFF's by 42 to 47%, and both still hold more than twice each row's charge. Doubling P3 and P5 raises the ULPFF's margin by 39 to 46% from 1.20 to 0.55 V and by 30% at 0.45 V, as A3 sets that margin (capture study, Section 4). U3 changes only the pull-up of A1 and gives U0's margins at the three higher supplies. L0 in copy L0U3 gave the same capture figures as in copy L0U0.

## 5. Capture under mismatch

The following table gives the failed cycles at the row's charge, summed over the 20 samples, the worst sample and the number of samples with any failure, and the margin's mean, sigma and mean less three sigma in fC. The run is `capture_TAG_s20` of Section 2, in the copies of Section 4.

| supply | tag | failures total, worst, samples | mean fC | sigma fC | mean - 3 sigma fC | row minimum fC |
|---|---|---|---|---|---|---|
| 0.70 V | L0 | 0, 0, 0 | 3.040 | 0.150 | 2.589 | 0.58 |
| 0.70 V | L1 | 0, 0, 0 | 2.153 | 0.048 | 2.010 | 0.58 |
| 0.70 V | L2 | 5, 5, 1 | 2.876 | 0.691 | 0.804 | 0.58 |
| 0.70 V | U0 | 0, 0, 0 | 2.753 | 0.056 | 2.586 | 0.58 |
| 0.70 V | U1 | 0, 0, 0 | 1.508 | 0.046 | 1.370 | 0.58 |
| 0.70 V | U2 | 0, 0, 0 | 3.911 | 0.065 | 3.715 | 0.58 |
| 0.70 V | U3 | 0, 0, 0 | 2.724 | 0.063 | 2.537 | 0.58 |
| 0.45 V | L0 | 16, 8, 2 | 1.318 | 0.518 | -0.235 | 0.375 |
| 0.45 V | L1 | 0, 0, 0 | 1.195 | 0.068 | 0.991 | 0.375 |
| 0.45 V | L2 | 108, 8, 14 | 0.355 | 0.579 | -1.382 | 0.375 |
| 0.45 V | U0 | 5, 5, 1 | 1.611 | 0.387 | 0.449 | 0.375 |
| 0.45 V | U1 | 0, 0, 0 | 0.896 | 0.046 | 0.758 | 0.375 |
| 0.45 V | U2 | 3, 3, 1 | 2.112 | 0.519 | 0.554 | 0.375 |
| 0.45 V | U3 | 20, 5, 4 | 1.158 | 0.625 | -0.718 | 0.375 |

L2 fails at 0.70 V, a gating supply, in sample 18 with 5 failures, though its margin row holds. At 0.45 V it fails in 14 samples and in the nominal run. L0 fails at 0.45 V in samples 2 and 18, 8 times each. U0 fails in sample 19, U2 in sample 19 and U3 in samples 2, 8, 13 and 15. Only L1 and U1 have no failure in any sample at either supply.

The failures were traced with probes, each a copy of signoff's deck of one sample whose `.control` block was replaced by counts of each node's wrong windows in every cycle, or by crossing times of A1, A6 and Q after the edge of cycle 1, and run with ngspice 45 on the same `cells.spice`. The probes of the LTCFF, in L0's sample 2 and L2's nominal run at 0.45 V and in L2's sample 18 at 0.70 V, show slow captures of a 1. A6 and Q, or Q alone, are wrong in the low-phase window of the cycles that capture a 1, while A3 is right. At 0.45 V all eight such cycles fail at the row's charge, and at zero charge the five that capture a 1 after a 0 (1, 4, 8, 13 and 15) still fail. In L0's sample 2 at zero charge, A3 rises to 0.155 V after the edge of cycle 1, which is the bridge glitch of EmitCells Architecture, Section 3.1. A1 then crosses VDD/2 11.2 ns after the edge, A6 falls at 44.1 ns and Q rises at 49.2 ns, inside the check window that opens at 43.75 ns of the 50 ns low phase. In L2's sample 18 at 0.70 V the five failures are the cycles that capture a 1 after a 0, and at zero charge the sample does not fail. There the capture of cycle 1 ends with Q rising 3.70 ns after the edge, before the window opens at 4.375 ns. The row's charge, which hits A3 a quarter period after the edge, lifts A3 to 0.50 V and delays the fall of A6 to 4.75 ns, so Q has not risen when the phase ends. L2 narrows P1, one of the two PMOS in series that raise A1. The probe of U0's sample 19 at 0.45 V finds the ULPFF's failures in the five cycles that capture a 0 after a 1 (0, 3, 5, 11 and 14), as the capture study found on the extracted cell.

## 6. CLK to Q and clock energy

The following table gives the CLK to Q delay, the mean of the rising and falling Q with 1 fF at 1.20 V, and the energy per clock cycle with D = Q = 1 held, with D = Q = 0 held and at 10% data activity. The runs are `clk_to_q_1p2` and `clock_energy` of Section 2 at the typical corner without mismatch, in the copies of Section 4.

| tag | CLK to Q ps | D = 1 fJ | D = 0 fJ | 10% activity fJ |
|---|---|---|---|---|
| L0 | 172.5 | 15.105 | 5.582 | 12.289 |
| L1 | 161.8 | 12.462 | 5.577 | 10.680 |
| L2 | 218.2 | 12.899 | 3.815 | 10.173 |
| U0 | 199.0 | 5.420 | 6.227 | 8.789 |
| U1 | 187.2 | 5.358 | 6.212 | 8.333 |
| U2 | 181.9 | 5.551 | 6.243 | 9.022 |
| U3 | 222.8 | 4.595 | 5.431 | 7.874 |

Halving the keepers makes L1 6% faster and cuts its D = 1 energy by 17%, since A1, which toggles every cycle, then drives smaller gates. Narrowing the clock PMOS saves L2 a third of its D = 0 energy and costs 26% in delay. U3 saves 10 to 15% of the ULPFF's energy in the three cases and is 12% slower. The following table gives the clock energy rows as signoff judged them in each copy.

| copy | ULPFF / LTCFF, D = 1, at most 1 | LTCFF / TGFF, D = 1, at most 1 | ULPFF / LTCFF, 10% activity, at most 1 | ULPFF / LTCFF, D = 0, at most 1.25 |
|---|---|---|---|---|
| L0U0 | 0.359 | 0.729 | 0.715 | 1.116 |
| L1U1 | 0.430 | 0.602 | 0.780 | 1.114 |
| L2U2 | 0.430 | 0.623 | 0.887 | 1.636, missed |
| L0U3 | 0.304 | 0.729 | 0.641 | 0.973 |

With L2 the D = 0 row misses, and the per-cell figures above give ratios of 1.63 with U0 and 1.42 with U3, so L2 would miss it beside any ULPFF candidate.

## 7. Schematic and extracted figures of L0 and U0

The following table sets the schematic figures of L0 and U0 from Sections 4 and 5 beside those of the extracted cells from the capture study, Sections 3 and 4. The nominal columns give the failures and the margin in fC, and the mismatch columns give the failures total, worst and samples, and the margin's mean, sigma and mean less three sigma.

| supply | cell | extracted, nominal | schematic, nominal | extracted, 20 samples | schematic, 20 samples |
|---|---|---|---|---|---|
| 1.20 V | ltcff_neg_1 | 0, 6.875 | 0, 6.563 | | |
| 0.90 V | ltcff_neg_1 | 0, 4.734 | 0, 4.406 | | |
| 0.70 V | ltcff_neg_1 | 0, 3.371 | 0, 3.081 | 0, 0, 0, 3.369, 0.114, 3.028 | 0, 0, 0, 3.040, 0.150, 2.589 |
| 0.55 V | ltcff_neg_1 | 0, 2.473 | 0, 2.214 | | |
| 0.45 V | ltcff_neg_1 | 0, 1.992 | 0, 1.688 | 0, 0, 0, 1.983, 0.078, 1.749 | 16, 8, 2, 1.318, 0.518, -0.235 |
| 1.20 V | ulpff_neg_1 | 0, 6.813 | 0, 5.063 | | |
| 0.90 V | ulpff_neg_1 | 0, 5.016 | 0, 3.656 | | |
| 0.70 V | ulpff_neg_1 | 0, 3.843 | 0, 2.755 | 0, 0, 0, 3.884, 0.079, 3.647 | 0, 0, 0, 2.753, 0.056, 2.586 |
| 0.55 V | ulpff_neg_1 | 0, 3.019 | 0, 2.156 | | |
| 0.45 V | ulpff_neg_1 | 5, 0 | 0, 1.734 | 67, 5, 14, 0.969, 1.130, -2.420 | 5, 5, 1, 1.611, 0.387, 0.449 |

The schematic netlists carry no wiring capacitance, so each stored node holds less charge at a given voltage. The nominal margin on the schematic is 5 to 15% lower for ltcff_neg_1 from 1.20 to 0.45 V, and 26 to 29% lower for ulpff_neg_1, whose margin A3 sets, from 1.20 to 0.55 V. At 0.45 V the failures change sides. The ULPFF's A3 rises through P3 and P5 faster without wiring, so it fails once in 20 samples in place of 14. The LTCFF fails on the schematic in two samples where the extracted cell did not fail in any. Its failures are the slow captures of Section 5, after the bridge glitch on A3, and whether A3's wiring capacitance damps that glitch on the extracted cell was not measured. The schematic figures therefore rank candidates against each other, and the extracted figures of the capture study remain those of the built cells.

## 8. Choice

The gating limit is the capture limit of EmitCells Architecture, Section 8.2, no failure in any sample, together with the margin rows, at 1.20, 0.90 and 0.70 V. The study shows it with 20 samples at 0.70 V and nominally at 1.20 and 0.90 V. The following table applies it to each candidate, with the stretch supplies beside it and the area of Section 3.

| tag | gating supplies met | 0.55 and 0.45 V met | area |
|---|---|---|---|
| L0 | yes | no, 2 samples fail at 0.45 V | 12 sites |
| L1 | yes | yes | 17 sites |
| L2 | no, sample 18 fails at 0.70 V | no | 12 sites |
| U0 | yes | no, 1 sample fails at 0.45 V | 20 sites |
| U1 | yes | yes | not measured |
| U2 | yes | no, 1 sample fails at 0.45 V | not measured |
| U3 | yes | no, 4 samples fail at 0.45 V | not measured |

For ltcff_neg_1, L0 and L1 meet the gating limit, and L0 is the smaller at 12 sites against 17. L0, the committed sizes, is chosen. For ulpff_neg_1, U0, U1, U2 and U3 all meet it, and only U0's area is measured. U1 and U3 have smaller device widths in sum, but L1 shows that narrower devices can widen a cell, so neither can be called smaller until it is laid out. U0, the committed sizes, is chosen. The CDL of neither cell was changed.

Measured by device widths in place of area, L1 and U1 would be the smallest candidates that meet the limit. L1 would then widen ltcff_neg_1 from 12 to 17 sites, past the area goal of 21.77 um2 in the locked limits file. L1 and U1 are also the only candidates with no failure at 0.45 V.

## 9. Notes

`signoff sim ... --at` judges every capture row against the one supply run, as the capture study notes in its Section 7. In copy L2U2 at 0.70 V it printed `row ltcff_neg_1_capture_1p2, missed on the schematic: 5 failures (at most 0) at typ_1p20V_25C charge=5.8e-16 period=1e-08 setup=2.5e-09 vdd=0.7 sample 18; 20 values from 0 to 5, 1 outside` and exited with status 1, as it did for every copy at 0.45 V. Only the figures of each run's own supply are read here. A margin row judged on three sigma prints `2 values from -0.23487 to 2.8716, 1 outside`, where the two values are the mean less and plus three sigma, not samples.

tgff_neg_1 was the same netlist in all four copies, yet its nominal margin at 0.90 V was 4.266 fC in copies L0U0 and L2U2 and 4.734 fC in L1U1 and L0U3, and at 0.70 V 3.335 fC in L1U1 and 2.864 fC in the others. Its samples at 0.70 V moved by up to 0.54 fC between copies, 15 search steps. The cells of the deck meet only through ideal sources and the shared time steps, so the TGFF's margin search is that sensitive to the time steps. ltcff_neg_1, the same in copies L0U0 and L0U3, gave the same figures in both, so the LTCFF figures of this study are not shown to move in this way. The ULPFF had no such pair of copies.

The study did not lay out U1, U2 or U3, did not run mismatch samples at 1.20, 0.90 or 0.55 V, did not run the slow and fast corners, did not run the candidates on extracted netlists, and ran CLK to Q only at 1.20 V without mismatch. It did not run `signoff run`.
