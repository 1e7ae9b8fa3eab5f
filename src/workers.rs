// Monte Carlo worker processes

use std::collections::BTreeMap;
use std::ffi::OsString;
use std::io::{BufRead, BufReader, IsTerminal, Write};
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicU32, Ordering};
use std::sync::Arc;
use std::thread::JoinHandle;
use std::time::{Duration, Instant};
use crate::cell::bench::Counters;

use anyhow::{anyhow, bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use crate::samples::{self, Row};

/// A worker's sample table, one or more rows per sample.
pub trait Table: Sized + Clone + Send + 'static {
    fn read(path: &Path) -> Result<Vec<Self>>;
    /// the bytes of the file that holds the rows
    fn format(rows: &[Self]) -> Result<Vec<u8>>;
    fn sample(&self) -> u32;
    fn seed(&self) -> Option<u64>;
    /// the measured point of the row, everything but its sample, seed and value
    fn point(&self) -> String;
}

impl Table for Row {
    fn read(path: &Path) -> Result<Vec<Row>> {
        samples::read(path)
    }

    fn format(rows: &[Row]) -> Result<Vec<u8>> {
        samples::format(rows)
    }

    fn sample(&self) -> u32 {
        self.sample
    }

    fn seed(&self) -> Option<u64> {
        self.seed
    }

    fn point(&self) -> String {
        serde_json::json!([self.quantity, self.pin, self.related_pin, self.edge, self.related_edge, self.when, self.slew, self.load])
            .to_string()
    }
}

/// SHA-256 of the rows' points in order, the point list of a sample.
pub fn point_digest<R: Table>(rows: &[R]) -> String {
    let mut hasher = Sha256::new();
    for row in rows {
        hasher.update(row.point().as_bytes());
        hasher.update(b"\n");
    }
    hex(&hasher.finalize())
}

pub fn sha256(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Folder of the finished samples under the run folder, shared by every worker
pub const FINISHED: &str = "finished";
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

/// Splits a list of samples into consecutive shares of nearly equal size, one a worker.
pub fn shares(samples: &[u32], jobs: u32) -> Vec<Vec<u32>> {
    let count = u32::try_from(samples.len()).unwrap_or(u32::MAX);
    ranges(count, jobs).into_iter().map(|(first, last)| samples[first as usize - 1..last as usize].to_vec()).collect()
}

/// Consecutive runs of ascending sample numbers.
fn runs(samples: &[u32]) -> Vec<(u32, u32)> {
    let mut out: Vec<(u32, u32)> = Vec::new();
    for &sample in samples {
        match out.last_mut() {
            Some((_, last)) if *last + 1 == sample => *last = sample,
            _ => out.push((sample, sample)),
        }
    }
    out
}

/// Writes samples for the command line, for example "3-25,27".
pub fn sample_list(samples: &[u32]) -> String {
    let parts: Vec<String> =
        runs(samples).iter().map(|&(first, last)| if first == last { first.to_string() } else { format!("{first}-{last}") }).collect();
    parts.join(",")
}

/// Reads a list written by `sample_list`. Samples start at 1 and must ascend without repeats.
pub fn parse_sample_list(text: &str) -> Result<Vec<u32>> {
    let mut samples: Vec<u32> = Vec::new();
    for part in text.split(',') {
        let number = |word: &str| -> Result<u32> {
            let sample: u32 = word.parse().map_err(|_| anyhow!("sample list {text:?}: {part:?} is not a sample or a range A-B"))?;
            if sample == 0 {
                bail!("sample list {text:?}: samples start at 1");
            }
            Ok(sample)
        };
        let (first, last) = match part.split_once('-') {
            Some((first, last)) => (number(first)?, number(last)?),
            None => (number(part)?, number(part)?),
        };
        if first > last || samples.last().is_some_and(|&previous| previous >= first) {
            bail!("sample list {text:?}: the samples must ascend without repeats");
        }
        samples.extend(first..=last);
    }
    Ok(samples)
}

/// How a worker is started. Every worker gets `--samples`, `--folder`, `--finished`, `--digest` and `--deck-digest`
/// after these arguments.
pub struct WorkerCommand {
    pub program: PathBuf,
    pub arguments: Vec<OsString>,
    /// files whose contents decide the samples, besides the program
    pub inputs: Vec<PathBuf>,
    /// the deck that the samples run on, whose digest each record names apart
    pub deck: PathBuf,
    /// seed of every sample
    pub seeds: BTreeMap<u32, u64>,
    /// point list of every sample, as `point_digest` gives it
    pub points: String,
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
        Ok(hex(&hasher.finalize()))
    }

    /// What a finished sample of this command must record to be reused.
    pub fn basis(&self) -> Result<Basis> {
        let deck = std::fs::read(&self.deck).with_context(|| format!("cannot read deck {}", self.deck.display()))?;
        Ok(Basis { digest: self.digest()?, deck: sha256(&deck), seeds: self.seeds.clone(), points: self.points.clone() })
    }
}

/// The digests and seeds that a finished sample is checked against before it is reused.
#[derive(Debug, Clone, PartialEq)]
pub struct Basis {
    /// program, arguments and input files
    pub digest: String,
    /// SHA-256 of the deck
    pub deck: String,
    pub seeds: BTreeMap<u32, u64>,
    /// SHA-256 of the point list
    pub points: String,
}

/// Adds one labelled part; the length keeps the parts from running into each other.
fn add_part(hasher: &mut Sha256, label: &str, bytes: &[u8]) {
    hasher.update(label.as_bytes());
    hasher.update((bytes.len() as u64).to_le_bytes());
    hasher.update(bytes);
}

/// Table and record of one finished sample.
pub fn sample_files(finished: &Path, sample: u32) -> (PathBuf, PathBuf) {
    (finished.join(format!("sample-{sample}.csv")), finished.join(format!("sample-{sample}.json")))
}

/// What a worker writes beside the rows of a finished sample.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Record {
    pub sample: u32,
    /// program, arguments and input files
    pub digest: String,
    pub deck_sha256: String,
    pub seed: u64,
    /// the rows' points in order
    pub points_sha256: String,
    pub rows: usize,
    /// the table's own bytes
    pub table_sha256: String,
    /// peak resident memory of the worker so far (VmHWM)
    pub peak_kib: u64,
    /// time to load the worker's deck, where the worker reports it
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub parse_seconds: Option<f64>,
    /// transients, time points, reruns and simulation time of the sample, where the worker counts them
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub counters: Option<Counters>,
}

impl Record {
    pub fn read(path: &Path) -> Result<Record> {
        let text = samples::read_written(path, "sample record")?;
        serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", path.display()))
    }
}

/// Reads one finished sample. Gives None when it has no record, and fails when its table was changed after it was
/// kept, when it ran on another deck, seed or point list or under another digest, or when its rows do not match
/// the record.
pub fn finished_sample<R: Table>(finished: &Path, sample: u32, basis: &Basis) -> Result<Option<(Record, Vec<R>)>> {
    let (table, record_path) = sample_files(finished, sample);
    if !record_path.exists() {
        return Ok(None);
    }
    let record = Record::read(&record_path)?;
    if record.sample != sample {
        bail!("{} holds sample {}", record_path.display(), record.sample);
    }

    // check the table's bytes, then what the sample depends on
    let bytes = std::fs::read(&table).with_context(|| format!("cannot read {}", table.display()))?;
    if sha256(&bytes) != record.table_sha256 {
        bail!("its table differs from the SHA-256 in its record, so it was changed after the sample was kept");
    }
    if record.deck_sha256 != basis.deck {
        bail!("it ran on another deck");
    }
    let seed = *basis.seeds.get(&sample).ok_or_else(|| anyhow!("this run gives sample {sample} no seed"))?;
    if record.seed != seed {
        bail!("it ran on seed {}, where this run gives seed {seed}", record.seed);
    }
    if record.points_sha256 != basis.points {
        bail!("it measured another point list");
    }
    if record.digest != basis.digest {
        bail!("the record comes from another program, setup, configuration or model library");
    }

    // check the rows against the record
    let rows = R::read(&table)?;
    if rows.len() != record.rows {
        bail!("{} holds {} rows, its record {}", table.display(), rows.len(), record.rows);
    }
    if let Some(row) = rows.iter().find(|row| row.sample() != sample) {
        bail!("{} holds a row of sample {}", table.display(), row.sample());
    }
    if let Some(row) = rows.iter().find(|row| row.seed() != Some(seed)) {
        bail!("{} holds a row of seed {}, where its record gives {seed}", table.display(), seed_text(row.seed()));
    }
    if point_digest(&rows) != record.points_sha256 {
        bail!("the points of {} differ from those its record names", table.display());
    }
    Ok(Some((record, rows)))
}

fn seed_text(seed: Option<u64>) -> String {
    seed.map_or_else(|| "none".to_string(), |seed| seed.to_string())
}

/// One worker's samples and folders, as its parent hands them over.
#[derive(Debug, Clone)]
pub struct Share {
    pub samples: Vec<u32>,
    /// the worker's own folder
    pub folder: PathBuf,
    /// folder of the finished samples, shared by every worker of the run
    pub finished: PathBuf,
    pub digest: String,
    /// SHA-256 of the deck
    pub deck: String,
}

impl Share {
    /// Keeps one finished sample, its rows first and then its record, so a record always stands beside whole rows.
    pub fn keep<R: Table>(&self, sample: u32, rows: &[R], parse_seconds: Option<f64>, counters: Option<Counters>) -> Result<()> {
        // every row must be of this sample and its one seed
        let seed = rows.first().and_then(Table::seed).ok_or_else(|| anyhow!("sample {sample} has no rows or no seed to keep"))?;
        if let Some(row) = rows.iter().find(|row| row.sample() != sample || row.seed() != Some(seed)) {
            bail!("sample {sample} seed {seed} holds a row of sample {} seed {}", row.sample(), seed_text(row.seed()));
        }

        let (table, record_path) = sample_files(&self.finished, sample);
        let bytes = R::format(rows)?;
        samples::write_atomic(&table, &bytes)?;
        let record = Record {
            sample,
            digest: self.digest.clone(),
            deck_sha256: self.deck.clone(),
            seed,
            points_sha256: point_digest(rows),
            rows: rows.len(),
            table_sha256: sha256(&bytes),
            peak_kib: peak_resident_kib()?,
            parse_seconds,
            counters,
        };
        samples::write_json_atomic(&record_path, &record)
    }

    /// Keeps one finished sample and then tells the parent.
    pub fn finish<R: Table>(
        &self,
        sample: u32,
        rows: &[R],
        parse_seconds: Option<f64>,
        counters: Option<Counters>,
        out: &mut impl Write,
    ) -> Result<()> {
        self.keep(sample, rows, parse_seconds, counters)?;
        announce(out, sample).map_err(|error| anyhow!("{error:#}, so the worker stops; its finished samples are kept in {}", self.finished.display()))
    }
}

/// Tells the parent on stdout that a sample is finished. A closed pipe means that the parent has ended.
pub fn announce(out: &mut impl Write, sample: u32) -> Result<()> {
    match writeln!(out, "sample {sample}").and_then(|()| out.flush()) {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::BrokenPipe => {
            bail!("the parent has ended (its pipe is closed) after sample {sample}")
        }
        Err(error) => bail!("cannot report sample {sample} to the parent: {error}"),
    }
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

/// Sum of the records' counters, or none when a record has none.
pub fn sum_counters(records: &[&Record]) -> Option<Counters> {
    let mut total = Counters::default();
    for record in records {
        total.add(record.counters.as_ref()?);
    }
    Some(total)
}

/// Largest peak memory among the records.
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

enum State {
    Running { child: Child, reader: JoinHandle<()> },
    Complete,
    Failed(String),
    Stopped,
}

struct Worker {
    index: usize,
    samples: Vec<u32>,
    folder: PathBuf,
    state: State,
}

impl Worker {
    fn name(&self) -> String {
        format!("worker {} ({})", self.index, samples::spans(&self.samples))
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
    /// runs of samples taken from an earlier run
    pub reused: Vec<(u32, u32)>,
    /// sum of the samples' counters, where every sample has them
    pub counters: Option<Counters>,
    /// finished samples of an earlier run that were run again, with the reason
    pub run_again: Vec<(Vec<u32>, String)>,
}

type Finished<R> = BTreeMap<u32, (Record, Vec<R>)>;

/// Runs samples 1..=count in worker processes. Each finished sample is kept under `run`/finished with the digests of the
/// worker command and the deck, its seed and point list and the digest of its own table. A rerun reuses every sample
/// whose record still matches and hands the workers only the rest, whatever the number of jobs. When a worker fails,
/// the others are stopped at once and every finished sample is kept.
pub fn run<R: Table>(command: &WorkerCommand, run: &Path, count: u32, jobs: u32, label: &str) -> Result<Outcome<R>> {
    let basis = command.basis()?;
    let finished = run.join(FINISHED);
    std::fs::create_dir_all(&finished).with_context(|| format!("cannot create {}", finished.display()))?;
    remove_temporaries(&finished)?;

    // take the samples finished earlier under the same digest, and clear the rest
    let mut kept: Finished<R> = BTreeMap::new();
    let mut cleared: BTreeMap<String, Vec<u32>> = BTreeMap::new();
    for sample in 1..=count {
        match finished_sample(&finished, sample, &basis) {
            Ok(Some(found)) => {
                kept.insert(sample, found);
                continue;
            }
            Ok(None) => {}
            Err(reason) => cleared.entry(format!("{reason:#}")).or_default().push(sample),
        }
        let (table, record) = sample_files(&finished, sample);
        samples::remove_stale(&record)?;
        samples::remove_stale(&table)?;
    }
    for (reason, numbers) in &cleared {
        eprintln!("{label}: {} of {} run again, because {reason}", samples::spans(numbers), finished.display());
    }
    let run_again: Vec<(Vec<u32>, String)> = cleared.into_iter().map(|(reason, numbers)| (numbers, reason)).collect();
    let reused: Vec<u32> = kept.keys().copied().collect();
    if !reused.is_empty() {
        eprintln!(
            "{label}: {} reused from {}, finished earlier by the same program, setup, deck and configuration",
            samples::spans(&reused),
            finished.display()
        );
    }

    // share the missing samples among the workers
    let missing: Vec<u32> = (1..=count).filter(|sample| !kept.contains_key(sample)).collect();
    let mut workers = Vec::new();
    for (index, share) in shares(&missing, jobs).into_iter().enumerate() {
        let folder = run.join(format!("w{index}"));
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        workers.push(Worker { index, samples: share, folder, state: State::Stopped });
    }

    // start every worker
    let progress = Arc::new(Progress::new(label, count, reused.len() as u32));
    let started = Instant::now();
    for worker in &mut workers {
        worker.state = match start(command, worker, &finished, &basis, &progress) {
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
                match collect::<R>(&finished, &worker.samples, &basis) {
                    Ok(found) => {
                        kept.extend(found);
                        State::Complete
                    }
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

    // name what failed and what is kept
    if workers.iter().any(|worker| matches!(worker.state, State::Failed(_))) {
        let mut done: Vec<u32> = kept.keys().copied().collect();
        for worker in workers.iter().filter(|worker| !matches!(worker.state, State::Complete)) {
            let found = worker.samples.iter().filter(|&&sample| matches!(finished_sample::<R>(&finished, sample, &basis), Ok(Some(_))));
            done.extend(found);
        }
        done.sort_unstable();
        let missing: Vec<u32> = (1..=count).filter(|sample| done.binary_search(sample).is_err()).collect();
        bail!(failure_text(&workers, label, &finished, &done, &missing, started.elapsed()));
    }

    // gather the rows in sample order
    let records: Vec<&Record> = kept.values().map(|(record, _)| record).collect();
    let parse_seconds = records.iter().filter_map(|record| record.parse_seconds).reduce(f64::max);
    let peak_kib = largest_peak(&records);
    let rows = kept.values().flat_map(|(_, rows)| rows.iter().cloned()).collect();
    let counters = sum_counters(&records);
    Ok(Outcome { rows, peak_kib, parse_seconds, reused: runs(&reused), counters, run_again })
}

/// Reads every sample of a worker that ended, each of which must be finished on this basis.
fn collect<R: Table>(finished: &Path, share: &[u32], basis: &Basis) -> Result<Finished<R>> {
    let mut found = BTreeMap::new();
    for &sample in share {
        let sample_found = finished_sample(finished, sample, basis)
            .with_context(|| format!("sample {sample} in {}", finished.display()))?
            .ok_or_else(|| anyhow!("sample {sample} has no record in {}", finished.display()))?;
        found.insert(sample, sample_found);
    }
    Ok(found)
}

/// Removes the temporary files of workers that were killed while writing.
fn remove_temporaries(folder: &Path) -> Result<()> {
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot read {}", folder.display()))? {
        let path = entry?.path();
        let name = path.file_name().unwrap_or_default().to_string_lossy();
        if name.starts_with('.') && name.ends_with(".tmp") {
            samples::remove_stale(&path)?;
        }
    }
    Ok(())
}

fn start(command: &WorkerCommand, worker: &Worker, finished: &Path, basis: &Basis, progress: &Arc<Progress>) -> Result<State> {
    let log = worker.folder.join(LOG);
    let mut child = Command::new(&command.program)
        .args(&command.arguments)
        .arg("--samples")
        .arg(sample_list(&worker.samples))
        .arg("--folder")
        .arg(&worker.folder)
        .arg("--finished")
        .arg(finished)
        .arg("--digest")
        .arg(&basis.digest)
        .arg("--deck-digest")
        .arg(&basis.deck)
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

/// Names each failed worker with its exit and log tail, the stopped ones, and the finished and missing samples.
fn failure_text(workers: &[Worker], label: &str, finished: &Path, done: &[u32], missing: &[u32], elapsed: Duration) -> String {
    let mut lines = vec![format!("Monte Carlo of {label} failed after {:.1} s", elapsed.as_secs_f64())];
    let mut stopped = Vec::new();
    for worker in workers {
        match &worker.state {
            State::Failed(reason) => {
                lines.push(format!("{} {reason}; last lines of {}:", worker.name(), worker.folder.join(LOG).display()));
                lines.push(log_tail(&worker.folder.join(LOG)));
            }
            State::Stopped | State::Running { .. } => stopped.push(format!("{} was stopped", worker.name())),
            State::Complete => {}
        }
    }
    lines.extend(stopped);
    if done.is_empty() {
        lines.push("finished: none".to_string());
    } else {
        lines.push(format!("finished: {} in {}, kept for a rerun", samples::spans(done), finished.display()));
    }
    lines.push(format!("missing: {}", samples::spans(missing)));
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
        assert_eq!(ranges(0, 2), Vec::<(u32, u32)>::new());
    }

    #[test]
    fn shares_split_the_missing_samples() {
        let missing: Vec<u32> = (25..=34).chain(37..=50).collect();
        let split = shares(&missing, 3);
        assert_eq!(split.len(), 3);
        assert_eq!(split[0], (25..=32).collect::<Vec<u32>>());
        assert_eq!(split[1], [33, 34, 37, 38, 39, 40, 41, 42]);
        assert_eq!(split[2], (43..=50).collect::<Vec<u32>>());
        assert_eq!(shares(&[7], 4), vec![vec![7]]);
        assert!(shares(&[], 4).is_empty());
    }

    #[test]
    fn sample_list_round_trip() {
        let samples = [1, 2, 3, 7, 9, 10];
        assert_eq!(sample_list(&samples), "1-3,7,9-10");
        assert_eq!(parse_sample_list("1-3,7,9-10").unwrap(), samples);
        assert_eq!(parse_sample_list("200").unwrap(), [200]);
        assert_eq!(parse_sample_list("4294967295").unwrap(), [u32::MAX]);
    }

    #[test]
    fn garbled_sample_list_fails() {
        for (text, reason) in [
            ("", "is not a sample"),
            ("1,,3", "is not a sample"),
            ("1-", "is not a sample"),
            ("a-3", "is not a sample"),
            ("4294967296", "is not a sample"),
            ("0-3", "start at 1"),
            ("3-1", "ascend"),
            ("1-3,3", "ascend"),
            ("5,2", "ascend"),
        ] {
            let error = parse_sample_list(text).unwrap_err().to_string();
            assert!(error.contains(reason), "{text:?}: {error}");
        }
    }

    fn row(sample: u32, edge: &str) -> Row {
        Row {
            sample,
            seed: Some(1000 + u64::from(sample)),
            quantity: "delay".to_string(),
            pin: "X".to_string(),
            related_pin: "A".to_string(),
            edge: edge.to_string(),
            related_edge: edge.to_string(),
            when: String::new(),
            slew: Some(1e-11),
            load: Some(5e-16),
            value: 1.2e-11,
            constrained_slew: None,
        }
    }

    /// Both rows of one sample.
    fn rows(sample: u32) -> Vec<Row> {
        vec![row(sample, "rise"), row(sample, "fall")]
    }

    fn share(name: &str) -> Share {
        let folder = std::env::temp_dir().join(format!("igrav-share-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        Share { samples: vec![3, 4], folder: folder.clone(), finished: folder, digest: "d1".to_string(), deck: "deck1".to_string() }
    }

    /// What the share's samples must match: its digests, seeds 1003 and 1004 and the points of `rows`.
    fn basis() -> Basis {
        Basis {
            digest: "d1".to_string(),
            deck: "deck1".to_string(),
            seeds: [(3, 1003), (4, 1004)].into(),
            points: point_digest(&rows(1)),
        }
    }

    fn error(share: &Share, basis: &Basis) -> String {
        let error = format!("{:#}", finished_sample::<Row>(&share.finished, 3, basis).unwrap_err());
        eprintln!("{error}");
        error
    }

    /// Writes sample 3's table and puts its digest in the record, as a worker whose record and rows disagree would.
    fn rewrite(share: &Share, rows: &[Row]) {
        let (table, record_path) = sample_files(&share.finished, 3);
        samples::write(&table, rows).unwrap();
        let mut record = Record::read(&record_path).unwrap();
        record.table_sha256 = sha256(&std::fs::read(&table).unwrap());
        samples::write_json_atomic(&record_path, &record).unwrap();
    }

    #[test]
    fn kept_sample_is_read_back() {
        let share = share("kept");
        share.keep(3, &rows(3), Some(4.5), None).unwrap();
        let (record, read) = finished_sample::<Row>(&share.finished, 3, &basis()).unwrap().unwrap();
        assert_eq!((record.sample, record.rows, record.parse_seconds, record.seed), (3, 2, Some(4.5), 1003));
        assert_eq!((record.digest.as_str(), record.deck_sha256.as_str()), ("d1", "deck1"));
        assert_eq!(record.points_sha256, basis().points);
        let (table, record_path) = sample_files(&share.finished, 3);
        assert_eq!(record.table_sha256, sha256(&std::fs::read(&table).unwrap()));
        assert!(std::fs::read_to_string(&record_path).unwrap().ends_with("}\n"), "the record ends without a newline");
        assert_eq!(read, rows(3));
        assert!(finished_sample::<Row>(&share.finished, 4, &basis()).unwrap().is_none());
        let names: Vec<_> = std::fs::read_dir(&share.finished).unwrap().map(|entry| entry.unwrap().file_name()).collect();
        assert_eq!(names.len(), 2, "a temporary file was left: {names:?}");
        std::fs::remove_dir_all(&share.folder).unwrap();
    }

    #[test]
    fn edited_table_and_changed_basis_are_named() {
        let share = share("basis");
        let (table, _) = sample_files(&share.finished, 3);
        share.keep(3, &rows(3), None, None).unwrap();

        eprintln!("one value edited in place, the table still well formed");
        let text = std::fs::read_to_string(&table).unwrap();
        let edited = text.replacen("1.2e-11", "1.3e-11", 1);
        assert_ne!(edited, text);
        std::fs::write(&table, &edited).unwrap();
        assert!(error(&share, &basis()).contains("its table differs from the SHA-256 in its record"));
        std::fs::write(&table, &text).unwrap();
        assert!(finished_sample::<Row>(&share.finished, 3, &basis()).unwrap().is_some());

        eprintln!("another deck, seed, point list and digest");
        let deck = Basis { deck: "deck2".to_string(), ..basis() };
        assert!(error(&share, &deck).contains("it ran on another deck"));
        let mut seed = basis();
        seed.seeds.insert(3, 2003);
        assert!(error(&share, &seed).contains("it ran on seed 1003, where this run gives seed 2003"));
        seed.seeds.remove(&3);
        assert!(error(&share, &seed).contains("this run gives sample 3 no seed"));
        let points = Basis { points: point_digest(&[row(1, "rise")]), ..basis() };
        assert!(error(&share, &points).contains("it measured another point list"));
        let digest = Basis { digest: "d2".to_string(), ..basis() };
        assert!(error(&share, &digest).contains("another program"));
        std::fs::remove_dir_all(&share.folder).unwrap();
    }

    #[test]
    fn rows_that_differ_from_their_record_fail() {
        let share = share("rows");
        share.keep(3, &rows(3), None, None).unwrap();

        // one row more than the record, a row of another sample, another seed and other points
        rewrite(&share, &[rows(3), vec![row(3, "rise")]].concat());
        assert!(error(&share, &basis()).contains("holds 3 rows, its record 2"));
        rewrite(&share, &[row(3, "rise"), row(4, "fall")]);
        assert!(error(&share, &basis()).contains("holds a row of sample 4"));
        let mut reseeded = rows(3);
        reseeded[1].seed = Some(7);
        rewrite(&share, &reseeded);
        assert!(error(&share, &basis()).contains("holds a row of seed 7, where its record gives 1003"));
        rewrite(&share, &[row(3, "fall"), row(3, "rise")]);
        assert!(error(&share, &basis()).contains("differ from those its record names"));
        std::fs::remove_dir_all(&share.folder).unwrap();
    }

    #[test]
    fn garbled_record_or_missing_table_fails() {
        let share = share("garbled");
        let (table, record) = sample_files(&share.finished, 3);

        // a record of another sample, a garbled record, a record cut short and a missing table
        share.keep(4, &rows(4), None, None).unwrap();
        std::fs::copy(sample_files(&share.finished, 4).1, &record).unwrap();
        assert!(error(&share, &basis()).contains("holds sample 4"));
        std::fs::write(&record, "{\"sample\": 3,\n").unwrap();
        assert!(error(&share, &basis()).contains("cannot be parsed"));
        share.keep(3, &rows(3), None, None).unwrap();
        let text = std::fs::read_to_string(&record).unwrap();
        std::fs::write(&record, text.trim_end()).unwrap();
        let lines = text.lines().count();
        assert!(error(&share, &basis()).ends_with(&format!("line {lines} has no newline at its end, so the file was cut short")));
        share.keep(3, &rows(3), None, None).unwrap();
        std::fs::remove_file(&table).unwrap();
        assert!(error(&share, &basis()).contains("cannot read"));
        std::fs::remove_dir_all(&share.folder).unwrap();
    }

    #[test]
    fn keep_refuses_rows_of_another_sample_or_seed() {
        let share = share("refused");
        let keep = |rows: &[Row]| format!("{:#}", share.keep(3, rows, None, None).unwrap_err());
        assert_eq!(keep(&[row(3, "rise"), row(4, "fall")]), "sample 3 seed 1003 holds a row of sample 4 seed 1004");
        let mut unseeded = rows(3);
        unseeded[1].seed = None;
        assert_eq!(keep(&unseeded), "sample 3 seed 1003 holds a row of sample 3 seed none");
        unseeded[0].seed = None;
        assert_eq!(keep(&unseeded), "sample 3 has no rows or no seed to keep");
        assert_eq!(keep(&[]), "sample 3 has no rows or no seed to keep");
        assert!(std::fs::read_dir(&share.finished).unwrap().next().is_none(), "a refused sample left a file");
        std::fs::remove_dir_all(&share.folder).unwrap();
    }

    /// A writer whose reader has gone.
    struct Closed;

    impl Write for Closed {
        fn write(&mut self, _: &[u8]) -> std::io::Result<usize> {
            Err(std::io::ErrorKind::BrokenPipe.into())
        }

        fn flush(&mut self) -> std::io::Result<()> {
            Ok(())
        }
    }

    #[test]
    fn closed_pipe_keeps_the_sample_and_names_the_parent() {
        let share = share("closed");
        let mut out = Vec::new();
        share.finish(3, &rows(3), None, None, &mut out).unwrap();
        assert_eq!(out, b"sample 3\n");

        let error = format!("{:#}", share.finish(4, &rows(4), None, None, &mut Closed).unwrap_err());
        eprintln!("{error}");
        assert!(error.starts_with("the parent has ended (its pipe is closed) after sample 4, so the worker stops"), "{error}");
        assert!(finished_sample::<Row>(&share.finished, 4, &basis()).unwrap().is_some());

        // a real pipe with its reader closed gives EPIPE, since Rust ignores SIGPIPE
        let (reader, mut writer) = std::io::pipe().unwrap();
        drop(reader);
        let error = format!("{:#}", announce(&mut writer, 5).unwrap_err());
        assert!(error.contains("the parent has ended"), "{error}");
        std::fs::remove_dir_all(&share.folder).unwrap();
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

    fn bare_record() -> Record {
        Record {
            sample: 1,
            digest: String::new(),
            deck_sha256: String::new(),
            seed: 1,
            points_sha256: String::new(),
            rows: 4,
            table_sha256: String::new(),
            peak_kib: 1,
            parse_seconds: None,
            counters: None,
        }
    }

    #[test]
    fn largest_peak_in_either_order() {
        let record = |peak_kib| Record { peak_kib, ..bare_record() };
        let (small, large) = (record(1000), record(2500));
        assert_eq!(largest_peak(&[&small, &large]), Some(2500));
        assert_eq!(largest_peak(&[&large, &small]), Some(2500));
        assert_eq!(largest_peak(&[]), None);
    }

    #[test]
    fn counters_are_summed_only_when_every_sample_has_them() {
        let counted =
            |transients, time_points| Record { counters: Some(Counters { transients, time_points, reruns: 1, seconds: 0.5 }), ..bare_record() };
        let (first, second) = (counted(40, 1000), counted(40, 3000));
        let total = sum_counters(&[&first, &second]).unwrap();
        assert_eq!((total.transients, total.time_points, total.reruns), (80, 4000, 2));
        assert!((total.seconds - 1.0).abs() < 1e-12);
        let bare = Record { counters: None, ..counted(40, 1000) };
        assert!(sum_counters(&[&first, &bare]).is_none());
        assert!(sum_counters(&[&bare, &first]).is_none());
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
        let (program, input, deck) = (folder.join("program"), folder.join("setup.json"), folder.join("deck.sp"));
        std::fs::write(&program, "program").unwrap();
        std::fs::write(&input, "setup").unwrap();
        std::fs::write(&deck, "deck").unwrap();
        let command = |arguments: &[&str]| WorkerCommand {
            program: program.clone(),
            arguments: arguments.iter().map(OsString::from).collect(),
            inputs: vec![input.clone()],
            deck: deck.clone(),
            seeds: [(1, 101)].into(),
            points: "points".to_string(),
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

        // the deck's digest is its file's own, apart from the inputs
        let basis = command(&["a"]).basis().unwrap();
        assert_eq!(basis.deck, sha256(b"deck"));
        assert_eq!((basis.seeds, basis.points), ([(1, 101)].into(), "points".to_string()));
        std::fs::write(&deck, "deck changed").unwrap();
        let changed = command(&["a"]).basis().unwrap();
        assert_eq!((changed.deck, changed.digest), (sha256(b"deck changed"), basis.digest));
        std::fs::remove_file(&deck).unwrap();
        assert!(format!("{:#}", command(&["a"]).basis().unwrap_err()).contains("cannot read deck"));

        std::fs::remove_file(&input).unwrap();
        assert!(command(&["a"]).digest().is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn point_list_follows_points_and_order_but_not_values() {
        let mut other_values = rows(7);
        other_values[0].value = 9.9e-11;
        other_values[1].seed = None;
        assert_eq!(point_digest(&other_values), point_digest(&rows(3)));
        assert_ne!(point_digest(&[row(3, "fall"), row(3, "rise")]), point_digest(&rows(3)));
        let mut moved = rows(3);
        moved[1].load = Some(5.000000000000001e-16);
        assert_ne!(point_digest(&moved), point_digest(&rows(3)));
        assert_eq!(sha256(b""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    }
}
