// Tests of equal means

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use statrs::distribution::{ContinuousCDF, StudentsT};

use super::variance::sample_sd;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum MeanMethod {
    /// paired samples: the mean of the differences against a multiple of its standard error
    Paired,
    /// independent samples: Welch's t with the Welch-Satterthwaite degrees of freedom
    Welch,
}

/// A test of equal means. The bound is the larger of the statistical bound (multiplier times the standard error) and
/// the floor, and a change is a difference beyond it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MeanTest {
    pub method: MeanMethod,
    pub baseline_mean: f64,
    pub candidate_mean: f64,
    /// candidate minus baseline
    pub difference: f64,
    pub standard_error: f64,
    /// Welch's degrees of freedom
    pub freedom: Option<f64>,
    pub multiplier: f64,
    pub floor: f64,
    pub bound: f64,
    pub changed: bool,
}

fn check_inputs(baseline: &[f64], candidate: &[f64], floor: f64, label: &str) -> Result<()> {
    for (side, values) in [("baseline", baseline), ("candidate", candidate)] {
        if values.len() < 2 {
            bail!("{label}: a mean test needs at least 2 {side} samples, got {}", values.len());
        }
        if let Some(position) = values.iter().position(|value| !value.is_finite()) {
            bail!("{label}: {side} sample {} is not finite", position + 1);
        }
    }
    if !(floor.is_finite() && floor >= 0.0) {
        bail!("{label}: measurement floor {floor} is not a finite, non-negative number");
    }
    Ok(())
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

/// Mean difference of paired samples against the larger of `errors` standard errors of the differences and the floor.
pub fn paired(baseline: &[f64], candidate: &[f64], floor: f64, errors: f64, label: &str) -> Result<MeanTest> {
    if baseline.len() != candidate.len() {
        bail!("{label}: {} baseline samples against {} candidate samples, so they cannot be paired", baseline.len(), candidate.len());
    }
    check_inputs(baseline, candidate, floor, label)?;
    if !(errors.is_finite() && errors > 0.0) {
        bail!("{label}: {errors} standard errors is not a positive multiplier");
    }

    let differences: Vec<f64> = candidate.iter().zip(baseline).map(|(y, x)| y - x).collect();
    let difference = mean(&differences);
    let standard_error = sample_sd(&differences) / (differences.len() as f64).sqrt();
    let bound = (errors * standard_error).max(floor);
    Ok(MeanTest {
        method: MeanMethod::Paired,
        baseline_mean: mean(baseline),
        candidate_mean: mean(candidate),
        difference,
        standard_error,
        freedom: None,
        multiplier: errors,
        floor,
        bound,
        changed: difference.abs() > bound,
    })
}

/// Welch's test of independent samples, two-sided at the given level, with the floor as the least bound.
pub fn welch(baseline: &[f64], candidate: &[f64], floor: f64, level: f64, label: &str) -> Result<MeanTest> {
    check_inputs(baseline, candidate, floor, label)?;
    if !(level > 0.0 && level < 1.0) {
        bail!("{label}: level {level} is not a probability between 0 and 1");
    }

    let (standard_error, freedom) = welch_error(baseline.len(), sample_sd(baseline), candidate.len(), sample_sd(candidate));
    let difference = mean(candidate) - mean(baseline);
    let multiplier = t_quantile(1.0 - (1.0 - level) / 2.0, freedom, label)?;
    let bound = (multiplier * standard_error).max(floor);
    Ok(MeanTest {
        method: MeanMethod::Welch,
        baseline_mean: mean(baseline),
        candidate_mean: mean(candidate),
        difference,
        standard_error,
        freedom: Some(freedom),
        multiplier,
        floor,
        bound,
        changed: difference.abs() > bound,
    })
}

/// Standard error of the difference of two independent means and its Welch-Satterthwaite degrees of freedom, from the
/// counts and standard deviations of the two samples.
pub fn welch_error(first_count: usize, first_sd: f64, second_count: usize, second_sd: f64) -> (f64, f64) {
    let first = first_sd * first_sd / first_count as f64;
    let second = second_sd * second_sd / second_count as f64;
    let variance = first + second;
    let spread = first * first / (first_count - 1) as f64 + second * second / (second_count - 1) as f64;

    // Two constant samples leave no spread, and the smaller count then bounds the freedom
    let freedom = if spread > 0.0 { variance * variance / spread } else { (first_count.min(second_count) - 1) as f64 };
    (variance.sqrt(), freedom)
}

/// Student's t quantile, with the degrees of freedom checked.
pub fn t_quantile(probability: f64, freedom: f64, label: &str) -> Result<f64> {
    if !(freedom.is_finite() && freedom > 0.0) {
        bail!("{label}: {freedom} degrees of freedom");
    }
    Ok(StudentsT::new(0.0, 1.0, freedom)?.inverse_cdf(probability))
}
