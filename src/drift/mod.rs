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
pub use compare::{compare, disagreements, score, DeviceVerdict, Expectation};
pub use samples::DeviceSamples;

use samples::METRIC_COLUMNS;

/// One candidate judged against one baseline, as `igrav drift --json` writes it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub case: String,
    pub baseline: String,
    pub baseline_corner: String,
    pub candidate: String,
    pub candidate_run: String,
    pub expected: Option<Expectation>,
    pub devices: Vec<DeviceVerdict>,
}

impl Case {
    pub fn run(
        name: &str,
        baseline_path: &Path,
        candidate_path: &Path,
        candidate_run: &str,
        expected: Option<Expectation>,
    ) -> Result<Case> {
        let baseline = Baseline::read(baseline_path)?;
        let candidate = samples::read(candidate_path)?;
        let devices = compare(&baseline, &candidate)
            .with_context(|| format!("{} against {}", candidate_path.display(), baseline_path.display()))?;
        Ok(Case {
            case: name.to_string(),
            baseline: baseline_path.display().to_string(),
            baseline_corner: baseline.corner.clone(),
            candidate: candidate_path.display().to_string(),
            candidate_run: candidate_run.to_string(),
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
        if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        }
        let mut text = serde_json::to_string_pretty(self)?;
        text.push('\n');
        crate::samples::write_atomic(path, text.as_bytes())
    }

    /// Plain table for the terminal.
    pub fn table(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "{}: {} against {}", self.case, self.candidate, self.baseline);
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

/// The model library and SHA-256 digests of every file in its folder.
pub fn provenance(library: &Path, ngspice_options: Vec<String>) -> Result<Provenance> {
    use sha2::{Digest, Sha256};

    let mut model_files = Vec::new();
    for file in crate::kit::models::library_files(library)? {
        let bytes = std::fs::read(&file).with_context(|| format!("cannot read model file {}", file.display()))?;
        let digest = Sha256::digest(&bytes);
        let sha256 = digest.iter().map(|byte| format!("{byte:02x}")).collect();
        model_files.push(baseline::ModelFile { path: file.display().to_string(), sha256 });
    }
    Ok(Provenance { model_library: library.display().to_string(), model_files, ngspice_options })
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

pub fn run_description(candidate: &Path) -> String {
    case_name(candidate)
}
