// Digests of what a result depends on

use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;
use sha2::{Digest, Sha256};

use crate::config::Config;
use crate::kit::{bins, netlist, provenance, Kit};

/// Sources of the cell bench, relative to the repository root. `*` stands for every file of a folder with that ending.
// The command line (src/main.rs) and the module list (src/lib.rs) are left out, because a new command
// would otherwise stale every committed file without moving a number.
pub const BENCH_SOURCES: &[&str] = &[
    "Cargo.lock",
    "src/config.rs",
    "src/samples.rs",
    "src/workers.rs",
    "src/cell/*.rs",
    "src/ngspice/*.rs",
    "src/kit/*.rs",
    "templates/cell_bench.sp",
];

/// Sources of the Liberty writer
pub const WRITER_SOURCES: &[&str] = &["src/liberty/*.rs", "src/stats/*.rs"];

/// Sources of the sigma reference and of its figures per point
pub const REFERENCE_SOURCES: &[&str] = &["src/sigma/*.rs", "templates/sigma_reference.sp", "tests/python/reference_points.py"];

/// Sources of the cell candidates and the cell baseline
pub const CANDIDATE_SOURCES: &[&str] = &["src/candidate/*.rs"];

/// Sources and committed inputs of the regression report, besides those of the bench, writer, reference and candidate
pub const REPORT_SOURCES: &[&str] = &[
    "src/report/*.rs",
    "src/drift/*.rs",
    "src/device/*.rs",
    "templates/device_bench.sp",
    "baselines/tt.json",
    "baselines/cells_tt/*.json",
    "baselines/cells_tt/*.csv",
    "liberty/tt/*.lib",
    "liberty/ss/*.lib",
    "liberty/ff/*.lib",
    "signoff/pending",
];

/// Text that introduces the digest in a written file
pub const DIGEST_MARK: &str = "inputs sha256:";

/// What a digest covers.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    /// the samples of `igrav cell`
    Bench,
    /// a cell file of `igrav liberty`
    Library,
    /// the figures per point of the sigma reference
    Reference,
    /// a cell of the cell baseline
    Baseline,
}

impl Kind {
    pub fn parse(text: &str) -> Result<Kind> {
        match text {
            "bench" => Ok(Kind::Bench),
            "library" => Ok(Kind::Library),
            "reference" => Ok(Kind::Reference),
            "baseline" => Ok(Kind::Baseline),
            _ => bail!("digest kind {text:?} is not bench, library, reference or baseline"),
        }
    }
}

/// Labelled parts of a digest, each with its own SHA-256.
#[derive(Debug, Clone, Default)]
pub struct Parts {
    pub parts: Vec<(String, String)>,
}

impl Parts {
    fn add(&mut self, label: impl Into<String>, bytes: &[u8]) {
        self.parts.push((label.into(), hex(&Sha256::digest(bytes))));
    }

    fn add_file(&mut self, label: &str, path: &Path) -> Result<()> {
        let bytes = std::fs::read(path).with_context(|| format!("cannot read {} for the digest", path.display()))?;
        self.add(label, &bytes);
        Ok(())
    }

    /// One SHA-256 over every label and part, in order.
    pub fn digest(&self) -> String {
        let mut hasher = Sha256::new();
        for (label, part) in &self.parts {
            hasher.update(label.as_bytes());
            hasher.update(b"\0");
            hasher.update(part.as_bytes());
            hasher.update(b"\n");
        }
        hex(&hasher.finalize())
    }
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Files of a source list, each pattern in its order and the files of a folder pattern sorted by name.
pub fn expand(root: &Path, patterns: &[&str]) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    for pattern in patterns {
        match pattern.split_once('*') {
            None => {
                let file = PathBuf::from(pattern);
                if !root.join(&file).is_file() {
                    bail!("source {pattern} is missing under {}", root.display());
                }
                files.push(file);
            }
            Some((folder, ending)) => {
                if !folder.ends_with('/') || ending.contains(['*', '/']) {
                    bail!("source pattern {pattern} is not FOLDER/*ENDING");
                }
                let entries = std::fs::read_dir(root.join(folder)).with_context(|| format!("cannot list {folder} for {pattern}"))?;
                let mut found = Vec::new();
                for entry in entries {
                    let name = entry?.file_name().to_string_lossy().into_owned();
                    if name.ends_with(ending) && !name.starts_with('.') {
                        found.push(PathBuf::from(format!("{folder}{name}")));
                    }
                }
                if found.is_empty() {
                    bail!("source pattern {pattern} matches no file under {}", root.display());
                }
                found.sort();
                files.extend(found);
            }
        }
    }
    Ok(files)
}

fn add_sources(parts: &mut Parts, root: &Path, patterns: &[&str]) -> Result<()> {
    for file in expand(root, patterns)? {
        parts.add_file(&format!("source {}", file.display()), &root.join(&file))?;
    }
    Ok(())
}

/// The banner of `ngspice --version`, which names the simulator's release and build.
pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("--version")
        .output()
        .context("cannot run ngspice --version for the digest")?;
    if !output.status.success() {
        bail!("ngspice --version ended with {}", output.status);
    }
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    if !text.contains("ngspice-") {
        bail!("ngspice --version printed no release line: {text:?}");
    }
    Ok(text)
}

/// Model files of a section under the names they have below PDK_ROOT.
fn add_models(parts: &mut Parts, library: &Path, section: &str) -> Result<()> {
    let root = provenance::pdk_root();
    for file in bins::section_files(library, section)? {
        let label = format!("model {} {}", section, provenance::stored_library(&file, &root));
        parts.add_file(&label, &file)?;
    }
    Ok(())
}

fn add_json(parts: &mut Parts, label: &str, value: &impl Serialize) -> Result<()> {
    parts.add(label, serde_json::to_string(value)?.as_bytes());
    Ok(())
}

/// Everything the samples of one cell at one corner depend on: the bench's sources, the configuration that sets them,
/// the cell's netlist, the corner's kit Liberty, every model file that the corner's section reads, and the ngspice
/// release.
pub fn bench_parts(config: &Config, root: &Path, corner: &str, cell: &str, ngspice: &str) -> Result<Parts> {
    let mut parts = Parts::default();
    add_sources(&mut parts, root, BENCH_SOURCES)?;

    // configuration of the corner and the bench
    let entry = config.corner(corner)?;
    add_json(&mut parts, "config kit", &config.kit)?;
    add_json(&mut parts, "config corner", entry)?;
    add_json(&mut parts, "config grid", &config.grid)?;
    add_json(&mut parts, "config monte_carlo", &config.monte_carlo)?;
    add_json(&mut parts, "config bench", &config.bench)?;
    add_json(&mut parts, "config constraints", &config.constraints)?;

    // kit files
    let kit = Kit::open(&config.kit)?;
    let subckt = netlist::read_subckt(&kit.cell_spice(), cell)?;
    parts.add(format!("netlist {cell}"), subckt.render().as_bytes());
    parts.add_file(&format!("kit liberty {}", entry.liberty), &kit.liberty(&entry.liberty))?;
    add_models(&mut parts, &kit.model_library(), &entry.section)?;
    parts.add("ngspice", ngspice.as_bytes());
    Ok(parts)
}

/// A cell file: the bench's digest, the writer's sources and the kit's LEF, which gives the area.
pub fn library_parts(bench: &str, root: &Path, config: &Config) -> Result<Parts> {
    let mut parts = Parts::default();
    parts.add("bench", bench.as_bytes());
    add_sources(&mut parts, root, WRITER_SOURCES)?;
    parts.add_file("kit lef", &Kit::open(&config.kit)?.cell_lef())?;
    Ok(parts)
}

/// The reference's figures per point: the bench's digest, which fixes the grid and so the unseen points, the
/// reference's own sources and seeds, and the model files of the corner's mismatch section.
pub fn reference_parts(bench: &str, root: &Path, config: &Config, corner: &str) -> Result<Parts> {
    let mut parts = Parts::default();
    parts.add("bench", bench.as_bytes());
    add_sources(&mut parts, root, REFERENCE_SOURCES)?;
    add_json(&mut parts, "config sigma_check", &config.sigma_check)?;
    let kit = Kit::open(&config.kit)?;
    add_models(&mut parts, &kit.model_library(), &format!("{}_mm", config.corner(corner)?.section))?;
    Ok(parts)
}

/// A cell of a cell run: the bench's digest, which fixes the grid and so the points, the sources of the reference deck
/// and of the candidates, the Monte Carlo configuration, and the model files of the corner's plain and mismatch
/// sections in the given library.
pub fn baseline_parts(bench: &str, root: &Path, config: &Config, corner: &str, library: &Path) -> Result<Parts> {
    let mut parts = Parts::default();
    parts.add("bench", bench.as_bytes());
    add_sources(&mut parts, root, REFERENCE_SOURCES)?;
    add_sources(&mut parts, root, CANDIDATE_SOURCES)?;
    add_json(&mut parts, "config monte_carlo", &config.monte_carlo)?;
    let section = &config.corner(corner)?.section;
    add_models(&mut parts, library, section)?;
    add_models(&mut parts, library, &format!("{section}_mm"))?;
    Ok(parts)
}

/// Adds what a candidate changes: each option and parameter, and its seeds and sample count where they differ from
/// the configuration's.
pub fn add_changes(parts: &mut Parts, options: &[String], params: &[(String, f64)], config: &Config, first_seed: Option<u64>, samples: Option<u32>) {
    for option in options {
        parts.add("option", option.as_bytes());
    }
    for (name, value) in params {
        parts.add(format!("param {name}"), format!("{value:e}").as_bytes());
    }
    if let Some(seed) = first_seed.filter(|seed| *seed != config.monte_carlo.first_seed) {
        parts.add("first_seed", seed.to_string().as_bytes());
    }
    if let Some(count) = samples.filter(|count| *count != config.monte_carlo.samples) {
        parts.add("samples", count.to_string().as_bytes());
    }
}

/// The committed regression report: every source and committed input its cases read, the configuration, the model
/// files of every corner and of the kit's second model directory at tt, the ngspice release and the case list.
pub fn report_parts(config: &Config, config_path: &Path, root: &Path, cases: &[String]) -> Result<Parts> {
    let mut parts = Parts::default();
    for sources in [BENCH_SOURCES, WRITER_SOURCES, REFERENCE_SOURCES, CANDIDATE_SOURCES, REPORT_SOURCES] {
        add_sources(&mut parts, root, sources)?;
    }
    parts.add_file("configuration", config_path)?;

    // model files of the combined library at every corner, and of libs.tech/ngspice at tt
    let kit = Kit::open(&config.kit)?;
    let combined = kit.model_library();
    for corner in &config.corners {
        add_models(&mut parts, &combined, &corner.section)?;
        add_models(&mut parts, &combined, &format!("{}_mm", corner.section))?;
    }
    let second = combined
        .parent()
        .and_then(Path::parent)
        .map(|tech| tech.join("ngspice").join("sky130.lib.spice"))
        .ok_or_else(|| anyhow!("{} has no libs.tech folder above it", combined.display()))?;
    for section in ["tt", "tt_mm"] {
        add_models(&mut parts, &second, section)?;
    }
    parts.add("ngspice", ngspice_version()?.as_bytes());
    parts.add("cases", cases.join("\n").as_bytes());
    Ok(parts)
}

/// The digest of one kind, computed now from the files under `root`.
pub fn digest(config: &Config, root: &Path, kind: Kind, corner: &str, cell: &str) -> Result<String> {
    let ngspice = ngspice_version()?;
    let bench = bench_parts(config, root, corner, cell, &ngspice)?.digest();
    Ok(match kind {
        Kind::Bench => bench,
        Kind::Library => library_parts(&bench, root, config)?.digest(),
        Kind::Reference => reference_parts(&bench, root, config, corner)?.digest(),
        Kind::Baseline => baseline_parts(&bench, root, config, corner, &Kit::open(&config.kit)?.model_library())?.digest(),
    })
}

/// The digest that a written file gives in its first lines, after `inputs sha256:`.
pub fn written_digest(text: &str, path: &Path) -> Result<String> {
    let found: Vec<&str> = text.lines().take(5).filter_map(|line| line.split_once(DIGEST_MARK).map(|(_, rest)| rest)).collect();
    let [rest] = found.as_slice() else {
        bail!("{}: its first lines give {} digests after \"{DIGEST_MARK}\", where one is needed", path.display(), found.len());
    };
    let digest: String = rest.trim_start().chars().take_while(|c| !c.is_whitespace()).collect();
    if digest.len() != 64 || !digest.chars().all(|c| c.is_ascii_digit() || ('a'..='f').contains(&c)) {
        bail!("{}: \"{digest}\" after \"{DIGEST_MARK}\" is not a SHA-256 in hex", path.display());
    }
    Ok(digest)
}

/// The bench digest that `igrav cell` recorded in bench.json beside the samples.
pub fn recorded_bench(bench_json: &Path) -> Result<String> {
    let text = std::fs::read_to_string(bench_json)
        .with_context(|| format!("cannot read {}, which records the inputs of the samples", bench_json.display()))?;
    let value: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", bench_json.display()))?;
    value
        .get("inputs_sha256")
        .and_then(|digest| digest.as_str())
        .map(str::to_string)
        .ok_or_else(|| anyhow!("{} records no inputs_sha256", bench_json.display()))
}

/// Fails unless the samples were simulated with the inputs there are now.
pub fn check_recorded(bench_json: &Path, now: &str) -> Result<()> {
    let recorded = recorded_bench(bench_json)?;
    if recorded != now {
        bail!(
            "the samples beside {} were simulated with inputs {recorded}, and the bench's inputs are now {now}; run igrav cell again",
            bench_json.display()
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("igrav-inputs-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("src")).unwrap();
        folder
    }

    #[test]
    fn folder_pattern_is_sorted_and_hidden_files_left_out() {
        let root = folder("expand");
        for name in ["b.rs", "a.rs", ".a.rs.1.tmp", "c.txt"] {
            std::fs::write(root.join("src").join(name), name).unwrap();
        }
        std::fs::write(root.join("top.sp"), "x").unwrap();
        let files = expand(&root, &["top.sp", "src/*.rs"]).unwrap();
        eprintln!("{files:?}");
        assert_eq!(files, [PathBuf::from("top.sp"), PathBuf::from("src/a.rs"), PathBuf::from("src/b.rs")]);
    }

    #[test]
    fn missing_source_or_empty_pattern_fails() {
        let root = folder("missing");
        let error = format!("{:#}", expand(&root, &["top.sp"]).unwrap_err());
        assert!(error.contains("top.sp is missing"), "{error}");
        let error = format!("{:#}", expand(&root, &["src/*.rs"]).unwrap_err());
        assert!(error.contains("matches no file"), "{error}");
        assert!(expand(&root, &["src*.rs"]).is_err());
        assert!(expand(&root, &["src/*/x.rs"]).is_err());
    }

    #[test]
    fn kinds_are_read_by_name() {
        assert_eq!(Kind::parse("baseline").unwrap(), Kind::Baseline);
        assert_eq!(Kind::parse("reference").unwrap(), Kind::Reference);
        assert!(Kind::parse("candidate").unwrap_err().to_string().contains("bench, library, reference or baseline"));
    }

    #[test]
    fn digest_follows_every_part_and_its_order() {
        let mut first = Parts::default();
        first.add("a", b"1");
        first.add("b", b"2");
        let mut changed = Parts::default();
        changed.add("a", b"1");
        changed.add("b", b"3");
        let mut swapped = Parts::default();
        swapped.add("b", b"2");
        swapped.add("a", b"1");
        let mut relabelled = Parts::default();
        relabelled.add("a", b"1");
        relabelled.add("c", b"2");
        assert_eq!(first.digest().len(), 64);
        for other in [&changed, &swapped, &relabelled] {
            assert_ne!(first.digest(), other.digest());
        }
        assert_eq!(first.digest(), first.clone().digest());
    }

    #[test]
    fn source_edit_moves_the_digest() {
        let root = folder("edit");
        std::fs::write(root.join("src/a.rs"), "fn a() {}\n").unwrap();
        let mut before = Parts::default();
        add_sources(&mut before, &root, &["src/*.rs"]).unwrap();
        std::fs::write(root.join("src/a.rs"), "fn a() { }\n").unwrap();
        let mut after = Parts::default();
        add_sources(&mut after, &root, &["src/*.rs"]).unwrap();
        assert_ne!(before.digest(), after.digest());
    }

    #[test]
    fn written_digest_is_read_from_the_first_lines() {
        let digest = "0123456789abcdef".repeat(4);
        let text = format!("/* Written by igrav liberty.\n   {DIGEST_MARK}{digest} */\n    cell (\"x\") {{\n");
        assert_eq!(written_digest(&text, Path::new("x.lib")).unwrap(), digest);
        let csv = format!("# {DIGEST_MARK} {digest}\nquantity,pin\n");
        assert_eq!(written_digest(&csv, Path::new("x.csv")).unwrap(), digest);
    }

    #[test]
    fn missing_twice_or_garbled_digest_fails() {
        let digest = "ab".repeat(32);
        let cases = [
            "cell (\"x\") {\n".to_string(),
            format!("{DIGEST_MARK}{digest}\n{DIGEST_MARK}{digest}\n"),
            format!("{DIGEST_MARK}{}\n", &digest[..63]),
            format!("{DIGEST_MARK}{}g\n", &digest[..63]),
            format!("{DIGEST_MARK}{}\n", digest.to_uppercase()),
            format!("\n\n\n\n\n{DIGEST_MARK}{digest}\n"),
        ];
        for text in cases {
            let error = written_digest(&text, Path::new("x.lib")).unwrap_err();
            eprintln!("{error:#}");
        }
    }

    #[test]
    fn recorded_bench_must_equal_the_digest_now() {
        let root = folder("recorded");
        let path = root.join("bench.json");
        std::fs::write(&path, "{\"inputs_sha256\": \"aaa\"}\n").unwrap();
        check_recorded(&path, "aaa").unwrap();
        let error = format!("{:#}", check_recorded(&path, "bbb").unwrap_err());
        assert!(error.contains("run igrav cell again"), "{error}");
        std::fs::write(&path, "{\"cell\": \"x\"}\n").unwrap();
        assert!(format!("{:#}", check_recorded(&path, "aaa").unwrap_err()).contains("records no inputs_sha256"));
        std::fs::write(&path, "{\"inputs_sha256\": ").unwrap();
        assert!(check_recorded(&path, "aaa").is_err());
        assert!(check_recorded(&root.join("none.json"), "aaa").is_err());
    }
}
