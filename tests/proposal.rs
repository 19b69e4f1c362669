// ======================================================================
// proposal.rs    crossings and two-level routing on small cases
// ======================================================================

use std::collections::BTreeSet;

use emitcells::placement::Placement;
use emitcells::problem::Problem;
use emitcells::proposal::{route_in_two_levels, PROPOSALS};
use emitcells::search::Routing;
use emitcells::solver::{run_query, Answer, Session, PLACEMENT_CHECK};

mod common;

use common::{cell, kit_grid, solver_ready};

// A case at a width, and its first placement with the model behind it
fn placed(path: &str, sites: i64) -> (Problem, Placement, emitcells::solver::Values) {
    solver_ready();
    let problem = Problem::new(&kit_grid(), &cell(path), sites).unwrap();
    let mut names = problem.placement_names();
    for net in 0..problem.nets.len() {
        if net == problem.vss || net == problem.vdd {
            continue;
        }
        for slot in 1..problem.slots - 1 {
            names.push(format!("cx_{net}_{slot}"));
        }
    }
    let text = format!("{}{}", problem.placement_text(), problem.mirror_text());
    let values = match run_query(&problem.cell, &text, PLACEMENT_CHECK, &names, None).expect("decided").0 {
        Answer::Sat(values) => values,
        other => panic!("{path} does not place at {sites} sites: {}", other.word()),
    };
    let placement = problem.placement(&values).unwrap();
    (problem, placement, values)
}

fn two_levels(problem: &Problem, routing: &Routing) -> Answer {
    let mut full = Session::start(&problem.cell).unwrap();
    let mut small = Session::start(&problem.cell).unwrap();
    route_in_two_levels(problem, routing, &mut full, &mut small, PROPOSALS).expect("decided").answer
}

// ----------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------

// The crossings read from a placement are the cx terms that the placement
// query counted, net by net and cut by cut.
#[test]
fn crossings_agree_with_the_placement_query() {
    for (path, sites) in [
        ("tests/cases/place/nand2.cdl", 6),
        ("tests/cases/place/inverter_chain.cdl", 6),
        ("tests/cases/place/two_switches.cdl", 7),
        ("tests/cases/place/shared_drain.cdl", 6),
    ] {
        let (problem, placement, values) = placed(path, sites);
        let counted: BTreeSet<(usize, usize)> = values
            .iter()
            .filter(|(name, value)| name.starts_with("cx_") && **value)
            .map(|(name, _)| {
                let parts: Vec<usize> = name[3..].split('_').map(|part| part.parse().unwrap()).collect();
                (parts[1], parts[0])
            })
            .collect();
        let read: BTreeSet<(usize, usize)> = problem.crossings(&placement).into_iter().collect();
        assert_eq!(read, counted, "{path}");
        assert!(!read.is_empty(), "{path} crosses no cut");
    }
}

// ----------------------------------------------------------------------
// Two levels
// ----------------------------------------------------------------------

#[test]
fn two_levels_route_what_one_level_routes() {
    let (problem, placement, _) = placed("tests/cases/place/nand2.cdl", 6);
    let graph = problem.graph();
    let routing = problem.routing(&graph, &problem.layers_text(), placement).unwrap();
    let Answer::Sat(values) = two_levels(&problem, &routing) else { panic!("nand2 does not route in two levels") };
    let missing = problem.unconnected(&graph, &routing.candidates, &values).unwrap();
    assert!(missing.is_empty(), "loose pieces {missing:?}");
}

// A proposal gives one row to each crossing and the full query may add
// more. Forcing one net onto two rows of its cut must still route, where
// a loop that allowed only the proposed row would refute the placement.
#[test]
fn a_net_forced_across_a_cut_twice_still_routes() {
    let (problem, placement, _) = placed("tests/cases/place/nand2.cdl", 6);
    let crossings = problem.crossings(&placement);
    let graph = problem.graph();
    let mut routing = problem.routing(&graph, &problem.layers_text(), placement).unwrap();
    let plain = run_query(&problem.cell, &routing.text, emitcells::solver::ROUTING_CHECK, &[], None).expect("decided").0;
    assert!(matches!(plain, Answer::Sat(_)));

    let mut forced = false;
    for &(slot, net) in &crossings {
        let rows: Vec<String> = (0..problem.rows).map(|row| format!("m_{slot}_{row}_{net}")).collect();
        let twice = format!("{}(assert ((_ at-least 2) {}))\n", routing.text, rows.join(" "));
        let answer = run_query(&problem.cell, &twice, emitcells::solver::ROUTING_CHECK, &[], None).expect("decided").0;
        if matches!(answer, Answer::Sat(_)) {
            routing.text = twice;
            forced = true;
            break;
        }
    }
    assert!(forced, "no crossing of nand2 routes on two Metal1 rows");
    assert!(matches!(two_levels(&problem, &routing), Answer::Sat(_)), "the forced double crossing was refuted");
}

// A placement with two n devices in one column has no routing, and the
// full query refutes it with an empty core or the small query runs out.
#[test]
fn an_impossible_routing_is_refuted_not_left_undecided() {
    let (problem, placement, _) = placed("tests/cases/place/nand2.cdl", 6);
    let graph = problem.graph();
    let mut routing = problem.routing(&graph, &problem.layers_text(), placement).unwrap();
    let (vss, vdd) = (problem.vss, problem.vdd);
    routing.text.push_str(&format!("(assert m_0_0_{vdd})\n(assert m_0_0_{vss})\n"));
    assert_eq!(two_levels(&problem, &routing), Answer::Unsat);
}
