// igrav baseline and drift exit codes

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/drift").join(name).join("samples.csv")
}

fn igrav(arguments: &[&str]) -> Output {
    eprintln!("running igrav {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_igrav")).args(arguments).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    eprintln!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    output
}

fn baseline(name: &str) -> String {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("drift-command").join(format!("{name}.json"));
    let output = igrav(&[
        "baseline",
        "--corner",
        "tt",
        "--fit",
        case("A").to_str().unwrap(),
        "--threshold",
        case("B").to_str().unwrap(),
        "--out",
        path.to_str().unwrap(),
    ]);
    assert!(output.status.success());
    path.to_str().unwrap().to_string()
}

#[test]
fn exit_status_follows_the_request() {
    let baseline = baseline("exit_status");
    let steady = case("A");
    let moved = case("candidate");
    let steady = steady.to_str().unwrap();
    let moved = moved.to_str().unwrap();

    // verdicts alone never fail
    assert!(igrav(&["drift", &baseline, steady]).status.success());
    assert!(igrav(&["drift", &baseline, moved]).status.success());

    // --fail-on-drift fails only on drift
    assert!(igrav(&["drift", &baseline, steady, "--fail-on-drift"]).status.success());
    let output = igrav(&["drift", &baseline, moved, "--fail-on-drift"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("2 of 2 device sizes drifted"));

    // --expect fails on any size that disagrees, either way
    assert!(igrav(&["drift", &baseline, steady, "--expect", "steady"]).status.success());
    assert!(igrav(&["drift", &baseline, moved, "--expect", "drift"]).status.success());
    let output = igrav(&["drift", &baseline, steady, "--expect", "drift"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("2 device sizes disagree with the expectation"));
    assert!(!igrav(&["drift", &baseline, moved, "--expect", "steady"]).status.success());

    // the two requests exclude each other, and an unknown expectation is refused
    assert!(!igrav(&["drift", &baseline, steady, "--expect", "steady", "--fail-on-drift"]).status.success());
    assert!(!igrav(&["drift", &baseline, steady, "--expect", "maybe"]).status.success());
}

#[test]
fn missing_inputs_fail() {
    let baseline = baseline("missing_inputs");
    let output = igrav(&["drift", "tests/cases/drift/absent.json", case("A").to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read baseline"));

    let output = igrav(&["drift", &baseline, "tests/cases/drift/absent/samples.csv"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read device samples"));
}

#[test]
fn swapped_arguments_say_which_comes_first() {
    let baseline = baseline("swapped");
    let samples = case("A");
    let output = igrav(&["drift", samples.to_str().unwrap(), &baseline]);
    assert!(!output.status.success());
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(error.contains("is not a baseline") && error.contains("begins with \"device,w_um"), "{error}");
    assert!(error.contains("takes the baseline first and the candidate's samples.csv second"), "{error}");

    // the candidate given as a JSON file
    let output = igrav(&["drift", &baseline, &baseline]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("is not a device samples table"));
}

#[test]
fn drift_reads_no_configuration() {
    let baseline = baseline("no_configuration");
    let output = igrav(&["--config", "tests/cases/drift/absent.toml", "drift", &baseline, case("A").to_str().unwrap()]);
    assert!(output.status.success());

    // other steps still need it
    let output = igrav(&["--config", "tests/cases/drift/absent.toml", "cells"]);
    assert!(!output.status.success());
}
