// Cell bench deck

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};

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
    pub ramp: f64,
    pub width: f64,
    pub stop: f64,
    pub max_step: f64,
}

impl Stimulus {
    pub fn rise_start(&self) -> f64 {
        self.start
    }

    pub fn fall_start(&self) -> f64 {
        self.start + self.ramp + self.width
    }

    /// Rising then falling ramp on the switching input, full swing in `ramp`.
    pub fn pulse(&self, pin: &str, high: f64) -> String {
        format!(
            "alter @{}[pulse] = [ 0 {high:e} {:e} {:e} {:e} {:e} {:e} ]",
            source_name(pin),
            self.start,
            self.ramp,
            self.ramp,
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
}
