// Candidate against baseline

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use super::baseline::{Baseline, DeviceBaseline};
use super::samples::{DeviceSamples, METRIC_COLUMNS};
use crate::stats::fit::{self, METRICS};
use crate::stats::variance::{pitman_morgan, VarianceTest};

/// Two-sided level of the paired variance tests.
pub const VARIANCE_LEVEL: f64 = 0.99;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize, clap::ValueEnum)]
#[serde(rename_all = "lowercase")]
pub enum Expectation {
    Drift,
    Steady,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MetricTest {
    pub metric: String,
    pub baseline_mean: f64,
    pub candidate_mean: f64,
    pub test: VarianceTest,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceVerdict {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub score: f64,
    pub standard_error: f64,
    pub s_ba: f64,
    pub se_ba: f64,
    pub threshold: f64,
    pub score_drift: bool,
    pub metrics: Vec<MetricTest>,
    pub drift: bool,
}

/// Mean negative log-likelihood per sample of the candidate's samples under the baseline's floored fit, and the
/// standard error of the per-sample scores.
pub fn score(baseline: &DeviceBaseline, candidate: &DeviceSamples) -> Result<(f64, f64)> {
    let gaussian = baseline.gaussian()?;
    let scores = gaussian.scores(&candidate.vectors(), &candidate.label())?;
    fit::mean_and_standard_error(&scores)
}

/// Pairs the candidate's samples with the baseline's by sample number and seed.
fn check_pairs(baseline: &DeviceBaseline, candidate: &DeviceSamples) -> Result<()> {
    let label = candidate.label();
    if baseline.samples.len() != candidate.samples.len() {
        bail!(
            "{label}: the candidate has {} samples and the baseline {}, so the variance tests cannot pair them",
            candidate.samples.len(),
            baseline.samples.len()
        );
    }
    for (ours, theirs) in baseline.samples.iter().zip(&candidate.samples) {
        if ours.seed != theirs.seed {
            bail!(
                "{label}: candidate sample {} has seed {}, the baseline's has seed {}; the variance tests pair samples of equal seeds",
                theirs.sample,
                theirs.seed,
                ours.seed
            );
        }
    }
    Ok(())
}

pub fn compare_device(baseline: &DeviceBaseline, candidate: &DeviceSamples) -> Result<DeviceVerdict> {
    check_pairs(baseline, candidate)?;
    let (score, standard_error) = score(baseline, candidate)?;
    let threshold = &baseline.threshold;
    let score_drift = score > threshold.threshold;

    // Test each metric's spread on the paired samples
    let mut metrics = Vec::new();
    for index in 0..METRICS {
        let ours = baseline.column(index);
        let theirs = candidate.column(index);
        let label = format!("{} {}", candidate.label(), METRIC_COLUMNS[index]);
        let test = pitman_morgan(&ours, &theirs, baseline.floor[index], VARIANCE_LEVEL, &label)?;
        metrics.push(MetricTest {
            metric: METRIC_COLUMNS[index].to_string(),
            baseline_mean: ours.iter().sum::<f64>() / ours.len() as f64,
            candidate_mean: theirs.iter().sum::<f64>() / theirs.len() as f64,
            test,
        });
    }

    let drift = score_drift || metrics.iter().any(|metric| metric.test.changed);
    Ok(DeviceVerdict {
        device: baseline.device.clone(),
        w_um: baseline.w_um,
        l_um: baseline.l_um,
        score,
        standard_error,
        s_ba: threshold.s_ba,
        se_ba: threshold.se_ba,
        threshold: threshold.threshold,
        score_drift,
        metrics,
        drift,
    })
}

/// Every baseline size must be in the candidate and the reverse, so that no size goes unjudged.
pub fn compare(baseline: &Baseline, candidate: &[DeviceSamples]) -> Result<Vec<DeviceVerdict>> {
    for entry in candidate {
        if baseline.device(&entry.device, entry.w_um, entry.l_um).is_none() {
            bail!("{} is in the candidate but not in the baseline", entry.label());
        }
    }
    let mut verdicts = Vec::new();
    for device in &baseline.devices {
        let Some(entry) = candidate.iter().find(|entry| entry.same_size(&device.device, device.w_um, device.l_um)) else {
            bail!("{} is in the baseline but not in the candidate", device.label());
        };
        verdicts.push(compare_device(device, entry)?);
    }
    Ok(verdicts)
}

/// Sizes whose verdict disagrees with the expectation.
pub fn disagreements(verdicts: &[DeviceVerdict], expected: Expectation) -> Vec<&DeviceVerdict> {
    verdicts.iter().filter(|verdict| verdict.drift != (expected == Expectation::Drift)).collect()
}
