// Candidate against baseline

use std::collections::BTreeSet;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use super::baseline::{Baseline, DeviceBaseline};
use super::samples::{DeviceSamples, METRIC_COLUMNS};
use crate::stats::fit::{self, METRICS};
use crate::stats::means::{self, MeanTest};
use crate::stats::variance::{f_interval, pitman_morgan, VarianceTest};

/// False-alarm level of a corner's verdict on a candidate on other seeds, over every test of every size.
pub const FAMILY_LEVEL: f64 = 0.01;

/// Tests that a size counts in the family: the score, and for the means and for the variances each one test for
/// (Vt, log10 Ioff, Ion), which follow the same vth0 draw, and one for SS.
pub const TESTS_PER_SIZE: usize = 5;

/// Paired tests on the baseline's own seeds.
pub const PAIRED_MEAN_ERRORS: f64 = 3.0;
pub const PAIRED_VARIANCE_LEVEL: f64 = 0.99;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize, clap::ValueEnum)]
#[serde(rename_all = "lowercase")]
pub enum Expectation {
    Drift,
    Steady,
}

/// How the candidate's samples relate to the baseline's set A.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Pairing {
    /// the baseline's seeds, sample for sample
    Paired,
    /// seeds that set A does not hold
    Unpaired,
}

/// The family of tests over one corner and the level that each test runs at.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Family {
    pub level: f64,
    pub sizes: usize,
    pub tests_per_size: usize,
    pub tests: usize,
    /// false-alarm level of each test, level / tests
    pub test_level: f64,
}

impl Family {
    pub fn new(sizes: usize) -> Result<Family> {
        if sizes == 0 {
            bail!("a family of tests needs at least one device size");
        }
        let tests = sizes * TESTS_PER_SIZE;
        Ok(Family { level: FAMILY_LEVEL, sizes, tests_per_size: TESTS_PER_SIZE, tests, test_level: FAMILY_LEVEL / tests as f64 })
    }
}

/// The candidate's mean score against set B's under the baseline's fit, one-sided Welch at the family's test level.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ScoreTest {
    pub score: f64,
    pub standard_error: f64,
    pub samples: usize,
    pub s_ba: f64,
    pub se_ba: f64,
    pub reference_samples: usize,
    pub freedom: f64,
    pub multiplier: f64,
    /// s_BA + multiplier sqrt(se_BA^2 + se^2)
    pub threshold: f64,
    pub drift: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MetricTests {
    pub metric: String,
    pub mean: MeanTest,
    pub variance: VarianceTest,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceVerdict {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub score: ScoreTest,
    pub metrics: Vec<MetricTests>,
    pub drift: bool,
}

impl DeviceVerdict {
    pub fn label(&self) -> String {
        super::samples::size_label(&self.device, self.w_um, self.l_um)
    }

    /// The tests that found a change, for example "score, mean vt_mv".
    pub fn reasons(&self) -> Vec<String> {
        let mut reasons = Vec::new();
        if self.score.drift {
            reasons.push("score".to_string());
        }
        for metric in &self.metrics {
            if metric.mean.changed {
                reasons.push(format!("mean {}", metric.metric));
            }
        }
        for metric in &self.metrics {
            if metric.variance.changed {
                reasons.push(format!("variance {}", metric.metric));
            }
        }
        reasons
    }
}

/// Mean negative log-likelihood per sample of the candidate's samples under the baseline's floored fit, and the
/// standard error of the per-sample scores.
pub fn score(baseline: &DeviceBaseline, candidate: &DeviceSamples) -> Result<(f64, f64)> {
    let gaussian = baseline.gaussian()?;
    let scores = gaussian.scores(&candidate.vectors(), &candidate.label())?;
    fit::mean_and_standard_error(&scores)
}

/// The score test of a candidate whose mean score and standard error over `samples` samples are given.
pub fn score_test(baseline: &DeviceBaseline, score: f64, standard_error: f64, samples: usize, family: &Family) -> Result<ScoreTest> {
    let reference = &baseline.reference;
    let count = reference.samples.len();
    let root = |count: usize| (count as f64).sqrt();
    let (error, freedom) = means::welch_error(count, reference.se_ba * root(count), samples, standard_error * root(samples));
    let multiplier = means::t_quantile(1.0 - family.test_level, freedom, &baseline.label())?;
    let threshold = reference.s_ba + multiplier * error;
    Ok(ScoreTest {
        score,
        standard_error,
        samples,
        s_ba: reference.s_ba,
        se_ba: reference.se_ba,
        reference_samples: count,
        freedom,
        multiplier,
        threshold,
        drift: score > threshold,
    })
}

/// Paired when the candidate holds set A's seeds sample for sample, unpaired when it holds none of them.
pub fn pairing(baseline: &DeviceBaseline, candidate: &DeviceSamples) -> Result<Pairing> {
    let label = candidate.label();
    let ours: Vec<u64> = baseline.samples.iter().map(|sample| sample.seed).collect();
    let theirs: Vec<u64> = candidate.samples.iter().map(|sample| sample.seed).collect();
    if ours == theirs {
        return Ok(Pairing::Paired);
    }
    let fitted: BTreeSet<u64> = ours.iter().copied().collect();
    let shared: Vec<u64> = theirs.iter().copied().filter(|seed| fitted.contains(seed)).collect();
    if shared.is_empty() {
        return Ok(Pairing::Unpaired);
    }
    bail!(
        "{label}: the candidate shares {} of its {} seeds with the baseline's set A (seeds {} to {}) but not all of them, so \
         its samples can be neither paired nor taken as independent; run it on the baseline's seeds or on seeds of its own",
        shared.len(),
        theirs.len(),
        ours.first().copied().unwrap_or_default(),
        ours.last().copied().unwrap_or_default()
    )
}

pub fn compare_device(baseline: &DeviceBaseline, candidate: &DeviceSamples, family: &Family) -> Result<(Pairing, DeviceVerdict)> {
    let pairing = pairing(baseline, candidate)?;
    let (mean_score, standard_error) = score(baseline, candidate)?;
    let score = score_test(baseline, mean_score, standard_error, candidate.samples.len(), family)?;

    // Test each metric's mean and spread
    let mut metrics = Vec::new();
    for index in 0..METRICS {
        let ours = baseline.column(index);
        let theirs = candidate.column(index);
        let floor = baseline.floor[index];
        let label = format!("{} {}", candidate.label(), METRIC_COLUMNS[index]);
        let (mean, variance) = match pairing {
            Pairing::Paired => (
                means::paired(&ours, &theirs, floor, PAIRED_MEAN_ERRORS, &label)?,
                pitman_morgan(&ours, &theirs, floor, PAIRED_VARIANCE_LEVEL, &label)?,
            ),
            Pairing::Unpaired => (
                means::welch(&ours, &theirs, floor, 1.0 - family.test_level, &label)?,
                f_interval(&ours, &theirs, floor, 1.0 - family.test_level, &label)?,
            ),
        };
        metrics.push(MetricTests { metric: METRIC_COLUMNS[index].to_string(), mean, variance });
    }

    let drift = score.drift || metrics.iter().any(|metric| metric.mean.changed || metric.variance.changed);
    let verdict = DeviceVerdict { device: baseline.device.clone(), w_um: baseline.w_um, l_um: baseline.l_um, score, metrics, drift };
    Ok((pairing, verdict))
}

/// Every baseline size must be in the candidate and the reverse, so that no size goes unjudged, and every size must be
/// paired alike.
pub fn compare(baseline: &Baseline, candidate: &[DeviceSamples]) -> Result<(Pairing, Vec<DeviceVerdict>)> {
    for entry in candidate {
        if baseline.device(&entry.device, entry.w_um, entry.l_um).is_none() {
            bail!("{} is in the candidate but not in the baseline", entry.label());
        }
    }
    let family = baseline.family()?;
    let mut pairings = Vec::new();
    let mut verdicts = Vec::new();
    for device in &baseline.devices {
        let Some(entry) = candidate.iter().find(|entry| entry.same_size(&device.device, device.w_um, device.l_um)) else {
            bail!("{} is in the baseline but not in the candidate", device.label());
        };
        let (pairing, verdict) = compare_device(device, entry, &family)?;
        pairings.push(pairing);
        verdicts.push(verdict);
    }
    let pairing = pairings[0];
    if let Some(position) = pairings.iter().position(|other| *other != pairing) {
        bail!("{} is {:?} with the baseline but {} is {:?}", verdicts[0].label(), pairing, verdicts[position].label(), pairings[position]);
    }
    Ok((pairing, verdicts))
}
