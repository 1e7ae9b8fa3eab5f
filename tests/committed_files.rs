// Committed cell files and reference figures

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use igrav::config::Config;
use igrav::inputs::{self, Kind};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Committed file of one kind, cell and corner.
fn committed(root: &Path, kind: Kind, corner: &str, cell: &str) -> PathBuf {
    match kind {
        Kind::Library => root.join("liberty").join(corner).join(format!("{cell}.lib")),
        _ => root.join("references").join(corner).join(format!("{cell}.csv")),
    }
}

/// Fails unless the committed file gives the digest of the inputs there are now.
fn check_digest(path: &Path, now: &str) -> Result<()> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{} is missing; make all writes it", path.display()))?;
    let written = inputs::written_digest(&text, path)?;
    if written != now {
        bail!("{} was made from inputs {written}, and they are {now} now; run make all and commit its files", path.display());
    }
    Ok(())
}

/// Every file of a committed folder must belong to a configured cell.
fn check_folder(folder: &Path, ending: &str, cells: &[String]) -> Result<()> {
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot list {}", folder.display()))? {
        let name = entry?.file_name().to_string_lossy().into_owned();
        let cell = name.strip_suffix(ending).unwrap_or("");
        if !cells.iter().any(|configured| configured == cell) {
            bail!("{} holds {name}, which is no configured cell's {ending} file", folder.display());
        }
    }
    Ok(())
}

#[test]
fn every_committed_file_has_the_digest_of_the_inputs_now() {
    let root = root();
    let config = Config::read(&root.join("config/igrav.toml")).unwrap();
    let ngspice = inputs::ngspice_version().unwrap();
    let mut failures = Vec::new();
    for corner in &config.library.corners {
        check_folder(&root.join("liberty").join(corner), ".lib", &config.cells.names).unwrap();
        check_folder(&root.join("references").join(corner), ".csv", &config.cells.names).unwrap();
        for cell in &config.cells.names {
            let bench = inputs::bench_parts(&config, &root, corner, cell, &ngspice).unwrap().digest();
            let library = inputs::library_parts(&bench, &root, &config).unwrap().digest();
            let reference = inputs::reference_parts(&bench, &root, &config, corner).unwrap().digest();
            for (kind, now) in [(Kind::Library, library), (Kind::Reference, reference)] {
                let path = committed(&root, kind, corner, cell);
                match check_digest(&path, &now) {
                    Ok(()) => println!("{}: current", path.display()),
                    Err(error) => {
                        println!("{error:#}");
                        failures.push(format!("{error:#}"));
                    }
                }
            }
        }
    }
    assert!(failures.is_empty(), "{} committed files are stale or missing:\n{}", failures.len(), failures.join("\n"));
}

#[test]
fn stale_missing_and_garbled_files_fail() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("committed-files");
    std::fs::create_dir_all(&folder).unwrap();
    let digest = "5a".repeat(32);
    let path = folder.join("cell.lib");
    std::fs::write(&path, format!("    /* Written by igrav liberty.\n       inputs sha256:{digest} */\n    cell (\"x\") {{\n")).unwrap();
    check_digest(&path, &digest).unwrap();

    let other = "5b".repeat(32);
    let message = format!("{:#}", check_digest(&path, &other).unwrap_err());
    println!("{message}");
    assert!(message.contains("run make all"), "{message}");
    assert!(format!("{:#}", check_digest(&folder.join("none.lib"), &digest).unwrap_err()).contains("is missing"));
    std::fs::write(&path, "    cell (\"x\") {\n").unwrap();
    assert!(check_digest(&path, &digest).is_err());
}

#[test]
fn a_file_of_no_configured_cell_fails() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("committed-folder");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("a_1.lib"), "").unwrap();
    check_folder(&folder, ".lib", &["a_1".to_string()]).unwrap();
    std::fs::write(folder.join("nokit_1.lib"), "").unwrap();
    let message = format!("{:#}", check_folder(&folder, ".lib", &["a_1".to_string()]).unwrap_err());
    println!("{message}");
    assert!(message.contains("nokit_1.lib"), "{message}");
    assert!(check_folder(&folder.join("none"), ".lib", &[]).is_err());
}
