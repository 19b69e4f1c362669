// ======================================================================
// place.rs    solver model, width search and drawing tests
// ======================================================================

use std::path::{Path, PathBuf};

use emitcells::draw;
use emitcells::grid::Grid;
use emitcells::netlist::{parse_cdl, Subckt};
use emitcells::place::{self, Problem};
use emitcells::rules::RuleTable;
use emitcells::template::Template;

fn kit_grid() -> Grid {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set"));
    let rules = RuleTable::from_kit(&root, "ihp-sg13g2").expect("rules");
    let template = Template::from_kit(&root, "ihp-sg13g2").expect("template");
    Grid::new(&rules, &template).expect("grid")
}

fn cell(path: &str) -> Subckt {
    let text = std::fs::read_to_string(path).expect("case file");
    parse_cdl(&text).expect("case parses").remove(0)
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("place").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn solver_ready() {
    if std::env::var("EMITCELLS_Z3").is_err() && !Path::new("build/venv/bin/z3").exists() {
        panic!("no z3 binary: run make first or set EMITCELLS_Z3");
    }
}

// ----------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------

fn answer(problem: &Problem, extra: &str, folder: &Path, name: &str) -> bool {
    let text = format!("{}{extra}", problem.text);
    let (outcome, _) = place::run_query(problem, &text, &problem.query_names(), &folder.join(name)).expect("decided");
    outcome.is_some()
}

// Net A runs along row 2 through slot 4 and net B climbs slot 4 or slot 6.
fn plan_text(column: usize) -> String {
    let mut text = String::new();
    for slot in 3..=5 {
        text.push_str(&format!("(assert m_{slot}_2_0)\n"));
    }
    text.push_str("(assert h_3_2)\n(assert h_4_2)\n");
    for row in 1..=3 {
        text.push_str(&format!("(assert m_{column}_{row}_1)\n"));
    }
    text.push_str(&format!("(assert v_{column}_1)\n(assert v_{column}_2)\n"));
    text
}

#[test]
fn same_layer_crossing_is_rejected() {
    solver_ready();
    let grid = kit_grid();
    let nand = cell("tests/cases/place/nand2.cdl");
    let grid = grid.for_cell(place::narrowest_n(&nand));
    let problem = Problem::new(&grid, &nand, 6).unwrap();
    let folder = scratch("crossing");
    assert!(!answer(&problem, &plan_text(4), &folder, "crossing.smt2"), "a Metal1 crossing was accepted");
    assert!(answer(&problem, &plan_text(7), &folder, "apart.smt2"), "the same wires two slots apart were refused");
}

// ----------------------------------------------------------------------
// Width search
// ----------------------------------------------------------------------

#[test]
fn over_connected_netlist_is_unroutable_and_draws_nothing() {
    solver_ready();
    let grid = kit_grid();
    let crowded = cell("tests/cases/place/crowded.cdl");
    let folder = scratch("crowded");
    let error = place::place(&grid, &crowded, &folder).expect_err("a crowded cell was placed");
    let message = format!("{error:#}");
    assert!(message.contains("unroutable") && message.contains("crowded"), "{message}");
    assert!(!folder.join("crowded.toml").exists());
    let gds = std::fs::read_dir(&folder).unwrap().flatten().any(|entry| entry.path().extension().is_some_and(|e| e == "gds"));
    assert!(!gds);
}

#[test]
fn minimal_width_is_shown_by_the_answer_one_site_less() {
    solver_ready();
    let grid = kit_grid();
    let nand = cell("tests/cases/place/nand2.cdl");
    let folder = scratch("minimal");
    let plan = place::place(&grid, &nand, &folder).expect("nand2 places");
    let before: Vec<_> = plan.queries.iter().filter(|query| query.sites == plan.sites - 1).collect();
    assert!(!before.is_empty(), "no query at {} sites", plan.sites - 1);
    assert!(before.iter().all(|query| query.answer != "routing sat"));
    assert!(before.iter().any(|query| query.answer.ends_with("unsat")));
    assert!(before.iter().all(|query| Path::new(&query.file).exists()));
    assert!(plan.queries.last().unwrap().answer == "routing sat");
}

// ----------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------

#[test]
fn two_builds_give_identical_gds() {
    solver_ready();
    let grid = kit_grid();
    let nand = cell("tests/cases/place/nand2.cdl");
    let mut files = Vec::new();
    for run in ["first", "second"] {
        let folder = scratch(&format!("repeat_{run}"));
        let plan = place::place(&grid, &nand, &folder).expect("nand2 places");
        let layout = draw::build(&grid, &plan).unwrap();
        let gds = folder.join("nand2.gds");
        draw::write_gds(&layout, &gds).unwrap();
        draw::write_lef(&layout, &plan, &folder.join("nand2.lef")).unwrap();
        files.push((std::fs::read(&gds).unwrap(), std::fs::read(folder.join("nand2.lef")).unwrap()));
    }
    assert!(files[0].0 == files[1].0, "GDS differs between two builds");
    assert!(files[0].1 == files[1].1, "LEF differs between two builds");
}
