// Sigma reference decks

use std::collections::BTreeMap;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use super::{ArcPlan, Plan};
use crate::cell::deck::render;
use crate::cell::measure::Direction;
use crate::kit::header::Header;

/// Input edges start here, after the operating point.
pub const START: f64 = 50e-12;

// The output gets a fixed time and a time per farad of load to settle after each input ramp.
// The .measure of the settled level then proves the window long enough at every point.
const SETTLE_FIXED: f64 = 250e-12;
const SETTLE_PER_FARAD: f64 = 60e-12 / 1e-15;

// The maximum time step follows an estimate of the output edge from the load alone, a
// twentieth of 10 ps plus 4 ps/fF, and at most 5 ps. ngspice puts its own points on the
// corners of the input ramp, so a fast input needs no smaller step.
const EDGE_FIXED: f64 = 10e-12;
const EDGE_PER_FARAD: f64 = 4e-12 / 1e-15;
const STEP_DIVISOR: f64 = 20.0;
const STEP_MAX: f64 = 5e-12;

/// Share of the swing within which the output must sit before and after its edges.
pub const SETTLED: f64 = 0.02;

/// Names of the measurements of one transient, as ngspice prints them.
pub const MEASURES: [&str; 7] = [
    "delay_input_rise",
    "transition_input_rise",
    "settled_input_rise",
    "delay_input_fall",
    "transition_input_fall",
    "settled_input_fall",
    "output_start",
];

/// Thresholds of the kit's header as fractions of the supply, and its slew derate.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Levels {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub lower_rise: f64,
    pub upper_rise: f64,
    pub lower_fall: f64,
    pub upper_fall: f64,
    pub derate: f64,
}

impl Levels {
    pub fn from_header(header: &Header) -> Result<Levels> {
        let levels = Levels {
            input_rise: header.input_threshold_pct_rise / 100.0,
            input_fall: header.input_threshold_pct_fall / 100.0,
            output_rise: header.output_threshold_pct_rise / 100.0,
            output_fall: header.output_threshold_pct_fall / 100.0,
            lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
            upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
            lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
            upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
            derate: header.slew_derate_from_library,
        };
        levels.check()?;
        Ok(levels)
    }

    fn check(&self) -> Result<()> {
        for (name, value) in [
            ("input_threshold_pct_rise", self.input_rise),
            ("input_threshold_pct_fall", self.input_fall),
            ("output_threshold_pct_rise", self.output_rise),
            ("output_threshold_pct_fall", self.output_fall),
        ] {
            if !(value > 0.0 && value < 1.0) {
                bail!("{name} {} % does not lie inside the swing", value * 100.0);
            }
        }
        if !(0.0 <= self.lower_rise && self.lower_rise < self.upper_rise && self.upper_rise <= 1.0) {
            bail!("slew thresholds of the rising edge ({} % to {} %) are not ordered", self.lower_rise * 100.0, self.upper_rise * 100.0);
        }
        if !(0.0 <= self.lower_fall && self.lower_fall < self.upper_fall && self.upper_fall <= 1.0) {
            bail!("slew thresholds of the falling edge ({} % to {} %) are not ordered", self.lower_fall * 100.0, self.upper_fall * 100.0);
        }
        if !(self.derate.is_finite() && self.derate > 0.0) {
            bail!("slew_derate_from_library {} is not a positive number", self.derate);
        }
        Ok(())
    }

    /// Full swing time of a straight input ramp whose library slew is `slew`.
    pub fn ramp(&self, slew: f64, edge: Direction) -> f64 {
        let share = match edge {
            Direction::Rise => self.upper_rise - self.lower_rise,
            Direction::Fall => self.upper_fall - self.lower_fall,
        };
        slew * self.derate / share
    }
}

/// Times of the one transient that runs an arc at one point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub rise_ramp: f64,
    pub fall_start: f64,
    pub fall_ramp: f64,
    pub stop: f64,
    pub max_step: f64,
}

impl Window {
    pub fn new(levels: &Levels, slew: f64, load: f64) -> Result<Window> {
        if !(slew.is_finite() && slew > 0.0 && load.is_finite() && load > 0.0) {
            bail!("slew {slew:e} s and load {load:e} F must both be positive");
        }
        let rise_ramp = levels.ramp(slew, Direction::Rise);
        let fall_ramp = levels.ramp(slew, Direction::Fall);
        let settle = SETTLE_FIXED + SETTLE_PER_FARAD * load;
        let fall_start = START + rise_ramp + settle;
        let stop = fall_start + fall_ramp + settle;
        let max_step = ((EDGE_FIXED + EDGE_PER_FARAD * load) / STEP_DIVISOR).min(STEP_MAX);
        Ok(Window { rise_ramp, fall_start, fall_ramp, stop, max_step })
    }

    /// The switching input: low, a rising ramp, high, a falling ramp, low.
    pub fn source(&self, pin: &str, supply: f64) -> String {
        let rise_end = START + self.rise_ramp;
        let fall_end = self.fall_start + self.fall_ramp;
        format!(
            "alter @{}[pwl] = [ 0 0 {START:e} 0 {rise_end:e} {supply:e} {:e} {supply:e} {fall_end:e} 0 {:e} 0 ]",
            source_name(pin),
            self.fall_start,
            self.stop
        )
    }

    pub fn tran(&self) -> String {
        format!("tran {:e} {:e} 0 {:e}", self.max_step, self.stop, self.max_step)
    }
}

/// A level in volts, rounded to a nanovolt so that the deck reads plainly.
fn volts(level: f64) -> String {
    format!("{}", (level * 1e9).round() / 1e9)
}

fn source_name(pin: &str) -> String {
    format!("v{}", pin.to_ascii_lowercase())
}

fn edge_word(edge: Direction) -> &'static str {
    edge.name()
}

/// The .measure lines of one arc. They hold for every point, because each names its crossing by count.
pub fn measures(arc: &ArcPlan, levels: &Levels, supply: f64) -> Vec<String> {
    let input = arc.related_pin.as_str();
    let output = arc.pin.as_str();
    let mut lines = Vec::new();
    for (input_edge, input_level) in [(Direction::Rise, levels.input_rise), (Direction::Fall, levels.input_fall)] {
        let edge = output_edge(arc, input_edge);
        let word = edge_word(edge);
        let (output_level, first, second, settled) = match edge {
            Direction::Rise => (levels.output_rise, levels.lower_rise, levels.upper_rise, 1.0 - SETTLED),
            Direction::Fall => (levels.output_fall, levels.upper_fall, levels.lower_fall, SETTLED),
        };
        let name = input_edge.name();
        lines.push(format!(
            ".measure tran delay_input_{name} trig v({input}) val={} {name}=1 targ v({output}) val={} {word}=1",
            volts(input_level * supply),
            volts(output_level * supply)
        ));
        lines.push(format!(
            ".measure tran transition_input_{name} trig v({output}) val={} {word}=1 targ v({output}) val={} {word}=1",
            volts(first * supply),
            volts(second * supply)
        ));
        lines.push(format!(".measure tran settled_input_{name} when v({output})={} {word}=1", volts(settled * supply)));
    }
    lines.push(format!(".measure tran output_start find v({output}) at={START:e}"));
    lines
}

/// Output edge that follows an input edge of the arc.
pub fn output_edge(arc: &ArcPlan, input_edge: Direction) -> Direction {
    match input_edge {
        Direction::Rise => arc.output_on_rise,
        Direction::Fall => arc.output_on_rise.opposite(),
    }
}

/// Marker echoed after every transient, so each printed measurement is tied to its sample and point.
pub fn marker(sample: u32, point: usize) -> String {
    format!("igrav sample {sample} point {point}")
}

/// Control block: for each sample a new draw from its seed, then one transient a point.
pub fn control(plan: &Plan, arc: &ArcPlan, samples: &[(u32, u64)]) -> Result<Vec<String>> {
    let windows: Vec<Window> =
        arc.points.iter().map(|&(slew, load)| Window::new(&plan.levels, slew, load)).collect::<Result<_>>()?;
    let mut lines: Vec<String> = crate::ngspice::SETTINGS.iter().map(|line| line.to_string()).collect();
    for &(sample, seed) in samples {
        lines.push(format!("setseed {seed}"));
        lines.push("reset".to_string());
        for (point, (window, &(_, load))) in windows.iter().zip(&arc.points).enumerate() {
            lines.push(format!("alter cload = {load:e}"));
            lines.push(window.source(&arc.related_pin, plan.supply));
            lines.push(window.tran());
            lines.push(format!("echo {}", marker(sample, point)));
            lines.push("destroy all".to_string());
        }
    }
    lines.push("quit".to_string());
    Ok(lines)
}

/// The deck of one arc and a run of samples.
pub fn text(template: &str, plan: &Plan, arc: &ArcPlan, samples: &[(u32, u64)]) -> Result<String> {
    let inputs_known = plan.inputs.contains(&arc.related_pin) && arc.side.iter().all(|(pin, _)| plan.inputs.contains(pin));
    if !inputs_known || arc.side.len() + 1 != plan.inputs.len() {
        bail!("{} {}: the switching input and side inputs do not cover the inputs {:?}", plan.cell, arc.name(), plan.inputs);
    }
    let supplies: Vec<String> = plan.supplies.iter().map(|(port, level)| format!("{} {port} 0 {}", source_name(port), volts(*level))).collect();
    let sides: Vec<String> = arc.side.iter().map(|(pin, level)| format!("{} {pin} 0 {}", source_name(pin), volts(*level))).collect();

    let mut fields = BTreeMap::new();
    fields.insert("cell", plan.cell.clone());
    fields.insert("corner", plan.corner.clone());
    fields.insert("arc", arc.name());
    fields.insert("model_library", plan.model_library.display().to_string());
    fields.insert("section", plan.section.clone());
    fields.insert("netlist", plan.netlist.display().to_string());
    fields.insert("temperature", format!("{}", plan.temperature));
    fields.insert("supplies", supplies.join("\n"));
    fields.insert("sides", if sides.is_empty() { "* none".to_string() } else { sides.join("\n") });
    fields.insert("source", format!("{} {} 0 pwl(0 0 1 0)", source_name(&arc.related_pin), arc.related_pin));
    fields.insert("ports", plan.ports.join(" "));
    fields.insert("output", arc.pin.clone());
    fields.insert("measures", measures(arc, &plan.levels, plan.supply).join("\n"));
    fields.insert("control", control(plan, arc, samples)?.join("\n"));
    render(template, &fields)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub fn levels() -> Levels {
        Levels {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            lower_rise: 0.2,
            upper_rise: 0.8,
            lower_fall: 0.2,
            upper_fall: 0.8,
            derate: 1.0,
        }
    }

    fn arc(output_on_rise: Direction) -> ArcPlan {
        ArcPlan {
            related_pin: "SLEEP".to_string(),
            pin: "X".to_string(),
            side: vec![("A".to_string(), 1.8)],
            output_on_rise,
            points: vec![(1.8708e-11, 9.846e-16), (1.2826e-9, 5.7416e-14)],
        }
    }

    #[test]
    fn ramp_follows_thresholds_and_derate() {
        // 10% to 60% rising and 30% to 70% falling with derate 0.5: a 1.2 ns slew takes 1.2 ns and 1.5 ns
        let skewed = Levels { lower_rise: 0.1, upper_rise: 0.6, lower_fall: 0.3, upper_fall: 0.7, derate: 0.5, ..levels() };
        assert!((skewed.ramp(1.2e-9, Direction::Rise) - 1.2e-9).abs() < 1e-21);
        assert!((skewed.ramp(1.2e-9, Direction::Fall) - 1.5e-9).abs() < 1e-21);
        assert!((levels().ramp(0.6e-9, Direction::Rise) - 1e-9).abs() < 1e-21);
    }

    #[test]
    fn window_holds_ramps_settling_and_step() {
        // 0.6 ns slew and 10 fF: 1 ns ramps, each followed by 0.25 + 0.6 ns, and a step of (10 + 40) ps / 20
        let window = Window::new(&levels(), 0.6e-9, 10e-15).unwrap();
        println!("{window:?}");
        assert!((window.fall_start - (START + 1e-9 + 0.85e-9)).abs() < 1e-18);
        assert!((window.stop - (window.fall_start + 1e-9 + 0.85e-9)).abs() < 1e-18);
        assert!((window.max_step - 2.5e-12).abs() < 1e-24);

        // 0.52 ps at 0.1 fF, and the 5 ps limit from 22.5 fF up
        assert!((Window::new(&levels(), 1e-11, 0.1e-15).unwrap().max_step - 0.52e-12).abs() < 1e-24);
        assert_eq!(Window::new(&levels(), 1e-11, 22.6e-15).unwrap().max_step, STEP_MAX);
        assert!(Window::new(&levels(), 1e-11, 22.4e-15).unwrap().max_step < STEP_MAX);
        assert!(Window::new(&levels(), 0.0, 1e-15).is_err());
        assert!(Window::new(&levels(), 1e-11, f64::NAN).is_err());
    }

    #[test]
    fn measures_follow_the_arc_sense() {
        let negative = measures(&arc(Direction::Fall), &levels(), 2.0);
        for line in &negative {
            println!("{line}");
        }
        assert_eq!(negative.len(), MEASURES.len());
        for (line, name) in negative.iter().zip(MEASURES) {
            assert!(line.starts_with(&format!(".measure tran {name} ")), "{line}");
        }
        assert_eq!(negative[0], ".measure tran delay_input_rise trig v(SLEEP) val=1 rise=1 targ v(X) val=1 fall=1");
        assert_eq!(negative[1], ".measure tran transition_input_rise trig v(X) val=1.6 fall=1 targ v(X) val=0.4 fall=1");
        assert_eq!(negative[2], ".measure tran settled_input_rise when v(X)=0.04 fall=1");
        assert_eq!(negative[4], ".measure tran transition_input_fall trig v(X) val=0.4 rise=1 targ v(X) val=1.6 rise=1");
        assert_eq!(negative[5], ".measure tran settled_input_fall when v(X)=1.96 rise=1");
        assert_eq!(negative[6], ".measure tran output_start find v(X) at=5e-11");
        let positive = measures(&arc(Direction::Rise), &levels(), 2.0);
        assert_eq!(positive[0], ".measure tran delay_input_rise trig v(SLEEP) val=1 rise=1 targ v(X) val=1 rise=1");
        assert_eq!(positive[3], ".measure tran delay_input_fall trig v(SLEEP) val=1 fall=1 targ v(X) val=1 fall=1");
        assert_eq!(positive[5], ".measure tran settled_input_fall when v(X)=0.04 fall=1");
    }

    #[test]
    fn garbled_thresholds_fail() {
        let mut header = crate::kit::header::Header::parse(include_str!("../../tests/cases/kit/good_header.lib")).unwrap();
        assert!(Levels::from_header(&header).is_ok());
        header.slew_upper_threshold_pct_fall = 10.0;
        assert!(Levels::from_header(&header).unwrap_err().to_string().contains("falling edge"));
        header.slew_upper_threshold_pct_fall = 80.0;
        header.slew_derate_from_library = f64::NAN;
        assert!(Levels::from_header(&header).unwrap_err().to_string().contains("slew_derate_from_library"));
        header.slew_derate_from_library = 1.0;
        header.output_threshold_pct_rise = 100.0;
        assert!(Levels::from_header(&header).unwrap_err().to_string().contains("output_threshold_pct_rise"));
    }
}
