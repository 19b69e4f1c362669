// ======================================================================
// template.rs    cell edge template measured from kit cells
// ======================================================================

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

// Lengths are whole nanometres in cell coordinates.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Band {
    pub y0: i64,
    pub y1: i64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Template {
    pub height:         i64,
    pub site:           i64,
    pub vss_rail:       Band,
    pub vdd_rail:       Band,
    pub nwell:          Band,
    pub nwell_overhang: i64,
    pub psd_nwell:      Band,
    pub psd_overhang:   i64,
    pub psd_tie:        Band,
    pub substrate_tie:  Band,
    pub well_tie:       Band,
    pub tie_contact:    i64,
    pub tie_pitch:      i64,
    pub tie_offset:     i64,
    pub metal1_pitch:   i64,
    pub metal1_offset:  i64,
    pub metal2_pitch:   i64,
    pub metal2_offset:  i64,
    pub clearance:      BTreeMap<String, i64>,
}

impl Template {
    pub fn from_kit(_pdk_root: &Path, kit: &str) -> Result<Template> {
        bail!("template not built for kit {kit}")
    }

    pub fn to_toml(&self) -> String {
        toml::to_string(self).unwrap_or_default()
    }

    pub fn from_toml(text: &str) -> Result<Template> {
        Ok(toml::from_str(text)?)
    }
}
