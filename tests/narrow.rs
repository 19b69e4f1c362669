// ======================================================================
// narrow.rs    landings of devices narrower than a contact
// ======================================================================

use emitcells::draw::{self, Layer, Rect};
use emitcells::grid::Grid;
use emitcells::netlist::{parse_cdl, Subckt};
use emitcells::place;
use emitcells::plan::Plan;
use emitcells::problem::Problem;
use emitcells::rules::Kind;
use emitcells::solver::{run_query, Answer, PLACEMENT_CHECK};

mod common;

use common::{cell, kit, kit_grid, solver_ready};

// Two inverters in a chain, every device of the given widths in nanometres
fn chain(p_width: i64, n_width: i64) -> Subckt {
    let text = format!(
        ".SUBCKT narrow_chain A Z VDD VSS\n\
         MP1 Y A VDD VDD sg13_lv_pmos m=1 w={p_width}n l=130n ng=1\n\
         MN1 Y A VSS VSS sg13_lv_nmos m=1 w={n_width}n l=130n ng=1\n\
         MP2 Z Y VDD VDD sg13_lv_pmos m=1 w={p_width}n l=130n ng=1\n\
         MN2 Z Y VSS VSS sg13_lv_nmos m=1 w={n_width}n l=130n ng=1\n\
         .ENDS\n"
    );
    parse_cdl(&text).expect("chain parses").remove(0)
}

fn placed(grid: &Grid, netlist: &Subckt, name: &str) -> Plan {
    solver_ready();
    let folder = common::scratch("narrow", name);
    place::place(grid, netlist, &folder).unwrap_or_else(|error| panic!("{name} does not place: {error:#}"))
}

// Drawn diffusion rectangles, each once
fn activ(layout: &draw::Layout) -> Vec<Rect> {
    let mut rects: Vec<Rect> =
        layout.shapes.iter().filter(|shape| shape.layer == Layer::Activ && shape.net.is_none()).map(|shape| shape.rect).collect();
    rects.sort();
    rects.dedup();
    rects
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

// ----------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------

// A landing is a contact with its Activ enclosure on both sides, Cnt.a
// 0.16 um and Cnt.c 0.07 um, so 0.30 um. Beside a gate at the contacted
// pitch of 0.255 um its edge is 0.255 - 0.15 - 0.065 = 0.04 um from the
// poly, short of Gat.d by 0.03 um, so a narrow device's column widens by
// 0.03 um on each side. The notch between its two landings is then
// 2 x 0.285 - 0.30 = 0.27 um, clear of Act.b.
#[test]
fn landing_and_column_widening_match_the_rules() {
    let (rules, template) = kit();
    let grid = Grid::new(&rules, &template).unwrap();
    let rule = |name: &str, kind: Kind| rules.length_nm(name, kind).unwrap();
    let landing = rule("Cnt.a", Kind::Width) + 2 * rule("Cnt.c", Kind::Enclosure);
    assert_eq!(landing, 300);
    assert_eq!(grid.landing_width(210), landing);
    assert_eq!(grid.narrow_extra, 60);

    let pitch = grid.half_pitch + grid.narrow_extra / 2;
    assert_eq!(pitch - landing / 2 - grid.gate_length / 2, rule("Gat.d", Kind::Space));
    assert!(2 * pitch - landing >= rule("Act.b", Kind::Space));
}

#[test]
fn a_contact_width_is_the_narrow_limit() {
    let grid = kit_grid();
    assert!(grid.is_narrow(295));
    assert!(!grid.is_narrow(300));
    assert_eq!((grid.landing_width(295), grid.landing_width(300), grid.landing_width(420)), (300, 300, 420));
}

// ----------------------------------------------------------------------
// Drawn landings
// ----------------------------------------------------------------------

// MN2 and MP2 of the bus holder are 0.21 um wide. Each gets a landing of
// 0.30 by 0.30 um at both its diffusion columns, against the strip's outer
// edge, 0.07 um from its own poly, and at least Act.b from every diffusion
// that it does not join.
#[test]
fn narrow_devices_are_drawn_over_landings() {
    let grid = kit_grid();
    let plan = placed(&grid, &cell("tests/cases/place/narrow_keeper.cdl"), "narrow_keeper");
    let layout = draw::build(&grid, &plan).expect("the plan draws");
    let shapes = activ(&layout);
    let positions = grid.positions(2 * plan.gates + 1, &plan.breaks, &plan.narrow_columns(&grid));

    for name in ["MN2", "MP2"] {
        let device = plan.devices.iter().find(|device| device.name == name).unwrap();
        assert_eq!(device.width, 210);
        let centre = positions[2 * device.gate + 1];
        let channel = shapes
            .iter()
            .filter(|rect| (rect.y1 < layout.height / 2) == device.n)
            .find(|rect| rect.y1 - rect.y0 == 210 && rect.x0 < centre && rect.x1 > centre)
            .unwrap_or_else(|| panic!("{name}: no 0.21 um channel"));
        let mut landings = Vec::new();
        for slot in [2 * device.gate, 2 * device.gate + 2] {
            let landing = Rect::around(positions[slot], 0, 300, 300);
            let outer = |rect: &&Rect| if device.n { rect.y0 == channel.y0 } else { rect.y1 == channel.y1 };
            let found = shapes
                .iter()
                .filter(outer)
                .find(|rect| rect.x0 == landing.x0 && rect.x1 == landing.x1 && rect.y1 - rect.y0 == 300)
                .unwrap_or_else(|| panic!("{name}: no 0.30 um landing at slot {slot} on the channel's outer edge"));
            landings.push(*found);
        }

        // Gat.d to its own poly, Act.b across the notch
        let poly = Rect::new(centre - device.length / 2, channel.y0 - 180, centre + device.length / 2, channel.y1 + 180);
        for landing in &landings {
            assert_eq!(landing.gap(poly), 70.0, "{name}: landing {landing:?} to its poly");
        }
        assert_eq!(landings[1].x0 - landings[0].x1, 270, "{name}: notch between its landings");

        // Act.b to every diffusion not joined to the landing
        for landing in &landings {
            let mut joined = vec![*landing];
            let mut grown = true;
            while grown {
                grown = false;
                for rect in &shapes {
                    if !joined.contains(rect) && joined.iter().any(|member| touches(member, rect)) {
                        joined.push(*rect);
                        grown = true;
                    }
                }
            }
            for rect in shapes.iter().filter(|rect| !joined.contains(rect)) {
                let apart = landing.gap(*rect);
                assert!(apart >= 210.0, "{name}: landing {landing:?} is {apart} nm from {rect:?}");
            }
        }
    }
}

// A 295 nm device is one grid step below a contact's width and gets
// landings on a widened column. A 300 nm device holds its contact and is
// drawn at the contacted pitch.
#[test]
fn one_grid_step_below_a_contact_takes_landings() {
    let grid = kit_grid();
    for (width, widened) in [(295, true), (300, false)] {
        let plan = placed(&grid, &chain(840, width), &format!("chain_{width}"));
        let positions = grid.positions(2 * plan.gates + 1, &plan.breaks, &plan.narrow_columns(&grid));
        let layout = draw::build(&grid, &plan).expect("the plan draws");
        let shapes = activ(&layout);
        for device in plan.devices.iter().filter(|device| device.n) {
            let step = positions[2 * device.gate + 1] - positions[2 * device.gate];
            let landings = shapes
                .iter()
                .filter(|rect| rect.y1 - rect.y0 == 300 && (rect.x0 + rect.x1) / 2 == positions[2 * device.gate])
                .count();
            if widened {
                assert_eq!((step, landings), (285, 1), "{width} nm {}", device.name);
            } else {
                assert_eq!((step, landings), (255, 0), "{width} nm {}", device.name);
            }
        }
    }
}

// ----------------------------------------------------------------------
// Width budget
// ----------------------------------------------------------------------

// Both gate columns of a two-column chain of narrow inverters widen. With
// the widening of each column set just within half the cell's spare width
// they fit, and one step of 10 nm more, which keeps the gate centred on
// the 5 nm grid, refuses the placement.
#[test]
fn narrow_columns_fit_the_spare_width_only() {
    solver_ready();
    let grid = kit_grid();
    let narrow = chain(210, 210);
    let sites = (1..40)
        .find(|sites| grid.gate_slots(*sites) == 2 && grid.spare_width(*sites) >= 20)
        .expect("a two-column width with spare");
    let spare = grid.spare_width(sites);
    for (extra, fits) in [(spare / 2 / 10 * 10, true), (spare / 2 / 10 * 10 + 10, false)] {
        let mut widened = grid.clone();
        widened.narrow_extra = extra;
        let problem = Problem::new(&widened, &narrow, sites).unwrap();
        let answer = run_query(&problem.cell, &problem.placement_text(), PLACEMENT_CHECK, &[], None).expect("decided").0;
        assert_eq!(matches!(answer, Answer::Sat(_)), fits, "widening {extra} nm of {spare} nm spare");
    }
}
