// ======================================================================
// access.rs    access points judged against the port net's own shapes
// ======================================================================

use std::collections::BTreeSet;

use emitcells::access::Candidate;
use emitcells::problem::{evaluate, Problem};
use emitcells::solver::{run_query, Answer, Values, PLACEMENT_CHECK};

mod common;

use common::{cell, kit_grid, solver_ready};

// The candidates of nand2 at 6 sites on its first placement
fn nand2_candidates() -> (Problem, Vec<Candidate>) {
    solver_ready();
    let problem = Problem::new(&kit_grid(), &cell("tests/cases/place/nand2.cdl"), 6).unwrap();
    let names = problem.placement_names();
    let values = match run_query("nand2", &problem.placement_text(), PLACEMENT_CHECK, &names, None).expect("decided").0 {
        Answer::Sat(values) => values,
        other => panic!("nand2 does not place at 6 sites: {}", other.word()),
    };
    let placement = problem.placement(&values).unwrap();
    let candidates = problem.candidates(&placement).into_values().flatten().collect();
    (problem, candidates)
}

// Every name in the condition false, but for the ones given
fn values(condition: &str, set: &[String]) -> Values {
    let words: BTreeSet<&str> = condition
        .split(|c: char| c == '(' || c == ')' || c.is_whitespace())
        .filter(|word| !word.is_empty() && !["and", "or", "not", "=>", "true", "false"].contains(word))
        .collect();
    let mut values: Values = words.into_iter().map(|word| (word.to_string(), false)).collect();
    for name in set {
        values.insert(name.clone(), true);
    }
    values
}

fn own_vertex(candidate: &Candidate) -> String {
    format!("m_{}_{}_{}", candidate.slot, candidate.row, candidate.net)
}

// ----------------------------------------------------------------------
// Metal2
// ----------------------------------------------------------------------

// A Via1 on the pin's own vertex puts the port net's Metal2 under the
// landing. The LEF makes it OBS, so the point is refused in both
// orientations, while the same point with no Metal2 is taken.
#[test]
fn the_port_net_s_own_metal2_blocks_its_landing() {
    let (_, candidates) = nand2_candidates();
    let mut judged = 0;
    for candidate in &candidates {
        let alone = values(&candidate.condition, &[own_vertex(candidate)]);
        if !evaluate(&candidate.condition, &alone).unwrap() {
            continue;
        }
        let jumper = format!("xu_{}_{}", candidate.slot, candidate.row);
        let own = format!("x_{}_{}_{}", candidate.slot, candidate.row, candidate.net);
        let with = values(&candidate.condition, &[own_vertex(candidate), jumper.clone(), own]);
        assert!(candidate.condition.contains(&jumper), "{jumper} is not judged");
        assert!(!evaluate(&candidate.condition, &with).unwrap(), "an own-net jumper at ({}, {}) was accepted", candidate.x, candidate.y);
        judged += 1;
    }
    assert!(judged > 0, "no candidate of nand2 is clear on its own");
}

// ----------------------------------------------------------------------
// Metal1
// ----------------------------------------------------------------------

// A contact pad within M1.b of the pin's Metal1 that does not touch it is
// refused even where it is the port net's own, since it leaves a notch.
#[test]
fn the_port_net_s_own_separate_pad_blocks_the_point() {
    let (problem, candidates) = nand2_candidates();
    let mut judged = 0;
    for candidate in &candidates {
        for pad in candidate.condition.split("(not ").skip(1).filter_map(|rest| rest.split(')').next()) {
            if !(pad.starts_with("cr_") || pad.starts_with("k_")) {
                continue;
            }
            let mut set = vec![own_vertex(candidate), pad.to_string()];
            let parts: Vec<&str> = pad.split('_').collect();
            let slot = if pad.starts_with("cr_") {
                2 * parts[2].parse::<usize>().unwrap()
            } else {
                2 * parts[1].parse::<usize>().unwrap() + 1
            };
            let row = parts.last().unwrap();
            set.push(format!("m_{slot}_{row}_{}", candidate.net));
            let with = values(&candidate.condition, &set);
            assert!(!evaluate(&candidate.condition, &with).unwrap(), "{pad} of net {} beside ({}, {})", problem.nets[candidate.net], candidate.x, candidate.y);
            judged += 1;
        }
    }
    assert!(judged > 0, "no candidate of nand2 has a pad within M1.b");
}
