// Committed regression report against its inputs now

use std::path::Path;
use std::process::Command;

use igrav::config::Config;
use igrav::inputs;

const REPORT: &str = "reports/regression.md";

/// The `--case` arguments of the command that a report names in its first lines.
fn written_cases(text: &str) -> Vec<String> {
    let line = text.lines().take(5).find(|line| line.starts_with("Written by `")).expect("the report names no command in its first lines");
    let command = line.trim_start_matches("Written by `").split('`').next().unwrap();
    let words: Vec<&str> = command.split_whitespace().collect();
    words.windows(2).filter(|pair| pair[0] == "--case").map(|pair| pair[1].to_string()).collect()
}

fn makefile_cases() -> Vec<String> {
    let output = Command::new("make").args(["-s", "report-cases"]).output().expect("cannot run make report-cases");
    assert!(output.status.success(), "make report-cases: {}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8(output.stdout).unwrap().lines().map(str::to_string).collect()
}

// A source, a committed input or a model file changed since make report wrote the file, or the case list moved
#[test]
fn committed_report_is_current() {
    let text = std::fs::read_to_string(REPORT).unwrap_or_else(|error| panic!("{REPORT}: {error}; run make report"));
    let cases = written_cases(&text);
    assert_eq!(cases, makefile_cases(), "{REPORT} ran another case list than REPORT_CASES of the Makefile; run make report");

    let config_path = Path::new("config/igrav.toml");
    let config = Config::read(config_path).unwrap();
    let now = inputs::report_parts(&config, config_path, Path::new("."), &cases).unwrap().digest();
    let written = inputs::written_digest(&text, Path::new(REPORT)).unwrap();
    eprintln!("{REPORT}: {} cases, written inputs {written}, now {now}", cases.len());
    assert_eq!(written, now, "{REPORT} is stale; run make report");
}

#[test]
fn case_list_is_read_from_the_command() {
    let text = "# Regression report: nokit run\n\nWritten by `igrav report --run nokit --case a:devices:steady:x.json --case b:cells:reported:p:q` from the files\n";
    assert_eq!(written_cases(text), ["a:devices:steady:x.json", "b:cells:reported:p:q"]);
}

#[test]
#[should_panic(expected = "names no command")]
fn a_report_without_its_command_fails() {
    written_cases("# Regression report\n\nno command here\n");
}

#[test]
fn a_changed_case_list_changes_the_digest() {
    let config_path = Path::new("config/igrav.toml");
    let config = Config::read(config_path).unwrap();
    let one = inputs::report_parts(&config, config_path, Path::new("."), &["a:devices:steady:x.json".to_string()]).unwrap().digest();
    let other = inputs::report_parts(&config, config_path, Path::new("."), &["a:devices:flagged:x.json".to_string()]).unwrap().digest();
    assert_ne!(one, other);
}
