// ======================================================================
// clock_benches.rs    clk_to_q and clock_energy benches against hand figures
// ======================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use emitcells::liberty::{self, Group, Table, Units};

mod common;

use common::bench::{pdk_root, run_deck, Values};

const DELAY:   &str = "benches/clk_to_q.sp";
const ENERGY:  &str = "benches/clock_energy.sp";
const LIBRARY: &str = "build/lib/emitcells_typ_1p20V_25C.lib";
const CELLS:   [&str; 3] = ["ltcff_neg_1", "ulpff_neg_1", "tgff_neg_1"];

// The benches' own timing at 1.2 V
const VDD:       f64 = 1.2;
const PERIOD:    f64 = 2e-9;
const RAMP:      f64 = 50e-12;
const RISE_EDGE: f64 = 2.25 * PERIOD + RAMP / 2.0;
const FALL_EDGE: f64 = 3.25 * PERIOD + RAMP / 2.0;
const CYCLES:    f64 = 20.0;

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

fn absolute(path: &str) -> PathBuf {
    assert!(Path::new(path).is_file(), "no {path}");
    std::fs::canonicalize(path).unwrap()
}

// The bench with a header that stands for what signoff supplies. Lines
// to add go before the bench's .endc.
fn run(bench: &str, name: &str, cells: &[PathBuf], added: &str) -> (Values, String) {
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let includes: String = cells.iter().map(|path| format!(".include {}\n", path.display())).collect();
    let text = std::fs::read_to_string(bench).expect(bench);
    assert!(text.contains(".endc"), "{bench} has no .endc");
    let text = text.replacen(".endc", &format!("{added}.endc"), 1);
    let header = format!("* {name}\n.lib {} mos_tt\n.param vdd = {VDD}\n.temp 25\n{includes}", models.display());
    run_deck("clock_benches", name, &(header + &text), "")
}

fn extracted() -> Vec<PathBuf> {
    CELLS.iter().map(|cell| absolute(&format!("build/extracted/{cell}.spice"))).collect()
}

fn figure(values: &Values, log: &str, name: &str) -> f64 {
    *values.get(name).unwrap_or_else(|| panic!("no {name} in the log\n{log}"))
}

fn close(found: f64, wanted: f64, share: f64) -> bool {
    (found - wanted).abs() <= share * wanted.abs()
}

fn library() -> Group {
    assert!(Path::new(LIBRARY).is_file(), "no {LIBRARY}: run make lib first");
    liberty::read(Path::new(LIBRARY)).unwrap()
}

// The first entry of a table, at the least slew and load
fn first_entry(group: &Group, library: &Group) -> f64 {
    Table::of(group, library).unwrap().values[0][0]
}

// ----------------------------------------------------------------------
// Clock to Q, library cells
// ----------------------------------------------------------------------

// The Liberty's first point is a clock slew of 18.6 ps and 1 fF, and the
// bench's is a 50 ps ramp (30 ps from 20% to 80%) and 1 fF. Between the
// first two slews the tables grow by up to 1.2 ps for each ps of slew,
// at most 6% over the 11.4 ps between, so 7% covers the gap. A swapped
// edge is 10% to 35% off for each cell, and a delay from the wrong clock
// edge a whole phase.
#[test]
fn delays_match_the_liberty_at_its_nearest_point() {
    let library = library();
    let units = Units::of(&library).unwrap();
    let (values, log) = run(DELAY, "delay_extracted", &extracted(), "");
    for cell in CELLS {
        let short = cell.trim_end_matches("_neg_1");
        let rise = figure(&values, &log, &format!("{short}_q_rise")) - RISE_EDGE;
        let fall = figure(&values, &log, &format!("{short}_q_fall")) - FALL_EDGE;
        let mean = figure(&values, &log, &format!("{cell}_ps"));
        assert!((mean - 0.5e12 * (rise + fall)).abs() < 0.01, "{cell}: {mean} ps is not the mean of {rise:e} s and {fall:e} s");

        let timing = library.cell(cell).unwrap().pin("Q").unwrap().timing("CLK", "falling_edge").unwrap();
        let table = |kind: &str| first_entry(timing.all(kind).next().unwrap_or_else(|| panic!("{cell} has no {kind}")), &library) * units.time;
        let (cell_rise, cell_fall) = (table("cell_rise"), table("cell_fall"));
        assert!(close(rise, cell_rise, 0.07), "{cell}: rising Q after {rise:e} s, the Liberty {cell_rise:e} s");
        assert!(close(fall, cell_fall, 0.07), "{cell}: falling Q after {fall:e} s, the Liberty {cell_fall:e} s");
    }
}

// ----------------------------------------------------------------------
// Clock to Q, stand-in cells
// ----------------------------------------------------------------------

// Crossings 10 ps inside either end of a window count, and the three
// cells' means differ so that a swap shows.
#[test]
fn crossings_inside_the_low_phase_count() {
    let (values, log) = run(DELAY, "delay_window", &[absolute("tests/cases/benches/clk_window.sp")], "");
    for (cell, wanted) in [("ltcff_neg_1", 150.0), ("ulpff_neg_1", 400.0), ("tgff_neg_1", 500.0)] {
        let found = figure(&values, &log, &format!("{cell}_ps"));
        assert!((found - wanted).abs() < 0.05, "{cell}: {found} ps, expected {wanted} ps");
    }
}

#[test]
fn crossings_outside_the_low_phase_give_no_delay() {
    let (values, log) = run(DELAY, "delay_outside", &[absolute("tests/cases/benches/clk_outside.sp")], "");
    assert!(!values.contains_key("ltcff_neg_1_ps"), "a delay from a crossing after the window\n{log}");
    assert!(!values.contains_key("ulpff_neg_1_ps"), "a delay from a crossing before the window\n{log}");
    let found = figure(&values, &log, "tgff_neg_1_ps");
    assert!((found - 300.0).abs() < 0.05, "tgff_neg_1: {found} ps, expected 300 ps");
}

#[test]
fn a_q_that_never_moves_gives_no_delay() {
    let (values, log) = run(DELAY, "delay_missing", &[absolute("tests/cases/benches/clk_missing.sp")], "");
    for cell in CELLS {
        assert!(!values.contains_key(&format!("{cell}_ps")), "{cell}: a delay without a crossing\n{log}");
    }
}

// ----------------------------------------------------------------------
// Clock energy, library cells
// ----------------------------------------------------------------------

// The energy of a D = Q = 1 copy's VDD source, and of drivers on its
// clock and data pins, each on its own
fn by_source(cells: &[&str]) -> String {
    let mut lines = String::new();
    for short in cells {
        lines += &format!("let vdd_power_{short} = -v(vdd_{short}_d1)*i(vdd_{short}_d1)\n");
        for (part, source) in [("clk", "vclk"), ("data", "vd")] {
            lines += &format!("let {part}_current_{short} = -i({source}_{short}_d1)\n");
            lines += &format!("let {part}_power_{short} = v(vdd_{short}_d1) * ({part}_current_{short} gt 0) * {part}_current_{short}\n");
        }
        for part in ["vdd", "clk", "data"] {
            lines += &format!("meas tran {part}_energy_{short} integ {part}_power_{short} from=$&start to=$&stop\n");
        }
    }
    lines
}

// The Liberty's internal CLK energy with D and Q held is the VDD energy
// of a rising and a falling edge, less the standing current, at a slew
// of 18.6 ps and 1 fF. The bench's VDD part keeps the leakage, about
// 0.0004 fJ a cycle here, and its clock is a 50 ps ramp. The LTCFF's
// table moves by 5% between the first two slews and the TGFF's by less.
// The printed figure must be the VDD part plus the two drivers' parts.
#[test]
fn held_energy_matches_the_liberty() {
    let library = library();
    let units = Units::of(&library).unwrap();
    let (values, log) = run(ENERGY, "energy_extracted", &extracted(), &by_source(&["ltcff", "tgff"]));
    for (cell, short) in [("ltcff_neg_1", "ltcff"), ("tgff_neg_1", "tgff")] {
        let power = library.cell(cell).unwrap().pin("CLK").unwrap().all("internal_power")
            .find(|group| group.attribute("when") == Some("D&Q"))
            .unwrap_or_else(|| panic!("{cell} has no CLK energy with D&Q"));
        let edge = |kind: &str| first_entry(power.all(kind).next().unwrap(), &library) * units.voltage * units.capacitance;
        let liberty = edge("rise_power") + edge("fall_power");
        let part = |name: &str| figure(&values, &log, &format!("{name}_energy_{short}")) / CYCLES;
        let supply = part("vdd");
        assert!(close(supply, liberty, 0.05), "{cell}: VDD gives {supply:e} J a cycle, the Liberty {liberty:e} J");

        let total = figure(&values, &log, &format!("{cell}_d1_fj")) * 1e-15;
        let sum = supply + part("clk") + part("data");
        assert!(close(total, sum, 0.001), "{cell}: {total:e} J a cycle printed, VDD and the drivers give {sum:e} J");
    }

    let ratio = |over: &str, under: &str, case: &str| {
        figure(&values, &log, &format!("{over}_neg_1_{case}_fj")) / figure(&values, &log, &format!("{under}_neg_1_{case}_fj"))
    };
    for (over, under, case) in [("ulpff", "ltcff", "d1"), ("ltcff", "tgff", "d1"), ("ulpff", "ltcff", "a10"), ("ulpff", "ltcff", "d0")] {
        let printed = figure(&values, &log, &format!("{over}_over_{under}_{case}"));
        assert!(close(printed, ratio(over, under, case), 1e-5), "{over}_over_{under}_{case} is {printed}");
    }
}

// ----------------------------------------------------------------------
// Clock energy, stand-in cells
// ----------------------------------------------------------------------

// A resistor R to VSS on a pin driven to v(t) draws v/R at all times,
// so the pin's driver spends VDD times the integral of v/R. In a clock
// cycle CLK is at VDD for T/2 - RAMP and at 0 for as long, and each of
// its two ramps adds VDD RAMP/2, so the integral of v is VDD T/2 and
// the ramps drop out.
fn clock_through(ohms: f64) -> f64 {
    VDD * VDD / ohms * PERIOD / 2.0
}

// A resistor on D in each case, per cycle of the window. For a10, D is
// at VDD for 10 T - RAMP between its ramps, and each ramp adds VDD
// RAMP/2, so the integral of v is VDD 10 T.
fn data_through(ohms: f64, case: &str) -> f64 {
    let high = match case {
        "d1" => CYCLES * PERIOD,
        "d0" => 0.0,
        _ => 10.0 * PERIOD,
    };
    VDD * VDD / ohms * high / CYCLES
}

#[test]
fn energies_of_known_loads() {
    let (values, log) = run(ENERGY, "energy_known", &[absolute("tests/cases/benches/energy_known.sp")], "");
    let loads = [("ltcff", 1e-6, 100e3, 200e3), ("ulpff", 0.5e-6, 400e3, 100e3), ("tgff", 3e-6, 50e3, 300e3)];
    let mut by_hand = BTreeMap::new();
    for (short, amps, clock_ohms, data_ohms) in loads {
        for case in ["d1", "d0", "a10"] {
            let joules = VDD * amps * PERIOD + clock_through(clock_ohms) + data_through(data_ohms, case);
            let found = figure(&values, &log, &format!("{short}_neg_1_{case}_fj"));
            assert!(close(found, joules * 1e15, 0.002), "{short} {case}: {found} fJ, expected {} fJ", joules * 1e15);
            by_hand.insert(format!("{short}_{case}"), joules);
        }
    }
    for (over, under, case) in [("ulpff", "ltcff", "d1"), ("ltcff", "tgff", "d1"), ("ulpff", "ltcff", "a10"), ("ulpff", "ltcff", "d0")] {
        let wanted = by_hand[&format!("{over}_{case}")] / by_hand[&format!("{under}_{case}")];
        let found = figure(&values, &log, &format!("{over}_over_{under}_{case}"));
        assert!(close(found, wanted, 0.003), "{over}_over_{under}_{case}: {found}, expected {wanted}");
    }
}

// Only the 10 fC and 20 fC pulses inside the window count for the ULPFF
// stand-in, 3.0 fJ a cycle, where all four would make 10.2 fJ.
#[test]
fn only_charge_inside_the_window_counts() {
    let (values, log) = run(ENERGY, "energy_window", &[absolute("tests/cases/benches/energy_window.sp")], "");
    let ulpff = (VDD * 0.5e-6 * CYCLES * PERIOD + VDD * 30e-15) / CYCLES;
    for case in ["d1", "d0", "a10"] {
        let found = figure(&values, &log, &format!("ulpff_neg_1_{case}_fj"));
        assert!(close(found, ulpff * 1e15, 0.002), "ulpff {case}: {found} fJ, expected {} fJ", ulpff * 1e15);
    }
    let ltcff = VDD * 1e-6 * PERIOD;
    let ratios = [
        ("ulpff_over_ltcff_d1",  ulpff / ltcff),
        ("ltcff_over_tgff_d1",   1.0 / 3.0),
        ("ulpff_over_ltcff_a10", ulpff / ltcff),
        ("ulpff_over_ltcff_d0",  ulpff / ltcff),
    ];
    for (name, wanted) in ratios {
        let found = figure(&values, &log, name);
        assert!(close(found, wanted, 0.003), "{name}: {found}, expected {wanted}");
    }
}

// A pin current that drew IN during the low phase and pushed OUT during
// the high phase, both flat for T/2 - RAMP and linear through each
// 50 ps ramp. Each ramp is positive for RAMP IN/(IN + OUT) and adds a
// triangle of IN^2 RAMP/(2 (IN + OUT)). Per cycle the charge drawn is
//   ltcff   2 uA 0.95 ns + 4e-12 50 ps/8 uA  = 1.925 fC
//   ulpff   5 uA 0.95 ns + 25e-12 50 ps/6 uA = 4.958 fC
// where the net charge would be -4 fC and 4 fC.
fn drawn_in(into: f64, out: f64) -> f64 {
    into * (PERIOD / 2.0 - RAMP) + into * into * RAMP / (into + out)
}

// The ULPFF stand-in's D pushes 2 uA out throughout, which costs its
// driver nothing.
#[test]
fn only_charge_drawn_into_a_pin_counts() {
    let (values, log) = run(ENERGY, "energy_outward", &[absolute("tests/cases/benches/energy_outward.sp")], "");
    let by_hand = BTreeMap::from([
        ("ltcff", VDD * 1e-6 * PERIOD + VDD * drawn_in(2e-6, 6e-6)),
        ("ulpff", VDD * 0.5e-6 * PERIOD + VDD * drawn_in(5e-6, 1e-6)),
        ("tgff",  VDD * 3e-6 * PERIOD),
    ]);
    for (short, joules) in &by_hand {
        for case in ["d1", "d0", "a10"] {
            let found = figure(&values, &log, &format!("{short}_neg_1_{case}_fj"));
            assert!(close(found, joules * 1e15, 0.002), "{short} {case}: {found} fJ, expected {} fJ", joules * 1e15);
        }
    }
    for (over, under, case) in [("ulpff", "ltcff", "d1"), ("ltcff", "tgff", "d1"), ("ulpff", "ltcff", "a10"), ("ulpff", "ltcff", "d0")] {
        let wanted = by_hand[over] / by_hand[under];
        let found = figure(&values, &log, &format!("{over}_over_{under}_{case}"));
        assert!(close(found, wanted, 0.003), "{over}_over_{under}_{case}: {found}, expected {wanted}");
    }
}

#[test]
fn a_cell_that_draws_nothing_gives_no_ratio() {
    let (values, log) = run(ENERGY, "energy_dead", &[absolute("tests/cases/benches/energy_dead.sp")], "");
    for name in ["ulpff_neg_1_d1_fj", "ulpff_neg_1_d0_fj", "ulpff_neg_1_a10_fj", "ulpff_over_ltcff_d1", "ulpff_over_ltcff_a10", "ulpff_over_ltcff_d0"] {
        assert!(!values.contains_key(name), "{name} from a stand-in that draws nothing\n{log}");
    }
    let found = figure(&values, &log, "ltcff_over_tgff_d1");
    assert!(close(found, 1.0 / 3.0, 0.003), "ltcff_over_tgff_d1: {found}, expected 1/3");
}

#[test]
fn a_lost_state_gives_no_figure() {
    let (values, log) = run(ENERGY, "energy_stuck", &[absolute("tests/cases/benches/energy_stuck.sp")], "");
    for short in ["ltcff", "ulpff", "tgff"] {
        for case in ["d1", "a10"] {
            assert!(!values.contains_key(&format!("{short}_neg_1_{case}_fj")), "{short} {case} with Q stuck at 0\n{log}");
        }
    }
    for name in ["ulpff_over_ltcff_d1", "ltcff_over_tgff_d1", "ulpff_over_ltcff_a10"] {
        assert!(!values.contains_key(name), "{name} with Q stuck at 0\n{log}");
    }
    for (short, amps) in [("ltcff", 1e-6), ("ulpff", 0.5e-6), ("tgff", 3e-6)] {
        let found = figure(&values, &log, &format!("{short}_neg_1_d0_fj"));
        let wanted = VDD * amps * PERIOD * 1e15;
        assert!(close(found, wanted, 0.002), "{short} d0: {found} fJ, expected {wanted} fJ");
    }
    let found = figure(&values, &log, "ulpff_over_ltcff_d0");
    assert!(close(found, 0.5, 0.003), "ulpff_over_ltcff_d0: {found}, expected 0.5");
}
