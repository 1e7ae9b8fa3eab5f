// Bench configuration

use std::path::Path;

use anyhow::{anyhow, Context, Result};
use serde::Deserialize;

use crate::kit::Corner;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit: String,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub cells: Cells,
    pub grid: Grid,
    pub monte_carlo: MonteCarlo,
    pub bench: Bench,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cells {
    pub names: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub slew_first_ns: f64,
    pub slew_last_ns: f64,
    pub load_first_ff: f64,
    pub start_points: usize,
    pub max_points: usize,
    pub refine_percent: f64,
    pub refine_ps: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MonteCarlo {
    pub samples: u32,
    pub first_seed: u64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bench {
    pub step_divisor: f64,
    pub step_min_ps: f64,
    pub step_max_ps: f64,
    pub leakage_gmin: f64,
    pub capacitance_slew_ns: f64,
    pub capacitance_load_ff: f64,
}

impl Config {
    pub fn read(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        toml::from_str(&text).with_context(|| format!("{} cannot be parsed", path.display()))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|corner| corner.name == name)
            .ok_or_else(|| anyhow!("corner {name} is not in the configuration"))
    }

    /// Seed of Monte Carlo sample k (1-based): results do not depend on the worker count.
    pub fn seed(&self, sample: u32) -> u64 {
        self.monte_carlo.first_seed + u64::from(sample) - 1
    }
}
