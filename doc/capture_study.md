# Capture study

This study runs `benches/capture.sp` on the extracted netlists of ltcff_neg_1, ulpff_neg_1 and tgff_neg_1 at the five supplies of the sweep in EmitCells Architecture, Section 8.2, with 20 mismatch samples at each, and compares the three cells. The bench is the one of commit 249ae01, and later commits changed only its comments. The runs were made on the shared 8-core machine while other jobs ran, at a load average of 9 to 11.

## 1. Bench

The deck holds all three cells, each with its own 2 fF load on Q and fed from `{vdd}`. The specification rows pass `vdd`, `period`, `setup` and `charge` through `at`. The clock falls at half a period and then once a period, with edges of period/40, and cycle k runs from the start of the k-th falling edge to the start of the next.

D follows a fixed 16-cycle pattern and changes `setup` before each falling edge. D is 1 before cycle 0, so the pattern holds both values, both transitions and runs of each value. The following table gives the value captured in each cycle.

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | 0 | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 1 | 0 | 1 |

In every cycle a current pulse of 5 ps edges and a 10 ps top, carrying the charge `charge`, hits each storage node in its hold phase. Its sign comes from a second PWL source that steps to the captured value at each falling edge, so the pulse pushes each node towards the opposite of the value it stores. The following table gives the injected nodes and their times within the cycle.

| cell | low phase (CLK low) | high phase (CLK high) |
|---|---|---|
| ltcff_neg_1 | A3 at 1/4 period | A6 at 9/16, Q at 11/16 |
| ulpff_neg_1 | A3 at 1/4 period | A6 at 9/16, Q at 11/16 |
| tgff_neg_1 | M at 1/8, MB at 1/4 | S at 9/16, SB at 11/16 |

The TGFF's latch nodes are M and MB of the master and S and SB of the slave. Its Q is driven by the output inverter at all times and stores nothing, so it is checked but not hit.

Each cell is checked through the last sixteenth of each phase, which ends 2 ps before the next clock edge starts. The following table gives the values that each window requires.

| window | ltcff_neg_1, ulpff_neg_1 | tgff_neg_1 |
|---|---|---|
| low phase | A3 = A6 = !D, Q = D | M = !D, MB = Q = D |
| high phase | A6 = !D, Q = D | S = Q = D, SB = !D |

A node on the wrong side of VDD/2 at any time point of a window makes its cycle a failure. A wrong capture and a flipped stored value therefore count alike, and a cycle counts once however many nodes are wrong, so a cell fails at most 16 times in a run. The first transient counts the failures at the row's charge.

The margin is the least charge that makes a failure in cycles 0 and 1, which hold D = 0 and D = 1. It is searched in the `.control` block for all three cells in one short transient per step, each cell with its own charge. The first step tries a bound of 16 times the row's charge, and eight bisection steps between 0 and the bound follow, so the figure is the least charge seen to fail, within a sixteenth of the row's charge. A cell that holds at the bound prints the bound, and the bench then says that the margin is at least that. A cell that fails at every step is tried once more at zero charge and prints 0 if it fails there too. The charges are altered at three DC sources, so one run of the deck is one mismatch sample and the netlist is parsed once.

Any failed count voids a figure. A transient that stops short counts nothing, and a cell whose counts cannot be formed prints no figure, so signoff sees it missing. A misnamed inner net leaves a top-level node that only the injection drives, the transients fail on a singular matrix and nothing is printed.

## 2. Runs

The sweep was run with the following command at each supply, with the `at` values of the locked rows.

    signoff sim signoff/emitcells.toml capture -j 3 --samples 20 \
        --at vdd=V --at period=P --at setup=S --at charge=Q --out build/signoff/capture_TAG_s20

The nominal runs used `--samples 0` and `--out build/signoff/capture_TAG_s0` with the same `at` values.

The following table gives the parameters of the five runs.

| tag | vdd | period | setup | charge | row minimum of the margin |
|---|---|---|---|---|---|
| 1p2 | 1.20 V | 2 ns | 0.5 ns | 1.00 fC | 1.00 fC |
| 0p9 | 0.90 V | 4 ns | 1 ns | 0.75 fC | 0.75 fC |
| 0p7 | 0.70 V | 10 ns | 2.5 ns | 0.58 fC | 0.58 fC |
| 0p55 | 0.55 V | 40 ns | 10 ns | 0.46 fC | 0.46 fC |
| 0p45 | 0.45 V | 100 ns | 25 ns | 0.375 fC | 0.375 fC |

signoff writes one deck for each sample, `run.sp` in its own folder, and runs it as `ngspice -b run.sp`. Sample n of the typical corner reads `cornerMOSlv.lib` section `mos_tt_mismatch`, which includes `sg13g2_moslv_mismatch.lib` and `sg13g2_moslv_mod_mismatch.lib`, together with the `mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch` and `hbt_typ_mismatch` sections of the high-voltage, resistor, capacitor and HBT libraries, `dio_tt` and the bond pad library. It sets `.option seed=n`, so the 20 samples are seeds 1 to 20, at 25 C. The row parameters are written as `.param` lines both before and after the deck, and the later ones override the deck's own defaults. The cells come in `cells.spice`, whose subcircuits are those of `build/extracted`. With `--samples 0` signoff ran the three corners of the limits file nominally (`mos_tt`, `mos_ss` at 125 C, `mos_ff` at -40 C) at the given supply, and judged no row, since every capture row has samples.

The following table gives the CPU time that `/usr/bin/time` gave for each `signoff sim` call, signoff's own work included.

| tag | 20 samples, CPU s | per run, CPU s | wall s, 3 at once | nominal, 3 corners, CPU s |
|---|---|---|---|---|
| 1p2 | 163.1 | 8.2 | 59 | 25.2 |
| 0p9 | 171.8 | 8.6 | 65 | 27.2 |
| 0p7 | 192.3 | 9.6 | 71 | 28.3 |
| 0p55 | 179.3 | 9.0 | 69 | 28.9 |
| 0p45 | 188.6 | 9.4 | 74 | 29.8 |
| all | 895.1 | 9.0 | 338 | 139.4 |

The 100 sample runs of the rows take 14.9 CPU-minutes. The step limit is period/200. In nominal runs on the extracted cells (tt, 25 C), made before the check windows moved into the `.control` block and with the same margins at period/200 as the final bench, period/1000 gave the same margins at all five supplies except one search step (1/16 of the row's charge) higher for ltcff_neg_1 and tgff_neg_1 at 1.20 V. Period/100 put tgff_neg_1 one or two steps lower at 0.90, 0.70 and 0.55 V.

## 3. Failures

The following table gives the failed cycles at the row's charge, summed over the 20 samples, the worst sample and the number of samples with any failure. The run is `capture_TAG_s20` of Section 2.

| supply | ltcff_neg_1 total, worst, samples | ulpff_neg_1 total, worst, samples | tgff_neg_1 total, worst, samples |
|---|---|---|---|
| 1.20 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| 0.90 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| 0.70 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| 0.55 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| 0.45 V | 0, 0, 0 | 67, 5, 14 | 0, 0, 0 |

At 0.45 V ulpff_neg_1 fails in 14 of the 20 samples, 5 times in 11 of them and 4 times in 3, and also 5 times in the nominal run. The failures are wrong captures, not disturbed nodes. In the nominal run they fall in cycles 0, 3, 5, 11 and 14, which are the five cycles that capture 0 after a 1, and they stay at zero charge. With CLK high and D falling, A3 must rise through P3 and P5 in series, which are 0.42 um wide in the ULPFF (0.84 um in the LTCFF), and 25 ns before the edge A3 was still at 0 V in the nominal run. The setup of the 0.45 V row is too short for the ULPFF's weakened primary pull-up. The 0.45 V rows are stretch rows.

## 4. Margins

The following table gives the margin over the 20 samples, its sample standard deviation and the mean less three sigma that the rows judge. The run is `capture_TAG_s20` of Section 2, and the nominal column is the typical corner of `capture_TAG_s0`.

| supply | cell | nominal fC | mean fC | sigma fC | mean - 3 sigma fC | row minimum fC | met |
|---|---|---|---|---|---|---|---|
| 1.20 V | ltcff_neg_1 | 6.875 | 6.900 | 0.137 | 6.490 | 1.00 | yes |
| 1.20 V | ulpff_neg_1 | 6.813 | 6.847 | 0.087 | 6.585 | 1.00 | yes |
| 1.20 V | tgff_neg_1 | 6.563 | 6.172 | 0.322 | 5.206 | 1.00 | yes |
| 0.90 V | ltcff_neg_1 | 4.734 | 4.732 | 0.129 | 4.346 | 0.75 | yes |
| 0.90 V | ulpff_neg_1 | 5.016 | 5.055 | 0.085 | 4.800 | 0.75 | yes |
| 0.90 V | tgff_neg_1 | 4.078 | 4.322 | 0.253 | 3.562 | 0.75 | yes |
| 0.70 V | ltcff_neg_1 | 3.371 | 3.369 | 0.114 | 3.028 | 0.58 | yes |
| 0.70 V | ulpff_neg_1 | 3.843 | 3.884 | 0.079 | 3.647 | 0.58 | yes |
| 0.70 V | tgff_neg_1 | 3.154 | 3.246 | 0.194 | 2.665 | 0.58 | yes |
| 0.55 V | ltcff_neg_1 | 2.473 | 2.487 | 0.097 | 2.195 | 0.46 | yes |
| 0.55 V | ulpff_neg_1 | 3.019 | 3.035 | 0.085 | 2.779 | 0.46 | yes |
| 0.55 V | tgff_neg_1 | 2.875 | 2.619 | 0.183 | 2.069 | 0.46 | yes |
| 0.45 V | ltcff_neg_1 | 1.992 | 1.983 | 0.078 | 1.749 | 0.375 | yes |
| 0.45 V | ulpff_neg_1 | 0 | 0.969 | 1.130 | -2.420 | 0.375 | no |
| 0.45 V | tgff_neg_1 | 1.266 | 1.296 | 0.319 | 0.338 | 0.375 | no |

No sample held at the bound. At 0.45 V, 11 of the 20 ulpff_neg_1 samples have a margin of 0, since they fail at zero charge by the capture failure of Section 3, and the other nine lie between 1.27 and 2.51 fC. The sigma of tgff_neg_1 is two to four times that of ltcff_neg_1 at every supply, and at 0.45 V its mean less three sigma falls 0.037 fC short of the row.

The following table gives the margin of each node alone at 1.20 V, from nominal runs of the bench on the extracted cells with the other pulses set to zero. It shows which node sets each cell's margin.

| cell | node, margin fC | node, margin fC | node, margin fC | node, margin fC |
|---|---|---|---|---|
| ltcff_neg_1 | A3, 9.50 | A6, 6.94 | Q, 16 or more | |
| ulpff_neg_1 | A3, 6.81 | A6, 9.31 | Q, 16 or more | |
| tgff_neg_1 | M, 7.88 | MB, 15.88 | S, 6.63 | SB, 15.88 |

## 5. Comparison with the TGFF

The following table states, for each supply, whether ltcff_neg_1 and ulpff_neg_1 show no more capture failures than tgff_neg_1, from the totals of Section 3.

| supply | ltcff_neg_1 no more than tgff_neg_1 | ulpff_neg_1 no more than tgff_neg_1 |
|---|---|---|
| 1.20 V | yes, 0 and 0 | yes, 0 and 0 |
| 0.90 V | yes, 0 and 0 | yes, 0 and 0 |
| 0.70 V | yes, 0 and 0 | yes, 0 and 0 |
| 0.55 V | yes, 0 and 0 | yes, 0 and 0 |
| 0.45 V | yes, 0 and 0 | no, 67 and 0 |

The miss of ulpff_neg_1 at 0.45 V stands on `signoff/pending` as `study:capture:ulpff_neg_1_0p45`, and the TGFF's margin at 0.45 V as `study:capture:tgff_neg_1_0p45`.

## 6. Checks of the bench

`CARGO_TARGET_DIR=build/target cargo test --release --test capture` runs eight tests in 25 CPU-seconds, at most three ngspice processes at once. Five of them run the bench on behavioural stand-ins in `tests/cases/benches/` at a 200 ns period.

- `capture_latches.sp` makes each storage node a capacitor with a keeper, so a node of C flips at C x VDD/2. The search finds the weakest node of each cell at the grid point above it, with unequal nodes in the three cells (8.1, 10.05 and 12.15 fF) placed on every injected net in turn. Charges 2% below and above a node's flipping charge give 0 and 16 failures. Nodes just inside and outside the 16 fC bound, and just below and above the least step of 0.0625 fC, give 15.9375 fC, the bound with its note, 0.0625 fC after the pass at zero charge and 0.125 fC.
- `capture_errors.sp` moves nodes to the wrong side at set times. Errors just inside each end of a window count and those just outside do not, as do nodes at 51% and 49% of the way to the wrong rail, and errors in both windows of a cycle count once. The counts are 4, 1 and 6, and errors in cycles 0 and 1 give margins of 0.
- `capture_missing.sp` names the LTCFF's A6 net A6X, and no figure is printed.
- `capture_charge.sp` makes each injected net a 100 fF capacitor. Every pulse, in each of the 16 cycles, steps its net by 1 fC over the net's capacitance within 1%, in its own slot and with the sense of that cycle's D, and nothing else moves the net in the cycle. This test and the cases of 16 failures failed on a first version of the bench, whose slots were periodic PULSE sources that lost some pulses between time steps.

The estimate from the netlist compares the margin of ltcff_neg_1 at tt and 1.20 V, which A6 sets, with C x VDD/2 for A6 from `build/extracted/ltcff_neg_1.spice`. A6 holds 1.50 fF of wiring and 3.73 fF of gate oxide (Cox = 15.4 fF/um2 from toxo = 2.2404 nm of `sg13g2_moslv_parm.lib`, on the 1.12 um and 0.74 um output devices), 5.23 fF in all without junctions, or 3.14 fC. The bench's 6.875 fC is 2.19 times that, since the keeper returns charge while the node is pushed. The test requires a ratio between 1.5 and 3.5, where a charge twice or half the stated one would give about 1.1 or 4.4. The estimate is rough, and A3 of the same cell (4.26 fF summed the same way, 9.5 fC alone) lies at 3.7 times.

The second method runs one of signoff's samples again in a deck of its own. `tests/fixtures/capture_sample/` holds `run.sp`, `run.log` and `cells.spice` of sample 12 of `capture_0p45_s20`, whose deck reads `mos_tt_mismatch` and sets `.option seed=12`. The test `one_signoff_sample_run_again_gives_its_figures` builds its own deck from `cornerMOSlv.lib mos_tt_mismatch`, `.option seed=12`, `.temp 25`, the row's four parameters, the fixture's cells and the current bench, runs it with ngspice, and finds the same six figures as signoff's log, among them 4 ulpff_neg_1 failures and margins of 2.15625, 2.4140625 and 1.8515625 fC. The other model libraries of signoff's header do not change the draw. The fixture must be taken again after the bench or the layout changes.

## 7. Notes

ngspice 45 skipped some 20 ps pulses of PULSE sources with a 200 ns period and a 1 ns step limit. The bench therefore uses PWL sources repeated with `r=0 td=first` for the slots, which ngspice stepped on in every cycle at all five periods. The check windows are formed from the time vector in the `.control` block, which took 14% of the time points away.

`signoff sim ... --at` replaces every row's own `at`, and judges all capture rows against the one supply run. At 0.45 V it printed `row ulpff_neg_1_capture_1p2, missed: 5 failures (at most 0) at typ_1p20V_25C charge=3.75e-16 period=1e-07 setup=2.5e-08 vdd=0.45 sample 1; 20 values from 0 to 5, 14 outside` and exited with status 1. Only the rows whose name matches the supply are read in Sections 3 and 4.

The study did not run the slow and fast corners with mismatch, nor `signoff run`. The keeper fault of EmitCells Architecture, Section 8.4, is recorded in EmitCells Design Review Findings, Section 9.
