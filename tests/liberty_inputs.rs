// Sample and seed checks of igrav liberty

use std::path::{Path, PathBuf};

use igrav::config::Config;
use igrav::liberty::{write_cell_file, Views};
use igrav::samples::{self, Row};

const CELL: &str = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
const DIGEST: &str = "0000000000000000000000000000000000000000000000000000000000000000";

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn config() -> Config {
    Config::read(&case("igrav.toml")).expect("case configuration")
}

/// Writes the rows as a sample table and runs the Liberty step on it; the error chain on failure.
fn liberty(name: &str, rows: &[Row]) -> Result<String, String> {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("liberty-inputs-{name}"));
    std::fs::create_dir_all(&folder).unwrap();
    let table = folder.join("samples.csv");
    let out = folder.join("cell.lib");
    samples::write(&table, rows).unwrap();
    let _ = std::fs::remove_file(&out);
    eprintln!("{name}: igrav liberty on {} rows", rows.len());
    match write_cell_file(&config(), "tt", CELL, &table, &out, Views::Sigma, DIGEST) {
        Ok(()) => Ok(std::fs::read_to_string(&out).unwrap()),
        Err(error) => {
            assert!(!out.exists(), "{name}: a Liberty file was written although the step failed");
            Err(format!("{error:#}"))
        }
    }
}

fn case_rows() -> Vec<Row> {
    samples::read(&case("samples.csv")).expect("case samples")
}

#[test]
fn case_samples_match_their_configuration() {
    let text = liberty("full", &case_rows()).expect("the case samples are accepted");
    assert!(text.contains(CELL));
}

#[test]
fn shipped_configuration_refuses_the_four_case_samples() {
    let config = Config::read(Path::new(env!("CARGO_MANIFEST_DIR")).join("config/igrav.toml").as_path()).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty-inputs-shipped");
    std::fs::create_dir_all(&folder).unwrap();
    let error = write_cell_file(&config, "tt", CELL, &case("samples.csv"), &folder.join("cell.lib"), Views::Sigma, DIGEST).unwrap_err();
    let message = format!("{error:#}");
    eprintln!("{message}");
    assert!(message.contains("misses samples 5 to 50"), "{message}");
}

#[test]
fn half_the_samples_fail() {
    let rows: Vec<Row> = case_rows().into_iter().filter(|row| row.sample <= 2).collect();
    let message = liberty("half", &rows).unwrap_err();
    eprintln!("{message}");
    assert!(message.contains("does not hold the 4 samples and seeds of the configuration"), "{message}");
    assert!(message.contains("delay of X rise from A rise at slew 1e-11 s, load 5e-16 F misses samples 3 to 4"), "{message}");
}

#[test]
fn shifted_seeds_fail() {
    let rows: Vec<Row> = case_rows()
        .into_iter()
        .map(|row| Row { seed: row.seed.map(|seed| seed + 1000), ..row })
        .collect();
    let message = liberty("shifted", &rows).unwrap_err();
    eprintln!("{message}");
    assert!(message.contains("row 3: sample 1 has seed 1001, where the configuration gives 1"), "{message}");
}

#[test]
fn duplicated_sample_fails() {
    let mut rows = case_rows();
    let position = rows.iter().position(|row| row.sample == 3).unwrap();
    let mut copy = rows[position].clone();
    copy.value *= 1.01;
    rows.push(copy);
    let message = liberty("duplicated", &rows).unwrap_err();
    eprintln!("{message}");
    assert!(message.contains(&format!("row {}: sample 3 is given twice for delay of X rise from A rise", rows.len() + 1)), "{message}");
}
