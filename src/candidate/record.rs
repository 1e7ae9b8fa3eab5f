// Run record of a cell run folder

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::kit::netlist::Subckt;
use crate::kit::provenance::{self, ModelFile};
use crate::kit::bins;
use crate::samples::{self, Row};
use crate::sigma::deck::{self, Levels};
use crate::sigma::ArcPlan;

pub const RUN: &str = "run.json";

/// One cell of a run: what its figures depend on, its transistors and the arc and points it ran.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellRun {
    pub cell: String,
    pub inputs_sha256: String,
    /// model, width and length of every transistor of the netlist, in its order
    pub devices: Vec<String>,
    pub arc: ArcPlan,
}

/// run.json of a cell run folder, written after every cell's table.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunRecord {
    pub name: String,
    pub corner: String,
    pub model_library: PathBuf,
    pub section: String,
    pub nominal_section: String,
    /// every file that the two sections read, sorted by path
    pub model_files: Vec<ModelFile>,
    pub ngspice: String,
    pub options: Vec<String>,
    pub params: Vec<(String, f64)>,
    pub samples: u32,
    pub first_seed: u64,
    pub supply: f64,
    pub levels: Levels,
    pub cells: Vec<CellRun>,
    pub command: String,
    pub jobs: u32,
    pub wall_seconds: f64,
}

impl RunRecord {
    /// Reads the record of a run folder.
    pub fn read(folder: &Path) -> Result<RunRecord> {
        let path = folder.join(RUN);
        if !folder.is_dir() {
            bail!("cell run folder {} does not exist", folder.display());
        }
        let text = samples::read_written(&path, "run record").with_context(|| format!("{} holds no finished run", folder.display()))?;
        let record: RunRecord = serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed as a cell run record", path.display()))?;
        record.check().with_context(|| format!("{}", path.display()))?;
        Ok(record)
    }

    /// Fails on a record that no run writes: no cells, a cell twice, or an arc without its points.
    pub fn check(&self) -> Result<()> {
        if self.cells.is_empty() {
            bail!("the run holds no cells");
        }
        if self.samples == 0 || self.first_seed == 0 {
            bail!("samples {} and first_seed {} must both be at least 1", self.samples, self.first_seed);
        }
        let mut seen = BTreeSet::new();
        for cell in &self.cells {
            if !seen.insert(cell.cell.as_str()) {
                bail!("cell {} is listed twice", cell.cell);
            }
            let arc = &cell.arc;
            if arc.points.is_empty() || arc.points.len() != arc.edge_times.len() {
                bail!("{} {}: {} points and {} edge times", cell.cell, arc.name(), arc.points.len(), arc.edge_times.len());
            }
        }
        Ok(())
    }

    pub fn cell(&self, name: &str) -> Result<&CellRun> {
        self.cells.iter().find(|cell| cell.cell == name).ok_or_else(|| {
            let names: Vec<&str> = self.cells.iter().map(|cell| cell.cell.as_str()).collect();
            anyhow!("the run holds no cell {name} (cells: {})", names.join(", "))
        })
    }

    /// The table of one cell in a run folder.
    pub fn table(folder: &Path, cell: &str) -> PathBuf {
        folder.join(format!("{cell}.csv"))
    }
}

/// Transistor sizes of a netlist, one a transistor: model, W and L in um.
pub fn devices(subckt: &Subckt) -> Vec<String> {
    subckt.devices.iter().map(|device| format!("{} W{:.2} L{:.2}", device.model, device.w_um, device.l_um)).collect()
}

/// Every file that the sections read with its SHA-256. A file inside the library's folder is named relative to it,
/// so a copy of the folder names its files alike, and one outside it as a library below PDK_ROOT.
pub fn model_files(library: &Path, sections: &[&str]) -> Result<Vec<ModelFile>> {
    let folder = library.parent().ok_or_else(|| anyhow!("model library {} has no folder", library.display()))?;
    let inside = std::fs::canonicalize(folder).with_context(|| format!("cannot resolve {}", folder.display()))?;
    let root = std::fs::canonicalize(provenance::pdk_root()).unwrap_or_else(|_| provenance::pdk_root());
    let mut files: BTreeMap<String, String> = BTreeMap::new();
    for section in sections {
        for file in bins::section_files(library, section)? {
            let real = std::fs::canonicalize(&file).with_context(|| format!("cannot resolve model file {}", file.display()))?;
            let path = match real.strip_prefix(&inside) {
                Ok(relative) => relative.display().to_string(),
                Err(_) => provenance::stored_library(&real, &root),
            };
            if !files.contains_key(&path) {
                let bytes = std::fs::read(&real).with_context(|| format!("cannot read model file {}", real.display()))?;
                files.insert(path, crate::workers::sha256(&bytes));
            }
        }
    }
    Ok(files.into_iter().map(|(path, sha256)| ModelFile { path, sha256 }).collect())
}

/// Checks that a cell's table holds samples 0 to `count` exactly once at every point, quantity and edge of its arc,
/// sample 0 without a seed and sample k on seed first_seed + k - 1, and nothing else.
pub fn check_table(rows: &[Row], arc: &ArcPlan, count: u32, first_seed: u64) -> Result<()> {
    let edges: Vec<(String, String)> =
        deck::measured_edges(arc).iter().map(|edge| (edge.output_edge.name().to_string(), edge.input_edge.name().to_string())).collect();
    let mut found: BTreeMap<(String, String, String, u64, u64), BTreeSet<u32>> = BTreeMap::new();
    for row in rows {
        let (Some(slew), Some(load)) = (row.slew, row.load) else {
            bail!("a row of sample {} has no slew or load", row.sample);
        };
        if row.pin != arc.pin || row.related_pin != arc.related_pin {
            bail!("a row of sample {} belongs to {} to {}, not to the arc {}", row.sample, row.related_pin, row.pin, arc.name());
        }
        if !arc.points.contains(&(slew, load)) {
            bail!("a row of sample {} lies at slew {slew:e} s, load {load:e} F, which is not a point of the run", row.sample);
        }
        if row.quantity != "delay" && row.quantity != "transition" {
            bail!("a row of sample {} holds {}, where only delay and transition are run", row.sample, row.quantity);
        }
        if !edges.contains(&(row.edge.clone(), row.related_edge.clone())) {
            bail!("a row of sample {} holds output edge {} after input edge {}, which the arc does not measure", row.sample, row.edge, row.related_edge);
        }
        let seed = if row.sample == 0 { None } else { Some(first_seed + u64::from(row.sample) - 1) };
        if row.seed != seed {
            bail!("sample {} has seed {:?}, where {seed:?} is expected", row.sample, row.seed);
        }
        if !(row.value.is_finite() && (row.quantity == "delay" || row.value > 0.0)) {
            bail!("{} of sample {} is {:e}", row.quantity, row.sample, row.value);
        }
        let key = (row.quantity.clone(), row.edge.clone(), row.related_edge.clone(), slew.to_bits(), load.to_bits());
        if !found.entry(key).or_default().insert(row.sample) {
            bail!("sample {} is given twice for {} {} at slew {slew:e} s, load {load:e} F", row.sample, row.quantity, row.edge);
        }
    }
    let expected = arc.points.len() * edges.len() * 2;
    if found.len() != expected {
        bail!("the table holds {} figures, the arc {expected}", found.len());
    }
    for ((quantity, edge, _, slew, load), samples) in &found {
        if !samples.iter().copied().eq(0..=count) {
            let missing: Vec<u32> = (0..=count).filter(|sample| !samples.contains(sample)).collect();
            let extra: Vec<u32> = samples.iter().copied().filter(|sample| *sample > count).collect();
            bail!(
                "{quantity} {edge} at slew {:e} s, load {:e} F misses samples {missing:?} and holds samples {extra:?} past {count}",
                f64::from_bits(*slew),
                f64::from_bits(*load)
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::measure::Direction;
    use crate::sigma::Drive;

    pub fn arc() -> ArcPlan {
        ArcPlan {
            related_pin: "A".to_string(),
            pin: "Y".to_string(),
            side: Vec::new(),
            output_on_rise: Direction::Fall,
            drive: Drive::Pulse,
            points: vec![(1e-11, 5e-16), (1.5e-9, 2e-13)],
            edge_times: vec![2e-11, 9e-10],
        }
    }

    fn table(count: u32) -> Vec<Row> {
        let mut rows = Vec::new();
        for sample in 0..=count {
            for &(slew, load) in &arc().points {
                for (edge, related_edge) in [("fall", "rise"), ("rise", "fall")] {
                    for quantity in ["delay", "transition"] {
                        rows.push(Row {
                            sample,
                            seed: (sample > 0).then(|| u64::from(sample)),
                            quantity: quantity.to_string(),
                            pin: "Y".to_string(),
                            related_pin: "A".to_string(),
                            edge: edge.to_string(),
                            related_edge: related_edge.to_string(),
                            when: String::new(),
                            slew: Some(slew),
                            load: Some(load),
                            value: 1e-11,
                            constrained_slew: None,
                        });
                    }
                }
            }
        }
        rows
    }

    #[test]
    fn whole_table_passes() {
        check_table(&table(3), &arc(), 3, 1).unwrap();
    }

    #[test]
    fn gaps_repeats_and_strangers_fail() {
        let full = table(3);
        let cases: Vec<(&str, Vec<Row>)> = vec![
            ("misses samples [2]", full.iter().filter(|row| !(row.sample == 2 && row.quantity == "transition" && row.edge == "rise")).cloned().collect()),
            ("misses samples [0]", full.iter().filter(|row| row.sample != 0).cloned().collect()),
            ("given twice", full.iter().chain(full.first()).cloned().collect()),
            ("past 3", table(4).into_iter().filter(|row| row.sample != 4 || row.edge == "fall").collect()),
        ];
        for (message, rows) in cases {
            let error = check_table(&rows, &arc(), 3, 1).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains(message), "{message}: {error}");
        }

        let mut moved = full.clone();
        moved[5].load = Some(1e-15);
        assert!(check_table(&moved, &arc(), 3, 1).unwrap_err().to_string().contains("not a point of the run"));
        let mut swapped = full.clone();
        swapped[0].related_edge = "fall".to_string();
        assert!(check_table(&swapped, &arc(), 3, 1).unwrap_err().to_string().contains("does not measure"));
        let mut seeded = full.clone();
        seeded[0].seed = Some(1);
        assert!(check_table(&seeded, &arc(), 3, 1).unwrap_err().to_string().contains("sample 0 has seed"));
        assert!(check_table(&full, &arc(), 3, 2).unwrap_err().to_string().contains("where Some(2) is expected"));
        let mut negative = full.clone();
        negative[1].value = -1e-12;
        assert!(check_table(&negative, &arc(), 3, 1).is_err());
    }

    #[test]
    fn devices_name_model_width_and_length() {
        let subckt = crate::kit::netlist::parse_subckt(
            ".subckt nokit_inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n",
            "nokit_inv",
        )
        .unwrap();
        assert_eq!(devices(&subckt), ["sky130_fd_pr__nfet_01v8 W0.42 L0.15", "sky130_fd_pr__pfet_01v8_hvt W1.00 L0.15"]);
    }

    #[test]
    fn missing_or_garbled_records_fail() {
        let folder = std::env::temp_dir().join(format!("igrav-record-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let error = format!("{:#}", RunRecord::read(&folder).unwrap_err());
        assert!(error.contains("does not exist"), "{error}");
        std::fs::create_dir_all(&folder).unwrap();
        let error = format!("{:#}", RunRecord::read(&folder).unwrap_err());
        println!("{error}");
        assert!(error.contains("holds no finished run"), "{error}");
        std::fs::write(folder.join(RUN), "{\"name\": \"baseline\"}\n").unwrap();
        let error = format!("{:#}", RunRecord::read(&folder).unwrap_err());
        println!("{error}");
        assert!(error.contains("cannot be parsed"), "{error}");
        std::fs::write(folder.join(RUN), "{\"name\": ").unwrap();
        assert!(format!("{:#}", RunRecord::read(&folder).unwrap_err()).contains("cut short"));
    }
}
