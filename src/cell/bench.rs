// Cell bench

use std::collections::{BTreeMap, HashMap, HashSet};
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::deck::{self, Preamble, Stimulus};
use super::grid::{self, GridMiss, Rule};
use super::measure::{self, Crossings, Direction, Directions, Edge, Thresholds};
use super::schedule::{schedule, schedule_with_margins, Schedule, Spread, Stepping};
use super::sigma_grid::{self, SigmaMiss, SigmaRule};
use crate::config::Config;
use crate::kit::header::Header;
use crate::kit::liberty::{CellStructure, Timing};
use crate::kit::netlist::Subckt;
use crate::kit::{models, Kit};
use crate::ngspice::{Session, StepWindow, Vectors};
use crate::samples::Row;
use crate::workers::Outcome;

const PICO: f64 = 1e-12;
const FEMTO: f64 = 1e-15;

// A probe on the 20 ps step finds an edge within about a picosecond, so a window two coarse steps
// wider than the swing holds it; an edge outside is run again on the fine step anyway.
const PROBE_MARGIN_STEPS: f64 = 2.0;

// The latch closes within about 100 ps of a fast enable fall. The preamble waits 400 ps after the
// closing and again after the data change, so the stored Q lies within a microvolt of its rail at
// the measured edge; with 100 ps waits it was still 0.12 mV off.
pub const ENABLE_PREAMBLE: Preamble = Preamble { close_ramp: 20e-12, settle: 400e-12, data_ramp: 20e-12 };

// A closed state is read 1 s after its last input edge. The node between the closed input stage
// and its off pass transistor floats, the data edge kicks it past the rail or leaves it part way,
// and leakage alone takes it to its level in 0.1 to 0.3 s. The supply power at 1 s lies within
// 1e-5 of the power at 10 s, while at 10 ms it can still be 0.3% off.
pub const STATE_HOLD: f64 = 1.0;

// The supply power halfway through the hold and at its end must agree within this share.
const SETTLED_SHARE: f64 = 1e-3;

/// DC output level by input bits, in the order of the cell's inputs.
pub type TruthTable = HashMap<Vec<bool>, f64>;

/// How the inputs of one arc are driven.
#[derive(Debug, Clone, Default, PartialEq, Eq, Serialize, Deserialize)]
pub enum Drive {
    /// side inputs held, the related pin rising and then falling
    #[default]
    Pulse,
    /// a latch's enable opening twice on a stored state that `data` has left behind
    Enable { data: String },
}

/// One timing arc as the bench drives it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Arc {
    pub related_pin: String,
    pub pin: String,
    /// side inputs and the levels that let the arc through
    pub side: Vec<(String, f64)>,
    /// output edge of the first measured input edge, which rises
    pub output_on_rise: Direction,
    #[serde(default)]
    pub drive: Drive,
}

impl Arc {
    pub fn name(&self) -> String {
        format!("{} to {}", self.related_pin, self.pin)
    }

    /// Input and output directions of the two measured edges.
    pub fn directions(&self) -> Directions {
        match self.drive {
            Drive::Pulse => Directions::pulse(self.output_on_rise),
            Drive::Enable { .. } => {
                Directions { input: [Direction::Rise; 2], output: [self.output_on_rise, self.output_on_rise.opposite()] }
            }
        }
    }
}

/// Enable and data pins of a latch whose output follows its data while the enable is high.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LatchPins {
    pub enable: String,
    pub data: String,
    pub output: String,
}

impl LatchPins {
    /// The latch of a cell, or none. A latch is driven only when its enable and data_in are plain
    /// inputs, they are the cell's only inputs, and the output is the stored state itself.
    pub fn read(structure: &CellStructure, inputs: &[String], output: &str) -> Result<Option<LatchPins>> {
        let Some(latch) = &structure.latch else {
            return Ok(None);
        };
        let cell = &structure.name;
        let attribute = |name: &str| latch.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.trim());
        if let Some((name, _)) = latch.attributes.iter().find(|(key, _)| key != "enable" && key != "data_in") {
            bail!("{cell}: latch attribute {name} is not driven by the bench yet");
        }
        let pin = |name: &str| -> Result<String> {
            let value = attribute(name).ok_or_else(|| anyhow!("{cell}: the latch has no {name}"))?;
            if !inputs.iter().any(|input| input == value) {
                bail!("{cell}: latch {name} \"{value}\" is not an input pin; only a plain active-high pin is driven");
            }
            Ok(value.to_string())
        };
        let enable = pin("enable")?;
        let data = pin("data_in")?;
        if enable == data || inputs.len() != 2 {
            bail!("{cell}: the bench drives a latch with exactly one enable and one data input, found inputs {inputs:?}");
        }
        let function = structure.pin(output)?.function.as_deref().map(str::trim);
        if function != Some(latch.variables.0.as_str()) {
            bail!("{cell}: output {output} has function {function:?}, and only the stored state {} itself is driven", latch.variables.0);
        }
        Ok(Some(LatchPins { enable, data, output: output.to_string() }))
    }
}

/// One arc at one grid point: its stimulus, the step schedule of its samples and the nominal
/// edges on that schedule (first and second measured edge).
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Point {
    pub arc: usize,
    pub slew: f64,
    pub load: f64,
    pub stimulus: Stimulus,
    pub schedule: Schedule,
    pub nominal: [Edge; 2],
}

/// Everything a worker needs to run samples, written by the nominal phase.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Setup {
    pub corner: String,
    pub cell: String,
    pub deck: PathBuf,
    pub switch: String,
    pub supply: f64,
    pub thresholds: Thresholds,
    pub inputs: Vec<String>,
    pub arcs: Vec<Arc>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub points: Vec<Point>,
    pub seeds: Vec<(u32, u64)>,
}

/// What the nominal phase found besides the table, for the run report.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Summary {
    pub parse_seconds: f64,
    pub transients: usize,
    pub transient_seconds: f64,
    pub time_points: usize,
    pub max_load: f64,
    pub grid_misses: Vec<(String, GridMiss)>,
    /// seeds of the pilot samples and the spread of each arc's output edges (first and second measured edge)
    pub pilot_seeds: Vec<u64>,
    pub spreads: Vec<(String, [Spread; 2])>,
    /// the nominal sample on the step schedules, as every sample is run
    pub scheduled: Counters,
    /// grid and misses of each round of the sigma refinement
    pub sigma_rounds: Vec<SigmaRound>,
    /// cell centres still outside the sigma bound when no axis can grow
    pub sigma_misses: Vec<SigmaMiss>,
}

/// One round of the sigma refinement: the grid it compared, and what missed.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SigmaRound {
    pub slews: usize,
    pub loads: usize,
    pub drawn_points: usize,
    pub probed_centres: usize,
    pub misses: usize,
    pub worst: Option<SigmaMiss>,
}

/// The Monte Carlo of the grid and of the sigma probes, summed over the rounds.
#[derive(Debug, Clone, Default, Serialize, Deserialize)]
pub struct Draws {
    pub rows: Vec<Row>,
    pub counters: Option<Counters>,
    pub probe_counters: Option<Counters>,
    pub reused: Vec<(String, Vec<(u32, u32)>)>,
    pub peak_kib: Option<u64>,
    pub seconds: f64,
    pub probe_seconds: f64,
}

/// Runs the samples of a setup in worker processes, in the run folder of the given name.
pub type DrawRunner<'r> = dyn FnMut(&Setup, &str) -> Result<Outcome<Row>> + 'r;

fn add_counters(total: &mut Option<Counters>, counters: Option<Counters>, first: bool) {
    *total = match (first, *total, counters) {
        (true, _, found) => found,
        (false, Some(mut sum), Some(found)) => {
            sum.add(&found);
            Some(sum)
        }
        _ => None,
    };
}

/// Transients, time points, reruns and simulation time of one pass.
#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize, Deserialize)]
pub struct Counters {
    pub transients: usize,
    pub time_points: usize,
    pub reruns: usize,
    pub seconds: f64,
}

impl Counters {
    pub fn since(&self, before: &Counters) -> Counters {
        Counters {
            transients: self.transients - before.transients,
            time_points: self.time_points - before.time_points,
            reruns: self.reruns - before.reruns,
            seconds: self.seconds - before.seconds,
        }
    }

    pub fn add(&mut self, other: &Counters) {
        self.transients += other.transients;
        self.time_points += other.time_points;
        self.reruns += other.reruns;
        self.seconds += other.seconds;
    }
}

/// Facts read from the kit for one cell at one corner.
pub struct CellFacts {
    pub header: Header,
    pub structure: CellStructure,
    pub subckt: Subckt,
    pub switch: String,
    pub model_library: PathBuf,
    pub section: String,
}

impl CellFacts {
    pub fn read(config: &Config, corner: &str, cell: &str) -> Result<CellFacts> {
        let kit = Kit::open(&config.kit)?;
        let corner = config.corner(corner)?;
        let liberty = kit.liberty(&corner.liberty);
        let header = Header::read(&liberty)?;
        let structure = crate::kit::liberty::read_cell(&liberty, cell)?;
        let subckt = crate::kit::netlist::read_subckt(&kit.cell_spice(), cell)?;
        let model_library = kit.model_library();
        let switch = models::mismatch_switch(&model_library, &corner.section)?;
        Ok(CellFacts { header, structure, subckt, switch, model_library, section: corner.section.clone() })
    }

    pub fn inputs(&self) -> Vec<String> {
        self.structure.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect()
    }

    pub fn outputs(&self) -> Vec<String> {
        self.structure.pins.iter().filter(|pin| pin.direction == "output").map(|pin| pin.name.clone()).collect()
    }

    /// Subcircuit ports that are no pin, with their voltage_map values.
    pub fn supplies(&self) -> Result<Vec<(String, f64)>> {
        let pins: Vec<String> = self.inputs().into_iter().chain(self.outputs()).collect();
        self.subckt
            .ports
            .iter()
            .filter(|port| !pins.contains(port))
            .map(|port| Ok((port.clone(), self.header.voltage(port)?)))
            .collect()
    }
}

/// Writes the session deck of one cell from the template.
pub fn write_deck(facts: &CellFacts, corner: &str, template: &Path, path: &Path, gmin: f64) -> Result<()> {
    let inputs = facts.inputs();
    let outputs = facts.outputs();
    if outputs.len() != 1 {
        bail!("{}: the bench drives cells with one output, found {}", facts.structure.name, outputs.len());
    }

    // classify the subcircuit's ports
    let mut supplies = Vec::new();
    for port in &facts.subckt.ports {
        if inputs.contains(port) || outputs.contains(port) {
            continue;
        }
        let volts = facts
            .header
            .voltage(port)
            .with_context(|| format!("{}: port {port} is neither a pin nor in the voltage_map", facts.structure.name))?;
        supplies.push(format!("v{} {port} 0 {volts}", port.to_ascii_lowercase()));
    }
    for pin in inputs.iter().chain(outputs.iter()) {
        if !facts.subckt.ports.contains(pin) {
            bail!("{}: Liberty pin {pin} is not a port of the SPICE subcircuit", facts.structure.name);
        }
    }

    let sources: Vec<String> = inputs
        .iter()
        .map(|pin| format!("{} {pin} 0 pulse(0 0 0 1p 1p 1 2)", deck::source_name(pin)))
        .collect();
    let mut saves: Vec<String> = inputs.iter().chain(outputs.iter()).map(|pin| format!("v({pin})")).collect();
    saves.extend(inputs.iter().map(|pin| format!("i({})", deck::source_name(pin))));
    saves.extend(
        facts
            .subckt
            .ports
            .iter()
            .filter(|port| !inputs.contains(port) && !outputs.contains(port))
            .map(|port| format!("i(v{})", port.to_ascii_lowercase())),
    );

    let mut fields = BTreeMap::new();
    fields.insert("cell", facts.structure.name.clone());
    fields.insert("corner", corner.to_string());
    fields.insert("model_library", facts.model_library.display().to_string());
    fields.insert("section", facts.section.clone());
    fields.insert("temperature", format!("{}", facts.header.nom_temperature));
    fields.insert("gmin", format!("{gmin:e}"));
    fields.insert("subckt", facts.subckt.render());
    fields.insert("supplies", supplies.join("\n"));
    fields.insert("inputs", sources.join("\n"));
    fields.insert("ports", facts.subckt.ports.join(" "));
    fields.insert("output", outputs[0].clone());
    fields.insert("load", "1e-15".to_string());
    fields.insert("saves", saves.join(" "));
    let text = deck::render(&deck::read_template(template)?, &fields)?;
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// A loaded deck and the counters of its transients.
pub struct Bench<'a> {
    pub session: &'a Session,
    pub supply: f64,
    pub thresholds: Thresholds,
    pub stepping: Stepping,
    pub counters: Counters,
}

impl<'a> Bench<'a> {
    /// A bench on a loaded deck, with the configured step rule and no transients yet.
    pub fn new(session: &'a Session, supply: f64, thresholds: Thresholds, settings: &crate::config::Bench) -> Bench<'a> {
        Bench { session, supply, thresholds, stepping: Stepping::from_config(settings), counters: Counters::default() }
    }

    fn commands(&self, lines: &[String]) -> Result<()> {
        for line in lines {
            self.session.command(line)?;
        }
        Ok(())
    }

    /// One transient, on the stimulus's own step throughout, or on the coarse step cut to each window's step inside it.
    fn transient(&mut self, arc: &Arc, load: f64, stimulus: &Stimulus, windows: Option<&[StepWindow]>) -> Result<Vectors> {
        self.commands(&point_commands(arc, load, stimulus, self.supply)?)?;
        let started = Instant::now();
        let vectors = match windows {
            Some(windows) => {
                let coarse = Stimulus { max_step: self.stepping.max, ..*stimulus };
                self.session.analyse_windowed(&coarse.tran(), windows)?
            }
            None => self.session.analyse(&stimulus.tran())?,
        };
        self.counters.seconds += started.elapsed().as_secs_f64();
        self.counters.transients += 1;
        self.counters.time_points += vectors.get("time")?.len();
        Ok(vectors)
    }

    /// Crossings of both output edges of one transient, checked to start from the right rail.
    fn crossings(&self, arc: &Arc, stimulus: &Stimulus, vectors: &Vectors) -> Result<[Crossings; 2]> {
        edge_crossings(arc, stimulus, vectors, self.supply, &self.thresholds)
    }

    /// Both output edges of one transient on the stimulus's step throughout.
    pub fn edges(&mut self, arc: &Arc, load: f64, stimulus: &Stimulus) -> Result<[Edge; 2]> {
        let vectors = self.transient(arc, load, stimulus, None)?;
        Ok(self.crossings(arc, stimulus, &vectors)?.map(|crossings| crossings.edge()))
    }

    /// Both output edges of a sample at one point, on the point's schedule. An edge whose slew
    /// crossings fall outside its window was partly taken on the coarse step, so the point is
    /// simulated again with the fine step throughout and counted as a rerun.
    pub fn sample_edges(&mut self, arc: &Arc, point: &Point) -> Result<[Edge; 2]> {
        self.scheduled_edges(arc, point.slew, point.load, &point.stimulus, &point.schedule)
    }

    fn scheduled_edges(&mut self, arc: &Arc, slew: f64, load: f64, stimulus: &Stimulus, schedule: &Schedule) -> Result<[Edge; 2]> {
        let vectors = self.transient(arc, load, stimulus, Some(&schedule.windows()))?;
        let crossings = self.crossings(arc, stimulus, &vectors);
        if let Ok(crossings) = &crossings {
            if schedule.holds(crossings) {
                return Ok(crossings.map(|crossings| crossings.edge()));
            }
        }
        let reason = match crossings {
            Ok(_) => "an edge fell outside its window".to_string(),
            Err(error) => format!("{error:#}"),
        };
        eprintln!("{} at slew {slew:e} s, load {load:e} F: {reason}, so it runs again on the fine step", arc.name());
        self.counters.reruns += 1;
        self.edges(arc, load, stimulus)
    }

    /// Threshold crossing times of both output edges on the coarse step, for the pilots.
    fn coarse_crossings(&mut self, arc: &Arc, load: f64, stimulus: &Stimulus) -> Result<[f64; 2]> {
        let coarse = Stimulus { max_step: self.stepping.max, ..*stimulus };
        let vectors = self.transient(arc, load, &coarse, None)?;
        Ok(self.crossings(arc, &coarse, &vectors)?.map(|crossings| crossings.output))
    }

    fn step(&self, fastest: f64) -> f64 {
        self.stepping.step(fastest)
    }

    /// Measured ramps of one slew, in the arc's drive, with no time between or after them yet.
    fn ramps(&self, arc: &Arc, slew: f64, max_step: f64) -> Result<Stimulus> {
        match arc.drive {
            Drive::Pulse => Stimulus::at_slew(&self.thresholds, slew, max_step),
            Drive::Enable { .. } => Stimulus::enable_at_slew(&self.thresholds, slew, max_step, ENABLE_PREAMBLE),
        }
    }

    /// Both output edges with the fine step over the input ramps only, to find the edges.
    fn probe_edges(&mut self, arc: &Arc, slew: f64, load: f64, stimulus: &Stimulus) -> Result<[Edge; 2]> {
        let step = self.step(slew);
        let ramps = [
            StepWindow { start: stimulus.rise_start(), end: stimulus.rise_end(), step },
            StepWindow { start: stimulus.fall_start(), end: stimulus.fall_end(), step },
        ];
        let vectors = self.transient(arc, load, stimulus, Some(&ramps))?;
        Ok(self.crossings(arc, stimulus, &vectors)?.map(|crossings| crossings.edge()))
    }

    /// Nominal edges at one point: a probe on the coarse step finds the edges and the window, and
    /// a second run takes the fine step over the ramps and around the probe's edges.
    pub fn nominal_point(&mut self, arc: &Arc, slew: f64, load: f64) -> Result<(Stimulus, [Edge; 2])> {
        let ramps = self.ramps(arc, slew, self.step(slew))?;
        let mut width = 100.0 * PICO + 2.0e4 * load;
        let mut probe = Err(anyhow!("no probe run"));
        for _attempt in 0..4 {
            let stimulus = ramps.window(ramps.rise_ramp + width, width);
            probe = self.probe_edges(arc, slew, load, &stimulus);
            if probe.is_ok() {
                break;
            }
            width *= 3.0;
        }
        let probe = probe.with_context(|| format!("{} at slew {slew:e} s, load {load:e} F: no clean edge in four windows", arc.name()))?;

        let delay = probe.iter().map(|edge| edge.delay).fold(0.0, f64::max);
        let slowest = probe.iter().map(|edge| edge.transition).fold(0.0, f64::max);
        let fastest = probe.iter().map(|edge| edge.transition).fold(f64::INFINITY, f64::min);
        let settle = delay + 4.0 * slowest + 20.0 * PICO;
        let stimulus = Stimulus { max_step: self.step(slew.min(fastest)), ..ramps }.window(ramps.rise_ramp.max(settle), settle);
        let margin = PROBE_MARGIN_STEPS * self.stepping.max;
        let schedule =
            schedule_with_margins(&stimulus, slew, &probe, arc.directions(), [margin; 2], &self.thresholds, &self.stepping)?;
        let edges = self.scheduled_edges(arc, slew, load, &stimulus, &schedule)?;
        Ok((stimulus, edges))
    }

    /// DC output level and supply power at one input vector.
    pub fn dc(&mut self, levels: &[(String, f64)], output: &str, supplies: &[(String, f64)]) -> Result<(f64, f64)> {
        let lines: Vec<String> = levels.iter().map(|(pin, level)| deck::hold(pin, *level)).collect();
        self.commands(&lines)?;
        let vectors = self.session.analyse("op")?;
        let level = *vectors.get(output)?.last().ok_or_else(|| anyhow!("empty operating point"))?;
        let mut power = 0.0;
        for (port, volts) in supplies {
            let current = *vectors
                .get(&format!("v{}#branch", port.to_ascii_lowercase()))?
                .last()
                .ok_or_else(|| anyhow!("empty operating point"))?;
            power -= volts * current;
        }
        Ok((level, power))
    }

    /// Output level and supply power at the settled end of a transient that stores `stored` in
    /// the open latch, closes it and then sets the data input to `data`. The transient runs on
    /// Gear integration, because the trapezoidal rule leaves a ringing of about a microampere in
    /// the source currents once the steps grow long; the trapezoidal rule is restored after it.
    pub fn closed_state(
        &mut self,
        latch: &LatchPins,
        data: bool,
        stored: bool,
        output: &str,
        supplies: &[(String, f64)],
        hold: f64,
    ) -> Result<(f64, f64)> {
        let level = |high: bool| if high { self.supply } else { 0.0 };
        let write = ENABLE_PREAMBLE;
        let closing = 20e-12;
        let data_at = closing + write.close_ramp + write.settle;
        let written = data_at + write.data_ramp + write.settle;
        let stop = written + hold;
        let (width, period) = (2.0 * stop, 4.0 * stop);
        let lines = [
            format!(
                "alter @{}[pulse] = [ {:e} 0 {closing:e} {:e} {:e} {width:e} {period:e} ]",
                deck::source_name(&latch.enable),
                self.supply,
                write.close_ramp,
                write.close_ramp
            ),
            format!(
                "alter @{}[pulse] = [ {:e} {:e} {data_at:e} {:e} {:e} {width:e} {period:e} ]",
                deck::source_name(&latch.data),
                level(stored),
                level(data),
                write.data_ramp,
                write.data_ramp
            ),
        ];
        self.commands(&lines)?;

        // write on the coarse step, then let the steps grow over the hold
        let analysis = format!("tran {:e} {stop:e} 0 {:e}", self.stepping.max, hold / 100.0);
        let writing = [StepWindow { start: 0.0, end: written, step: self.stepping.max }];
        self.session.command("option method=gear")?;
        let started = Instant::now();
        let run = self.session.analyse_windowed(&analysis, &writing);
        let restored = self.session.command("option method=trap");
        let vectors = run?;
        restored?;
        self.counters.seconds += started.elapsed().as_secs_f64();
        self.counters.transients += 1;
        let time = vectors.get("time")?;
        self.counters.time_points += time.len();

        // read the level and the power at the end, and halfway through the hold
        let mut power = vec![0.0; time.len()];
        for (port, volts) in supplies {
            let current = vectors.get(&format!("v{}#branch", port.to_ascii_lowercase()))?;
            if current.len() != time.len() {
                bail!("supply {port} has {} points against {} time points", current.len(), time.len());
            }
            for (sum, amperes) in power.iter_mut().zip(current) {
                *sum -= volts * amperes;
            }
        }
        let end = *power.last().ok_or_else(|| anyhow!("empty transient"))?;
        let halfway = measure::value_at(time, &power, written + 0.5 * hold)?;
        check_settled(end, halfway)?;
        let level = *vectors.get(output)?.last().ok_or_else(|| anyhow!("empty transient"))?;
        Ok((level, end))
    }

    /// Input charge over a rising and a falling ramp, divided by the swing. On a pulse drive these
    /// are the two measured ramps. On an enable drive the rising ramp is the first opening, and
    /// the falling one is the closing ahead of the second opening, taken at the same slew.
    /// The charge is taken over each ramp alone: up to the next edge, rise and
    /// fall would hold the same charge and could not differ.
    pub fn capacitance(&mut self, arc: &Arc, slew: f64, load: f64) -> Result<(f64, f64)> {
        let (stimulus, _) = self.nominal_point(arc, slew, load)?;
        let (stimulus, falling) = match arc.drive {
            Drive::Pulse => (stimulus, (stimulus.fall_start(), stimulus.fall_end())),
            Drive::Enable { .. } => {
                let stimulus = stimulus.with_close_ramp(self.thresholds.ramp(slew, Direction::Fall)?)?;
                (stimulus, stimulus.closings()?[1])
            }
        };
        let vectors = self.transient(arc, load, &stimulus, None)?;
        let time = vectors.get("time")?;
        let current = vectors.get(&format!("{}#branch", deck::source_name(&arc.related_pin)))?;
        let rise = -measure::integral(time, current, stimulus.rise_start(), stimulus.rise_end())?;
        let fall = measure::integral(time, current, falling.0, falling.1)?;
        if rise <= 0.0 || fall <= 0.0 {
            bail!("pin {} drew no charge on one of its edges (rise {rise:e} C, fall {fall:e} C)", arc.related_pin);
        }
        Ok((rise / self.supply, fall / self.supply))
    }
}

/// Fails unless the supply power at the end of a hold lies within `SETTLED_SHARE` of the power halfway through it.
pub fn check_settled(end: f64, halfway: f64) -> Result<()> {
    if !((end - halfway).abs() <= SETTLED_SHARE * end.abs()) {
        bail!("supply power {end:e} W at the end of the hold is not settled ({halfway:e} W halfway through)");
    }
    Ok(())
}

/// Crossings of both measured output edges of one transient, each checked to start from the rail it leaves.
pub fn edge_crossings(arc: &Arc, stimulus: &Stimulus, vectors: &Vectors, supply: f64, thresholds: &Thresholds) -> Result<[Crossings; 2]> {
    let time = vectors.get("time")?;
    let input = vectors.get(&arc.related_pin)?;
    let output = vectors.get(&arc.pin)?;
    let directions = arc.directions();
    let starts = [stimulus.rise_start(), stimulus.fall_start()];
    for (at, leaving) in starts.into_iter().zip(directions.output) {
        check_start(&arc.pin, measure::value_at(time, output, at)?, leaving, at, supply)?;
    }
    let crossing = |index: usize| {
        measure::crossings(time, input, output, directions.input[index], directions.output[index], supply, thresholds, starts[index])
    };
    Ok([crossing(0)?, crossing(1)?])
}

/// Source and load settings of one arc at one point.
pub fn point_commands(arc: &Arc, load: f64, stimulus: &Stimulus, supply: f64) -> Result<Vec<String>> {
    let mut lines: Vec<String> = arc.side.iter().map(|(pin, level)| deck::hold(pin, *level)).collect();
    match &arc.drive {
        Drive::Pulse => lines.push(stimulus.pulse(&arc.related_pin, supply)),
        Drive::Enable { data } => lines.extend(stimulus.enable_pulses(&arc.related_pin, data, supply)?),
    }
    lines.push(deck::load(load));
    Ok(lines)
}

/// Liberty when string of one input vector.
pub fn when_string(levels: &[(String, bool)]) -> String {
    levels
        .iter()
        .map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

fn vectors_of(inputs: &[String]) -> Vec<Vec<(String, bool)>> {
    (0..1usize << inputs.len())
        .map(|code| {
            inputs
                .iter()
                .enumerate()
                .map(|(bit, pin)| (pin.clone(), code >> (inputs.len() - 1 - bit) & 1 == 1))
                .collect()
        })
        .collect()
}

/// Logic value of a DC level, or none between 10% and 90% of the supply.
pub fn rail(level: f64, supply: f64) -> Option<bool> {
    if level > 0.9 * supply {
        Some(true)
    } else if level < 0.1 * supply {
        Some(false)
    } else {
        None
    }
}

/// Fails unless the output lies within 10% of the supply of the rail its next edge leaves.
pub fn check_start(pin: &str, level: f64, leaving: Direction, at: f64, supply: f64) -> Result<()> {
    let rail = match leaving {
        Direction::Rise => 0.0,
        Direction::Fall => supply,
    };
    if !((level - rail).abs() <= 0.1 * supply) {
        bail!("output {pin} sits at {level:.3} V before its {} edge at {at:.3e} s, not at the {rail} V rail", leaving.name());
    }
    Ok(())
}

/// The one side state that lets `related_pin` through to `pin`, read from the DC truth table.
pub fn find_arc(
    cell: &str,
    inputs: &[String],
    table: &TruthTable,
    supply: f64,
    related_pin: &str,
    pin: &str,
) -> Result<Arc> {
    let position = inputs
        .iter()
        .position(|input| input == related_pin)
        .ok_or_else(|| anyhow!("{cell}: related_pin {related_pin} is not an input"))?;
    let level_of = |bits: &Vec<bool>| {
        table.get(bits).copied().ok_or_else(|| {
            let vector: Vec<(String, bool)> = inputs.iter().cloned().zip(bits.iter().copied()).collect();
            anyhow!("{cell}: the DC truth table has no level for {}", when_string(&vector))
        })
    };

    let mut found = Vec::new();
    for vector in vectors_of(inputs) {
        let bits: Vec<bool> = vector.iter().map(|(_, high)| *high).collect();
        if bits[position] {
            continue;
        }
        let mut high = bits.clone();
        high[position] = true;
        let (Some(low_level), Some(high_level)) = (rail(level_of(&bits)?, supply), rail(level_of(&high)?, supply)) else {
            continue;
        };
        if low_level == high_level {
            continue;
        }
        let side: Vec<(String, f64)> = inputs
            .iter()
            .enumerate()
            .filter(|(index, _)| *index != position)
            .map(|(index, input)| (input.clone(), if bits[index] { supply } else { 0.0 }))
            .collect();
        let output_on_rise = if high_level { Direction::Rise } else { Direction::Fall };
        found.push(Arc { related_pin: related_pin.to_string(), pin: pin.to_string(), side, output_on_rise, drive: Drive::Pulse });
    }
    match found.len() {
        0 => bail!("{cell}: no side state lets {related_pin} through to {pin}"),
        1 => Ok(found.remove(0)),
        count => bail!("{cell}: {count} side states let {related_pin} through to {pin}; choosing the slowest is not built yet"),
    }
}

/// Transition of the slower output edge.
pub fn slower_transition(edges: &[Edge; 2]) -> f64 {
    edges[0].transition.max(edges[1].transition)
}

/// Secant search for the load at which `transition_at` reaches `target`.
/// Six steps from 10 fF and 100 fF, stopping within 0.1% of the target; an end
/// more than 1% from the target fails.
pub fn max_load_search(label: &str, target: f64, mut transition_at: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    let mut measure = |load: f64| -> Result<f64> {
        let transition = transition_at(load)?;
        if !(transition.is_finite() && transition > 0.0) {
            bail!("{label}: output transition {transition:e} s at load {load:e} F is not a positive number");
        }
        Ok(transition)
    };
    let (mut low, mut high) = (10.0 * FEMTO, 100.0 * FEMTO);
    let (mut low_t, mut high_t) = (measure(low)?, measure(high)?);
    for _iteration in 0..6 {
        let slope = (high_t - low_t) / (high - low);
        if !(slope > 0.0) {
            bail!("{label}: output transition does not grow with load");
        }
        let next = (high + (target - high_t) / slope).clamp(0.5 * FEMTO, 5e-12);
        let next_t = measure(next)?;
        (low, low_t, high, high_t) = (high, high_t, next, next_t);
        if (next_t - target).abs() < 1e-3 * target {
            break;
        }
    }
    if (high_t - target).abs() > 1e-2 * target {
        bail!("{label}: maximum load search ended {:.1} ps from the target", (high_t - target) / PICO);
    }
    Ok(high)
}

/// Least of the arcs' maximum loads, each rounded as an index value.
pub fn least_load(loads: &[f64]) -> Result<f64> {
    if let Some(bad) = loads.iter().find(|load| !(load.is_finite() && **load > 0.0)) {
        bail!("maximum load {bad:e} F is not a positive number");
    }
    loads
        .iter()
        .map(|load| grid::round_index(*load))
        .reduce(f64::min)
        .ok_or_else(|| anyhow!("no arc gave a maximum load"))
}

/// Output level and supply power at every input vector, as a table by input bits and as level and leakage rows.
pub fn truth_table(
    bench: &mut Bench,
    cell: &str,
    inputs: &[String],
    output: &str,
    supplies: &[(String, f64)],
) -> Result<(TruthTable, Vec<Row>)> {
    let mut table = HashMap::new();
    let mut rows = Vec::new();
    for vector in vectors_of(inputs) {
        let levels: Vec<(String, f64)> =
            vector.iter().map(|(pin, high)| (pin.clone(), if *high { bench.supply } else { 0.0 })).collect();
        let when = when_string(&vector);
        let (level, power) = bench.dc(&levels, output, supplies).with_context(|| format!("{cell} DC state {when}"))?;
        rows.push(Row { when: when.clone(), ..static_row("level", output, level) });
        rows.push(Row { when, ..static_row("leakage", "", power) });
        table.insert(vector.iter().map(|(_, high)| *high).collect(), level);
    }
    Ok((table, rows))
}

/// Output level and supply power of every reachable state of a latch, as a table of the open
/// states by input bits and as level and leakage rows whose `when` names the inputs and the
/// output. An open state is a DC point. A closed state is the settled end of a transient that
/// writes it, and its output must hold the stored value, or the state fails naming `seed`.
pub fn latch_states(
    bench: &mut Bench,
    cell: &str,
    inputs: &[String],
    latch: &LatchPins,
    output: &str,
    supplies: &[(String, f64)],
    seed: Option<u64>,
) -> Result<(TruthTable, Vec<Row>)> {
    let sample = seed.map_or_else(|| "nominal sample".to_string(), |seed| format!("seed {seed}"));
    let mut table = HashMap::new();
    let mut rows = Vec::new();
    for vector in vectors_of(inputs) {
        let high = |pin: &str| vector.iter().any(|(name, bit)| name == pin && *bit);
        let (open, data) = (high(&latch.enable), high(&latch.data));
        let stored_values = if open { vec![data] } else { vec![false, true] };
        for stored in stored_values {
            let mut state = vector.clone();
            state.push((output.to_string(), stored));
            let when = when_string(&state);
            let (level, power) = if open {
                let levels: Vec<(String, f64)> =
                    vector.iter().map(|(pin, high)| (pin.clone(), if *high { bench.supply } else { 0.0 })).collect();
                bench.dc(&levels, output, supplies)
            } else {
                bench.closed_state(latch, data, stored, output, supplies, STATE_HOLD)
            }
            .with_context(|| format!("{cell} state {when}, {sample}"))?;
            check_state(cell, &when, &sample, output, level, stored, bench.supply)?;
            rows.push(Row { when: when.clone(), ..static_row("level", output, level) });
            rows.push(Row { when, ..static_row("leakage", "", power) });
            if open {
                table.insert(vector.iter().map(|(_, high)| *high).collect(), level);
            }
        }
    }
    Ok((table, rows))
}

/// Fails unless the output of a state lies at the rail of its intended value.
pub fn check_state(cell: &str, when: &str, sample: &str, output: &str, level: f64, intended: bool, supply: f64) -> Result<()> {
    if rail(level, supply) != Some(intended) {
        let name = if intended { "high" } else { "low" };
        bail!("{cell} state {when}, {sample}: output {output} settles at {level:.4} V, not at its {name} rail");
    }
    Ok(())
}

/// The arc of one kit timing of a latch. The data input's arc is found on the open states alone,
/// with the enable held high, and the enable's arc opens the latch on a stored state.
pub fn latch_arc(cell: &str, inputs: &[String], table: &TruthTable, supply: f64, latch: &LatchPins, timing: &Timing, pin: &str) -> Result<Arc> {
    let enable = inputs
        .iter()
        .position(|input| *input == latch.enable)
        .ok_or_else(|| anyhow!("{cell}: latch enable {} is not an input", latch.enable))?;
    if timing.related_pin == latch.data {
        let open_inputs: Vec<String> = inputs.iter().filter(|input| **input != latch.enable).cloned().collect();
        let open_table: TruthTable = table
            .iter()
            .filter(|(bits, _)| bits[enable])
            .map(|(bits, level)| {
                let rest = bits.iter().enumerate().filter(|(index, _)| *index != enable).map(|(_, bit)| *bit).collect();
                (rest, *level)
            })
            .collect();
        let mut arc = find_arc(cell, &open_inputs, &open_table, supply, &timing.related_pin, pin)?;
        arc.side.push((latch.enable.clone(), supply));
        arc.side.sort_by_key(|(name, _)| inputs.iter().position(|input| input == name));
        Ok(arc)
    } else if timing.related_pin == latch.enable {
        if timing.timing_type != "rising_edge" {
            bail!("{cell}: the enable arc {} to {pin} has timing_type {}, and only rising_edge is driven", latch.enable, timing.timing_type);
        }
        Ok(Arc {
            related_pin: latch.enable.clone(),
            pin: pin.to_string(),
            side: Vec::new(),
            output_on_rise: Direction::Rise,
            drive: Drive::Enable { data: latch.data.clone() },
        })
    } else {
        bail!("{cell}: arc {} to {pin} starts at neither the latch's data input nor its enable", timing.related_pin)
    }
}

/// Setup, hold and minimum pulse width rows of a latch, nominal sample only, at the grid's least load.
fn constraint_rows(bench: &mut Bench, config: &Config, cell: &str, latch: &LatchPins) -> Result<Vec<Row>> {
    super::constraints::constraint_rows(bench, cell, latch, &config.constraints, config.grid.load_first_ff * FEMTO)
}

/// A nominal row with no edge, grid point or state.
fn static_row(quantity: &str, pin: &str, value: f64) -> Row {
    Row {
        sample: 0,
        seed: None,
        quantity: quantity.to_string(),
        pin: pin.to_string(),
        related_pin: String::new(),
        edge: String::new(),
        related_edge: String::new(),
        when: String::new(),
        slew: None,
        load: None,
        value,
        constrained_slew: None,
    }
}

pub struct Nominal {
    pub setup: Setup,
    pub rows: Vec<Row>,
    pub summary: Summary,
    /// the Monte Carlo at the grid points, empty for a nominal-only run
    pub draws: Draws,
}

/// Every arc scheduled at one point, with its nominal sample on the schedule.
#[allow(clippy::too_many_arguments)]
fn scheduled_points(
    bench: &mut Bench,
    cell: &str,
    arcs: &[Arc],
    spreads: &[[Spread; 2]],
    stimuli: &mut HashMap<(u64, u64), Vec<(Stimulus, [Edge; 2])>>,
    slew: f64,
    load: f64,
) -> Result<Vec<Point>> {
    if !stimuli.contains_key(&(slew.to_bits(), load.to_bits())) {
        let mut per_arc = Vec::new();
        for arc in arcs {
            let found = bench
                .nominal_point(arc, slew, load)
                .with_context(|| format!("{cell} {} nominal at slew {slew:e} s, load {load:e} F", arc.name()))?;
            per_arc.push(found);
        }
        stimuli.insert((slew.to_bits(), load.to_bits()), per_arc);
    }
    let mut points = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let (stimulus, fine) = stimuli[&(slew.to_bits(), load.to_bits())][index];
        let schedule = schedule(&stimulus, slew, &fine, arc.directions(), &spreads[index], &bench.thresholds, &bench.stepping)?;
        let mut point = Point { arc: index, slew, load, stimulus, schedule, nominal: fine };
        point.nominal = bench
            .sample_edges(arc, &point)
            .with_context(|| format!("{cell} {} nominal on its schedule at slew {slew:e} s, load {load:e} F", arc.name()))?;
        points.push(point);
    }
    Ok(points)
}

/// Rows of the given samples in the order of the points, failing when one is missing.
fn ordered_rows(rows: Vec<Row>, points: &[Point], arcs: &[Arc], samples: u32) -> Result<Vec<Row>> {
    let mut by_point: HashMap<(u32, String, String, u64, u64), Vec<Row>> = HashMap::new();
    for row in rows {
        let (Some(slew), Some(load)) = (row.slew, row.load) else {
            bail!("a sample row of {} from {} has no slew or load", row.pin, row.related_pin);
        };
        by_point.entry((row.sample, row.related_pin.clone(), row.pin.clone(), slew.to_bits(), load.to_bits())).or_default().push(row);
    }
    let mut ordered = Vec::new();
    for sample in 1..=samples {
        for point in points {
            let arc = &arcs[point.arc];
            let found = by_point
                .remove(&(sample, arc.related_pin.clone(), arc.pin.clone(), point.slew.to_bits(), point.load.to_bits()))
                .ok_or_else(|| anyhow!("sample {sample} of {} has no rows at slew {:e} s, load {:e} F", arc.name(), point.slew, point.load))?;
            if found.len() != 4 {
                bail!("sample {sample} of {} holds {} rows at slew {:e} s, load {:e} F, not 4", arc.name(), found.len(), point.slew, point.load);
            }
            ordered.extend(found);
        }
    }
    if let Some((sample, related_pin, pin, slew, load)) = by_point.keys().next() {
        bail!("sample {sample} of {related_pin} to {pin} has rows at slew {:e} s, load {:e} F, off the grid", f64::from_bits(*slew), f64::from_bits(*load));
    }
    Ok(ordered)
}

/// Nominal phase: truth table, leakage, arcs, maximum load, grid, capacitance.
pub fn nominal(config: &Config, facts: &CellFacts, corner: &str, deck_path: &Path, mut runner: Option<&mut DrawRunner>) -> Result<Nominal> {
    let cell = facts.structure.name.clone();
    let session = Session::open()?;
    let parse = Instant::now();
    session.source(deck_path)?;
    let parse_seconds = parse.elapsed().as_secs_f64();
    for line in deck::sample_commands(&facts.switch, None) {
        session.command(&line)?;
    }

    let supply = facts.header.nom_voltage;
    let inputs = facts.inputs();
    let output = facts.outputs()[0].clone();
    let supplies = facts.supplies()?;
    let mut bench = Bench::new(&session, supply, Thresholds::from_header(&facts.header), &config.bench);
    let mut rows = Vec::new();

    // take the DC truth table and leakage, and a latch's closed states from transients
    let latch = LatchPins::read(&facts.structure, &inputs, &output)?;
    let (table, state_rows) = match &latch {
        None => truth_table(&mut bench, &cell, &inputs, &output, &supplies)?,
        Some(latch) => latch_states(&mut bench, &cell, &inputs, latch, &output, &supplies, None)?,
    };
    rows.extend(state_rows);

    // find the side state that lets each kit arc through
    let mut arcs = Vec::new();
    for pin in facts.structure.pins.iter().filter(|pin| pin.direction == "output") {
        for timing in &pin.timings {
            if let Some(when) = &timing.when {
                bail!("{cell}: arc {} to {} has when \"{when}\", which the bench does not drive yet", timing.related_pin, pin.name);
            }
            arcs.push(match &latch {
                None => find_arc(&cell, &inputs, &table, supply, &timing.related_pin, &pin.name)?,
                Some(latch) => latch_arc(&cell, &inputs, &table, supply, latch, timing, &pin.name)?,
            });
        }
    }
    if arcs.is_empty() {
        bail!("{cell}: the kit lists no timing arc");
    }

    // find the load where the slowest output edge reaches default_max_transition
    let target = facts.header.default_max_transition * facts.header.time_scale()?;
    let slowest_slew = config.grid.slew_last_ns * 1e-9;
    let mut arc_loads = Vec::new();
    for arc in &arcs {
        let label = format!("{cell} {}", arc.name());
        let load = max_load_search(&label, target, |load| {
            let (_, edges) = bench.nominal_point(arc, slowest_slew, load)?;
            Ok(slower_transition(&edges))
        })?;
        arc_loads.push(load);
    }
    let max_load = least_load(&arc_loads)?;
    rows.push(static_row("max_load", &output, max_load));

    // grow the grid where interpolation misses
    let slews = grid::geometric(config.grid.slew_first_ns * 1e-9, slowest_slew, config.grid.start_points)?;
    let loads = grid::geometric(config.grid.load_first_ff * FEMTO, max_load, config.grid.start_points)?;
    let rule = Rule { percent: config.grid.refine_percent, floor: config.grid.refine_ps * PICO, max_points: config.grid.max_points };
    let mut stimuli: HashMap<(u64, u64), Vec<(Stimulus, [Edge; 2])>> = HashMap::new();
    let refinement = grid::refine(slews, loads, &rule, |slew, load| {
        let mut figures = Vec::new();
        let mut per_arc = Vec::new();
        for arc in &arcs {
            let (stimulus, edges) = bench
                .nominal_point(arc, slew, load)
                .with_context(|| format!("{cell} {} nominal at slew {slew:e} s, load {load:e} F", arc.name()))?;
            figures.extend([edges[0].delay, edges[0].transition, edges[1].delay, edges[1].transition]);
            per_arc.push((stimulus, edges));
        }
        stimuli.insert((slew.to_bits(), load.to_bits()), per_arc);
        Ok(figures)
    })?;
    let grid_misses: Vec<(String, GridMiss)> = refinement
        .misses
        .iter()
        .map(|miss| (arcs[miss.figure / 4].name(), miss.clone()))
        .collect();

    // measure the spread of the output edges over the pilot samples
    let corners = [
        (*refinement.slews.last().expect("slew axis"), refinement.loads[0]),
        (refinement.slews[0], *refinement.loads.last().expect("load axis")),
        (refinement.slews[0], refinement.loads[0]),
    ];
    let pilot_seeds: Vec<u64> = (1..=config.bench.pilot_samples).map(|sample| config.pilot_seed(sample)).collect();
    let at_corners: Vec<Vec<(Stimulus, [Edge; 2])>> =
        corners.iter().map(|(slew, load)| stimuli[&(slew.to_bits(), load.to_bits())].clone()).collect();
    let spreads = pilot_spreads(&mut bench, &cell, &facts.switch, &arcs, &corners, &at_corners, &pilot_seeds)?;

    // schedule every point and take the nominal sample on the schedules
    let before = bench.counters;
    let (mut slews, mut loads) = (refinement.slews.clone(), refinement.loads.clone());
    let mut scheduled: HashMap<(u64, u64), Vec<Point>> = HashMap::new();
    let seeds: Vec<(u32, u64)> = (1..=config.monte_carlo.samples).map(|sample| (sample, config.seed(sample))).collect();
    let mut draws = Draws::default();
    let mut sigma_rounds = Vec::new();
    let mut sigma_misses = Vec::new();
    let thresholds = bench.thresholds;
    let setup_of = |points: Vec<Point>, seeds: Vec<(u32, u64)>, slews: &[f64], loads: &[f64]| Setup {
        corner: corner.to_string(),
        cell: cell.clone(),
        deck: deck_path.to_path_buf(),
        switch: facts.switch.clone(),
        supply,
        thresholds,
        inputs: inputs.clone(),
        arcs: arcs.clone(),
        slews: slews.to_vec(),
        loads: loads.to_vec(),
        points,
        seeds,
    };
    if let Some(runner) = runner.as_mut() {
        let rule = SigmaRule {
            percent: config.grid.refine_sigma_percent,
            floor: config.grid.refine_sigma_ps * PICO,
            max_points: config.grid.max_points,
        };
        let probe_count = config.grid.sigma_probe_samples;
        let probe_seeds: Vec<(u32, u64)> = seeds.iter().copied().take(probe_count as usize).collect();
        let mut probe_rows: Vec<Row> = Vec::new();
        let (mut drawn_at, mut probed_at) = (HashSet::new(), HashSet::new());
        for round in 0.. {
            // draw the Monte Carlo at the new grid points
            let mut points = Vec::new();
            let mut fresh = Vec::new();
            for &slew in &slews {
                for &load in &loads {
                    if drawn_at.insert(sigma_grid::key(slew, load)) {
                        fresh.push((slew, load));
                    }
                }
            }
            for &(slew, load) in &fresh {
                let found = scheduled_points(&mut bench, &cell, &arcs, &spreads, &mut stimuli, slew, load)?;
                scheduled.insert(sigma_grid::key(slew, load), found);
            }
            for index in 0..arcs.len() {
                points.extend(fresh.iter().map(|&(slew, load)| scheduled[&sigma_grid::key(slew, load)][index].clone()));
            }
            let started = Instant::now();
            let outcome = runner(&setup_of(points, seeds.clone(), &slews, &loads), &format!("round-{round}"))?;
            draws.seconds += started.elapsed().as_secs_f64();
            add_counters(&mut draws.counters, outcome.counters, round == 0);
            draws.peak_kib = draws.peak_kib.max(outcome.peak_kib);
            draws.reused.push((format!("round-{round}"), outcome.reused));
            draws.rows.extend(outcome.rows);

            // probe the new cell centres on the first samples
            let mut centres = Vec::new();
            for (slew, load) in sigma_grid::centres(&slews, &loads) {
                if probed_at.insert(sigma_grid::key(slew, load)) {
                    centres.extend(scheduled_points(&mut bench, &cell, &arcs, &spreads, &mut stimuli, slew, load)?);
                }
            }
            centres.sort_by_key(|point| point.arc);
            let probed_centres = centres.len() / arcs.len();
            let started = Instant::now();
            let outcome = runner(&setup_of(centres, probe_seeds.clone(), &slews, &loads), &format!("probe-{round}"))?;
            draws.probe_seconds += started.elapsed().as_secs_f64();
            add_counters(&mut draws.probe_counters, outcome.counters, round == 0);
            draws.peak_kib = draws.peak_kib.max(outcome.peak_kib);
            draws.reused.push((format!("probe-{round}"), outcome.reused));
            probe_rows.extend(outcome.rows);

            // compare each centre with its corners, and split the intervals that miss
            let at_grid = sigma_grid::point_figures(&draws.rows, probe_count)?;
            let at_centres = sigma_grid::point_figures(&probe_rows, probe_count)?;
            let found = sigma_grid::errors(&slews, &loads, &at_grid, &at_centres, &rule)
                .with_context(|| format!("{cell} {corner} sigma refinement round {round}"))?;
            let worst = found
                .misses
                .iter()
                .max_by(|one, other| {
                    let size = |miss: &SigmaMiss| grid::error_in_bounds(miss.value, miss.estimate, rule.percent, rule.floor);
                    size(one).total_cmp(&size(other))
                })
                .cloned();
            eprintln!(
                "{cell} {corner}: sigma round {round} on a {} x {} grid, {} new points, {probed_centres} centres, {} figures past the bound",
                slews.len(),
                loads.len(),
                fresh.len(),
                found.misses.len()
            );
            sigma_rounds.push(SigmaRound {
                slews: slews.len(),
                loads: loads.len(),
                drawn_points: fresh.len(),
                probed_centres,
                misses: found.misses.len(),
                worst,
            });
            if found.misses.is_empty() || !sigma_grid::grow(&mut slews, &mut loads, &found, &rule) {
                sigma_misses = found.misses;
                break;
            }
        }
    } else {
        for &slew in &slews {
            for &load in &loads {
                let found = scheduled_points(&mut bench, &cell, &arcs, &spreads, &mut stimuli, slew, load)?;
                scheduled.insert(sigma_grid::key(slew, load), found);
            }
        }
    }
    let mut points = Vec::new();
    for index in 0..arcs.len() {
        for &slew in &slews {
            for &load in &loads {
                points.push(scheduled[&sigma_grid::key(slew, load)][index].clone());
            }
        }
    }
    if runner.is_some() {
        draws.rows = ordered_rows(std::mem::take(&mut draws.rows), &points, &arcs, config.monte_carlo.samples)?;
    }
    let scheduled = bench.counters.since(&before);
    rows.extend(point_rows(&arcs, &points, 0, None, |point| Ok(point.nominal))?);

    // take pin capacitance on the first arc of each input
    for input in &inputs {
        let arc = arcs
            .iter()
            .find(|arc| arc.related_pin == *input)
            .ok_or_else(|| anyhow!("{cell}: input {input} has no arc to drive its capacitance run"))?;
        let (rise, fall) = bench.capacitance(arc, config.bench.capacitance_slew_ns * 1e-9, config.bench.capacitance_load_ff * FEMTO)?;
        rows.push(Row { edge: "rise".to_string(), ..static_row("capacitance", input, rise) });
        rows.push(Row { edge: "fall".to_string(), ..static_row("capacitance", input, fall) });
    }

    // append the latch's constraint rows
    if let Some(latch) = &latch {
        rows.extend(constraint_rows(&mut bench, config, &cell, latch)?);
    }

    let summary = Summary {
        parse_seconds,
        transients: bench.counters.transients,
        transient_seconds: bench.counters.seconds,
        time_points: bench.counters.time_points,
        max_load,
        grid_misses,
        pilot_seeds,
        spreads: arcs.iter().map(Arc::name).zip(spreads).collect(),
        scheduled,
        sigma_rounds,
        sigma_misses,
    };
    let setup = Setup {
        corner: corner.to_string(),
        cell,
        deck: deck_path.to_path_buf(),
        switch: facts.switch.clone(),
        supply,
        thresholds: bench.thresholds,
        inputs,
        arcs,
        slews,
        loads,
        points,
        seeds,
    };
    Ok(Nominal { setup, rows, summary, draws })
}

/// Spread of each arc's output edges over the pilot samples, from the shift of the coarse-step
/// threshold crossings at three grid corners: slowest slew with least load, fastest slew with
/// largest load, and fastest slew with least load. `at_corners` holds each corner's nominal
/// stimulus and edges by arc.
fn pilot_spreads(
    bench: &mut Bench,
    cell: &str,
    switch: &str,
    arcs: &[Arc],
    corners: &[(f64, f64); 3],
    at_corners: &[Vec<(Stimulus, [Edge; 2])>],
    seeds: &[u64],
) -> Result<Vec<[Spread; 2]>> {
    let crossings_at = |bench: &mut Bench, seed: Option<u64>| -> Result<Vec<Vec<[f64; 2]>>> {
        for line in deck::sample_commands(switch, seed) {
            bench.session.command(&line)?;
        }
        arcs.iter()
            .enumerate()
            .map(|(index, arc)| {
                corners
                    .iter()
                    .zip(at_corners)
                    .map(|(&(slew, load), runs)| {
                        bench.coarse_crossings(arc, load, &runs[index].0).with_context(|| {
                            format!("{cell} {} pilot at slew {slew:e} s, load {load:e} F, seed {seed:?}", arc.name())
                        })
                    })
                    .collect()
            })
            .collect()
    };

    // shift of every crossing from the nominal one, by arc, corner, pilot and edge
    let nominal = crossings_at(bench, None)?;
    let mut shifts = vec![vec![Vec::new(); corners.len()]; arcs.len()];
    for &seed in seeds {
        let drawn = crossings_at(bench, Some(seed))?;
        for (index, by_corner) in drawn.iter().enumerate() {
            for (corner, crossings) in by_corner.iter().enumerate() {
                let at = nominal[index][corner];
                shifts[index][corner].push([crossings[0] - at[0], crossings[1] - at[1]]);
            }
        }
    }
    for line in deck::sample_commands(switch, None) {
        bench.session.command(&line)?;
    }

    arcs.iter()
        .enumerate()
        .map(|(index, arc)| {
            let (slow, _) = at_corners[0][index];
            let (_, fast_large) = at_corners[1][index];
            let spread = |edge: usize| {
                let column = |corner: usize| shifts[index][corner].iter().map(|shift: &[f64; 2]| shift[edge]).collect::<Vec<f64>>();
                let ramp = if edge == 0 { slow.rise_ramp } else { slow.fall_ramp };
                Spread::from_pilots(&column(0), &column(1), &column(2), ramp, fast_large[edge].delay)
                    .with_context(|| format!("{cell} {} pilot spread", arc.name()))
            };
            Ok([spread(0)?, spread(1)?])
        })
        .collect()
}

/// Delay and transition rows of every point of one sample.
pub fn point_rows<F>(arcs: &[Arc], points: &[Point], sample: u32, seed: Option<u64>, mut edges: F) -> Result<Vec<Row>>
where
    F: FnMut(&Point) -> Result<[Edge; 2]>,
{
    let mut rows = Vec::new();
    for point in points {
        let arc = &arcs[point.arc];
        let measured = edges(point)?;
        let directions = arc.directions();
        for (index, edge) in measured.into_iter().enumerate() {
            let (input_edge, output_edge) = (directions.input[index], directions.output[index]);
            for (quantity, value) in [("delay", edge.delay), ("transition", edge.transition)] {
                rows.push(Row {
                    sample,
                    seed,
                    quantity: quantity.to_string(),
                    pin: arc.pin.clone(),
                    related_pin: arc.related_pin.clone(),
                    edge: output_edge.name().to_string(),
                    related_edge: input_edge.name().to_string(),
                    when: String::new(),
                    slew: Some(point.slew),
                    load: Some(point.load),
                    value,
                    constrained_slew: None,
                });
            }
        }
    }
    Ok(rows)
}

/// Runs the given samples in one session, failing before the first when one has no seed; the nominal
/// sample comes first and must repeat the setup's.
/// Each sample's rows and counters are handed to `finished` as soon as the sample is complete.
pub fn run_samples(
    setup: &Setup,
    samples: &[u32],
    config: &Config,
    mut finished: impl FnMut(u32, &[Row], &Counters) -> Result<()>,
) -> Result<()> {
    let seeds: HashMap<u32, u64> = setup.seeds.iter().copied().collect();
    let share = samples
        .iter()
        .map(|sample| seeds.get(sample).map(|seed| (*sample, *seed)).ok_or_else(|| anyhow!("sample {sample} has no seed in the setup")))
        .collect::<Result<Vec<(u32, u64)>>>()?;
    if share.is_empty() {
        bail!("no samples to run");
    }

    let session = Session::open()?;
    session.source(&setup.deck)?;
    let mut bench = Bench::new(&session, setup.supply, setup.thresholds, &config.bench);

    // repeat the nominal sample
    for line in deck::sample_commands(&setup.switch, None) {
        session.command(&line)?;
    }
    for point in &setup.points {
        let arc = &setup.arcs[point.arc];
        let edges = bench.sample_edges(arc, point)?;
        for (again, before) in edges.iter().zip(point.nominal.iter()) {
            let tolerance = 1e-6 * before.delay.abs().max(before.transition) + 1e-16;
            if (again.delay - before.delay).abs() > tolerance || (again.transition - before.transition).abs() > tolerance {
                bail!(
                    "{} {}: the nominal sample of this session differs from the nominal phase at slew {:e} s, load {:e} F",
                    setup.cell,
                    arc.name(),
                    point.slew,
                    point.load
                );
            }
        }
    }

    for (sample, seed) in share {
        let before = bench.counters;
        for line in deck::sample_commands(&setup.switch, Some(seed)) {
            session.command(&line)?;
        }
        let rows = point_rows(&setup.arcs, &setup.points, sample, Some(seed), |point| {
            let arc = &setup.arcs[point.arc];
            bench.sample_edges(arc, point).with_context(|| {
                format!(
                    "{} {} at {}, slew {:e} s, load {:e} F, sample {sample}, seed {seed}",
                    setup.cell,
                    arc.name(),
                    setup.corner,
                    point.slew,
                    point.load
                )
            })
        })?;
        finished(sample, &rows, &bench.counters.since(&before))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SUPPLY: f64 = 1.8;
    const TARGET: f64 = 1.5e-9;

    fn names(pins: &[&str]) -> Vec<String> {
        pins.iter().map(|pin| pin.to_string()).collect()
    }

    /// DC table of a logic function, with `high` as the level of a true output.
    fn truth_table(inputs: &[String], high: f64, logic: impl Fn(&HashMap<String, bool>) -> bool) -> TruthTable {
        vectors_of(inputs)
            .into_iter()
            .map(|vector| {
                let levels: HashMap<String, bool> = vector.iter().cloned().collect();
                let bits = vector.iter().map(|(_, bit)| *bit).collect();
                (bits, if logic(&levels) { high } else { 0.0 })
            })
            .collect()
    }

    fn and_not(levels: &HashMap<String, bool>) -> bool {
        levels["A"] && !levels["SLEEP"]
    }

    fn edge(transition: f64) -> Edge {
        Edge { delay: 1e-10, transition }
    }

    /// Runs the search and counts the transients it asked for.
    fn search(transition: impl Fn(f64) -> f64) -> (Result<f64>, usize) {
        let mut calls = 0;
        let result = max_load_search("nokit A to X", TARGET, |load| {
            calls += 1;
            Ok(transition(load))
        });
        (result, calls)
    }

    #[test]
    fn rail_just_past_each_limit() {
        let epsilon = 1e-9;
        println!("rail levels around {} V and {} V", 0.9 * SUPPLY, 0.1 * SUPPLY);
        assert_eq!(rail(0.9 * SUPPLY + epsilon, SUPPLY), Some(true));
        assert_eq!(rail(0.9 * SUPPLY - epsilon, SUPPLY), None);
        assert_eq!(rail(0.1 * SUPPLY - epsilon, SUPPLY), Some(false));
        assert_eq!(rail(0.1 * SUPPLY + epsilon, SUPPLY), None);
        assert_eq!(rail(0.5 * SUPPLY, SUPPLY), None);
        assert_eq!(rail(f64::NAN, SUPPLY), None);
    }

    #[test]
    fn start_level_just_past_a_tenth_of_the_supply() {
        let epsilon = 1e-9;
        assert!(check_start("X", 0.1 * SUPPLY - epsilon, Direction::Rise, 1e-9, SUPPLY).is_ok());
        let error = check_start("X", 0.1 * SUPPLY + epsilon, Direction::Rise, 1e-9, SUPPLY).unwrap_err();
        println!("{error}");
        assert!(error.to_string().contains("output X"));
        assert!(check_start("X", 0.9 * SUPPLY + epsilon, Direction::Fall, 1e-9, SUPPLY).is_ok());
        assert!(check_start("X", 0.9 * SUPPLY - epsilon, Direction::Fall, 1e-9, SUPPLY).is_err());
        assert!(check_start("X", f64::NAN, Direction::Fall, 1e-9, SUPPLY).is_err());
    }

    #[test]
    fn side_state_in_both_input_orders() {
        for inputs in [names(&["A", "SLEEP"]), names(&["SLEEP", "A"])] {
            println!("inputs {inputs:?}");
            let table = truth_table(&inputs, SUPPLY, and_not);
            let data = find_arc("nokit", &inputs, &table, SUPPLY, "A", "X").unwrap();
            assert_eq!(data.side, vec![("SLEEP".to_string(), 0.0)]);
            assert_eq!(data.output_on_rise, Direction::Rise);
            let enable = find_arc("nokit", &inputs, &table, SUPPLY, "SLEEP", "X").unwrap();
            assert_eq!(enable.side, vec![("A".to_string(), SUPPLY)]);
            assert_eq!(enable.output_on_rise, Direction::Fall);
        }
    }

    #[test]
    fn side_states_of_isobufsrc_and_inputiso1p() {
        let inputs = names(&["A", "SLEEP"]);

        // isobufsrc_1: X = A & !SLEEP, so A passes with SLEEP low and SLEEP inverts with A high
        let table = truth_table(&inputs, SUPPLY, and_not);
        let data = find_arc("nokit", &inputs, &table, SUPPLY, "A", "X").unwrap();
        assert_eq!((data.side.clone(), data.output_on_rise), (vec![("SLEEP".to_string(), 0.0)], Direction::Rise));
        let enable = find_arc("nokit", &inputs, &table, SUPPLY, "SLEEP", "X").unwrap();
        assert_eq!((enable.side.clone(), enable.output_on_rise), (vec![("A".to_string(), SUPPLY)], Direction::Fall));

        // inputiso1p_1: X = A | SLEEP, so each input passes with the other low
        let table = truth_table(&inputs, SUPPLY, |levels| levels["A"] || levels["SLEEP"]);
        let data = find_arc("nokit", &inputs, &table, SUPPLY, "A", "X").unwrap();
        assert_eq!((data.side.clone(), data.output_on_rise), (vec![("SLEEP".to_string(), 0.0)], Direction::Rise));
        let enable = find_arc("nokit", &inputs, &table, SUPPLY, "SLEEP", "X").unwrap();
        assert_eq!((enable.side.clone(), enable.output_on_rise), (vec![("A".to_string(), 0.0)], Direction::Rise));
    }

    #[test]
    fn inverter_side_state_is_empty_and_negative() {
        let inputs = names(&["A"]);
        let table = truth_table(&inputs, SUPPLY, |levels| !levels["A"]);
        let arc = find_arc("nokit", &inputs, &table, SUPPLY, "A", "Y").unwrap();
        assert!(arc.side.is_empty());
        assert_eq!(arc.output_on_rise, Direction::Fall);
    }

    #[test]
    fn side_state_needs_both_levels_on_a_rail() {
        let inputs = names(&["A", "SLEEP"]);
        let inside = truth_table(&inputs, 0.9 * SUPPLY + 1e-9, and_not);
        assert!(find_arc("nokit", &inputs, &inside, SUPPLY, "A", "X").is_ok());
        let outside = truth_table(&inputs, 0.9 * SUPPLY - 1e-9, and_not);
        let error = find_arc("nokit", &inputs, &outside, SUPPLY, "A", "X").unwrap_err();
        println!("{error}");
        assert!(error.to_string().contains("no side state lets A through to X"));
    }

    #[test]
    fn two_passing_side_states_are_refused() {
        let inputs = names(&["A", "B"]);
        let table = truth_table(&inputs, SUPPLY, |levels| levels["A"] != levels["B"]);
        let error = find_arc("nokit", &inputs, &table, SUPPLY, "A", "X").unwrap_err();
        println!("{error}");
        assert!(error.to_string().contains("2 side states let A through to X"));
    }

    #[test]
    fn side_state_with_a_missing_or_unknown_input_fails() {
        let inputs = names(&["A", "SLEEP"]);
        let mut table = truth_table(&inputs, SUPPLY, and_not);
        assert!(find_arc("nokit", &inputs, &table, SUPPLY, "B", "X").unwrap_err().to_string().contains("related_pin B"));
        table.remove(&vec![true, false]);
        let error = find_arc("nokit", &inputs, &table, SUPPLY, "A", "X").unwrap_err();
        println!("{error}");
        assert!(error.to_string().contains("A&!SLEEP"));
    }

    fn latch_structure(enable: &str, data: &str, function: &str) -> CellStructure {
        use crate::kit::liberty::{Latch, Pin};
        let pin = |name: &str, direction: &str, function: Option<&str>| Pin {
            name: name.to_string(),
            direction: direction.to_string(),
            function: function.map(str::to_string),
            attributes: Vec::new(),
            timings: Vec::new(),
        };
        CellStructure {
            name: "nokit_latch".to_string(),
            attributes: Vec::new(),
            pg_pins: Vec::new(),
            pins: vec![pin("D", "input", None), pin("Q", "output", Some(function)), pin("SLEEP_B", "input", None)],
            leakage_when: Vec::new(),
            latch: Some(Latch {
                variables: ("IQ".to_string(), "IQ_N".to_string()),
                attributes: vec![("data_in".to_string(), data.to_string()), ("enable".to_string(), enable.to_string())],
            }),
        }
    }

    fn latch_pins() -> LatchPins {
        LatchPins { enable: "SLEEP_B".to_string(), data: "D".to_string(), output: "Q".to_string() }
    }

    fn timing(related_pin: &str, timing_type: &str) -> Timing {
        Timing { related_pin: related_pin.to_string(), timing_sense: None, timing_type: timing_type.to_string(), when: None, attributes: Vec::new() }
    }

    fn enable_arc() -> Arc {
        Arc {
            related_pin: "SLEEP_B".to_string(),
            pin: "Q".to_string(),
            side: Vec::new(),
            output_on_rise: Direction::Rise,
            drive: Drive::Enable { data: "D".to_string() },
        }
    }

    #[test]
    fn latch_pins_of_the_kit_form() {
        let inputs = names(&["D", "SLEEP_B"]);
        let pins = LatchPins::read(&latch_structure("SLEEP_B", "D", "IQ"), &inputs, "Q").unwrap();
        assert_eq!(pins, Some(latch_pins()));
        let plain = CellStructure { latch: None, ..latch_structure("SLEEP_B", "D", "IQ") };
        assert_eq!(LatchPins::read(&plain, &inputs, "Q").unwrap(), None);
    }

    #[test]
    fn latch_pins_refuse_what_the_bench_does_not_drive() {
        let inputs = names(&["D", "SLEEP_B"]);
        let error = |structure: CellStructure, inputs: &[String]| {
            let message = LatchPins::read(&structure, inputs, "Q").unwrap_err().to_string();
            println!("{message}");
            message
        };
        assert!(error(latch_structure("!SLEEP_B", "D", "IQ"), &inputs).contains("latch enable \"!SLEEP_B\" is not an input pin"));
        assert!(error(latch_structure("SLEEP_B", "E", "IQ"), &inputs).contains("latch data_in \"E\""));
        assert!(error(latch_structure("SLEEP_B", "SLEEP_B", "IQ"), &inputs).contains("exactly one enable and one data input"));
        assert!(error(latch_structure("SLEEP_B", "D", "IQ_N"), &inputs).contains("function Some(\"IQ_N\")"));
        assert!(error(latch_structure("SLEEP_B", "D", "IQ"), &names(&["D", "SLEEP_B", "RESET"])).contains("exactly one enable"));
        let mut cleared = latch_structure("SLEEP_B", "D", "IQ");
        cleared.latch.as_mut().unwrap().attributes.push(("clear".to_string(), "RESET".to_string()));
        assert!(error(cleared, &inputs).contains("latch attribute clear"));
        let mut missing = latch_structure("SLEEP_B", "D", "IQ");
        missing.latch.as_mut().unwrap().attributes.remove(0);
        assert!(error(missing, &inputs).contains("the latch has no data_in"));
    }

    #[test]
    fn latch_data_arc_sees_the_open_states_only() {
        // closed states at mid-rail, and levels that would let D through with the latch closed
        // too, must not reach the side-state search
        let inputs = names(&["D", "SLEEP_B"]);
        let mut table = TruthTable::new();
        table.insert(vec![false, true], 0.0);
        table.insert(vec![true, true], SUPPLY);
        let data = latch_arc("nokit", &inputs, &table, SUPPLY, &latch_pins(), &timing("D", "combinational"), "Q").unwrap();
        assert_eq!(data.side, vec![("SLEEP_B".to_string(), SUPPLY)]);
        assert_eq!((data.output_on_rise, data.drive.clone()), (Direction::Rise, Drive::Pulse));
        table.insert(vec![false, false], 0.0);
        table.insert(vec![true, false], SUPPLY);
        assert!(find_arc("nokit", &inputs, &table, SUPPLY, "D", "Q").unwrap_err().to_string().contains("2 side states"));
        let again = latch_arc("nokit", &inputs, &table, SUPPLY, &latch_pins(), &timing("D", "combinational"), "Q").unwrap();
        assert_eq!(again.side, data.side);

        // an open state missing from the table fails
        table.remove(&vec![true, true]);
        let error = latch_arc("nokit", &inputs, &table, SUPPLY, &latch_pins(), &timing("D", "combinational"), "Q").unwrap_err();
        println!("{error}");
        assert!(error.to_string().contains("no level for D"));
    }

    #[test]
    fn latch_enable_arc_and_unknown_arcs() {
        let inputs = names(&["D", "SLEEP_B"]);
        let table = TruthTable::new();
        let enable = latch_arc("nokit", &inputs, &table, SUPPLY, &latch_pins(), &timing("SLEEP_B", "rising_edge"), "Q").unwrap();
        assert_eq!(enable.drive, Drive::Enable { data: "D".to_string() });
        assert!(enable.side.is_empty());
        let falling = latch_arc("nokit", &inputs, &table, SUPPLY, &latch_pins(), &timing("SLEEP_B", "falling_edge"), "Q").unwrap_err();
        assert!(falling.to_string().contains("only rising_edge is driven"));
        let other = latch_arc("nokit", &inputs, &table, SUPPLY, &latch_pins(), &timing("RESET", "clear"), "Q").unwrap_err();
        assert!(other.to_string().contains("neither the latch's data input nor its enable"));
    }

    #[test]
    fn directions_of_each_drive() {
        let pulse = Arc { drive: Drive::Pulse, output_on_rise: Direction::Fall, ..enable_arc() };
        assert_eq!(pulse.directions(), Directions { input: [Direction::Rise, Direction::Fall], output: [Direction::Fall, Direction::Rise] });
        assert_eq!(enable_arc().directions(), Directions { input: [Direction::Rise; 2], output: [Direction::Rise, Direction::Fall] });

        // a setup written before the drive existed reads as a pulse
        let old = r#"{"related_pin":"A","pin":"X","side":[["SLEEP",0.0]],"output_on_rise":"Rise"}"#;
        let arc: Arc = serde_json::from_str(old).unwrap();
        assert_eq!(arc.drive, Drive::Pulse);
        let text = serde_json::to_string(&enable_arc()).unwrap();
        let back: Arc = serde_json::from_str(&text).unwrap();
        assert_eq!(back.drive, enable_arc().drive);
    }

    /// Enable stimulus of 100 ps ramps on a 220 ps preamble: the first opening from 240 ps and the
    /// second from 860 ps, with the second closing at 640 ps.
    fn enable_stimulus() -> Stimulus {
        let preamble = Preamble { close_ramp: 10e-12, settle: 100e-12, data_ramp: 10e-12 };
        Stimulus::enable_at_slew(&measure::tests::THRESHOLDS, 60e-12, 1e-12, preamble).unwrap().window(300e-12, 300e-12)
    }

    /// Vectors of an enable transient on a 1 V supply, Q given as corners (ps, V).
    fn enable_vectors(q: &[(f64, f64)]) -> Vectors {
        let sleep = [(0.0, 1.0), (20.0, 1.0), (30.0, 0.0), (240.0, 0.0), (340.0, 1.0), (640.0, 1.0), (650.0, 0.0), (860.0, 0.0), (960.0, 1.0), (1260.0, 1.0)];
        let mut times: Vec<f64> = sleep.iter().chain(q).map(|(time, _)| *time).collect();
        times.sort_by(f64::total_cmp);
        times.dedup();
        let sample = |corners: &[(f64, f64)], time: f64| {
            let x: Vec<f64> = corners.iter().map(|(at, _)| at * PICO).collect();
            let y: Vec<f64> = corners.iter().map(|(_, level)| *level).collect();
            measure::value_at(&x, &y, time).unwrap()
        };
        let time: Vec<f64> = times.iter().map(|time| time * PICO).collect();
        let mut vectors = Vectors::default();
        vectors.columns.insert("sleep_b".to_string(), time.iter().map(|at| sample(&sleep, *at)).collect());
        vectors.columns.insert("q".to_string(), time.iter().map(|at| sample(q, *at)).collect());
        vectors.columns.insert("time".to_string(), time);
        vectors
    }

    #[test]
    fn enable_crossings_by_hand() {
        let stimulus = enable_stimulus();
        assert!((stimulus.rise_start() - 240e-12).abs() < 1e-21 && (stimulus.fall_start() - 860e-12).abs() < 1e-21, "{stimulus:?}");

        // Q rises over 390 to 490 ps and falls over 1000 to 1100 ps
        let q = [(0.0, 0.0), (390.0, 0.0), (490.0, 1.0), (1000.0, 1.0), (1100.0, 0.0), (1260.0, 0.0)];
        let edges = edge_crossings(&enable_arc(), &stimulus, &enable_vectors(&q), 1.0, &measure::tests::THRESHOLDS).unwrap();
        let [first, second] = edges.map(|crossings| crossings.edge());
        println!("first {first:?}, second {second:?}");
        assert!((first.delay - 150e-12).abs() < 1e-18 && (first.transition - 60e-12).abs() < 1e-18);
        assert!((second.delay - 140e-12).abs() < 1e-18 && (second.transition - 60e-12).abs() < 1e-18);
    }

    #[test]
    fn enable_crossings_fail_on_a_missing_edge_or_a_wrong_start() {
        let stimulus = enable_stimulus();
        let measure = |q: &[(f64, f64)]| {
            let error = edge_crossings(&enable_arc(), &stimulus, &enable_vectors(q), 1.0, &measure::tests::THRESHOLDS).unwrap_err();
            println!("{error}");
            error.to_string()
        };

        // Q stays high after the second opening: its edge is missing
        let kept = [(0.0, 0.0), (390.0, 0.0), (490.0, 1.0), (1260.0, 1.0)];
        assert!(measure(&kept).contains("no fall crossing"));

        // Q rises, then drops back before the second opening and never falls after it
        let dropped = [(0.0, 0.0), (390.0, 0.0), (490.0, 1.0), (700.0, 1.0), (800.0, 0.0), (1260.0, 0.0)];
        assert!(measure(&dropped).contains("before its fall edge"));

        // a stored high where the preamble should have left a low
        let stored_high = [(0.0, 1.0), (1000.0, 1.0), (1100.0, 0.0), (1260.0, 0.0)];
        assert!(measure(&stored_high).contains("output Q sits at 1.000 V before its rise edge"));

        // Q never rises after the first opening, so the second opening starts low
        let never = [(0.0, 0.0), (860.0, 0.0), (861.0, 1.0), (1260.0, 1.0)];
        assert!(measure(&never).contains("before its fall edge"));
        let late = [(0.0, 0.0), (1260.0, 0.0)];
        assert!(measure(&late).contains("before its fall edge"));
    }

    #[test]
    fn enable_rows_name_a_rising_enable_twice() {
        let stimulus = enable_stimulus();
        let schedule = schedule_with_margins(
            &stimulus,
            60e-12,
            &[edge(6e-11); 2],
            enable_arc().directions(),
            [0.0; 2],
            &measure::tests::THRESHOLDS,
            &Stepping { divisor: 20.0, edge_divisor: 40.0, min: 0.5e-12, max: 20e-12, sigmas: 6.0, transitions: 1.0 },
        )
        .unwrap();
        let point = Point { arc: 0, slew: 60e-12, load: 1e-15, stimulus, schedule, nominal: [edge(6e-11), edge(7e-11)] };
        let rows = point_rows(&[enable_arc()], &[point], 0, None, |point| Ok(point.nominal)).unwrap();
        let names: Vec<(String, String, String)> =
            rows.iter().map(|row| (row.quantity.clone(), row.related_edge.clone(), row.edge.clone())).collect();
        let expected = [("delay", "rise", "rise"), ("transition", "rise", "rise"), ("delay", "rise", "fall"), ("transition", "rise", "fall")];
        assert_eq!(names, expected.map(|(a, b, c)| (a.to_string(), b.to_string(), c.to_string())));
        assert!(rows.iter().all(|row| row.related_pin == "SLEEP_B" && row.pin == "Q" && row.when.is_empty()));
    }

    #[test]
    fn enable_commands_set_both_inputs() {
        let stimulus = enable_stimulus();
        let lines = point_commands(&enable_arc(), 2e-15, &stimulus, 1.8).unwrap();
        for line in &lines {
            println!("{line}");
        }
        assert_eq!(lines.len(), 3);
        let fields = |line: &str, source: &str| -> Vec<f64> {
            let list = line.strip_prefix(&format!("alter @{source}[pulse] = [ ")).and_then(|rest| rest.strip_suffix(" ]")).unwrap();
            list.split(' ').map(|field| field.parse().unwrap()).collect()
        };
        let near = |found: Vec<f64>, expected: &[f64]| found.len() == expected.len() && found.iter().zip(expected).all(|(a, b)| (a - b).abs() < 1e-21);

        // the enable closes at 20 ps, opens over 100 ps at 240 ps and every 620 ps after
        assert!(near(fields(&lines[0], "vsleep_b"), &[1.8, 0.0, 20e-12, 10e-12, 100e-12, 210e-12, 620e-12]), "{}", lines[0]);

        // the data input rises at 130 ps and falls 620 ps later, once
        assert!(near(fields(&lines[1], "vd"), &[0.0, 1.8, 130e-12, 10e-12, 10e-12, 610e-12, 2.0 * stimulus.stop]), "{}", lines[1]);
        assert_eq!(lines[2], "alter cload 2e-15");
        let pulse = Arc { drive: Drive::Pulse, ..enable_arc() };
        assert!(point_commands(&pulse, 2e-15, &Stimulus { preamble: None, ..stimulus }, 1.8).unwrap()[0].starts_with("alter @vsleep_b[pulse] = [ 0 1.8e0 2.4e-10 "));
        assert!(point_commands(&enable_arc(), 2e-15, &Stimulus { preamble: None, ..stimulus }, 1.8).is_err());
    }

    #[test]
    fn settled_power_just_past_a_thousandth() {
        let end = 8e-12;
        assert!(check_settled(end, end * (1.0 + 0.999e-3)).is_ok());
        assert!(check_settled(end, end * (1.0 - 0.999e-3)).is_ok());
        assert!(check_settled(end, end * (1.0 + 1.001e-3)).is_err());
        assert!(check_settled(end, end * (1.0 - 1.001e-3)).is_err());

        // the ringing that the trapezoidal rule leaves flips sign between points
        let error = check_settled(8e-7, -8e-7).unwrap_err();
        println!("{error}");
        assert!(error.to_string().contains("not settled"));
        assert!(check_settled(f64::NAN, end).is_err());
        assert!(check_settled(end, f64::NAN).is_err());
    }

    #[test]
    fn state_level_must_sit_at_its_rail() {
        assert!(check_state("nokit", "D&!SLEEP_B&Q", "seed 3", "Q", 0.9 * SUPPLY + 1e-9, true, SUPPLY).is_ok());
        assert!(check_state("nokit", "D&!SLEEP_B&!Q", "seed 3", "Q", 0.1 * SUPPLY - 1e-9, false, SUPPLY).is_ok());
        let error = check_state("nokit", "D&!SLEEP_B&Q", "seed 3", "Q", 0.9 * SUPPLY - 1e-9, true, SUPPLY).unwrap_err();
        println!("{error}");
        assert!(error.to_string().contains("nokit state D&!SLEEP_B&Q, seed 3: output Q settles at"));
        assert!(check_state("nokit", "D&!SLEEP_B&!Q", "nominal sample", "Q", SUPPLY, false, SUPPLY).is_err());
        assert!(check_state("nokit", "D&!SLEEP_B&!Q", "nominal sample", "Q", f64::NAN, false, SUPPLY).is_err());
    }

    #[test]
    fn slower_edge_in_both_orders() {
        assert_eq!(slower_transition(&[edge(3e-10), edge(5e-10)]), 5e-10);
        assert_eq!(slower_transition(&[edge(5e-10), edge(3e-10)]), 5e-10);
    }

    #[test]
    fn least_load_in_both_orders() {
        assert_eq!(least_load(&[0.113064e-12, 0.142195e-12]).unwrap(), 0.113064e-12);
        assert_eq!(least_load(&[0.142195e-12, 0.113064e-12]).unwrap(), 0.113064e-12);
        assert_eq!(least_load(&[0.1130641234e-12]).unwrap(), 0.113064e-12);
        assert!(least_load(&[]).is_err());
        assert!(least_load(&[0.1e-12, f64::NAN]).is_err());
        assert!(least_load(&[0.1e-12, 0.0]).is_err());
    }

    #[test]
    fn max_load_search_converges() {
        // quadratic in load, as a slowing output stage gives
        let transition = |load: f64| 0.02e-9 + 0.012e-9 * (load / FEMTO) + 2e-14 * (load / FEMTO).powi(2);
        let (result, calls) = search(transition);
        let load = result.unwrap();
        println!("max load {:.3} fF after {calls} transients", load / FEMTO);
        assert!((transition(load) - TARGET).abs() < 1e-3 * TARGET);
    }

    #[test]
    fn max_load_search_stops_within_a_thousandth() {
        // linear to 100 fF, so the first secant step lands at 156.25 fF, where the
        // transition is `excess` above the target; the steeper line beyond it is met exactly
        let case = |excess: f64| {
            let beyond = (TARGET * (1.0 + excess) - 1.0e-9) / (56.25 * FEMTO);
            move |load: f64| {
                if load <= 100.0 * FEMTO {
                    0.2e-9 + (load - 10.0 * FEMTO) * 0.8e-9 / (90.0 * FEMTO)
                } else {
                    1.0e-9 + (load - 100.0 * FEMTO) * beyond
                }
            }
        };
        let (inside, calls) = search(case(0.0009));
        println!("0.09% above: {:?} after {calls} transients", inside.as_ref().map(|load| load / FEMTO));
        assert_eq!(calls, 3);
        assert!((inside.unwrap() - 156.25 * FEMTO).abs() < 1e-6 * FEMTO);

        let (outside, calls) = search(case(0.0011));
        println!("0.11% above: {:?} after {calls} transients", outside.as_ref().map(|load| load / FEMTO));
        assert_eq!(calls, 4);
        assert!(outside.unwrap() < 156.2 * FEMTO);
    }

    #[test]
    fn max_load_search_takes_six_steps_and_fails_past_a_hundredth() {
        // T - a / (load + 100 fF) never reaches T; the secant steps end at 3.38 pF,
        // where the gap is `gap` of the target
        let case = |gap: f64| {
            let scale = gap * TARGET * 3480.0 * FEMTO;
            move |load: f64| TARGET - scale / (load + 100.0 * FEMTO)
        };
        let (inside, calls) = search(case(0.0095));
        println!("0.95% short: {:?} after {calls} transients", inside.as_ref().map(|load| load / FEMTO));
        assert_eq!(calls, 8);
        assert!((inside.unwrap() - 3380.0 * FEMTO).abs() < 1e-3 * FEMTO);

        let (outside, calls) = search(case(0.0105));
        let error = outside.unwrap_err();
        println!("1.05% short: {error} after {calls} transients");
        assert_eq!(calls, 8);
        assert!(error.to_string().contains("maximum load search ended -15.7"));
    }

    #[test]
    fn max_load_search_refuses_a_transition_that_does_not_grow() {
        for (name, transition) in [
            ("falling", Box::new(|load: f64| 2e-9 - 0.01e-9 * (load / FEMTO)) as Box<dyn Fn(f64) -> f64>),
            ("flat", Box::new(|_load: f64| 1e-9)),
        ] {
            let (result, calls) = search(transition);
            let error = result.unwrap_err();
            println!("{name}: {error}");
            assert_eq!(calls, 2);
            assert!(error.to_string().contains("does not grow with load"));
        }
    }

    #[test]
    fn max_load_search_fails_on_a_garbled_or_failed_transient() {
        let (result, _) = search(|load: f64| if load > 50.0 * FEMTO { f64::NAN } else { 1e-10 });
        assert!(result.unwrap_err().to_string().contains("not a positive number"));
        let failed = max_load_search("nokit A to X", TARGET, |_load| Err(anyhow!("no clean edge")));
        assert!(failed.unwrap_err().to_string().contains("no clean edge"));
    }
}
