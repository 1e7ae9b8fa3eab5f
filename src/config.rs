// Bench configuration

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::kit::Corner;
use crate::liberty::MIN_SIDE_SAMPLES;

/// Least Monte Carlo sample count: two samples on each side of the mean.
pub const MIN_SAMPLES: u32 = 2 * MIN_SIDE_SAMPLES as u32;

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
        Config::parse(&text).with_context(|| format!("{} is not a valid configuration", path.display()))
    }

    pub fn parse(text: &str) -> Result<Config> {
        let config: Config = toml::from_str(text)?;
        config.check()?;
        Ok(config)
    }

    /// Checks the limits that the bench and the writer rely on.
    fn check(&self) -> Result<()> {
        let grid = &self.grid;
        if grid.start_points < 2 {
            bail!("grid.start_points = {}: an axis needs at least 2 points", grid.start_points);
        }
        if grid.max_points < grid.start_points {
            bail!(
                "grid.max_points = {} is below grid.start_points = {}",
                grid.max_points,
                grid.start_points
            );
        }
        check_cell_names(&self.cells.names)?;
        if self.monte_carlo.samples < MIN_SAMPLES {
            bail!(
                "monte_carlo.samples = {}: the early and late sigma need {MIN_SIDE_SAMPLES} samples on each side of the mean, so at least {MIN_SAMPLES}",
                self.monte_carlo.samples
            );
        }
        Ok(())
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

/// The cell list feeds make and file names, so a name must be one plain word and listed once.
fn check_cell_names(names: &[String]) -> Result<()> {
    if names.is_empty() {
        bail!("cells.names is empty: list at least one cell");
    }
    for (index, name) in names.iter().enumerate() {
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("cells.names entry \"{name}\" is not a cell name (letters, digits and _ only)");
        }
        if names[..index].contains(name) {
            bail!("cells.names lists {name} twice");
        }
    }
    Ok(())
}

/// Worker count from --jobs, else IGRAV_JOBS, else the core count. A set IGRAV_JOBS must be a positive whole number even
/// when --jobs overrides it, so a typing error in the environment is never passed over.
pub fn jobs(requested: Option<u32>, environment: Option<&std::ffi::OsStr>) -> Result<u32> {
    let from_environment = match environment {
        Some(text) => {
            let text = text.to_str().ok_or_else(|| anyhow!("IGRAV_JOBS is not valid text"))?;
            match text.trim().parse::<u32>() {
                Ok(count) if count >= 1 => Some(count),
                _ => bail!("IGRAV_JOBS = \"{text}\": it must be a whole number of worker processes, at least 1"),
            }
        }
        None => None,
    };
    if requested == Some(0) {
        bail!("--jobs 0: at least 1 worker process is needed");
    }
    Ok(requested
        .or(from_environment)
        .unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get() as u32).unwrap_or(1)))
}

#[cfg(test)]
mod tests {
    use std::ffi::OsStr;

    use super::*;

    const SHIPPED: &str = include_str!("../config/igrav.toml");

    /// The shipped configuration with one `key = value` line replaced.
    fn with(key: &str, value: &str) -> Result<Config> {
        let mut found = false;
        let text: Vec<String> = SHIPPED
            .lines()
            .map(|line| {
                if line.split('=').next().map(str::trim) == Some(key) {
                    found = true;
                    format!("{key} = {value}")
                } else {
                    line.to_string()
                }
            })
            .collect();
        assert!(found, "{key} is not in config/igrav.toml");
        Config::parse(&text.join("\n"))
    }

    /// The shipped configuration with the cell list replaced, since it spans several lines.
    fn with_names(value: &str) -> Result<Config> {
        let start = SHIPPED.find("names = [").expect("names in config/igrav.toml");
        let end = start + SHIPPED[start..].find(']').expect("end of names");
        Config::parse(&format!("{}names = {value}{}", &SHIPPED[..start], &SHIPPED[end + 1..]))
    }

    fn error(result: Result<Config>) -> String {
        format!("{:#}", result.expect_err("the configuration was accepted"))
    }

    #[test]
    fn shipped_configuration_loads() {
        let config = Config::parse(SHIPPED).unwrap();
        assert!(config.monte_carlo.samples >= MIN_SAMPLES);
    }

    #[test]
    fn start_points_limit() {
        assert_eq!(with("start_points", "2").unwrap().grid.start_points, 2);
        assert!(error(with("start_points", "1")).contains("grid.start_points = 1"));
        assert!(error(with("start_points", "0")).contains("grid.start_points = 0"));
    }

    #[test]
    fn max_points_limit() {
        assert_eq!(with("max_points", "5").unwrap().grid.max_points, 5);
        assert!(error(with("max_points", "4")).contains("grid.max_points = 4 is below grid.start_points = 5"));
        assert!(error(with("max_points", "0")).contains("grid.max_points = 0"));
    }

    #[test]
    fn sample_count_limit() {
        assert_eq!(with("samples", "4").unwrap().monte_carlo.samples, 4);
        assert!(error(with("samples", "3")).contains("monte_carlo.samples = 3"));
        assert!(error(with("samples", "0")).contains("monte_carlo.samples = 0"));
    }

    #[test]
    fn garbled_value_names_the_key() {
        assert!(error(with("samples", "\"fifty\"")).contains("samples"));
        assert!(error(with("samples", "-1")).contains("samples"));
    }

    #[test]
    fn cell_names_are_plain_and_listed_once() {
        let one = with_names("[\"sky130_fd_sc_hd__lpflow_clkinvkapwr_1\"]").unwrap();
        assert_eq!(one.cells.names, ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"]);
        for (value, expected) in [
            ("[]", "cells.names is empty"),
            ("[\"a_1\", \"b_1\", \"a_1\"]", "lists a_1 twice"),
            ("[\"a_1 b_1\"]", "\"a_1 b_1\" is not a cell name"),
            ("[\"\"]", "\"\" is not a cell name"),
            ("[\"a_1$(shell)\"]", "is not a cell name"),
            ("\"a_1\"", "names"),
        ] {
            let message = error(with_names(value));
            println!("names = {value}: {message}");
            assert!(message.contains(expected), "{value}: {message}");
        }
    }

    #[test]
    fn job_count_limit() {
        assert_eq!(jobs(Some(1), None).unwrap(), 1);
        assert_eq!(jobs(Some(3), Some(OsStr::new("2"))).unwrap(), 3);
        assert_eq!(jobs(None, Some(OsStr::new("1"))).unwrap(), 1);
        assert!(jobs(None, None).unwrap() >= 1);
        assert!(format!("{}", jobs(Some(0), None).unwrap_err()).contains("--jobs 0"));
        for text in ["0", "-1", "two", "", "1.5"] {
            let message = format!("{}", jobs(None, Some(OsStr::new(text))).unwrap_err());
            assert!(message.contains("IGRAV_JOBS"), "{text}: {message}");
        }

        // a bad IGRAV_JOBS fails even under --jobs
        assert!(format!("{}", jobs(Some(2), Some(OsStr::new("0"))).unwrap_err()).contains("IGRAV_JOBS"));
    }
}
