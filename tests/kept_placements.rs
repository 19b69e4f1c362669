// ======================================================================
// kept_placements.rs    seven-row ULPFF placements on the eight rows
// ======================================================================

use serde::Deserialize;

use emitcells::placement::Placement;
use emitcells::problem::Problem;
use emitcells::solver::{run_query, Answer, PLACEMENT_CHECK};

mod common;

use common::{cell, kit_grid, solver_ready};

#[derive(Deserialize)]
struct Kept {
    sites:     i64,
    threshold: usize,
    breaks:    Vec<usize>,
    devices:   Vec<KeptDevice>,
}

#[derive(Deserialize)]
struct KeptDevice {
    name:    String,
    gate:    usize,
    flipped: bool,
}

// The kept placement on the ULPFF's problem, its devices checked by name
fn kept(number: usize) -> (Problem, Placement, usize, Vec<usize>) {
    let path = format!("tests/cases/place/ulpff_20_placement_{number}.toml");
    let kept: Kept = toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let problem = Problem::new(&kit_grid(), &cell("cells/ulpff_neg_1.cdl"), kept.sites).unwrap();
    let names: Vec<&str> = problem.devices.iter().map(|device| device.name.as_str()).collect();
    let listed: Vec<&str> = kept.devices.iter().map(|device| device.name.as_str()).collect();
    assert_eq!(names, listed, "{path} lists other devices");
    let columns = kept.devices.iter().map(|device| device.gate).collect();
    let flipped = kept.devices.iter().map(|device| device.flipped).collect();
    let breaks = problem.breaks_of(&kept.devices.iter().map(|device| device.gate).collect::<Vec<_>>());
    let placement = problem.placement_of(columns, flipped, breaks.clone());
    (problem, placement, kept.threshold, kept.breaks)
}

// Both placements are legal on the eight rows at their threshold, with the
// breaks they were found with.
#[test]
fn kept_placements_place_at_their_threshold_on_eight_rows() {
    solver_ready();
    for number in [1, 2] {
        let (problem, placement, threshold, breaks) = kept(number);
        assert_eq!(problem.rows, 8);
        assert_eq!(placement.breaks, breaks, "placement {number}: breaks");
        let mut text = format!("{}{}", problem.placement_text(), problem.threshold_text(threshold));
        for literal in &placement.literals {
            text.push_str(&format!("(assert {literal})\n"));
        }
        for (d, flipped) in placement.flipped.iter().enumerate() {
            text.push_str(&format!("(assert {})\n", if *flipped { format!("o_{d}") } else { format!("(not o_{d})") }));
        }
        let answer = run_query(&problem.cell, &text, PLACEMENT_CHECK, &[], None).expect("decided").0;
        assert!(matches!(answer, Answer::Sat(_)), "placement {number} at T = {threshold}: {}", answer.word());
        let below = format!("{text}{}", problem.threshold_text(threshold - 1));
        let answer = run_query(&problem.cell, &below, PLACEMENT_CHECK, &[], None).expect("decided").0;
        assert_eq!(answer, Answer::Unsat, "placement {number} at T = {}", threshold - 1);
    }
}
