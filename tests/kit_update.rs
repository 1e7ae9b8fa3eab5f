// Kit updated in place

use std::path::{Path, PathBuf};
use std::process::Command;

use igrav::config::Config;
use igrav::inputs;

const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const BUFFER: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Digest of a committed cell file, as its first lines give it.
fn committed_digest(corner: &str, cell: &str) -> String {
    let path = root().join("liberty").join(corner).join(format!("{cell}.lib"));
    let text = std::fs::read_to_string(&path).unwrap();
    inputs::written_digest(&text, &path).unwrap()
}

/// Digests of the latch's and the buffer's cell files at every library corner, with the kit under PDK_ROOT now.
fn library_digests(config: &Config, ngspice: &str) -> Vec<(String, String, String)> {
    let mut found = Vec::new();
    for corner in &config.library.corners {
        for cell in [LATCH, BUFFER] {
            let bench = inputs::bench_parts(config, &root(), corner, cell, ngspice).unwrap().digest();
            let library = inputs::library_parts(&bench, &root(), config).unwrap().digest();
            found.push((corner.clone(), cell.to_string(), library));
        }
    }
    found
}

/// A copy of the kit's folders that the digest reads, made of links to the installed files.
fn linked_kit(installed: &Path, copy: &Path) {
    let _ = std::fs::remove_dir_all(copy);
    for folder in ["libs.tech/combined", "libs.ref/sky130_fd_pr/spice", "libs.ref/sky130_fd_sc_hd/spice", "libs.ref/sky130_fd_sc_hd/lib", "libs.ref/sky130_fd_sc_hd/lef"] {
        let target = copy.join("sky130A").join(folder);
        std::fs::create_dir_all(target.parent().unwrap()).unwrap();
        let status = Command::new("cp").arg("-rs").arg(installed.join("sky130A").join(folder)).arg(&target).status().unwrap();
        assert!(status.success(), "cp -rs of {folder} failed");
    }
}

/// Replaces one linked model file by an edited copy, as an update of the kit in place would.
fn edit_model_file(installed: &Path, copy: &Path, file: &str) {
    let relative = Path::new("sky130A/libs.ref/sky130_fd_pr/spice").join(file);
    let text = std::fs::read_to_string(installed.join(&relative)).unwrap();
    let edited = text.replacen("vth0 = ", "vth0 = 0.001+", 1);
    assert_ne!(edited, text, "{file} has no vth0 to edit");
    std::fs::remove_file(copy.join(&relative)).unwrap();
    std::fs::write(copy.join(&relative), edited).unwrap();
}

// Only the special_nfet_01v8 model file of one corner changes. Only the latch uses that device, and the committed
// latch file of that corner must go stale while the other corners keep theirs.
#[test]
fn special_nfet_update_stales_its_corner_alone() {
    let config = Config::read(&root().join("config/igrav.toml")).unwrap();
    let ngspice = inputs::ngspice_version().unwrap();
    let installed = igrav::kit::provenance::pdk_root();
    let before = library_digests(&config, &ngspice);
    for (corner, cell, digest) in &before {
        assert_eq!(digest, &committed_digest(corner, cell), "liberty/{corner}/{cell}.lib is stale before the update");
    }

    // The digest names files below PDK_ROOT, so a linked copy gives the same digests
    let copy = Path::new(env!("CARGO_TARGET_TMPDIR")).join("kit-update");
    linked_kit(&installed, &copy);
    std::env::set_var("PDK_ROOT", &copy);
    assert_eq!(library_digests(&config, &ngspice), before, "a linked copy of the kit moved the digests");

    for updated in ["ss", "ff"] {
        linked_kit(&installed, &copy);
        edit_model_file(&installed, &copy, &format!("sky130_fd_pr__special_nfet_01v8__{updated}.pm3.spice"));
        let after = library_digests(&config, &ngspice);
        for ((corner, cell, old), (_, _, new)) in before.iter().zip(&after) {
            println!("{updated} model file edited: {corner} {cell} {}", if old == new { "current" } else { "stale" });
            assert_eq!(old == new, corner != updated, "{corner} {cell} after the {updated} special_nfet_01v8 update");
            if corner == updated {
                assert_ne!(new, &committed_digest(corner, cell), "liberty/{corner}/{cell}.lib still passes");
            }
        }
    }
    std::env::set_var("PDK_ROOT", &installed);
}
