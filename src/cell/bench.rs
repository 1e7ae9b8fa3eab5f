// Cell bench

use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::deck::{self, Stimulus};
use super::grid::{self, GridMiss, Rule};
use super::measure::{self, Direction, Edge, Thresholds};
use crate::config::Config;
use crate::kit::header::Header;
use crate::kit::liberty::CellStructure;
use crate::kit::netlist::Subckt;
use crate::kit::{models, Kit};
use crate::ngspice::{Session, Vectors};
use crate::samples::Row;

const PICO: f64 = 1e-12;
const FEMTO: f64 = 1e-15;

/// One timing arc as the bench drives it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Arc {
    pub related_pin: String,
    pub pin: String,
    /// side inputs and the levels that let the arc through
    pub side: Vec<(String, f64)>,
    /// output edge that follows a rising input
    pub output_on_rise: Direction,
}

impl Arc {
    pub fn name(&self) -> String {
        format!("{} to {}", self.related_pin, self.pin)
    }
}

/// One arc at one grid point: its stimulus and nominal edges (input rise, input fall).
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Point {
    pub arc: usize,
    pub slew: f64,
    pub load: f64,
    pub stimulus: Stimulus,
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
    pub max_load: f64,
    pub grid_misses: Vec<(String, GridMiss)>,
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
    pub transients: usize,
    pub transient_seconds: f64,
    pub step_divisor: f64,
    pub step_min: f64,
    pub step_max: f64,
}

impl<'a> Bench<'a> {
    fn commands(&self, lines: &[String]) -> Result<()> {
        for line in lines {
            self.session.command(line)?;
        }
        Ok(())
    }

    fn transient(&mut self, arc: &Arc, load: f64, stimulus: &Stimulus) -> Result<Vectors> {
        self.commands(&point_commands(arc, load, stimulus, self.supply))?;
        let started = Instant::now();
        let vectors = self.session.analyse(&stimulus.tran())?;
        self.transient_seconds += started.elapsed().as_secs_f64();
        self.transients += 1;
        Ok(vectors)
    }

    /// Both output edges of one transient, checked to start from the right rail.
    pub fn edges(&mut self, arc: &Arc, load: f64, stimulus: &Stimulus) -> Result<[Edge; 2]> {
        let vectors = self.transient(arc, load, stimulus)?;
        let time = vectors.get("time")?;
        let input = vectors.get(&arc.related_pin)?;
        let output = vectors.get(&arc.pin)?;
        let first = arc.output_on_rise;
        let second = first.opposite();
        for (at, leaving) in [(stimulus.rise_start(), first), (stimulus.fall_start(), second)] {
            let rail = match leaving {
                Direction::Rise => 0.0,
                Direction::Fall => self.supply,
            };
            let level = measure::value_at(time, output, at)?;
            if (level - rail).abs() > 0.1 * self.supply {
                bail!(
                    "output {} sits at {level:.3} V before its {} edge at {at:.3e} s, not at the {rail} V rail",
                    arc.pin,
                    leaving.name()
                );
            }
        }
        let rise = measure::edge(
            time,
            input,
            output,
            Direction::Rise,
            first,
            self.supply,
            &self.thresholds,
            stimulus.rise_start(),
        )?;
        let fall = measure::edge(
            time,
            input,
            output,
            Direction::Fall,
            second,
            self.supply,
            &self.thresholds,
            stimulus.fall_start(),
        )?;
        Ok([rise, fall])
    }

    fn step(&self, fastest: f64) -> f64 {
        (fastest / self.step_divisor).clamp(self.step_min, self.step_max)
    }

    /// Nominal edges at one point: a probe sets the window, a second run takes the step rule.
    pub fn nominal_point(&mut self, arc: &Arc, slew: f64, load: f64) -> Result<(Stimulus, [Edge; 2])> {
        let ramp = slew / 0.6;
        let mut width = 100.0 * PICO + 2.0e4 * load;
        let mut probe = Err(anyhow!("no probe run"));
        for _attempt in 0..4 {
            let stimulus = Stimulus {
                start: 20.0 * PICO,
                ramp,
                width: ramp + width,
                stop: 20.0 * PICO + 3.0 * ramp + 2.0 * width,
                max_step: self.step(slew),
            };
            probe = self.edges(arc, load, &stimulus);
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
        let stimulus = Stimulus {
            start: 20.0 * PICO,
            ramp,
            width: ramp.max(settle),
            stop: 20.0 * PICO + 2.0 * ramp + ramp.max(settle) + settle,
            max_step: self.step(slew.min(fastest)),
        };
        let edges = self.edges(arc, load, &stimulus)?;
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

    /// Input charge over the rising and the falling ramp, divided by the swing.
    pub fn capacitance(&mut self, arc: &Arc, slew: f64, load: f64) -> Result<(f64, f64)> {
        let (stimulus, _) = self.nominal_point(arc, slew, load)?;
        let vectors = self.transient(arc, load, &stimulus)?;
        let time = vectors.get("time")?;
        let current = vectors.get(&format!("{}#branch", deck::source_name(&arc.related_pin)))?;
        let rise = -measure::integral(time, current, stimulus.rise_start(), stimulus.fall_start())?;
        let fall = measure::integral(time, current, stimulus.fall_start(), stimulus.stop)?;
        if rise <= 0.0 || fall <= 0.0 {
            bail!("pin {} drew no charge on one of its edges (rise {rise:e} C, fall {fall:e} C)", arc.related_pin);
        }
        Ok((rise / self.supply, fall / self.supply))
    }
}

/// Source and load settings of one arc at one point.
pub fn point_commands(arc: &Arc, load: f64, stimulus: &Stimulus, supply: f64) -> Vec<String> {
    let mut lines: Vec<String> = arc.side.iter().map(|(pin, level)| deck::hold(pin, *level)).collect();
    lines.push(stimulus.pulse(&arc.related_pin, supply));
    lines.push(deck::load(load));
    lines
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

pub struct Nominal {
    pub setup: Setup,
    pub rows: Vec<Row>,
    pub summary: Summary,
}

/// Nominal phase: truth table, leakage, arcs, maximum load, grid, capacitance.
pub fn nominal(config: &Config, facts: &CellFacts, corner: &str, deck_path: &Path) -> Result<Nominal> {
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
    let supplies: Vec<(String, f64)> = facts
        .subckt
        .ports
        .iter()
        .filter(|port| !inputs.contains(port) && **port != output)
        .map(|port| Ok((port.clone(), facts.header.voltage(port)?)))
        .collect::<Result<_>>()?;
    let mut bench = Bench {
        session: &session,
        supply,
        thresholds: Thresholds::from_header(&facts.header),
        transients: 0,
        transient_seconds: 0.0,
        step_divisor: config.bench.step_divisor,
        step_min: config.bench.step_min_ps * PICO,
        step_max: config.bench.step_max_ps * PICO,
    };
    let mut rows = Vec::new();
    let row = |quantity: &str, pin: &str, value: f64| Row {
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
    };

    // take the DC truth table and leakage
    let mut table: HashMap<Vec<bool>, f64> = HashMap::new();
    for vector in vectors_of(&inputs) {
        let levels: Vec<(String, f64)> =
            vector.iter().map(|(pin, high)| (pin.clone(), if *high { supply } else { 0.0 })).collect();
        let (level, power) = bench.dc(&levels, &output, &supplies).with_context(|| format!("{cell} DC state {}", when_string(&vector)))?;
        let when = when_string(&vector);
        rows.push(Row { when: when.clone(), ..row("level", &output, level) });
        rows.push(Row { when, ..row("leakage", "", power) });
        table.insert(vector.iter().map(|(_, high)| *high).collect(), level);
    }

    // find the side states that let each kit arc through
    let mut arcs = Vec::new();
    for pin in facts.structure.pins.iter().filter(|pin| pin.direction == "output") {
        for timing in &pin.timings {
            if let Some(when) = &timing.when {
                bail!("{cell}: arc {} to {} has when \"{when}\", which the bench does not drive yet", timing.related_pin, pin.name);
            }
            let position = inputs
                .iter()
                .position(|input| *input == timing.related_pin)
                .ok_or_else(|| anyhow!("{cell}: related_pin {} is not an input", timing.related_pin))?;
            let mut found = Vec::new();
            for vector in vectors_of(&inputs) {
                let bits: Vec<bool> = vector.iter().map(|(_, high)| *high).collect();
                if bits[position] {
                    continue;
                }
                let mut high = bits.clone();
                high[position] = true;
                let rail = |level: f64| {
                    if level > 0.9 * supply {
                        Some(true)
                    } else if level < 0.1 * supply {
                        Some(false)
                    } else {
                        None
                    }
                };
                let (low_level, high_level) = (rail(table[&bits]), rail(table[&high]));
                if let (Some(low_level), Some(high_level)) = (low_level, high_level) {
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
                    found.push(Arc { related_pin: timing.related_pin.clone(), pin: pin.name.clone(), side, output_on_rise });
                }
            }
            match found.len() {
                0 => bail!("{cell}: no side state lets {} through to {}", timing.related_pin, pin.name),
                1 => arcs.push(found.remove(0)),
                _ => bail!(
                    "{cell}: {} side states let {} through to {}; choosing the slowest is not built yet",
                    found.len(),
                    timing.related_pin,
                    pin.name
                ),
            }
        }
    }
    if arcs.is_empty() {
        bail!("{cell}: the kit lists no timing arc");
    }

    // find the load where the slowest output edge reaches default_max_transition
    let target = facts.header.default_max_transition * facts.header.time_scale()?;
    let slowest_slew = config.grid.slew_last_ns * 1e-9;
    let mut max_load = f64::INFINITY;
    for arc in &arcs {
        let transition_at = |bench: &mut Bench, load: f64| -> Result<f64> {
            let (_, edges) = bench.nominal_point(arc, slowest_slew, load)?;
            Ok(edges[0].transition.max(edges[1].transition))
        };
        let (mut low, mut high) = (10.0 * FEMTO, 100.0 * FEMTO);
        let (mut low_t, mut high_t) = (transition_at(&mut bench, low)?, transition_at(&mut bench, high)?);
        for _iteration in 0..6 {
            let slope = (high_t - low_t) / (high - low);
            if slope <= 0.0 {
                bail!("{cell} {}: output transition does not grow with load", arc.name());
            }
            let next = (high + (target - high_t) / slope).clamp(0.5 * FEMTO, 5e-12);
            let next_t = transition_at(&mut bench, next)?;
            (low, low_t, high, high_t) = (high, high_t, next, next_t);
            if (next_t - target).abs() < 1e-3 * target {
                break;
            }
        }
        if (high_t - target).abs() > 1e-2 * target {
            bail!("{cell} {}: maximum load search ended {:.1} ps from the target", arc.name(), (high_t - target) / PICO);
        }
        max_load = max_load.min(grid::round_index(high));
    }
    rows.push(row("max_load", &output, max_load));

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

    let mut points = Vec::new();
    for index in 0..arcs.len() {
        for &slew in &refinement.slews {
            for &load in &refinement.loads {
                let (stimulus, nominal) = stimuli[&(slew.to_bits(), load.to_bits())][index];
                points.push(Point { arc: index, slew, load, stimulus, nominal });
            }
        }
    }
    rows.extend(point_rows(&arcs, &points, 0, None, |point| Ok(point.nominal))?);

    // take pin capacitance on the first arc of each input
    for input in &inputs {
        let arc = arcs
            .iter()
            .find(|arc| arc.related_pin == *input)
            .ok_or_else(|| anyhow!("{cell}: input {input} has no arc to drive its capacitance run"))?;
        let (rise, fall) = bench.capacitance(arc, config.bench.capacitance_slew_ns * 1e-9, config.bench.capacitance_load_ff * FEMTO)?;
        rows.push(Row { edge: "rise".to_string(), ..row("capacitance", input, rise) });
        rows.push(Row { edge: "fall".to_string(), ..row("capacitance", input, fall) });
    }

    let seeds = (1..=config.monte_carlo.samples).map(|sample| (sample, config.seed(sample))).collect();
    let summary = Summary {
        parse_seconds,
        transients: bench.transients,
        transient_seconds: bench.transient_seconds,
        max_load,
        grid_misses,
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
        slews: refinement.slews,
        loads: refinement.loads,
        points,
        seeds,
    };
    Ok(Nominal { setup, rows, summary })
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
        for (input_edge, edge) in [(Direction::Rise, measured[0]), (Direction::Fall, measured[1])] {
            let output_edge = if input_edge == Direction::Rise { arc.output_on_rise } else { arc.output_on_rise.opposite() };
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
                });
            }
        }
    }
    Ok(rows)
}

/// Runs samples `first..=last` in one session; the nominal sample comes first and must repeat the setup's.
pub fn run_samples(setup: &Setup, first: u32, last: u32, config: &Config, mut progress: impl FnMut(u32)) -> Result<Vec<Row>> {
    let session = Session::open()?;
    session.source(&setup.deck)?;
    let mut bench = Bench {
        session: &session,
        supply: setup.supply,
        thresholds: setup.thresholds,
        transients: 0,
        transient_seconds: 0.0,
        step_divisor: config.bench.step_divisor,
        step_min: config.bench.step_min_ps * PICO,
        step_max: config.bench.step_max_ps * PICO,
    };

    // repeat the nominal sample
    for line in deck::sample_commands(&setup.switch, None) {
        session.command(&line)?;
    }
    for point in &setup.points {
        let arc = &setup.arcs[point.arc];
        let edges = bench.edges(arc, point.load, &point.stimulus)?;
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

    let mut rows = Vec::new();
    for &(sample, seed) in setup.seeds.iter().filter(|(sample, _)| *sample >= first && *sample <= last) {
        for line in deck::sample_commands(&setup.switch, Some(seed)) {
            session.command(&line)?;
        }
        let sample_rows = point_rows(&setup.arcs, &setup.points, sample, Some(seed), |point| {
            let arc = &setup.arcs[point.arc];
            bench.edges(arc, point.load, &point.stimulus).with_context(|| {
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
        rows.extend(sample_rows);
        progress(sample);
    }
    Ok(rows)
}
