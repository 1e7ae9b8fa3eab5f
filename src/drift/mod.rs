// Device distribution drift

pub mod baseline;
pub mod compare;
pub mod report;
pub mod samples;

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

pub use baseline::{Baseline, DeviceBaseline, Provenance, SeedRange};
pub use crate::kit::provenance::provenance;
pub use compare::{compare, score, DeviceVerdict, Expectation, Family, Pairing};
pub use samples::DeviceSamples;

use crate::device::cards::Card;
use samples::METRIC_COLUMNS;

/// The part of a devices run's `run.json` that the drift stage reads.
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct RunRecord {
    pub corner: String,
    pub set: String,
    pub name: String,
    pub first_seed: u64,
    pub samples: u32,
    /// section of the model library and prefix of the device subcircuits
    pub section: String,
    pub prefix: String,
    pub provenance: Provenance,
    /// the card that ngspice took for each size
    pub cards: Vec<Card>,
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
    }

    // Compare the files by their path in the library's folder, also across two folders
    let digest = |files: &[baseline::ModelFile], path: &str| files.iter().find(|file| file.path == path).map(|file| file.sha256.clone());
    let mut paths: Vec<&str> = baseline.model_files.iter().chain(&candidate.model_files).map(|file| file.path.as_str()).collect();
    paths.sort();
    paths.dedup();
    let differing: Vec<&str> =
        paths.iter().copied().filter(|path| digest(&baseline.model_files, path) != digest(&candidate.model_files, path)).collect();
    if !differing.is_empty() {
        let shown: Vec<&str> = differing.iter().copied().take(3).collect();
        let more = if differing.len() > shown.len() { ", ..." } else { "" };
        changes.push(format!("{} of {} model files differ from the baseline's ({}{more})", differing.len(), paths.len(), shown.join(", ")));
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

/// What a gate expects of a case's sizes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "kind", rename_all = "lowercase")]
pub enum Expected {
    Steady,
    Drift,
    /// exactly the sizes that select the model card drift, and the others stay steady
    Bin { model: String, sizes: Vec<String> },
}

impl Expected {
    pub fn expects_drift(&self, device: &DeviceVerdict) -> bool {
        match self {
            Expected::Steady => false,
            Expected::Drift => true,
            Expected::Bin { sizes, .. } => sizes.contains(&device.label()),
        }
    }

    pub fn text(&self) -> String {
        match self {
            Expected::Steady => "steady".to_string(),
            Expected::Drift => "drift".to_string(),
            Expected::Bin { model, sizes } => format!("drift on the {} sizes of {model} only", sizes.len()),
        }
    }
}

impl From<Expectation> for Expected {
    fn from(expectation: Expectation) -> Expected {
        match expectation {
            Expectation::Steady => Expected::Steady,
            Expectation::Drift => Expected::Drift,
        }
    }
}

/// The baseline sizes for which ngspice took a model card (e.g. nshort_model.48), as the candidate run recorded it.
pub fn bin_sizes(baseline: &Baseline, record: &RunRecord, model: &str) -> Result<Vec<String>> {
    let mut sizes = Vec::new();
    for device in &baseline.devices {
        let card = record.cards.iter().find(|card| card.is(&device.device, device.w_um, device.l_um)).ok_or_else(|| {
            anyhow::anyhow!("the candidate run ({}) recorded no model card for {}", record.describe(), device.label())
        })?;
        if card.model.eq_ignore_ascii_case(model) {
            sizes.push(device.label());
        }
    }
    if sizes.is_empty() {
        let mut taken: Vec<&str> = record.cards.iter().map(|card| card.model.as_str()).collect();
        taken.sort();
        taken.dedup();
        bail!(
            "ngspice took model card {model} for none of the baseline's {} sizes in the candidate run, so the case would \
             expect no drift at all (the cards taken are {})",
            baseline.devices.len(),
            taken.join(", ")
        );
    }
    Ok(sizes)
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
    pub pairing: Pairing,
    pub candidate_seeds: SeedRange,
    pub family: Family,
    pub expected: Option<Expected>,
    /// sizes that signoff/pending lists as misses of this case
    pub listed: Vec<String>,
    pub devices: Vec<DeviceVerdict>,
}

/// Where a case's candidate comes from: its samples, or a block of them.
pub struct Candidate<'a> {
    pub path: &'a Path,
    pub record: &'a RunRecord,
    pub sizes: &'a [DeviceSamples],
}

impl Case {
    pub fn run(name: &str, baseline_path: &Path, candidate_path: &Path, expected: Option<Expected>) -> Result<Case> {
        let baseline = Baseline::read(baseline_path)?;
        let sizes = samples::read(candidate_path)?;
        let record = RunRecord::beside(candidate_path)?;
        let candidate = Candidate { path: candidate_path, record: &record, sizes: &sizes };
        Case::judge(name, (baseline_path, &baseline), &candidate, expected)
    }

    /// Judges the candidate's sizes, which the caller has read.
    pub fn judge(name: &str, (baseline_path, baseline): (&Path, &Baseline), candidate: &Candidate, expected: Option<Expected>) -> Result<Case> {
        let record = candidate.record;
        let mut changes = provenance_changes(&baseline.provenance, &record.provenance);
        if record.corner != baseline.corner {
            changes.insert(0, format!("corner {} instead of {}", record.corner, baseline.corner));
        }
        let (pairing, devices) = compare(baseline, candidate.sizes)
            .with_context(|| format!("{} against {}", candidate.path.display(), baseline_path.display()))?;
        let seeds: Vec<u64> = candidate.sizes[0].samples.iter().map(|sample| sample.seed).collect();
        Ok(Case {
            case: name.to_string(),
            baseline: baseline_path.display().to_string(),
            baseline_corner: baseline.corner.clone(),
            candidate: candidate.path.display().to_string(),
            candidate_run: record.describe(),
            changes,
            pairing,
            candidate_seeds: SeedRange { first: seeds[0], last: *seeds.last().unwrap() },
            family: baseline.family()?,
            expected,
            listed: Vec::new(),
            devices,
        })
    }

    /// Judges a run of several candidate sets, block by block of the baseline's sample count, as cases of their own.
    pub fn run_blocks(name: &str, baseline_path: &Path, candidate_path: &Path) -> Result<Vec<Case>> {
        let baseline = Baseline::read(baseline_path)?;
        let sizes = samples::read(candidate_path)?;
        let record = RunRecord::beside(candidate_path)?;
        let length = baseline.devices[0].samples.len();
        let blocks = sizes[0].samples.len() / length;
        for size in &sizes {
            if blocks == 0 || size.samples.len() != blocks * length {
                bail!(
                    "{}: {} has {} samples, which is no whole number of sets of the baseline's {length}",
                    candidate_path.display(),
                    size.label(),
                    size.samples.len()
                );
            }
        }
        let mut cases = Vec::new();
        for block in 0..blocks {
            let part: Vec<DeviceSamples> = sizes
                .iter()
                .map(|size| DeviceSamples { samples: size.samples[block * length..(block + 1) * length].to_vec(), ..size.clone() })
                .collect();
            let candidate = Candidate { path: candidate_path, record: &record, sizes: &part };
            let case = Case::judge(&format!("{name}/{}", block + 1), (baseline_path, &baseline), &candidate, None)?;
            if case.pairing != Pairing::Unpaired {
                bail!("{}: block {} is on the baseline's seeds, so it is no fresh set", candidate_path.display(), block + 1);
            }
            cases.push(case);
        }
        Ok(cases)
    }

    pub fn drifted(&self) -> usize {
        self.devices.iter().filter(|device| device.drift).count()
    }

    /// Device sizes whose verdict disagrees with the expectation, none when nothing was expected.
    pub fn disagreements(&self) -> Vec<&DeviceVerdict> {
        match &self.expected {
            Some(expected) => self.devices.iter().filter(|device| device.drift != expected.expects_drift(device)).collect(),
            None => Vec::new(),
        }
    }

    /// Disagreements that signoff/pending does not list, and listed sizes that agree again. Either fails the gate.
    pub fn gate_failures(&self) -> (Vec<&DeviceVerdict>, Vec<&str>) {
        let missed = self.disagreements();
        let unlisted = missed.iter().copied().filter(|device| !self.listed.contains(&device.label())).collect();
        let stale = self
            .listed
            .iter()
            .filter(|label| !missed.iter().any(|device| &&device.label() == label))
            .map(String::as_str)
            .collect();
        (unlisted, stale)
    }

    /// Reads the sizes that signoff/pending lists for this case, rows `project:drift:<case>/<device>/W<w>`.
    pub fn read_listed(&mut self, pending: &Path) -> Result<()> {
        let text = std::fs::read_to_string(pending).with_context(|| format!("cannot read {}", pending.display()))?;
        let prefix = format!("project:drift:{}/", self.case);
        for (number, line) in text.lines().enumerate() {
            let Some(rest) = line.strip_prefix(&prefix) else { continue };
            let key = rest.split_whitespace().next().unwrap_or_default();
            let parsed = key.rsplit_once("/W").and_then(|(device, width)| Some((device, width.parse::<f64>().ok()?)));
            let Some((device, w_um)) = parsed else {
                bail!("{} line {}: {key:?} is not <device>/W<width in um>", pending.display(), number + 1);
            };
            let Some(verdict) = self.devices.iter().find(|verdict| verdict.device == device && (verdict.w_um - w_um).abs() < 1e-6) else {
                bail!("{} line {}: case {} has no size {device} W = {w_um} um", pending.display(), number + 1, self.case);
            };
            self.listed.push(verdict.label());
        }
        Ok(())
    }

    pub fn read(path: &Path) -> Result<Case> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read drift case {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("drift case {} is not valid", path.display()))
    }

    /// Reads the verdicts of `igrav drift --fresh-sets`.
    pub fn read_blocks(path: &Path) -> Result<Vec<Case>> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read fresh sets {}", path.display()))?;
        let cases: Vec<Case> = serde_json::from_str(&text).with_context(|| format!("fresh sets {} are not valid", path.display()))?;
        if cases.is_empty() {
            bail!("fresh sets {} hold no set", path.display());
        }
        Ok(cases)
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        crate::samples::write_json_atomic(path, self)
    }

    /// Plain table for the terminal.
    pub fn table(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "{}: {} against {}", self.case, self.candidate, self.baseline);
        let _ = writeln!(text, "candidate run: {}", self.candidate_run);
        let _ = writeln!(text, "tests: {}", report::pairing_text(self));
        for change in &self.changes {
            let _ = writeln!(text, "against the baseline: {change}");
        }
        let _ = writeln!(
            text,
            "{:<28} {:>6} {:>9} {:>9}  {:>17} {:>17} {:>17} {:>17}  verdict",
            "device", "W (um)", "score", "threshold", METRIC_COLUMNS[0], METRIC_COLUMNS[1], METRIC_COLUMNS[2], METRIC_COLUMNS[3]
        );
        for device in &self.devices {
            let tests: Vec<String> = device.metrics.iter().map(report::metric_cell).collect();
            let _ = writeln!(
                text,
                "{:<28} {:>6} {:>9.3} {:>9.3}  {:>17} {:>17} {:>17} {:>17}  {}",
                device.device,
                device.w_um,
                device.score.score,
                device.score.threshold,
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
            match &self.expected {
                Some(expected) => format!(", expected {}", expected.text()),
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
