// ======================================================================
// draw.rs    GDS and LEF from a solved plan
// ======================================================================

use anyhow::{bail, Result};

pub fn main(cells: &[String], _plan: &str, _gds: &str, _lef: &str) -> Result<()> {
    bail!("draw not built for {cells:?}")
}
