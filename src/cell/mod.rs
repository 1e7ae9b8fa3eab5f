// Cell characterisation

pub mod batch;
pub mod bench;
pub mod deck;
pub mod grid;
pub mod measure;

use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};

use crate::config::Config;
use crate::samples::{self, Row};
use bench::{CellFacts, Setup};

pub struct Paths {
    pub run: PathBuf,
    pub out: PathBuf,
}

impl Paths {
    pub fn new(build: &Path, corner: &str, cell: &str) -> Paths {
        Paths {
            run: build.join("runs").join(format!("cell-{corner}-{cell}")),
            out: build.join("cells").join(corner).join(cell),
        }
    }
}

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

/// Nominal phase in this process, samples in worker processes, one table out.
pub fn characterise(config: &Config, config_path: &Path, build: &Path, corner: &str, cell: &str, jobs: u32) -> Result<PathBuf> {
    let started = Instant::now();
    let paths = Paths::new(build, corner, cell);
    std::fs::create_dir_all(&paths.run)?;
    std::fs::create_dir_all(&paths.out)?;

    let facts = CellFacts::read(config, corner, cell)?;
    let deck_path = paths.run.join("deck.sp");
    bench::write_deck(&facts, corner, Path::new("templates/cell_bench.sp"), &deck_path, config.bench.leakage_gmin)?;

    eprintln!("{cell} {corner}: nominal phase");
    let nominal = bench::nominal(config, &facts, corner, &deck_path)?;
    let setup_path = paths.run.join("setup.json");
    std::fs::write(&setup_path, serde_json::to_string_pretty(&nominal.setup)?)?;
    eprintln!(
        "{cell} {corner}: grid {} x {}, max load {:.2} fF, {} nominal transients in {:.1} s, parse {:.1} s",
        nominal.setup.slews.len(),
        nominal.setup.loads.len(),
        nominal.summary.max_load / 1e-15,
        nominal.summary.transients,
        nominal.summary.transient_seconds,
        nominal.summary.parse_seconds
    );
    for (arc, miss) in &nominal.summary.grid_misses {
        eprintln!(
            "{cell} {corner}: grid miss on {arc} figure {} at slew {:e} s, load {:e} F: {:e} against {:e}",
            miss.figure, miss.slew, miss.load, miss.value, miss.estimate
        );
    }

    let rows = run_workers(&setup_path, config_path, &paths.run, config.monte_carlo.samples, jobs)?;
    let mut all: Vec<Row> = nominal.rows;
    all.extend(rows);
    let table = paths.out.join("samples.csv");
    samples::write(&table, &all)?;

    let report = serde_json::json!({
        "cell": cell,
        "corner": corner,
        "slews": nominal.setup.slews,
        "loads": nominal.setup.loads,
        "summary": nominal.summary,
        "jobs": jobs,
        "wall_seconds": started.elapsed().as_secs_f64(),
    });
    std::fs::write(paths.out.join("bench.json"), serde_json::to_string_pretty(&report)?)?;
    eprintln!("{cell} {corner}: {} rows in {:.1} s", all.len(), started.elapsed().as_secs_f64());
    Ok(table)
}

fn run_workers(setup: &Path, config_path: &Path, run: &Path, samples: u32, jobs: u32) -> Result<Vec<Row>> {
    let exe = std::env::current_exe()?;
    let bar = ProgressBar::new(u64::from(samples));
    bar.set_style(ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} samples {elapsed}").unwrap().progress_chars("=> "));
    bar.set_prefix("monte carlo");

    let mut children = Vec::new();
    for (worker, (first, last)) in ranges(samples, jobs).into_iter().enumerate() {
        let folder = run.join(format!("w{worker}"));
        std::fs::create_dir_all(&folder)?;
        let mut child = Command::new(&exe)
            .arg("--config")
            .arg(config_path)
            .arg("cell-worker")
            .arg("--setup")
            .arg(setup)
            .arg("--first")
            .arg(first.to_string())
            .arg("--last")
            .arg(last.to_string())
            .arg("--folder")
            .arg(&folder)
            .stdout(Stdio::piped())
            .stderr(std::fs::File::create(folder.join("worker.log"))?)
            .spawn()
            .context("cannot start a worker")?;
        let stdout = child.stdout.take().unwrap();
        let bar = bar.clone();
        let reader = std::thread::spawn(move || {
            for line in BufReader::new(stdout).lines().map_while(Result::ok) {
                if line.starts_with("sample ") {
                    bar.inc(1);
                }
            }
        });
        children.push((worker, folder, child, reader));
    }

    let mut rows = Vec::new();
    let mut failures = Vec::new();
    for (worker, folder, mut child, reader) in children {
        let status = child.wait()?;
        let _ = reader.join();
        if !status.success() {
            let log = std::fs::read_to_string(folder.join("worker.log")).unwrap_or_default();
            let tail: Vec<&str> = log.lines().rev().take(5).collect();
            failures.push(format!("worker {worker}: {}", tail.into_iter().rev().collect::<Vec<_>>().join(" / ")));
            continue;
        }
        rows.extend(samples::read(&folder.join("samples.csv"))?);
    }
    bar.finish();
    if !failures.is_empty() {
        bail!("Monte Carlo failed: {}", failures.join("; "));
    }
    Ok(rows)
}

/// Worker process body: one session, a range of samples, one table.
pub fn worker(config: &Config, setup: &Path, first: u32, last: u32, folder: &Path) -> Result<()> {
    let text = std::fs::read_to_string(setup).with_context(|| format!("cannot read {}", setup.display()))?;
    let setup: Setup = serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", setup.display()))?;
    let rows = bench::run_samples(&setup, first, last, config, |sample| println!("sample {sample}"))?;
    samples::write(&folder.join("samples.csv"), &rows)
}

#[cfg(test)]
mod tests {
    use super::ranges;

    #[test]
    fn ranges_cover_every_sample_once() {
        assert_eq!(ranges(50, 2), vec![(1, 25), (26, 50)]);
        assert_eq!(ranges(50, 3), vec![(1, 17), (18, 34), (35, 50)]);
        assert_eq!(ranges(3, 8), vec![(1, 1), (2, 2), (3, 3)]);
        assert_eq!(ranges(5, 0), vec![(1, 5)]);
    }
}
