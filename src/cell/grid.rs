// Index grid and its refinement

use std::collections::HashMap;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// Rounds an index value to six significant digits, so that the written index is the simulated one.
pub fn round_index(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(5 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

pub fn geometric(first: f64, last: f64, count: usize) -> Result<Vec<f64>> {
    if !(first > 0.0 && last > first) || count < 2 {
        bail!("a geometric index needs 0 < first < last and two points at least (got {first}, {last}, {count})");
    }
    let ratio = (last / first).powf(1.0 / (count - 1) as f64);
    let mut points: Vec<f64> = (0..count).map(|index| round_index(first * ratio.powi(index as i32))).collect();
    points[0] = round_index(first);
    points[count - 1] = round_index(last);
    Ok(points)
}

pub fn midpoint(low: f64, high: f64) -> f64 {
    round_index((low * high).sqrt())
}

fn bracket(index: &[f64], at: f64, axis: &str) -> Result<(usize, f64)> {
    if index.len() < 2 || index.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{axis} index must hold two or more increasing points");
    }
    if at < index[0] || at > index[index.len() - 1] {
        bail!("{axis} {at:e} lies outside the table ({:e} to {:e})", index[0], index[index.len() - 1]);
    }
    let upper = index.partition_point(|&point| point <= at).clamp(1, index.len() - 1);
    let lower = upper - 1;
    Ok((lower, (at - index[lower]) / (index[upper] - index[lower])))
}

/// Bilinear interpolation in a table whose rows follow index_1 and columns index_2.
pub fn bilinear(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("table shape does not match its indices");
    }
    let (row, u) = bracket(index_1, x, "index_1")?;
    let (column, v) = bracket(index_2, y, "index_2")?;
    let low = values[row][column] * (1.0 - v) + values[row][column + 1] * v;
    let high = values[row + 1][column] * (1.0 - v) + values[row + 1][column + 1] * v;
    Ok(low * (1.0 - u) + high * u)
}

/// Interpolation error in units of the refinement bound (above 1 misses).
pub fn error_in_bounds(value: f64, estimate: f64, percent: f64, floor: f64) -> f64 {
    (value - estimate).abs() / (percent / 100.0 * value.abs()).max(floor)
}

/// Adds the geometric midpoint of every interval whose error is above 1, worst first, while the axis
/// holds fewer than `max_points`. True when a point was added.
pub fn grow_axis(index: &mut Vec<f64>, errors: &[f64], max_points: usize) -> bool {
    let mut order: Vec<usize> = (0..errors.len()).filter(|&i| errors[i] > 1.0).collect();
    order.sort_by(|&a, &b| errors[b].total_cmp(&errors[a]));
    let mut inserts = Vec::new();
    for interval in order {
        if index.len() + inserts.len() >= max_points {
            break;
        }
        inserts.push(midpoint(index[interval], index[interval + 1]));
    }
    index.extend(inserts.iter().copied());
    index.sort_by(f64::total_cmp);
    !inserts.is_empty()
}

#[derive(Debug, Clone, Copy)]
pub struct Rule {
    pub percent: f64,
    /// absolute floor, in the unit of the figures
    pub floor: f64,
    pub max_points: usize,
}

/// A figure still outside the bound between points when its axis is full.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GridMiss {
    pub figure: usize,
    pub slew: f64,
    pub load: f64,
    pub value: f64,
    pub estimate: f64,
}

#[derive(Debug, Clone)]
pub struct Refinement {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub misses: Vec<GridMiss>,
    /// every simulated point, grid and midpoints
    pub figures: HashMap<(u64, u64), Vec<f64>>,
}

fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

struct Probe {
    slew: f64,
    load: f64,
    estimate: Vec<f64>,
}

/// Adds geometric midpoints where interpolation from the neighbours misses the simulated figures.
/// `evaluate` returns every figure of every arc at one point, the same count each call.
pub fn refine<F>(mut slews: Vec<f64>, mut loads: Vec<f64>, rule: &Rule, mut evaluate: F) -> Result<Refinement>
where
    F: FnMut(f64, f64) -> Result<Vec<f64>>,
{
    let mut figures: HashMap<(u64, u64), Vec<f64>> = HashMap::new();
    let mut simulate = |slew: f64, load: f64, figures: &mut HashMap<(u64, u64), Vec<f64>>| -> Result<Vec<f64>> {
        if let Some(found) = figures.get(&key(slew, load)) {
            return Ok(found.clone());
        }
        let found = evaluate(slew, load)?;
        if let Some(first) = figures.values().next() {
            if first.len() != found.len() {
                bail!("the point ({slew:e}, {load:e}) gave {} figures, others {}", found.len(), first.len());
            }
        }
        figures.insert(key(slew, load), found.clone());
        Ok(found)
    };

    let rounds = 2 * rule.max_points;
    let mut misses = Vec::new();
    for round in 0..=rounds {
        let mut table = Vec::new();
        for &slew in &slews {
            let mut row = Vec::new();
            for &load in &loads {
                row.push(simulate(slew, load, &mut figures)?);
            }
            table.push(row);
        }
        let count = table[0][0].len();
        let figure_table = |figure: usize| -> Vec<Vec<f64>> {
            table.iter().map(|row| row.iter().map(|point| point[figure]).collect()).collect()
        };
        let tables: Vec<Vec<Vec<f64>>> = (0..count).map(figure_table).collect();

        // collect midpoints on grid lines and at cell centres
        let mut probes: Vec<(Option<usize>, Option<usize>, Probe)> = Vec::new();
        for i in 0..slews.len() - 1 {
            let slew = midpoint(slews[i], slews[i + 1]);
            for (j, &load) in loads.iter().enumerate() {
                let estimate = (0..count).map(|f| bilinear(&slews, &loads, &tables[f], slew, load)).collect::<Result<_>>()?;
                probes.push((Some(i), None, Probe { slew, load, estimate }));
                if j + 1 < loads.len() {
                    let centre = midpoint(load, loads[j + 1]);
                    let estimate =
                        (0..count).map(|f| bilinear(&slews, &loads, &tables[f], slew, centre)).collect::<Result<_>>()?;
                    probes.push((Some(i), Some(j), Probe { slew, load: centre, estimate }));
                }
            }
        }
        for j in 0..loads.len() - 1 {
            let load = midpoint(loads[j], loads[j + 1]);
            for &slew in &slews {
                let estimate = (0..count).map(|f| bilinear(&slews, &loads, &tables[f], slew, load)).collect::<Result<_>>()?;
                probes.push((None, Some(j), Probe { slew, load, estimate }));
            }
        }

        // score each interval by its worst miss
        let mut slew_error = vec![0.0f64; slews.len() - 1];
        let mut load_error = vec![0.0f64; loads.len() - 1];
        let mut worst: Vec<(f64, GridMiss)> = Vec::new();
        let mut centre_errors = Vec::new();
        for (slew_interval, load_interval, probe) in &probes {
            let values = simulate(probe.slew, probe.load, &mut figures)?;
            for figure in 0..count {
                let error = error_in_bounds(values[figure], probe.estimate[figure], rule.percent, rule.floor);
                if error > 1.0 {
                    worst.push((
                        error,
                        GridMiss {
                            figure,
                            slew: probe.slew,
                            load: probe.load,
                            value: values[figure],
                            estimate: probe.estimate[figure],
                        },
                    ));
                }
                match (slew_interval, load_interval) {
                    (Some(i), None) => slew_error[*i] = slew_error[*i].max(error),
                    (None, Some(j)) => load_error[*j] = load_error[*j].max(error),
                    (Some(i), Some(j)) => centre_errors.push((*i, *j, error)),
                    (None, None) => {}
                }
            }
        }

        // charge a centre miss to the axis that bends more there
        for (i, j, error) in centre_errors {
            if error <= 1.0 {
                continue;
            }
            if slew_error[i] >= load_error[j] {
                slew_error[i] = slew_error[i].max(error);
            } else {
                load_error[j] = load_error[j].max(error);
            }
        }

        if worst.is_empty() {
            break;
        }

        let slews_grew = grow_axis(&mut slews, &slew_error, rule.max_points);
        let loads_grew = grow_axis(&mut loads, &load_error, rule.max_points);
        let added = slews_grew || loads_grew;

        if !added || round == rounds {
            worst.sort_by(|a, b| b.0.total_cmp(&a.0));
            misses = worst.into_iter().map(|(_, miss)| miss).collect();
            break;
        }
    }

    Ok(Refinement { slews, loads, misses, figures })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn geometric_index_ends_exactly() {
        let points = geometric(0.01, 1.5, 5).unwrap();
        assert_eq!(points.len(), 5);
        assert_eq!(points[0], 0.01);
        assert_eq!(points[4], 1.5);
        assert!((points[1] / points[0] - points[4] / points[3]).abs() < 1e-5);
        assert_eq!(geometric(0.01e-9, 1.5e-9, 5).unwrap()[0], 1e-11);
        assert_eq!(round_index(0.12247448713915892), 0.122474);
        assert_eq!(round_index(1.1306438875077217e-13), 1.13064e-13);
        assert!(geometric(1.0, 0.5, 5).is_err());
        assert!(geometric(0.0, 0.5, 5).is_err());
    }

    fn corners_differ() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let index_1 = vec![1.0, 2.0, 4.0];
        let index_2 = vec![10.0, 20.0, 40.0, 80.0];
        let values = vec![
            vec![1.0, 2.0, 4.0, 9.0],
            vec![3.0, 5.0, 8.0, 15.0],
            vec![6.0, 11.0, 19.0, 30.0],
        ];
        (index_1, index_2, values)
    }

    #[test]
    fn bilinear_on_grid_points() {
        let (index_1, index_2, values) = corners_differ();
        for (i, &x) in index_1.iter().enumerate() {
            for (j, &y) in index_2.iter().enumerate() {
                assert_eq!(bilinear(&index_1, &index_2, &values, x, y).unwrap(), values[i][j]);
            }
        }
    }

    #[test]
    fn bilinear_off_grid_in_both_axes_and_last_interval() {
        let (index_1, index_2, values) = corners_differ();
        // first interval of each axis: x = 1.5, y = 15
        let hand = 0.5 * (0.5 * 1.0 + 0.5 * 2.0) + 0.5 * (0.5 * 3.0 + 0.5 * 5.0);
        assert!((bilinear(&index_1, &index_2, &values, 1.5, 15.0).unwrap() - hand).abs() < 1e-12);
        // last interval of each axis: x = 3 (u = 0.5), y = 70 (v = 0.75)
        let low = 8.0 * 0.25 + 15.0 * 0.75;
        let high = 19.0 * 0.25 + 30.0 * 0.75;
        let hand = low * 0.5 + high * 0.5;
        assert!((bilinear(&index_1, &index_2, &values, 3.0, 70.0).unwrap() - hand).abs() < 1e-12);
        // unequal weights in the two axes catch a swapped axis
        let swapped = bilinear(&index_2, &index_1, &transpose(&values), 70.0, 3.0).unwrap();
        assert!((swapped - hand).abs() < 1e-12);
    }

    fn transpose(values: &[Vec<f64>]) -> Vec<Vec<f64>> {
        (0..values[0].len()).map(|j| values.iter().map(|row| row[j]).collect()).collect()
    }

    #[test]
    fn bilinear_refuses_outside_points_and_bad_tables() {
        let (index_1, index_2, values) = corners_differ();
        assert!(bilinear(&index_1, &index_2, &values, 0.5, 15.0).is_err());
        assert!(bilinear(&index_1, &index_2, &values, 1.5, 81.0).is_err());
        assert!(bilinear(&index_1, &index_2, &values[..2], 1.5, 15.0).is_err());
        assert!(bilinear(&[2.0, 1.0, 4.0], &index_2, &values, 1.5, 15.0).is_err());
    }

    #[test]
    fn error_bound_is_the_larger_of_percent_and_floor() {
        // 4% of 100 is 4, above the floor of 1.6
        assert!(error_in_bounds(100.0, 96.1, 4.0, 1.6) < 1.0);
        assert!(error_in_bounds(100.0, 95.9, 4.0, 1.6) > 1.0);
        // floor dominates for small values
        assert!(error_in_bounds(10.0, 8.5, 4.0, 1.6) < 1.0);
        assert!(error_in_bounds(10.0, 8.3, 4.0, 1.6) > 1.0);
        assert!(error_in_bounds(8.3, 10.0, 4.0, 1.6) > 1.0);
    }

    #[test]
    fn refinement_adds_points_where_the_function_bends() {
        let rule = Rule { percent: 4.0, floor: 1e-3, max_points: 8 };
        let slews = geometric(0.01, 1.5, 5).unwrap();
        let loads = geometric(0.5, 100.0, 5).unwrap();
        // bends in slew only: bilinear in load is exact
        let result = refine(slews.clone(), loads.clone(), &rule, |slew, load| Ok(vec![slew.sqrt() + 0.01 * load])).unwrap();
        assert!(result.slews.len() > 5);
        assert_eq!(result.loads.len(), 5);
        // a plane needs nothing
        let flat = refine(slews, loads, &rule, |slew, load| Ok(vec![2.0 * slew + 0.01 * load + 1.0])).unwrap();
        assert_eq!((flat.slews.len(), flat.loads.len()), (5, 5));
        assert!(flat.misses.is_empty());
    }

    #[test]
    fn refinement_stops_at_the_point_limit_and_reports_misses() {
        let rule = Rule { percent: 0.01, floor: 1e-9, max_points: 6 };
        let result = refine(
            geometric(0.01, 1.5, 5).unwrap(),
            geometric(0.5, 100.0, 5).unwrap(),
            &rule,
            |slew, load| Ok(vec![slew.sqrt() * load.ln()]),
        )
        .unwrap();
        assert_eq!((result.slews.len(), result.loads.len()), (6, 6));
        assert!(!result.misses.is_empty());
    }

    #[test]
    fn refinement_passes_evaluation_errors_on() {
        let rule = Rule { percent: 4.0, floor: 1e-3, max_points: 8 };
        let result = refine(vec![1.0, 2.0], vec![1.0, 2.0], &rule, |_, _| anyhow::bail!("no crossing"));
        assert!(result.is_err());
    }
}
