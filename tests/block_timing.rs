// ======================================================================
// block_timing.rs    OpenSTA slack of the routed demonstrator block
// ======================================================================

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

const NETLIST: &str = "build/block/6_final.v";
const SPEF:    &str = "build/block/6_final.spef";
const SDC:     &str = "block/emitcells_block.sdc";

fn sta_path() -> PathBuf {
    match std::env::var("EMITCELLS_STA") {
        Ok(path) if !path.is_empty() => PathBuf::from(path),
        _ => PathBuf::from("sta"),
    }
}

fn routed() {
    for path in [NETLIST, SPEF] {
        assert!(Path::new(path).is_file(), "{path} is missing; run make block first");
    }
}

// Exit status and printed text of block/timing.tcl, with every variable
// it reads given here and absent ones left out
fn time(variables: &[(&str, &str)]) -> (bool, String) {
    let mut command = Command::new(sta_path());
    command.args(["-no_splash", "-exit", "block/timing.tcl"]);
    for name in ["CORNER", "NETLIST", "SPEF", "SDC"] {
        command.env_remove(name);
    }
    command.envs(variables.iter().copied());
    let output = command.output().unwrap_or_else(|error| panic!("{}: {error}", sta_path().display()));
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), printed)
}

fn corner(name: &str, sdc: &str) -> (bool, String) {
    time(&[("CORNER", name), ("NETLIST", NETLIST), ("SPEF", SPEF), ("SDC", sdc)])
}

// Setup and hold slack of the one summary line
fn slack(printed: &str, name: &str) -> (f64, f64) {
    let lines: Vec<&str> = printed.lines().filter(|line| line.starts_with("timing: ") && line.contains(" setup slack ")).collect();
    assert_eq!(lines.len(), 1, "{printed}");
    let words: Vec<&str> = lines[0].split_whitespace().collect();
    assert_eq!(words.len(), 10, "{}", lines[0]);
    assert_eq!(words[1], name, "{}", lines[0]);
    (words[4].parse().unwrap(), words[8].parse().unwrap())
}

// ----------------------------------------------------------------------
// Routed block
// ----------------------------------------------------------------------

#[test]
fn routed_block_meets_setup_and_hold_at_both_corners() {
    routed();
    for name in ["typ_1p20V_25C", "slow_1p08V_125C"] {
        let (passed, printed) = corner(name, SDC);
        assert!(passed, "{printed}");
        let (setup, hold) = slack(&printed, name);
        assert!(setup >= 0.0 && hold >= 0.0, "{printed}");
    }
}

// ----------------------------------------------------------------------
// Planted constraints
// ----------------------------------------------------------------------

// Setup misses with hold met, then hold misses with setup met
#[test]
fn negative_setup_or_hold_slack_fails() {
    routed();
    let (passed, printed) = corner("typ_1p20V_25C", "tests/cases/block/tight_period.sdc");
    assert!(!passed, "{printed}");
    let (setup, hold) = slack(&printed, "typ_1p20V_25C");
    assert!(setup < 0.0 && hold >= 0.0, "{printed}");
    assert!(printed.contains("timing: negative slack at typ_1p20V_25C"), "{printed}");

    let (passed, printed) = corner("typ_1p20V_25C", "tests/cases/block/hold_uncertainty.sdc");
    assert!(!passed, "{printed}");
    let (setup, hold) = slack(&printed, "typ_1p20V_25C");
    assert!(setup >= 0.0 && hold < 0.0, "{printed}");
    assert!(printed.contains("timing: negative slack at typ_1p20V_25C"), "{printed}");
}

#[test]
fn unconstrained_block_fails() {
    routed();
    let (passed, printed) = corner("typ_1p20V_25C", "tests/cases/block/no_clock.sdc");
    assert!(!passed, "{printed}");
    assert!(printed.contains("timing: no constrained path at typ_1p20V_25C"), "{printed}");
}

// ----------------------------------------------------------------------
// Missing and garbled inputs
// ----------------------------------------------------------------------

#[test]
fn missing_variable_corner_or_parasitics_fail() {
    routed();
    let (passed, printed) = time(&[("NETLIST", NETLIST), ("SPEF", SPEF), ("SDC", SDC)]);
    assert!(!passed && printed.contains("timing: CORNER is not set"), "{printed}");

    let (passed, printed) = corner("typ_1p30V_25C", SDC);
    assert!(!passed && printed.contains("typ_1p30V_25C"), "{printed}");

    let folder = common::scratch("block_timing", "missing");
    let absent = folder.join("6_final.spef");
    let absent = absent.to_str().unwrap();
    let (passed, printed) = time(&[("CORNER", "typ_1p20V_25C"), ("NETLIST", NETLIST), ("SPEF", absent), ("SDC", SDC)]);
    assert!(!passed && printed.contains(absent), "{printed}");
}

#[test]
fn truncated_parasitics_fail() {
    routed();
    let folder = common::scratch("block_timing", "truncated");
    let text = std::fs::read_to_string(SPEF).unwrap();
    let cut = text[..text.len() / 2].rfind("*D_NET").expect("a net in the first half");
    let truncated = folder.join("6_final.spef");
    std::fs::write(&truncated, &text[..cut]).unwrap();
    let (passed, printed) = time(&[
        ("CORNER", "typ_1p20V_25C"),
        ("NETLIST", NETLIST),
        ("SPEF", truncated.to_str().unwrap()),
        ("SDC", SDC),
    ]);
    assert!(!passed, "{printed}");
    assert!(printed.contains("timing: parasitics do not cover the netlist"), "{printed}");
}
