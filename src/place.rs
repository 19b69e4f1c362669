// ======================================================================
// place.rs    placement and routing through z3
// ======================================================================

use anyhow::{bail, Result};

pub fn main(cells: &[String], _out: &str) -> Result<()> {
    bail!("place not built for {cells:?}")
}
