// Worker failures, stops and reuse, with a stand-in worker and a real device worker

use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use igrav::config::Config;
use igrav::device::metrics::Metrics;
use igrav::device::table::DeviceRow;
use igrav::device::{self, CornerFacts};
use igrav::samples::{self, Row};
use igrav::workers::{self, Outcome, WorkerCommand};

/// A fresh run folder with an input file and a deck, whose contents go into the digest.
fn run_folder(name: &str) -> (PathBuf, PathBuf) {
    let run = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("workers-{name}"));
    let _ = std::fs::remove_dir_all(&run);
    std::fs::create_dir_all(&run).unwrap();
    let input = run.join("setup.json");
    std::fs::write(&input, "{}").unwrap();
    std::fs::write(run.join("deck.sp"), "* stand-in deck\n").unwrap();
    (run, input)
}

/// The two rows that the stand-in keeps for a sample, with its values.
fn stand_in_rows(sample: u32) -> Vec<Row> {
    ["rise", "fall"]
        .iter()
        .zip([1.0, 2.0])
        .map(|(edge, first)| Row {
            sample,
            seed: Some(u64::from(sample)),
            quantity: "delay".to_string(),
            pin: "X".to_string(),
            related_pin: "A".to_string(),
            edge: edge.to_string(),
            related_edge: edge.to_string(),
            when: String::new(),
            slew: Some(1e-11),
            load: Some(5e-16),
            value: format!("{first}.{sample}e-11").parse().unwrap(),
            constrained_slew: None,
        })
        .collect()
}

/// The stand-in worker, told by its control file which sample fails, how, and how long the other workers sleep.
fn command(control: &str, input: &Path) -> WorkerCommand {
    let folder = input.parent().unwrap();
    std::fs::write(folder.join("control"), format!("{control}\n")).unwrap();
    let points = workers::point_digest(&stand_in_rows(1));
    WorkerCommand {
        program: Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/workers/worker.sh"),
        arguments: vec![OsString::from(folder.join("control")), OsString::from(&points)],
        inputs: vec![input.to_path_buf(), folder.join("deck.sp")],
        deck: folder.join("deck.sp"),
        seeds: (1..=1000).map(|sample| (sample, u64::from(sample))).collect(),
        points,
    }
}

/// Sample lists that a worker folder was started with.
fn starts(run: &Path, worker: usize) -> Vec<String> {
    std::fs::read_to_string(run.join(format!("w{worker}/starts"))).map(|text| text.lines().map(String::from).collect()).unwrap_or_default()
}

/// Samples that the stand-ins ran since the last call, sorted; every sample must appear once.
fn take_ran(run: &Path) -> Vec<u32> {
    let path = run.join("ran");
    let text = std::fs::read_to_string(&path).unwrap_or_default();
    let _ = std::fs::remove_file(&path);
    let mut ran: Vec<u32> = text.lines().map(|line| line.parse().unwrap()).collect();
    ran.sort_unstable();
    let mut once = ran.clone();
    once.dedup();
    assert_eq!(ran, once, "a sample ran twice");
    ran
}

fn succeed(run: &Path, input: &Path, count: u32, jobs: u32) -> Outcome<Row> {
    eprintln!("stand-in workers without failure, {count} samples, {jobs} jobs");
    workers::run(&command("none exit 0", input), run, count, jobs, "stand-in tt").unwrap()
}

/// Runs the stand-in and returns the error message and how long the call took.
fn failure(run: &Path, control: &str, input: &Path, count: u32, jobs: u32) -> (String, Duration) {
    eprintln!("stand-in workers \"{control}\", {count} samples, {jobs} jobs");
    let started = Instant::now();
    let error = match workers::run::<Row>(&command(control, input), run, count, jobs, "stand-in tt") {
        Ok(_) => panic!("the failing worker was not reported"),
        Err(error) => format!("{error:#}"),
    };
    eprintln!("{error}");
    (error, started.elapsed())
}

fn alive(pid_file: &Path) -> bool {
    let pid = std::fs::read_to_string(pid_file).unwrap();
    Path::new("/proc").join(pid.trim()).exists()
}

/// The table that `igrav cell` would write from these rows.
fn table_bytes(run: &Path, name: &str, rows: &[Row]) -> Vec<u8> {
    let path = run.join(name);
    samples::write(&path, rows).unwrap();
    std::fs::read(&path).unwrap()
}

fn every(samples: impl IntoIterator<Item = u32>) -> Vec<u32> {
    samples.into_iter().collect()
}

#[test]
fn killed_worker_keeps_its_finished_samples_and_the_rerun_repeats_only_the_rest() {
    let (run, input) = run_folder("killed");
    let (message, elapsed) = failure(&run, "25 kill 60", &input, 50, 3);
    assert_eq!(take_ran(&run), every((1..=24).chain(35..=36)));

    // name the signal and the log tail at once, and stop the slow worker
    assert!(message.contains("worker 1 (samples 18 to 34) was killed by signal 9 (SIGKILL)"), "{message}");
    assert!(message.contains("sample 25: stand-in failure by kill"), "{message}");
    assert!(message.contains("worker 2 (samples 35 to 50) was stopped"), "{message}");
    assert!(elapsed < Duration::from_secs(20), "the failure took {elapsed:?} to report");
    assert!(!alive(&run.join("w2/pid")), "the slow worker still runs");

    // keep every finished sample, the killed and the stopped worker's too, and name the missing ones
    let finished = run.join(workers::FINISHED);
    assert!(message.contains(&format!("finished: samples 1 to 24 and 35 to 36 in {}, kept for a rerun", finished.display())), "{message}");
    assert!(message.contains("missing: samples 25 to 34 and 37 to 50"), "{message}");

    // rerun without the failure: only the missing samples run, shared among the three workers
    eprintln!("rerun without failure");
    let outcome = succeed(&run, &input, 50, 3);
    assert_eq!(take_ran(&run), every((25..=34).chain(37..=50)));
    assert_eq!(outcome.reused, vec![(1, 24), (35, 36)]);
    assert_eq!((starts(&run, 0).last().unwrap().as_str(), starts(&run, 1).last().unwrap().as_str()), ("25-32", "33-34,37-42"));
    assert_eq!(starts(&run, 2).last().unwrap(), "43-50");
    assert_eq!(outcome.peak_kib, Some(1999));

    // the table is byte for byte that of a clean run
    let (clean_run, clean_input) = run_folder("killed-clean");
    let clean = succeed(&clean_run, &clean_input, 50, 3);
    assert_eq!(take_ran(&clean_run), every(1..=50));
    assert_eq!(outcome.rows.len(), 100);
    let (resumed, whole) = (table_bytes(&run, "samples.csv", &outcome.rows), table_bytes(&clean_run, "samples.csv", &clean.rows));
    assert!(resumed == whole, "the resumed table differs from the clean run");
    eprintln!("resumed and clean tables agree, {} bytes", whole.len());
}

#[test]
fn reuse_does_not_depend_on_the_jobs() {
    let (run, input) = run_folder("jobs");
    failure(&run, "25 kill 60", &input, 50, 3);
    assert_eq!(take_ran(&run), every((1..=24).chain(35..=36)));

    // two workers share the missing samples, and the third folder is not started again
    eprintln!("rerun with 2 jobs");
    let outcome = succeed(&run, &input, 50, 2);
    assert_eq!(take_ran(&run), every((25..=34).chain(37..=50)));
    assert_eq!(outcome.reused, vec![(1, 24), (35, 36)]);
    assert_eq!((starts(&run, 0).last().unwrap().as_str(), starts(&run, 1).last().unwrap().as_str()), ("25-34,37-38", "39-50"));
    assert_eq!(starts(&run, 2).len(), 1);

    // a complete run starts no worker, with 1 job or 8
    for jobs in [1, 8] {
        eprintln!("rerun with {jobs} jobs, all finished");
        let outcome = succeed(&run, &input, 50, jobs);
        assert!(take_ran(&run).is_empty());
        assert_eq!(outcome.reused, vec![(1, 50)]);
        assert_eq!(outcome.rows.len(), 100);
    }

    // a changed input reruns every sample
    eprintln!("rerun with a changed input");
    std::fs::write(&input, "{\"changed\": true}").unwrap();
    let outcome = succeed(&run, &input, 50, 2);
    assert_eq!(take_ran(&run), every(1..=50));
    assert!(outcome.reused.is_empty());
}

#[test]
fn garbled_finished_samples_run_again() {
    let (run, input) = run_folder("garbled");
    let first = succeed(&run, &input, 10, 2);
    assert_eq!(take_ran(&run), every(1..=10));
    let before = table_bytes(&run, "before.csv", &first.rows);

    // a garbled table, a record that counts three rows, a table without its record, and a stray temporary file
    let finished = run.join(workers::FINISHED);
    let files = |sample| workers::sample_files(&finished, sample);
    std::fs::write(files(4).0, "sample,seed\n4,x\n").unwrap();
    let record = std::fs::read_to_string(files(7).1).unwrap();
    std::fs::write(files(7).1, record.replace("\"rows\": 2", "\"rows\": 3")).unwrap();
    std::fs::remove_file(files(9).1).unwrap();
    std::fs::write(finished.join(".sample-10.csv.99.tmp"), "part").unwrap();

    let outcome = succeed(&run, &input, 10, 2);
    assert_eq!(take_ran(&run), [4, 7, 9]);
    assert_eq!(outcome.reused, vec![(1, 3), (5, 6), (8, 8), (10, 10)]);
    assert!(!finished.join(".sample-10.csv.99.tmp").exists(), "the stray temporary file was left");
    assert!(table_bytes(&run, "after.csv", &outcome.rows) == before, "the repaired table differs");
}

#[test]
fn edited_value_and_changed_deck_run_again_to_the_clean_table() {
    let (run, input) = run_folder("edited");
    let first = succeed(&run, &input, 10, 2);
    assert_eq!(take_ran(&run), every(1..=10));
    assert!(first.run_again.is_empty());
    let clean = table_bytes(&run, "clean.csv", &first.rows);

    // one value edited in a well-formed table, and another table cut inside its last number
    let finished = run.join(workers::FINISHED);
    let table = |sample| workers::sample_files(&finished, sample).0;
    let text = std::fs::read_to_string(table(4)).unwrap();
    assert!(text.contains(",1.4e-11\n"), "{text}");
    std::fs::write(table(4), text.replace(",1.4e-11\n", ",1.5e-11\n")).unwrap();
    let text = std::fs::read_to_string(table(6)).unwrap();
    assert!(text.ends_with(",2.6e-11\n"), "{text}");
    std::fs::write(table(6), text.strip_suffix("e-11\n").unwrap()).unwrap();

    // both run again and are named, and the table is that of the clean run
    let outcome = succeed(&run, &input, 10, 2);
    assert_eq!(take_ran(&run), [4, 6]);
    let reason = "its table differs from the SHA-256 in its record, so it was changed after the sample was kept";
    assert_eq!(outcome.run_again, vec![(vec![4, 6], reason.to_string())]);
    assert_eq!(outcome.reused, vec![(1, 3), (5, 5), (7, 10)]);
    assert!(table_bytes(&run, "edited.csv", &outcome.rows) == clean, "the table after the edit differs from the clean run");

    // a changed deck runs every sample again
    eprintln!("rerun with a changed deck");
    std::fs::write(run.join("deck.sp"), "* stand-in deck, changed\n").unwrap();
    let outcome = succeed(&run, &input, 10, 2);
    assert_eq!(take_ran(&run), every(1..=10));
    assert_eq!(outcome.run_again, vec![(every(1..=10), "it ran on another deck".to_string())]);
    assert!(outcome.reused.is_empty());
    let (clean_run, clean_input) = run_folder("edited-clean");
    std::fs::write(clean_run.join("deck.sp"), "* stand-in deck, changed\n").unwrap();
    let whole = succeed(&clean_run, &clean_input, 10, 2);
    assert!(table_bytes(&run, "deck.csv", &outcome.rows) == table_bytes(&clean_run, "samples.csv", &whole.rows));
    assert!(table_bytes(&run, "deck.csv", &outcome.rows) == clean);
    eprintln!("edited, changed-deck and clean tables agree, {} bytes", clean.len());
}

#[test]
fn failing_status_is_named() {
    let (run, input) = run_folder("status");
    let (message, elapsed) = failure(&run, "1 exit 60", &input, 10, 2);
    assert!(message.contains("worker 0 (samples 1 to 5) exited with status 3"), "{message}");
    assert!(message.contains("sample 1: stand-in failure by exit"), "{message}");
    assert!(message.contains("worker 1 (samples 6 to 10) was stopped"), "{message}");
    assert!(message.contains("finished: samples 6 to 7 in"), "{message}");
    assert!(message.contains("missing: samples 1 to 5 and 8 to 10"), "{message}");
    assert!(elapsed < Duration::from_secs(20), "the failure took {elapsed:?} to report");
    assert!(!alive(&run.join("w1/pid")), "the slow worker still runs");
}

#[test]
fn worker_without_samples_fails() {
    let (run, input) = run_folder("nothing");
    let (message, _) = failure(&run, "1 nothing 0", &input, 4, 2);
    let finished = run.join(workers::FINISHED);
    assert!(message.contains("worker 0 (samples 1 to 2) exited with status 0, but"), "{message}");
    assert!(message.contains(&format!("sample 1 has no record in {}", finished.display())), "{message}");
    assert!(message.contains(&format!("finished: samples 3 to 4 in {}", finished.display())), "{message}");
    assert!(message.contains("missing: samples 1 to 2"), "{message}");
}

#[test]
fn missing_program_fails() {
    let (run, input) = run_folder("missing");
    let command = WorkerCommand { program: run.join("no-such-worker"), ..command("none exit 0", &input) };
    let error = workers::run::<Row>(&command, &run, 4, 2, "stand-in tt").unwrap_err();
    assert!(format!("{error:#}").contains("no-such-worker"), "{error:#}");
}

/// Runs `igrav device-worker` on a sample list, with its stdout read to the end or closed at once as when the parent has
/// died, and returns its exit, stdout and log.
fn device_worker(setup: &Path, run: &Path, samples: &str, read: bool) -> (std::process::ExitStatus, String, String) {
    let (folder, finished) = (run.join("w0"), run.join(workers::FINISHED));
    let _ = std::fs::remove_dir_all(&finished);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::create_dir_all(&finished).unwrap();
    let mut child = Command::new(env!("CARGO_BIN_EXE_igrav"))
        .args(["--config", "config/igrav.toml", "device-worker", "--setup"])
        .arg(setup)
        .args(["--samples", samples, "--folder"])
        .arg(&folder)
        .arg("--finished")
        .arg(&finished)
        .args(["--digest", "test", "--deck-digest", "deck"])
        .env("RUST_BACKTRACE", "1")
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    if !read {
        drop(child.stdout.take());
    }
    let output = child.wait_with_output().unwrap();
    let (stdout, log) = (String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned());
    eprintln!("device worker {}, stdout {stdout:?}, log:\n{log}", output.status);
    (output.status, stdout, log)
}

#[test]
fn device_worker_keeps_its_samples_and_stops_plainly_when_the_parent_has_ended() {
    let (run, _) = run_folder("parent-ended");
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let facts = CornerFacts::read(&config, "tt").unwrap();
    // nfet_01v8 at W = 0.42 um, since the plan's first size (W = 0.36 um) has no model card
    let sizes: Vec<_> = facts.plan.sizes.iter().filter(|size| size.device == "nfet_01v8" && size.w_um == 0.42).cloned().collect();
    assert_eq!(sizes.len(), 1, "the plan holds nfet_01v8 at W = 0.42 um once");
    let deck_path = run.join("deck.sp");
    let text = device::deck::session_deck(Path::new(device::SESSION_TEMPLATE), &facts.conditions("tt", &config, &[]), &sizes).unwrap();
    std::fs::write(&deck_path, text).unwrap();
    let setup = device::Setup {
        corner: "tt".into(),
        set: "A".into(),
        deck: deck_path,
        switch: facts.switch.clone(),
        supply: facts.header.nom_voltage,
        step: config.devices.step_mv / 1e3,
        sizes,
        seeds: (1..=3).map(|sample| (sample, u64::from(sample))).collect(),
    };
    let setup_path = run.join("setup.json");
    std::fs::write(&setup_path, serde_json::to_string_pretty(&setup).unwrap()).unwrap();
    let finished = run.join(workers::FINISHED);
    let unmeasured = Metrics { log10_ioff: 0.0, ion_ua: 0.0, vt_mv: 0.0, ss_mv_per_dec: 0.0 };
    let points: Vec<DeviceRow> = setup.sizes.iter().map(|size| DeviceRow::new(size, 1, None, unmeasured)).collect();
    let basis = workers::Basis {
        digest: "test".to_string(),
        deck: "deck".to_string(),
        seeds: setup.seeds.iter().copied().collect(),
        points: workers::point_digest(&points),
    };
    let kept = |sample| workers::finished_sample::<DeviceRow>(&finished, sample, &basis).unwrap().map(|(_, rows)| rows.len());

    // with the parent listening, all three samples are kept and announced
    eprintln!("device worker with its stdout read");
    let (status, stdout, _) = device_worker(&setup_path, &run, "1-3", true);
    assert!(status.success());
    assert_eq!(stdout, "sample 1\nsample 2\nsample 3\n");
    assert_eq!((kept(1), kept(2), kept(3)), (Some(1), Some(1), Some(1)));

    // with the pipe closed, sample 1 is kept, and the worker stops with a message and no panic or backtrace
    eprintln!("device worker with its stdout closed");
    let (status, _, log) = device_worker(&setup_path, &run, "1-3", false);
    assert_eq!(status.code(), Some(1), "{log}");
    let message = format!(
        "error: the parent has ended (its pipe is closed) after sample 1, so the worker stops; its finished samples are kept in {}",
        finished.display()
    );
    assert!(log.contains(&message), "{log}");
    assert!(!log.contains("panicked") && !log.to_lowercase().contains("stack backtrace"), "{log}");
    assert_eq!((kept(1), kept(2), kept(3)), (Some(1), None, None));

    // a sample past the setup's seeds, and a garbled list, fail before any sample is kept
    eprintln!("device worker given sample 4 of 3");
    let (status, _, log) = device_worker(&setup_path, &run, "3-4", true);
    assert_eq!(status.code(), Some(1), "{log}");
    assert!(log.contains("\nerror: sample 4 has no seed in the setup\n"), "{log}");
    assert_eq!((kept(3), kept(4)), (None, None));
    eprintln!("device worker given a garbled sample list");
    let (status, _, log) = device_worker(&setup_path, &run, "1-x", true);
    assert_eq!(status.code(), Some(2), "{log}");
    assert!(log.contains("sample list \"1-x\": \"1-x\" is not a sample or a range A-B"), "{log}");
    assert_eq!(kept(1), None);
}

/// A copy of the configuration with the devices of clkbufkapwr_1 alone, four samples a set and the given gmin.
fn device_configuration(name: &str, gmin: &str) -> PathBuf {
    let mut text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("config/igrav.toml")).unwrap();
    // the cell lists of [cells] and [library] lose the same cells
    for cell in ["clkinvkapwr_1", "inputiso0p_1", "inputiso1p_1", "isobufsrc_1"] {
        let line = format!("    \"sky130_fd_sc_hd__lpflow_{cell}\",\n");
        assert!(text.contains(&line), "config/igrav.toml has no line {line:?}");
        text = text.replace(&line, "");
    }
    let edits = [
        ("gmin = 1e-18\n".to_string(), format!("gmin = {gmin}\n")),
        ("samples = 50\ncheck_samples".to_string(), "samples = 4\ncheck_samples".to_string()),
    ];
    for (line, replacement) in &edits {
        assert!(text.contains(line.as_str()), "config/igrav.toml has no line {line:?}");
        text = text.replacen(line.as_str(), replacement, 1);
    }
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("workers-{name}.toml"));
    std::fs::write(&path, text).unwrap();
    path
}

/// Runs `igrav devices` on set A at tt with two workers and returns its log and table.
fn devices_run(config: &Path, build: &Path) -> (String, Vec<u8>) {
    eprintln!("igrav --config {} --build {} devices --corner tt --set A --jobs 2", config.display(), build.display());
    let output = Command::new(env!("CARGO_BIN_EXE_igrav"))
        .arg("--config")
        .arg(config)
        .arg("--build")
        .arg(build)
        .args(["devices", "--corner", "tt", "--set", "A", "--jobs", "2"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    let log = String::from_utf8_lossy(&output.stderr).into_owned();
    eprintln!("{log}");
    assert!(output.status.success(), "{log}");
    (log, std::fs::read(build.join("devices/tt/A/samples.csv")).unwrap())
}

#[test]
fn real_device_samples_edited_or_on_a_changed_deck_run_again() {
    let (build, _) = run_folder("devices-build");
    let (clean_build, _) = run_folder("devices-clean-build");
    let plain = device_configuration("devices", "1e-18");
    let (_, clean) = devices_run(&plain, &build);
    let finished = build.join("runs/devices-tt-A").join(workers::FINISHED);

    // raise the last digit of one figure of sample 2
    let table = workers::sample_files(&finished, 2).0;
    let text = std::fs::read_to_string(&table).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    let digit = lines[1].pop().and_then(|last| last.to_digit(10)).expect("the row ends in a digit");
    lines[1].push(char::from_digit((digit + 1) % 10, 10).unwrap());
    std::fs::write(&table, lines.join("\n") + "\n").unwrap();

    // only sample 2 runs again, by name, and the table is the clean run's
    eprintln!("rerun after an edited value");
    let (log, edited) = devices_run(&plain, &build);
    let line = format!(
        "devices tt A: sample 2 of {} run again, because its table differs from the SHA-256 in its record",
        finished.display()
    );
    assert!(log.contains(&line), "{log}");
    assert!(log.contains("devices tt A: samples 1 and 3 to 4 reused"), "{log}");
    assert!(edited == clean, "the table after the edit differs from the clean run");

    // another gmin changes the deck, so every sample runs again and matches a clean run on that deck
    eprintln!("rerun on a changed deck");
    let changed = device_configuration("devices-gmin", "2e-18");
    let (log, rerun) = devices_run(&changed, &build);
    let line = format!("devices tt A: samples 1 to 4 of {} run again, because it ran on another deck", finished.display());
    assert!(log.contains(&line), "{log}");
    assert!(!log.contains("reused"), "{log}");
    let (_, whole) = devices_run(&changed, &clean_build);
    assert!(rerun == whole, "the table on the changed deck differs from a clean run on it");
    assert!(rerun != clean, "the changed gmin left the table as it was");
}
