// ======================================================================
// placement.rs    crossing counts and the threshold ladder
// ======================================================================


use emitcells::grid::Grid;
use emitcells::problem::Problem;
use emitcells::solver::{run_query, Answer, PLACEMENT_CHECK};

mod common;

use common::{cell, kit_grid};

fn sites_for(grid: &Grid, gates: usize) -> i64 {
    (1..40).find(|sites| grid.gate_slots(*sites) == gates).expect("a width with that many gate columns")
}

fn answer(problem: &Problem, extra: &str) -> Answer {
    let text = format!("{}{}{extra}", problem.placement_text(), problem.mirror_text());
    run_query(&problem.cell, &text, PLACEMENT_CHECK, &[], None).expect("decided").0
}

// ----------------------------------------------------------------------
// Threshold
// ----------------------------------------------------------------------

// With two gate columns the inverters must share a VSS and a VDD
// diffusion, so the first sits flipped with Y on its outer node. Y then
// crosses gate column 0 beside the contact of port A, a count of 2 there.
// Three columns leave an empty column between the inverters, and no cut
// holds more than one net.
#[test]
fn boundary_count_refuses_one_below_least() {
    let grid = kit_grid();
    let chain = cell("tests/cases/place/inverter_chain.cdl");
    let two = Problem::new(&grid, &chain, sites_for(&grid, 2)).unwrap();
    assert_eq!(answer(&two, &two.threshold_text(1)), Answer::Unsat, "placed at a count of 1 on two columns");
    assert!(matches!(answer(&two, &two.threshold_text(2)), Answer::Sat(_)), "refused at a count of 2 on two columns");
    let three = Problem::new(&grid, &chain, sites_for(&grid, 3)).unwrap();
    assert!(matches!(answer(&three, &three.threshold_text(1)), Answer::Sat(_)), "refused at a count of 1 on three columns");
    assert_eq!(answer(&three, &three.threshold_text(0)), Answer::Unsat, "placed at a count of 0 with port A on a gate");
}

// X is the drain of MN1 and MN2 and the gate of MP1 and MP2, which stand on
// gate columns 0 and 1. Where MN1 and MN2 share X at node 1, X does not
// cross the cut through that node, in either order of the two. Where they
// share VSS there instead, X crosses it.
#[test]
fn shared_diffusion_is_not_counted() {
    let grid = kit_grid();
    let shared = cell("tests/cases/place/shared_drain.cdl");
    let problem = Problem::new(&grid, &shared, sites_for(&grid, 3)).unwrap();
    let x = problem.nets.iter().position(|net| net == "X").unwrap();
    let device = |name: &str| problem.devices.iter().position(|device| device.name == name).unwrap();
    let (n1, n2, p1, p2) = (device("MN1"), device("MN2"), device("MP1"), device("MP2"));
    let fixed = |left: usize, right: usize, left_flipped: bool, right_flipped: bool| -> String {
        let orientation = |d: usize, flipped: bool| if flipped { format!("o_{d}") } else { format!("(not o_{d})") };
        format!(
            "(assert (and p_{left}_0 p_{right}_1 p_{p1}_0 p_{p2}_1 {} {}))\n",
            orientation(left, left_flipped),
            orientation(right, right_flipped)
        )
    };

    // The drain sits right of the gate unless flipped.
    for (left, right) in [(n1, n2), (n2, n1)] {
        let joined = fixed(left, right, false, true);
        assert!(matches!(answer(&problem, &joined), Answer::Sat(_)), "the shared placement is refused");
        assert_eq!(answer(&problem, &format!("{joined}(assert cx_{x}_2)\n")), Answer::Unsat, "X counted across its shared diffusion");
    }
    let apart = fixed(n1, n2, true, false);
    assert_eq!(answer(&problem, &format!("{apart}(assert (not cx_{x}_2))\n")), Answer::Unsat, "X not counted where VSS is shared");
}

// The search's record of a cell that never routes shows no threshold
// above the cap, in tests/place.rs.
#[test]
fn threshold_is_capped_by_band_rows() {
    let grid = kit_grid();
    let ltcff = cell("cells/ltcff_neg_1.cdl");
    let problem = Problem::new(&grid, &ltcff, 13).unwrap();

    // The n strip of 420 nm devices ends at 900 nm and the p strip of
    // 840 nm devices starts at 2460 nm, which leaves the rows at 995,
    // 1360, 1725, 2090 and 2455 nm between them.
    assert_eq!((problem.grid.n_top(420), problem.grid.p_bottom(840)), (900, 2460));
    assert_eq!(problem.grid.rows[1..6], [995, 1360, 1725, 2090, 2455]);
    assert_eq!(problem.band_rows(), 5);
}

