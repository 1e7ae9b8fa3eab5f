// Cell bench deck

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};

use super::measure::{Direction, Thresholds};

/// Fills {{key}} fields of a deck template; an unknown or unused field is an error.
pub fn render(template: &str, fields: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("template field opened but not closed");
        };
        let key = after[..end].trim();
        let Some(value) = fields.get(key) else {
            bail!("template field {key} has no value");
        };
        out.push_str(value);
        used.insert(key.to_string());
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for key in fields.keys() {
        if !used.contains(*key) {
            bail!("template has no field {key}");
        }
    }
    Ok(out)
}

pub fn read_template(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read deck template {}", path.display()))
}

/// Per-sample commands: the only place that sets the mismatch switch.
/// A sample draws its own mismatch from its seed; the nominal sample turns the switch off.
pub fn sample_commands(switch: &str, seed: Option<u64>) -> Vec<String> {
    match seed {
        Some(seed) => vec![format!("setseed {seed}"), format!("alterparam {switch}=1"), "reset".to_string()],
        None => vec![format!("alterparam {switch}=0"), "reset".to_string()],
    }
}

/// Source name of an input pin.
pub fn source_name(pin: &str) -> String {
    format!("v{}", pin.to_ascii_lowercase())
}

/// A pulse that holds one level: a side input or a DC state.
pub fn hold(pin: &str, level: f64) -> String {
    format!("alter @{}[pulse] = [ {level:e} {level:e} 0 1e-12 1e-12 1 2 ]", source_name(pin))
}

/// Closing edge and data change that an enable arc puts ahead of each of its measured edges.
/// The enable falls over `close_ramp`, the data input changes over `data_ramp` a settling time
/// later, and the measured edge follows after a second settling time.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Preamble {
    pub close_ramp: f64,
    pub settle: f64,
    pub data_ramp: f64,
}

impl Preamble {
    pub fn length(&self) -> f64 {
        self.close_ramp + 2.0 * self.settle + self.data_ramp
    }
}

/// Input edge timing of one transient: the first measured ramp at `start`, the second after
/// `width`. On a pulse drive `rise_ramp` rises and `fall_ramp` falls. On an enable drive both
/// measured ramps rise, and `width` holds the preamble of the second one.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Stimulus {
    pub start: f64,
    pub rise_ramp: f64,
    pub fall_ramp: f64,
    pub width: f64,
    pub stop: f64,
    pub max_step: f64,
    #[serde(default)]
    pub preamble: Option<Preamble>,
}

impl Stimulus {
    /// Ramps of one library slew, starting at 20 ps, with no time between or after them yet.
    pub fn at_slew(thresholds: &Thresholds, slew: f64, max_step: f64) -> Result<Stimulus> {
        let rise_ramp = thresholds.ramp(slew, Direction::Rise)?;
        let fall_ramp = thresholds.ramp(slew, Direction::Fall)?;
        let start = 20e-12;
        Ok(Stimulus { start, rise_ramp, fall_ramp, width: 0.0, stop: start + rise_ramp + fall_ramp, max_step, preamble: None })
    }

    /// Two rising ramps of one library slew on the enable, each after its preamble, the first
    /// preamble starting at 20 ps.
    pub fn enable_at_slew(thresholds: &Thresholds, slew: f64, max_step: f64, preamble: Preamble) -> Result<Stimulus> {
        let ramp = thresholds.ramp(slew, Direction::Rise)?;
        let lead = preamble.length();
        if !(preamble.close_ramp > 0.0 && preamble.data_ramp > 0.0 && preamble.settle > 0.0 && lead.is_finite()) {
            bail!("enable preamble {preamble:?} needs positive ramps and settling time");
        }
        let start = 20e-12 + lead;
        Ok(Stimulus { start, rise_ramp: ramp, fall_ramp: ramp, width: lead, stop: start + ramp + lead + ramp, max_step, preamble: Some(preamble) })
    }

    /// The same ramps with `width` between them, besides any preamble, and `tail` after the second one.
    pub fn window(&self, width: f64, tail: f64) -> Stimulus {
        let width = width + self.lead();
        let stop = self.start + self.rise_ramp + width + self.fall_ramp + tail;
        Stimulus { width, stop, ..*self }
    }

    /// The same edges with the preamble's closing ramp replaced, every gap kept.
    pub fn with_close_ramp(&self, close_ramp: f64) -> Result<Stimulus> {
        let Some(preamble) = self.preamble else {
            bail!("a pulse stimulus has no closing ramp");
        };
        if !(close_ramp.is_finite() && close_ramp > 0.0) {
            bail!("closing ramp {close_ramp:e} s is not a positive time");
        }
        let shift = close_ramp - preamble.close_ramp;
        Ok(Stimulus {
            start: self.start + shift,
            width: self.width + shift,
            stop: self.stop + 2.0 * shift,
            preamble: Some(Preamble { close_ramp, ..preamble }),
            ..*self
        })
    }

    /// Time that the preamble takes ahead of each measured edge; none on a pulse drive.
    pub fn lead(&self) -> f64 {
        self.preamble.map_or(0.0, |preamble| preamble.length())
    }

    pub fn rise_start(&self) -> f64 {
        self.start
    }

    pub fn rise_end(&self) -> f64 {
        self.start + self.rise_ramp
    }

    pub fn fall_start(&self) -> f64 {
        self.start + self.rise_ramp + self.width
    }

    pub fn fall_end(&self) -> f64 {
        self.fall_start() + self.fall_ramp
    }

    /// Start and end of the measured input ramps, in time order.
    pub fn ramps(&self) -> [(f64, f64); 2] {
        [(self.rise_start(), self.rise_end()), (self.fall_start(), self.fall_end())]
    }

    /// Start and end of the enable's closing ramp ahead of each measured edge.
    pub fn closings(&self) -> Result<[(f64, f64); 2]> {
        let Some(preamble) = self.preamble else {
            bail!("a pulse stimulus does not close a latch");
        };
        let lead = preamble.length();
        let closing = |start: f64| (start - lead, start - lead + preamble.close_ramp);
        Ok([closing(self.rise_start()), closing(self.fall_start())])
    }

    /// Rising then falling ramp on the switching input, each a full swing.
    pub fn pulse(&self, pin: &str, high: f64) -> String {
        format!(
            "alter @{}[pulse] = [ 0 {high:e} {:e} {:e} {:e} {:e} {:e} ]",
            source_name(pin),
            self.start,
            self.rise_ramp,
            self.fall_ramp,
            self.width,
            self.stop * 2.0
        )
    }

    /// Enable and data sources of an enable drive. The enable is a pulse of two periods that
    /// closes fast and opens on the measured ramp. The data input rises inside the first
    /// closed time and falls inside the second, so the first opening raises the output from a
    /// stored low and the second lowers it from a stored high.
    pub fn enable_pulses(&self, enable: &str, data: &str, high: f64) -> Result<[String; 2]> {
        let Some(preamble) = self.preamble else {
            bail!("an enable drive needs a stimulus with a preamble");
        };
        if self.fall_ramp != self.rise_ramp {
            bail!("both measured ramps of an enable drive rise, so they must be equal, got {:e} s and {:e} s", self.rise_ramp, self.fall_ramp);
        }
        let lead = preamble.length();
        let period = self.rise_ramp + self.width;
        let closing = self.start - lead;
        let enable_line = format!(
            "alter @{}[pulse] = [ {high:e} 0 {closing:e} {:e} {:e} {:e} {period:e} ]",
            source_name(enable),
            preamble.close_ramp,
            self.rise_ramp,
            lead - preamble.close_ramp
        );
        let data_line = format!(
            "alter @{}[pulse] = [ 0 {high:e} {:e} {:e} {:e} {:e} {:e} ]",
            source_name(data),
            closing + preamble.close_ramp + preamble.settle,
            preamble.data_ramp,
            preamble.data_ramp,
            period - preamble.data_ramp,
            self.stop * 2.0
        );
        Ok([enable_line, data_line])
    }

    pub fn tran(&self) -> String {
        format!("tran {:e} {:e} 0 {:e}", self.max_step, self.stop, self.max_step)
    }
}

pub fn load(farads: f64) -> String {
    format!("alter cload {farads:e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_fills_every_field() {
        let mut fields = BTreeMap::new();
        fields.insert("cell", "inv".to_string());
        fields.insert("load", "1f".to_string());
        let text = render("* {{cell}}\nC1 y 0 {{ load }}\n", &fields).unwrap();
        assert_eq!(text, "* inv\nC1 y 0 1f\n");
    }

    #[test]
    fn render_refuses_missing_and_unused_fields() {
        let mut fields = BTreeMap::new();
        fields.insert("cell", "inv".to_string());
        assert!(render("{{cell}} {{load}}", &fields).unwrap_err().to_string().contains("load"));
        fields.insert("load", "1f".to_string());
        assert!(render("{{cell}}", &fields).unwrap_err().to_string().contains("load"));
        assert!(render("{{cell", &fields).is_err());
    }

    #[test]
    fn switch_is_on_for_samples_only() {
        let sample = sample_commands("mc_mm_switch", Some(7));
        assert_eq!(sample, ["setseed 7", "alterparam mc_mm_switch=1", "reset"]);
        let nominal = sample_commands("mc_mm_switch", None);
        assert_eq!(nominal, ["alterparam mc_mm_switch=0", "reset"]);
    }

    #[test]
    fn stimulus_takes_each_ramp_from_the_thresholds() {
        // derate 0.5, 10% to 60% rising and 30% to 70% falling: 1.2 ns and 1.5 ns for a 1.2 ns slew
        let thresholds = Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            lower_rise: 0.1,
            lower_fall: 0.3,
            upper_rise: 0.6,
            upper_fall: 0.7,
            slew_derate: 0.5,
        };
        let stimulus = Stimulus::at_slew(&thresholds, 1.2e-9, 5e-12).unwrap().window(1e-9, 2e-9);
        println!("{stimulus:?}");
        assert!((stimulus.rise_ramp - 1.2e-9).abs() < 1e-21);
        assert!((stimulus.fall_ramp - 1.5e-9).abs() < 1e-21);
        assert!((stimulus.rise_end() - 1.22e-9).abs() < 1e-21);
        assert!((stimulus.fall_start() - 2.22e-9).abs() < 1e-21);
        assert!((stimulus.fall_end() - 3.72e-9).abs() < 1e-21);
        assert!((stimulus.stop - 5.72e-9).abs() < 1e-21);
        assert_eq!(
            stimulus.pulse("A", 1.8),
            format!("alter @va[pulse] = [ 0 1.8e0 2e-11 {:e} {:e} 1e-9 {:e} ]", stimulus.rise_ramp, stimulus.fall_ramp, 2.0 * stimulus.stop)
        );

        let garbled = Thresholds { slew_derate: f64::NAN, ..thresholds };
        assert!(Stimulus::at_slew(&garbled, 1.2e-9, 5e-12).is_err());
    }

    #[test]
    fn enable_stimulus_keeps_its_preamble_ahead_of_each_opening() {
        // kit thresholds: a 60 ps slew is a 100 ps ramp
        let thresholds = crate::cell::measure::tests::THRESHOLDS;
        let preamble = Preamble { close_ramp: 20e-12, settle: 400e-12, data_ramp: 20e-12 };
        let stimulus = Stimulus::enable_at_slew(&thresholds, 60e-12, 5e-12, preamble).unwrap().window(300e-12, 200e-12);
        println!("{stimulus:?}");
        let close = |a: f64, b: f64| (a - b).abs() < 1e-21;
        assert!(close(stimulus.lead(), 840e-12));
        assert!(close(stimulus.rise_ramp, 100e-12) && close(stimulus.fall_ramp, 100e-12));
        assert!(close(stimulus.rise_start(), 860e-12) && close(stimulus.fall_start(), 2100e-12));
        assert!(close(stimulus.stop, 2400e-12));
        let [first, second] = stimulus.closings().unwrap();
        assert!(close(first.0, 20e-12) && close(first.1, 40e-12) && close(second.0, 1260e-12) && close(second.1, 1280e-12));

        // a slower closing ramp moves both openings and keeps every gap
        let slower = stimulus.with_close_ramp(120e-12).unwrap();
        assert!(close(slower.rise_start(), 960e-12) && close(slower.fall_start(), 2300e-12) && close(slower.stop, 2600e-12));
        let [first, second] = slower.closings().unwrap();
        assert!(close(first.0, 20e-12) && close(second.0, 1360e-12) && close(second.1, 1480e-12));
        assert!(stimulus.with_close_ramp(0.0).is_err());
        assert!(stimulus.with_close_ramp(f64::NAN).is_err());

        // a pulse stimulus keeps its width and has no closing
        let pulse = Stimulus::at_slew(&thresholds, 60e-12, 5e-12).unwrap();
        assert_eq!(pulse.window(300e-12, 200e-12).width, 300e-12);
        assert!(pulse.closings().is_err() && pulse.with_close_ramp(20e-12).is_err());
        assert!(pulse.enable_pulses("SLEEP_B", "D", 1.8).is_err());

        // unequal ramps or a preamble without time are refused
        let skewed = Stimulus { fall_ramp: 90e-12, ..stimulus };
        assert!(skewed.enable_pulses("SLEEP_B", "D", 1.8).unwrap_err().to_string().contains("must be equal"));
        let instant = Preamble { settle: 0.0, ..preamble };
        assert!(Stimulus::enable_at_slew(&thresholds, 60e-12, 5e-12, instant).is_err());
    }
}
