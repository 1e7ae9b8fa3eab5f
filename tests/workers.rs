// Worker failures, stops and reuse, with a stand-in worker

use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

use igrav::samples::Row;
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

/// The stand-in worker, told by its control file which worker fails, how, and how long the others sleep.
fn command(control: &str, input: &Path) -> WorkerCommand {
    let folder = input.parent().unwrap();
    std::fs::write(folder.join("control"), format!("{control}\n")).unwrap();
    WorkerCommand {
        program: Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/workers/worker.sh"),
        arguments: vec![OsString::from(folder.join("control"))],
        inputs: vec![input.to_path_buf()],
    }
}

fn starts(run: &Path, worker: usize) -> usize {
    std::fs::read_to_string(run.join(format!("w{worker}/starts"))).map(|text| text.lines().count()).unwrap_or(0)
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

#[test]
fn killed_worker_is_named_and_complete_samples_are_kept() {
    let (run, input) = run_folder("killed");
    let (message, elapsed) = failure(&run, "18 kill 60", &input, 50, 3);

    // name the signal and the log tail at once, and stop the slow worker
    assert!(message.contains("worker 1 (samples 18 to 34) was killed by signal 9 (SIGKILL)"), "{message}");
    assert!(message.contains("sample 18: stand-in failure by kill"), "{message}");
    assert!(message.contains("worker 2 (samples 35 to 50) was stopped"), "{message}");
    assert!(elapsed < Duration::from_secs(20), "the failure took {elapsed:?} to report");
    assert!(!alive(&run.join("w2/pid")), "the slow worker still runs");

    // keep the complete range and name the missing ones
    let kept = run.join("w0/samples.csv");
    assert!(message.contains(&format!("complete: samples 1 to 17 in {}", kept.display())), "{message}");
    assert!(message.contains("missing: samples 18 to 50"), "{message}");
    assert!(kept.exists() && run.join("w0/record.json").exists());

    // rerun without the failure: the first range is reused, the others run again
    eprintln!("rerun without failure");
    let outcome: Outcome<Row> = workers::run(&command("none exit 0", &input), &run, 50, 3, "stand-in tt").unwrap();
    let found: Vec<u32> = outcome.rows.iter().map(|row| row.sample).collect();
    assert_eq!(found, (1..=50).collect::<Vec<_>>());
    assert_eq!(outcome.reused, vec![(1, 17)]);
    assert_eq!((starts(&run, 0), starts(&run, 1), starts(&run, 2)), (1, 2, 2));
    assert_eq!(outcome.peak_kib, Some(1999));

    // a changed input reruns every range
    eprintln!("rerun with a changed input");
    std::fs::write(&input, "{\"changed\": true}").unwrap();
    let outcome: Outcome<Row> = workers::run(&command("none exit 0", &input), &run, 50, 3, "stand-in tt").unwrap();
    assert!(outcome.reused.is_empty());
    assert_eq!((starts(&run, 0), starts(&run, 1), starts(&run, 2)), (2, 3, 3));

    // other jobs give other ranges, so nothing is reused
    eprintln!("rerun with 2 jobs");
    let outcome: Outcome<Row> = workers::run(&command("none exit 0", &input), &run, 50, 2, "stand-in tt").unwrap();
    assert!(outcome.reused.is_empty());
    assert_eq!(outcome.rows.len(), 50);
}

#[test]
fn failing_status_is_named() {
    let (run, input) = run_folder("status");
    let (message, elapsed) = failure(&run, "1 exit 60", &input, 10, 2);
    assert!(message.contains("worker 0 (samples 1 to 5) exited with status 3"), "{message}");
    assert!(message.contains("sample 1: stand-in failure by exit"), "{message}");
    assert!(message.contains("worker 1 (samples 6 to 10) was stopped"), "{message}");
    assert!(message.contains("complete: none"), "{message}");
    assert!(message.contains("missing: samples 1 to 10"), "{message}");
    assert!(elapsed < Duration::from_secs(20), "the failure took {elapsed:?} to report");
    assert!(!alive(&run.join("w1/pid")), "the slow worker still runs");
}

#[test]
fn worker_without_samples_fails() {
    let (run, input) = run_folder("nothing");
    let (message, _) = failure(&run, "1 nothing 0", &input, 4, 2);
    assert!(message.contains("worker 0 (samples 1 to 2) exited with status 0, but"), "{message}");
    assert!(message.contains("record.json"), "{message}");
    assert!(message.contains(&format!("complete: samples 3 to 4 in {}", run.join("w1/samples.csv").display())), "{message}");
    assert!(message.contains("missing: samples 1 to 2"), "{message}");
}

#[test]
fn missing_program_fails() {
    let (run, input) = run_folder("missing");
    let command = WorkerCommand { program: run.join("no-such-worker"), arguments: Vec::new(), inputs: vec![input] };
    let error = workers::run::<Row>(&command, &run, 4, 2, "stand-in tt").unwrap_err();
    assert!(format!("{error:#}").contains("no-such-worker"), "{error:#}");
}
