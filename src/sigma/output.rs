// Measurements of a reference run

use std::collections::HashMap;

use anyhow::{anyhow, bail, Result};

use super::deck::{self, Window, MEASURES, SETTLED, START};
use super::{ArcPlan, Plan};
use crate::cell::measure::Direction;
use crate::samples::Row;

/// Where a transient belongs, for error messages.
fn place(plan: &Plan, arc: &ArcPlan, point: usize, sample: u32, seed: u64) -> String {
    let (slew, load) = arc.points[point];
    format!(
        "{} {} at {}, unseen point {point} (slew {slew:e} s, load {load:e} F), sample {sample} seed {seed}",
        plan.cell,
        arc.name(),
        plan.corner
    )
}

/// Reads `name = value` if the line gives one of the measurements.
fn measure_line(line: &str) -> Option<(&'static str, &str)> {
    let (left, right) = line.split_once('=')?;
    let name = left.trim().to_ascii_lowercase();
    let known = MEASURES.iter().find(|known| **known == name)?;
    Some((known, right.split_whitespace().next().unwrap_or("")))
}

/// Rows of every sample and point of one arc deck, from its printed output.
///
/// Every transient must be followed by its marker, hold each measurement exactly once as a finite number, start on
/// the rail its first edge leaves and settle before the next edge. Otherwise the run fails and names the sample.
pub fn read(output: &str, plan: &Plan, arc: &ArcPlan, samples: &[(u32, u64)]) -> Result<Vec<Row>> {
    let windows: Vec<Window> =
        arc.points.iter().map(|&(slew, load)| Window::new(&plan.levels, slew, load)).collect::<Result<_>>()?;
    let expected: Vec<(u32, u64, usize)> =
        samples.iter().flat_map(|&(sample, seed)| (0..arc.points.len()).map(move |point| (sample, seed, point))).collect();

    let mut rows = Vec::new();
    let mut next = 0;
    let mut values: HashMap<&str, Result<f64, String>> = HashMap::new();
    for line in output.lines() {
        let current = expected.get(next).copied();
        let here = || match current {
            Some((sample, seed, point)) => place(plan, arc, point, sample, seed),
            None => format!("{} {} after the last point", plan.cell, arc.name()),
        };
        if crate::ngspice::is_error_line(line) {
            bail!("{}: ngspice says \"{}\"", here(), line.trim());
        }
        if let Some((name, text)) = measure_line(line) {
            let value = text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| text.to_string());
            if values.insert(name, value).is_some() {
                bail!("{}: {name} is printed twice", here());
            }
            continue;
        }
        if let Some(rest) = line.trim().strip_prefix("igrav sample ") {
            let Some((sample, seed, point)) = current else {
                bail!("{}: a marker \"{}\" follows the last point", here(), line.trim());
            };
            if line.trim() != deck::marker(sample, point) {
                bail!("{}: the marker reads \"sample {rest}\"", here());
            }
            let measured = std::mem::take(&mut values);
            rows.extend(point_rows(plan, arc, &windows[point], point, sample, seed, &measured).map_err(|error| anyhow!("{}: {error}", here()))?);
            next += 1;
        }
    }
    if let Some(&(sample, seed, point)) = expected.get(next) {
        bail!("{}: ngspice stopped before this transient ended", place(plan, arc, point, sample, seed));
    }
    Ok(rows)
}

/// Delay and transition rows of one transient, after the checks of its window.
fn point_rows(
    plan: &Plan,
    arc: &ArcPlan,
    window: &Window,
    point: usize,
    sample: u32,
    seed: u64,
    measured: &HashMap<&str, Result<f64, String>>,
) -> Result<Vec<Row>> {
    let value = |name: &str| -> Result<f64> {
        match measured.get(name) {
            Some(Ok(value)) => Ok(*value),
            Some(Err(text)) => bail!("measurement {name} gave \"{text}\", not a number"),
            None => bail!("measurement {name} is missing"),
        }
    };

    // check the starting rail and the settling of both edges
    let supply = plan.supply;
    let first = deck::output_edge(arc, Direction::Rise);
    let start_rail = if first == Direction::Rise { 0.0 } else { supply };
    let start = value("output_start")?;
    if (start - start_rail).abs() > SETTLED * supply {
        bail!("output {} sits at {start:.4} V at {START:e} s, not within {}% of the {start_rail} V rail", arc.pin, SETTLED * 100.0);
    }
    for (name, before, next_edge) in
        [("settled_input_rise", window.fall_start, "the falling input"), ("settled_input_fall", window.stop, "the end of the run")]
    {
        let settled = value(name)?;
        if settled >= before {
            bail!("{name} is {settled:e} s, not before {next_edge} at {before:e} s");
        }
    }

    let mut rows = Vec::new();
    for input_edge in [Direction::Rise, Direction::Fall] {
        let name = input_edge.name();
        let delay = value(&format!("delay_input_{name}"))?;
        let transition = value(&format!("transition_input_{name}"))? / plan.levels.derate;
        if transition <= 0.0 {
            bail!("transition_input_{name} is {transition:e} s, not positive");
        }
        for (quantity, figure) in [("delay", delay), ("transition", transition)] {
            rows.push(figure_row(arc, arc.points[point], input_edge, quantity, sample, seed, figure));
        }
    }
    Ok(rows)
}

/// One figure of one transient.
fn figure_row(arc: &ArcPlan, (slew, load): (f64, f64), input_edge: Direction, quantity: &str, sample: u32, seed: u64, value: f64) -> Row {
    Row {
        sample,
        seed: Some(seed),
        quantity: quantity.to_string(),
        pin: arc.pin.clone(),
        related_pin: arc.related_pin.clone(),
        edge: deck::output_edge(arc, input_edge).name().to_string(),
        related_edge: input_edge.name().to_string(),
        when: String::new(),
        slew: Some(slew),
        load: Some(load),
        value,
        constrained_slew: None,
    }
}

/// The rows of one sample in the order that a worker keeps them, each at zero, which give the point list of a sample.
pub fn point_list(plan: &Plan) -> Vec<Row> {
    let mut rows = Vec::new();
    for arc in &plan.arcs {
        for &point in &arc.points {
            for input_edge in [Direction::Rise, Direction::Fall] {
                for quantity in ["delay", "transition"] {
                    rows.push(figure_row(arc, point, input_edge, quantity, 1, 0, 0.0));
                }
            }
        }
    }
    rows
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::deck::Levels;

    fn plan() -> Plan {
        Plan {
            levels: Levels { derate: 0.5, ..crate::sigma::deck::tests::levels() },
            ports: vec!["A".to_string(), "VGND".to_string(), "VPWR".to_string(), "X".to_string()],
            supplies: vec![("VGND".to_string(), 0.0), ("VPWR".to_string(), 1.8)],
            ..crate::sigma::tests::plan_with(vec![(2e-11, 1e-15), (1e-9, 5e-14)])
        }
    }

    /// Output of one transient, with `change` applied to its lines.
    fn block(sample: u32, point: usize, change: &dyn Fn(&str) -> Option<String>) -> String {
        let lines = [
            "delay_input_rise    =  3.000000e-11 targ=  1.1e-10 trig=  8e-11",
            "transition_input_rise =  2.000000e-11 targ=  1.3e-10 trig=  1.1e-10",
            "settled_input_rise  =  2.000000e-10",
            "delay_input_fall    =  4.000000e-11 targ=  9e-10 trig=  8.6e-10",
            "transition_input_fall =  1.000000e-11 targ=  9.1e-10 trig=  9e-10",
            "settled_input_fall  =  7.000000e-10",
            "output_start        =  1.000000e-09",
        ];
        let mut text = String::from("  Measurements for Transient Analysis\n\n");
        for line in lines {
            if let Some(line) = change(line) {
                text.push_str(&line);
                text.push('\n');
            }
        }
        text.push_str(&format!("\n{}\n", deck::marker(sample, point)));
        text
    }

    fn output(change: &dyn Fn(u32, usize, &str) -> Option<String>) -> String {
        let mut text = String::from("Circuit: * igrav sigma reference\n");
        for sample in [1, 2] {
            for point in [0, 1] {
                text.push_str(&block(sample, point, &|line| change(sample, point, line)));
            }
        }
        text
    }

    fn read_with(change: &dyn Fn(u32, usize, &str) -> Option<String>) -> Result<Vec<Row>> {
        let plan = plan();
        read(&output(change), &plan, &plan.arcs[0], &[(1, 5001), (2, 5002)])
    }

    fn error(change: &dyn Fn(u32, usize, &str) -> Option<String>) -> String {
        let message = format!("{:#}", read_with(change).expect_err("the garbled output was accepted"));
        println!("{message}");
        message
    }

    #[test]
    fn every_point_gives_four_rows() {
        let rows = read_with(&|_, _, line| Some(line.to_string())).unwrap();
        assert_eq!(rows.len(), 2 * 2 * 4);
        let first = &rows[1];
        assert_eq!((first.sample, first.seed, first.quantity.as_str()), (1, Some(5001), "transition"));
        assert_eq!((first.edge.as_str(), first.related_edge.as_str()), ("rise", "rise"));
        // the raw 20% to 80% time over the derate of 0.5
        assert!((first.value - 4e-11).abs() < 1e-22);
        assert_eq!((rows[15].sample, rows[15].slew, rows[15].load), (2, Some(1e-9), Some(5e-14)));
    }

    #[test]
    fn failed_measure_names_the_sample() {
        let message = error(&|sample, point, line| {
            if (sample, point) == (2, 1) && line.starts_with("delay_input_fall") {
                Some("delay_input_fall    =   failed".to_string())
            } else {
                Some(line.to_string())
            }
        });
        assert!(message.contains("unseen point 1 (slew 1e-9 s, load 5e-14 F), sample 2 seed 5002"));
        assert!(message.contains("delay_input_fall gave \"failed\""));
    }

    #[test]
    fn missing_measure_names_the_sample() {
        let message = error(&|sample, point, line| {
            ((sample, point) != (1, 0) || !line.starts_with("transition_input_rise")).then(|| line.to_string())
        });
        assert!(message.contains("sample 1 seed 5001"));
        assert!(message.contains("transition_input_rise is missing"));
    }

    #[test]
    fn error_line_names_the_sample() {
        let message = error(&|sample, point, line| {
            if (sample, point) == (2, 0) && line.starts_with("settled_input_rise") {
                Some("Error: measure  settled_input_rise  when(WHEN) : out of interval".to_string())
            } else {
                Some(line.to_string())
            }
        });
        assert!(message.contains("unseen point 0 (slew 2e-11 s, load 1e-15 F), sample 2 seed 5002"));
        assert!(message.contains("out of interval"));
    }

    #[test]
    fn repeated_or_garbled_value_fails() {
        let message = error(&|sample, _, line| {
            if sample == 1 && line.starts_with("output_start") {
                Some(format!("{line}\n{line}"))
            } else {
                Some(line.to_string())
            }
        });
        assert!(message.contains("output_start is printed twice"));
        let message = error(&|_, _, line| Some(line.replace("4.000000e-11", "4.0.0e-11")));
        assert!(message.contains("delay_input_fall gave \"4.0.0e-11\""));
        let message = error(&|_, _, line| Some(line.replace("2.000000e-11", "nan")));
        assert!(message.contains("transition_input_rise gave \"nan\""));
    }

    #[test]
    fn stopped_run_names_the_first_missing_transient() {
        let plan = plan();
        let text = output(&|_, _, line| Some(line.to_string()));
        let cut = &text[..text.find(&deck::marker(2, 0)).unwrap()];
        let message = format!("{:#}", read(cut, &plan, &plan.arcs[0], &[(1, 5001), (2, 5002)]).unwrap_err());
        println!("{message}");
        assert!(message.contains("sample 2 seed 5002: ngspice stopped before this transient ended"));
    }

    #[test]
    fn window_checks_just_past_each_limit() {
        let plan = plan();
        let window = Window::new(&plan.levels, 2e-11, 1e-15).unwrap();
        let supply = plan.supply;
        let with = |name: &'static str, value: f64| {
            let change = move |sample: u32, point: usize, line: &str| {
                if (sample, point) == (1, 0) && line.starts_with(name) {
                    Some(format!("{name} = {value:e}"))
                } else {
                    Some(line.to_string())
                }
            };
            read_with(&change)
        };
        let inside = SETTLED * supply * (1.0 - 1e-9);
        let outside = SETTLED * supply * (1.0 + 1e-9);
        assert!(with("output_start", inside).is_ok());
        let message = format!("{:#}", with("output_start", outside).unwrap_err());
        println!("{message}");
        assert!(message.contains("output X sits at"));
        assert!(with("settled_input_rise", window.fall_start * (1.0 - 1e-9)).is_ok());
        let message = format!("{:#}", with("settled_input_rise", window.fall_start).unwrap_err());
        println!("{message}");
        assert!(message.contains("not before the falling input"));
        assert!(with("settled_input_fall", window.stop).is_err());
        assert!(with("transition_input_fall", 0.0).unwrap_err().to_string().contains("not positive"));
    }
}
