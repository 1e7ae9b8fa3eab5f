// Histogram of changes in units of their bound

use anyhow::{anyhow, bail, Result};
use plotters::prelude::*;

/// Bin width in units of bound.
pub const WIDTH: f64 = 0.25;

/// Counts of signed units in bins of a quarter unit between whole-unit edges.
///
/// A positive value falls in the bin whose upper edge reaches it and a negative value in the bin whose lower edge
/// does, so the bins mirror about zero and +-1 lie in the last bin within the bound. Zero goes to [0, 0.25].
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub lower: f64,
    pub upper: f64,
    pub counts: Vec<usize>,
}

impl Histogram {
    pub fn new(units: &[f64]) -> Result<Histogram> {
        if units.is_empty() {
            bail!("a histogram needs at least one value");
        }
        if let Some(bad) = units.iter().find(|value| !value.is_finite()) {
            bail!("a change of {bad} units of bound cannot be binned");
        }
        let least = units.iter().copied().fold(f64::INFINITY, f64::min);
        let most = units.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        // Round the outer bins' edges out, adding zero to turn -0 into 0
        let lower = (Self::quarter(least) as f64 * WIDTH).floor() + 0.0;
        let upper = ((Self::quarter(most) + 1) as f64 * WIDTH).ceil() + 0.0;

        let bins = ((upper - lower) / WIDTH).round() as usize;
        let mut counts = vec![0; bins];
        for &value in units {
            let quarter = Self::quarter(value);
            let index = quarter - (lower / WIDTH).round() as i64;
            let slot = usize::try_from(index).ok().and_then(|index| counts.get_mut(index));
            *slot.ok_or_else(|| anyhow!("{value} lies outside the bins from {lower} to {upper}"))? += 1;
        }
        Ok(Histogram { lower, upper, counts })
    }

    /// Index of the value's bin, counted in quarters from zero.
    fn quarter(value: f64) -> i64 {
        let position = value / WIDTH;
        if value > 0.0 {
            position.ceil() as i64 - 1
        } else if value < 0.0 {
            position.floor() as i64
        } else {
            0
        }
    }

    /// Lower and upper edge of bin `index`.
    pub fn edges(&self, index: usize) -> (f64, f64) {
        let lower = self.lower + index as f64 * WIDTH;
        (lower, lower + WIDTH)
    }

    pub fn total(&self) -> usize {
        self.counts.iter().sum()
    }

    /// The histogram as an SVG image, with the bounds at -1 and +1 drawn in red.
    pub fn svg(&self, title: &str) -> Result<String> {
        let mut text = String::new();
        {
            let root = SVGBackend::with_string(&mut text, (960, 480)).into_drawing_area();
            root.fill(&WHITE).map_err(|error| anyhow!("cannot draw the histogram: {error}"))?;
            let tallest = self.counts.iter().copied().max().unwrap_or(0) as f64;
            let mut chart = ChartBuilder::on(&root)
                .caption(title, ("sans-serif", 20))
                .margin(16)
                .x_label_area_size(48)
                .y_label_area_size(56)
                .build_cartesian_2d(self.lower..self.upper, 0.0..(tallest * 1.1).max(1.0))
                .map_err(|error| anyhow!("cannot lay out the histogram: {error}"))?;

            // Label the axes without a mesh
            chart
                .configure_mesh()
                .disable_mesh()
                .x_desc("change in units of its bound")
                .y_desc("comparisons")
                .x_labels(12)
                .y_labels(6)
                .y_label_formatter(&|count| format!("{count:.0}"))
                .draw()
                .map_err(|error| anyhow!("cannot draw the histogram axes: {error}"))?;

            // Draw the bins that hold a value
            let bars = (0..self.counts.len()).filter(|&index| self.counts[index] > 0).map(|index| {
                let (lower, upper) = self.edges(index);
                Rectangle::new([(lower, 0.0), (upper, self.counts[index] as f64)], BLUE.mix(0.6).filled())
            });
            chart.draw_series(bars).map_err(|error| anyhow!("cannot draw the histogram bins: {error}"))?;

            // Mark the bounds
            let top = (tallest * 1.1).max(1.0);
            let marks = [-1.0, 1.0]
                .into_iter()
                .filter(|edge| *edge >= self.lower && *edge <= self.upper)
                .map(|edge| PathElement::new(vec![(edge, 0.0), (edge, top)], RED.stroke_width(2)));
            chart.draw_series(marks).map_err(|error| anyhow!("cannot draw the bounds: {error}"))?;
            root.present().map_err(|error| anyhow!("cannot finish the histogram: {error}"))?;
        }
        if !text.ends_with('\n') {
            text.push('\n');
        }
        Ok(text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bins_follow_the_worked_counts() {
        // Values on edges, at +-1, at zero and just past the bound
        let values = [-1.0, -0.25, 0.0, 0.25, 0.3, 1.0, 1.01, -0.26];
        let histogram = Histogram::new(&values).unwrap();
        assert_eq!((histogram.lower, histogram.upper), (-1.0, 2.0));

        // Bins from -1 in quarters: [-1,-0.75) [-0.75,-0.5) [-0.5,-0.25) [-0.25,0) [0,0.25] (0.25,0.5] (0.5,0.75]
        // (0.75,1] (1,1.25] (1.25,1.5] (1.5,1.75] (1.75,2]
        assert_eq!(histogram.counts, vec![1, 0, 1, 1, 2, 1, 0, 1, 1, 0, 0, 0]);
        assert_eq!(histogram.total(), values.len());
    }

    #[test]
    fn edges_round_out_to_whole_units() {
        let histogram = Histogram::new(&[-2.6, -1.0, -1.1]).unwrap();
        assert_eq!((histogram.lower, histogram.upper), (-3.0, 0.0));
        assert_eq!(histogram.counts.len(), 12);
        // -2.6 in [-2.75, -2.5), -1.1 in [-1.25, -1), -1 in [-1, -0.75)
        assert_eq!(histogram.counts[1], 1);
        assert_eq!(histogram.counts[7], 1);
        assert_eq!(histogram.counts[8], 1);

        let zero = Histogram::new(&[0.0, 0.0]).unwrap();
        assert_eq!((zero.lower, zero.upper, zero.counts.clone()), (0.0, 1.0, vec![2, 0, 0, 0]));
        let whole = Histogram::new(&[-1.0, -1.0]).unwrap();
        assert_eq!((whole.lower, whole.upper, whole.counts.clone()), (-1.0, 0.0, vec![2, 0, 0, 0]));
    }

    #[test]
    fn refuses_what_cannot_be_binned() {
        assert!(Histogram::new(&[]).is_err());
        let error = Histogram::new(&[0.5, f64::NAN]).unwrap_err().to_string();
        assert!(error.contains("NaN"), "{error}");
        assert!(Histogram::new(&[f64::INFINITY]).is_err());
    }

    #[test]
    fn draws_an_svg() {
        let histogram = Histogram::new(&[-1.5, 0.2, 0.2, 3.0]).unwrap();
        let image = histogram.svg("case").unwrap();
        assert!(image.starts_with("<svg"), "{}", &image[..40.min(image.len())]);
        assert!(image.contains("change in units of its bound"));
        assert!(image.matches("<rect").count() >= 3);
    }
}
