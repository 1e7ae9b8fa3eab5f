// Drift score, threshold, variance tests and baseline files

use std::path::{Path, PathBuf};

use igrav::drift::baseline::{Baseline, DeviceBaseline, Provenance};
use igrav::drift::compare::{compare, compare_device, disagreements, Expectation};
use igrav::drift::samples::{self, DeviceSamples};
use igrav::stats::fit::{self, Gaussian, Vector};

const VT: usize = 0;
const IOFF: usize = 1;
const ION: usize = 2;
const SS: usize = 3;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/drift").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("drift");
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn provenance() -> Provenance {
    Provenance { model_library: "case".to_string(), model_files: Vec::new(), ngspice_options: Vec::new() }
}

fn set_a() -> Vec<DeviceSamples> {
    samples::read(&case("A/samples.csv")).unwrap()
}

fn baseline() -> Baseline {
    let fit_path = case("A/samples.csv");
    let threshold_path = case("B/samples.csv");
    let set_b = samples::read(&threshold_path).unwrap();
    Baseline::build("cargo test", "tt", (&fit_path, &set_a()), (&threshold_path, &set_b), provenance()).unwrap()
}

fn set_metric(sample: &mut samples::Sample, index: usize, value: f64) {
    match index {
        VT => sample.vt_mv = value,
        IOFF => sample.log10_ioff = value,
        ION => sample.ion_ua = value,
        _ => sample.ss_mv_per_dec = value,
    }
}

/// The samples with one metric moved by `shift` and its deviations from the mean scaled by `spread`.
fn altered(device: &DeviceSamples, index: usize, shift: f64, spread: f64) -> DeviceSamples {
    let mut device = device.clone();
    let values = device.column(index);
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    for (sample, value) in device.samples.iter_mut().zip(values) {
        set_metric(sample, index, mean + spread * (value - mean) + shift);
    }
    device
}

#[test]
fn set_a_against_its_own_fit_is_steady() {
    let baseline = baseline();
    let verdicts = compare(&baseline, &set_a()).unwrap();
    for verdict in &verdicts {
        println!("{} {}: score {:.4}, threshold {:.4}", verdict.device, verdict.w_um, verdict.score, verdict.threshold);
        assert!(!verdict.drift);

        // identical samples pass on the floor, with no statistic taken
        assert!(verdict.metrics.iter().all(|metric| metric.test.t.is_none() && !metric.test.changed));
    }
    assert!(disagreements(&verdicts, Expectation::Steady).is_empty());
    assert_eq!(disagreements(&verdicts, Expectation::Drift).len(), verdicts.len());
}

#[test]
fn score_just_past_and_just_inside_the_threshold() {
    let baseline = baseline();
    let device = &set_a()[0];
    let entry = &baseline.devices[0];
    let gaussian = entry.gaussian().unwrap();

    // A shift d along Vt raises the mean score by d^2 q / 2, with q the distance of a unit Vt step
    let own = igrav::drift::score(entry, device).unwrap().0;
    let mut step = gaussian.mean;
    step[VT] += 1.0;
    let q = gaussian.mahalanobis(&step);
    let limit = (2.0 * (entry.threshold.threshold - own) / q).sqrt();
    println!("own score {own:.6}, threshold {:.6}, Vt shift at the threshold {limit:.4} mV", entry.threshold.threshold);
    assert!(limit > 0.0);

    let inside = compare_device(entry, &altered(device, VT, 0.999 * limit, 1.0)).unwrap();
    let past = compare_device(entry, &altered(device, VT, 1.001 * limit, 1.0)).unwrap();
    println!("inside {:.6}, past {:.6}", inside.score, past.score);
    assert!(inside.score < entry.threshold.threshold && !inside.drift);
    assert!(past.score > entry.threshold.threshold && past.score_drift && past.drift);

    // a pure shift leaves every spread as it was
    assert!(past.metrics.iter().all(|metric| !metric.test.changed));
}

#[test]
fn ss_shift_of_ten_millivolts_per_decade_is_flagged() {
    let baseline = baseline();
    for (entry, device) in baseline.devices.iter().zip(set_a()) {
        let verdict = compare_device(entry, &altered(&device, SS, 10.0, 1.0)).unwrap();
        println!("{}: score {:.3}, threshold {:.3}", device.label(), verdict.score, verdict.threshold);
        assert!(verdict.score_drift && verdict.drift, "{}", device.label());
    }
}

#[test]
fn halved_spread_is_caught_by_the_variance_test_alone() {
    let baseline = baseline();
    let sizes = set_a();

    // Independent metrics: halve Vt only
    let (entry, device) = (&baseline.devices[1], &sizes[1]);
    let own = igrav::drift::score(entry, device).unwrap().0;
    let verdict = compare_device(entry, &altered(device, VT, 0.0, 0.5)).unwrap();
    println!("{}: own score {own:.4}, halved Vt {:.4}", device.label(), verdict.score);
    assert!(verdict.score < own && !verdict.score_drift);
    assert!(verdict.metrics[VT].test.changed && verdict.drift);
    assert!(verdict.metrics[IOFF..].iter().all(|metric| !metric.test.changed));

    // One vth0 draw moves all four: halve all of them
    let (entry, device) = (&baseline.devices[0], &sizes[0]);
    let mut halved = device.clone();
    for index in [VT, IOFF, ION, SS] {
        halved = altered(&halved, index, 0.0, 0.5);
    }
    let verdict = compare_device(entry, &halved).unwrap();
    println!("{}: halved mismatch, score {:.4}, threshold {:.4}", device.label(), verdict.score, verdict.threshold);
    assert!(!verdict.score_drift && verdict.drift);
    assert!(verdict.metrics[VT].test.changed && verdict.metrics[IOFF].test.changed && verdict.metrics[ION].test.changed);
}

#[test]
fn singular_covariance_without_the_floor_fails_by_name() {
    let mut device = set_a()[0].clone();
    for sample in &mut device.samples {
        sample.ss_mv_per_dec = 78.0;
    }
    let label = device.label();
    let fitted = fit::fit(&device.vectors(), &label).unwrap();
    let error = Gaussian::new(fitted.mean, fitted.covariance, &label).unwrap_err();
    println!("{error}");
    assert!(format!("{error}").contains("sky130_fd_pr__nfet_01v8 W = 0.42 um L = 0.15 um: the covariance is not positive definite"));

    // the floor makes the same samples a usable fit
    let floored = Gaussian::floored(&fitted, &Vector::new(1.0, 1e-4, 1.0, 0.25), &label).unwrap();
    assert!(floored.log_determinant.is_finite());
}

#[test]
fn candidate_on_other_seeds_is_refused() {
    let baseline = baseline();
    let set_b = samples::read(&case("B/samples.csv")).unwrap();
    let error = compare(&baseline, &set_b).unwrap_err();
    assert!(format!("{error}").contains("candidate sample 1 has seed 1001, the baseline's has seed 1"), "{error}");
}

#[test]
fn missing_or_extra_size_is_refused() {
    let baseline = baseline();
    let sizes = set_a();
    let error = compare(&baseline, &sizes[..1]).unwrap_err();
    assert!(format!("{error}").contains("pfet_01v8_hvt W = 0.42 um L = 0.15 um is in the baseline but not in the candidate"));

    let mut extra = sizes.clone();
    extra[1].w_um = 0.55;
    let error = compare(&baseline, &extra).unwrap_err();
    assert!(format!("{error}").contains("W = 0.55 um L = 0.15 um is in the candidate but not in the baseline"), "{error}");
}

#[test]
fn baseline_file_round_trip() {
    let baseline = baseline();
    let path = scratch("round_trip.json");
    baseline.write(&path).unwrap();
    assert_eq!(Baseline::read(&path).unwrap(), baseline);
}

/// Writes the baseline's JSON after an edit and returns the error of reading it back.
fn read_error(name: &str, edit: impl Fn(&mut serde_json::Value)) -> String {
    let mut value = serde_json::to_value(baseline()).unwrap();
    edit(&mut value);
    let path = scratch(name);
    std::fs::write(&path, serde_json::to_string_pretty(&value).unwrap()).unwrap();
    let error = format!("{:#}", Baseline::read(&path).unwrap_err());
    println!("{name}: {error}");
    error
}

#[test]
fn missing_baseline_file_fails() {
    let error = format!("{:#}", Baseline::read(&scratch("absent.json")).unwrap_err());
    assert!(error.contains("cannot read baseline") && error.contains("absent.json"), "{error}");
}

#[test]
fn garbled_baseline_files_fail() {
    let path = scratch("truncated.json");
    let text = serde_json::to_string_pretty(&baseline()).unwrap();
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    let error = format!("{:#}", Baseline::read(&path).unwrap_err());
    assert!(error.contains("truncated.json is not valid"), "{error}");

    let error = read_error("no_cholesky.json", |value| {
        value["devices"][0].as_object_mut().unwrap().remove("cholesky");
    });
    assert!(error.contains("missing field `cholesky`"));

    let error = read_error("covariance.json", |value| {
        let entry = &mut value["devices"][1]["covariance"][0][0];
        *entry = serde_json::json!(entry.as_f64().unwrap() * 1.01);
    });
    assert!(error.contains("pfet_01v8_hvt W = 0.42 um L = 0.15 um: covariance entry 0"));

    let error = read_error("threshold.json", |value| {
        let entry = &mut value["devices"][0]["threshold"]["threshold"];
        *entry = serde_json::json!(entry.as_f64().unwrap() + 0.01);
    });
    assert!(error.contains("threshold entry 0"));

    let error = read_error("sample.json", |value| {
        value["devices"][0]["samples"][7]["vt_mv"] = serde_json::json!(500.0);
    });
    assert!(error.contains("mean entry 0"));

    let error = read_error("seeds.json", |value| {
        value["devices"][0]["samples"][7]["seed"] = serde_json::json!(1008);
    });
    assert!(error.contains("are not fit_seeds 1 to 50"));

    let error = read_error("metrics.json", |value| {
        value["metrics"][3] = serde_json::json!("ss");
    });
    assert!(error.contains("metrics are"));
}

/// Writes the case's set A with one line edited.
fn samples_error(name: &str, edit: impl Fn(&str) -> String) -> String {
    let text = std::fs::read_to_string(case("A/samples.csv")).unwrap();
    let path = scratch(name);
    std::fs::write(&path, edit(&text)).unwrap();
    let error = format!("{:#}", samples::read(&path).unwrap_err());
    println!("{name}: {error}");
    error
}

#[test]
fn garbled_sample_tables_fail() {
    let error = format!("{:#}", samples::read(&scratch("absent.csv")).unwrap_err());
    assert!(error.contains("cannot read device samples"));

    let error = samples_error("no_column.csv", |text| text.replacen("ss_mv_per_dec", "ss", 1));
    assert!(error.contains("column ss_mv_per_dec is missing"));

    let error = samples_error("word.csv", |text| {
        let lines: Vec<String> = text
            .lines()
            .enumerate()
            .map(|(number, line)| if number == 5 { line.replacen(",0.42,", ",wide,", 1) } else { line.to_string() })
            .collect();
        lines.join("\n")
    });
    assert!(error.contains("line 6: w_um = \"wide\" is not a number"), "{error}");

    let error = samples_error("twice.csv", |text| {
        let third = text.lines().nth(3).unwrap().to_string();
        format!("{text}{third}\n")
    });
    assert!(error.contains("sample 2 appears twice"), "{error}");

    let error = samples_error("no_nominal.csv", |text| {
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with("sky130_fd_pr__nfet_01v8,0.42,0.15,0,")).collect();
        lines.join("\n")
    });
    assert!(error.contains("has no nominal sample 0"));

    let error = samples_error("gap.csv", |text| {
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with("sky130_fd_pr__nfet_01v8,0.42,0.15,9,")).collect();
        lines.join("\n")
    });
    assert!(error.contains("sample 10 stands where sample 9 belongs"));

    let error = samples_error("infinite.csv", |text| text.replacen(",-11.2,", ",inf,", 1));
    assert!(error.contains("log10_ioff = inf"), "{error}");
}

#[test]
fn floor_follows_the_mean_ion() {
    let entry: &DeviceBaseline = &baseline().devices[0];
    let floor = igrav::drift::baseline::floor(entry.mean[ION]);
    assert_eq!(floor[VT], 1.0);
    assert_eq!(floor[IOFF], 0.01);
    assert!((floor[ION] - entry.mean[ION] * 10f64.ln() * 0.01).abs() < 1e-12);
    assert_eq!(floor[SS], 0.5);
    assert_eq!(entry.floor, floor);
}

#[test]
fn run_records_name_the_run_and_its_changes() {
    let record = igrav::drift::RunRecord::beside(&case("candidate/samples.csv")).unwrap();
    assert_eq!(record.describe(), "tt, set A (seeds 1 to 50), .option gmin=1e-18");
    assert!(igrav::drift::baseline_provenance("tt", &case("A/samples.csv"), &case("B/samples.csv")).is_ok());

    let error = format!("{:#}", igrav::drift::baseline_provenance("ss", &case("A/samples.csv"), &case("B/samples.csv")).unwrap_err());
    assert!(error.contains("was run at corner tt, not ss"), "{error}");

    // a samples table without its record
    let lonely = scratch("lonely/samples.csv");
    std::fs::create_dir_all(lonely.parent().unwrap()).unwrap();
    std::fs::copy(case("candidate/samples.csv"), &lonely).unwrap();
    let error = format!("{:#}", igrav::drift::RunRecord::beside(&lonely).unwrap_err());
    assert!(error.contains("cannot read run record") && error.contains("lonely/run.json"), "{error}");

    // options and model files that differ, in both directions
    let file = |path: &str, sha256: &str| igrav::drift::baseline::ModelFile { path: path.to_string(), sha256: sha256.to_string() };
    let baseline = Provenance {
        model_library: "/kit/sky130.lib.spice".to_string(),
        model_files: vec![file("/kit/a.spice", "11"), file("/kit/b.spice", "22")],
        ngspice_options: vec!["gmin=1e-18".to_string()],
    };
    assert!(igrav::drift::provenance_changes(&baseline, &baseline).is_empty());
    let candidate = Provenance {
        model_files: vec![file("/kit/a.spice", "11"), file("/kit/b.spice", "23")],
        ngspice_options: vec!["gmin=1e-18".to_string(), "reltol=1e-4".to_string()],
        ..baseline.clone()
    };
    assert_eq!(
        igrav::drift::provenance_changes(&baseline, &candidate),
        ["1 of 2 model files differ from the baseline's", "options added: reltol=1e-4"]
    );
    assert_eq!(igrav::drift::provenance_changes(&candidate, &baseline)[1], "options dropped: reltol=1e-4");
    let moved = Provenance { model_library: "/other/sky130.lib.spice".to_string(), ..baseline.clone() };
    assert_eq!(igrav::drift::provenance_changes(&baseline, &moved), ["model library /other/sky130.lib.spice instead of /kit/sky130.lib.spice"]);
}
