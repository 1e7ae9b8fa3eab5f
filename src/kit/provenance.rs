// Model files and options of a run

use std::path::Path;

use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ModelFile {
    pub path: String,
    pub sha256: String,
}

/// What the samples were simulated with.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Provenance {
    pub model_library: String,
    pub model_files: Vec<ModelFile>,
    pub ngspice_options: Vec<String>,
}

/// The model library and SHA-256 digests of every file in its folder.
pub fn provenance(library: &Path, ngspice_options: Vec<String>) -> Result<Provenance> {
    let mut model_files = Vec::new();
    for file in super::models::library_files(library)? {
        let bytes = std::fs::read(&file).with_context(|| format!("cannot read model file {}", file.display()))?;
        let digest = Sha256::digest(&bytes);
        let sha256 = digest.iter().map(|byte| format!("{byte:02x}")).collect();
        model_files.push(ModelFile { path: file.display().to_string(), sha256 });
    }
    Ok(Provenance { model_library: library.display().to_string(), model_files, ngspice_options })
}

/// The model library that a stored provenance names.
pub fn resolve(model_library: &str) -> std::path::PathBuf {
    match model_library.strip_prefix("$PDK_ROOT/") {
        Some(rest) => std::path::Path::new(&std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string())).join(rest),
        None => std::path::PathBuf::from(model_library),
    }
}
