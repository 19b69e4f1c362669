// ======================================================================
// rules.rs    rule table from the kit's two DRC decks
// ======================================================================

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Width,
    Space,
    Enclosure,
    Extension,
    Area,
    Distance,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Sense {
    Min,
    Max,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Source {
    pub file:  String,
    pub line:  usize,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Rule {
    pub name:    String,
    pub kind:    Kind,
    pub sense:   Sense,
    pub value:   f64,
    pub sources: Vec<Source>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct RuleTable {
    pub grid_nm: i64,
    pub rules:   BTreeMap<String, Rule>,
}

impl RuleTable {
    pub fn from_kit(_pdk_root: &Path, kit: &str) -> Result<RuleTable> {
        bail!("rules reader not built for kit {kit}")
    }

    pub fn length_nm(&self, name: &str, kind: Kind) -> Result<i64> {
        bail!("rule {name} ({kind:?}) not available")
    }

    pub fn area_um2(&self, name: &str) -> Result<f64> {
        bail!("rule {name} (area) not available")
    }

    pub fn to_toml(&self) -> String {
        toml::to_string(self).unwrap_or_default()
    }

    pub fn from_toml(text: &str) -> Result<RuleTable> {
        Ok(toml::from_str(text)?)
    }
}
