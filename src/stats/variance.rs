// Paired test of equal variances

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use statrs::distribution::{ContinuousCDF, StudentsT};

/// Pitman-Morgan test of two paired samples: the correlation r of X + Y with X - Y is zero exactly when the variances
/// are equal, and t = r sqrt((n - 2) / (1 - r^2)) follows Student's t with n - 2 degrees of freedom.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct VarianceTest {
    pub baseline_sd: f64,
    pub candidate_sd: f64,
    pub floor: f64,
    /// None when the standard deviations differ by less than the floor and no statistic was taken
    pub correlation: Option<f64>,
    pub t: Option<f64>,
    pub critical: f64,
    pub changed: bool,
}

/// Two-sided test at the given level (0.99 for 99%). A difference of standard deviations below the floor, or none at
/// all, is no change, which also keeps bit-identical samples away from a correlation of 0/0.
pub fn pitman_morgan(baseline: &[f64], candidate: &[f64], floor: f64, level: f64, label: &str) -> Result<VarianceTest> {
    if baseline.len() != candidate.len() {
        bail!("{label}: {} baseline samples against {} candidate samples, so they cannot be paired", baseline.len(), candidate.len());
    }
    if baseline.len() < 3 {
        bail!("{label}: the paired variance test needs at least 3 pairs, got {}", baseline.len());
    }
    if !(0.0..1.0).contains(&level) || level == 0.0 {
        bail!("{label}: level {level} is not a probability between 0 and 1");
    }
    if !(floor.is_finite() && floor >= 0.0) {
        bail!("{label}: measurement floor {floor} is not a finite, non-negative number");
    }
    if let Some(position) = baseline.iter().chain(candidate).position(|value| !value.is_finite()) {
        let side = if position < baseline.len() { "baseline" } else { "candidate" };
        bail!("{label}: {side} sample {} is not finite", position % baseline.len() + 1);
    }

    let freedom = (baseline.len() - 2) as f64;
    let critical = StudentsT::new(0.0, 1.0, freedom)?.inverse_cdf(1.0 - (1.0 - level) / 2.0);
    let baseline_sd = sample_sd(baseline);
    let candidate_sd = sample_sd(candidate);
    if (baseline_sd - candidate_sd).abs() < floor || baseline_sd == candidate_sd {
        return Ok(VarianceTest { baseline_sd, candidate_sd, floor, correlation: None, t: None, critical, changed: false });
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
    Ok(VarianceTest {
        baseline_sd,
        candidate_sd,
        floor,
        correlation: Some(correlation),
        t: Some(t),
        critical,
        changed: t.abs() > critical,
    })
}

fn sample_sd(values: &[f64]) -> f64 {
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt()
}
