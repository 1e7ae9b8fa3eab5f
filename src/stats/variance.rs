// Tests of equal variances

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use statrs::distribution::{ContinuousCDF, FisherSnedecor, StudentsT};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum VarianceMethod {
    /// paired samples: t of the correlation of X + Y with X - Y
    PitmanMorgan,
    /// independent samples: ratio of the candidate's variance to the baseline's
    FInterval,
}

/// A test of equal variances. The statistic is Pitman-Morgan's t or the F ratio, and a change is a statistic outside
/// [lower, upper] with standard deviations that differ by at least the floor.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VarianceTest {
    pub method: VarianceMethod,
    pub baseline_sd: f64,
    pub candidate_sd: f64,
    pub floor: f64,
    /// Pitman-Morgan's correlation of X + Y with X - Y
    pub correlation: Option<f64>,
    /// None when the standard deviations differ by less than the floor and no statistic was taken
    pub statistic: Option<f64>,
    pub lower: f64,
    pub upper: f64,
    pub changed: bool,
}

impl VarianceTest {
    pub fn ratio(&self) -> f64 {
        self.candidate_sd / self.baseline_sd
    }
}

fn check_inputs(baseline: &[f64], candidate: &[f64], floor: f64, level: f64, label: &str) -> Result<()> {
    if !(level > 0.0 && level < 1.0) {
        bail!("{label}: level {level} is not a probability between 0 and 1");
    }
    if !(floor.is_finite() && floor >= 0.0) {
        bail!("{label}: measurement floor {floor} is not a finite, non-negative number");
    }
    for (side, values) in [("baseline", baseline), ("candidate", candidate)] {
        if let Some(position) = values.iter().position(|value| !value.is_finite()) {
            bail!("{label}: {side} sample {} is not finite", position + 1);
        }
    }
    Ok(())
}

/// A difference of standard deviations below the floor, or none at all, is no change. This also keeps bit-identical
/// samples away from a correlation of 0/0.
fn below_floor(baseline_sd: f64, candidate_sd: f64, floor: f64) -> bool {
    (baseline_sd - candidate_sd).abs() < floor || baseline_sd == candidate_sd
}

/// Pitman-Morgan test of two paired samples, two-sided at the given level (0.99 for 99%): the correlation r of X + Y
/// with X - Y is zero exactly when the variances are equal, and t = r sqrt((n - 2) / (1 - r^2)) follows Student's t
/// with n - 2 degrees of freedom.
pub fn pitman_morgan(baseline: &[f64], candidate: &[f64], floor: f64, level: f64, label: &str) -> Result<VarianceTest> {
    if baseline.len() != candidate.len() {
        bail!("{label}: {} baseline samples against {} candidate samples, so they cannot be paired", baseline.len(), candidate.len());
    }
    if baseline.len() < 3 {
        bail!("{label}: the paired variance test needs at least 3 pairs, got {}", baseline.len());
    }
    check_inputs(baseline, candidate, floor, level, label)?;

    let freedom = (baseline.len() - 2) as f64;
    let critical = StudentsT::new(0.0, 1.0, freedom)?.inverse_cdf(1.0 - (1.0 - level) / 2.0);
    let baseline_sd = sample_sd(baseline);
    let candidate_sd = sample_sd(candidate);
    let mut test = VarianceTest {
        method: VarianceMethod::PitmanMorgan,
        baseline_sd,
        candidate_sd,
        floor,
        correlation: None,
        statistic: None,
        lower: -critical,
        upper: critical,
        changed: false,
    };
    if below_floor(baseline_sd, candidate_sd, floor) {
        return Ok(test);
    }

    // Correlate the sums with the differences
    let sums: Vec<f64> = baseline.iter().zip(candidate).map(|(x, y)| x + y).collect();
    let differences: Vec<f64> = baseline.iter().zip(candidate).map(|(x, y)| x - y).collect();
    let sum_mean = sums.iter().sum::<f64>() / sums.len() as f64;
    let difference_mean = differences.iter().sum::<f64>() / differences.len() as f64;
    let mut product = 0.0;
    let mut sum_squares = 0.0;
    let mut difference_squares = 0.0;
    for (sum, difference) in sums.iter().zip(&differences) {
        product += (sum - sum_mean) * (difference - difference_mean);
        sum_squares += (sum - sum_mean).powi(2);
        difference_squares += (difference - difference_mean).powi(2);
    }
    if sum_squares == 0.0 || difference_squares == 0.0 {
        bail!(
            "{label}: the standard deviations differ ({baseline_sd:e} against {candidate_sd:e}) but the sums or differences do not vary"
        );
    }
    let correlation = (product / (sum_squares * difference_squares).sqrt()).clamp(-1.0, 1.0);

    // A correlation of exactly one is an infinite t, and a change
    let remainder = 1.0 - correlation * correlation;
    let t = if remainder > 0.0 { correlation * (freedom / remainder).sqrt() } else { correlation.signum() * f64::INFINITY };
    test.correlation = Some(correlation);
    test.statistic = Some(t);
    test.changed = t.abs() > critical;
    Ok(test)
}

/// F test of two independent samples, two-sided at the given level: the ratio of the candidate's variance to the
/// baseline's against the F quantiles with (n_candidate - 1, n_baseline - 1) degrees of freedom.
pub fn f_interval(baseline: &[f64], candidate: &[f64], floor: f64, level: f64, label: &str) -> Result<VarianceTest> {
    for (side, values) in [("baseline", baseline), ("candidate", candidate)] {
        if values.len() < 3 {
            bail!("{label}: the F test needs at least 3 {side} samples, got {}", values.len());
        }
    }
    check_inputs(baseline, candidate, floor, level, label)?;

    let law = FisherSnedecor::new((candidate.len() - 1) as f64, (baseline.len() - 1) as f64)?;
    let tail = (1.0 - level) / 2.0;
    let baseline_sd = sample_sd(baseline);
    let candidate_sd = sample_sd(candidate);
    let mut test = VarianceTest {
        method: VarianceMethod::FInterval,
        baseline_sd,
        candidate_sd,
        floor,
        correlation: None,
        statistic: None,
        lower: law.inverse_cdf(tail),
        upper: law.inverse_cdf(1.0 - tail),
        changed: false,
    };
    if below_floor(baseline_sd, candidate_sd, floor) {
        return Ok(test);
    }
    if baseline_sd == 0.0 {
        bail!("{label}: the baseline does not vary, so the F ratio has no value");
    }

    let ratio = (candidate_sd / baseline_sd).powi(2);
    test.statistic = Some(ratio);
    test.changed = ratio < test.lower || ratio > test.upper;
    Ok(test)
}

pub fn sample_sd(values: &[f64]) -> f64 {
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt()
}
