// Device bench decks

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::Result;

use super::Size;
use crate::cell::deck::{read_template, render};
use crate::kit::bins::Polarity;

/// Scale vector of a DC sweep of source vg.
pub const SWEEP_VECTOR: &str = "v-sweep";

/// Conditions shared by the session deck and the batch check deck.
#[derive(Debug, Clone)]
pub struct Conditions<'a> {
    pub corner: &'a str,
    pub model_library: &'a Path,
    pub section: &'a str,
    pub temperature: f64,
    pub supply: f64,
    pub gmin: f64,
    /// further `.option` settings, e.g. reltol=1e-4
    pub options: &'a [String],
}

/// Source of the channel current of size `index` (0-based).
pub fn source_name(index: usize) -> String {
    format!("vs{}", index + 1)
}

/// Vector of that current as the data callback names it.
pub fn current_vector(index: usize) -> String {
    format!("{}#branch", source_name(index))
}

/// One source, body source and instance per size, in the order of `sizes`. Both decks take this text, so the
/// mismatch draws of a seed fall on the same transistors. Every current is oriented to be positive.
pub fn instances(sizes: &[Size]) -> String {
    let mut text = String::new();
    for (index, size) in sizes.iter().enumerate() {
        let number = index + 1;
        let source = source_name(index);
        text.push_str(&format!("* {} W {} um L {} um\n", size.device, size.w_um, size.l_um));
        match size.polarity {
            Polarity::N => {
                text.push_str(&format!("{source} s{number} 0 0\n"));
                text.push_str(&format!("vb{number} b{number} 0 0\n"));
                text.push_str(&format!("x{number} supply gate s{number} b{number} {} w={} l={}\n", size.subckt, size.w_um, size.l_um));
            }
            Polarity::P => {
                text.push_str(&format!("{source} 0 s{number} 0\n"));
                text.push_str(&format!("vb{number} 0 b{number} 0\n"));
                text.push_str(&format!("x{number} drain_p gate_p s{number} b{number} {} w={} l={}\n", size.subckt, size.w_um, size.l_um));
            }
        }
    }
    text
}

pub fn saves(sizes: &[Size]) -> String {
    (0..sizes.len()).map(|index| format!("i({})", source_name(index))).collect::<Vec<_>>().join(" ")
}

/// Fields common to both templates.
pub fn fields<'a>(conditions: &Conditions<'a>, sizes: &[Size]) -> BTreeMap<&'a str, String> {
    let mut fields = BTreeMap::new();
    fields.insert("corner", conditions.corner.to_string());
    fields.insert("model_library", conditions.model_library.display().to_string());
    fields.insert("section", conditions.section.to_string());
    fields.insert("temperature", conditions.temperature.to_string());
    fields.insert("gmin", format!("{:e}", conditions.gmin));
    fields.insert("options", conditions.options.iter().map(|option| format!(" {option}")).collect());
    fields.insert("supply", conditions.supply.to_string());
    fields.insert("devices", instances(sizes));
    fields.insert("saves", saves(sizes));
    fields
}

/// The session deck: every size in one netlist, swept by one DC analysis.
pub fn session_deck(template: &Path, conditions: &Conditions, sizes: &[Size]) -> Result<String> {
    render(&read_template(template)?, &fields(conditions, sizes))
}

/// Gate sweep from 0 V to the supply.
pub fn sweep(supply: f64, step: f64) -> String {
    format!("dc vg 0 {supply} {step}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn p_devices_are_mirrored_and_every_current_is_positive() {
        let sizes = [
            Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, Polarity::N),
            Size::new("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, Polarity::P),
        ];
        let text = instances(&sizes);
        eprintln!("{text}");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[1], "vs1 s1 0 0");
        assert_eq!(lines[2], "vb1 b1 0 0");
        assert_eq!(lines[3], "x1 supply gate s1 b1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15");
        assert_eq!(lines[5], "vs2 0 s2 0");
        assert_eq!(lines[6], "vb2 0 b2 0");
        assert_eq!(lines[7], "x2 drain_p gate_p s2 b2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15");
        assert_eq!(saves(&sizes), "i(vs1) i(vs2)");
        assert_eq!(current_vector(1), "vs2#branch");
    }

    #[test]
    fn session_template_takes_every_field() {
        let sizes = [Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, Polarity::N)];
        let conditions = Conditions {
            corner: "tt",
            model_library: Path::new("/kit/sky130.lib.spice"),
            section: "tt",
            temperature: 25.0,
            supply: 1.8,
            gmin: 1e-18,
            options: &[],
        };
        let text = session_deck(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/templates/device_bench.sp")), &conditions, &sizes).unwrap();
        eprintln!("{text}");
        assert!(text.contains(".lib \"/kit/sky130.lib.spice\" tt\n"));
        assert!(text.contains(".temp 25\n"));
        assert!(text.contains(".option gmin=1e-18\n"));
        assert!(text.contains("edp drain_p 0 supply 0 -1\n"));
        assert!(text.contains("egp gate_p 0 gate 0 -1\n"));
        assert!(text.contains("vdd supply 0 1.8\n"));
        assert!(!text.to_ascii_lowercase().contains("seed"), "a seed option in the deck would repeat one draw at every reset");
        assert!(text.trim_end().ends_with(".end"));
        assert_eq!(sweep(1.95, 0.001), "dc vg 0 1.95 0.001");

        // added options follow gmin on the same line
        let options = ["reltol=1e-4".to_string(), "method=gear".to_string()];
        let conditions = Conditions { options: &options, ..conditions };
        let text = session_deck(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/templates/device_bench.sp")), &conditions, &sizes).unwrap();
        assert!(text.contains(".option gmin=1e-18 reltol=1e-4 method=gear\n"));
    }
}
