// Grid refinement on sigma

use std::collections::{BTreeMap, HashMap};

use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};

use crate::cell::grid::{bilinear, error_in_bounds, grow_axis, midpoint};
use crate::samples::Row;
use crate::stats::sigma::semi_deviations;

#[derive(Debug, Clone, Copy)]
pub struct SigmaRule {
    pub percent: f64,
    /// absolute floor in seconds
    pub floor: f64,
    pub max_points: usize,
}

/// A sigma figure of a cell centre outside the bound, by the interpolation of its corners.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SigmaMiss {
    /// for example "A to Y fall transition early"
    pub figure: String,
    pub slew: f64,
    pub load: f64,
    pub value: f64,
    pub estimate: f64,
}

/// What one round found: the worst error an interval, and every centre figure past its bound.
#[derive(Debug, Clone, PartialEq)]
pub struct SigmaErrors {
    pub slew: Vec<f64>,
    pub load: Vec<f64>,
    pub misses: Vec<SigmaMiss>,
}

pub type Figures = BTreeMap<String, f64>;

pub fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

/// Geometric centres of every grid cell, by slew interval and then load interval.
pub fn centres(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut found = Vec::new();
    for pair in slews.windows(2) {
        for load_pair in loads.windows(2) {
            found.push((midpoint(pair[0], pair[1]), midpoint(load_pair[0], load_pair[1])));
        }
    }
    found
}

/// Early and late sigma of every arc, edge and quantity at each point, from samples 1 to `count`.
pub fn point_figures(rows: &[Row], count: u32) -> Result<HashMap<(u64, u64), Figures>> {
    let mut values: HashMap<(u64, u64), BTreeMap<String, Vec<(u32, f64)>>> = HashMap::new();
    for row in rows.iter().filter(|row| (1..=count).contains(&row.sample)) {
        let (Some(slew), Some(load)) = (row.slew, row.load) else {
            bail!("a sample row of {} from {} has no slew or load", row.pin, row.related_pin);
        };
        let name = format!("{} to {} {} {}", row.related_pin, row.pin, row.edge, row.quantity);
        values.entry(key(slew, load)).or_default().entry(name).or_default().push((row.sample, row.value));
    }

    let mut figures = HashMap::new();
    for (point, by_name) in values {
        let mut found = Figures::new();
        for (name, mut samples) in by_name {
            samples.sort_by_key(|(sample, _)| *sample);
            if !samples.iter().map(|(sample, _)| *sample).eq(1..=count) {
                bail!("{name} at slew {:e} s, load {:e} F does not hold samples 1 to {count} once each", f64::from_bits(point.0), f64::from_bits(point.1));
            }
            let spread: Vec<f64> = samples.iter().map(|(_, value)| *value).collect();
            let (early, late) = semi_deviations(&spread)?;
            found.insert(format!("{name} early"), early);
            found.insert(format!("{name} late"), late);
        }
        figures.insert(point, found);
    }
    Ok(figures)
}

/// Compares the sigma of every cell centre with the bilinear interpolation of its four corners. A miss
/// is charged to the axis along which the corners differ more, because a tensor grid can only split a
/// whole interval.
pub fn errors(
    slews: &[f64],
    loads: &[f64],
    grid: &HashMap<(u64, u64), Figures>,
    centre: &HashMap<(u64, u64), Figures>,
    rule: &SigmaRule,
) -> Result<SigmaErrors> {
    let at = |map: &'_ HashMap<(u64, u64), Figures>, slew: f64, load: f64, what: &str| -> Result<Figures> {
        map.get(&key(slew, load)).cloned().ok_or_else(|| anyhow!("no {what} sigma at slew {slew:e} s, load {load:e} F"))
    };
    let mut found = SigmaErrors { slew: vec![0.0; slews.len() - 1], load: vec![0.0; loads.len() - 1], misses: Vec::new() };
    for i in 0..slews.len() - 1 {
        for j in 0..loads.len() - 1 {
            let corners = [
                at(grid, slews[i], loads[j], "grid")?,
                at(grid, slews[i], loads[j + 1], "grid")?,
                at(grid, slews[i + 1], loads[j], "grid")?,
                at(grid, slews[i + 1], loads[j + 1], "grid")?,
            ];
            let (slew, load) = (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]));
            let measured = at(centre, slew, load, "centre")?;
            if measured.len() != corners[0].len() {
                bail!("the centre at slew {slew:e} s, load {load:e} F holds {} figures, its corner {}", measured.len(), corners[0].len());
            }
            for (name, &value) in &measured {
                let corner = |index: usize| -> Result<f64> {
                    corners[index].get(name).copied().ok_or_else(|| anyhow!("{name} is missing at a corner of the cell around slew {slew:e} s, load {load:e} F"))
                };
                let table = vec![vec![corner(0)?, corner(1)?], vec![corner(2)?, corner(3)?]];
                let estimate = bilinear(&slews[i..=i + 1], &loads[j..=j + 1], &table, slew, load)?;
                let error = error_in_bounds(value, estimate, rule.percent, rule.floor);
                if error <= 1.0 {
                    continue;
                }
                let along_load = (table[0][1] - table[0][0]).abs().max((table[1][1] - table[1][0]).abs());
                let along_slew = (table[1][0] - table[0][0]).abs().max((table[1][1] - table[0][1]).abs());
                if along_load >= along_slew {
                    found.load[j] = found.load[j].max(error);
                } else {
                    found.slew[i] = found.slew[i].max(error);
                }
                found.misses.push(SigmaMiss { figure: name.clone(), slew, load, value, estimate });
            }
        }
    }
    Ok(found)
}

/// Adds midpoints to the intervals that miss, worst first, within the point limit. True when an axis grew.
pub fn grow(slews: &mut Vec<f64>, loads: &mut Vec<f64>, found: &SigmaErrors, rule: &SigmaRule) -> bool {
    let slew_grew = grow_axis(slews, &found.slew, rule.max_points);
    let load_grew = grow_axis(loads, &found.load, rule.max_points);
    slew_grew || load_grew
}

#[cfg(test)]
mod tests {
    use super::*;

    const RULE: SigmaRule = SigmaRule { percent: 20.0, floor: 0.4e-12, max_points: 10 };

    fn figures(value: f64) -> Figures {
        Figures::from([("A to Y fall transition early".to_string(), value)])
    }

    // sigma of a kink along the load axis: flat up to 15, then rising
    fn kink(_slew: f64, load: f64) -> f64 {
        1e-12 + 0.5e-12 * (load - 15.0).max(0.0)
    }

    fn tables(slews: &[f64], loads: &[f64], sigma: impl Fn(f64, f64) -> f64) -> (HashMap<(u64, u64), Figures>, HashMap<(u64, u64), Figures>) {
        let mut grid = HashMap::new();
        for &slew in slews {
            for &load in loads {
                grid.insert(key(slew, load), figures(sigma(slew, load)));
            }
        }
        let centre = centres(slews, loads).into_iter().map(|(slew, load)| (key(slew, load), figures(sigma(slew, load)))).collect();
        (grid, centre)
    }

    #[test]
    fn centres_follow_slew_then_load() {
        let found = centres(&[1.0, 4.0, 16.0], &[1.0, 9.0]);
        assert_eq!(found, vec![(2.0, 3.0), (8.0, 3.0)]);
    }

    #[test]
    fn kink_is_charged_to_the_load_interval_that_holds_it() {
        let (slews, loads) = (vec![1.0, 2.0], vec![5.0, 10.0, 20.0, 40.0]);
        let (grid, centre) = tables(&slews, &loads, kink);
        let found = errors(&slews, &loads, &grid, &centre, &RULE).unwrap();
        assert_eq!(found.slew, vec![0.0]);
        assert_eq!(found.load[0], 0.0);
        assert!(found.load[1] > 1.0, "{:?}", found.load);
        assert_eq!(found.load[2], 0.0);
        assert_eq!(found.misses.len(), 1);
        assert_eq!(found.misses[0].figure, "A to Y fall transition early");

        // the same kink along slew goes to the slew axis
        let (grid, centre) = tables(&loads, &slews, |slew, load| kink(load, slew));
        let found = errors(&loads, &slews, &grid, &centre, &RULE).unwrap();
        assert!(found.slew[1] > 1.0 && found.load == vec![0.0]);
    }

    #[test]
    fn bound_is_the_larger_of_percent_and_floor() {
        let (slews, loads) = (vec![1.0, 4.0], vec![1.0, 4.0]);
        let base = |slew: f64, load: f64| if (slew, load) == (2.0, 2.0) { 0.0 } else { 10e-12 };
        // against 10 ps interpolated, 20% of the centre's own sigma holds from 8.33 ps to 12.5 ps
        for (offset, misses) in [(2.4e-12, false), (2.6e-12, true), (-1.6e-12, false), (-1.7e-12, true)] {
            let (grid, mut centre) = tables(&slews, &loads, base);
            centre.insert(key(2.0, 2.0), figures(10e-12 + offset));
            let found = errors(&slews, &loads, &grid, &centre, &RULE).unwrap();
            assert_eq!(found.misses.is_empty(), !misses, "offset {offset:e}");
        }
        // at 1 ps the 0.4 ps floor holds: 0.39 ps passes, 0.41 ps misses
        for (offset, misses) in [(0.39e-12, false), (0.41e-12, true)] {
            let (grid, mut centre) = tables(&slews, &loads, |_, _| 1e-12);
            centre.insert(key(2.0, 2.0), figures(1e-12 + offset));
            let found = errors(&slews, &loads, &grid, &centre, &RULE).unwrap();
            assert_eq!(found.misses.is_empty(), !misses, "offset {offset:e}");
        }
    }

    #[test]
    fn plane_needs_no_points() {
        let (slews, loads) = (vec![1.0, 2.0, 4.0], vec![1.0, 3.0, 9.0]);
        let (grid, centre) = tables(&slews, &loads, |slew, load| 1e-12 * (1.0 + slew + 2.0 * load));
        let found = errors(&slews, &loads, &grid, &centre, &RULE).unwrap();
        assert!(found.misses.is_empty());
        let (mut grown_slews, mut grown_loads) = (slews.clone(), loads.clone());
        assert!(!grow(&mut grown_slews, &mut grown_loads, &found, &RULE));
        assert_eq!((grown_slews, grown_loads), (slews, loads));
    }

    #[test]
    fn growth_splits_the_missed_interval_within_the_limit() {
        let (mut slews, mut loads) = (vec![1.0, 2.0], vec![5.0, 10.0, 20.0, 40.0]);
        let (grid, centre) = tables(&slews, &loads, kink);
        let found = errors(&slews, &loads, &grid, &centre, &RULE).unwrap();
        assert!(grow(&mut slews, &mut loads, &found, &RULE));
        assert_eq!(loads, vec![5.0, 10.0, midpoint(10.0, 20.0), 20.0, 40.0]);
        let full = SigmaRule { max_points: 4, ..RULE };
        let mut loads = vec![5.0, 10.0, 20.0, 40.0];
        assert!(!grow(&mut vec![1.0, 2.0], &mut loads, &found, &full));
    }

    #[test]
    fn missing_points_and_figures_fail() {
        let (slews, loads) = (vec![1.0, 2.0], vec![1.0, 2.0]);
        let (mut grid, centre) = tables(&slews, &loads, |_, _| 1e-12);
        assert!(errors(&slews, &loads, &grid, &HashMap::new(), &RULE).is_err());
        grid.insert(key(2.0, 2.0), Figures::from([("A to Y rise delay late".to_string(), 1e-12)]));
        assert!(errors(&slews, &loads, &grid, &centre, &RULE).is_err());
        grid.remove(&key(2.0, 2.0));
        assert!(errors(&slews, &loads, &grid, &centre, &RULE).is_err());
    }

    fn row(sample: u32, value: f64) -> Row {
        Row {
            sample,
            seed: Some(u64::from(sample)),
            quantity: "transition".to_string(),
            pin: "Y".to_string(),
            related_pin: "A".to_string(),
            edge: "fall".to_string(),
            related_edge: "rise".to_string(),
            when: String::new(),
            slew: Some(1e-10),
            load: Some(1e-15),
            value,
            constrained_slew: None,
        }
    }

    #[test]
    fn point_figures_take_the_first_samples_and_refuse_gaps() {
        // samples 1 to 4 hold 1, 2, 3, 6 ps: mean 3 ps, early sqrt((4 + 1) / 2) ps, late 3 ps
        let mut rows: Vec<Row> = [1.0, 2.0, 3.0, 6.0, 100.0].iter().enumerate().map(|(index, value)| row(index as u32 + 1, value * 1e-12)).collect();
        rows.push(row(0, 50e-12));
        let found = point_figures(&rows, 4).unwrap();
        let at = &found[&key(1e-10, 1e-15)];
        assert!((at["A to Y fall transition early"] - 2.5f64.sqrt() * 1e-12).abs() < 1e-20);
        assert!((at["A to Y fall transition late"] - 3e-12).abs() < 1e-20);
        rows.retain(|row| row.sample != 2);
        assert!(point_figures(&rows, 4).is_err());
    }
}
