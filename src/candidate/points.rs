// Grid corners of the cell baseline

use anyhow::{bail, Result};

use crate::samples::Row;

/// The four corners of a grid: the first slew with the first and the last load, then the last slew with both.
pub fn grid_corners(slews: &[f64], loads: &[f64]) -> Result<Vec<(f64, f64)>> {
    for (name, axis) in [("slew", slews), ("load", loads)] {
        if axis.len() < 2 {
            bail!("the {name} axis has {} points, and its corners need 2", axis.len());
        }
        if axis.iter().any(|value| !(value.is_finite() && *value > 0.0)) || axis.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("the {name} axis {axis:?} is not positive and rising");
        }
    }
    let (slew_ends, load_ends) = ([slews[0], slews[slews.len() - 1]], [loads[0], loads[loads.len() - 1]]);
    Ok(slew_ends.iter().flat_map(|&slew| load_ends.iter().map(move |&load| (slew, load))).collect())
}

/// The nominal delay plus transition at exactly one grid point, the longer of the two output edges.
pub fn grid_edge_time(nominal: &[Row], related_pin: &str, pin: &str, (slew, load): (f64, f64)) -> Result<f64> {
    let mut longest: f64 = 0.0;
    for edge in ["rise", "fall"] {
        let mut sum = 0.0;
        for quantity in ["delay", "transition"] {
            let found: Vec<f64> = nominal
                .iter()
                .filter(|row| {
                    row.sample == 0
                        && row.quantity == quantity
                        && row.pin == pin
                        && row.related_pin == related_pin
                        && row.edge == edge
                        && row.slew == Some(slew)
                        && row.load == Some(load)
                })
                .map(|row| row.value)
                .collect();
            let [value] = found.as_slice() else {
                bail!(
                    "{} nominal {quantity} rows of {pin} {edge} from {related_pin} at slew {slew:e} s, load {load:e} F, where one is needed",
                    found.len()
                );
            };
            sum += value;
        }
        if !(sum.is_finite() && sum > 0.0) {
            bail!("delay plus transition of {pin} {edge} from {related_pin} at slew {slew:e} s, load {load:e} F is {sum:e} s, not positive");
        }
        longest = longest.max(sum);
    }
    Ok(longest)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(quantity: &str, edge: &str, slew: f64, load: f64, value: f64) -> Row {
        Row {
            sample: 0,
            seed: None,
            quantity: quantity.to_string(),
            pin: "Y".to_string(),
            related_pin: "A".to_string(),
            edge: edge.to_string(),
            related_edge: if edge == "rise" { "fall" } else { "rise" }.to_string(),
            when: String::new(),
            slew: Some(slew),
            load: Some(load),
            value,
            constrained_slew: None,
        }
    }

    /// Nominal rows at one grid point with the given delay and transition of each edge.
    fn point(rise: (f64, f64), fall: (f64, f64)) -> Vec<Row> {
        vec![
            row("delay", "rise", 1e-11, 5e-16, rise.0),
            row("transition", "rise", 1e-11, 5e-16, rise.1),
            row("delay", "fall", 1e-11, 5e-16, fall.0),
            row("transition", "fall", 1e-11, 5e-16, fall.1),
        ]
    }

    #[test]
    fn corners_come_in_slew_then_load_order() {
        let points = grid_corners(&[1e-11, 1e-10, 1.5e-9], &[5e-16, 2e-15, 3e-14, 2e-13]).unwrap();
        assert_eq!(points, [(1e-11, 5e-16), (1e-11, 2e-13), (1.5e-9, 5e-16), (1.5e-9, 2e-13)]);
        assert_eq!(grid_corners(&[1e-11, 2e-11], &[5e-16, 1e-15]).unwrap().len(), 4);
    }

    #[test]
    fn short_or_garbled_axes_fail() {
        assert!(grid_corners(&[1e-11], &[5e-16, 1e-15]).unwrap_err().to_string().contains("slew axis has 1 points"));
        assert!(grid_corners(&[1e-11, 2e-11], &[]).unwrap_err().to_string().contains("load axis has 0 points"));
        assert!(grid_corners(&[2e-11, 1e-11], &[5e-16, 1e-15]).unwrap_err().to_string().contains("not positive and rising"));
        assert!(grid_corners(&[1e-11, f64::NAN], &[5e-16, 1e-15]).is_err());
        assert!(grid_corners(&[0.0, 1e-11], &[5e-16, 1e-15]).is_err());
    }

    #[test]
    fn edge_time_takes_the_longer_edge_in_either_order() {
        // rise longer: 30 + 12 ps against 25 + 10 ps
        let longer_rise = grid_edge_time(&point((30e-12, 12e-12), (25e-12, 10e-12)), "A", "Y", (1e-11, 5e-16)).unwrap();
        assert!((longer_rise - 42e-12).abs() < 1e-24, "{longer_rise:e}");

        // fall longer: the same figures exchanged
        let longer_fall = grid_edge_time(&point((25e-12, 10e-12), (30e-12, 12e-12)), "A", "Y", (1e-11, 5e-16)).unwrap();
        assert!((longer_fall - 42e-12).abs() < 1e-24, "{longer_fall:e}");

        // a longer delay does not win on its own when the other edge's sum is longer
        let mixed = grid_edge_time(&point((31e-12, 2e-12), (20e-12, 20e-12)), "A", "Y", (1e-11, 5e-16)).unwrap();
        assert!((mixed - 40e-12).abs() < 1e-24, "{mixed:e}");
    }

    #[test]
    fn edge_time_needs_exactly_one_row_of_each_figure() {
        let rows = point((30e-12, 12e-12), (25e-12, 10e-12));
        assert!(grid_edge_time(&rows, "A", "Y", (1e-11, 2e-15)).unwrap_err().to_string().contains("0 nominal delay rows"));
        assert!(grid_edge_time(&rows[1..], "A", "Y", (1e-11, 5e-16)).unwrap_err().to_string().contains("0 nominal delay rows of Y rise"));
        let mut twice = rows.clone();
        twice.push(rows[3].clone());
        assert!(grid_edge_time(&twice, "A", "Y", (1e-11, 5e-16)).unwrap_err().to_string().contains("2 nominal transition rows of Y fall"));
        assert!(grid_edge_time(&rows, "SLEEP", "Y", (1e-11, 5e-16)).is_err());

        // rows of a Monte Carlo sample are not nominal
        let drawn: Vec<Row> = rows.iter().map(|row| Row { sample: 1, seed: Some(1), ..row.clone() }).collect();
        assert!(grid_edge_time(&drawn, "A", "Y", (1e-11, 5e-16)).is_err());
        let negative = point((-30e-12, 12e-12), (-25e-12, 10e-12));
        assert!(grid_edge_time(&negative, "A", "Y", (1e-11, 5e-16)).unwrap_err().to_string().contains("not positive"));
    }
}
