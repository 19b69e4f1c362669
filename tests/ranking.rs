// ======================================================================
// ranking.rs    placements ranked by their crossing sum
// ======================================================================

use std::collections::BTreeMap;

use emitcells::place;
use emitcells::placement::Placement;
use emitcells::problem::Problem;
use emitcells::solver::{run_query, Answer, PLACEMENT_CHECK};

mod common;

use common::{cell, kit_grid, scratch, solver_ready};

// ----------------------------------------------------------------------
// Crossing sum bound
// ----------------------------------------------------------------------

fn first_placement(problem: &Problem) -> Placement {
    let names = problem.placement_names();
    match run_query(&problem.cell, &problem.placement_text(), PLACEMENT_CHECK, &names, None).expect("decided").0 {
        Answer::Sat(values) => problem.placement(&values).unwrap(),
        other => panic!("{} does not place: {}", problem.cell, other.word()),
    }
}

fn fixed(problem: &Problem, placement: &Placement, bound: usize) -> Answer {
    let mut text = problem.placement_text();
    for literal in &placement.literals {
        text.push_str(&format!("(assert {literal})\n"));
    }
    for (d, flipped) in placement.flipped.iter().enumerate() {
        let literal = format!("o_{d}");
        text.push_str(&format!("(assert {})\n", if *flipped { literal } else { format!("(not {literal})") }));
    }
    text.push_str(&problem.crossing_sum_text(bound));
    run_query(&problem.cell, &text, PLACEMENT_CHECK, &[], None).expect("decided").0
}

#[test]
fn the_sum_bound_counts_the_crossings_of_the_placement() {
    solver_ready();
    let grid = kit_grid();
    for (case, sites) in [("nand2", 6), ("two_switches", 8)] {
        let problem = Problem::new(&grid, &cell(&format!("tests/cases/place/{case}.cdl")), sites).unwrap();
        let placement = first_placement(&problem);
        let sum = problem.crossings(&placement).len();
        assert!(sum > 0, "{case} crosses no cut, so the bound is not tested");
        assert!(matches!(fixed(&problem, &placement, sum), Answer::Sat(_)), "{case} refused at its own sum {sum}");
        assert_eq!(fixed(&problem, &placement, sum - 1), Answer::Unsat, "{case} placed at one crossing fewer than {sum}");
    }
}

// ----------------------------------------------------------------------
// Search order
// ----------------------------------------------------------------------

// Reads "placement WORD at N shared, K crossings" into (WORD, N, K).
fn bounded(answer: &str) -> Option<(String, usize, usize)> {
    let rest = answer.strip_prefix("placement ")?;
    let (word, rest) = rest.split_once(" at ")?;
    let (shared, rest) = rest.split_once(" shared, ")?;
    let crossings = rest.strip_suffix(" crossings")?;
    Some((word.to_string(), shared.parse().ok()?, crossings.parse().ok()?))
}

#[test]
fn each_placement_has_the_fewest_crossings_left() {
    solver_ready();
    let grid = kit_grid();
    let folder = scratch("ranking", "two_switches");
    let plan = place::place(&grid, &cell("tests/cases/place/two_switches.cdl"), &folder).expect("two_switches places");

    // Placements taken and bounds refused
    let mut taken: BTreeMap<(i64, usize, usize), (usize, usize)> = BTreeMap::new();
    let mut refused: BTreeMap<(i64, usize, usize), Vec<(usize, usize)>> = BTreeMap::new();
    for query in &plan.queries {
        let Some((word, shared, crossings)) = bounded(&query.answer) else { continue };
        let key = (query.sites, query.threshold, query.attempt);
        match word.as_str() {
            "taken" => assert!(taken.insert(key, (shared, crossings)).is_none(), "placement {key:?} taken twice"),
            "unsat" | "unknown" => refused.entry(key).or_default().push((shared, crossings)),
            _ => {}
        }
    }
    assert!(taken.len() >= 4, "fewer than four placements were ranked: {taken:?}");

    // Every taken sum is the least that z3 decided: one fewer was refused
    // at that count, by this placement or an earlier one of the same
    // threshold.
    let mut last: BTreeMap<(i64, usize, usize), usize> = BTreeMap::new();
    for (&(sites, threshold, attempt), &(shared, crossings)) in &taken {
        let Some(fewer) = crossings.checked_sub(1) else { continue };
        let below = refused
            .iter()
            .filter(|((s, t, a), _)| *s == sites && *t == threshold && *a <= attempt)
            .any(|(_, bounds)| bounds.contains(&(shared, fewer)));
        assert!(below, "{sites} sites, T = {threshold}, placement {attempt}: {crossings} taken without {fewer} refused");
        if let Some(before) = last.insert((sites, threshold, shared), crossings) {
            assert!(before <= crossings, "placement {attempt} has {crossings} crossings after one with {before}");
        }
    }
}
