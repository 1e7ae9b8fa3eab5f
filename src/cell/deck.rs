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

/// Input edge timing of one transient: a rising ramp at `start`, a falling ramp after `width`.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Stimulus {
    pub start: f64,
    pub rise_ramp: f64,
    pub fall_ramp: f64,
    pub width: f64,
    pub stop: f64,
    pub max_step: f64,
}

impl Stimulus {
    /// Ramps of one library slew, starting at 20 ps, with no time between or after them yet.
    pub fn at_slew(thresholds: &Thresholds, slew: f64, max_step: f64) -> Result<Stimulus> {
        let rise_ramp = thresholds.ramp(slew, Direction::Rise)?;
        let fall_ramp = thresholds.ramp(slew, Direction::Fall)?;
        let start = 20e-12;
        Ok(Stimulus { start, rise_ramp, fall_ramp, width: 0.0, stop: start + rise_ramp + fall_ramp, max_step })
    }

    /// The same ramps with `width` between them and `tail` after the falling one.
    pub fn window(&self, width: f64, tail: f64) -> Stimulus {
        let stop = self.start + self.rise_ramp + width + self.fall_ramp + tail;
        Stimulus { width, stop, ..*self }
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
}
