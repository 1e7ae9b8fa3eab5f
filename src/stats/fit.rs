// Gaussian fit and score

use anyhow::{bail, Result};
use nalgebra::{Cholesky, SMatrix, SVector};
use statrs::distribution::{ChiSquared, ContinuousCDF};

/// Vt, log10 Ioff, Ion and SS.
pub const METRICS: usize = 4;

pub type Vector = SVector<f64, METRICS>;
pub type Matrix = SMatrix<f64, METRICS, METRICS>;

/// Maximum-likelihood mean and covariance (divisor n) of a set of samples.
#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    pub mean: Vector,
    pub covariance: Matrix,
    pub count: usize,
}

/// A Gaussian held by its Cholesky factor, which every score goes through.
#[derive(Debug, Clone)]
pub struct Gaussian {
    pub mean: Vector,
    pub matrix: Matrix,
    pub factor: Matrix,
    pub log_determinant: f64,
}

pub fn fit(samples: &[Vector], label: &str) -> Result<Fit> {
    if samples.len() < 2 {
        bail!("{label}: a fit needs at least 2 samples, got {}", samples.len());
    }
    check_samples(samples, label)?;
    let count = samples.len() as f64;
    let mean = samples.iter().fold(Vector::zeros(), |sum, x| sum + x) / count;
    let covariance = samples.iter().fold(Matrix::zeros(), |sum, x| {
        let centred = x - mean;
        sum + centred * centred.transpose()
    }) / count;
    Ok(Fit { mean, covariance, count: samples.len() })
}

impl Gaussian {
    /// Factors the matrix. A matrix that is not positive definite is an error naming the label, because a score on a
    /// regularised stand-in would no longer be the one the threshold was derived for.
    pub fn new(mean: Vector, matrix: Matrix, label: &str) -> Result<Gaussian> {
        if mean.iter().chain(matrix.iter()).any(|value| !value.is_finite()) {
            bail!("{label}: the mean or covariance holds a value that is not finite");
        }
        let Some(cholesky) = Cholesky::new(matrix) else {
            bail!("{label}: the covariance is not positive definite, so it has no Cholesky factor");
        };
        let factor = cholesky.l();
        let log_determinant = 2.0 * factor.diagonal().iter().map(|value| value.ln()).sum::<f64>();
        Ok(Gaussian { mean, matrix, factor, log_determinant })
    }

    /// The fit with a diagonal floor of variances added.
    pub fn floored(fit: &Fit, floor_variances: &Vector, label: &str) -> Result<Gaussian> {
        Gaussian::new(fit.mean, fit.covariance + Matrix::from_diagonal(floor_variances), label)
    }

    /// Squared Mahalanobis distance (x - m)' S^-1 (x - m), by forward substitution on the factor.
    pub fn mahalanobis(&self, x: &Vector) -> f64 {
        let mut whitened = Vector::zeros();
        let centred = x - self.mean;
        for row in 0..METRICS {
            let mut sum = centred[row];
            for column in 0..row {
                sum -= self.factor[(row, column)] * whitened[column];
            }
            whitened[row] = sum / self.factor[(row, row)];
        }
        whitened.norm_squared()
    }

    /// Negative log-likelihood of one sample.
    pub fn score(&self, x: &Vector) -> f64 {
        let dimension = METRICS as f64;
        0.5 * (dimension * (2.0 * std::f64::consts::PI).ln() + self.log_determinant + self.mahalanobis(x))
    }

    pub fn scores(&self, samples: &[Vector], label: &str) -> Result<Vec<f64>> {
        if samples.is_empty() {
            bail!("{label}: no samples to score");
        }
        check_samples(samples, label)?;
        Ok(samples.iter().map(|x| self.score(x)).collect())
    }
}

/// Mean and its standard error (n - 1 divisor over n).
pub fn mean_and_standard_error(values: &[f64]) -> Result<(f64, f64)> {
    if values.len() < 2 {
        bail!("a standard error needs at least 2 values, got {}", values.len());
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let variance = values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0);
    Ok((mean, (variance / count).sqrt()))
}

/// Sorted squared distances against the chi-square quantiles at (i - 0.5) / n, METRICS degrees of freedom.
pub fn chi_square_pairs(gaussian: &Gaussian, samples: &[Vector]) -> Result<Vec<(f64, f64)>> {
    let mut distances: Vec<f64> = samples.iter().map(|x| gaussian.mahalanobis(x)).collect();
    distances.sort_by(f64::total_cmp);
    let law = ChiSquared::new(METRICS as f64)?;
    let count = distances.len() as f64;
    Ok(distances
        .into_iter()
        .enumerate()
        .map(|(index, distance)| (distance, law.inverse_cdf((index as f64 + 0.5) / count)))
        .collect())
}

pub fn chi_square_quantile(probability: f64) -> Result<f64> {
    Ok(ChiSquared::new(METRICS as f64)?.inverse_cdf(probability))
}

fn check_samples(samples: &[Vector], label: &str) -> Result<()> {
    for (index, x) in samples.iter().enumerate() {
        if x.iter().any(|value| !value.is_finite()) {
            bail!("{label}: sample {} of {} holds a value that is not finite", index + 1, samples.len());
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn vector(values: [f64; 4]) -> Vector {
        Vector::from_column_slice(&values)
    }

    #[test]
    fn fit_divides_by_count() {
        let samples = [vector([1.0, 0.0, 2.0, 0.0]), vector([3.0, 0.0, 2.0, 0.0])];
        let fit = fit(&samples, "case").unwrap();
        assert_eq!(fit.mean, vector([2.0, 0.0, 2.0, 0.0]));
        assert_eq!(fit.covariance[(0, 0)], 1.0);
        assert_eq!(fit.covariance[(2, 2)], 0.0);
    }

    #[test]
    fn score_of_unit_gaussian() {
        let gaussian = Gaussian::new(Vector::zeros(), Matrix::identity(), "unit").unwrap();
        let x = vector([1.0, 2.0, 0.0, -2.0]);
        let expected = 0.5 * (4.0 * (2.0 * std::f64::consts::PI).ln() + 9.0);
        assert!((gaussian.score(&x) - expected).abs() < 1e-12);
        assert_eq!(gaussian.log_determinant, 0.0);
    }

    #[test]
    fn mahalanobis_equals_inverse() {
        let matrix = Matrix::new(4.0, 1.0, 0.5, 0.0, 1.0, 3.0, 0.2, 0.1, 0.5, 0.2, 2.0, 0.3, 0.0, 0.1, 0.3, 1.0);
        let gaussian = Gaussian::new(vector([1.0, -1.0, 0.5, 2.0]), matrix, "case").unwrap();
        let x = vector([2.0, 0.5, -1.0, 1.0]);
        let centred = x - gaussian.mean;
        let direct = (centred.transpose() * matrix.try_inverse().unwrap() * centred)[(0, 0)];
        assert!((gaussian.mahalanobis(&x) - direct).abs() < 1e-12 * direct);
        assert!((gaussian.log_determinant - matrix.determinant().ln()).abs() < 1e-12);
    }

    #[test]
    fn singular_matrix_names_the_label() {
        let samples = [vector([1.0, 2.0, 3.0, 4.0]), vector([2.0, 2.0, 3.0, 4.0])];
        let fit = fit(&samples, "case").unwrap();
        let error = Gaussian::new(fit.mean, fit.covariance, "nfet_01v8 W = 0.42 um").unwrap_err();
        assert!(format!("{error}").contains("nfet_01v8 W = 0.42 um: the covariance is not positive definite"));
    }

    #[test]
    fn non_finite_sample_is_named() {
        let samples = [vector([1.0, 2.0, 3.0, 4.0]), vector([2.0, f64::NAN, 3.0, 4.0])];
        assert!(format!("{}", fit(&samples, "case").unwrap_err()).contains("case: sample 2 of 2"));
    }

    #[test]
    fn standard_error_of_two() {
        let (mean, error) = mean_and_standard_error(&[1.0, 3.0]).unwrap();
        assert_eq!(mean, 2.0);
        assert!((error - 1.0).abs() < 1e-15);
        assert!(mean_and_standard_error(&[1.0]).is_err());
    }

    #[test]
    fn chi_square_median() {
        assert!((chi_square_quantile(0.5).unwrap() - 3.356_694).abs() < 1e-5);
        assert!((chi_square_quantile(0.99).unwrap() - 13.276_704).abs() < 1e-5);
    }
}
