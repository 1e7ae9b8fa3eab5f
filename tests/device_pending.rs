// Pending rows of device sizes without a model bin

use std::path::Path;

use anyhow::{bail, Context, Result};

use igrav::config::Config;
use igrav::device::{cards, CornerFacts, NotBuilt, Size, SESSION_TEMPLATE};
use igrav::kit::bins::Polarity;
use igrav::ngspice::Session;

const KEY: &str = "project:devices:";

/// One `project:devices:<subckt>/W<width>` row.
struct Row {
    line: usize,
    subckt: String,
    w_um: f64,
}

fn read_rows(pending: &str, source: &str) -> Result<Vec<Row>> {
    let mut rows: Vec<Row> = Vec::new();
    for (index, text) in pending.lines().enumerate() {
        let line = index + 1;
        let Some(rest) = text.trim().strip_prefix(KEY) else { continue };
        let (key, reason) = rest.split_once(char::is_whitespace).unwrap_or((rest, ""));
        let parsed = key.split_once("/W").and_then(|(subckt, width)| Some((subckt, width.parse::<f64>().ok()?)));
        let Some((subckt, w_um)) = parsed.filter(|(subckt, w_um)| !subckt.is_empty() && w_um.is_finite() && *w_um > 0.0) else {
            bail!("{source} line {line}: {KEY}{key} is not {KEY}<subcircuit>/W<width in um>");
        };
        if reason.trim().is_empty() {
            bail!("{source} line {line}: {KEY}{key} gives no reason");
        }
        if let Some(earlier) = rows.iter().find(|row| row.subckt == subckt && row.w_um == w_um) {
            bail!("{source} line {line}: {KEY}{key} repeats line {}", earlier.line);
        }
        rows.push(Row { line, subckt: subckt.to_string(), w_um });
    }
    Ok(rows)
}

/// The sizes that ngspice built and those it refused.
struct Split {
    built: Vec<Size>,
    not_built: Vec<NotBuilt>,
}

/// Fails unless the device rows of a pending list name exactly the sizes that are not built.
fn check_pending(plan: &Split, prefix: &str, pending: &str, source: &str) -> Result<usize> {
    let rows = read_rows(pending, source)?;

    // hold every row to a planned size that is not built
    for row in &rows {
        let built = plan.built.iter().any(|size| size.subckt == row.subckt && size.w_um == row.w_um);
        let not_built = plan.not_built.iter().any(|size| format!("{prefix}{}", size.device) == row.subckt && size.w_um == row.w_um);
        if built {
            bail!("{source} line {}: {} at W = {} um is built, so it must not be pending", row.line, row.subckt, row.w_um);
        }
        if !not_built {
            bail!("{source} line {}: {} at W = {} um is not in the plan", row.line, row.subckt, row.w_um);
        }
    }

    // require a row for every size that is not built
    for size in &plan.not_built {
        let subckt = format!("{prefix}{}", size.device);
        if !rows.iter().any(|row| row.subckt == subckt && row.w_um == size.w_um) {
            bail!("{} at W = {} um and L = {} um is not built, and {source} has no row {KEY}{subckt}/W{}", size.device, size.w_um, size.l_um, size.w_um);
        }
    }
    Ok(rows.len())
}

fn read_pending(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read the pending list {}", path.display()))
}

const PREFIX: &str = "sky130_fd_pr__";

fn case_plan() -> Split {
    let built = Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, Polarity::N);
    let not_built = NotBuilt { device: "nfet_01v8".into(), w_um: 0.36, l_um: 0.15, reason: "no model bin".into() };
    Split { built: vec![built], not_built: vec![not_built] }
}

fn refused(pending: &str) -> String {
    let message = format!("{:#}", check_pending(&case_plan(), PREFIX, pending, "case").expect_err("the rows were accepted"));
    println!("refused: {message}");
    message
}

#[test]
fn shipped_rows_match_the_tt_plan() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let config = Config::read(&root.join("config/igrav.toml")).unwrap();
    let facts = CornerFacts::read(&config, "tt").unwrap();

    // ngspice decides which sizes are built
    println!("loading the tt deck of {} planned sizes", facts.plan.sizes.len());
    let session = Session::open().expect("libngspice");
    let deck = Path::new(env!("CARGO_TARGET_TMPDIR")).join("device_pending_deck.sp");
    let loaded = cards::load(&session, &deck, Path::new(SESSION_TEMPLATE), &facts.conditions("tt", &config, &[]), &facts.plan).unwrap();
    session.close().unwrap();
    for card in &loaded.cards {
        println!("built: {} W {} um L {} um with {}", card.device, card.w_um, card.l_um, card.model);
    }
    for size in &loaded.not_built {
        println!("not built: {} W {} um L {} um", size.device, size.w_um, size.l_um);
    }
    let split = Split { built: loaded.built, not_built: loaded.not_built };
    let pending = read_pending(&root.join("signoff/pending")).unwrap();
    let rows = check_pending(&split, &config.devices.prefix, &pending, "signoff/pending").unwrap();
    println!("{rows} device rows in signoff/pending for {} sizes not built", split.not_built.len());
}

#[test]
fn matching_rows_pass() {
    let pending = "# Device metrics\nproject:devices:sky130_fd_pr__nfet_01v8/W0.36  has no model bin\nigrav:liberty:ss/present  no lib\n";
    assert_eq!(check_pending(&case_plan(), PREFIX, pending, "case").unwrap(), 1);
}

#[test]
fn a_missing_row_fails() {
    assert!(refused("igrav:liberty:ss/present  no lib\n").contains("has no row project:devices:sky130_fd_pr__nfet_01v8/W0.36"));
}

#[test]
fn a_row_of_a_built_or_unplanned_size_fails() {
    let base = "project:devices:sky130_fd_pr__nfet_01v8/W0.36  has no model bin\n";
    assert!(refused(&format!("{base}project:devices:sky130_fd_pr__nfet_01v8/W0.42  built\n")).contains("is built"));
    assert!(refused(&format!("{base}project:devices:sky130_fd_pr__nfet_01v8/W0.37  near\n")).contains("W = 0.37 um is not in the plan"));
    assert!(refused(&format!("{base}project:devices:sky130_fd_pr__nfet_01v8_lvt/W0.36  other\n")).contains("is not in the plan"));
    assert!(refused(&format!("{base}{base}")).contains("repeats line 1"));
}

#[test]
fn garbled_rows_and_a_missing_list_fail() {
    for row in [
        "project:devices:sky130_fd_pr__nfet_01v8  no width",
        "project:devices:sky130_fd_pr__nfet_01v8/W  empty width",
        "project:devices:sky130_fd_pr__nfet_01v8/Wwide  not a number",
        "project:devices:/W0.36  no device",
        "project:devices:sky130_fd_pr__nfet_01v8/W0",
    ] {
        let message = refused(&format!("{row}\n"));
        assert!(message.contains("case line 1"), "{row}: {message}");
    }
    assert!(refused("project:devices:sky130_fd_pr__nfet_01v8/W0.36\n").contains("gives no reason"));
    let missing = Path::new(env!("CARGO_TARGET_TMPDIR")).join("nokit_pending");
    let message = format!("{:#}", read_pending(&missing).unwrap_err());
    println!("refused: {message}");
    assert!(message.contains("cannot read the pending list") && message.contains("nokit_pending"));
}
