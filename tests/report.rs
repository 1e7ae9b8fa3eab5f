// igrav report on written cases

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use igrav::report::cells::{compare_runs, Pairing};

const CELLS: [&str; 2] = ["sky130_fd_sc_hd__lpflow_clkbufkapwr_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1"];

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report")
}

fn case(name: &str) -> String {
    cases().join(name).display().to_string()
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("report").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn igrav(arguments: &[&str]) -> Output {
    eprintln!("running igrav {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_igrav")).args(arguments).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    eprintln!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    output
}

/// Runs the report on the cases into a scratch folder, returning its exit status, stderr and the Markdown if written.
fn report(name: &str, specs: &[String]) -> (i32, String, Option<String>) {
    let folder = scratch(name);
    let out = folder.join("regression.md");
    let figures = folder.join("regression");
    let mut arguments = vec!["report".to_string(), "--out".into(), out.display().to_string(), "--figures".into(), figures.display().to_string()];
    arguments.extend(["--run".to_string(), format!("test {name}")]);
    for spec in specs {
        arguments.extend(["--case".to_string(), spec.clone()]);
    }
    let arguments: Vec<&str> = arguments.iter().map(String::as_str).collect();
    let output = igrav(&arguments);
    let markdown = std::fs::read_to_string(&out).ok();
    (output.status.code().unwrap(), String::from_utf8_lossy(&output.stderr).to_string(), markdown)
}

fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
    }
}

#[test]
fn steady_and_sigma_flagged_cells() {
    let specs = [
        format!("reltol:cells:steady:{}:{}", case("baseline"), case("steady")),
        format!("mismatch:cells:sigma-flagged:{}:{}:estimate=0.003", case("baseline"), case("moved")),
    ];
    let (status, _, markdown) = report("cells_held", &specs);
    assert_eq!(status, 0);
    let markdown = markdown.unwrap();
    assert!(markdown.starts_with("# Regression report: test cells_held\n"), "{}", &markdown[..80]);
    assert!(markdown.contains("Every one of the 2 gated cases held its expectation."));

    // Differences are named, both declared and not
    assert!(markdown.contains("| options | none | reltol=1e-4 |"), "{markdown}");
    assert!(markdown.contains("| params | none | mismatch_factor=1.3 |"));
    assert!(markdown.contains("1 of 2 differ (libs.tech/combined/continuous/models_fet.spice)"));

    // The paired verdict has the F verdict on the same samples beside it, which misses the change
    assert!(markdown.contains("by the F interval on the same samples"));
    assert!(markdown.contains("2 of 2 cells with a sigma past its bound by the paired test"));

    // The hand estimate sits beside every nominal delay, 16 of them
    let estimates = markdown.lines().filter(|line| line.contains(" | A to X rise | ") || line.contains(" | A to X fall | ")).count();
    assert_eq!(estimates, 16, "{markdown}");
    assert!(markdown.contains("| 4.167 | 4.167 |"), "the trip-point term of 3 mV on a 2.5 ns ramp at 1.8 V is 4.167 ps");

    // One figure a case
    for name in ["reltol", "mismatch"] {
        let figure = scratch_path("cells_held").join(format!("regression/{name}.svg"));
        assert!(std::fs::read_to_string(&figure).unwrap().starts_with("<svg"));
        assert!(markdown.contains(&format!("(regression/{name}.svg)")));
    }
}

fn scratch_path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("report").join(name)
}

#[test]
fn other_seeds_get_the_unpaired_test_and_say_so() {
    let (status, _, markdown) = report("other_seeds", &[format!("seeds:cells:reported:{}:{}", case("baseline"), case("other_seeds"))]);
    assert_eq!(status, 0);
    let markdown = markdown.unwrap();
    assert!(markdown.contains("The candidate is on other seeds (10 samples on seeds 101 to 110"), "{markdown}");
    assert!(markdown.contains("| seeds | 10 samples on seeds 1 to 10 | 10 samples on seeds 101 to 110 |"));
    assert!(!markdown.contains("Pitman-Morgan t ="));

    let (_, _, pairing, compared) = compare_runs(&cases().join("baseline"), &cases().join("other_seeds"), None).unwrap();
    assert_eq!(pairing, Pairing::OtherSeeds);
    assert!(compared.iter().all(|figure| figure.unpaired.is_none()));

    // A sigma-flagged expectation cannot hold without pairs
    let (status, _, markdown) = report("other_seeds_gate", &[format!("seeds:cells:sigma-flagged:{}:{}", case("baseline"), case("other_seeds"))]);
    assert_eq!(status, 1);
    assert!(markdown.unwrap().contains("the candidate is on other seeds, so no paired test ran"));
}

#[test]
fn other_points_are_refused() {
    // An earlier report in the same place must not survive the refusal
    let folder = scratch("other_points");
    std::fs::write(folder.join("regression.md"), "# an earlier report\n").unwrap();
    let out = folder.join("regression.md");
    let output = igrav(&[
        "report",
        "--out",
        out.to_str().unwrap(),
        "--figures",
        folder.join("regression").to_str().unwrap(),
        "--run",
        "points",
        "--case",
        &format!("points:cells:reported:{}:{}", case("baseline"), case("other_points")),
    ]);
    assert_eq!(output.status.code(), Some(2));
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(error.contains("sky130_fd_sc_hd__lpflow_inputiso0p_1: the candidate runs points"), "{error}");
    assert!(error.contains("1.500 ns, 120.0 fF") && error.contains("so it is not compared"), "{error}");
    assert!(!out.exists());
}

#[test]
fn a_candidate_may_run_some_cells_but_no_others() {
    // A candidate of one cell is compared on that cell, and the others are named
    let folder = scratch("subset").join("candidate");
    copy_folder(&cases().join("moved"), &folder);
    let mut record: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(folder.join("run.json")).unwrap()).unwrap();
    record["cells"].as_array_mut().unwrap().remove(0);
    std::fs::write(folder.join("run.json"), serde_json::to_string_pretty(&record).unwrap() + "\n").unwrap();
    std::fs::remove_file(folder.join(format!("{}.csv", CELLS[0]))).unwrap();
    let (status, _, markdown) = report("subset_run", &[format!("subset:cells:sigma-flagged:{}:{}", case("baseline"), folder.display())]);
    assert_eq!(status, 0);
    let markdown = markdown.unwrap();
    assert!(markdown.contains(&format!("| cells | 2 cells | 1 cells, not run: {} |", CELLS[0])), "{markdown}");
    assert!(markdown.contains("1 of 1 cells with a sigma past its bound by the paired test"));

    // A cell that the baseline does not hold is refused
    let mut record: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(cases().join("steady").join("run.json")).unwrap()).unwrap();
    record["cells"][1]["cell"] = "sky130_fd_sc_hd__lpflow_isobufsrc_1".into();
    let folder = scratch("other_cell").join("candidate");
    copy_folder(&cases().join("steady"), &folder);
    std::fs::write(folder.join("run.json"), serde_json::to_string_pretty(&record).unwrap() + "\n").unwrap();
    let (status, error, _) = report("other_cell_run", &[format!("other:cells:steady:{}:{}", case("baseline"), folder.display())]);
    assert_eq!(status, 2);
    assert!(error.contains("runs cells that the baseline does not hold (sky130_fd_sc_hd__lpflow_isobufsrc_1)"), "{error}");
}

#[test]
fn a_missed_gate_is_stated_first_and_exits_1() {
    let specs = [
        format!("reltol:cells:steady:{}:{}", case("baseline"), case("steady")),
        format!("mismatch:cells:steady:{}:{}", case("baseline"), case("moved")),
    ];
    let (status, error, markdown) = report("missed", &specs);
    assert_eq!(status, 1);
    assert!(error.contains("1 gated cases missed their expectation: mismatch"), "{error}");
    let markdown = markdown.unwrap();
    let first: Vec<&str> = markdown.lines().take(10).collect();
    assert!(first.contains(&"**1 of 2 gated cases missed their expectation.**"), "{first:?}");
    assert!(first.iter().any(|line| line.starts_with("| mismatch | steady | cells past a bound:")), "{first:?}");
}

#[test]
fn missing_and_garbled_cell_inputs_fail() {
    // No candidate folder at all
    let (status, error, markdown) = report("absent", &[format!("absent:cells:steady:{}:{}", case("baseline"), case("absent"))]);
    assert_eq!(status, 2);
    assert!(error.contains("cell run folder") && error.contains("absent does not exist"), "{error}");
    assert!(markdown.is_none());

    // A cell's CSV missing
    let folder = scratch("missing_cell").join("candidate");
    copy_folder(&cases().join("steady"), &folder);
    std::fs::remove_file(folder.join(format!("{}.csv", CELLS[1]))).unwrap();
    let (status, error, _) = report("missing_cell_run", &[format!("missing:cells:steady:{}:{}", case("baseline"), folder.display())]);
    assert_eq!(status, 2);
    assert!(error.contains(&format!("{}.csv is missing", CELLS[1])), "{error}");

    // An unparsed value, a NaN and a row cut short
    for (name, from, to) in [("unparsed", "e-12\n", "x-12\n"), ("nan", ",45.675630e-12\n", ",NaN\n")] {
        let folder = scratch(name).join("candidate");
        copy_folder(&cases().join("steady"), &folder);
        let path = folder.join(format!("{}.csv", CELLS[0]));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains(from), "{name}: {from:?} is not in the steady case");
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        let (status, error, _) = report(&format!("{name}_run"), &[format!("{name}:cells:steady:{}:{}", case("baseline"), folder.display())]);
        assert_eq!(status, 2, "{name}");
        assert!(error.contains(CELLS[0]) && error.contains("row 2"), "{name}: {error}");
    }
    let folder = scratch("cut").join("candidate");
    copy_folder(&cases().join("steady"), &folder);
    let path = folder.join(format!("{}.csv", CELLS[0]));
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, &text[..text.len() - 5]).unwrap();
    let (status, error, _) = report("cut_run", &[format!("cut:cells:steady:{}:{}", case("baseline"), folder.display())]);
    assert_eq!(status, 2);
    assert!(error.contains("cut short"), "{error}");

    // A run record that is not JSON, and one whose seeds overlap the baseline's in part
    let folder = scratch("garbled_run").join("candidate");
    copy_folder(&cases().join("steady"), &folder);
    std::fs::write(folder.join("run.json"), "{\"name\": \"steady\",\n").unwrap();
    let (status, error, _) = report("garbled_run_run", &[format!("garbled:cells:steady:{}:{}", case("baseline"), folder.display())]);
    assert_eq!(status, 2);
    assert!(error.contains("cannot be parsed"), "{error}");

    let folder = scratch("overlap").join("candidate");
    copy_folder(&cases().join("other_seeds"), &folder);
    let record = std::fs::read_to_string(folder.join("run.json")).unwrap().replace("\"first_seed\": 101", "\"first_seed\": 5");
    std::fs::write(folder.join("run.json"), record).unwrap();
    let (status, error, _) = report("overlap_run", &[format!("overlap:cells:reported:{}:{}", case("baseline"), folder.display())]);
    assert_eq!(status, 2);
    assert!(error.contains("overlap the baseline's"), "{error}");
}

/// Pitman-Morgan's t worked out here from the CSV rows, without the project's statistics.
fn hand_t(baseline: &[f64], candidate: &[f64]) -> f64 {
    let n = baseline.len() as f64;
    let sums: Vec<f64> = baseline.iter().zip(candidate).map(|(x, y)| x + y).collect();
    let differences: Vec<f64> = baseline.iter().zip(candidate).map(|(x, y)| x - y).collect();
    let mean = |values: &[f64]| values.iter().sum::<f64>() / n;
    let (sum_mean, difference_mean) = (mean(&sums), mean(&differences));
    let mut covariance = 0.0;
    let mut sum_spread = 0.0;
    let mut difference_spread = 0.0;
    for (sum, difference) in sums.iter().zip(&differences) {
        covariance += (sum - sum_mean) * (difference - difference_mean);
        sum_spread += (sum - sum_mean) * (sum - sum_mean);
        difference_spread += (difference - difference_mean) * (difference - difference_mean);
    }
    let r = covariance / (sum_spread * difference_spread).sqrt();
    r * ((n - 2.0) / (1.0 - r * r)).sqrt()
}

/// Samples 1 to 10 of the rise delay at the first point, read as plain text.
fn rise_delay_samples(folder: &str) -> Vec<f64> {
    let text = std::fs::read_to_string(cases().join(folder).join(format!("{}.csv", CELLS[0]))).unwrap();
    text.lines()
        .filter(|line| line.contains(",delay,X,A,rise,rise,,1e-11,5e-16,") && !line.starts_with("0,"))
        .map(|line| {
            let value = line.rsplit(',').next().unwrap();
            value.trim_end_matches("e-12").parse::<f64>().unwrap() * 1e-12
        })
        .collect()
}

#[test]
fn pitman_morgan_statistic_matches_a_hand_calculation() {
    let baseline = rise_delay_samples("baseline");
    let candidate = rise_delay_samples("moved");
    assert_eq!((baseline.len(), candidate.len()), (10, 10));
    let expected = hand_t(&baseline, &candidate);
    eprintln!("hand Pitman-Morgan t of {} rise delay at 0.01 ns, 0.5 fF: {expected:.6}", CELLS[0]);

    // The report's own figure
    let (_, _, pairing, compared) = compare_runs(&cases().join("baseline"), &cases().join("moved"), None).unwrap();
    assert_eq!(pairing, Pairing::Paired);
    let figure = compared
        .iter()
        .find(|figure| figure.cell == CELLS[0] && figure.edge == "rise" && figure.quantity == "delay" && figure.point == (1e-11, 5e-16))
        .unwrap();
    let statistic = figure.sigma.test.statistic.unwrap();
    assert!((statistic - expected).abs() < 1e-9 * expected.abs(), "report {statistic} against hand {expected}");

    // And as the Markdown prints it
    let (_, _, markdown) = report("hand_t", &[format!("mismatch:cells:reported:{}:{}", case("baseline"), case("moved"))]);
    assert!(markdown.unwrap().contains(&format!("Pitman-Morgan t = {expected:.4}")));
}

#[test]
fn corner_libraries_compare_across_units() {
    let specs = [
        format!("same:corner:steady:{}:{}", case("base.lib"), case("same_in_ps.lib")),
        format!("slow:corner:reported:{}:{}", case("base.lib"), case("slow.lib")),
    ];
    let (status, _, markdown) = report("corner", &specs);
    assert_eq!(status, 0);
    let markdown = markdown.unwrap();

    // The same values in ps and fF on a wider grid do not move, and 6 points are common
    assert!(markdown.contains("A corner case, expected steady: held (0 comparisons past their bound)."), "{markdown}");
    assert!(markdown.contains("| 9, 12, 6 | 0 |"));

    // cell_rise at 1.5 ns and 100 fF is 0.030 + 0.04 x 1.5 + 1.5 x 0.1 + 0.3 x 1.5 x 0.1 = 0.285 ns by the generator's
    // formula, 20% slower is 342 ps, and the 57 ps change against 1% of 285 ps is 20 units
    assert!(markdown.contains("| cell_rise | 9, 12, 6 | 6 | 1.500 ns, 100.0 fF | 285.000 | 342.000 | +57.000 | 2.850 | +20.00 |"), "{markdown}");

    // The late rise sigma twice the baseline's at one point is past the F interval for 25 samples a side
    assert!(markdown.contains("| ocv_sigma_cell_rise late | 9, 12, 6 | 1 | 1.500 ns, 100.0 fF | 10.535 | 21.070 |"), "{markdown}");

    // A cell in one library only is named, and a gate over it misses
    assert!(markdown.contains("| report_base | cell sky130_fd_sc_hd__lpflow_inputiso0p_1 |"));
    let (status, _, markdown) = report("corner_gate", &[format!("slow:corner:flagged:{}:{}", case("base.lib"), case("slow.lib"))]);
    assert_eq!(status, 1);
    assert!(markdown.unwrap().contains("1 cells or arcs are held by one library only"));
}

#[test]
fn missing_and_garbled_libraries_fail() {
    let base = std::fs::read_to_string(cases().join("base.lib")).unwrap();
    let folder = scratch("libraries");
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path.display().to_string()
    };

    // A library without a cell
    let header_end = base.find("    cell (").unwrap();
    let empty = write("empty.lib", &format!("{}}}\n", &base[..header_end]));
    let (status, error, _) = report("no_cell", &[format!("empty:corner:reported:{}:{empty}", case("base.lib"))]);
    assert_eq!(status, 2);
    assert!(error.contains("holds no cell"), "{error}");

    // A table missing on one side of a shared arc
    let start = base.find("                ocv_sigma_cell_fall (\"igrav_delay\") {\n                    sigma_type : \"late\";").unwrap();
    let end = start + base[start..].find("                }\n").unwrap() + "                }\n".len();
    let missing = write("missing_table.lib", &format!("{}{}", &base[..start], &base[end..]));
    let (status, error, _) = report("missing_table", &[format!("missing:corner:reported:{}:{missing}", case("base.lib"))]);
    assert_eq!(status, 2);
    assert!(error.contains("has no ocv_sigma_cell_fall late table"), "{error}");

    // An unparsed number, a row short of values and a missing file
    let garbled = write("garbled.lib", &base.replacen("0.0100000000", "0.01oo", 1));
    let (status, error, _) = report("garbled_lib", &[format!("garbled:corner:reported:{}:{garbled}", case("base.lib"))]);
    assert_eq!(status, 2);
    assert!(error.contains("\"0.01oo\" is not a number"), "{error}");
    let short = write("short.lib", &base.replacen(", 0.1807000000\"", "\"", 1));
    let (status, error, _) = report("short_lib", &[format!("short:corner:reported:{}:{short}", case("base.lib"))]);
    assert_eq!(status, 2);
    assert!(error.contains("a row of 2 values for 3 loads"), "{error}");
    let (status, error, _) = report("absent_lib", &[format!("absent:corner:reported:{}:{}", case("base.lib"), case("absent.lib"))]);
    assert_eq!(status, 2);
    assert!(error.contains("cannot read library"), "{error}");
}

/// A drift case JSON written by `igrav drift` from the drift stage's own test samples.
fn drift_case(name: &str, candidate: &str, extra: &[&str]) -> PathBuf {
    let folder = scratch(&format!("drift_{name}"));
    let drift = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/drift");
    let baseline = folder.join("baseline.json");
    let set = |set: &str| drift.join(set).join("samples.csv").display().to_string();
    let output = igrav(&["baseline", "--corner", "tt", "--fit", &set("A"), "--threshold", &set("B"), "--out", baseline.to_str().unwrap()]);
    assert!(output.status.success());
    let json = folder.join("case.json");
    let mut arguments = vec!["drift", baseline.to_str().unwrap(), &set(candidate), "--case", name, "--json", json.to_str().unwrap()]
        .into_iter()
        .map(String::from)
        .collect::<Vec<String>>();
    arguments.extend(extra.iter().map(|argument| argument.to_string()));
    let arguments: Vec<&str> = arguments.iter().map(String::as_str).collect();

    // The drift stage writes its verdicts before it fails a gate
    igrav(&arguments);
    assert!(json.exists(), "igrav drift wrote no {}", json.display());
    json
}

#[test]
fn device_cases() {
    let steady = drift_case("rerun", "A", &["--expect", "steady"]);
    let moved = drift_case("moved", "candidate", &["--expect-bin", "nshort_model.48"]);
    let specs = [
        format!("rerun:devices:steady:{}", steady.display()),
        format!("moved:devices:flagged:{}", moved.display()),
        format!("moved_bin:devices:bin=nshort_model.48:{}", moved.display()),
    ];
    let (status, _, markdown) = report("devices", &specs);
    assert_eq!(status, 1, "the candidate drifts on both sizes, not only on nshort_model.48's");
    let markdown = markdown.unwrap();
    assert!(markdown.contains("| [rerun](#rerun) | devices | steady | held | 0 / 18 |"), "{markdown}");
    assert!(markdown.contains("| [moved](#moved) | devices | flagged | held |"));
    assert!(markdown.contains("| [moved_bin](#moved_bin) | devices | bin=nshort_model.48 | **missed** |"), "{markdown}");
    assert!(markdown.contains("candidate run tt, set A (seeds 1 to 50)"));

    // The bin holds when the file's own sizes are exactly the drifted ones
    let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&moved).unwrap()).unwrap();
    let labels: Vec<serde_json::Value> = value["devices"]
        .as_array()
        .unwrap()
        .iter()
        .map(|device| format!("{} W = {} um L = {} um", device["device"].as_str().unwrap(), device["w_um"], device["l_um"]).into())
        .collect();
    value["expected"]["sizes"] = serde_json::Value::Array(labels);
    let both = scratch("drift_both").join("case.json");
    std::fs::write(&both, serde_json::to_string_pretty(&value).unwrap()).unwrap();
    let (status, _, markdown) = report("devices_bin", &[format!("both:devices:bin=nshort_model.48:{}", both.display())]);
    assert_eq!(status, 0, "{}", markdown.unwrap_or_default());

    // A model card the file does not expect
    let (status, _, markdown) = report("devices_other_bin", &[format!("other:devices:bin=nshort_model.47:{}", both.display())]);
    assert_eq!(status, 1);
    assert!(markdown.unwrap().contains("not the sizes of nshort_model.47"));
}

#[test]
fn missing_and_garbled_drift_files_fail() {
    let moved = drift_case("garbled", "candidate", &[]);
    let text = std::fs::read_to_string(&moved).unwrap();
    let folder = scratch("drift_inputs");

    // No devices
    let mut value: serde_json::Value = serde_json::from_str(&text).unwrap();
    value["devices"] = serde_json::Value::Array(Vec::new());
    let empty = folder.join("empty.json");
    std::fs::write(&empty, serde_json::to_string(&value).unwrap()).unwrap();
    let (status, error, _) = report("drift_empty", &[format!("empty:devices:reported:{}", empty.display())]);
    assert_eq!(status, 2);
    assert!(error.contains("holds no device sizes"), "{error}");

    // A verdict that its own numbers contradict
    let mut value: serde_json::Value = serde_json::from_str(&text).unwrap();
    value["devices"][0]["metrics"][0]["mean"]["changed"] = serde_json::Value::Bool(false);
    let flipped = folder.join("flipped.json");
    std::fs::write(&flipped, serde_json::to_string(&value).unwrap()).unwrap();
    let (status, error, _) = report("drift_flipped", &[format!("flipped:devices:reported:{}", flipped.display())]);
    assert_eq!(status, 2);
    assert!(error.contains("the drift file says unchanged"), "{error}");

    // Cut short, and absent
    let cut = folder.join("cut.json");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    let (status, error, _) = report("drift_cut", &[format!("cut:devices:reported:{}", cut.display())]);
    assert_eq!(status, 2);
    assert!(error.contains("is not valid"), "{error}");
    let (status, error, _) = report("drift_absent", &[format!("absent:devices:reported:{}", folder.join("absent.json").display())]);
    assert_eq!(status, 2);
    assert!(error.contains("cannot read drift case"), "{error}");
}

#[test]
fn case_syntax_errors_fail_before_anything_is_read() {
    for spec in ["x:cells:steady", "x:corner:sigma-flagged:a:b", "x:devices:steady:a:estimate=0.003"] {
        let (status, error, markdown) = report("syntax", &[spec.to_string()]);
        assert_eq!(status, 2, "{spec}");
        assert!(error.contains("case"), "{error}");
        assert!(markdown.is_none());
    }
    let twice = format!("same:cells:steady:{}:{}", case("baseline"), case("steady"));
    let (status, error, _) = report("twice", &[twice.clone(), twice]);
    assert_eq!(status, 2);
    assert!(error.contains("case name same is given twice"), "{error}");
}
