// Device samples table

use std::collections::HashMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::stats::fit::{Vector, METRICS};

/// Column names of the metrics, in the order of the fit vector.
pub const METRIC_COLUMNS: [&str; METRICS] = ["vt_mv", "log10_ioff", "ion_ua", "ss_mv_per_dec"];
pub const METRIC_LABELS: [&str; METRICS] = ["Vt (mV)", "log10 Ioff", "Ion (uA)", "SS (mV/dec)"];

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    pub sample: u32,
    pub seed: u64,
    pub vt_mv: f64,
    pub log10_ioff: f64,
    pub ion_ua: f64,
    pub ss_mv_per_dec: f64,
}

/// One device size of a run: the nominal point and samples 1 to n in order.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceSamples {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub nominal: Sample,
    pub samples: Vec<Sample>,
}

impl Sample {
    pub fn metrics(&self) -> Vector {
        Vector::new(self.vt_mv, self.log10_ioff, self.ion_ua, self.ss_mv_per_dec)
    }

    pub fn metric(&self, index: usize) -> f64 {
        self.metrics()[index]
    }

    pub fn check(&self, label: &str) -> Result<()> {
        for (index, value) in self.metrics().iter().enumerate() {
            if !value.is_finite() {
                bail!("{label}: sample {} has {} = {value}, which is not finite", self.sample, METRIC_COLUMNS[index]);
            }
        }
        Ok(())
    }
}

impl DeviceSamples {
    pub fn label(&self) -> String {
        size_label(&self.device, self.w_um, self.l_um)
    }

    pub fn vectors(&self) -> Vec<Vector> {
        self.samples.iter().map(Sample::metrics).collect()
    }

    pub fn column(&self, index: usize) -> Vec<f64> {
        self.samples.iter().map(|sample| sample.metric(index)).collect()
    }

    pub fn same_size(&self, device: &str, w_um: f64, l_um: f64) -> bool {
        self.device == device && same_length(self.w_um, w_um) && same_length(self.l_um, l_um)
    }

    /// Checks sample 0 and samples 1 to n, each once, with finite metrics.
    pub fn check(&self) -> Result<()> {
        let label = self.label();
        if self.nominal.sample != 0 {
            bail!("{label}: the nominal point is sample {}, not 0", self.nominal.sample);
        }
        self.nominal.check(&label)?;
        for (index, sample) in self.samples.iter().enumerate() {
            if sample.sample as usize != index + 1 {
                bail!("{label}: sample {} stands where sample {} belongs", sample.sample, index + 1);
            }
            sample.check(&label)?;
        }
        Ok(())
    }
}

pub fn size_label(device: &str, w_um: f64, l_um: f64) -> String {
    format!("{device} W = {w_um} um L = {l_um} um")
}

/// Widths and lengths are written with a few decimals, so they match within a picometre.
fn same_length(first: f64, second: f64) -> bool {
    (first - second).abs() < 1e-6
}

/// Reads a device samples table into its device sizes, in the order they first appear.
pub fn read(path: &Path) -> Result<Vec<DeviceSamples>> {
    let name = path.display();
    let text = crate::samples::read_written(path, "device samples")?;
    let mut reader = csv::ReaderBuilder::new().trim(csv::Trim::All).from_reader(text.as_bytes());
    let headers = reader.headers().with_context(|| format!("{name}: no header line"))?.clone();
    if headers.get(0).is_some_and(|first| first.starts_with('{')) {
        bail!(
            "{name} is not a device samples table: it begins with '{{', like a JSON file, but should be the samples.csv \
             that igrav devices writes; igrav drift takes the baseline first and the candidate's samples.csv second"
        );
    }
    let column = |key: &str| {
        headers.iter().position(|header| header == key).ok_or_else(|| anyhow!("{name}: column {key} is missing"))
    };
    let device_column = column("device")?;
    let w_column = column("w_um")?;
    let l_column = column("l_um")?;
    let sample_column = column("sample")?;
    let seed_column = column("seed")?;
    let metric_columns = METRIC_COLUMNS.map(column);
    let metric_columns: Vec<usize> = metric_columns.into_iter().collect::<Result<_>>()?;

    // Gather the rows of each size
    let mut sizes: Vec<(String, f64, f64, Vec<Sample>)> = Vec::new();
    let mut index: HashMap<String, usize> = HashMap::new();
    for (row, record) in reader.records().enumerate() {
        let line = row + 2;
        let record = record.with_context(|| format!("{name}: line {line} cannot be read"))?;
        let text = |column: usize, key: &str| {
            record.get(column).ok_or_else(|| anyhow!("{name}: line {line} has no {key}"))
        };
        let number = |column: usize, key: &str| -> Result<f64> {
            let value = text(column, key)?;
            value.parse::<f64>().map_err(|_| anyhow!("{name}: line {line}: {key} = {value:?} is not a number"))
        };
        let device = text(device_column, "device")?.to_string();
        if device.is_empty() {
            bail!("{name}: line {line}: device is empty");
        }
        let w_um = number(w_column, "w_um")?;
        let l_um = number(l_column, "l_um")?;
        let sample_text = text(sample_column, "sample")?;
        let sample = sample_text
            .parse::<u32>()
            .map_err(|_| anyhow!("{name}: line {line}: sample = {sample_text:?} is not a sample number"))?;
        // The nominal point may leave its seed empty
        let seed_text = text(seed_column, "seed")?;
        let seed = match seed_text {
            "" if sample == 0 => 0,
            _ => seed_text.parse::<u64>().map_err(|_| anyhow!("{name}: line {line}: seed = {seed_text:?} is not a seed"))?,
        };
        let values: Vec<f64> =
            metric_columns.iter().zip(METRIC_COLUMNS).map(|(&column, key)| number(column, key)).collect::<Result<_>>()?;
        let entry = Sample { sample, seed, vt_mv: values[0], log10_ioff: values[1], ion_ua: values[2], ss_mv_per_dec: values[3] };

        let key = size_label(&device, w_um, l_um);
        let position = *index.entry(key).or_insert_with(|| {
            sizes.push((device.clone(), w_um, l_um, Vec::new()));
            sizes.len() - 1
        });
        if sizes[position].3.iter().any(|earlier| earlier.sample == sample) {
            bail!("{name}: line {line}: {} sample {sample} appears twice", size_label(&device, w_um, l_um));
        }
        sizes[position].3.push(entry);
    }
    if sizes.is_empty() {
        bail!("{name}: no samples");
    }

    // Split off the nominal point and order the samples
    let mut devices = Vec::new();
    for (device, w_um, l_um, mut rows) in sizes {
        rows.sort_by_key(|row| row.sample);
        if rows[0].sample != 0 {
            bail!("{name}: {} has no nominal sample 0", size_label(&device, w_um, l_um));
        }
        let nominal = rows.remove(0);
        let entry = DeviceSamples { device, w_um, l_um, nominal, samples: rows };
        entry.check().with_context(|| format!("{name}"))?;
        if entry.samples.len() < 3 {
            bail!("{name}: {} has {} samples, and a fit needs at least 3", entry.label(), entry.samples.len());
        }
        devices.push(entry);
    }
    Ok(devices)
}
