// Crossings and charge from simulated vectors

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Direction {
    Rise,
    Fall,
}

impl Direction {
    pub fn name(self) -> &'static str {
        match self {
            Direction::Rise => "rise",
            Direction::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Direction {
        match self {
            Direction::Rise => Direction::Fall,
            Direction::Fall => Direction::Rise,
        }
    }
}

/// Input and output direction of the two measured edges of one transient, in time order.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub struct Directions {
    pub input: [Direction; 2],
    pub output: [Direction; 2],
}

impl Directions {
    /// A rising and then a falling input, with `on_rise` the output edge of the rising one.
    pub fn pulse(on_rise: Direction) -> Directions {
        Directions { input: [Direction::Rise, Direction::Fall], output: [on_rise, on_rise.opposite()] }
    }
}

/// Measurement thresholds as fractions of the supply.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub lower_rise: f64,
    pub lower_fall: f64,
    pub upper_rise: f64,
    pub upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &crate::kit::header::Header) -> Thresholds {
        Thresholds {
            input_rise: header.input_threshold_pct_rise / 100.0,
            input_fall: header.input_threshold_pct_fall / 100.0,
            output_rise: header.output_threshold_pct_rise / 100.0,
            output_fall: header.output_threshold_pct_fall / 100.0,
            lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
            lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
            upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
            upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
            slew_derate: header.slew_derate_from_library,
        }
    }

    /// Share of a full input ramp that passes before the input crosses its delay threshold.
    pub fn crossing_share(&self, direction: Direction) -> f64 {
        match direction {
            Direction::Rise => self.input_rise,
            Direction::Fall => 1.0 - self.input_fall,
        }
    }

    /// Full swing of an input ramp whose library slew is `slew`.
    /// The time between the slew thresholds is the slew times the derate, so the
    /// full swing takes that time over the share of the swing between them.
    pub fn ramp(&self, slew: f64, direction: Direction) -> Result<f64> {
        let (lower, upper, names) = match direction {
            Direction::Rise => (
                self.lower_rise,
                self.upper_rise,
                ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"),
            ),
            Direction::Fall => (
                self.lower_fall,
                self.upper_fall,
                ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"),
            ),
        };
        if !(lower >= 0.0 && upper <= 1.0 && upper > lower) {
            bail!(
                "{} {}% and {} {}% do not span part of the swing",
                names.0,
                lower * 100.0,
                names.1,
                upper * 100.0
            );
        }
        if !(self.slew_derate.is_finite() && self.slew_derate > 0.0) {
            bail!("slew_derate_from_library {} is not a positive number", self.slew_derate);
        }
        if !(slew.is_finite() && slew > 0.0) {
            bail!("input slew {slew:e} s is not a positive number");
        }
        Ok(slew * self.slew_derate / (upper - lower))
    }
}

fn check_vectors(time: &[f64], values: &[f64]) -> Result<()> {
    if time.len() != values.len() {
        bail!("time has {} points but the signal {}", time.len(), values.len());
    }
    if time.len() < 2 {
        bail!("a waveform needs at least two points, got {}", time.len());
    }
    if time.windows(2).any(|pair| pair[1] < pair[0]) || values.iter().any(|value| !value.is_finite()) {
        bail!("waveform is not monotonic in time or holds a value that is not finite");
    }
    Ok(())
}

/// First time at or after `after` where the signal crosses `level` in `direction`, linearly interpolated.
pub fn crossing(time: &[f64], values: &[f64], level: f64, direction: Direction, after: f64) -> Result<f64> {
    check_vectors(time, values)?;
    for index in 0..time.len() - 1 {
        let (t0, t1) = (time[index], time[index + 1]);
        if t1 < after {
            continue;
        }
        let (v0, v1) = (values[index], values[index + 1]);
        let crosses = match direction {
            Direction::Rise => v0 < level && v1 >= level,
            Direction::Fall => v0 > level && v1 <= level,
        };
        if !crosses {
            continue;
        }
        let at = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
        if at >= after {
            return Ok(at);
        }
    }
    bail!(
        "no {} crossing of {level:.4} V after {after:.4e} s within the window ending {:.4e} s",
        direction.name(),
        time[time.len() - 1]
    )
}

/// Signal value at time `at`, linearly interpolated.
pub fn value_at(time: &[f64], values: &[f64], at: f64) -> Result<f64> {
    check_vectors(time, values)?;
    if at < time[0] || at > time[time.len() - 1] {
        bail!("time {at:.4e} s lies outside the simulated window");
    }
    let index = time.partition_point(|&t| t <= at).clamp(1, time.len() - 1);
    let (t0, t1) = (time[index - 1], time[index]);
    if t1 == t0 {
        return Ok(values[index]);
    }
    Ok(values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0))
}

/// Integral of the signal from `from` to `to` by the trapezoid rule.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> Result<f64> {
    check_vectors(time, values)?;
    if from < time[0] || to > time[time.len() - 1] || to <= from {
        bail!("integration window {from:.4e} to {to:.4e} s lies outside the simulated window");
    }
    let mut points = vec![(from, value_at(time, values, from)?)];
    for (index, &t) in time.iter().enumerate() {
        if t > from && t < to {
            points.push((t, values[index]));
        }
    }
    points.push((to, value_at(time, values, to)?));
    Ok(points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum())
}

/// Delay and transition of one output edge.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Edge {
    pub delay: f64,
    pub transition: f64,
}

/// Times of the input threshold crossing and the output's threshold and slew crossings of one edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossings {
    pub input: f64,
    pub output: f64,
    pub lower: f64,
    pub upper: f64,
    pub derate: f64,
}

impl Crossings {
    pub fn edge(&self) -> Edge {
        Edge { delay: self.output - self.input, transition: (self.upper - self.lower).abs() / self.derate }
    }

    /// First and last of the output's slew crossings.
    pub fn span(&self) -> (f64, f64) {
        (self.lower.min(self.upper), self.lower.max(self.upper))
    }
}

/// Crossing times of one output edge caused by the input edge that starts at `start`.
pub fn crossings(
    time: &[f64],
    input: &[f64],
    output: &[f64],
    input_direction: Direction,
    output_direction: Direction,
    supply: f64,
    thresholds: &Thresholds,
    start: f64,
) -> Result<Crossings> {
    let input_level = match input_direction {
        Direction::Rise => thresholds.input_rise,
        Direction::Fall => thresholds.input_fall,
    } * supply;
    let (output_level, lower, upper) = match output_direction {
        Direction::Rise => (thresholds.output_rise, thresholds.lower_rise, thresholds.upper_rise),
        Direction::Fall => (thresholds.output_fall, thresholds.lower_fall, thresholds.upper_fall),
    };
    let input_time = crossing(time, input, input_level, input_direction, start)?;
    let output_time = crossing(time, output, output_level * supply, output_direction, start)?;
    let lower_time = crossing(time, output, lower * supply, output_direction, start)?;
    let upper_time = crossing(time, output, upper * supply, output_direction, start)?;
    let transition = match output_direction {
        Direction::Rise => upper_time - lower_time,
        Direction::Fall => lower_time - upper_time,
    };
    if transition <= 0.0 {
        bail!("output {} edge has a non-positive transition", output_direction.name());
    }
    Ok(Crossings { input: input_time, output: output_time, lower: lower_time, upper: upper_time, derate: thresholds.slew_derate })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub const THRESHOLDS: Thresholds = Thresholds {
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        lower_rise: 0.2,
        lower_fall: 0.2,
        upper_rise: 0.8,
        upper_fall: 0.8,
        slew_derate: 1.0,
    };

    #[test]
    fn crossing_interpolates_between_points() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let values = [0.0, 0.2, 1.0, 1.0];
        let at = crossing(&time, &values, 0.6, Direction::Rise, 0.0).unwrap();
        assert!((at - 1.5).abs() < 1e-12, "{at}");
    }

    #[test]
    fn crossing_in_last_interval_and_after_start() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let values = [1.0, 0.0, 1.0, 0.0];
        let first = crossing(&time, &values, 0.25, Direction::Fall, 0.0).unwrap();
        assert!((first - 0.75).abs() < 1e-12);
        let last = crossing(&time, &values, 0.25, Direction::Fall, 1.5).unwrap();
        assert!((last - 2.75).abs() < 1e-12, "{last}");
    }

    #[test]
    fn missing_crossing_fails() {
        let error = crossing(&[0.0, 1.0], &[0.0, 0.4], 0.5, Direction::Rise, 0.0).unwrap_err();
        assert!(error.to_string().contains("no rise crossing"));
        assert!(crossing(&[0.0, 1.0], &[0.0, 1.0], 0.5, Direction::Fall, 0.0).is_err());
    }

    #[test]
    fn garbled_vectors_fail() {
        assert!(crossing(&[0.0, 1.0, 2.0], &[0.0, 1.0], 0.5, Direction::Rise, 0.0).is_err());
        assert!(crossing(&[0.0], &[0.0], 0.5, Direction::Rise, 0.0).is_err());
        assert!(crossing(&[0.0, 1.0], &[0.0, f64::NAN], 0.5, Direction::Rise, 0.0).is_err());
        assert!(crossing(&[1.0, 0.0], &[0.0, 1.0], 0.5, Direction::Rise, 0.0).is_err());
    }

    #[test]
    fn integral_of_a_ramp_matches_hand_value() {
        let time = [0.0, 1.0, 2.0];
        let values = [0.0, 2.0, 2.0];
        let area = integral(&time, &values, 0.5, 2.0).unwrap();
        assert!((area - (0.75 + 2.0)).abs() < 1e-12, "{area}");
        assert!(integral(&time, &values, 0.5, 3.0).is_err());
    }

    // Derate 0.5 and unequal thresholds per edge, so that no threshold stands in for another
    const SKEWED: Thresholds = Thresholds {
        input_rise: 0.4,
        input_fall: 0.6,
        output_rise: 0.45,
        output_fall: 0.55,
        lower_rise: 0.1,
        lower_fall: 0.3,
        upper_rise: 0.9,
        upper_fall: 0.7,
        slew_derate: 0.5,
    };

    #[test]
    fn edge_of_ideal_ramps() {
        // input ramps 0 to 1 V over 1 ns from 1 ns; output ramps 1 to 0 V over 2 ns from 1.5 ns
        let time = [0.0, 1e-9, 1.5e-9, 2e-9, 3.5e-9, 5e-9];
        let input = [0.0, 0.0, 0.5, 1.0, 1.0, 1.0];
        let output = [1.0, 1.0, 1.0, 0.75, 0.0, 0.0];
        let measured = crossings(&time, &input, &output, Direction::Rise, Direction::Fall, 1.0, &THRESHOLDS, 0.5e-9).unwrap().edge();
        assert!((measured.delay - 1.0e-9).abs() < 1e-15, "{measured:?}");
        assert!((measured.transition - 1.2e-9).abs() < 1e-15, "{measured:?}");
        let swapped = crossings(&time, &input, &output, Direction::Rise, Direction::Rise, 1.0, &THRESHOLDS, 0.5e-9);
        assert!(swapped.is_err());
    }

    #[test]
    fn edge_takes_each_threshold_and_the_derate() {
        // 2 V supply; input rises over 1 to 2 ns and falls over 5 to 6 ns,
        // output falls over 1.5 to 3.5 ns and rises over 5.2 to 6.7 ns
        let time = [0.0, 1e-9, 1.5e-9, 2e-9, 3.5e-9, 5e-9, 5.2e-9, 6e-9, 6.7e-9, 8e-9];
        let input = [0.0, 0.0, 1.0, 2.0, 2.0, 2.0, 1.6, 0.0, 0.0, 0.0];
        let output = [2.0, 2.0, 2.0, 1.5, 0.0, 0.0, 0.0, 1.6 / 1.5, 2.0, 2.0];

        // input 40% at 1.4 ns, output 55% at 2.4 ns, 70% to 30% over 0.8 ns
        let fall = crossings(&time, &input, &output, Direction::Rise, Direction::Fall, 2.0, &SKEWED, 0.5e-9).unwrap().edge();
        println!("output fall: {fall:?}");
        assert!((fall.delay - 1.0e-9).abs() < 1e-15, "{fall:?}");
        assert!((fall.transition - 1.6e-9).abs() < 1e-15, "{fall:?}");

        // input 60% at 5.4 ns, output 45% at 5.875 ns, 10% to 90% over 1.2 ns
        let rise = crossings(&time, &input, &output, Direction::Fall, Direction::Rise, 2.0, &SKEWED, 4.5e-9).unwrap().edge();
        println!("output rise: {rise:?}");
        assert!((rise.delay - 0.475e-9).abs() < 1e-15, "{rise:?}");
        assert!((rise.transition - 2.4e-9).abs() < 1e-15, "{rise:?}");
    }

    #[test]
    fn crossing_share_of_each_input_edge() {
        // a falling input crosses 60% after 40% of its ramp
        assert!((SKEWED.crossing_share(Direction::Rise) - 0.4).abs() < 1e-15);
        assert!((SKEWED.crossing_share(Direction::Fall) - 0.4).abs() < 1e-15);
        let thresholds = Thresholds { input_rise: 0.3, input_fall: 0.7, ..SKEWED };
        assert!((thresholds.crossing_share(Direction::Rise) - 0.3).abs() < 1e-15);
        assert!((thresholds.crossing_share(Direction::Fall) - 0.3).abs() < 1e-15);
        let thresholds = Thresholds { input_rise: 0.3, input_fall: 0.6, ..SKEWED };
        assert!((thresholds.crossing_share(Direction::Fall) - 0.4).abs() < 1e-15);
    }

    #[test]
    fn ramp_of_each_edge_matches_hand_values() {
        // 1.2 ns slew at derate 0.5: 0.6 ns between thresholds spanning 50% rising, 40% falling
        let skewed = Thresholds { lower_rise: 0.1, upper_rise: 0.6, lower_fall: 0.3, upper_fall: 0.7, ..SKEWED };
        let rise = skewed.ramp(1.2e-9, Direction::Rise).unwrap();
        let fall = skewed.ramp(1.2e-9, Direction::Fall).unwrap();
        println!("rise ramp {rise:e} s, fall ramp {fall:e} s");
        assert!((rise - 1.2e-9).abs() < 1e-21, "{rise}");
        assert!((fall - 1.5e-9).abs() < 1e-21, "{fall}");

        // kit header: 20% to 80% at derate 1
        let ramp = THRESHOLDS.ramp(1.5e-9, Direction::Fall).unwrap();
        assert!((ramp - 2.5e-9).abs() < 1e-21, "{ramp}");
    }

    #[test]
    fn ramp_refuses_bad_thresholds_and_slews() {
        let error = |thresholds: Thresholds, slew: f64, direction: Direction| {
            thresholds.ramp(slew, direction).unwrap_err().to_string()
        };
        let flat = Thresholds { upper_fall: 0.3, ..SKEWED };
        assert!(error(flat, 1e-9, Direction::Fall).contains("slew_upper_threshold_pct_fall"));
        assert!(flat.ramp(1e-9, Direction::Rise).is_ok());
        let above = Thresholds { upper_rise: 1.01, ..SKEWED };
        assert!(error(above, 1e-9, Direction::Rise).contains("slew_upper_threshold_pct_rise"));
        let below = Thresholds { lower_rise: -0.01, ..SKEWED };
        assert!(error(below, 1e-9, Direction::Rise).contains("slew_lower_threshold_pct_rise"));
        for derate in [0.0, -0.5, f64::NAN] {
            assert!(error(Thresholds { slew_derate: derate, ..SKEWED }, 1e-9, Direction::Rise).contains("slew_derate_from_library"));
        }
        assert!(error(SKEWED, 0.0, Direction::Rise).contains("slew"));
        assert!(SKEWED.ramp(f64::INFINITY, Direction::Fall).is_err());
    }
}
