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

/// The model library and SHA-256 digests of every file in its folder, named relative to it, and of every file outside
/// it that the section reads (the kit's libs.ref models), named like a library.
pub fn provenance(library: &Path, section: &str, ngspice_options: Vec<String>) -> Result<Provenance> {
    let folder = library.parent().ok_or_else(|| anyhow!("model library {} has no folder", library.display()))?;
    let mut model_files = Vec::new();
    for file in super::models::library_files(library)? {
        let path = file.strip_prefix(folder).with_context(|| format!("model file {} is outside {}", file.display(), folder.display()))?;
        model_files.push(ModelFile { path: path.display().to_string(), sha256: digest(&file)? });
    }

    // Add the files that the section includes from outside the folder
    let inside = std::fs::canonicalize(folder).with_context(|| format!("cannot resolve {}", folder.display()))?;
    let root = std::fs::canonicalize(pdk_root()).unwrap_or_else(|_| pdk_root());
    let mut outside = Vec::new();
    for file in super::bins::section_files(library, section)? {
        let real = std::fs::canonicalize(&file).with_context(|| format!("cannot resolve model file {}", file.display()))?;
        if !real.starts_with(&inside) && !outside.contains(&real) {
            outside.push(real);
        }
    }
    outside.sort();
    for file in outside {
        model_files.push(ModelFile { path: stored_library(&file, &root), sha256: digest(&file)? });
    }
    Ok(Provenance { model_library: stored_library(library, &pdk_root()), model_files, ngspice_options })
}

fn digest(file: &Path) -> Result<String> {
    let bytes = std::fs::read(file).with_context(|| format!("cannot read model file {}", file.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect())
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
            "build/revisions/nshort48_vth0_plus3mV/libs.tech/combined/sky130.lib.spice",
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
        std::fs::write(folder.join("sky130.lib.spice"), "* library\n.lib tt\n.include continuous/models_fet.spice\n.endl tt\n").unwrap();
        std::fs::write(folder.join("continuous/models_fet.spice"), "* models\n").unwrap();
        let record = provenance(&folder.join("sky130.lib.spice"), "tt", vec!["gmin=1e-18".to_string()]).unwrap();
        let paths: Vec<&str> = record.model_files.iter().map(|file| file.path.as_str()).collect();
        eprintln!("{} {paths:?}", record.model_library);
        assert_eq!(paths, ["continuous/models_fet.spice", "sky130.lib.spice"]);
        assert_eq!(record.model_library, folder.join("sky130.lib.spice").display().to_string());

        let missing = format!("{:#}", provenance(&folder.join("nokit.lib.spice"), "tt", Vec::new()).unwrap_err());
        eprintln!("{missing}");
        assert!(missing.contains("nokit.lib.spice"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn files_that_the_section_reads_outside_the_folder_are_kept() {
        let top = std::env::temp_dir().join(format!("igrav-provenance-outside-{}", std::process::id()));
        std::fs::create_dir_all(top.join("library")).unwrap();
        std::fs::create_dir_all(top.join("reference")).unwrap();
        std::fs::write(top.join("library/sky130.lib.spice"), "* library\n.lib tt\n.include ../reference/special.spice\n.endl tt\n").unwrap();
        std::fs::write(top.join("reference/special.spice"), "* special\n").unwrap();
        std::fs::write(top.join("reference/unread.spice"), "* not included\n").unwrap();
        let record = provenance(&top.join("library/sky130.lib.spice"), "tt", Vec::new()).unwrap();
        let paths: Vec<&str> = record.model_files.iter().map(|file| file.path.as_str()).collect();
        eprintln!("{paths:?}");
        let special = std::fs::canonicalize(top.join("reference/special.spice")).unwrap();
        assert_eq!(paths, ["sky130.lib.spice", special.to_str().unwrap()]);

        // the digest follows the file's bytes
        std::fs::write(top.join("reference/special.spice"), "* special, changed\n").unwrap();
        let changed = provenance(&top.join("library/sky130.lib.spice"), "tt", Vec::new()).unwrap();
        assert_ne!(changed.model_files[1].sha256, record.model_files[1].sha256);
        assert_eq!(changed.model_files[0], record.model_files[0]);
        assert!(provenance(&top.join("library/sky130.lib.spice"), "nokit", Vec::new()).is_err());
        std::fs::remove_dir_all(&top).unwrap();
    }
}
