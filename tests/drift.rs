// Drift score, threshold, variance tests and baseline files

use std::path::{Path, PathBuf};

use igrav::device::cards::Card;
use igrav::drift::baseline::{Baseline, DeviceBaseline, Provenance};
use igrav::drift::compare::{compare, compare_device, DeviceVerdict, Family, Pairing};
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

fn sizes(name: &str) -> Vec<DeviceSamples> {
    samples::read(&case(&format!("{name}/samples.csv"))).unwrap()
}

fn family() -> Family {
    baseline().family().unwrap()
}

fn judge(entry: &DeviceBaseline, device: &DeviceSamples) -> (Pairing, DeviceVerdict) {
    compare_device(entry, device, &family()).unwrap()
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
    let (pairing, verdicts) = compare(&baseline, &set_a()).unwrap();
    assert_eq!(pairing, Pairing::Paired);
    for verdict in &verdicts {
        println!("{}: score {:.4}, threshold {:.4}", verdict.label(), verdict.score.score, verdict.score.threshold);
        assert!(!verdict.drift);

        // identical samples pass on the floor, with no statistic taken
        assert!(verdict.metrics.iter().all(|metric| metric.variance.statistic.is_none() && !metric.variance.changed));
        assert!(verdict.metrics.iter().all(|metric| metric.mean.difference == 0.0 && !metric.mean.changed));
    }

    // as a case, every size disagrees with an expected drift
    let baseline_path = scratch("own_fit_baseline.json");
    baseline.write(&baseline_path).unwrap();
    for (expected, missed) in [(igrav::drift::Expected::Steady, 0), (igrav::drift::Expected::Drift, verdicts.len())] {
        let case_result = igrav::drift::Case::run("own", &baseline_path, &case("A/samples.csv"), Some(expected)).unwrap();
        assert_eq!(case_result.disagreements().len(), missed);
    }
}

#[test]
fn family_splits_one_percent_over_five_tests_a_size() {
    let family = family();
    println!("{family:?}");
    assert_eq!((family.sizes, family.tests_per_size, family.tests), (2, 5, 10));
    assert!((family.test_level - 0.001).abs() < 1e-15);
    assert!(Family::new(0).is_err());
}

#[test]
fn other_seeds_are_judged_unpaired() {
    let baseline = baseline();
    let (pairing, verdicts) = compare(&baseline, &sizes("C")).unwrap();
    assert_eq!(pairing, Pairing::Unpaired);
    for verdict in &verdicts {
        println!("{}: score {:.4}, threshold {:.4}, reasons {:?}", verdict.label(), verdict.score.score, verdict.score.threshold, verdict.reasons());
        assert!(!verdict.drift);
        assert!(verdict.metrics.iter().all(|metric| metric.mean.freedom.is_some()));
    }

    // a set that shares only some of set A's seeds is neither
    let mut mixed = sizes("C");
    for device in &mut mixed {
        device.samples[4].seed = 5;
    }
    let error = format!("{:#}", compare(&baseline, &mixed).unwrap_err());
    println!("{error}");
    assert!(error.contains("shares 1 of its 50 seeds with the baseline's set A (seeds 1 to 50) but not all"), "{error}");
}

/// Candidate score minus its threshold for a Vt shift of the samples.
fn score_margin(entry: &DeviceBaseline, device: &DeviceSamples, shift: f64) -> f64 {
    let verdict = judge(entry, &altered(device, VT, shift, 1.0)).1;
    verdict.score.score - verdict.score.threshold
}

#[test]
fn score_just_past_and_just_inside_the_threshold() {
    let baseline = baseline();
    for (name, pairing) in [("A", Pairing::Paired), ("C", Pairing::Unpaired)] {
        let entry = &baseline.devices[1];
        let device = &sizes(name)[1];

        // Find the Vt shift at the threshold, whose bound also moves with the candidate's own standard error
        let (mut low, mut high) = (0.0, 200.0);
        assert!(score_margin(entry, device, low) < 0.0 && score_margin(entry, device, high) > 0.0);
        for _ in 0..80 {
            let middle = 0.5 * (low + high);
            if score_margin(entry, device, middle) > 0.0 { high = middle } else { low = middle }
        }
        println!("{name}: Vt shift at the score threshold {high:.4} mV");

        // Unpaired Welch on the means sees far less than the score here, and the paired mean test more
        let (found, inside) = judge(entry, &altered(device, VT, 0.999 * high, 1.0));
        let (_, past) = judge(entry, &altered(device, VT, 1.001 * high, 1.0));
        println!("inside {:.6} of {:.6}, past {:.6} of {:.6}", inside.score.score, inside.score.threshold, past.score.score, past.score.threshold);
        assert_eq!(found, pairing);
        assert!(!inside.score.drift && past.score.drift && past.drift);
        assert!(past.metrics.iter().all(|metric| !metric.variance.changed));
    }
}

#[test]
fn paired_mean_just_inside_and_past_the_floor_in_both_directions() {
    let baseline = baseline();
    for (entry, device) in baseline.devices.iter().zip(set_a()) {
        for sign in [1.0, -1.0] {
            for (factor, changed) in [(0.999, false), (1.001, true)] {
                let verdict = judge(entry, &altered(&device, VT, sign * factor * entry.floor[VT], 1.0)).1;
                let mean = &verdict.metrics[VT].mean;
                println!("{}: difference {:+.5} mV, bound {:.5} mV, changed {}", device.label(), mean.difference, mean.bound, mean.changed);
                assert_eq!(mean.bound, entry.floor[VT]);
                assert_eq!(mean.changed, changed);
                assert_eq!(verdict.drift, changed);
            }
        }
    }
}

#[test]
fn paired_mean_beyond_three_standard_errors() {
    let baseline = baseline();
    let (entry, device) = (&baseline.devices[0], &set_a()[0]);

    // Alternate 4 mV of Vt about the shift, so that three standard errors exceed the 1 mV floor
    let noisy = |shift: f64| {
        let mut moved = device.clone();
        for (index, sample) in moved.samples.iter_mut().enumerate() {
            sample.vt_mv += shift + if index % 2 == 0 { 4.0 } else { -4.0 };
        }
        moved
    };
    let error = judge(entry, &noisy(0.0)).1.metrics[VT].mean.standard_error;
    let bound = 3.0 * error;
    println!("standard error {error:.5} mV, bound {bound:.5} mV");
    assert!(bound > 1.5 * entry.floor[VT]);
    for sign in [1.0, -1.0] {
        for (factor, changed) in [(0.999, false), (1.001, true)] {
            let mean = judge(entry, &noisy(sign * factor * bound)).1.metrics[VT].mean.clone();
            println!("difference {:+.5} mV against {:.5} mV: changed {}", mean.difference, mean.bound, mean.changed);
            assert!((mean.bound - bound).abs() < 1e-9);
            assert_eq!(mean.changed, changed);
        }
    }
}

#[test]
fn welch_mean_just_inside_and_past_its_bound_in_both_directions() {
    let baseline = baseline();
    let (entry, device) = (&baseline.devices[1], &sizes("C")[1]);
    let probe = judge(entry, device).1.metrics[VT].mean.clone();
    let centred = probe.difference;
    println!("Welch: difference {centred:+.4} mV, bound {:.4} mV, k {:.4} on {:.1} degrees of freedom", probe.bound, probe.multiplier, probe.freedom.unwrap());
    assert!(probe.bound > entry.floor[VT]);
    for sign in [1.0, -1.0] {
        for (factor, changed) in [(0.999, false), (1.001, true)] {
            let shift = sign * factor * probe.bound - centred;
            let mean = judge(entry, &altered(device, VT, shift, 1.0)).1.metrics[VT].mean.clone();
            assert_eq!(mean.changed, changed, "{mean:?}");
        }
    }
}

#[test]
fn f_interval_just_inside_and_past_both_ends() {
    let baseline = baseline();
    let (entry, device) = (&baseline.devices[1], &sizes("C")[1]);
    let probe = judge(entry, device).1.metrics[VT].variance.clone();
    let ratio = probe.ratio();
    println!("F interval [{:.4}, {:.4}], sd ratio {ratio:.4}", probe.lower, probe.upper);
    for (end, wider) in [(probe.upper, true), (probe.lower, false)] {
        for (factor, changed) in [(0.999, false), (1.001, true)] {
            // Scale the spread so that the variance ratio lands just inside or past this end
            let target = if wider { end * factor } else { end / factor };
            let spread = target.sqrt() / ratio;
            let variance = judge(entry, &altered(device, VT, 0.0, spread)).1.metrics[VT].variance.clone();
            println!("ratio {:.5}: changed {}", variance.statistic.unwrap(), variance.changed);
            assert_eq!(variance.changed, changed);
        }
    }
}

#[test]
fn ss_shift_of_ten_millivolts_per_decade_is_flagged() {
    let baseline = baseline();
    for (entry, device) in baseline.devices.iter().zip(set_a()) {
        let verdict = judge(entry, &altered(&device, SS, 10.0, 1.0)).1;
        println!("{}: score {:.3}, threshold {:.3}", device.label(), verdict.score.score, verdict.score.threshold);
        assert!(verdict.score.drift && verdict.metrics[SS].mean.changed && verdict.drift, "{}", device.label());
    }
}

#[test]
fn halved_spread_is_caught_by_the_variance_test_alone() {
    let baseline = baseline();
    let sizes = set_a();

    // Independent metrics: halve Vt only
    let (entry, device) = (&baseline.devices[1], &sizes[1]);
    let own = igrav::drift::score(entry, device).unwrap().0;
    let verdict = judge(entry, &altered(device, VT, 0.0, 0.5)).1;
    println!("{}: own score {own:.4}, halved Vt {:.4}", device.label(), verdict.score.score);
    assert!(verdict.score.score < own && !verdict.score.drift);
    assert!(verdict.metrics[VT].variance.changed && verdict.drift);
    assert!(verdict.metrics[IOFF..].iter().all(|metric| !metric.variance.changed));
    assert!(verdict.metrics.iter().all(|metric| !metric.mean.changed));

    // One vth0 draw moves all four: halve all of them
    let (entry, device) = (&baseline.devices[0], &sizes[0]);
    let mut halved = device.clone();
    for index in [VT, IOFF, ION, SS] {
        halved = altered(&halved, index, 0.0, 0.5);
    }
    let verdict = judge(entry, &halved).1;
    println!("{}: halved mismatch, score {:.4}, threshold {:.4}", device.label(), verdict.score.score, verdict.score.threshold);
    assert!(!verdict.score.drift && verdict.drift);
    assert!([VT, IOFF, ION].iter().all(|&index| verdict.metrics[index].variance.changed));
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

#[test]
fn baseline_cut_inside_its_last_number_is_refused() {
    let path = scratch("cut.json");
    baseline().write(&path).unwrap();
    let text = std::fs::read_to_string(&path).unwrap();
    let last = text.rfind(|character: char| character.is_ascii_digit()).unwrap();
    std::fs::write(&path, &text[..last]).unwrap();
    let error = format!("{:#}", Baseline::read(&path).unwrap_err());
    println!("{error}");
    let line = text[..last].lines().count();
    assert_eq!(error, format!("baseline {}: line {line} has no newline at its end, so the file was cut short", path.display()));
}

#[test]
fn committed_baseline_is_read_and_written_back_byte_for_byte() {
    let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("baselines/tt.json");
    let baseline = Baseline::read(&committed).unwrap();
    let path = scratch("committed.json");
    baseline.write(&path).unwrap();
    assert!(std::fs::read(&path).unwrap() == std::fs::read(&committed).unwrap(), "the writer changes baselines/tt.json");
    println!("baselines/tt.json: {} sizes, written back byte for byte", baseline.devices.len());
}

/// The baseline holds no nominal point, because nothing reads it and it cannot be recomputed from the stored samples. A
/// file that still carries one, as baselines written before did, is refused, edited or not.
#[test]
fn nominal_point_in_a_baseline_is_refused() {
    let set_a = set_a();
    for (name, raise_mv) in [("nominal.json", 0.0), ("nominal_vt_plus_100mV.json", 100.0)] {
        let error = read_error(name, |value| {
            let mut nominal = serde_json::to_value(&set_a[0].nominal).unwrap();
            nominal["vt_mv"] = serde_json::json!(set_a[0].nominal.vt_mv + raise_mv);
            value["devices"][0].as_object_mut().unwrap().insert("nominal".to_string(), nominal);
        });
        assert!(error.contains("is not valid: unknown field `nominal`"), "{error}");
    }
}

/// Writes the baseline's JSON after an edit and returns the error of reading it back.
fn read_error(name: &str, edit: impl Fn(&mut serde_json::Value)) -> String {
    let mut value = serde_json::to_value(baseline()).unwrap();
    edit(&mut value);
    let path = scratch(name);
    std::fs::write(&path, serde_json::to_string_pretty(&value).unwrap() + "\n").unwrap();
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
    // cut at the end of a line, and inside one
    let path = scratch("truncated.json");
    let text = serde_json::to_string_pretty(&baseline()).unwrap();
    let half = text[..text.len() / 2].rfind('\n').unwrap() + 1;
    std::fs::write(&path, &text[..half]).unwrap();
    let error = format!("{:#}", Baseline::read(&path).unwrap_err());
    assert!(error.contains("truncated.json is not valid"), "{error}");
    std::fs::write(&path, &text[..half + 12]).unwrap();
    let error = format!("{:#}", Baseline::read(&path).unwrap_err());
    let line = text[..half].lines().count() + 1;
    assert!(error.ends_with(&format!("truncated.json: line {line} has no newline at its end, so the file was cut short")), "{error}");

    let error = read_error("no_cholesky.json", |value| {
        value["devices"][0].as_object_mut().unwrap().remove("cholesky");
    });
    assert!(error.contains("missing field `cholesky`"));

    let error = read_error("covariance.json", |value| {
        let entry = &mut value["devices"][1]["covariance"][0][0];
        *entry = serde_json::json!(entry.as_f64().unwrap() * 1.01);
    });
    assert!(error.contains("pfet_01v8_hvt W = 0.42 um L = 0.15 um: covariance entry 0"));

    // s_BA and se_BA are recomputed from set B's stored samples
    let error = read_error("reference.json", |value| {
        let entry = &mut value["devices"][0]["reference"]["s_ba"];
        *entry = serde_json::json!(entry.as_f64().unwrap() + 100.0);
    });
    assert!(error.contains("reference.s_ba entry 0"));
    let error = read_error("reference_error.json", |value| {
        let entry = &mut value["devices"][0]["reference"]["se_ba"];
        *entry = serde_json::json!(entry.as_f64().unwrap() + 100.0);
    });
    assert!(error.contains("reference.se_ba entry 0"));
    let error = read_error("reference_sample.json", |value| {
        value["devices"][1]["reference"]["samples"][3]["vt_mv"] = serde_json::json!(700.0);
    });
    assert!(error.contains("pfet_01v8_hvt W = 0.42 um L = 0.15 um: reference.s_ba entry 0"), "{error}");
    let error = read_error("reference_seeds.json", |value| {
        value["devices"][0]["reference"]["samples"][3]["seed"] = serde_json::json!(7);
    });
    assert!(error.contains("the seeds of reference.samples are not threshold_seeds 1001 to 1050"), "{error}");
    let error = read_error("no_reference.json", |value| {
        value["devices"][0].as_object_mut().unwrap().remove("reference");
    });
    assert!(error.contains("missing field `reference`"));

    let error = read_error("sample.json", |value| {
        value["devices"][0]["samples"][7]["vt_mv"] = serde_json::json!(500.0);
    });
    assert!(error.contains("mean entry 0"));

    let error = read_error("seeds.json", |value| {
        value["devices"][0]["samples"][7]["seed"] = serde_json::json!(1008);
    });
    assert!(error.contains("the seeds of samples are not fit_seeds 1 to 50"), "{error}");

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
        lines.join("\n") + "\n"
    });
    assert!(error.contains("line 6: w_um = \"wide\" is not a number"), "{error}");

    let error = samples_error("twice.csv", |text| {
        let third = text.lines().nth(3).unwrap().to_string();
        format!("{text}{third}\n")
    });
    assert!(error.contains("sample 2 appears twice"), "{error}");

    let error = samples_error("no_nominal.csv", |text| {
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with("sky130_fd_pr__nfet_01v8,0.42,0.15,0,")).collect();
        lines.join("\n") + "\n"
    });
    assert!(error.contains("has no nominal sample 0"));

    let error = samples_error("gap.csv", |text| {
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with("sky130_fd_pr__nfet_01v8,0.42,0.15,9,")).collect();
        lines.join("\n") + "\n"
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
        ["1 of 2 model files differ from the baseline's (/kit/b.spice)", "options added: reltol=1e-4"]
    );
    assert_eq!(igrav::drift::provenance_changes(&candidate, &baseline)[1], "options dropped: reltol=1e-4");
    let moved = Provenance { model_library: "/other/sky130.lib.spice".to_string(), ..baseline.clone() };
    assert_eq!(igrav::drift::provenance_changes(&baseline, &moved), ["model library /other/sky130.lib.spice instead of /kit/sky130.lib.spice"]);

    // a copy of the library with one file changed names the file
    let copy = Provenance { model_library: "build/revision/sky130.lib.spice".to_string(), ..candidate.clone() };
    let changes = igrav::drift::provenance_changes(&baseline, &copy);
    assert_eq!(changes[0], "model library build/revision/sky130.lib.spice instead of /kit/sky130.lib.spice");
    assert_eq!(changes[1], "1 of 2 model files differ from the baseline's (/kit/b.spice)");
}

#[test]
fn fresh_sets_are_judged_block_by_block() {
    let baseline_path = scratch("fresh_baseline.json");
    baseline().write(&baseline_path).unwrap();
    let cases = igrav::drift::Case::run_blocks("fresh", &baseline_path, &case("fresh/samples.csv")).unwrap();
    let seeds: Vec<(u64, u64)> = cases.iter().map(|case| (case.candidate_seeds.first, case.candidate_seeds.last)).collect();
    println!("{seeds:?}, drifted {:?}", cases.iter().map(|case| case.drifted()).collect::<Vec<_>>());
    assert_eq!(seeds, [(3001, 3050), (3051, 3100), (3101, 3150)]);
    assert!(cases.iter().all(|case| case.pairing == Pairing::Unpaired && case.expected.is_none()));
    assert_eq!(cases[2].case, "fresh/3");

    // the run must split into whole sets of the baseline's size
    let short = scratch("fresh_short/samples.csv");
    std::fs::create_dir_all(short.parent().unwrap()).unwrap();
    let text = std::fs::read_to_string(case("fresh/samples.csv")).unwrap();
    let kept: Vec<&str> = text.lines().filter(|line| !line.contains(",150,3150,")).collect();
    std::fs::write(&short, kept.join("\n") + "\n").unwrap();
    std::fs::copy(case("fresh/run.json"), short.with_file_name("run.json")).unwrap();
    let error = format!("{:#}", igrav::drift::Case::run_blocks("fresh", &baseline_path, &short).unwrap_err());
    assert!(error.contains("has 149 samples, which is no whole number of sets of the baseline's 50"), "{error}");
    let error = format!("{:#}", igrav::drift::Case::run_blocks("fresh", &baseline_path, &case("A/samples.csv")).unwrap_err());
    assert!(error.contains("block 1 is on the baseline's seeds"), "{error}");
}

#[test]
fn expected_sizes_and_listed_misses() {
    let baseline_path = scratch("listed_baseline.json");
    baseline().write(&baseline_path).unwrap();
    let nfet = "sky130_fd_pr__nfet_01v8 W = 0.42 um L = 0.15 um".to_string();
    let expected = igrav::drift::Expected::Bin { model: "case.1".to_string(), sizes: vec![nfet.clone()] };
    let mut case_result = igrav::drift::Case::run("moved", &baseline_path, &case("candidate/samples.csv"), Some(expected)).unwrap();
    assert_eq!(case_result.drifted(), 2);
    let missed: Vec<String> = case_result.disagreements().iter().map(|device| device.label()).collect();
    assert_eq!(missed, ["sky130_fd_pr__pfet_01v8_hvt W = 0.42 um L = 0.15 um"]);
    assert_eq!(case_result.gate_failures().0.len(), 1);

    // a pending row lists the miss, and a row that no longer misses fails
    let pending = scratch("pending");
    std::fs::write(&pending, "# drift\nproject:drift:moved/sky130_fd_pr__pfet_01v8_hvt/W0.42  score 10.1 against 4.2\n").unwrap();
    case_result.read_listed(&pending).unwrap();
    let (unlisted, stale) = case_result.gate_failures();
    assert!(unlisted.is_empty() && stale.is_empty());
    case_result.listed.push(nfet.clone());
    assert_eq!(case_result.gate_failures().1, [nfet.as_str()]);

    // a garbled or unknown row fails
    for (text, says) in [
        ("project:drift:moved/pfet_01v8_hvt  x\n", "is not <device>/W<width in um>"),
        ("project:drift:moved/sky130_fd_pr__pfet_01v8_hvt/W0.55  x\n", "has no size sky130_fd_pr__pfet_01v8_hvt W = 0.55 um"),
    ] {
        std::fs::write(&pending, text).unwrap();
        let error = format!("{:#}", case_result.read_listed(&pending).unwrap_err());
        println!("{error}");
        assert!(error.contains(says), "{error}");
    }
    assert!(case_result.read_listed(&scratch("absent_pending")).is_err());
}

#[test]
fn sizes_of_a_model_card_from_the_run_record() {
    // The case's two sizes renamed to kit sizes on either side of the pshort_model.40 and .32 edge at W = 1.0 um
    let rename = |sizes: Vec<DeviceSamples>| -> Vec<DeviceSamples> {
        sizes
            .into_iter()
            .zip([("pfet_01v8", 0.84), ("pfet_01v8", 1.0)])
            .map(|(size, (device, w_um))| DeviceSamples { device: device.to_string(), w_um, ..size })
            .collect()
    };
    let (fit_path, threshold_path) = (case("A/samples.csv"), case("B/samples.csv"));
    let baseline =
        Baseline::build("cargo test", "tt", (&fit_path, &rename(set_a())), (&threshold_path, &rename(sizes("B"))), provenance()).unwrap();
    let mut record = igrav::drift::RunRecord::beside(&case("A/samples.csv")).unwrap();
    let card = |w_um: f64, model: &str| Card { device: "pfet_01v8".to_string(), w_um, l_um: 0.15, model: model.to_string() };
    record.cards = vec![card(0.84, "pshort_model.40"), card(1.0, "pshort_model.40")];

    // both sizes take pshort_model.40 as ngspice recorded it, and the name is matched in any case
    let sizes = igrav::drift::bin_sizes(&baseline, &record, "pshort_model.40").unwrap();
    println!("{sizes:?}");
    assert_eq!(sizes, ["pfet_01v8 W = 0.84 um L = 0.15 um", "pfet_01v8 W = 1 um L = 0.15 um"]);
    assert_eq!(igrav::drift::bin_sizes(&baseline, &record, "PSHORT_MODEL.40").unwrap().len(), 2);

    // a record that gives W = 1.0 um the other card moves it, in either order of the cards
    record.cards[1].model = "pshort_model.32".to_string();
    assert_eq!(igrav::drift::bin_sizes(&baseline, &record, "pshort_model.32").unwrap(), ["pfet_01v8 W = 1 um L = 0.15 um"]);
    record.cards.reverse();
    assert_eq!(igrav::drift::bin_sizes(&baseline, &record, "pshort_model.40").unwrap(), ["pfet_01v8 W = 0.84 um L = 0.15 um"]);

    // a card that no size took, and a size without a card, fail
    let error = format!("{:#}", igrav::drift::bin_sizes(&baseline, &record, "pshort_model.48").unwrap_err());
    println!("{error}");
    assert!(error.contains("ngspice took model card pshort_model.48 for none of the baseline's 2 sizes"), "{error}");
    assert!(error.contains("the cards taken are pshort_model.32, pshort_model.40"), "{error}");
    record.cards[0].w_um = 1.01;
    let error = format!("{:#}", igrav::drift::bin_sizes(&baseline, &record, "pshort_model.40").unwrap_err());
    println!("{error}");
    assert!(error.contains("recorded no model card for pfet_01v8 W = 1 um L = 0.15 um"), "{error}");
    record.cards.clear();
    assert!(igrav::drift::bin_sizes(&baseline, &record, "pshort_model.40").is_err());

    // a run record without cards is refused
    let old = scratch("old_record/samples.csv");
    std::fs::create_dir_all(old.parent().unwrap()).unwrap();
    let text = std::fs::read_to_string(case("A/run.json")).unwrap();
    let mut value: serde_json::Value = serde_json::from_str(&text).unwrap();
    value.as_object_mut().unwrap().remove("cards");
    std::fs::write(old.with_file_name("run.json"), value.to_string()).unwrap();
    let error = format!("{:#}", igrav::drift::RunRecord::beside(&old).unwrap_err());
    println!("{error}");
    assert!(error.contains("is not valid") && error.contains("missing field `cards`"), "{error}");
}
