// ======================================================================
// solver_answers.rs    undecided and broken solver answers stop placement
// ======================================================================

use std::path::{Path, PathBuf};

use emitcells::grid::Grid;
use emitcells::netlist::parse_cdl;
use emitcells::place;
use emitcells::rules::RuleTable;
use emitcells::template::Template;

// One test sets EMITCELLS_Z3 in turn, so no other thread reads it meanwhile.
#[test]
fn unknown_garbled_and_crashed_answers_are_errors() {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set"));
    let rules = RuleTable::from_kit(&root, "ihp-sg13g2").unwrap();
    let template = Template::from_kit(&root, "ihp-sg13g2").unwrap();
    let grid = Grid::new(&rules, &template).unwrap();
    let text = std::fs::read_to_string("tests/cases/place/nand2.cdl").unwrap();
    let nand = parse_cdl(&text).unwrap().remove(0);

    for (script, expected) in [
        ("z3_unknown.sh", "unknown"),
        ("z3_garbled.sh", "model"),
        ("z3_crash.sh", "z3"),
    ] {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("answers").join(script);
        let _ = std::fs::remove_dir_all(&folder);
        std::env::set_var("EMITCELLS_Z3", Path::new("tests/cases/place").join(script));
        let error = place::place(&grid, &nand, &folder).expect_err(script);
        let message = format!("{error:#}");
        assert!(message.contains(expected), "{script}: {message}");
        assert!(!folder.join("nand2.toml").exists(), "{script} left a plan");
    }
    std::env::remove_var("EMITCELLS_Z3");
}
