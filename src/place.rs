// ======================================================================
// place.rs    placement and routing command
// ======================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

use crate::grid::{load_inputs, Grid};
use crate::netlist::{parse_cdl, Polarity, Subckt};
use crate::placement::Placement;
use crate::plan::Plan;
use crate::problem::Problem;
use crate::search::{route_placement, search};

// The search runs from a lower bound set by the larger strip's gate
// column count, one per finger, up to twice that width, or over the
// widths asked for.
pub fn place(grid: &Grid, cell: &Subckt, folder: &Path) -> Result<Plan> {
    place_within(grid, cell, folder, None)
}

pub fn place_within(grid: &Grid, cell: &Subckt, folder: &Path, widths: Option<(i64, i64)>) -> Result<Plan> {
    std::fs::create_dir_all(folder)?;
    let queries = folder.join(&cell.name);
    let _ = std::fs::remove_dir_all(&queries);
    std::fs::create_dir_all(&queries)?;
    let widest = [Polarity::N, Polarity::P]
        .iter()
        .map(|polarity| {
            cell.devices.iter().filter(|device| device.polarity == *polarity).map(|device| device.fingers as usize).sum::<usize>()
        })
        .max()
        .unwrap_or(0);
    let lower = grid.lower_bound_sites(widest);
    let (first, last) = widths.unwrap_or((lower, 2 * lower));
    if first < lower || last < first {
        bail!("{}: widths {first} to {last} sites lie outside the search from the lower bound of {lower}", cell.name);
    }
    search(grid, cell, &queries, lower, first, last)
}

pub fn main(cells: &[String], out: &str, widths: Option<(i64, i64)>) -> Result<()> {
    if cells.is_empty() {
        bail!("place needs at least one CDL file");
    }
    let grid = load_inputs(Path::new("build"))?;
    for path in cells {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {path}"))?;
        for cell in parse_cdl(&text)? {
            let folder = Path::new(out);
            let plan = place_within(&grid, &cell, folder, widths)?;
            plan.write(&folder.join(format!("{}.toml", cell.name)))?;
            let seconds: f64 = plan.queries.iter().map(|query| query.seconds).sum();
            let proof = if plan.minimal { "proven minimal" } else { "least found" };
            println!(
                "{}: {} sites ({proof}), lower bound {}, threshold {}, {} Metal2 vertices, {} queries, {seconds:.1} s",
                cell.name,
                plan.sites,
                plan.lower_bound,
                plan.threshold,
                plan.metal2_count,
                plan.queries.len(),
            );
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------
// Routing a plan again
// ----------------------------------------------------------------------

// Sites that a resized placement may add at its right edge
pub const RESIZED_SITES: i64 = 8;

// The placement that a clean build wrote to the plan, routed again by this
// build's router and written back to the same file. Resized, the CDL's
// widths replace the plan's and the Metal1 rows may move with them. The
// routing query holds the placement's diffusion and contact rules for the
// new widths, so it refuses columns that no longer fit. Narrow devices
// widen their columns into spare width, so a refused resized placement is
// tried again with empty sites added at the right, up to RESIZED_SITES.
pub fn route(grid: &Grid, cell: &Subckt, folder: &Path, proposals: Option<usize>, resized: bool) -> Result<Plan> {
    let file = folder.join(format!("{}.toml", cell.name));
    let old = Plan::read(&file).with_context(|| format!("{}: no plan to route", cell.name))?;
    let queries = folder.join(&cell.name);
    std::fs::create_dir_all(&queries)?;
    let last = if resized { old.sites + RESIZED_SITES } else { old.sites };
    let mut routed = None;
    let mut asked = Vec::new();
    for sites in old.sites..=last {
        let problem = Problem::new(grid, cell, sites)?;
        let placement = plan_placement(&problem, &old, &file, resized)?;
        let again = route_placement(grid, cell, &problem, placement, old.threshold, &queries, proposals)?;
        asked.extend(again.queries);
        routed = again.plan;
        if routed.is_some() {
            break;
        }
    }
    let Some(mut plan) = routed else {
        let (name, first) = (&cell.name, old.sites);
        match first == last {
            true => bail!("{name}: the placement of its plan does not route at {first} sites, its routing query is unsat"),
            false => bail!("{name}: the placement of its plan does not route at {first} to {last} sites, its routing query is unsat at each"),
        }
    };
    plan.lower_bound = old.lower_bound;
    plan.minimal = old.minimal;
    plan.narrower = old.narrower;
    plan.queries = old.queries.into_iter().chain(asked).collect();
    plan.rerouted = true;
    plan.write(&file)?;
    Ok(plan)
}

// The plan must describe this cell on this grid, device by device in the
// order of the problem, since the routing query names devices by number.
fn plan_placement(problem: &Problem, plan: &Plan, file: &Path, resized: bool) -> Result<Placement> {
    let (cell, shown) = (&problem.cell, file.display());
    if plan.cell != *cell {
        bail!("{cell}: the plan {shown} is of cell {}", plan.cell);
    }
    if plan.ports != problem.ports {
        bail!("{cell}: the plan {shown} has the ports {}, the CDL {}", plan.ports.join(" "), problem.ports.join(" "));
    }
    if plan.gates != problem.gates && !(resized && plan.gates < problem.gates) {
        bail!("{cell}: the plan {shown} has {} gate columns at {} sites, the grid {}", plan.gates, plan.sites, problem.gates);
    }
    if plan.rows != problem.grid.rows && !resized {
        bail!("{cell}: the Metal1 rows of the plan {shown} differ from those of the grid");
    }
    let cap = problem.threshold_cap();
    if plan.threshold == 0 || plan.threshold > cap {
        bail!("{cell}: the plan {shown} has threshold {}, outside 1 to {cap}", plan.threshold);
    }

    // Devices
    for number in 0..problem.devices.len().max(plan.devices.len()) {
        let (device, placed) = match (problem.devices.get(number), plan.devices.get(number)) {
            (Some(device), Some(placed)) => (device, placed),
            (Some(device), None) => bail!("{cell}: device {} of the CDL is not in the plan {shown}", device.name),
            (None, Some(placed)) => bail!("{cell}: device {} of the plan {shown} is not in the CDL", placed.name),
            (None, None) => unreachable!(),
        };
        let name = &device.name;
        if placed.name != *name {
            bail!("{cell}: the plan {shown} holds device {} where the CDL has {name}", placed.name);
        }
        if placed.n != device.n {
            let polarity = |n: bool| if n { "nmos" } else { "pmos" };
            bail!("{cell}: device {name} is {} in the CDL and {} in the plan {shown}", polarity(device.n), polarity(placed.n));
        }
        if placed.width != device.width && !resized {
            bail!("{cell}: device {name} is {} nm wide in the CDL and {} nm in the plan {shown}", device.width, placed.width);
        }
        let gate = &problem.nets[device.gate];
        if placed.net != *gate {
            bail!("{cell}: device {name} has gate net {gate} in the CDL and {} in the plan {shown}", placed.net);
        }
        if placed.gate >= problem.gates {
            let last = problem.gates - 1;
            bail!("{cell}: device {name} stands in gate column {} of the plan {shown}, past the last, {last}", placed.gate);
        }
    }

    // Breaks follow from the columns.
    let columns: Vec<usize> = plan.devices.iter().map(|placed| placed.gate).collect();
    let flipped: Vec<bool> = plan.devices.iter().map(|placed| placed.flipped).collect();
    let breaks = problem.breaks_of(&columns);
    if breaks != plan.breaks {
        bail!("{cell}: the plan {shown} has breaks at {:?}, where its columns make them {:?}", plan.breaks, breaks);
    }
    Ok(problem.placement_of(columns, flipped, breaks))
}

pub fn route_main(cells: &[String], out: &str, cdl: Option<&str>, proposals: Option<usize>, resized: bool) -> Result<()> {
    if cells.is_empty() {
        bail!("route needs at least one cell name");
    }
    if cdl.is_some() && cells.len() > 1 {
        bail!("route takes one cell with --cdl");
    }
    let grid = load_inputs(Path::new("build"))?;
    for name in cells {
        let path = cdl.map(str::to_string).unwrap_or_else(|| format!("cells/{name}.cdl"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("{name}: reading {path}"))?;
        let cell = parse_cdl(&text)?
            .into_iter()
            .find(|cell| cell.name == *name)
            .ok_or_else(|| anyhow!("{name}: {path} holds no subcircuit of that name"))?;
        let plan = route(&grid, &cell, Path::new(out), proposals, resized)?;
        println!(
            "{}: {} sites, threshold {}, {} Metal2 vertices, routed again on the placement of its plan",
            cell.name, plan.sites, plan.threshold, plan.metal2_count,
        );
    }
    Ok(())
}
