// Cell sample table

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// One measured figure of one sample, in SI units (s, F, W, V).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Row {
    /// 0 is the nominal sample (mismatch switch off)
    pub sample: u32,
    /// empty for the nominal sample
    pub seed: Option<u64>,
    /// delay, transition, capacitance, leakage, level, max_load
    pub quantity: String,
    pub pin: String,
    pub related_pin: String,
    /// output edge for delay and transition, input edge for capacitance
    pub edge: String,
    /// input edge for delay and transition
    pub related_edge: String,
    /// input vector for leakage and level, as a Liberty when string
    pub when: String,
    pub slew: Option<f64>,
    pub load: Option<f64>,
    pub value: f64,
}

pub const QUANTITIES: [&str; 6] = ["delay", "transition", "capacitance", "leakage", "level", "max_load"];

pub fn write(path: &Path, rows: &[Row]) -> Result<()> {
    let mut writer = csv::Writer::from_path(path).with_context(|| format!("cannot write {}", path.display()))?;
    for row in rows {
        writer.serialize(row)?;
    }
    writer.flush()?;
    Ok(())
}

pub fn read(path: &Path) -> Result<Vec<Row>> {
    let mut reader = csv::Reader::from_path(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut rows = Vec::new();
    for (line, record) in reader.deserialize::<Row>().enumerate() {
        let row = record.with_context(|| format!("{}: row {} cannot be parsed", path.display(), line + 2))?;
        if !QUANTITIES.contains(&row.quantity.as_str()) {
            bail!("{}: row {} has unknown quantity {}", path.display(), line + 2, row.quantity);
        }
        if !row.value.is_finite() {
            bail!("{}: row {} has a value that is not finite", path.display(), line + 2);
        }
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("{} holds no samples", path.display());
    }
    Ok(rows)
}
