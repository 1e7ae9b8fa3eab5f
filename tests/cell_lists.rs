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
