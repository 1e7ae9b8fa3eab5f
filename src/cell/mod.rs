// Cell characterisation

pub mod batch;
pub mod bench;
pub mod constraints;
pub mod deck;
pub mod grid;
pub mod measure;
pub mod schedule;
pub mod sigma_grid;

use std::collections::HashMap;
use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result};

use crate::config::Config;
use crate::inputs;
use crate::liberty::Views;
use crate::kit::models;
use crate::samples::{self, Row};
use bench::{CellFacts, Setup};
use crate::workers::{self, Share, WorkerCommand};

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

/// Nominal phase in this process, samples in worker processes, one table out.
pub fn characterise(config: &Config, config_path: &Path, build: &Path, corner: &str, cell: &str, jobs: u32, views: Views) -> Result<PathBuf> {
    let started = Instant::now();
    let paths = Paths::new(build, corner, cell);
    std::fs::create_dir_all(&paths.run)?;
    std::fs::create_dir_all(&paths.out)?;

    // clear the results of an earlier run, so a failure leaves neither behind
    let table = paths.out.join("samples.csv");
    let report_path = paths.out.join("bench.json");
    samples::remove_stale(&table)?;
    samples::remove_stale(&report_path)?;

    // record what the samples depend on before any of them is run
    let ngspice = inputs::ngspice_version()?;
    let inputs_digest = inputs::bench_parts(config, &std::env::current_dir()?, corner, cell, &ngspice)?.digest();

    let facts = CellFacts::read(config, corner, cell)?;
    let deck_path = paths.run.join("deck.sp");
    bench::write_deck(&facts, corner, Path::new("templates/cell_bench.sp"), &deck_path, config.bench.leakage_gmin)?;

    // run the Monte Carlo in workers of this same program, a run folder for each round
    let model_files = models::library_files(&facts.model_library)?;
    let mut run_draws = |setup: &Setup, name: &str| -> Result<workers::Outcome<Row>> {
        let folder = paths.run.join(name);
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let setup_path = folder.join("setup.json");
        samples::write_json_atomic(&setup_path, setup)?;
        let points = bench::point_rows(&setup.arcs, &setup.points, 1, None, |point| Ok(point.nominal))?;
        let command = WorkerCommand {
            program: std::env::current_exe().context("cannot find the igrav executable")?,
            arguments: vec![
                OsString::from("--config"),
                config_path.into(),
                "cell-worker".into(),
                "--setup".into(),
                setup_path.clone().into(),
            ],
            inputs: [setup_path, deck_path.clone(), config_path.to_path_buf()].into_iter().chain(model_files.iter().cloned()).collect(),
            deck: deck_path.clone(),
            seeds: setup.seeds.iter().copied().collect(),
            points: workers::point_digest(&points),
        };
        let count = u32::try_from(setup.seeds.len())?;
        workers::run(&command, &folder, count, jobs, &format!("{cell} {corner} {name}"))
    };

    eprintln!("{cell} {corner}: nominal phase");
    let runner: Option<&mut bench::DrawRunner> = if views == Views::NominalOnly { None } else { Some(&mut run_draws) };
    let nominal = bench::nominal(config, &facts, corner, &deck_path, runner)?;
    let setup_path = paths.run.join("setup.json");
    samples::write_json_atomic(&setup_path, &nominal.setup)?;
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
    for miss in &nominal.summary.sigma_misses {
        eprintln!(
            "{cell} {corner}: sigma miss on {} at slew {:e} s, load {:e} F: {:e} against {:e} interpolated",
            miss.figure, miss.slew, miss.load, miss.value, miss.estimate
        );
    }

    if views == Views::NominalOnly {
        samples::write(&table, &nominal.rows)?;
        let report = serde_json::json!({
            "cell": cell,
            "corner": corner,
            "inputs_sha256": inputs_digest,
            "nominal_only": true,
            "slews": nominal.setup.slews,
            "loads": nominal.setup.loads,
            "summary": nominal.summary,
            "wall_seconds": started.elapsed().as_secs_f64(),
        });
        samples::write_json_atomic(&report_path, &report)?;
        eprintln!("{cell} {corner}: nominal sample only, {} rows in {:.1} s", nominal.rows.len(), started.elapsed().as_secs_f64());
        return Ok(table);
    }

    let draws = nominal.draws;
    let mut all: Vec<Row> = nominal.rows;
    all.extend(draws.rows);
    samples::write(&table, &all)?;

    // per-sample and per-transient figures of the Monte Carlo
    let samples_run = f64::from(config.monte_carlo.samples);
    let monte_carlo_counters = draws.counters.map(|counters| {
        serde_json::json!({
            "transients": counters.transients,
            "time_points": counters.time_points,
            "reruns": counters.reruns,
            "transient_seconds": counters.seconds,
            "time_points_per_transient": counters.time_points as f64 / counters.transients.max(1) as f64,
            "time_points_per_sample": counters.time_points as f64 / samples_run,
            "milliseconds_per_sample": 1e3 * counters.seconds / samples_run,
        })
    });
    let report = serde_json::json!({
        "cell": cell,
        "corner": corner,
        "inputs_sha256": inputs_digest,
        "slews": nominal.setup.slews,
        "loads": nominal.setup.loads,
        "summary": nominal.summary,
        "jobs": jobs,
        "reused": draws.reused,
        "worker_peak_kib": draws.peak_kib,
        "monte_carlo_seconds": draws.seconds,
        "monte_carlo": monte_carlo_counters,
        "sigma_probe_seconds": draws.probe_seconds,
        "sigma_probes": draws.probe_counters,
        "wall_seconds": started.elapsed().as_secs_f64(),
    });
    samples::write_json_atomic(&report_path, &report)?;
    let peak = draws.peak_kib.map_or_else(|| "unknown".to_string(), |peak| format!("{peak} KiB"));
    eprintln!("{cell} {corner}: {} rows in {:.1} s, worker peak memory {peak}", all.len(), started.elapsed().as_secs_f64());
    Ok(table)
}

/// Worker process body: one session, its share of the samples, each kept as it finishes.
pub fn worker(config: &Config, setup: &Path, share: &Share) -> Result<()> {
    let started = Instant::now();
    let text = std::fs::read_to_string(setup).with_context(|| format!("cannot read {}", setup.display()))?;
    let setup: Setup = serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", setup.display()))?;
    eprintln!("{} {}: {}", setup.cell, setup.corner, samples::spans(&share.samples));

    let seeds: HashMap<u32, u64> = setup.seeds.iter().copied().collect();

    // keep each sample, then report it to the parent on stdout and to the log
    let mut out = std::io::stdout().lock();
    bench::run_samples(&setup, &share.samples, config, |sample, rows, counters| {
        share.finish(sample, rows, None, Some(*counters), &mut out)?;
        eprintln!(
            "sample {sample} seed {} done at {:.1} s: {} transients, {} time points, {} reruns, {:.2} s simulated",
            seeds[&sample],
            started.elapsed().as_secs_f64(),
            counters.transients,
            counters.time_points,
            counters.reruns,
            counters.seconds
        );
        Ok(())
    })?;
    let peak_kib = workers::peak_resident_kib()?;
    eprintln!("{} samples kept at {:.1} s, peak resident memory {peak_kib} KiB", share.samples.len(), started.elapsed().as_secs_f64());
    Ok(())
}
