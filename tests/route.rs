// ======================================================================
// route.rs    routing a clean plan's placement again
// ======================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use emitcells::grid::Grid;
use emitcells::netlist::Subckt;
use emitcells::place;
use emitcells::proposal::PROPOSALS;
use emitcells::plan::Plan;
use emitcells::problem::Problem;

mod common;

use common::{cell, kit_grid, solver_ready};

fn nand2() -> Subckt {
    cell("tests/cases/place/nand2.cdl")
}

// nand2 placed once by the width search, shared by every test here
fn clean() -> &'static (Grid, Plan) {
    static CLEAN: OnceLock<(Grid, Plan)> = OnceLock::new();
    CLEAN.get_or_init(|| {
        solver_ready();
        let grid = kit_grid();
        let plan = place::place(&grid, &nand2(), &common::scratch("route", "clean")).expect("nand2 places");
        (grid, plan)
    })
}

// A folder holding the given plan as nand2.toml
fn folder_with(name: &str, plan: &Plan) -> PathBuf {
    let folder = common::scratch("route", name);
    plan.write(&folder.join("nand2.toml")).unwrap();
    folder
}

fn route_error(name: &str, plan: &Plan) -> String {
    let (grid, _) = clean();
    let folder = folder_with(name, plan);
    let before = std::fs::read(folder.join("nand2.toml")).unwrap();
    let error = place::route(grid, &nand2(), &folder, None, false).expect_err("a plan that does not fit the CDL was routed");
    assert_eq!(std::fs::read(folder.join("nand2.toml")).unwrap(), before, "a refused plan was rewritten");
    format!("{error:#}")
}

// ----------------------------------------------------------------------
// Connectivity of a plan
// ----------------------------------------------------------------------

fn find(parent: &mut BTreeMap<String, String>, item: &str) -> String {
    let mut item = item.to_string();
    loop {
        let up = parent.get(&item).cloned().unwrap_or_else(|| item.clone());
        if up == item {
            return item;
        }
        item = up;
    }
}

// Nets of a plan that its wiring leaves in more than one piece, traced on
// the plan alone: vertices joined by their edges, contacts, Via1 and rail
// stubs, diffusion nodes by their contact rows, each gate at the row that
// faces the band and each pin at its access points.
fn split_nets(plan: &Plan) -> Vec<String> {
    let top = plan.rows.len() - 1;
    let mut net_of: BTreeMap<String, String> = BTreeMap::new();
    for (prefix, list) in [("m", &plan.metal1), ("q", &plan.poly), ("x", &plan.metal2)] {
        for vertex in list {
            net_of.insert(format!("{prefix}_{}_{}", vertex.column, vertex.row), vertex.net.clone());
        }
    }
    let strip = |n: bool| if n { "n" } else { "p" };
    for node in &plan.nodes {
        net_of.insert(format!("dn_{}_{}", strip(node.n), node.index), node.net.clone());
    }
    net_of.insert("rail_VSS".into(), "VSS".into());
    net_of.insert("rail_VDD".into(), "VDD".into());

    // Joins
    let mut joins: Vec<(String, String)> = Vec::new();
    for edge in &plan.metal1_right {
        joins.push((format!("m_{}_{}", edge.column, edge.row), format!("m_{}_{}", edge.column + 1, edge.row)));
    }
    for edge in &plan.metal1_up {
        joins.push((format!("m_{}_{}", edge.column, edge.row), format!("m_{}_{}", edge.column, edge.row + 1)));
    }
    for edge in &plan.poly_right {
        joins.push((format!("q_{}_{}", edge.column, edge.row), format!("q_{}_{}", edge.column + 1, edge.row)));
    }
    for edge in &plan.poly_up {
        joins.push((format!("q_{}_{}", edge.column, edge.row), format!("q_{}_{}", edge.column, edge.row + 1)));
    }
    for edge in &plan.gate_contacts {
        joins.push((format!("q_{}_{}", edge.column, edge.row), format!("m_{}_{}", 2 * edge.column + 1, edge.row)));
    }
    for edge in &plan.metal2_right {
        joins.push((format!("x_{}_{}", edge.column, edge.row), format!("x_{}_{}", edge.column + 1, edge.row)));
    }
    for edge in &plan.metal2_up {
        joins.push((format!("x_{}_{}", edge.column, edge.row), format!("x_{}_{}", edge.column, edge.row + 1)));
    }
    for edge in &plan.vias {
        joins.push((format!("x_{}_{}", edge.column, edge.row), format!("m_{}_{}", edge.column, edge.row)));
    }
    for slot in &plan.vss_stubs {
        joins.push((format!("m_{slot}_0"), "rail_VSS".into()));
    }
    for slot in &plan.vdd_stubs {
        joins.push((format!("m_{slot}_{top}"), "rail_VDD".into()));
    }
    for node in &plan.nodes {
        for row in &node.contact_rows {
            joins.push((format!("dn_{}_{}", strip(node.n), node.index), format!("m_{}_{row}", 2 * node.index)));
        }
    }
    let mut parent: BTreeMap<String, String> = BTreeMap::new();
    for (a, b) in &joins {
        let (net_a, net_b) = (net_of.get(a), net_of.get(b));
        assert!(net_a.is_some() && net_a == net_b, "{a} and {b} are joined but carry {net_a:?} and {net_b:?}");
        let (root_a, root_b) = (find(&mut parent, a), find(&mut parent, b));
        parent.insert(root_a, root_b);
    }

    // Terminals
    let mut terminals: Vec<(String, String)> = vec![("VSS".into(), "rail_VSS".into()), ("VDD".into(), "rail_VDD".into())];
    for node in &plan.nodes {
        terminals.push((node.net.clone(), format!("dn_{}_{}", strip(node.n), node.index)));
    }
    for device in &plan.devices {
        terminals.push((device.net.clone(), format!("q_{}_{}", device.gate, if device.n { 0 } else { top })));
    }
    for pin in &plan.pins {
        assert!(!pin.points.is_empty(), "pin {} has no access point", pin.net);
        for point in &pin.points {
            terminals.push((pin.net.clone(), format!("m_{}_{}", point.slot, point.row)));
        }
    }
    let mut pieces: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for (net, vertex) in &terminals {
        assert_eq!(net_of.get(vertex), Some(net), "terminal {vertex} of {net} is not on its net");
        let root = find(&mut parent, vertex);
        let list = pieces.entry(net.clone()).or_default();
        if !list.contains(&root) {
            list.push(root);
        }
    }
    pieces.into_iter().filter(|(_, roots)| roots.len() > 1).map(|(net, _)| net).collect()
}

// ----------------------------------------------------------------------
// Routing again
// ----------------------------------------------------------------------

#[test]
fn routing_again_keeps_the_placement_and_connects_every_net() {
    let (grid, placed) = clean();
    let folder = folder_with("again", placed);
    let routed = place::route(grid, &nand2(), &folder, None, false).expect("the clean placement of nand2 routes again");
    let columns = |plan: &Plan| -> Vec<(String, usize, bool)> {
        plan.devices.iter().map(|device| (device.name.clone(), device.gate, device.flipped)).collect()
    };
    assert_eq!(columns(&routed), columns(placed), "device columns or orientations moved");
    assert_eq!((routed.sites, routed.breaks.clone(), routed.threshold), (placed.sites, placed.breaks.clone(), placed.threshold));
    assert_eq!((routed.lower_bound, routed.minimal), (placed.lower_bound, placed.minimal), "the width record was lost");
    assert!(routed.rerouted && !placed.rerouted);
    assert!(routed.queries.starts_with(&placed.queries), "the search's queries were not kept first");
    let again = &routed.queries[placed.queries.len()..];
    assert!(!again.is_empty() && again.iter().all(|query| !query.answer.starts_with("placement")), "{again:?}");
    assert!(Path::new(&again[0].file).exists(), "the routing query asked again was not kept");

    assert_eq!(Plan::read(&folder.join("nand2.toml")).unwrap(), routed, "the plan file is not the routed plan");

    // The same query under the same seed gives the same routing back.
    let wiring = |plan: &Plan| {
        let mut copy = plan.clone();
        copy.queries.clear();
        copy.rerouted = false;
        copy
    };
    assert!(wiring(&routed) == wiring(placed), "the unchanged router routed the placement otherwise");
    assert!(split_nets(&routed).is_empty(), "nets left in pieces: {:?}", split_nets(&routed));
    assert!(split_nets(placed).is_empty(), "the search's own plan has nets in pieces: {:?}", split_nets(placed));
}

// In two levels the same placement routes with the proposals counted in
// its query record, and every net stays in one piece.
#[test]
fn routing_again_in_two_levels_connects_every_net() {
    let (grid, placed) = clean();
    let folder = folder_with("two_levels", placed);
    let routed = place::route(grid, &nand2(), &folder, Some(PROPOSALS), false).expect("nand2 routes again in two levels");
    let again = &routed.queries[placed.queries.len()..];
    assert!(again[0].answer.starts_with("routing sat in two levels after"), "{:?}", again[0].answer);
    assert!(split_nets(&routed).is_empty(), "nets left in pieces: {:?}", split_nets(&routed));
}

// The trace must see a cut: a diffusion node without its contacts, and
// some Metal1 edge of the routing.
#[test]
fn a_plan_with_a_cut_wire_has_a_net_in_pieces() {
    let (_, placed) = clean();
    let mut contacted = 0;
    for (index, node) in placed.nodes.iter().enumerate().filter(|(_, node)| !node.contact_rows.is_empty()) {
        let mut cut = placed.clone();
        cut.nodes[index].contact_rows.clear();
        assert!(split_nets(&cut).contains(&node.net), "node {} of {} lost its contacts unseen", node.index, node.net);
        contacted += 1;
    }
    assert!(contacted > 0, "nand2 has no contacted node");
    let splits = (0..placed.metal1_right.len())
        .filter(|edge| {
            let mut cut = placed.clone();
            cut.metal1_right.remove(*edge);
            !split_nets(&cut).is_empty()
        })
        .count();
    assert!(splits > 0, "no cut Metal1 edge split a net");
}

// ----------------------------------------------------------------------
// Plans that do not fit
// ----------------------------------------------------------------------

#[test]
fn a_device_one_grid_step_wider_fails_by_name() {
    let (grid, placed) = clean();
    let mut plan = placed.clone();
    let name = plan.devices[0].name.clone();
    plan.devices[0].width += grid.resolution;
    let message = route_error("wider", &plan);
    assert!(message.contains("nand2") && message.contains(&name) && message.contains("wide"), "{message}");
    plan.devices[0].width -= 2 * grid.resolution;
    let message = route_error("narrower", &plan);
    assert!(message.contains(&name) && message.contains("wide"), "{message}");
}

#[test]
fn a_device_of_the_other_polarity_fails_by_name() {
    let (_, placed) = clean();
    let mut plan = placed.clone();
    let last = plan.devices.len() - 1;
    plan.devices[last].n = !plan.devices[last].n;
    let message = route_error("polarity", &plan);
    assert!(message.contains(&plan.devices[last].name) && message.contains("mos"), "{message}");
}

#[test]
fn renamed_missing_and_extra_devices_fail_by_name() {
    let (_, placed) = clean();
    let mut renamed = placed.clone();
    renamed.devices[1].name = "MX9".into();
    let message = route_error("renamed", &renamed);
    assert!(message.contains("MX9") && message.contains(&placed.devices[1].name), "{message}");

    let mut short = placed.clone();
    let gone = short.devices.pop().unwrap();
    let message = route_error("missing", &short);
    assert!(message.contains(&gone.name) && message.contains("not in the plan"), "{message}");

    let mut long = placed.clone();
    let mut extra = long.devices[0].clone();
    extra.name = "MX9".into();
    long.devices.push(extra);
    let message = route_error("extra", &long);
    assert!(message.contains("MX9") && message.contains("not in the CDL"), "{message}");
}

#[test]
fn a_gate_net_or_column_that_does_not_fit_fails_by_name() {
    let (_, placed) = clean();
    let mut plan = placed.clone();
    plan.devices[0].net = "B".into();
    if placed.devices[0].net == "B" {
        plan.devices[0].net = "A".into();
    }
    let message = route_error("gate_net", &plan);
    assert!(message.contains(&plan.devices[0].name) && message.contains("gate net"), "{message}");

    let mut plan = placed.clone();
    plan.devices[0].gate = plan.gates;
    let message = route_error("past_last_column", &plan);
    assert!(message.contains(&plan.devices[0].name) && message.contains("past the last"), "{message}");
}

#[test]
fn breaks_or_rows_other_than_the_placement_makes_fail() {
    let (_, placed) = clean();
    let mut plan = placed.clone();
    plan.breaks.push(plan.gates);
    let message = route_error("breaks", &plan);
    assert!(message.contains("nand2") && message.contains("breaks"), "{message}");

    let mut plan = placed.clone();
    plan.rows[0] += 5;
    let message = route_error("rows", &plan);
    assert!(message.contains("nand2") && message.contains("rows"), "{message}");

    let mut plan = placed.clone();
    plan.threshold = 0;
    let message = route_error("threshold", &plan);
    assert!(message.contains("threshold 0"), "{message}");
}

// ----------------------------------------------------------------------
// Missing and garbled plans
// ----------------------------------------------------------------------

#[test]
fn a_missing_plan_fails() {
    let (grid, _) = clean();
    let folder = common::scratch("route", "missing_plan");
    let error = place::route(grid, &nand2(), &folder, None, false).expect_err("a cell without a plan was routed");
    let message = format!("{error:#}");
    assert!(message.contains("nand2") && message.contains("no plan"), "{message}");
    assert!(!folder.join("nand2.toml").exists(), "a plan appeared");
}

#[test]
fn a_garbled_plan_fails() {
    let (grid, placed) = clean();
    let folder = folder_with("garbled", placed);
    let text = std::fs::read_to_string(folder.join("nand2.toml")).unwrap();
    let cut = text.find("[[devices]]").expect("a device table");
    std::fs::write(folder.join("nand2.toml"), format!("{}[[devices]]\nname = ", &text[..cut])).unwrap();
    let error = place::route(grid, &nand2(), &folder, None, false).expect_err("a garbled plan was routed");
    let message = format!("{error:#}");
    assert!(message.contains("nand2") && message.contains("parsing plan"), "{message}");
}

// The clean plan with its two n devices in one column, which breaks the
// placement rules
fn overlapping(grid: &Grid, placed: &Plan) -> Plan {
    let mut plan = placed.clone();
    let n: Vec<usize> = (0..plan.devices.len()).filter(|d| plan.devices[*d].n).collect();
    plan.devices[n[1]].gate = plan.devices[n[0]].gate;
    let problem = Problem::new(grid, &nand2(), plan.sites).unwrap();
    plan.breaks = problem.breaks_of(&plan.devices.iter().map(|device| device.gate).collect::<Vec<_>>());
    plan
}

// An overlapping placement's routing query is unsat, and the cell fails
// by name.
#[test]
fn a_placement_that_does_not_route_fails_by_name() {
    let (grid, placed) = clean();
    let message = route_error("overlap", &overlapping(grid, placed));
    assert!(message.contains("nand2") && message.contains("does not route") && message.contains("unsat"), "{message}");
}

// ----------------------------------------------------------------------
// Resized devices
// ----------------------------------------------------------------------

fn narrow_nand2() -> Subckt {
    cell("tests/cases/place/nand2_narrow.cdl")
}

// Halved NMOS keep their columns and flips, and take the CDL's widths.
// Without the switch the same CDL is refused by device width.
#[test]
fn a_resized_cdl_routes_on_the_clean_placement() {
    let (grid, placed) = clean();
    let folder = folder_with("resized", placed);
    let error = place::route(grid, &narrow_nand2(), &folder, None, false).expect_err("new widths were routed without the switch");
    assert!(format!("{error:#}").contains("210 nm wide in the CDL and 420 nm"), "{error:#}");

    let routed = place::route(grid, &narrow_nand2(), &folder, None, true).expect("the narrow nand2 routes on the clean columns");
    let columns = |plan: &Plan| -> Vec<(String, usize, bool)> {
        plan.devices.iter().map(|device| (device.name.clone(), device.gate, device.flipped)).collect()
    };
    assert_eq!(columns(&routed), columns(placed), "device columns or orientations moved");
    assert!(routed.devices.iter().filter(|device| device.n).all(|device| device.width == 210));
    assert!(routed.sites >= placed.sites && routed.sites <= placed.sites + place::RESIZED_SITES, "{} sites", routed.sites);
    assert!(split_nets(&routed).is_empty(), "nets left in pieces: {:?}", split_nets(&routed));

    // Every width asked keeps its routing record after the search's, and
    // each but the last was refused.
    let again = &routed.queries[placed.queries.len()..];
    let widths: Vec<i64> = again.iter().filter(|query| query.answer.starts_with("routing")).map(|query| query.sites).collect();
    assert_eq!(widths, (placed.sites..=routed.sites).collect::<Vec<_>>(), "{again:?}");
    assert!(again.iter().filter(|query| query.sites < routed.sites).all(|query| query.answer == "routing unsat"), "{again:?}");
}

// An overlapping placement stays unsat at every added width, so the
// ladder ends after its last width with the cell's name.
#[test]
fn a_resized_placement_refused_at_every_width_fails_by_name() {
    let (grid, placed) = clean();
    let plan = overlapping(grid, placed);
    let folder = folder_with("resized_overlap", &plan);
    let error = place::route(grid, &narrow_nand2(), &folder, None, true).expect_err("an overlapping placement was routed");
    let last = plan.sites + place::RESIZED_SITES;
    let message = format!("{error:#}");
    assert!(message.contains(&format!("at {} to {last} sites", plan.sites)) && message.contains("unsat at each"), "{message}");
}

#[test]
fn the_resized_switch_takes_no_value() {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_emitcells"))
        .args(["route", "--resized", "nand2"])
        .output()
        .expect("emitcells runs");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--resized takes no value, not nand2"));
}
