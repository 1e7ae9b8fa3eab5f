// Model library revisions on a case library

use std::path::{Path, PathBuf};

use igrav::kit::revision::{self, Change, Revision, RECORD};

fn library() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/revision/library/case.lib.spice")
}

fn out(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("model_revision");
    std::fs::create_dir_all(&folder).unwrap();
    let out = folder.join(name);
    if out.exists() {
        std::fs::remove_dir_all(&out).unwrap();
    }
    out
}

fn build(section: &str, model: &str, parameter: &str, add: f64, out: &Path) -> anyhow::Result<Revision> {
    revision::build(&library(), section, &Change { model, parameter, add }, out, "cargo test")
}

fn refused(section: &str, model: &str, parameter: &str, add: f64, out: &Path) -> String {
    let message = format!("{:#}", build(section, model, parameter, add, out).expect_err("the revision was built"));
    println!("refused: {message}");
    message
}

/// Names left in the folder of `out` that start with its partial prefix.
fn partials(out: &Path) -> Vec<String> {
    let prefix = format!(".{}.partial-", out.file_name().unwrap().to_string_lossy());
    std::fs::read_dir(out.parent().unwrap())
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
        .filter(|name| name.starts_with(&prefix))
        .collect()
}

#[test]
fn one_value_changes_and_the_rest_is_copied() {
    let out = out("ncase1_vth0");
    let revision = build("tt", "ncase.1", "vth0", 0.003, &out).unwrap();
    println!("{revision:?}");
    assert_eq!((revision.file.as_str(), revision.line), ("models/case_models.spice", 7));
    assert_eq!((revision.old_value, revision.new_value, revision.added), (0.5, 0.503, 0.003));
    assert_eq!(revision.section, "tt");

    // only that value differs from the source, and the outside folder is linked beside the copy
    let source = library().parent().unwrap().to_path_buf();
    let copy = out.join("library");
    let original = std::fs::read_to_string(source.join("models/case_models.spice")).unwrap();
    let copied = std::fs::read_to_string(copy.join("models/case_models.spice")).unwrap();
    assert_eq!(copied, original.replace("+ vth0 = 0.5 lvth0", "+ vth0 = 0.503 lvth0"));
    assert_eq!(revision.links, ["outside"]);
    assert_eq!(revision.library, copy.join("case.lib.spice").display().to_string());
    for file in ["case.lib.spice", "models/other_models.spice", "models/inside.spice"] {
        assert_eq!(std::fs::read(copy.join(file)).unwrap(), std::fs::read(source.join(file)).unwrap(), "{file}");
    }
    let linked = std::fs::read_link(out.join("outside")).unwrap();
    assert_eq!(linked.canonicalize().unwrap(), source.join("../outside").canonicalize().unwrap());
    let record: Revision = serde_json::from_str(&std::fs::read_to_string(out.join(RECORD)).unwrap()).unwrap();
    assert_eq!(record, revision);
    assert!(partials(&out).is_empty());

    // the copy reaches every file of its section from its own place, the outside one through the link
    let files = igrav::kit::bins::section_files(&copy.join("case.lib.spice"), "tt").unwrap();
    println!("{files:?}");
    let shared = files.iter().find(|file| file.ends_with("outside/shared.spice")).expect("the outside file");
    assert_eq!(shared.canonicalize().unwrap(), source.join("../outside/shared.spice").canonicalize().unwrap());
    assert!(files.iter().any(|file| file.ends_with("inside.spice") && file.starts_with(&copy)), "{files:?}");
}

#[test]
fn a_card_on_one_line_and_a_negative_step() {
    let out = out("ncase3_vth0");
    let revision = build("tt", "NCASE.3", "VTH0", -0.01, &out).unwrap();
    assert_eq!((revision.line, revision.new_value), (13, 0.55 - 0.01));
    let copied = std::fs::read_to_string(out.join("library/models/case_models.spice")).unwrap();
    assert!(copied.contains(&format!(".model ncase.3 nmos (level=54 vth0={} k1=0.4)", 0.55 - 0.01)), "{copied}");
}

#[test]
fn cards_and_parameters_found_zero_or_several_times_fail() {
    let out = out("refused");
    assert!(refused("tt", "ncase.9", "vth0", 0.003, &out).contains("model card ncase.9 is in none of the 4 files"));
    assert!(refused("tt", "nshared.1", "vth0", 0.003, &out).contains("model card nshared.1 is in none of the 4 files"));
    assert!(refused("tt", "ntwice.1", "vth0", 0.003, &out).contains("model card ntwice.1 is defined 2 times"));
    let message = refused("tt", "ncase.1", "u0", 0.003, &out);
    assert!(message.contains("card ncase.1") && message.contains("has no parameter u0"), "{message}");
    assert!(refused("tt", "ncase.2", "vth0", 0.003, &out).contains("sets vth0 2 times (lines 10, 11)"));
    assert!(refused("tt", "ncase.1", "lvth", 0.003, &out).contains("has no parameter lvth"));
    assert!(refused("tt", "pcase.1", "vth0", 0.003, &out).contains("vth0 = {-0.4+delta} in card pcase.1"));
    assert!(refused("tt", "ncase.1", "vth0", f64::NAN, &out).contains("finite"));
    assert!(!out.exists());
    assert!(partials(&out).is_empty());
}

#[test]
fn the_card_must_be_read_by_the_section() {
    let out = out("nother1_vth0");
    assert!(refused("tt", "nother.1", "vth0", 0.003, &out).contains("which section tt of"));
    assert_eq!(build("ff", "nother.1", "vth0", 0.003, &out).unwrap().new_value, 0.603);
    assert!(refused("nokit", "ncase.1", "vth0", 0.003, &out).contains("section nokit is not in"));
}

#[test]
fn a_failed_run_leaves_no_revision() {
    let out = out("replaced");
    build("tt", "ncase.1", "vth0", 0.003, &out).unwrap();
    assert!(out.join(RECORD).is_file());
    assert!(refused("tt", "ncase.1", "u0", 0.003, &out).contains("has no parameter u0"));
    assert!(!out.exists(), "the earlier revision is still at {}", out.display());
    assert!(partials(&out).is_empty());

    // a second run replaces a finished revision
    build("tt", "ncase.1", "vth0", 0.003, &out).unwrap();
    assert_eq!(build("tt", "ncase.1", "vth0", 0.004, &out).unwrap().new_value, 0.504);
}

#[test]
fn a_folder_that_is_not_a_revision_is_never_replaced() {
    let out = out("foreign");
    std::fs::create_dir_all(&out).unwrap();
    std::fs::write(out.join("notes.txt"), "kept\n").unwrap();
    assert!(refused("tt", "ncase.1", "vth0", 0.003, &out).contains("holds no revision.json"));
    assert_eq!(std::fs::read_to_string(out.join("notes.txt")).unwrap(), "kept\n");

    let inside = library().parent().unwrap().join("models/copy");
    assert!(refused("tt", "ncase.1", "vth0", 0.003, &inside).contains("must not hold one another"));
    assert!(!inside.exists());
}
