// Device distribution drift

pub mod baseline;
pub mod compare;
pub mod report;
pub mod samples;

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};

pub use baseline::{Baseline, DeviceBaseline, Provenance};
pub use crate::kit::provenance::provenance;
pub use compare::{compare, disagreements, score, DeviceVerdict, Expectation};
pub use samples::DeviceSamples;

use samples::METRIC_COLUMNS;

/// The part of a devices run's `run.json` that the drift stage reads.
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct RunRecord {
    pub corner: String,
    pub set: String,
    pub name: String,
    pub first_seed: u64,
    pub samples: u32,
    pub provenance: Provenance,
}

impl RunRecord {
    /// Reads the record beside a samples table.
    pub fn beside(samples: &Path) -> Result<RunRecord> {
        let path = samples.with_file_name("run.json");
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read run record {} of {}", path.display(), samples.display()))?;
        serde_json::from_str(&text).with_context(|| format!("run record {} is not valid", path.display()))
    }

    pub fn describe(&self) -> String {
        let last = self.first_seed + u64::from(self.samples) - 1;
        let options: Vec<&str> = self.provenance.ngspice_options.iter().map(String::as_str).collect();
        format!("{}, set {} (seeds {} to {last}), .option {}", self.corner, self.set, self.first_seed, options.join(" "))
    }
}

/// What sets A and B were simulated with: both runs must be of the corner, with the same model files and options.
pub fn baseline_provenance(corner: &str, fit: &Path, threshold: &Path) -> Result<Provenance> {
    let set_a = RunRecord::beside(fit)?;
    let set_b = RunRecord::beside(threshold)?;
    for (record, path) in [(&set_a, fit), (&set_b, threshold)] {
        if record.corner != corner {
            anyhow::bail!("{} was run at corner {}, not {corner}", path.display(), record.corner);
        }
    }
    let changes = provenance_changes(&set_a.provenance, &set_b.provenance);
    if !changes.is_empty() {
        anyhow::bail!("{} and {} were not simulated alike: {}", fit.display(), threshold.display(), changes.join("; "));
    }
    Ok(set_a.provenance)
}

/// Differences in model files and ngspice options between the baseline's runs and a candidate's.
pub fn provenance_changes(baseline: &Provenance, candidate: &Provenance) -> Vec<String> {
    let mut changes = Vec::new();
    if baseline.model_library != candidate.model_library {
        changes.push(format!("model library {} instead of {}", candidate.model_library, baseline.model_library));
    } else {
        let digest = |files: &[baseline::ModelFile], path: &str| files.iter().find(|file| file.path == path).map(|file| file.sha256.clone());
        let mut paths: Vec<&str> = baseline.model_files.iter().chain(&candidate.model_files).map(|file| file.path.as_str()).collect();
        paths.sort();
        paths.dedup();
        let differing = paths
            .iter()
            .filter(|path| digest(&baseline.model_files, path) != digest(&candidate.model_files, path))
            .count();
        if differing > 0 {
            changes.push(format!("{differing} of {} model files differ from the baseline's", paths.len()));
        }
    }
    let added: Vec<&str> =
        candidate.ngspice_options.iter().filter(|option| !baseline.ngspice_options.contains(option)).map(String::as_str).collect();
    let dropped: Vec<&str> =
        baseline.ngspice_options.iter().filter(|option| !candidate.ngspice_options.contains(option)).map(String::as_str).collect();
    if !added.is_empty() {
        changes.push(format!("options added: {}", added.join(" ")));
    }
    if !dropped.is_empty() {
        changes.push(format!("options dropped: {}", dropped.join(" ")));
    }
    changes
}

/// One candidate judged against one baseline, as `igrav drift --json` writes it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub case: String,
    pub baseline: String,
    pub baseline_corner: String,
    pub candidate: String,
    pub candidate_run: String,
    /// corner, model files and options that differ from the baseline's, empty when none do
    pub changes: Vec<String>,
    pub expected: Option<Expectation>,
    pub devices: Vec<DeviceVerdict>,
}

impl Case {
    pub fn run(name: &str, baseline_path: &Path, candidate_path: &Path, expected: Option<Expectation>) -> Result<Case> {
        let baseline = Baseline::read(baseline_path)?;
        let candidate = samples::read(candidate_path)?;
        let record = RunRecord::beside(candidate_path)?;
        let mut changes = provenance_changes(&baseline.provenance, &record.provenance);
        if record.corner != baseline.corner {
            changes.insert(0, format!("corner {} instead of {}", record.corner, baseline.corner));
        }
        let devices = compare(&baseline, &candidate)
            .with_context(|| format!("{} against {}", candidate_path.display(), baseline_path.display()))?;
        Ok(Case {
            case: name.to_string(),
            baseline: baseline_path.display().to_string(),
            baseline_corner: baseline.corner.clone(),
            candidate: candidate_path.display().to_string(),
            candidate_run: record.describe(),
            changes,
            expected,
            devices,
        })
    }

    pub fn drifted(&self) -> usize {
        self.devices.iter().filter(|device| device.drift).count()
    }

    /// Device sizes whose verdict disagrees with the expectation, none when nothing was expected.
    pub fn disagreements(&self) -> Vec<&DeviceVerdict> {
        match self.expected {
            Some(expected) => disagreements(&self.devices, expected),
            None => Vec::new(),
        }
    }

    pub fn read(path: &Path) -> Result<Case> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read drift case {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("drift case {} is not valid", path.display()))
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        crate::samples::write_json_atomic(path, self)
    }

    /// Plain table for the terminal.
    pub fn table(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "{}: {} against {}", self.case, self.candidate, self.baseline);
        let _ = writeln!(text, "candidate run: {}", self.candidate_run);
        for change in &self.changes {
            let _ = writeln!(text, "against the baseline: {change}");
        }
        let _ = writeln!(
            text,
            "{:<28} {:>6} {:>10} {:>10}  {:>8} {:>10} {:>8} {:>13}  verdict",
            "device", "W (um)", "score", "threshold", METRIC_COLUMNS[0], METRIC_COLUMNS[1], METRIC_COLUMNS[2], METRIC_COLUMNS[3]
        );
        for device in &self.devices {
            let tests: Vec<String> = device.metrics.iter().map(|metric| report::variance_cell(&metric.test)).collect();
            let _ = writeln!(
                text,
                "{:<28} {:>6} {:>10.3} {:>10.3}  {:>8} {:>10} {:>8} {:>13}  {}",
                device.device,
                device.w_um,
                device.score,
                device.threshold,
                tests[0],
                tests[1],
                tests[2],
                tests[3],
                report::verdict_text(device)
            );
        }
        let _ = writeln!(
            text,
            "{} of {} device sizes drifted{}",
            self.drifted(),
            self.devices.len(),
            match self.expected {
                Some(expected) => format!(", expected {}", report::expectation_text(expected)),
                None => String::new(),
            }
        );
        text
    }
}

/// Case name from the candidate's path: build/devices/tt/reltol_1e-4/samples.csv gives tt/reltol_1e-4.
pub fn case_name(candidate: &Path) -> String {
    let folder = candidate.parent();
    let set = folder.and_then(Path::file_name).map(|name| name.to_string_lossy().to_string());
    let corner = folder.and_then(Path::parent).and_then(Path::file_name).map(|name| name.to_string_lossy().to_string());
    match (corner, set) {
        (Some(corner), Some(set)) => format!("{corner}/{set}"),
        _ => candidate.display().to_string(),
    }
}
