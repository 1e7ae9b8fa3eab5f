// Bench configuration

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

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
    pub sigma_check: SigmaCheck,
    pub bench: Bench,
    pub constraints: Constraints,
    pub devices: Devices,
    pub library: Library,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cells {
    pub names: Vec<String>,
}

/// Corners whose library is written, and what `make test` builds afresh at each. Every other cell file and
/// reference is taken from its committed copy, which `make all` refreshes.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Library {
    pub corners: Vec<String>,
    pub fresh_cells: BTreeMap<String, Vec<String>>,
    pub fresh_references: BTreeMap<String, Vec<String>>,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub slew_first_ns: f64,
    pub slew_last_ns: f64,
    pub load_first_ff: f64,
    pub start_points: usize,
    pub max_points: usize,
    pub refine_percent: f64,
    pub refine_ps: f64,
    /// first Monte Carlo samples run at the cell centres
    pub sigma_probe_samples: u32,
    pub refine_sigma_percent: f64,
    pub refine_sigma_ps: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct MonteCarlo {
    pub samples: u32,
    pub first_seed: u64,
}

/// The independent reference run of the sigma check.
#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct SigmaCheck {
    pub samples: u32,
    pub first_seed: u64,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Bench {
    pub step_divisor: f64,
    pub edge_step_divisor: f64,
    pub step_min_ps: f64,
    pub step_max_ps: f64,
    pub pilot_samples: u32,
    pub pilot_first_seed: u64,
    pub window_sigmas: f64,
    pub window_transitions: f64,
    pub leakage_gmin: f64,
    pub capacitance_slew_ns: f64,
    pub capacitance_load_ff: f64,
}

/// Setup, hold and pulse width of a latch, taken on the nominal sample alone.
#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Constraints {
    /// transition axis of the related and of the constrained pin
    pub slews_ns: Vec<f64>,
    pub bisection_steps: u32,
    /// setup fails when the D to Q delay grows by this share of the transparent delay or more
    pub setup_delay_growth: f64,
    /// hold fails when Q leaves its stored rail by more than this share of the swing
    pub hold_glitch: f64,
}

/// Least point count of the constraint transition axis.
pub const MIN_CONSTRAINT_SLEWS: usize = 3;

/// Most bisection steps. Thirty steps split a 10 ns bracket to 10 as, far below any time step.
pub const MAX_BISECTION_STEPS: u32 = 30;

impl Constraints {
    fn check(&self, grid: &Grid) -> Result<()> {
        let slews = &self.slews_ns;
        if slews.len() < MIN_CONSTRAINT_SLEWS {
            bail!("constraints.slews_ns has {} points: the axis needs at least {MIN_CONSTRAINT_SLEWS}", slews.len());
        }
        if let Some(bad) = slews.iter().find(|slew| !(slew.is_finite() && **slew > 0.0)) {
            bail!("constraints.slews_ns holds {bad}, which is not a positive transition");
        }
        if let Some(pair) = slews.windows(2).find(|pair| pair[1] <= pair[0]) {
            bail!("constraints.slews_ns must rise strictly, but {} follows {}", pair[1], pair[0]);
        }

        // span the same transitions as the delay tables, so no constraint is extrapolated
        let (first, last) = (slews[0], slews[slews.len() - 1]);
        if first != grid.slew_first_ns || last != grid.slew_last_ns {
            bail!(
                "constraints.slews_ns runs from {first} to {last} ns, where the grid's slews run from {} to {} ns",
                grid.slew_first_ns,
                grid.slew_last_ns
            );
        }

        if !(1..=MAX_BISECTION_STEPS).contains(&self.bisection_steps) {
            bail!("constraints.bisection_steps = {}: it must lie from 1 to {MAX_BISECTION_STEPS}", self.bisection_steps);
        }
        if !(self.setup_delay_growth.is_finite() && self.setup_delay_growth > 0.0 && self.setup_delay_growth < 1.0) {
            bail!("constraints.setup_delay_growth = {}: it must lie between 0 and 1, both excluded", self.setup_delay_growth);
        }
        if !(self.hold_glitch.is_finite() && self.hold_glitch > 0.0 && self.hold_glitch < 0.5) {
            bail!(
                "constraints.hold_glitch = {}: it must lie between 0 and 0.5 of the swing, both excluded, since a glitch past half the swing is a new value",
                self.hold_glitch
            );
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    /// prefix of the kit's subcircuit names
    pub prefix: String,
    /// device kinds measured at every size of their polarity in the cells, besides the cells' own
    pub kinds: Vec<String>,
    pub gmin: f64,
    pub step_mv: f64,
    pub samples: u32,
    /// Monte Carlo samples compared with the batch-mode check, after the nominal point
    pub check_samples: u32,
    /// first seed of each seed set
    pub seed_sets: BTreeMap<String, u64>,
    pub fresh_sets: FreshSets,
}

/// Candidate sets on seeds of their own, run as one set of `sets` x `samples` samples.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FreshSets {
    pub first_seed: u64,
    pub sets: u32,
}

/// Seed set and folder name of the fresh candidate sets.
pub const FRESH_SET: &str = "fresh";

/// Gate voltage of the SS point, a whole number of sweep steps.
pub const SS_GATE_MV: f64 = 10.0;

impl Devices {
    fn check(&self) -> Result<()> {
        if !(self.gmin.is_finite() && self.gmin > 0.0) {
            bail!("devices.gmin = {}: it must be a positive conductance", self.gmin);
        }
        let steps = SS_GATE_MV / self.step_mv;
        if !(self.step_mv.is_finite() && self.step_mv > 0.0) || (steps - steps.round()).abs() > 1e-9 {
            bail!("devices.step_mv = {}: it must be positive and divide the {SS_GATE_MV} mV of the SS point", self.step_mv);
        }
        if self.check_samples < 1 {
            bail!("devices.check_samples = 0: the check needs at least one Monte Carlo sample");
        }
        if self.samples < self.check_samples {
            bail!("devices.samples = {} is below devices.check_samples = {}", self.samples, self.check_samples);
        }

        // name every kind once, as a plain word
        for (index, kind) in self.kinds.iter().enumerate() {
            if kind.is_empty() || !kind.chars().all(|character| character.is_ascii_alphanumeric() || character == '_') {
                bail!("devices.kinds entry {kind:?} is not a device name (letters, digits and _ only)");
            }
            if self.kinds[..index].contains(kind) {
                bail!("devices.kinds lists {kind} twice");
            }
        }

        // check set names and first seeds
        if self.seed_sets.is_empty() {
            bail!("devices.seed_sets is empty");
        }
        for (name, first) in &self.seed_sets {
            if name.is_empty() || !name.chars().all(|character| character.is_ascii_alphanumeric()) {
                bail!("devices.seed_sets: set name {name:?} must be letters and digits, since it names a folder");
            }
            if name == FRESH_SET {
                bail!("devices.seed_sets: {FRESH_SET} is the folder of devices.fresh_sets");
            }
            if *first < 1 {
                bail!("devices.seed_sets.{name} = 0: seeds start at 1");
            }
        }
        if self.fresh_sets.first_seed < 1 {
            bail!("devices.fresh_sets.first_seed = 0: seeds start at 1");
        }
        if self.fresh_sets.sets < 1 {
            bail!("devices.fresh_sets.sets = 0: it must hold at least one set");
        }

        // keep every seed in one set only
        let ranges: Vec<(&str, u64, u64)> = self
            .seed_sets
            .keys()
            .map(String::as_str)
            .chain([FRESH_SET])
            .map(|name| {
                let first = self.first_seed(name)?;
                Ok((name, first, first + u64::from(self.set_samples(name)?) - 1))
            })
            .collect::<Result<_>>()?;
        for (index, (name, first, last)) in ranges.iter().enumerate() {
            for (other, other_first, other_last) in &ranges[index + 1..] {
                if first <= other_last && other_first <= last {
                    bail!("devices.seed_sets: {name} (seeds {first} to {last}) and {other} (seeds {other_first} to {other_last}) overlap");
                }
            }
        }
        Ok(())
    }

    /// First seed of a seed set or of the fresh sets.
    pub fn first_seed(&self, set: &str) -> Result<u64> {
        if set == FRESH_SET {
            return Ok(self.fresh_sets.first_seed);
        }
        self.seed_sets.get(set).copied().ok_or_else(|| {
            let names: Vec<&str> = self.seed_sets.keys().map(String::as_str).collect();
            anyhow!("seed set {set} is not in devices.seed_sets ({}) and is not {FRESH_SET}", names.join(", "))
        })
    }

    /// Sample count of a set. The fresh sets run as one set of all their samples.
    pub fn set_samples(&self, set: &str) -> Result<u32> {
        self.first_seed(set)?;
        if set != FRESH_SET {
            return Ok(self.samples);
        }
        self.fresh_sets
            .sets
            .checked_mul(self.samples)
            .ok_or_else(|| anyhow!("devices.fresh_sets.sets = {} x devices.samples = {} is too many samples", self.fresh_sets.sets, self.samples))
    }

    /// Whether a folder name is that of a seed set or of the fresh sets.
    pub fn is_set(&self, name: &str) -> bool {
        name == FRESH_SET || self.seed_sets.contains_key(name)
    }

    /// Seed of device sample k (1-based) in a set.
    pub fn seed(&self, set: &str, sample: u32) -> Result<u64> {
        Ok(self.first_seed(set)? + u64::from(sample) - 1)
    }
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
        if grid.sigma_probe_samples < MIN_SAMPLES || grid.sigma_probe_samples > self.monte_carlo.samples {
            bail!(
                "grid.sigma_probe_samples = {}: the probes take the first samples of the Monte Carlo, so from {MIN_SAMPLES} to monte_carlo.samples = {}",
                grid.sigma_probe_samples,
                self.monte_carlo.samples
            );
        }
        if !(grid.refine_sigma_percent > 0.0 && grid.refine_sigma_ps > 0.0) {
            bail!("grid.refine_sigma_percent and grid.refine_sigma_ps must both be above 0");
        }
        self.devices.check()?;
        self.constraints.check(grid)?;
        check_cell_names(&self.cells.names)?;
        self.check_library()?;
        if self.monte_carlo.samples < MIN_SAMPLES {
            bail!(
                "monte_carlo.samples = {}: the early and late sigma need {MIN_SIDE_SAMPLES} samples on each side of the mean, so at least {MIN_SAMPLES}",
                self.monte_carlo.samples
            );
        }

        // the reference draws its own mismatch, so its seeds must not meet the bench's
        let reference = &self.sigma_check;
        if reference.samples < MIN_SAMPLES {
            bail!("sigma_check.samples = {}: the reference needs at least {MIN_SAMPLES}", reference.samples);
        }
        if reference.first_seed < 1 {
            bail!("sigma_check.first_seed = 0: seeds start at 1");
        }
        let (first, last) = (self.monte_carlo.first_seed, self.seed(self.monte_carlo.samples));
        let (reference_first, reference_last) = (reference.first_seed, self.reference_seed(reference.samples));
        if reference_first <= last && first <= reference_last {
            bail!(
                "sigma_check seeds {reference_first} to {reference_last} overlap the bench's seeds {first} to {last}"
            );
        }
        self.check_bench()
    }

    /// Checks the time-step settings and keeps the pilot seeds clear of every other seed set.
    fn check_bench(&self) -> Result<()> {
        let bench = &self.bench;
        if !(bench.step_min_ps > 0.0 && bench.step_max_ps >= bench.step_min_ps && bench.step_divisor > 0.0) {
            bail!(
                "bench.step_min_ps = {}, step_max_ps = {}, step_divisor = {}: the steps must be positive and min at most max",
                bench.step_min_ps,
                bench.step_max_ps,
                bench.step_divisor
            );
        }
        if !(bench.edge_step_divisor.is_finite() && bench.edge_step_divisor >= 1.0) {
            bail!("bench.edge_step_divisor = {}: it must be at least 1", bench.edge_step_divisor);
        }
        if bench.pilot_samples < 2 {
            bail!("bench.pilot_samples = {}: the spread of the edges needs at least 2 pilot samples", bench.pilot_samples);
        }
        if !(bench.window_sigmas.is_finite() && bench.window_sigmas > 0.0) {
            bail!("bench.window_sigmas = {}: it must be a positive number", bench.window_sigmas);
        }
        if !(bench.window_transitions.is_finite() && bench.window_transitions >= 1.0) {
            bail!(
                "bench.window_transitions = {}: it must be at least 1, so that an edge at its nominal time lies inside its window",
                bench.window_transitions
            );
        }
        if bench.pilot_first_seed < 1 {
            bail!("bench.pilot_first_seed = 0: seeds start at 1");
        }
        let pilots = (bench.pilot_first_seed, self.pilot_seed(bench.pilot_samples));
        for (name, first, last) in [
            ("the bench's", self.monte_carlo.first_seed, self.seed(self.monte_carlo.samples)),
            ("sigma_check", self.sigma_check.first_seed, self.reference_seed(self.sigma_check.samples)),
        ] {
            if pilots.0 <= last && first <= pilots.1 {
                bail!("bench pilot seeds {} to {} overlap {name} seeds {first} to {last}", pilots.0, pilots.1);
            }
        }
        Ok(())
    }

    /// Keeps the library's corners and fixed lists to configured corners and cells, each listed once.
    fn check_library(&self) -> Result<()> {
        let library = &self.library;
        if library.corners.is_empty() {
            bail!("library.corners is empty: list at least one corner");
        }
        for (index, corner) in library.corners.iter().enumerate() {
            self.corner(corner).with_context(|| format!("library.corners lists {corner}"))?;
            if library.corners[..index].contains(corner) {
                bail!("library.corners lists {corner} twice");
            }
        }
        for (key, lists) in [("fresh_cells", &library.fresh_cells), ("fresh_references", &library.fresh_references)] {
            for (corner, cells) in lists {
                if !library.corners.contains(corner) {
                    bail!("library.{key} has a list for {corner}, which is not one of library.corners");
                }
                for (index, cell) in cells.iter().enumerate() {
                    if !self.cells.names.contains(cell) {
                        bail!("library.{key}.{corner} lists {cell}, which is not in cells.names");
                    }
                    if cells[..index].contains(cell) {
                        bail!("library.{key}.{corner} lists {cell} twice");
                    }
                }
            }
        }
        Ok(())
    }

    /// Cells that `make test` characterises afresh at a corner.
    pub fn fresh_cells(&self, corner: &str) -> &[String] {
        self.library.fresh_cells.get(corner).map_or(&[], Vec::as_slice)
    }

    /// Cells whose sigma reference `make test` runs again at a corner.
    pub fn fresh_references(&self, corner: &str) -> &[String] {
        self.library.fresh_references.get(corner).map_or(&[], Vec::as_slice)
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

    /// Seed of pilot sample k (1-based), which sets the bench's step windows.
    pub fn pilot_seed(&self, sample: u32) -> u64 {
        self.bench.pilot_first_seed + u64::from(sample) - 1
    }

    /// Seed of sample k (1-based) of the sigma reference.
    pub fn reference_seed(&self, sample: u32) -> u64 {
        self.sigma_check.first_seed + u64::from(sample) - 1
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

    /// The shipped configuration with one `key = value` line replaced. A key may name its table, as in
    /// `devices.samples`.
    fn with(key: &str, value: &str) -> Result<Config> {
        let (table, name) = key.rsplit_once('.').map_or((None, key), |(table, name)| (Some(table), name));
        let mut current = String::new();
        let mut found = 0;
        let text: Vec<String> = SHIPPED
            .lines()
            .map(|line| {
                let trimmed = line.trim();
                if trimmed.starts_with('[') {
                    current = trimmed.trim_matches(|character| character == '[' || character == ']').to_string();
                }
                let in_table = table.is_none_or(|table| table == current);
                if in_table && line.split('=').next().map(str::trim) == Some(name) {
                    found += 1;
                    format!("{name} = {value}")
                } else {
                    line.to_string()
                }
            })
            .collect();
        assert_eq!(found, 1, "{key} is not in config/igrav.toml exactly once");
        Config::parse(&text.join("\n"))
    }

    /// The shipped configuration with the cell list replaced, since it spans several lines.
    fn with_names(value: &str) -> Result<Config> {
        let start = SHIPPED.find("names = [").expect("names in config/igrav.toml");
        let end = start + SHIPPED[start..].find(']').expect("end of names");
        let text = format!("{}names = {value}{}", &SHIPPED[..start], &SHIPPED[end + 1..]);
        Config::parse(&replace_library(&text, "[library]\ncorners = [\"tt\"]\nfresh_cells = {}\nfresh_references = {}"))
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
    fn sigma_probe_limits() {
        assert_eq!(with("sigma_probe_samples", "4").unwrap().grid.sigma_probe_samples, 4);
        assert_eq!(with("sigma_probe_samples", "50").unwrap().grid.sigma_probe_samples, 50);
        assert!(error(with("sigma_probe_samples", "3")).contains("grid.sigma_probe_samples = 3"));
        assert!(error(with("sigma_probe_samples", "51")).contains("grid.sigma_probe_samples = 51"));
        assert!(error(with("refine_sigma_ps", "0.0")).contains("refine_sigma_ps"));
        assert!(error(with("refine_sigma_percent", "-1.0")).contains("refine_sigma_percent"));
    }

    #[test]
    fn sample_count_limit() {
        let four = SHIPPED.replacen("\nsamples = 50", "\nsamples = 4", 1).replacen("sigma_probe_samples = 50", "sigma_probe_samples = 4", 1);
        assert_eq!(Config::parse(&four).unwrap().monte_carlo.samples, 4);
        assert!(error(with("monte_carlo.samples", "3")).contains("monte_carlo.samples = 3"));
        assert!(error(with("monte_carlo.samples", "0")).contains("monte_carlo.samples = 0"));
    }

    #[test]
    fn reference_seeds_stay_clear_of_the_bench() {
        let config = Config::parse(SHIPPED).unwrap();
        assert_eq!((config.reference_seed(1), config.reference_seed(200)), (5001, 5200));

        // bench seeds 1 to 50: the reference may start at 51, not at 50
        assert_eq!(with("sigma_check.first_seed", "51").unwrap().sigma_check.first_seed, 51);
        let message = error(with("sigma_check.first_seed", "50"));
        println!("{message}");
        assert!(message.contains("sigma_check seeds 50 to 249 overlap the bench's seeds 1 to 50"));

        // a reference that ends just below the bench's first seed is clear of it too
        let below = with("monte_carlo.first_seed", "5201").unwrap();
        assert_eq!(below.seed(1), 5201);
        assert!(error(with("monte_carlo.first_seed", "5200")).contains("overlap"));
        assert!(error(with("sigma_check.first_seed", "0")).contains("sigma_check.first_seed = 0"));
    }

    #[test]
    fn pilot_limits() {
        let config = Config::parse(SHIPPED).unwrap();
        assert_eq!((config.pilot_seed(1), config.pilot_seed(config.bench.pilot_samples)), (9001, 9008));
        assert_eq!(with("bench.pilot_samples", "2").unwrap().bench.pilot_samples, 2);
        assert!(error(with("bench.pilot_samples", "1")).contains("bench.pilot_samples = 1"));
        assert!(error(with("bench.window_sigmas", "0.0")).contains("bench.window_sigmas = 0"));
        assert!(with("bench.window_sigmas", "0.01").is_ok());
        assert!(error(with("bench.edge_step_divisor", "0.99")).contains("bench.edge_step_divisor = 0.99"));
        assert!(with("bench.edge_step_divisor", "1.0").is_ok());
        assert!(error(with("bench.window_transitions", "0.99")).contains("bench.window_transitions = 0.99"));
        assert!(with("bench.window_transitions", "1.0").is_ok());
        assert!(error(with("bench.step_min_ps", "0.0")).contains("bench.step_min_ps = 0"));
        assert!(error(with("bench.step_max_ps", "0.4")).contains("step_max_ps = 0.4"));
        assert!(error(with("bench.pilot_first_seed", "0")).contains("seeds start at 1"));
    }

    #[test]
    fn constraint_axis_limits() {
        let config = Config::parse(SHIPPED).unwrap();
        assert_eq!(config.constraints.slews_ns, [0.01, 0.5, 1.5]);
        assert_eq!(with("constraints.slews_ns", "[0.01, 0.1, 0.5, 1.5]").unwrap().constraints.slews_ns.len(), 4);
        for (value, expected) in [
            ("[0.01, 1.5]", "constraints.slews_ns has 2 points: the axis needs at least 3"),
            ("[]", "has 0 points"),
            ("[0.01, 0.5, 0.5, 1.5]", "must rise strictly, but 0.5 follows 0.5"),
            ("[0.01, 0.6, 0.5, 1.5]", "must rise strictly, but 0.5 follows 0.6"),
            ("[0.01, -0.5, 1.5]", "holds -0.5, which is not a positive transition"),
            ("[0.01, nan, 1.5]", "holds NaN"),
            ("[0.011, 0.5, 1.5]", "runs from 0.011 to 1.5 ns, where the grid's slews run from 0.01 to 1.5 ns"),
            ("[0.009, 0.5, 1.5]", "runs from 0.009 to 1.5 ns"),
            ("[0.01, 0.5, 1.49]", "runs from 0.01 to 1.49 ns"),
            ("[0.01, 0.5, 1.51]", "runs from 0.01 to 1.51 ns"),
            ("[0.01, \"half\", 1.5]", "slews_ns"),
        ] {
            let message = error(with("constraints.slews_ns", value));
            println!("slews_ns = {value}: {message}");
            assert!(message.contains(expected), "{value}: {message}");
        }
    }

    #[test]
    fn constraint_search_limits() {
        for steps in ["1", "12", "30"] {
            assert_eq!(with("constraints.bisection_steps", steps).unwrap().constraints.bisection_steps.to_string(), steps);
        }
        assert!(error(with("constraints.bisection_steps", "0")).contains("constraints.bisection_steps = 0: it must lie from 1 to 30"));
        assert!(error(with("constraints.bisection_steps", "31")).contains("constraints.bisection_steps = 31"));
        assert!(error(with("constraints.bisection_steps", "-1")).contains("bisection_steps"));

        for growth in ["1e-6", "0.999999"] {
            assert!(with("constraints.setup_delay_growth", growth).is_ok(), "{growth}");
        }
        for growth in ["0.0", "1.0", "-0.1", "nan"] {
            let message = error(with("constraints.setup_delay_growth", growth));
            println!("setup_delay_growth = {growth}: {message}");
            assert!(message.contains("constraints.setup_delay_growth = ") && message.contains("between 0 and 1"), "{message}");
        }

        for glitch in ["1e-6", "0.4999"] {
            assert!(with("constraints.hold_glitch", glitch).is_ok(), "{glitch}");
        }
        for glitch in ["0.0", "0.5", "inf"] {
            let message = error(with("constraints.hold_glitch", glitch));
            println!("hold_glitch = {glitch}: {message}");
            assert!(message.contains("constraints.hold_glitch = ") && message.contains("between 0 and 0.5"), "{message}");
        }

        // the section is required
        let start = SHIPPED.find("[constraints]").expect("[constraints] in config/igrav.toml");
        let end = start + SHIPPED[start..].find("[devices]").expect("[devices] after [constraints]");
        let message = format!("{:#}", Config::parse(&format!("{}{}", &SHIPPED[..start], &SHIPPED[end..])).unwrap_err());
        println!("{message}");
        assert!(message.contains("constraints"), "{message}");
    }

    #[test]
    fn pilot_seeds_stay_clear_of_the_samples_and_the_reference() {
        // samples 1 to 50: eight pilots may start at 51, not at 50; the reference holds 5001 to 5200
        assert!(with("bench.pilot_first_seed", "51").is_ok());
        let message = error(with("bench.pilot_first_seed", "50"));
        println!("{message}");
        assert!(message.contains("bench pilot seeds 50 to 57 overlap the bench's seeds 1 to 50"));
        assert!(with("bench.pilot_first_seed", "4994").is_err());
        assert!(with("bench.pilot_first_seed", "4993").is_ok());
        assert!(error(with("bench.pilot_first_seed", "5200")).contains("overlap sigma_check seeds 5001 to 5200"));
        assert!(with("bench.pilot_first_seed", "5201").is_ok());
    }

    #[test]
    fn reference_sample_count_limit() {
        assert_eq!(with("sigma_check.samples", "4").unwrap().sigma_check.samples, 4);
        assert!(error(with("sigma_check.samples", "3")).contains("sigma_check.samples = 3"));
        assert!(error(with("sigma_check.samples", "\"many\"")).contains("samples"));
    }

    #[test]
    fn garbled_value_names_the_key() {
        assert!(error(with("monte_carlo.samples", "\"fifty\"")).contains("samples"));
        assert!(error(with("monte_carlo.samples", "-1")).contains("samples"));
    }

    #[test]
    fn device_limits() {
        let config = Config::parse(SHIPPED).unwrap();
        assert_eq!(config.devices.seed("A", 1).unwrap(), 1);
        assert_eq!(config.devices.seed("B", 50).unwrap(), 1050);
        assert_eq!(config.devices.seed("C", 50).unwrap(), 2050);
        let message = config.devices.seed("D", 1).unwrap_err().to_string();
        println!("{message}");
        assert!(message.contains("seed set D is not in devices.seed_sets (A, B, C) and is not fresh"));

        assert!(error(with("devices.gmin", "-1e-18")).contains("devices.gmin"));
        assert!(error(with("devices.step_mv", "3.0")).contains("devices.step_mv = 3"));
        assert_eq!(with("devices.step_mv", "2.5").unwrap().devices.step_mv, 2.5);
        assert!(error(with("devices.check_samples", "0")).contains("devices.check_samples = 0"));
        assert_eq!(with("devices.samples", "3").unwrap().devices.samples, 3);
        assert!(error(with("devices.samples", "2")).contains("devices.samples = 2 is below devices.check_samples = 3"));
    }

    #[test]
    fn fresh_sets_run_as_one_set() {
        let config = Config::parse(SHIPPED).unwrap();
        let devices = &config.devices;
        assert_eq!((devices.first_seed(FRESH_SET).unwrap(), devices.set_samples(FRESH_SET).unwrap()), (3001, 500));
        assert_eq!(devices.seed(FRESH_SET, 500).unwrap(), 3500);
        assert_eq!(devices.set_samples("A").unwrap(), 50);
        assert!(devices.is_set("fresh") && devices.is_set("C") && !devices.is_set("reltol_1e-4"));
        assert!(error(with("devices.fresh_sets", "{ first_seed = 3001, sets = 0 }")).contains("devices.fresh_sets.sets = 0"));
        assert!(error(with("devices.fresh_sets", "{ first_seed = 0, sets = 10 }")).contains("seeds start at 1"));
        assert!(error(with("devices.fresh_sets", "{ first_seed = 3001 }")).contains("sets"));
        assert!(error(with("devices.seed_sets", "{ A = 1, fresh = 1001 }")).contains("fresh is the folder of devices.fresh_sets"));
    }

    #[test]
    fn seed_sets_must_not_overlap() {
        // B from seed 50 shares seed 50 with A, from 51 it does not
        assert!(error(with("devices.seed_sets", "{ A = 1, B = 50 }")).contains("A (seeds 1 to 50) and B (seeds 50 to 99) overlap"));
        assert!(with("devices.seed_sets", "{ A = 1, B = 51 }").is_ok());
        assert!(error(with("devices.seed_sets", "{ B = 1001, A = 952 }")).contains("overlap"));
        assert!(error(with("devices.seed_sets", "{ A = 0 }")).contains("seeds start at 1"));
        assert!(error(with("devices.seed_sets", "{ \"A/B\" = 1 }")).contains("letters and digits"));
        assert!(error(with("devices.seed_sets", "{}")).contains("devices.seed_sets is empty"));

        // the fresh sets hold seeds 3001 to 3500: C may end at 3000 and D start at 3501
        let message = error(with("devices.seed_sets", "{ A = 1, B = 1001, C = 2952 }"));
        println!("{message}");
        assert!(message.contains("C (seeds 2952 to 3001) and fresh (seeds 3001 to 3500) overlap"));
        assert!(with("devices.seed_sets", "{ A = 1, B = 1001, C = 2951 }").is_ok());
        assert!(error(with("devices.seed_sets", "{ A = 1, B = 1001, C = 2001, D = 3500 }")).contains("D (seeds 3500 to 3549) and fresh"));
        assert!(with("devices.seed_sets", "{ A = 1, B = 1001, C = 2001, D = 3501 }").is_ok());
        assert!(error(with("devices.fresh_sets", "{ first_seed = 2050, sets = 10 }")).contains("C (seeds 2001 to 2050) and fresh (seeds 2050 to 2549) overlap"));
        assert!(with("devices.fresh_sets", "{ first_seed = 2051, sets = 10 }").is_ok());

        // more samples per set widen every range, the fresh one tenfold
        assert!(with("devices.samples", "1000").is_ok());
        assert!(error(with("devices.samples", "1001")).contains("A (seeds 1 to 1001) and B (seeds 1001 to 2001) overlap"));
    }

    #[test]
    fn device_kinds_are_plain_and_listed_once() {
        assert_eq!(with("devices.kinds", "[]").unwrap().devices.kinds.len(), 0);
        assert!(error(with("devices.kinds", "[\"nfet_01v8\", \"nfet_01v8\"]")).contains("devices.kinds lists nfet_01v8 twice"));
        assert!(error(with("devices.kinds", "[\"nfet 01v8\"]")).contains("\"nfet 01v8\" is not a device name"));
        assert!(error(with("devices.kinds", "[\"\"]")).contains("is not a device name"));
        assert!(error(with("devices.kinds", "\"nfet_01v8\"")).contains("kinds"));

        // the hand-written size list of earlier configurations is refused
        let prefix = "prefix = \"sky130_fd_pr__\"";
        let old = SHIPPED.replacen(prefix, &format!("{prefix}\nlength_um = 0.15"), 1);
        assert!(format!("{:#}", Config::parse(&old).unwrap_err()).contains("length_um"));
        let old = format!("{SHIPPED}\n[[devices.device]]\nname = \"nfet_01v8\"\nwidths_um = [0.42]\n");
        assert!(format!("{:#}", Config::parse(&old).unwrap_err()).contains("device"));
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

    fn replace_library(text: &str, value: &str) -> String {
        let start = text.find("\n[library]\n").expect("[library] in config/igrav.toml") + 1;
        let end = start + text[start..].find("\n[grid]\n").expect("[grid] after [library]") + 1;
        format!("{}{value}\n{}", &text[..start], &text[end..])
    }

    /// The shipped configuration with the [library] tables replaced.
    fn with_library(value: &str) -> Result<Config> {
        Config::parse(&replace_library(SHIPPED, value))
    }

    #[test]
    fn library_lists_name_configured_corners_and_cells() {
        let config = Config::parse(SHIPPED).unwrap();
        assert!(config.fresh_references("tt").len() <= config.fresh_cells("tt").len());
        assert!(config.fresh_cells("nokit").is_empty());
        let cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
        let good = with_library(&format!("[library]\ncorners = [\"tt\", \"ff\"]\nfresh_cells = {{ ff = [\"{cell}\"] }}\nfresh_references = {{}}")).unwrap();
        assert_eq!(good.fresh_cells("ff"), [cell.to_string()]);
        assert!(good.fresh_cells("tt").is_empty());
        for (value, expected) in [
            ("corners = []\nfresh_cells = {}\nfresh_references = {}".to_string(), "library.corners is empty"),
            ("corners = [\"nokit\"]\nfresh_cells = {}\nfresh_references = {}".to_string(), "library.corners lists nokit"),
            ("corners = [\"tt\", \"tt\"]\nfresh_cells = {}\nfresh_references = {}".to_string(), "lists tt twice"),
            (format!("corners = [\"tt\"]\nfresh_cells = {{ ss = [\"{cell}\"] }}\nfresh_references = {{}}"), "fresh_cells has a list for ss"),
            ("corners = [\"tt\"]\nfresh_cells = {}\nfresh_references = { tt = [\"nokit_1\"] }".to_string(), "fresh_references.tt lists nokit_1"),
            (format!("corners = [\"tt\"]\nfresh_cells = {{ tt = [\"{cell}\", \"{cell}\"] }}\nfresh_references = {{}}"), "twice"),
            ("corners = [\"tt\"]\nfresh_cells = {}".to_string(), "fresh_references"),
        ] {
            let message = error(with_library(&format!("[library]\n{value}")));
            println!("{message}");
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
