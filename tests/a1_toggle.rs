// ======================================================================
// a1_toggle.rs    A1 toggle bench against hand counts
// ======================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;

const BENCH:  &str = "benches/a1_toggle.sp";
const CYCLES: f64 = 16.0;

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"))
}

fn absolute(path: &str) -> PathBuf {
    assert!(Path::new(path).is_file(), "no {path}");
    std::fs::canonicalize(path).unwrap()
}

// The bench with a header that stands for what signoff supplies, run in
// a folder of its own. Every "name = number" line of the log is returned.
fn run(name: &str, header: &str) -> (BTreeMap<String, f64>, String) {
    let folder = common::scratch("a1_toggle", name);
    let osdi = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi");
    std::fs::write(folder.join(".spiceinit"), format!("set num_threads=1\nset ng_nomodcheck\nosdi {}\n", osdi.display())).unwrap();
    let bench = std::fs::read_to_string(BENCH).expect(BENCH);
    std::fs::write(folder.join("deck.sp"), format!("* a1_toggle, {name}\n{header}{bench}")).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().expect("ngspice must be on the PATH");
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((left, right)) = line.split_once(" = ") else { continue };
        if let Ok(value) = right.trim().parse::<f64>() {
            values.insert(left.trim().to_string(), value);
        }
    }
    (values, log)
}

fn on_cells(name: &str, cells: &[PathBuf]) -> (BTreeMap<String, f64>, String) {
    let includes: String = cells.iter().map(|path| format!(".include {}\n", path.display())).collect();
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    run(name, &format!(".lib {} mos_tt\n.param vdd = 1.2\n.temp 25\n{includes}", models.display()))
}

fn figure(values: &BTreeMap<String, f64>, log: &str, name: &str) -> f64 {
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
