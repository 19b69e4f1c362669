// ======================================================================
// a1_toggle.rs    A1 toggle bench against hand counts
// ======================================================================

use std::path::{Path, PathBuf};

mod common;

use common::bench::{pdk_root, run_deck, Values};

const BENCH:  &str = "benches/a1_toggle.sp";
const CYCLES: f64 = 16.0;

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

fn absolute(path: &str) -> PathBuf {
    assert!(Path::new(path).is_file(), "no {path}");
    std::fs::canonicalize(path).unwrap()
}

// The bench after a header that stands for what signoff supplies
fn on_cells(name: &str, cells: &[PathBuf]) -> (Values, String) {
    let includes: String = cells.iter().map(|path| format!(".include {}\n", path.display())).collect();
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let bench = std::fs::read_to_string(BENCH).expect(BENCH);
    let deck = format!("* a1_toggle, {name}\n.lib {} mos_tt\n.param vdd = 1.2\n.temp 25\n{includes}{bench}", models.display());
    run_deck("a1_toggle", name, &deck, "")
}

fn figure(values: &Values, log: &str, name: &str) -> f64 {
    *values.get(name).unwrap_or_else(|| panic!("no {name} in the log\n{log}"))
}

// ----------------------------------------------------------------------
// Library cells
// ----------------------------------------------------------------------

// The LTCFF's A1 is the inverse of the clock while D and Q are 1, so by
// hand it crosses VDD/2 once at each of the 32 clock edges of 16 cycles.
// A count of 16 or 64 would mean half or twice the edges.
#[test]
fn ltcff_crosses_once_at_each_clock_edge() {
    let cells = [absolute("build/extracted/ulpff_neg_1.spice"), absolute("build/extracted/ltcff_neg_1.spice")];
    let (values, log) = on_cells("extracted", &cells);
    assert_eq!(figure(&values, &log, "ltcff_neg_1_toggles"), 2.0 * CYCLES);
    assert_eq!(figure(&values, &log, "ulpff_neg_1_toggles"), 0.0);
    assert_eq!(figure(&values, &log, "ltcff_neg_1_q_low"), 0.0);
    assert_eq!(figure(&values, &log, "ulpff_neg_1_q_low"), 0.0);
}

// ----------------------------------------------------------------------
// Stand-in cells
// ----------------------------------------------------------------------

// Crossings 50 ps outside the window are not counted and those 50 ps
// inside are, and the two cells' counts differ so that a swap shows.
#[test]
fn only_crossings_inside_the_window_count() {
    let (values, log) = on_cells("window", &[absolute("tests/cases/benches/a1_window.sp")]);
    assert_eq!(figure(&values, &log, "ulpff_neg_1_toggles"), 4.0);
    assert_eq!(figure(&values, &log, "ltcff_neg_1_toggles"), 3.0);
    assert_eq!(figure(&values, &log, "ulpff_neg_1_q_low"), 0.0);
    assert!(figure(&values, &log, "ltcff_neg_1_q_low") > 0.0, "the LTCFF stand-in's Q dip is not counted");
}

#[test]
fn cells_without_an_a1_net_print_no_count() {
    let (values, log) = on_cells("missing", &[absolute("tests/cases/benches/a1_missing.sp")]);
    assert!(!values.contains_key("ulpff_neg_1_toggles"), "a count without an A1 net\n{log}");
    assert!(!values.contains_key("ltcff_neg_1_toggles"), "a count without an A1 net\n{log}");
}
