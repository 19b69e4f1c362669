// ======================================================================
// route_answers.rs    undecided and broken answers stop a routing again
// ======================================================================

use std::path::Path;

use emitcells::place;

mod common;

use common::{cell, kit_grid, solver_ready};

// The only test of this file sets EMITCELLS_Z3 in turn, after the clean
// placement, so no other thread reads it meanwhile. An unknown answer goes
// on to CP-SAT, whose Python is looked for beside the stand-in and is not
// there, which stops the routing as well.
#[test]
fn unknown_garbled_and_crashed_answers_are_errors() {
    solver_ready();
    let grid = kit_grid();
    let nand = cell("tests/cases/place/nand2.cdl");
    let placed = place::place(&grid, &nand, &common::scratch("route_answers", "clean")).expect("nand2 places");
    let solver = std::env::var("EMITCELLS_Z3").ok();

    for (script, expected) in [("z3_unknown.sh", "no Python for the CP-SAT shim"), ("z3_garbled.sh", "model"), ("z3_crash.sh", "z3")] {
        let folder = common::scratch("route_answers", script);
        placed.write(&folder.join("nand2.toml")).unwrap();
        let before = std::fs::read(folder.join("nand2.toml")).unwrap();
        std::env::set_var("EMITCELLS_Z3", Path::new("tests/cases/place").join(script));
        let result = place::route(&grid, &nand, &folder, None, false);
        match &solver {
            Some(path) => std::env::set_var("EMITCELLS_Z3", path),
            None => std::env::remove_var("EMITCELLS_Z3"),
        }
        let message = format!("{:#}", result.expect_err(script));
        assert!(message.contains("nand2") && message.contains(expected), "{script}: {message}");
        assert_eq!(std::fs::read(folder.join("nand2.toml")).unwrap(), before, "{script} rewrote the plan");
    }
}
