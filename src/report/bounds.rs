// Bounds of the regression report

use anyhow::{bail, Result};
use statrs::distribution::{ContinuousCDF, FisherSnedecor};

use crate::stats::variance::{self, VarianceMethod, VarianceTest};

/// Share of the baseline value that a nominal delay or transition may move.
pub const NOMINAL_SHARE: f64 = 0.01;

/// Least width of every timing bound, in s.
pub const FLOOR: f64 = 0.5e-12;

/// Level of the sigma tests.
pub const LEVEL: f64 = 0.99;

/// A change against the change allowed on its side. `units` is signed: change / allowed.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bound {
    pub change: f64,
    pub allowed: f64,
    pub units: f64,
    pub moved: bool,
}

impl Bound {
    /// The bound of a change with a statistical width below and above the baseline, each widened to the floor.
    pub fn sided(change: f64, below: f64, above: f64, floor: f64) -> Result<Bound> {
        let statistical = if change < 0.0 { below } else { above };
        let allowed = statistical.max(floor);
        if !change.is_finite() {
            bail!("the change {change} is not a finite number");
        }
        if !(allowed.is_finite() && allowed > 0.0) {
            bail!("the allowed change {allowed} is not a positive finite number");
        }
        Ok(Bound { change, allowed, units: change / allowed, moved: change.abs() > allowed })
    }
}

/// Nominal delay or transition: the larger of 1% of the baseline value and the floor, on both sides.
pub fn nominal(baseline: f64, candidate: f64) -> Result<Bound> {
    if !(baseline.is_finite() && candidate.is_finite()) {
        bail!("nominal values {baseline:e} and {candidate:e} are not both finite");
    }
    let width = NOMINAL_SHARE * baseline.abs();
    Bound::sided(candidate - baseline, width, width, FLOOR)
}

/// Widths below and above the baseline standard deviation that the F interval [lower, upper] of the variance ratio
/// allows.
pub fn f_widths(baseline_sd: f64, lower: f64, upper: f64) -> (f64, f64) {
    (baseline_sd * (1.0 - lower.sqrt()), baseline_sd * (upper.sqrt() - 1.0))
}

/// Widths below and above the baseline standard deviation for an allowed variance difference.
fn variance_widths(baseline_sd: f64, allowed_variance: f64) -> (f64, f64) {
    let variance = baseline_sd * baseline_sd;
    let below = baseline_sd - (variance - allowed_variance).max(0.0).sqrt();
    let above = (variance + allowed_variance).sqrt() - baseline_sd;
    (below, above)
}

/// Critical correlation of Pitman-Morgan's test for the critical t and its degrees of freedom.
fn critical_correlation(critical: f64, freedom: f64) -> f64 {
    critical / (freedom + critical * critical).sqrt()
}

/// Widths of Pitman-Morgan's test on the paired samples themselves.
///
/// The correlation of X + Y with X - Y is (SSx - SSy) / sqrt(SSsum SSdiff) exactly, so the test finds a change when
/// the variances differ by more than r_c sqrt(SSsum SSdiff) / (n - 1). That limit holds for these samples, and turning
/// it into widths of the standard deviation gives the bound on each side.
fn paired_widths(baseline: &[f64], candidate: &[f64], test: &VarianceTest) -> (f64, f64) {
    let count = baseline.len() as f64;
    let centred = |values: Vec<f64>| {
        let mean = values.iter().sum::<f64>() / count;
        values.iter().map(|value| (value - mean).powi(2)).sum::<f64>()
    };
    let sums = centred(baseline.iter().zip(candidate).map(|(x, y)| x + y).collect());
    let differences = centred(baseline.iter().zip(candidate).map(|(x, y)| x - y).collect());
    let limit = critical_correlation(test.upper, count - 2.0);
    variance_widths(test.baseline_sd, limit * (sums * differences).sqrt() / (count - 1.0))
}

/// A sigma change with its test.
#[derive(Debug, Clone, PartialEq)]
pub struct SigmaBound {
    pub bound: Bound,
    pub test: VarianceTest,
}

/// Checks that the bound agrees with the test's own verdict. They can only part where the change equals the floor,
/// because the test takes a difference of exactly the floor as a change.
fn agree(bound: &Bound, test: &VarianceTest, label: &str) -> Result<()> {
    if bound.moved != test.changed && (bound.units.abs() - 1.0).abs() > 1e-9 {
        bail!(
            "{label}: the sigma change {:+.4e} against {:.4e} disagrees with the {:?} verdict ({})",
            bound.change,
            bound.allowed,
            test.method,
            if test.changed { "changed" } else { "unchanged" }
        );
    }
    Ok(())
}

/// Sigma of samples on the baseline's seeds: Pitman-Morgan at the level, the floor as least width.
pub fn paired_sigma(baseline: &[f64], candidate: &[f64], floor: f64, label: &str) -> Result<SigmaBound> {
    let test = variance::pitman_morgan(baseline, candidate, floor, LEVEL, label)?;
    let (below, above) = paired_widths(baseline, candidate, &test);
    let mut bound = Bound::sided(test.candidate_sd - test.baseline_sd, below, above, floor)?;
    agree(&bound, &test, label)?;
    bound.moved = test.changed;
    Ok(SigmaBound { bound, test })
}

/// Sigma of samples on other seeds: the F interval at the level, the floor as least width.
pub fn unpaired_sigma(baseline: &[f64], candidate: &[f64], floor: f64, label: &str) -> Result<SigmaBound> {
    let test = variance::f_interval(baseline, candidate, floor, LEVEL, label)?;
    let (below, above) = f_widths(test.baseline_sd, test.lower, test.upper);
    let mut bound = Bound::sided(test.candidate_sd - test.baseline_sd, below, above, floor)?;
    agree(&bound, &test, label)?;
    bound.moved = test.changed;
    Ok(SigmaBound { bound, test })
}

/// Sigma known only by its value, as a Liberty table gives it: the F interval for the two sample counts.
pub fn sigma_by_counts(baseline_sd: f64, candidate_sd: f64, baseline_count: usize, candidate_count: usize) -> Result<Bound> {
    if baseline_count < 2 || candidate_count < 2 {
        bail!("the F interval needs at least 2 samples a side, got {baseline_count} and {candidate_count}");
    }
    if !(baseline_sd.is_finite() && baseline_sd >= 0.0 && candidate_sd.is_finite() && candidate_sd >= 0.0) {
        bail!("sigma values {baseline_sd:e} and {candidate_sd:e} are not both finite and non-negative");
    }
    let law = FisherSnedecor::new((candidate_count - 1) as f64, (baseline_count - 1) as f64)?;
    let tail = (1.0 - LEVEL) / 2.0;
    let (below, above) = f_widths(baseline_sd, law.inverse_cdf(tail), law.inverse_cdf(1.0 - tail));
    Bound::sided(candidate_sd - baseline_sd, below, above, FLOOR)
}

/// The bound of a variance test that the drift stage wrote, whose samples are not at hand.
///
/// Pitman-Morgan's limit is recovered from its correlation and t, which give the degrees of freedom. A test whose
/// standard deviations differ by less than the floor took no statistic, and its change is then given against the
/// floor alone, which can only overstate it.
pub fn recorded_sigma(test: &VarianceTest, pairs: usize, label: &str) -> Result<Bound> {
    let change = test.candidate_sd - test.baseline_sd;
    let bound = match (test.method, test.statistic, test.correlation) {
        (_, None, _) => Bound::sided(change, 0.0, 0.0, test.floor)?,
        (VarianceMethod::FInterval, Some(_), _) => {
            let (below, above) = f_widths(test.baseline_sd, test.lower, test.upper);
            Bound::sided(change, below, above, test.floor)?
        }
        (VarianceMethod::PitmanMorgan, Some(t), Some(r)) => {
            if r == 0.0 || !r.is_finite() {
                bail!("{label}: Pitman-Morgan correlation {r} with a statistic of {t}");
            }
            let freedom = if r.abs() < 1.0 && t.is_finite() { t * t * (1.0 - r * r) / (r * r) } else { pairs as f64 - 2.0 };
            let variance_difference = (test.baseline_sd.powi(2) - test.candidate_sd.powi(2)).abs();
            let limit = critical_correlation(test.upper, freedom);
            let (below, above) = variance_widths(test.baseline_sd, variance_difference * limit / r.abs());
            Bound::sided(change, below, above, test.floor)?
        }
        (VarianceMethod::PitmanMorgan, Some(_), None) => bail!("{label}: Pitman-Morgan test with a statistic and no correlation"),
    };
    if bound.moved != test.changed && (bound.units.abs() - 1.0).abs() > 1e-6 {
        bail!(
            "{label}: the recorded variance test says {} but its standard deviations {:e} and {:e} lie {:+.3} units from the baseline",
            if test.changed { "changed" } else { "unchanged" },
            test.baseline_sd,
            test.candidate_sd,
            bound.units
        );
    }
    Ok(Bound { moved: test.changed, ..bound })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A repeatable spread of values about zero.
    fn wave(count: usize, phase: f64) -> Vec<f64> {
        (0..count).map(|k| (k as f64 * 2.399 + phase).sin() + 0.5 * (k as f64 * 0.911 + phase).cos()).collect()
    }

    fn mean(values: &[f64]) -> f64 {
        values.iter().sum::<f64>() / values.len() as f64
    }

    fn scaled(baseline: &[f64], noise: &[f64], scale: f64) -> Vec<f64> {
        let centre = mean(baseline);
        baseline.iter().zip(noise).map(|(x, e)| centre + scale * (x - centre) + e).collect()
    }

    #[test]
    fn nominal_bound_on_both_sides_of_the_crossover() {
        // Below 50 ps the floor decides
        let floor = |change: f64| nominal(40e-12, 40e-12 + change).unwrap();
        assert!(!floor(0.49e-12).moved && floor(0.51e-12).moved && floor(-0.51e-12).moved && !floor(-0.49e-12).moved);
        assert_eq!(floor(0.49e-12).allowed, FLOOR);
        assert!((floor(-0.49e-12).units + 0.98).abs() < 1e-9);

        // Above it 1% decides, and the floor is no addition to it
        let share = |change: f64| nominal(100e-12, 100e-12 + change).unwrap();
        assert!(!share(0.99e-12).moved && share(1.01e-12).moved && share(-1.01e-12).moved && !share(-0.99e-12).moved);
        assert!((share(1.2e-12).allowed - 1e-12).abs() < 1e-24);
        assert!(share(1.2e-12).moved);

        // At the crossover both give 0.5 ps
        assert!((nominal(50e-12, 50.4e-12).unwrap().allowed - FLOOR).abs() < 1e-24);
        assert!(nominal(f64::NAN, 1e-12).is_err());
    }

    /// The scale at which the paired test turns to a change, by bisection between an unchanged and a changed scale.
    fn paired_limit(baseline: &[f64], noise: &[f64], mut unchanged: f64, mut changed: f64) -> (f64, f64) {
        for _ in 0..80 {
            let middle = 0.5 * (unchanged + changed);
            let test = variance::pitman_morgan(baseline, &scaled(baseline, noise, middle), FLOOR, LEVEL, "limit").unwrap();
            if test.changed {
                changed = middle;
            } else {
                unchanged = middle;
            }
        }
        (unchanged, changed)
    }

    #[test]
    fn paired_sigma_just_inside_and_past_on_both_sides() {
        let baseline: Vec<f64> = wave(20, 0.0).iter().map(|value| 100e-12 + 20e-12 * value).collect();
        let noise: Vec<f64> = wave(20, 1.3).iter().map(|value| 3e-12 * value).collect();
        for (unchanged, changed) in [(1.0, 3.0), (1.0, 0.3)] {
            let (inside, past) = paired_limit(&baseline, &noise, unchanged, changed);
            let inside = paired_sigma(&baseline, &scaled(&baseline, &noise, inside), FLOOR, "inside").unwrap();
            let past = paired_sigma(&baseline, &scaled(&baseline, &noise, past), FLOOR, "past").unwrap();
            assert!(!inside.bound.moved && past.bound.moved);

            // The bound sits on the test's own limit, well clear of the floor
            assert!(inside.bound.allowed > 2.0 * FLOOR, "{inside:?}");
            assert!((inside.bound.units.abs() - 1.0).abs() < 1e-6, "{inside:?}");
            assert!((past.bound.units.abs() - 1.0).abs() < 1e-6, "{past:?}");
            assert_eq!(inside.bound.units.signum(), if changed > 1.0 { 1.0 } else { -1.0 });
        }
    }

    #[test]
    fn unpaired_sigma_just_inside_and_past_on_both_sides() {
        let baseline: Vec<f64> = wave(20, 0.0).iter().map(|value| 100e-12 + 5e-12 * value).collect();
        let other = wave(20, 2.1);
        let (centre, spread) = (mean(&other), crate::stats::variance::sample_sd(&other));
        let baseline_sd = crate::stats::variance::sample_sd(&baseline);
        let with_sd = |sd: f64| -> Vec<f64> { other.iter().map(|value| 100e-12 + (value - centre) / spread * sd).collect() };
        let law = FisherSnedecor::new(19.0, 19.0).unwrap();
        for limit in [law.inverse_cdf(0.995), law.inverse_cdf(0.005)] {
            let edge = baseline_sd * limit.sqrt();
            let (near, far) = if limit > 1.0 { (1.0 - 1e-6, 1.0 + 1e-6) } else { (1.0 + 1e-6, 1.0 - 1e-6) };
            let inside = unpaired_sigma(&baseline, &with_sd(edge * near), FLOOR, "inside").unwrap();
            let past = unpaired_sigma(&baseline, &with_sd(edge * far), FLOOR, "past").unwrap();
            assert!(!inside.bound.moved && past.bound.moved, "{inside:?} {past:?}");
            assert!((inside.bound.units.abs() - 1.0).abs() < 1e-4 && inside.bound.units.abs() < 1.0);
            assert!(past.bound.units.abs() > 1.0);
        }
    }

    #[test]
    fn floor_is_the_least_width_of_a_sigma_bound() {
        // A spread of 0.2 ps that the paired test sees clearly has moved by less than the floor
        let baseline: Vec<f64> = wave(20, 0.0).iter().map(|value| 100e-12 + 0.2e-12 * value).collect();
        let noise: Vec<f64> = wave(20, 1.3).iter().map(|value| 0.001e-12 * value).collect();
        let sd = crate::stats::variance::sample_sd(&baseline);
        let under = 1.0 + 0.45e-12 / sd;
        let small = paired_sigma(&baseline, &scaled(&baseline, &noise, under), FLOOR, "under").unwrap();
        assert!(!small.bound.moved);
        assert_eq!(small.bound.allowed, FLOOR);
        assert!((small.bound.units - 0.9).abs() < 0.01, "{small:?}");

        // Just past the floor it counts, against the floor alone and not the floor plus the statistical width
        let over = 1.0 + 0.55e-12 / sd;
        let large = paired_sigma(&baseline, &scaled(&baseline, &noise, over), FLOOR, "over").unwrap();
        assert!(large.bound.moved);
        assert_eq!(large.bound.allowed, FLOOR);

        // The same for the F interval, and for sigma known only by value
        let unpaired = unpaired_sigma(&baseline, &scaled(&baseline, &noise, under), FLOOR, "under").unwrap();
        assert!(!unpaired.bound.moved && unpaired.bound.allowed == FLOOR);
        assert!(!sigma_by_counts(0.2e-12, 0.69e-12, 25, 25).unwrap().moved);
        assert!(sigma_by_counts(0.2e-12, 0.71e-12, 25, 25).unwrap().moved);
    }

    #[test]
    fn sigma_by_counts_just_inside_and_past() {
        let law = FisherSnedecor::new(24.0, 24.0).unwrap();
        let (lower, upper) = (law.inverse_cdf(0.005).sqrt(), law.inverse_cdf(0.995).sqrt());
        let baseline = 10e-12;
        assert!(!sigma_by_counts(baseline, baseline * upper * (1.0 - 1e-6), 25, 25).unwrap().moved);
        assert!(sigma_by_counts(baseline, baseline * upper * (1.0 + 1e-6), 25, 25).unwrap().moved);
        assert!(!sigma_by_counts(baseline, baseline * lower * (1.0 + 1e-6), 25, 25).unwrap().moved);
        let below = sigma_by_counts(baseline, baseline * lower * (1.0 - 1e-6), 25, 25).unwrap();
        assert!(below.moved && below.units < -1.0);
        assert!(sigma_by_counts(f64::NAN, baseline, 25, 25).is_err());
        assert!(sigma_by_counts(baseline, baseline, 1, 25).is_err());
    }

    #[test]
    fn recorded_test_gives_the_bound_of_its_samples() {
        let baseline: Vec<f64> = wave(20, 0.0).iter().map(|value| 100e-12 + 5e-12 * value).collect();
        let noise: Vec<f64> = wave(20, 1.3).iter().map(|value| 0.8e-12 * value).collect();
        for scale in [1.25, 1.6, 0.7] {
            let candidate = scaled(&baseline, &noise, scale);
            let direct = paired_sigma(&baseline, &candidate, FLOOR, "direct").unwrap();
            let recorded = recorded_sigma(&direct.test, baseline.len(), "recorded").unwrap();
            assert!((recorded.allowed / direct.bound.allowed - 1.0).abs() < 1e-9, "{recorded:?} {direct:?}");
            assert_eq!(recorded.moved, direct.bound.moved);
        }

        // A recorded verdict that its numbers contradict is refused
        let mut test = variance::pitman_morgan(&baseline, &scaled(&baseline, &noise, 1.6), FLOOR, LEVEL, "x").unwrap();
        test.changed = !test.changed;
        assert!(recorded_sigma(&test, baseline.len(), "flipped").is_err());
    }
}
