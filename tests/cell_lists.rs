// Cell list of the sign-off configuration

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use igrav::config::Config;

/// Fails unless [library] cells of a sign-off configuration names exactly the configured cells.
fn check_signoff_cells(configured: &[String], signoff: &str, source: &str) -> Result<()> {
    let value: toml::Value = toml::from_str(signoff).with_context(|| format!("{source} cannot be parsed"))?;
    let cells = value
        .get("library")
        .and_then(|library| library.get("cells"))
        .ok_or_else(|| anyhow!("{source} has no [library] cells"))?
        .as_array()
        .ok_or_else(|| anyhow!("{source}: [library] cells is not a list"))?;

    let mut listed = Vec::new();
    for cell in cells {
        let name = cell.as_str().ok_or_else(|| anyhow!("{source}: [library] cells holds {cell}, which is not a name"))?;
        if listed.contains(&name) {
            bail!("{source}: [library] cells lists {name} twice");
        }
        listed.push(name);
    }
    if let Some(name) = configured.iter().find(|name| !listed.contains(&name.as_str())) {
        bail!("{name} is in config/igrav.toml [cells] names but not in {source} [library] cells");
    }
    if let Some(name) = listed.iter().find(|name| !configured.iter().any(|cell| cell == *name)) {
        bail!("{name} is in {source} [library] cells but not in config/igrav.toml [cells] names");
    }
    Ok(())
}

/// Fails unless the [[rebuilt]] entries of a sign-off configuration hold exactly the fresh cell files and reference
/// figures of library.fresh_cells and library.fresh_references to their committed copies.
fn check_rebuilt(config: &Config, signoff: &str, source: &str) -> Result<()> {
    let value: toml::Value = toml::from_str(signoff).with_context(|| format!("{source} cannot be parsed"))?;
    let mut listed = Vec::new();
    for entry in value.get("rebuilt").and_then(|entries| entries.as_array()).map_or(&[][..], Vec::as_slice) {
        let text = |key: &str| {
            entry.get(key).and_then(|value| value.as_str()).map(str::to_string).ok_or_else(|| anyhow!("{source}: a [[rebuilt]] entry has no {key} path"))
        };
        let pair = (text("committed")?, text("built")?);
        if listed.contains(&pair) {
            bail!("{source}: [[rebuilt]] holds {} twice", pair.0);
        }
        listed.push(pair);
    }

    let mut wanted = Vec::new();
    for corner in &config.library.corners {
        for cell in config.fresh_cells(corner) {
            wanted.push((format!("liberty/{corner}/{cell}.lib"), format!("build/lib/{corner}/cells/{cell}.lib")));
        }
        for cell in config.fresh_references(corner) {
            wanted.push((format!("references/{corner}/{cell}.csv"), format!("build/check/{corner}/{cell}/reference_points.csv")));
        }
    }
    if let Some((committed, built)) = wanted.iter().find(|pair| !listed.contains(pair)) {
        bail!("{source} has no [[rebuilt]] entry that holds {built} to {committed}");
    }
    if let Some((committed, _)) = listed.iter().find(|pair| !wanted.contains(pair)) {
        bail!("{source}: [[rebuilt]] holds {committed}, which no fresh list of config/igrav.toml names");
    }
    Ok(())
}

fn names(cells: &[&str]) -> Vec<String> {
    cells.iter().map(|cell| cell.to_string()).collect()
}

fn error(configured: &[&str], signoff: &str) -> String {
    let message = format!("{:#}", check_signoff_cells(&names(configured), signoff, "case").expect_err("the lists were accepted"));
    println!("refused: {message}");
    message
}

#[test]
fn shipped_lists_agree() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let config = Config::read(&root.join("config/igrav.toml")).unwrap();
    let path = root.join("signoff/igrav.toml");
    let signoff = std::fs::read_to_string(&path).unwrap();
    println!("{} cells in config/igrav.toml against signoff/igrav.toml", config.cells.names.len());
    check_signoff_cells(&config.cells.names, &signoff, "signoff/igrav.toml").unwrap();
}

#[test]
fn order_does_not_matter() {
    check_signoff_cells(&names(&["a_1", "b_1"]), "[library]\ncells = [\"b_1\", \"a_1\"]\n", "case").unwrap();
}

#[test]
fn a_cell_missing_from_either_list_fails() {
    assert!(error(&["a_1", "b_1"], "[library]\ncells = [\"a_1\"]\n").contains("b_1 is in config/igrav.toml"));
    assert!(error(&["a_1"], "[library]\ncells = [\"a_1\", \"b_1\"]\n").contains("b_1 is in case"));
    assert!(error(&["b_1"], "[library]\ncells = [\"a_1\"]\n").contains("b_1 is in config/igrav.toml"));
    assert!(error(&["a_1"], "[library]\ncells = []\n").contains("a_1 is in config/igrav.toml"));
}

#[test]
fn a_repeated_cell_fails() {
    assert!(error(&["a_1"], "[library]\ncells = [\"a_1\", \"a_1\"]\n").contains("lists a_1 twice"));
}

#[test]
fn missing_or_garbled_lists_fail() {
    assert!(error(&["a_1"], "[corner]\nname = \"tt\"\n").contains("has no [library] cells"));
    assert!(error(&["a_1"], "[library]\ncells = \"a_1\"\n").contains("is not a list"));
    assert!(error(&["a_1"], "[library]\ncells = [1]\n").contains("not a name"));
    assert!(error(&["a_1"], "[library\ncells = [\"a_1\"]\n").contains("cannot be parsed"));
}

fn shipped_config() -> Config {
    Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config/igrav.toml")).unwrap()
}

#[test]
fn shipped_rebuilt_entries_follow_the_fresh_lists() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let signoff = std::fs::read_to_string(root.join("signoff/igrav.toml")).unwrap();
    check_rebuilt(&shipped_config(), &signoff, "signoff/igrav.toml").unwrap();
}

#[test]
fn a_rebuilt_entry_missing_extra_or_repeated_fails() {
    let config = shipped_config();
    let corner = &config.library.corners[0];
    let cell = &config.fresh_cells(corner)[0];
    let entry = |committed: &str, built: &str| format!("[[rebuilt]]\ncommitted = \"{committed}\"\nbuilt = \"{built}\"\n");
    let mut all = String::new();
    for every in &config.library.corners {
        for fresh in config.fresh_cells(every) {
            all += &entry(&format!("liberty/{every}/{fresh}.lib"), &format!("build/lib/{every}/cells/{fresh}.lib"));
        }
        for fresh in config.fresh_references(every) {
            all += &entry(&format!("references/{every}/{fresh}.csv"), &format!("build/check/{every}/{fresh}/reference_points.csv"));
        }
    }
    check_rebuilt(&config, &all, "case").unwrap();

    let one = entry(&format!("liberty/{corner}/{cell}.lib"), &format!("build/lib/{corner}/cells/{cell}.lib"));
    let missing = all.replacen(&one, "", 1);
    let extra = format!("{all}{}", entry("liberty/nokit/a_1.lib", "build/lib/nokit/cells/a_1.lib"));
    let repeated = format!("{all}{one}");
    let swapped = all.replacen(&one, &entry(&format!("build/lib/{corner}/cells/{cell}.lib"), &format!("liberty/{corner}/{cell}.lib")), 1);
    for (case, text, expected) in [
        ("missing", missing, "has no [[rebuilt]] entry"),
        ("extra", extra, "liberty/nokit/a_1.lib"),
        ("repeated", repeated, "twice"),
        ("swapped", swapped, "has no [[rebuilt]] entry"),
        ("garbled", "[[rebuilt]]\ncommitted = 1\n".to_string(), "no committed path"),
    ] {
        let message = format!("{:#}", check_rebuilt(&config, &text, "case").expect_err(case));
        println!("{case}: {message}");
        assert!(message.contains(expected), "{case}: {message}");
    }
}
