// ======================================================================
// place.rs    width search, routing and drawing tests
// ======================================================================

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use emitcells::connect::NET_MARGIN;
use emitcells::draw;
use emitcells::grid::{load_inputs, Grid};
use emitcells::landing::{judge_pins, LandingRules, Pin};
use emitcells::place;
use emitcells::plan::Plan;
use emitcells::problem::Problem;
use emitcells::rules::RuleTable;
use emitcells::search::Routing;
use emitcells::solver::{run_query, Answer, PLACEMENT_CHECK, ROUTING_CHECK};

mod common;

use common::{cell, solver_ready};

fn kit() -> (RuleTable, Grid) {
    let (rules, template) = common::kit();
    let grid = Grid::new(&rules, &template).expect("grid");
    (rules, grid)
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("place", name)
}

// The library cell as make built it, with the grid it was built on
fn built(name: &str) -> (Plan, Grid, RuleTable) {
    let plan = Plan::read(&Path::new("build/plan").join(format!("{name}.toml")))
        .unwrap_or_else(|error| panic!("{name} has no plan, run make first: {error:#}"));
    let rules = RuleTable::from_toml(&std::fs::read_to_string("build/rules.toml").expect("build/rules.toml")).unwrap();
    let grid = load_inputs(Path::new("build")).expect("build inputs");
    (plan, grid, rules)
}

// The two-input NAND at 6 sites, with the solver ready
fn nand2() -> Problem {
    solver_ready();
    let (_, grid) = kit();
    Problem::new(&grid, &cell("tests/cases/place/nand2.cdl"), 6).unwrap()
}

// The routing query of nand2 on its first placement
fn nand2_routing() -> (Problem, Routing) {
    let problem = nand2();
    let names = problem.placement_names();
    let values = match run_query("nand2", &problem.placement_text(), PLACEMENT_CHECK, &names, None).expect("decided").0 {
        Answer::Sat(values) => values,
        other => panic!("nand2 does not place at 6 sites: {}", other.word()),
    };
    let placement = problem.placement(&values).unwrap();
    let graph = problem.graph();
    let routing = problem.routing(&graph, &problem.layers_text(), placement).unwrap();
    (problem, routing)
}

// ----------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------

// Net A runs along row 2 through slot 4 and net B climbs slot 4 or slot 6.
fn plan_text(column: usize) -> String {
    let mut text = String::new();
    for slot in 3..=5 {
        text.push_str(&format!("(assert m_{slot}_2_0)\n"));
    }
    text.push_str("(assert h_3_2)\n(assert h_4_2)\n");
    for row in 1..=3 {
        text.push_str(&format!("(assert m_{column}_{row}_1)\n"));
    }
    text.push_str(&format!("(assert v_{column}_1)\n(assert v_{column}_2)\n"));
    text
}

#[test]
fn same_layer_crossing_is_rejected() {
    let problem = nand2();
    let base = format!("{}{}", problem.placement_text(), problem.layers_text());
    let answer = |extra: String| run_query("nand2", &format!("{base}{extra}"), ROUTING_CHECK, &[], None).expect("decided").0;
    assert_eq!(answer(plan_text(4)), Answer::Unsat, "a Metal1 crossing was accepted");
    assert!(matches!(answer(plan_text(7)), Answer::Sat(_)), "the same wires two slots apart were refused");
}

// ----------------------------------------------------------------------
// Gate contacts
// ----------------------------------------------------------------------

// A gate contact on band row 2 of nand2's gate column 1, with net A's poly
// on row 3 too. That poly must join the pad along the column, and a jumper
// of the same net on row 3, to either side, leaves a Gat.b notch beside
// the pad, while one on row 4 does not.
#[test]
fn a_gate_pad_keeps_its_own_jumpers_off_the_next_row() {
    let problem = nand2();
    let net = problem.nets.iter().position(|net| net == "A").unwrap();
    let base = format!(
        "{}{}(assert k_1_2)\n(assert q_1_2_{net})\n(assert q_1_3_{net})\n",
        problem.placement_text(),
        problem.layers_text()
    );
    let answer = |extra: &str| run_query("nand2", &format!("{base}{extra}"), ROUTING_CHECK, &[], None).expect("decided").0;
    assert_eq!(answer("(assert (not qv_1_2))\n"), Answer::Unsat, "poly of the pad's net on the next row, apart from it, was accepted");
    let base = format!("{base}(assert qv_1_2)\n");
    let answer = |extra: &str| run_query("nand2", &format!("{base}{extra}"), ROUTING_CHECK, &[], None).expect("decided").0;
    assert!(matches!(answer(""), Answer::Sat(_)), "the pad with its poly along the column was refused");
    assert_eq!(answer("(assert qh_1_3)\n"), Answer::Unsat, "a jumper to the right on the next row was accepted");
    assert_eq!(answer("(assert qh_0_3)\n"), Answer::Unsat, "a jumper to the left on the next row was accepted");
    assert!(matches!(answer("(assert qh_1_4)\n"), Answer::Sat(_)), "a jumper two rows away was refused");
}

// ----------------------------------------------------------------------
// Pins
// ----------------------------------------------------------------------

// A second access point is chosen on the answer, so the query must not
// hold one that no terminal path reaches.
#[test]
fn a_pin_takes_one_access_point_in_the_query() {
    let (_, routing) = nand2_routing();
    let answer = |extra: &str| run_query("nand2", &format!("{}{extra}", routing.text), ROUTING_CHECK, &routing.names, None).expect("decided").0;
    let Answer::Sat(routed) = answer("") else { panic!("nand2 does not route at 6 sites") };

    // Another point of a pin that routes alone
    let taken = |net: usize, list: &Vec<_>| (0..list.len()).find(|number| routed[&format!("pin_{net}_{number}")]);
    let (net, chosen, other) = routing
        .candidates
        .iter()
        .find_map(|(net, list)| {
            let chosen = taken(*net, list)?;
            let other = (0..list.len())
                .filter(|number| *number != chosen)
                .find(|number| matches!(answer(&format!("(assert pin_{net}_{number})\n")), Answer::Sat(_)))?;
            Some((*net, chosen, other))
        })
        .expect("a pin with a second access point that routes");
    let both = format!("(assert pin_{net}_{chosen})\n(assert pin_{net}_{other})\n");
    assert_eq!(answer(&both), Answer::Unsat, "a pin held two access points in the query");
}

// A VSS path may take the rail stubs within the net margin of a VSS
// terminal and none a slot further.
#[test]
fn rail_paths_keep_near_their_terminals() {
    let (problem, routing) = nand2_routing();
    let vss = problem.nets.iter().position(|net| net == "VSS").unwrap();
    let mut terminals = Vec::new();
    for (d, device) in problem.devices.iter().enumerate() {
        let (left, right) = (2 * routing.placement.columns[d], 2 * routing.placement.columns[d] + 2);
        let (drain, source) = if routing.placement.flipped[d] { (left, right) } else { (right, left) };
        terminals.extend([(device.drain, drain), (device.source, source)].into_iter().filter(|(net, _)| *net == vss).map(|(_, slot)| slot));
    }
    let prefix = format!("(assert (=> f{vss}_");
    let stubs: BTreeSet<usize> = routing
        .text
        .lines()
        .filter(|line| line.starts_with(&prefix))
        .filter_map(|line| line.split("(and rs_").nth(1)?.split(' ').next()?.parse().ok())
        .collect();
    let distance = |slot: usize| terminals.iter().map(|home| slot.abs_diff(*home)).min().unwrap();
    assert!(!terminals.is_empty() && !stubs.is_empty(), "nand2 has no VSS path on a rail stub");
    assert!(stubs.iter().all(|slot| distance(*slot) <= NET_MARGIN), "a VSS path reaches past the net margin");
    let past: Vec<usize> = (0..problem.slots).filter(|slot| distance(*slot) == NET_MARGIN + 1).collect();
    let edge: Vec<usize> = (0..problem.slots).filter(|slot| distance(*slot) == NET_MARGIN).collect();
    assert!(!past.is_empty() && edge.iter().all(|slot| stubs.contains(slot)), "the margin's own slots are not offered");
}

// ----------------------------------------------------------------------
// Width search
// ----------------------------------------------------------------------

#[test]
fn over_connected_netlist_is_unroutable_and_draws_nothing() {
    solver_ready();
    let (_, grid) = kit();
    let crowded = cell("tests/cases/place/crowded.cdl");
    let folder = scratch("crowded");
    let error = place::place(&grid, &crowded, &folder).expect_err("a crowded cell was placed");
    let message = format!("{error:#}");
    assert!(message.contains("unroutable") && message.contains("crowded"), "{message}");
    assert!(!folder.join("crowded.toml").exists());
    let record = std::fs::read_to_string(folder.join("crowded.unroutable")).expect("the solver's record");
    let cap = Problem::new(&grid, &crowded, 8).unwrap().threshold_cap();
    let thresholds: Vec<usize> = record
        .lines()
        .filter_map(|line| line.split("threshold ").nth(1))
        .filter_map(|rest| rest.split_whitespace().next()?.parse().ok())
        .collect();
    assert!(!thresholds.is_empty(), "{record}");
    assert!(thresholds.iter().all(|threshold| *threshold <= cap), "a threshold above {cap}: {record}");
    let gds = std::fs::read_dir(&folder).unwrap().flatten().any(|entry| entry.path().extension().is_some_and(|e| e == "gds"));
    assert!(!gds);
}

#[test]
fn minimal_width_is_shown_by_the_answer_one_site_less() {
    solver_ready();
    let (_, grid) = kit();
    let switches = cell("tests/cases/place/two_switches.cdl");
    let folder = scratch("minimal");
    let plan = place::place(&grid, &switches, &folder).expect("two_switches places");
    assert!(plan.sites > plan.lower_bound, "two_switches routed at its lower bound, so nothing narrower was tried");
    let before = plan.narrower.iter().find(|width| width.sites == plan.sites - 1).expect("a record one site less");
    assert!(before.unsat || before.refuted > 0, "{before:?}");
    assert_eq!(plan.minimal, before.unsat, "minimal is claimed only where the placement query was unsat");
    assert!(plan.queries.iter().filter(|query| query.sites == plan.sites - 1).all(|query| query.answer != "routing sat"));
    let routed = plan.queries.iter().find(|query| query.answer == "routing sat" && query.sites == plan.sites).unwrap();
    assert!(Path::new(&routed.file).exists(), "the deciding routing query was not kept");
}

// ----------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------

#[test]
fn two_builds_give_identical_gds() {
    solver_ready();
    let (_, grid) = kit();
    let nand = cell("tests/cases/place/nand2.cdl");
    let mut files = Vec::new();
    for run in ["first", "second"] {
        let folder = scratch(&format!("repeat_{run}"));
        let plan = place::place(&grid, &nand, &folder).expect("nand2 places");
        let layout = draw::build(&grid, &plan).unwrap();
        let gds = folder.join("nand2.gds");
        draw::write_gds(&layout, &gds).unwrap();
        draw::write_lef(&layout, &plan, &folder.join("nand2.lef")).unwrap();
        files.push((std::fs::read(&gds).unwrap(), std::fs::read(folder.join("nand2.lef")).unwrap()));
    }
    assert!(files[0].0 == files[1].0, "GDS differs between two builds");
    assert!(files[0].1 == files[1].1, "LEF differs between two builds");
}

// ----------------------------------------------------------------------
// Pins and Metal2 of the library cell
// ----------------------------------------------------------------------

#[test]
fn routed_pins_have_a_clear_access_point() {
    let (plan, grid, rules) = built("ltcff_neg_1");
    let layout = draw::build(&grid, &plan).unwrap();
    let landing = LandingRules::from_table(&rules).unwrap();
    let pins: Vec<Pin> = plan
        .pins
        .iter()
        .map(|pin| Pin { net: pin.net.clone(), points: pin.points.iter().map(|point| (point.x, point.y)).collect() })
        .collect();
    let signal: Vec<&String> = plan.ports.iter().filter(|port| *port != "VDD" && *port != "VSS").collect();
    assert_eq!(pins.len(), signal.len(), "every signal port needs a pin");
    judge_pins(&layout, &pins, &landing).expect("every pin has a usable access point");
}

// The plan counts Metal2 vertices. KLayout reads the GDS back and counts
// the vertex positions that its merged Metal2 covers.
#[test]
fn metal2_count_matches_the_gds() {
    let (plan, grid, _) = built("ltcff_neg_1");
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    let positions = grid.positions(2 * plan.gates + 1, &plan.breaks, &plan.narrow_columns(&grid));
    let points: Vec<String> = positions
        .iter()
        .flat_map(|x| plan.rows.iter().map(move |y| format!("({x}, {y})")))
        .collect();
    let script = format!(
        "import klayout.db as db\n\
         layout = db.Layout()\n\
         layout.read('build/gds/ltcff_neg_1.gds')\n\
         top = layout.top_cell()\n\
         region = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()\n\
         points = [{}]\n\
         print(sum(1 for x, y in points if region.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).count() > 0))\n",
        points.join(", ")
    );
    let output = Command::new(&python).arg("-c").arg(&script).output().expect("python runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let counted: usize = String::from_utf8_lossy(&output.stdout).trim().parse().expect("a count");
    assert_eq!(counted, plan.metal2_count, "the plan's Metal2 count differs from the GDS");
    assert_eq!(plan.metal2_count, plan.metal2.len());
}

// Every Via1 and diffusion or gate contact of the built cell sits in a
// Metal1 pad centred on its cut, with the end caps along the row, so the
// pad measures 0.21 um (Via1) or 0.16 um (contact) across the row. Tie
// contacts under the rails are left out, since the rail is their pad.
#[test]
fn drawn_pads_lie_along_their_rows() {
    let (_, grid, _) = built("ltcff_neg_1");
    let library = gds21::GdsLibrary::load("build/gds/ltcff_neg_1.gds").expect("build/gds/ltcff_neg_1.gds");
    let boxes = |layer: i16| -> Vec<(i32, i32, i32, i32)> {
        library.structs[0]
            .elems
            .iter()
            .filter_map(|element| match element {
                gds21::GdsElement::GdsBoundary(shape) if shape.layer == layer && shape.datatype == 0 => {
                    let xs = shape.xy.iter().map(|point| point.x);
                    let ys = shape.xy.iter().map(|point| point.y);
                    Some((xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?))
                }
                _ => None,
            })
            .collect()
    };
    let metal1 = boxes(8);
    let template = &grid.template;
    let under_rail = |y: i32| {
        let y = i64::from(y);
        (template.vss_rail.y0..=template.vss_rail.y1).contains(&y) || (template.vdd_rail.y0..=template.vdd_rail.y1).contains(&y)
    };
    for (layer, along, across) in [(19, 290, 210), (6, 260, 160)] {
        let cuts: Vec<_> = boxes(layer).into_iter().filter(|cut| !under_rail((cut.1 + cut.3) / 2)).collect();
        assert!(!cuts.is_empty(), "no cuts on layer {layer}");
        for cut in cuts {
            let centre = (cut.0 + cut.2, cut.1 + cut.3);
            let pads: Vec<_> = metal1.iter().filter(|pad| (pad.0 + pad.2, pad.1 + pad.3) == centre).collect();
            assert!(
                pads.iter().any(|pad| pad.2 - pad.0 == along && pad.3 - pad.1 == across),
                "cut on layer {layer} at {cut:?} has no {along} by {across} nm pad: {pads:?}"
            );
        }
    }
}

// Benches probe inner nets of a patched layout by their labels, so each
// gate net that is no port is labelled on a Metal1 shape of that net.
#[test]
fn inner_gate_nets_are_labelled_on_their_own_metal() {
    let (plan, grid, _) = built("ltcff_neg_1");
    let layout = draw::build(&grid, &plan).unwrap();
    assert_eq!(draw::inner_gate_nets(&plan), ["A1", "A3", "A6"]);
    for net in draw::inner_gate_nets(&plan) {
        let (_, x, y) = layout.labels.iter().find(|(text, _, _)| *text == net).unwrap_or_else(|| panic!("no label {net}"));
        let under: Vec<&Option<String>> = layout
            .shapes
            .iter()
            .filter(|shape| shape.layer == draw::Layer::Metal1 && shape.rect.x0 <= *x && *x <= shape.rect.x1 && shape.rect.y0 <= *y && *y <= shape.rect.y1)
            .map(|shape| &shape.net)
            .collect();
        assert!(!under.is_empty(), "label {net} lies on no Metal1");
        assert!(under.iter().all(|found| found.as_deref() == Some(net.as_str())), "label {net} lies on {under:?}");
    }
}

// CB of two_switches drives two gates and no device drives it, so it
// has no diffusion pad and no label, while C, on the same kind of gates,
// is a port.
#[test]
fn a_gate_net_that_no_device_drives_has_no_label() {
    solver_ready();
    let (_, grid) = kit();
    let plan = place::place(&grid, &cell("tests/cases/place/two_switches.cdl"), &scratch("two_switches")).expect("two_switches places");
    assert_eq!(draw::inner_gate_nets(&plan), ["CB"]);
    let layout = draw::build(&grid, &plan).expect("a cell with an undriven gate net is drawn");
    assert!(layout.labels.iter().all(|(text, _, _)| text != "CB"), "{:?}", layout.labels);
}
