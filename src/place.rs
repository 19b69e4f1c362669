// ======================================================================
// place.rs    placement and routing command
// ======================================================================

use anyhow::{bail, Context, Result};
use std::path::Path;

use crate::grid::{load_inputs, Grid};
use crate::netlist::{parse_cdl, Polarity, Subckt};
use crate::plan::Plan;
use crate::search::search;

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
