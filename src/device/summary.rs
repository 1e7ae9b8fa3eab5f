// Device summary per corner

use std::path::Path;

use anyhow::{anyhow, bail, Result};
use serde::Serialize;

use super::metrics::Metrics;
use super::table::DeviceRow;
use super::Size;
use crate::samples::write_atomic;
use crate::stats::{mean, std_dev};

/// Metric names as the tables write them, with their units.
pub const METRICS: [(&str, &str); 4] =
    [("log10_ioff", "log10(A)"), ("ion_ua", "uA"), ("vt_mv", "mV"), ("ss_mv_per_dec", "mV/dec")];

pub fn value(metrics: &Metrics, name: &str) -> f64 {
    match name {
        "log10_ioff" => metrics.log10_ioff,
        "ion_ua" => metrics.ion_ua,
        "vt_mv" => metrics.vt_mv,
        "ss_mv_per_dec" => metrics.ss_mv_per_dec,
        _ => unreachable!("metric {name} is not one of METRICS"),
    }
}

/// Nominal value, mean and sigma (n - 1) over the Monte Carlo samples, of one metric of one size.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Summary {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub metric: String,
    pub unit: String,
    pub samples: usize,
    pub nominal: f64,
    pub mean: f64,
    pub sigma: f64,
}

pub fn summarise(rows: &[DeviceRow], sizes: &[Size]) -> Result<Vec<Summary>> {
    let mut out = Vec::new();
    for size in sizes {
        let nominal = rows
            .iter()
            .find(|row| row.is(size) && row.sample == 0)
            .ok_or_else(|| anyhow!("{} has no nominal row", size.label()))?
            .metrics();
        let samples: Vec<Metrics> = rows.iter().filter(|row| row.is(size) && row.sample > 0).map(DeviceRow::metrics).collect();
        if samples.len() < 2 {
            bail!("{} has {} Monte Carlo samples, and a sigma needs 2", size.label(), samples.len());
        }
        for (name, unit) in METRICS {
            let values: Vec<f64> = samples.iter().map(|metrics| value(metrics, name)).collect();
            out.push(Summary {
                device: size.device.clone(),
                w_um: size.w_um,
                l_um: size.l_um,
                metric: name.to_string(),
                unit: unit.to_string(),
                samples: values.len(),
                nominal: value(&nominal, name),
                mean: mean(&values)?,
                sigma: std_dev(&values)?,
            });
        }
    }
    Ok(out)
}

pub fn write(path: &Path, summaries: &[Summary]) -> Result<()> {
    let mut writer = csv::Writer::from_writer(Vec::new());
    for summary in summaries {
        writer.serialize(summary)?;
    }
    let bytes = writer.into_inner().map_err(|error| anyhow!("cannot format {}: {}", path.display(), error.error()))?;
    write_atomic(path, &bytes)
}

/// One printed line per size.
pub fn lines(summaries: &[Summary]) -> Vec<String> {
    let mut lines = Vec::new();
    for group in summaries.chunks(METRICS.len()) {
        let parts: Vec<String> = group
            .iter()
            .map(|summary| {
                format!("{} {:.4} (mean {:.4}, sigma {:.4}) {}", summary.metric, summary.nominal, summary.mean, summary.sigma, summary.unit)
            })
            .collect();
        lines.push(format!("{} W {} um: {}", group[0].device, group[0].w_um, parts.join(", ")));
    }
    lines
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::bins::Polarity;

    #[test]
    fn mean_and_sigma_leave_out_the_nominal_point() {
        let size = Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, Polarity::N);
        let row = |sample: u32, vt_mv: f64| {
            let metrics = Metrics { log10_ioff: -12.0, ion_ua: 100.0, vt_mv, ss_mv_per_dec: 80.0 };
            DeviceRow::new(&size, sample, (sample > 0).then_some(u64::from(sample)), metrics)
        };

        // nominal 999 mV stays out; samples 490, 500, 510 give mean 500 and sigma 10
        let rows = [row(0, 999.0), row(1, 490.0), row(2, 500.0), row(3, 510.0)];
        let summaries = summarise(&rows, std::slice::from_ref(&size)).unwrap();
        let vt = summaries.iter().find(|summary| summary.metric == "vt_mv").unwrap();
        eprintln!("{vt:?}");
        assert_eq!((vt.nominal, vt.mean, vt.sigma, vt.samples), (999.0, 500.0, 10.0, 3));
        assert_eq!(lines(&summaries).len(), 1);
        assert!(summarise(&rows[..2], &[size]).unwrap_err().to_string().contains("has 1 Monte Carlo samples"));
    }
}
