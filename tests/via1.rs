// ======================================================================
// via1.rs    Via1 pads of two nets on neighbouring rows
// ======================================================================

use emitcells::problem::{at_most, declare, Problem};
use emitcells::solver::{run_query, Answer, ROUTING_CHECK};

mod common;

use common::{cell, kit_grid, solver_ready};

const SITES: i64 = 12;
const ROW:   usize = 3;

// The Via1 exclusion alone, with a pad of the first net at slot 6 and row
// 3 and one of the second net at the slot given on row 4
fn answer(first: &str, second: &str, slot: usize) -> Answer {
    solver_ready();
    let chain = cell("tests/cases/place/inverter_chain.cdl");
    let problem = Problem::new(&kit_grid(), &chain, SITES).unwrap();
    let net = |name: &str| problem.nets.iter().position(|net| net == name).unwrap();

    let mut text = String::new();
    for s in 0..problem.slots {
        for r in 0..problem.rows {
            let names: Vec<String> = (0..problem.nets.len()).map(|n| format!("m_{s}_{r}_{n}")).collect();
            for name in &names {
                declare(&mut text, name);
            }
            at_most(&mut text, 1, &names);
            declare(&mut text, &format!("y_{s}_{r}"));
        }
    }
    text.push_str(&problem.via1_text());
    text.push_str(&format!("(assert (and y_6_{ROW} m_6_{ROW}_{}))\n", net(first)));
    text.push_str(&format!("(assert (and y_{slot}_{} m_{slot}_{}_{}))\n", ROW + 1, ROW + 1, net(second)));
    run_query(&problem.cell, &text, ROUTING_CHECK, &[], None).expect("decided").0
}

// ----------------------------------------------------------------------
// Spacing
// ----------------------------------------------------------------------

// Pads 210 nm across on rows 365 nm apart face each other 155 nm apart,
// short of M1.b, so two nets need two slots (0.51 um less 0.29 um of
// pads leaves 0.22 um) on either side and in either order.
#[test]
fn pads_of_two_nets_keep_two_slots_apart() {
    let grid = kit_grid();
    assert_eq!((grid.row_pitch, grid.via1_pad_x, grid.via1_pad_y, grid.half_pitch), (365, 290, 210, 255));
    for (first, second) in [("Y", "Z"), ("Z", "Y")] {
        for (slot, refused) in [(6, true), (5, true), (7, true), (4, false), (8, false)] {
            let answer = answer(first, second, slot);
            assert_eq!(answer == Answer::Unsat, refused, "{first} at slot 6, {second} at slot {slot}: {}", answer.word());
        }
    }
}

#[test]
fn pads_of_one_net_one_slot_apart_pass() {
    for slot in [5, 7] {
        assert!(matches!(answer("Y", "Y", slot), Answer::Sat(_)), "one net at slots 6 and {slot}");
    }
}
