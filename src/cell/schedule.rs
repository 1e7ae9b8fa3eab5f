// Time-step schedule

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use super::deck::Stimulus;
use super::measure::{Crossings, Directions, Edge, Thresholds};
use crate::ngspice::StepWindow;

const PICO: f64 = 1e-12;

/// Spread of an output edge's threshold crossing over the pilot samples: a part that grows with
/// the input ramp (the switching level moves), a part that grows with the delay (the drive
/// moves) and a floor. Each part is taken as the whole spread at its own corner of the grid, so
/// their sum bounds the spread between the corners from above.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Spread {
    pub per_ramp: f64,
    pub per_delay: f64,
    pub floor: f64,
}

impl Spread {
    /// From the pilots' shifts of the crossing at the slowest slew and least load, the fastest
    /// slew and largest load, and the fastest slew and least load.
    pub fn from_pilots(slow_small: &[f64], fast_large: &[f64], fast_small: &[f64], slow_ramp: f64, fast_large_delay: f64) -> Result<Spread> {
        if !(slow_ramp > 0.0 && fast_large_delay.is_finite() && fast_large_delay != 0.0) {
            bail!("pilot spread needs a positive ramp and a nonzero delay, got {slow_ramp:e} s and {fast_large_delay:e} s");
        }
        Ok(Spread {
            per_ramp: root_mean_square(slow_small)? / slow_ramp,
            per_delay: root_mean_square(fast_large)? / fast_large_delay.abs(),
            floor: root_mean_square(fast_small)?,
        })
    }

    pub fn at(&self, ramp: f64, delay: f64) -> f64 {
        self.per_ramp * ramp + self.per_delay * delay.abs() + self.floor
    }
}

/// Root mean square of the shifts from the nominal edge, so a shifted mean widens it too.
pub fn root_mean_square(shifts: &[f64]) -> Result<f64> {
    if shifts.is_empty() {
        bail!("no pilot shift to take a spread from");
    }
    if let Some(bad) = shifts.iter().find(|shift| !shift.is_finite()) {
        bail!("pilot shift {bad:e} s is not a number");
    }
    Ok((shifts.iter().map(|shift| shift * shift).sum::<f64>() / shifts.len() as f64).sqrt())
}

/// Where any sample's output edge is looked for, and the step it is simulated with.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct EdgeWindow {
    pub window: StepWindow,
    /// least time between either end of the window and the edge's slew crossings
    pub clearance: f64,
    /// the window opens with the input ramp, before which no edge can begin
    pub from_ramp: bool,
}

impl EdgeWindow {
    /// Whether both slew crossings lie inside the window, clear of its ends.
    pub fn holds(&self, crossings: &Crossings) -> bool {
        if !(crossings.lower.is_finite() && crossings.upper.is_finite()) {
            return false;
        }
        let (first, last) = crossings.span();
        let opens_in_time = self.from_ramp || first >= self.window.start + self.clearance;
        opens_in_time && last <= self.window.end - self.clearance
    }
}

/// Step schedule of a sample's transient: fine over each input ramp and each output edge, coarse elsewhere.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Schedule {
    pub coarse: f64,
    pub ramps: [StepWindow; 2],
    pub edges: [EdgeWindow; 2],
}

impl Schedule {
    pub fn windows(&self) -> Vec<StepWindow> {
        vec![self.ramps[0], self.ramps[1], self.edges[0].window, self.edges[1].window]
    }

    /// Whether both output edges lie inside their windows; a sample with an edge outside is run again.
    pub fn holds(&self, crossings: &[Crossings; 2]) -> bool {
        self.edges.iter().zip(crossings).all(|(window, crossings)| window.holds(crossings))
    }
}

/// Step rule and window widths.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Stepping {
    pub divisor: f64,
    pub edge_divisor: f64,
    pub min: f64,
    pub max: f64,
    pub sigmas: f64,
    pub transitions: f64,
}

impl Stepping {
    pub fn from_config(settings: &crate::config::Bench) -> Stepping {
        Stepping {
            divisor: settings.step_divisor,
            edge_divisor: settings.edge_step_divisor,
            min: settings.step_min_ps * PICO,
            max: settings.step_max_ps * PICO,
            sigmas: settings.window_sigmas,
            transitions: settings.window_transitions,
        }
    }

    /// A twentieth of the fastest slew that the step must resolve, within the limits.
    pub fn step(&self, fastest: f64) -> f64 {
        (fastest / self.divisor).clamp(self.min, self.max)
    }

    /// Step inside an output edge's window, from the faster of the point's two output transitions.
    pub fn edge_step(&self, transition: f64) -> f64 {
        (transition / self.edge_divisor).clamp(self.min, self.max)
    }
}

/// Builds the schedule of one point from its nominal edges and the spread of each output edge.
/// An edge's window is centred on the nominal threshold crossing and reaches `sigmas` spreads
/// and `transitions` full output swings to each side; it never opens before its input ramp.
pub fn schedule(
    stimulus: &Stimulus,
    slew: f64,
    nominal: &[Edge; 2],
    directions: Directions,
    spreads: &[Spread; 2],
    thresholds: &Thresholds,
    stepping: &Stepping,
) -> Result<Schedule> {
    let inputs = [(stimulus.rise_ramp, nominal[0].delay), (stimulus.fall_ramp, nominal[1].delay)];
    let margins = [0, 1].map(|index| stepping.sigmas * spreads[index].at(inputs[index].0, inputs[index].1));
    schedule_with_margins(stimulus, slew, nominal, directions, margins, thresholds, stepping)
}

/// Builds a schedule whose edge windows reach `margins` and `transitions` full output swings to
/// each side of the edges' threshold crossings.
pub fn schedule_with_margins(
    stimulus: &Stimulus,
    slew: f64,
    nominal: &[Edge; 2],
    directions: Directions,
    margins: [f64; 2],
    thresholds: &Thresholds,
    stepping: &Stepping,
) -> Result<Schedule> {
    let ramp_step = stepping.step(slew);
    let ramps = [
        StepWindow { start: stimulus.rise_start(), end: stimulus.rise_end(), step: ramp_step },
        StepWindow { start: stimulus.fall_start(), end: stimulus.fall_end(), step: ramp_step },
    ];
    let inputs = [
        (stimulus.rise_start(), stimulus.rise_ramp, thresholds.crossing_share(directions.input[0])),
        (stimulus.fall_start(), stimulus.fall_ramp, thresholds.crossing_share(directions.input[1])),
    ];
    let edge_step = stepping.edge_step(nominal[0].transition.min(nominal[1].transition));
    let mut edges = Vec::new();
    for (index, (ramp_start, ramp, share)) in inputs.into_iter().enumerate() {
        let output_direction = directions.output[index];
        let edge = nominal[index];
        let swing = thresholds.ramp(edge.transition, output_direction)?;
        let centre = ramp_start + share * ramp + edge.delay;
        let reach = margins[index] + stepping.transitions * swing;
        if !reach.is_finite() {
            bail!("window of the {} output edge is not finite", output_direction.name());
        }
        let from_ramp = centre - reach <= ramp_start;
        let window = StepWindow { start: (centre - reach).max(ramp_start), end: centre + reach, step: edge_step };
        edges.push(EdgeWindow { window, clearance: 0.5 * swing, from_ramp });
    }
    Ok(Schedule { coarse: stepping.max, ramps, edges: [edges[0], edges[1]] })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::measure::Direction;

    const PS: f64 = 1e-12;

    // rise and fall differ in every threshold, so a swapped edge moves a window
    const SKEWED: Thresholds = Thresholds {
        input_rise: 0.3,
        input_fall: 0.6,
        output_rise: 0.5,
        output_fall: 0.5,
        lower_rise: 0.2,
        lower_fall: 0.1,
        upper_rise: 0.8,
        upper_fall: 0.9,
        slew_derate: 1.0,
    };

    const STEPPING: Stepping = Stepping { divisor: 20.0, edge_divisor: 40.0, min: 0.5e-12, max: 20e-12, sigmas: 6.0, transitions: 1.5 };

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-12)
    }

    fn hand_schedule(directions: Directions, spreads: [Spread; 2]) -> Schedule {
        let stimulus = Stimulus::at_slew(&SKEWED, 100.0 * PS, 5.0 * PS).unwrap().window(1000.0 * PS, 500.0 * PS);
        let nominal = [Edge { delay: 50.0 * PS, transition: 30.0 * PS }, Edge { delay: 80.0 * PS, transition: 40.0 * PS }];
        schedule(&stimulus, 100.0 * PS, &nominal, directions, &spreads, &SKEWED, &STEPPING).unwrap()
    }

    #[test]
    fn root_mean_square_counts_a_shifted_mean() {
        assert!(close(root_mean_square(&[3.0 * PS, -4.0 * PS]).unwrap(), 12.5f64.sqrt() * PS));
        assert!(close(root_mean_square(&[2.0 * PS, 2.0 * PS]).unwrap(), 2.0 * PS));
        assert!(root_mean_square(&[]).is_err());
        assert!(root_mean_square(&[1.0 * PS, f64::NAN]).is_err());
        assert!(root_mean_square(&[f64::INFINITY]).is_err());
    }

    #[test]
    fn pilot_spread_by_hand() {
        let spread = Spread::from_pilots(&[6.0 * PS, -6.0 * PS], &[4.0 * PS], &[-1.0 * PS], 200.0 * PS, -400.0 * PS).unwrap();
        assert!(close(spread.per_ramp, 0.03) && close(spread.per_delay, 0.01) && close(spread.floor, 1.0 * PS), "{spread:?}");
        println!("spread at 100 ps ramp and 80 ps delay: {:.3} ps", spread.at(100.0 * PS, 80.0 * PS) / PS);
        assert!(close(spread.at(100.0 * PS, 80.0 * PS), 4.8 * PS));
        assert!(close(spread.at(100.0 * PS, -80.0 * PS), 4.8 * PS));
        assert!(Spread::from_pilots(&[PS], &[PS], &[PS], 0.0, 1e-10).is_err());
        assert!(Spread::from_pilots(&[PS], &[PS], &[PS], 1e-10, 0.0).is_err());
        assert!(Spread::from_pilots(&[], &[PS], &[PS], 1e-10, 1e-10).is_err());
    }

    #[test]
    fn schedule_by_hand_for_a_buffer() {
        let spreads = [Spread { per_ramp: 0.01, per_delay: 0.02, floor: 1.0 * PS }, Spread { per_ramp: 0.03, per_delay: 0.01, floor: 2.0 * PS }];
        let schedule = hand_schedule(Directions::pulse(Direction::Rise), spreads);
        assert!(close(schedule.coarse, 20.0 * PS));

        // ramps of 166.67 ps and 125 ps from 20 ps and 1186.67 ps, on a twentieth of the slew
        let ramps = schedule.ramps;
        assert!(close(ramps[0].start, 20.0 * PS) && close(ramps[0].end, (20.0 + 500.0 / 3.0) * PS) && close(ramps[0].step, 5.0 * PS));
        assert!(close(ramps[1].start, (1020.0 + 500.0 / 3.0) * PS) && close(ramps[1].end, (1145.0 + 500.0 / 3.0) * PS));

        // rise: centre 20 + 0.3 x 166.67 + 50 = 120 ps, reach 6 x 3.667 + 1.5 x 50 = 97 ps
        let rise = schedule.edges[0];
        println!("rise window {:.3} to {:.3} ps", rise.window.start / PS, rise.window.end / PS);
        assert!(close(rise.window.start, 23.0 * PS) && close(rise.window.end, 217.0 * PS), "{rise:?}");
        assert!(close(rise.window.step, 0.75 * PS) && close(rise.clearance, 25.0 * PS) && !rise.from_ramp);

        // fall: centre 1186.67 + 0.4 x 125 + 80 ps, reach 6 x 6.55 + 1.5 x 50 = 114.3 ps
        let fall = schedule.edges[1];
        let centre = (1316.0 + 2.0 / 3.0) * PS;
        println!("fall window {:.3} to {:.3} ps", fall.window.start / PS, fall.window.end / PS);
        assert!(close(fall.window.start, centre - 114.3 * PS) && close(fall.window.end, centre + 114.3 * PS), "{fall:?}");
        assert!(close(fall.window.step, 0.75 * PS) && close(fall.clearance, 25.0 * PS) && !fall.from_ramp);
    }

    #[test]
    fn schedule_of_an_inverter_takes_the_falling_swing_first() {
        let spreads = [Spread { per_ramp: 0.01, per_delay: 0.02, floor: 1.0 * PS }, Spread { per_ramp: 0.03, per_delay: 0.01, floor: 2.0 * PS }];
        let schedule = hand_schedule(Directions::pulse(Direction::Fall), spreads);

        // the output falls on the rising input: a 37.5 ps swing, reach 22 + 56.25 ps
        let first = schedule.edges[0];
        assert!(close(first.window.end, (120.0 + 78.25) * PS), "{first:?}");
        assert!(close(first.clearance, 18.75 * PS));

        // and rises on the falling input: a 66.67 ps swing
        let second = schedule.edges[1];
        let centre = (1316.0 + 2.0 / 3.0) * PS;
        assert!(close(second.window.end, centre + (39.3 + 100.0) * PS), "{second:?}");
    }

    #[test]
    fn schedule_of_an_enable_arc_takes_the_rising_share_twice() {
        let spreads = [Spread { per_ramp: 0.01, per_delay: 0.02, floor: 1.0 * PS }, Spread { per_ramp: 0.03, per_delay: 0.01, floor: 2.0 * PS }];
        let enable = Directions { input: [Direction::Rise; 2], output: [Direction::Rise, Direction::Fall] };
        let schedule = hand_schedule(enable, spreads);
        let pulse = hand_schedule(Directions::pulse(Direction::Rise), spreads);
        assert_eq!(schedule.edges[0], pulse.edges[0]);

        // second edge: centre 1186.67 + 0.3 x 125 + 80 ps on a rising input, the falling swing of 50 ps
        let second = schedule.edges[1];
        let centre = (1304.0 + 1.0 / 6.0) * PS;
        println!("second window {:.3} to {:.3} ps", second.window.start / PS, second.window.end / PS);
        assert!(close(second.window.start, centre - 114.3 * PS) && close(second.window.end, centre + 114.3 * PS), "{second:?}");
        assert!(close(second.clearance, 25.0 * PS));
    }

    #[test]
    fn wide_spread_opens_the_window_with_its_ramp() {
        let spreads = [Spread { per_ramp: 0.0, per_delay: 0.0, floor: 20.0 * PS }, Spread { per_ramp: 0.0, per_delay: 0.0, floor: 2.0 * PS }];
        let schedule = hand_schedule(Directions::pulse(Direction::Rise), spreads);
        assert!(schedule.edges[0].from_ramp && close(schedule.edges[0].window.start, 20.0 * PS));
        assert!(!schedule.edges[1].from_ramp);
        let infinite = [Spread { per_ramp: f64::INFINITY, per_delay: 0.0, floor: 0.0 }, spreads[1]];
        let stimulus = Stimulus::at_slew(&SKEWED, 100.0 * PS, 5.0 * PS).unwrap().window(1000.0 * PS, 500.0 * PS);
        assert!(schedule_fails(&stimulus, infinite));
    }

    fn schedule_fails(stimulus: &Stimulus, spreads: [Spread; 2]) -> bool {
        let nominal = [Edge { delay: 50.0 * PS, transition: 30.0 * PS }; 2];
        schedule(stimulus, 100.0 * PS, &nominal, Directions::pulse(Direction::Rise), &spreads, &SKEWED, &STEPPING).is_err()
    }

    #[test]
    fn edge_step_follows_the_faster_transition_in_either_order() {
        let stimulus = Stimulus::at_slew(&SKEWED, 100.0 * PS, 5.0 * PS).unwrap().window(1000.0 * PS, 500.0 * PS);
        let spreads = [Spread { per_ramp: 0.0, per_delay: 0.0, floor: PS }; 2];
        for transitions in [(30.0 * PS, 400.0 * PS), (400.0 * PS, 30.0 * PS)] {
            let nominal = [Edge { delay: 50.0 * PS, transition: transitions.0 }, Edge { delay: 80.0 * PS, transition: transitions.1 }];
            let schedule = schedule(&stimulus, 100.0 * PS, &nominal, Directions::pulse(Direction::Rise), &spreads, &SKEWED, &STEPPING).unwrap();
            assert!(schedule.edges.iter().all(|edge| close(edge.window.step, 0.75 * PS)), "{schedule:?}");
        }

        // held between the step limits
        assert!(close(STEPPING.edge_step(4000.0 * PS), 20.0 * PS));
        assert!(close(STEPPING.edge_step(4.0 * PS), 0.5 * PS));
    }

    fn crossings_at(lower: f64, upper: f64) -> Crossings {
        Crossings { input: 0.0, output: 0.5 * (lower + upper), lower, upper, derate: 1.0 }
    }

    #[test]
    fn edge_window_holds_crossings_clear_of_its_ends() {
        let window = EdgeWindow { window: StepWindow { start: 100.0 * PS, end: 300.0 * PS, step: PS }, clearance: 10.0 * PS, from_ramp: false };
        let epsilon = 1e-3 * PS;

        // either order of the slew crossings, as on a rising and a falling edge
        for (first, second) in [(110.0 * PS + epsilon, 290.0 * PS - epsilon), (290.0 * PS - epsilon, 110.0 * PS + epsilon)] {
            assert!(window.holds(&crossings_at(first, second)));
        }
        assert!(!window.holds(&crossings_at(110.0 * PS - epsilon, 200.0 * PS)));
        assert!(!window.holds(&crossings_at(200.0 * PS, 110.0 * PS - epsilon)));
        assert!(!window.holds(&crossings_at(200.0 * PS, 290.0 * PS + epsilon)));
        assert!(!window.holds(&crossings_at(290.0 * PS + epsilon, 200.0 * PS)));
        assert!(!window.holds(&crossings_at(f64::NAN, 200.0 * PS)));

        // a window that opens with its ramp holds an early edge, never a late one
        let from_ramp = EdgeWindow { from_ramp: true, ..window };
        assert!(from_ramp.holds(&crossings_at(50.0 * PS, 200.0 * PS)));
        assert!(!from_ramp.holds(&crossings_at(50.0 * PS, 290.0 * PS + epsilon)));
    }

    #[test]
    fn schedule_holds_only_when_both_edges_are_inside() {
        let window = StepWindow { start: 100.0 * PS, end: 300.0 * PS, step: PS };
        let edge = EdgeWindow { window, clearance: 10.0 * PS, from_ramp: false };
        let schedule = Schedule { coarse: 20.0 * PS, ramps: [window; 2], edges: [edge; 2] };
        let inside = crossings_at(150.0 * PS, 250.0 * PS);
        let late = crossings_at(150.0 * PS, 290.0 * PS + 1e-3 * PS);
        assert!(schedule.holds(&[inside, inside]));

        // an edge outside its window in either place
        assert!(!schedule.holds(&[late, inside]));
        assert!(!schedule.holds(&[inside, late]));
        assert!(!schedule.holds(&[inside, crossings_at(f64::NAN, 200.0 * PS)]));
    }
}
