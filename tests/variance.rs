// Paired variance test

use igrav::stats::variance::{f_interval, pitman_morgan, VarianceMethod};

const PAIRS: usize = 50;
const LEVEL: f64 = 0.99;
const FLOOR: f64 = 0.5;

/// Critical |t| at 99% two-sided with 48 degrees of freedom, from tables.
const CRITICAL_48: f64 = 2.682;

/// Paired samples whose sums and differences correlate by exactly r: sums along one centred unit vector, differences
/// along r of it plus sqrt(1 - r^2) of a second one orthogonal to the first.
fn pairs_with_correlation(r: f64) -> (Vec<f64>, Vec<f64>) {
    let centred = |values: Vec<f64>| {
        let mean = values.iter().sum::<f64>() / values.len() as f64;
        values.into_iter().map(|value| value - mean).collect::<Vec<f64>>()
    };
    let unit = |values: Vec<f64>| {
        let norm = values.iter().map(|value| value * value).sum::<f64>().sqrt();
        values.into_iter().map(|value| value / norm).collect::<Vec<f64>>()
    };
    let first = unit(centred((0..PAIRS).map(|i| i as f64).collect()));
    let square = centred((0..PAIRS).map(|i| ((i * 7) % PAIRS) as f64).collect());
    let along: f64 = square.iter().zip(&first).map(|(a, b)| a * b).sum();
    let second = unit(square.iter().zip(&first).map(|(a, b)| a - along * b).collect());

    let scale = 100.0;
    let sums: Vec<f64> = first.iter().map(|value| scale * value).collect();
    let differences: Vec<f64> = first.iter().zip(&second).map(|(a, b)| scale * (r * a + (1.0 - r * r).sqrt() * b)).collect();
    let baseline = sums.iter().zip(&differences).map(|(s, d)| 480.0 + 0.5 * (s + d)).collect();
    let candidate = sums.iter().zip(&differences).map(|(s, d)| 480.0 + 0.5 * (s - d)).collect();
    (baseline, candidate)
}

fn critical_correlation(critical: f64) -> f64 {
    let freedom = (PAIRS - 2) as f64;
    critical / (freedom + critical * critical).sqrt()
}

#[test]
fn critical_value_from_statrs() {
    let (baseline, candidate) = pairs_with_correlation(0.9);
    let test = pitman_morgan(&baseline, &candidate, FLOOR, LEVEL, "case").unwrap();
    println!("critical |t| {:.5}", test.upper);
    assert!((test.upper - CRITICAL_48).abs() < 5e-4 && test.lower == -test.upper);
    assert_eq!(test.method, VarianceMethod::PitmanMorgan);
}

#[test]
fn just_inside_and_past_the_critical_value_in_both_orders() {
    let (probe, _) = pairs_with_correlation(0.0);
    let critical = pitman_morgan(&probe, &probe, FLOOR, LEVEL, "case").unwrap().upper;
    let limit = critical_correlation(critical);

    for sign in [1.0, -1.0] {
        for (factor, changed) in [(0.999, false), (1.001, true)] {
            let (baseline, candidate) = pairs_with_correlation(sign * factor * limit);
            let test = pitman_morgan(&baseline, &candidate, FLOOR, LEVEL, "case").unwrap();
            let t = test.statistic.unwrap();
            println!(
                "r {:+.5}: sd {:.3} against {:.3}, t {t:+.4}, critical {:.4}, changed {}",
                sign * factor * limit,
                test.baseline_sd,
                test.candidate_sd,
                test.upper,
                test.changed
            );
            assert_eq!(test.changed, changed);

            // the larger spread lies on the baseline side for positive r
            assert_eq!(test.baseline_sd > test.candidate_sd, sign > 0.0);
            assert!((test.baseline_sd - test.candidate_sd).abs() > FLOOR);

            // exchanging the sides flips the sign of t and keeps the decision
            let swapped = pitman_morgan(&candidate, &baseline, FLOOR, LEVEL, "case").unwrap();
            assert!((swapped.statistic.unwrap() + t).abs() < 1e-9 * t.abs());
            assert_eq!(swapped.changed, changed);
        }
    }
}

#[test]
fn difference_just_below_and_past_the_floor() {
    let (baseline, _) = pairs_with_correlation(0.0);
    let mean = baseline.iter().sum::<f64>() / baseline.len() as f64;
    let sd = (baseline.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (PAIRS - 1) as f64).sqrt();

    // A scaled copy: sums and differences correlate fully, so any step past the floor is a change
    for (factor, changed) in [(0.999, false), (1.001, true)] {
        let ratio = 1.0 - factor * FLOOR / sd;
        let candidate: Vec<f64> = baseline.iter().map(|x| mean + ratio * (x - mean)).collect();
        for (first, second) in [(&baseline, &candidate), (&candidate, &baseline)] {
            let test = pitman_morgan(first, second, FLOOR, LEVEL, "case").unwrap();
            println!("sd {:.4} against {:.4}: t {:?}, changed {}", test.baseline_sd, test.candidate_sd, test.statistic, test.changed);
            assert_eq!(test.changed, changed);
            assert_eq!(test.statistic.is_some(), changed);
        }
    }
}

#[test]
fn bit_identical_samples_pass_without_a_statistic() {
    let (baseline, _) = pairs_with_correlation(0.3);
    let test = pitman_morgan(&baseline, &baseline, FLOOR, LEVEL, "case").unwrap();
    assert!(!test.changed && test.statistic.is_none() && test.correlation.is_none());

    // also with no floor at all, and for the F test
    let test = pitman_morgan(&baseline, &baseline, 0.0, LEVEL, "case").unwrap();
    assert!(!test.changed && test.statistic.is_none());
    let test = f_interval(&baseline, &baseline, 0.0, LEVEL, "case").unwrap();
    assert!(!test.changed && test.statistic.is_none());
}

#[test]
fn bad_inputs_fail_by_name() {
    let (baseline, candidate) = pairs_with_correlation(0.3);
    let message = |result: anyhow::Result<_>| format!("{}", result.unwrap_err());
    assert!(message(pitman_morgan(&baseline, &candidate[1..], FLOOR, LEVEL, "nfet vt_mv")).contains("nfet vt_mv: 50 baseline samples against 49"));
    assert!(message(pitman_morgan(&baseline[..2], &candidate[..2], FLOOR, LEVEL, "case")).contains("at least 3 pairs"));
    assert!(message(pitman_morgan(&baseline, &candidate, -1.0, LEVEL, "case")).contains("floor -1"));
    assert!(message(pitman_morgan(&baseline, &candidate, FLOOR, 1.0, "case")).contains("level 1"));
    let mut broken = candidate.clone();
    broken[4] = f64::NAN;
    assert!(message(pitman_morgan(&baseline, &broken, FLOOR, LEVEL, "case")).contains("candidate sample 5 is not finite"));
}

/// F quantiles for 49 and 49 degrees of freedom at 0.05%, 99.95%, 0.5% and 99.5%, from scipy.stats.f.ppf.
const F_49_999: (f64, f64) = (0.381923, 2.618330);
const F_49_99: (f64, f64) = (0.473250, 2.113047);

/// A sample of 50 with unit spread about 10, and the same draws scaled about the mean.
fn spread_sample(scale: f64) -> Vec<f64> {
    let values: Vec<f64> = (0..PAIRS).map(|i| ((i * 37) % PAIRS) as f64 - 24.5).collect();
    let sd = (values.iter().map(|v| v * v).sum::<f64>() / (PAIRS - 1) as f64).sqrt();
    values.iter().map(|v| 10.0 + scale * v / sd).collect()
}

#[test]
fn f_quantiles_against_tables() {
    for (level, (lower, upper)) in [(0.999, F_49_999), (LEVEL, F_49_99)] {
        let test = f_interval(&spread_sample(1.0), &spread_sample(2.0), 0.0, level, "case").unwrap();
        println!("level {level}: [{:.6}, {:.6}]", test.lower, test.upper);
        assert_eq!(test.method, VarianceMethod::FInterval);
        assert!((test.lower - lower).abs() < 1e-5 && (test.upper - upper).abs() < 1e-5);
        assert!((test.statistic.unwrap() - 4.0).abs() < 1e-9);
    }
}

#[test]
fn f_ratio_just_inside_and_past_both_ends_in_both_orders() {
    let (lower, upper) = F_49_99;
    for (end, factor, changed) in [(upper, 0.9999, false), (upper, 1.0001, true), (lower, 1.0001, false), (lower, 0.9999, true)] {
        let scale = (end * factor).sqrt();
        let test = f_interval(&spread_sample(1.0), &spread_sample(scale), 0.0, LEVEL, "case").unwrap();
        println!("ratio {:.6}: changed {}", test.statistic.unwrap(), test.changed);
        assert_eq!(test.changed, changed);

        // exchanging the sides inverts the ratio and keeps the decision, since the interval is symmetric in 1/F
        let swapped = f_interval(&spread_sample(scale), &spread_sample(1.0), 0.0, LEVEL, "case").unwrap();
        assert!((swapped.statistic.unwrap() * test.statistic.unwrap() - 1.0).abs() < 1e-9);
        assert_eq!(swapped.changed, changed);
    }
}

#[test]
fn f_difference_below_the_floor_is_no_change() {
    // a doubled spread of 0.2 is 0.2 apart, under a floor of 0.5
    let test = f_interval(&spread_sample(0.2), &spread_sample(0.4), FLOOR, LEVEL, "case").unwrap();
    assert!(!test.changed && test.statistic.is_none());
    let test = f_interval(&spread_sample(0.2), &spread_sample(0.4), 0.1, LEVEL, "case").unwrap();
    assert!(test.changed);
}

#[test]
fn f_bad_inputs_fail_by_name() {
    let message = |result: anyhow::Result<_>| format!("{}", result.unwrap_err());
    let sample = spread_sample(1.0);
    assert!(message(f_interval(&sample[..2], &sample, FLOOR, LEVEL, "case")).contains("at least 3 baseline samples"));
    assert!(message(f_interval(&sample, &sample, -0.5, LEVEL, "case")).contains("floor -0.5"));
    assert!(message(f_interval(&sample, &sample, FLOOR, 0.0, "case")).contains("level 0"));
    let mut broken = sample.clone();
    broken[2] = f64::INFINITY;
    assert!(message(f_interval(&sample, &broken, FLOOR, LEVEL, "nfet vt_mv")).contains("nfet vt_mv: candidate sample 3 is not finite"));
    let flat = vec![1.0; PAIRS];
    assert!(message(f_interval(&flat, &sample, 0.0, LEVEL, "case")).contains("baseline does not vary"));
}
