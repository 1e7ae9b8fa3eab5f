// Monte Carlo worker processes

use std::collections::BTreeSet;
use std::ffi::OsString;
use std::io::{BufRead, BufReader, IsTerminal};
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicU32, Ordering};
use std::sync::Arc;
use std::thread::JoinHandle;
use std::time::{Duration, Instant};

use anyhow::{anyhow, bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use crate::samples::{self, Row};

/// A worker's sample table, one or more rows per sample.
pub trait Table: Sized + Clone + Send + 'static {
    fn read(path: &Path) -> Result<Vec<Self>>;
    fn sample(&self) -> u32;
}

impl Table for Row {
    fn read(path: &Path) -> Result<Vec<Row>> {
        samples::read(path)
    }

    fn sample(&self) -> u32 {
        self.sample
    }
}

pub const SAMPLES: &str = "samples.csv";
pub const RECORD: &str = "record.json";
pub const LOG: &str = "worker.log";

const LOG_LINES: usize = 5;
const POLL: Duration = Duration::from_millis(100);
const PROGRESS_EVERY: u32 = 5;

/// Splits samples 1..=count into contiguous ranges, one a worker.
pub fn ranges(count: u32, jobs: u32) -> Vec<(u32, u32)> {
    let jobs = jobs.clamp(1, count.max(1));
    let mut out = Vec::new();
    let mut first = 1;
    for job in 0..jobs {
        let size = count / jobs + u32::from(job < count % jobs);
        if size > 0 {
            out.push((first, first + size - 1));
            first += size;
        }
    }
    out
}

/// How a worker is started. Every worker gets `--first`, `--last`, `--folder` and `--digest` after these arguments.
pub struct WorkerCommand {
    pub program: PathBuf,
    pub arguments: Vec<OsString>,
    /// files whose contents decide the samples, besides the program
    pub inputs: Vec<PathBuf>,
}

impl WorkerCommand {
    /// SHA-256 over the program file, its arguments and its input files.
    pub fn digest(&self) -> Result<String> {
        let mut hasher = Sha256::new();
        let program = std::fs::read(&self.program).with_context(|| format!("cannot read {}", self.program.display()))?;
        add_part(&mut hasher, "program", &program);
        for argument in &self.arguments {
            add_part(&mut hasher, "argument", argument.as_encoded_bytes());
        }
        for input in &self.inputs {
            let bytes = std::fs::read(input).with_context(|| format!("cannot read {}", input.display()))?;
            add_part(&mut hasher, "input", &bytes);
        }
        Ok(hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect())
    }
}

/// Adds one labelled part; the length keeps the parts from running into each other.
fn add_part(hasher: &mut Sha256, label: &str, bytes: &[u8]) {
    hasher.update(label.as_bytes());
    hasher.update((bytes.len() as u64).to_le_bytes());
    hasher.update(bytes);
}

/// What a worker writes beside its samples once they are complete.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Record {
    pub first: u32,
    pub last: u32,
    pub digest: String,
    pub rows: usize,
    /// peak resident memory of the worker (VmHWM)
    pub peak_kib: u64,
    /// time to load the worker's deck, where the worker reports it
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub parse_seconds: Option<f64>,
    /// transients, time points and reruns of the samples, where the worker counts them
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub counters: Option<crate::cell::bench::Counters>,
}

impl Record {
    pub fn write(&self, folder: &Path) -> Result<()> {
        samples::write_atomic(&folder.join(RECORD), serde_json::to_string_pretty(self)?.as_bytes())
    }

    pub fn read(folder: &Path) -> Result<Record> {
        let path = folder.join(RECORD);
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", path.display()))
    }
}

/// Reads a worker folder whose record shows exactly this range and digest, and checks its samples against the record.
pub fn finished<R: Table>(folder: &Path, first: u32, last: u32, digest: &str) -> Result<(Record, Vec<R>)> {
    let record = Record::read(folder)?;
    if (record.first, record.last) != (first, last) {
        bail!("its record holds samples {} to {}, not {first} to {last}", record.first, record.last);
    }
    if record.digest != digest {
        bail!("its record comes from another program, setup, deck or configuration");
    }
    let rows = R::read(&folder.join(SAMPLES))?;
    if rows.len() != record.rows {
        bail!("{SAMPLES} holds {} rows, its record {}", rows.len(), record.rows);
    }
    let found: BTreeSet<u32> = rows.iter().map(Table::sample).collect();
    if !found.iter().copied().eq(first..=last) {
        let found: Vec<u32> = found.into_iter().collect();
        bail!("{SAMPLES} holds {}, not samples {first} to {last}", samples::spans(&found));
    }
    Ok((record, rows))
}

/// Peak resident memory of this process, in KiB.
pub fn peak_resident_kib() -> Result<u64> {
    let text = std::fs::read_to_string("/proc/self/status").context("cannot read /proc/self/status")?;
    parse_peak(&text).context("/proc/self/status")
}

fn parse_peak(status: &str) -> Result<u64> {
    let line = status
        .lines()
        .find(|line| line.starts_with("VmHWM:"))
        .ok_or_else(|| anyhow!("no VmHWM line"))?;
    match line["VmHWM:".len()..].split_whitespace().collect::<Vec<_>>().as_slice() {
        [value, "kB"] => value.parse().with_context(|| format!("\"{line}\" holds no whole number")),
        _ => bail!("\"{line}\" is not a count of kB"),
    }
}

trait SumCounters {
    fn sum_counters(self) -> Option<crate::cell::bench::Counters>;
}

impl<I: Iterator<Item = Option<crate::cell::bench::Counters>>> SumCounters for I {
    /// Sum of every worker's counters, or none when a worker gave none.
    fn sum_counters(self) -> Option<crate::cell::bench::Counters> {
        let mut total = crate::cell::bench::Counters::default();
        for counters in self {
            total.add(&counters?);
        }
        Some(total)
    }
}

/// Largest peak memory among the workers' records.
pub fn largest_peak(records: &[&Record]) -> Option<u64> {
    records.iter().map(|record| record.peak_kib).max()
}

pub fn exit_text(status: ExitStatus) -> String {
    if let Some(signal) = status.signal() {
        let name = signal_name(signal).map(|name| format!(" ({name})")).unwrap_or_default();
        let core = if status.core_dumped() { ", core dumped" } else { "" };
        format!("was killed by signal {signal}{name}{core}")
    } else if let Some(code) = status.code() {
        format!("exited with status {code}")
    } else {
        format!("ended with {status}")
    }
}

fn signal_name(signal: i32) -> Option<&'static str> {
    let name = match signal {
        1 => "SIGHUP",
        2 => "SIGINT",
        3 => "SIGQUIT",
        4 => "SIGILL",
        6 => "SIGABRT",
        7 => "SIGBUS",
        8 => "SIGFPE",
        9 => "SIGKILL",
        11 => "SIGSEGV",
        13 => "SIGPIPE",
        15 => "SIGTERM",
        _ => return None,
    };
    Some(name)
}

/// Last lines of a worker log, indented for an error message.
fn log_tail(path: &Path) -> String {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) => return format!("    (cannot read {}: {error})", path.display()),
    };
    let lines: Vec<&str> = text.lines().filter(|line| !line.trim().is_empty()).collect();
    if lines.is_empty() {
        return format!("    ({} is empty)", path.display());
    }
    lines[lines.len().saturating_sub(LOG_LINES)..].iter().map(|line| format!("    {line}")).collect::<Vec<_>>().join("\n")
}

/// Plain progress line for a log, every few samples and at the last.
pub fn progress_line(label: &str, done: u32, total: u32, elapsed: Duration) -> Option<String> {
    (done.is_multiple_of(PROGRESS_EVERY) || done == total)
        .then(|| format!("{label}: monte carlo {done}/{total} samples, {} s", elapsed.as_secs()))
}

/// Counts finished samples: a bar on a terminal, otherwise a plain line now and then.
struct Progress {
    label: String,
    total: u32,
    done: AtomicU32,
    started: Instant,
    bar: Option<ProgressBar>,
}

impl Progress {
    fn new(label: &str, total: u32, done: u32) -> Progress {
        let bar = std::io::stderr().is_terminal().then(|| {
            let bar = ProgressBar::new(u64::from(total));
            bar.set_style(
                ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} samples {elapsed}")
                    .expect("progress template")
                    .progress_chars("=> "),
            );
            bar.set_prefix(format!("{label}: monte carlo"));
            bar.set_position(u64::from(done));
            bar
        });
        Progress { label: label.to_string(), total, done: AtomicU32::new(done), started: Instant::now(), bar }
    }

    fn advance(&self) {
        let done = self.done.fetch_add(1, Ordering::Relaxed) + 1;
        match &self.bar {
            Some(bar) => bar.inc(1),
            None => {
                if let Some(line) = progress_line(&self.label, done, self.total, self.started.elapsed()) {
                    eprintln!("{line}");
                }
            }
        }
    }

    fn finish(&self) {
        if let Some(bar) = &self.bar {
            bar.finish();
        }
    }
}

enum State<R> {
    Running { child: Child, reader: JoinHandle<()> },
    Complete { record: Record, rows: Vec<R>, reused: bool },
    Failed(String),
    Stopped,
}

struct Worker<R> {
    index: usize,
    first: u32,
    last: u32,
    folder: PathBuf,
    state: State<R>,
}

impl<R> Worker<R> {
    fn name(&self) -> String {
        format!("worker {} (samples {} to {})", self.index, self.first, self.last)
    }

    fn running(&self) -> bool {
        matches!(self.state, State::Running { .. })
    }
}

/// Samples of all workers, in sample order.
#[derive(Debug)]
pub struct Outcome<R> {
    pub rows: Vec<R>,
    pub peak_kib: Option<u64>,
    /// longest deck load among the workers that report it
    pub parse_seconds: Option<f64>,
    /// ranges taken from an earlier run
    pub reused: Vec<(u32, u32)>,
    /// sum of the workers' counters, where every worker reports them
    pub counters: Option<crate::cell::bench::Counters>,
}

/// Runs samples 1..=count in worker processes under `run`/w<k>. A folder that already holds its range, written with the
/// same digest, is reused. When a worker fails, the others are stopped at once and the complete ranges are kept.
pub fn run<R: Table>(command: &WorkerCommand, run: &Path, count: u32, jobs: u32, label: &str) -> Result<Outcome<R>> {
    let digest = command.digest()?;
    let mut workers = Vec::new();

    // reuse complete folders and clear the rest
    for (index, (first, last)) in ranges(count, jobs).into_iter().enumerate() {
        let folder = run.join(format!("w{index}"));
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let state = match finished(&folder, first, last, &digest) {
            Ok((record, rows)) => {
                eprintln!(
                    "{label}: samples {first} to {last} reused from {}, written earlier by the same program, setup, deck and configuration",
                    folder.display()
                );
                State::Complete { record, rows, reused: true }
            }
            Err(reason) => {
                if folder.join(RECORD).exists() {
                    eprintln!("{label}: {} is run again, because {reason:#}", folder.display());
                }
                samples::remove_stale(&folder.join(RECORD))?;
                samples::remove_stale(&folder.join(SAMPLES))?;
                State::Stopped
            }
        };
        workers.push(Worker { index, first, last, folder, state });
    }

    // start the workers that have no complete folder
    let reused_samples = workers
        .iter()
        .filter(|worker| matches!(worker.state, State::Complete { .. }))
        .map(|worker| worker.last - worker.first + 1)
        .sum();
    let progress = Arc::new(Progress::new(label, count, reused_samples));
    let started = Instant::now();
    for worker in workers.iter_mut().filter(|worker| matches!(worker.state, State::Stopped)) {
        worker.state = match start(command, worker, &digest, &progress) {
            Ok(state) => state,
            Err(error) => State::Failed(format!("cannot be started: {error:#}")),
        };
    }

    // poll every worker until all have ended, and stop the rest at the first failure
    loop {
        for worker in workers.iter_mut().filter(|worker| worker.running()) {
            let State::Running { child, .. } = &mut worker.state else { continue };
            let status = match child.try_wait() {
                Ok(Some(status)) => status,
                Ok(None) => continue,
                Err(error) => {
                    let _ = child.kill();
                    worker.state = State::Failed(format!("cannot be waited on: {error}"));
                    continue;
                }
            };
            let previous = std::mem::replace(&mut worker.state, State::Stopped);
            worker.state = if status.success() {
                // The pipe closes when the worker ends, so its last progress lines are counted before the join returns.
                if let State::Running { reader, .. } = previous {
                    let _ = reader.join();
                }
                match finished(&worker.folder, worker.first, worker.last, &digest) {
                    Ok((record, rows)) => State::Complete { record, rows, reused: false },
                    Err(error) => State::Failed(format!("exited with status 0, but {error:#}")),
                }
            } else {
                State::Failed(exit_text(status))
            };
        }
        if workers.iter().any(|worker| matches!(worker.state, State::Failed(_))) {
            for worker in workers.iter_mut().filter(|worker| worker.running()) {
                if let State::Running { child, .. } = &mut worker.state {
                    let _ = child.kill();
                    let _ = child.wait();
                }
                worker.state = State::Stopped;
            }
        }
        if !workers.iter().any(|worker| worker.running()) {
            break;
        }
        std::thread::sleep(POLL);
    }
    progress.finish();

    if workers.iter().any(|worker| matches!(worker.state, State::Failed(_))) {
        bail!(failure_text(&workers, label, jobs, started.elapsed()));
    }
    let mut rows = Vec::new();
    let mut records = Vec::new();
    let mut reused = Vec::new();
    for worker in &workers {
        if let State::Complete { record, rows: worker_rows, reused: taken } = &worker.state {
            rows.extend(worker_rows.iter().cloned());
            records.push(record);
            if *taken {
                reused.push((worker.first, worker.last));
            }
        }
    }
    let parse_seconds = records.iter().filter_map(|record| record.parse_seconds).reduce(f64::max);
    let counters = records.iter().map(|record| record.counters).sum_counters();
    Ok(Outcome { rows, peak_kib: largest_peak(&records), parse_seconds, reused, counters })
}

fn start<R>(command: &WorkerCommand, worker: &Worker<R>, digest: &str, progress: &Arc<Progress>) -> Result<State<R>> {
    let log = worker.folder.join(LOG);
    let mut child = Command::new(&command.program)
        .args(&command.arguments)
        .arg("--first")
        .arg(worker.first.to_string())
        .arg("--last")
        .arg(worker.last.to_string())
        .arg("--folder")
        .arg(&worker.folder)
        .arg("--digest")
        .arg(digest)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(std::fs::File::create(&log).with_context(|| format!("cannot create {}", log.display()))?)
        .spawn()
        .with_context(|| format!("cannot run {}", command.program.display()))?;
    let stdout = child.stdout.take().ok_or_else(|| anyhow!("no pipe from the worker"))?;
    let progress = Arc::clone(progress);
    let reader = std::thread::spawn(move || {
        for line in BufReader::new(stdout).lines().map_while(Result::ok) {
            if line.starts_with("sample ") {
                progress.advance();
            }
        }
    });
    Ok(State::Running { child, reader })
}

/// Names each failed worker with its exit and log tail, the stopped ones, and where the complete ranges lie.
fn failure_text<R>(workers: &[Worker<R>], label: &str, jobs: u32, elapsed: Duration) -> String {
    let mut lines = vec![format!("Monte Carlo of {label} failed after {:.1} s", elapsed.as_secs_f64())];
    let mut stopped = Vec::new();
    let mut missing = Vec::new();
    let mut complete = Vec::new();
    for worker in workers {
        match &worker.state {
            State::Failed(reason) => {
                lines.push(format!("{} {reason}; last lines of {}:", worker.name(), worker.folder.join(LOG).display()));
                lines.push(log_tail(&worker.folder.join(LOG)));
                missing.extend(worker.first..=worker.last);
            }
            State::Stopped | State::Running { .. } => {
                stopped.push(format!("{} was stopped", worker.name()));
                missing.extend(worker.first..=worker.last);
            }
            State::Complete { .. } => {
                complete.push(format!("samples {} to {} in {}", worker.first, worker.last, worker.folder.join(SAMPLES).display()))
            }
        }
    }
    missing.sort_unstable();
    lines.extend(stopped);
    if complete.is_empty() {
        lines.push("complete: none".to_string());
    } else {
        lines.push(format!("complete: {}, kept for a rerun with {jobs} jobs", complete.join(", ")));
    }
    lines.push(format!("missing: {}", samples::spans(&missing)));
    lines.join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ranges_cover_every_sample_once() {
        assert_eq!(ranges(50, 2), vec![(1, 25), (26, 50)]);
        assert_eq!(ranges(50, 3), vec![(1, 17), (18, 34), (35, 50)]);
        assert_eq!(ranges(3, 8), vec![(1, 1), (2, 2), (3, 3)]);
        assert_eq!(ranges(5, 1), vec![(1, 5)]);
    }

    #[test]
    fn peak_line_is_read() {
        let status = "Name:\tigrav\nVmPeak:\t  900000 kB\nVmHWM:\t  123456 kB\nVmRSS:\t  100000 kB\n";
        assert_eq!(parse_peak(status).unwrap(), 123456);
        assert!(peak_resident_kib().unwrap() > 0);
    }

    #[test]
    fn garbled_peak_line_fails() {
        assert!(parse_peak("Name:\tigrav\nVmRSS:\t  100000 kB\n").unwrap_err().to_string().contains("no VmHWM"));
        assert!(parse_peak("VmHWM:\t  12x kB\n").is_err());
        assert!(parse_peak("VmHWM:\t  123456 MB\n").is_err());
        assert!(parse_peak("VmHWM:\n").is_err());
    }

    #[test]
    fn largest_peak_in_either_order() {
        let record = |peak_kib| Record { first: 1, last: 2, digest: String::new(), rows: 4, peak_kib, parse_seconds: None, counters: None };
        let (small, large) = (record(1000), record(2500));
        assert_eq!(largest_peak(&[&small, &large]), Some(2500));
        assert_eq!(largest_peak(&[&large, &small]), Some(2500));
        assert_eq!(largest_peak(&[]), None);
    }

    #[test]
    fn exit_names_signal_or_status() {
        assert_eq!(exit_text(ExitStatus::from_raw(9)), "was killed by signal 9 (SIGKILL)");
        assert_eq!(exit_text(ExitStatus::from_raw(11 | 0x80)), "was killed by signal 11 (SIGSEGV), core dumped");
        assert_eq!(exit_text(ExitStatus::from_raw(40)), "was killed by signal 40");
        assert_eq!(exit_text(ExitStatus::from_raw(3 << 8)), "exited with status 3");
    }

    #[test]
    fn progress_every_five_and_the_last() {
        let line = |done| progress_line("cell tt", done, 12, Duration::from_secs(35));
        assert_eq!(line(4), None);
        assert_eq!(line(5).as_deref(), Some("cell tt: monte carlo 5/12 samples, 35 s"));
        assert_eq!(line(11), None);
        assert_eq!(line(12).as_deref(), Some("cell tt: monte carlo 12/12 samples, 35 s"));
    }

    #[test]
    fn digest_follows_every_part() {
        let folder = std::env::temp_dir().join(format!("igrav-digest-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (program, input) = (folder.join("program"), folder.join("setup.json"));
        std::fs::write(&program, "program").unwrap();
        std::fs::write(&input, "setup").unwrap();
        let command = |arguments: &[&str]| WorkerCommand {
            program: program.clone(),
            arguments: arguments.iter().map(OsString::from).collect(),
            inputs: vec![input.clone()],
        };
        let first = command(&["a"]).digest().unwrap();
        assert_eq!(first.len(), 64);
        assert_eq!(command(&["a"]).digest().unwrap(), first);
        assert_ne!(command(&["b"]).digest().unwrap(), first);
        std::fs::write(&input, "setup changed").unwrap();
        let second = command(&["a"]).digest().unwrap();
        assert_ne!(second, first);
        std::fs::write(&program, "program changed").unwrap();
        assert_ne!(command(&["a"]).digest().unwrap(), second);
        std::fs::remove_file(&input).unwrap();
        assert!(command(&["a"]).digest().is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
