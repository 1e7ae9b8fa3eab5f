// LVF sigma from samples

use anyhow::{bail, Result};

pub fn mean(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("mean of no values");
    }
    check_finite(values)?;
    Ok(values.iter().sum::<f64>() / values.len() as f64)
}

/// Standard deviation with the n - 1 divisor.
pub fn std_dev(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        bail!("standard deviation needs at least 2 values, got {}", values.len());
    }
    let centre = mean(values)?;
    let sum: f64 = values.iter().map(|x| (x - centre).powi(2)).sum();
    Ok((sum / (values.len() - 1) as f64).sqrt())
}

/// Numbers of samples below and above the mean. Samples equal to the mean count on neither side.
pub fn side_counts(values: &[f64]) -> Result<(usize, usize)> {
    let centre = mean(values)?;
    let below = values.iter().filter(|&&x| x < centre).count();
    let above = values.iter().filter(|&&x| x > centre).count();
    Ok((below, above))
}

/// Lower and upper semi-deviations (early, late). Each side is divided by its own count,
/// so both equal the standard deviation on symmetric data.
pub fn semi_deviations(values: &[f64]) -> Result<(f64, f64)> {
    if values.len() < 2 {
        bail!("semi-deviations need at least 2 values, got {}", values.len());
    }
    let centre = mean(values)?;

    // Give identical samples a spread of zero. Samples that do not vary are a measured
    // result, and the sigma check, not the writer, judges whether they should.
    if values.iter().all(|&x| x == values[0]) {
        return Ok((0.0, 0.0));
    }

    // Sum each side about the common mean
    let (mut below_sum, mut below_count) = (0.0, 0usize);
    let (mut above_sum, mut above_count) = (0.0, 0usize);
    for &x in values {
        let square = (x - centre).powi(2);
        if x < centre {
            below_sum += square;
            below_count += 1;
        } else if x > centre {
            above_sum += square;
            above_count += 1;
        }
    }

    if below_count == 0 || above_count == 0 {
        let side = if below_count == 0 { "below" } else { "above" };
        bail!("no sample lies {side} the mean ({centre:e}) of {} values", values.len());
    }
    Ok(((below_sum / below_count as f64).sqrt(), (above_sum / above_count as f64).sqrt()))
}

fn check_finite(values: &[f64]) -> Result<()> {
    if let Some(position) = values.iter().position(|x| !x.is_finite()) {
        bail!("value {} of {} is not finite", position + 1, values.len());
    }
    Ok(())
}
