// Kit Liberty header

use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::Path;

use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};

use super::liberty::{parse_library, Group, Value};

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
    pub tree_type: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Header {
    pub library: String,
    pub technology: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub default_max_transition: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub voltage_map: Vec<(String, f64)>,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

impl Header {
    pub fn read(path: &Path) -> Result<Header> {
        let file = File::open(path)
            .map_err(|error| anyhow!("kit file {} cannot be read: {error}", path.display()))?;

        // Stop at the first cell group, since the header is all that is needed
        let mut text = String::new();
        for line in BufReader::new(file).lines() {
            let line = line
                .map_err(|error| anyhow!("kit file {} cannot be read: {error}", path.display()))?;
            if starts_cell_group(&line) {
                break;
            }
            text.push_str(&line);
            text.push('\n');
        }
        Header::parse(&text).map_err(|error| anyhow!("{}: {error}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Header> {
        let library = parse_library(text, &|kind, _| kind != "cell", true)?;
        let library_name = library.single_name()?;

        // Find the default operating conditions
        let default_operating_conditions =
            text_attribute(&library, "default_operating_conditions")?;
        let mut matching = library.groups("operating_conditions").filter(|group| {
            group.names.len() == 1 && group.names[0].text == default_operating_conditions
        });
        let conditions = match (matching.next(), matching.next()) {
            (Some(group), None) => group,
            (None, _) => bail!("operating_conditions {default_operating_conditions} named by default_operating_conditions is not in the header"),
            (Some(_), Some(second)) => bail!("line {}: operating_conditions {default_operating_conditions} is given twice", second.line),
        };
        let operating_conditions = OperatingConditions {
            name: default_operating_conditions.clone(),
            process: number_attribute(conditions, "process")?,
            temperature: number_attribute(conditions, "temperature")?,
            voltage: number_attribute(conditions, "voltage")?,
            tree_type: text_attribute(conditions, "tree_type")?,
        };

        // Read technology, written either as a complex or a simple attribute
        let technology = match (
            library.complex("technology").collect::<Vec<_>>().as_slice(),
            library.simple("technology")?,
        ) {
            ([], Some(value)) => value.text.clone(),
            ([(args, line)], None) => match args {
                [value] => value.text.clone(),
                _ => bail!("line {line}: attribute technology must have one value"),
            },
            ([], None) => bail!("attribute technology is missing from the library header"),
            _ => bail!("attribute technology is given twice"),
        };

        let capacitive_load_unit = match library
            .complex("capacitive_load_unit")
            .collect::<Vec<_>>()
            .as_slice()
        {
            [([scale, unit], line)] => (
                parse_number("capacitive_load_unit", scale, *line)?,
                unit.text.clone(),
            ),
            [(_, line)] => {
                bail!("line {line}: attribute capacitive_load_unit must have a value and a unit")
            }
            [] => bail!("attribute capacitive_load_unit is missing from the library header"),
            _ => bail!("attribute capacitive_load_unit is given twice"),
        };

        // Keep the voltage map in file order
        let mut voltage_map: Vec<(String, f64)> = Vec::new();
        for (args, line) in library.complex("voltage_map") {
            let [name, voltage] = args else {
                bail!("line {line}: attribute voltage_map must have a name and a voltage");
            };
            if voltage_map.iter().any(|(known, _)| *known == name.text) {
                bail!("line {line}: voltage_map {} is given twice", name.text);
            }
            voltage_map.push((
                name.text.clone(),
                parse_number("voltage_map", voltage, line)?,
            ));
        }
        if voltage_map.is_empty() {
            bail!("attribute voltage_map is missing from the library header");
        }

        let header = Header {
            library: library_name,
            technology,
            delay_model: text_attribute(&library, "delay_model")?,
            time_unit: text_attribute(&library, "time_unit")?,
            voltage_unit: text_attribute(&library, "voltage_unit")?,
            current_unit: text_attribute(&library, "current_unit")?,
            leakage_power_unit: text_attribute(&library, "leakage_power_unit")?,
            pulling_resistance_unit: text_attribute(&library, "pulling_resistance_unit")?,
            capacitive_load_unit,
            default_max_transition: number_attribute(&library, "default_max_transition")?,
            default_operating_conditions,
            operating_conditions,
            nom_process: number_attribute(&library, "nom_process")?,
            nom_temperature: number_attribute(&library, "nom_temperature")?,
            nom_voltage: number_attribute(&library, "nom_voltage")?,
            voltage_map,
            input_threshold_pct_rise: number_attribute(&library, "input_threshold_pct_rise")?,
            input_threshold_pct_fall: number_attribute(&library, "input_threshold_pct_fall")?,
            output_threshold_pct_rise: number_attribute(&library, "output_threshold_pct_rise")?,
            output_threshold_pct_fall: number_attribute(&library, "output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: number_attribute(
                &library,
                "slew_lower_threshold_pct_rise",
            )?,
            slew_lower_threshold_pct_fall: number_attribute(
                &library,
                "slew_lower_threshold_pct_fall",
            )?,
            slew_upper_threshold_pct_rise: number_attribute(
                &library,
                "slew_upper_threshold_pct_rise",
            )?,
            slew_upper_threshold_pct_fall: number_attribute(
                &library,
                "slew_upper_threshold_pct_fall",
            )?,
            slew_derate_from_library: number_attribute(&library, "slew_derate_from_library")?,
        };

        // Check the units now, so a bad one is reported by the reader
        header.time_scale()?;
        header.capacitance_scale()?;
        header.leakage_scale()?;
        Ok(header)
    }

    pub fn time_scale(&self) -> Result<f64> {
        unit_scale("time_unit", &self.time_unit, "s")
    }

    pub fn capacitance_scale(&self) -> Result<f64> {
        let (multiplier, unit) = &self.capacitive_load_unit;
        let farads = match unit.to_ascii_lowercase().as_str() {
            "pf" => 1e-12,
            "ff" => 1e-15,
            _ => bail!("attribute capacitive_load_unit has unknown unit {unit:?} (pf or ff)"),
        };
        if !(multiplier.is_finite() && *multiplier > 0.0) {
            bail!("attribute capacitive_load_unit has scale {multiplier}, which must be positive");
        }
        Ok(multiplier * farads)
    }

    pub fn leakage_scale(&self) -> Result<f64> {
        unit_scale("leakage_power_unit", &self.leakage_power_unit, "W")
    }

    pub fn voltage(&self, name: &str) -> Result<f64> {
        match self.voltage_map.iter().find(|(known, _)| known == name) {
            Some((_, voltage)) => Ok(*voltage),
            None => {
                let names: Vec<&str> = self
                    .voltage_map
                    .iter()
                    .map(|(known, _)| known.as_str())
                    .collect();
                bail!(
                    "voltage_map of {} has no {name} (it has {})",
                    self.library,
                    names.join(", ")
                )
            }
        }
    }
}

fn starts_cell_group(line: &str) -> bool {
    line.trim_start()
        .strip_prefix("cell")
        .is_some_and(|rest| rest.trim_start().starts_with('('))
}

fn text_attribute(group: &Group, name: &str) -> Result<String> {
    match group.simple(name)? {
        Some(value) => Ok(value.text.clone()),
        None => bail!("attribute {name} is missing from the {} group", group.kind),
    }
}

fn number_attribute(group: &Group, name: &str) -> Result<f64> {
    match group.simple(name)? {
        Some(value) => parse_number(name, value, group.simple_line(name).unwrap_or(group.line)),
        None => bail!("attribute {name} is missing from the {} group", group.kind),
    }
}

fn parse_number(name: &str, value: &Value, line: usize) -> Result<f64> {
    match value.text.trim().parse::<f64>() {
        Ok(number) if number.is_finite() => Ok(number),
        _ => bail!(
            "line {line}: attribute {name} has {:?}, which is not a number",
            value.text
        ),
    }
}

/// Converts a unit such as "10ps" or "1nW" into the base unit.
fn unit_scale(attribute: &str, text: &str, base: &str) -> Result<f64> {
    let unknown = || anyhow!("attribute {attribute} has unknown unit {text:?}");
    let digits = text
        .find(|character: char| !(character.is_ascii_digit() || character == '.'))
        .ok_or_else(unknown)?;
    let (number, unit) = text.split_at(digits);
    let multiplier: f64 = number.parse().map_err(|_| unknown())?;
    if multiplier <= 0.0 {
        return Err(unknown());
    }
    let prefix = unit.strip_suffix(base).ok_or_else(unknown)?;

    // Divide for small prefixes so that 1ns gives exactly the double nearest 1e-9
    let scaled = match prefix {
        "" => multiplier,
        "m" => multiplier / 1e3,
        "u" => multiplier / 1e6,
        "n" => multiplier / 1e9,
        "p" => multiplier / 1e12,
        "f" => multiplier / 1e15,
        _ => return Err(unknown()),
    };
    Ok(scaled)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn scales_time_units() {
        eprintln!("time_unit scales and an unknown unit");
        assert_eq!(unit_scale("time_unit", "1ns", "s").unwrap(), 1e-9);
        assert_eq!(unit_scale("time_unit", "1ps", "s").unwrap(), 1e-12);
        assert_eq!(unit_scale("time_unit", "10ps", "s").unwrap(), 1e-11);
        assert_eq!(unit_scale("time_unit", "100ps", "s").unwrap(), 1e-10);
        for text in ["1fortnight", "ns", "1nW", "0ns", "1 ns", "1Ns", ""] {
            let error = unit_scale("time_unit", text, "s").unwrap_err().to_string();
            assert!(error.contains("time_unit"), "{text}: {error}");
        }
    }

    #[test]
    fn scales_leakage_units() {
        eprintln!("leakage_power_unit scales and an unknown unit");
        assert_eq!(unit_scale("leakage_power_unit", "1nW", "W").unwrap(), 1e-9);
        assert_eq!(unit_scale("leakage_power_unit", "1pW", "W").unwrap(), 1e-12);
        assert_eq!(unit_scale("leakage_power_unit", "1uW", "W").unwrap(), 1e-6);
        assert_eq!(unit_scale("leakage_power_unit", "1mW", "W").unwrap(), 1e-3);
        assert!(unit_scale("leakage_power_unit", "1nA", "W").is_err());
        assert!(unit_scale("leakage_power_unit", "1kW", "W").is_err());
    }

    #[test]
    fn detects_cell_group_lines() {
        eprintln!("cell group line detection");
        assert!(starts_cell_group(
            "    cell (\"sky130_fd_sc_hd__a2111o_1\") {"
        ));
        assert!(starts_cell_group("cell(x) {"));
        assert!(!starts_cell_group("    cell_footprint : \"x\";"));
        assert!(!starts_cell_group("    cell_leakage_power : 0.1;"));
    }
}
