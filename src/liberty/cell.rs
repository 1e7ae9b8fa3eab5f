// Cell group

use std::collections::{BTreeMap, BTreeSet, HashMap, HashSet};
use std::fmt::Write;

use anyhow::{anyhow, bail, Result};

use super::constraint::{self, ConstraintTable, Constraints};
use super::function::{vector, Expression};
use super::{attribute_value, number, numbers, DELAY_TEMPLATE, PULSE_TEMPLATE, WAVEFORM_NAME};
use crate::kit::header::Header;
use crate::kit::liberty::{CellStructure, Pin, Timing};
use crate::samples::Row;
use crate::stats;

/// Least number of samples on each side of the mean for a semi-deviation.
pub const MIN_SIDE_SAMPLES: usize = 2;

const EDGES: [&str; 2] = ["rise", "fall"];
const CELL_OWN: [&str; 5] =
    ["area", "cell_leakage_power", "driver_waveform", "driver_waveform_rise", "driver_waveform_fall"];
const PIN_OWN: [&str; 6] =
    ["direction", "function", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"];

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
struct Key<'a> {
    quantity: &'a str,
    pin: &'a str,
    related_pin: &'a str,
    edge: &'a str,
    related_edge: &'a str,
    when: &'a str,
    slew: u64,
    load: u64,
    sample: u32,
}

/// Delay and transition rows of one cell, indexed by grid point and sample.
struct Measurements<'a> {
    cell: &'a str,
    points: HashMap<Key<'a>, f64>,
    slews: Vec<f64>,
    loads: Vec<f64>,
    samples: Vec<u32>,
    views: Views,
    used: HashSet<Key<'a>>,
}

/// Which tables a cell file holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Views {
    /// NLDM tables of the nominal sample and LVF sigma tables, early and late, of the Monte Carlo
    Sigma,
    /// NLDM tables of the nominal sample alone, from samples that hold nothing else
    NominalOnly,
}

/// Values by slew (rows) and load (columns)
type Table = Vec<Vec<f64>>;

/// The twelve tables of a delay group or the constraint tables of a constraint group, in the header's units.
struct TimingTables {
    nominal: Vec<(&'static str, Table)>,
    sigma: Vec<(&'static str, Table, Table)>,
    constraints: Vec<ConstraintTable>,
}

pub fn cell_text(structure: &CellStructure, rows: &[Row], header: &Header, area_um2: f64, views: Views) -> Result<String> {
    let cell = structure.name.as_str();
    if !(area_um2.is_finite() && area_um2 > 0.0) {
        bail!("cell {cell}: area {area_um2} um2 is not positive");
    }
    let time_scale = header.time_scale()?;
    let capacitance_scale = header.capacitance_scale()?;
    let leakage_scale = header.leakage_scale()?;

    // Check the static rows
    check_rows(structure, rows)?;
    check_levels(structure, rows, header)?;
    let leakage = leakage_states(structure, rows)?;
    let capacitances = pin_capacitances(structure, rows)?;
    let max_loads = max_loads(structure, rows)?;

    // Build the timing tables
    let mut measurements = Measurements::new(cell, rows, views)?;
    let mut constraints = Constraints::new(cell, rows)?;
    let mut timing_tables = Vec::new();
    for pin in &structure.pins {
        let mut pin_tables = Vec::new();
        for timing in &pin.timings {
            let tables = if constraint::is_constraint(&timing.timing_type) {
                let constraints = constraints.tables(structure, pin, timing, time_scale)?;
                TimingTables { nominal: Vec::new(), sigma: Vec::new(), constraints }
            } else {
                measurements.tables(pin, timing, time_scale)?
            };
            pin_tables.push(tables);
        }
        timing_tables.push(pin_tables);
    }
    measurements.check_all_used(rows)?;
    constraints.check_all_used()?;

    // Write the cell group
    let mut text = String::new();
    writeln!(text, "    cell (\"{cell}\") {{")?;
    writeln!(text, "        area : {};", number(area_um2))?;
    let leakage_values: Vec<f64> = leakage.iter().map(|(_, watts)| watts / leakage_scale).collect();
    writeln!(text, "        cell_leakage_power : {};", number(stats::mean(&leakage_values)?))?;
    for (name, value) in carried(&structure.attributes, &CELL_OWN) {
        writeln!(text, "        {name} : {};", attribute_value(value))?;
    }
    writeln!(text, "        driver_waveform_rise : \"{WAVEFORM_NAME}\";")?;
    writeln!(text, "        driver_waveform_fall : \"{WAVEFORM_NAME}\";")?;

    // Write leakage states and supplies
    for ((when, _), value) in leakage.iter().zip(&leakage_values) {
        writeln!(text, "        leakage_power () {{")?;
        writeln!(text, "            when : \"{when}\";")?;
        writeln!(text, "            value : {};", number(*value))?;
        writeln!(text, "        }}")?;
    }
    for pg_pin in &structure.pg_pins {
        writeln!(text, "        pg_pin (\"{}\") {{", pg_pin.name)?;
        writeln!(text, "            pg_type : \"{}\";", pg_pin.pg_type)?;
        writeln!(text, "            voltage_name : \"{}\";", pg_pin.voltage_name)?;
        for (name, value) in carried(&pg_pin.attributes, &["pg_type", "voltage_name"]) {
            writeln!(text, "            {name} : {};", attribute_value(value))?;
        }
        writeln!(text, "        }}")?;
    }
    if let Some(latch) = &structure.latch {
        writeln!(text, "        latch (\"{}\", \"{}\") {{", latch.variables.0, latch.variables.1)?;
        for (name, value) in &latch.attributes {
            writeln!(text, "            {name} : {};", attribute_value(value))?;
        }
        writeln!(text, "        }}")?;
    }

    // Write pins and their timing groups
    for (pin, pin_tables) in structure.pins.iter().zip(&timing_tables) {
        writeln!(text, "        pin (\"{}\") {{", pin.name)?;
        writeln!(text, "            direction : \"{}\";", pin.direction)?;
        if let Some(function) = &pin.function {
            writeln!(text, "            function : \"{function}\";")?;
        }
        if let Some((rise, fall)) = capacitances.get(pin.name.as_str()) {
            let (rise, fall) = (rise / capacitance_scale, fall / capacitance_scale);
            writeln!(text, "            capacitance : {};", number((rise + fall) / 2.0))?;
            writeln!(text, "            rise_capacitance : {};", number(rise))?;
            writeln!(text, "            fall_capacitance : {};", number(fall))?;
        }
        if let Some(load) = max_loads.get(pin.name.as_str()) {
            writeln!(text, "            max_capacitance : {};", number(load / capacitance_scale))?;
        }
        for (name, value) in carried(&pin.attributes, &PIN_OWN) {
            writeln!(text, "            {name} : {};", attribute_value(value))?;
        }
        for (timing, tables) in pin.timings.iter().zip(pin_tables) {
            write_timing(&mut text, timing, tables, &measurements, &constraints, time_scale, capacitance_scale)?;
        }
        writeln!(text, "        }}")?;
    }
    writeln!(text, "    }}")?;
    Ok(text)
}

fn carried<'a>(attributes: &'a [(String, String)], own: &'a [&str]) -> impl Iterator<Item = &'a (String, String)> {
    attributes.iter().filter(move |(name, _)| !own.contains(&name.as_str()))
}

fn write_timing(
    text: &mut String,
    timing: &Timing,
    tables: &TimingTables,
    measurements: &Measurements,
    constraints: &Constraints,
    time_scale: f64,
    capacitance_scale: f64,
) -> Result<()> {
    let slews: Vec<f64> = measurements.slews.iter().map(|slew| slew / time_scale).collect();
    let loads: Vec<f64> = measurements.loads.iter().map(|load| load / capacitance_scale).collect();
    let related_slews: Vec<f64> = constraints.related_slews.iter().map(|slew| slew / time_scale).collect();
    let constrained_slews: Vec<f64> = constraints.constrained_slews.iter().map(|slew| slew / time_scale).collect();

    writeln!(text, "            timing () {{")?;
    writeln!(text, "                related_pin : \"{}\";", timing.related_pin)?;
    if let Some(sense) = &timing.timing_sense {
        writeln!(text, "                timing_sense : \"{sense}\";")?;
    }
    writeln!(text, "                timing_type : \"{}\";", timing.timing_type)?;
    if let Some(when) = &timing.when {
        writeln!(text, "                when : \"{when}\";")?;
    }
    for (name, value) in &timing.attributes {
        writeln!(text, "                {name} : {};", attribute_value(value))?;
    }
    for (name, values) in &tables.nominal {
        write_table(text, name, None, &slews, &loads, values)?;
    }
    for (name, early, late) in &tables.sigma {
        write_table(text, name, Some("early"), &slews, &loads, early)?;
        write_table(text, name, Some("late"), &slews, &loads, late)?;
    }
    for table in &tables.constraints {
        write_constraint_table(text, table, &related_slews, &constrained_slews)?;
    }
    writeln!(text, "            }}")?;
    Ok(())
}

fn write_constraint_table(
    text: &mut String,
    table: &ConstraintTable,
    related_slews: &[f64],
    constrained_slews: &[f64],
) -> Result<()> {
    writeln!(text, "                {} (\"{}\") {{", table.name, table.template)?;
    writeln!(text, "                    index_1 (\"{}\");", numbers(related_slews))?;
    if table.template != PULSE_TEMPLATE {
        writeln!(text, "                    index_2 (\"{}\");", numbers(constrained_slews))?;
    }
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", numbers(row))).collect();
    writeln!(text, "                    values ({});", rows.join(", \\\n                        "))?;
    writeln!(text, "                }}")?;
    Ok(())
}

fn write_table(
    text: &mut String,
    name: &str,
    sigma_type: Option<&str>,
    slews: &[f64],
    loads: &[f64],
    values: &Table,
) -> Result<()> {
    writeln!(text, "                {name} (\"{DELAY_TEMPLATE}\") {{")?;
    if let Some(sigma_type) = sigma_type {
        writeln!(text, "                    sigma_type : \"{sigma_type}\";")?;
    }
    writeln!(text, "                    index_1 (\"{}\");", numbers(slews))?;
    writeln!(text, "                    index_2 (\"{}\");", numbers(loads))?;
    let rows: Vec<String> = values.iter().map(|row| format!("\"{}\"", numbers(row))).collect();
    writeln!(text, "                    values ({});", rows.join(", \\\n                        "))?;
    writeln!(text, "                }}")?;
    Ok(())
}

fn find_pin<'a>(structure: &'a CellStructure, name: &str) -> Option<&'a Pin> {
    structure.pins.iter().find(|pin| pin.name == name)
}

fn check_rows(structure: &CellStructure, rows: &[Row]) -> Result<()> {
    let cell = structure.name.as_str();
    if let Some(pin) = structure.pins.iter().find(|pin| pin.direction != "input" && pin.direction != "output") {
        bail!("cell {cell} pin {}: direction {} is not written, only input and output", pin.name, pin.direction);
    }

    for row in rows {
        let place = format!("cell {cell}: {} row of sample {}", row.quantity, row.sample);
        let timed = row.quantity == "delay" || row.quantity == "transition";
        if constraint::is_constraint(&row.quantity) {
            constraint::check_row(structure, row)?;
            continue;
        }
        if constraint::constrained_slew(row).is_some() {
            bail!("{place} for pin {} has a constrained pin transition, which only setup and hold rows have", row.pin);
        }

        // Check pins and edges
        if !row.pin.is_empty() && find_pin(structure, &row.pin).is_none() {
            bail!("{place} names pin {}, which the cell does not have", row.pin);
        }
        if timed {
            if find_pin(structure, &row.related_pin).is_none() {
                bail!("{place} names related pin \"{}\", which the cell does not have", row.related_pin);
            }
            if !EDGES.contains(&row.edge.as_str()) || !EDGES.contains(&row.related_edge.as_str()) {
                bail!("{place} has edges \"{}\" from \"{}\", not rise or fall", row.edge, row.related_edge);
            }
            if row.slew.is_none() || row.load.is_none() {
                bail!("{place} for pin {} has no slew or load", row.pin);
            }
        } else if row.sample != 0 {
            bail!("{place}: only the nominal sample carries {}", row.quantity);
        }
    }
    Ok(())
}

/// Compares the kit's output functions with the measured DC levels.
fn check_levels(structure: &CellStructure, rows: &[Row], header: &Header) -> Result<()> {
    let cell = structure.name.as_str();
    let high = 0.9 * header.nom_voltage;
    let low = 0.1 * header.nom_voltage;
    let mut covered: BTreeMap<&str, BTreeSet<Vec<bool>>> = BTreeMap::new();
    let mut vectors: BTreeMap<&str, Vec<(BTreeMap<String, bool>, &str)>> = BTreeMap::new();

    for row in rows.iter().filter(|row| row.quantity == "level") {
        let place = format!("cell {cell} pin {} vector {}", row.pin, row.when);
        let pin =
            find_pin(structure, &row.pin).ok_or_else(|| anyhow!("{place}: level row names no pin of the cell"))?;
        let text = pin.function.as_deref().ok_or_else(|| anyhow!("{place}: pin has no function to check"))?;
        let function = Expression::parse(text).map_err(|error| anyhow!("{place}: function {error}"))?;

        // Evaluate the function on the vector
        let mut values = vector(&row.when).map_err(|error| anyhow!("{place}: {error}"))?;
        let named = vectors.entry(pin.name.as_str()).or_default();
        if named.iter().any(|(other, _)| *other == values) {
            bail!("{place}: the vector has two level rows");
        }
        named.push((values.clone(), row.when.as_str()));
        let latch_variables = structure.latch.as_ref().map(|latch| latch.variables.clone());
        for name in values.keys() {
            let is_latch = latch_variables.as_ref().is_some_and(|(state, inverse)| name == state || name == inverse);
            if find_pin(structure, name).is_none() && !is_latch {
                bail!("{place}: the vector names {name}, which is not a pin of the cell");
            }
        }
        set_latch_state(structure, &mut values).map_err(|error| anyhow!("{place}: {error}"))?;
        let expected = function.evaluate(&values).map_err(|error| anyhow!("{place}: {error}"))?;

        // Read the level as a logic value
        let measured = if row.value > high {
            true
        } else if row.value < low {
            false
        } else {
            bail!("{place}: level {:.4} V lies between 10% and 90% of nom_voltage {} V", row.value, header.nom_voltage);
        };
        if measured != expected {
            bail!("{place}: function {text} gives {} but the output settles at {:.4} V", u8::from(expected), row.value);
        }

        let variables = function.variables();
        let key: Vec<bool> = variables.iter().map(|name| values[name]).collect();
        covered.entry(pin.name.as_str()).or_default().insert(key);
    }

    // Require the whole truth table where the function depends on input pins only
    for pin in structure.pins.iter().filter(|pin| pin.direction == "output") {
        let Some(text) = &pin.function else { continue };
        let variables = Expression::parse(text)
            .map_err(|error| anyhow!("cell {cell} pin {}: function {error}", pin.name))?
            .variables();
        let seen = covered.get(pin.name.as_str()).map_or(0, BTreeSet::len);
        let inputs_only =
            variables.iter().all(|name| find_pin(structure, name).is_some_and(|p| p.direction == "input"));

        // A latch output needs a level at every state of the kit's leakage, each set through the latch
        if !inputs_only && structure.latch.is_some() && !structure.leakage_when.is_empty() {
            let named = vectors.get(pin.name.as_str()).map_or(&[][..], Vec::as_slice);
            let mut states = Vec::new();
            for when in &structure.leakage_when {
                let state = vector(when).map_err(|error| anyhow!("cell {cell} kit leakage state: {error}"))?;
                if !named.iter().any(|(values, _)| *values == state) {
                    bail!("cell {cell} pin {}: state {when} of the kit's leakage has no level row", pin.name);
                }
                states.push(state);
            }
            if let Some((_, when)) = named.iter().find(|(values, _)| !states.contains(values)) {
                bail!("cell {cell} pin {}: level row at {when}, which is not a state of the kit's leakage", pin.name);
            }
            continue;
        }
        let needed = if inputs_only { 1usize << variables.len() } else { 1 };
        if seen < needed {
            bail!("cell {cell} pin {}: {seen} of {needed} input vectors of {text} have a level row", pin.name);
        }
    }
    Ok(())
}

/// Sets the latch variables from the output that the vector names, or from enable and data_in when the vector opens
/// the latch. A named state that the open latch would overwrite is an error.
fn set_latch_state(structure: &CellStructure, values: &mut BTreeMap<String, bool>) -> Result<()> {
    let Some(latch) = &structure.latch else { return Ok(()) };
    let (state, inverse) = &latch.variables;
    let attribute = |name: &str| latch.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str());
    let (Some(enable), Some(data)) = (attribute("enable"), attribute("data_in")) else {
        bail!("latch {state} has no enable and data_in");
    };

    // Take the stored state from the outputs that the vector names
    if !values.contains_key(state) {
        if let Some(stored) = state_of_outputs(structure, state, values)? {
            values.insert(state.clone(), stored);
        }
    }

    let passed = if Expression::parse(enable)?.evaluate(values)? {
        Some(Expression::parse(data)?.evaluate(values)?)
    } else {
        None
    };
    let stored = match (values.get(state).copied(), passed) {
        (Some(stored), Some(passed)) if stored != passed => bail!(
            "the open latch passes {data} = {} but the vector holds {state} = {}",
            u8::from(passed),
            u8::from(stored)
        ),
        (Some(stored), _) | (None, Some(stored)) => stored,
        (None, None) => bail!("the vector keeps the latch closed and names no output, so {state} is not set"),
    };
    values.insert(state.clone(), stored);
    values.insert(inverse.clone(), !stored);
    Ok(())
}

/// The latch state that the vector gives through an output whose function is the state itself.
fn state_of_outputs(structure: &CellStructure, state: &str, values: &BTreeMap<String, bool>) -> Result<Option<bool>> {
    for pin in structure.pins.iter().filter(|pin| pin.direction == "output") {
        let (Some(&level), Some(text)) = (values.get(&pin.name), pin.function.as_deref()) else { continue };
        if Expression::parse(text)? == Expression::Variable(state.to_string()) {
            return Ok(Some(level));
        }
    }
    Ok(None)
}

/// Leakage states in the kit's order, in W.
fn leakage_states(structure: &CellStructure, rows: &[Row]) -> Result<Vec<(String, f64)>> {
    let cell = structure.name.as_str();
    let mut measured: Vec<(BTreeMap<String, bool>, &Row)> = Vec::new();
    for row in rows.iter().filter(|row| row.quantity == "leakage") {
        let state = vector(&row.when).map_err(|error| anyhow!("cell {cell} leakage state: {error}"))?;
        if let Some(name) = state.keys().find(|name| find_pin(structure, name).is_none()) {
            bail!("cell {cell} leakage state {}: {name} is not a pin of the cell", row.when);
        }
        if measured.iter().any(|(other, _)| *other == state) {
            bail!("cell {cell} leakage state {} is measured twice", row.when);
        }
        measured.push((state, row));
    }
    if measured.is_empty() {
        bail!("cell {cell}: no leakage state was measured");
    }
    if structure.leakage_when.is_empty() {
        return Ok(measured.iter().map(|(_, row)| (row.when.clone(), row.value)).collect());
    }

    // Match the measured states with the kit's
    let mut states = Vec::new();
    for when in &structure.leakage_when {
        let state = vector(when).map_err(|error| anyhow!("cell {cell} kit leakage state: {error}"))?;
        let (_, row) = measured
            .iter()
            .find(|(other, _)| *other == state)
            .ok_or_else(|| anyhow!("cell {cell} leakage state {when} has no leakage row"))?;
        states.push((when.clone(), row.value));
    }
    if measured.len() > states.len() {
        let extra = measured
            .iter()
            .find(|(state, _)| !structure.leakage_when.iter().any(|when| vector(when).is_ok_and(|kit| kit == *state)));
        let when = extra.map_or("", |(_, row)| row.when.as_str());
        bail!("cell {cell} leakage state {when} is not one of the kit's");
    }
    Ok(states)
}

/// Rise and fall capacitance of every input pin, in F.
fn pin_capacitances<'a>(structure: &'a CellStructure, rows: &[Row]) -> Result<HashMap<&'a str, (f64, f64)>> {
    let cell = structure.name.as_str();
    let mut capacitances = HashMap::new();
    for pin in &structure.pins {
        let found: Vec<&Row> = rows.iter().filter(|row| row.quantity == "capacitance" && row.pin == pin.name).collect();
        if pin.direction != "input" {
            if !found.is_empty() {
                bail!("cell {cell} pin {}: capacitance rows on a pin that is not an input", pin.name);
            }
            continue;
        }
        let mut edges = [0.0; 2];
        for (slot, edge) in edges.iter_mut().zip(EDGES) {
            let matching: Vec<&&Row> = found.iter().filter(|row| row.edge == edge).collect();
            match matching.as_slice() {
                [row] if row.value > 0.0 => *slot = row.value,
                [row] => bail!("cell {cell} pin {}: {edge} capacitance {:e} F is not positive", pin.name, row.value),
                [] => bail!("cell {cell} pin {}: no {edge} capacitance row", pin.name),
                _ => bail!("cell {cell} pin {}: {} {edge} capacitance rows", pin.name, matching.len()),
            }
        }
        if found.len() != 2 {
            bail!("cell {cell} pin {}: capacitance rows with edges other than rise and fall", pin.name);
        }
        capacitances.insert(pin.name.as_str(), (edges[0], edges[1]));
    }
    Ok(capacitances)
}

/// Maximum load of every output pin, in F.
fn max_loads<'a>(structure: &'a CellStructure, rows: &[Row]) -> Result<HashMap<&'a str, f64>> {
    let cell = structure.name.as_str();
    let mut loads = HashMap::new();
    for pin in &structure.pins {
        let found: Vec<&Row> = rows.iter().filter(|row| row.quantity == "max_load" && row.pin == pin.name).collect();
        match (pin.direction.as_str(), found.as_slice()) {
            ("output", [row]) if row.value > 0.0 => {
                loads.insert(pin.name.as_str(), row.value);
            }
            ("output", [row]) => bail!("cell {cell} pin {}: max_load {:e} F is not positive", pin.name, row.value),
            ("output", []) => bail!("cell {cell} pin {}: no max_load row", pin.name),
            ("output", _) => bail!("cell {cell} pin {}: {} max_load rows", pin.name, found.len()),
            (_, []) => {}
            (direction, _) => bail!("cell {cell} pin {}: max_load row on an {direction} pin", pin.name),
        }
    }
    Ok(loads)
}

pub(super) fn sorted_unique(mut values: Vec<f64>) -> Vec<f64> {
    values.sort_by(f64::total_cmp);
    values.dedup();
    values
}

impl<'a> Measurements<'a> {
    fn new(cell: &'a str, rows: &'a [Row], views: Views) -> Result<Measurements<'a>> {
        let mut points = HashMap::new();
        let mut slews = Vec::new();
        let mut loads = Vec::new();
        let mut samples = BTreeSet::new();

        for row in rows.iter().filter(|row| row.quantity == "delay" || row.quantity == "transition") {
            // check_rows has made sure that both are present
            let (slew, load) = (row.slew.unwrap_or(f64::NAN), row.load.unwrap_or(f64::NAN));
            let key = Key {
                quantity: &row.quantity,
                pin: &row.pin,
                related_pin: &row.related_pin,
                edge: &row.edge,
                related_edge: &row.related_edge,
                when: &row.when,
                slew: slew.to_bits(),
                load: load.to_bits(),
                sample: row.sample,
            };
            if points.insert(key, row.value).is_some() {
                bail!(
                    "cell {cell} pin {}: {} of {} from {} {} at slew {slew:e} s, load {load:e} F, sample {} is given twice",
                    row.pin, row.quantity, row.edge, row.related_pin, row.related_edge, row.sample
                );
            }
            slews.push(slew);
            loads.push(load);
            samples.insert(row.sample);
        }

        if points.is_empty() {
            bail!("cell {cell}: samples hold no delay or transition rows");
        }
        if !samples.contains(&0) {
            bail!("cell {cell}: the nominal sample 0 has no delay or transition rows");
        }
        match views {
            Views::Sigma if samples.len() < 2 => bail!("cell {cell}: only the nominal sample has delay and transition rows"),
            Views::NominalOnly if samples.len() > 1 => {
                bail!("cell {cell}: the samples hold a Monte Carlo, and a nominal-only file would leave its sigma out")
            }
            _ => {}
        }
        Ok(Measurements {
            cell,
            points,
            slews: sorted_unique(slews),
            loads: sorted_unique(loads),
            samples: samples.into_iter().collect(),
            views,
            used: HashSet::new(),
        })
    }

    fn tables(&mut self, pin: &'a Pin, timing: &'a Timing, time_scale: f64) -> Result<TimingTables> {
        let place = format!("cell {} pin {} timing from {}", self.cell, pin.name, timing.related_pin);
        if !["combinational", "rising_edge", "falling_edge"].contains(&timing.timing_type.as_str()) {
            bail!("{place}: timing_type {} is not measured", timing.timing_type);
        }
        if pin.direction != "output" {
            bail!("{place}: a {} arc on an input pin is not written", timing.timing_type);
        }
        let when = timing.when.as_deref().unwrap_or("");

        // Collect the measured edges of this arc
        let mut edges = BTreeSet::new();
        for key in self.points.keys() {
            if key.pin == pin.name && key.related_pin == timing.related_pin && key.when == when {
                edges.insert((key.quantity, key.edge, key.related_edge));
            }
        }
        if edges.is_empty() {
            bail!("{place}: no delay or transition rows");
        }
        check_sense(&place, timing, &edges)?;

        let mut tables = TimingTables { nominal: Vec::new(), sigma: Vec::new(), constraints: Vec::new() };
        let mut related_edges = Vec::new();
        for (output_edge, delay, transition) in
            [("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")]
        {
            // Find the input edge that drives this output edge
            let sources: BTreeSet<&str> = edges
                .iter()
                .filter(|(quantity, edge, _)| *quantity == "delay" && *edge == output_edge)
                .map(|(_, _, related_edge)| *related_edge)
                .collect();
            let related_edge = match sources.len() {
                1 => *sources.iter().next().unwrap_or(&""),
                0 => bail!("{place}: no delay rows for {} {output_edge}", pin.name),
                _ => bail!(
                    "{place}: {} {output_edge} is measured from both edges of {}, and the writer takes no worst of the two",
                    pin.name, timing.related_pin
                ),
            };
            related_edges.push(related_edge);

            for (quantity, name) in [("delay", delay), ("transition", transition)] {
                let arc =
                    Arc { pin: &pin.name, related_pin: &timing.related_pin, edge: output_edge, related_edge, when };
                let (nominal, early, late) = self.table(&place, quantity, name, &arc, time_scale)?;
                tables.nominal.push((name, nominal));
                if self.views == Views::Sigma {
                    tables.sigma.push((sigma_name(name), early, late));
                }
            }
        }

        // A non_unate arc drives both output edges from one input edge
        if timing.timing_sense.as_deref() == Some("non_unate") && related_edges.windows(2).any(|pair| pair[0] != pair[1]) {
            bail!(
                "{place}: the kit says non_unate but {} rise and fall were measured from opposite edges of {}, as for a unate arc",
                pin.name, timing.related_pin
            );
        }

        // Write the tables in the customary order
        tables.nominal.sort_by_key(|(name, _)| table_rank(name));
        tables.sigma.sort_by_key(|(name, _, _)| table_rank(name));
        Ok(tables)
    }

    /// Nominal, early and late tables of one quantity.
    fn table(
        &mut self,
        place: &str,
        quantity: &'a str,
        name: &str,
        arc: &Arc<'a>,
        time_scale: f64,
    ) -> Result<(Table, Table, Table)> {
        let mut nominal = Vec::new();
        let mut early = Vec::new();
        let mut late = Vec::new();
        let slews = self.slews.clone();
        let loads = self.loads.clone();
        let samples = self.samples.clone();

        for &slew in &slews {
            let (mut nominal_row, mut early_row, mut late_row) = (Vec::new(), Vec::new(), Vec::new());
            for &load in &loads {
                let mut values = Vec::new();
                for &sample in &samples {
                    let key = Key {
                        quantity,
                        pin: arc.pin,
                        related_pin: arc.related_pin,
                        edge: arc.edge,
                        related_edge: arc.related_edge,
                        when: arc.when,
                        slew: slew.to_bits(),
                        load: load.to_bits(),
                        sample,
                    };
                    let value = self.points.get(&key).ok_or_else(|| {
                        anyhow!(
                            "{place}: no {quantity} row for {} {} from {} {} at slew {slew:e} s, load {load:e} F, sample {sample}",
                            arc.pin, arc.edge, arc.related_pin, arc.related_edge
                        )
                    })?;
                    self.used.insert(key);
                    values.push(*value);
                }

                // Take sample 0 as nominal and the rest for sigma
                nominal_row.push(values[0] / time_scale);
                if self.views == Views::NominalOnly {
                    continue;
                }
                let spread = &values[1..];
                let (below, above) = stats::side_counts(spread)?;
                let identical = spread.iter().all(|&x| x == spread[0]);
                if !identical && (below < MIN_SIDE_SAMPLES || above < MIN_SIDE_SAMPLES) {
                    bail!(
                        "{place}: {} at slew {slew:e} s, load {load:e} F has {below} samples below and {above} above the mean, fewer than {MIN_SIDE_SAMPLES} on a side",
                        sigma_name(name)
                    );
                }
                let (low, high) = stats::semi_deviations(spread)?;
                early_row.push(low / time_scale);
                late_row.push(high / time_scale);
            }
            nominal.push(nominal_row);
            early.push(early_row);
            late.push(late_row);
        }
        Ok((nominal, early, late))
    }

    fn check_all_used(&self, rows: &[Row]) -> Result<()> {
        if self.used.len() == self.points.len() {
            return Ok(());
        }
        let stray = self.points.keys().find(|key| !self.used.contains(key));
        let row = stray.and_then(|key| {
            rows.iter().find(|row| {
                row.quantity == key.quantity
                    && row.pin == key.pin
                    && row.related_pin == key.related_pin
                    && row.edge == key.edge
                    && row.related_edge == key.related_edge
                    && row.when == key.when
                    && row.sample == key.sample
            })
        });
        match row {
            Some(row) => {
                bail!(
                "cell {}: {} row for {} {} from {} {} (when \"{}\", sample {}) belongs to no timing of the kit's cell",
                self.cell, row.quantity, row.pin, row.edge, row.related_pin, row.related_edge, row.when, row.sample
            )
            }
            None => bail!("cell {}: some delay or transition rows belong to no timing of the kit's cell", self.cell),
        }
    }
}

struct Arc<'a> {
    pin: &'a str,
    related_pin: &'a str,
    edge: &'a str,
    related_edge: &'a str,
    when: &'a str,
}

fn sigma_name(name: &str) -> &'static str {
    match name {
        "cell_rise" => "ocv_sigma_cell_rise",
        "cell_fall" => "ocv_sigma_cell_fall",
        "rise_transition" => "ocv_sigma_rise_transition",
        _ => "ocv_sigma_fall_transition",
    }
}

fn table_rank(name: &str) -> usize {
    ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
        .iter()
        .position(|other| name.ends_with(other))
        .unwrap_or(usize::MAX)
}

/// Holds the kit's timing type and sense to the measured edges.
fn check_sense(place: &str, timing: &Timing, edges: &BTreeSet<(&str, &str, &str)>) -> Result<()> {
    let required_input = match timing.timing_type.as_str() {
        "rising_edge" => Some("rise"),
        "falling_edge" => Some("fall"),
        _ => None,
    };
    for (quantity, edge, related_edge) in edges {
        if let Some(input) = required_input {
            if *related_edge != input {
                bail!("{place}: {} arc measured {quantity} from a {related_edge} edge", timing.timing_type);
            }
        }
        let agrees = match timing.timing_sense.as_deref() {
            Some("positive_unate") => edge == related_edge,
            Some("negative_unate") => edge != related_edge,
            Some("non_unate") | None => true,
            Some(other) => bail!("{place}: unknown timing_sense {other}"),
        };
        if !agrees {
            bail!(
                "{place}: the kit says {} but {quantity} was measured for output {edge} from input {related_edge}",
                timing.timing_sense.as_deref().unwrap_or("")
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::liberty::Latch;

    fn latch_cell() -> CellStructure {
        let attributes = vec![("data_in".to_string(), "D".to_string()), ("enable".to_string(), "SLEEP_B".to_string())];
        CellStructure {
            name: "latch".to_string(),
            attributes: Vec::new(),
            pg_pins: Vec::new(),
            pins: Vec::new(),
            leakage_when: Vec::new(),
            latch: Some(Latch { variables: ("IQ".to_string(), "IQ_N".to_string()), attributes }),
        }
    }

    #[test]
    fn open_latch_follows_data() {
        for (text, stored) in [("D&SLEEP_B", true), ("!D&SLEEP_B", false)] {
            let mut values = vector(text).unwrap();
            set_latch_state(&latch_cell(), &mut values).unwrap();
            assert_eq!(values["IQ"], stored, "{text}");
            assert_eq!(values["IQ_N"], !stored, "{text}");
        }
    }

    #[test]
    fn closed_latch_needs_its_state() {
        let mut values = vector("D&!SLEEP_B").unwrap();
        assert!(set_latch_state(&latch_cell(), &mut values).is_err());

        let mut values = vector("D&!SLEEP_B&!IQ").unwrap();
        set_latch_state(&latch_cell(), &mut values).unwrap();
        assert!(!values["IQ"] && values["IQ_N"]);
    }
}
