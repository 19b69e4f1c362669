// ======================================================================
// fingers.rs    multi-finger devices and widths that fit neither way
// ======================================================================

use std::path::PathBuf;

use emitcells::check;
use emitcells::draw::{self, Layer};
use emitcells::grid::Grid;
use emitcells::netlist::{parse_cdl, Subckt};
use emitcells::place;
use emitcells::plan::{PlacedDevice, Plan};
use emitcells::problem::{finger_columns, Problem};
use emitcells::rules::Kind;

mod common;

use common::{cell, kit, kit_grid, solver_ready};

fn scratch(name: &str) -> PathBuf {
    common::scratch("fingers", name)
}

// An inverter of the given widths in nanometres and finger counts
fn inverter(p_width: i64, p_fingers: u32, n_width: i64, n_fingers: u32) -> Subckt {
    let text = format!(
        ".SUBCKT sized A Y VDD VSS\n\
         MP1 Y A VDD VDD sg13_lv_pmos m=1 w={p_width}n l=130n ng={p_fingers}\n\
         MN1 Y A VSS VSS sg13_lv_nmos m=1 w={n_width}n l=130n ng={n_fingers}\n\
         .ENDS\n"
    );
    parse_cdl(&text).expect("sized inverter parses").remove(0)
}

fn of_device<'a>(plan: &'a Plan, name: &str) -> Vec<&'a PlacedDevice> {
    plan.devices.iter().filter(|device| device.netlist_name == name).collect()
}

fn error_of(grid: &Grid, cell: &Subckt) -> String {
    match Problem::new(grid, cell, 8) {
        Ok(_) => panic!("{} was accepted", cell.name),
        Err(error) => format!("{error:#}"),
    }
}

// ----------------------------------------------------------------------
// Placed fingers
// ----------------------------------------------------------------------

// Each finger is a gate column of its own, on the CDL device's nets, and
// the placed widths of the device add up to its CDL width.
fn placed_fingers(case: &str, fingers: usize, finger_width: i64) {
    solver_ready();
    let grid = kit_grid();
    let inverter = cell(&format!("tests/cases/place/{case}.cdl"));
    let folder = scratch(case);
    let plan = place::place(&grid, &inverter, &folder).unwrap_or_else(|error| panic!("{case} does not place: {error:#}"));

    let pmos = of_device(&plan, "MP1");
    let names: Vec<&str> = pmos.iter().map(|device| device.name.as_str()).collect();
    let expected: Vec<String> = (1..=fingers).map(|number| format!("MP1.{number}")).collect();
    assert_eq!(names, expected);
    assert!(pmos.iter().all(|device| device.width == finger_width && !device.n && device.net == "A"), "{pmos:?}");
    assert_eq!(pmos.iter().map(|device| device.width).sum::<i64>(), 1260);
    let mut columns: Vec<usize> = pmos.iter().map(|device| device.gate).collect();
    columns.sort();
    columns.dedup();
    assert_eq!(columns.len(), fingers, "two fingers share a gate column: {pmos:?}");

    let nmos = of_device(&plan, "MN1");
    assert_eq!(nmos.len(), 1);
    assert_eq!((nmos[0].name.as_str(), nmos[0].width), ("MN1", 420));

    // One PMOS diffusion per finger, each of the finger's width
    let layout = draw::build(&grid, &plan).expect("the plan draws");
    let drawn = layout
        .shapes
        .iter()
        .filter(|shape| shape.layer == Layer::Activ && shape.net.is_none())
        .filter(|shape| shape.rect.y1 == grid.p_top && shape.rect.y1 - shape.rect.y0 == finger_width)
        .count();
    assert_eq!(drawn, fingers);
}

#[test]
fn two_fingers_are_two_columns_of_half_the_width() {
    placed_fingers("inverter_two_fingers", 2, 630);
}

#[test]
fn three_fingers_are_three_columns_of_a_third() {
    placed_fingers("inverter_three_fingers", 3, 420);
}

// ----------------------------------------------------------------------
// Widths that fit neither way
// ----------------------------------------------------------------------

#[test]
fn fingers_too_wide_for_the_strip_fail_with_the_device_name() {
    let grid = kit_grid();
    let wide = cell("tests/cases/place/fingers_too_wide.cdl");
    let message = error_of(&grid, &wide);
    for part in ["fingers_too_wide", "MP1", "2600 nm", "2 fingers of 1300 nm", "p strip"] {
        assert!(message.contains(part), "{part} is missing from: {message}");
    }

    // The search stops at its first width and writes nothing.
    let folder = scratch("fingers_too_wide");
    let error = place::place(&grid, &wide, &folder).expect_err("a device wider than its strip was placed");
    assert!(format!("{error:#}").contains("MP1"), "{error:#}");
    assert!(!folder.join("fingers_too_wide.toml").exists());
    assert!(!folder.join("fingers_too_wide.unroutable").exists());
}

#[test]
fn width_below_act_a_fails_with_the_device_name() {
    let (rules, _) = kit();
    let grid = kit_grid();
    let least = rules.length_nm("Act.a", Kind::Width).unwrap();
    assert_eq!((grid.activ_width, least), (150, 150));
    let message = error_of(&grid, &cell("tests/cases/place/below_least_width.cdl"));
    for part in ["below_least_width", "MN1", "140 nm", "Act.a", "150 nm"] {
        assert!(message.contains(part), "{part} is missing from: {message}");
    }
}

// The strip limits are taken with the n strip at its lowest. The PMOS
// strip holds 1.24 um between NW.c and pSD.i.
#[test]
fn widths_just_past_each_limit_fail() {
    let grid = kit_grid();
    let step = grid.resolution;
    let (p_most, n_most) = (grid.strip_width(false), grid.strip_width(true));
    assert_eq!(p_most, 1240);
    let accepted = |cell: Subckt| finger_columns(&grid, &cell).unwrap_or_else(|error| panic!("{error:#}"));
    let refused = |cell: Subckt| format!("{:#}", finger_columns(&grid, &cell).expect_err("accepted past a limit"));

    // Strips, as one finger and as two
    accepted(inverter(p_most, 1, 420, 1));
    accepted(inverter(840, 1, n_most, 1));
    accepted(inverter(2 * p_most, 2, 2 * n_most, 2));
    let message = refused(inverter(p_most + step, 1, 420, 1));
    assert!(message.contains("MP1") && message.contains(&format!("{} nm", p_most + step)), "{message}");
    let message = refused(inverter(840, 1, n_most + step, 1));
    assert!(message.contains("MN1") && message.contains("n strip"), "{message}");
    let message = refused(inverter(840, 1, 2 * (n_most + step), 2));
    assert!(message.contains("MN1") && message.contains("2 fingers"), "{message}");

    // Act.a, as one finger and as two
    let least = grid.activ_width;
    accepted(inverter(least, 1, 420, 1));
    accepted(inverter(840, 1, 2 * least, 2));
    let message = refused(inverter(least - step, 1, 420, 1));
    assert!(message.contains("MP1") && message.contains("Act.a"), "{message}");
    let message = refused(inverter(840, 1, 2 * (least - step), 2));
    assert!(message.contains("MN1") && message.contains("2 fingers") && message.contains("Act.a"), "{message}");
}

#[test]
fn a_width_that_splits_off_the_grid_fails() {
    let grid = kit_grid();
    let message = format!("{:#}", finger_columns(&grid, &inverter(1255, 2, 420, 1)).expect_err("627.5 nm fingers"));
    assert!(message.contains("MP1") && message.contains("1255 nm") && message.contains("5 nm grid"), "{message}");
    let fingers = finger_columns(&grid, &inverter(1260, 3, 420, 1)).unwrap();
    let widths: Vec<(&str, &str, i64)> =
        fingers.iter().map(|finger| (finger.name.as_str(), finger.netlist_name.as_str(), finger.width)).collect();
    assert_eq!(widths, [("MP1.1", "MP1", 420), ("MP1.2", "MP1", 420), ("MP1.3", "MP1", 420), ("MN1", "MN1", 420)]);
}

#[test]
fn a_rules_table_without_act_a_gives_no_grid() {
    let (mut rules, template) = kit();
    rules.rules.remove("Act.a");
    let error = Grid::new(&rules, &template).expect_err("a grid without Act.a");
    assert!(format!("{error:#}").contains("Act.a"), "{error:#}");
}

// ----------------------------------------------------------------------
// Counts
// ----------------------------------------------------------------------

// The cell table counts devices, so a device written with ng=2 counts once
// and its clock count does not move, while m=2 counts as two copies. The
// placer still draws one column for each finger.
#[test]
fn check_counts_a_fingered_device_once() {
    let grid = kit_grid();
    let fingered = parse_cdl(
        ".SUBCKT clocked CLK Y VDD VSS\n\
         MP1 Y CLK VDD VDD sg13_lv_pmos m=1 w=1.26u l=130n ng=2\n\
         MN1 Y CLK VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1\n\
         .ENDS\n",
    )
    .unwrap()
    .remove(0);
    let copied = parse_cdl(
        ".SUBCKT clocked CLK Y VDD VSS\n\
         MP1 Y CLK VDD VDD sg13_lv_pmos m=2 w=630n l=130n ng=1\n\
         MN1 Y CLK VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1\n\
         .ENDS\n",
    )
    .unwrap()
    .remove(0);
    let counts = check::counts(&fingered);
    assert_eq!((counts.devices, counts.clock_devices), (2, 2));
    let counts = check::counts(&copied);
    assert_eq!((counts.devices, counts.clock_devices), (3, 3));

    let problem = Problem::new(&grid, &fingered, 8).unwrap();
    assert_eq!(problem.devices.len(), 3, "one column for each finger");
    assert_eq!(fingered.devices.len(), 2, "placing split the CDL device");
}
