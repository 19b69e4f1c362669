// ======================================================================
// characterise.rs    measures, worst states, searches and failures
// ======================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use emitcells::characterise::{
    bisect, boundary, edge_of, five_of, from_run_folder, held_states, over_loads, pin_capacitance, read_configuration, reads_output, slowest,
    subckt_ports, Bisection, Boundary, Capture, MOST_STEPS, STEPS,
};
use emitcells::liberty::{
    self, CellFigures, ClockPower, ClockToQ, Constraint, DataPower, Edge, LibraryFigures, PinCapacitance, Table,
};
use emitcells::ngspice::{read_log, Deck, Measure, Runner, Tally, Values};
use emitcells::verilog;

mod common;

fn case(name: &str) -> PathBuf {
    Path::new("tests/cases/characterise").join(name)
}

fn measure(name: &str, may_fail: bool) -> Measure {
    Measure { name: name.to_string(), lines: vec![format!("meas tran {name} ...")], may_fail }
}

fn measures() -> Vec<Measure> {
    vec![measure("t50_6", false), measure("e_3", false), measure("qworst", false)]
}

fn log(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

// ----------------------------------------------------------------------
// Log
// ----------------------------------------------------------------------

#[test]
fn a_complete_log_gives_every_measure() {
    let values = read_log("delay_s0_l0", &measures(), &log("complete.log")).unwrap();
    assert_eq!(values.get("t50_6").unwrap(), 6.842633e-08);
    assert_eq!(values.get("e_3").unwrap(), -2.94522e-15);
    assert_eq!(values.get("qworst").unwrap(), 1.178074);
}

#[test]
fn a_missing_measure_fails_with_the_deck_name() {
    let error = read_log("delay_s0_l0", &measures(), &log("missing.log")).unwrap_err().to_string();
    assert!(error.contains("deck delay_s0_l0") && error.contains("no measure e_3"), "{error}");
}

#[test]
fn a_failed_measure_fails_with_the_deck_name() {
    let error = read_log("setup_rise_d0_c0_3", &measures(), &log("failed.log")).unwrap_err().to_string();
    assert!(error.contains("deck setup_rise_d0_c0_3") && error.contains("qworst failed"), "{error}");
}

// A search's measure that may fail leaves no value, and its ngspice
// error line is then no fault of the deck.
#[test]
fn a_measure_that_may_fail_leaves_no_value() {
    let list = vec![measure("t50_6", false), measure("e_3", false), measure("qworst", true)];
    let values = read_log("hold_fall_d0_c0_2", &list, &log("failed.log")).unwrap();
    assert_eq!(values.found("qworst"), None);
    assert!(values.get("qworst").unwrap_err().to_string().contains("deck hold_fall_d0_c0_2"));
}

#[test]
fn a_garbled_log_fails_with_the_deck_name() {
    let error = read_log("delay_s2_l4", &measures(), &log("garbled.log")).unwrap_err().to_string();
    assert!(error.contains("deck delay_s2_l4") && error.contains("not a number"), "{error}");
    let error = read_log("delay_s2_l4", &measures(), &log("truncated.log")).unwrap_err().to_string();
    assert!(error.contains("deck delay_s2_l4") && error.contains("ends before"), "{error}");
    let error = read_log("delay_s2_l4", &measures(), &log("aborted.log")).unwrap_err().to_string();
    assert!(error.contains("deck delay_s2_l4") && error.contains("Timestep too small"), "{error}");
}

#[test]
fn a_measure_printed_twice_or_not_finite_fails() {
    let twice = log("complete.log").replace("emitcells: deck done", "e_3 = 1e-15\nemitcells: deck done");
    assert!(read_log("d", &measures(), &twice).unwrap_err().to_string().contains("2 times"));
    let infinite = log("complete.log").replace("6.842633e-08", "inf");
    assert!(read_log("d", &measures(), &infinite).is_err());
}

// ----------------------------------------------------------------------
// Worst side state
// ----------------------------------------------------------------------

#[test]
fn the_slower_way_in_is_taken_in_either_order() {
    let fast = Capture { delay: 200e-12, slew: 30e-12, energy: 5e-15 };
    let slow = Capture { delay: 201e-12, slew: 29e-12, energy: 6e-15 };
    assert_eq!(slowest(fast, slow), slow);
    assert_eq!(slowest(slow, fast), slow);
}

// Each range holds its least and greatest edge in either order, and the
// mean takes only the held edges of its direction.
#[test]
fn pin_capacitance_is_the_held_mean_within_the_span_of_every_edge() {
    let femto = 1e-15;
    for edges in [
        vec![(true, true, 4.0 * femto), (true, true, 6.0 * femto), (true, false, 7.0 * femto), (false, true, 5.0 * femto), (false, false, 3.0 * femto)],
        vec![(false, false, 3.0 * femto), (false, true, 5.0 * femto), (true, false, 7.0 * femto), (true, true, 6.0 * femto), (true, true, 4.0 * femto)],
    ] {
        let found = pin_capacitance(&edges).unwrap();
        assert!((found.rise - 5.0 * femto).abs() < 1e-21 && (found.fall - 5.0 * femto).abs() < 1e-21, "{found:?}");
        assert_eq!(found.rise_range, (4.0 * femto, 7.0 * femto));
        assert_eq!(found.fall_range, (3.0 * femto, 5.0 * femto));
    }
    assert!(pin_capacitance(&[(true, true, 1.0)]).is_err(), "no falling edge");
    assert!(pin_capacitance(&[(true, true, f64::NAN), (false, true, 1.0)]).is_err());
}

// ----------------------------------------------------------------------
// Searches
// ----------------------------------------------------------------------

#[test]
fn a_bisection_ends_on_the_passing_side_after_its_count() {
    let limit = 0.3;
    let found = bisect(0.0, 1.0, STEPS, |at| Ok(at >= limit)).unwrap();
    assert_eq!(found.tried.len(), STEPS);
    assert!(found.high >= limit && found.low < limit, "{found:?}");
    assert!(found.high - found.low <= 1.0 / 256.0 + 1e-12);
    // Just past the limit passes, just short of it fails.
    let exact = bisect(0.0, 1.0, STEPS, |at| Ok(at >= 0.5)).unwrap();
    assert_eq!(exact.high, 0.5);
    assert!(bisect(1.0, 1.0, STEPS, |_| Ok(true)).is_err());
}

#[test]
fn a_boundary_checks_its_value_and_thirty_percent_short() {
    let sharp = boundary(0.0, 1.0, vec![], |at| Ok(at >= 0.6)).unwrap();
    assert!(!sharp.short_ok, "{sharp:?}");
    assert!((sharp.short - 0.7 * sharp.value).abs() < 1e-12);

    // A cell that still captures 30% short is reported, not padded.
    let mut calls = 0;
    let soft = boundary(0.0, 1.0, vec![], |at| {
        calls += 1;
        Ok(at >= 0.6 || (0.3..0.5).contains(&at))
    })
    .unwrap();
    assert!(soft.value >= 0.6 && soft.short_ok, "{soft:?}");
    assert_eq!(calls, STEPS + 1);

    // A negative value moves further down by 30% of its size.
    let negative = boundary(-1.0, 0.0, vec![], |at| Ok(at >= -0.5)).unwrap();
    assert!((negative.short - 1.3 * negative.value).abs() < 1e-12);
}

// Halving goes on past the fixed count only while the failing end lies
// below the allowance of the passing end, and never past the most. Over
// 1 ns the ends lie 3.9 ps apart after eight steps, where a boundary of
// 20 ps is allowed 2 ps, so a ninth step is taken and no tenth.
#[test]
fn a_search_halves_on_until_its_answer_stands() {
    let found = boundary(0.0, 1e-9, vec![], |at| Ok(at >= 20e-12)).unwrap();
    assert_eq!(found.bisection.tried.len(), STEPS + 1, "{found:?}");
    assert!(found.value - found.bisection.low <= 2e-12 && found.value >= 20e-12, "{found:?}");

    // 200 ps allows 9.5 ps, so eight steps do.
    let found = boundary(0.0, 1e-9, vec![], |at| Ok(at >= 200e-12)).unwrap();
    assert_eq!(found.bisection.tried.len(), STEPS, "{found:?}");

    // A boundary at the failing end never stands, so the most is taken.
    let found = boundary(0.0, 1.0, vec![], |at| Ok(at > 0.0)).unwrap();
    assert_eq!(found.bisection.tried.len(), MOST_STEPS, "{found:?}");
}

#[test]
fn a_search_whose_upper_end_fails_stops() {
    let error = boundary(0.0, 1.0, vec![], |_| Ok(false)).unwrap_err().to_string();
    assert!(error.contains("does not capture"), "{error}");
}

fn found(value: f64) -> Boundary {
    Boundary { value, bisection: Bisection { low: value - 0.01, high: value, tried: Vec::new() }, reference: Vec::new(), short: 0.7 * value, short_ok: false }
}

// Two loads whose needs differ, in both orders. The second load is run at
// the first's answer and searched from there only where it fails.
#[test]
fn the_larger_margin_over_loads_is_taken_in_either_order() {
    for (needs, taken, searches) in [([0.3, 0.5], (1, 0.5), vec![(0, None), (1, Some(0.3))]), ([0.5, 0.3], (0, 0.5), vec![(0, None)])] {
        let mut searched = Vec::new();
        let (load, answer) = over_loads(
            &[0usize, 1],
            |load, from| {
                searched.push((load, from));
                Ok(found(needs[load]))
            },
            |load, value| Ok(value >= needs[load]),
        )
        .unwrap();
        assert_eq!((load, answer.value), taken);
        assert_eq!(searched, searches);
    }

    // Equal needs take the first load's search alone.
    let (load, _) = over_loads(&[0usize, 1], |_, _| Ok(found(0.4)), |_, value| Ok(value >= 0.4)).unwrap();
    assert_eq!(load, 0);
    assert!(over_loads(&[] as &[usize], |_, _| Ok(found(0.4)), |_, _| Ok(true)).is_err());
    assert!(over_loads(&[0usize, 1], |_, _| Ok(found(0.4)), |_, _| anyhow::bail!("deck failed")).is_err());
}

// ----------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------

#[test]
fn five_points_span_the_kit_index() {
    let kit = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
    assert_eq!(five_of(&kit).unwrap(), vec![0.0186, 0.0966, 0.3294, 1.263, 2.5074]);
    assert!(five_of(&kit[..4]).is_err());
}

#[test]
fn corners_add_up_over_included_files() {
    let found = read_configuration(&case("config/signoff/case.toml")).unwrap();
    assert_eq!(found.name, "case");
    assert_eq!(found.kit, "ihp-sg13g2");
    let names: Vec<&str> = found.corners.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(names, ["typ", "slow"]);
    assert_eq!((found.corners[1].process.as_str(), found.corners[1].vdd, found.corners[1].temp), ("ss", 1.08, 125.0));
}

#[test]
fn the_project_configuration_names_the_three_corners() {
    let found = read_configuration(Path::new("signoff/emitcells.toml")).unwrap();
    let corners: Vec<(&str, &str)> = found.corners.iter().map(|corner| (corner.name.as_str(), corner.process.as_str())).collect();
    assert_eq!(corners, [("typ_1p20V_25C", "tt"), ("slow_1p08V_125C", "ss"), ("fast_1p32V_m40C", "ff")]);
}

// A deck in build/characterise/typ/cell/delay reaches the netlist five
// folders up. From a run folder elsewhere it takes the absolute path.
#[test]
fn a_deck_includes_the_netlist_from_its_own_folder() {
    let netlist = Path::new("cells/ltcff_neg_1.cdl");
    let relative = from_run_folder(netlist, Path::new("build/characterise/typ/ltcff_neg_1/delay")).unwrap();
    assert_eq!(relative, "../../../../../cells/ltcff_neg_1.cdl");
    let absolute = from_run_folder(netlist, &std::env::temp_dir().join("runs/deck")).unwrap();
    assert_eq!(PathBuf::from(&absolute), std::fs::canonicalize(netlist).unwrap());
    assert!(from_run_folder(Path::new("no/such.spice"), Path::new("/tmp/deck")).is_err());
}

#[test]
fn eight_held_states_come_from_the_static_check() {
    let states = held_states(Path::new("cells/ltcff_neg_1.cdl"), "ltcff_neg_1").unwrap();
    assert_eq!(states.len(), 8);
    let level = |state: &emitcells::characterise::HeldState, net: &str| state.nets.iter().find(|(name, _)| name == net).map(|(_, high)| *high);
    for state in &states {
        assert_eq!(level(state, "Q"), Some(state.q));
        // A6 is the inverse of Q in every settled state.
        assert_eq!(level(state, "A6"), Some(!state.q));
    }
}

// The LTCFF's and ULPFF's secondary latches take Q on P6 and N6, and the
// TGFF's latches read only their own nodes.
#[test]
fn only_cells_whose_latch_takes_q_read_their_output() {
    assert!(reads_output(Path::new("cells/ltcff_neg_1.cdl"), "ltcff_neg_1").unwrap());
    assert!(reads_output(Path::new("cells/ulpff_neg_1.cdl"), "ulpff_neg_1").unwrap());
    assert!(!reads_output(Path::new("cells/tgff_neg_1.cdl"), "tgff_neg_1").unwrap());
    let error = reads_output(&case("no_q.cdl"), "buffer_no_q").unwrap_err().to_string();
    assert!(error.contains("no port Q"), "{error}");
    assert!(reads_output(&case("no_q.cdl"), "ltcff_neg_1").is_err());
    assert!(reads_output(&case("absent.cdl"), "ltcff_neg_1").is_err());
}

#[test]
fn a_netlist_without_a_port_or_a_named_edge_is_refused() {
    let error = subckt_ports(&case("no_port.spice"), "ltcff_neg_1").unwrap_err().to_string();
    assert!(error.contains("no port VSS"), "{error}");
    assert!(edge_of("ltcff_1").is_err());
    assert_eq!(edge_of("ulpff_pos_1").unwrap(), Edge::Rising);
    assert_eq!(edge_of("tgff_neg_1").unwrap(), Edge::Falling);
}

// ----------------------------------------------------------------------
// Liberty and Verilog
// ----------------------------------------------------------------------

fn grid(rows: usize, columns: usize, scale: f64) -> Vec<Vec<f64>> {
    (0..rows).map(|row| (0..columns).map(|column| scale * (1.0 + row as f64 + 10.0 * column as f64)).collect()).collect()
}

fn figures() -> LibraryFigures {
    let ps = 1e-12;
    let cell = CellFigures {
        name:           "test_neg_1".to_string(),
        area:           21.7728,
        edge:           Edge::Falling,
        clock_to_q:     ClockToQ {
            rise_delay:  grid(5, 5, 100.0 * ps),
            rise_slew:   grid(5, 5, 10.0 * ps),
            fall_delay:  grid(5, 5, 90.0 * ps),
            fall_slew:   grid(5, 5, 9.0 * ps),
            rise_energy: grid(5, 5, 1e-15),
            fall_energy: grid(5, 5, 2e-15),
        },
        setup:          Constraint { rise: vec![vec![50.0 * ps, 60.0 * ps], vec![70.0 * ps, 80.0 * ps]], fall: vec![vec![40.0 * ps, 45.0 * ps], vec![90.0 * ps, 95.0 * ps]] },
        hold:           Constraint { rise: vec![vec![-5.0 * ps, 5.0 * ps], vec![15.0 * ps, 25.0 * ps]], fall: vec![vec![10.0 * ps, 12.0 * ps], vec![30.0 * ps, 32.0 * ps]] },
        active_pulse:   [300.0 * ps, 900.0 * ps],
        inactive_pulse: [200.0 * ps, 700.0 * ps],
        clock_pin:      PinCapacitance { rise: 6e-15, fall: 5e-15, rise_range: (5e-15, 7e-15), fall_range: (4e-15, 6e-15) },
        data_pin:       PinCapacitance { rise: 2e-15, fall: 2.5e-15, rise_range: (1e-15, 3e-15), fall_range: (2e-15, 3e-15) },
        clock_power:    vec![ClockPower { when: "D&Q".to_string(), rise: Some(vec![1e-15; 5]), fall: None }],
        data_power:     vec![DataPower { when: "CLK&Q".to_string(), rise: 1e-15, fall: 2e-15 }],
        leakage:        vec![("!CLK&!D&!Q".to_string(), 100e-12), ("CLK&D&Q".to_string(), 300e-12)],
    };
    LibraryFigures {
        name:             "test".to_string(),
        corner:           "typ_1p20V_25C".to_string(),
        process:          "tt".to_string(),
        vdd:              1.2,
        temp:             25.0,
        slews:            vec![0.0186e-9, 0.0966e-9, 0.3294e-9, 1.263e-9, 2.5074e-9],
        loads:            vec![0.001e-12, 0.0234e-12, 0.0648e-12, 0.18e-12, 0.3e-12],
        constraint_slews: vec![0.0186e-9, 2.5074e-9],
        pulse_slews:      [0.0186e-9, 2.5074e-9],
        capacitance_slew: 0.0186e-9,
        kit_reference:    "a kit cell".to_string(),
        inputs:           vec!["netlist".to_string()],
        cells:            vec![cell],
    }
}

#[test]
fn the_written_liberty_reads_back_in_its_units() {
    let library = liberty::parse(&figures().write().unwrap()).unwrap();
    assert_eq!(library.name(), "test_typ_1p20V_25C");
    let cell = library.cell("test_neg_1").unwrap();
    assert_eq!(cell.number("area").unwrap(), 21.7728);
    assert_eq!(cell.number("cell_leakage_power").unwrap(), 200.0);
    assert_eq!(cell.all("ff").next().unwrap().attribute("clocked_on"), Some("!CLK"));
    assert_eq!(cell.pin("CLK").unwrap().number("capacitance").unwrap(), 0.0055);
    assert_eq!(cell.pin("CLK").unwrap().complex("rise_capacitance_range").unwrap(), ["0.005", "0.007"]);
    assert_eq!(cell.pin("D").unwrap().number("capacitance").unwrap(), 0.00225);
    assert_eq!(cell.pin("D").unwrap().number("fall_capacitance").unwrap(), 0.0025);

    let arc = cell.pin("Q").unwrap().timing("CLK", "falling_edge").unwrap();
    let rise = Table::of(arc.all("cell_rise").next().unwrap(), &library).unwrap();
    assert_eq!(rise.values[1][2], 2.2);
    assert_eq!(rise.first[4], 2.5074);
    let setup = cell.pin("D").unwrap().timing("CLK", "setup_falling").unwrap();
    let fall = Table::of(setup.all("fall_constraint").next().unwrap(), &library).unwrap();
    assert_eq!(fall.values, vec![vec![0.04, 0.045], vec![0.09, 0.095]]);
    let widths = cell.pin("CLK").unwrap().timing("CLK", "min_pulse_width").unwrap();
    // The active pulse of a falling-edge cell is its low pulse, taken at
    // the slews of setup and hold.
    let low = Table::of(widths.all("fall_constraint").next().unwrap(), &library).unwrap();
    assert_eq!((low.first.clone(), low.values.clone()), (vec![0.0186, 2.5074], vec![vec![0.3, 0.9]]));
    let high = Table::of(widths.all("rise_constraint").next().unwrap(), &library).unwrap();
    assert_eq!(high.values, vec![vec![0.2, 0.7]]);
}

#[test]
fn a_table_of_the_wrong_shape_is_not_written() {
    let mut wrong = figures();
    wrong.cells[0].clock_to_q.rise_slew.pop();
    assert!(wrong.write().is_err());
}

// The middle slew is the third of five points. The load lies between the
// first two columns, a tenth of the way.
#[test]
fn specify_entries_are_read_at_the_middle_slew_and_the_given_load() {
    let library = liberty::parse(&figures().write().unwrap()).unwrap();
    let load = 0.001e-12 + 0.1 * (0.0234e-12 - 0.001e-12);
    let found = verilog::specify(&library, "test_neg_1", load).unwrap();
    assert!(found.falling);
    assert!((found.slew - 0.3294e-9).abs() < 1e-18);
    assert!((found.rise - 100e-12 * 4.0).abs() < 1e-15, "{found:?}");
    assert!((found.fall - 90e-12 * 4.0).abs() < 1e-15, "{found:?}");

    // Each limit takes the larger of rise and fall: the rise table for
    // setup, the fall table for hold.
    let share = (0.3294 - 0.0186) / (2.5074 - 0.0186);
    let between = |a: f64, b: f64| a + (b - a) * share;
    let setup = between(between(50.0, 60.0), between(70.0, 80.0)) * 1e-12;
    let hold = between(between(10.0, 12.0), between(30.0, 32.0)) * 1e-12;
    assert!(setup > between(between(40.0, 45.0), between(90.0, 95.0)) * 1e-12);
    assert!(hold > between(between(-5.0, 5.0), between(15.0, 25.0)) * 1e-12);
    assert!((found.setup - setup).abs() < 1e-16, "{found:?}");
    assert!((found.hold - hold).abs() < 1e-16, "{found:?}");
    assert!((found.width_low - between(300.0, 900.0) * 1e-12).abs() < 1e-16, "{found:?}");
    assert!((found.width_high - between(200.0, 700.0) * 1e-12).abs() < 1e-16, "{found:?}");

    let text = verilog::model("test_neg_1", &found, &["a source".to_string()]);
    assert!(text.contains("always @(negedge CLK)"));
    assert!(text.contains("(negedge CLK => (Q +: D)) = (clock_to_q_rise, clock_to_q_fall);"));
    assert!(text.contains("$setuphold(negedge CLK, D, setup_time, hold_time);"));
    assert!(text.contains("written by emitcells verilog") && text.contains("a source"));
}

// ----------------------------------------------------------------------
// Failures of the command
// ----------------------------------------------------------------------

fn characterise(folder: &Path, extracted: &Path, environment: &[(&str, &str)]) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_emitcells"));
    command.args(["characterise", "ltcff_neg_1", "--corners", "typ_1p20V_25C", "-j", "2", "--lef", "lef"]);
    command.arg("--extracted").arg(extracted);
    command.arg("--runs").arg(folder.join("runs"));
    command.arg("--out").arg(folder.join("lib"));
    for (key, value) in environment {
        command.env(key, value);
    }
    let output = command.output().expect("emitcells runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr))
}

#[test]
fn a_missing_ngspice_fails_by_name() {
    let folder = common::scratch("characterise", "no_ngspice");
    let (passed, printed) = characterise(&folder, &case("extracted"), &[("PATH", ""), ("EMITCELLS_NGSPICE", "")]);
    assert!(!passed, "{printed}");
    assert!(printed.contains("ngspice") && printed.contains("not on the PATH"), "{printed}");
    assert!(!folder.join("lib").exists());
}

#[test]
fn a_missing_extracted_netlist_fails_by_name() {
    let folder = common::scratch("characterise", "no_netlist");
    let (passed, printed) = characterise(&folder, &folder.join("nowhere"), &[]);
    assert!(!passed, "{printed}");
    assert!(printed.contains("ltcff_neg_1: no extracted netlist") && printed.contains("nowhere/ltcff_neg_1.spice"), "{printed}");
}

// A stand-in for ngspice writes one kind of bad log for every deck. The
// cell fails with a deck's name, and no Liberty is written.
fn bad_log(kind: &str) -> String {
    let folder = common::scratch("characterise", kind);
    let fake = std::fs::canonicalize(case("fake_ngspice.sh")).unwrap();
    let (passed, printed) = characterise(
        &folder,
        &case("extracted"),
        &[("EMITCELLS_NGSPICE", fake.to_str().unwrap()), ("FAKE_NGSPICE", kind)],
    );
    assert!(!passed, "{printed}");
    assert!(printed.contains("ltcff_neg_1 at typ_1p20V_25C"), "{printed}");
    assert!(!folder.join("lib").join("emitcells_typ_1p20V_25C.lib").exists());
    printed
}

#[test]
fn a_garbled_ngspice_log_fails_the_cell_with_the_deck_name() {
    let printed = bad_log("garbled");
    assert!(printed.contains("deck ") && printed.contains("ends before the deck's last line"), "{printed}");
}

#[test]
fn a_missing_measure_fails_the_cell_with_the_deck_name() {
    let printed = bad_log("missing");
    assert!(printed.contains("deck ") && printed.contains(": no measure "), "{printed}");
}

#[test]
fn a_failed_measure_fails_the_cell_with_the_deck_name() {
    let printed = bad_log("failed");
    assert!(printed.contains("deck ") && printed.contains("failed"), "{printed}");
}

// ----------------------------------------------------------------------
// Figures of one cell
// ----------------------------------------------------------------------

// Figures written by --figures read back whole, so the Liberty that --from
// writes is the one that a single run writes.
#[test]
fn figures_read_back_whole() {
    let cell = figures().cells[0].clone();
    let text = toml::to_string(&cell).unwrap();
    let back: CellFigures = toml::from_str(&text).unwrap();
    assert_eq!(back, cell);
}

#[test]
fn a_liberty_from_missing_figures_fails_by_name() {
    let folder = common::scratch("characterise", "no_figures");
    let output = Command::new(env!("CARGO_BIN_EXE_emitcells"))
        .args(["characterise", "ltcff_neg_1", "--corners", "typ_1p20V_25C", "--lef", "lef"])
        .arg("--extracted").arg(case("extracted"))
        .arg("--from").arg(folder.join("figures"))
        .arg("--out").arg(folder.join("lib"))
        .output()
        .expect("emitcells runs");
    let printed = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "{printed}");
    assert!(printed.contains("ltcff_neg_1 at typ_1p20V_25C: no figures at"), "{printed}");
    assert!(!folder.join("lib").exists());

    let output = Command::new(env!("CARGO_BIN_EXE_emitcells"))
        .args(["characterise", "ltcff_neg_1", "--figures", "a", "--from", "b"])
        .output()
        .expect("emitcells runs");
    assert!(!output.status.success());
}

// ----------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------

// A stand-in for ngspice in pipe mode answers each run of a session, and
// the session reads each run's measures as a deck's log is read.
fn session_runs(kind: &str) -> Vec<Result<Values, String>> {
    let folder = common::scratch("characterise_session", kind);
    let fake = std::fs::canonicalize(case("fake_pipe_ngspice.sh")).unwrap();
    std::env::set_var("FAKE_NGSPICE", kind);
    let runner = Runner::new(1, &fake, &[]).unwrap();
    let tally = Tally::default();
    let mut deck = Deck::new("probe", &folder, "a stand-in");
    deck.line("v1 a 0 1");
    let measures = vec![measure("qlimit", false), measure("qend", false)];
    let mut results = Vec::new();
    let mut session = runner.session(&deck, &tally).unwrap();
    for run in ["probe_1", "probe_2"] {
        results.push(session.run(run, &[("margin", 1e-10)], "tran 1p 1n", &measures).map_err(|error| error.to_string()));
    }
    if results.iter().all(Result::is_ok) {
        session.finish().unwrap();
        assert_eq!(tally.runs(), 2);
    }
    results
}

#[test]
fn a_session_reads_each_run_and_fails_a_run_that_fails() {
    let answered = session_runs("answers");
    assert_eq!(answered.len(), 2);
    for values in answered {
        assert_eq!(values.unwrap().get("qend").unwrap(), 1.0e-10);
    }

    let failed = session_runs("failed");
    let error = failed[0].as_ref().unwrap_err();
    assert!(error.contains("deck probe_1") && error.contains("qlimit failed"), "{error}");

    // The process may be gone before the second run is written or while
    // it is read, and either way the run fails by name.
    let ended = session_runs("ends");
    assert!(ended[0].is_ok(), "{ended:?}");
    let error = ended[1].as_ref().unwrap_err();
    assert!(error.contains("deck probe_2") && (error.contains("ended before") || error.contains("took no more input")), "{error}");
}
