// Files cut inside their last number

use std::path::{Path, PathBuf};

use igrav::device::table;
use igrav::drift::samples as drift_samples;
use igrav::samples;
use igrav::workers::Record;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cut").join(name)
}

/// The case with its newline put back, as a scratch copy.
fn mended(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("cut-mended-{name}"));
    std::fs::write(&path, std::fs::read_to_string(case(name)).unwrap() + "\n").unwrap();
    path
}

/// The message that every reader must give for the case, from its kind and last line.
fn expected(what: &str, name: &str, line: usize) -> String {
    format!("{what} {}: line {line} has no newline at its end, so the file was cut short", case(name).display())
}

fn message<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    let message = format!("{:#}", result.unwrap_err());
    eprintln!("{message}");
    message
}

#[test]
fn cell_samples_cut_inside_the_last_number_are_refused() {
    assert_eq!(message(samples::read(&case("cell_samples.csv"))), expected("sample table", "cell_samples.csv", 4));
    let rows = samples::read(&mended("cell_samples.csv")).unwrap();
    assert_eq!(rows.last().unwrap().value, 4.8, "the mended copy lost its cut number");
}

#[test]
fn sigma_reference_cut_inside_the_last_number_is_refused() {
    assert_eq!(message(samples::read(&case("sigma_reference.csv"))), expected("sample table", "sigma_reference.csv", 3));
    assert_eq!(samples::read(&mended("sigma_reference.csv")).unwrap().last().unwrap().value, 5.2);
}

#[test]
fn device_samples_cut_inside_the_last_number_are_refused() {
    assert_eq!(message(table::read(&case("device_samples.csv"))), expected("device sample table", "device_samples.csv", 5));
    assert_eq!(table::read(&mended("device_samples.csv")).unwrap().last().unwrap().ss_mv_per_dec, 8.0);

    // the drift stage reads the same table as a candidate or a seed set
    assert_eq!(message(drift_samples::read(&case("device_samples.csv"))), expected("device samples", "device_samples.csv", 5));
    let sizes = drift_samples::read(&mended("device_samples.csv")).unwrap();
    assert_eq!(sizes[0].samples.last().unwrap().ss_mv_per_dec, 8.0);
}

#[test]
fn checkpoint_record_cut_inside_the_last_number_is_refused() {
    assert_eq!(message(Record::read(&case("sample-3.json"))), expected("sample record", "sample-3.json", 9));
}

#[test]
fn whole_files_pass_and_an_empty_file_is_left_to_its_reader() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"));
    let whole = folder.join("cut-whole.csv");
    std::fs::write(&whole, "a,b\n1,2\n").unwrap();
    assert_eq!(samples::read_written(&whole, "table").unwrap(), "a,b\n1,2\n");
    let single = folder.join("cut-single.csv");
    std::fs::write(&single, "a,b").unwrap();
    let error = message(samples::read_written(&single, "table"));
    assert!(error.ends_with("cut-single.csv: line 1 has no newline at its end, so the file was cut short"), "{error}");
    let empty = folder.join("cut-empty.csv");
    std::fs::write(&empty, "").unwrap();
    assert_eq!(samples::read_written(&empty, "table").unwrap(), "");
    assert!(message(samples::read(&empty)).contains("holds no samples"));
    let missing = folder.join("cut-missing.csv");
    assert!(message(samples::read_written(&missing, "table")).starts_with(&format!("cannot read table {}", missing.display())));
}
