// ======================================================================
// grid.rs    Metal1 rows, n strip and widened breaks
// ======================================================================


use emitcells::draw::{self, Layer};
use emitcells::grid::{metal1_rows, Grid};
use emitcells::place;
use emitcells::rules::{Kind, RuleTable};
use emitcells::template::Template;

mod common;

use common::{kit, kit_grid};

fn length(rules: &RuleTable, name: &str, kind: Kind) -> i64 {
    rules.length_nm(name, kind).unwrap()
}

// ----------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------

#[test]
fn rows_clear_rails_by_m1e_and_pads_by_m1b() {
    let (rules, template) = kit();
    let grid = Grid::new(&rules, &template).unwrap();
    let rail = rules.conditional_space_nm("M1.e").unwrap().space_nm;
    let space = length(&rules, "M1.b", Kind::Space);
    let wire = length(&rules, "M1.a", Kind::Width);
    let pad = grid.via1_pad_y;
    assert_eq!((rail, space, wire, pad, grid.via1_pad_x), (220, 180, 160, 210, 290));
    assert_eq!(grid.row_pitch, 365);

    let (first, last) = (grid.rows[0], *grid.rows.last().unwrap());
    assert!(first - wire / 2 - template.vss_rail.y1 >= rail, "a wire on the lowest row is within M1.e of VSS");
    assert!(first - pad / 2 - template.vss_rail.y1 >= space, "a pad on the lowest row is within M1.b of VSS");
    assert!(template.vdd_rail.y0 - last - wire / 2 >= rail, "a wire on the highest row is within M1.e of VDD");
    assert!(template.vdd_rail.y0 - last - pad / 2 >= space, "a pad on the highest row is within M1.b of VDD");
    for pair in grid.rows.windows(2) {
        assert!(pair[1] - pair[0] - pad / 2 - wire / 2 >= space, "a Via1 pad is within M1.b of the next row");
    }
    assert_eq!(grid.rows.len(), 8);
    assert_eq!((first, last), (520, 3075));
}

// Eight rows fit for first rows from 520 to 705 nm. The highest row then
// sits at the VDD limit, and a first row 5 nm higher leaves seven.
#[test]
fn eight_rows_up_to_the_highest_first_row() {
    let grid = kit_grid();
    assert_eq!(grid.row_limit, 3260);
    assert_eq!(grid.rows_from(520).len(), 8);
    let highest = grid.rows_from(705);
    assert_eq!(highest.len(), 8);
    assert_eq!(*highest.last().unwrap(), grid.row_limit);
    assert_eq!(grid.rows_from(710).len(), 7);
}

// With the n strip's contact out of the way, the rail alone sets the first
// row: by M1.b and the Via1 pad, or by M1.e and the wire where the pad is
// small. A rail 5 nm higher or a rule 5 nm wider moves the row 5 nm.
#[test]
fn rails_set_the_first_row_by_each_rule() {
    let (_, template) = kit();
    let rows = |template: &Template, pad: i64, rail: i64| metal1_rows(template, 160, 180, pad, (rail, 300), 5).unwrap();
    assert_eq!(rows(&template, 290, 220)[0], 220 + 180 + 145);
    assert_eq!(rows(&template, 100, 220)[0], 220 + 220 + 80);
    assert_eq!(rows(&template, 100, 225)[0], 220 + 225 + 80);
    let mut higher = template.clone();
    higher.vss_rail.y1 += 5;
    assert_eq!(rows(&higher, 290, 220)[0], 220 + 5 + 180 + 145);
    assert_eq!(rows(&higher, 100, 220)[0], 220 + 5 + 220 + 80);
}

#[test]
fn rules_without_m1e_fail_by_name() {
    let (mut rules, template) = kit();
    rules.rules.remove("M1.e");
    let error = Grid::new(&rules, &template).expect_err("a grid without M1.e");
    assert!(format!("{error:#}").contains("M1.e"), "{error:#}");
}

// ----------------------------------------------------------------------
// N strip
// ----------------------------------------------------------------------

#[test]
fn narrowest_nmos_holds_a_contact_row_for_any_row_set() {
    let (rules, template) = kit();
    let grid = Grid::new(&rules, &template).unwrap();
    let lowest = grid.n_bottom + grid.diffusion_reach;
    let devices = [("MN1", 420), ("MN9", 740)];
    for first in [lowest - 85, lowest, lowest + 70] {
        let mut rows = grid.clone();
        rows.rows = (0..7).map(|k| first + k * grid.row_pitch).collect();
        let placed = rows.for_cell(&devices, &[]).unwrap_or_else(|error| panic!("first row {first}: {error:#}"));
        assert!(placed.n_bottom >= grid.n_bottom, "first row {first}: the strip fell below its lowest position");
        assert!(!placed.contact_rows(true, 420).is_empty(), "first row {first}: MN1 holds no contact row");
        assert!(placed.fits(true, 740), "first row {first}: MN9 no longer fits");
    }
}

// A device narrower than a contact holds one on its landing, so the n
// strip rises until a row sits a landing's half width above its bottom.
#[test]
fn a_narrow_device_holds_a_contact_on_its_landing() {
    let grid = kit_grid();
    let placed = grid.for_cell(&[("MN1", 420), ("MN7", 250)], &[]).expect("a 250 nm device on its landing");
    let rows = placed.contact_rows(true, 250);
    assert_eq!(rows.len(), 1, "{rows:?}");
    assert_eq!(placed.rows[rows[0]] - placed.diffusion_reach, placed.n_bottom);
}

// The p strip falls from its top only as far as its narrowest device
// needs, and not at all where a row already holds a contact.
#[test]
fn the_p_strip_falls_to_a_row_for_a_narrow_device() {
    let grid = kit_grid();
    let wide = grid.for_cell(&[], &[("MP1", 840)]).unwrap();
    assert_eq!(wide.p_top, grid.p_top);
    let narrow = grid.for_cell(&[], &[("MP1", 840), ("MP7", 210)]).unwrap();
    let rows = narrow.contact_rows(false, 210);
    assert_eq!(rows.len(), 1, "{rows:?}");
    assert_eq!(narrow.rows[rows[0]] + narrow.diffusion_reach, narrow.p_top);
    assert!(narrow.p_top <= grid.p_top && grid.p_top - narrow.p_top < grid.row_pitch);
}

// A 420 nm PMOS device at the top of its strip holds a contact only on a
// highest row at or below 3150 nm. With the first row at 520 nm the strip
// falls to the row at 3075 nm. With the first row at 705 nm the strip
// must fall below 3165 nm, where a 1120 nm device beside it no longer
// fits, so the row set is refused with the narrow device's name.
#[test]
fn a_narrow_pmos_device_holds_a_contact_where_the_rows_allow() {
    let grid = kit_grid();
    let devices = [("P3", 420), ("P1", 1120)];

    let mut low = grid.clone();
    low.rows = grid.rows_from(520);
    let placed = low.for_cell(&[], &devices).expect("rows from 520 nm");
    assert!(!placed.contact_rows(false, 420).is_empty(), "P3 holds no contact");
    assert!(placed.fits(false, 1120), "P1 no longer fits");

    let mut high = grid.clone();
    high.rows = grid.rows_from(705);
    let error = high.for_cell(&[], &devices).expect_err("rows from 705 nm");
    assert!(format!("{error:#}").contains("P3"), "{error:#}");
}

// The chosen row set keeps eight rows for the ULPFF's narrowest devices,
// with both strips holding their contacts.
#[test]
fn both_strips_hold_contacts_on_the_chosen_rows() {
    let grid = kit_grid();
    let placed = grid
        .for_devices(&[("N1", 420), ("N7", 740)], &[("P3", 420), ("P1.1", 630), ("P7", 1120)])
        .expect("a row set for the ULPFF's widths");
    assert_eq!(placed.rows.len(), 8);
    assert!(placed.rows[0] <= 595, "first row {}", placed.rows[0]);
    assert!(!placed.contact_rows(true, 420).is_empty());
    assert!(!placed.contact_rows(false, 420).is_empty());
    assert!(placed.n_bottom >= grid.n_bottom && placed.p_top <= grid.p_top);
}

// Both row sets from 520 and from 630 nm hold eight rows for the LTCFF's
// widths, and the one from 630 nm leaves three rows clear of both strips
// against two, so it is taken. With a 420 nm PMOS device only the lower
// set holds its contact, and the lower is taken instead.
#[test]
fn the_row_set_with_more_free_rows_is_taken() {
    let grid = kit_grid();
    let ltcff = grid.for_devices(&[("N1", 420)], &[("P1", 840)]).unwrap();
    assert_eq!(ltcff.rows[0], 630);
    let narrow = grid.for_devices(&[("N1", 420)], &[("P1", 840), ("P3", 420)]).unwrap();
    assert!(narrow.rows[0] <= 595, "first row {}", narrow.rows[0]);
    assert_eq!((ltcff.rows.len(), narrow.rows.len()), (8, 8));
}

#[test]
fn rows_out_of_a_strip_fail_by_name() {
    let grid = kit_grid();
    let mut high = grid.clone();
    high.rows = vec![grid.n_top_limit + 400, grid.n_top_limit + 805];
    let error = high.for_cell(&[("MN2", 420)], &[]).expect_err("rows above the n strip's reach");
    assert!(format!("{error:#}").contains("MN2"), "{error:#}");

    let mut low = grid.clone();
    low.rows = vec![grid.p_bottom_limit - 805, grid.p_bottom_limit - 400];
    let error = low.for_cell(&[], &[("MP3", 840)]).expect_err("rows below the p strip's reach");
    assert!(format!("{error:#}").contains("MP3"), "{error:#}");
}

// ----------------------------------------------------------------------
// Breaks
// ----------------------------------------------------------------------

// Cnt.f 5 nm below the kit's value leaves a one-gate break at 200 nm,
// 10 nm short of Act.b, so the break column widens by 10 nm and every
// contact keeps the lowered spacing to its gate.
#[test]
fn lowered_contact_to_gate_widens_breaks() {
    let (mut rules, template) = kit();
    rules.rules.get_mut("Cnt.f").unwrap().value -= 0.005;
    let grid = Grid::new(&rules, &template).expect("a grid with Cnt.f lowered");
    let contact_to_gate = grid.half_pitch - grid.contact / 2 - grid.gate_length / 2;
    assert_eq!(contact_to_gate, 105);
    assert_eq!(grid.break_extra, 10);
    let positions = grid.positions(7, &[1], &[]);
    assert_eq!(positions[4] - positions[2] - 2 * grid.diffusion_reach, 210);
    assert_eq!(positions[2] - positions[0], 2 * grid.half_pitch);

    let cell = common::cell("tests/cases/place/two_switches.cdl");
    let folder = common::scratch("grid", "breaks");
    let plan = place::place(&grid, &cell, &folder).expect("two_switches places");
    assert!(!plan.breaks.is_empty(), "no break was widened");
    let layout = draw::build(&grid, &plan).unwrap();

    // Least spacing from a contacted diffusion node to a gate beside it,
    // from the plan's columns
    let positions = grid.positions(2 * plan.gates + 1, &plan.breaks, &plan.narrow_columns(&grid));
    let mut least = i64::MAX;
    for node in plan.nodes.iter().filter(|node| !node.contact_rows.is_empty()) {
        for device in plan.devices.iter().filter(|device| device.n == node.n) {
            if device.gate == node.index || device.gate + 1 == node.index {
                let gap = (positions[2 * device.gate + 1] - positions[2 * node.index]).abs();
                least = least.min(gap - grid.contact / 2 - grid.gate_length / 2);
            }
        }
    }
    assert_eq!(least, 105, "contact to gate spacing in the plan");
    let activ: Vec<_> = layout.shapes.iter().filter(|shape| shape.layer == Layer::Activ && shape.net.is_none()).collect();
    for a in &activ {
        for b in &activ {
            let same_strip = a.rect.y0 < b.rect.y1 && b.rect.y0 < a.rect.y1;
            if same_strip && a.rect.x1 < b.rect.x0 {
                assert!(b.rect.x0 - a.rect.x1 >= 210, "two diffusions {} nm apart", b.rect.x0 - a.rect.x1);
            }
        }
    }
}
