// Latch constraints

use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use super::bench::{Bench, LatchPins};
use super::deck;
use super::measure::{self, Direction, Edge, Thresholds};
use crate::config::Constraints;
use crate::ngspice::{StepWindow, Vectors};
use crate::samples::Row;

const PICO: f64 = 1e-12;

/// Share of the supply within which a level counts as its rail, as at the start of every bench edge.
pub const RAIL_BAND: f64 = 0.1;

// Quiet time before the first ramp of a transient and after the last event
const LEAD: f64 = 50.0 * PICO;
const MARGIN: f64 = 100.0 * PICO;

// The transparent run has no measured edge to size its window from, so it waits this long after D.
const TRANSPARENT_WAIT: f64 = 2.0e-9;

/// The two ends of a finished bisection, one resolution apart.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Boundary {
    pub passing: f64,
    pub failing: f64,
}

impl Boundary {
    pub fn resolution(&self) -> f64 {
        (self.passing - self.failing).abs()
    }
}

/// Bisects between two values at which `passes` differs, for a fixed count of steps, and returns
/// the last passing and failing values. Either end may be the passing one. A bracket whose ends
/// both pass or both fail holds no boundary, and is an error rather than an answer.
pub fn bisect(first: f64, second: f64, steps: u32, mut passes: impl FnMut(f64) -> Result<bool>) -> Result<Boundary> {
    if !(first.is_finite() && second.is_finite() && first != second) {
        bail!("bisection bracket {first:e} to {second:e} is not two distinct numbers");
    }
    if steps == 0 {
        bail!("bisection needs at least one step");
    }
    let (mut passing, mut failing) = match (passes(first)?, passes(second)?) {
        (true, false) => (first, second),
        (false, true) => (second, first),
        (true, true) => bail!("the criterion is met at both ends of the bracket {first:e} to {second:e}, so no boundary lies inside it"),
        (false, false) => bail!("the criterion is met at neither end of the bracket {first:e} to {second:e}, so no boundary lies inside it"),
    };
    for _step in 0..steps {
        let middle = 0.5 * (passing + failing);
        if passes(middle)? {
            passing = middle;
        } else {
            failing = middle;
        }
    }
    Ok(Boundary { passing, failing })
}

fn rail(high: bool, supply: f64) -> f64 {
    if high {
        supply
    } else {
        0.0
    }
}

fn level_name(high: bool) -> &'static str {
    if high {
        "high"
    } else {
        "low"
    }
}

/// The value of the vector at its last time point, after the vectors are checked whole.
fn end_value(time: &[f64], values: &[f64]) -> Result<f64> {
    let last = *time.last().ok_or_else(|| anyhow!("the waveform is empty"))?;
    measure::value_at(time, values, last)
}

/// Fails unless `output` lies within the rail band of the stored value at `at`.
pub fn check_stored(time: &[f64], output: &[f64], at: f64, stored: bool, supply: f64) -> Result<()> {
    let level = measure::value_at(time, output, at)?;
    if !((level - rail(stored, supply)).abs() <= RAIL_BAND * supply) {
        bail!(
            "Q sits at {level:.3} V at {at:.4e} s, before the measured edges, where the stored value is {} ({} V)",
            level_name(stored),
            rail(stored, supply)
        );
    }
    Ok(())
}

/// Setup criterion on one transient.
///
/// The setup delay is the time from the threshold crossing of D (input_threshold_pct of its
/// edge) to the threshold crossing of Q in the same direction (output_threshold_pct), both the
/// first after `from`. Its reference is the same delay in a transient with SLEEP_B held high
/// throughout, so the latch is transparent, at the same D transition and Q load. Setup passes
/// when Q crosses, its delay is less than (1 + `growth`) times the reference, and Q ends within
/// the rail band of the new value. A Q that never crosses fails; a D that never crosses is a
/// broken run and an error.
pub fn setup_passes(
    time: &[f64],
    data: &[f64],
    output: &[f64],
    edge: Direction,
    from: f64,
    reference: f64,
    growth: f64,
    supply: f64,
    thresholds: &Thresholds,
) -> Result<bool> {
    if !(reference.is_finite() && reference > 0.0) {
        bail!("reference delay {reference:e} s is not a positive time");
    }
    let (input_level, output_level) = match edge {
        Direction::Rise => (thresholds.input_rise, thresholds.output_rise),
        Direction::Fall => (thresholds.input_fall, thresholds.output_fall),
    };
    let end = end_value(time, output)?;
    let data_at = measure::crossing(time, data, input_level * supply, edge, from).context("D has no edge")?;
    let Ok(output_at) = measure::crossing(time, output, output_level * supply, edge, from) else {
        return Ok(false);
    };
    let taken = (end - rail(edge == Direction::Rise, supply)).abs() <= RAIL_BAND * supply;
    Ok(taken && output_at - data_at < (1.0 + growth) * reference)
}

/// Hold criterion on one transient: Q keeps the stored value from `from` to the end, never
/// leaving its rail by more than `glitch` of the swing.
pub fn hold_passes(time: &[f64], output: &[f64], stored: bool, from: f64, glitch: f64, supply: f64) -> Result<bool> {
    let target = rail(stored, supply);
    let mut worst = (measure::value_at(time, output, from)? - target).abs();
    for (at, value) in time.iter().zip(output) {
        if *at >= from {
            worst = worst.max((value - target).abs());
        }
    }
    Ok(worst <= glitch * supply)
}

/// Pulse criterion on one transient: Q crosses its threshold toward the new value after `from`
/// and still lies within the rail band of it at the end, after the enable has closed again.
pub fn pulse_passes(time: &[f64], output: &[f64], new: bool, from: f64, supply: f64, thresholds: &Thresholds) -> Result<bool> {
    let (direction, level) = if new {
        (Direction::Rise, thresholds.output_rise)
    } else {
        (Direction::Fall, thresholds.output_fall)
    };
    let end = end_value(time, output)?;
    if measure::crossing(time, output, level * supply, direction, from).is_err() {
        return Ok(false);
    }
    Ok((end - rail(new, supply)).abs() <= RAIL_BAND * supply)
}

/// A found constraint and how it was found.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub value: f64,
    /// the value one bisection resolution to the failing side, or none at the pulse width floor
    pub failing: Option<f64>,
}

impl Found {
    fn from_boundary(boundary: Boundary) -> Found {
        Found { value: boundary.passing, failing: Some(boundary.failing) }
    }
}

/// Time of an input ramp's threshold crossing.
fn threshold_time(thresholds: &Thresholds, start: f64, ramp: f64, direction: Direction) -> f64 {
    match direction {
        Direction::Rise => start + ramp * thresholds.input_rise,
        Direction::Fall => start + ramp * (1.0 - thresholds.input_fall),
    }
}

/// One input edge from rail to rail, starting at `start`.
#[derive(Debug, Clone, Copy)]
struct Ramp {
    direction: Direction,
    start: f64,
    ramp: f64,
}

impl Ramp {
    fn end(&self) -> f64 {
        self.start + self.ramp
    }

    fn source(&self, pin: &str, supply: f64, stop: f64) -> String {
        let (first, second) = match self.direction {
            Direction::Rise => (0.0, supply),
            Direction::Fall => (supply, 0.0),
        };
        format!(
            "alter @{}[pulse] = [ {first:e} {second:e} {:e} {:e} {:e} {:e} {:e} ]",
            deck::source_name(pin),
            self.start,
            self.ramp,
            self.ramp,
            2.0 * stop,
            4.0 * stop
        )
    }
}

/// The fixed part of the transients of one setup or hold point: the enable's falling ramp, the
/// bracket's half-width, the stop time and the settling time after each input ramp.
struct Frame {
    enable: Ramp,
    half: f64,
    stop: f64,
    settle: f64,
    data_ramp: f64,
    reference: Edge,
}

/// Which constraint a transient measures, for its messages.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Setup,
    Hold,
}

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::Setup => "setup_falling",
            Kind::Hold => "hold_falling",
        }
    }
}

/// Setup, hold and pulse width of one latch on a loaded deck that holds the nominal sample.
pub struct ConstraintBench<'b, 'a> {
    pub bench: &'b mut Bench<'a>,
    pub cell: String,
    pub pins: LatchPins,
    pub settings: Constraints,
    pub load: f64,
    transparent: Vec<(u64, Direction, Edge)>,
}

impl<'b, 'a> ConstraintBench<'b, 'a> {
    pub fn new(bench: &'b mut Bench<'a>, cell: &str, pins: &LatchPins, settings: &Constraints, load: f64) -> ConstraintBench<'b, 'a> {
        ConstraintBench { bench, cell: cell.to_string(), pins: pins.clone(), settings: settings.clone(), load, transparent: Vec::new() }
    }

    fn supply(&self) -> f64 {
        self.bench.supply
    }

    fn thresholds(&self) -> Thresholds {
        self.bench.thresholds
    }

    /// One transient with the given source lines, on the coarse step outside the windows.
    fn run(&mut self, sources: &[String], stop: f64, step: f64, windows: &[StepWindow]) -> Result<Vectors> {
        self.bench.session.command(&deck::load(self.load))?;
        for line in sources {
            self.bench.session.command(line)?;
        }
        let started = Instant::now();
        let analysis = format!("tran {step:e} {stop:e} 0 {step:e}");
        let vectors = self.bench.session.analyse_windowed(&analysis, windows)?;
        self.bench.counters.seconds += started.elapsed().as_secs_f64();
        self.bench.counters.transients += 1;
        self.bench.counters.time_points += vectors.get("time")?.len();
        Ok(vectors)
    }

    /// Step windows of one input ramp: its own step over the ramp, and the output edge's step from
    /// its start until Q has settled, since Q can move only after an input does.
    fn windows(&self, ramp: &Ramp, slew: f64, settle: f64, transition: f64) -> [StepWindow; 2] {
        let stepping = &self.bench.stepping;
        [
            StepWindow { start: ramp.start, end: ramp.end(), step: stepping.step(slew) },
            StepWindow { start: ramp.start, end: ramp.end() + settle, step: stepping.edge_step(transition) },
        ]
    }

    /// D to Q delay and Q transition with the enable held high, the reference of the setup delay.
    pub fn transparent(&mut self, slew: f64, edge: Direction) -> Result<Edge> {
        if let Some((_, _, found)) = self.transparent.iter().find(|(bits, direction, _)| *bits == slew.to_bits() && *direction == edge) {
            return Ok(*found);
        }
        let supply = self.supply();
        let thresholds = self.thresholds();
        let data = Ramp { direction: edge, start: LEAD, ramp: thresholds.ramp(slew, edge)? };
        let stop = data.end() + TRANSPARENT_WAIT;
        let sources = [deck::hold(&self.pins.enable, supply), data.source(&self.pins.data, supply, stop)];
        let step = self.bench.stepping.min;
        let label = format!("{} {} to {} transparent {} at D slew {slew:e} s, nominal sample", self.cell, self.pins.data, self.pins.output, edge.name());
        let vectors = self.run(&sources, stop, step, &[]).with_context(|| label.clone())?;
        let (time, input, output) = (vectors.get("time")?, vectors.get(&self.pins.data)?, vectors.get(&self.pins.output)?);
        check_stored(time, output, data.start, edge == Direction::Fall, supply).with_context(|| label.clone())?;
        let found = measure::crossings(time, input, output, edge, edge, supply, &thresholds, 0.5 * LEAD).with_context(|| label.clone())?.edge();
        if !(found.delay > 0.0) {
            bail!("{}: the transparent delay {:e} s is not positive, so it cannot be the setup reference", label, found.delay);
        }
        self.transparent.push((slew.to_bits(), edge, found));
        Ok(found)
    }

    /// The frame of one setup or hold point, which holds for every offset of D within the bracket.
    fn setup_hold_frame(&mut self, related: f64, constrained: f64, edge: Direction) -> Result<Frame> {
        let thresholds = self.thresholds();
        let enable_ramp = thresholds.ramp(related, Direction::Fall)?;
        let data_ramp = thresholds.ramp(constrained, edge)?;
        let reference = self.transparent(constrained, edge)?;

        // at either end of the bracket D settles Q before the enable starts, or starts after the enable has closed
        let half = enable_ramp + data_ramp + reference.delay + 3.0 * reference.transition + MARGIN;
        let settle = 2.0 * (reference.delay + 2.0 * reference.transition) + 2.0 * MARGIN;
        let start = LEAD + half + data_ramp;
        let enable = Ramp { direction: Direction::Fall, start, ramp: enable_ramp };
        let stop = threshold_time(&thresholds, start, enable_ramp, Direction::Fall) + half + data_ramp + settle;
        Ok(Frame { enable, half, stop, settle, data_ramp, reference })
    }

    /// Whether setup or hold passes with D's threshold crossing `offset` after the enable's.
    fn setup_hold_check(&mut self, kind: Kind, related: f64, constrained: f64, edge: Direction, offset: f64) -> Result<bool> {
        let Frame { enable, stop, settle, data_ramp, reference, .. } = self.setup_hold_frame(related, constrained, edge)?;
        let supply = self.supply();
        let thresholds = self.thresholds();
        let enable_at = threshold_time(&thresholds, enable.start, enable.ramp, Direction::Fall);
        let data_start = enable_at + offset - (threshold_time(&thresholds, 0.0, data_ramp, edge));
        let data = Ramp { direction: edge, start: data_start, ramp: data_ramp };
        let value = if kind == Kind::Setup { -offset } else { offset };
        let label = format!(
            "{} {} {} {} at {} slew {related:e} s, {} slew {constrained:e} s, value {value:e} s, nominal sample",
            self.cell,
            kind.name(),
            self.pins.data,
            edge.name(),
            self.pins.enable,
            self.pins.data
        );
        if data.start < LEAD {
            bail!("{}: D would start at {:e} s, before the quiet lead of the transient", label, data.start);
        }

        let mut windows = self.windows(&enable, related, settle, reference.transition).to_vec();
        windows.extend(self.windows(&data, constrained, settle, reference.transition));
        let sources = [enable.source(&self.pins.enable, supply, stop), data.source(&self.pins.data, supply, stop)];
        let vectors = self.run(&sources, stop, self.bench.stepping.max, &windows).with_context(|| label.clone())?;
        let (time, input, output) = (vectors.get("time")?, vectors.get(&self.pins.data)?, vectors.get(&self.pins.output)?);

        let stored = edge == Direction::Fall;
        let from = enable.start.min(data.start);
        check_stored(time, output, from, stored, supply).with_context(|| label.clone())?;
        let passes = match kind {
            Kind::Setup => {
                setup_passes(time, input, output, edge, from, reference.delay, self.settings.setup_delay_growth, supply, &thresholds)
            }
            Kind::Hold => hold_passes(time, output, stored, from, self.settings.hold_glitch, supply),
        };
        passes.with_context(|| label.clone())
    }

    /// Whether D passes the setup check `setup` before the enable's threshold crossing.
    pub fn setup_check(&mut self, related: f64, constrained: f64, edge: Direction, setup: f64) -> Result<bool> {
        self.setup_hold_check(Kind::Setup, related, constrained, edge, -setup)
    }

    /// Whether D passes the hold check changing `hold` after the enable's threshold crossing.
    pub fn hold_check(&mut self, related: f64, constrained: f64, edge: Direction, hold: f64) -> Result<bool> {
        self.setup_hold_check(Kind::Hold, related, constrained, edge, hold)
    }

    /// Least setup time, by bisection over a bracket whose upper end settles Q before the enable falls.
    pub fn setup(&mut self, related: f64, constrained: f64, edge: Direction) -> Result<Found> {
        let half = self.setup_hold_frame(related, constrained, edge)?.half;
        let steps = self.settings.bisection_steps;
        let boundary = bisect(-half, half, steps, |setup| self.setup_check(related, constrained, edge, setup));
        let label = || format!("{} setup_falling {} {} at slews {related:e} s and {constrained:e} s", self.cell, self.pins.data, edge.name());
        Ok(Found::from_boundary(boundary.with_context(label)?))
    }

    /// Least hold time, by bisection over a bracket whose upper end starts D after the enable has closed.
    pub fn hold(&mut self, related: f64, constrained: f64, edge: Direction) -> Result<Found> {
        let half = self.setup_hold_frame(related, constrained, edge)?.half;
        let steps = self.settings.bisection_steps;
        let boundary = bisect(-half, half, steps, |hold| self.hold_check(related, constrained, edge, hold));
        let label = || format!("{} hold_falling {} {} at slews {related:e} s and {constrained:e} s", self.cell, self.pins.data, edge.name());
        Ok(Found::from_boundary(boundary.with_context(label)?))
    }

    /// Least width of a full-swing high pulse on the enable, each edge a rail-to-rail ramp of the
    /// related transition: the rising ramp's time above its threshold plus the falling ramp's.
    pub fn pulse_floor(&self, related: f64) -> Result<f64> {
        let thresholds = self.thresholds();
        let rise = thresholds.ramp(related, Direction::Rise)?;
        let fall = thresholds.ramp(related, Direction::Fall)?;
        Ok(rise * (1.0 - thresholds.input_rise) + fall * (1.0 - thresholds.input_fall))
    }

    /// Whether Q takes a new D value through a high pulse of the enable `width` wide between its
    /// threshold crossings, and keeps it once the enable has fallen.
    ///
    /// The enable starts high with D at the old value, so the operating point holds Q there, and
    /// falls. D changes on the fastest ramp of the axis while the latch is closed and Q must stay.
    /// The pulse follows, both ramps at the related transition; the preamble's fall shares the
    /// pulse's falling ramp, because one pulse source gives every falling edge the same ramp.
    pub fn pulse_check(&mut self, related: f64, new: bool, width: f64) -> Result<bool> {
        let supply = self.supply();
        let thresholds = self.thresholds();
        let label = format!(
            "{} min_pulse_width {} high with {} {} at slew {related:e} s, width {width:e} s, nominal sample",
            self.cell,
            self.pins.enable,
            self.pins.data,
            if new { "rising" } else { "falling" }
        );
        let floor = self.pulse_floor(related)?;
        if width < floor * (1.0 - 1e-12) {
            bail!("{}: the width lies below the {floor:e} s of a full-swing pulse", label);
        }
        let edge = if new { Direction::Rise } else { Direction::Fall };
        let fastest = self.settings.slews_ns[0] * 1e-9;
        let reference = self.transparent(fastest, edge)?;
        let settle = 2.0 * (reference.delay + 2.0 * reference.transition) + 2.0 * MARGIN;
        let (rise_ramp, fall_ramp) = (thresholds.ramp(related, Direction::Rise)?, thresholds.ramp(related, Direction::Fall)?);
        let data_ramp = thresholds.ramp(fastest, edge)?;

        // close, change D, wait, then the pulse
        let data = Ramp { direction: edge, start: LEAD + fall_ramp + settle, ramp: data_ramp };
        let rise_start = data.end() + settle;
        let fall_start =
            (rise_start + width + rise_ramp * thresholds.input_rise - fall_ramp * (1.0 - thresholds.input_fall)).max(rise_start + rise_ramp);
        let stop = fall_start + fall_ramp + settle;
        let low = rise_start - (LEAD + fall_ramp);
        let enable = format!(
            "alter @{}[pulse] = [ {supply:e} 0 {LEAD:e} {fall_ramp:e} {rise_ramp:e} {low:e} {:e} ]",
            deck::source_name(&self.pins.enable),
            fall_start - LEAD
        );
        let mut windows = Vec::new();
        for (ramp, slew) in [
            (Ramp { direction: Direction::Fall, start: LEAD, ramp: fall_ramp }, related),
            (data, fastest),
            (Ramp { direction: Direction::Rise, start: rise_start, ramp: rise_ramp }, related),
            (Ramp { direction: Direction::Fall, start: fall_start, ramp: fall_ramp }, related),
        ] {
            windows.extend(self.windows(&ramp, slew, settle, reference.transition));
        }
        let sources = [enable, data.source(&self.pins.data, supply, stop)];
        let vectors = self.run(&sources, stop, self.bench.stepping.max, &windows).with_context(|| label.clone())?;
        let (time, output) = (vectors.get("time")?, vectors.get(&self.pins.output)?);

        // Q holds the old value from the open latch, and keeps it while D changes behind the closed latch
        check_stored(time, output, data.start, !new, supply).with_context(|| label.clone())?;
        check_stored(time, output, rise_start, !new, supply).with_context(|| label.clone())?;
        pulse_passes(time, output, new, rise_start, supply, &thresholds).with_context(|| label.clone())
    }

    /// Least high pulse of the enable that passes a new D value of one direction. When the
    /// full-swing floor itself passes, the floor is the answer, because no narrower pulse has
    /// edges of the related transition.
    pub fn pulse_width_for(&mut self, related: f64, new: bool) -> Result<Found> {
        let floor = self.pulse_floor(related)?;
        if self.pulse_check(related, new, floor)? {
            return Ok(Found { value: floor, failing: None });
        }
        let fastest = self.settings.slews_ns[0] * 1e-9;
        let edge = if new { Direction::Rise } else { Direction::Fall };
        let reference = self.transparent(fastest, edge)?;
        let wide = floor + 4.0 * (reference.delay + reference.transition) + 5.0 * MARGIN;
        let steps = self.settings.bisection_steps;
        let boundary = bisect(floor, wide, steps, |width| self.pulse_check(related, new, width));
        let label = || format!("{} min_pulse_width {} at slew {related:e} s", self.cell, self.pins.enable);
        Ok(Found::from_boundary(boundary.with_context(label)?))
    }

    /// Least high pulse of the enable: the wider of the pulses that pass D rising and D falling.
    pub fn pulse_width(&mut self, related: f64) -> Result<Found> {
        let rising = self.pulse_width_for(related, true)?;
        let falling = self.pulse_width_for(related, false)?;
        Ok(wider(rising, falling))
    }
}

/// The wider of two pulse widths.
pub fn wider(first: Found, second: Found) -> Found {
    if second.value > first.value {
        second
    } else {
        first
    }
}

/// Setup and hold rows of D, each edge, on the grid of related by constrained transition, then
/// the pulse width rows of the enable by related transition, all on the nominal sample.
pub fn constraint_rows(bench: &mut Bench, cell: &str, pins: &LatchPins, settings: &Constraints, load: f64) -> Result<Vec<Row>> {
    let slews: Vec<f64> = settings.slews_ns.iter().map(|slew| slew * 1e-9).collect();
    let mut constraints = ConstraintBench::new(bench, cell, pins, settings, load);
    let mut rows = Vec::new();
    let row = |quantity: &str, pin: &str, edge: Direction, related_edge: Direction, related: f64, constrained: Option<f64>, value: f64| Row {
        sample: 0,
        seed: None,
        quantity: quantity.to_string(),
        pin: pin.to_string(),
        related_pin: pins.enable.clone(),
        edge: edge.name().to_string(),
        related_edge: related_edge.name().to_string(),
        when: String::new(),
        slew: Some(related),
        load: None,
        value,
        constrained_slew: constrained,
    };

    // take setup and hold at every pair of transitions
    for kind in [Kind::Setup, Kind::Hold] {
        for &related in &slews {
            for &constrained in &slews {
                for edge in [Direction::Rise, Direction::Fall] {
                    let found = match kind {
                        Kind::Setup => constraints.setup(related, constrained, edge)?,
                        Kind::Hold => constraints.hold(related, constrained, edge)?,
                    };
                    eprintln!(
                        "{cell}: {} {} {} at {} slew {:.3} ns, {} slew {:.3} ns: {:.2} ps",
                        kind.name(),
                        pins.data,
                        edge.name(),
                        pins.enable,
                        related * 1e9,
                        pins.data,
                        constrained * 1e9,
                        found.value / PICO
                    );
                    rows.push(row(kind.name(), &pins.data, edge, Direction::Fall, related, Some(constrained), found.value));
                }
            }
        }
    }

    // take the least high pulse at every related transition
    for &related in &slews {
        let found = constraints.pulse_width(related)?;
        let how = if found.failing.is_none() { ", the full-swing floor" } else { "" };
        eprintln!("{cell}: min_pulse_width {} high at slew {:.3} ns: {:.2} ps{how}", pins.enable, related * 1e9, found.value / PICO);
        rows.push(row("min_pulse_width", &pins.enable, Direction::Rise, Direction::Rise, related, None, found.value));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::measure::tests::THRESHOLDS;

    const SUPPLY: f64 = 1.8;

    /// Counts the criterion's calls on a step at `boundary`, passing above it or below it.
    fn search(first: f64, second: f64, boundary: f64, passes_above: bool) -> (Result<Boundary>, usize) {
        let mut calls = 0;
        let result = bisect(first, second, 12, |value| {
            calls += 1;
            Ok((value >= boundary) == passes_above)
        });
        (result, calls)
    }

    #[test]
    fn bisection_finds_a_boundary_in_both_orders() {
        let resolution = 1.0 / 4096.0;
        for (first, second) in [(0.0, 1.0), (1.0, 0.0)] {
            for passes_above in [true, false] {
                let (result, calls) = search(first, second, 0.3, passes_above);
                let found = result.unwrap();
                println!("bracket {first} to {second}, passing above {passes_above}: {found:?} after {calls} calls");
                assert_eq!(calls, 14);
                assert!((found.resolution() - resolution).abs() < 1e-15);
                if passes_above {
                    assert!(found.passing >= 0.3 && found.failing < 0.3 && found.passing - found.failing > 0.0);
                } else {
                    assert!(found.passing < 0.3 && found.failing >= 0.3);
                }
                assert!((found.passing - 0.3).abs() <= resolution);
            }
        }
    }

    #[test]
    fn bisection_refuses_a_bracket_without_a_boundary() {
        for (boundary, expected) in [(-1.0, "met at both ends"), (2.0, "met at neither end")] {
            let (result, calls) = search(0.0, 1.0, boundary, true);
            let message = result.unwrap_err().to_string();
            println!("{message}");
            assert!(message.contains(expected), "{message}");
            assert_eq!(calls, 2);
        }
        assert!(bisect(0.5, 0.5, 12, |_| Ok(true)).unwrap_err().to_string().contains("not two distinct numbers"));
        assert!(bisect(0.0, f64::NAN, 12, |_| Ok(true)).is_err());
        assert!(bisect(0.0, 1.0, 0, |value| Ok(value > 0.5)).unwrap_err().to_string().contains("at least one step"));
        let failed = bisect(0.0, 1.0, 12, |value| if value == 0.5 { Err(anyhow!("no clean edge")) } else { Ok(value > 0.3) });
        assert!(failed.unwrap_err().to_string().contains("no clean edge"));
    }

    /// Q rises from 0 V to the supply over 10 ps from `start`, then sags by `sag` volts, on a 1 ps grid to 200 ps.
    fn waveform(start: Option<f64>, sag: f64) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=200).map(|index| f64::from(index) * PICO).collect();
        let output = time
            .iter()
            .map(|&at| match start {
                Some(start) if at >= start + 10.0 * PICO => SUPPLY - sag,
                Some(start) if at > start => SUPPLY * (at - start) / (10.0 * PICO),
                _ => 0.0,
            })
            .collect();
        (time, output)
    }

    /// D rises from 0 V to the supply over 10 ps from 20 ps, crossing 50% at 25 ps.
    fn data(time: &[f64]) -> Vec<f64> {
        time.iter().map(|&at| (SUPPLY * (at - 20.0 * PICO) / (10.0 * PICO)).clamp(0.0, SUPPLY)).collect()
    }

    fn setup(start: Option<f64>, reference: f64) -> Result<bool> {
        let (time, output) = waveform(start, 0.0);
        setup_passes(&time, &data(&time), &output, Direction::Rise, 0.0, reference, 0.1, SUPPLY, &THRESHOLDS)
    }

    #[test]
    fn setup_just_inside_and_past_a_tenth_more_delay() {
        // Q crosses 50% 5 ps after it starts, so a start at 70 ps gives a delay of 50 ps
        let reference = 50.0 * PICO / 1.1;
        let inside = setup(Some(69.99 * PICO), reference).unwrap();
        let past = setup(Some(70.01 * PICO), reference).unwrap();
        println!("delay 49.99 ps and 50.01 ps against 1.1 x {:.3} ps: {inside}, {past}", reference / PICO);
        assert!(inside);
        assert!(!past);

        // Q that never takes the new value, or that sags off its rail, fails
        assert!(!setup(None, reference).unwrap());
        let (time, output) = waveform(Some(40.0 * PICO), 0.1 * SUPPLY + 1e-6);
        assert!(!setup_passes(&time, &data(&time), &output, Direction::Rise, 0.0, reference, 0.1, SUPPLY, &THRESHOLDS).unwrap());
        let (time, output) = waveform(Some(40.0 * PICO), 0.1 * SUPPLY - 1e-6);
        assert!(setup_passes(&time, &data(&time), &output, Direction::Rise, 0.0, reference, 0.1, SUPPLY, &THRESHOLDS).unwrap());
    }

    #[test]
    fn setup_with_a_missing_or_garbled_input_fails() {
        let (time, output) = waveform(Some(40.0 * PICO), 0.0);
        let flat = vec![0.0; time.len()];
        let message = format!("{:#}", setup_passes(&time, &flat, &output, Direction::Rise, 0.0, 1e-11, 0.1, SUPPLY, &THRESHOLDS).unwrap_err());
        println!("{message}");
        assert!(message.contains("D has no edge"), "{message}");
        assert!(setup_passes(&time, &data(&time)[1..], &output, Direction::Rise, 0.0, 1e-11, 0.1, SUPPLY, &THRESHOLDS).is_err());
        let mut broken = output.clone();
        broken[150] = f64::NAN;
        assert!(setup_passes(&time, &data(&time), &broken, Direction::Rise, 0.0, 1e-11, 0.1, SUPPLY, &THRESHOLDS).is_err());
        assert!(setup_passes(&time, &data(&time), &output, Direction::Rise, 0.0, 0.0, 0.1, SUPPLY, &THRESHOLDS).is_err());
        assert!(setup_passes(&time, &data(&time), &output, Direction::Rise, 0.0, f64::NAN, 0.1, SUPPLY, &THRESHOLDS).is_err());
    }

    /// Q stored low with a triangular glitch of `height` volts peaking at 100 ps.
    fn glitch(height: f64) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=200).map(|index| f64::from(index) * PICO).collect();
        let output = time.iter().map(|&at| (height * (1.0 - (at - 100.0 * PICO).abs() / (20.0 * PICO))).max(0.0)).collect();
        (time, output)
    }

    #[test]
    fn hold_just_under_and_over_a_tenth_of_the_swing() {
        let (time, under) = glitch(0.1 * SUPPLY - 1e-6);
        let (_, over) = glitch(0.1 * SUPPLY + 1e-6);
        assert!(hold_passes(&time, &under, false, 0.0, 0.1, SUPPLY).unwrap());
        assert!(!hold_passes(&time, &over, false, 0.0, 0.1, SUPPLY).unwrap());

        // the same glitch below a stored high
        let high = |values: &[f64]| values.iter().map(|value| SUPPLY - value).collect::<Vec<f64>>();
        assert!(hold_passes(&time, &high(&under), true, 0.0, 0.1, SUPPLY).unwrap());
        assert!(!hold_passes(&time, &high(&over), true, 0.0, 0.1, SUPPLY).unwrap());

        // only what follows `from` counts, and a Q that took the new value fails
        assert!(hold_passes(&time, &over, false, 121.0 * PICO, 0.1, SUPPLY).unwrap());
        let (time, taken) = waveform(Some(50.0 * PICO), 0.0);
        assert!(!hold_passes(&time, &taken, false, 0.0, 0.1, SUPPLY).unwrap());

        // a window outside the run or a garbled waveform fails
        assert!(hold_passes(&time, &taken, false, 1e-9, 0.1, SUPPLY).is_err());
        assert!(hold_passes(&time, &taken[1..], false, 0.0, 0.1, SUPPLY).is_err());
    }

    #[test]
    fn pulse_needs_the_edge_and_the_rail_at_the_end() {
        let (time, output) = waveform(Some(50.0 * PICO), 0.0);
        assert!(pulse_passes(&time, &output, true, 0.0, SUPPLY, &THRESHOLDS).unwrap());
        assert!(!pulse_passes(&time, &output, false, 0.0, SUPPLY, &THRESHOLDS).unwrap());
        assert!(!pulse_passes(&time, &output, true, 100.0 * PICO, SUPPLY, &THRESHOLDS).unwrap());
        let (time, missing) = waveform(None, 0.0);
        assert!(!pulse_passes(&time, &missing, true, 0.0, SUPPLY, &THRESHOLDS).unwrap());

        // Q that falls back after the enable closes
        let (time, inside) = waveform(Some(50.0 * PICO), 0.1 * SUPPLY - 1e-6);
        let (_, past) = waveform(Some(50.0 * PICO), 0.1 * SUPPLY + 1e-6);
        assert!(pulse_passes(&time, &inside, true, 0.0, SUPPLY, &THRESHOLDS).unwrap());
        assert!(!pulse_passes(&time, &past, true, 0.0, SUPPLY, &THRESHOLDS).unwrap());
        assert!(pulse_passes(&time, &output[1..], true, 0.0, SUPPLY, &THRESHOLDS).is_err());
    }

    #[test]
    fn stored_value_just_inside_and_past_the_rail_band() {
        let time = [0.0, 1e-9];
        for (level, stored, fine) in [
            (0.1 * SUPPLY - 1e-9, false, true),
            (0.1 * SUPPLY + 1e-9, false, false),
            (0.9 * SUPPLY + 1e-9, true, true),
            (0.9 * SUPPLY - 1e-9, true, false),
            (f64::NAN, true, false),
        ] {
            let result = check_stored(&time, &[level, level], 0.5e-9, stored, SUPPLY);
            if let Err(error) = &result {
                println!("{error}");
            }
            assert_eq!(result.is_ok(), fine, "{level} V, stored {stored}");
        }
        let message = check_stored(&time, &[1.0, 1.0], 0.5e-9, false, SUPPLY).unwrap_err().to_string();
        assert!(message.contains("Q sits at 1.000 V at 5.0000e-10 s, before the measured edges, where the stored value is low"), "{message}");
    }

    #[test]
    fn wider_pulse_in_both_orders() {
        let narrow = Found { value: 3e-10, failing: None };
        let wide = Found { value: 4e-10, failing: Some(3.99e-10) };
        assert_eq!(wider(narrow, wide), wide);
        assert_eq!(wider(wide, narrow), wide);
    }

}
