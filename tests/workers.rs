// Worker failures, stops and reuse, with a stand-in worker and a real device worker

use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use igrav::config::Config;
use igrav::device::table::DeviceRow;
use igrav::device::{self, CornerFacts};
use igrav::samples::{self, Row};
use igrav::workers::{self, Outcome, WorkerCommand};

/// A fresh run folder and an input file whose contents go into the digest.
fn run_folder(name: &str) -> (PathBuf, PathBuf) {
    let run = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("workers-{name}"));
    let _ = std::fs::remove_dir_all(&run);
    std::fs::create_dir_all(&run).unwrap();
    let input = run.join("setup.json");
    std::fs::write(&input, "{}").unwrap();
    (run, input)
}

/// The stand-in worker, told by its control file which sample fails, how, and how long the other workers sleep.
fn command(control: &str, input: &Path) -> WorkerCommand {
    let folder = input.parent().unwrap();
    std::fs::write(folder.join("control"), format!("{control}\n")).unwrap();
    WorkerCommand {
        program: Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/workers/worker.sh"),
        arguments: vec![OsString::from(folder.join("control"))],
        inputs: vec![input.to_path_buf()],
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
    let command = WorkerCommand { program: run.join("no-such-worker"), arguments: Vec::new(), inputs: vec![input] };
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
        .args(["--digest", "test"])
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
    let sizes = facts.plan.sizes[..1].to_vec();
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
    let kept = |sample| workers::finished_sample::<DeviceRow>(&finished, sample, "test").unwrap().map(|(_, rows)| rows.len());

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
