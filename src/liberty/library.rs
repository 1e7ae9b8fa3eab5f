// Library header

use std::fmt::Write;

use anyhow::{anyhow, bail, Result};

use super::{number, numbers};
use crate::cell::measure::{Direction, Thresholds};
use crate::kit::header::Header;

pub const DELAY_TEMPLATE: &str = "igrav_delay";
pub const CONSTRAINT_TEMPLATE: &str = "igrav_constraint";
pub const PULSE_TEMPLATE: &str = "igrav_pulse";
pub const WAVEFORM_NAME: &str = "ramp";

pub fn header_text(header: &Header, library_name: &str) -> Result<String> {
    if library_name.is_empty() || !library_name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("library name \"{library_name}\" must be letters, digits and underscores");
    }
    if !header.default_max_transition.is_finite() || header.default_max_transition <= 0.0 {
        bail!("{}: default_max_transition {} is not positive", header.library, header.default_max_transition);
    }
    let fractions = Thresholds::from_header(header);

    let mut text = String::new();
    let conditions = &header.operating_conditions;
    writeln!(text, "library (\"{library_name}\") {{")?;

    // Units and conventions
    writeln!(text, "    technology (\"{}\");", header.technology)?;
    writeln!(text, "    delay_model : \"{}\";", header.delay_model)?;
    writeln!(text, "    time_unit : \"{}\";", header.time_unit)?;
    writeln!(text, "    voltage_unit : \"{}\";", header.voltage_unit)?;
    writeln!(text, "    current_unit : \"{}\";", header.current_unit)?;
    writeln!(text, "    leakage_power_unit : \"{}\";", header.leakage_power_unit)?;
    writeln!(text, "    pulling_resistance_unit : \"{}\";", header.pulling_resistance_unit)?;
    writeln!(
        text,
        "    capacitive_load_unit ({}, \"{}\");",
        number(header.capacitive_load_unit.0),
        header.capacitive_load_unit.1
    )?;
    writeln!(text, "    default_max_transition : {};", number(header.default_max_transition))?;

    // Operating conditions
    writeln!(text, "    nom_process : {};", number(header.nom_process))?;
    writeln!(text, "    nom_temperature : {};", number(header.nom_temperature))?;
    writeln!(text, "    nom_voltage : {};", number(header.nom_voltage))?;
    writeln!(text, "    operating_conditions (\"{}\") {{", conditions.name)?;
    writeln!(text, "        process : {};", number(conditions.process))?;
    writeln!(text, "        temperature : {};", number(conditions.temperature))?;
    writeln!(text, "        voltage : {};", number(conditions.voltage))?;
    writeln!(text, "        tree_type : \"{}\";", conditions.tree_type)?;
    writeln!(text, "    }}")?;
    writeln!(text, "    default_operating_conditions : \"{}\";", header.default_operating_conditions)?;
    for (name, voltage) in &header.voltage_map {
        writeln!(text, "    voltage_map (\"{name}\", {});", number(*voltage))?;
    }

    // Thresholds
    let thresholds = [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
    ];
    for (name, value) in thresholds {
        writeln!(text, "    {name} : {};", number(value))?;
    }

    // Table templates
    writeln!(text, "    lu_table_template (\"{DELAY_TEMPLATE}\") {{")?;
    writeln!(text, "        variable_1 : input_net_transition;")?;
    writeln!(text, "        variable_2 : total_output_net_capacitance;")?;
    writeln!(text, "    }}")?;
    writeln!(text, "    lu_table_template (\"{CONSTRAINT_TEMPLATE}\") {{")?;
    writeln!(text, "        variable_1 : related_pin_transition;")?;
    writeln!(text, "        variable_2 : constrained_pin_transition;")?;
    writeln!(text, "    }}")?;
    writeln!(text, "    lu_table_template (\"{PULSE_TEMPLATE}\") {{")?;
    writeln!(text, "        variable_1 : related_pin_transition;")?;
    writeln!(text, "    }}")?;
    writeln!(text, "    lu_table_template (\"driver_waveform_template\") {{")?;
    writeln!(text, "        variable_1 : input_net_transition;")?;
    writeln!(text, "        variable_2 : normalized_voltage;")?;
    writeln!(text, "    }}")?;

    // Driver waveform of the bench ramp. It is linear in slew and voltage, so two slews
    // describe it exactly; the upper one is the header's default_max_transition.
    let slews = [header.default_max_transition / 100.0, header.default_max_transition];
    let voltages = [0.0, 0.5, 1.0];
    writeln!(text, "    normalized_driver_waveform (\"driver_waveform_template\") {{")?;
    writeln!(text, "        driver_waveform_name : \"{WAVEFORM_NAME}\";")?;
    writeln!(text, "        index_1 (\"{}\");", numbers(&slews))?;
    writeln!(text, "        index_2 (\"{}\");", numbers(&voltages))?;
    let mut rows = Vec::new();
    for slew in slews {
        let ramp = driver_ramp(header, &fractions, slew)?;
        let times: Vec<f64> = voltages.iter().map(|voltage| voltage * ramp).collect();
        rows.push(format!("\"{}\"", numbers(&times)));
    }
    writeln!(text, "        values ({});", rows.join(", \\\n            "))?;
    writeln!(text, "    }}")?;
    Ok(text)
}

/// Full swing of the bench ramp at one slew. The cells name one waveform for both
/// edges, so the rising and the falling ramp must agree.
fn driver_ramp(header: &Header, thresholds: &Thresholds, slew: f64) -> Result<f64> {
    let rise = thresholds.ramp(slew, Direction::Rise).map_err(|error| anyhow!("{}: {error}", header.library))?;
    let fall = thresholds.ramp(slew, Direction::Fall).map_err(|error| anyhow!("{}: {error}", header.library))?;
    if (rise - fall).abs() > 1e-9 * rise {
        bail!(
            "{}: at slew {slew} the input ramp takes {rise:e} rising but {fall:e} falling, and one driver waveform cannot serve both",
            header.library
        );
    }
    Ok(rise)
}
