// Model files and options of a run

use std::path::{Path, PathBuf};

use anyhow::{anyhow, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

/// Stands for PDK_ROOT at the start of a stored model library.
pub const PDK_ROOT_TEXT: &str = "$PDK_ROOT/";

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ModelFile {
    /// relative to the model library's folder
    pub path: String,
    pub sha256: String,
}

/// What the samples were simulated with.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Provenance {
    /// `$PDK_ROOT/...` for a library in the kit, otherwise the path as given
    pub model_library: String,
    pub model_files: Vec<ModelFile>,
    pub ngspice_options: Vec<String>,
}

/// PDK_ROOT from the environment, /opt/pdk when it is not set.
pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

/// The model library and SHA-256 digests of every file in its folder.
pub fn provenance(library: &Path, ngspice_options: Vec<String>) -> Result<Provenance> {
    let folder = library.parent().ok_or_else(|| anyhow!("model library {} has no folder", library.display()))?;
    let mut model_files = Vec::new();
    for file in super::models::library_files(library)? {
        let bytes = std::fs::read(&file).with_context(|| format!("cannot read model file {}", file.display()))?;
        let digest = Sha256::digest(&bytes);
        let sha256 = digest.iter().map(|byte| format!("{byte:02x}")).collect();
        let path = file.strip_prefix(folder).with_context(|| format!("model file {} is outside {}", file.display(), folder.display()))?;
        model_files.push(ModelFile { path: path.display().to_string(), sha256 });
    }
    Ok(Provenance { model_library: stored_library(library, &pdk_root()), model_files, ngspice_options })
}

/// The text kept for a model library, so that a record written here still serves on a machine with another PDK_ROOT.
pub fn stored_library(library: &Path, pdk_root: &Path) -> String {
    match library.strip_prefix(pdk_root) {
        Ok(inside) if !inside.as_os_str().is_empty() => format!("{PDK_ROOT_TEXT}{}", inside.display()),
        _ => library.display().to_string(),
    }
}

/// The path of a stored model library, with PDK_ROOT taken from the environment.
pub fn resolve(model_library: &str) -> PathBuf {
    resolve_at(model_library, &pdk_root())
}

pub fn resolve_at(model_library: &str, pdk_root: &Path) -> PathBuf {
    match model_library.strip_prefix(PDK_ROOT_TEXT) {
        Some(inside) => pdk_root.join(inside),
        None => PathBuf::from(model_library),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_library_is_kept_under_pdk_root() {
        let library = Path::new("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
        let stored = stored_library(library, Path::new("/opt/pdk"));
        eprintln!("{stored}");
        assert_eq!(stored, "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
        assert_eq!(stored_library(library, Path::new("/opt/pdk/")), stored);
        assert_eq!(resolve_at(&stored, Path::new("/srv/kits")), Path::new("/srv/kits/sky130A/libs.tech/combined/sky130.lib.spice"));
        assert_eq!(resolve_at(&stored, Path::new("/opt/pdk")), library);
    }

    #[test]
    fn other_libraries_keep_the_path_given() {
        let pdk_root = Path::new("/opt/pdk");
        for given in [
            "build/revisions/nshort48_vth0_plus3mV/sky130.lib.spice",
            "/work/models/sky130.lib.spice",
            "/opt/pdk2/sky130A/libs.tech/combined/sky130.lib.spice",
        ] {
            let stored = stored_library(Path::new(given), pdk_root);
            eprintln!("{given} is kept as {stored}");
            assert_eq!(stored, given);
            assert_eq!(resolve_at(&stored, pdk_root), Path::new(given));
        }
        assert_eq!(stored_library(pdk_root, pdk_root), "/opt/pdk");
        assert_eq!(resolve_at("$PDK_ROOTX/a.spice", pdk_root), Path::new("$PDK_ROOTX/a.spice"));
    }

    #[test]
    fn model_files_are_relative_to_the_library_folder() {
        let folder = std::env::temp_dir().join(format!("igrav-provenance-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("continuous")).unwrap();
        std::fs::write(folder.join("sky130.lib.spice"), "* library\n").unwrap();
        std::fs::write(folder.join("continuous/models_fet.spice"), "* models\n").unwrap();
        let record = provenance(&folder.join("sky130.lib.spice"), vec!["gmin=1e-18".to_string()]).unwrap();
        let paths: Vec<&str> = record.model_files.iter().map(|file| file.path.as_str()).collect();
        eprintln!("{} {paths:?}", record.model_library);
        assert_eq!(paths, ["continuous/models_fet.spice", "sky130.lib.spice"]);
        assert_eq!(record.model_library, folder.join("sky130.lib.spice").display().to_string());

        let missing = format!("{:#}", provenance(&folder.join("nokit.lib.spice"), Vec::new()).unwrap_err());
        eprintln!("{missing}");
        assert!(missing.contains("nokit.lib.spice"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}

/// The model library that a stored provenance names.
pub fn resolve(model_library: &str) -> std::path::PathBuf {
    match model_library.strip_prefix("$PDK_ROOT/") {
        Some(rest) => std::path::Path::new(&std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string())).join(rest),
        None => std::path::PathBuf::from(model_library),
    }
}
