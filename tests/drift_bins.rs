// A model revision of a card that shares an edge

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use igrav::drift::{Case, Expected};

const REVISION: &str = "pshort40_vth0_plus3mV";

fn folder() -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("drift_bins")
}

fn igrav(arguments: &[&str]) -> Output {
    eprintln!("running igrav {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_igrav"))
        .args(arguments)
        .env("IGRAV_JOBS", "2")
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let takes: Vec<&str> = stderr.lines().filter(|line| line.contains(" takes ") || line.contains("rows in")).collect();
    eprintln!("{stdout}{}", takes.join("\n"));
    output
}

fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

// pshort_model.40 holds W = 0.55 um to 1.0 um and pshort_model.32 holds 1.0 um to 3.0 um. In the kit's compatibility
// mode ngspice 45 takes the card that starts at an edge: .40 for pfet_01v8 at W = 0.55 um and .32 at W = 1.0 um.
#[test]
fn a_revised_card_drifts_every_size_that_ngspice_gives_it() {
    let build = folder().join("build");
    let revision = build.join("revisions").join(REVISION);
    if build.exists() {
        std::fs::remove_dir_all(&build).unwrap();
    }

    // raise vth0 of pshort_model.40 by 3 mV and run set A on the copy
    let made = igrav(&["model-revision", "--corner", "tt", "--model", "pshort_model.40", "--parameter", "vth0", "--add", "0.003", "--out", text(&revision)]);
    assert!(made.status.success());
    let library = revision.join("libs.tech/combined/sky130.lib.spice");
    let run = igrav(&["--build", text(&build), "devices", "--corner", "tt", "--set", "A", "--model-library", text(&library), "--name", REVISION]);
    assert!(run.status.success());
    let samples = build.join("devices/tt").join(REVISION).join("samples.csv");

    // the case expects exactly the sizes that took the card (the latch brings W = 0.55 and 0.64 um), and they drift
    let json = folder().join(format!("{REVISION}.json"));
    let judged = igrav(&["drift", "baselines/tt.json", text(&samples), "--case", REVISION, "--expect-bin", "pshort_model.40", "--json", text(&json)]);
    assert!(judged.status.success(), "{}", String::from_utf8_lossy(&judged.stderr));
    let case = Case::read(&json).unwrap();
    let expected = ["pfet_01v8 W = 0.55 um L = 0.15 um", "pfet_01v8 W = 0.64 um L = 0.15 um", "pfet_01v8 W = 0.79 um L = 0.15 um", "pfet_01v8 W = 0.84 um L = 0.15 um"];
    assert_eq!(case.expected, Some(Expected::Bin { model: "pshort_model.40".to_string(), sizes: expected.map(String::from).to_vec() }));
    for device in &case.devices {
        let vt = &device.metrics[0];
        let ioff = &device.metrics[1];
        assert_eq!((vt.metric.as_str(), ioff.metric.as_str()), ("vt_mv", "log10_ioff"));
        eprintln!(
            "{}: paired Vt {:+.3} mV (bound {}), log10 Ioff {:+.4} (bound {}), drift {}",
            device.label(),
            vt.mean.difference,
            vt.mean.bound,
            ioff.mean.difference,
            ioff.mean.bound,
            device.drift
        );
        if expected.contains(&device.label().as_str()) {
            // a higher vth0 of a pmos card lowers the size of its threshold
            assert!(device.drift && vt.mean.changed, "{}", device.label());
            assert!(vt.mean.difference < -vt.mean.bound, "{}", device.label());
        } else {
            assert!(!device.drift, "{}", device.label());
            assert!(device.metrics.iter().all(|metric| metric.mean.difference == 0.0), "{}", device.label());
        }
    }
    assert_eq!(case.drifted(), expected.len());

    // pshort_model.39 holds the same widths at L = 0.18 um to 0.25 um and is taken by none of the sizes, so
    // expecting it fails
    let refused = igrav(&["drift", "baselines/tt.json", text(&samples), "--case", REVISION, "--expect-bin", "pshort_model.39"]);
    let message = String::from_utf8_lossy(&refused.stderr);
    assert_eq!(refused.status.code(), Some(1), "{message}");
    assert!(message.contains("ngspice took model card pshort_model.39 for none of the baseline's 19 sizes"), "{message}");
}
