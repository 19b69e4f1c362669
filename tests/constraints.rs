// ======================================================================
// constraints.rs    allowance, points and inputs of the setup and hold check
// ======================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use emitcells::characterise::{allowance, Arc, Grid, Kind, FLOOR, SHARE};
use emitcells::constraints::{above, late, slew_pairs, within, Check, Stated};
use emitcells::liberty;

mod common;

const PS: f64 = 1e-12;
const NS: f64 = 1e-9;

fn case(name: &str) -> PathBuf {
    Path::new("tests/cases/constraints").join(name)
}

// Within 5% of the boundary itself or 2 ps of it, as the check states it
fn stands(table: f64, boundary: f64) -> bool {
    (table - boundary).abs() <= (SHARE * boundary.abs()).max(FLOOR)
}

// ----------------------------------------------------------------------
// Allowance
// ----------------------------------------------------------------------

// A boundary a hair inside either end of the allowance stands and one a
// hair past it does not, for large, small, zero and negative values.
#[test]
fn the_allowance_ends_where_the_table_no_longer_stands() {
    let hair = 1e-6 * PS;
    for table in [300.0 * PS, -300.0 * PS, 20.0 * PS, -20.0 * PS, 0.0, 1.0 * PS] {
        let (lower, upper) = allowance(table);
        assert!(lower < table && table < upper, "{table:e}: {lower:e} to {upper:e}");
        assert!(stands(table, lower + hair) && stands(table, upper - hair), "{table:e}: {lower:e} to {upper:e}");
        assert!(!stands(table, lower - hair) && !stands(table, upper + hair), "{table:e}: {lower:e} to {upper:e}");
    }

    // 5% of the boundary, not of the table: 300 ps stands from 285.7 to
    // 315.8 ps, and 20 ps within 2 ps either way.
    let (lower, upper) = allowance(300.0 * PS);
    assert!((lower - 300.0 * PS / 1.05).abs() < 1e-18 && (upper - 300.0 * PS / 0.95).abs() < 1e-18);
    let (lower, upper) = allowance(20.0 * PS);
    assert!((lower - 18.0 * PS).abs() < 1e-18 && (upper - 22.0 * PS).abs() < 1e-18);
}

// The table stands only where the upper end captures and the lower end
// fails. A lower end that captures puts the boundary below the allowance,
// an upper end that fails puts it above. Over two loads every upper end
// must capture and one lower end fail, in either order.
#[test]
fn only_a_capture_above_and_a_failure_below_stand() {
    assert!(within(&[(true, false)]));
    assert!(!within(&[(true, true)]));
    assert!(!within(&[(false, false)]));
    assert!(!within(&[(false, true)]));
    assert!(!within(&[]));
    for pair in [[(true, false), (true, true)], [(true, true), (true, false)]] {
        assert!(within(&pair), "{pair:?}");
    }
    for pair in [[(true, false), (false, false)], [(false, false), (true, false)], [(true, true), (true, true)]] {
        assert!(!within(&pair), "{pair:?}");
    }

    // Only an upper end that fails makes the table optimistic.
    assert!(above(&[(false, false)]) && above(&[(true, false), (false, false)]) && above(&[(false, false), (true, true)]));
    assert!(!above(&[(true, true)]) && !above(&[(true, false), (true, true)]));
}

// Q crossing just before the limit, 10% past the long-margin delay, is in
// time, just after it is late, and never is late too.
#[test]
fn a_crossing_past_the_limit_or_none_is_late() {
    let delay = 200.0 * PS;
    let hair = 1e-3 * PS;
    assert!(!late(Some(220.0 * PS - hair), delay));
    assert!(late(Some(220.0 * PS + hair), delay));
    assert!(late(None, delay));
    assert!(!late(Some(0.0), delay));
}

// ----------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------

fn grid(constraints: &[f64]) -> Grid {
    Grid {
        slews:       vec![18.6 * PS, 96.6 * PS, 329.4 * PS, 1263.0 * PS, 2507.4 * PS],
        loads:       vec![1e-15, 300e-15],
        constraints: constraints.iter().map(|slew| slew * PS).collect(),
    }
}

// Between points are the middle slew of the delay index and the middle of
// each neighbouring pair of constraint slews, once each.
#[test]
fn between_points_lie_between_the_constraint_slews() {
    let found = slew_pairs(Check::Between, &grid(&[18.6, 516.36, 1263.0, 2507.4]));
    let expected = [329.4, 267.48, 889.68, 1885.2];
    assert_eq!(found.len(), expected.len(), "{found:?}");
    for ((data, clock), wanted) in found.iter().zip(expected) {
        assert!((data - wanted * PS).abs() < 1e-18 && data == clock, "{found:?}");
    }

    // A middle that is the middle slew itself is not taken twice.
    let found = slew_pairs(Check::Between, &grid(&[18.6, 640.2]));
    assert_eq!(found.len(), 1, "{found:?}");
}

#[test]
fn limits_are_judged_at_the_four_corners_and_the_loaded_hold_also_in_the_middle() {
    let slews = grid(&[18.6, 516.36, 2507.4]);
    let corners = vec![(18.6 * PS, 18.6 * PS), (18.6 * PS, 2507.4 * PS), (2507.4 * PS, 18.6 * PS), (2507.4 * PS, 2507.4 * PS)];
    assert_eq!(slew_pairs(Check::Limit, &slews), corners);
    let mut loaded = corners;
    loaded.push((329.4 * PS, 329.4 * PS));
    assert_eq!(slew_pairs(Check::Loaded, &slews), loaded);
}

// ----------------------------------------------------------------------
// Liberty
// ----------------------------------------------------------------------

fn arc(kind: Kind, data_rises: bool, data_slew: f64, clock_slew: f64) -> Arc {
    Arc { kind, data_rises, data_slew, clock_slew, load: 1e-15 }
}

// The tables are read as STA reads them, linear on both pins between
// points. Between 0.1 and 0.5 ns on D and at 0.5 ns on CLK, setup with D
// rising lies a quarter of the way from 0.2 to 0.6 ns.
#[test]
fn stated_tables_are_read_between_points_on_both_pins() {
    let library = liberty::read(&case("small.lib")).unwrap();
    let stated = Stated::of(&library, "small_neg_1").unwrap();
    assert_eq!(stated.grid.constraints.len(), 3);
    assert!((stated.grid.constraints[1] - 0.5 * NS).abs() < 1e-18);
    assert!((stated.grid.heavy() - 0.3e-12).abs() < 1e-24 && (stated.grid.light() - 0.001e-12).abs() < 1e-24);
    assert!((stated.grid.middle() - 0.3294 * NS).abs() < 1e-18);

    let setup = stated.at(&arc(Kind::Setup, true, 0.2 * NS, 0.5 * NS)).unwrap();
    assert!((setup - 0.3 * NS).abs() < 1e-15, "{setup:e}");

    // Halfway on both pins between the last two points of hold with D
    // falling: the mean of 0.1, 0.12, 0.16 and 0.18 ns.
    let hold = stated.at(&arc(Kind::Hold, false, 1.5 * NS, 1.5 * NS)).unwrap();
    assert!((hold - 0.14 * NS).abs() < 1e-15, "{hold:e}");

    // D's and CLK's slews are not swapped: 0.4 against 0.2 ns.
    let data_slow = stated.at(&arc(Kind::Setup, true, 0.5 * NS, 0.1 * NS)).unwrap();
    let clock_slow = stated.at(&arc(Kind::Setup, true, 0.1 * NS, 0.5 * NS)).unwrap();
    assert!((data_slow - 0.4 * NS).abs() < 1e-15 && (clock_slow - 0.2 * NS).abs() < 1e-15, "{data_slow:e} {clock_slow:e}");
}

#[test]
fn a_library_without_a_table_or_with_two_slew_indices_is_refused() {
    let library = liberty::read(&case("no_hold.lib")).unwrap();
    let error = Stated::of(&library, "small_neg_1").err().unwrap().to_string();
    assert!(error.contains("hold_falling"), "{error}");

    let library = liberty::read(&case("unequal_indices.lib")).unwrap();
    let error = Stated::of(&library, "small_neg_1").err().unwrap().to_string();
    assert!(error.contains("not one slew index"), "{error}");

    let library = liberty::read(&case("small.lib")).unwrap();
    assert!(Stated::of(&library, "other_neg_1").is_err());
}

// ----------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------

fn constraints(folder: &Path, liberty: &Path, unset: &[&str], netlist: &Path) -> (bool, String) {
    let header = folder.join("header.spice");
    std::fs::write(&header, "* header\n.temp 25\n").unwrap();
    let mut command = Command::new(env!("CARGO_BIN_EXE_emitcells"));
    command.args(["constraints", "ltcff_neg_1", "--liberty"]).arg(liberty);
    for (key, value) in [
        ("SIGNOFF_CORNER", "typ_1p20V_25C".into()),
        ("SIGNOFF_PROCESS", "tt".into()),
        ("SIGNOFF_VDD", "1.2".into()),
        ("SIGNOFF_TEMP", "25".into()),
        ("SIGNOFF_HEADER", header.display().to_string()),
        ("SIGNOFF_NETLIST", netlist.display().to_string()),
        ("SIGNOFF_DIR", folder.display().to_string()),
        ("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_default()),
    ] {
        if unset.contains(&key) {
            command.env_remove(key);
        } else {
            command.env(key, value);
        }
    }
    let output = command.output().expect("emitcells runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr))
}

#[test]
fn a_missing_variable_netlist_or_library_fails_by_name() {
    let netlist = Path::new("tests/cases/characterise/extracted/ltcff_neg_1.spice");
    let library = case("small.lib");

    let folder = common::scratch("constraints", "no_header");
    let (passed, printed) = constraints(&folder, &library, &["SIGNOFF_HEADER"], netlist);
    assert!(!passed && printed.contains("SIGNOFF_HEADER is not set"), "{printed}");

    // The committed library holds the cell, so only the kit is missing.
    let folder = common::scratch("constraints", "no_kit");
    let (passed, printed) = constraints(&folder, Path::new("lib/emitcells_typ_1p20V_25C.lib"), &["PDK_ROOT"], netlist);
    assert!(!passed && printed.contains("PDK_ROOT is not set"), "{printed}");

    let folder = common::scratch("constraints", "no_netlist");
    let (passed, printed) = constraints(&folder, &library, &[], &folder.join("cells.spice"));
    assert!(!passed && printed.contains("no netlist at"), "{printed}");

    let folder = common::scratch("constraints", "no_library");
    let (passed, printed) = constraints(&folder, &folder.join("none.lib"), &[], netlist);
    assert!(!passed && printed.contains("none.lib"), "{printed}");

    // The small library has no cell of the netlist's name.
    let folder = common::scratch("constraints", "no_cell");
    let (passed, printed) = constraints(&folder, &library, &[], netlist);
    assert!(!passed && printed.contains("ltcff_neg_1"), "{printed}");
    assert!(!printed.contains(" = "), "a figure was printed: {printed}");
}
