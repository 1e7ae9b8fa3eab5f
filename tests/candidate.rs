// Cell candidate runs and their refusals

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use igrav::candidate::{RunRecord, RUN};
use igrav::samples;

const BASELINE: &str = "baselines/cells_tt";
const CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("candidate").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn igrav(arguments: &[&str]) -> Output {
    eprintln!("igrav {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_igrav")).args(arguments).output().unwrap();
    eprintln!("{}", String::from_utf8_lossy(&output.stderr).lines().last().unwrap_or(""));
    output
}

/// Runs a candidate that must fail before any sample, and gives its message.
fn refused(extra: &[&str], baseline: &str, out: &Path) -> String {
    let out_text = out.display().to_string();
    let mut arguments = vec!["candidate", "--corner", "tt", "--name", "refused", "--baseline", baseline, "--out", &out_text, "--jobs", "1"];
    arguments.extend_from_slice(extra);
    let output = igrav(&arguments);
    assert!(!output.status.success(), "igrav {arguments:?} passed");
    assert!(!out.join(RUN).exists(), "a refused run left {}", out.join(RUN).display());
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn refused_changes_and_inputs_fail_with_their_reason() {
    let work = folder("refused");
    let out = work.join("out");
    let plain_only = work.join("plain_only.lib.spice");
    std::fs::write(&plain_only, ".lib tt\n.param mc_mm_switch=0\n.endl tt\n").unwrap();
    let garbled = work.join("garbled");
    std::fs::create_dir_all(&garbled).unwrap();
    std::fs::write(garbled.join(RUN), "{\"name\": \"baseline\", \"corner\": \"tt\"}\n").unwrap();
    let missing = work.join("missing");
    let ngspice_set = "/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice";
    let plain_only_text = plain_only.display().to_string();

    let cases: Vec<(Vec<&str>, &str, &str)> = vec![
        (vec!["--option", "gmin=1e-12"], BASELINE, "not an option a candidate may set"),
        (vec!["--option", "reltol=0"], BASELINE, "must be a positive finite number"),
        (vec!["--option", "maxord=7"], BASELINE, "maxord must lie from 1 to 6"),
        (vec!["--option", "method=euler"], BASELINE, "method must be trap or gear"),
        (vec!["--param", "mc_mm_switch=0"], BASELINE, "the mismatch switch is set by the section alone"),
        (vec!["--param", "corner_factor=1.1"], BASELINE, "not a parameter a candidate may alter"),
        (vec!["--model-library", "/opt/pdk/sky130A/libs.tech/none/sky130.lib.spice"], BASELINE, "is not a file"),
        (vec!["--model-library", &plain_only_text], BASELINE, "has no section tt_mm"),
        (vec!["--model-library", ngspice_set, "--param", "mismatch_factor=1.3"], BASELINE, "defines no .param mismatch_factor"),
        (vec!["--cells", "nokit_inv"], BASELINE, "the run holds no cell nokit_inv"),
        (vec![], missing.to_str().unwrap(), "does not exist"),
        (vec![], garbled.to_str().unwrap(), "cannot be parsed as a cell run record"),
        (vec!["--samples", "1"], BASELINE, "at least 2 samples"),
    ];
    for (extra, baseline, message) in cases {
        let error = refused(&extra, baseline, &out);
        assert!(error.contains(message), "{extra:?}: {error}");
    }

    // the baseline's own name is refused for a candidate
    let out_text = out.display().to_string();
    let output = igrav(&["candidate", "--corner", "tt", "--name", "baseline", "--baseline", BASELINE, "--out", &out_text]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("name of the cell baseline's run"));
}

/// A baseline of the inverter alone at its first point, cut from the committed one.
fn one_point_baseline(work: &Path) -> (PathBuf, RunRecord) {
    let mut record = RunRecord::read(Path::new(BASELINE)).unwrap();
    record.cells.retain(|cell| cell.cell == CELL);
    let arc = &mut record.cells[0].arc;
    arc.points.truncate(1);
    arc.edge_times.truncate(1);
    let path = work.join("baseline");
    samples::write_json_atomic(&path.join(RUN), &record).unwrap();
    (path, record)
}

/// Runs the inverter at one point with three samples and gives its record.
fn run_three(work: &Path, baseline: &Path, name: &str, extra: &[&str]) -> (PathBuf, RunRecord) {
    let out = work.join(name);
    let build = work.join("build");
    let (out_text, build_text, baseline_text) = (out.display().to_string(), build.display().to_string(), baseline.display().to_string());
    let mut arguments =
        vec!["--build", &build_text, "candidate", "--corner", "tt", "--name", name, "--baseline", &baseline_text, "--samples", "3", "--out", &out_text, "--jobs", "1"];
    arguments.extend_from_slice(extra);
    let output = igrav(&arguments);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    (out.clone(), RunRecord::read(&out).unwrap())
}

/// The control lines of every deck of a run, by section.
fn decks(work: &Path, name: &str) -> Vec<(String, String)> {
    let mut found = Vec::new();
    for section in ["tt", "tt_mm"] {
        let deck = work.join("build/runs").join(format!("candidate-{name}")).join(CELL).join(section).join("w0/arc0.sp");
        found.push((section.to_string(), std::fs::read_to_string(&deck).unwrap_or_else(|error| panic!("{}: {error}", deck.display()))));
    }
    found
}

#[test]
fn one_point_runs_repeat_the_baseline_and_set_the_option_after_every_reset() {
    let work = folder("one_point");
    let (baseline, cut) = one_point_baseline(&work);

    // a run with no change repeats the committed figures of samples 0 to 3
    let (plain_out, plain) = run_three(&work, &baseline, "plain", &[]);
    assert_eq!((plain.samples, plain.first_seed, plain.cells.len()), (3, 1, 1));
    assert_eq!(plain.cells[0].arc, cut.cells[0].arc);
    assert_eq!((plain.section.as_str(), plain.nominal_section.as_str()), ("tt_mm", "tt"));
    assert_eq!(plain.model_files, cut.model_files);
    let rows = samples::read(&RunRecord::table(&plain_out, CELL)).unwrap();
    igrav::candidate::record::check_table(&rows, &plain.cells[0].arc, 3, 1).unwrap();
    let committed = samples::read(&RunRecord::table(Path::new(BASELINE), CELL)).unwrap();
    for row in &rows {
        let same: Vec<&samples::Row> = committed
            .iter()
            .filter(|other| {
                other.sample == row.sample && other.quantity == row.quantity && other.edge == row.edge && other.slew == row.slew && other.load == row.load
            })
            .collect();
        assert_eq!(same.len(), 1);
        eprintln!("  sample {} {} {}: {:.4} ps, committed {:.4} ps", row.sample, row.quantity, row.edge, row.value * 1e12, same[0].value * 1e12);
        assert_eq!(row.seed, same[0].seed);
        assert!((row.value - same[0].value).abs() <= 1e-6 * same[0].value.abs(), "{row:?}");
    }
    assert_eq!(rows.len(), 16);

    // the draws differ from sample 0, or the mismatch section did nothing
    let delay = |sample: u32| rows.iter().find(|row| row.sample == sample && row.quantity == "delay" && row.edge == "fall").unwrap().value;
    assert!((1..=3).all(|sample| (delay(sample) / delay(0) - 1.0).abs() > 1e-4), "draws equal sample 0");

    // no option in the plain decks
    for (section, deck) in decks(&work, "plain") {
        assert!(!deck.lines().any(|line| line.starts_with("option ")), "{section}");
    }

    // the option follows every reset of both decks and moves the digest
    let (_, tight) = run_three(&work, &baseline, "reltol", &["--option", "reltol=1e-4"]);
    assert_eq!(tight.options, ["reltol=1e-4"]);
    for (section, deck) in decks(&work, "reltol") {
        let lines: Vec<&str> = deck.lines().collect();
        let resets: Vec<usize> = lines.iter().enumerate().filter(|(_, line)| **line == "reset").map(|(index, _)| index).collect();
        eprintln!("{section}: {} resets", resets.len());
        assert_eq!(resets.len(), if section == "tt" { 1 } else { 3 }, "{section}");
        for reset in resets {
            assert_eq!(lines[reset + 1], "option reltol=1e-4", "{section}");
        }
        assert_eq!(lines.iter().filter(|line| line.starts_with("option ")).count(), if section == "tt" { 1 } else { 3 });
        assert!(deck.contains(".lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" ") && deck.contains(&format!("\" {section}\n")));
    }
    assert_ne!(tight.cells[0].inputs_sha256, plain.cells[0].inputs_sha256);
    assert_ne!(plain.cells[0].inputs_sha256, cut.cells[0].inputs_sha256, "three samples differ from the configured count");
}

#[test]
fn failed_run_leaves_no_record() {
    let work = folder("failed");
    let (baseline, _) = one_point_baseline(&work);
    let (out, _) = run_three(&work, &baseline, "plain", &[]);
    assert!(out.join(RUN).exists());

    // sections without models: the worker's ngspice fails on the cell's transistors
    let empty = work.join("empty.lib.spice");
    let text = ".lib tt\n.param mc_mm_switch=0\n.param mismatch_factor=1\n.endl tt\n.lib tt_mm\n.param mc_mm_switch=1\n.param mismatch_factor=1\n.endl tt_mm\n";
    std::fs::write(&empty, text).unwrap();
    let (out_text, build_text, baseline_text) =
        (out.display().to_string(), work.join("build").display().to_string(), baseline.display().to_string());
    let output = igrav(&[
        "--build", &build_text, "candidate", "--corner", "tt", "--name", "plain", "--baseline", &baseline_text, "--samples", "3", "--out", &out_text,
        "--jobs", "1", "--model-library", empty.to_str().unwrap(),
    ]);
    assert!(!output.status.success());
    assert!(!out.join(RUN).exists(), "the failed run left the earlier record");
    assert!(!RunRecord::table(&out, CELL).exists(), "the failed run left the earlier table");
}
