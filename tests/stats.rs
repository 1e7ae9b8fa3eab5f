// LVF sigma statistics

use igrav::stats::{mean, semi_deviations, side_counts, std_dev};

/// Draws Gaussian values from a fixed linear congruential generator by Box-Muller.
fn gaussian(count: usize, centre: f64, sigma: f64) -> Vec<f64> {
    let mut state: u64 = 0x2545_f491_4f6c_dd1d;
    let mut uniform = move || {
        state = state.wrapping_mul(6_364_136_223_846_793_005).wrapping_add(1_442_695_040_888_963_407);
        ((state >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    };
    let mut values = Vec::with_capacity(count);
    while values.len() < count {
        let radius = (-2.0 * uniform().ln()).sqrt();
        let angle = 2.0 * std::f64::consts::PI * uniform();
        values.push(centre + sigma * radius * angle.cos());
        values.push(centre + sigma * radius * angle.sin());
    }
    values.truncate(count);
    values
}

fn close(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

#[test]
fn gaussian_sides_equal_sigma() {
    let values = gaussian(200_000, 35e-12, 2.5e-12);
    let (early, late) = semi_deviations(&values).unwrap();
    println!("gaussian: early {early:e}, late {late:e}, sigma 2.5e-12");
    assert!(close(early, 2.5e-12, 0.02), "early {early:e}");
    assert!(close(late, 2.5e-12, 0.02), "late {late:e}");
    assert!(close(std_dev(&values).unwrap(), 2.5e-12, 0.02));
}

#[test]
fn skewed_sample_sides_differ() {
    // Mean 4: below are 1, 2 and 3, above is 10
    let (early, late) = semi_deviations(&[1.0, 2.0, 3.0, 10.0]).unwrap();
    assert!(close(early, (14.0f64 / 3.0).sqrt(), 1e-12), "early {early}");
    assert!(close(late, 6.0, 1e-12), "late {late}");

    // Mirror the sample, which exchanges the sides
    let (early, late) = semi_deviations(&[-1.0, -2.0, -3.0, -10.0]).unwrap();
    assert!(close(early, 6.0, 1e-12), "early {early}");
    assert!(close(late, (14.0f64 / 3.0).sqrt(), 1e-12), "late {late}");
}

#[test]
fn order_does_not_matter() {
    let forward = [3.0e-12, 1.0e-12, 7.0e-12, 2.0e-12, 4.5e-12];
    let mut backward = forward;
    backward.reverse();
    let mut sorted = forward;
    sorted.sort_by(f64::total_cmp);

    let reference = semi_deviations(&forward).unwrap();
    for values in [backward, sorted] {
        let (early, late) = semi_deviations(&values).unwrap();
        assert!(close(early, reference.0, 1e-12) && close(late, reference.1, 1e-12));
    }
    assert!(reference.0 != reference.1);
}

#[test]
fn smallest_inputs() {
    // Two unequal values are the least that works
    assert_eq!(semi_deviations(&[1.0, 3.0]).unwrap(), (1.0, 1.0));
    assert_eq!(semi_deviations(&[3.0, 1.0]).unwrap(), (1.0, 1.0));

    // One sample on the upper side
    let (early, late) = semi_deviations(&[1.0, 1.0, 1.0, 3.0]).unwrap();
    assert!(close(early, 0.5, 1e-12) && close(late, 1.5, 1e-12));
    assert_eq!(side_counts(&[1.0, 1.0, 1.0, 3.0]).unwrap(), (3, 1));

    // Identical samples have no spread, even where their mean rounds off them
    assert_eq!(semi_deviations(&[2.0, 2.0, 2.0]).unwrap(), (0.0, 0.0));
    assert_eq!(semi_deviations(&[0.1, 0.1, 0.1]).unwrap(), (0.0, 0.0));

    // A value on the mean counts on neither side
    assert_eq!(side_counts(&[1.0, 2.0, 3.0]).unwrap(), (1, 1));
}

#[test]
fn bad_inputs_fail() {
    assert!(semi_deviations(&[]).is_err());
    assert!(semi_deviations(&[2.0]).is_err());
    assert!(semi_deviations(&[1.0, f64::NAN, 3.0]).is_err());
    assert!(semi_deviations(&[1.0, f64::INFINITY]).is_err());
    assert!(mean(&[]).is_err());
    assert!(std_dev(&[1.0]).is_err());
    assert!(side_counts(&[]).is_err());
}

#[test]
fn mean_and_deviation_by_hand() {
    let values = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0];
    assert!(close(mean(&values).unwrap(), 5.0, 1e-15));
    assert!(close(std_dev(&values).unwrap(), (32.0f64 / 7.0).sqrt(), 1e-15));
}
