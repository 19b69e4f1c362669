// ======================================================================
// netlist.rs    CDL reader for transistor-level cells
// ======================================================================

use anyhow::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

// Sizes are whole nanometres.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name:     String,
    pub polarity: Polarity,
    pub model:    String,
    pub drain:    String,
    pub gate:     String,
    pub source:   String,
    pub bulk:     String,
    pub width:    i64,
    pub length:   i64,
    pub fingers:  u32,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Subckt {
    pub name:    String,
    pub ports:   Vec<String>,
    pub devices: Vec<Device>,
}

pub fn parse_cdl(_text: &str) -> Result<Vec<Subckt>> {
    bail!("CDL reader not built")
}
