// Constraint groups

use std::collections::{HashMap, HashSet};

use anyhow::{anyhow, bail, Result};

use super::function::Expression;
use super::{CONSTRAINT_TEMPLATE, PULSE_TEMPLATE};
use crate::kit::liberty::{CellStructure, Pin, Timing};
use crate::samples::Row;

/// Timing types written from constraint rows, with the edge of the related pin that setup and hold are taken
/// against. The minimum pulse has none, because its rows hold the pulse's own edge.
const CONSTRAINT_TYPES: [(&str, Option<&str>); 3] =
    [("setup_falling", Some("fall")), ("hold_falling", Some("fall")), ("min_pulse_width", None)];

const EDGES: [&str; 2] = ["rise", "fall"];

/// Transition of the constrained pin of a setup or hold row, in s.
pub fn constrained_slew(row: &Row) -> Option<f64> {
    row.constrained_slew
}

pub fn is_constraint(quantity: &str) -> bool {
    CONSTRAINT_TYPES.iter().any(|(name, _)| *name == quantity)
}

fn related_edge_of(timing_type: &str) -> Option<&'static str> {
    CONSTRAINT_TYPES.iter().find(|(name, _)| *name == timing_type).and_then(|(_, edge)| *edge)
}

/// One constraint table in the header's time unit. A pulse table has one row.
pub struct ConstraintTable {
    pub name: &'static str,
    pub template: &'static str,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
struct Key<'a> {
    timing_type: &'a str,
    pin: &'a str,
    related_pin: &'a str,
    edge: &'a str,
    slew: u64,
    constrained_slew: Option<u64>,
}

/// Constraint rows of one cell by point, all of the nominal sample.
pub struct Constraints<'a> {
    cell: &'a str,
    points: HashMap<Key<'a>, f64>,
    pub related_slews: Vec<f64>,
    pub constrained_slews: Vec<f64>,
    used: HashSet<Key<'a>>,
}

/// Checks one constraint row on its own.
pub fn check_row(structure: &CellStructure, row: &Row) -> Result<()> {
    let place = format!(
        "cell {}: {} row of {} {} from {} {}",
        structure.name, row.quantity, row.pin, row.edge, row.related_pin, row.related_edge
    );
    if row.sample != 0 || row.seed.is_some() {
        bail!("{place} belongs to sample {}, but constraints are taken on the nominal sample alone", row.sample);
    }
    let pin = structure.pins.iter().find(|pin| pin.name == row.pin);
    if !pin.is_some_and(|pin| pin.direction == "input") {
        bail!("{place}: {} is not an input of the cell", row.pin);
    }
    if !structure.pins.iter().any(|pin| pin.name == row.related_pin && pin.direction == "input") {
        bail!("{place}: related pin \"{}\" is not an input of the cell", row.related_pin);
    }
    if !EDGES.contains(&row.edge.as_str()) {
        bail!("{place}: edge \"{}\" is not rise or fall", row.edge);
    }
    let related_edge = related_edge_of(&row.quantity).unwrap_or(&row.edge);
    if row.related_edge != related_edge {
        bail!("{place}: {} is taken from a {related_edge} edge of the related pin", row.quantity);
    }
    if !row.slew.is_some_and(|slew| slew.is_finite() && slew > 0.0) {
        bail!("{place} has no positive related pin transition");
    }
    if row.load.is_some() {
        bail!("{place} has a load, which no constraint has");
    }
    match (related_edge_of(&row.quantity), constrained_slew(row)) {
        (Some(_), Some(slew)) if slew.is_finite() && slew > 0.0 => {}
        (Some(_), _) => bail!("{place} has no positive constrained pin transition"),
        (None, Some(_)) => bail!("{place} has a constrained pin transition, which a pulse width has not"),
        (None, None) => {}
    }
    if related_edge_of(&row.quantity).is_none() && row.value <= 0.0 {
        bail!("{place}: pulse width {:e} s is not positive", row.value);
    }
    Ok(())
}

impl<'a> Constraints<'a> {
    /// Indexes the constraint rows, which `check_row` has passed.
    pub fn new(cell: &'a str, rows: &'a [Row]) -> Result<Constraints<'a>> {
        let mut points = HashMap::new();
        let mut related_slews = Vec::new();
        let mut constrained_slews = Vec::new();
        for row in rows.iter().filter(|row| is_constraint(&row.quantity)) {
            let slew = row.slew.unwrap_or(f64::NAN);
            let constrained = constrained_slew(row);
            let key = Key {
                timing_type: &row.quantity,
                pin: &row.pin,
                related_pin: &row.related_pin,
                edge: &row.edge,
                slew: slew.to_bits(),
                constrained_slew: constrained.map(f64::to_bits),
            };
            if points.insert(key, row.value).is_some() {
                bail!(
                    "cell {cell}: {} {} of {} from {} at related slew {slew:e} s{} is given twice",
                    row.quantity,
                    row.edge,
                    row.pin,
                    row.related_pin,
                    constrained.map_or_else(String::new, |value| format!(", constrained slew {value:e} s"))
                );
            }
            related_slews.push(slew);
            constrained_slews.extend(constrained);
        }
        Ok(Constraints {
            cell,
            points,
            related_slews: super::cell::sorted_unique(related_slews),
            constrained_slews: super::cell::sorted_unique(constrained_slews),
            used: HashSet::new(),
        })
    }

    /// The rise and fall constraint of a setup or hold group, or the pulse that opens the cell's latch.
    pub fn tables(
        &mut self,
        structure: &CellStructure,
        pin: &'a Pin,
        timing: &'a Timing,
        time_scale: f64,
    ) -> Result<Vec<ConstraintTable>> {
        let place = format!("cell {} pin {} {} from {}", self.cell, pin.name, timing.timing_type, timing.related_pin);
        if pin.direction != "input" {
            bail!("{place}: constraints are written on input pins only");
        }
        if let Some(when) = &timing.when {
            bail!("{place}: the kit's when \"{when}\" is not measured");
        }
        let timing_type = timing.timing_type.as_str();
        if !self.points.keys().any(|key| {
            key.timing_type == timing_type && key.pin == pin.name && key.related_pin == timing.related_pin
        }) {
            bail!("{place}: samples hold no {timing_type} rows, so the group cannot be written");
        }

        // Pick the tables and their axes
        let (edges, template, constrained): (Vec<&str>, _, Vec<Option<f64>>) = match related_edge_of(timing_type) {
            Some(_) => (EDGES.to_vec(), CONSTRAINT_TEMPLATE, self.constrained_slews.iter().copied().map(Some).collect()),
            None => (vec![pulse_edge(structure, &pin.name).map_err(|error| anyhow!("{place}: {error}"))?], PULSE_TEMPLATE, vec![None]),
        };

        let mut tables = Vec::new();
        for edge in edges {
            let mut values = Vec::new();
            for &slew in &self.related_slews {
                let mut row = Vec::new();
                for &constrained_slew in &constrained {
                    let key = Key {
                        timing_type,
                        pin: &pin.name,
                        related_pin: &timing.related_pin,
                        edge,
                        slew: slew.to_bits(),
                        constrained_slew: constrained_slew.map(f64::to_bits),
                    };
                    let value = self.points.get(&key).ok_or_else(|| {
                        anyhow!(
                            "{place}: no {edge} constraint row at related slew {slew:e} s{}",
                            constrained_slew.map_or_else(String::new, |value| format!(", constrained slew {value:e} s"))
                        )
                    })?;
                    self.used.insert(key);
                    row.push(value / time_scale);
                }
                values.push(row);
            }

            // A pulse table has one axis, so its values are one row
            if template == PULSE_TEMPLATE {
                values = vec![values.into_iter().flatten().collect()];
            }
            let name = if edge == "rise" { "rise_constraint" } else { "fall_constraint" };
            tables.push(ConstraintTable { name, template, values });
        }
        Ok(tables)
    }

    pub fn check_all_used(&self) -> Result<()> {
        match self.points.keys().find(|key| !self.used.contains(key)) {
            None => Ok(()),
            Some(key) => bail!(
                "cell {}: {} {} row of {} from {} at related slew {:e} s belongs to no timing of the kit's cell",
                self.cell,
                key.timing_type,
                key.edge,
                key.pin,
                key.related_pin,
                f64::from_bits(key.slew)
            ),
        }
    }
}

/// Edge that starts the pulse which opens the latch. Only an enable that is high when open is written, so it is rise.
fn pulse_edge(structure: &CellStructure, pin: &str) -> Result<&'static str> {
    let enable = structure
        .latch
        .as_ref()
        .and_then(|latch| latch.attributes.iter().find(|(name, _)| name == "enable"))
        .map(|(_, value)| value.as_str())
        .ok_or_else(|| anyhow!("a minimum pulse is written for a latch enable only, and the cell has no latch enable"))?;
    match Expression::parse(enable)? {
        Expression::Variable(name) if name == pin => Ok("rise"),
        _ => bail!("{pin} is not the latch enable \"{enable}\", which must be a pin that is high when the latch is open"),
    }
}
