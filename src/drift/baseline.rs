// Baseline fit per corner

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::samples::{size_label, DeviceSamples, Sample, METRIC_COLUMNS};
pub use crate::kit::provenance::{ModelFile, Provenance};
use crate::stats::fit::{self, Gaussian, Matrix, Vector, METRICS};

/// Floor standard deviations: the tolerances of the batch-deck check (1 mV, 0.01 decade for both currents, 0.5 mV/dec).
pub const FLOOR_VT_MV: f64 = 1.0;
pub const FLOOR_DECADE: f64 = 0.01;
pub const FLOOR_SS_MV_PER_DEC: f64 = 0.5;

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SeedRange {
    pub first: u64,
    pub last: u64,
}

/// Set B scored under set A's floored fit, the reference of the score test.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    /// mean score of set B
    pub s_ba: f64,
    /// standard error of set B's per-sample scores
    pub se_ba: f64,
    pub samples: Vec<Sample>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceBaseline {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub mean: [f64; METRICS],
    /// maximum-likelihood covariance (divisor n), without the floor
    pub covariance: [[f64; METRICS]; METRICS],
    /// floor standard deviations, added squared on the diagonal
    pub floor: [f64; METRICS],
    /// lower Cholesky factor of the covariance plus the floor
    pub cholesky: [[f64; METRICS]; METRICS],
    pub log_determinant: f64,
    pub reference: Reference,
    pub samples: Vec<Sample>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Baseline {
    pub generator: String,
    pub corner: String,
    pub metrics: Vec<String>,
    pub fit_samples: String,
    pub threshold_samples: String,
    pub fit_seeds: SeedRange,
    pub threshold_seeds: SeedRange,
    pub provenance: Provenance,
    pub devices: Vec<DeviceBaseline>,
}

/// Floor standard deviations for a baseline whose mean Ion is `ion_ua`. Ion is floored at 0.01 decade about its mean,
/// Ion ln(10) 0.01 in uA.
pub fn floor(ion_ua: f64) -> [f64; METRICS] {
    [FLOOR_VT_MV, FLOOR_DECADE, ion_ua.abs() * std::f64::consts::LN_10 * FLOOR_DECADE, FLOOR_SS_MV_PER_DEC]
}

fn to_vector(values: &[f64; METRICS]) -> Vector {
    Vector::from_column_slice(values)
}

fn to_matrix(rows: &[[f64; METRICS]; METRICS]) -> Matrix {
    Matrix::from_fn(|row, column| rows[row][column])
}

fn from_matrix(matrix: &Matrix) -> [[f64; METRICS]; METRICS] {
    std::array::from_fn(|row| std::array::from_fn(|column| matrix[(row, column)]))
}

impl DeviceBaseline {
    pub fn label(&self) -> String {
        size_label(&self.device, self.w_um, self.l_um)
    }

    pub fn floor_variances(&self) -> Vector {
        to_vector(&self.floor).map(|sd| sd * sd)
    }

    pub fn vectors(&self) -> Vec<Vector> {
        self.samples.iter().map(Sample::metrics).collect()
    }

    pub fn column(&self, index: usize) -> Vec<f64> {
        self.samples.iter().map(|sample| sample.metric(index)).collect()
    }

    /// Condition numbers of the fitted covariance and of the floored one (largest over least eigenvalue).
    pub fn condition_numbers(&self) -> (f64, f64) {
        let condition = |matrix: Matrix| {
            let values = matrix.symmetric_eigenvalues();
            let largest = values.iter().fold(f64::MIN, |a, &b| a.max(b));
            let least = values.iter().fold(f64::MAX, |a, &b| a.min(b));
            if least > 0.0 { largest / least } else { f64::INFINITY }
        };
        let covariance = to_matrix(&self.covariance);
        (condition(covariance), condition(covariance + Matrix::from_diagonal(&self.floor_variances())))
    }

    /// The floored fit that candidates are scored under.
    pub fn gaussian(&self) -> Result<Gaussian> {
        let matrix = to_matrix(&self.covariance) + Matrix::from_diagonal(&self.floor_variances());
        Gaussian::new(to_vector(&self.mean), matrix, &self.label())
    }

    /// Fits set A and derives the threshold from set B.
    pub fn build(set_a: &DeviceSamples, set_b: &DeviceSamples) -> Result<DeviceBaseline> {
        let label = set_a.label();
        let fitted = fit::fit(&set_a.vectors(), &label)?;
        let floor = floor(fitted.mean[2]);
        let gaussian = Gaussian::floored(&fitted, &to_vector(&floor).map(|sd| sd * sd), &label)?;

        let scores = gaussian.scores(&set_b.vectors(), &format!("{label} set B"))?;
        let (s_ba, se_ba) = fit::mean_and_standard_error(&scores)?;
        if !(se_ba > 0.0) {
            bail!("{label}: set B's scores do not vary, so they give no standard error");
        }
        Ok(DeviceBaseline {
            device: set_a.device.clone(),
            w_um: set_a.w_um,
            l_um: set_a.l_um,
            mean: fitted.mean.into(),
            covariance: from_matrix(&fitted.covariance),
            floor,
            cholesky: from_matrix(&gaussian.factor),
            log_determinant: gaussian.log_determinant,
            reference: Reference { s_ba, se_ba, samples: set_b.samples.clone() },
            samples: set_a.samples.clone(),
        })
    }

    /// Checks that the stored fit, floor, factor and set B's score follow from the stored samples, so that an edited
    /// or damaged file is refused rather than scored against.
    pub fn check(&self, fit_seeds: SeedRange, threshold_seeds: SeedRange) -> Result<()> {
        let label = self.label();
        check_seeds(&label, "samples", &self.samples, fit_seeds, "fit_seeds")?;
        check_seeds(&label, "reference.samples", &self.reference.samples, threshold_seeds, "threshold_seeds")?;
        for sample in &self.samples {
            sample.check(&label)?;
        }
        for sample in &self.reference.samples {
            sample.check(&format!("{label} set B"))?;
        }

        let fitted = fit::fit(&self.vectors(), &label)?;
        agree(&label, "mean", fitted.mean.as_slice(), &self.mean)?;
        let covariance: Vec<f64> = self.covariance.iter().flatten().copied().collect();
        agree(&label, "covariance", fitted.covariance.transpose().as_slice(), &covariance)?;
        agree(&label, "floor", &floor(fitted.mean[2]), &self.floor)?;

        let gaussian = self.gaussian()?;
        let factor: Vec<f64> = self.cholesky.iter().flatten().copied().collect();
        agree(&label, "cholesky", gaussian.factor.transpose().as_slice(), &factor)?;
        agree(&label, "log_determinant", &[gaussian.log_determinant], &[self.log_determinant])?;

        let vectors: Vec<Vector> = self.reference.samples.iter().map(Sample::metrics).collect();
        let scores = gaussian.scores(&vectors, &format!("{label} set B"))?;
        let (s_ba, se_ba) = fit::mean_and_standard_error(&scores)?;
        agree(&label, "reference.s_ba", &[s_ba], &[self.reference.s_ba])?;
        agree(&label, "reference.se_ba", &[se_ba], &[self.reference.se_ba])?;
        Ok(())
    }
}

/// Samples numbered 1 to n in order, on the seeds of the range.
fn check_seeds(label: &str, key: &str, samples: &[Sample], range: SeedRange, range_key: &str) -> Result<()> {
    let numbers: Vec<u32> = samples.iter().map(|sample| sample.sample).collect();
    if numbers != (1..=samples.len() as u32).collect::<Vec<u32>>() {
        bail!("{label}: {key} are not numbered 1 to {} in order", samples.len());
    }
    let seeds: Vec<u64> = samples.iter().map(|sample| sample.seed).collect();
    if seeds != (range.first..=range.last).collect::<Vec<u64>>() {
        bail!("{label}: the seeds of {key} are not {range_key} {} to {}", range.first, range.last);
    }
    Ok(())
}

fn agree(label: &str, key: &str, computed: &[f64], stored: &[f64]) -> Result<()> {
    for (index, (value, written)) in computed.iter().zip(stored).enumerate() {
        let scale = value.abs().max(written.abs()).max(1e-300);
        if !written.is_finite() || (value - written).abs() > 1e-9 * scale {
            bail!("{label}: {key} entry {index} is {written:e}, but the stored samples give {value:e}");
        }
    }
    Ok(())
}

fn seed_range(devices: &[DeviceSamples], set: &str) -> Result<SeedRange> {
    let first = &devices[0];
    let seeds: Vec<u64> = first.samples.iter().map(|sample| sample.seed).collect();
    let range = SeedRange { first: seeds[0], last: *seeds.last().unwrap() };
    if seeds != (range.first..=range.last).collect::<Vec<u64>>() {
        bail!("set {set}: the seeds of {} are not a contiguous range", first.label());
    }
    for device in devices {
        if device.samples.iter().map(|sample| sample.seed).ne(seeds.iter().copied()) {
            bail!("set {set}: {} has other seeds than {}", device.label(), first.label());
        }
    }
    Ok(range)
}

impl Baseline {
    pub fn build(
        generator: &str,
        corner: &str,
        (fit_path, set_a): (&Path, &[DeviceSamples]),
        (threshold_path, set_b): (&Path, &[DeviceSamples]),
        provenance: Provenance,
    ) -> Result<Baseline> {
        if set_a.is_empty() {
            bail!("{}: no device sizes", fit_path.display());
        }
        let fit_seeds = seed_range(set_a, "A")?;
        let threshold_seeds = seed_range(set_b, "B")?;
        if fit_seeds.first <= threshold_seeds.last && threshold_seeds.first <= fit_seeds.last {
            bail!(
                "seed sets A ({} to {}) and B ({} to {}) overlap, so B is no independent draw",
                fit_seeds.first,
                fit_seeds.last,
                threshold_seeds.first,
                threshold_seeds.last
            );
        }
        if set_a.len() != set_b.len() {
            bail!("{} holds {} device sizes and {} holds {}", fit_path.display(), set_a.len(), threshold_path.display(), set_b.len());
        }

        let mut devices = Vec::new();
        for device in set_a {
            let other = set_b
                .iter()
                .find(|other| other.same_size(&device.device, device.w_um, device.l_um))
                .ok_or_else(|| anyhow!("{} is not in {}", device.label(), threshold_path.display()))?;
            devices.push(DeviceBaseline::build(device, other)?);
        }
        Ok(Baseline {
            generator: generator.to_string(),
            corner: corner.to_string(),
            metrics: METRIC_COLUMNS.iter().map(|name| name.to_string()).collect(),
            fit_samples: fit_path.display().to_string(),
            threshold_samples: threshold_path.display().to_string(),
            fit_seeds,
            threshold_seeds,
            provenance,
            devices,
        })
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        crate::samples::write_json_atomic(path, self)
    }

    pub fn read(path: &Path) -> Result<Baseline> {
        let name = path.display();
        let text = crate::samples::read_written(path, "baseline")?;
        if !text.trim_start().starts_with('{') {
            let first = text.lines().next().unwrap_or_default();
            let first: String = first.chars().take(60).collect();
            bail!(
                "baseline {name} is not a baseline: it should be the JSON file that igrav baseline writes, but it begins \
                 with {first:?}; igrav drift takes the baseline first and the candidate's samples.csv second"
            );
        }
        let baseline: Baseline = serde_json::from_str(&text).with_context(|| format!("baseline {name} is not valid"))?;
        baseline.check().with_context(|| format!("baseline {name} is not valid"))?;
        Ok(baseline)
    }

    fn check(&self) -> Result<()> {
        if self.metrics != METRIC_COLUMNS {
            bail!("metrics are {:?}, expected {:?}", self.metrics, METRIC_COLUMNS);
        }
        if self.devices.is_empty() {
            bail!("devices is empty");
        }
        for device in &self.devices {
            device.check(self.fit_seeds, self.threshold_seeds)?;
        }
        Ok(())
    }

    /// The family of tests over this baseline's sizes.
    pub fn family(&self) -> Result<super::compare::Family> {
        super::compare::Family::new(self.devices.len())
    }

    pub fn device(&self, device: &str, w_um: f64, l_um: f64) -> Option<&DeviceBaseline> {
        self.devices.iter().find(|entry| {
            entry.device == device && (entry.w_um - w_um).abs() < 1e-6 && (entry.l_um - l_um).abs() < 1e-6
        })
    }
}
