// ======================================================================
// metal2.rs    Metal2 rows and columns against M2.b and M2.d
// ======================================================================

use emitcells::grid::Grid;
use emitcells::problem::Problem;
use emitcells::solver::{run_query, Answer, PLACEMENT_CHECK, ROUTING_CHECK};

mod common;

use common::{cell, kit, kit_grid, solver_ready};

const SITES: i64 = 12;
const ROW:   usize = 3;

fn grid_with_space(space_um: f64) -> Grid {
    let (mut rules, template) = kit();
    rules.rules.get_mut("M2.b").unwrap().value = space_um;
    Grid::new(&rules, &template).expect("a grid")
}

// The layers of the chain with Metal2 fixed by assertions: each net given holds
// the slots given on one row, and every other Metal2 vertex is unused.
fn answer(grid: &Grid, pieces: &[(&str, Vec<(usize, usize)>)]) -> Answer {
    solver_ready();
    let chain = cell("tests/cases/place/inverter_chain.cdl");
    let problem = Problem::new(grid, &chain, SITES).unwrap();
    let mut text = format!("{}{}", problem.placement_text(), problem.layers_text());
    let mut used = Vec::new();
    for (net, vertices) in pieces {
        let index = problem.nets.iter().position(|name| name == net).unwrap();
        for (slot, row) in vertices {
            text.push_str(&format!("(assert x_{slot}_{row}_{index})\n"));
            used.push((*slot, *row));
        }
    }
    for slot in 0..problem.slots {
        for row in 0..problem.rows {
            if !used.contains(&(slot, row)) {
                text.push_str(&format!("(assert (not xu_{slot}_{row}))\n"));
            }
        }
    }
    run_query(&problem.cell, &text, ROUTING_CHECK, &[], None).expect("decided").0
}

fn run(first: usize, last: usize) -> Vec<(usize, usize)> {
    (first..=last).map(|slot| (slot, ROW)).collect()
}

// ----------------------------------------------------------------------
// Spacing
// ----------------------------------------------------------------------

// Two row pieces of Y and Z end two slots apart. Their end boxes are
// 0.29 um wide at 0.51 um, 0.22 um apart, so they pass with M2.b at
// 0.22 um and fail with M2.b 5 nm larger, with either net on the left.
#[test]
fn row_pieces_at_the_least_spacing_pass_and_5_nm_closer_fail() {
    for (space, passes) in [(0.22, true), (0.225, false)] {
        let grid = grid_with_space(space);
        for (left, right) in [("Y", "Z"), ("Z", "Y")] {
            let pieces = [(left, run(2, 4)), (right, run(6, 8))];
            let answer = answer(&grid, &pieces);
            assert_eq!(matches!(answer, Answer::Sat(_)), passes, "M2.b {space} um, {left} left of {right}: {}", answer.word());
        }
    }
}

// A spacing that reaches three steps is refused by name rather than
// spaced too closely.
#[test]
fn m2b_past_the_model_fails_by_name() {
    let (mut rules, template) = kit();
    rules.rules.get_mut("M2.b").unwrap().value = 0.9;
    let error = Grid::new(&rules, &template).expect_err("a grid with M2.b at 0.9 um");
    assert!(format!("{error:#}").contains("M2.b"), "{error:#}");
    assert!(grid_with_space(0.22).metal2_conflicts.iter().all(|(slots, rows)| *slots < 3 && *rows < 3));
}

// One slot closer the boxes overlap, in either order.
#[test]
fn row_pieces_of_two_nets_one_slot_apart_fail() {
    let grid = kit_grid();
    for (left, right) in [("Y", "Z"), ("Z", "Y")] {
        let pieces = [(left, run(2, 4)), (right, run(5, 7))];
        assert_eq!(answer(&grid, &pieces), Answer::Unsat, "{left} beside {right}");
    }
}

// ----------------------------------------------------------------------
// Area
// ----------------------------------------------------------------------

// Two slots of a row give 0.545 by 0.20 um, below M2.d of 0.144 um2, and
// three give 0.80 by 0.20 um, above it.
#[test]
fn a_row_piece_needs_three_slots_for_m2d() {
    let grid = kit_grid();
    let area = |slots: usize| ((slots - 1) as i64 * grid.half_pitch + 2 * grid.metal2_end) * grid.metal2_width;
    assert!(((area(2) as f64) * 1.0e-6) < grid.metal2_area);
    assert!(((area(3) as f64) * 1.0e-6) >= grid.metal2_area);
    assert_eq!(answer(&grid, &[("Y", run(4, 5))]), Answer::Unsat, "a two-slot piece was accepted");
    assert!(matches!(answer(&grid, &[("Y", run(4, 6))]), Answer::Sat(_)), "a three-slot piece was refused");
}

// ----------------------------------------------------------------------
// Threshold cap
// ----------------------------------------------------------------------

// With every PMOS at 1.12 um and every NMOS at 0.74 um three rows lie
// between the strips, and at 12 sites the cell places at no threshold up
// to 3, and at 4. The cap with the Metal2 rows reaches that threshold.
#[test]
fn metal2_rows_raise_the_cap_past_the_band() {
    let problem = wide("tests/cases/place/wide_ltcff.cdl");
    let band = problem.band_rows();
    assert_eq!((band, problem.metal2_rows()), (3, 4));
    assert_eq!(least_threshold(&problem, band + 1), Some(band + 1), "least threshold");
    assert!(band + 1 <= problem.threshold_cap());
}

// With the NMOS back at 0.42 um the eighth row lies in the band, and the
// same netlist places within the Metal1 rows alone.
#[test]
fn the_eighth_row_holds_the_wide_pmos_cell_in_the_band() {
    let problem = wide("tests/cases/place/wide_pmos_ltcff.cdl");
    let band = problem.band_rows();
    assert_eq!(band, 4);
    assert_eq!(least_threshold(&problem, band), Some(band), "least threshold");
}

// A widened LTCFF case at 12 sites, with the solver ready
fn wide(path: &str) -> Problem {
    solver_ready();
    Problem::new(&kit_grid(), &cell(path), 12).unwrap()
}

// The least threshold up to the one given at which the cell places
fn least_threshold(problem: &Problem, last: usize) -> Option<usize> {
    (1..=last).find(|threshold| {
        let text = format!("{}{}{}", problem.placement_text(), problem.mirror_text(), problem.threshold_text(*threshold));
        matches!(run_query(&problem.cell, &text, PLACEMENT_CHECK, &[], None).expect("decided").0, Answer::Sat(_))
    })
}
