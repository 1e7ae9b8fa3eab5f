// Device sample table

use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::metrics::Metrics;
use super::Size;
use crate::samples::{read_written, write_atomic};
use crate::workers::Table;

/// Metrics of one device size at one point; sample 0 is nominal.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DeviceRow {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub sample: u32,
    /// empty for the nominal sample
    pub seed: Option<u64>,
    pub log10_ioff: f64,
    pub ion_ua: f64,
    pub vt_mv: f64,
    pub ss_mv_per_dec: f64,
}

impl DeviceRow {
    pub fn new(size: &Size, sample: u32, seed: Option<u64>, metrics: Metrics) -> DeviceRow {
        DeviceRow {
            device: size.device.clone(),
            w_um: size.w_um,
            l_um: size.l_um,
            sample,
            seed,
            log10_ioff: metrics.log10_ioff,
            ion_ua: metrics.ion_ua,
            vt_mv: metrics.vt_mv,
            ss_mv_per_dec: metrics.ss_mv_per_dec,
        }
    }

    pub fn is(&self, size: &Size) -> bool {
        self.device == size.device && self.w_um == size.w_um && self.l_um == size.l_um
    }

    pub fn metrics(&self) -> Metrics {
        Metrics { log10_ioff: self.log10_ioff, ion_ua: self.ion_ua, vt_mv: self.vt_mv, ss_mv_per_dec: self.ss_mv_per_dec }
    }
}

impl Table for DeviceRow {
    fn read(path: &Path) -> Result<Vec<DeviceRow>> {
        read(path)
    }

    fn format(rows: &[DeviceRow]) -> Result<Vec<u8>> {
        format(rows)
    }

    fn sample(&self) -> u32 {
        self.sample
    }

    fn seed(&self) -> Option<u64> {
        self.seed
    }

    fn point(&self) -> String {
        serde_json::json!([self.device, self.w_um, self.l_um]).to_string()
    }
}

pub fn write(path: &Path, rows: &[DeviceRow]) -> Result<()> {
    write_atomic(path, &format(rows)?)
}

/// The bytes of a device sample table, as `write` puts them in place.
pub fn format(rows: &[DeviceRow]) -> Result<Vec<u8>> {
    let mut writer = csv::Writer::from_writer(Vec::new());
    for row in rows {
        writer.serialize(row)?;
    }
    writer.into_inner().map_err(|error| anyhow!("cannot format a device sample table: {}", error.error()))
}

pub fn read(path: &Path) -> Result<Vec<DeviceRow>> {
    let text = read_written(path, "device sample table")?;
    let mut reader = csv::Reader::from_reader(text.as_bytes());
    let mut rows = Vec::new();
    for (index, record) in reader.deserialize::<DeviceRow>().enumerate() {
        let line = index + 2;
        let row = record.with_context(|| format!("{}: row {line} cannot be parsed", path.display()))?;
        let values = [row.w_um, row.l_um, row.log10_ioff, row.ion_ua, row.vt_mv, row.ss_mv_per_dec];
        if values.iter().any(|value| !value.is_finite()) {
            bail!("{}: row {line} ({} sample {}) holds a value that is not finite", path.display(), row.device, row.sample);
        }
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("{} holds no samples", path.display());
    }
    Ok(rows)
}

/// Checks that the rows hold exactly the given sizes at the nominal point and at samples 1 to `count`, each once,
/// with the seeds of the set.
pub fn check_plan(rows: &[DeviceRow], sizes: &[Size], count: u32, seed: impl Fn(u32) -> u64) -> Result<()> {
    let mut seen = BTreeSet::new();
    for (index, row) in rows.iter().enumerate() {
        let line = index + 2;
        let Some(position) = sizes.iter().position(|size| row.is(size)) else {
            bail!("row {line}: {} W {} um L {} um is not a size of the bench", row.device, row.w_um, row.l_um);
        };
        if row.sample > count {
            bail!("row {line}: sample {} lies past the {count} samples of the configuration", row.sample);
        }
        let expected = (row.sample > 0).then(|| seed(row.sample));
        if row.seed != expected {
            bail!(
                "row {line}: {} sample {} has seed {}, where the configuration gives {}",
                sizes[position].label(),
                row.sample,
                seed_text(row.seed),
                seed_text(expected)
            );
        }
        if !seen.insert((position, row.sample)) {
            bail!("row {line}: {} sample {} is given twice", sizes[position].label(), row.sample);
        }
    }
    for (position, size) in sizes.iter().enumerate() {
        let missing: Vec<u32> = (0..=count).filter(|sample| !seen.contains(&(position, *sample))).collect();
        if !missing.is_empty() {
            bail!("{} misses {}", size.label(), crate::samples::spans(&missing));
        }
    }
    Ok(())
}

fn seed_text(seed: Option<u64>) -> String {
    seed.map_or_else(|| "none".to_string(), |seed| seed.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::bins::Polarity;

    fn sizes() -> Vec<Size> {
        vec![Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, Polarity::N), Size::new("pfet_01v8", "sky130_fd_pr__pfet_01v8", 0.55, 0.15, Polarity::P)]
    }

    fn rows() -> Vec<DeviceRow> {
        let metrics = Metrics { log10_ioff: -12.3, ion_ua: 150.0, vt_mv: 480.0, ss_mv_per_dec: 85.0 };
        let mut rows = Vec::new();
        for sample in 0..=3 {
            for size in &sizes() {
                rows.push(DeviceRow::new(size, sample, (sample > 0).then(|| 100 + u64::from(sample)), metrics));
            }
        }
        rows
    }

    fn check(rows: &[DeviceRow]) -> String {
        match check_plan(rows, &sizes(), 3, |sample| 100 + u64::from(sample)) {
            Ok(()) => "ok".to_string(),
            Err(error) => error.to_string(),
        }
    }

    #[test]
    fn full_plan_passes() {
        assert_eq!(check(&rows()), "ok");
    }

    #[test]
    fn plan_faults_are_named() {
        let mut missing = rows();
        missing.remove(7);
        assert_eq!(check(&missing), "pfet_01v8 W 0.55 um misses sample 3");

        let mut seed = rows();
        seed[2].seed = Some(1001);
        assert_eq!(check(&seed), "row 4: nfet_01v8 W 0.42 um sample 1 has seed 1001, where the configuration gives 101");

        let mut repeated = rows();
        repeated.push(repeated[3].clone());
        assert_eq!(check(&repeated), "row 10: pfet_01v8 W 0.55 um sample 1 is given twice");

        let mut other = rows();
        other[0].w_um = 0.36;
        assert_eq!(check(&other), "row 2: nfet_01v8 W 0.36 um L 0.15 um is not a size of the bench");

        let mut past = rows();
        past[0].sample = 4;
        assert_eq!(check(&past), "row 2: sample 4 lies past the 3 samples of the configuration");
    }

    #[test]
    fn table_round_trip_and_garbled_rows() {
        let folder = std::env::temp_dir().join(format!("igrav-device-table-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("samples.csv");
        write(&path, &rows()).unwrap();
        assert_eq!(read(&path).unwrap(), rows());

        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replacen("480.0", "NaN", 1)).unwrap();
        assert!(read(&path).unwrap_err().to_string().contains("row 2 (nfet_01v8 sample 0) holds a value that is not finite"));
        std::fs::write(&path, text.replacen("480.0", "4x0", 1)).unwrap();
        assert!(format!("{:#}", read(&path).unwrap_err()).contains("row 2 cannot be parsed"));
        std::fs::write(&path, format!("{}\n", text.lines().next().unwrap())).unwrap();
        assert!(read(&path).unwrap_err().to_string().contains("holds no samples"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
