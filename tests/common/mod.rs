// ======================================================================
// common/mod.rs    kit, cases and scratch folders for the tests
// ======================================================================

#![allow(dead_code)]

pub mod bench;

use std::path::{Path, PathBuf};

use emitcells::grid::Grid;
use emitcells::netlist::{parse_cdl, Subckt};
use emitcells::rules::RuleTable;
use emitcells::template::Template;

pub fn kit() -> (RuleTable, Template) {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set"));
    let rules = RuleTable::from_kit(&root, "ihp-sg13g2").expect("rules");
    let template = Template::from_kit(&root, "ihp-sg13g2").expect("template");
    (rules, template)
}

pub fn kit_grid() -> Grid {
    let (rules, template) = kit();
    Grid::new(&rules, &template).expect("grid")
}

pub fn cell(path: &str) -> Subckt {
    let text = std::fs::read_to_string(path).expect("case file");
    parse_cdl(&text).expect("case parses").remove(0)
}

// An empty folder of its own for each test
pub fn scratch(group: &str, name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn solver_ready() {
    if std::env::var("EMITCELLS_Z3").is_err() && !Path::new("build/venv/bin/z3").exists() {
        panic!("no z3 binary: run make first or set EMITCELLS_Z3");
    }
}
