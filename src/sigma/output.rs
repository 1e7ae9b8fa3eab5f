// Measurements of a reference run

use std::collections::HashMap;

use anyhow::{anyhow, bail, Result};

use super::deck::{self, Measured, Timing, SETTLED};
use super::{ArcPlan, Plan};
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
fn measure_line<'a>(line: &'a str, names: &[String]) -> Option<(String, &'a str)> {
    let (left, right) = line.split_once('=')?;
    let name = left.trim().to_ascii_lowercase();
    let known = names.iter().find(|known| **known == name)?;
    Some((known.clone(), right.split_whitespace().next().unwrap_or("")))
}

/// Rows of every sample and point of one arc deck, from its printed output.
///
/// Every transient must be followed by its marker, hold each measurement exactly once as a finite number, sit on the
/// rail that each measured edge leaves and settle before the next change of an input. Otherwise the run fails and
/// names the sample.
pub fn read(output: &str, plan: &Plan, arc: &ArcPlan, samples: &[(u32, u64)]) -> Result<Vec<Row>> {
    let windows = deck::timings(plan, arc)?;
    let names = deck::measure_names(arc);
    let expected: Vec<(u32, u64, usize)> =
        samples.iter().flat_map(|&(sample, seed)| (0..arc.points.len()).map(move |point| (sample, seed, point))).collect();

    let mut rows = Vec::new();
    let mut next = 0;
    let mut values: HashMap<String, Result<f64, String>> = HashMap::new();
    for line in output.lines() {
        let current = expected.get(next).copied();
        let here = || match current {
            Some((sample, seed, point)) => place(plan, arc, point, sample, seed),
            None => format!("{} {} after the last point", plan.cell, arc.name()),
        };
        if crate::ngspice::is_error_line(line) {
            bail!("{}: ngspice says \"{}\"", here(), line.trim());
        }
        if let Some((name, text)) = measure_line(line, &names) {
            let value = text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| text.to_string());
            if values.insert(name.clone(), value).is_some() {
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
    timing: &Timing,
    point: usize,
    sample: u32,
    seed: u64,
    measured: &HashMap<String, Result<f64, String>>,
) -> Result<Vec<Row>> {
    let value = |name: &str| -> Result<f64> {
        match measured.get(name) {
            Some(Ok(value)) => Ok(*value),
            Some(Err(text)) => bail!("measurement {name} gave \"{text}\", not a number"),
            None => bail!("measurement {name} is missing"),
        }
    };

    // check the rail before the measured edges and the settling of both
    let supply = plan.supply;
    for check in deck::start_checks(arc) {
        let start = value(&check.name)?;
        let rail = check.rail * supply;
        if (start - rail).abs() > SETTLED * supply {
            bail!("output {} sits at {start:.4} V {}, not within {}% of the {rail} V rail", arc.pin, check.when, SETTLED * 100.0);
        }
    }
    let edges = deck::measured_edges(arc);
    for (edge, (start, before, next_change)) in edges.iter().zip(timing.settling()) {
        let name = format!("settled_{}", edge.tag);
        let settled = value(&name)?;
        if settled >= before {
            bail!("{name} is {settled:e} s, not before {next_change} at {before:e} s");
        }
        if settled <= start {
            bail!("{name} is {settled:e} s, not after its input edge starts at {start:e} s");
        }
    }

    let mut rows = Vec::new();
    for edge in &edges {
        let delay = value(&format!("delay_{}", edge.tag))?;
        let transition = value(&format!("transition_{}", edge.tag))? / plan.levels.derate;
        if transition <= 0.0 {
            bail!("transition_{} is {transition:e} s, not positive", edge.tag);
        }
        for (quantity, figure) in [("delay", delay), ("transition", transition)] {
            rows.push(figure_row(arc, arc.points[point], edge, quantity, sample, seed, figure));
        }
    }
    Ok(rows)
}

/// One figure of one transient.
fn figure_row(arc: &ArcPlan, (slew, load): (f64, f64), edge: &Measured, quantity: &str, sample: u32, seed: u64, value: f64) -> Row {
    Row {
        sample,
        seed: Some(seed),
        quantity: quantity.to_string(),
        pin: arc.pin.clone(),
        related_pin: arc.related_pin.clone(),
        edge: edge.output_edge.name().to_string(),
        related_edge: edge.input_edge.name().to_string(),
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
            for edge in &deck::measured_edges(arc) {
                for quantity in ["delay", "transition"] {
                    rows.push(figure_row(arc, point, edge, quantity, 1, 0, 0.0));
                }
            }
        }
    }
    rows
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::deck::{Levels, Window, START};

    fn plan() -> Plan {
        Plan {
            levels: Levels { derate: 0.5, ..crate::sigma::deck::tests::levels() },
            ports: vec!["A".to_string(), "VGND".to_string(), "VPWR".to_string(), "X".to_string()],
            supplies: vec![("VGND".to_string(), 0.0), ("VPWR".to_string(), 1.8)],
            ..crate::sigma::tests::plan_with(vec![(2e-11, 1e-15), (1e-9, 5e-14)])
        }
    }

    /// Output of one transient, with `change` applied to its lines. Each output edge settles halfway through the
    /// stretch that its input edge starts.
    fn block(sample: u32, point: usize, change: &dyn Fn(&str) -> Option<String>) -> String {
        let plan = plan();
        let (slew, load) = plan.arcs[0].points[point];
        let window = Window::new(&plan.levels, slew, load, 0.0).unwrap();
        let settled_rise = format!("settled_input_rise  =  {:e}", (START + window.fall_start) / 2.0);
        let settled_fall = format!("settled_input_fall  =  {:e}", (window.fall_start + window.stop) / 2.0);
        let lines = [
            "delay_input_rise    =  3.000000e-11 targ=  1.1e-10 trig=  8e-11",
            "transition_input_rise =  2.000000e-11 targ=  1.3e-10 trig=  1.1e-10",
            &settled_rise,
            "delay_input_fall    =  4.000000e-11 targ=  9e-10 trig=  8.6e-10",
            "transition_input_fall =  1.000000e-11 targ=  9.1e-10 trig=  9e-10",
            &settled_fall,
            "output_start        =  1.000000e-09",
        ];
        transient(&lines, sample, point, change)
    }

    fn transient(lines: &[&str], sample: u32, point: usize, change: &dyn Fn(&str) -> Option<String>) -> String {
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
        let window = Window::new(&plan.levels, 2e-11, 1e-15, 0.0).unwrap();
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

    // The enable arc of a latch

    fn latch() -> Plan {
        crate::sigma::tests::latch_plan(vec![(2e-11, 1e-15), (1e-9, 5e-14)])
    }

    /// Output of one enable transient whose edges settle halfway through their stretches, with `change` applied.
    fn enable_block(sample: u32, point: usize, change: &dyn Fn(&str) -> Option<String>) -> String {
        let plan = latch();
        let (slew, load) = plan.arcs[1].points[point];
        let window = deck::EnableWindow::new(&plan.levels, slew, load, 0.0).unwrap();
        let settled_rise = format!("settled_output_rise =  {:e}", (window.open[0] + window.close[1]) / 2.0);
        let settled_fall = format!("settled_output_fall =  {:e}", (window.open[1] + window.stop) / 2.0);
        let lines = [
            "delay_output_rise   =  1.400000e-10 targ=  8.4e-10 trig=  7e-10",
            "transition_output_rise =  2.000000e-11 targ=  8.5e-10 trig=  8.3e-10",
            &settled_rise,
            "delay_output_fall   =  2.200000e-10 targ=  2.1e-9 trig=  1.9e-9",
            "transition_output_fall =  3.000000e-11 targ=  2.2e-9 trig=  2.1e-9",
            &settled_fall,
            "start_output_rise   =  1.136786e-04",
            "start_output_fall   =  1.800227e+00",
        ];
        transient(&lines, sample, point, change)
    }

    fn read_enable(change: &dyn Fn(u32, usize, &str) -> Option<String>) -> Result<Vec<Row>> {
        let plan = latch();
        let mut text = String::from("Circuit: * igrav sigma reference\n");
        for sample in [1, 2] {
            for point in [0, 1] {
                text.push_str(&enable_block(sample, point, &|line| change(sample, point, line)));
            }
        }
        read(&text, &plan, &plan.arcs[1], &[(1, 5001), (2, 5002)])
    }

    /// The enable output with one measurement of sample 1 at point 0 replaced.
    fn enable_with(name: &'static str, value: f64) -> Result<Vec<Row>> {
        read_enable(&move |sample, point, line| {
            if (sample, point) == (1, 0) && line.starts_with(&format!("{name} ")) {
                Some(format!("{name} = {value:e}"))
            } else {
                Some(line.to_string())
            }
        })
    }

    fn enable_error(name: &'static str, value: f64) -> String {
        let message = format!("{:#}", enable_with(name, value).expect_err("the output was accepted"));
        println!("{message}");
        assert!(message.contains("nokit_latch SLEEP_B to Q at tt, unseen point 0 (slew 2e-11 s, load 1e-15 F), sample 1 seed 5001"));
        message
    }

    #[test]
    fn both_enable_edges_come_from_a_rising_enable() {
        let rows = read_enable(&|_, _, line| Some(line.to_string())).unwrap();
        assert_eq!(rows.len(), 2 * 2 * 4);
        let edges: Vec<(&str, &str, &str)> = rows[..4].iter().map(|row| (row.quantity.as_str(), row.edge.as_str(), row.related_edge.as_str())).collect();
        assert_eq!(edges, [("delay", "rise", "rise"), ("transition", "rise", "rise"), ("delay", "fall", "rise"), ("transition", "fall", "rise")]);
        assert!(rows.iter().all(|row| row.related_pin == "SLEEP_B" && row.pin == "Q" && row.related_edge == "rise"));
        assert!((rows[2].value - 2.2e-10).abs() < 1e-22);
        assert_eq!(point_list(&latch()).len(), 2 * 2 * 4);
    }

    #[test]
    fn enable_rail_checks_just_past_each_limit() {
        let supply = latch().supply;
        let inside = SETTLED * supply * (1.0 - 1e-9);
        let outside = SETTLED * supply * (1.0 + 1e-9);
        assert!(enable_with("start_output_rise", inside).is_ok());
        assert!(enable_with("start_output_rise", -inside).is_ok());
        let message = enable_error("start_output_rise", outside);
        assert!(message.contains("output Q sits at 0.0360 V as SLEEP_B starts its measured rise 1, not within 2% of the 0 V rail"));
        assert!(enable_error("start_output_rise", -outside).contains("of the 0 V rail"));

        // a latch that stored the wrong state opens with Q on the other rail
        assert!(enable_error("start_output_rise", supply).contains("sits at 1.8000 V"));
        assert!(enable_with("start_output_fall", supply - inside).is_ok());
        let message = enable_error("start_output_fall", supply - outside);
        assert!(message.contains("as SLEEP_B starts its measured rise 2, not within 2% of the 1.8 V rail"));
        assert!(enable_error("start_output_fall", 0.0).contains("sits at 0.0000 V"));
    }

    #[test]
    fn enable_settling_checks_just_past_each_limit() {
        let plan = latch();
        let window = deck::EnableWindow::new(&plan.levels, 2e-11, 1e-15, 0.0).unwrap();
        assert!(enable_with("settled_output_rise", window.close[1] * (1.0 - 1e-9)).is_ok());
        assert!(enable_error("settled_output_rise", window.close[1]).contains("not before the second closing of the enable"));
        assert!(enable_with("settled_output_rise", window.open[0] * (1.0 + 1e-9)).is_ok());
        assert!(enable_error("settled_output_rise", window.open[0]).contains("not after its input edge starts"));
        assert!(enable_with("settled_output_fall", window.stop * (1.0 - 1e-9)).is_ok());
        assert!(enable_error("settled_output_fall", window.stop).contains("not before the end of the run"));
        assert!(enable_with("settled_output_fall", window.open[1] * (1.0 + 1e-9)).is_ok());
        assert!(enable_error("settled_output_fall", window.open[1]).contains("settled_output_fall is"));
    }

    #[test]
    fn pulse_output_is_not_read_for_the_enable_arc() {
        let plan = latch();
        let text = output(&|_, _, line| Some(line.to_string()));
        let message = format!("{:#}", read(&text, &plan, &plan.arcs[1], &[(1, 5001), (2, 5002)]).unwrap_err());
        println!("{message}");
        assert!(message.contains("unseen point 0 (slew 2e-11 s, load 1e-15 F), sample 1 seed 5001: measurement start_output_rise is missing"));
        let missing = enable_error("start_output_fall", f64::NAN);
        assert!(missing.contains("start_output_fall gave \"NaN\""));
    }
}
