// Paired and Welch tests of the means

use igrav::stats::means::{paired, welch, welch_error, MeanMethod};

const FLOOR: f64 = 1.0;

/// Student's t at 99.5% with 98 degrees of freedom and at 99.95% with 97.9, from scipy.stats.t.ppf.
const T_98_995: f64 = 2.626931;
const T_979_9995: f64 = 3.392695;

fn sample(count: usize, centre: f64, scale: f64) -> Vec<f64> {
    let values: Vec<f64> = (0..count).map(|i| ((i * 37) % count) as f64 - (count as f64 - 1.0) / 2.0).collect();
    let sd = (values.iter().map(|v| v * v).sum::<f64>() / (count - 1) as f64).sqrt();
    values.iter().map(|v| centre + scale * v / sd).collect()
}

#[test]
fn welch_error_by_hand() {
    // sd 2 over 50 and sd 3 over 40: sqrt(4/50 + 9/40) = 0.55227, freedom 65.112
    let (error, freedom) = welch_error(50, 2.0, 40, 3.0);
    println!("standard error {error:.6}, freedom {freedom:.4}");
    assert!((error - 0.552268).abs() < 1e-6);
    assert!((freedom - 65.1121).abs() < 1e-3);
}

#[test]
fn welch_quantile_against_tables() {
    let test = welch(&sample(50, 0.0, 4.0), &sample(50, 0.5, 4.0), 0.0, 0.99, "case").unwrap();
    println!("{test:?}");
    assert_eq!(test.method, MeanMethod::Welch);
    assert!((test.freedom.unwrap() - 98.0).abs() < 1e-9);
    assert!((test.multiplier - T_98_995).abs() < 1e-5);
    assert!((test.standard_error - 0.8).abs() < 1e-12);
    assert!((test.difference - 0.5).abs() < 1e-12);
}

#[test]
fn welch_just_inside_and_past_in_both_directions() {
    for sign in [1.0, -1.0] {
        for (factor, changed) in [(0.9999, false), (1.0001, true)] {
            let bound = welch(&sample(50, 0.0, 4.0), &sample(50, 0.0, 4.0), FLOOR, 0.999, "case").unwrap().bound;
            let test = welch(&sample(50, 0.0, 4.0), &sample(50, sign * factor * bound, 4.0), FLOOR, 0.999, "case").unwrap();
            println!("difference {:+.5} against {:.5}: {}", test.difference, test.bound, test.changed);
            assert_eq!(test.changed, changed);
            let swapped = welch(&sample(50, sign * factor * bound, 4.0), &sample(50, 0.0, 4.0), FLOOR, 0.999, "case").unwrap();
            assert_eq!(swapped.changed, changed);
        }
    }
}

#[test]
fn welch_floor_is_a_least_width() {
    // 0.8 of standard error times 2.63 is 2.1, so a floor of 3 is the bound and a floor of 1 is not
    let test = welch(&sample(50, 0.0, 4.0), &sample(50, 2.5, 4.0), 3.0, 0.99, "case").unwrap();
    assert!((test.bound - 3.0).abs() < 1e-12 && !test.changed);
    let test = welch(&sample(50, 0.0, 4.0), &sample(50, 2.5, 4.0), 1.0, 0.99, "case").unwrap();
    assert!((test.bound - T_98_995 * 0.8).abs() < 1e-4 && test.changed);
}

#[test]
fn welch_quantile_at_the_family_level() {
    let test = welch(&sample(50, 0.0, 4.0), &sample(49, 0.0, 4.1), 0.0, 0.999, "case").unwrap();
    println!("freedom {:.3}, k {:.6}", test.freedom.unwrap(), test.multiplier);
    let expected = igrav::stats::means::t_quantile(0.9995, test.freedom.unwrap(), "case").unwrap();
    assert!((test.multiplier - expected).abs() < 1e-12);
    let table = igrav::stats::means::t_quantile(0.9995, 97.9, "case").unwrap();
    assert!((table - T_979_9995).abs() < 1e-5);
}

#[test]
fn paired_mean_by_hand() {
    // differences 2.9 and 3.1 alternating: mean 3.0, sd 0.10102, standard error 0.014286
    let baseline = sample(50, 600.0, 40.0);
    let candidate: Vec<f64> = baseline.iter().enumerate().map(|(i, x)| x + if i % 2 == 0 { 2.9 } else { 3.1 }).collect();
    let test = paired(&baseline, &candidate, FLOOR, 3.0, "case").unwrap();
    println!("{test:?}");
    assert_eq!(test.method, MeanMethod::Paired);
    assert!((test.difference - 3.0).abs() < 1e-9);
    assert!((test.standard_error - 0.1 * (50.0f64 / 49.0).sqrt() / 50f64.sqrt()).abs() < 1e-9);
    assert!(test.bound == FLOOR && test.changed);

    // the sign follows candidate minus baseline
    let back = paired(&candidate, &baseline, FLOOR, 3.0, "case").unwrap();
    assert!((back.difference + 3.0).abs() < 1e-9 && back.changed);
}

#[test]
fn paired_just_inside_and_past_three_errors() {
    let baseline = sample(50, 600.0, 40.0);
    let noise = |shift: f64| -> Vec<f64> { baseline.iter().enumerate().map(|(i, x)| x + shift + if i % 2 == 0 { 5.0 } else { -5.0 }).collect() };
    let bound = paired(&baseline, &noise(0.0), FLOOR, 3.0, "case").unwrap().bound;
    assert!(bound > 2.0 * FLOOR);
    for sign in [1.0, -1.0] {
        for (factor, changed) in [(0.999, false), (1.001, true)] {
            let test = paired(&baseline, &noise(sign * factor * bound), FLOOR, 3.0, "case").unwrap();
            assert_eq!(test.changed, changed, "{test:?}");
        }
    }
}

#[test]
fn bad_inputs_fail_by_name() {
    let message = |result: anyhow::Result<_>| format!("{}", result.unwrap_err());
    let first = sample(50, 0.0, 1.0);
    assert!(message(paired(&first, &first[1..], FLOOR, 3.0, "nfet vt_mv")).contains("nfet vt_mv: 50 baseline samples against 49"));
    assert!(message(paired(&first, &first, -1.0, 3.0, "case")).contains("floor -1"));
    assert!(message(paired(&first, &first, FLOOR, 0.0, "case")).contains("0 standard errors"));
    assert!(message(welch(&first[..1], &first, FLOOR, 0.99, "case")).contains("at least 2 baseline samples"));
    assert!(message(welch(&first, &first, FLOOR, 1.5, "case")).contains("level 1.5"));
    let mut broken = first.clone();
    broken[6] = f64::NAN;
    assert!(message(welch(&first, &broken, FLOOR, 0.99, "case")).contains("candidate sample 7 is not finite"));
    assert!(message(paired(&broken, &first, FLOOR, 3.0, "case")).contains("baseline sample 7 is not finite"));
}
