// ======================================================================
// check.rs    device counts, clock counts and static check
// ======================================================================

use anyhow::{bail, Result};

pub fn main(cells: &[String], _expect: Option<Vec<String>>) -> Result<()> {
    bail!("check not built for {cells:?}")
}
