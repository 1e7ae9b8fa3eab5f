// Sigma reference decks

use std::collections::BTreeMap;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use super::{ArcPlan, Drive, Plan};
use crate::cell::deck::render;
use crate::cell::measure::Direction;
use crate::kit::header::Header;

/// Input edges start here, after the operating point.
pub const START: f64 = 50e-12;

// The output gets a fixed time and a time per farad of load to settle after each input ramp, or twice
// the bench's nominal delay plus transition around the point where that is longer. The slow corner
// doubles some delays (inputiso1p_1 A to X fall at ss: 233 ps), and a slow sample there did not settle in
// the fixed time. The .measure of the settled level then proves the window long enough at every point.
const SETTLE_FIXED: f64 = 250e-12;
const SETTLE_PER_FARAD: f64 = 60e-12 / 1e-15;
const SETTLE_EDGES: f64 = 2.0;

/// Time after an input ramp in which the output must settle.
pub fn settle_time(load: f64, edge_time: f64) -> f64 {
    (SETTLE_FIXED + SETTLE_PER_FARAD * load).max(SETTLE_EDGES * edge_time)
}

// The maximum time step follows an estimate of the output edge from the load alone, a
// twentieth of 10 ps plus 4 ps/fF, and at most 5 ps. ngspice puts its own points on the
// corners of the input ramp, so a fast input needs no smaller step.
const EDGE_FIXED: f64 = 10e-12;
const EDGE_PER_FARAD: f64 = 4e-12 / 1e-15;
const STEP_DIVISOR: f64 = 20.0;
const STEP_MAX: f64 = 5e-12;

/// Share of the swing within which the output must sit before and after its edges.
pub const SETTLED: f64 = 0.02;

// A latch enable transient writes the stored state and the data pin with fast ramps, each followed
// by a fixed settling time. The data pin's edge lifts the floating node of the closed input stack
// above the supply (or below ground), and it decays over many nanoseconds. Settling 2.4 ns instead
// of 0.3 ns moved the delays by up to 0.5 ps and their spread by at most 0.05 ps, so the time is
// kept short and fixed.
const PREAMBLE_RAMP: f64 = 20e-12;
const PREAMBLE_SETTLE: f64 = 300e-12;

/// One measured edge of an arc's transient.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measured {
    /// ends the names of the edge's measurements, for example delay_input_rise
    pub tag: &'static str,
    pub input_edge: Direction,
    /// which crossing of the related pin in that direction
    pub crossing: u32,
    pub output_edge: Direction,
}

/// The two measured edges of an arc, in the order of the transient.
pub fn measured_edges(arc: &ArcPlan) -> [Measured; 2] {
    match arc.drive {
        Drive::Pulse => [
            Measured { tag: "input_rise", input_edge: Direction::Rise, crossing: 1, output_edge: output_edge(arc, Direction::Rise) },
            Measured { tag: "input_fall", input_edge: Direction::Fall, crossing: 1, output_edge: output_edge(arc, Direction::Fall) },
        ],
        Drive::Enable { .. } => [
            Measured { tag: "output_rise", input_edge: Direction::Rise, crossing: 1, output_edge: Direction::Rise },
            Measured { tag: "output_fall", input_edge: Direction::Rise, crossing: 2, output_edge: Direction::Fall },
        ],
    }
}

/// Names of the measurements of one transient, as ngspice prints them, in the order of the deck.
pub fn measure_names(arc: &ArcPlan) -> Vec<String> {
    let mut names = Vec::new();
    for edge in measured_edges(arc) {
        for quantity in ["delay", "transition", "settled"] {
            names.push(format!("{quantity}_{}", edge.tag));
        }
    }
    names.extend(start_checks(arc).into_iter().map(|check| check.name));
    names
}

/// A check of the output's rail before a measured edge.
#[derive(Debug, Clone, PartialEq)]
pub struct StartCheck {
    pub name: String,
    /// the rail as a share of the supply
    pub rail: f64,
    /// when the output is read, for error messages
    pub when: String,
}

/// The rail checks of an arc. A pulse arc is read once at the first input edge, since the
/// settling of its first output edge places it on the rail for the second. A latch enable arc is
/// read as the enable starts each measured rise, because only the written stored state sets it.
pub fn start_checks(arc: &ArcPlan) -> Vec<StartCheck> {
    let rail = |edge: Direction| if edge == Direction::Rise { 0.0 } else { 1.0 };
    let edges = measured_edges(arc);
    match arc.drive {
        Drive::Pulse => {
            vec![StartCheck { name: "output_start".to_string(), rail: rail(edges[0].output_edge), when: format!("at {START:e} s") }]
        }
        Drive::Enable { .. } => edges
            .iter()
            .map(|edge| StartCheck {
                name: format!("start_{}", edge.tag),
                rail: rail(edge.output_edge),
                when: format!("as {} starts its measured {} {}", arc.related_pin, edge.input_edge.name(), edge.crossing),
            })
            .collect(),
    }
}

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
    pub fn new(levels: &Levels, slew: f64, load: f64, edge_time: f64) -> Result<Window> {
        if !(slew.is_finite() && slew > 0.0 && load.is_finite() && load > 0.0) {
            bail!("slew {slew:e} s and load {load:e} F must both be positive");
        }
        if !(edge_time.is_finite() && edge_time >= 0.0) {
            bail!("edge time {edge_time:e} s must be finite and not negative");
        }
        let rise_ramp = levels.ramp(slew, Direction::Rise);
        let fall_ramp = levels.ramp(slew, Direction::Fall);
        let settle = settle_time(load, edge_time);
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

/// Times of the one transient that runs a latch enable arc at one point.
///
/// The enable starts high with the data pin low, so the latch is open and the operating point
/// holds the output low. Each measured edge follows a closing of the enable and a change of the
/// data pin, and opens the latch with the measured rising ramp: the output rises on the first and
/// falls on the second.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EnableWindow {
    pub ramp: f64,
    /// the enable falls
    pub close: [f64; 2],
    /// the data pin rises, then falls
    pub data: [f64; 2],
    /// the measured rising ramps of the enable start
    pub open: [f64; 2],
    pub stop: f64,
    pub max_step: f64,
}

impl EnableWindow {
    pub fn new(levels: &Levels, slew: f64, load: f64, edge_time: f64) -> Result<EnableWindow> {
        let pulse = Window::new(levels, slew, load, edge_time)?;
        let ramp = pulse.rise_ramp;
        let settle = settle_time(load, edge_time);
        let preamble = |close: f64| {
            let data = close + PREAMBLE_RAMP + PREAMBLE_SETTLE;
            (data, data + PREAMBLE_RAMP + PREAMBLE_SETTLE)
        };
        let first_close = START;
        let (first_data, first_open) = preamble(first_close);
        let second_close = first_open + ramp + settle;
        let (second_data, second_open) = preamble(second_close);
        Ok(EnableWindow {
            ramp,
            close: [first_close, second_close],
            data: [first_data, second_data],
            open: [first_open, second_open],
            stop: second_open + ramp + settle,
            max_step: pulse.max_step,
        })
    }

    /// The enable: high, closed and opened twice, the openings with the measured ramp.
    pub fn enable_source(&self, pin: &str, supply: f64) -> String {
        let mut corners = vec![(0.0, supply)];
        for k in 0..2 {
            corners.extend([
                (self.close[k], supply),
                (self.close[k] + PREAMBLE_RAMP, 0.0),
                (self.open[k], 0.0),
                (self.open[k] + self.ramp, supply),
            ]);
        }
        corners.push((self.stop, supply));
        pwl(pin, &corners)
    }

    /// The data pin: low, raised while the latch is closed the first time, lowered the second time.
    pub fn data_source(&self, pin: &str, supply: f64) -> String {
        let corners = [
            (0.0, 0.0),
            (self.data[0], 0.0),
            (self.data[0] + PREAMBLE_RAMP, supply),
            (self.data[1], supply),
            (self.data[1] + PREAMBLE_RAMP, 0.0),
            (self.stop, 0.0),
        ];
        pwl(pin, &corners)
    }
}

fn pwl(pin: &str, corners: &[(f64, f64)]) -> String {
    let values: Vec<String> = corners.iter().map(|(time, level)| format!("{time:e} {level:e}")).collect();
    format!("alter @{}[pwl] = [ {} ]", source_name(pin), values.join(" "))
}

/// Times of an arc's transient at one point, by its drive.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Timing {
    Pulse(Window),
    Enable(EnableWindow),
}

impl Timing {
    pub fn new(arc: &ArcPlan, levels: &Levels, slew: f64, load: f64, edge_time: f64) -> Result<Timing> {
        Ok(match arc.drive {
            Drive::Pulse => Timing::Pulse(Window::new(levels, slew, load, edge_time)?),
            Drive::Enable { .. } => Timing::Enable(EnableWindow::new(levels, slew, load, edge_time)?),
        })
    }

    /// The alter lines of the switching inputs.
    pub fn sources(&self, arc: &ArcPlan, supply: f64) -> Result<Vec<String>> {
        Ok(match (self, &arc.drive) {
            (Timing::Pulse(window), Drive::Pulse) => vec![window.source(&arc.related_pin, supply)],
            (Timing::Enable(window), Drive::Enable { data }) => {
                vec![window.enable_source(&arc.related_pin, supply), window.data_source(data, supply)]
            }
            _ => bail!("{}: the times of a transient do not belong to its drive {:?}", arc.name(), arc.drive),
        })
    }

    pub fn tran(&self) -> String {
        let (max_step, stop) = match self {
            Timing::Pulse(window) => (window.max_step, window.stop),
            Timing::Enable(window) => (window.max_step, window.stop),
        };
        format!("tran {max_step:e} {stop:e} 0 {max_step:e}")
    }

    /// For each measured edge, the start of its input ramp and the next change of an input (or the end of the run),
    /// between which its output must settle, with a name of that change.
    pub fn settling(&self) -> [(f64, f64, &'static str); 2] {
        match self {
            Timing::Pulse(window) => [(START, window.fall_start, "the falling input"), (window.fall_start, window.stop, "the end of the run")],
            Timing::Enable(window) => {
                [(window.open[0], window.close[1], "the second closing of the enable"), (window.open[1], window.stop, "the end of the run")]
            }
        }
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
    for (index, Measured { tag, input_edge, crossing, output_edge }) in measured_edges(arc).into_iter().enumerate() {
        let word = edge_word(output_edge);
        let (output_level, first, second, settled) = match output_edge {
            Direction::Rise => (levels.output_rise, levels.lower_rise, levels.upper_rise, 1.0 - SETTLED),
            Direction::Fall => (levels.output_fall, levels.upper_fall, levels.lower_fall, SETTLED),
        };
        let input_level = match input_edge {
            Direction::Rise => levels.input_rise,
            Direction::Fall => levels.input_fall,
        };
        let name = input_edge.name();
        lines.push(format!(
            ".measure tran delay_{tag} trig v({input}) val={} {name}={crossing} targ v({output}) val={} {word}=1",
            volts(input_level * supply),
            volts(output_level * supply)
        ));
        lines.push(format!(
            ".measure tran transition_{tag} trig v({output}) val={} {word}=1 targ v({output}) val={} {word}=1",
            volts(first * supply),
            volts(second * supply)
        ));
        // The second edge settles on the rail that the output left at the first, where a glitch of the
        // first edge (inputiso0p_1 SLEEP to X at 18.7 ps and 1 fF) can cross the settled level before
        // the second edge starts, so its last crossing is taken.
        let count = if index == 0 { "1" } else { "last" };
        lines.push(format!(".measure tran settled_{tag} when v({output})={} {word}={count}", volts(settled * supply)));
    }

    // read the output where the first input edge starts, or where the enable starts each measured rise
    match arc.drive {
        Drive::Pulse => lines.push(format!(".measure tran output_start find v({output}) at={START:e}")),
        Drive::Enable { .. } => {
            for (Measured { input_edge, crossing, .. }, check) in measured_edges(arc).into_iter().zip(start_checks(arc)) {
                lines.push(format!(
                    ".measure tran {} find v({output}) when v({input})={} {}={crossing}",
                    check.name,
                    volts(SETTLED * supply),
                    input_edge.name()
                ));
            }
        }
    }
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

/// Times of every point of an arc.
pub fn timings(plan: &Plan, arc: &ArcPlan) -> Result<Vec<Timing>> {
    if arc.edge_times.len() != arc.points.len() {
        bail!("{}: {} edge times for {} points", arc.name(), arc.edge_times.len(), arc.points.len());
    }
    arc.points.iter().zip(&arc.edge_times).map(|(&(slew, load), &edge_time)| Timing::new(arc, &plan.levels, slew, load, edge_time)).collect()
}

/// Control block: for each sample a new draw from its seed, then one transient a point.
pub fn control(plan: &Plan, arc: &ArcPlan, samples: &[(u32, u64)]) -> Result<Vec<String>> {
    let windows = timings(plan, arc)?;
    let mut lines: Vec<String> = crate::ngspice::SETTINGS.iter().map(|line| line.to_string()).collect();
    let mut options = Vec::new();
    for option in &plan.options {
        let plain = |text: &str| !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || "_.+-".contains(c));
        match option.split_once('=') {
            Some((key, value)) if plain(key) && plain(value) => options.push(format!("option {key}={value}")),
            _ => bail!("simulator option {option:?} is not KEY=VALUE with a plain key and value"),
        }
    }
    for (name, value) in &plan.params {
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || !value.is_finite() {
            bail!("parameter {name:?} = {value} is not a plain name with a finite value");
        }
        lines.push(format!("alterparam {name}={value:e}"));
    }
    for &(sample, seed) in samples {
        lines.push(format!("setseed {seed}"));
        lines.push("reset".to_string());

        // set the options again after every reset, which returns them to the deck's own
        lines.extend(options.iter().cloned());
        for (point, (window, &(_, load))) in windows.iter().zip(&arc.points).enumerate() {
            lines.push(format!("alter cload = {load:e}"));
            lines.extend(window.sources(arc, plan.supply)?);
            lines.push(window.tran());
            lines.push(format!("echo {}", marker(sample, point)));
            lines.push("destroy all".to_string());
        }
    }
    lines.push("quit".to_string());
    Ok(lines)
}

/// The inputs that an arc's transient switches: the related pin, and the data pin of a latch enable.
pub fn switched(arc: &ArcPlan) -> Vec<String> {
    let mut pins = vec![arc.related_pin.clone()];
    if let Drive::Enable { data } = &arc.drive {
        pins.push(data.clone());
    }
    pins
}

/// The deck of one arc and a run of samples.
pub fn text(template: &str, plan: &Plan, arc: &ArcPlan, samples: &[(u32, u64)]) -> Result<String> {
    let switching = switched(arc);
    let mut driven: Vec<&String> = switching.iter().chain(arc.side.iter().map(|(pin, _)| pin)).collect();
    driven.sort();
    let mut inputs: Vec<&String> = plan.inputs.iter().collect();
    inputs.sort();
    if driven != inputs {
        bail!("{} {}: the switching inputs {switching:?} and side inputs do not cover the inputs {:?} once each", plan.cell, arc.name(), plan.inputs);
    }
    let supplies: Vec<String> = plan.supplies.iter().map(|(port, level)| format!("{} {port} 0 {}", source_name(port), volts(*level))).collect();
    let sides: Vec<String> = arc.side.iter().map(|(pin, level)| format!("{} {pin} 0 {}", source_name(pin), volts(*level))).collect();
    let sources: Vec<String> = switching.iter().map(|pin| format!("{} {pin} 0 pwl(0 0 1 0)", source_name(pin))).collect();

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
    fields.insert("source", sources.join("\n"));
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
            drive: Drive::Pulse,
            points: vec![(1.8708e-11, 9.846e-16), (1.2826e-9, 5.7416e-14)],
            edge_times: vec![0.0; 2],
        }
    }

    #[test]
    fn settle_takes_the_longer_of_load_rule_and_edges() {
        // 1 fF gives 250 + 60 ps, so edges of 155 ps just pass it
        let rule = 310e-12;
        assert!((settle_time(1e-15, 154e-12) - rule).abs() < 1e-24);
        assert!((settle_time(1e-15, 156e-12) - 312e-12).abs() < 1e-24);
        let window = Window::new(&levels(), 0.6e-9, 1e-15, 300e-12).unwrap();
        assert!((window.fall_start - (START + 1e-9 + 600e-12)).abs() < 1e-21);
        assert!((window.stop - (window.fall_start + 1e-9 + 600e-12)).abs() < 1e-21);
        assert!(Window::new(&levels(), 0.6e-9, 1e-15, -1e-12).is_err());
        assert!(Window::new(&levels(), 0.6e-9, 1e-15, f64::NAN).is_err());
    }

    #[test]
    fn parameters_precede_the_first_draw_and_options_follow_every_reset() {
        let mut plan = crate::sigma::tests::plan_with(vec![(2e-11, 1e-15)]);
        plan.options = vec!["reltol=1e-4".to_string(), "method=gear".to_string()];
        plan.params = vec![("mismatch_factor".to_string(), 1.3)];
        let lines = control(&plan, &plan.arcs[0], &[(1, 5001), (2, 5002)]).unwrap();
        assert_eq!(lines[1..6], ["alterparam mismatch_factor=1.3e0", "setseed 5001", "reset", "option reltol=1e-4", "option method=gear"]);
        let resets: Vec<usize> = lines.iter().enumerate().filter(|(_, line)| *line == "reset").map(|(index, _)| index).collect();
        assert_eq!(resets.len(), 2);
        assert!(!lines[..resets[0]].iter().any(|line| line.starts_with("option")));
        for reset in resets {
            assert_eq!(lines[reset + 1..reset + 3], ["option reltol=1e-4", "option method=gear"]);
        }
        for option in ["reltol", "reltol=", "=1e-4", "reltol=1e-4 gmin=1"] {
            plan.options = vec![option.to_string()];
            assert!(control(&plan, &plan.arcs[0], &[(1, 5001)]).is_err(), "{option}");
        }
        plan.options.clear();
        for (name, value) in [("mismatch factor", 1.3), ("", 1.3), ("mismatch_factor", f64::NAN)] {
            plan.params = vec![(name.to_string(), value)];
            assert!(control(&plan, &plan.arcs[0], &[(1, 5001)]).is_err(), "{name}");
        }
    }

    #[test]
    fn edge_times_must_match_the_points() {
        let plan = crate::sigma::tests::plan_with(vec![(2e-11, 1e-15), (1e-9, 5e-14)]);
        let mut arc = plan.arcs[0].clone();
        assert_eq!(timings(&plan, &arc).unwrap().len(), 2);
        arc.edge_times.pop();
        assert!(format!("{:#}", timings(&plan, &arc).unwrap_err()).contains("1 edge times for 2 points"));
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
        let window = Window::new(&levels(), 0.6e-9, 10e-15, 0.0).unwrap();
        println!("{window:?}");
        assert!((window.fall_start - (START + 1e-9 + 0.85e-9)).abs() < 1e-18);
        assert!((window.stop - (window.fall_start + 1e-9 + 0.85e-9)).abs() < 1e-18);
        assert!((window.max_step - 2.5e-12).abs() < 1e-24);

        // 0.52 ps at 0.1 fF, and the 5 ps limit from 22.5 fF up
        assert!((Window::new(&levels(), 1e-11, 0.1e-15, 0.0).unwrap().max_step - 0.52e-12).abs() < 1e-24);
        assert_eq!(Window::new(&levels(), 1e-11, 22.6e-15, 0.0).unwrap().max_step, STEP_MAX);
        assert!(Window::new(&levels(), 1e-11, 22.4e-15, 0.0).unwrap().max_step < STEP_MAX);
        assert!(Window::new(&levels(), 0.0, 1e-15, 0.0).is_err());
        assert!(Window::new(&levels(), 1e-11, f64::NAN, 0.0).is_err());
    }

    #[test]
    fn measures_follow_the_arc_sense() {
        let negative = measures(&arc(Direction::Fall), &levels(), 2.0);
        for line in &negative {
            println!("{line}");
        }
        let names = measure_names(&arc(Direction::Fall));
        assert_eq!(negative.len(), names.len());
        for (line, name) in negative.iter().zip(&names) {
            assert!(line.starts_with(&format!(".measure tran {name} ")), "{line}");
        }
        assert_eq!(negative[0], ".measure tran delay_input_rise trig v(SLEEP) val=1 rise=1 targ v(X) val=1 fall=1");
        assert_eq!(negative[1], ".measure tran transition_input_rise trig v(X) val=1.6 fall=1 targ v(X) val=0.4 fall=1");
        assert_eq!(negative[2], ".measure tran settled_input_rise when v(X)=0.04 fall=1");
        assert_eq!(negative[4], ".measure tran transition_input_fall trig v(X) val=0.4 rise=1 targ v(X) val=1.6 rise=1");
        assert_eq!(negative[5], ".measure tran settled_input_fall when v(X)=1.96 rise=last");
        assert_eq!(negative[6], ".measure tran output_start find v(X) at=5e-11");
        let positive = measures(&arc(Direction::Rise), &levels(), 2.0);
        assert_eq!(positive[0], ".measure tran delay_input_rise trig v(SLEEP) val=1 rise=1 targ v(X) val=1 rise=1");
        assert_eq!(positive[3], ".measure tran delay_input_fall trig v(SLEEP) val=1 fall=1 targ v(X) val=1 fall=1");
        assert_eq!(positive[5], ".measure tran settled_input_fall when v(X)=0.04 fall=last");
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

    /// Times and levels of the corners of an alter line of a PWL source.
    fn corners(line: &str) -> Vec<(f64, f64)> {
        let inside = line.split_once("= [").unwrap().1.trim_end_matches(" ]");
        let numbers: Vec<f64> = inside.split_whitespace().map(|number| number.parse().unwrap()).collect();
        numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect()
    }

    fn same(found: &[(f64, f64)], expected: &[(f64, f64)]) -> bool {
        found.len() == expected.len() && found.iter().zip(expected).all(|(a, b)| (a.0 - b.0).abs() < 1e-20 && (a.1 - b.1).abs() < 1e-12)
    }

    #[test]
    fn enable_window_writes_the_state_before_each_measured_edge() {
        // 0.6 ns slew and 10 fF: 1 ns measured ramps, 0.85 ns after each, and 20 ps + 300 ps for each preamble ramp
        let window = EnableWindow::new(&levels(), 0.6e-9, 10e-15, 0.0).unwrap();
        println!("{window:?}");
        let expected = [(window.close[0], START), (window.data[0], 370e-12), (window.open[0], 690e-12), (window.close[1], 2540e-12)];
        for (found, want) in expected.into_iter().chain([(window.data[1], 2860e-12), (window.open[1], 3180e-12), (window.stop, 5030e-12)]) {
            assert!((found - want).abs() < 1e-18, "{found:e} against {want:e}");
        }
        assert!((window.ramp - 1e-9).abs() < 1e-21);
        assert_eq!(window.max_step, Window::new(&levels(), 0.6e-9, 10e-15, 0.0).unwrap().max_step);

        // the enable closes and opens twice, and the data pin changes only while it is closed
        let enable = corners(&window.enable_source("SLEEP_B", 2.0));
        let open = [690e-12, 3180e-12];
        let expected = [
            (0.0, 2.0),
            (START, 2.0),
            (70e-12, 0.0),
            (open[0], 0.0),
            (open[0] + 1e-9, 2.0),
            (2540e-12, 2.0),
            (2560e-12, 0.0),
            (open[1], 0.0),
            (open[1] + 1e-9, 2.0),
            (5030e-12, 2.0),
        ];
        assert!(same(&enable, &expected), "{enable:?}");
        assert!(window.enable_source("SLEEP_B", 2.0).starts_with("alter @vsleep_b[pwl] = [ "));
        let data = corners(&window.data_source("D", 2.0));
        let expected = [(0.0, 0.0), (370e-12, 0.0), (390e-12, 2.0), (2860e-12, 2.0), (2880e-12, 0.0), (5030e-12, 0.0)];
        assert!(same(&data, &expected), "{data:?}");
        assert!(EnableWindow::new(&levels(), 0.6e-9, -1e-15, 0.0).is_err());
    }

    #[test]
    fn enable_measures_count_the_rising_enable_twice() {
        let plan = crate::sigma::tests::latch_plan(vec![(1.8708e-11, 9.846e-16)]);
        let enable = &plan.arcs[1];
        let lines = measures(enable, &levels(), 2.0);
        for line in &lines {
            println!("{line}");
        }
        let names = measure_names(enable);
        assert_eq!(lines.len(), names.len());
        for (line, name) in lines.iter().zip(&names) {
            assert!(line.starts_with(&format!(".measure tran {name} ")), "{line}");
        }
        assert_eq!(lines[0], ".measure tran delay_output_rise trig v(SLEEP_B) val=1 rise=1 targ v(Q) val=1 rise=1");
        assert_eq!(lines[2], ".measure tran settled_output_rise when v(Q)=1.96 rise=1");
        assert_eq!(lines[3], ".measure tran delay_output_fall trig v(SLEEP_B) val=1 rise=2 targ v(Q) val=1 fall=1");
        assert_eq!(lines[4], ".measure tran transition_output_fall trig v(Q) val=1.6 fall=1 targ v(Q) val=0.4 fall=1");
        assert_eq!(lines[6], ".measure tran start_output_rise find v(Q) when v(SLEEP_B)=0.04 rise=1");
        assert_eq!(lines[7], ".measure tran start_output_fall find v(Q) when v(SLEEP_B)=0.04 rise=2");
        let checks = start_checks(enable);
        assert_eq!(checks.iter().map(|check| check.rail).collect::<Vec<_>>(), [0.0, 1.0]);

        // the data arc is a pulse arc with one rail check at the start
        let data = measures(&plan.arcs[0], &levels(), 2.0);
        assert_eq!(data[3], ".measure tran delay_input_fall trig v(D) val=1 fall=1 targ v(Q) val=1 fall=1");
        assert_eq!(data[6], ".measure tran output_start find v(Q) at=5e-11");
        assert_eq!(start_checks(&plan.arcs[0]).len(), 1);
    }

    #[test]
    fn enable_deck_drives_both_inputs_and_nothing_twice() {
        let template = include_str!("../../templates/sigma_reference.sp");
        let mut plan = crate::sigma::tests::latch_plan(vec![(1.8708e-11, 9.846e-16), (8.0e-10, 7.8e-14)]);
        let deck = text(template, &plan, &plan.arcs[1], &[(1, 5001)]).unwrap();
        println!("{deck}");
        assert!(deck.contains("* none\n\n* switching inputs, altered for every point\nvsleep_b SLEEP_B 0 pwl(0 0 1 0)\nvd D 0 pwl(0 0 1 0)\n"));
        assert_eq!(deck.matches("alter @vsleep_b[pwl]").count(), 2);
        assert_eq!(deck.matches("alter @vd[pwl]").count(), 2);
        let data = text(template, &plan, &plan.arcs[0], &[(1, 5001)]).unwrap();
        assert!(data.contains("vsleep_b SLEEP_B 0 1.8\n\n* switching inputs, altered for every point\nvd D 0 pwl(0 0 1 0)\n"));
        assert_eq!(data.matches("alter @vd[pwl]").count(), 2);
        assert!(!data.contains("alter @vsleep_b"));

        // the data pin held as a side input as well, a data pin that is no input, and a missing side input
        let mut twice = plan.arcs[1].clone();
        twice.side = vec![("D".to_string(), 0.0)];
        let message = text(template, &plan, &twice, &[(1, 5001)]).unwrap_err().to_string();
        println!("{message}");
        assert!(message.contains("do not cover the inputs [\"D\", \"SLEEP_B\"] once each"));
        let mut stranger = plan.arcs[1].clone();
        stranger.drive = Drive::Enable { data: "A".to_string() };
        assert!(text(template, &plan, &stranger, &[(1, 5001)]).is_err());
        plan.arcs[0].side.clear();
        assert!(text(template, &plan, &plan.arcs[0], &[(1, 5001)]).is_err());
    }

    #[test]
    fn times_of_another_drive_are_refused() {
        let plan = crate::sigma::tests::latch_plan(vec![(1.8708e-11, 9.846e-16)]);
        let pulse = Timing::new(&plan.arcs[0], &levels(), 1e-11, 1e-15, 0.0).unwrap();
        let enable = Timing::new(&plan.arcs[1], &levels(), 1e-11, 1e-15, 0.0).unwrap();
        assert!(matches!(pulse, Timing::Pulse(_)) && matches!(enable, Timing::Enable(_)));
        assert!(pulse.sources(&plan.arcs[1], 1.8).unwrap_err().to_string().contains("do not belong to its drive"));
        assert!(enable.sources(&plan.arcs[0], 1.8).is_err());
    }
}
