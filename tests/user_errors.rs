// User errors print their message alone

use std::path::{Path, PathBuf};
use std::process::Command;

/// A copy of the configuration with one line replaced.
fn configuration(name: &str, line: &str, replacement: &str) -> PathBuf {
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("config/igrav.toml")).unwrap();
    assert!(text.contains(line), "config/igrav.toml has no line {line:?}");
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("user-errors-{name}.toml"));
    std::fs::write(&path, text.replacen(line, replacement, 1)).unwrap();
    path
}

/// Runs igrav with RUST_BACKTRACE=1 and returns its stderr, which must name the error and hold no backtrace.
fn fails(config: &Path, arguments: &[&str]) -> String {
    eprintln!("igrav --config {} {}, RUST_BACKTRACE=1", config.display(), arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_igrav"))
        .arg("--config")
        .arg(config)
        .args(arguments)
        .env("RUST_BACKTRACE", "1")
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    eprintln!("{}{stderr}", String::from_utf8_lossy(&output.stdout));
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(output.stdout.is_empty(), "a failed run printed results");
    assert!(stderr.starts_with("error: "), "{stderr}");
    assert!(!stderr.to_lowercase().contains("stack backtrace"), "{stderr}");
    assert!(!stderr.contains("panicked"), "{stderr}");
    stderr
}

#[test]
fn configuration_errors_print_their_message_without_a_backtrace() {
    // the plain configuration passes
    let output = Command::new(env!("CARGO_BIN_EXE_igrav")).arg("cells").current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    // one sample below the least count, with the context chain; the probe count is checked first and names it
    let path = configuration("samples", "samples = 50\nfirst_seed = 1", "samples = 3\nfirst_seed = 1");
    let stderr = fails(&path, &["cells"]);
    assert!(stderr.contains(&format!("{} is not a valid configuration: ", path.display())), "{stderr}");
    assert!(stderr.contains("monte_carlo.samples = 3"), "{stderr}");

    // an unknown kit
    let header = Path::new(env!("CARGO_TARGET_TMPDIR")).join("user-errors-header.lib");
    let arguments = ["header", "--corner", "tt", "--out", header.to_str().unwrap()];
    let stderr = fails(&configuration("kit", "kit = \"sky130A\"", "kit = \"nokit\""), &arguments);
    assert!(stderr.contains("nokit"), "{stderr}");
    assert!(!header.exists(), "a header was written for nokit");

    // a garbled file and a missing one
    let stderr = fails(&configuration("garbled", "[monte_carlo]", "[monte_carlo"), &["cells"]);
    let shipped = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("config/igrav.toml")).unwrap();
    let line = shipped.lines().position(|line| line == "[monte_carlo]").expect("[monte_carlo] in config/igrav.toml") + 1;
    assert!(stderr.contains(&format!("is not a valid configuration: TOML parse error at line {line}")), "{stderr}");
    let missing = Path::new(env!("CARGO_TARGET_TMPDIR")).join("user-errors-missing.toml");
    let stderr = fails(&missing, &["cells"]);
    assert!(stderr.contains(&format!("cannot read {}: No such file or directory", missing.display())), "{stderr}");
}
